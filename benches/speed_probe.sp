speed probe: a fixed transient of eight shrink elements, whose CPU seconds show how fast the machine ran
* CI runs it before and after the sign-off, so that its CPU minutes can be read against the
* machine's speed at the time: the same ngspice run has taken from 26 to 46 CPU s on the
* same 8-core machine within one hour. No row reads it, and it judges nothing of the design.
.include benches/ring_settings.spice
.include build/netlist/tdc_shrink_cell.spice
.option klu

vsupply vdd 0 {vdd}
.csparam half={vdd/2}
* vbias near the trim point at tt, from an ideal source
vvbias vbias 0 0.75
* a 1 ns pulse every 8 ns
vpulse in 0 pulse(0 {vdd} 1n 50p 50p 1n 8n)
xe1 in vbias n1 vdd 0 tdc_shrink_cell
xe2 n1 vbias n2 vdd 0 tdc_shrink_cell
xe3 n2 vbias n3 vdd 0 tdc_shrink_cell
xe4 n3 vbias n4 vdd 0 tdc_shrink_cell
xe5 n4 vbias n5 vdd 0 tdc_shrink_cell
xe6 n5 vbias n6 vdd 0 tdc_shrink_cell
xe7 n6 vbias n7 vdd 0 tdc_shrink_cell
xe8 n7 vbias out vdd 0 tdc_shrink_cell

.control
tran $&max_step 200n 0 $&max_step
* the width out of the last element shows that the run simulated the chain
meas tran probe_width trig v(out) val=$&half rise=20 targ v(out) val=$&half fall=20
let probe_width_ns = probe_width * 1e9
print probe_width_ns
.endc
.end
