v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gm/Id near 10, 25 mS at 2.5 mA} 1000 -285 0 0 0.2 0.2 {}
T {matches M1} 1490 -225 0 0 0.2 0.2 {}
T {cascode, L 0.26 for low Vgs at 1.08 V, gate on cg} 1040 -560 0 0 0.2 0.2 {}
T {matches M3} 1520 -410 0 0 0.2 0.2 {}
T {wire load} 1660 -400 0 0 0.2 0.2 {}
T {wire load} 1840 -440 0 0 0.2 0.2 {}
T {tail 5 mA, 100 x M6, 5 um fingers} 1380 40 0 0 0.2 0.2 {}
T {mirror reference, one M5 finger} 920 40 0 0 0.2 0.2 {}
T {low density for low Vdsat, holds M6 Vds near the tail Vds} 715 -115 0 0 0.2 0.2 {}
T {holds the mirror off when en is low} 720 0 0 0 0.2 0.2 {}
T {coupling, 1.9 pF against 0.13 pF gate} 420 -265 0 0 0.2 0.2 {}
T {10 k, 21 ns with C2} 880 -220 0 0 0.2 0.2 {}
T {wire load} 350 -205 0 0 0.2 0.2 {}
T {same network, returned to vdd} 1600 -360 0 0 0.2 0.2 {}
T {matches R1} 1670 -200 0 0 0.2 0.2 {}
T {holds the bias branch off when en is low} 300 -680 0 0 0.2 0.2 {}
T {mirror for the bias branch} 560 -680 0 0 0.2 0.2 {}
T {wide for low Vdsat, 0.18 V across it at 1.08 V} 800 -680 0 0 0.2 0.2 {}
T {bias branch, half of ib} 520 -400 0 0 0.2 0.2 {}
T {gate bias, narrow so the tail clears its Vdsat} 700 -375 0 0 0.2 0.2 {}
T {bias bypass} 1020 -400 0 0 0.2 0.2 {}
T {300 k, holds bias low when ib stops} 890 -312 0 0 0.2 0.2 {}
T {25/60 of the bias branch into M12} 60 -680 0 0 0.2 0.2 {}
T {cascode gate of M7, ref 0.18 to 0.28 V over 28 to 80 uA} 60 -410 0 0 0.2 0.2 {}
T {en inverter} 30 -60 0 0 0.2 0.2 {}
T {en inverter} 60 120 0 0 0.2 0.2 {}
T {cg to vdd when en is high} 490 -70 0 0 0.2 0.2 {}
T {cg to vss, stacks M3 and M4 off} 480 120 0 0 0.2 0.2 {}
T {cg bypass to vdd, as the gates were tied} 520 60 0 0 0.2 0.2 {}
N 0 -700 220 -700 {lab=vdd}
N 220 -700 420 -700 {lab=vdd}
N 420 -700 600 -700 {lab=vdd}
N 600 -700 800 -700 {lab=vdd}
N 0 150 220 150 {lab=vss}
N 220 150 460 150 {lab=vss}
N 460 150 700 150 {lab=vss}
N 700 150 1120 150 {lab=vss}
N 1120 150 1340 150 {lab=vss}
N 1240 -370 1240 -300 {lab=drainp}
N 1240 -300 1240 -270 {lab=drainp}
N 1440 -370 1440 -300 {lab=drainn}
N 1440 -300 1440 -270 {lab=drainn}
N 1280 -400 1340 -400 {lab=cg}
N 1340 -400 1400 -400 {lab=cg}
N 1240 -210 1240 -160 {lab=tail}
N 1240 -160 1290 -160 {lab=tail}
N 1290 -160 1340 -160 {lab=tail}
N 1340 -160 1440 -160 {lab=tail}
N 1440 -160 1440 -210 {lab=tail}
N 1240 -430 1240 -510 {lab=outn}
N 1240 -510 1820 -510 {lab=outn}
N 1820 -510 1900 -510 {lab=outn}
N 1440 -430 1440 -470 {lab=outp}
N 1440 -470 1640 -470 {lab=outp}
N 1640 -470 1720 -470 {lab=outp}
N 1340 -30 1340 -160 {lab=tail}
N 1160 0 1240 0 {lab=ib}
N 1240 0 1300 0 {lab=ib}
N 1120 -70 1120 -50 {lab=ref}
N 1120 -50 1120 -30 {lab=ref}
N 1340 30 1340 150 {lab=vss}
N 1120 30 1120 150 {lab=vss}
N 0 -130 700 -130 {lab=ib}
N 700 -130 1120 -130 {lab=ib}
N 1120 -130 1240 -130 {lab=ib}
N 1240 -130 1240 0 {lab=ib}
N 700 -90 700 -130 {lab=ib}
N 700 -30 700 150 {lab=vss}
N 0 -240 300 -240 {lab=in}
N 300 -240 670 -240 {lab=in}
N 730 -240 860 -240 {lab=gatep}
N 860 -240 1180 -240 {lab=gatep}
N 1180 -240 1200 -240 {lab=gatep}
N 860 -230 860 -240 {lab=gatep}
N 1480 -240 1560 -240 {lab=gaten}
N 1560 -240 1580 -240 {lab=gaten}
N 1580 -270 1580 -240 {lab=gaten}
N 1580 -210 1580 -240 {lab=gaten}
N 420 -630 420 -700 {lab=vdd}
N 800 -630 800 -700 {lab=vdd}
N 600 -630 600 -700 {lab=vdd}
N 420 -570 420 -520 {lab=pgate}
N 420 -520 500 -520 {lab=pgate}
N 500 -520 600 -520 {lab=pgate}
N 600 -520 660 -520 {lab=pgate}
N 660 -520 700 -520 {lab=pgate}
N 700 -520 700 -600 {lab=pgate}
N 600 -570 600 -520 {lab=pgate}
N 640 -600 700 -600 {lab=pgate}
N 700 -600 760 -600 {lab=pgate}
N 500 -470 500 -520 {lab=pgate}
N 800 -570 800 -500 {lab=bias}
N 800 -500 860 -500 {lab=bias}
N 860 -500 1000 -500 {lab=bias}
N 1000 -500 1060 -500 {lab=bias}
N 1060 -500 1120 -500 {lab=bias}
N 1120 -500 1120 -390 {lab=bias}
N 860 -470 860 -500 {lab=bias}
N 820 -440 800 -440 {lab=bias}
N 800 -440 800 -500 {lab=bias}
N 1000 -470 1000 -500 {lab=bias}
N 220 -630 220 -700 {lab=vdd}
N 220 -570 220 -540 {lab=casc}
N 220 -540 220 -530 {lab=casc}
N 220 -530 220 -510 {lab=casc}
N 180 -480 160 -480 {lab=casc}
N 160 -480 160 -540 {lab=casc}
N 160 -540 220 -540 {lab=casc}
N 0 30 160 30 {lab=en}
N 160 30 160 -20 {lab=en}
N 160 -20 180 -20 {lab=en}
N 160 30 160 80 {lab=en}
N 160 80 180 80 {lab=en}
N 220 10 220 30 {lab=enb}
N 220 30 220 50 {lab=enb}
N 220 110 220 150 {lab=vss}
N 220 -50 220 -80 {lab=vdd}
N 220 30 300 30 {lab=enb}
N 300 30 400 30 {lab=enb}
N 420 -20 400 -20 {lab=enb}
N 400 -20 400 30 {lab=enb}
N 400 30 400 80 {lab=enb}
N 400 80 420 80 {lab=enb}
N 460 10 460 30 {lab=cg}
N 460 30 460 50 {lab=cg}
N 460 110 460 150 {lab=vss}
N 460 -50 460 -80 {lab=vdd}
N 460 30 540 30 {lab=cg}
N 540 30 600 30 {lab=cg}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=in}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=outp}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=outn}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=ib}
C {ipin.sym} -400 -280 0 0 {name=p69 lab=en}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 -240 0 0 {name=M1 w=96u l=0.13u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -240 0 1 {name=M2 w=96u l=0.13u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -400 0 1 {name=M3 w=160u l=0.26u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 -400 0 0 {name=M4 w=160u l=0.26u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 0 0 0 {name=M5 w=500u l=0.13u ng=100 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 0 0 1 {name=M6 w=5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -100 0 1 {name=M7 w=10u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -440 0 0 {name=M8 w=2.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -600 0 1 {name=M9 w=60u l=0.26u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -600 0 0 {name=M10 w=60u l=0.26u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -440 0 0 {name=M11 w=0.22u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1120 -360 0 1 {name=R3 w=0.5e-6 l=90e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1000 -440 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 700 -240 3 0 {name=C2 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1580 -300 0 0 {name=C3 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 860 -200 0 1 {name=R1 w=0.5e-6 l=19.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1580 -180 0 0 {name=R2 w=0.5e-6 l=19.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {capa.sym} 300 -210 0 0 {name=C4 m=1 value=5f footprint=1206 device="wire load"}
C {capa.sym} 1640 -440 0 0 {name=C5 m=1 value=10f footprint=1206 device="wire load"}
C {capa.sym} 1820 -480 0 0 {name=C6 m=1 value=10f footprint=1206 device="wire load"}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -480 0 0 {name=M12 w=0.2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -600 0 0 {name=M13 w=25u l=0.26u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -20 0 0 {name=M14 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 80 0 0 {name=M15 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -60 0 0 {name=M16 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -600 0 0 {name=M17 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -20 0 0 {name=M18 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 80 0 0 {name=M19 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C7 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -700 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 150 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 -240 0 0 {name=l3 sig_type=std_logic lab=in}
C {lab_pin.sym} 1720 -470 0 1 {name=l4 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1900 -510 0 1 {name=l5 sig_type=std_logic lab=outn}
C {lab_pin.sym} 0 -130 0 0 {name=l6 sig_type=std_logic lab=ib}
C {lab_pin.sym} 0 30 0 0 {name=l7 sig_type=std_logic lab=en}
C {lab_wire.sym} 1240 -300 0 0 {name=w8 sig_type=std_logic lab=drainp}
C {lab_wire.sym} 1440 -300 0 1 {name=w9 sig_type=std_logic lab=drainn}
C {lab_wire.sym} 1340 -400 0 0 {name=w10 sig_type=std_logic lab=cg}
C {lab_wire.sym} 1290 -160 0 0 {name=w11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1240 -240 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 -400 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 -240 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 -400 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1640 -410 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 -450 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1120 -50 0 0 {name=w18 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1340 0 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 0 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 -100 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 -100 0 1 {name=l22 sig_type=std_logic lab=casc}
C {lab_pin.sym} 660 -60 0 0 {name=l23 sig_type=std_logic lab=enb}
C {lab_pin.sym} 700 -60 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1180 -240 0 0 {name=w25 sig_type=std_logic lab=gatep}
C {lab_pin.sym} 860 -170 0 1 {name=l26 sig_type=std_logic lab=bias}
C {lab_pin.sym} 300 -180 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1560 -240 0 0 {name=w28 sig_type=std_logic lab=gaten}
C {lab_pin.sym} 1580 -330 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 -150 0 0 {name=l30 sig_type=std_logic lab=bias}
C {lab_pin.sym} 420 -600 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 -600 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 -600 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -600 0 0 {name=l34 sig_type=std_logic lab=en}
C {lab_wire.sym} 660 -520 0 0 {name=w35 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 460 -440 0 0 {name=l36 sig_type=std_logic lab=ib}
C {lab_pin.sym} 500 -410 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 -440 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1060 -500 0 0 {name=w39 sig_type=std_logic lab=bias}
C {lab_pin.sym} 860 -410 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 -440 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 -410 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 -330 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -600 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -600 0 0 {name=l45 sig_type=std_logic lab=pgate}
C {lab_wire.sym} 220 -530 0 1 {name=w46 sig_type=std_logic lab=casc}
C {lab_pin.sym} 220 -450 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -480 0 1 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -80 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -20 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 80 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_wire.sym} 300 30 0 0 {name=w52 sig_type=std_logic lab=enb}
C {lab_pin.sym} 460 -80 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 -20 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 80 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 -30 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 540 30 0 0 {name=w57 sig_type=std_logic lab=cg}
