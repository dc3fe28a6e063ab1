ring alpha: width lost a lap at a fixed trim code, laps 3 to 7
.include spice/tdc_ring.spice
.include spice/tdc_macro.spice
.option klu

* At the trimmed code of each supply, mismatch samples show the spread that the trim
* must take up.
.include benches/trimmed_code.spice
.param code={trimmed_code} level=4
.include benches/macro_fixture.spice
vpulse pulse_source 0 pwl(0 0 8n 0 8.05n {vdd} 10n {vdd} 10.05n 0)
rpulse pulse_source pulse 50

.tran 10p 62n 0 10p
.meas tran rise3 when v(xdut.loop)='vdd/2' rise=3
.meas tran fall3 when v(xdut.loop)='vdd/2' fall=3
.meas tran rise7 when v(xdut.loop)='vdd/2' rise=7
.meas tran fall7 when v(xdut.loop)='vdd/2' fall=7
.meas tran alpha_ps param='((fall3-rise3)-(fall7-rise7))/4*1e12'
.meas tran loop_delay_ns param='(rise7-rise3)/4*1e9'
.end
