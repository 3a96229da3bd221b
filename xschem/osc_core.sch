v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CROSS-COUPLED PAIR AND TAIL} -80 -300 0 0 0.35 0.35 {}
T {critical tail 1.1 mA at typical, 2.8 mA at ss hot} 130 -160 0 0 0.2 0.2 {}
T {80/3 of the quench tail master, 160 um keeps it saturated at ss hot} 130 240 0 0 0.2 0.2 {}
T {80/3 of the quench replica footer} 130 440 0 0 0.2 0.2 {}
T {FIXED CAPACITANCE} -80 650 0 0 0.35 0.35 {}
T {small MIM share, moves against the MOS caps over corners} 130 790 0 0 0.2 0.2 {}
T {MOS share in inversion, holds step and range over corners, cut to 52 um for the drawn wiring} 130 1190 0 0 0.2 0.2 {}
T {CAPACITOR BANK} 1000 -300 0 0 0.35 0.35 {}
T {Control high takes a cell out, so frequency rises with code.} 1000 -260 0 0 0.2 0.2 {}
T {ng follows the drawn fingers of about 4 um.} 1000 -230 0 0 0.2 0.2 {}
T {LSB, 9.5 fF a side at typical} 1130 -160 0 0 0.2 0.2 {}
T {2 LSB} 1830 -160 0 0 0.2 0.2 {}
T {4 LSB} 2530 -160 0 0 0.2 0.2 {}
T {carry step matches the largest LSB step} 3230 -160 0 0 0.2 0.2 {}
T {graded unary} 3930 -160 0 0 0.2 0.2 {}
T {graded unary} 1130 340 0 0 0.2 0.2 {}
T {graded unary, last of the lower half} 1830 340 0 0 0.2 0.2 {}
T {8 trimmed LSB} 2530 340 0 0 0.2 0.2 {}
T {graded unary} 3230 340 0 0 0.2 0.2 {}
T {graded unary} 3930 340 0 0 0.2 0.2 {}
T {trims b0 by 3/13 in the upper half} 1130 840 0 0 0.2 0.2 {}
T {trims b1} 1830 840 0 0 0.2 0.2 {}
T {trims b2} 2530 840 0 0 0.2 0.2 {}
T {TIER GATES} 1000 1400 0 0 0.35 0.35 {}
T {g falls only while b and t4 are high, so the trim cells switch against b in the upper half.} 1000 1440 0 0 0.2 0.2 {}
C {iopin.sym} -600 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -160 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -120 0 0 {name=p3 lab=tp}
C {iopin.sym} -600 -80 0 0 {name=p4 lab=tn}
C {ipin.sym} -600 -40 0 0 {name=p5 lab=vtail}
C {ipin.sym} -600 0 0 0 {name=p6 lab=en}
C {ipin.sym} -600 40 0 0 {name=p7 lab=b0}
C {ipin.sym} -600 80 0 0 {name=p8 lab=b1}
C {ipin.sym} -600 120 0 0 {name=p9 lab=b2}
C {ipin.sym} -600 160 0 0 {name=p10 lab=t1}
C {ipin.sym} -600 200 0 0 {name=p11 lab=t2}
C {ipin.sym} -600 240 0 0 {name=p12 lab=t3}
C {ipin.sym} -600 280 0 0 {name=p13 lab=t4}
C {ipin.sym} -600 320 0 0 {name=p14 lab=t5}
C {ipin.sym} -600 360 0 0 {name=p15 lab=t6}
C {ipin.sym} -600 400 0 0 {name=p16 lab=t7}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=M1 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l1 lab=tp}
C {lab_pin.sym} -20 -150 0 0 {name=l2 lab=tn}
C {lab_pin.sym} 20 -120 0 1 {name=l3 lab=source}
C {lab_pin.sym} 20 -150 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 50 0 0 {name=M2 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 20 0 1 {name=l5 lab=tn}
C {lab_pin.sym} -20 50 0 0 {name=l6 lab=tp}
C {lab_pin.sym} 20 80 0 1 {name=l7 lab=source}
C {lab_pin.sym} 20 50 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=M3 l=0.5u w=160u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l9 lab=source}
C {lab_pin.sym} -20 250 0 0 {name=l10 lab=vtail}
C {lab_pin.sym} 20 280 0 1 {name=l11 lab=foot}
C {lab_pin.sym} 20 250 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=M4 l=0.13u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 1 {name=l13 lab=foot}
C {lab_pin.sym} -20 450 0 0 {name=l14 lab=en}
C {lab_pin.sym} 20 480 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 450 0 1 {name=l16 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=C1 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l17 lab=tp}
C {lab_pin.sym} 0 830 0 0 {name=l18 lab=tn}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=C2 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l19 lab=tn}
C {lab_pin.sym} 0 1030 0 0 {name=l20 lab=tp}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M5 l=0.3u w=52u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l21 lab=vss}
C {lab_pin.sym} -20 1200 0 0 {name=l22 lab=tp}
C {lab_pin.sym} 20 1230 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=M6 l=0.3u w=52u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l25 lab=vss}
C {lab_pin.sym} -20 1400 0 0 {name=l26 lab=tn}
C {lab_pin.sym} 20 1430 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 1400 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -150 0 0 {name=M7 l=0.13u w=13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -180 0 1 {name=l33 lab=b0}
C {lab_pin.sym} 980 -150 0 0 {name=l34 lab=tp}
C {lab_pin.sym} 1020 -120 0 1 {name=l35 lab=b0}
C {lab_pin.sym} 1020 -150 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 50 0 0 {name=M8 l=0.13u w=13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 20 0 1 {name=l37 lab=b0}
C {lab_pin.sym} 980 50 0 0 {name=l38 lab=tn}
C {lab_pin.sym} 1020 80 0 1 {name=l39 lab=b0}
C {lab_pin.sym} 1020 50 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -150 0 0 {name=M9 l=0.13u w=26u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -180 0 1 {name=l41 lab=b1}
C {lab_pin.sym} 1680 -150 0 0 {name=l42 lab=tp}
C {lab_pin.sym} 1720 -120 0 1 {name=l43 lab=b1}
C {lab_pin.sym} 1720 -150 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 50 0 0 {name=M10 l=0.13u w=26u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 20 0 1 {name=l45 lab=b1}
C {lab_pin.sym} 1680 50 0 0 {name=l46 lab=tn}
C {lab_pin.sym} 1720 80 0 1 {name=l47 lab=b1}
C {lab_pin.sym} 1720 50 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -150 0 0 {name=M11 l=0.13u w=52u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -180 0 1 {name=l49 lab=b2}
C {lab_pin.sym} 2380 -150 0 0 {name=l50 lab=tp}
C {lab_pin.sym} 2420 -120 0 1 {name=l51 lab=b2}
C {lab_pin.sym} 2420 -150 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 50 0 0 {name=M12 l=0.13u w=52u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 20 0 1 {name=l53 lab=b2}
C {lab_pin.sym} 2380 50 0 0 {name=l54 lab=tn}
C {lab_pin.sym} 2420 80 0 1 {name=l55 lab=b2}
C {lab_pin.sym} 2420 50 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -150 0 0 {name=M13 l=0.13u w=106u ng=26 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 -180 0 1 {name=l57 lab=t1}
C {lab_pin.sym} 3080 -150 0 0 {name=l58 lab=tp}
C {lab_pin.sym} 3120 -120 0 1 {name=l59 lab=t1}
C {lab_pin.sym} 3120 -150 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 50 0 0 {name=M14 l=0.13u w=106u ng=26 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 20 0 1 {name=l61 lab=t1}
C {lab_pin.sym} 3080 50 0 0 {name=l62 lab=tn}
C {lab_pin.sym} 3120 80 0 1 {name=l63 lab=t1}
C {lab_pin.sym} 3120 50 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 -150 0 0 {name=M15 l=0.13u w=105u ng=26 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 -180 0 1 {name=l65 lab=t2}
C {lab_pin.sym} 3780 -150 0 0 {name=l66 lab=tp}
C {lab_pin.sym} 3820 -120 0 1 {name=l67 lab=t2}
C {lab_pin.sym} 3820 -150 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 50 0 0 {name=M16 l=0.13u w=105u ng=26 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 20 0 1 {name=l69 lab=t2}
C {lab_pin.sym} 3780 50 0 0 {name=l70 lab=tn}
C {lab_pin.sym} 3820 80 0 1 {name=l71 lab=t2}
C {lab_pin.sym} 3820 50 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 350 0 0 {name=M17 l=0.13u w=104u ng=26 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 320 0 1 {name=l73 lab=t3}
C {lab_pin.sym} 980 350 0 0 {name=l74 lab=tp}
C {lab_pin.sym} 1020 380 0 1 {name=l75 lab=t3}
C {lab_pin.sym} 1020 350 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 550 0 0 {name=M18 l=0.13u w=104u ng=26 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 520 0 1 {name=l77 lab=t3}
C {lab_pin.sym} 980 550 0 0 {name=l78 lab=tn}
C {lab_pin.sym} 1020 580 0 1 {name=l79 lab=t3}
C {lab_pin.sym} 1020 550 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 350 0 0 {name=M19 l=0.13u w=103u ng=26 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 320 0 1 {name=l81 lab=t4}
C {lab_pin.sym} 1680 350 0 0 {name=l82 lab=tp}
C {lab_pin.sym} 1720 380 0 1 {name=l83 lab=t4}
C {lab_pin.sym} 1720 350 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 550 0 0 {name=M20 l=0.13u w=103u ng=26 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 520 0 1 {name=l85 lab=t4}
C {lab_pin.sym} 1680 550 0 0 {name=l86 lab=tn}
C {lab_pin.sym} 1720 580 0 1 {name=l87 lab=t4}
C {lab_pin.sym} 1720 550 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 350 0 0 {name=M21 l=0.13u w=82u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 320 0 1 {name=l89 lab=t5}
C {lab_pin.sym} 2380 350 0 0 {name=l90 lab=tp}
C {lab_pin.sym} 2420 380 0 1 {name=l91 lab=t5}
C {lab_pin.sym} 2420 350 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 550 0 0 {name=M22 l=0.13u w=82u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 520 0 1 {name=l93 lab=t5}
C {lab_pin.sym} 2380 550 0 0 {name=l94 lab=tn}
C {lab_pin.sym} 2420 580 0 1 {name=l95 lab=t5}
C {lab_pin.sym} 2420 550 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 350 0 0 {name=M23 l=0.13u w=81u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 320 0 1 {name=l97 lab=t6}
C {lab_pin.sym} 3080 350 0 0 {name=l98 lab=tp}
C {lab_pin.sym} 3120 380 0 1 {name=l99 lab=t6}
C {lab_pin.sym} 3120 350 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 550 0 0 {name=M24 l=0.13u w=81u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 520 0 1 {name=l101 lab=t6}
C {lab_pin.sym} 3080 550 0 0 {name=l102 lab=tn}
C {lab_pin.sym} 3120 580 0 1 {name=l103 lab=t6}
C {lab_pin.sym} 3120 550 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 350 0 0 {name=M25 l=0.13u w=80u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 320 0 1 {name=l105 lab=t7}
C {lab_pin.sym} 3780 350 0 0 {name=l106 lab=tp}
C {lab_pin.sym} 3820 380 0 1 {name=l107 lab=t7}
C {lab_pin.sym} 3820 350 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 550 0 0 {name=M26 l=0.13u w=80u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 520 0 1 {name=l109 lab=t7}
C {lab_pin.sym} 3780 550 0 0 {name=l110 lab=tn}
C {lab_pin.sym} 3820 580 0 1 {name=l111 lab=t7}
C {lab_pin.sym} 3820 550 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 850 0 0 {name=M27 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 820 0 1 {name=l113 lab=g0}
C {lab_pin.sym} 980 850 0 0 {name=l114 lab=tp}
C {lab_pin.sym} 1020 880 0 1 {name=l115 lab=g0}
C {lab_pin.sym} 1020 850 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1050 0 0 {name=M28 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1020 0 1 {name=l117 lab=g0}
C {lab_pin.sym} 980 1050 0 0 {name=l118 lab=tn}
C {lab_pin.sym} 1020 1080 0 1 {name=l119 lab=g0}
C {lab_pin.sym} 1020 1050 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 850 0 0 {name=M29 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 820 0 1 {name=l121 lab=g1}
C {lab_pin.sym} 1680 850 0 0 {name=l122 lab=tp}
C {lab_pin.sym} 1720 880 0 1 {name=l123 lab=g1}
C {lab_pin.sym} 1720 850 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1050 0 0 {name=M30 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1020 0 1 {name=l125 lab=g1}
C {lab_pin.sym} 1680 1050 0 0 {name=l126 lab=tn}
C {lab_pin.sym} 1720 1080 0 1 {name=l127 lab=g1}
C {lab_pin.sym} 1720 1050 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 850 0 0 {name=M31 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 820 0 1 {name=l129 lab=g2}
C {lab_pin.sym} 2380 850 0 0 {name=l130 lab=tp}
C {lab_pin.sym} 2420 880 0 1 {name=l131 lab=g2}
C {lab_pin.sym} 2420 850 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1050 0 0 {name=M32 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1020 0 1 {name=l133 lab=g2}
C {lab_pin.sym} 2380 1050 0 0 {name=l134 lab=tn}
C {lab_pin.sym} 2420 1080 0 1 {name=l135 lab=g2}
C {lab_pin.sym} 2420 1050 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1600 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1570 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 980 1600 0 0 {name=l138 lab=b0}
C {lab_pin.sym} 1020 1630 0 1 {name=l139 lab=g0}
C {lab_pin.sym} 1020 1600 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1800 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1770 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 980 1800 0 0 {name=l142 lab=t4}
C {lab_pin.sym} 1020 1830 0 1 {name=l143 lab=g0}
C {lab_pin.sym} 1020 1800 0 1 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2000 0 0 {name=M35 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1970 0 1 {name=l145 lab=g0}
C {lab_pin.sym} 980 2000 0 0 {name=l146 lab=b0}
C {lab_pin.sym} 1020 2030 0 1 {name=l147 lab=s0}
C {lab_pin.sym} 1020 2000 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2200 0 0 {name=M36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2170 0 1 {name=l149 lab=s0}
C {lab_pin.sym} 980 2200 0 0 {name=l150 lab=t4}
C {lab_pin.sym} 1020 2230 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1020 2200 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1600 0 0 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1570 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 1680 1600 0 0 {name=l154 lab=b1}
C {lab_pin.sym} 1720 1630 0 1 {name=l155 lab=g1}
C {lab_pin.sym} 1720 1600 0 1 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1800 0 0 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1770 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 1680 1800 0 0 {name=l158 lab=t4}
C {lab_pin.sym} 1720 1830 0 1 {name=l159 lab=g1}
C {lab_pin.sym} 1720 1800 0 1 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 2000 0 0 {name=M39 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1970 0 1 {name=l161 lab=g1}
C {lab_pin.sym} 1680 2000 0 0 {name=l162 lab=b1}
C {lab_pin.sym} 1720 2030 0 1 {name=l163 lab=s1}
C {lab_pin.sym} 1720 2000 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 2200 0 0 {name=M40 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 2170 0 1 {name=l165 lab=s1}
C {lab_pin.sym} 1680 2200 0 0 {name=l166 lab=t4}
C {lab_pin.sym} 1720 2230 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 1720 2200 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1600 0 0 {name=M41 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1570 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 2380 1600 0 0 {name=l170 lab=b2}
C {lab_pin.sym} 2420 1630 0 1 {name=l171 lab=g2}
C {lab_pin.sym} 2420 1600 0 1 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1800 0 0 {name=M42 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1770 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 2380 1800 0 0 {name=l174 lab=t4}
C {lab_pin.sym} 2420 1830 0 1 {name=l175 lab=g2}
C {lab_pin.sym} 2420 1800 0 1 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2000 0 0 {name=M43 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1970 0 1 {name=l177 lab=g2}
C {lab_pin.sym} 2380 2000 0 0 {name=l178 lab=b2}
C {lab_pin.sym} 2420 2030 0 1 {name=l179 lab=s2}
C {lab_pin.sym} 2420 2000 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2200 0 0 {name=M44 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2170 0 1 {name=l181 lab=s2}
C {lab_pin.sym} 2380 2200 0 0 {name=l182 lab=t4}
C {lab_pin.sym} 2420 2230 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 2420 2200 0 1 {name=l184 lab=vss}
