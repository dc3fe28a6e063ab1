v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Schmitt trigger on loop, about 4 fF of gate on the ring} -20 -80 0 0 0.3 0.3 {}
C {lv_pmos.sym} 0 40 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 20 10 0 1 {name=p1 lab=vdd}
C {lab_pin.sym} -20 40 0 0 {name=p2 lab=loop}
C {lab_pin.sym} 20 70 0 1 {name=p3 lab=shaped_p}
C {lab_pin.sym} 20 40 0 1 {name=p4 lab=vdd}
T {minimum-ish: loop is a ring node} 150 30 0 0 0.2 0.2 {}
C {lv_pmos.sym} 0 160 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 20 130 0 1 {name=p5 lab=shaped_p}
C {lab_pin.sym} -20 160 0 0 {name=p6 lab=loop}
C {lab_pin.sym} 20 190 0 1 {name=p7 lab=shaped_b}
C {lab_pin.sym} 20 160 0 1 {name=p8 lab=vdd}
C {lv_nmos.sym} 0 280 0 0 {name=M3 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 20 250 0 1 {name=p9 lab=shaped_b}
C {lab_pin.sym} -20 280 0 0 {name=p10 lab=loop}
C {lab_pin.sym} 20 310 0 1 {name=p11 lab=shaped_n}
C {lab_pin.sym} 20 280 0 1 {name=p12 lab=vss}
C {lv_nmos.sym} 0 400 0 0 {name=M4 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 20 370 0 1 {name=p13 lab=shaped_n}
C {lab_pin.sym} -20 400 0 0 {name=p14 lab=loop}
C {lab_pin.sym} 20 430 0 1 {name=p15 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=p16 lab=vss}
C {lv_nmos.sym} 0 520 0 0 {name=M5 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 20 490 0 1 {name=p17 lab=vdd}
C {lab_pin.sym} -20 520 0 0 {name=p18 lab=shaped_b}
C {lab_pin.sym} 20 550 0 1 {name=p19 lab=shaped_n}
C {lab_pin.sym} 20 520 0 1 {name=p20 lab=vss}
T {sets the upper threshold} 150 510 0 0 0.2 0.2 {}
C {lv_pmos.sym} 0 640 0 0 {name=M6 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 20 610 0 1 {name=p21 lab=shaped_p}
C {lab_pin.sym} -20 640 0 0 {name=p22 lab=shaped_b}
C {lab_pin.sym} 20 670 0 1 {name=p23 lab=vss}
C {lab_pin.sym} 20 640 0 1 {name=p24 lab=vdd}
T {sets the lower threshold} 150 630 0 0 0.2 0.2 {}
C {lv_pmos.sym} 0 760 0 0 {name=M7 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 20 730 0 1 {name=p25 lab=vdd}
C {lab_pin.sym} -20 760 0 0 {name=p26 lab=shaped_b}
C {lab_pin.sym} 20 790 0 1 {name=p27 lab=shaped}
C {lab_pin.sym} 20 760 0 1 {name=p28 lab=vdd}
C {lv_nmos.sym} 0 880 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 850 0 1 {name=p29 lab=shaped}
C {lab_pin.sym} -20 880 0 0 {name=p30 lab=shaped_b}
C {lab_pin.sym} 20 910 0 1 {name=p31 lab=vss}
C {lab_pin.sym} 20 880 0 1 {name=p32 lab=vss}
T {fire on the rising edge of shaped while armed} 500 -80 0 0 0.3 0.3 {}
C {lv_pmos.sym} 520 40 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 540 10 0 1 {name=p33 lab=vdd}
C {lab_pin.sym} 500 40 0 0 {name=p34 lab=shaped}
C {lab_pin.sym} 540 70 0 1 {name=p35 lab=fire_b}
C {lab_pin.sym} 540 40 0 1 {name=p36 lab=vdd}
C {lv_pmos.sym} 520 160 0 0 {name=M10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 540 130 0 1 {name=p37 lab=vdd}
C {lab_pin.sym} 500 160 0 0 {name=p38 lab=armed}
C {lab_pin.sym} 540 190 0 1 {name=p39 lab=fire_b}
C {lab_pin.sym} 540 160 0 1 {name=p40 lab=vdd}
C {lv_nmos.sym} 520 280 0 0 {name=M11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 540 250 0 1 {name=p41 lab=fire_b}
C {lab_pin.sym} 500 280 0 0 {name=p42 lab=shaped}
C {lab_pin.sym} 540 310 0 1 {name=p43 lab=fire_n}
C {lab_pin.sym} 540 280 0 1 {name=p44 lab=vss}
C {lv_nmos.sym} 520 400 0 0 {name=M12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 540 370 0 1 {name=p45 lab=fire_n}
C {lab_pin.sym} 500 400 0 0 {name=p46 lab=armed}
C {lab_pin.sym} 540 430 0 1 {name=p47 lab=vss}
C {lab_pin.sym} 540 400 0 1 {name=p48 lab=vss}
C {lv_pmos.sym} 520 520 0 0 {name=M13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 540 490 0 1 {name=p49 lab=vdd}
C {lab_pin.sym} 500 520 0 0 {name=p50 lab=shaped}
C {lab_pin.sym} 540 550 0 1 {name=p51 lab=armed}
C {lab_pin.sym} 540 520 0 1 {name=p52 lab=vdd}
T {armed is set while shaped is low} 670 510 0 0 0.2 0.2 {}
C {lv_pmos.sym} 520 640 0 0 {name=M14 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 540 610 0 1 {name=p53 lab=vdd}
C {lab_pin.sym} 500 640 0 0 {name=p54 lab=armed_b}
C {lab_pin.sym} 540 670 0 1 {name=p55 lab=armed}
C {lab_pin.sym} 540 640 0 1 {name=p56 lab=vdd}
C {lv_nmos.sym} 520 760 0 0 {name=M15 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 540 730 0 1 {name=p57 lab=armed}
C {lab_pin.sym} 500 760 0 0 {name=p58 lab=shaped}
C {lab_pin.sym} 540 790 0 1 {name=p59 lab=armed_n}
C {lab_pin.sym} 540 760 0 1 {name=p60 lab=vss}
C {lv_nmos.sym} 520 880 0 0 {name=M16 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 540 850 0 1 {name=p61 lab=armed_n}
C {lab_pin.sym} 500 880 0 0 {name=p62 lab=armed_b}
C {lab_pin.sym} 540 910 0 1 {name=p63 lab=vss}
C {lab_pin.sym} 540 880 0 1 {name=p64 lab=vss}
C {lv_pmos.sym} 520 1000 0 0 {name=M17 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 540 970 0 1 {name=p65 lab=vdd}
C {lab_pin.sym} 500 1000 0 0 {name=p66 lab=armed}
C {lab_pin.sym} 540 1030 0 1 {name=p67 lab=armed_b}
C {lab_pin.sym} 540 1000 0 1 {name=p68 lab=vdd}
T {cleared by the pulse} 670 990 0 0 0.2 0.2 {}
C {lv_pmos.sym} 520 1120 0 0 {name=M18 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 540 1090 0 1 {name=p69 lab=vdd}
C {lab_pin.sym} 500 1120 0 0 {name=p70 lab=pulse_b}
C {lab_pin.sym} 540 1150 0 1 {name=p71 lab=armed_b}
C {lab_pin.sym} 540 1120 0 1 {name=p72 lab=vdd}
C {lv_nmos.sym} 520 1240 0 0 {name=M19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 540 1210 0 1 {name=p73 lab=armed_b}
C {lab_pin.sym} 500 1240 0 0 {name=p74 lab=armed}
C {lab_pin.sym} 540 1270 0 1 {name=p75 lab=armed_bn}
C {lab_pin.sym} 540 1240 0 1 {name=p76 lab=vss}
C {lv_nmos.sym} 520 1360 0 0 {name=M20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 540 1330 0 1 {name=p77 lab=armed_bn}
C {lab_pin.sym} 500 1360 0 0 {name=p78 lab=pulse_b}
C {lab_pin.sym} 540 1390 0 1 {name=p79 lab=vss}
C {lab_pin.sym} 540 1360 0 1 {name=p80 lab=vss}
T {pulse latch, set by fire_b, cleared by reset_b} 1020 -80 0 0 0.3 0.3 {}
C {lv_pmos.sym} 1040 40 0 0 {name=M21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1060 10 0 1 {name=p81 lab=vdd}
C {lab_pin.sym} 1020 40 0 0 {name=p82 lab=fire_b}
C {lab_pin.sym} 1060 70 0 1 {name=p83 lab=pulse}
C {lab_pin.sym} 1060 40 0 1 {name=p84 lab=vdd}
C {lv_pmos.sym} 1040 160 0 0 {name=M22 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1060 130 0 1 {name=p85 lab=vdd}
C {lab_pin.sym} 1020 160 0 0 {name=p86 lab=pulse_b}
C {lab_pin.sym} 1060 190 0 1 {name=p87 lab=pulse}
C {lab_pin.sym} 1060 160 0 1 {name=p88 lab=vdd}
C {lv_nmos.sym} 1040 280 0 0 {name=M23 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1060 250 0 1 {name=p89 lab=pulse}
C {lab_pin.sym} 1020 280 0 0 {name=p90 lab=fire_b}
C {lab_pin.sym} 1060 310 0 1 {name=p91 lab=pulse_n}
C {lab_pin.sym} 1060 280 0 1 {name=p92 lab=vss}
C {lv_nmos.sym} 1040 400 0 0 {name=M24 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1060 370 0 1 {name=p93 lab=pulse_n}
C {lab_pin.sym} 1020 400 0 0 {name=p94 lab=pulse_b}
C {lab_pin.sym} 1060 430 0 1 {name=p95 lab=vss}
C {lab_pin.sym} 1060 400 0 1 {name=p96 lab=vss}
C {lv_pmos.sym} 1040 520 0 0 {name=M25 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1060 490 0 1 {name=p97 lab=vdd}
C {lab_pin.sym} 1020 520 0 0 {name=p98 lab=pulse}
C {lab_pin.sym} 1060 550 0 1 {name=p99 lab=pulse_b}
C {lab_pin.sym} 1060 520 0 1 {name=p100 lab=vdd}
C {lv_pmos.sym} 1040 640 0 0 {name=M26 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1060 610 0 1 {name=p101 lab=vdd}
C {lab_pin.sym} 1020 640 0 0 {name=p102 lab=reset_b}
C {lab_pin.sym} 1060 670 0 1 {name=p103 lab=pulse_b}
C {lab_pin.sym} 1060 640 0 1 {name=p104 lab=vdd}
C {lv_nmos.sym} 1040 760 0 0 {name=M27 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1060 730 0 1 {name=p105 lab=pulse_b}
C {lab_pin.sym} 1020 760 0 0 {name=p106 lab=pulse}
C {lab_pin.sym} 1060 790 0 1 {name=p107 lab=pulse_bn}
C {lab_pin.sym} 1060 760 0 1 {name=p108 lab=vss}
C {lv_nmos.sym} 1040 880 0 0 {name=M28 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1060 850 0 1 {name=p109 lab=pulse_bn}
C {lab_pin.sym} 1020 880 0 0 {name=p110 lab=reset_b}
C {lab_pin.sym} 1060 910 0 1 {name=p111 lab=vss}
C {lab_pin.sym} 1060 880 0 1 {name=p112 lab=vss}
T {lap driver and pulse width delay} 1540 -80 0 0 0.3 0.3 {}
C {lv_pmos.sym} 1560 40 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1580 10 0 1 {name=p113 lab=vdd}
C {lab_pin.sym} 1540 40 0 0 {name=p114 lab=pulse}
C {lab_pin.sym} 1580 70 0 1 {name=p115 lab=lap_b}
C {lab_pin.sym} 1580 40 0 1 {name=p116 lab=vdd}
C {lv_nmos.sym} 1560 160 0 0 {name=M30 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1580 130 0 1 {name=p117 lab=lap_b}
C {lab_pin.sym} 1540 160 0 0 {name=p118 lab=pulse}
C {lab_pin.sym} 1580 190 0 1 {name=p119 lab=vss}
C {lab_pin.sym} 1580 160 0 1 {name=p120 lab=vss}
C {lv_pmos.sym} 1560 280 0 0 {name=M31 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 1580 250 0 1 {name=p121 lab=vdd}
C {lab_pin.sym} 1540 280 0 0 {name=p122 lab=lap_b}
C {lab_pin.sym} 1580 310 0 1 {name=p123 lab=lap}
C {lab_pin.sym} 1580 280 0 1 {name=p124 lab=vdd}
T {8 flop clocks, about 30 fF} 1710 270 0 0 0.2 0.2 {}
C {lv_nmos.sym} 1560 400 0 0 {name=M32 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.612p ad=0.612p ps=4.28u pd=4.28u}
C {lab_pin.sym} 1580 370 0 1 {name=p125 lab=lap}
C {lab_pin.sym} 1540 400 0 0 {name=p126 lab=lap_b}
C {lab_pin.sym} 1580 430 0 1 {name=p127 lab=vss}
C {lab_pin.sym} 1580 400 0 1 {name=p128 lab=vss}
C {sg13g2_pr/rppd.sym} 1560 520 0 0 {name=R1 w=0.5e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 490 0 1 {name=p129 lab=lap}
C {lab_pin.sym} 1560 550 0 1 {name=p130 lab=delay}
T {RC sets most of the width: rppd and oxide track better than gate delay} 1710 510 0 0 0.2 0.2 {}
C {lv_nmos.sym} 1560 640 0 0 {name=M33 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1580 610 0 1 {name=p131 lab=vss}
C {lab_pin.sym} 1540 640 0 0 {name=p132 lab=delay}
C {lab_pin.sym} 1580 670 0 1 {name=p133 lab=vss}
C {lab_pin.sym} 1580 640 0 1 {name=p134 lab=vss}
T {MOS capacitor} 1710 630 0 0 0.2 0.2 {}
C {lv_pmos.sym} 1560 760 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1580 730 0 1 {name=p135 lab=vdd}
C {lab_pin.sym} 1540 760 0 0 {name=p136 lab=delay}
C {lab_pin.sym} 1580 790 0 1 {name=p137 lab=reset_b}
C {lab_pin.sym} 1580 760 0 1 {name=p138 lab=vdd}
C {lv_nmos.sym} 1560 880 0 0 {name=M35 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1580 850 0 1 {name=p139 lab=reset_b}
C {lab_pin.sym} 1540 880 0 0 {name=p140 lab=delay}
C {lab_pin.sym} 1580 910 0 1 {name=p141 lab=vss}
C {lab_pin.sym} 1580 880 0 1 {name=p142 lab=vss}
T {busy: hold node pulled low by every lap} 2060 -80 0 0 0.3 0.3 {}
C {lv_nmos.sym} 2080 40 0 0 {name=M36 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2100 10 0 1 {name=p143 lab=hold}
C {lab_pin.sym} 2060 40 0 0 {name=p144 lab=lap}
C {lab_pin.sym} 2100 70 0 1 {name=p145 lab=vss}
C {lab_pin.sym} 2100 40 0 1 {name=p146 lab=vss}
T {empties the hold cap within one lap pulse} 2230 30 0 0 0.2 0.2 {}
C {lv_nmos.sym} 2080 160 0 0 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2100 130 0 1 {name=p147 lab=hold}
C {lab_pin.sym} 2060 160 0 0 {name=p148 lab=shaped}
C {lab_pin.sym} 2100 190 0 1 {name=p149 lab=vss}
C {lab_pin.sym} 2100 160 0 1 {name=p150 lab=vss}
T {keeps busy up while loop is stuck high} 2230 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2080 280 0 0 {name=R2 w=0.5e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=7 m=1}
C {lab_pin.sym} 2080 250 0 1 {name=p151 lab=vdd}
C {lab_pin.sym} 2080 310 0 1 {name=p152 lab=hold}
T {about 100 kohm, hold time is about one RC} 2230 270 0 0 0.2 0.2 {}
C {lv_nmos.sym} 2080 400 0 0 {name=M38 l=3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2100 370 0 1 {name=p153 lab=vss}
C {lab_pin.sym} 2060 400 0 0 {name=p154 lab=hold}
C {lab_pin.sym} 2100 430 0 1 {name=p155 lab=vss}
C {lab_pin.sym} 2100 400 0 1 {name=p156 lab=vss}
T {MOS capacitor} 2230 390 0 0 0.2 0.2 {}
C {lv_pmos.sym} 2080 520 0 0 {name=M39 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2100 490 0 1 {name=p157 lab=vdd}
C {lab_pin.sym} 2060 520 0 0 {name=p158 lab=hold}
C {lab_pin.sym} 2100 550 0 1 {name=p159 lab=active_p}
C {lab_pin.sym} 2100 520 0 1 {name=p160 lab=vdd}
C {lv_pmos.sym} 2080 640 0 0 {name=M40 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2100 610 0 1 {name=p161 lab=active_p}
C {lab_pin.sym} 2060 640 0 0 {name=p162 lab=hold}
C {lab_pin.sym} 2100 670 0 1 {name=p163 lab=active}
C {lab_pin.sym} 2100 640 0 1 {name=p164 lab=vdd}
C {lv_nmos.sym} 2080 760 0 0 {name=M41 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2100 730 0 1 {name=p165 lab=active}
C {lab_pin.sym} 2060 760 0 0 {name=p166 lab=hold}
C {lab_pin.sym} 2100 790 0 1 {name=p167 lab=active_n}
C {lab_pin.sym} 2100 760 0 1 {name=p168 lab=vss}
C {lv_nmos.sym} 2080 880 0 0 {name=M42 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2100 850 0 1 {name=p169 lab=active_n}
C {lab_pin.sym} 2060 880 0 0 {name=p170 lab=hold}
C {lab_pin.sym} 2100 910 0 1 {name=p171 lab=vss}
C {lab_pin.sym} 2100 880 0 1 {name=p172 lab=vss}
C {lv_nmos.sym} 2080 1000 0 0 {name=M43 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2100 970 0 1 {name=p173 lab=vdd}
C {lab_pin.sym} 2060 1000 0 0 {name=p174 lab=active}
C {lab_pin.sym} 2100 1030 0 1 {name=p175 lab=active_n}
C {lab_pin.sym} 2100 1000 0 1 {name=p176 lab=vss}
T {Schmitt, so supply noise on the slow ramp cannot chop busy} 2230 990 0 0 0.2 0.2 {}
C {lv_pmos.sym} 2080 1120 0 0 {name=M44 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2100 1090 0 1 {name=p177 lab=active_p}
C {lab_pin.sym} 2060 1120 0 0 {name=p178 lab=active}
C {lab_pin.sym} 2100 1150 0 1 {name=p179 lab=vss}
C {lab_pin.sym} 2100 1120 0 1 {name=p180 lab=vdd}
C {lv_pmos.sym} 2080 1240 0 0 {name=M45 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 2100 1210 0 1 {name=p181 lab=vdd}
C {lab_pin.sym} 2060 1240 0 0 {name=p182 lab=active}
C {lab_pin.sym} 2100 1270 0 1 {name=p183 lab=active_b}
C {lab_pin.sym} 2100 1240 0 1 {name=p184 lab=vdd}
C {lv_nmos.sym} 2080 1360 0 0 {name=M46 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 2100 1330 0 1 {name=p185 lab=active_b}
C {lab_pin.sym} 2060 1360 0 0 {name=p186 lab=active}
C {lab_pin.sym} 2100 1390 0 1 {name=p187 lab=vss}
C {lab_pin.sym} 2100 1360 0 1 {name=p188 lab=vss}
C {lv_pmos.sym} 2080 1480 0 0 {name=M47 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2100 1450 0 1 {name=p189 lab=vdd}
C {lab_pin.sym} 2060 1480 0 0 {name=p190 lab=active_b}
C {lab_pin.sym} 2100 1510 0 1 {name=p191 lab=busy}
C {lab_pin.sym} 2100 1480 0 1 {name=p192 lab=vdd}
C {lv_nmos.sym} 2080 1600 0 0 {name=M48 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 2100 1570 0 1 {name=p193 lab=busy}
C {lab_pin.sym} 2060 1600 0 0 {name=p194 lab=active_b}
C {lab_pin.sym} 2100 1630 0 1 {name=p195 lab=vss}
C {lab_pin.sym} 2100 1600 0 1 {name=p196 lab=vss}
C {ipin.sym} -400 -200 0 0 {name=p197 lab=loop}
C {opin.sym} -360 -170 0 0 {name=p198 lab=lap}
C {opin.sym} -360 -140 0 0 {name=p199 lab=busy}
C {iopin.sym} -400 -110 0 1 {name=p200 lab=vdd}
C {iopin.sym} -400 -80 0 1 {name=p201 lab=vss}
