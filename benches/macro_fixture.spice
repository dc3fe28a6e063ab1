* Macro fixture: supply, trim bits of .param code, powered up, the reference with its
* 1 Mohm and 5 pF, run at 1 ns and arm at 2 ns through 1 kohm with 50 ps edges, dither at .param level.
* The deck sets code and level and drives pulse.
vsupply VDD 0 {vdd}
vt4 t4 0 {vdd*floor(code/16)}
vt3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0 t0 0 {vdd*(code-2*floor(code/2))}
vpd pd 0 0
vd3 d3 0 {vdd*floor(level/8)}
vd2 d2 0 {vdd*(floor(level/4)-2*floor(level/8))}
vd1 d1 0 {vdd*(floor(level/2)-2*floor(level/4))}
vd0 d0 0 {vdd*(level-2*floor(level/2))}
iiref iref 0 10u
rref iref 0 1meg
cref iref 0 5p

vrun run_source 0 pwl(0 0 1n 0 1.05n {vdd})
rrun run_source run 1k
varm arm_source 0 pwl(0 0 2n 0 2.05n {vdd})
rarm arm_source arm 1k

xdut VDD 0 pulse iref t4 t3 t2 t1 t0 pd arm run d3 d2 d1 d0 lap busy taken vdd_sw tdc_macro

* The lap detector's one-shot has an unstable balance point that the operating point can
* land on, which no powered-up macro sits at, so it starts in its idle state.
.ic v(xdut.xdetect.pulse)=0 v(lap)=0 v(xdut.xdetect.delay)=0
* With the one-shot held, the operating point and the DC sweeps found no solution at some
* corners (ff_1p32V_70C, ss_1p08V_0C) until every node had a 1 Tohm path to ground (1 pA,
* and noise far below the devices').
.option rshunt=1e12
