header leakage: current from vdd after pd rises, ring idle, reference switched off by pd
.include spice/tdc_ring.spice

* supplies and power-down, pd rising at 20 ns
vdd vdd 0 {vdd}
vpd pd_source 0 pwl(0 0 20n 0 20.05n {vdd})
rpd pd_source pd 50
xheader pd iref vbias vdd vdd_sw vdd_bias 0 tdc_header

* iref pin network outside the macro; the reference sinks 10 uA until pd rises
* and loses its headroom near 0 V, as a transistor sink would
riref iref 0 1meg
ciref iref 0 5p
vreference_on reference_on 0 pwl(0 1 20n 1 20.05n 0)
breference iref 0 i='10u * v(reference_on) * (1 - exp(-max(v(iref), 0) / 25m))'

* bias DAC stand-in on vdd_bias: input mirror on iref, 10 uA into the vbias diode, 20 uA in all
xdac_in iref iref vdd_bias vdd_bias sg13_lv_pmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdac_out vbias iref vdd_bias vdd_bias sg13_lv_pmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdac_diode vbias vbias 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* idle ring on vdd_sw through a current probe
vring vdd_sw ring_supply 0
xring pulse arm run dth3 dth2 dth1 dth0 vbias loop taken ring_supply 0 tdc_ring
rpulse pulse 0 50
rarm arm 0 50
rrun run 0 50
rdth3 dth3 0 50
rdth2 dth2 0 50
rdth1 dth1 0 50
rdth0 dth0 0 50

.save v(vdd_sw) v(vdd_bias) v(vbias) v(iref) i(vdd) i(vpd) i(vring)

* Only the slow decay after pd rises is measured here, so the step may grow to 20 ns.
.tran 1n 60u 0 20n

.meas tran vdd_current_early avg i(vdd) from=40u to=50u
.meas tran vdd_current avg i(vdd) from=50u to=60u
.meas tran i_vdd_na param='-vdd_current*1e9'
.meas tran i_vdd_drift_pct param='(vdd_current - vdd_current_early)/vdd_current*100'
.meas tran pd_current avg i(vpd) from=50u to=60u
.meas tran i_pd_na param='-pd_current*1e9'
.meas tran ring_current avg i(vring) from=5n to=15n
.meas tran i_ring_idle_ua param='ring_current*1e6'
.meas tran vdd_current_powered avg i(vdd) from=5n to=15n
.meas tran i_vdd_powered_ua param='-vdd_current_powered*1e6'
.meas tran iref_voltage avg v(iref) from=50u to=60u
.meas tran v_iref_mv param='iref_voltage*1e3'
.meas tran vdd_sw_final avg v(vdd_sw) from=50u to=60u
.meas tran vdd_bias_final avg v(vdd_bias) from=50u to=60u
.meas tran vbias_final avg v(vbias) from=50u to=60u
.end
