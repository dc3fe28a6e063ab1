v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {disarm latches: ready after pulse seen low with arm high, taken on admission, closed once the admitted pulse is low again} 0 -620 0 0 0.25 0.25 {}
T {arm low clears all three, so taken stays high until the reads are done} 0 -590 0 0 0.25 0.25 {}
T {closed is set from the buffered taken, which keeps it clear of the pulse_b race} 0 -560 0 0 0.25 0.25 {}
T {admission: enable is static while the pulse passes, so the pulse sees only the own NAND2 next to its output} 560 -60 0 0 0.25 0.25 {}
T {loop path: two equal NAND2 stages, loop signal on the input next to the output in both} 0 220 0 0 0.25 0.25 {}
T {NMOS 4u/0.2u stacked = the element's 2u single, PMOS 3u/0.2u as in the element} 0 250 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 100 -500 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 60 -500 0 0 {name=l1 lab=pulse}
C {lab_pin.sym} 140 -500 0 1 {name=l2 lab=pulse_b}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 100 -400 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 40 -420 0 0 {name=l3 lab=arm}
C {lab_pin.sym} 40 -380 0 0 {name=l4 lab=pulse_b}
C {lab_pin.sym} 160 -400 0 1 {name=l5 lab=set_ready_b}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 300 -400 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 240 -420 0 0 {name=l6 lab=set_ready_b}
C {lab_pin.sym} 240 -380 0 0 {name=l7 lab=ready_b}
C {lab_pin.sym} 360 -400 0 1 {name=l8 lab=ready}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 500 -400 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 440 -420 0 0 {name=l9 lab=ready}
C {lab_pin.sym} 440 -380 0 0 {name=l10 lab=arm}
C {lab_pin.sym} 560 -400 0 1 {name=l11 lab=ready_b}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 100 -280 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 40 -300 0 0 {name=l12 lab=ready}
C {lab_pin.sym} 40 -260 0 0 {name=l13 lab=pulse}
C {lab_pin.sym} 160 -280 0 1 {name=l14 lab=set_taken_b}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 300 -280 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 240 -300 0 0 {name=l15 lab=set_taken_b}
C {lab_pin.sym} 240 -260 0 0 {name=l16 lab=taken_b}
C {lab_pin.sym} 360 -280 0 1 {name=l17 lab=taken_latch}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 500 -280 0 0 {name=x7 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 440 -300 0 0 {name=l18 lab=taken_latch}
C {lab_pin.sym} 440 -260 0 0 {name=l19 lab=arm}
C {lab_pin.sym} 560 -280 0 1 {name=l20 lab=taken_b}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 700 -280 0 0 {name=x8 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 660 -280 0 0 {name=l21 lab=taken_latch}
C {lab_pin.sym} 740 -280 0 1 {name=l22 lab=taken}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 100 -160 0 0 {name=x9 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 40 -180 0 0 {name=l23 lab=taken}
C {lab_pin.sym} 40 -140 0 0 {name=l24 lab=pulse_b}
C {lab_pin.sym} 160 -160 0 1 {name=l25 lab=set_closed_b}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 300 -160 0 0 {name=x10 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 240 -180 0 0 {name=l26 lab=set_closed_b}
C {lab_pin.sym} 240 -140 0 0 {name=l27 lab=closed_b}
C {lab_pin.sym} 360 -160 0 1 {name=l28 lab=closed}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 500 -160 0 0 {name=x11 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 440 -180 0 0 {name=l29 lab=closed}
C {lab_pin.sym} 440 -140 0 0 {name=l30 lab=arm}
C {lab_pin.sym} 560 -160 0 1 {name=l31 lab=closed_b}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 100 -20 0 0 {name=x12 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 40 -40 0 0 {name=l32 lab=ready}
C {lab_pin.sym} 40 0 0 0 {name=l33 lab=closed_b}
C {lab_pin.sym} 160 -20 0 1 {name=l34 lab=enable_b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 -20 0 0 {name=x13 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 260 -20 0 0 {name=l35 lab=enable_b}
C {lab_pin.sym} 340 -20 0 1 {name=l35b lab=enable}
C {lv_pmos.sym} 600 40 0 0 {name=M9 l=0.2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 620 10 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 580 40 0 0 {name=l61 lab=pulse}
C {lab_pin.sym} 620 70 0 1 {name=l62 lab=admit_b}
C {lab_pin.sym} 620 40 0 1 {name=l63 lab=vdd}
C {lv_pmos.sym} 740 40 0 0 {name=M10 l=0.2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 760 10 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 720 40 0 0 {name=l65 lab=enable}
C {lab_pin.sym} 760 70 0 1 {name=l66 lab=admit_b}
C {lab_pin.sym} 760 40 0 1 {name=l67 lab=vdd}
C {lv_nmos.sym} 600 140 0 0 {name=M11 l=0.2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 620 110 0 1 {name=l68 lab=admit_b}
C {lab_pin.sym} 580 140 0 0 {name=l69 lab=pulse}
C {lab_pin.sym} 620 170 0 1 {name=l70 lab=stack_admit}
C {lab_pin.sym} 620 140 0 1 {name=l71 lab=vss}
C {lv_nmos.sym} 600 240 0 0 {name=M12 l=0.2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 620 210 0 1 {name=l72 lab=stack_admit}
C {lab_pin.sym} 580 240 0 0 {name=l73 lab=enable}
C {lab_pin.sym} 620 270 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 620 240 0 1 {name=l75 lab=vss}
C {capa.sym} 860 140 0 0 {name=C3 m=1 value=3f}
C {lab_pin.sym} 860 110 0 0 {name=l76 lab=admit_b}
C {lab_pin.sym} 860 170 0 0 {name=l77 lab=vss}
C {lv_pmos.sym} 100 340 0 0 {name=M1 l=0.2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 120 310 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 80 340 0 0 {name=l37 lab=loop}
C {lab_pin.sym} 120 370 0 1 {name=l38 lab=loop_b}
C {lab_pin.sym} 120 340 0 1 {name=l39 lab=vdd}
C {lv_pmos.sym} 240 340 0 0 {name=M2 l=0.2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 260 310 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 220 340 0 0 {name=l41 lab=run}
C {lab_pin.sym} 260 370 0 1 {name=l42 lab=loop_b}
C {lab_pin.sym} 260 340 0 1 {name=l43 lab=vdd}
C {lv_nmos.sym} 100 440 0 0 {name=M3 l=0.2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 120 410 0 1 {name=l44 lab=loop_b}
C {lab_pin.sym} 80 440 0 0 {name=l45 lab=loop}
C {lab_pin.sym} 120 470 0 1 {name=l46 lab=stack_loop}
C {lab_pin.sym} 120 440 0 1 {name=l47 lab=vss}
C {lv_nmos.sym} 100 540 0 0 {name=M4 l=0.2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 120 510 0 1 {name=l48 lab=stack_loop}
C {lab_pin.sym} 80 540 0 0 {name=l49 lab=run}
C {lab_pin.sym} 120 570 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 120 540 0 1 {name=l51 lab=vss}
C {lv_pmos.sym} 500 340 0 0 {name=M5 l=0.2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 520 310 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 480 340 0 0 {name=l53 lab=loop_b}
C {lab_pin.sym} 520 370 0 1 {name=l54 lab=out}
C {lab_pin.sym} 520 340 0 1 {name=l55 lab=vdd}
C {lv_pmos.sym} 640 340 0 0 {name=M6 l=0.2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 660 310 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 620 340 0 0 {name=l57 lab=admit_late_b}
C {lab_pin.sym} 660 370 0 1 {name=l58 lab=out}
C {lab_pin.sym} 660 340 0 1 {name=l59 lab=vdd}
C {lv_nmos.sym} 500 440 0 0 {name=M7 l=0.2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 520 410 0 1 {name=l60 lab=out}
C {lab_pin.sym} 480 440 0 0 {name=l61 lab=loop_b}
C {lab_pin.sym} 520 470 0 1 {name=l62 lab=stack_out}
C {lab_pin.sym} 520 440 0 1 {name=l63 lab=vss}
C {lv_nmos.sym} 500 540 0 0 {name=M8 l=0.2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 520 510 0 1 {name=l64 lab=stack_out}
C {lab_pin.sym} 480 540 0 0 {name=l65 lab=admit_late_b}
C {lab_pin.sym} 520 570 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 520 540 0 1 {name=l67 lab=vss}
T {wire load estimate, 30 um} 760 430 0 0 0.2 0.2 {}
C {capa.sym} 760 500 0 0 {name=C1 m=1 value=3f}
C {lab_pin.sym} 760 470 0 0 {name=l68 lab=loop_b}
C {lab_pin.sym} 760 530 0 0 {name=l69 lab=vss}
C {capa.sym} 860 500 0 0 {name=C2 m=1 value=3f}
C {lab_pin.sym} 860 470 0 0 {name=l70 lab=out}
C {lab_pin.sym} 860 530 0 0 {name=l71 lab=vss}
C {ipin.sym} -200 -500 0 0 {name=p1 lab=pulse}
C {ipin.sym} -200 -470 0 0 {name=p2 lab=arm}
C {ipin.sym} -200 -440 0 0 {name=p3 lab=run}
C {ipin.sym} -200 -410 0 0 {name=p4 lab=loop}
C {opin.sym} -160 -380 0 0 {name=p5 lab=out}
C {opin.sym} -160 -350 0 0 {name=p6 lab=taken}
C {iopin.sym} -200 -320 0 1 {name=p7 lab=vdd}
C {iopin.sym} -200 -290 0 1 {name=p8 lab=vss}
C {lv_pmos.sym} 1100 300 0 0 {name=MS1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1120 270 0 1 {name=ls1 lab=vdd}
C {lab_pin.sym} 1080 300 0 0 {name=ls2 lab=admit_b}
C {lab_pin.sym} 1120 330 0 1 {name=ls3 lab=admit_late}
C {lab_pin.sym} 1120 300 0 1 {name=ls4 lab=vdd}
C {lv_nmos.sym} 1100 420 0 0 {name=MS2 l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1120 390 0 1 {name=ls5 lab=admit_late}
C {lab_pin.sym} 1080 420 0 0 {name=ls6 lab=admit_b}
C {lab_pin.sym} 1120 450 0 1 {name=ls7 lab=vss}
C {lab_pin.sym} 1120 420 0 1 {name=ls8 lab=vss}
C {lv_nmos.sym} 1340 420 0 0 {name=MS3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1360 390 0 1 {name=ls9 lab=admit_late_b}
C {lab_pin.sym} 1320 420 0 0 {name=ls10 lab=admit_late}
C {lab_pin.sym} 1360 450 0 1 {name=ls11 lab=vss}
C {lab_pin.sym} 1360 420 0 1 {name=ls12 lab=vss}
C {lv_pmos.sym} 1340 300 0 0 {name=MS4 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1360 270 0 1 {name=ls13 lab=vdd}
C {lab_pin.sym} 1320 300 0 0 {name=ls14 lab=admit_late}
C {lab_pin.sym} 1360 330 0 1 {name=ls15 lab=admit_late_b}
C {lab_pin.sym} 1360 300 0 1 {name=ls16 lab=vdd}
C {capa.sym} 1500 360 0 0 {name=C4 m=1 value=1f}
C {lab_pin.sym} 1500 330 0 0 {name=ls17 lab=admit_late}
C {lab_pin.sym} 1500 390 0 0 {name=ls18 lab=vss}
C {capa.sym} 1580 360 0 0 {name=C5 m=1 value=1f}
C {lab_pin.sym} 1580 330 0 0 {name=ls19 lab=admit_late_b}
C {lab_pin.sym} 1580 390 0 0 {name=ls20 lab=vss}
T {admission stretch: the admitted pulse leaves about 0.23 ns wider at tt (0.29 ss, 0.14 ff)} 1060 180 0 0 0.25 0.25 {}
T {so that a 0.2 ns input still starts well above the 0.23 ns at which the ring drops a pulse} 1060 205 0 0 0.25 0.25 {}
T {strong fast leading edges, weak long devices on the trailing edges} 1060 230 0 0 0.25 0.25 {}
T {after admit_b, because closed drops enable soon after pulse falls} 1060 255 0 0 0.25 0.25 {}
T {wire load estimate, 10 um} 1480 300 0 0 0.2 0.2 {}
