# abide-ring build: schematics to SPICE, logic to cosim and kit cells, then sign-off

SHELL := /bin/bash
PDK ?= ihp-sg13g2
export PDK
PYTHON ?= python3
BUILD := build
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,$(BUILD)/netlist/%.spice,$(SCHEMATICS))
CORNER ?= tt_1p20V_27C

.PHONY: all setup netlist layout convert signoff test sigma blocks blocks-all edge-noise noise-check dac-spread settings-study block-decks half-step element-sigma entry speed-probe
all: setup netlist cosim cells layout

include mk/logic.mk

setup: $(BUILD)/setup.stamp

$(BUILD)/setup.stamp: requirements.txt
	@mkdir -p $(@D)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

netlist: $(NETLISTS)

# The drawn ring: Magic draws it, signoff extracts it, and the fingers are merged for ngspice
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
RING_GDS := $(BUILD)/gds/tdc_ring.gds
RING_EXTRACTED := $(BUILD)/extracted/tdc_ring_merged.spice
layout: $(RING_GDS) $(RING_EXTRACTED) doc/tdc_ring_layout.png

$(RING_GDS): layout/tdc_ring.tcl layout/tdc_shrink_cell.tcl layout/tdc_inject.tcl layout/draw.tcl layout/extblock.py
	rm -rf $(BUILD)/layout && mkdir -p $(BUILD)/layout $(@D)
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/tdc_ring.tcl) < /dev/null > magic.log 2>&1
	@test -s $(BUILD)/layout/tdc_ring.gds || { tail -20 $(BUILD)/layout/magic.log; echo "Magic wrote no tdc_ring.gds"; exit 1; }
	$(PYTHON) layout/extblock.py $(BUILD)/layout/tdc_ring.gds
	mv $(BUILD)/layout/tdc_ring.gds $@

$(RING_EXTRACTED): $(RING_GDS) spice/tdc_ring.spice $(BUILD)/netlist/tdc_shrink_cell.spice $(BUILD)/netlist/tdc_inject.spice tools/merge_fingers.py
	signoff extract signoff/tdc_ring.toml -D extracted= tdc_ring
	$(PYTHON) tools/merge_fingers.py $(BUILD)/extracted/tdc_ring.spice $@

doc/tdc_ring_layout.png: $(RING_GDS) layout/plot_layout.py
	$(PYTHON) layout/plot_layout.py $< $@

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

# Spread of alpha over 16 mismatch samples of the macro at the trimmed code, typical corner
sigma: all
	signoff sim signoff/tdc.toml ring_alpha --corner tt_1p20V_27C --samples 16

# Spread of one element's shrink over 300 mismatch samples at the trimmed code, at tt and
# the slow corner where the spread is widest; sigma of shrink_times_root32_ps is the sigma
# of alpha that 32 elements give
element-sigma: all
	signoff sim signoff/tdc.toml element_sigma --corner tt_1p20V_27C,ss_1p08V_70C --samples 300 -j 2 --out $(BUILD)/signoff/element_sigma

# Convert at half the maximum step, at tt and the corner with the fastest edges, to show
# what the step costs in N
half-step: all
	signoff sim signoff/tdc.toml convert_half_step --corner tt_1p20V_27C,ff_1p32V_0C -j 2 --out $(BUILD)/signoff/half_step

CORNERS := tt_1p20V_27C,ss_1p08V_0C,ss_1p08V_70C,ff_1p32V_0C,ff_1p32V_70C
SLOWEST := ss_1p08V_70C
JOBS ?= $(shell nproc)

# Decks that no row of the specification uses: the dither levels and the admission
# cases, at tt and the slowest corner in blocks, and at every corner in blocks-all (neither in CI)
BLOCK_BENCHES := dither admission
blocks: all
	signoff sim signoff/tdc.toml $(BLOCK_BENCHES) --corner tt_1p20V_27C,$(SLOWEST) -j $(JOBS) --out $(BUILD)/signoff/blocks

blocks-all: all
	signoff sim signoff/tdc.toml $(BLOCK_BENCHES) --corner $(CORNERS) -j $(JOBS) --out $(BUILD)/signoff/blocks_all

# Edge noise from .noise at every corner, and the random error it gives at the trimmed code
edge-noise: all
	signoff sim signoff/tdc.toml edge_noise --corner $(CORNERS) -j $(JOBS) --out $(BUILD)/signoff/edge_noise

# Seeded transient of a chain whose elements carry channel noise, beside edge_noise at the
# same corners, then the table that compares the two
noise-check: all
	signoff sim signoff/tdc.toml noise_check edge_noise --corner tt_1p20V_27C,$(SLOWEST) -j 2 --out $(BUILD)/signoff/noise_check
	$(PYTHON) tools/noise_report.py $(BUILD)/signoff/noise_check tt_1p20V_27C $(SLOWEST)

# The DAC's 32 levels on the 8 fixed mismatch samples at every corner
dac-spread: all
	signoff sim signoff/tdc.toml dac_spread --corner $(CORNERS) --samples 8 -j $(JOBS) --out $(BUILD)/signoff/dac_spread

# Convert's short runs alone at each corner's trimmed code: the first lap's widening, the
# gate's part of it, and the loss of each lap of the 2 ns pulse
entry: all
	signoff sim signoff/tdc.toml convert_short --corner $(CORNERS) -j 2 --out $(BUILD)/signoff/entry

# Convert's 2 ns conversion and short runs under each simulator setting, at tt and the
# corner with the fastest edges
settings-study: all
	signoff sim signoff/tdc.toml settings_study --corner tt_1p20V_27C,ff_1p32V_0C -j 2 --out $(BUILD)/signoff/settings_study

# A fixed transient of eight elements whose CPU seconds show the machine's speed; .ci/run
# runs it before and after the sign-off
speed-probe: all
	signoff sim signoff/tdc.toml speed_probe --corner tt_1p20V_27C --out $(BUILD)/signoff/speed_probe

# The header and DAC alone at every corner, outside CI; wake and sleep judge the macro
BLOCK_DECKS := header_droop header_leak header_wake dac_spread dac_wake dac_noise
block-decks: all
	signoff sim signoff/tdc.toml $(BLOCK_DECKS) --corner $(CORNERS) --out $(BUILD)/signoff/block_decks
