v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {first inverter, pull-down starved} 40 -260 0 0 0.3 0.3 {}
T {second inverter, pull-down starved slightly less} 440 -260 0 0 0.3 0.3 {}
T {L = 0.2u on the inverters: 0.3u doubles the loop delay} 40 -220 0 0 0.2 0.2 {}
T {W 2u/3u: Vt mismatch of the four edges sets sigma of alpha} 40 -195 0 0 0.2 0.2 {}
T {starving pair 6.0u and 6.3u on one vbias: the shrink is the width difference} 40 200 0 0 0.2 0.2 {}
T {L = 0.3u on the starving pair keeps length mismatch under 0.7%} 40 225 0 0 0.2 0.2 {}
T {wire load estimate, 30 um of Metal1/Metal2 each} 700 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=M1 l=0.2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=p1 lab=vdd}
C {lab_pin.sym} 80 -100 0 0 {name=p2 lab=in}
C {lab_pin.sym} 120 -70 0 1 {name=p3 lab=mid}
C {lab_pin.sym} 120 -100 0 1 {name=p4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M2 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=p5 lab=mid}
C {lab_pin.sym} 80 0 0 0 {name=p6 lab=in}
C {lab_pin.sym} 120 30 0 1 {name=p7 lab=tail_a}
C {lab_pin.sym} 120 0 0 1 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=M3 l=0.3u w=6.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=p9 lab=tail_a}
C {lab_pin.sym} 80 100 0 0 {name=p10 lab=vbias}
C {lab_pin.sym} 120 130 0 1 {name=p11 lab=vss}
C {lab_pin.sym} 120 100 0 1 {name=p12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=M4 l=0.2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -130 0 1 {name=p13 lab=vdd}
C {lab_pin.sym} 480 -100 0 0 {name=p14 lab=mid}
C {lab_pin.sym} 520 -70 0 1 {name=p15 lab=out}
C {lab_pin.sym} 520 -100 0 1 {name=p16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M5 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=p17 lab=out}
C {lab_pin.sym} 480 0 0 0 {name=p18 lab=mid}
C {lab_pin.sym} 520 30 0 1 {name=p19 lab=tail_b}
C {lab_pin.sym} 520 0 0 1 {name=p20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=M6 l=0.3u w=6.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=p21 lab=tail_b}
C {lab_pin.sym} 480 100 0 0 {name=p22 lab=vbias}
C {lab_pin.sym} 520 130 0 1 {name=p23 lab=vss}
C {lab_pin.sym} 520 100 0 1 {name=p24 lab=vss}
C {capa.sym} 760 0 0 0 {name=C1 m=1 value=3f}
C {lab_pin.sym} 760 -30 0 0 {name=p25 lab=mid}
C {lab_pin.sym} 760 30 0 0 {name=p26 lab=vss}
C {capa.sym} 860 0 0 0 {name=C2 m=1 value=3f}
C {lab_pin.sym} 860 -30 0 0 {name=p27 lab=out}
C {lab_pin.sym} 860 30 0 0 {name=p28 lab=vss}
C {ipin.sym} -100 -200 0 0 {name=p29 lab=in}
C {ipin.sym} -100 -170 0 0 {name=p30 lab=vbias}
C {opin.sym} -60 -140 0 0 {name=p31 lab=out}
C {iopin.sym} -100 -110 0 1 {name=p32 lab=vdd}
C {iopin.sym} -100 -80 0 1 {name=p33 lab=vss}
