* The ring's sources, for the macro's fixture and the drawn ring's own deck: supply,
* trim bits of .param code, pd low, dither bits of .param level, the reference with its
* 1 Mohm and 5 pF, run at 1 ns and arm at 2 ns through 1 kohm with 50 ps edges.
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
