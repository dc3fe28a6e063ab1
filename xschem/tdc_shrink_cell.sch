v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {first inverter: leading edge, pull-down starved by vbias} 40 -330 0 0 0.3 0.3 {}
T {second inverter: same devices, tail gate on vdd} 520 -330 0 0 0.3 0.3 {}
T {identical inverters, so N and P strength cancel between the two edges} 40 -290 0 0 0.2 0.2 {}
T {L 0.25u on the edge devices sets the loop delay between its ff and ss bounds, as drawn and extracted} 40 -265 0 0 0.2 0.2 {}
T {edge devices as two fingers (m=2, drawn as two devices): the kit's mismatch scales with 1/sqrt(m W L), so a pair draws the spread of two fingers} 40 -240 0 0 0.2 0.2 {}
C {lv_pmos.sym} 100 -130 0 0 {name=M1 l=0.25u w=2.6u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X as=0.884p ad=0.494p ps=5.88u pd=2.98u}
C {lab_pin.sym} 120 -160 0 1 {name=p6 lab=vdd}
C {lab_pin.sym} 80 -130 0 0 {name=p7 lab=in}
C {lab_pin.sym} 120 -100 0 1 {name=p8 lab=mid}
C {lab_pin.sym} 120 -130 0 1 {name=p9 lab=vdd}
C {lv_nmos.sym} 100 0 0 0 {name=M3 l=0.25u w=1.625u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X as=0.5525p ad=0.30875p ps=3.93u pd=2.005u}
C {lab_pin.sym} 120 -30 0 1 {name=p16 lab=mid}
C {lab_pin.sym} 80 0 0 0 {name=p17 lab=in}
C {lab_pin.sym} 120 30 0 1 {name=p18 lab=tail_a}
C {lab_pin.sym} 120 0 0 1 {name=p19 lab=vss}
C {lv_nmos.sym} 100 130 0 0 {name=M5 l=0.13u w=52u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=11.83p ad=9.88p ps=68.64u pd=55.04u}
C {lab_pin.sym} 120 100 0 1 {name=p26 lab=tail_a}
C {lab_pin.sym} 80 130 0 0 {name=p27 lab=vbias}
C {lab_pin.sym} 120 160 0 1 {name=p28 lab=vss}
C {lab_pin.sym} 120 130 0 1 {name=p29 lab=vss}
C {lv_pmos.sym} 580 -130 0 0 {name=M7 l=0.25u w=2.6u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X as=0.884p ad=0.494p ps=5.88u pd=2.98u}
C {lab_pin.sym} 600 -160 0 1 {name=p31 lab=vdd}
C {lab_pin.sym} 560 -130 0 0 {name=p32 lab=mid}
C {lab_pin.sym} 600 -100 0 1 {name=p33 lab=out}
C {lab_pin.sym} 600 -130 0 1 {name=p34 lab=vdd}
C {lv_nmos.sym} 580 0 0 0 {name=M9 l=0.25u w=1.625u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X as=0.5525p ad=0.30875p ps=3.93u pd=2.005u}
C {lab_pin.sym} 600 -30 0 1 {name=p41 lab=out}
C {lab_pin.sym} 560 0 0 0 {name=p42 lab=mid}
C {lab_pin.sym} 600 30 0 1 {name=p43 lab=tail_b}
C {lab_pin.sym} 600 0 0 1 {name=p44 lab=vss}
C {lv_nmos.sym} 580 130 0 0 {name=M11 l=0.13u w=23.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=7.888p ad=4.408p ps=30.39u pd=24.43u}
C {lab_pin.sym} 600 100 0 1 {name=p51 lab=tail_b}
C {lab_pin.sym} 560 130 0 0 {name=p52 lab=vdd}
C {lab_pin.sym} 600 160 0 1 {name=p53 lab=vss}
C {lab_pin.sym} 600 130 0 1 {name=p54 lab=vss}
T {P 5.2u, N 3.25u, scaled 1.3 times: more node charge for less edge noise, within the 400 pJ limit (edge_noise, energy)} 40 -215 0 0 0.2 0.2 {}
T {tail 52u/0.13u: starved part about 20 to 65 ps a lap for vbias 0.88 to 0.70 V at tt} 40 200 0 0 0.2 0.2 {}
T {short tail: its own mismatch lands on a 1 to 2 ps starved part only} 40 225 0 0 0.2 0.2 {}
T {tail 23.2u against 52u: built-in stretch that puts the trim point near code 18 at tt on the extracted ring, with the present DAC} 520 200 0 0 0.2 0.2 {}
C {ipin.sym} -100 -200 0 0 {name=pin0 lab=in}
C {ipin.sym} -100 -170 0 0 {name=pin1 lab=vbias}
C {opin.sym} -100 -140 0 0 {name=pin2 lab=out}
C {iopin.sym} -100 -110 0 1 {name=pin3 lab=vdd}
C {iopin.sym} -100 -80 0 1 {name=pin4 lab=vss}
