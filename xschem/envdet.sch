v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ENVELOPE DETECTOR} 0 -740 0 0 0.3 0.3 {}
T {The tank's common mode resonates near 5.4 GHz, and the follower pair
detects it as it detects the difference. The replica gates take the same
common mode through C10 and C11, so outn rises with it and only the
difference is left.} 0 -700 0 0 0.2 0.2 {}
T {ib diode, 50 uA, twice M5} 20 20 0 0 0.2 0.2 {}
T {gate bias current, same as M5} 380 10 0 0 0.2 0.2 {}
T {gates 0.35 V below vdd: comparator input range} 10 -440 0 0 0.2 0.2 {}
T {gate bias follows vdd} 480 -470 0 0 0.2 0.2 {}
T {tap on tank} 650 -235 0 0 0.2 0.2 {}
T {tap on tank} 650 -15 0 0 0.2 0.2 {}
T {48 fF, half of C2 onto half the gate} 960 -215 0 0 0.2 0.2 {}
T {same as C10} 900 -65 0 0 0.2 0.2 {}
T {same as R2} 640 -130 0 0 0.2 0.2 {}
T {detector pair, weak inversion at 12.5 uA} 1180 -100 0 0 0.2 0.2 {}
T {L 0.25 um: Vt sigma 1.9 mV, 21 fF at the tank} 1630 -180 0 0 0.2 0.2 {}
T {coupling 96 fF, about 4 times the gate node} 920 -290 0 0 0.2 0.2 {}
T {same as C2} 1840 -235 0 0 0.2 0.2 {}
T {21 kohm: high-pass near 65 MHz} 1010 -425 0 0 0.2 0.2 {}
T {same as R2} 1830 -425 0 0 0.2 0.2 {}
T {tail 28 uA, Vdsat 0.14 V, L 1 um to match} 1520 40 0 0 0.2 0.2 {}
T {hold 150 fF: rise under 1 ns} 1720 0 0 0 0.2 0.2 {}
T {route to comparator} 1920 40 0 0 0.2 0.2 {}
T {replica, half of M1, gate on the tank common mode} 2000 -300 0 0 0.2 0.2 {}
T {same as M3} 2520 -260 0 0 0.2 0.2 {}
T {replica tail, half of M5} 2420 40 0 0 0.2 0.2 {}
T {same as C4} 2620 0 0 0 0.2 0.2 {}
T {route to comparator} 2820 40 0 0 0.2 0.2 {}
N 0 -520 360 -520 {lab=vdd}
N 360 -520 460 -520 {lab=vdd}
N 460 -520 1380 -520 {lab=vdd}
N 1380 -520 1580 -520 {lab=vdd}
N 1580 -520 2260 -520 {lab=vdd}
N 2260 -520 2500 -520 {lab=vdd}
N 0 120 180 120 {lab=vss}
N 180 120 360 120 {lab=vss}
N 360 120 1480 120 {lab=vss}
N 1480 120 1700 120 {lab=vss}
N 1700 120 1900 120 {lab=vss}
N 1900 120 2380 120 {lab=vss}
N 2380 120 2600 120 {lab=vss}
N 2600 120 2800 120 {lab=vss}
N 0 -100 180 -100 {lab=ib}
N 180 -100 260 -100 {lab=ib}
N 260 -100 260 -40 {lab=ib}
N 180 -70 180 -100 {lab=ib}
N 220 -40 260 -40 {lab=ib}
N 260 -40 320 -40 {lab=ib}
N 180 -10 180 120 {lab=vss}
N 360 -10 360 120 {lab=vss}
N 360 -450 360 -520 {lab=vdd}
N 460 -450 460 -520 {lab=vdd}
N 360 -70 360 -200 {lab=vb}
N 360 -200 360 -360 {lab=vb}
N 360 -360 360 -390 {lab=vb}
N 360 -360 460 -360 {lab=vb}
N 460 -360 460 -390 {lab=vb}
N 460 -360 520 -360 {lab=vb}
N 560 -260 600 -260 {lab=tp}
N 600 -260 880 -260 {lab=tp}
N 880 -260 1110 -260 {lab=tp}
N 560 -40 600 -40 {lab=tn}
N 600 -40 880 -40 {lab=tn}
N 880 -230 880 -260 {lab=tp}
N 880 -70 880 -40 {lab=tn}
N 880 -170 880 -150 {lab=gc}
N 880 -150 880 -130 {lab=gc}
N 760 -150 820 -150 {lab=gc}
N 820 -150 880 -150 {lab=gc}
N 880 -150 1000 -150 {lab=gc}
N 1170 -260 1110 -260 {lab=tp}
N 1230 -260 1280 -260 {lab=gp}
N 1280 -260 1280 -200 {lab=gp}
N 1280 -200 1310 -200 {lab=gp}
N 1310 -200 1340 -200 {lab=gp}
N 1280 -370 1280 -260 {lab=gp}
N 1770 -260 1740 -260 {lab=gn}
N 1740 -260 1740 -200 {lab=gn}
N 1740 -200 1680 -200 {lab=gn}
N 1680 -200 1620 -200 {lab=gn}
N 1740 -370 1740 -260 {lab=gn}
N 1380 -230 1380 -520 {lab=vdd}
N 1580 -230 1580 -520 {lab=vdd}
N 1380 -170 1380 -120 {lab=outp}
N 1380 -120 1480 -120 {lab=outp}
N 1480 -120 1580 -120 {lab=outp}
N 1580 -120 1580 -170 {lab=outp}
N 1480 -120 1480 -80 {lab=outp}
N 1480 -80 1480 -50 {lab=outp}
N 1480 10 1480 120 {lab=vss}
N 1480 -80 1700 -80 {lab=outp}
N 1700 -80 1900 -80 {lab=outp}
N 1900 -80 2000 -80 {lab=outp}
N 1700 -20 1700 120 {lab=vss}
N 1900 -20 1900 120 {lab=vss}
N 2300 -200 2380 -200 {lab=gc}
N 2380 -200 2460 -200 {lab=gc}
N 2260 -230 2260 -520 {lab=vdd}
N 2500 -230 2500 -520 {lab=vdd}
N 2260 -170 2260 -120 {lab=outn}
N 2260 -120 2380 -120 {lab=outn}
N 2380 -120 2500 -120 {lab=outn}
N 2500 -120 2500 -170 {lab=outn}
N 2380 -120 2380 -80 {lab=outn}
N 2380 -80 2380 -50 {lab=outn}
N 2380 10 2380 120 {lab=vss}
N 2380 -80 2600 -80 {lab=outn}
N 2600 -80 2800 -80 {lab=outn}
N 2800 -80 2900 -80 {lab=outn}
N 2600 -20 2600 120 {lab=vss}
N 2800 -20 2800 120 {lab=vss}
C {iopin.sym} -600 -400 0 0 {name=p0 lab=vdd}
C {iopin.sym} -600 -370 0 0 {name=p1 lab=vss}
C {ipin.sym} -600 -340 0 0 {name=p2 lab=tp}
C {ipin.sym} -600 -310 0 0 {name=p3 lab=tn}
C {opin.sym} -600 -280 0 0 {name=p4 lab=outp}
C {opin.sym} -600 -250 0 0 {name=p5 lab=outn}
C {ipin.sym} -600 -220 0 0 {name=p6 lab=ib}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 -200 0 0 {name=M1 l=0.25u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -200 0 1 {name=M2 l=0.25u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 -200 0 1 {name=M3 l=0.25u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 -200 0 0 {name=M4 l=0.25u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -20 0 0 {name=M5 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 -20 0 0 {name=M6 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -40 0 0 {name=M7 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -40 0 1 {name=M8 l=1u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 360 -420 0 1 {name=R1 w=0.5e-6 l=21e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 460 -420 2 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1200 -260 3 0 {name=C2 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1800 -260 1 0 {name=C3 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1280 -400 0 1 {name=R2 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1740 -400 0 0 {name=R3 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1700 -50 0 0 {name=C4 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2600 -50 0 0 {name=C5 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {capa.sym} 1900 -50 0 0 {name=C6 m=1 value=5f footprint=1206 device="wire load"}
C {capa.sym} 2800 -50 0 0 {name=C7 m=1 value=5f footprint=1206 device="wire load"}
C {capa.sym} 600 -230 0 0 {name=C8 m=1 value=3f footprint=1206 device="wire load"}
C {capa.sym} 600 -10 0 0 {name=C9 m=1 value=3f footprint=1206 device="wire load"}
C {sg13g2_pr/cap_cmim.sym} 880 -200 0 0 {name=C10 model=cap_cmim w=5.66e-6 l=5.66e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 880 -100 2 0 {name=C11 model=cap_cmim w=5.66e-6 l=5.66e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 760 -180 0 1 {name=R4 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -520 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 120 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 -260 0 0 {name=l3 sig_type=std_logic lab=tp}
C {lab_pin.sym} 560 -40 0 0 {name=l4 sig_type=std_logic lab=tn}
C {lab_pin.sym} 2000 -80 0 1 {name=l5 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2900 -80 0 1 {name=l6 sig_type=std_logic lab=outn}
C {lab_pin.sym} 0 -100 0 0 {name=l7 sig_type=std_logic lab=ib}
C {lab_pin.sym} 180 -40 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 -40 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -360 0 1 {name=l10 sig_type=std_logic lab=vb}
C {lab_wire.sym} 360 -200 0 0 {name=w11 sig_type=std_logic lab=vb}
C {lab_pin.sym} 600 -200 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 20 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 -210 0 0 {name=l14 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1000 -150 0 1 {name=l15 sig_type=std_logic lab=gc}
C {lab_wire.sym} 820 -150 0 0 {name=w16 sig_type=std_logic lab=gc}
C {lab_wire.sym} 1310 -200 0 0 {name=w17 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1280 -430 0 0 {name=l18 sig_type=std_logic lab=vb}
C {lab_wire.sym} 1680 -200 0 1 {name=w19 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1830 -260 0 1 {name=l20 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1740 -430 0 0 {name=l21 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1380 -200 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 -200 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 -20 0 0 {name=l24 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1480 -20 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2380 -200 0 0 {name=w26 sig_type=std_logic lab=gc}
C {lab_pin.sym} 2260 -200 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2500 -200 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2340 -20 0 0 {name=l29 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2380 -20 0 1 {name=l30 sig_type=std_logic lab=vss}
