header wake: pd released at 20 ns, vdd_sw and vdd_bias settling, reference switched on with pd
.include spice/tdc_ring.spice

* supplies and power-down, pd falling at 20 ns
vdd vdd 0 {vdd}
vpd pd_source 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
rpd pd_source pd 50
xheader pd iref vbias vdd vdd_sw vdd_bias 0 tdc_header

* iref pin network outside the macro; the reference sinks 10 uA once pd is low
* and loses its headroom near 0 V, as a transistor sink would
riref iref 0 1meg
ciref iref 0 5p
vreference_on reference_on 0 pwl(0 0 20n 0 20.05n 1)
breference iref 0 i='10u * v(reference_on) * (1 - exp(-max(v(iref), 0) / 25m))'

* bias DAC stand-in on vdd_bias: input mirror on iref, 10 uA into the vbias diode, 20 uA in all
xdac_in iref iref vdd_bias vdd_bias sg13_lv_pmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdac_out vbias iref vdd_bias vdd_bias sg13_lv_pmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdac_diode vbias vbias 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* idle ring on vdd_sw
xring pulse arm run dth3 dth2 dth1 dth0 vbias loop taken vdd_sw 0 tdc_ring
rpulse pulse 0 50
rarm arm 0 50
rrun run 0 50
rdth3 dth3 0 50
rdth2 dth2 0 50
rdth1 dth1 0 50
rdth0 dth0 0 50

.save v(vdd_sw) v(vdd_bias) v(iref)

* Only settling to 0.1 % over tens of ns is measured here, so the step may grow to 100 ps.
.control
tran 10p 600n 0 100p

* final levels, then the last crossing 0.1 % below each, as none overshoots
* The iref pin is listed because vdd_bias follows the DAC current that it sets.
foreach node vdd_sw vdd_bias iref
  let final = -1
  meas tran final avg v($node) from=500n to=600n
  let peak = -1
  meas tran peak max v($node) from=20n to=600n
  let threshold = final * 0.999
  let t_ready = -1
  meas tran t_ready when v($node)=$&threshold cross=last
  if final < 0.1 or t_ready < 20n
    echo header_wake: $node did not settle
    quit 1
  end
  let ready_ns = (t_ready - 20n) * 1e9
  let overshoot = (peak / final - 1) * 100
  echo t_{$node}_ready_ns = $&ready_ns
  echo {$node}_final = $&final
  echo {$node}_overshoot_pct = $&overshoot
end

* level left by the power-down operating point
let asleep = -1
meas tran asleep avg v(vdd_sw) from=10n to=20n
echo vdd_sw_asleep = $&asleep
.endc
.end
