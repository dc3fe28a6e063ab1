dither: one-lap widths of a 1 ns pulse at dither levels 0 to 8, and alpha at level 4
.include spice/tdc_ring.spice
.include spice/tdc_macro.spice
.include benches/ring_settings.spice
.option klu

* The trimmed code of each supply, where convert's search starts
.include benches/trimmed_code.spice
.param code={trimmed_code} level=0
.csparam half={vdd/2}
* one and two laps at the trimmed code, from the supply (loop delay about 3.9 ns at 1.2 V)
.param delay={vdd < 1.14 ? 6.3n : (vdd > 1.26 ? 3.4n : 4.1n)}
.csparam onelap={3n + delay + 1.6n}
.csparam twolaps={3n + 2*delay + 1.6n}
.include benches/macro_fixture.spice
vpulse pulse_source 0 pwl(0 0 3n 0 3.05n {vdd} 4n {vdd} 4.05n 0)
rpulse pulse_source pulse 50

.control
save v(xdut.loop)

* one lap at every level, kept as variables because each run makes a new plot
foreach level 0 1 2 3 4 5 6 7 8
  alterparam level = $level
  reset
  tran $&max_step $&onelap 0 $&max_step
  let rise1 = -1
  let fall1 = -1
  meas tran rise1 when v(xdut.loop)=$&half rise=1
  meas tran fall1 when v(xdut.loop)=$&half fall=1
  if rise1 <= 0 or fall1 <= rise1
    echo dither: lap 1 not measured at level $level
    quit 1
  end
  let width = (fall1 - rise1) * 1e12
  set width$level = "$&width"
end

* alpha from the second lap at level 4
alterparam level = 4
reset
tran $&max_step $&twolaps 0 $&max_step
meas tran rise1 when v(xdut.loop)=$&half rise=1
meas tran fall1 when v(xdut.loop)=$&half fall=1
meas tran rise2 when v(xdut.loop)=$&half rise=2
meas tran fall2 when v(xdut.loop)=$&half fall=2
let alpha_ps = ((fall1 - rise1) - (fall2 - rise2)) * 1e12

* offsets, least-squares step, smallest and largest step
let offset_ps_0 = 0
let offset_ps_1 = $width0 - $width1
let offset_ps_2 = $width0 - $width2
let offset_ps_3 = $width0 - $width3
let offset_ps_4 = $width0 - $width4
let offset_ps_5 = $width0 - $width5
let offset_ps_6 = $width0 - $width6
let offset_ps_7 = $width0 - $width7
let offset_ps_8 = $width0 - $width8
let step_ps = (-4*offset_ps_0 - 3*offset_ps_1 - 2*offset_ps_2 - offset_ps_3 + offset_ps_5 + 2*offset_ps_6 + 3*offset_ps_7 + 4*offset_ps_8) / 60
let steps = vector(8)
let steps[0] = offset_ps_1 - offset_ps_0
let steps[1] = offset_ps_2 - offset_ps_1
let steps[2] = offset_ps_3 - offset_ps_2
let steps[3] = offset_ps_4 - offset_ps_3
let steps[4] = offset_ps_5 - offset_ps_4
let steps[5] = offset_ps_6 - offset_ps_5
let steps[6] = offset_ps_7 - offset_ps_6
let steps[7] = offset_ps_8 - offset_ps_7
let min_step_ps = vecmin(steps)
let max_step_ps = vecmax(steps)
let s_over_alpha = step_ps / alpha_ps

* The references run at levels 0 to 7 and 1 to 8 and Tin at level 4, so
* their mean offset must match level 4's.
let sum07 = offset_ps_0 + offset_ps_1 + offset_ps_2 + offset_ps_3 + offset_ps_4 + offset_ps_5 + offset_ps_6 + offset_ps_7
let mean_offset_ps = (2 * sum07 - offset_ps_0 + offset_ps_8) / 16
let mean_error_lsb = abs(mean_offset_ps - offset_ps_4) / alpha_ps
print step_ps min_step_ps max_step_ps alpha_ps s_over_alpha mean_error_lsb
print offset_ps_1 offset_ps_2 offset_ps_3 offset_ps_4 offset_ps_5 offset_ps_6 offset_ps_7 offset_ps_8
.endc
.end
