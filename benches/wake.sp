wake: pd released at 50 ns from a settled power-down, reference switched on by the same edge, trimmed code, level 4
.include spice/tdc_ring.spice
.include spice/tdc_macro.spice
.include build/netlist/lap_counter_cells.spice
.option klu
* The trimmed code of each supply, where convert's search starts
.include benches/trimmed_code.spice
.param code={trimmed_code} level=4

* supply
vsupply VDD 0 {vdd}

* power-down, released at 50 ns
vpd pd_source 0 pwl(0 {vdd} 50n {vdd} 50.05n 0)
rpd pd_source pd 1k

* iref pin network outside the macro. The sink follows pd's own edge
* and loses its headroom near 0 V, as a transistor sink would.
riref iref 0 1meg
ciref iref 0 5p
breference iref 0 i = '10u * (1 - v(pd_source) / vdd) * (1 - exp(-max(v(iref), 0) / 25m))'

* trim code and dither level
vtrim4 trim4_source 0 {vdd*floor(code/16)}
vtrim3 trim3_source 0 {vdd*(floor(code/8)-2*floor(code/16))}
vtrim2 trim2_source 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim1 trim1_source 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim0 trim0_source 0 {vdd*(code-2*floor(code/2))}
rtrim4 trim4_source trim4 1k
rtrim3 trim3_source trim3 1k
rtrim2 trim2_source trim2 1k
rtrim1 trim1_source trim1 1k
rtrim0 trim0_source trim0 1k
vdth3 dth3_source 0 {vdd*floor(level/8)}
vdth2 dth2_source 0 {vdd*(floor(level/4)-2*floor(level/8))}
vdth1 dth1_source 0 {vdd*(floor(level/2)-2*floor(level/4))}
vdth0 dth0_source 0 {vdd*(level-2*floor(level/2))}
rdth3 dth3_source dth3 1k
rdth2 dth2_source dth2 1k
rdth1 dth1_source dth1 1k
rdth0 dth0_source dth0 1k

* arm, run and pulse idle, counter held clear
vpulse pulse_source 0 0
rpulse pulse_source pulse 1k
varm arm_source 0 0
rarm arm_source arm 1k
vrun run_source 0 0
rrun run_source run 1k
vclear clear_source 0 0
rclear clear_source clear_n 1k

xdut VDD 0 pulse iref trim4 trim3 trim2 trim1 trim0 pd arm run dth3 dth2 dth1 dth0 lap busy taken vdd_sw tdc_macro
xcounter lap clear_n q0 q1 q2 q3 q4 q5 q6 q7 vdd_sw 0 lap_counter_cells

.save v(VDD) v(vdd_sw) v(xdut.vbias) v(xdut.loop) v(busy)

* Nothing in the ring is timed here, only settling over microseconds, so the step may grow
* to 1 ns. An earlier ring stopped on a too small step at tt with 1 ns as it woke up; the
* present one wakes at every corner with 1 ns, and t_ready is within 0.05 ns of the figure
* at 0.25 ns there (design failures).
* The final levels are read at t_end, 1.95 us after the release, and must have stopped
* moving over the last 200 ns.
.csparam t_end=2u t_before=1.8u

.control
tran 100p $&t_end 0 1n
let release = 50.025n
let supply = -1
meas tran supply find v(VDD) at=$&t_end

* power-down start, low and flat up to the release
let vdd_sw_start = -1
meas tran vdd_sw_start find v(vdd_sw) at=0
let vdd_sw_asleep = -1
meas tran vdd_sw_asleep find v(vdd_sw) at=50n
let vbias_asleep = -1
meas tran vbias_asleep find v(xdut.vbias) at=50n
if supply < 1 or vdd_sw_asleep < 0 or vdd_sw_asleep > 0.05 or abs(vdd_sw_asleep - vdd_sw_start) > 1m
  echo wake: power-down start not settled
  quit 1
end

