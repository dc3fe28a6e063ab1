* Lap counter as an Icarus model in a d_cosim instance

.subckt lap_counter_cosim lap clear_n q0 q1 q2 q3 q4 q5 q6 q7 vdd vss

* Pin loads of the eight flip-flops (CLK and RESET_B, typical Liberty)
clap lap vss 22f
cclear clear_n vss 41f

* Inputs
* One threshold at mid-supply, with no unknown band between in_low and
* in_high. Verilog takes 0 to x and x to 1 as two rising edges, so a band
* would count every lap twice and turn a clear edge into a count.
.model counter_in adc_bridge(in_low=0.6 in_high=0.6 rise_delay=5p fall_delay=5p)
ain [%vd(lap vss) %vd(clear_n vss)] [lap_d clear_n_d] counter_in

* RTL
* Icarus maps the first element of a vector to the most significant bit of
* the port, so count is listed from bit 7 down.
.model counter_rtl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/cosim/lap_counter.vvp"] delay=50p)
acounter [lap_d clear_n_d] [count7 count6 count5 count4 count3 count2 count1 count0] counter_rtl

* Outputs
* dac_bridge only takes a fixed level, so the outputs sit at 1.2 V over vss
* whatever vdd is. They are meant to be read, not to drive transistors.
.model counter_out dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=30p t_fall=30p)
aout [count0 count1 count2 count3 count4 count5 count6 count7] [%vd(q0 vss) %vd(q1 vss) %vd(q2 vss) %vd(q3 vss) %vd(q4 vss) %vd(q5 vss) %vd(q6 vss) %vd(q7 vss)] counter_out

.ends lap_counter_cosim
