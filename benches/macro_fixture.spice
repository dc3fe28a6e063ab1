* Macro fixture: the ring's sources and the macro, powered up. The deck sets code and
* level and drives pulse.
.include benches/ring_sources.spice

xdut VDD 0 pulse iref t4 t3 t2 t1 t0 pd arm run d3 d2 d1 d0 lap busy taken vdd_sw tdc_macro

* The lap detector's one-shot has an unstable balance point that the operating point can
* land on, which no powered-up macro sits at, so it starts in its idle state.
.ic v(xdut.xdetect.pulse)=0 v(lap)=0 v(xdut.xdetect.delay)=0
* With the one-shot held, the operating point and the DC sweeps found no solution at some
* corners (ff_1p32V_70C, ss_1p08V_0C) until every node had a 1 Tohm path to ground (1 pA,
* and noise far below the devices').
.option rshunt=1e12
