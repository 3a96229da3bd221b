v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {unit diode, Vov near 0.2 V} 30 -50 0 0 0.2 0.2 {}
T {mirror, L 1u for rout} 810 -50 0 0 0.2 0.2 {}
T {diode} 1070 -50 0 0 0.2 0.2 {}
T {gate follows vdd ripple} 1330 -50 0 0 0.2 0.2 {}
T {50 uA to lna} 30 110 0 0 0.2 0.2 {}
T {50 uA to s2d} 290 110 0 0 0.2 0.2 {}
T {50 uA to quench} 550 110 0 0 0.2 0.2 {}
T {50 uA to envdet} 810 110 0 0 0.2 0.2 {}
T {enable inverter} 1070 110 0 0 0.2 0.2 {}
T {off: mirror gates to vdd} 30 270 0 0 0.2 0.2 {}
T {off: diode gate to vss} 290 270 0 0 0.2 0.2 {}
T {weak pull-up, about 1 uA} 550 270 0 0 0.2 0.2 {}
T {releases start-up once running} 810 270 0 0 0.2 0.2 {}
T {holds start-up off in power-down} 1070 270 0 0 0.2 0.2 {}
T {kicks current into the diode} 1330 270 0 0 0.2 0.2 {}
T {wire load} 30 430 0 0 0.2 0.2 {}
T {wire load} 290 430 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=en}
C {opin.sym} -400 -340 0 0 {name=p4 lab=ib_lna}
C {opin.sym} -400 -320 0 0 {name=p5 lab=ib_s2d}
C {opin.sym} -400 -300 0 0 {name=p6 lab=ib_quench}
C {opin.sym} -400 -280 0 0 {name=p7 lab=ib_det}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 w=4u l=1u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 -30 0 0 {name=p8 lab=nb}
C {lab_pin.sym} -20 0 0 0 {name=p9 lab=nb}
C {lab_pin.sym} 20 30 0 0 {name=p10 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=p11 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MN2 w=16u l=1u ng=4 K = 4 against MN1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 280 -30 0 0 {name=p12 lab=pb}
C {lab_pin.sym} 240 0 0 0 {name=p13 lab=nb}
C {lab_pin.sym} 280 30 0 0 {name=p14 lab=ns}
C {lab_pin.sym} 280 0 0 0 {name=p15 lab=vss}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=R1 w=1u l=10u sets gm = 1/R, 50 uA model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -30 0 0 {name=p16 lab=ns}
C {lab_pin.sym} 520 30 0 0 {name=p17 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MP1 w=8u l=1u ng=2 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 800 -30 0 0 {name=p18 lab=vdd}
C {lab_pin.sym} 760 0 0 0 {name=p19 lab=pb}
C {lab_pin.sym} 800 30 0 0 {name=p20 lab=nb}
C {lab_pin.sym} 800 0 0 0 {name=p21 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MP2 w=8u l=1u ng=2 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1060 -30 0 0 {name=p22 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=p23 lab=pb}
C {lab_pin.sym} 1060 30 0 0 {name=p24 lab=pb}
C {lab_pin.sym} 1060 0 0 0 {name=p25 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=C1 w=15e-6 l=15e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1300 -30 0 0 {name=p26 lab=pb}
C {lab_pin.sym} 1300 30 0 0 {name=p27 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=MP3 w=8u l=1u ng=2 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 130 0 0 {name=p28 lab=vdd}
C {lab_pin.sym} -20 160 0 0 {name=p29 lab=pb}
C {lab_pin.sym} 20 190 0 0 {name=p30 lab=ib_lna}
C {lab_pin.sym} 20 160 0 0 {name=p31 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 160 0 0 {name=MP4 w=8u l=1u ng=2 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 280 130 0 0 {name=p32 lab=vdd}
C {lab_pin.sym} 240 160 0 0 {name=p33 lab=pb}
C {lab_pin.sym} 280 190 0 0 {name=p34 lab=ib_s2d}
C {lab_pin.sym} 280 160 0 0 {name=p35 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 160 0 0 {name=MP5 w=8u l=1u ng=2 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 540 130 0 0 {name=p36 lab=vdd}
C {lab_pin.sym} 500 160 0 0 {name=p37 lab=pb}
C {lab_pin.sym} 540 190 0 0 {name=p38 lab=ib_quench}
C {lab_pin.sym} 540 160 0 0 {name=p39 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 160 0 0 {name=MP6 w=8u l=1u ng=2 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 800 130 0 0 {name=p40 lab=vdd}
C {lab_pin.sym} 760 160 0 0 {name=p41 lab=pb}
C {lab_pin.sym} 800 190 0 0 {name=p42 lab=ib_det}
C {lab_pin.sym} 800 160 0 0 {name=p43 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 160 0 0 {name=MP7 w=1u l=0.13u model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1060 130 0 0 {name=p44 lab=vdd}
C {lab_pin.sym} 1020 160 0 0 {name=p45 lab=en}
C {lab_pin.sym} 1060 190 0 0 {name=p46 lab=enb}
C {lab_pin.sym} 1060 160 0 0 {name=p47 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 160 0 0 {name=MN7 w=0.5u l=0.13u model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1320 130 0 0 {name=p48 lab=enb}
C {lab_pin.sym} 1280 160 0 0 {name=p49 lab=en}
C {lab_pin.sym} 1320 190 0 0 {name=p50 lab=vss}
C {lab_pin.sym} 1320 160 0 0 {name=p51 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=MP8 w=1u l=0.13u model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 290 0 0 {name=p52 lab=vdd}
C {lab_pin.sym} -20 320 0 0 {name=p53 lab=en}
C {lab_pin.sym} 20 350 0 0 {name=p54 lab=pb}
C {lab_pin.sym} 20 320 0 0 {name=p55 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 320 0 0 {name=MN8 w=1u l=0.13u model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 280 290 0 0 {name=p56 lab=nb}
C {lab_pin.sym} 240 320 0 0 {name=p57 lab=enb}
C {lab_pin.sym} 280 350 0 0 {name=p58 lab=vss}
C {lab_pin.sym} 280 320 0 0 {name=p59 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 320 0 0 {name=MP9 w=0.5u l=10u model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 540 290 0 0 {name=p60 lab=vdd}
C {lab_pin.sym} 500 320 0 0 {name=p61 lab=enb}
C {lab_pin.sym} 540 350 0 0 {name=p62 lab=su}
C {lab_pin.sym} 540 320 0 0 {name=p63 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 320 0 0 {name=MN9 w=2u l=0.5u model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 800 290 0 0 {name=p64 lab=su}
C {lab_pin.sym} 760 320 0 0 {name=p65 lab=nb}
C {lab_pin.sym} 800 350 0 0 {name=p66 lab=vss}
C {lab_pin.sym} 800 320 0 0 {name=p67 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 320 0 0 {name=MN10 w=0.5u l=0.13u model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1060 290 0 0 {name=p68 lab=su}
C {lab_pin.sym} 1020 320 0 0 {name=p69 lab=enb}
C {lab_pin.sym} 1060 350 0 0 {name=p70 lab=vss}
C {lab_pin.sym} 1060 320 0 0 {name=p71 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 320 0 0 {name=MN11 w=1u l=0.13u model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1320 290 0 0 {name=p72 lab=pb}
C {lab_pin.sym} 1280 320 0 0 {name=p73 lab=su}
C {lab_pin.sym} 1320 350 0 0 {name=p74 lab=nb}
C {lab_pin.sym} 1320 320 0 0 {name=p75 lab=vss}
C {capa.sym} 0 480 0 0 {name=C2 value=10f footprint=1206 device="wire load" m=1}
C {lab_pin.sym} 0 450 0 0 {name=p76 lab=pb}
C {lab_pin.sym} 0 510 0 0 {name=p77 lab=vss}
C {capa.sym} 260 480 0 0 {name=C3 value=10f footprint=1206 device="wire load" m=1}
C {lab_pin.sym} 260 450 0 0 {name=p78 lab=nb}
C {lab_pin.sym} 260 510 0 0 {name=p79 lab=vss}
