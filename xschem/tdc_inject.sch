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
C {lab_pin.sym} 620 340 0 0 {name=l57 lab=admit_final_b}
C {lab_pin.sym} 660 370 0 1 {name=l58 lab=out}
C {lab_pin.sym} 660 340 0 1 {name=l59 lab=vdd}
C {lv_nmos.sym} 500 440 0 0 {name=M7 l=0.2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 520 410 0 1 {name=l60 lab=out}
C {lab_pin.sym} 480 440 0 0 {name=l61 lab=loop_b}
C {lab_pin.sym} 520 470 0 1 {name=l62 lab=stack_out}
C {lab_pin.sym} 520 440 0 1 {name=l63 lab=vss}
C {lv_nmos.sym} 500 540 0 0 {name=M8 l=0.2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 520 510 0 1 {name=l64 lab=stack_out}
C {lab_pin.sym} 480 540 0 0 {name=l65 lab=admit_final_b}
C {lab_pin.sym} 520 570 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 520 540 0 1 {name=l67 lab=vss}
C {ipin.sym} -200 -500 0 0 {name=p1 lab=pulse}
C {ipin.sym} -200 -470 0 0 {name=p2 lab=arm}
C {ipin.sym} -200 -440 0 0 {name=p3 lab=run}
C {ipin.sym} -200 -410 0 0 {name=p4 lab=loop}
C {opin.sym} -160 -380 0 0 {name=p5 lab=out}
C {opin.sym} -160 -350 0 0 {name=p6 lab=taken}
C {iopin.sym} -200 -320 0 1 {name=p7 lab=vdd}
C {iopin.sym} -200 -290 0 1 {name=p8 lab=vss}
C {lv_pmos.sym} 1100 300 0 0 {name=MS1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1120 270 0 1 {name=ls1 lab=vdd}
C {lab_pin.sym} 1080 300 0 0 {name=ls2 lab=admit_b}
C {lab_pin.sym} 1120 330 0 1 {name=ls3 lab=admit_late}
C {lab_pin.sym} 1120 300 0 1 {name=ls4 lab=vdd}
C {lv_nmos.sym} 1100 420 0 0 {name=MS2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1120 390 0 1 {name=ls5 lab=stretch_drive}
C {lab_pin.sym} 1080 420 0 0 {name=ls6 lab=admit_b}
C {lab_pin.sym} 1120 450 0 1 {name=ls7 lab=vss}
C {lab_pin.sym} 1120 420 0 1 {name=ls8 lab=vss}
T {admission stretch: a fast stage on vdd, then a slow trailing edge through the weak MS4, widen the admitted pulse} 1060 150 0 0 0.25 0.25 {}
T {so that a 0.2 ns input still starts well above the width at which the ring drops a pulse} 1060 175 0 0 0.25 0.25 {}
T {MS4 runs from vdd_stretch, which stays put while vdd droops as the pulse enters, so the stretch grows far less} 1060 200 0 0 0.25 0.25 {}
T {with the width; admit_late starts from the drooped vdd and ends at a level set by vdd_stretch (RS1 helps that)} 1060 225 0 0 0.25 0.25 {}
T {after admit_b, because closed drops enable soon after pulse falls} 1060 250 0 0 0.25 0.25 {}
C {lv_pmos.sym} 900 300 0 0 {name=MS5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 920 270 0 1 {name=ls21 lab=vdd}
C {lab_pin.sym} 880 300 0 0 {name=ls22 lab=admit_b}
C {lab_pin.sym} 920 330 0 1 {name=ls23 lab=stretch_drive}
C {lab_pin.sym} 920 300 0 1 {name=ls24 lab=vdd}
C {sg13g2_pr/rppd.sym} 1220 360 0 0 {name=RS1 w=0.5e-6 l=8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1220 330 0 1 {name=ls25 lab=admit_late}
C {lab_pin.sym} 1220 390 0 1 {name=ls26 lab=stretch_drive}
T {about 4 kohm} 1240 360 0 0 0.2 0.2 {}
T {vdd_stretch: vdd through about 5 kohm into 2 pF, 10 ns, so it stays put while the pulse enters} 1060 480 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1100 560 0 0 {name=RS2 w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 530 0 1 {name=ls27 lab=vdd}
C {lab_pin.sym} 1100 590 0 1 {name=ls28 lab=vdd_stretch}
C {lv_pmos.sym} 1300 600 0 0 {name=MS6 l=2u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=18.2p ad=15.2p ps=103.64u pd=83.04u}
C {lab_pin.sym} 1320 570 0 1 {name=ls29 lab=vdd_stretch}
C {lab_pin.sym} 1280 600 0 0 {name=ls30 lab=vss}
C {lab_pin.sym} 1320 630 0 1 {name=ls31 lab=vdd_stretch}
C {lab_pin.sym} 1320 600 0 1 {name=ls32 lab=vdd_stretch}
T {PMOS capacitor, 160 um2: a tenth of the NMOS gate leakage} 1340 600 0 0 0.2 0.2 {}
C {lv_pmos.sym} 1340 300 0 0 {name=MS4 l=0.62u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1360 270 0 1 {name=lMS4a lab=vdd_stretch}
C {lab_pin.sym} 1320 300 0 0 {name=lMS4g lab=admit_late}
C {lab_pin.sym} 1360 330 0 1 {name=lMS4c lab=admit_late_b}
C {lab_pin.sym} 1360 300 0 1 {name=lMS4b lab=vdd_stretch}
C {ipin.sym} -200 -260 0 0 {name=pd0 lab=dth3}
C {ipin.sym} -200 -230 0 0 {name=pd1 lab=dth2}
C {ipin.sym} -200 -200 0 0 {name=pd2 lab=dth1}
C {ipin.sym} -200 -170 0 0 {name=pd3 lab=dth0}
T {dither: admit_c discharges admit_slow_b through R1, and every selected unit adds s to the rise of admit_dly} 1700 180 0 0 0.25 0.25 {}
T {admit_dly falls long after admit_c (weak MD4), so the trailing edge leaves through admit_c alone} 1700 205 0 0 0.25 0.25 {}
T {bits of 1, 2, 4 and 8 units give levels 0 to 8, and a unit loads the node only while dth_b holds its channel at vss} 1700 230 0 0 0.25 0.25 {}
C {lv_pmos.sym} 1700 300 0 0 {name=MD4 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1720 270 0 1 {name=lMD4a lab=vdd}
C {lab_pin.sym} 1680 300 0 0 {name=lMD4g lab=admit_c}
C {lab_pin.sym} 1720 330 0 1 {name=lMD4c lab=admit_slow_b}
C {lab_pin.sym} 1720 300 0 1 {name=lMD4b lab=vdd}
C {lv_nmos.sym} 1700 420 0 0 {name=MD3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1720 390 0 1 {name=lMD3a lab=dither_pull}
T {R1 about ten times MD3's on-resistance, so s follows rppd and oxide} 1480 500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 620 0 0 {name=R1 w=0.5e-6 l=3.78e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 590 0 1 {name=lR1p lab=admit_slow_b}
C {lab_pin.sym} 1560 650 0 1 {name=lR1m lab=dither_pull}
C {lab_pin.sym} 1680 420 0 0 {name=lMD3g lab=admit_c}
C {lab_pin.sym} 1720 450 0 1 {name=lMD3c lab=vss}
C {lab_pin.sym} 1720 420 0 1 {name=lMD3b lab=vss}
C {lv_pmos.sym} 1860 300 0 0 {name=MB2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 1880 270 0 1 {name=lMB2a lab=vdd}
C {lab_pin.sym} 1840 300 0 0 {name=lMB2g lab=admit_slow_b}
C {lab_pin.sym} 1880 330 0 1 {name=lMB2c lab=admit_dly}
C {lab_pin.sym} 1880 300 0 1 {name=lMB2b lab=vdd}
T {small buffer, to keep the fixed load on admit_slow_b low} 1840 480 0 0 0.2 0.2 {}
C {lv_nmos.sym} 1860 420 0 0 {name=MB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1880 390 0 1 {name=lMB1a lab=admit_dly}
C {lab_pin.sym} 1840 420 0 0 {name=lMB1g lab=admit_slow_b}
C {lab_pin.sym} 1880 450 0 1 {name=lMB1c lab=vss}
C {lab_pin.sym} 1880 420 0 1 {name=lMB1b lab=vss}
T {long and narrow units, so that the overlap loading the node at every level stays small} 2100 630 0 0 0.2 0.2 {}
C {lv_nmos.sym} 2120 560 0 0 {name=MC1 l=0.6u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 2140 530 0 1 {name=lMC1a lab=dth_b0}
C {lab_pin.sym} 2100 560 0 0 {name=lMC1g lab=admit_slow_b}
C {lab_pin.sym} 2140 590 0 1 {name=lMC1c lab=dth_b0}
C {lab_pin.sym} 2140 560 0 1 {name=lMC1b lab=vss}
C {lv_nmos.sym} 2240 560 0 0 {name=MC2 l=0.6u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 2260 530 0 1 {name=lMC2a lab=dth_b1}
C {lab_pin.sym} 2220 560 0 0 {name=lMC2g lab=admit_slow_b}
C {lab_pin.sym} 2260 590 0 1 {name=lMC2c lab=dth_b1}
C {lab_pin.sym} 2260 560 0 1 {name=lMC2b lab=vss}
C {lv_nmos.sym} 2360 560 0 0 {name=MC3 l=0.6u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 2380 530 0 1 {name=lMC3a lab=dth_b1}
C {lab_pin.sym} 2340 560 0 0 {name=lMC3g lab=admit_slow_b}
C {lab_pin.sym} 2380 590 0 1 {name=lMC3c lab=dth_b1}
C {lab_pin.sym} 2380 560 0 1 {name=lMC3b lab=vss}
C {lv_nmos.sym} 2480 560 0 0 {name=MC4 l=0.6u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 2500 530 0 1 {name=lMC4a lab=dth_b2}
C {lab_pin.sym} 2460 560 0 0 {name=lMC4g lab=admit_slow_b}
C {lab_pin.sym} 2500 590 0 1 {name=lMC4c lab=dth_b2}
C {lab_pin.sym} 2500 560 0 1 {name=lMC4b lab=vss}
C {lv_nmos.sym} 2600 560 0 0 {name=MC5 l=0.6u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 2620 530 0 1 {name=lMC5a lab=dth_b2}
C {lab_pin.sym} 2580 560 0 0 {name=lMC5g lab=admit_slow_b}
C {lab_pin.sym} 2620 590 0 1 {name=lMC5c lab=dth_b2}
C {lab_pin.sym} 2620 560 0 1 {name=lMC5b lab=vss}
C {lv_nmos.sym} 2720 560 0 0 {name=MC6 l=0.6u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 2740 530 0 1 {name=lMC6a lab=dth_b2}
C {lab_pin.sym} 2700 560 0 0 {name=lMC6g lab=admit_slow_b}
C {lab_pin.sym} 2740 590 0 1 {name=lMC6c lab=dth_b2}
C {lab_pin.sym} 2740 560 0 1 {name=lMC6b lab=vss}
C {lv_nmos.sym} 2840 560 0 0 {name=MC7 l=0.6u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 2860 530 0 1 {name=lMC7a lab=dth_b2}
C {lab_pin.sym} 2820 560 0 0 {name=lMC7g lab=admit_slow_b}
C {lab_pin.sym} 2860 590 0 1 {name=lMC7c lab=dth_b2}
C {lab_pin.sym} 2860 560 0 1 {name=lMC7b lab=vss}
C {lv_nmos.sym} 2960 560 0 0 {name=MC8 l=0.6u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 2980 530 0 1 {name=lMC8a lab=dth_b3}
C {lab_pin.sym} 2940 560 0 0 {name=lMC8g lab=admit_slow_b}
C {lab_pin.sym} 2980 590 0 1 {name=lMC8c lab=dth_b3}
C {lab_pin.sym} 2980 560 0 1 {name=lMC8b lab=vss}
C {lv_nmos.sym} 3080 560 0 0 {name=MC9 l=0.6u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 3100 530 0 1 {name=lMC9a lab=dth_b3}
C {lab_pin.sym} 3060 560 0 0 {name=lMC9g lab=admit_slow_b}
C {lab_pin.sym} 3100 590 0 1 {name=lMC9c lab=dth_b3}
C {lab_pin.sym} 3100 560 0 1 {name=lMC9b lab=vss}
C {lv_nmos.sym} 3200 560 0 0 {name=MC10 l=0.6u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 3220 530 0 1 {name=lMC10a lab=dth_b3}
C {lab_pin.sym} 3180 560 0 0 {name=lMC10g lab=admit_slow_b}
C {lab_pin.sym} 3220 590 0 1 {name=lMC10c lab=dth_b3}
C {lab_pin.sym} 3220 560 0 1 {name=lMC10b lab=vss}
C {lv_nmos.sym} 3320 560 0 0 {name=MC11 l=0.6u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 3340 530 0 1 {name=lMC11a lab=dth_b3}
C {lab_pin.sym} 3300 560 0 0 {name=lMC11g lab=admit_slow_b}
C {lab_pin.sym} 3340 590 0 1 {name=lMC11c lab=dth_b3}
C {lab_pin.sym} 3340 560 0 1 {name=lMC11b lab=vss}
C {lv_nmos.sym} 3440 560 0 0 {name=MC12 l=0.6u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 3460 530 0 1 {name=lMC12a lab=dth_b3}
C {lab_pin.sym} 3420 560 0 0 {name=lMC12g lab=admit_slow_b}
C {lab_pin.sym} 3460 590 0 1 {name=lMC12c lab=dth_b3}
C {lab_pin.sym} 3460 560 0 1 {name=lMC12b lab=vss}
C {lv_nmos.sym} 3560 560 0 0 {name=MC13 l=0.6u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 3580 530 0 1 {name=lMC13a lab=dth_b3}
C {lab_pin.sym} 3540 560 0 0 {name=lMC13g lab=admit_slow_b}
C {lab_pin.sym} 3580 590 0 1 {name=lMC13c lab=dth_b3}
C {lab_pin.sym} 3580 560 0 1 {name=lMC13b lab=vss}
C {lv_nmos.sym} 3680 560 0 0 {name=MC14 l=0.6u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 3700 530 0 1 {name=lMC14a lab=dth_b3}
C {lab_pin.sym} 3660 560 0 0 {name=lMC14g lab=admit_slow_b}
C {lab_pin.sym} 3700 590 0 1 {name=lMC14c lab=dth_b3}
C {lab_pin.sym} 3700 560 0 1 {name=lMC14b lab=vss}
C {lv_nmos.sym} 3800 560 0 0 {name=MC15 l=0.6u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 3820 530 0 1 {name=lMC15a lab=dth_b3}
C {lab_pin.sym} 3780 560 0 0 {name=lMC15g lab=admit_slow_b}
C {lab_pin.sym} 3820 590 0 1 {name=lMC15c lab=dth_b3}
C {lab_pin.sym} 3820 560 0 1 {name=lMC15b lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1700 800 0 0 {name=x14 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1660 800 0 0 {name=ldi0 lab=dth0}
C {lab_pin.sym} 1740 800 0 1 {name=ldo0 lab=dth_b0}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1860 800 0 0 {name=x15 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1820 800 0 0 {name=ldi1 lab=dth1}
C {lab_pin.sym} 1900 800 0 1 {name=ldo1 lab=dth_b1}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 2020 800 0 0 {name=x16 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1980 800 0 0 {name=ldi2 lab=dth2}
C {lab_pin.sym} 2060 800 0 1 {name=ldo2 lab=dth_b2}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 2180 800 0 0 {name=x17 VDD=vdd VSS=vss prefix=sg13g2_}
T {inverters sized with their bit, so every unit sees the same source resistance} 1660 850 0 0 0.2 0.2 {}
C {lab_pin.sym} 2140 800 0 0 {name=ldi3 lab=dth3}
C {lab_pin.sym} 2220 800 0 1 {name=ldo3 lab=dth_b3}
C {lv_nmos.sym} 1340 420 0 0 {name=MS3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1360 390 0 1 {name=lMS3a lab=admit_late_b}
C {lab_pin.sym} 1320 420 0 0 {name=lMS3g lab=admit_late}
C {lab_pin.sym} 1360 450 0 1 {name=lMS3c lab=vss}
C {lab_pin.sym} 1360 420 0 1 {name=lMS3b lab=vss}
C {lv_pmos.sym} 1340 900 0 0 {name=MA2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1360 870 0 1 {name=lMA2a lab=vdd}
C {lab_pin.sym} 1320 900 0 0 {name=lMA2g lab=admit_late_b}
C {lab_pin.sym} 1360 930 0 1 {name=lMA2c lab=admit_c}
C {lab_pin.sym} 1360 900 0 1 {name=lMA2b lab=vdd}
C {lv_nmos.sym} 1340 1020 0 0 {name=MA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1360 990 0 1 {name=lMA1a lab=admit_c}
C {lab_pin.sym} 1320 1020 0 0 {name=lMA1g lab=admit_late_b}
C {lab_pin.sym} 1360 1050 0 1 {name=lMA1c lab=vss}
C {lab_pin.sym} 1360 1020 0 1 {name=lMA1b lab=vss}
C {lv_pmos.sym} 1700 900 0 0 {name=MF1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1720 870 0 1 {name=lMF1a lab=vdd}
C {lab_pin.sym} 1680 900 0 0 {name=lMF1g lab=admit_c}
C {lab_pin.sym} 1720 930 0 1 {name=lMF1c lab=admit_final_b}
C {lab_pin.sym} 1720 900 0 1 {name=lMF1b lab=vdd}
C {lv_pmos.sym} 1860 900 0 0 {name=MF2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1880 870 0 1 {name=lMF2a lab=vdd}
C {lab_pin.sym} 1840 900 0 0 {name=lMF2g lab=admit_dly}
C {lab_pin.sym} 1880 930 0 1 {name=lMF2c lab=admit_final_b}
C {lab_pin.sym} 1880 900 0 1 {name=lMF2b lab=vdd}
C {lv_nmos.sym} 1700 1020 0 0 {name=MF3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1720 990 0 1 {name=lMF3a lab=admit_final_b}
C {lab_pin.sym} 1680 1020 0 0 {name=lMF3g lab=admit_dly}
C {lab_pin.sym} 1720 1050 0 1 {name=lMF3c lab=stack_final}
C {lab_pin.sym} 1720 1020 0 1 {name=lMF3b lab=vss}
C {lv_nmos.sym} 1700 1140 0 0 {name=MF4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1720 1110 0 1 {name=lMF4a lab=stack_final}
C {lab_pin.sym} 1680 1140 0 0 {name=lMF4g lab=admit_c}
C {lab_pin.sym} 1720 1170 0 1 {name=lMF4c lab=vss}
C {lab_pin.sym} 1720 1140 0 1 {name=lMF4b lab=vss}
T {dither after both stretch stages: admit_final_b falls when admit_dly rises and rises when admit_c falls} 1300 840 0 0 0.25 0.25 {}
