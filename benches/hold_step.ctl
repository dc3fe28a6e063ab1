* One step of ring_hold's search, shared by the macro's deck and the drawn ring's own: it
* judges the run just made at width $w on the vector named by $probe, and sets the next
* width or leaves the repeat loop. The search runs on the grid 2.0, 2.2, 2.3, 2.4, 2.6 and
* 3.0 ns from 2.6 ns. Holding is monotonic in width, so a held width sends the search up
* and any other width sends it down.
*
* Held, as ring_hold.py judges it: the first four crossings after the pulse starts rise,
* fall, rise and fall, and the second lap is over half the width.
let wave = $probe
let last = length(time) - 1
let before = wave[0,last-1]
let after = wave[1,last]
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
