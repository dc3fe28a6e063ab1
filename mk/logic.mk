# Lap counter: RTL test, Icarus image for d_cosim, kit-cell netlist

BUILD ?= build
COUNTER_RTL := rtl/lap_counter.sv
COUNTER_VVP := $(BUILD)/cosim/lap_counter.vvp
COUNTER_CELLS := $(BUILD)/netlist/lap_counter_cells.spice

.PHONY: rtl-test cosim cells

rtl-test: $(BUILD)/rtl/lap_counter_tb.vvp
	vvp -N $<

$(BUILD)/rtl/lap_counter_tb.vvp: $(COUNTER_RTL) rtl/lap_counter_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

cosim: $(COUNTER_VVP)

# ngspice lowers the case of sim_args, so this path must stay lower case
$(COUNTER_VVP): $(COUNTER_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

cells: $(COUNTER_CELLS)

# abc can hang on a long TMPDIR
$(COUNTER_CELLS): $(COUNTER_RTL) tools/synth_counter.tcl
	@mkdir -p $(@D)
	BUILD=$(BUILD) TMPDIR=/tmp yosys -q -l $(BUILD)/netlist/lap_counter_cells.log -c tools/synth_counter.tcl
