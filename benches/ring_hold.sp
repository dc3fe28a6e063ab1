ring hold: widest pulse that the closed ring carries for a full lap as one pulse
.include spice/tdc_ring.spice
.include spice/tdc_macro.spice
.option klu

* Code 31 gives the shortest loop and the least shrink, so the width held there
* bounds the width held at any trimmed code.
.param code=31 width=2.0
.include benches/macro_fixture.spice
vpulse pulse_source 0 pwl(0 0 8n 0 8.05n {vdd} '8n+width*1n' {vdd} '8.05n+width*1n' 0)
rpulse pulse_source pulse 50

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
