SHELL := /bin/bash
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export TMPDIR ?= /tmp

CONFIG := signoff/smash.toml
CORNER ?= tt
COSIM := build/dem/dem.vvp
LAYOUT := build/layout/loop1.gds
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.PHONY: all sine sine-precise dc-transfer dc-zero overload reset-recovery cosim test pytest signoff logic flow probe-copies layout layout-png crossed plots-model plots-dc clean

all: sine

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# IN-LOOP LOGIC
# Every whole-modulator run co-simulates dem from its RTL under Icarus.
$(COSIM): rtl/dem.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ rtl/dem.sv

cosim: $(COSIM)

logic: $(VENV)/ready
	scripts/logic.sh

# PLACE AND ROUTE OF THE LOGIC
flow:
	flow/run.sh

# MAIN JOB
sine: $(VENV)/ready $(COSIM) $(LAYOUT)
	signoff sim $(CONFIG) sine --corner $(CORNER) --out build/sine
	mkdir -p doc/plots
	python -m smashadc.sine build/sine/spec/sine/$(CORNER)/codes.txt --corner $(CORNER) \
	  --plot doc/plots/spectrum_$(CORNER).png

# WHOLE-MODULATOR BENCHES, ONE AT A TIME
sine-precise: $(VENV)/ready $(COSIM) $(LAYOUT)
	signoff sim bench/precise.toml sine --corner $(CORNER) --out build/sine_precise_$(CORNER)

# CROSSED CORNERS
# The block benches, start-up and recovery from reset at the corners of bench/crossed.toml,
# all six unless CORNER names one.
crossed: CORNER := slow_cold_hv,fast_hot_lv,slow_cold_bcs,fast_hot_wcs,sf,fs
crossed: $(VENV)/ready $(COSIM) $(LAYOUT)
	signoff sim bench/crossed.toml stb_loop1 cm_loop1 stb_loop2 noise dac_match startup reset_recovery \
	  --corner $(CORNER) -j 3 --out build/crossed

dc-transfer: $(VENV)/ready $(COSIM) $(LAYOUT)
	signoff sim $(CONFIG) dc_transfer --corner $(CORNER) --out build/dc_transfer

dc-zero: $(VENV)/ready $(COSIM) $(LAYOUT)
	signoff sim $(CONFIG) dc_zero --samples 12 --out build/dc_zero

overload: $(VENV)/ready $(COSIM) $(LAYOUT)
	signoff sim $(CONFIG) overload --corner $(CORNER) --out build/overload

reset-recovery: $(VENV)/ready $(COSIM) $(LAYOUT)
	signoff sim $(CONFIG) reset_recovery --corner $(CORNER) --out build/reset_recovery

# DRAWN FIRST INTEGRATOR
# Magic leaves EXTBlock off its rppd, so a KLayout step adds it to the GDS that signoff reads.
$(LAYOUT): layout/loop1.tcl scripts/extblock.py
	mkdir -p $(dir $@)
	rm -f $@ build/layout/loop1_magic.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/loop1.tcl < /dev/null > build/layout/magic.log 2>&1
	$(PYTHON_EXE) scripts/extblock.py build/layout/loop1_magic.gds $@

layout: $(LAYOUT)

layout-png: $(LAYOUT)
	$(PYTHON_EXE) scripts/layout_png.py $(LAYOUT) doc/plots/loop1_layout.png

# GENERATED PROBE COPIES OF THE STABILITY BENCHES
probe-copies:
	python3 scripts/probe_copies.py

# PLOTS FROM A SIGN-OFF RUN
# RUN is the spec folder of a sign-off run, with a folder for each bench and corner.
RUN ?= build/signoff/smash/spec
PLOTS ?= doc/plots

plots-model: $(VENV)/ready
	mkdir -p $(PLOTS)
	@folders=$$(ls -d $(RUN)/model/*/ 2>/dev/null); \
	test -n "$$folders" || { echo "no model runs in $(RUN)/model" >&2; exit 1; }; \
	for folder in $$folders; do \
	  corner=$$(basename $$folder); \
	  echo "model at $$corner"; \
	  python -m smashadc.model --parameters $$folder/model_parameters.json \
	    --plot $(PLOTS)/model_sndr_$$corner.png || exit 1; \
	done

plots-dc: $(VENV)/ready
	mkdir -p $(PLOTS)
	python scripts/plot_dc.py $(RUN)/dc_transfer/*/ $(PLOTS)/dc_transfer.png


# TESTS
pytest: $(VENV)/ready
	python -m pytest -q tests

signoff: $(VENV)/ready $(COSIM) $(LAYOUT)
	signoff run $(CONFIG)
	signoff run signoff/loop1.toml

test: pytest signoff

clean:
	rm -rf build
