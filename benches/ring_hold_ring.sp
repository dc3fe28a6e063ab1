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

.include benches/ring_sources.spice
vpulse pulse_source 0 pwl(0 0 3n 0 3.05n {vdd} '3n+width*1n' {vdd} '3.05n+width*1n' 0)
rpulse pulse_source pulse 50

xheader pd iref vbias VDD vdd_sw vdd_bias 0 tdc_header
xdac iref t4 t3 t2 t1 t0 vbias vdd_bias 0 tdc_bias_dac
xdut pulse arm run d3 d2 d1 d0 vbias loop taken vdd_sw 0 tdc_ring
.option rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
set probe = "v(loop)"
save $probe

* The macro's ring_hold search (benches/hold_step.ctl)
set w = "2.6"
repeat 4
  alterparam width = $w
  reset
  tran 10p $&tend 0 10p
  wrdata hold_{$w}.txt v(loop)

.include benches/hold_step.ctl
end
.endc
.end
