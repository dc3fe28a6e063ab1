ring hold: widest pulse that the closed ring carries for a full lap as one pulse
.include spice/tdc_ring.spice
.include spice/tdc_macro.spice
.option klu
.param width=2.0

* Code 31 gives the shortest loop and the least shrink, so the width held there
* bounds the width held at any trimmed code.
vsupply VDD 0 {vdd}
vt4 t4 0 {vdd}
vt3 t3 0 {vdd}
vt2 t2 0 {vdd}
vt1 t1 0 {vdd}
vt0 t0 0 {vdd}
vpd pd 0 0
iiref iref 0 10u
rref iref 0 1meg
cref iref 0 5p

* inputs through their source impedance, 50 ps edges
vrun run_source 0 pwl(0 0 1n 0 1.05n {vdd})
rrun run_source run 1k
varm arm_source 0 pwl(0 0 2n 0 2.05n {vdd})
rarm arm_source arm 1k
vpulse pulse_source 0 pwl(0 0 8n 0 8.05n {vdd} '8n+width*1n' {vdd} '8.05n+width*1n' 0)
rpulse pulse_source pulse 50

xdut VDD 0 pulse iref t4 t3 t2 t1 t0 pd arm run lap busy taken vdd_sw tdc_macro

.control
set wr_singlescale
set wr_vecnames
save v(xdut.loop) v(busy)
foreach w 2.0 2.1 2.2 2.3 2.4 2.6 2.8 3.0
  alterparam width = $w
  reset
  tran 10p 24n 0 10p
  wrdata hold_{$w}.txt v(xdut.loop) v(busy)
end
.endc
.end
