element sigma: width lost in one shrink element at the trimmed code, for mismatch runs
* The element under test is the third of four on the real bias DAC. Its shrink is the
* width at its input minus the width at its output in the same run, so the mismatch of
* its neighbours moves only the width that reaches it. vbias is common to every element
* of the ring, so its part of the spread adds up linearly there, not in power.
* The element is its schematic, without the wire that the drawn ring gives it.
.include build/netlist/tdc_shrink_cell.spice

vsupply vdd 0 {vdd}

* reference network and bias DAC at the trimmed code of each supply, as in the other decks
.include benches/trimmed_code.spice
.param code={trimmed_code}
iiref iref 0 10u
rref iref 0 1meg
cref iref 0 5p
vt4 t4 0 {vdd*floor(code/16)}
vt3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0 t0 0 {vdd*(code-2*floor(code/2))}
xdac iref t4 t3 t2 t1 t0 vbias vdd 0 tdc_bias_dac

* vbias load of the ring: 28 more tails and the strap along the array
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
* wire load estimate, about 250 um of Metal2
cvbias_wire vbias 0 25f

* 1 ns pulse into two driving elements, the element under test and its load
vpulse pulse_source 0 pwl(0 0 1n 0 1.05n {vdd} 2.05n {vdd} 2.1n 0)
rpulse pulse_source pulse 50
xdrive1 pulse vbias drive vdd 0 tdc_shrink_cell
xdrive2 drive vbias dut_in vdd 0 tdc_shrink_cell
xdut dut_in vbias dut_out vdd 0 tdc_shrink_cell
xload dut_out vbias load_out vdd 0 tdc_shrink_cell

.save v(dut_in) v(dut_out) v(vbias)

* The shrink is under 1 ps in 1 ns, so the step is held at 2 ps. On 8 mismatch samples at
* tt_1p20V_27C (schematic) a 1 ps step moved shrink_ps by at most 0.007 ps.
.tran 2p 3.2n 0 2p
.meas tran vbias_v find v(vbias) at=0.9n
.meas tran in_rise when v(dut_in)='vdd/2' rise=1
.meas tran in_fall when v(dut_in)='vdd/2' fall=1
.meas tran out_rise when v(dut_out)='vdd/2' rise=1
.meas tran out_fall when v(dut_out)='vdd/2' fall=1
.meas tran width_in_ps param='(in_fall-in_rise)*1e12'
.meas tran width_out_ps param='(out_fall-out_rise)*1e12'
.meas tran shrink_ps param='width_in_ps-width_out_ps'
.meas tran delay_ps param='(out_rise-in_rise)*1e12'

* sigma of this over samples is the sigma of alpha that 32 independent elements give
.meas tran shrink_times_root32_ps param='sqrt(32)*shrink_ps'
.end
