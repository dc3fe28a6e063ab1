bias DAC wake: vdd_bias and the reference switched on together, trim at code 15

* vdd_bias ramps from 0 in 50 ns through the header's on-resistance
vdd vdd 0 {vdd}
vramp ramp 0 pwl(0 0 20n 0 70n {vdd})
vsupply ramp supply 0
rheader supply vdd_bias 1k

* reference network outside the macro; the sink turns on with the supply
* and loses its headroom near 0 V, as a transistor sink would
riref iref 0 1meg
ciref iref 0 5p
vreference_on reference_on 0 pwl(0 0 20n 0 20.05n 1)
breference iref 0 i = '10u * v(reference_on) * (1 - exp(-max(v(iref), 0) / 25m))'

* code 15 from the always-on domain
rtrim4 trim4 0 50
rtrim3 trim3 vdd 50
rtrim2 trim2 vdd 50
rtrim1 trim1 vdd 50
rtrim0 trim0 vdd 50

xdac iref trim4 trim3 trim2 trim1 trim0 vbias vdd_bias 0 tdc_bias_dac

* starving tails of the 32 ring elements
xtail1 0 vbias 0 0 sg13_lv_nmos w=52u l=0.13u ng=8 m=1 as=11.83p ad=9.88p ps=68.64u pd=55.04u
xtail2 0 vbias 0 0 sg13_lv_nmos w=52u l=0.13u ng=8 m=1 as=11.83p ad=9.88p ps=68.64u pd=55.04u
xtail3 0 vbias 0 0 sg13_lv_nmos w=52u l=0.13u ng=8 m=1 as=11.83p ad=9.88p ps=68.64u pd=55.04u
xtail4 0 vbias 0 0 sg13_lv_nmos w=52u l=0.13u ng=8 m=1 as=11.83p ad=9.88p ps=68.64u pd=55.04u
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

.save v(vbias) i(vsupply)

* Only settling over hundreds of ns is measured here, so the step may grow to 1 ns.
.control
tran 100p 2u 0 1n

let vbias_final = -1
meas tran vbias_final avg v(vbias) from=1.8u to=2u
let vbias_peak = -1
meas tran vbias_peak max v(vbias) from=20n to=2u
let supply_current = -1
meas tran supply_current avg i(vsupply) from=1.8u to=2u
if vbias_final < 0.3 or supply_current < 0
  echo dac_wake: vbias did not come up
  quit 1
end

* last exit from the 0.1 % band on either side, from the start of the ramp
let upper = vbias_final * 1.001
let lower = vbias_final * 0.999
let t_upper = 20n
if vbias_peak > upper
  let t_upper = -1
  meas tran t_upper when v(vbias)=$&upper cross=last
end
let t_lower = -1
meas tran t_lower when v(vbias)=$&lower cross=last
if t_upper < 0 or t_lower < 0
  echo dac_wake: band crossing not found
  quit 1
end
let t_settle_ns = (max(t_upper, t_lower) - 20n) * 1e9
let i_supply_ua = supply_current * 1e6
let overshoot_mv = (vbias_peak - vbias_final) * 1000
echo t_settle_ns = $&t_settle_ns
echo vbias_overshoot_mv = $&overshoot_mv
echo i_supply_ua = $&i_supply_ua
.endc
.end
