SHELL := /bin/bash
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export TMPDIR ?= /tmp

CONFIG := signoff/smash.toml
CORNER ?= tt

.PHONY: probe-copies all sine sine-full dc-transfer dc-zero overload test pytest signoff dem logic clean

all: sine

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

LONG := bench/long.toml

# MAIN JOB
# The record runs as eight side-by-side segments; the single 2632-clock run
# (sine-full) takes many hours at this kit's simulation cost.
sine: $(VENV)/ready
	signoff sim $(LONG) sine_split --corner $(CORNER) --out build/sine
	mkdir -p doc/plots
	python -m smashadc.sine build/sine/spec/sine_split/$(CORNER)/total.txt --sum \
	  --plot doc/plots/spectrum_$(CORNER).png

sine-full: $(VENV)/ready
	signoff sim $(LONG) sine --corner $(CORNER) --out build/sine_full

dc-transfer: $(VENV)/ready
	signoff sim $(LONG) dc_transfer --corner $(CORNER) --out build/dc_transfer

dc-zero: $(VENV)/ready
	signoff sim $(LONG) dc_zero --samples 12 --out build/dc_zero

overload: $(VENV)/ready
	signoff sim $(LONG) overload --corner $(CORNER) --out build/overload

# IN-LOOP LOGIC
dem: $(VENV)/ready
	scripts/synth_dem.sh build/dem

logic: $(VENV)/ready
	scripts/logic.sh

# GENERATED PROBE COPIES OF THE STABILITY BENCHES
probe-copies:
	python3 scripts/probe_copies.py

# TESTS
pytest: $(VENV)/ready
	python -m pytest -q tests

signoff: $(VENV)/ready
	signoff run $(CONFIG)

test: pytest signoff

clean:
	rm -rf build
