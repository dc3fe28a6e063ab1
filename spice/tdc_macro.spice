* tdc_macro: header, bias DAC, ring and lap detector
.subckt tdc_macro VDD VSS pulse iref trim4 trim3 trim2 trim1 trim0 pd arm run dth3 dth2 dth1 dth0 lap busy taken vdd_sw
xheader pd iref vbias VDD vdd_sw vdd_bias VSS tdc_header
xdac iref trim4 trim3 trim2 trim1 trim0 vbias vdd_bias VSS tdc_bias_dac
xring pulse arm run dth3 dth2 dth1 dth0 vbias loop taken vdd_sw_ring VSS tdc_ring
xdetect loop_tap lap busy vdd_sw VSS tdc_lap_detect

* Wire load estimates outside the drawn ring
* loop tap from the end of the ring to the detector, about 40 um
rloop_wire loop loop_tap 4
cloop_wire loop_tap VSS 4f
* vdd_sw strap from the header to the ring, 0.5 ohm of Metal3
rvdd_sw_wire vdd_sw vdd_sw_ring 0.5
.ends tdc_macro
