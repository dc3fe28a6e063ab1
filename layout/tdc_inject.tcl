# Injection gate of the shrink ring, hand placed and hand routed

# rect and cut
source [file join [file dirname [file normalize [info script]]] draw.tcl]

namespace eval inject {
    variable device
    variable stdcell
    variable pinmap
    array set device {}
    array set stdcell {}

    # Pin points of the kit cells, from the LEF, relative to the cell origin
    array set pinmap {
        inv_1   {A {0.47 1.685} Y {0.97 1.685}}
        inv_2   {A {0.445 1.685} Y {1.30 1.685}}
        inv_4   {A {1.00 1.71} Y {2.39 1.70}}
        inv_8   {A {1.20 1.70} Y {3.40 1.685}}
        nand2_1 {A {1.435 1.685} B {0.475 1.685} Y {0.96 2.20}}
        buf_1   {A {0.48 2.095} X {1.45 2.60}}
    }
}

# Device placed by the centre of its diffusion; gates contacted on top
proc inject::mos {name type cx cy w l {nf 1} {topc 1}} {
    variable device
    box 0um 0um 0um 0um
    magic::gencell sg13g2::$type $name w $w l $l nf $nf topc $topc botc 0 \
        guard 0 viasrc 0 viadrn 0 viagate 0
    select cell $name
    lassign [box values] llx lly urx ury
    set extension [expr {$topc ? 0.37 : 0.18}]
    set x [expr {$cx - ($urx - $llx) / 2.0}]
    set y [expr {$cy + $w / 2.0 + $extension - ($ury - $lly)}]
    move to ${x}um ${y}um
    select clear
    set device($name) [list $cx $cy $w $l]
}

proc inject::resistor {name cx bottom l} {
    box [expr {$cx - 0.25}]um ${bottom}um [expr {$cx - 0.25}]um ${bottom}um
    magic::gencell sg13g2::rppd $name w 0.5 l $l guard 0 bar 0
    select clear
}

proc inject::cell {name type x y} {
    variable stdcell
    box ${x}um ${y}um ${x}um ${y}um
    getcell sg13g2_$type
    identify $name
    select clear
    set stdcell($name) [list $type $x $y]
}

# Via1 on a terminal; returns the point the Metal2 riser starts from
proc inject::terminal {spec} {
    variable device
    variable stdcell
    variable pinmap
    lassign $spec name pin yover
    if {[info exists stdcell($name)]} {
        lassign $stdcell($name) type x0 y0
        lassign [dict get $pinmap($type) $pin] dx dy
        set x [expr {$x0 + $dx}]
        set y [expr {$y0 + $dy}]
        cut via1 $x $y
        return [list $x $y]
    }
    lassign $device($name) cx cy w l
    set top [expr {$cy + $w / 2.0}]
    set bottom [expr {$cy - $w / 2.0}]
    switch $pin {
        D {
            set x [expr {$cx - $l / 2.0 - 0.19}]
            set y [expr {$top - 0.215}]
        }
        Dlow {
            set x [expr {$cx - $l / 2.0 - 0.19}]
            set y [expr {$bottom + 0.215}]
        }
        G {
            set x [expr {$cx + 0.2}]
            set y [expr {$top + 0.29}]
            rect metal1 [expr {$cx - 0.13}] [expr {$top + 0.14}] [expr {$cx + 0.305}] [expr {$top + 0.44}]
        }
    }
    if {$yover ne ""} {set y $yover}
    cut via1 $x $y
    return [list $x $y]
}

# Source strip run down to the rail below the band
proc inject::to_rail {name rail} {
    variable device
    lassign $device($name) cx cy w l
    set x [expr {$cx + $l / 2.0 + 0.19}]
    rect metal1 [expr {$x - 0.13}] $rail [expr {$x + 0.13}] [expr {$cy - $w / 2.0 + 0.2}]
}

