SHELL := /bin/bash
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export TMPDIR ?= /tmp

CONFIG := signoff/smash.toml
CORNER ?= tt

.PHONY: all sine test pytest signoff dem logic clean

all: sine

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# MAIN JOB
sine: $(VENV)/ready
	signoff sim $(CONFIG) sine --corner $(CORNER) --out build/sine
	python -m smashadc.sine build/sine/spec/sine/$(CORNER)/codes.txt \
	  --corner $(CORNER) \
	  --plot doc/plots/spectrum_$(CORNER).png

# IN-LOOP LOGIC
dem: $(VENV)/ready
	scripts/synth_dem.sh build/dem

logic: $(VENV)/ready
	scripts/logic.sh

# TESTS
pytest: $(VENV)/ready
	python -m pytest -q tests

signoff: $(VENV)/ready dem
	signoff run $(CONFIG)

test: pytest signoff

clean:
	rm -rf build
