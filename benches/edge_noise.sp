edge noise: random width error of the ring from .noise, at the trimmed code
* Devices are silent in transient, so the error is estimated from .noise. A chain of real
* elements on the real DAC gives each of the element's four transitions its slew, its 20 to
* 80% time tau and the voltages at its mid-supply crossing, and a copy of the element held at
* those voltages (mid and out through 10 H feeds, open from 1 MHz up) gives the node's noise
* spectrum, which the post script weighs by 4 sin^2(pi f tau) and adds to the node's rest
* noise. alpha comes from laps 3 to 5 of a 2 ns pulse in the macro, and N = 2000 ps / alpha.
* vbias is held by an ideal source at the DAC's value, so the DAC's own noise, which has its
* own budget and deck (dac_noise), stays out.
.include spice/tdc_ring.spice
.include spice/tdc_macro.spice
* the chain's elements are the schematic, without the wire that the drawn ring gives them
.include build/netlist/tdc_shrink_cell.spice

* The trimmed code of each supply, where convert's search starts
.include benches/trimmed_code.spice
.param code={trimmed_code} level=4
* Loop delay at the trimmed code, rounded up (3.9 ns at 1.2 V, 5.4 to 5.7 ns at 1.08 V,
* 2.9 to 3.2 ns at 1.32 V in convert)
.param delay={vdd < 1.14 ? 5.9n : (vdd > 1.26 ? 3.4n : 4.1n)}
.csparam stop={4.55n + 5.4*delay}
.csparam supply={vdd}
.csparam half={vdd/2}
.csparam mark20={0.2*vdd}
.csparam mark40={0.4*vdd}
.csparam mark60={0.6*vdd}
.csparam mark80={0.8*vdd}

* macro with a 2 ns pulse for alpha
.include benches/macro_fixture.spice
vpulse pulse_source 0 pwl(0 0 2.5n 0 2.55n {vdd} 4.55n {vdd} 4.6n 0)
rpulse pulse_source pulse 50

* chain DAC on its own reference, at the same code
iichain iref_chain 0 10u
rchain iref_chain 0 1meg
cchain iref_chain 0 5p
xdac_chain iref_chain t4 t3 t2 t1 t0 vbias vdd 0 tdc_bias_dac