* vdd_sw, last exit from the 0.1 % band around its value at the end
let vdd_sw_final = -1
meas tran vdd_sw_final find v(vdd_sw) at=$&t_end
let vdd_sw_before = -1
meas tran vdd_sw_before find v(vdd_sw) at=$&t_before
let vdd_sw_high = -1
meas tran vdd_sw_high max v(vdd_sw) from=50n to=$&t_end
let upper = vdd_sw_final * 1.001
let lower = vdd_sw_final * 0.999
let t_upper = release
if vdd_sw_high > upper
  let t_upper = -1
  meas tran t_upper when v(vdd_sw)=$&upper cross=last
end
let t_lower = -1
meas tran t_lower when v(vdd_sw)=$&lower cross=last
if vdd_sw_final < 0.5 or t_upper < 0 or t_lower < release
  echo wake: vdd_sw did not settle
  quit 1
end
let t_vdd_sw = max(t_upper, t_lower)

* vbias the same way
let vbias_final = -1
meas tran vbias_final find v(xdut.vbias) at=$&t_end
let vbias_before = -1
meas tran vbias_before find v(xdut.vbias) at=$&t_before
let vbias_high = -1
meas tran vbias_high max v(xdut.vbias) from=50n to=$&t_end
let upper = vbias_final * 1.001
let lower = vbias_final * 0.999
let t_upper = release
if vbias_high > upper
  let t_upper = -1
  meas tran t_upper when v(xdut.vbias)=$&upper cross=last
end
let t_lower = -1
meas tran t_lower when v(xdut.vbias)=$&lower cross=last
if vbias_final < 0.3 or t_upper < 0 or t_lower < release
  echo wake: vbias did not settle
  quit 1
end
let t_vbias = max(t_upper, t_lower)

* ring idle, with loop and busy low at the end and the last fall of either after the release
let loop_end = -1
meas tran loop_end find v(xdut.loop) at=$&t_end
let busy_end = -1
meas tran busy_end find v(busy) at=$&t_end
if loop_end < -0.05 or loop_end > 0.1 * supply or busy_end < -0.05 or busy_end > 0.1 * supply
  echo wake: ring not idle at the end
  quit 1
end
let half = supply / 2
let t_idle = release
foreach node xdut.loop busy
  let peak = -1
  meas tran peak max v($node) from=50n to=$&t_end
  if peak > half
    let t_fall = -1
    meas tran t_fall when v($node)=$&half fall=last
    if t_fall < release
      echo wake: $node fall not found
      quit 1
    end
    let t_idle = max(t_idle, t_fall)
  end
end

let t_ready_ns = (max(max(t_vdd_sw, t_vbias), t_idle) - release) * 1e9
let t_vbias_ns = (t_vbias - release) * 1e9
let t_vdd_sw_ns = (t_vdd_sw - release) * 1e9
let t_idle_ns = (t_idle - release) * 1e9
let vbias_drift_ppm = (vbias_final - vbias_before) / vbias_final * 1e6
let vdd_sw_drift_ppm = (vdd_sw_final - vdd_sw_before) / vdd_sw_final * 1e6
if abs(vbias_drift_ppm) > 100 or abs(vdd_sw_drift_ppm) > 100
  echo wake: vbias or vdd_sw still moving at the end of the run
  quit 1
end
let vdd_sw_asleep_mv = vdd_sw_asleep * 1000
let vbias_asleep_mv = vbias_asleep * 1000
echo t_ready_ns = $&t_ready_ns
echo t_vbias_ns = $&t_vbias_ns
echo t_vdd_sw_ns = $&t_vdd_sw_ns
echo t_idle_ns = $&t_idle_ns
echo vbias_final = $&vbias_final
echo vdd_sw_final = $&vdd_sw_final
echo vbias_drift_ppm = $&vbias_drift_ppm
echo vdd_sw_drift_ppm = $&vdd_sw_drift_ppm
echo vdd_sw_asleep_mv = $&vdd_sw_asleep_mv
echo vbias_asleep_mv = $&vbias_asleep_mv
.endc
.end
