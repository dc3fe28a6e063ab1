sleep: macro and lap counter powered down at 20 ns, inputs idle, reference switched off by the same edge
.include spice/tdc_ring.spice
.include spice/tdc_macro.spice
.include build/netlist/lap_counter_cells.spice
.option klu

* The supply source's own current is the probe. A 0 V source in series with it
* sent the operating point to source stepping and stalled the transient.
vsupply VDD 0 {vdd}

* power-down, rising at 20 ns
vpd pd_source 0 pwl(0 0 20n 0 20.05n {vdd})
rpd pd_source pd 1k

* iref pin network outside the macro. The sink is on until pd rises and
* loses its headroom near 0 V, as a transistor sink would.
viref iref iref_pin 0
riref iref_pin 0 1meg
ciref iref_pin 0 5p
breference iref_pin 0 i = '10u * (1 - v(pd_source) / vdd) * (1 - exp(-max(v(iref_pin), 0) / 25m))'

* idle levels in power-down
* clear_n is held low with the other inputs: the sequencer keeps every signal into the
* switched domain low while pd is high, so that none sits above the collapsed vdd_sw,
* and the counter then wakes cleared.
vpulse pulse_source 0 0
rpulse pulse_source pulse 1k
varm arm_source 0 0
rarm arm_source arm 1k
vrun run_source 0 0
rrun run_source run 1k
vtrim4 trim4_source 0 0
vtrim3 trim3_source 0 0
vtrim2 trim2_source 0 0
vtrim1 trim1_source 0 0
vtrim0 trim0_source 0 0
rtrim4 trim4_source trim4 1k
rtrim3 trim3_source trim3 1k
rtrim2 trim2_source trim2 1k
rtrim1 trim1_source trim1 1k
rtrim0 trim0_source trim0 1k
vdth3 dth3_source 0 0
vdth2 dth2_source 0 0
vdth1 dth1_source 0 0
vdth0 dth0_source 0 0
rdth3 dth3_source dth3 1k
rdth2 dth2_source dth2 1k
rdth1 dth1_source dth1 1k
rdth0 dth0_source dth0 1k
vclear clear_source 0 0
rclear clear_source clear_n 1k

* macro, and the counter on vdd_sw through its own probe
xdut VDD 0 pulse iref trim4 trim3 trim2 trim1 trim0 pd arm run dth3 dth2 dth1 dth0 lap busy taken vdd_sw tdc_macro
vcounter vdd_sw counter_supply 0
xcounter lap clear_n q0 q1 q2 q3 q4 q5 q6 q7 counter_supply 0 lap_counter_cells

.save v(vdd_sw) v(xdut.vdd_bias) v(xdut.vbias) v(iref) i(vsupply) i(viref) i(vcounter)
+ i(vpd) i(vpulse) i(varm) i(vrun) i(vtrim4) i(vtrim3) i(vtrim2) i(vtrim1) i(vtrim0)
+ i(vdth3) i(vdth2) i(vdth1) i(vdth0) i(vclear)

* Only the slow decay of vdd_sw through its decoupling is measured here, so the step may grow to 1 us.
* vdd_sw collapses after about 30 us at ff_1p32V_70C but only after about 0.8 ms at
* tt_1p20V_27C (this bench, schematic), so the run is 2 ms long.
.tran 1n 2m 0 1u

* powered and idle, before pd rises
.meas tran vdd_awake avg i(vsupply) from=5n to=15n
.meas tran i_vdd_awake_ua param='-vdd_awake*1e6'

* supply, settled at the end, with the window before it to show the drift
.meas tran vdd_early avg i(vsupply) from=1.6m to=1.8m
.meas tran vdd_late avg i(vsupply) from=1.8m to=2m
.meas tran i_vdd_na param='-vdd_late*1e9'
.meas tran i_vdd_drift_na param='(vdd_early-vdd_late)*1e9'
.meas tran counter_late avg i(vcounter) from=1.8m to=2m
.meas tran i_counter_na param='counter_late*1e9'

* iref pin, positive out of the pin as the reference draws it
.meas tran iref_late avg i(viref) from=1.8m to=2m
.meas tran i_iref_na param='iref_late*1e9'
.meas tran iref_voltage avg v(iref) from=1.8m to=2m
.meas tran v_iref_mv param='iref_voltage*1e3'

* logic inputs, positive into the pin
.meas tran pd_late avg i(vpd) from=1.8m to=2m
.meas tran pulse_late avg i(vpulse) from=1.8m to=2m
.meas tran arm_late avg i(varm) from=1.8m to=2m
.meas tran run_late avg i(vrun) from=1.8m to=2m
.meas tran trim4_late avg i(vtrim4) from=1.8m to=2m
.meas tran trim3_late avg i(vtrim3) from=1.8m to=2m
.meas tran trim2_late avg i(vtrim2) from=1.8m to=2m
.meas tran trim1_late avg i(vtrim1) from=1.8m to=2m
.meas tran trim0_late avg i(vtrim0) from=1.8m to=2m
.meas tran dth3_late avg i(vdth3) from=1.8m to=2m
.meas tran dth2_late avg i(vdth2) from=1.8m to=2m
.meas tran dth1_late avg i(vdth1) from=1.8m to=2m
.meas tran dth0_late avg i(vdth0) from=1.8m to=2m
.meas tran clear_late avg i(vclear) from=1.8m to=2m
.meas tran i_pd_pin_na param='-pd_late*1e9'
.meas tran i_pulse_pin_na param='-pulse_late*1e9'
.meas tran i_arm_pin_na param='-arm_late*1e9'
.meas tran i_run_pin_na param='-run_late*1e9'
.meas tran i_trim4_pin_na param='-trim4_late*1e9'
.meas tran i_trim3_pin_na param='-trim3_late*1e9'
.meas tran i_trim2_pin_na param='-trim2_late*1e9'
.meas tran i_trim1_pin_na param='-trim1_late*1e9'
.meas tran i_trim0_pin_na param='-trim0_late*1e9'
.meas tran i_dth3_pin_na param='-dth3_late*1e9'
.meas tran i_dth2_pin_na param='-dth2_late*1e9'
.meas tran i_dth1_pin_na param='-dth1_late*1e9'
.meas tran i_dth0_pin_na param='-dth0_late*1e9'
.meas tran i_clear_n_pin_na param='-clear_late*1e9'
.meas tran i_inputs_na param='i_pd_pin_na+i_pulse_pin_na+i_arm_pin_na+i_run_pin_na+i_trim4_pin_na+i_trim3_pin_na+i_trim2_pin_na+i_trim1_pin_na+i_trim0_pin_na+i_dth3_pin_na+i_dth2_pin_na+i_dth1_pin_na+i_dth0_pin_na+i_clear_n_pin_na'

* The iref pin current is not added, because with the reference off it can only come from VDD.
.meas tran i_pd_na param='i_vdd_na+i_inputs_na'

* switched supplies and bias left in power-down
.meas tran vdd_sw_late avg v(vdd_sw) from=1.8m to=2m
.meas tran vdd_sw_mv param='vdd_sw_late*1e3'
.meas tran vdd_bias_late avg v(xdut.vdd_bias) from=1.8m to=2m
.meas tran vdd_bias_mv param='vdd_bias_late*1e3'
.meas tran vbias_late avg v(xdut.vbias) from=1.8m to=2m
.meas tran vbias_mv param='vbias_late*1e3'
.end
