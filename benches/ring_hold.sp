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
save v(xdut.loop) v(busy)
set overrange_locked = -1
set overrange_busy_high = -1

* A search on the grid 2.0, 2.2, 2.3, 2.4, 2.6 and 3.0 ns. Holding is monotonic in
* width, so a held width sends the search up and any other width sends it down.
* 2.6 ns goes first because it is also the over-range case, and 2.0 ns next because
* a ring that loses 2.6 ns often loses every width.
set w = "2.6"
repeat 4
  alterparam width = $w
  reset
  tran 10p $&tend 0 10p
  wrdata hold_{$w}.txt v(xdut.loop) v(busy)
  meas tran lowest min v(xdut.loop) from=$&tlast to=$&tend
  meas tran busy_end find v(busy) at=$&tend

  * Held, as ring_hold.py judges it: the first four crossings after the pulse
  * starts rise, fall, rise and fall, and the second lap is over half the width.
  let last = length(time) - 1
  let before = v(xdut.loop)[0,last-1]
  let after = v(xdut.loop)[1,last]
  let t0 = time[0,last-1]
  let t1 = time[1,last]
  let cross = t0 + (half - before) * (t1 - t0) / (after - before + (after eq before))
  let late = cross gt start
  let rise = late * (before le half) * (after gt half)
  let fall = late * (before gt half) * (after le half)
  let position = vector(last) + 1
  let rises = floor(avg(rise) * position + 0.5)
  let falls = floor(avg(fall) * position + 0.5)
  let rise1 = vecmax(cross * rise * (rises eq 1))
  let fall1 = vecmax(cross * fall * (falls eq 1))
  let rise2 = vecmax(cross * rise * (rises eq 2))
  let fall2 = vecmax(cross * fall * (falls eq 2))
  let held = (vecmax(rises) ge 2) * (vecmax(falls) ge 2) * (rise1 lt fall1) * (fall1 lt rise2) * (rise2 lt fall2)
  let held = held * ((fall2 - rise2) gt ($w * 0.5n))
  echo "hold_verdict $w $&held"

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

  set next = "0"
  if held > 0.5
    if $w = 2.6
      set next = "3.0"
    end
    if $w = 2.0
      set next = "2.3"
    end
    if $w = 2.3
      set next = "2.4"
    end
  else
    if $w = 2.6
      set next = "2.0"
    end
    if $w = 2.3
      set next = "2.2"
    end
  end
  if $next = 0
    break
  end
  set w = "$next"
end
echo "overrange_locked = $overrange_locked"
echo "overrange_busy_high = $overrange_busy_high"
.endc
.end
