v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {detector pair, weak inversion at 12.5 uA} 60 -10 0 0 0.2 0.2 {}
T {L 0.25 um: Vt sigma 1.9 mV, 21 fF at the tank} 360 -10 0 0 0.2 0.2 {}
T {replica, half of M1, gate on the tank common mode} 660 -10 0 0 0.2 0.2 {}
T {same as M3} 960 -10 0 0 0.2 0.2 {}
T {tail 28 uA, Vdsat 0.14 V, L 1 um to match} 60 290 0 0 0.2 0.2 {}
T {replica tail, half of M5} 360 290 0 0 0.2 0.2 {}
T {gate bias current, same as M5} 660 290 0 0 0.2 0.2 {}
T {ib diode, 50 uA, twice M5} 960 290 0 0 0.2 0.2 {}
T {gates 0.35 V below vdd: comparator input range} 1260 290 0 0 0.2 0.2 {}
T {gate bias follows vdd} 1560 290 0 0 0.2 0.2 {}
T {coupling 96 fF, about 4 times the gate node} 60 -310 0 0 0.2 0.2 {}
T {same as C2} 360 -310 0 0 0.2 0.2 {}
T {21 kohm: high-pass near 65 MHz} 660 -310 0 0 0.2 0.2 {}
T {same as R2} 960 -310 0 0 0.2 0.2 {}
T {hold 150 fF: rise under 1 ns} 1260 -10 0 0 0.2 0.2 {}
T {same as C4} 1560 -10 0 0 0.2 0.2 {}
T {route to comparator} 1260 -310 0 0 0.2 0.2 {}
T {route to comparator} 1560 -310 0 0 0.2 0.2 {}
T {tap on tank} 1860 -310 0 0 0.2 0.2 {}
T {tap on tank} 2160 -310 0 0 0.2 0.2 {}
T {ENVELOPE DETECTOR} -600 -500 0 0 0.3 0.3 {}
T {The tank's common mode resonates near 5.4 GHz, and the follower pair
detects it as it detects the difference. The replica gates take the same
common mode through C10 and C11, so outn rises with it and only the
difference is left.} -600 -860 0 0 0.2 0.2 {}
T {48 fF, half of C2 onto half the gate} 60 -610 0 0 0.2 0.2 {}
T {same as C10} 360 -610 0 0 0.2 0.2 {}
T {same as R2} 660 -610 0 0 0.2 0.2 {}
C {iopin.sym} -600 -400 0 0 {name=p0 lab=vdd}
C {iopin.sym} -600 -370 0 0 {name=p1 lab=vss}
C {ipin.sym} -600 -340 0 0 {name=p2 lab=tp}
C {ipin.sym} -600 -310 0 0 {name=p3 lab=tn}
C {opin.sym} -600 -280 0 0 {name=p4 lab=outp}
C {opin.sym} -600 -250 0 0 {name=p5 lab=outn}
C {ipin.sym} -600 -220 0 0 {name=p6 lab=ib}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.25u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 2 0 {name=l1 sig_type=std_logic lab=gp}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=0.25u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 0 2 0 {name=l5 sig_type=std_logic lab=gn}
C {lab_pin.sym} 320 30 0 0 {name=l6 sig_type=std_logic lab=outp}
C {lab_pin.sym} 320 0 0 0 {name=l7 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3 l=0.25u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 0 2 0 {name=l9 sig_type=std_logic lab=gc}
C {lab_pin.sym} 620 30 0 0 {name=l10 sig_type=std_logic lab=outn}
C {lab_pin.sym} 620 0 0 0 {name=l11 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M4 l=0.25u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 0 2 0 {name=l13 sig_type=std_logic lab=gc}
C {lab_pin.sym} 920 30 0 0 {name=l14 sig_type=std_logic lab=outn}
C {lab_pin.sym} 920 0 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M5 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l16 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 300 2 0 {name=l17 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 330 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l19 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=M6 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l20 sig_type=std_logic lab=outn}
C {lab_pin.sym} 280 300 2 0 {name=l21 sig_type=std_logic lab=ib}
C {lab_pin.sym} 320 330 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 300 0 0 {name=l23 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M7 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l24 sig_type=std_logic lab=vb}
C {lab_pin.sym} 580 300 2 0 {name=l25 sig_type=std_logic lab=ib}
C {lab_pin.sym} 620 330 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=M8 l=1u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l28 sig_type=std_logic lab=ib}
C {lab_pin.sym} 880 300 2 0 {name=l29 sig_type=std_logic lab=ib}
C {lab_pin.sym} 920 330 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 300 0 0 {name=l31 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=R1 w=0.5e-6 l=21e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 270 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 330 0 0 {name=l33 sig_type=std_logic lab=vb}
C {sg13g2_pr/cap_cmim.sym} 1500 300 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 270 0 0 {name=l34 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1500 330 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 -300 0 0 {name=C2 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 0 {name=l36 sig_type=std_logic lab=tp}
C {lab_pin.sym} 0 -270 0 0 {name=l37 sig_type=std_logic lab=gp}
C {sg13g2_pr/cap_cmim.sym} 300 -300 0 0 {name=C3 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -330 0 0 {name=l38 sig_type=std_logic lab=tn}
C {lab_pin.sym} 300 -270 0 0 {name=l39 sig_type=std_logic lab=gn}
C {sg13g2_pr/rppd.sym} 600 -300 0 0 {name=R2 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -330 0 0 {name=l40 sig_type=std_logic lab=vb}
C {lab_pin.sym} 600 -270 0 0 {name=l41 sig_type=std_logic lab=gp}
C {sg13g2_pr/rppd.sym} 900 -300 0 0 {name=R3 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -330 0 0 {name=l42 sig_type=std_logic lab=vb}
C {lab_pin.sym} 900 -270 0 0 {name=l43 sig_type=std_logic lab=gn}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C4 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l44 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1200 30 0 0 {name=l45 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=C5 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l46 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1500 30 0 0 {name=l47 sig_type=std_logic lab=vss}
C {capa.sym} 1200 -300 0 0 {name=C6 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 -330 0 0 {name=l48 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1200 -270 0 0 {name=l49 sig_type=std_logic lab=vss}
C {capa.sym} 1500 -300 0 0 {name=C7 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1500 -330 0 0 {name=l50 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1500 -270 0 0 {name=l51 sig_type=std_logic lab=vss}
C {capa.sym} 1800 -300 0 0 {name=C8 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1800 -330 0 0 {name=l52 sig_type=std_logic lab=tp}
C {lab_pin.sym} 1800 -270 0 0 {name=l53 sig_type=std_logic lab=vss}
C {capa.sym} 2100 -300 0 0 {name=C9 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 2100 -330 0 0 {name=l54 sig_type=std_logic lab=tn}
C {lab_pin.sym} 2100 -270 0 0 {name=l55 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 -600 0 0 {name=C10 model=cap_cmim w=5.66e-6 l=5.66e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -630 0 0 {name=l56 sig_type=std_logic lab=tp}
C {lab_pin.sym} 0 -570 0 0 {name=l57 sig_type=std_logic lab=gc}
C {sg13g2_pr/cap_cmim.sym} 300 -600 0 0 {name=C11 model=cap_cmim w=5.66e-6 l=5.66e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -630 0 0 {name=l58 sig_type=std_logic lab=tn}
C {lab_pin.sym} 300 -570 0 0 {name=l59 sig_type=std_logic lab=gc}
C {sg13g2_pr/rppd.sym} 600 -600 0 0 {name=R4 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -630 0 0 {name=l60 sig_type=std_logic lab=vb}
C {lab_pin.sym} 600 -570 0 0 {name=l61 sig_type=std_logic lab=gc}
