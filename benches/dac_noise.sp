bias DAC noise: vbias noise from 1 kHz to 10 MHz at code 15

* vdd_bias through the header's on-resistance
vdd vdd 0 {vdd} ac 1
rheader vdd vdd_bias 1k

* reference network outside the macro; the sink itself is taken as noiseless
riref iref 0 1meg
ciref iref 0 5p
ireference iref 0 10u

* code 15 from the always-on domain
vtrim trim_high 0 {vdd}
rtrim4 trim4 0 50
rtrim3 trim3 trim_high 50
rtrim2 trim2 trim_high 50
rtrim1 trim1 trim_high 50
rtrim0 trim0 trim_high 50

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

* KLU breaks .noise, so the default solver is kept
.control
op
let vbias_dc = v(vbias)
if vbias_dc < 0.5 or vbias_dc > 1.1
  echo dac_noise: operating point failed
  quit 1
end
echo vbias_dc = $&vbias_dc
noise v(vbias) vdd dec 20 1k 10meg 1
setplot noise2
let vbias_noise_uv = onoise_total * 1e6
echo vbias_noise_uv = $&vbias_noise_uv

* each rppd must show its thermal noise
let rdegen = "onoise_total_n.xdac.xrdegen.nr1_body thermal noise"
let rfilter = "onoise_total_n.xdac.xrfilter.nr1_body thermal noise"
let rdegen_noise_uv = rdegen * 1e6
let rfilter_noise_uv = rfilter * 1e6
echo rdegen_noise_uv = $&rdegen_noise_uv
echo rfilter_noise_uv = $&rfilter_noise_uv
if rdegen_noise_uv < 1 or rfilter_noise_uv < 1
  echo dac_noise: an rppd shows no noise
  quit 1
end

.endc
.end
