# Lap counter to IHP SG13G2 kit cells, as a SPICE subcircuit
# Run from the project root: yosys -c tools/synth_counter.tcl

set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set cell_spice $kit/spice/sg13g2_stdcell.spice
set out_dir [expr {[info exists ::env(BUILD)] ? $::env(BUILD) : "build"}]/netlist
set top lap_counter
set subckt lap_counter_cells
set avoid {sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2}

file mkdir $out_dir
set dont_use {}
foreach cell $avoid { lappend dont_use -dont_use $cell }

# Synthesis
yosys read_liberty -lib $liberty
yosys read_verilog -sv rtl/$top.sv
yosys synth -flatten -top $top
yosys dfflibmap -liberty $liberty {*}$dont_use
yosys abc -liberty $liberty {*}$dont_use
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge
yosys check -assert
yosys tee -o $out_dir/$subckt.stat stat -liberty $liberty

# Kit port order
# write_spice takes pin order from the cell modules, and the Liberty gives
# them in its own order without supplies. So every used cell is read again
# as a blackbox in the order of the kit's SPICE netlist.
set used {}
yosys tee -q -o $out_dir/$subckt.cells select -list $top/t:sg13g2_*
set handle [open $out_dir/$subckt.cells]
set instances [lsearch -all -inline -not [split [read $handle] \n] {}]
close $handle
file delete $out_dir/$subckt.cells

set handle [open $cell_spice]
set stubs {}
foreach line [split [read $handle] \n] {
    if {[regexp -nocase {^\.subckt\s+(sg13g2_\S+)\s+(.*)$} $line -> name pins]} {
        set pins [regexp -all -inline {\S+} $pins]
        append stubs "(* blackbox *) module $name ([join $pins {, }]);\n"
        append stubs "  inout [join $pins {, }];\nendmodule\n"
    }
}
close $handle
set stub_file $out_dir/$subckt.stubs.v
set handle [open $stub_file w]
puts -nonewline $handle $stubs
close $handle
yosys read_verilog -overwrite $stub_file
file delete $stub_file

# Supplies and port names
yosys cd $top
yosys add -inout vdd 1
yosys add -inout vss 1
foreach instance $instances {
    set name [lindex [split $instance /] end]
    yosys connect -port $name VDD vdd
    yosys connect -port $name VSS vss
}
yosys splitnets -ports
for {set bit 0} {$bit < 8} {incr bit} {
    yosys rename "count\[$bit\]" q$bit
}
yosys cd ..
yosys rename $top $subckt

# Without the top mark write_spice wraps the module in .subckt
yosys setattr -mod -unset top $subckt
yosys write_spice $out_dir/$subckt.spice