* vbias load of the ring: 28 more tails and the strap
xtail5 0 vbias 0 0 sg13_lv_nmos w=52u l=0.13u ng=8 m=1 as=11.83p ad=9.88p ps=68.64u pd=55.04u
xtail6 0 vbias 0 0 sg13_lv_nmos w=52u l=0.13u ng=8 m=1 as=11.83p ad=9.88p ps=68.64u pd=55.04u
xtail7 0 vbias 0 0 sg13_lv_nmos w=52u l=0.13u ng=8 m=1 as=11.83p ad=9.88p ps=68.64u pd=55.04u
xtail8 0 vbias 0 0 sg13_lv_nmos w=52u l=0.13u ng=8 m=1 as=11.83p ad=9.88p ps=68.64u pd=55.04u
xtail9 0 vbias 0 0 sg13_lv_nmos w=52u l=0.13u ng=8 m=1 as=11.83p ad=9.88p ps=68.64u pd=55.04u
xtail10 0 vbias 0 0 sg13_lv_nmos w=52u l=0.13u ng=8 m=1 as=11.83p ad=9.88p ps=68.64u pd=55.04u
xtail11 0 vbias 0 0 sg13_lv_nmos w=52u l=0.13u ng=8 m=1 as=11.83p ad=9.88p ps=68.64u pd=55.04u
xtail12 0 vbias 0 0 sg13_lv_nmos w=52u l=0.13u ng=8 m=1 as=11.83p ad=9.88p ps=68.64u pd=55.04u
xtail13 0 vbias 0 0 sg13_lv_nmos w=52u l=0.13u ng=8 m=1 as=11.83p ad=9.88p ps=68.64u pd=55.04u
xtail14 0 vbias 0 0 sg13_lv_nmos w=52u l=0.13u ng=8 m=1 as=11.83p ad=9.88p ps=68.64u pd=55.04u
xtail15 0 vbias 0 0 sg13_lv_nmos w=52u l=0.13u ng=8 m=1 as=11.83p ad=9.88p ps=68.64u pd=55.04u
xtail16 0 vbias 0 0 sg13_lv_nmos w=52u l=0.13u ng=8 m=1 as=11.83p ad=9.88p ps=68.64u pd=55.04u
xtail17 0 vbias 0 0 sg13_lv_nmos w=52u l=0.13u ng=8 m=1 as=11.83p ad=9.88p ps=68.64u pd=55.04u
xtail18 0 vbias 0 0 sg13_lv_nmos w=52u l=0.13u ng=8 m=1 as=11.83p ad=9.88p ps=68.64u pd=55.04u
xtail19 0 vbias 0 0 sg13_lv_nmos w=52u l=0.13u ng=8 m=1 as=11.83p ad=9.88p ps=68.64u pd=55.04u
xtail20 0 vbias 0 0 sg13_lv_nmos w=52u l=0.13u ng=8 m=1 as=11.83p ad=9.88p ps=68.64u pd=55.04u
xtail21 0 vbias 0 0 sg13_lv_nmos w=52u l=0.13u ng=8 m=1 as=11.83p ad=9.88p ps=68.64u pd=55.04u
xtail22 0 vbias 0 0 sg13_lv_nmos w=52u l=0.13u ng=8 m=1 as=11.83p ad=9.88p ps=68.64u pd=55.04u
xtail23 0 vbias 0 0 sg13_lv_nmos w=52u l=0.13u ng=8 m=1 as=11.83p ad=9.88p ps=68.64u pd=55.04u
xtail24 0 vbias 0 0 sg13_lv_nmos w=52u l=0.13u ng=8 m=1 as=11.83p ad=9.88p ps=68.64u pd=55.04u
xtail25 0 vbias 0 0 sg13_lv_nmos w=52u l=0.13u ng=8 m=1 as=11.83p ad=9.88p ps=68.64u pd=55.04u
xtail26 0 vbias 0 0 sg13_lv_nmos w=52u l=0.13u ng=8 m=1 as=11.83p ad=9.88p ps=68.64u pd=55.04u
xtail27 0 vbias 0 0 sg13_lv_nmos w=52u l=0.13u ng=8 m=1 as=11.83p ad=9.88p ps=68.64u pd=55.04u
xtail28 0 vbias 0 0 sg13_lv_nmos w=52u l=0.13u ng=8 m=1 as=11.83p ad=9.88p ps=68.64u pd=55.04u
xtail29 0 vbias 0 0 sg13_lv_nmos w=52u l=0.13u ng=8 m=1 as=11.83p ad=9.88p ps=68.64u pd=55.04u
xtail30 0 vbias 0 0 sg13_lv_nmos w=52u l=0.13u ng=8 m=1 as=11.83p ad=9.88p ps=68.64u pd=55.04u
xtail31 0 vbias 0 0 sg13_lv_nmos w=52u l=0.13u ng=8 m=1 as=11.83p ad=9.88p ps=68.64u pd=55.04u
xtail32 0 vbias 0 0 sg13_lv_nmos w=52u l=0.13u ng=8 m=1 as=11.83p ad=9.88p ps=68.64u pd=55.04u
cvbias_wire vbias 0 25f

* 1 ns pulse through two drivers into the element under test and two loads
vchain chain_source 0 pwl(0 0 0.2n 0 0.25n {vdd} 1.25n {vdd} 1.3n 0)
rchain_source chain_source chain_in 50
xdrive1 chain_in vbias drive vdd 0 tdc_shrink_cell
xdrive2 drive vbias elem_in vdd 0 tdc_shrink_cell
xelem elem_in vbias elem_out vdd 0 tdc_shrink_cell
xload1 elem_out vbias load vdd 0 tdc_shrink_cell
xload2 load vbias load_out vdd 0 tdc_shrink_cell

* noise copy with its load, input and vbias held, mid and out fed through 10 H
vnoise_in noise_in 0 dc 0 ac 1
vbias_hold bias_hold 0 dc 0.8
xnoise noise_in bias_hold noise_out vdd 0 tdc_shrink_cell
xnoise_load noise_out bias_hold noise_load vdd 0 tdc_shrink_cell
vfeed_mid feed_mid 0 dc {vdd}
lfeed_mid feed_mid xnoise.mid 10
vfeed_out feed_out 0 dc 0
lfeed_out feed_out noise_out 10

.control
set wr_singlescale
set wr_vecnames
save v(elem_in) v(xelem.mid) v(elem_out) v(vbias) v(xdut.loop) i(vfeed_mid) i(vfeed_out)

