v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {takes ib, 50 uA} 30 -50 0 0 0.2 0.2 {}
T {1:1 to the PMOS side} 290 -50 0 0 0.2 0.2 {}
T {PMOS diode} 550 -50 0 0 0.2 0.2 {}
T {ramp charge and plateau, 1.9 ib} 810 -50 0 0 0.2 0.2 {}
T {tail master, 3/80 of the tail} 1070 -50 0 0 0.2 0.2 {}
T {footer replica, tail density} 1330 -50 0 0 0.2 0.2 {}
T {ramp capacitor, about 0.5 pF} 30 110 0 0 0.2 0.2 {}
T {8x MNq, pre-bias at 1/9} 290 110 0 0 0.2 0.2 {}
T {replica footer} 550 110 0 0 0.2 0.2 {}
T {reset switch, carries the charge current} 810 110 0 0 0.2 0.2 {}
T {reset switch, PMOS half} 1070 110 0 0 0.2 0.2 {}
T {clock inverter} 1330 110 0 0 0.2 0.2 {}
T {clock inverter} 30 270 0 0 0.2 0.2 {}
T {RC on in the high phase, 1% of Rs} 290 270 0 0 0.2 0.2 {}
T {strobe RC, about 16 kOhm} 550 270 0 0 0.2 0.2 {}
T {strobe RC, about 0.38 pF} 810 270 0 0 0.2 0.2 {}
T {strobe RC reset} 1070 270 0 0 0.2 0.2 {}
T {enable inverter} 1330 270 0 0 0.2 0.2 {}
T {enable inverter} 30 430 0 0 0.2 0.2 {}
T {divider off in power-down} 290 430 0 0 0.2 0.2 {}
T {divider, 0.6 vdd} 550 430 0 0 0.2 0.2 {}
T {divider, about 23 uA} 810 430 0 0 0.2 0.2 {}
T {comparator pair} 1070 430 0 0 0.2 0.2 {}
T {comparator pair} 1330 430 0 0 0.2 0.2 {}
T {comparator tail, 1:1 with ib} 30 590 0 0 0.2 0.2 {}
T {mirror load, wide for headroom at ss hot} 290 590 0 0 0.2 0.2 {}
T {cmp rises once sr passes vref} 550 590 0 0 0.2 0.2 {}
T {NAND with en, squares the edge} 810 590 0 0 0.2 0.2 {}
T {holds the strobe low in power-down} 1070 590 0 0 0.2 0.2 {}
T {NAND with en} 1330 590 0 0 0.2 0.2 {}
T {NAND with en} 30 750 0 0 0.2 0.2 {}
T {drives the latch clock} 290 750 0 0 0.2 0.2 {}
T {drives the latch clock} 550 750 0 0 0.2 0.2 {}
T {wire load} 810 750 0 0 0.2 0.2 {}
T {wire load} 1070 750 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p127 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p128 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p129 lab=en}
C {ipin.sym} -400 -340 0 0 {name=p130 lab=clkq}
C {ipin.sym} -400 -320 0 0 {name=p131 lab=ib}
C {opin.sym} -400 -300 0 0 {name=p132 lab=vtail}
C {opin.sym} -400 -280 0 0 {name=p133 lab=strobe}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN0 w=4u l=1u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 -30 0 0 {name=p1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=p2 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=p3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MN1 w=4u l=1u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 280 -30 0 0 {name=p5 lab=gp}
C {lab_pin.sym} 240 0 0 0 {name=p6 lab=ib}
C {lab_pin.sym} 280 30 0 0 {name=p7 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MP0 w=8u l=1u ng=2 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 540 -30 0 0 {name=p9 lab=vdd}
C {lab_pin.sym} 500 0 0 0 {name=p10 lab=gp}
C {lab_pin.sym} 540 30 0 0 {name=p11 lab=gp}
C {lab_pin.sym} 540 0 0 0 {name=p12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MP1 w=15u l=1u ng=4 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 800 -30 0 0 {name=p13 lab=vdd}
C {lab_pin.sym} 760 0 0 0 {name=p14 lab=gp}
C {lab_pin.sym} 800 30 0 0 {name=p15 lab=vtail}
C {lab_pin.sym} 800 0 0 0 {name=p16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MNq w=6u l=0.5u ng=4 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1060 -30 0 0 {name=p17 lab=vtail}
C {lab_pin.sym} 1020 0 0 0 {name=p18 lab=vtail}
C {lab_pin.sym} 1060 30 0 0 {name=p19 lab=fq}
C {lab_pin.sym} 1060 0 0 0 {name=p20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MNqf w=1.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1320 -30 0 0 {name=p21 lab=fq}
C {lab_pin.sym} 1280 0 0 0 {name=p22 lab=en}
C {lab_pin.sym} 1320 30 0 0 {name=p23 lab=vss}
C {lab_pin.sym} 1320 0 0 0 {name=p24 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 160 0 0 {name=Cq w=18e-6 l=18e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 0 130 0 0 {name=p25 lab=vtail}
C {lab_pin.sym} 0 190 0 0 {name=p26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 160 0 0 {name=MNp w=48u l=0.5u ng=24 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 280 130 0 0 {name=p27 lab=vpre}
C {lab_pin.sym} 240 160 0 0 {name=p28 lab=vpre}
C {lab_pin.sym} 280 190 0 0 {name=p29 lab=fp}
C {lab_pin.sym} 280 160 0 0 {name=p30 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 160 0 0 {name=MNpf w=12u l=0.13u ng=6 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 540 130 0 0 {name=p31 lab=fp}
C {lab_pin.sym} 500 160 0 0 {name=p32 lab=en}
C {lab_pin.sym} 540 190 0 0 {name=p33 lab=vss}
C {lab_pin.sym} 540 160 0 0 {name=p34 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 160 0 0 {name=MNr w=8u l=0.13u ng=2 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 800 130 0 0 {name=p35 lab=vtail}
C {lab_pin.sym} 760 160 0 0 {name=p36 lab=clkqb}
C {lab_pin.sym} 800 190 0 0 {name=p37 lab=vpre}
C {lab_pin.sym} 800 160 0 0 {name=p38 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 160 0 0 {name=MPr w=16u l=0.13u ng=4 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1060 130 0 0 {name=p39 lab=vpre}
C {lab_pin.sym} 1020 160 0 0 {name=p40 lab=clkq}
C {lab_pin.sym} 1060 190 0 0 {name=p41 lab=vtail}
C {lab_pin.sym} 1060 160 0 0 {name=p42 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 160 0 0 {name=MPi w=2u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1320 130 0 0 {name=p43 lab=vdd}
C {lab_pin.sym} 1280 160 0 0 {name=p44 lab=clkq}
C {lab_pin.sym} 1320 190 0 0 {name=p45 lab=clkqb}
C {lab_pin.sym} 1320 160 0 0 {name=p46 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MNi w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 290 0 0 {name=p47 lab=clkqb}
C {lab_pin.sym} -20 320 0 0 {name=p48 lab=clkq}
C {lab_pin.sym} 20 350 0 0 {name=p49 lab=vss}
C {lab_pin.sym} 20 320 0 0 {name=p50 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 320 0 0 {name=MPsw w=4u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 280 290 0 0 {name=p51 lab=vdd}
C {lab_pin.sym} 240 320 0 0 {name=p52 lab=clkqb}
C {lab_pin.sym} 280 350 0 0 {name=p53 lab=rtop}
C {lab_pin.sym} 280 320 0 0 {name=p54 lab=vdd}
C {sg13g2_pr/rppd.sym} 520 320 0 0 {name=Rs w=0.5u l=31u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 290 0 0 {name=p55 lab=rtop}
C {lab_pin.sym} 520 350 0 0 {name=p56 lab=sr}
C {sg13g2_pr/cap_cmim.sym} 780 320 0 0 {name=Cs w=16e-6 l=16e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 780 290 0 0 {name=p57 lab=sr}
C {lab_pin.sym} 780 350 0 0 {name=p58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 320 0 0 {name=MNs w=2u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1060 290 0 0 {name=p59 lab=sr}
C {lab_pin.sym} 1020 320 0 0 {name=p60 lab=clkqb}
C {lab_pin.sym} 1060 350 0 0 {name=p61 lab=vss}
C {lab_pin.sym} 1060 320 0 0 {name=p62 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 320 0 0 {name=MPe w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1320 290 0 0 {name=p63 lab=vdd}
C {lab_pin.sym} 1280 320 0 0 {name=p64 lab=en}
C {lab_pin.sym} 1320 350 0 0 {name=p65 lab=enb}
C {lab_pin.sym} 1320 320 0 0 {name=p66 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MNe w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 450 0 0 {name=p67 lab=enb}
C {lab_pin.sym} -20 480 0 0 {name=p68 lab=en}
C {lab_pin.sym} 20 510 0 0 {name=p69 lab=vss}
C {lab_pin.sym} 20 480 0 0 {name=p70 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 480 0 0 {name=MPd w=2u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 280 450 0 0 {name=p71 lab=vdd}
C {lab_pin.sym} 240 480 0 0 {name=p72 lab=enb}
C {lab_pin.sym} 280 510 0 0 {name=p73 lab=dtop}
C {lab_pin.sym} 280 480 0 0 {name=p74 lab=vdd}
C {sg13g2_pr/rppd.sym} 520 480 0 0 {name=Ra w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 450 0 0 {name=p75 lab=dtop}
C {lab_pin.sym} 520 510 0 0 {name=p76 lab=vref}
C {sg13g2_pr/rppd.sym} 780 480 0 0 {name=Rb w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 450 0 0 {name=p77 lab=vref}
C {lab_pin.sym} 780 510 0 0 {name=p78 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 480 0 0 {name=MNc1 w=4u l=0.5u ng=2 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1060 450 0 0 {name=p79 lab=cd}
C {lab_pin.sym} 1020 480 0 0 {name=p80 lab=sr}
C {lab_pin.sym} 1060 510 0 0 {name=p81 lab=ct}
C {lab_pin.sym} 1060 480 0 0 {name=p82 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 480 0 0 {name=MNc2 w=4u l=0.5u ng=2 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1320 450 0 0 {name=p83 lab=cmp}
C {lab_pin.sym} 1280 480 0 0 {name=p84 lab=vref}
C {lab_pin.sym} 1320 510 0 0 {name=p85 lab=ct}
C {lab_pin.sym} 1320 480 0 0 {name=p86 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=MNct w=4u l=1u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 610 0 0 {name=p87 lab=ct}
C {lab_pin.sym} -20 640 0 0 {name=p88 lab=ib}
C {lab_pin.sym} 20 670 0 0 {name=p89 lab=vss}
C {lab_pin.sym} 20 640 0 0 {name=p90 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 640 0 0 {name=MPc1 w=8u l=0.5u ng=2 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 280 610 0 0 {name=p91 lab=vdd}
C {lab_pin.sym} 240 640 0 0 {name=p92 lab=cd}
C {lab_pin.sym} 280 670 0 0 {name=p93 lab=cd}
C {lab_pin.sym} 280 640 0 0 {name=p94 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 640 0 0 {name=MPc2 w=8u l=0.5u ng=2 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 540 610 0 0 {name=p95 lab=vdd}
C {lab_pin.sym} 500 640 0 0 {name=p96 lab=cd}
C {lab_pin.sym} 540 670 0 0 {name=p97 lab=cmp}
C {lab_pin.sym} 540 640 0 0 {name=p98 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 640 0 0 {name=MPs1 w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 800 610 0 0 {name=p99 lab=vdd}
C {lab_pin.sym} 760 640 0 0 {name=p100 lab=cmp}
C {lab_pin.sym} 800 670 0 0 {name=p101 lab=srb}
C {lab_pin.sym} 800 640 0 0 {name=p102 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 640 0 0 {name=MPs1e w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1060 610 0 0 {name=p103 lab=vdd}
C {lab_pin.sym} 1020 640 0 0 {name=p104 lab=en}
C {lab_pin.sym} 1060 670 0 0 {name=p105 lab=srb}
C {lab_pin.sym} 1060 640 0 0 {name=p106 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 640 0 0 {name=MNs1 w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1320 610 0 0 {name=p107 lab=srb}
C {lab_pin.sym} 1280 640 0 0 {name=p108 lab=cmp}
C {lab_pin.sym} 1320 670 0 0 {name=p109 lab=sn}
C {lab_pin.sym} 1320 640 0 0 {name=p110 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNs1e w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 770 0 0 {name=p111 lab=sn}
C {lab_pin.sym} -20 800 0 0 {name=p112 lab=en}
C {lab_pin.sym} 20 830 0 0 {name=p113 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=p114 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 800 0 0 {name=MPs2 w=4u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 280 770 0 0 {name=p115 lab=vdd}
C {lab_pin.sym} 240 800 0 0 {name=p116 lab=srb}
C {lab_pin.sym} 280 830 0 0 {name=p117 lab=strobe}
C {lab_pin.sym} 280 800 0 0 {name=p118 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 800 0 0 {name=MNs2 w=2u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 540 770 0 0 {name=p119 lab=strobe}
C {lab_pin.sym} 500 800 0 0 {name=p120 lab=srb}
C {lab_pin.sym} 540 830 0 0 {name=p121 lab=vss}
C {lab_pin.sym} 540 800 0 0 {name=p122 lab=vss}
C {capa.sym} 780 800 0 0 {name=C1 value=20f footprint=1206 device="wire load" m=1}
C {lab_pin.sym} 780 770 0 0 {name=p123 lab=vtail}
C {lab_pin.sym} 780 830 0 0 {name=p124 lab=vss}
C {capa.sym} 1040 800 0 0 {name=C2 value=10f footprint=1206 device="wire load" m=1}
C {lab_pin.sym} 1040 770 0 0 {name=p125 lab=strobe}
C {lab_pin.sym} 1040 830 0 0 {name=p126 lab=vss}
