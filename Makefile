SHELL := /bin/bash
SIGNOFF := signoff
CONFIG := signoff/bedra.toml
PYTHON := $(shell [ -x .venv/bin/python ] && echo .venv/bin/python || echo python3)
CORNERS := tt ss ss_cold ff
RUNS := build/signoff/bedra.sim.converter/spec/converter

export PATH := $(CURDIR)/.venv/bin:$(PATH)

space := $(subst ,, )
comma := ,

.PHONY: rtl typ corners check test draw layout model sweep clean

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
	$(SIGNOFF) sim $(CONFIG) converter stage1_gain comparator --corner $(subst $(space),$(comma),$(CORNERS)) --out build/corners
	@cat build/corners/spec/table.md

# DRAWN LEAVES OF MDAC1
draw:
	bash layout/draw.sh
	$(SIGNOFF) extract signoff/mdac1.toml mdac1_amp
	$(PYTHON) layout/merge_fingers.py build/extracted/mdac1_amp.spice build/extracted/mdac1_amp.merged.spice

layout: draw
	$(SIGNOFF) run signoff/mdac1.toml --only drc,lvs,pex

# SIGN-OFF
test:
	$(PYTHON) -m pytest -q tests

check: rtl test draw
	$(SIGNOFF) run signoff/mdac1.toml
	$(SIGNOFF) run $(CONFIG)

# NOT BUILT YET
model sweep:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2; exit 1

clean:
	rm -rf build