* bias of each noise run, in the order of the names below
setplot const
let run_in = 0 * vector(9)
let run_mid = 0 * vector(9)
let run_out = 0 * vector(9)
let run_bias = 0 * vector(9)

* chain edges, over before the macro's pulse enters
tran 1p 2.4n 0 1p
set nodes = ( xelem.mid elem_out xelem.mid elem_out )
set ways = ( fall rise rise fall )
foreach edge 1 2 3 4
  set node = $nodes[$edge]
  set way = $ways[$edge]
  let t20 = -1
  let t40 = -1
  let t50 = -1
  let t60 = -1
  let t80 = -1
  meas tran t20 when v($node)=$&mark20 $way=1
  meas tran t40 when v($node)=$&mark40 $way=1
  meas tran t50 when v($node)=$&half $way=1
  meas tran t60 when v($node)=$&mark60 $way=1
  meas tran t80 when v($node)=$&mark80 $way=1
  if t20 < 0 or t40 < 0 or t50 < 0 or t60 < 0 or t80 < 0
    echo edge_noise: edge $edge of $node not found
    quit 1
  end
  let level_in = -1
  let level_mid = -1
  let level_out = -1
  let level_bias = -1
  meas tran level_in find v(elem_in) at=$&t50
  meas tran level_mid find v(xelem.mid) at=$&t50
  meas tran level_out find v(elem_out) at=$&t50
  meas tran level_bias find v(vbias) at=$&t50
  if level_in < -0.5 or level_mid < -0.5 or level_out < -0.5 or level_bias < 0.3
    echo edge_noise: levels of edge $edge not found
    quit 1
  end
  let index = $edge - 1
  let run_in[index] = level_in
  let run_mid[index] = level_mid
  let run_out[index] = level_out
  let run_bias[index] = level_bias
  let tau_ps = abs(t20 - t80) * 1e12
  let slew_v_per_ns = 0.2 * supply / abs(t60 - t40) * 1e-9
  echo "edge_row $edge $&tau_ps $&slew_v_per_ns $&level_in $&level_mid $&level_out $&level_bias"
end

* macro laps for alpha
tran 5p $&stop 0 5p
wrdata loop.txt v(xdut.loop)

* switching point of the first inverter: the input that balances the feed current
* with mid at half supply
setplot const
let lead_out = run_out[0]
let lead_bias = run_bias[0]
alter vfeed_mid dc = $&half
alter vfeed_out dc = $&lead_out
alter vbias_hold dc = $&lead_bias
dc vnoise_in 0 $&supply 1m
let switch_mid = -1
meas dc switch_mid when i(vfeed_mid)=0
let run_in[4] = switch_mid

setplot const
if run_in[4] < 0.1
  echo edge_noise: switching point not found
  quit 1
end
let run_mid[4] = half
let run_out[4] = run_out[0]
let run_bias[4] = run_bias[0]
* rest before the leading edge, then before the trailing edge
let run_mid[5] = supply
let run_mid[6] = supply
let run_bias[5] = run_bias[0]
let run_bias[6] = run_bias[0]
let run_in[7] = supply
let run_in[8] = supply
let run_out[7] = supply
let run_out[8] = supply
let run_bias[7] = run_bias[2]
let run_bias[8] = run_bias[2]
compose run_node values 0 1 0 1 0 0 1 0 1

* noise runs; node 0 is mid, 1 is out. The saves of the analyses above would leave them empty.
delete all
let run = 0
foreach name lead_mid lead_out trail_mid trail_out switch_mid rest_lead_mid rest_lead_out rest_trail_mid rest_trail_out
  setplot const
  let value = run_in[run]
  alter vnoise_in dc = $&value
  let value = run_mid[run]
  alter vfeed_mid dc = $&value
  let value = run_out[run]
  alter vfeed_out dc = $&value
  let value = run_bias[run]
  alter vbias_hold dc = $&value
  if run_node[run] = 0
    noise v(xnoise.mid) vnoise_in dec 10 1meg 2t
  else
    noise v(noise_out) vnoise_in dec 10 1meg 2t
  end
  let total_uv = onoise_total * 1e6
  echo "noise_row $&run $&total_uv"
  setplot previous
  wrdata noise_{$name}.txt onoise_spectrum
  setplot const
  let run = run + 1
end
.endc
.end
