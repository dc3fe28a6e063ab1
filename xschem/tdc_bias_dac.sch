v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 1 {name=pin0 lab=iref}
C {ipin.sym} -400 -370 0 0 {name=pin1 lab=trim4}
C {ipin.sym} -400 -340 0 0 {name=pin2 lab=trim3}
C {ipin.sym} -400 -310 0 0 {name=pin3 lab=trim2}
C {ipin.sym} -400 -280 0 0 {name=pin4 lab=trim1}
C {ipin.sym} -400 -250 0 0 {name=pin5 lab=trim0}
C {iopin.sym} -400 -220 0 1 {name=pin6 lab=vbias}
C {iopin.sym} -400 -190 0 1 {name=pin7 lab=vdd_bias}
C {iopin.sym} -400 -160 0 1 {name=pin8 lab=vss}
T {reference diode on the iref pin} -200 -480 0 0 0.3 0.3 {}
C {lv_pmos.sym} -160 -380 0 0 {name=M1 l=4u w=42u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X as=8.19p ad=7.98p ps=66.8u pd=64.8u}
C {lab_pin.sym} -140 -410 0 1 {name=p1 lab=vdd_bias}
C {lab_pin.sym} -180 -380 0 0 {name=p2 lab=iref}
C {lab_pin.sym} -140 -350 0 1 {name=p3 lab=iref}
C {lab_pin.sym} -140 -380 0 1 {name=p4 lab=vdd_bias}
T {60 fingers of the unit: the 47 units carry 47/60 of the 10.7 uA reference branch,} -100 -440 0 0 0.2 0.2 {}
T {19.0 uA in all at code 31 (dac_codes, tt_1p20V_27C, schematic); pin pole near 60 ns with 5 pF outside} -100 -420 0 0 0.2 0.2 {}
T {unit sources, each its own instance} 200 -480 0 0 0.3 0.3 {}
T {0.7u/4u at 0.18 uA, gm/I near 11: less noise current than weak inversion, and 0.1 V of drain} 200 -455 0 0 0.2 0.2 {}
T {headroom still holds the top codes at ss_1p08V_0C. Base of 16 units: largest step 1/16, I(31)/I(0) = 47/16} 200 -435 0 0 0.2 0.2 {}
T {base} 200 -400 0 0 0.25 0.25 {}
C {lv_pmos.sym} 240 -340 0 0 {name=M2 l=4u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.133p ad=0.238p ps=1.08u pd=2.08u}
C {lab_pin.sym} 260 -370 0 1 {name=p5 lab=vdd_bias}
C {lab_pin.sym} 220 -340 0 0 {name=p6 lab=iref}
C {lab_pin.sym} 260 -310 0 1 {name=p7 lab=diode}
C {lab_pin.sym} 260 -340 0 1 {name=p8 lab=vdd_bias}
C {lv_pmos.sym} 350 -340 0 0 {name=M3 l=4u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.133p ad=0.238p ps=1.08u pd=2.08u}
C {lab_pin.sym} 370 -370 0 1 {name=p9 lab=vdd_bias}
C {lab_pin.sym} 330 -340 0 0 {name=p10 lab=iref}
C {lab_pin.sym} 370 -310 0 1 {name=p11 lab=diode}
C {lab_pin.sym} 370 -340 0 1 {name=p12 lab=vdd_bias}
C {lv_pmos.sym} 460 -340 0 0 {name=M4 l=4u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.133p ad=0.238p ps=1.08u pd=2.08u}
C {lab_pin.sym} 480 -370 0 1 {name=p13 lab=vdd_bias}
C {lab_pin.sym} 440 -340 0 0 {name=p14 lab=iref}
C {lab_pin.sym} 480 -310 0 1 {name=p15 lab=diode}
C {lab_pin.sym} 480 -340 0 1 {name=p16 lab=vdd_bias}
C {lv_pmos.sym} 570 -340 0 0 {name=M5 l=4u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.133p ad=0.238p ps=1.08u pd=2.08u}
C {lab_pin.sym} 590 -370 0 1 {name=p17 lab=vdd_bias}
C {lab_pin.sym} 550 -340 0 0 {name=p18 lab=iref}
C {lab_pin.sym} 590 -310 0 1 {name=p19 lab=diode}
C {lab_pin.sym} 590 -340 0 1 {name=p20 lab=vdd_bias}
C {lv_pmos.sym} 680 -340 0 0 {name=M6 l=4u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.133p ad=0.238p ps=1.08u pd=2.08u}
C {lab_pin.sym} 700 -370 0 1 {name=p21 lab=vdd_bias}
C {lab_pin.sym} 660 -340 0 0 {name=p22 lab=iref}
C {lab_pin.sym} 700 -310 0 1 {name=p23 lab=diode}
C {lab_pin.sym} 700 -340 0 1 {name=p24 lab=vdd_bias}
C {lv_pmos.sym} 790 -340 0 0 {name=M7 l=4u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.133p ad=0.238p ps=1.08u pd=2.08u}
C {lab_pin.sym} 810 -370 0 1 {name=p25 lab=vdd_bias}
C {lab_pin.sym} 770 -340 0 0 {name=p26 lab=iref}
C {lab_pin.sym} 810 -310 0 1 {name=p27 lab=diode}
C {lab_pin.sym} 810 -340 0 1 {name=p28 lab=vdd_bias}
C {lv_pmos.sym} 900 -340 0 0 {name=M8 l=4u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.133p ad=0.238p ps=1.08u pd=2.08u}
C {lab_pin.sym} 920 -370 0 1 {name=p29 lab=vdd_bias}
C {lab_pin.sym} 880 -340 0 0 {name=p30 lab=iref}
C {lab_pin.sym} 920 -310 0 1 {name=p31 lab=diode}
C {lab_pin.sym} 920 -340 0 1 {name=p32 lab=vdd_bias}
C {lv_pmos.sym} 1010 -340 0 0 {name=M9 l=4u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.133p ad=0.238p ps=1.08u pd=2.08u}
C {lab_pin.sym} 1030 -370 0 1 {name=p33 lab=vdd_bias}
C {lab_pin.sym} 990 -340 0 0 {name=p34 lab=iref}
C {lab_pin.sym} 1030 -310 0 1 {name=p35 lab=diode}
C {lab_pin.sym} 1030 -340 0 1 {name=p36 lab=vdd_bias}
C {lv_pmos.sym} 1120 -340 0 0 {name=M10 l=4u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.133p ad=0.238p ps=1.08u pd=2.08u}
C {lab_pin.sym} 1140 -370 0 1 {name=p37 lab=vdd_bias}
C {lab_pin.sym} 1100 -340 0 0 {name=p38 lab=iref}
C {lab_pin.sym} 1140 -310 0 1 {name=p39 lab=diode}
C {lab_pin.sym} 1140 -340 0 1 {name=p40 lab=vdd_bias}
C {lv_pmos.sym} 1230 -340 0 0 {name=M11 l=4u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.133p ad=0.238p ps=1.08u pd=2.08u}
C {lab_pin.sym} 1250 -370 0 1 {name=p41 lab=vdd_bias}
C {lab_pin.sym} 1210 -340 0 0 {name=p42 lab=iref}
C {lab_pin.sym} 1250 -310 0 1 {name=p43 lab=diode}
C {lab_pin.sym} 1250 -340 0 1 {name=p44 lab=vdd_bias}
C {lv_pmos.sym} 1340 -340 0 0 {name=M12 l=4u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.133p ad=0.238p ps=1.08u pd=2.08u}
C {lab_pin.sym} 1360 -370 0 1 {name=p45 lab=vdd_bias}
C {lab_pin.sym} 1320 -340 0 0 {name=p46 lab=iref}
C {lab_pin.sym} 1360 -310 0 1 {name=p47 lab=diode}
C {lab_pin.sym} 1360 -340 0 1 {name=p48 lab=vdd_bias}
C {lv_pmos.sym} 1450 -340 0 0 {name=M13 l=4u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.133p ad=0.238p ps=1.08u pd=2.08u}
C {lab_pin.sym} 1470 -370 0 1 {name=p49 lab=vdd_bias}
C {lab_pin.sym} 1430 -340 0 0 {name=p50 lab=iref}
C {lab_pin.sym} 1470 -310 0 1 {name=p51 lab=diode}
C {lab_pin.sym} 1470 -340 0 1 {name=p52 lab=vdd_bias}
C {lv_pmos.sym} 1560 -340 0 0 {name=M14 l=4u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.133p ad=0.238p ps=1.08u pd=2.08u}
C {lab_pin.sym} 1580 -370 0 1 {name=p53 lab=vdd_bias}
C {lab_pin.sym} 1540 -340 0 0 {name=p54 lab=iref}
C {lab_pin.sym} 1580 -310 0 1 {name=p55 lab=diode}
C {lab_pin.sym} 1580 -340 0 1 {name=p56 lab=vdd_bias}
C {lv_pmos.sym} 1670 -340 0 0 {name=M15 l=4u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.133p ad=0.238p ps=1.08u pd=2.08u}
C {lab_pin.sym} 1690 -370 0 1 {name=p57 lab=vdd_bias}
C {lab_pin.sym} 1650 -340 0 0 {name=p58 lab=iref}
C {lab_pin.sym} 1690 -310 0 1 {name=p59 lab=diode}
C {lab_pin.sym} 1690 -340 0 1 {name=p60 lab=vdd_bias}
C {lv_pmos.sym} 1780 -340 0 0 {name=M16 l=4u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.133p ad=0.238p ps=1.08u pd=2.08u}
C {lab_pin.sym} 1800 -370 0 1 {name=p61 lab=vdd_bias}
C {lab_pin.sym} 1760 -340 0 0 {name=p62 lab=iref}
C {lab_pin.sym} 1800 -310 0 1 {name=p63 lab=diode}
C {lab_pin.sym} 1800 -340 0 1 {name=p64 lab=vdd_bias}
C {lv_pmos.sym} 1890 -340 0 0 {name=M17 l=4u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.133p ad=0.238p ps=1.08u pd=2.08u}
C {lab_pin.sym} 1910 -370 0 1 {name=p65 lab=vdd_bias}
C {lab_pin.sym} 1870 -340 0 0 {name=p66 lab=iref}
C {lab_pin.sym} 1910 -310 0 1 {name=p67 lab=diode}
C {lab_pin.sym} 1910 -340 0 1 {name=p68 lab=vdd_bias}
T {bit 0} 200 -260 0 0 0.25 0.25 {}
C {lv_pmos.sym} 240 -200 0 0 {name=M18 l=4u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.133p ad=0.238p ps=1.08u pd=2.08u}
C {lab_pin.sym} 260 -230 0 1 {name=p69 lab=vdd_bias}
C {lab_pin.sym} 220 -200 0 0 {name=p70 lab=iref}
C {lab_pin.sym} 260 -170 0 1 {name=p71 lab=drain0}
C {lab_pin.sym} 260 -200 0 1 {name=p72 lab=vdd_bias}
T {bit 1} 200 -120 0 0 0.25 0.25 {}
C {lv_pmos.sym} 240 -60 0 0 {name=M19 l=4u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.133p ad=0.238p ps=1.08u pd=2.08u}
C {lab_pin.sym} 260 -90 0 1 {name=p73 lab=vdd_bias}
C {lab_pin.sym} 220 -60 0 0 {name=p74 lab=iref}
C {lab_pin.sym} 260 -30 0 1 {name=p75 lab=drain1}
C {lab_pin.sym} 260 -60 0 1 {name=p76 lab=vdd_bias}
C {lv_pmos.sym} 350 -60 0 0 {name=M20 l=4u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.133p ad=0.238p ps=1.08u pd=2.08u}
C {lab_pin.sym} 370 -90 0 1 {name=p77 lab=vdd_bias}
C {lab_pin.sym} 330 -60 0 0 {name=p78 lab=iref}
C {lab_pin.sym} 370 -30 0 1 {name=p79 lab=drain1}
C {lab_pin.sym} 370 -60 0 1 {name=p80 lab=vdd_bias}
T {bit 2} 200 20 0 0 0.25 0.25 {}
C {lv_pmos.sym} 240 80 0 0 {name=M21 l=4u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.133p ad=0.238p ps=1.08u pd=2.08u}
C {lab_pin.sym} 260 50 0 1 {name=p81 lab=vdd_bias}
C {lab_pin.sym} 220 80 0 0 {name=p82 lab=iref}
C {lab_pin.sym} 260 110 0 1 {name=p83 lab=drain2}
C {lab_pin.sym} 260 80 0 1 {name=p84 lab=vdd_bias}
C {lv_pmos.sym} 350 80 0 0 {name=M22 l=4u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.133p ad=0.238p ps=1.08u pd=2.08u}
C {lab_pin.sym} 370 50 0 1 {name=p85 lab=vdd_bias}
C {lab_pin.sym} 330 80 0 0 {name=p86 lab=iref}
C {lab_pin.sym} 370 110 0 1 {name=p87 lab=drain2}
C {lab_pin.sym} 370 80 0 1 {name=p88 lab=vdd_bias}
C {lv_pmos.sym} 460 80 0 0 {name=M23 l=4u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.133p ad=0.238p ps=1.08u pd=2.08u}
C {lab_pin.sym} 480 50 0 1 {name=p89 lab=vdd_bias}
C {lab_pin.sym} 440 80 0 0 {name=p90 lab=iref}
C {lab_pin.sym} 480 110 0 1 {name=p91 lab=drain2}
C {lab_pin.sym} 480 80 0 1 {name=p92 lab=vdd_bias}
C {lv_pmos.sym} 570 80 0 0 {name=M24 l=4u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.133p ad=0.238p ps=1.08u pd=2.08u}
C {lab_pin.sym} 590 50 0 1 {name=p93 lab=vdd_bias}
C {lab_pin.sym} 550 80 0 0 {name=p94 lab=iref}
C {lab_pin.sym} 590 110 0 1 {name=p95 lab=drain2}
C {lab_pin.sym} 590 80 0 1 {name=p96 lab=vdd_bias}
T {bit 3} 200 160 0 0 0.25 0.25 {}
C {lv_pmos.sym} 240 220 0 0 {name=M25 l=4u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.133p ad=0.238p ps=1.08u pd=2.08u}
C {lab_pin.sym} 260 190 0 1 {name=p97 lab=vdd_bias}
C {lab_pin.sym} 220 220 0 0 {name=p98 lab=iref}
C {lab_pin.sym} 260 250 0 1 {name=p99 lab=drain3}
C {lab_pin.sym} 260 220 0 1 {name=p100 lab=vdd_bias}
C {lv_pmos.sym} 350 220 0 0 {name=M26 l=4u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.133p ad=0.238p ps=1.08u pd=2.08u}
C {lab_pin.sym} 370 190 0 1 {name=p101 lab=vdd_bias}
C {lab_pin.sym} 330 220 0 0 {name=p102 lab=iref}
C {lab_pin.sym} 370 250 0 1 {name=p103 lab=drain3}
C {lab_pin.sym} 370 220 0 1 {name=p104 lab=vdd_bias}
C {lv_pmos.sym} 460 220 0 0 {name=M27 l=4u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.133p ad=0.238p ps=1.08u pd=2.08u}
C {lab_pin.sym} 480 190 0 1 {name=p105 lab=vdd_bias}
C {lab_pin.sym} 440 220 0 0 {name=p106 lab=iref}
C {lab_pin.sym} 480 250 0 1 {name=p107 lab=drain3}
C {lab_pin.sym} 480 220 0 1 {name=p108 lab=vdd_bias}
C {lv_pmos.sym} 570 220 0 0 {name=M28 l=4u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.133p ad=0.238p ps=1.08u pd=2.08u}
C {lab_pin.sym} 590 190 0 1 {name=p109 lab=vdd_bias}
C {lab_pin.sym} 550 220 0 0 {name=p110 lab=iref}
C {lab_pin.sym} 590 250 0 1 {name=p111 lab=drain3}
C {lab_pin.sym} 590 220 0 1 {name=p112 lab=vdd_bias}
C {lv_pmos.sym} 680 220 0 0 {name=M29 l=4u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.133p ad=0.238p ps=1.08u pd=2.08u}
C {lab_pin.sym} 700 190 0 1 {name=p113 lab=vdd_bias}
C {lab_pin.sym} 660 220 0 0 {name=p114 lab=iref}
C {lab_pin.sym} 700 250 0 1 {name=p115 lab=drain3}
C {lab_pin.sym} 700 220 0 1 {name=p116 lab=vdd_bias}
C {lv_pmos.sym} 790 220 0 0 {name=M30 l=4u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.133p ad=0.238p ps=1.08u pd=2.08u}
C {lab_pin.sym} 810 190 0 1 {name=p117 lab=vdd_bias}
C {lab_pin.sym} 770 220 0 0 {name=p118 lab=iref}
C {lab_pin.sym} 810 250 0 1 {name=p119 lab=drain3}
C {lab_pin.sym} 810 220 0 1 {name=p120 lab=vdd_bias}
C {lv_pmos.sym} 900 220 0 0 {name=M31 l=4u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.133p ad=0.238p ps=1.08u pd=2.08u}
C {lab_pin.sym} 920 190 0 1 {name=p121 lab=vdd_bias}
C {lab_pin.sym} 880 220 0 0 {name=p122 lab=iref}
C {lab_pin.sym} 920 250 0 1 {name=p123 lab=drain3}
C {lab_pin.sym} 920 220 0 1 {name=p124 lab=vdd_bias}
C {lv_pmos.sym} 1010 220 0 0 {name=M32 l=4u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.133p ad=0.238p ps=1.08u pd=2.08u}
C {lab_pin.sym} 1030 190 0 1 {name=p125 lab=vdd_bias}
C {lab_pin.sym} 990 220 0 0 {name=p126 lab=iref}
C {lab_pin.sym} 1030 250 0 1 {name=p127 lab=drain3}
C {lab_pin.sym} 1030 220 0 1 {name=p128 lab=vdd_bias}
T {bit 4} 200 300 0 0 0.25 0.25 {}
C {lv_pmos.sym} 240 360 0 0 {name=M33 l=4u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.133p ad=0.238p ps=1.08u pd=2.08u}
C {lab_pin.sym} 260 330 0 1 {name=p129 lab=vdd_bias}
C {lab_pin.sym} 220 360 0 0 {name=p130 lab=iref}
C {lab_pin.sym} 260 390 0 1 {name=p131 lab=drain4}
C {lab_pin.sym} 260 360 0 1 {name=p132 lab=vdd_bias}
C {lv_pmos.sym} 350 360 0 0 {name=M34 l=4u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.133p ad=0.238p ps=1.08u pd=2.08u}
C {lab_pin.sym} 370 330 0 1 {name=p133 lab=vdd_bias}
C {lab_pin.sym} 330 360 0 0 {name=p134 lab=iref}
C {lab_pin.sym} 370 390 0 1 {name=p135 lab=drain4}
C {lab_pin.sym} 370 360 0 1 {name=p136 lab=vdd_bias}
C {lv_pmos.sym} 460 360 0 0 {name=M35 l=4u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.133p ad=0.238p ps=1.08u pd=2.08u}
C {lab_pin.sym} 480 330 0 1 {name=p137 lab=vdd_bias}
C {lab_pin.sym} 440 360 0 0 {name=p138 lab=iref}
C {lab_pin.sym} 480 390 0 1 {name=p139 lab=drain4}
C {lab_pin.sym} 480 360 0 1 {name=p140 lab=vdd_bias}
C {lv_pmos.sym} 570 360 0 0 {name=M36 l=4u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.133p ad=0.238p ps=1.08u pd=2.08u}
C {lab_pin.sym} 590 330 0 1 {name=p141 lab=vdd_bias}
C {lab_pin.sym} 550 360 0 0 {name=p142 lab=iref}
C {lab_pin.sym} 590 390 0 1 {name=p143 lab=drain4}
C {lab_pin.sym} 590 360 0 1 {name=p144 lab=vdd_bias}
C {lv_pmos.sym} 680 360 0 0 {name=M37 l=4u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.133p ad=0.238p ps=1.08u pd=2.08u}
C {lab_pin.sym} 700 330 0 1 {name=p145 lab=vdd_bias}
C {lab_pin.sym} 660 360 0 0 {name=p146 lab=iref}
C {lab_pin.sym} 700 390 0 1 {name=p147 lab=drain4}
C {lab_pin.sym} 700 360 0 1 {name=p148 lab=vdd_bias}
C {lv_pmos.sym} 790 360 0 0 {name=M38 l=4u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.133p ad=0.238p ps=1.08u pd=2.08u}
C {lab_pin.sym} 810 330 0 1 {name=p149 lab=vdd_bias}
C {lab_pin.sym} 770 360 0 0 {name=p150 lab=iref}
C {lab_pin.sym} 810 390 0 1 {name=p151 lab=drain4}
C {lab_pin.sym} 810 360 0 1 {name=p152 lab=vdd_bias}
C {lv_pmos.sym} 900 360 0 0 {name=M39 l=4u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.133p ad=0.238p ps=1.08u pd=2.08u}
C {lab_pin.sym} 920 330 0 1 {name=p153 lab=vdd_bias}
C {lab_pin.sym} 880 360 0 0 {name=p154 lab=iref}
C {lab_pin.sym} 920 390 0 1 {name=p155 lab=drain4}
C {lab_pin.sym} 920 360 0 1 {name=p156 lab=vdd_bias}
C {lv_pmos.sym} 1010 360 0 0 {name=M40 l=4u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.133p ad=0.238p ps=1.08u pd=2.08u}
C {lab_pin.sym} 1030 330 0 1 {name=p157 lab=vdd_bias}
C {lab_pin.sym} 990 360 0 0 {name=p158 lab=iref}
C {lab_pin.sym} 1030 390 0 1 {name=p159 lab=drain4}
C {lab_pin.sym} 1030 360 0 1 {name=p160 lab=vdd_bias}
C {lv_pmos.sym} 1120 360 0 0 {name=M41 l=4u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.133p ad=0.238p ps=1.08u pd=2.08u}
C {lab_pin.sym} 1140 330 0 1 {name=p161 lab=vdd_bias}
C {lab_pin.sym} 1100 360 0 0 {name=p162 lab=iref}
C {lab_pin.sym} 1140 390 0 1 {name=p163 lab=drain4}
C {lab_pin.sym} 1140 360 0 1 {name=p164 lab=vdd_bias}
C {lv_pmos.sym} 1230 360 0 0 {name=M42 l=4u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.133p ad=0.238p ps=1.08u pd=2.08u}
C {lab_pin.sym} 1250 330 0 1 {name=p165 lab=vdd_bias}
C {lab_pin.sym} 1210 360 0 0 {name=p166 lab=iref}
C {lab_pin.sym} 1250 390 0 1 {name=p167 lab=drain4}
C {lab_pin.sym} 1250 360 0 1 {name=p168 lab=vdd_bias}
C {lv_pmos.sym} 1340 360 0 0 {name=M43 l=4u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.133p ad=0.238p ps=1.08u pd=2.08u}
C {lab_pin.sym} 1360 330 0 1 {name=p169 lab=vdd_bias}
C {lab_pin.sym} 1320 360 0 0 {name=p170 lab=iref}
C {lab_pin.sym} 1360 390 0 1 {name=p171 lab=drain4}
C {lab_pin.sym} 1360 360 0 1 {name=p172 lab=vdd_bias}
C {lv_pmos.sym} 1450 360 0 0 {name=M44 l=4u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.133p ad=0.238p ps=1.08u pd=2.08u}
C {lab_pin.sym} 1470 330 0 1 {name=p173 lab=vdd_bias}
C {lab_pin.sym} 1430 360 0 0 {name=p174 lab=iref}
C {lab_pin.sym} 1470 390 0 1 {name=p175 lab=drain4}
C {lab_pin.sym} 1470 360 0 1 {name=p176 lab=vdd_bias}
C {lv_pmos.sym} 1560 360 0 0 {name=M45 l=4u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.133p ad=0.238p ps=1.08u pd=2.08u}
C {lab_pin.sym} 1580 330 0 1 {name=p177 lab=vdd_bias}
C {lab_pin.sym} 1540 360 0 0 {name=p178 lab=iref}
C {lab_pin.sym} 1580 390 0 1 {name=p179 lab=drain4}
C {lab_pin.sym} 1580 360 0 1 {name=p180 lab=vdd_bias}
C {lv_pmos.sym} 1670 360 0 0 {name=M46 l=4u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.133p ad=0.238p ps=1.08u pd=2.08u}
C {lab_pin.sym} 1690 330 0 1 {name=p181 lab=vdd_bias}
C {lab_pin.sym} 1650 360 0 0 {name=p182 lab=iref}
C {lab_pin.sym} 1690 390 0 1 {name=p183 lab=drain4}
C {lab_pin.sym} 1690 360 0 1 {name=p184 lab=vdd_bias}
C {lv_pmos.sym} 1780 360 0 0 {name=M47 l=4u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.133p ad=0.238p ps=1.08u pd=2.08u}
C {lab_pin.sym} 1800 330 0 1 {name=p185 lab=vdd_bias}
C {lab_pin.sym} 1760 360 0 0 {name=p186 lab=iref}
C {lab_pin.sym} 1800 390 0 1 {name=p187 lab=drain4}
C {lab_pin.sym} 1800 360 0 1 {name=p188 lab=vdd_bias}
C {lv_pmos.sym} 1890 360 0 0 {name=M48 l=4u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.133p ad=0.238p ps=1.08u pd=2.08u}
C {lab_pin.sym} 1910 330 0 1 {name=p189 lab=vdd_bias}
C {lab_pin.sym} 1870 360 0 0 {name=p190 lab=iref}
C {lab_pin.sym} 1910 390 0 1 {name=p191 lab=drain4}
C {lab_pin.sym} 1910 360 0 1 {name=p192 lab=vdd_bias}
T {steering: each group into the diode or to vss} 2100 -480 0 0 0.3 0.3 {}
T {each group always conducts, into the diode or to vss; 1u/0.13u drops a few mV at 2.8 uA} 2100 -455 0 0 0.2 0.2 {}
C {lv_pmos.sym} 2100 -200 0 0 {name=M49 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2120 -230 0 1 {name=p193 lab=drain0}
C {lab_pin.sym} 2080 -200 0 0 {name=p194 lab=trim0_b}
C {lab_pin.sym} 2120 -170 0 1 {name=p195 lab=diode}
C {lab_pin.sym} 2120 -200 0 1 {name=p196 lab=vdd_bias}
C {lv_pmos.sym} 2300 -200 0 0 {name=M50 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2320 -230 0 1 {name=p197 lab=drain0}
C {lab_pin.sym} 2280 -200 0 0 {name=p198 lab=trim0}
C {lab_pin.sym} 2320 -170 0 1 {name=p199 lab=vss}
C {lab_pin.sym} 2320 -200 0 1 {name=p200 lab=vdd_bias}
C {lv_pmos.sym} 2550 -235 0 0 {name=M51 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 2570 -265 0 1 {name=p201 lab=vdd_bias}
C {lab_pin.sym} 2530 -235 0 0 {name=p202 lab=trim0}
C {lab_pin.sym} 2570 -205 0 1 {name=p203 lab=trim0_b}
C {lab_pin.sym} 2570 -235 0 1 {name=p204 lab=vdd_bias}
C {lv_nmos.sym} 2550 -165 0 0 {name=M52 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2570 -195 0 1 {name=p205 lab=trim0_b}
C {lab_pin.sym} 2530 -165 0 0 {name=p206 lab=trim0}
C {lab_pin.sym} 2570 -135 0 1 {name=p207 lab=vss}
C {lab_pin.sym} 2570 -165 0 1 {name=p208 lab=vss}
C {lv_pmos.sym} 2100 -60 0 0 {name=M53 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2120 -90 0 1 {name=p209 lab=drain1}
C {lab_pin.sym} 2080 -60 0 0 {name=p210 lab=trim1_b}
C {lab_pin.sym} 2120 -30 0 1 {name=p211 lab=diode}
C {lab_pin.sym} 2120 -60 0 1 {name=p212 lab=vdd_bias}
C {lv_pmos.sym} 2300 -60 0 0 {name=M54 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2320 -90 0 1 {name=p213 lab=drain1}
C {lab_pin.sym} 2280 -60 0 0 {name=p214 lab=trim1}
C {lab_pin.sym} 2320 -30 0 1 {name=p215 lab=vss}
C {lab_pin.sym} 2320 -60 0 1 {name=p216 lab=vdd_bias}
C {lv_pmos.sym} 2550 -95 0 0 {name=M55 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 2570 -125 0 1 {name=p217 lab=vdd_bias}
C {lab_pin.sym} 2530 -95 0 0 {name=p218 lab=trim1}
C {lab_pin.sym} 2570 -65 0 1 {name=p219 lab=trim1_b}
C {lab_pin.sym} 2570 -95 0 1 {name=p220 lab=vdd_bias}
C {lv_nmos.sym} 2550 -25 0 0 {name=M56 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2570 -55 0 1 {name=p221 lab=trim1_b}
C {lab_pin.sym} 2530 -25 0 0 {name=p222 lab=trim1}
C {lab_pin.sym} 2570 5 0 1 {name=p223 lab=vss}
C {lab_pin.sym} 2570 -25 0 1 {name=p224 lab=vss}
C {lv_pmos.sym} 2100 80 0 0 {name=M57 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2120 50 0 1 {name=p225 lab=drain2}
C {lab_pin.sym} 2080 80 0 0 {name=p226 lab=trim2_b}
C {lab_pin.sym} 2120 110 0 1 {name=p227 lab=diode}
C {lab_pin.sym} 2120 80 0 1 {name=p228 lab=vdd_bias}
C {lv_pmos.sym} 2300 80 0 0 {name=M58 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2320 50 0 1 {name=p229 lab=drain2}
C {lab_pin.sym} 2280 80 0 0 {name=p230 lab=trim2}
C {lab_pin.sym} 2320 110 0 1 {name=p231 lab=vss}
C {lab_pin.sym} 2320 80 0 1 {name=p232 lab=vdd_bias}
C {lv_pmos.sym} 2550 45 0 0 {name=M59 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 2570 15 0 1 {name=p233 lab=vdd_bias}
C {lab_pin.sym} 2530 45 0 0 {name=p234 lab=trim2}
C {lab_pin.sym} 2570 75 0 1 {name=p235 lab=trim2_b}
C {lab_pin.sym} 2570 45 0 1 {name=p236 lab=vdd_bias}
C {lv_nmos.sym} 2550 115 0 0 {name=M60 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2570 85 0 1 {name=p237 lab=trim2_b}
C {lab_pin.sym} 2530 115 0 0 {name=p238 lab=trim2}
C {lab_pin.sym} 2570 145 0 1 {name=p239 lab=vss}
C {lab_pin.sym} 2570 115 0 1 {name=p240 lab=vss}
C {lv_pmos.sym} 2100 220 0 0 {name=M61 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2120 190 0 1 {name=p241 lab=drain3}
C {lab_pin.sym} 2080 220 0 0 {name=p242 lab=trim3_b}
C {lab_pin.sym} 2120 250 0 1 {name=p243 lab=diode}
C {lab_pin.sym} 2120 220 0 1 {name=p244 lab=vdd_bias}
C {lv_pmos.sym} 2300 220 0 0 {name=M62 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2320 190 0 1 {name=p245 lab=drain3}
C {lab_pin.sym} 2280 220 0 0 {name=p246 lab=trim3}
C {lab_pin.sym} 2320 250 0 1 {name=p247 lab=vss}
C {lab_pin.sym} 2320 220 0 1 {name=p248 lab=vdd_bias}
C {lv_pmos.sym} 2550 185 0 0 {name=M63 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 2570 155 0 1 {name=p249 lab=vdd_bias}
C {lab_pin.sym} 2530 185 0 0 {name=p250 lab=trim3}
C {lab_pin.sym} 2570 215 0 1 {name=p251 lab=trim3_b}
C {lab_pin.sym} 2570 185 0 1 {name=p252 lab=vdd_bias}
C {lv_nmos.sym} 2550 255 0 0 {name=M64 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2570 225 0 1 {name=p253 lab=trim3_b}
C {lab_pin.sym} 2530 255 0 0 {name=p254 lab=trim3}
C {lab_pin.sym} 2570 285 0 1 {name=p255 lab=vss}
C {lab_pin.sym} 2570 255 0 1 {name=p256 lab=vss}
C {lv_pmos.sym} 2100 360 0 0 {name=M65 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2120 330 0 1 {name=p257 lab=drain4}
C {lab_pin.sym} 2080 360 0 0 {name=p258 lab=trim4_b}
C {lab_pin.sym} 2120 390 0 1 {name=p259 lab=diode}
C {lab_pin.sym} 2120 360 0 1 {name=p260 lab=vdd_bias}
C {lv_pmos.sym} 2300 360 0 0 {name=M66 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2320 330 0 1 {name=p261 lab=drain4}
C {lab_pin.sym} 2280 360 0 0 {name=p262 lab=trim4}
C {lab_pin.sym} 2320 390 0 1 {name=p263 lab=vss}
C {lab_pin.sym} 2320 360 0 1 {name=p264 lab=vdd_bias}
C {lv_pmos.sym} 2550 325 0 0 {name=M67 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 2570 295 0 1 {name=p265 lab=vdd_bias}
C {lab_pin.sym} 2530 325 0 0 {name=p266 lab=trim4}
C {lab_pin.sym} 2570 355 0 1 {name=p267 lab=trim4_b}
C {lab_pin.sym} 2570 325 0 1 {name=p268 lab=vdd_bias}
C {lv_nmos.sym} 2550 395 0 0 {name=M68 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2570 365 0 1 {name=p269 lab=trim4_b}
C {lab_pin.sym} 2530 395 0 0 {name=p270 lab=trim4}
C {lab_pin.sym} 2570 425 0 1 {name=p271 lab=vss}
C {lab_pin.sym} 2570 395 0 1 {name=p272 lab=vss}
T {trim_b from small inverters on vdd_bias; the dump switch takes the trim pin itself} 2500 -455 0 0 0.2 0.2 {}
T {output diode and degeneration} 3000 -480 0 0 0.3 0.3 {}
C {lv_nmos.sym} 3000 -340 0 0 {name=M69 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.228p ad=0.408p ps=1.58u pd=3.08u}
C {lab_pin.sym} 3020 -370 0 1 {name=p273 lab=diode}
C {lab_pin.sym} 2980 -340 0 0 {name=p274 lab=diode}
C {lab_pin.sym} 3020 -310 0 1 {name=p275 lab=stack1}
C {lab_pin.sym} 3020 -340 0 1 {name=p276 lab=vss}
C {lv_nmos.sym} 3000 -260 0 0 {name=M70 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.228p ad=0.228p ps=1.58u pd=1.58u}
C {lab_pin.sym} 3020 -290 0 1 {name=p277 lab=stack1}
C {lab_pin.sym} 2980 -260 0 0 {name=p278 lab=diode}
C {lab_pin.sym} 3020 -230 0 1 {name=p279 lab=stack2}
C {lab_pin.sym} 3020 -260 0 1 {name=p280 lab=vss}
C {lv_nmos.sym} 3000 -180 0 0 {name=M71 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.228p ad=0.228p ps=1.58u pd=1.58u}
C {lab_pin.sym} 3020 -210 0 1 {name=p281 lab=stack2}
C {lab_pin.sym} 2980 -180 0 0 {name=p282 lab=diode}
C {lab_pin.sym} 3020 -150 0 1 {name=p283 lab=stack3}
C {lab_pin.sym} 3020 -180 0 1 {name=p284 lab=vss}
C {lv_nmos.sym} 3000 -100 0 0 {name=M72 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.228p ad=0.228p ps=1.58u pd=1.58u}
C {lab_pin.sym} 3020 -130 0 1 {name=p285 lab=stack3}
C {lab_pin.sym} 2980 -100 0 0 {name=p286 lab=diode}
C {lab_pin.sym} 3020 -70 0 1 {name=p287 lab=stack4}
C {lab_pin.sym} 3020 -100 0 1 {name=p288 lab=vss}
C {lv_nmos.sym} 3000 -20 0 0 {name=M73 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.228p ad=0.228p ps=1.58u pd=1.58u}
C {lab_pin.sym} 3020 -50 0 1 {name=p289 lab=stack4}
C {lab_pin.sym} 2980 -20 0 0 {name=p290 lab=diode}
C {lab_pin.sym} 3020 10 0 1 {name=p291 lab=stack5}
C {lab_pin.sym} 3020 -20 0 1 {name=p292 lab=vss}
C {lv_nmos.sym} 3000 60 0 0 {name=M74 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.228p ad=0.228p ps=1.58u pd=1.58u}
C {lab_pin.sym} 3020 30 0 1 {name=p293 lab=stack5}
C {lab_pin.sym} 2980 60 0 0 {name=p294 lab=diode}
C {lab_pin.sym} 3020 90 0 1 {name=p295 lab=stack6}
C {lab_pin.sym} 3020 60 0 1 {name=p296 lab=vss}
C {lv_nmos.sym} 3000 140 0 0 {name=M75 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.228p ad=0.228p ps=1.58u pd=1.58u}
C {lab_pin.sym} 3020 110 0 1 {name=p297 lab=stack6}
C {lab_pin.sym} 2980 140 0 0 {name=p298 lab=diode}
C {lab_pin.sym} 3020 170 0 1 {name=p299 lab=stack7}
C {lab_pin.sym} 3020 140 0 1 {name=p300 lab=vss}
C {lv_nmos.sym} 3000 220 0 0 {name=M76 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.408p ad=0.228p ps=3.08u pd=1.58u}
C {lab_pin.sym} 3020 190 0 1 {name=p301 lab=stack7}
C {lab_pin.sym} 2980 220 0 0 {name=p302 lab=diode}
C {lab_pin.sym} 3020 250 0 1 {name=p303 lab=degen}
C {lab_pin.sym} 3020 220 0 1 {name=p304 lab=vss}
T {eight 1.2u/0.13u in series with one gate: the ring tails' kind and length,} 3120 -340 0 0 0.2 0.2 {}
T {at the density that puts code 0 near 0.67 V at tt} 3120 -320 0 0 0.2 0.2 {}
T {1.25 um2 of gate in all keeps the diode's own offset near 3.5 mV} 3120 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3020 340 0 0 {name=Rdegen w=0.5e-6 l=29e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3020 310 0 1 {name=p305 lab=degen}
C {lab_pin.sym} 3020 370 0 1 {name=p306 lab=vss}
T {about 15 kOhm: vbias 0.67 to 0.88 V for a current ratio of 2.9 (dac_codes, tt_1p20V_27C, schematic)} 3120 330 0 0 0.2 0.2 {}
T {more widens vbias but raises the output resistance, and with it the wake time and the noise} 3120 350 0 0 0.2 0.2 {}
T {filter} 3700 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 3700 -340 0 0 {name=Rfilter w=0.5e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3700 -370 0 1 {name=p307 lab=diode}
C {lab_pin.sym} 3700 -310 0 1 {name=p308 lab=vbias}
T {2 kOhm only: the diode's own 25 kOhm or so with Mcap and the ring's 3 pF set the pole,} 3800 -350 0 0 0.2 0.2 {}
T {and a larger R would add its own noise for the same filtering} 3800 -330 0 0 0.2 0.2 {}
C {lv_nmos.sym} 3700 -180 0 0 {name=Mcap l=5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=5.3p ad=3.8p ps=32.12u pd=21.52u}
C {lab_pin.sym} 3720 -210 0 1 {name=p309 lab=vss}
C {lab_pin.sym} 3680 -180 0 0 {name=p310 lab=vbias}
C {lab_pin.sym} 3720 -150 0 1 {name=p311 lab=vss}
C {lab_pin.sym} 3720 -180 0 1 {name=p312 lab=vss}
T {about 1.3 pF: 85 uV rms at code 15 (dac_noise, tt_1p20V_27C),} 3800 -190 0 0 0.2 0.2 {}
T {0.1% in 667 ns at ss_1p08V_0C (dac_wake), both schematic} 3800 -170 0 0 0.2 0.2 {}
