v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=pd}
C {iopin.sym} -300 -270 0 1 {name=p2 lab=iref}
C {iopin.sym} -300 -240 0 1 {name=p3 lab=vbias}
C {iopin.sym} -300 -210 0 1 {name=p4 lab=vdd}
C {iopin.sym} -300 -180 0 1 {name=p5 lab=vdd_sw}
C {iopin.sym} -300 -150 0 1 {name=p6 lab=vdd_bias}
C {iopin.sym} -300 -120 0 1 {name=p7 lab=vss}
T {pd buffer on vdd} -80 -380 0 0 0.3 0.3 {}
C {lv_pmos.sym} 0 -300 0 0 {name=M1 l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 -270 0 1 {name=l1 lab=pd_b}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=pd}
C {lab_pin.sym} 20 -330 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
C {lv_nmos.sym} 0 -200 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 -230 0 1 {name=l5 lab=pd_b}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=pd}
C {lab_pin.sym} 20 -170 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -200 0 1 {name=l8 lab=vss}
C {lv_pmos.sym} 200 -300 0 0 {name=M3 l=0.4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 220 -270 0 1 {name=l9 lab=pd_gate}
C {lab_pin.sym} 180 -300 0 0 {name=l10 lab=pd_b}
C {lab_pin.sym} 220 -330 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 220 -300 0 1 {name=l12 lab=vdd}
C {lv_nmos.sym} 200 -200 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.114p ad=0.204p ps=0.98u pd=1.88u}
C {lab_pin.sym} 220 -230 0 1 {name=l13 lab=pd_gate}
C {lab_pin.sym} 180 -200 0 0 {name=l14 lab=pd_b}
C {lab_pin.sym} 220 -170 0 1 {name=l15 lab=pd_stack}
C {lab_pin.sym} 220 -200 0 1 {name=l16 lab=vss}
C {lv_nmos.sym} 200 -100 0 0 {name=M11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.204p ad=0.114p ps=1.88u pd=0.98u}
C {lab_pin.sym} 220 -130 0 1 {name=l17 lab=pd_stack}
C {lab_pin.sym} 180 -100 0 0 {name=l18 lab=pd_b}
C {lab_pin.sym} 220 -70 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 220 -100 0 1 {name=l20 lab=vss}
T {keeps the 0.5 pF of switch gate off the pd pin} -80 -355 0 0 0.2 0.2 {}
T {M1 and the M4/M11 stack are off in power-down} -80 -335 0 0 0.2 0.2 {}
T {M1 long, M2 short: least off current of each type} 80 -250 0 0 0.2 0.2 {}
T {two-high stack: off current} 300 -160 0 0 0.2 0.2 {}
T {under a third of one device} 300 -140 0 0 0.2 0.2 {}
T {header switches} 660 -400 0 0 0.3 0.3 {}
C {lv_pmos.sym} 700 -300 0 0 {name=M5 l=0.4u w=76u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X as=16.34p ad=14.44p ps=93.8267u pd=80.56u}
C {lab_pin.sym} 720 -270 0 1 {name=l21 lab=vdd_sw}
C {lab_pin.sym} 680 -300 0 0 {name=l22 lab=pd_gate}
C {lab_pin.sym} 720 -330 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 720 -300 0 1 {name=l24 lab=vdd}
C {lv_pmos.sym} 1500 -300 0 0 {name=M6 l=0.4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 1520 -270 0 1 {name=l25 lab=vdd_bias}
C {lab_pin.sym} 1480 -300 0 0 {name=l26 lab=pd_gate}
C {lab_pin.sym} 1520 -330 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1520 -300 0 1 {name=l28 lab=vdd}
T {L = 0.4u gives the least on resistance times off current of lengths 0.13u to 1u} 660 -375 0 0 0.2 0.2 {}
T {76u in 12 fingers: 0.55 mA drops vdd_sw by 5.6% at ss_1p08V_70C,} 780 -300 0 0 0.2 0.2 {}
T {and the header draws 14.5 nA from vdd at ff_1p32V_70C when off (header_droop, header_leak, schematic)} 780 -280 0 0 0.2 0.2 {}
T {8u: about 20 mV drop at the DAC's 20 uA} 1580 -300 0 0 0.2 0.2 {}
T {clamps while pd is high} 660 -140 0 0 0.3 0.3 {}
C {lv_nmos.sym} 700 -40 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 720 -70 0 1 {name=l29 lab=vbias}
C {lab_pin.sym} 680 -40 0 0 {name=l30 lab=pd_gate}
C {lab_pin.sym} 720 -10 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 720 -40 0 1 {name=l32 lab=vss}
C {lv_nmos.sym} 1500 -40 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1520 -70 0 1 {name=l33 lab=iref}
C {lab_pin.sym} 1480 -40 0 0 {name=l34 lab=pd_gate}
C {lab_pin.sym} 1520 -10 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1520 -40 0 1 {name=l36 lab=vss}
T {vbias to vss} 780 -60 0 0 0.2 0.2 {}
T {iref pin to vss} 1580 -60 0 0 0.2 0.2 {}
T {small gates, because in power-down their gate leakage is drawn from vdd through M3} 660 -115 0 0 0.2 0.2 {}
T {decoupling} 660 80 0 0 0.3 0.3 {}
C {lv_nmos.sym} 700 180 0 0 {name=M9 l=2u w=240u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X as=48.6p ad=45.6p ps=269.72u pd=249.12u}
C {lab_pin.sym} 720 150 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 680 180 0 0 {name=l38 lab=vdd_sw}
C {lab_pin.sym} 720 210 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 720 180 0 1 {name=l40 lab=vss}
C {lv_nmos.sym} 1500 180 0 0 {name=M10 l=2u w=60u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X as=14.4p ad=11.4p ps=82.88u pd=62.28u}
C {lab_pin.sym} 1520 150 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1480 180 0 0 {name=l42 lab=vdd_bias}
C {lab_pin.sym} 1520 210 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1520 180 0 1 {name=l44 lab=vss}
T {6 pF: with the switch a time constant under 1 ns, so vdd_sw settles within the first lap} 780 160 0 0 0.2 0.2 {}
T {draws about 2 uA of gate leakage at ff_1p32V_70C while powered, none in power-down} 780 180 0 0 0.2 0.2 {}
T {1.5 pF} 1580 180 0 0 0.2 0.2 {}
