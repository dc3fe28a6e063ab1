bias DAC transfer: vbias and DAC current at all 32 codes, for nominal and mismatch runs
* The DAC current is read from the degeneration resistor: its voltage gives the ratios
* exactly, and code 31 (nothing dumped) scales them to amperes from the supply current.

* vdd_bias through the header's on-resistance, about 20 mV at 20 uA
vdd vdd 0 {vdd}
vsupply vdd supply 0
rheader supply vdd_bias 1k

* reference network outside the macro
riref iref 0 1meg
ciref iref 0 5p
ireference iref 0 10u

* trim bits decoded from the swept code
vcode code 0 0
btrim0 trim0_source 0 v = {vdd} * (floor(v(code) + 0.25) - 2 * floor((v(code) + 0.25) / 2))
btrim1 trim1_source 0 v = {vdd} * (floor((v(code) + 0.25) / 2) - 2 * floor((v(code) + 0.25) / 4))
btrim2 trim2_source 0 v = {vdd} * (floor((v(code) + 0.25) / 4) - 2 * floor((v(code) + 0.25) / 8))
btrim3 trim3_source 0 v = {vdd} * (floor((v(code) + 0.25) / 8) - 2 * floor((v(code) + 0.25) / 16))
btrim4 trim4_source 0 v = {vdd} * (floor((v(code) + 0.25) / 16) - 2 * floor((v(code) + 0.25) / 32))
rtrim0 trim0_source trim0 50
rtrim1 trim1_source trim1 50
rtrim2 trim2_source trim2 50
rtrim3 trim3_source trim3 50
rtrim4 trim4_source trim4 50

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

.save v(vbias) v(xdac.degen) v(iref) v(vdd_bias) i(vsupply) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(code) v(vdd)

.control
dc vcode 0 31 1
let degen = v(xdac.degen)
let n = length(degen)
if n ne 32
  echo dac_spread: the sweep stopped at $&n codes
  quit 1
end
let decoded = (v(trim0) + 2 * v(trim1) + 4 * v(trim2) + 8 * v(trim3) + 16 * v(trim4)) / v(vdd)
let decode_error = vecmax(abs(decoded - v(code)))
if decode_error > 0.01
  echo dac_spread: trim decoder wrong
  quit 1
end

* what the iref pin sinks: the 10 uA source and the 1 Mohm at the pin's voltage
let v_iref = v(iref)[31]
let i_iref = 10u + v_iref / 1meg

* currents from the degeneration voltage, in amperes through code 31
let i_code31 = i(vsupply)[31] - i_iref
let i_dac = degen * i_code31 / degen[31]
let step = i_dac[1,31] / i_dac[0,30] - 1
let vstep = v(vbias)[1,31] - v(vbias)[0,30]
let max_step = vecmax(step) * 100
let min_step = vecmin(step) * 100
let min_vstep = vecmin(vstep) * 1000
let max_vstep = vecmax(vstep) * 1000

let monotonic = 1
if min_step le 0 or min_vstep le 0
  let monotonic = 0
end

let index = 0
while index < 32
  let ua = i_dac[index] * 1e6
  let vb = v(vbias)[index]
  echo code $&index: vbias $&vb V, dac $&ua uA
  let index = index + 1
end

let vbias_code0 = v(vbias)[0]
let vbias_code31 = v(vbias)[31]
let current_ratio = i_dac[31] / i_dac[0]
let i_total_ua = i(vsupply)[31] * 1e6
let i_base_ua = i_dac[0] * 1e6
let i_unit_ua = (i_dac[31] - i_dac[0]) / 31 * 1e6
let vdd_bias_code31 = v(vdd_bias)[31]
let i_iref_ua = i_iref * 1e6
echo vbias_code0 = $&vbias_code0
echo vbias_code31 = $&vbias_code31
echo monotonic = $&monotonic
echo max_step_pct = $&max_step
echo min_step_pct = $&min_step
echo min_vbias_step_mv = $&min_vstep
echo max_vbias_step_mv = $&max_vstep
echo current_ratio = $&current_ratio
echo i_total_ua = $&i_total_ua
echo i_base_ua = $&i_base_ua
echo i_unit_ua = $&i_unit_ua
echo vdd_bias_code31 = $&vdd_bias_code31
echo v_iref = $&v_iref
echo i_iref_ua = $&i_iref_ua
.endc
.end
