* tdc_macro: header, bias DAC, ring and lap detector
.subckt tdc_macro VDD VSS pulse iref trim4 trim3 trim2 trim1 trim0 pd arm run lap busy taken vdd_sw
xheader pd iref vbias VDD vdd_sw vdd_bias VSS tdc_header
xdac iref trim4 trim3 trim2 trim1 trim0 vbias vdd_bias VSS tdc_bias_dac
xring pulse arm run vbias loop taken vdd_sw VSS tdc_ring

* vbias runs the length of the ring
cvbias_wire vbias VSS 20f
xdetect loop lap busy vdd_sw VSS tdc_lap_detect
.ends tdc_macro
