# Drawing primitives shared by the element's and the injection gate's scripts, in microns

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# a via of cut width centred on a point
proc cut {layer xc yc {height 0.2}} {
    rect $layer [expr {$xc - 0.1}] [expr {$yc - $height / 2}] [expr {$xc + 0.1}] [expr {$yc + $height / 2}]
}
