# abide-ring build: schematics to SPICE, logic to cosim and kit cells, then sign-off

SHELL := /bin/bash
PDK ?= ihp-sg13g2
export PDK
PYTHON ?= python3
BUILD := build
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,$(BUILD)/netlist/%.spice,$(SCHEMATICS))
CORNER ?= tt_1p20V_27C

.PHONY: all setup netlist convert signoff test sigma blocks
all: setup netlist cosim cells

include mk/logic.mk

setup: $(BUILD)/setup.stamp

$(BUILD)/setup.stamp: requirements.txt
	@mkdir -p $(@D)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

netlist: $(NETLISTS)

# xschem wants its own folder in HOME, and undo in memory when several run at once
$(BUILD)/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile xschemrc \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) -N $(@F) $(notdir $<)
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt"; rm -f $@; exit 1; }

# 2 ns, 1 ns and 0.2 ns conversions of the whole macro at one corner
convert: all
	signoff sim signoff/tdc.toml convert --corner $(CORNER)

signoff: all
	signoff run signoff/tdc.toml

test: all rtl-test
	$(PYTHON) -m unittest discover -s tests -t . -v

# Spread of alpha over 16 mismatch samples of the macro at code 16, typical corner
sigma: all
	signoff sim signoff/tdc.toml ring_alpha --corner tt_1p20V_27C --samples 16

# Block decks that no row of the specification uses, at every corner
BLOCK_BENCHES := header_droop header_leak header_wake dac_codes dac_wake dac_noise ring_alpha
blocks: all
	signoff sim signoff/tdc.toml $(BLOCK_BENCHES) \
	  --corner tt_1p20V_27C,ss_1p08V_0C,ss_1p08V_70C,ff_1p32V_0C,ff_1p32V_70C --out $(BUILD)/signoff/blocks