# One Metal3 track per net: Metal2 risers from the terminals, via3 where a Metal4 link lands
proc inject::route {y terminals {links {}}} {
    set xs $links
    foreach spec $terminals {
        lassign [terminal $spec] x ty
        set low [expr {min($ty, $y) - 0.15}]
        set high [expr {max($ty, $y) + 0.15}]
        if {$high - $low < 0.72} {
            set middle [expr {($high + $low) / 2.0}]
            set low [expr {$middle - 0.36}]
            set high [expr {$middle + 0.36}]
        }
        rect metal2 [expr {$x - 0.1}] $low [expr {$x + 0.1}] $high
        cut via2 $x $y
        lappend xs $x
    }
    foreach x $links {
        cut via3 $x $y
    }
    set left [expr {min([tcl::mathfunc::min {*}$xs] - 0.15, [tcl::mathfunc::max {*}$xs] - 0.57)}]
    set right [expr {max([tcl::mathfunc::max {*}$xs] + 0.15, $left + 0.72)}]
    rect metal3 $left [expr {$y - 0.1}] $right [expr {$y + 0.1}]
}

proc inject::link {x y1 y2} {
    rect metal4 [expr {$x - 0.1}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.1}] [expr {max($y1, $y2) + 0.15}]
}

proc inject::stack {x y {top metal3}} {
    cut via1 $x $y
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    cut via2 $x $y
    if {$top eq "metal4"} {
        rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        cut via3 $x $y
    }
}

proc inject::port_shape {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
    set ::inject_port($name) [list $layer {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3f $value}]]
}

