# Shrink element: one unit of the ring array, in on the left and out on the right at one height

source [file join [file dirname [file normalize [info script]]] draw.tcl]

proc mos {name type x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$type $name {*}$args guard 0 viasrc 0 viadrn 0 viagate 0 doports 0
}

# via1 on each 0.26 um source or drain strip
proc via1_strips {xs yc {height 0.6}} {
    foreach x $xs {
        cut via1 [expr {$x + 0.13}] $yc $height
    }
}

# Unit outline, rails and tracks
set ::unit_width 9.4
set ::unit_height 15.0
set ::vbias_rail {0.0 0.45}
set ::vss_rail {2.0 3.2}
set ::signal_track {10.4 10.7}
set ::vdd_strap {13.8 15.0}
set ::edge_length 0.25
set ::stretch_tail_width 5.8

proc shrink_element {cell {dummy 0}} {
    load $cell -force
    set width $::unit_width
    lassign $::vbias_rail vb0 vb1
    lassign $::vss_rail vs0 vs1
    lassign $::signal_track sg0 sg1
    lassign $::vdd_strap vd0 vd1

    # Tails: M5 starved by vbias, M11 on vdd; tops level so both inverters sit at one height
    mos m5 sg13_lv_nmos 1.2 0.95 w 6.5 l 0.13 nf 8 topc 0 botc 1
    set tail_b $::stretch_tail_width
    set y11 [expr {7.45 - $tail_b}]
    mos m11 sg13_lv_nmos 6.18 $y11 w $tail_b l 0.13 nf 4 topc 0 botc 1

    # Edge devices, two fingers each, poly of N and P in line; strips at x0 + 0.02 + k * pitch
    set length $::edge_length
    set pitch [expr {$length + 0.38}]
    set inverters {2.6 6.6}
    foreach x0 $inverters n {m3 m9} p {m1 m7} {
        mos $n sg13_lv_nmos $x0 8.3 w 1.625 l $length nf 2 topc 1 botc 0
        mos $p sg13_lv_pmos [expr {$x0 - 0.31}] 10.6 w 2.6 l $length nf 2 topc 0 botc 1
    }

    # Rails across the whole unit
    rect metal2 0 $vb0 $width $vb1
    rect metal2 0 $vs0 $width $vs1
    rect metal1 0 $vd0 $width $vd1
    rect metal2 0 $vd0 $width $vd1
    rect metal3 0 $vd0 $width $vd1
    set yc [expr {($vd0 + $vd1) / 2}]
    for {set x 0.45} {$x < $width - 0.3} {set x [expr {$x + 0.6}]} {
        cut [expr {round($x / 0.6) % 2 ? "via2" : "via1"}] $x $yc 0.8
    }

    # Substrate tie column and n-well tie strip
    rect psd 0.2 0.65 0.6 9.55
    rect psc 0.27 0.72 0.53 9.48
    rect metal1 0.2 0.65 0.6 9.55
    cut via1 0.4 [expr {($vs0 + $vs1) / 2}] 0.8
    rect nwell 0 10.66 $width $vd1
    rect nsd 0.3 14.1 [expr {$width - 0.3}] 14.6
    rect nsc 0.37 14.17 [expr {$width - 0.37}] 14.53

    # M5 gates to vbias
    rect metal1 1.475 0.05 5.305 1.18
    foreach x {1.75 2.75 3.75 4.75} {
        cut via1 $x 0.225
    }

    # M11 gates to vdd on Metal3
    rect metal1 6.455 [expr {$y11 + 0.07}] 9.1 [expr {$y11 + 0.23}]
    rect metal1 8.7 0.9 9.1 [expr {max(1.4, $y11 + 0.23)}]
    cut via1 8.9 1.1
    rect metal2 8.7 0.9 9.1 1.3
    cut via2 8.9 1.1
    rect metal3 8.7 0.9 9.1 $vd1

    # Tail sources to vss
    via1_strips {1.22 2.24 3.26 4.28 5.30 6.20 7.22 8.24} [expr {($vs0 + $vs1) / 2}]

    # Tail drains up to the edge devices' sources
    foreach x {1.73 2.75 3.77 4.79} {
        rect metal1 $x 7.6 [expr {$x + 0.26}] 8.35
    }
    rect metal1 1.73 8.05 5.05 8.35
    foreach x {6.71 7.73} {
        rect metal1 $x 7.6 [expr {$x + 0.26}] 8.35
    }
    rect metal1 6.62 8.05 [expr {6.6 + 0.28 + 2 * $pitch}] 8.35
    foreach x0 $inverters {
        foreach k {0 2} {
            set x [expr {$x0 + 0.02 + $k * $pitch}]
            rect metal1 $x 8.05 [expr {$x + 0.26}] 8.7
        }
    }

    # Gate blocks: poly bridge and Metal1 between the N and P gate contacts
    foreach x0 $inverters {
        foreach k {0 1} {
            set x [expr {$x0 + $pitch / 2 + $k * $pitch}]
            rect poly $x 10.18 [expr {$x + 0.3}] 10.9
        }
        rect metal1 [expr {$x0 - 0.6}] 10.25 [expr {$x0 + $pitch / 2 + $pitch + 0.28}] 10.83
        cut via1 [expr {$x0 - 0.3}] [expr {($sg0 + $sg1) / 2}]
    }

    # Drains of each inverter joined on Metal2
    foreach x0 $inverters {
        set x [expr {$x0 + 0.02 + $pitch}]
        via1_strips $x 9.78 0.3
        via1_strips $x 11.32 0.3
        rect metal2 [expr {$x - 0.02}] 9.55 [expr {$x + 0.28}] 11.55
    }
    lassign [lmap x0 $inverters {expr {$x0 + $pitch}}] drain_a drain_b

    # P sources up to vdd
    foreach x0 $inverters {
        foreach k {0 2} {
            set x [expr {$x0 + 0.02 + $k * $pitch}]
            rect metal1 $x 13.3 [expr {$x + 0.26}] $vd0
        }
    }

    # Signal track: in, mid, out
    rect metal2 $drain_a $sg0 6.44 $sg1
    if {$dummy} {
        rect metal2 0.5 $sg0 2.44 $sg1
        rect metal2 0.9 $vs1 1.2 $sg1
        rect metal2 $drain_b $sg0 [expr {$width - 0.5}] $sg1
    } else {
        rect metal2 0 $sg0 2.44 $sg1
        rect metal2 $drain_b $sg0 $width $sg1
    }

    save $cell
}
