v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CROSS-COUPLED PAIR AND TAIL} 600 -160 0 0 0.35 0.35 {}
T {critical tail 1.1 mA at typical, 2.8 mA at ss hot} 600 -110 0 0 0.2 0.2 {}
T {80/3 of the quench tail master, 160 um keeps it saturated at ss hot} 440 50 0 0 0.2 0.2 {}
T {80/3 of the quench replica footer} 440 170 0 0 0.2 0.2 {}
T {FIXED CAPACITANCE} 720 -410 0 0 0.35 0.35 {}
T {small MIM share, moves against the MOS caps over corners} 720 -370 0 0 0.2 0.2 {}
T {MOS share in inversion, holds step and range over corners, cut to 52 um for the drawn wiring} 720 -340 0 0 0.2 0.2 {}
T {CAPACITOR BANK} 1700 -620 0 0 0.35 0.35 {}
T {Control high takes a cell out, so frequency rises with code.} 1700 -580 0 0 0.2 0.2 {}
T {ng follows the drawn fingers of about 4 um.} 1700 -550 0 0 0.2 0.2 {}
T {LSB, 9.5 fF a side at typical} 2340 -310 0 0 0.2 0.2 {}
T {2 LSB} 2340 -150 0 0 0.2 0.2 {}
T {4 LSB} 2340 10 0 0 0.2 0.2 {}
T {carry step matches the largest LSB step} 2340 170 0 0 0.2 0.2 {}
T {graded unary} 2340 330 0 0 0.2 0.2 {}
T {graded unary} 2340 490 0 0 0.2 0.2 {}
T {graded unary, last of the lower half} 2340 650 0 0 0.2 0.2 {}
T {8 trimmed LSB} 2340 810 0 0 0.2 0.2 {}
T {graded unary} 2340 970 0 0 0.2 0.2 {}
T {graded unary} 2340 1130 0 0 0.2 0.2 {}
T {trims b0 by 3/13 in the upper half} 2340 1290 0 0 0.2 0.2 {}
T {trims b1} 2340 1450 0 0 0.2 0.2 {}
T {trims b2} 2340 1610 0 0 0.2 0.2 {}
T {TIER GATES} 0 380 0 0 0.35 0.35 {}
T {g falls only while b and t4 are high, so the trim cells switch against b in the upper half.} 0 410 0 0 0.2 0.2 {}
N 240 -100 280 -100 {lab=tp}
N 280 -100 280 -160 {lab=tp}
N 280 -160 520 -160 {lab=tp}
N 480 -100 440 -100 {lab=tn}
N 440 -100 440 -200 {lab=tn}
N 440 -200 200 -200 {lab=tn}
N 200 -130 200 -200 {lab=tn}
N 200 -200 200 -280 {lab=tn}
N 200 -280 200 -340 {lab=tn}
N 200 -340 200 -400 {lab=tn}
N 200 -400 200 -480 {lab=tn}
N 200 -480 260 -480 {lab=tn}
N 260 -480 2300 -480 {lab=tn}
N 2300 -480 2300 -300 {lab=tn}
N 2300 -300 2300 -140 {lab=tn}
N 2300 -140 2300 20 {lab=tn}
N 2300 20 2300 180 {lab=tn}
N 2300 180 2300 340 {lab=tn}
N 2300 340 2300 500 {lab=tn}
N 2300 500 2300 660 {lab=tn}
N 2300 660 2300 820 {lab=tn}
N 2300 820 2300 980 {lab=tn}
N 2300 980 2300 1140 {lab=tn}
N 2300 1140 2300 1300 {lab=tn}
N 2300 1300 2300 1460 {lab=tn}
N 2300 1460 2300 1620 {lab=tn}
N 2300 1620 2300 1720 {lab=tn}
N 520 -130 520 -160 {lab=tp}
N 520 -160 520 -280 {lab=tp}
N 520 -280 520 -340 {lab=tp}
N 520 -340 520 -400 {lab=tp}
N 520 -400 520 -450 {lab=tp}
N 520 -450 580 -450 {lab=tp}
N 580 -450 1700 -450 {lab=tp}
N 1700 -450 1700 -300 {lab=tp}
N 1700 -300 1700 -140 {lab=tp}
N 1700 -140 1700 20 {lab=tp}
N 1700 20 1700 180 {lab=tp}
N 1700 180 1700 340 {lab=tp}
N 1700 340 1700 500 {lab=tp}
N 1700 500 1700 660 {lab=tp}
N 1700 660 1700 820 {lab=tp}
N 1700 820 1700 980 {lab=tp}
N 1700 980 1700 1140 {lab=tp}
N 1700 1140 1700 1300 {lab=tp}
N 1700 1300 1700 1460 {lab=tp}
N 1700 1460 1700 1620 {lab=tp}
N 1700 1620 1700 1720 {lab=tp}
N 200 -70 200 -30 {lab=source}
N 200 -30 300 -30 {lab=source}
N 300 -30 360 -30 {lab=source}
N 360 -30 520 -30 {lab=source}
N 520 -30 520 -70 {lab=source}
N 360 -30 360 30 {lab=source}
N 360 90 360 120 {lab=foot}
N 360 120 360 150 {lab=foot}
N 0 60 320 60 {lab=vtail}
N 0 180 320 180 {lab=en}
N 360 210 360 300 {lab=vss}
N 360 300 0 300 {lab=vss}
N 330 -280 200 -280 {lab=tn}
N 390 -280 520 -280 {lab=tp}
N 330 -400 200 -400 {lab=tn}
N 390 -400 520 -400 {lab=tp}
N 140 -340 200 -340 {lab=tn}
N 580 -340 520 -340 {lab=tp}
N 100 -370 100 -390 {lab=vss}
N 100 -310 100 -290 {lab=vss}
N 620 -370 620 -390 {lab=vss}
N 620 -310 620 -290 {lab=vss}
N 1700 -300 1780 -300 {lab=tp}
N 2300 -300 2220 -300 {lab=tn}
N 1820 -330 1820 -350 {lab=b0}
N 1820 -350 2000 -350 {lab=b0}
N 2000 -350 2180 -350 {lab=b0}
N 2180 -350 2180 -330 {lab=b0}
N 1820 -270 1820 -250 {lab=b0}
N 1820 -250 2000 -250 {lab=b0}
N 2000 -250 2180 -250 {lab=b0}
N 2180 -250 2180 -270 {lab=b0}
N 2000 -370 2000 -350 {lab=b0}
N 2000 -350 2000 -250 {lab=b0}
N 1700 -140 1780 -140 {lab=tp}
N 2300 -140 2220 -140 {lab=tn}
N 1820 -170 1820 -190 {lab=b1}
N 1820 -190 2000 -190 {lab=b1}
N 2000 -190 2180 -190 {lab=b1}
N 2180 -190 2180 -170 {lab=b1}
N 1820 -110 1820 -90 {lab=b1}
N 1820 -90 2000 -90 {lab=b1}
N 2000 -90 2180 -90 {lab=b1}
N 2180 -90 2180 -110 {lab=b1}
N 2000 -210 2000 -190 {lab=b1}
N 2000 -190 2000 -90 {lab=b1}
N 1700 20 1780 20 {lab=tp}
N 2300 20 2220 20 {lab=tn}
N 1820 -10 1820 -30 {lab=b2}
N 1820 -30 2000 -30 {lab=b2}
N 2000 -30 2180 -30 {lab=b2}
N 2180 -30 2180 -10 {lab=b2}
N 1820 50 1820 70 {lab=b2}
N 1820 70 2000 70 {lab=b2}
N 2000 70 2180 70 {lab=b2}
N 2180 70 2180 50 {lab=b2}
N 2000 -50 2000 -30 {lab=b2}
N 2000 -30 2000 70 {lab=b2}
N 1700 180 1780 180 {lab=tp}
N 2300 180 2220 180 {lab=tn}
N 1820 150 1820 130 {lab=t1}
N 1820 130 2000 130 {lab=t1}
N 2000 130 2180 130 {lab=t1}
N 2180 130 2180 150 {lab=t1}
N 1820 210 1820 230 {lab=t1}
N 1820 230 2000 230 {lab=t1}
N 2000 230 2180 230 {lab=t1}
N 2180 230 2180 210 {lab=t1}
N 2000 110 2000 130 {lab=t1}
N 2000 130 2000 230 {lab=t1}
N 1700 340 1780 340 {lab=tp}
N 2300 340 2220 340 {lab=tn}
N 1820 310 1820 290 {lab=t2}
N 1820 290 2000 290 {lab=t2}
N 2000 290 2180 290 {lab=t2}
N 2180 290 2180 310 {lab=t2}
N 1820 370 1820 390 {lab=t2}
N 1820 390 2000 390 {lab=t2}
N 2000 390 2180 390 {lab=t2}
N 2180 390 2180 370 {lab=t2}
N 2000 270 2000 290 {lab=t2}
N 2000 290 2000 390 {lab=t2}
N 1700 500 1780 500 {lab=tp}
N 2300 500 2220 500 {lab=tn}
N 1820 470 1820 450 {lab=t3}
N 1820 450 2000 450 {lab=t3}
N 2000 450 2180 450 {lab=t3}
N 2180 450 2180 470 {lab=t3}
N 1820 530 1820 550 {lab=t3}
N 1820 550 2000 550 {lab=t3}
N 2000 550 2180 550 {lab=t3}
N 2180 550 2180 530 {lab=t3}
N 2000 430 2000 450 {lab=t3}
N 2000 450 2000 550 {lab=t3}
N 1700 660 1780 660 {lab=tp}
N 2300 660 2220 660 {lab=tn}
N 1820 630 1820 610 {lab=t4}
N 1820 610 2000 610 {lab=t4}
N 2000 610 2180 610 {lab=t4}
N 2180 610 2180 630 {lab=t4}
N 1820 690 1820 710 {lab=t4}
N 1820 710 2000 710 {lab=t4}
N 2000 710 2180 710 {lab=t4}
N 2180 710 2180 690 {lab=t4}
N 2000 590 2000 610 {lab=t4}
N 2000 610 2000 710 {lab=t4}
N 1700 820 1780 820 {lab=tp}
N 2300 820 2220 820 {lab=tn}
N 1820 790 1820 770 {lab=t5}
N 1820 770 2000 770 {lab=t5}
N 2000 770 2180 770 {lab=t5}
N 2180 770 2180 790 {lab=t5}
N 1820 850 1820 870 {lab=t5}
N 1820 870 2000 870 {lab=t5}
N 2000 870 2180 870 {lab=t5}
N 2180 870 2180 850 {lab=t5}
N 2000 750 2000 770 {lab=t5}
N 2000 770 2000 870 {lab=t5}
N 1700 980 1780 980 {lab=tp}
N 2300 980 2220 980 {lab=tn}
N 1820 950 1820 930 {lab=t6}
N 1820 930 2000 930 {lab=t6}
N 2000 930 2180 930 {lab=t6}
N 2180 930 2180 950 {lab=t6}
N 1820 1010 1820 1030 {lab=t6}
N 1820 1030 2000 1030 {lab=t6}
N 2000 1030 2180 1030 {lab=t6}
N 2180 1030 2180 1010 {lab=t6}
N 2000 910 2000 930 {lab=t6}
N 2000 930 2000 1030 {lab=t6}
N 1700 1140 1780 1140 {lab=tp}
N 2300 1140 2220 1140 {lab=tn}
N 1820 1110 1820 1090 {lab=t7}
N 1820 1090 2000 1090 {lab=t7}
N 2000 1090 2180 1090 {lab=t7}
N 2180 1090 2180 1110 {lab=t7}
N 1820 1170 1820 1190 {lab=t7}
N 1820 1190 2000 1190 {lab=t7}
N 2000 1190 2180 1190 {lab=t7}
N 2180 1190 2180 1170 {lab=t7}
N 2000 1070 2000 1090 {lab=t7}
N 2000 1090 2000 1190 {lab=t7}
N 1700 1300 1780 1300 {lab=tp}
N 2300 1300 2220 1300 {lab=tn}
N 1820 1270 1820 1250 {lab=g0}
N 1820 1250 2000 1250 {lab=g0}
N 2000 1250 2180 1250 {lab=g0}
N 2180 1250 2180 1270 {lab=g0}
N 1820 1330 1820 1350 {lab=g0}
N 1820 1350 2000 1350 {lab=g0}
N 2000 1350 2180 1350 {lab=g0}
N 2180 1350 2180 1330 {lab=g0}
N 2000 1230 2000 1250 {lab=g0}
N 2000 1250 2000 1350 {lab=g0}
N 1700 1460 1780 1460 {lab=tp}
N 2300 1460 2220 1460 {lab=tn}
N 1820 1430 1820 1410 {lab=g1}
N 1820 1410 2000 1410 {lab=g1}
N 2000 1410 2180 1410 {lab=g1}
N 2180 1410 2180 1430 {lab=g1}
N 1820 1490 1820 1510 {lab=g1}
N 1820 1510 2000 1510 {lab=g1}
N 2000 1510 2180 1510 {lab=g1}
N 2180 1510 2180 1490 {lab=g1}
N 2000 1390 2000 1410 {lab=g1}
N 2000 1410 2000 1510 {lab=g1}
N 1700 1620 1780 1620 {lab=tp}
N 2300 1620 2220 1620 {lab=tn}
N 1820 1590 1820 1570 {lab=g2}
N 1820 1570 2000 1570 {lab=g2}
N 2000 1570 2180 1570 {lab=g2}
N 2180 1570 2180 1590 {lab=g2}
N 1820 1650 1820 1670 {lab=g2}
N 1820 1670 2000 1670 {lab=g2}
N 2000 1670 2180 1670 {lab=g2}
N 2180 1670 2180 1650 {lab=g2}
N 2000 1550 2000 1570 {lab=g2}
N 2000 1570 2000 1670 {lab=g2}
N 0 460 140 460 {lab=vdd}
N 140 460 340 460 {lab=vdd}
N 340 460 660 460 {lab=vdd}
N 660 460 860 460 {lab=vdd}
N 860 460 1180 460 {lab=vdd}
N 1180 460 1380 460 {lab=vdd}
N 0 900 140 900 {lab=vss}
N 140 900 660 900 {lab=vss}
N 660 900 1180 900 {lab=vss}
N 140 530 140 460 {lab=vdd}
N 340 530 340 460 {lab=vdd}
N 140 590 140 620 {lab=g0}
N 140 620 240 620 {lab=g0}
N 240 620 340 620 {lab=g0}
N 340 620 340 590 {lab=g0}
N 140 620 140 670 {lab=g0}
N 140 730 140 750 {lab=s0}
N 140 750 140 770 {lab=s0}
N 140 830 140 900 {lab=vss}
N 100 560 80 560 {lab=b0}
N 80 560 80 630 {lab=b0}
N 80 630 80 700 {lab=b0}
N 80 700 100 700 {lab=b0}
N 80 630 40 630 {lab=b0}
N 380 560 420 560 {lab=t4}
N 420 560 420 680 {lab=t4}
N 420 680 420 800 {lab=t4}
N 420 800 180 800 {lab=t4}
N 420 680 460 680 {lab=t4}
N 660 530 660 460 {lab=vdd}
N 860 530 860 460 {lab=vdd}
N 660 590 660 620 {lab=g1}
N 660 620 760 620 {lab=g1}
N 760 620 860 620 {lab=g1}
N 860 620 860 590 {lab=g1}
N 660 620 660 670 {lab=g1}
N 660 730 660 750 {lab=s1}
N 660 750 660 770 {lab=s1}
N 660 830 660 900 {lab=vss}
N 620 560 600 560 {lab=b1}
N 600 560 600 630 {lab=b1}
N 600 630 600 700 {lab=b1}
N 600 700 620 700 {lab=b1}
N 600 630 560 630 {lab=b1}
N 900 560 940 560 {lab=t4}
N 940 560 940 680 {lab=t4}
N 940 680 940 800 {lab=t4}
N 940 800 700 800 {lab=t4}
N 940 680 980 680 {lab=t4}
N 1180 530 1180 460 {lab=vdd}
N 1380 530 1380 460 {lab=vdd}
N 1180 590 1180 620 {lab=g2}
N 1180 620 1280 620 {lab=g2}
N 1280 620 1380 620 {lab=g2}
N 1380 620 1380 590 {lab=g2}
N 1180 620 1180 670 {lab=g2}
N 1180 730 1180 750 {lab=s2}
N 1180 750 1180 770 {lab=s2}
N 1180 830 1180 900 {lab=vss}
N 1140 560 1120 560 {lab=b2}
N 1120 560 1120 630 {lab=b2}
N 1120 630 1120 700 {lab=b2}
N 1120 700 1140 700 {lab=b2}
N 1120 630 1080 630 {lab=b2}
N 1420 560 1460 560 {lab=t4}
N 1460 560 1460 680 {lab=t4}
N 1460 680 1460 800 {lab=t4}
N 1460 800 1220 800 {lab=t4}
N 1460 680 1500 680 {lab=t4}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -100 0 0 {name=M1 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -100 0 1 {name=M2 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 60 0 0 {name=M3 l=0.5u w=160u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 180 0 0 {name=M4 l=0.13u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 360 -280 1 0 {name=C1 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 360 -400 3 0 {name=C2 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -340 0 0 {name=M5 l=0.3u w=52u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -340 0 1 {name=M6 l=0.3u w=52u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -300 0 0 {name=M7 l=0.13u w=13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -300 0 1 {name=M8 l=0.13u w=13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -140 0 0 {name=M9 l=0.13u w=26u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -140 0 1 {name=M10 l=0.13u w=26u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 20 0 0 {name=M11 l=0.13u w=52u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 20 0 1 {name=M12 l=0.13u w=52u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 180 0 0 {name=M13 l=0.13u w=106u ng=26 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 180 0 1 {name=M14 l=0.13u w=106u ng=26 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 340 0 0 {name=M15 l=0.13u w=105u ng=26 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 340 0 1 {name=M16 l=0.13u w=105u ng=26 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 500 0 0 {name=M17 l=0.13u w=104u ng=26 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 500 0 1 {name=M18 l=0.13u w=104u ng=26 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 660 0 0 {name=M19 l=0.13u w=103u ng=26 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 660 0 1 {name=M20 l=0.13u w=103u ng=26 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 820 0 0 {name=M21 l=0.13u w=82u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 820 0 1 {name=M22 l=0.13u w=82u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 980 0 0 {name=M23 l=0.13u w=81u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 980 0 1 {name=M24 l=0.13u w=81u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1140 0 0 {name=M25 l=0.13u w=80u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1140 0 1 {name=M26 l=0.13u w=80u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1300 0 0 {name=M27 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1300 0 1 {name=M28 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1460 0 0 {name=M29 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1460 0 1 {name=M30 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1620 0 0 {name=M31 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1620 0 1 {name=M32 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 560 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 560 0 1 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 700 0 0 {name=M35 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 800 0 1 {name=M36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 560 0 0 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 560 0 1 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 700 0 0 {name=M39 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 800 0 1 {name=M40 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 560 0 0 {name=M41 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 560 0 1 {name=M42 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 700 0 0 {name=M43 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 1 {name=M44 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 460 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 300 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 1720 0 0 {name=l3 sig_type=std_logic lab=tp}
C {lab_pin.sym} 2300 1720 0 1 {name=l4 sig_type=std_logic lab=tn}
C {lab_pin.sym} 0 60 0 0 {name=l5 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 0 180 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_wire.sym} 260 -480 0 0 {name=w7 sig_type=std_logic lab=tn}
C {lab_wire.sym} 580 -450 0 0 {name=w8 sig_type=std_logic lab=tp}
C {lab_pin.sym} 200 -100 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -100 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_wire.sym} 300 -30 0 0 {name=w11 sig_type=std_logic lab=source}
C {lab_wire.sym} 360 120 0 1 {name=w12 sig_type=std_logic lab=foot}
C {lab_pin.sym} 360 60 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 180 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 -390 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 -290 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 -340 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -390 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -290 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -340 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 -370 0 0 {name=l21 sig_type=std_logic lab=b0}
C {lab_pin.sym} 1820 -300 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 -300 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 -210 0 0 {name=l24 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1820 -140 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 -140 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 -50 0 0 {name=l27 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1820 20 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 20 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 110 0 0 {name=l30 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1820 180 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 180 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 270 0 0 {name=l33 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1820 340 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 340 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 430 0 0 {name=l36 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1820 500 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 500 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 590 0 0 {name=l39 sig_type=std_logic lab=t4}
C {lab_pin.sym} 1820 660 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 660 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 750 0 0 {name=l42 sig_type=std_logic lab=t5}
C {lab_pin.sym} 1820 820 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 820 0 0 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 910 0 0 {name=l45 sig_type=std_logic lab=t6}
C {lab_pin.sym} 1820 980 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 980 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 1070 0 0 {name=l48 sig_type=std_logic lab=t7}
C {lab_pin.sym} 1820 1140 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 1140 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 1230 0 0 {name=l51 sig_type=std_logic lab=g0}
C {lab_pin.sym} 1820 1300 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 1300 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 1390 0 0 {name=l54 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1820 1460 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 1460 0 0 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 1550 0 0 {name=l57 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1820 1620 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 1620 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 900 0 0 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 620 0 1 {name=l61 sig_type=std_logic lab=g0}
C {lab_wire.sym} 140 750 0 1 {name=w62 sig_type=std_logic lab=s0}
C {lab_pin.sym} 40 630 0 0 {name=l63 sig_type=std_logic lab=b0}
C {lab_pin.sym} 460 680 0 1 {name=l64 sig_type=std_logic lab=t4}
C {lab_pin.sym} 140 560 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 560 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 700 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 800 0 0 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 620 0 1 {name=l69 sig_type=std_logic lab=g1}
C {lab_wire.sym} 660 750 0 1 {name=w70 sig_type=std_logic lab=s1}
C {lab_pin.sym} 560 630 0 0 {name=l71 sig_type=std_logic lab=b1}
C {lab_pin.sym} 980 680 0 1 {name=l72 sig_type=std_logic lab=t4}
C {lab_pin.sym} 660 560 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 560 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 700 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 800 0 0 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 620 0 1 {name=l77 sig_type=std_logic lab=g2}
C {lab_wire.sym} 1180 750 0 1 {name=w78 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1080 630 0 0 {name=l79 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1500 680 0 1 {name=l80 sig_type=std_logic lab=t4}
C {lab_pin.sym} 1180 560 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 560 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 700 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 800 0 0 {name=l84 sig_type=std_logic lab=vss}