proc inject::draw {} {
    set units [units]
    units microns
    variable device
    set before [cellname list allcells]
    if {"sg13g2_nand2_1" ni $before} {
        gds readonly true
        gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
    }
    load tdc_inject
    box values 0 0 0 0

    # Logic row
    set y 0.28
    foreach {name type x} {
        x1 inv_1 0.24    x2 nand2_1 1.68   x3 nand2_1 3.60   x4 nand2_1 5.52
        x5 nand2_1 7.44  x6 nand2_1 9.36   x7 nand2_1 11.28  x8 buf_1 13.20
        x9 nand2_1 15.12 x10 nand2_1 17.04 x11 nand2_1 18.96 x12 nand2_1 20.88
        x13 inv_1 22.80  x14 inv_1 24.24   x15 inv_2 25.68   x16 inv_4 27.60
        x17 inv_8 30.48
    } {
        cell $name $type $x $y
    }

    # PMOS band on vdd
    # The PMOS implant reaches 0.3 um past the gate; the band keeps it clear of the row's n-taps (pSD.e).
    foreach {name w l cx} {
        XM9 3 0.2 0.9      XM10 3 0.2 2.2    XMS5 1 0.13 3.5   XMS1 4 0.13 4.8
        XMA2 2 0.13 6.1    XM1 3 0.2 7.4     XM2 3 0.2 8.7     XM5 3 0.2 10.0
        XM6 3 0.2 11.3     XMF1 2 0.13 12.6  XMF2 0.5 0.13 13.9 XMB2 1.5 0.13 17.1
    } {
        mos $name sg13_lv_pmos $cx [expr {4.75 + $w / 2.0}] $w $l
        to_rail $name 4.1
    }
    mos XMD4 sg13_lv_pmos 15.5 5.1 0.3 1
    to_rail XMD4 4.1
    rect metal1 14.68 4.73 14.94 5.18
    rect nwell 0 3.9 17.95 9.1

    # NMOS band on vss
    foreach {name w l cx} {
        XM11 4 0.2 0.9     XM12 4 0.2 2.2    XMS2 2 0.13 3.5   XMS3 1 0.13 4.8
        XMA1 1 0.13 6.1    XM3 4 0.2 7.4     XM4 4 0.2 8.7     XM7 4 0.2 10.0
        XM8 4 0.2 11.3     XMF3 2 0.13 12.6  XMF4 2 0.13 13.9  XMD3 4 0.13 15.2
        XMB1 0.5 0.13 16.5
    } {
        mos $name sg13_lv_nmos $cx [expr {10.05 + $w / 2.0}] $w $l
    }
    foreach name {XM12 XMS2 XM4 XM8 XMF4 XMA1 XMD3 XMB1} {
        to_rail $name 9.7
    }

    # XMS3 source on its left strip
    rect metal1 4.415 9.7 4.675 10.25

    # Series stacks joined under the gates
    rect metal1 1.06 10.12 2.04 10.32
    rect metal1 7.56 10.12 8.54 10.32
    rect metal1 10.16 10.12 11.14 10.32
    rect metal1 12.725 10.12 13.775 10.32

    rect psubdiff 0.4 9.4 35.5 9.7
    rect psubdiffcont 0.5 9.47 35.4 9.63
    rect metal1 0.2 9.40 37.3 9.77

    # Dither capacitors, binary weighted from 0.2u/0.6u units
    # The generator's gate contacts sit 0.16 um from the fingers' diffusion contacts (M1.b), so the
    # fingers are left bare and joined by a poly bar contacted clear of the diffusion.
    set capy 10.45
    foreach {name nf cx gate tap} {
        XMC1 1 17.87 17.87 18.39
        XMC2_3 2 20.13 19.61 20.13
        XMC4_7 4 23.95 22.39 22.91
        XMC8_15 8 30.89 27.25 27.77
    } {
        mos $name sg13_lv_nmos $cx $capy 0.2 0.6 $nf 0
        set first [expr {$cx - ($nf - 1) * 0.52 - 0.3}]
        set last [expr {$cx + ($nf - 1) * 0.52 + 0.3}]
        set edge [expr {$nf * 0.52 + 0.13}]
        rect poly $first [expr {$capy + 0.23}] $last [expr {$capy + 0.53}]
        rect polycont [expr {$gate - 0.08}] [expr {$capy + 0.30}] [expr {$gate + 0.08}] [expr {$capy + 0.46}]
        rect metal1 [expr {$gate - 0.15}] [expr {$capy + 0.30}] [expr {$gate + 0.15}] [expr {$capy + 0.65}]
        rect metal1 [expr {$cx - $edge}] [expr {$capy - 0.35}] [expr {$cx + $edge}] [expr {$capy + 0.08}]
        set device($name.gate) [list $gate [expr {$capy + 0.475}]]
        set device($name.tap) [list $tap [expr {$capy - 0.135}]]
    }

    # Stretch inverter and capacitor in the well on vdd_stretch
    # XMS4 sits at the well's left end, over XMS3, so the stretch nets stay a few microns long.
    # Its source is the left strip, so the drain faces the admit_late_b riser.
    mos XMS4 sg13_lv_pmos 5.2 16.1 1 0.62
    rect metal1 4.57 14.9 4.83 15.8
    mos XMS6 sg13_lv_pmos 15.88 20.6 10 2 8
    for {set i 0} {$i < 9} {incr i} {
        set x [expr {6.36 + $i * 2.38}]
        rect metal1 [expr {$x - 0.13}] 14.9 [expr {$x + 0.13}] 15.7
    }
    rect nwell 4.24 14.45 26.0 26.0
    rect nsubdiff 4.5 14.75 25.7 15.05
    rect nsubdiffcont 4.6 14.82 25.6 14.98
    rect metal1 4.5 14.68 27.13 15.12

    # XMS6 gates tied to vss at the top strap
    rect metal1 6.8 25.74 24.96 26.2
    foreach x {7.6 15.6 23.6} {
        cut via1 $x 25.97
        rect metal2 [expr {$x - 0.2}] 25.8 [expr {$x + 0.2}] 27.2
        cut via2 $x 27.075
    }

    # Resistors
    # The generator's Metal2 end stubs fall short of M2.d; the ones not met by a riser are widened.
    resistor XRS1 3.0 15.5 8
    resistor XRS2 26.9 15.5 10
    resistor XR1 28.3 15.5 3.78
    rect metal1 26.67 14.68 27.13 15.835
    rect metal2 26.72 15.505 27.08 15.95
    rect metal2 26.72 25.9 27.08 26.355
    cut via2 26.9 26.17
    rect metal3 26.75 26.07 38.2 26.27
    rect metal2 28.3 19.765 29.0 20.135

    # Logic row nets
    route 0.90 {{x1 A} {x5 B}} {1.5}
    route 1.32 {{x1 Y} {x2 B} {x9 B}}
    route 1.74 {{x2 Y} {x3 A}}
    route 2.16 {{x2 A} {x4 B} {x7 B} {x11 B}}
    route 2.58 {{x3 B} {x4 Y}}
    route 3.00 {{x3 Y} {x4 A} {x5 A} {x12 A}}
    route 1.74 {{x5 Y} {x6 A}}
    route 0.90 {{x6 B} {x7 Y}}
    route 2.58 {{x6 Y} {x7 A} {x8 A}}
    route 0.90 {{x8 X} {x9 A}}
    route 1.74 {{x9 Y} {x10 A}}
    route 0.90 {{x10 B} {x11 Y} {x12 B}}
    route 1.32 {{x10 Y} {x11 A}}
    route 1.74 {{x12 Y} {x13 A}}
    route 0.90 {{x13 Y}} {24.1}
    route 0.90 {{x14 Y}} {25.5}
    route 0.90 {{x15 Y}} {27.3}
    route 0.90 {{x16 Y}} {30.3}
    route 0.90 {{x17 Y}} {34.2}

    # PMOS band nets
    route 5.07 {{XM2 G}} {9.15}
    rect metal3 0 4.97 8.9 5.17
    route 5.07 {{XM5 D} {XM6 D}} {9.8}
    rect metal3 9.56 4.97 36.0 5.17
    route 5.49 {{XM9 D} {XM10 D} {XMS1 G} {XMS5 G}} {3.0}
    route 5.49 {{XM1 D} {XM2 D} {XM5 G}} {8.3}
    route 5.49 {{XM6 G} {XMF1 D} {XMF2 D}} {11.8}
    route 5.49 {{XMD4 D 4.955} {XMB2 G}} {16.0}
    route 6.33 {{XM9 G}} {1.5}
    route 6.33 {{XM1 G}} {7.8}
    route 6.75 {{XMF2 G} {XMB2 D}} {13.4}
    route 7.17 {{XMA2 D} {XMF1 G} {XMD4 G}} {5.845 14.5}

    # NMOS band nets
    route 10.60 {{XM11 D} {XMS2 G}} {3.0}
    route 10.60 {{XM3 D} {XM7 G}} {8.3}
    route 10.60 {{XM8 G} {XMF3 D}} {11.8}
    route 10.60 {{XMF4 G} {XMD3 G}} {14.5}
    route 11.02 {{XM11 G}} {1.5}
    route 11.02 {{XM4 G}} {9.15}
    route 11.02 {{XMF3 G} {XMB1 D}} {13.4}
    route 11.44 {{XM12 G}} {24.1}
    route 11.86 {{XM7 D}} {9.8}

    # Enable gates joined on one Metal2 riser
    terminal {XM10 G}
    rect metal2 2.3 7.89 2.5 14.49

    # Dither taps
    foreach {name y x} {XMC8_15 11.44 34.2 XMC1 11.86 25.5 XMC2_3 12.28 27.3 XMC4_7 12.70 30.3} {
        lassign $device($name.tap) tx ty
        cut via1 $tx $ty
        rect metal2 [expr {$tx - 0.1}] [expr {$ty - 0.15}] [expr {$tx + 0.1}] [expr {$y + 0.15}]
        cut via2 $tx $y
        cut via3 $x $y
        rect metal3 [expr {min($tx, $x) - 0.15}] [expr {$y - 0.1}] [expr {max($tx, $x) + 0.15}] [expr {$y + 0.1}]
        link $x 0.90 $y
    }

    # Stretch chain on Metal2 risers in the gaps between the band terminals
    # stretch_drive, crossing to XRS1 on Metal3
    terminal {XMS5 D}
    terminal {XMS2 D}
    rect metal2 3.145 5.385 3.345 13.15
    cut via2 3.245 13.0
    rect metal3 1.45 12.9 3.395 13.1
    cut via2 1.6 13.0
    rect metal2 1.5 12.85 1.7 24.425
    rect metal2 1.5 24.055 3.18 24.425

    # admit_late
    terminal {XMS1 D}
    terminal {XMS3 G}
    terminal {XMS4 G}
    rect metal2 4.02 8.435 4.645 8.635
    rect metal2 4.445 8.385 4.645 8.685
    rect metal2 4.02 11.24 5.1 11.44
    rect metal2 4.9 11.19 5.1 11.49
    rect metal2 4.02 8.435 4.22 17.04
    rect metal2 2.82 15.505 4.22 15.875
    rect metal2 4.02 16.79 5.5 16.99
    rect metal2 5.3 16.74 5.5 17.04

    # admit_late_b from the right-hand drain strips of XMS3 and XMS4
    cut via1 5.055 10.265
    rect metal2 4.955 10.07 5.155 10.79
    cut via2 5.055 10.60
    route 10.60 {{XMA1 G}}
    rect metal3 4.905 10.5 6.45 10.7
    terminal {XMA2 G}
    rect metal2 6.2 6.89 6.4 13.6
    rect metal2 5.6 13.4 6.4 13.6
    cut via1 5.7 15.9
    rect metal2 5.6 13.4 5.8 16.05

    # admit_c from XMA1 up to the PMOS band track
    route 11.02 {{XMA1 D}} {5.845}

    # Dither nets out to XR1, and the loop input
    route 14.56 {{XMD3 D}}
    rect metal2 28.2 14.41 28.4 15.875
    cut via2 28.3 14.56
    rect metal3 14.795 14.46 28.45 14.66
    route 14.98 {{XMB1 G}} {16.0}
    rect metal2 28.8 14.83 29.0 20.135
    cut via2 28.9 14.98
    rect metal3 15.85 14.88 29.05 15.08
    foreach name {XMC1 XMC2_3 XMC4_7 XMC8_15} {
        lassign $device($name.gate) gx gy
        cut via1 $gx $gy
        rect metal2 [expr {$gx - 0.1}] [expr {$gy - 0.15}] [expr {$gx + 0.1}] 15.13
        cut via2 $gx 14.98
    }
    route 15.40 {{XM3 G}} {7.8}
    rect metal3 7.45 15.3 36.1 15.5

    # Links between the logic row and the two channels
    link 1.5 0.90 11.02
    link 24.1 0.90 11.44
    link 3.0 5.49 10.60
    link 5.845 7.17 11.02
    link 7.8 6.33 15.40
    link 8.3 5.49 10.60
    link 9.15 5.07 11.02
    link 9.8 5.07 11.86
    link 11.8 5.49 10.60
    link 13.4 6.75 11.02
    link 14.5 7.17 10.60
    link 16.0 5.49 14.98

    # Power straps and spines at the right edge
    rect metal1 35.2 0.06 38.3 0.50
    rect metal1 35.2 3.84 38.3 4.28
    stack 36.2 0.28
    stack 36.2 4.06
    stack 36.9 9.585 metal4
    rect metal4 36.6 0.03 37.2 27.3
    rect metal4 37.6 3.81 38.2 26.27
    cut via3 36.9 0.28
    cut via3 36.9 27.075
    cut via3 37.9 4.06
    cut via3 37.9 26.17
    rect metal3 0.5 26.85 38.5 27.3

    # Ports
    port_shape vss metal3 35.5 0.03 38.5 0.53
    port_shape vdd metal3 35.5 3.81 38.5 4.31
    cut via2 35.85 5.07
    port_shape out metal2 35.7 4.97 38.5 5.17
    cut via2 35.95 15.40
    port_shape loop metal2 35.8 15.3 38.5 15.5
    port_shape run metal3 0 4.97 1.0 5.17
    foreach {name pin} {
        pulse {x1 A} arm {x2 A} taken {x8 X} dth0 {x14 A} dth1 {x15 A} dth2 {x16 A} dth3 {x17 A}
    } {
        lassign [terminal $pin] x y
        port_shape $name metal2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] [expr {$y + 0.15}]
    }

    # Save the cell and its devices, and drop the unused kit cells
    select top cell
    set used [cellname list children tdc_inject]
    foreach name [cellname list allcells] {
        if {$name ni $before && $name ni $used && $name ne "tdc_inject"} {
            cellname delete $name
        }
    }
    writeall force {*}$used tdc_inject
    select clear
    units {*}$units
}

inject::draw
