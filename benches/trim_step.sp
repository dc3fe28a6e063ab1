trim step: alpha of the ring at all 32 codes, laps 1 and 2 of a 1 ns pulse
.include spice/tdc_ring.spice
.include spice/tdc_macro.spice
.option klu

.param code=0 level=4
.csparam half={vdd/2}
* Two laps at code 0, the slowest loop, from the supply (loop delay at code 0
* about 4 ns at 1.2 V).
.param delay={vdd < 1.14 ? 6.1n : (vdd > 1.26 ? 3.5n : 4.1n)}
.csparam stop={2.5n + 2.1*delay + 1.5n}
.include benches/macro_fixture.spice
vpulse pulse_source 0 pwl(0 0 2.5n 0 2.55n {vdd} 3.5n {vdd} 3.55n 0)
rpulse pulse_source pulse 50

.control
save v(xdut.loop) v(xdut.vbias)
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $code
  reset
  tran 10p $&stop 0 10p
  meas tran rise1 when v(xdut.loop)=$&half rise=1
  meas tran fall1 when v(xdut.loop)=$&half fall=1
  meas tran rise2 when v(xdut.loop)=$&half rise=2
  meas tran fall2 when v(xdut.loop)=$&half fall=2
  meas tran vbias find v(xdut.vbias) at=2n
  let lapped = ((fall1 - rise1) - (fall2 - rise2)) * 1e12
  let gap = (rise2 - rise1) * 1e9
  echo "trim_row $code $&lapped $&vbias $&gap"
end
.endc
.end
