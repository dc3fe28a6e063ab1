ring hold: widest pulse carried for a lap
.include spice/tdc_ring.spice
vdd vdd 0 {vdd}
vbias vbias 0 0.8
vrun run 0 pwl(0 0 0.5n 0 0.55n {vdd})
varm arm 0 pwl(0 0 1n 0 1.05n {vdd})
vpulse pulse 0 pwl(0 0 2n 0 2.05n {vdd} 3n {vdd} 3.05n 0)
xring pulse arm run vbias loop taken vdd 0 tdc_ring
.tran 10p 12n
.meas tran t1 when v(loop)=0.6 rise=1
.meas tran t2 when v(loop)=0.6 fall=1
.meas tran held_ns param='(t2-t1)*1e9'
.end
