v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {takes ib, 50 uA} 30 -50 0 0 0.2 0.2 {}
T {1:1 to the PMOS side} 290 -50 0 0 0.2 0.2 {}
T {PMOS diode} 550 -50 0 0 0.2 0.2 {}
T {ramp charge current, 100 uA} 810 -50 0 0 0.2 0.2 {}
T {strobe ramp current, 25 uA} 1070 -50 0 0 0.2 0.2 {}
T {tail master, 3/80 of the tail} 1330 -50 0 0 0.2 0.2 {}
T {replica of the tail footer} 30 110 0 0 0.2 0.2 {}
T {ramp capacitor, about 0.5 pF} 290 110 0 0 0.2 0.2 {}
T {takes 8/9 of the charge current in reset} 550 110 0 0 0.2 0.2 {}
T {replica footer} 810 110 0 0 0.2 0.2 {}
T {reset switch, carries the charge current} 1070 110 0 0 0.2 0.2 {}
T {reset switch, PMOS half} 1330 110 0 0 0.2 0.2 {}
T {clock inverter} 30 270 0 0 0.2 0.2 {}
T {strobe ramp, about 0.18 pF} 550 270 0 0 0.2 0.2 {}
T {strobe ramp reset} 810 270 0 0 0.2 0.2 {}
T {threshold near vdd/2} 1070 270 0 0 0.2 0.2 {}
T {drives the latch clock} 30 430 0 0 0.2 0.2 {}
T {wire load} 550 430 0 0 0.2 0.2 {}
T {wire load} 810 430 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=clkq}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=ib}
C {opin.sym} -400 -300 0 0 {name=p6 lab=vtail}
C {opin.sym} -400 -280 0 0 {name=p7 lab=strobe}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN0 w=4u l=1u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 -30 0 0 {name=p8 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=p9 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=p10 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=p11 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MN1 w=4u l=1u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 280 -30 0 0 {name=p12 lab=gp}
C {lab_pin.sym} 240 0 0 0 {name=p13 lab=ib}
C {lab_pin.sym} 280 30 0 0 {name=p14 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=p15 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MP0 w=8u l=1u ng=2 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 540 -30 0 0 {name=p16 lab=vdd}
C {lab_pin.sym} 500 0 0 0 {name=p17 lab=gp}
C {lab_pin.sym} 540 30 0 0 {name=p18 lab=gp}
C {lab_pin.sym} 540 0 0 0 {name=p19 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MP1 w=16u l=1u ng=4 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 800 -30 0 0 {name=p20 lab=vdd}
C {lab_pin.sym} 760 0 0 0 {name=p21 lab=gp}
C {lab_pin.sym} 800 30 0 0 {name=p22 lab=vtail}
C {lab_pin.sym} 800 0 0 0 {name=p23 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MP2 w=4u l=1u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1060 -30 0 0 {name=p24 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=p25 lab=gp}
C {lab_pin.sym} 1060 30 0 0 {name=p26 lab=sr}
C {lab_pin.sym} 1060 0 0 0 {name=p27 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MNq w=3u l=0.5u ng=2 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1320 -30 0 0 {name=p28 lab=vtail}
C {lab_pin.sym} 1280 0 0 0 {name=p29 lab=vtail}
C {lab_pin.sym} 1320 30 0 0 {name=p30 lab=fq}
C {lab_pin.sym} 1320 0 0 0 {name=p31 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MNqf w=1.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 130 0 0 {name=p32 lab=fq}
C {lab_pin.sym} -20 160 0 0 {name=p33 lab=en}
C {lab_pin.sym} 20 190 0 0 {name=p34 lab=vss}
C {lab_pin.sym} 20 160 0 0 {name=p35 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 260 160 0 0 {name=Cq w=18e-6 l=18e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 260 130 0 0 {name=p36 lab=vtail}
C {lab_pin.sym} 260 190 0 0 {name=p37 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 160 0 0 {name=MNp w=24u l=0.5u ng=12 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 540 130 0 0 {name=p38 lab=vpre}
C {lab_pin.sym} 500 160 0 0 {name=p39 lab=vpre}
C {lab_pin.sym} 540 190 0 0 {name=p40 lab=fp}
C {lab_pin.sym} 540 160 0 0 {name=p41 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 160 0 0 {name=MNpf w=12u l=0.13u ng=6 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 800 130 0 0 {name=p42 lab=fp}
C {lab_pin.sym} 760 160 0 0 {name=p43 lab=en}
C {lab_pin.sym} 800 190 0 0 {name=p44 lab=vss}
C {lab_pin.sym} 800 160 0 0 {name=p45 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 160 0 0 {name=MNr w=8u l=0.13u ng=2 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1060 130 0 0 {name=p46 lab=vtail}
C {lab_pin.sym} 1020 160 0 0 {name=p47 lab=clkqb}
C {lab_pin.sym} 1060 190 0 0 {name=p48 lab=vpre}
C {lab_pin.sym} 1060 160 0 0 {name=p49 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 160 0 0 {name=MPr w=16u l=0.13u ng=4 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1320 130 0 0 {name=p50 lab=vpre}
C {lab_pin.sym} 1280 160 0 0 {name=p51 lab=clkq}
C {lab_pin.sym} 1320 190 0 0 {name=p52 lab=vtail}
C {lab_pin.sym} 1320 160 0 0 {name=p53 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=MPi w=2u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 290 0 0 {name=p54 lab=vdd}
C {lab_pin.sym} -20 320 0 0 {name=p55 lab=clkq}
C {lab_pin.sym} 20 350 0 0 {name=p56 lab=clkqb}
C {lab_pin.sym} 20 320 0 0 {name=p57 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 320 0 0 {name=MNi w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 280 290 0 0 {name=p58 lab=clkqb}
C {lab_pin.sym} 240 320 0 0 {name=p59 lab=clkq}
C {lab_pin.sym} 280 350 0 0 {name=p60 lab=vss}
C {lab_pin.sym} 280 320 0 0 {name=p61 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 520 320 0 0 {name=Cs w=11e-6 l=11e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 520 290 0 0 {name=p62 lab=sr}
C {lab_pin.sym} 520 350 0 0 {name=p63 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 320 0 0 {name=MNs w=2u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 800 290 0 0 {name=p64 lab=sr}
C {lab_pin.sym} 760 320 0 0 {name=p65 lab=clkqb}
C {lab_pin.sym} 800 350 0 0 {name=p66 lab=vss}
C {lab_pin.sym} 800 320 0 0 {name=p67 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 320 0 0 {name=MPs1 w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1060 290 0 0 {name=p68 lab=vdd}
C {lab_pin.sym} 1020 320 0 0 {name=p69 lab=sr}
C {lab_pin.sym} 1060 350 0 0 {name=p70 lab=srb}
C {lab_pin.sym} 1060 320 0 0 {name=p71 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 320 0 0 {name=MNs1 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1320 290 0 0 {name=p72 lab=srb}
C {lab_pin.sym} 1280 320 0 0 {name=p73 lab=sr}
C {lab_pin.sym} 1320 350 0 0 {name=p74 lab=vss}
C {lab_pin.sym} 1320 320 0 0 {name=p75 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MPs2 w=4u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 450 0 0 {name=p76 lab=vdd}
C {lab_pin.sym} -20 480 0 0 {name=p77 lab=srb}
C {lab_pin.sym} 20 510 0 0 {name=p78 lab=strobe}
C {lab_pin.sym} 20 480 0 0 {name=p79 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 480 0 0 {name=MNs2 w=2u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 280 450 0 0 {name=p80 lab=strobe}
C {lab_pin.sym} 240 480 0 0 {name=p81 lab=srb}
C {lab_pin.sym} 280 510 0 0 {name=p82 lab=vss}
C {lab_pin.sym} 280 480 0 0 {name=p83 lab=vss}
C {capa.sym} 520 480 0 0 {name=C1 value=20f footprint=1206 device="wire load" m=1}
C {lab_pin.sym} 520 450 0 0 {name=p84 lab=vtail}
C {lab_pin.sym} 520 510 0 0 {name=p85 lab=vss}
C {capa.sym} 780 480 0 0 {name=C2 value=10f footprint=1206 device="wire load" m=1}
C {lab_pin.sym} 780 450 0 0 {name=p86 lab=strobe}
C {lab_pin.sym} 780 510 0 0 {name=p87 lab=vss}
