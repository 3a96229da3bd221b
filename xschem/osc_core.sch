v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=tp}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=tn}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=vtail}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=en}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=b0}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=b1}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=b2}
C {ipin.sym} -400 -220 0 0 {name=p10 lab=t1}
C {ipin.sym} -400 -200 0 0 {name=p11 lab=t2}
C {ipin.sym} -400 -180 0 0 {name=p12 lab=t3}
C {ipin.sym} -400 -160 0 0 {name=p13 lab=t4}
C {ipin.sym} -400 -140 0 0 {name=p14 lab=t5}
C {ipin.sym} -400 -120 0 0 {name=p15 lab=t6}
C {ipin.sym} -400 -100 0 0 {name=p16 lab=t7}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=tp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=tn}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=source}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {gm 4.4 mS near 1.1 mA critical} 70 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M2 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=tn}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=tp}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=source}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M3 l=0.5u w=80u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=source}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=vtail}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=foot}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=vss}
T {tail, 40 times the quench diode} 70 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M4 l=0.13u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l13 lab=foot}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=en}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=vss}
T {footer, 40 times the quench replica} 70 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 850 0 0 {name=C1 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 820 0 0 {name=l17 lab=tp}
C {lab_pin.sym} 0 880 0 0 {name=l18 lab=tn}
T {fixed share, both orientations} 40 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1050 0 0 {name=C2 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1020 0 0 {name=l19 lab=tn}
C {lab_pin.sym} 0 1080 0 0 {name=l20 lab=tp}
C {capa.sym} 0 1300 0 0 {name=C3 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 1270 0 0 {name=l21 lab=tp}
C {lab_pin.sym} 0 1330 0 0 {name=l22 lab=vss}
T {tank routing, estimate} 40 1280 0 0 0.2 0.2 {}
C {capa.sym} 0 1500 0 0 {name=C4 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 1470 0 0 {name=l23 lab=tn}
C {lab_pin.sym} 0 1530 0 0 {name=l24 lab=vss}
T {tank routing, estimate} 40 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=M5 l=0.3u w=105u ng=105 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l25 lab=vss}
C {lab_pin.sym} -20 1800 0 0 {name=l26 lab=tp}
C {lab_pin.sym} 20 1830 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 1800 0 1 {name=l28 lab=vss}
T {fixed share, tracks the bank over corners} 70 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=M6 l=0.3u w=105u ng=105 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l29 lab=vss}
C {lab_pin.sym} -20 2000 0 0 {name=l30 lab=tn}
C {lab_pin.sym} 20 2030 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 20 2000 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M7 l=0.13u w=13u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l33 lab=b0}
C {lab_pin.sym} 580 0 0 0 {name=l34 lab=tp}
C {lab_pin.sym} 620 30 0 1 {name=l35 lab=b0}
C {lab_pin.sym} 620 0 0 1 {name=l36 lab=vss}
T {LSB} 670 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M8 l=0.13u w=13u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l37 lab=b0}
C {lab_pin.sym} 580 200 0 0 {name=l38 lab=tn}
C {lab_pin.sym} 620 230 0 1 {name=l39 lab=b0}
C {lab_pin.sym} 620 200 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=M9 l=0.13u w=26u ng=26 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l41 lab=b1}
C {lab_pin.sym} 1080 0 0 0 {name=l42 lab=tp}
C {lab_pin.sym} 1120 30 0 1 {name=l43 lab=b1}
C {lab_pin.sym} 1120 0 0 1 {name=l44 lab=vss}
T {2 LSB} 1170 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 200 0 0 {name=M10 l=0.13u w=26u ng=26 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 170 0 1 {name=l45 lab=b1}
C {lab_pin.sym} 1080 200 0 0 {name=l46 lab=tn}
C {lab_pin.sym} 1120 230 0 1 {name=l47 lab=b1}
C {lab_pin.sym} 1120 200 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M11 l=0.13u w=52u ng=52 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l49 lab=b2}
C {lab_pin.sym} 1580 0 0 0 {name=l50 lab=tp}
C {lab_pin.sym} 1620 30 0 1 {name=l51 lab=b2}
C {lab_pin.sym} 1620 0 0 1 {name=l52 lab=vss}
T {4 LSB} 1670 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=M12 l=0.13u w=52u ng=52 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l53 lab=b2}
C {lab_pin.sym} 1580 200 0 0 {name=l54 lab=tn}
C {lab_pin.sym} 1620 230 0 1 {name=l55 lab=b2}
C {lab_pin.sym} 1620 200 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=M13 l=0.13u w=106u ng=106 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l57 lab=t1}
C {lab_pin.sym} 2080 0 0 0 {name=l58 lab=tp}
C {lab_pin.sym} 2120 30 0 1 {name=l59 lab=t1}
C {lab_pin.sym} 2120 0 0 1 {name=l60 lab=vss}
T {unary 1} 2170 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 200 0 0 {name=M14 l=0.13u w=106u ng=106 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 170 0 1 {name=l61 lab=t1}
C {lab_pin.sym} 2080 200 0 0 {name=l62 lab=tn}
C {lab_pin.sym} 2120 230 0 1 {name=l63 lab=t1}
C {lab_pin.sym} 2120 200 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 0 0 0 {name=M15 l=0.13u w=105u ng=105 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l65 lab=t2}
C {lab_pin.sym} 2580 0 0 0 {name=l66 lab=tp}
C {lab_pin.sym} 2620 30 0 1 {name=l67 lab=t2}
C {lab_pin.sym} 2620 0 0 1 {name=l68 lab=vss}
T {unary 2} 2670 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 200 0 0 {name=M16 l=0.13u w=105u ng=105 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 170 0 1 {name=l69 lab=t2}
C {lab_pin.sym} 2580 200 0 0 {name=l70 lab=tn}
C {lab_pin.sym} 2620 230 0 1 {name=l71 lab=t2}
C {lab_pin.sym} 2620 200 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M17 l=0.13u w=104u ng=104 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l73 lab=t3}
C {lab_pin.sym} 580 600 0 0 {name=l74 lab=tp}
C {lab_pin.sym} 620 630 0 1 {name=l75 lab=t3}
C {lab_pin.sym} 620 600 0 1 {name=l76 lab=vss}
T {unary 3} 670 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=M18 l=0.13u w=104u ng=104 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l77 lab=t3}
C {lab_pin.sym} 580 800 0 0 {name=l78 lab=tn}
C {lab_pin.sym} 620 830 0 1 {name=l79 lab=t3}
C {lab_pin.sym} 620 800 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 600 0 0 {name=M19 l=0.13u w=103u ng=103 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 570 0 1 {name=l81 lab=t4}
C {lab_pin.sym} 1080 600 0 0 {name=l82 lab=tp}
C {lab_pin.sym} 1120 630 0 1 {name=l83 lab=t4}
C {lab_pin.sym} 1120 600 0 1 {name=l84 lab=vss}
T {unary 4} 1170 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 800 0 0 {name=M20 l=0.13u w=103u ng=103 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 770 0 1 {name=l85 lab=t4}
C {lab_pin.sym} 1080 800 0 0 {name=l86 lab=tn}
C {lab_pin.sym} 1120 830 0 1 {name=l87 lab=t4}
C {lab_pin.sym} 1120 800 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=M21 l=0.13u w=82u ng=82 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l89 lab=t5}
C {lab_pin.sym} 1580 600 0 0 {name=l90 lab=tp}
C {lab_pin.sym} 1620 630 0 1 {name=l91 lab=t5}
C {lab_pin.sym} 1620 600 0 1 {name=l92 lab=vss}
T {unary 5} 1670 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=M22 l=0.13u w=82u ng=82 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 1 {name=l93 lab=t5}
C {lab_pin.sym} 1580 800 0 0 {name=l94 lab=tn}
C {lab_pin.sym} 1620 830 0 1 {name=l95 lab=t5}
C {lab_pin.sym} 1620 800 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 600 0 0 {name=M23 l=0.13u w=81u ng=81 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 570 0 1 {name=l97 lab=t6}
C {lab_pin.sym} 2080 600 0 0 {name=l98 lab=tp}
C {lab_pin.sym} 2120 630 0 1 {name=l99 lab=t6}
C {lab_pin.sym} 2120 600 0 1 {name=l100 lab=vss}
T {unary 6} 2170 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 800 0 0 {name=M24 l=0.13u w=81u ng=81 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 770 0 1 {name=l101 lab=t6}
C {lab_pin.sym} 2080 800 0 0 {name=l102 lab=tn}
C {lab_pin.sym} 2120 830 0 1 {name=l103 lab=t6}
C {lab_pin.sym} 2120 800 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 600 0 0 {name=M25 l=0.13u w=80u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 570 0 1 {name=l105 lab=t7}
C {lab_pin.sym} 2580 600 0 0 {name=l106 lab=tp}
C {lab_pin.sym} 2620 630 0 1 {name=l107 lab=t7}
C {lab_pin.sym} 2620 600 0 1 {name=l108 lab=vss}
T {unary 7} 2670 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 800 0 0 {name=M26 l=0.13u w=80u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 770 0 1 {name=l109 lab=t7}
C {lab_pin.sym} 2580 800 0 0 {name=l110 lab=tn}
C {lab_pin.sym} 2620 830 0 1 {name=l111 lab=t7}
C {lab_pin.sym} 2620 800 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=M27 l=0.13u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l113 lab=g0}
C {lab_pin.sym} 580 1200 0 0 {name=l114 lab=tp}
C {lab_pin.sym} 620 1230 0 1 {name=l115 lab=g0}
C {lab_pin.sym} 620 1200 0 1 {name=l116 lab=vss}
T {upper-half LSB trim 1} 670 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1400 0 0 {name=M28 l=0.13u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 1 {name=l117 lab=g0}
C {lab_pin.sym} 580 1400 0 0 {name=l118 lab=tn}
C {lab_pin.sym} 620 1430 0 1 {name=l119 lab=g0}
C {lab_pin.sym} 620 1400 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1200 0 0 {name=M29 l=0.13u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1170 0 1 {name=l121 lab=g1}
C {lab_pin.sym} 1080 1200 0 0 {name=l122 lab=tp}
C {lab_pin.sym} 1120 1230 0 1 {name=l123 lab=g1}
C {lab_pin.sym} 1120 1200 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1400 0 0 {name=M30 l=0.13u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1370 0 1 {name=l125 lab=g1}
C {lab_pin.sym} 1080 1400 0 0 {name=l126 lab=tn}
C {lab_pin.sym} 1120 1430 0 1 {name=l127 lab=g1}
C {lab_pin.sym} 1120 1400 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=M31 l=0.13u w=12u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l129 lab=g2}
C {lab_pin.sym} 1580 1200 0 0 {name=l130 lab=tp}
C {lab_pin.sym} 1620 1230 0 1 {name=l131 lab=g2}
C {lab_pin.sym} 1620 1200 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1400 0 0 {name=M32 l=0.13u w=12u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1370 0 1 {name=l133 lab=g2}
C {lab_pin.sym} 1580 1400 0 0 {name=l134 lab=tn}
C {lab_pin.sym} 1620 1430 0 1 {name=l135 lab=g2}
C {lab_pin.sym} 1620 1400 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2000 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1970 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 580 2000 0 0 {name=l138 lab=b0}
C {lab_pin.sym} 620 2030 0 1 {name=l139 lab=g0}
C {lab_pin.sym} 620 2000 0 1 {name=l140 lab=vdd}
T {tier gate} 670 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2200 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2170 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 580 2200 0 0 {name=l142 lab=t4}
C {lab_pin.sym} 620 2230 0 1 {name=l143 lab=g0}
C {lab_pin.sym} 620 2200 0 1 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2400 0 0 {name=M35 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2370 0 1 {name=l145 lab=g0}
C {lab_pin.sym} 580 2400 0 0 {name=l146 lab=b0}
C {lab_pin.sym} 620 2430 0 1 {name=l147 lab=s0}
C {lab_pin.sym} 620 2400 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2600 0 0 {name=M36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2570 0 1 {name=l149 lab=s0}
C {lab_pin.sym} 580 2600 0 0 {name=l150 lab=t4}
C {lab_pin.sym} 620 2630 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 620 2600 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2000 0 0 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1970 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 1080 2000 0 0 {name=l154 lab=b1}
C {lab_pin.sym} 1120 2030 0 1 {name=l155 lab=g1}
C {lab_pin.sym} 1120 2000 0 1 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2200 0 0 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 2170 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 1080 2200 0 0 {name=l158 lab=t4}
C {lab_pin.sym} 1120 2230 0 1 {name=l159 lab=g1}
C {lab_pin.sym} 1120 2200 0 1 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2400 0 0 {name=M39 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 2370 0 1 {name=l161 lab=g1}
C {lab_pin.sym} 1080 2400 0 0 {name=l162 lab=b1}
C {lab_pin.sym} 1120 2430 0 1 {name=l163 lab=s1}
C {lab_pin.sym} 1120 2400 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2600 0 0 {name=M40 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 2570 0 1 {name=l165 lab=s1}
C {lab_pin.sym} 1080 2600 0 0 {name=l166 lab=t4}
C {lab_pin.sym} 1120 2630 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 1120 2600 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2000 0 0 {name=M41 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1970 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 1580 2000 0 0 {name=l170 lab=b2}
C {lab_pin.sym} 1620 2030 0 1 {name=l171 lab=g2}
C {lab_pin.sym} 1620 2000 0 1 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2200 0 0 {name=M42 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2170 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 1580 2200 0 0 {name=l174 lab=t4}
C {lab_pin.sym} 1620 2230 0 1 {name=l175 lab=g2}
C {lab_pin.sym} 1620 2200 0 1 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2400 0 0 {name=M43 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2370 0 1 {name=l177 lab=g2}
C {lab_pin.sym} 1580 2400 0 0 {name=l178 lab=b2}
C {lab_pin.sym} 1620 2430 0 1 {name=l179 lab=s2}
C {lab_pin.sym} 1620 2400 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2600 0 0 {name=M44 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2570 0 1 {name=l181 lab=s2}
C {lab_pin.sym} 1580 2600 0 0 {name=l182 lab=t4}
C {lab_pin.sym} 1620 2630 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 1620 2600 0 1 {name=l184 lab=vss}
