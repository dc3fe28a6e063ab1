ring hold: widest pulse that the closed ring carries for a full lap as one pulse
.include spice/tdc_ring.spice
.include spice/tdc_macro.spice
.option klu

* Code 31 gives the shortest loop and the least shrink, so the width held there
* bounds the width held at any trimmed code.
.param code=31 level=4 width=2.6
* Two laps of the widest pulse at code 31, and the last loop delay as the window in
* which a locked loop never goes low, from the supply (loop delay at code 31 of 2.9 to
* 3.2 ns at 1.32 V, 3.9 ns at 1.2 V and 5.4 to 5.7 ns at 1.08 V in trim_step).
.param delay={vdd < 1.14 ? 5.9n : (vdd > 1.26 ? 3.4n : 4.1n)}
.csparam tend={3n + 4n + 2.1*delay}
.csparam tlast={3n + 4n + 1.1*delay}
.csparam half={vdd/2}
.csparam start=3n
.include benches/macro_fixture.spice
vpulse pulse_source 0 pwl(0 0 3n 0 3.05n {vdd} '3n+width*1n' {vdd} '3.05n+width*1n' 0)
rpulse pulse_source pulse 50

.control
set wr_singlescale
set wr_vecnames
set probe = "v(xdut.loop)"
save $probe v(busy)
set overrange_locked = -1
set overrange_busy_high = -1

* The search of benches/hold_step.ctl, from 2.6 ns, which is also the over-range case
set w = "2.6"
repeat 4
  alterparam width = $w
  reset
  tran 10p $&tend 0 10p
  wrdata hold_{$w}.txt v(xdut.loop) v(busy)
  meas tran lowest min v(xdut.loop) from=$&tlast to=$&tend
  meas tran busy_end find v(busy) at=$&tend

  * A locked loop must leave busy high
  if $w = 2.6
    set overrange_locked = 0
    set overrange_busy_high = 0
    if lowest > half
      set overrange_locked = 1
    end
    if busy_end > half
      set overrange_busy_high = 1
    end
  end

.include benches/hold_step.ctl
end
echo "overrange_locked = $overrange_locked"
echo "overrange_busy_high = $overrange_busy_high"
.endc
.end
