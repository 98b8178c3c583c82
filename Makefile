SHELL := /bin/bash
SIGNOFF := signoff
CONFIG := signoff/bedra.toml
PYTHON := .venv/bin/python
CORNERS := tt,ss,ss_cold,ff
RUNS := build/signoff/bedra.sim.converter/spec/converter

export PATH := $(CURDIR)/.venv/bin:$(PATH)

.PHONY: rtl typ corners crossed check test draw layout picture model sweep flow plots clean

# CORRECTION LOGIC
rtl: build/rtl/bedra_correction.vvp

build/rtl/bedra_correction.vvp: benches/cosim/bedra_correction_cosim.sv rtl/correction.sv
	mkdir -p build/rtl
	iverilog -g2012 -s bedra_correction_cosim -o $@ $^

# CONVERTER
typ: rtl draw
	$(SIGNOFF) sim $(CONFIG) converter --corner tt
	@cat $(RUNS)/tt/codes.txt
	@grep -h "^enob" $(RUNS)/tt/command.log

corners: rtl draw
	$(SIGNOFF) sim $(CONFIG) converter stage1_gain comparator --corner $(CORNERS) --out build/corners
	@cat build/corners/spec/table.md

# CROSSED CORNERS
# Run by hand, never in CI (doc/crossed_corners.md).
CROSSED := ss_cold_hv ff_hot_lv ss_bcs ff_wcs sf_lv_cold fs_lv_hot

crossed: rtl draw
	status=0; for corner in $(CROSSED); do \
	  for bench in clockgen input_switch stage1_settling loops; do \
	    $(SIGNOFF) sim benches/crossed.toml $$bench --corner $$corner -j 1 --out build/crossed/$$bench.$$corner || status=1; done; \
	  for bench in comparator stage1_gain; do \
	    $(SIGNOFF) sim benches/crossed.toml $$bench --corner $$corner --samples 0 -j 1 --out build/crossed/$$bench.$$corner || status=1; done; \
	done; exit $$status

# DRAWN MDAC1
# The testbenches read the extractions with multi-finger transistors with their fingers merged: mdac1 whole,
# and the OTA and switch leaves where a testbench holds the OTA apart from the rest (loops, model).
FINGERED := mdac1 mdac1_amp mdac1_switch
LEAVES := mdac1_array mdac1_boot mdac1_cmfb mdac1_comp mdac1_decode

draw: | .venv/bin/pytest
	bash layout/draw.sh
	$(SIGNOFF) extract -D mdac1_netlist= signoff/mdac1.toml $(FINGERED) $(LEAVES)
	for cell in $(FINGERED); do \
	  $(PYTHON) layout/merge_fingers.py build/extracted/$$cell.spice build/extracted/$$cell.merged.spice || exit 1; done

layout: draw
	$(SIGNOFF) run signoff/mdac1.toml --only drc,lvs,pex

# doc/mdac1_layout.png is generated here.
picture: draw
	klayout -b -r layout/snapshot.py -rd gds=build/layout/mdac1.gds -rd picture=doc/mdac1_layout.png -rd width=1200 -rd height=990

# PYTHON ENVIRONMENT
# A fresh clone makes its own from requirements.txt, as .ci/run does. An environment that already has pytest is
# taken as it is.
.venv/bin/pytest:
	python3 -m venv .venv
	.venv/bin/pip install -q --disable-pip-version-check -r requirements.txt

# SIGN-OFF
test: | .venv/bin/pytest
	$(PYTHON) -m pytest -q tests

check: rtl test draw
	$(SIGNOFF) run signoff/mdac1.toml
	$(SIGNOFF) run $(CONFIG)

# CORRECTION LOGIC FLOW
flow:
	bash flow/run.sh

# DATASHEET PLOTS
# The converter run takes about 25 to 30 minutes of one core.
plots: rtl draw
	$(SIGNOFF) sim $(CONFIG) converter --corner tt --out build/plots/converter
	$(SIGNOFF) sim $(CONFIG) stage1_settling --corner tt --out build/plots/settling
	$(PYTHON) doc/plots.py spectrum build/plots/converter/spec/converter/tt/codes.txt doc/spectrum_tt.png
	$(PYTHON) doc/plots.py settling build/plots/settling doc/settling_tt.png
	$(SIGNOFF) sim $(CONFIG) model --corner tt --out build/plots/model
	$(PYTHON) -m bedra.model build/plots/model/spec/model/tt/model_params.json --plot doc/model_dnl_inl.png

# ERROR MODEL
# The model testbench simulates the blocks at the corner and runs 40 cases; MC cases are run again here for the plot.
CORNER := tt
MC := 40
MODEL_RUN = build/model/$(CORNER)/spec/model/$(CORNER)

model: draw
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --out build/model/$(CORNER)
	$(PYTHON) -m bedra.model $(MODEL_RUN)/model_params.json --cases $(MC) --plot build/model/dnl_inl_$(CORNER).png
	@echo "DNL and INL of the worst case: build/model/dnl_inl_$(CORNER).png"

# doc/sweep.md is generated here.
sweep: draw
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNERS) --out build/sweep
	$(PYTHON) -m bedra.sweep build/sweep > build/sweep.md
	mv build/sweep.md doc/sweep.md

clean:
	rm -rf build
