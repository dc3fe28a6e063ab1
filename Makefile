# abide-ring build: schematics to SPICE, logic to cosim and kit cells, then sign-off

SHELL := /bin/bash
PDK ?= ihp-sg13g2
export PDK
BUILD := build
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,$(BUILD)/netlist/%.spice,$(SCHEMATICS))

.PHONY: all netlist
all: netlist

netlist: $(NETLISTS)

# xschem wants its own folder in HOME, and undo in memory when several run at once
$(BUILD)/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile xschemrc \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) -N $(@F) $(notdir $<)
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt"; rm -f $@; exit 1; }
