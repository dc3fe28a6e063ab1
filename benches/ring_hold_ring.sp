ring hold of the drawn ring alone: widest pulse carried for a full lap as one pulse
.include spice/tdc_ring.spice
.include build/netlist/tdc_header.spice
.include build/netlist/tdc_bias_dac.spice
.option klu

* The ring sees vbias from the DAC's own filter and vdd_sw through the header's
* switch and decoupling, so both sag as they do in the macro; no lap detector.
.param code=31 level=4 width=2.6
.param delay={vdd < 1.14 ? 5.9n : (vdd > 1.26 ? 3.4n : 4.1n)}
.csparam tend={3n + 4n + 2.1*delay}
.csparam half={vdd/2}
.csparam start=3n

vsupply VDD 0 {vdd}
vt4 t4 0 {vdd*floor(code/16)}
vt3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0 t0 0 {vdd*(code-2*floor(code/2))}
vpd pd 0 0
vd3 d3 0 {vdd*floor(level/8)}
vd2 d2 0 {vdd*(floor(level/4)-2*floor(level/8))}
vd1 d1 0 {vdd*(floor(level/2)-2*floor(level/4))}
vd0 d0 0 {vdd*(level-2*floor(level/2))}
iiref iref 0 10u
rref iref 0 1meg
cref iref 0 5p
vrun run_source 0 pwl(0 0 1n 0 1.05n {vdd})
rrun run_source run 1k
varm arm_source 0 pwl(0 0 2n 0 2.05n {vdd})
rarm arm_source arm 1k
vpulse pulse_source 0 pwl(0 0 3n 0 3.05n {vdd} '3n+width*1n' {vdd} '3.05n+width*1n' 0)
rpulse pulse_source pulse 50

xheader pd iref vbias VDD vdd_sw vdd_bias 0 tdc_header
xdac iref t4 t3 t2 t1 t0 vbias vdd_bias 0 tdc_bias_dac
xdut pulse arm run d3 d2 d1 d0 vbias loop taken vdd_sw 0 tdc_ring
.option rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
save v(loop)

* The macro's ring_hold search on the grid 2.0, 2.2, 2.3, 2.4, 2.6 and 3.0 ns
set w = "2.6"
repeat 4
  alterparam width = $w
  reset
  tran 10p $&tend 0 10p
  wrdata hold_{$w}.txt v(loop)

  let last = length(time) - 1
  let before = v(loop)[0,last-1]
  let after = v(loop)[1,last]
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
end
.endc
.end
