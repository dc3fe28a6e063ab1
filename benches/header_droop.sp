header droop: vdd_sw under the circulating ring, alone and at the 0.55 mA design load
.include spice/tdc_ring.spice

.param sink = 0

* supplies and power-down
vdd vdd 0 {vdd}
vpd pd_source 0 0
rpd pd_source pd 50
xheader pd iref vbias vdd vdd_sw vdd_bias 0 tdc_header

* bias DAC stand-in: about 20 uA on vdd_bias, vbias from a source
rdac vdd_bias 0 54k
vbias_source vbias_source 0 0.8
rbias vbias_source vbias 1k

* iref pin network outside the macro, reference absent
riref iref 0 1meg
ciref iref 0 5p

* ring on vdd_sw through a current probe
vring vdd_sw ring_supply 0
xring pulse arm run dth3 dth2 dth1 dth0 vbias loop taken ring_supply 0 tdc_ring

* extra bench load that makes up the design load, stepped with the injection
* The ring's current falls about as vdd_sw cubed, so the second pass sizes the
* sink from the first pass's header resistance to land near 0.55 mA in all.
isink vdd_sw 0 pwl(0 0 5n 0 5.05n {sink})

* ring control: run, then arm, then one 2 ns pulse
vrun run_source 0 pwl(0 0 1n 0 1.05n {vdd})
rrun run_source run 50
varm arm_source 0 pwl(0 0 2n 0 2.05n {vdd})
rarm arm_source arm 50
vpulse pulse_source 0 pwl(0 0 5n 0 5.05n {vdd} 7n {vdd} 7.05n 0)
rpulse pulse_source pulse 50

* dither at level 4, as in a conversion
vdth dth_source 0 {vdd}
rdth2 dth_source dth2 1k
rdth3 dth3 0 1k
rdth1 dth1 0 1k
rdth0 dth0 0 1k

.save v(vdd) v(vdd_sw) v(loop) i(vring)

.control
let t_start = 5n
let laps = 6
let pass = 0
let sink_now = 0
let sink_next = 0

* pass 0 is the ring alone, pass 1 adds the sink up to the design load
while pass < 2
  set prefix = ""
  if pass = 1
    alterparam sink = $&sink_next
    reset
    let sink_now = sink_next
    set prefix = design_
  end
  tran 5p 50n 0 5p
  let supply = -1
  meas tran supply avg v(vdd) from=0 to=1n

  * lap boundaries at the ring output
  let edge = vector(laps + 1)
  let edge[0] = t_start
  let k = 1
  while k <= laps
    let t_rise = -1
    meas tran t_rise when v(loop)=0.55 rise=$&k
    if t_rise <= edge[k - 1]
      echo header_droop: lap $&k did not end
      quit 1
    end
    let edge[k] = t_rise
    let k = k + 1
  end

  * lap averages of vdd_sw, each compared with the last lap
  let level = vector(laps)
  let k = 0
  while k < laps
    let lap_mean = -1
    let t_from = edge[k]
    let t_to = edge[k + 1]
    meas tran lap_mean avg v(vdd_sw) from=$&t_from to=$&t_to
    if lap_mean < 0
      echo header_droop: no average for lap $&k
      quit 1
    end
    let level[k] = lap_mean
    let k = k + 1
  end
  let final = level[laps - 1]
  let settled_lap = 0
  let k = laps - 1
  while k >= 0
    if abs(level[k] - final) > 1m
      break
    end
    let settled_lap = k + 1
    let k = k - 1
  end
  let t_cross = -1
  let v_settled = final + 1m
  meas tran t_cross when v(vdd_sw)=$&v_settled fall=1
  if t_cross < t_start
    echo header_droop: vdd_sw never came within 1 mV of its loaded level
    quit 1
  end
  let t_settle = (t_cross - t_start) * 1e9
  let t_from = edge[2]
  let t_to = edge[laps]
  let lap3_error = abs(level[2] - final) * 1e3

  * ring current and worst vdd_sw from the third lap on
  let ring_mean = -1
  meas tran ring_mean avg i(vring) from=$&t_from to=$&t_to
  let vdd_sw_min = -1
  meas tran vdd_sw_min min v(vdd_sw) from=$&t_from to=$&t_to
  if ring_mean < 0 or vdd_sw_min < 0
    echo header_droop: ring current or minimum failed
    quit 1
  end
  let droop = (supply - vdd_sw_min) / supply * 100
  let droop_mean = (supply - final) / supply * 100
  let load = (ring_mean + sink_now) * 1e6
  let ring_ua = ring_mean * 1e6
  let lap_ns = (edge[laps] - edge[2]) / (laps - 2) * 1e9
  let settled = 0
  if settled_lap <= 3
    let settled = 1
  end

  echo {$prefix}ring_current_ua = $&ring_ua
  echo {$prefix}load_ua = $&load
  echo {$prefix}lap_ns = $&lap_ns
  echo {$prefix}min_vdd_sw = $&vdd_sw_min
  echo {$prefix}droop_pct = $&droop
  echo {$prefix}droop_mean_pct = $&droop_mean
  echo {$prefix}settled_lap = $&settled_lap
  echo {$prefix}settled_by_lap3 = $&settled
  echo {$prefix}lap3_error_mv = $&lap3_error
  echo {$prefix}t_settle_ns = $&t_settle

  * sink for the design pass, iterated on the header resistance just seen
  if pass = 0
    let resistance = (supply - final) / ring_mean
    let sink_next = 550u - ring_mean
    let k = 0
    while k < 3
      let sink_next = 550u - ring_mean * (1 - 3 * resistance * sink_next / final)
      let k = k + 1
    end
  end

  * a ring that already draws the design load is its own design case
  if pass = 0 and sink_next <= 0
    set prefix = design_
    echo {$prefix}ring_current_ua = $&ring_ua
    echo {$prefix}load_ua = $&load
    echo {$prefix}lap_ns = $&lap_ns
    echo {$prefix}min_vdd_sw = $&vdd_sw_min
    echo {$prefix}droop_pct = $&droop
    echo {$prefix}droop_mean_pct = $&droop_mean
    echo {$prefix}settled_lap = $&settled_lap
    echo {$prefix}settled_by_lap3 = $&settled
    echo {$prefix}lap3_error_mv = $&lap3_error
    echo {$prefix}t_settle_ns = $&t_settle
    let pass = 1
  end
  let pass = pass + 1
end
.endc
.end
