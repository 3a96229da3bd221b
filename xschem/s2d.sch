v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gm/Id near 10, 25 mS at 2.5 mA} 40 -70 0 0 0.2 0.2 {}
T {matches M1} 340 -70 0 0 0.2 0.2 {}
T {cascode, L 0.26 for low Vgs at 1.08 V, gate on cg} 640 -70 0 0 0.2 0.2 {}
T {matches M3} 940 -70 0 0 0.2 0.2 {}
T {tail 5 mA, 100 x M6, 5 um fingers} 40 190 0 0 0.2 0.2 {}
T {mirror reference, one M5 finger} 340 190 0 0 0.2 0.2 {}
T {low density for low Vdsat, holds M6 Vds near the tail Vds} 640 190 0 0 0.2 0.2 {}
T {bias branch, half of ib} 940 190 0 0 0.2 0.2 {}
T {mirror for the bias branch} 40 450 0 0 0.2 0.2 {}
T {wide for low Vdsat, 0.18 V across it at 1.08 V} 340 450 0 0 0.2 0.2 {}
T {gate bias, narrow so the tail clears its Vdsat} 640 450 0 0 0.2 0.2 {}
T {300 k, holds bias low when ib stops} 940 450 0 0 0.2 0.2 {}
T {bias bypass} 40 710 0 0 0.2 0.2 {}
T {coupling, 1.9 pF against 0.13 pF gate} 340 710 0 0 0.2 0.2 {}
T {same network, returned to vdd} 640 710 0 0 0.2 0.2 {}
T {10 k, 21 ns with C2} 940 710 0 0 0.2 0.2 {}
T {matches R1} 40 970 0 0 0.2 0.2 {}
T {wire load} 340 970 0 0 0.2 0.2 {}
T {wire load} 640 970 0 0 0.2 0.2 {}
T {wire load} 940 970 0 0 0.2 0.2 {}
T {cascode gate of M7, ref 0.18 to 0.28 V over 28 to 80 uA} 40 1230 0 0 0.2 0.2 {}
T {25/60 of the bias branch into M12} 340 1230 0 0 0.2 0.2 {}
T {en inverter} 640 1230 0 0 0.2 0.2 {}
T {en inverter} 940 1230 0 0 0.2 0.2 {}
T {holds the mirror off when en is low} 40 1490 0 0 0.2 0.2 {}
T {holds the bias branch off when en is low} 340 1490 0 0 0.2 0.2 {}
T {cg to vdd when en is high} 640 1490 0 0 0.2 0.2 {}
T {cg to vss, stacks M3 and M4 off} 940 1490 0 0 0.2 0.2 {}
T {cg bypass to vdd, as the gates were tied} 40 1750 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=in}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=outp}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=outn}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=ib}
C {ipin.sym} -400 -280 0 0 {name=p69 lab=en}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 w=96u l=0.13u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p7 lab=drainp}
C {lab_pin.sym} -20 0 0 0 {name=p8 lab=gatep}
C {lab_pin.sym} 20 30 0 1 {name=p9 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 w=96u l=0.13u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=p11 lab=drainn}
C {lab_pin.sym} 280 0 0 0 {name=p12 lab=gaten}
C {lab_pin.sym} 320 30 0 1 {name=p13 lab=tail}
C {lab_pin.sym} 320 0 0 1 {name=p14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3 w=160u l=0.26u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=p15 lab=outn}
C {lab_pin.sym} 580 0 0 0 {name=p16 lab=cg}
C {lab_pin.sym} 620 30 0 1 {name=p17 lab=drainp}
C {lab_pin.sym} 620 0 0 1 {name=p18 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M4 w=160u l=0.26u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=p19 lab=outp}
C {lab_pin.sym} 880 0 0 0 {name=p20 lab=cg}
C {lab_pin.sym} 920 30 0 1 {name=p21 lab=drainn}
C {lab_pin.sym} 920 0 0 1 {name=p22 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M5 w=500u l=0.13u ng=100 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=p23 lab=tail}
C {lab_pin.sym} -20 260 0 0 {name=p24 lab=ib}
C {lab_pin.sym} 20 290 0 1 {name=p25 lab=vss}
C {lab_pin.sym} 20 260 0 1 {name=p26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 260 0 0 {name=M6 w=5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 1 {name=p27 lab=ref}
C {lab_pin.sym} 280 260 0 0 {name=p28 lab=ib}
C {lab_pin.sym} 320 290 0 1 {name=p29 lab=vss}
C {lab_pin.sym} 320 260 0 1 {name=p30 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 260 0 0 {name=M7 w=10u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=p31 lab=ib}
C {lab_pin.sym} 580 260 0 0 {name=p32 lab=casc}
C {lab_pin.sym} 620 290 0 1 {name=p33 lab=ref}
C {lab_pin.sym} 620 260 0 1 {name=p34 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 260 0 0 {name=M8 w=2.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 230 0 1 {name=p35 lab=pgate}
C {lab_pin.sym} 880 260 0 0 {name=p36 lab=ib}
C {lab_pin.sym} 920 290 0 1 {name=p37 lab=vss}
C {lab_pin.sym} 920 260 0 1 {name=p38 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=M9 w=60u l=0.26u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=p39 lab=vdd}
C {lab_pin.sym} -20 520 0 0 {name=p40 lab=pgate}
C {lab_pin.sym} 20 550 0 1 {name=p41 lab=pgate}
C {lab_pin.sym} 20 520 0 1 {name=p42 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 520 0 0 {name=M10 w=60u l=0.26u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 490 0 1 {name=p43 lab=vdd}
C {lab_pin.sym} 280 520 0 0 {name=p44 lab=pgate}
C {lab_pin.sym} 320 550 0 1 {name=p45 lab=bias}
C {lab_pin.sym} 320 520 0 1 {name=p46 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 520 0 0 {name=M11 w=0.22u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 490 0 1 {name=p47 lab=bias}
C {lab_pin.sym} 580 520 0 0 {name=p48 lab=bias}
C {lab_pin.sym} 620 550 0 1 {name=p49 lab=vss}
C {lab_pin.sym} 620 520 0 1 {name=p50 lab=vss}
C {sg13g2_pr/rhigh.sym} 900 520 0 0 {name=R3 w=0.5e-6 l=90e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 490 0 0 {name=p51 lab=bias}
C {lab_pin.sym} 900 550 0 0 {name=p52 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 780 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 750 0 0 {name=p53 lab=bias}
C {lab_pin.sym} 0 810 0 0 {name=p54 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 780 0 0 {name=C2 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 750 0 0 {name=p55 lab=in}
C {lab_pin.sym} 300 810 0 0 {name=p56 lab=gatep}
C {sg13g2_pr/cap_cmim.sym} 600 780 0 0 {name=C3 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 750 0 0 {name=p57 lab=vdd}
C {lab_pin.sym} 600 810 0 0 {name=p58 lab=gaten}
C {sg13g2_pr/rppd.sym} 900 780 0 0 {name=R1 w=0.5e-6 l=19.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 750 0 0 {name=p59 lab=gatep}
C {lab_pin.sym} 900 810 0 0 {name=p60 lab=bias}
C {sg13g2_pr/rppd.sym} 0 1040 0 0 {name=R2 w=0.5e-6 l=19.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1010 0 0 {name=p61 lab=gaten}
C {lab_pin.sym} 0 1070 0 0 {name=p62 lab=bias}
C {capa.sym} 300 1040 0 0 {name=C4 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 300 1010 0 0 {name=p63 lab=in}
C {lab_pin.sym} 300 1070 0 0 {name=p64 lab=vss}
C {capa.sym} 600 1040 0 0 {name=C5 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 600 1010 0 0 {name=p65 lab=outp}
C {lab_pin.sym} 600 1070 0 0 {name=p66 lab=vss}
C {capa.sym} 900 1040 0 0 {name=C6 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 900 1010 0 0 {name=p67 lab=outn}
C {lab_pin.sym} 900 1070 0 0 {name=p68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=M12 w=0.2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=p70 lab=casc}
C {lab_pin.sym} -20 1300 0 0 {name=p71 lab=casc}
C {lab_pin.sym} 20 1330 0 1 {name=p72 lab=vss}
C {lab_pin.sym} 20 1300 0 1 {name=p73 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1300 0 0 {name=M13 w=25u l=0.26u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1270 0 1 {name=p74 lab=vdd}
C {lab_pin.sym} 280 1300 0 0 {name=p75 lab=pgate}
C {lab_pin.sym} 320 1330 0 1 {name=p76 lab=casc}
C {lab_pin.sym} 320 1300 0 1 {name=p77 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1300 0 0 {name=M14 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1270 0 1 {name=p78 lab=vdd}
C {lab_pin.sym} 580 1300 0 0 {name=p79 lab=en}
C {lab_pin.sym} 620 1330 0 1 {name=p80 lab=enb}
C {lab_pin.sym} 620 1300 0 1 {name=p81 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1300 0 0 {name=M15 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1270 0 1 {name=p82 lab=enb}
C {lab_pin.sym} 880 1300 0 0 {name=p83 lab=en}
C {lab_pin.sym} 920 1330 0 1 {name=p84 lab=vss}
C {lab_pin.sym} 920 1300 0 1 {name=p85 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=M16 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=p86 lab=ib}
C {lab_pin.sym} -20 1560 0 0 {name=p87 lab=enb}
C {lab_pin.sym} 20 1590 0 1 {name=p88 lab=vss}
C {lab_pin.sym} 20 1560 0 1 {name=p89 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1560 0 0 {name=M17 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1530 0 1 {name=p90 lab=vdd}
C {lab_pin.sym} 280 1560 0 0 {name=p91 lab=en}
C {lab_pin.sym} 320 1590 0 1 {name=p92 lab=pgate}
C {lab_pin.sym} 320 1560 0 1 {name=p93 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1560 0 0 {name=M18 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1530 0 1 {name=p94 lab=vdd}
C {lab_pin.sym} 580 1560 0 0 {name=p95 lab=enb}
C {lab_pin.sym} 620 1590 0 1 {name=p96 lab=cg}
C {lab_pin.sym} 620 1560 0 1 {name=p97 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1560 0 0 {name=M19 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1530 0 1 {name=p98 lab=cg}
C {lab_pin.sym} 880 1560 0 0 {name=p99 lab=enb}
C {lab_pin.sym} 920 1590 0 1 {name=p100 lab=vss}
C {lab_pin.sym} 920 1560 0 1 {name=p101 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 1820 0 0 {name=C7 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1790 0 0 {name=p102 lab=vdd}
C {lab_pin.sym} 0 1850 0 0 {name=p103 lab=cg}
