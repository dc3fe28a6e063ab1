# Ring array: 32 shrink elements in two rows of 16 with a dummy at each row end, injection gate at the open end
# Run from the output folder: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc tdc_ring.tcl

set here [file dirname [file normalize [info script]]]
source $here/tdc_shrink_cell.tcl
source $here/tdc_inject.tcl

shrink_element tdc_shrink_cell 0
shrink_element tdc_shrink_dummy 1

set unit $::unit_width
set height $::unit_height
set columns 18
set top [expr {2 * $height}]

# Stacked vias from Metal2 up to Metal4 at a point
proc stack24 {xc yc} {
    rect metal2 [expr {$xc - 0.2}] [expr {$yc - 0.2}] [expr {$xc + 0.2}] [expr {$yc + 0.2}]
    cut via2 $xc $yc
    rect metal3 [expr {$xc - 0.2}] [expr {$yc - 0.2}] [expr {$xc + 0.2}] [expr {$yc + 0.2}]
    cut via3 $xc $yc
    rect metal4 [expr {$xc - 0.2}] [expr {$yc - 0.2}] [expr {$xc + 0.2}] [expr {$yc + 0.2}]
}

proc place {cell x y {turned 0}} {
    box ${x}um ${y}um ${x}um ${y}um
    if {$turned} {
        getcell $cell 180
    } else {
        getcell $cell
    }
}

proc port_centre {name} {
    lassign $::inject_port($name) layer x1 y1 x2 y2
    list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]
}

load tdc_ring -force

# Injection gate at the open end, then a gap for the two hops
place tdc_inject 0 0
lassign [box values] _ _ inject_width inject_height
set left [expr {$inject_width + 3.0}]
set right [expr {$left + $columns * $unit}]

# Row 1 runs left to right; row 2 is turned 180 degrees, runs back and shares the vdd strap
for {set column 0} {$column < $columns} {incr column} {
    set cell [expr {$column == 0 || $column == $columns - 1 ? "tdc_shrink_dummy" : "tdc_shrink_cell"}]
    set x [expr {$left + $column * $unit}]
    place $cell $x 0
    place $cell $x $height 1
}

lassign $::signal_track sg0 sg1
set row1_signal [expr {($sg0 + $sg1) / 2}]
set row2_signal [expr {$top - $row1_signal}]

# Fold: stage 16 out up to stage 17 in on Metal4
set fold_x [expr {$right - $unit - 1.2}]
stack24 $fold_x $row1_signal
stack24 $fold_x $row2_signal
rect metal4 [expr {$fold_x - 0.2}] $row1_signal [expr {$fold_x + 0.2}] $row2_signal

# Open end: gate out over the dummy to stage 1 in, stage 32 out back to the gate's loop input
set stage_x [expr {$left + $unit + 1.3}]
foreach {name x_hop row_signal} [list out [expr {$inject_width + 0.6}] $row1_signal loop [expr {$inject_width + 1.4}] $row2_signal] {
    lassign $::inject_port($name) layer x1 y1 x2 y2
    set yc [expr {($y1 + $y2) / 2}]
    rect metal2 [expr {$x2 - 0.1}] $y1 $x_hop $y2
    stack24 $x_hop $yc
    stack24 $stage_x $row_signal
    rect metal4 [expr {$x_hop - 0.2}] [expr {min($yc, $row_signal) - 0.2}] [expr {$x_hop + 0.2}] [expr {max($yc, $row_signal) + 0.2}]
    rect metal4 [expr {$x_hop - 0.2}] [expr {$row_signal - 0.2}] [expr {$stage_x + 0.2}] [expr {$row_signal + 0.2}]
}

# Gate supplies into the rows: vss down its strap and into the row 1 rail, vdd up to the middle strap
lassign $::vss_rail vs0 vs1
lassign $::vdd_strap vd0 vd1
lassign $::inject_port(vss) layer x1 y1 x2 y2
rect metal3 [expr {$x2 - 0.1}] $y1 [expr {$x2 + 0.7}] $y2
rect metal3 [expr {$x2 + 0.1}] $y1 [expr {$x2 + 0.7}] $vs1
rect metal2 [expr {$x2 + 0.1}] $vs0 $left $vs1
cut via2 [expr {$x2 + 0.4}] [expr {($vs0 + $vs1) / 2}] 0.8
lassign $::inject_port(vdd) layer x1 y1 x2 y2
set x_vdd [expr {$left - 0.5}]
rect metal3 [expr {$x2 - 0.1}] $y1 [expr {$x_vdd + 0.4}] $y2
rect metal3 [expr {$x_vdd - 0.4}] $y1 [expr {$x_vdd + 0.4}] [expr {$top - $vd0}]
rect metal3 $x_vdd $vd0 $left [expr {$top - $vd0}]

# Rails of both rows joined past the far end: vbias and vss on Metal4 columns, vdd strap out on Metal3
lassign $::vbias_rail vb0 vb1
lassign $::vss_rail vs0 vs1
lassign $::vdd_strap vd0 vd1
foreach {y0 y1 x_column} [list $vb0 $vb1 [expr {$right + 1.0}] $vs0 $vs1 [expr {$right + 2.5}]] {
    foreach {r0 r1} [list $y0 $y1 [expr {$top - $y1}] [expr {$top - $y0}]] {
        rect metal2 $right $r0 [expr {$x_column + 0.4}] $r1
        stack24 $x_column [expr {($r0 + $r1) / 2}]
    }
    rect metal4 [expr {$x_column - 0.4}] $y0 [expr {$x_column + 0.4}] [expr {$top - $y0}]
}
rect metal3 $right $vd0 [expr {$right + 3.5}] [expr {$top - $vd0}]

# Ports labelled on metal in the top cell
proc port_label {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}
foreach name {pulse arm run dth3 dth2 dth1 dth0 taken} {
    lassign $::inject_port($name) layer x1 y1 x2 y2
    rect $layer $x1 $y1 $x2 $y2
    port_label $name $layer [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]
}
port_label loop metal4 [expr {$stage_x - 1.0}] $row2_signal
port_label vbias metal4 [expr {$right + 1.0}] $height
port_label vss metal4 [expr {$right + 2.5}] $height
port_label vdd metal3 [expr {$right + 3.2}] $height

save tdc_ring
gds write tdc_ring.gds
quit -noprompt
