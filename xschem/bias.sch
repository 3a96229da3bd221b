v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ENABLE AND START-UP} 0 -680 0 0 0.3 0.3 {}
T {CONSTANT-GM REFERENCE} 1120 -680 0 0 0.3 0.3 {}
T {MIRROR OUTPUTS} 1940 -680 0 0 0.3 0.3 {}
T {BIAS-GOOD DETECTOR} 2880 -680 0 0 0.3 0.3 {}
T {enable inverter} 200 -330 0 0 0.2 0.2 {}
T {weak pull-up, about 1 uA} 620 -520 0 0 0.2 0.2 {}
T {releases start-up once running} 610 0 0 0 0.2 0.2 {}
T {holds start-up off in power-down} 390 20 0 0 0.2 0.2 {}
T {kicks current into the diode} 680 -300 0 0 0.2 0.2 {}
T {wire load} 850 -125 0 0 0.2 0.2 {}
T {off: diode gate to vss} 970 0 0 0 0.2 0.2 {}
T {mirror, L 1u for rout} 1040 -530 0 0 0.2 0.2 {}
T {diode} 1420 -520 0 0 0.2 0.2 {}
T {unit diode, Vov near 0.2 V} 1175 0 0 0 0.2 0.2 {}
T {off: mirror gates to vdd} 1520 -520 0 0 0.2 0.2 {}
T {gate follows vdd ripple} 1760 -400 0 0 0.2 0.2 {}
T {wire load} 1910 -315 0 0 0.2 0.2 {}
T {50 uA to lna} 2030 -420 0 0 0.2 0.2 {}
T {50 uA to s2d} 2250 -420 0 0 0.2 0.2 {}
T {50 uA to quench} 2470 -420 0 0 0.2 0.2 {}
T {50 uA to envdet} 2690 -420 0 0 0.2 0.2 {}
T {bias-good pull-up, about 1 uA} 2960 -520 0 0 0.2 0.2 {}
T {sinks Iref/4 against the pull-up} 2960 0 0 0 0.2 0.2 {}
T {NOR of bdet and enb} 3180 -520 0 0 0.2 0.2 {}
T {NOR pull-downs} 3180 0 0 0 0.2 0.2 {}
N 180 -490 180 -560 {lab=vdd}
N 180 -30 180 160 {lab=vss}
N 20 -260 100 -260 {lab=en}
N 140 -460 100 -460 {lab=en}
N 100 -460 100 -260 {lab=en}
N 100 -260 100 -60 {lab=en}
N 100 -60 140 -60 {lab=en}
N 180 -430 180 -260 {lab=enb}
N 180 -260 180 -90 {lab=enb}
N 180 -260 240 -260 {lab=enb}
N 240 -260 300 -260 {lab=enb}
N 300 -260 300 -460 {lab=enb}
N 300 -460 560 -460 {lab=enb}
N 300 -260 300 -60 {lab=enb}
N 300 -60 340 -60 {lab=enb}
N 600 -490 600 -560 {lab=vdd}
N 600 -430 600 -340 {lab=su}
N 600 -340 600 -260 {lab=su}
N 600 -260 600 -120 {lab=su}
N 600 -120 600 -90 {lab=su}
N 600 -30 600 160 {lab=vss}
N 380 -90 380 -120 {lab=su}
N 380 -120 600 -120 {lab=su}
N 380 -30 380 160 {lab=vss}
N 640 -60 700 -60 {lab=nb}
N 700 -160 800 -160 {lab=nb}
N 800 -160 900 -160 {lab=nb}
N 900 -160 960 -160 {lab=nb}
N 960 -160 1160 -160 {lab=nb}
N 600 -260 860 -260 {lab=su}
N 900 -290 900 -330 {lab=pb}
N 900 -230 900 -160 {lab=nb}
N 960 -90 960 -160 {lab=nb}
N 960 -30 960 160 {lab=vss}
N 1160 -490 1160 -560 {lab=vdd}
N 1400 -490 1400 -560 {lab=vdd}
N 1200 -460 1280 -460 {lab=pb}
N 1280 -460 1360 -460 {lab=pb}
N 1280 -460 1280 -400 {lab=pb}
N 1280 -400 1400 -400 {lab=pb}
N 1400 -430 1400 -400 {lab=pb}
N 1400 -400 1400 -340 {lab=pb}
N 1400 -340 1400 -240 {lab=pb}
N 1400 -240 1400 -90 {lab=pb}
N 1160 -430 1160 -300 {lab=nb}
N 1160 -300 1160 -160 {lab=nb}
N 1160 -160 1160 -120 {lab=nb}
N 1160 -120 1160 -90 {lab=nb}
N 1160 -120 1280 -120 {lab=nb}
N 1280 -120 1280 -60 {lab=nb}
N 1200 -60 1280 -60 {lab=nb}
N 1280 -60 1360 -60 {lab=nb}
N 1160 -30 1160 160 {lab=vss}
N 1400 -30 1400 0 {lab=ns}
N 1400 0 1400 30 {lab=ns}
N 1400 90 1400 160 {lab=vss}
N 1580 -490 1580 -560 {lab=vdd}
N 1580 -430 1580 -340 {lab=pb}
N 1740 -490 1740 -560 {lab=vdd}
N 1740 -430 1740 -340 {lab=pb}
N 2020 -490 2020 -560 {lab=vdd}
N 1980 -460 1960 -460 {lab=pb}
N 1960 -460 1960 -340 {lab=pb}
N 2020 -430 2020 -390 {lab=ib_lna}
N 2240 -490 2240 -560 {lab=vdd}
N 2200 -460 2180 -460 {lab=pb}
N 2180 -460 2180 -340 {lab=pb}
N 2240 -430 2240 -390 {lab=ib_s2d}
N 2460 -490 2460 -560 {lab=vdd}
N 2420 -460 2400 -460 {lab=pb}
N 2400 -460 2400 -340 {lab=pb}
N 2460 -430 2460 -390 {lab=ib_quench}
N 2680 -490 2680 -560 {lab=vdd}
N 2640 -460 2620 -460 {lab=pb}
N 2620 -460 2620 -340 {lab=pb}
N 2680 -430 2680 -390 {lab=ib_det}
N 1400 -340 1580 -340 {lab=pb}
N 1580 -340 1740 -340 {lab=pb}
N 1740 -340 1840 -340 {lab=pb}
N 1840 -340 1960 -340 {lab=pb}
N 1960 -340 2180 -340 {lab=pb}
N 2180 -340 2400 -340 {lab=pb}
N 2400 -340 2620 -340 {lab=pb}
N 2940 -490 2940 -560 {lab=vdd}
N 2940 -430 2940 -260 {lab=bdet}
N 2940 -260 2940 -90 {lab=bdet}
N 2940 -260 2990 -260 {lab=bdet}
N 2990 -260 3040 -260 {lab=bdet}
N 2940 -30 2940 30 {lab=bsrc}
N 2940 90 2940 160 {lab=vss}
N 3120 -460 3040 -460 {lab=bdet}
N 3040 -460 3040 -260 {lab=bdet}
N 3040 -260 3040 -60 {lab=bdet}
N 3040 -60 3120 -60 {lab=bdet}
N 3160 -490 3160 -560 {lab=vdd}
N 3160 -430 3160 -400 {lab=nor}
N 3160 -400 3160 -370 {lab=nor}
N 3160 -310 3160 -200 {lab=bias_ok}
N 3160 -200 3160 -90 {lab=bias_ok}
N 3160 -200 3360 -200 {lab=bias_ok}
N 3360 -200 3360 -90 {lab=bias_ok}
N 3360 -200 3460 -200 {lab=bias_ok}
N 3160 -30 3160 160 {lab=vss}
N 3360 -30 3360 160 {lab=vss}
N 0 -560 180 -560 {lab=vdd}
N 180 -560 600 -560 {lab=vdd}
N 600 -560 1160 -560 {lab=vdd}
N 1160 -560 1400 -560 {lab=vdd}
N 1400 -560 1580 -560 {lab=vdd}
N 1580 -560 1740 -560 {lab=vdd}
N 1740 -560 2020 -560 {lab=vdd}
N 2020 -560 2240 -560 {lab=vdd}
N 2240 -560 2460 -560 {lab=vdd}
N 2460 -560 2680 -560 {lab=vdd}
N 2680 -560 2940 -560 {lab=vdd}
N 2940 -560 3160 -560 {lab=vdd}
N 0 160 180 160 {lab=vss}
N 180 160 380 160 {lab=vss}
N 380 160 600 160 {lab=vss}
N 600 160 960 160 {lab=vss}
N 960 160 1160 160 {lab=vss}
N 1160 160 1400 160 {lab=vss}
N 1400 160 2940 160 {lab=vss}
N 2940 160 3160 160 {lab=vss}
N 3160 160 3360 160 {lab=vss}
N 700 -60 700 -110 {lab=nb}
N 700 -110 700 -160 {lab=nb}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=en}
C {opin.sym} -400 -340 0 0 {name=p4 lab=ib_lna}
C {opin.sym} -400 -320 0 0 {name=p5 lab=ib_s2d}
C {opin.sym} -400 -300 0 0 {name=p6 lab=ib_quench}
C {opin.sym} -400 -280 0 0 {name=p7 lab=ib_det}
C {opin.sym} -400 -260 0 0 {name=p8 lab=bias_ok}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -60 0 1 {name=MN1 w=4u l=1u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 -60 0 0 {name=MN2 w=16u l=1u ng=4 K = 4 against MN1 model=sg13_lv_nmos spiceprefix=X m=1}
C {sg13g2_pr/rppd.sym} 1400 60 0 0 {name=R1 w=1u l=10u sets gm = 1/R, 50 uA model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -460 0 1 {name=MP1 w=8u l=1u ng=2 model=sg13_lv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -460 0 0 {name=MP2 w=8u l=1u ng=2 model=sg13_lv_pmos spiceprefix=X m=1}
C {sg13g2_pr/cap_cmim.sym} 1740 -460 2 1 {name=C1 w=15e-6 l=15e-6 model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -460 0 0 {name=MP3 w=8u l=1u ng=2 model=sg13_lv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 -460 0 0 {name=MP4 w=8u l=1u ng=2 model=sg13_lv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 -460 0 0 {name=MP5 w=8u l=1u ng=2 model=sg13_lv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 -460 0 0 {name=MP6 w=8u l=1u ng=2 model=sg13_lv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -460 0 0 {name=MP7 w=1u l=0.13u model=sg13_lv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -60 0 0 {name=MN7 w=0.5u l=0.13u model=sg13_lv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -460 0 0 {name=MP8 w=1u l=0.13u model=sg13_lv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -60 0 0 {name=MN8 w=1u l=0.13u model=sg13_lv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -460 0 0 {name=MP9 w=0.5u l=10u model=sg13_lv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -60 0 1 {name=MN9 w=2u l=0.5u model=sg13_lv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -60 0 0 {name=MN10 w=0.5u l=0.13u model=sg13_lv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -260 0 0 {name=MN11 w=1u l=0.13u model=sg13_lv_nmos spiceprefix=X m=1}
C {capa.sym} 1840 -310 0 0 {name=C2 value=10f footprint=1206 device="wire load" m=1}
C {capa.sym} 800 -130 0 0 {name=C3 value=10f footprint=1206 device="wire load" m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2920 -460 0 0 {name=MP14 w=0.5u l=10u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2920 -60 0 0 {name=MN14 w=1u l=1u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3140 -460 0 0 {name=MP12 w=2u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3140 -340 0 0 {name=MP13 w=2u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 -60 0 0 {name=MN12 w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3340 -60 0 0 {name=MN13 w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 180 -460 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -60 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -260 0 0 {name=l3 sig_type=std_logic lab=en}
C {lab_wire.sym} 240 -260 0 0 {name=w4 sig_type=std_logic lab=enb}
C {lab_pin.sym} 600 -460 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 600 -340 0 1 {name=w6 sig_type=std_logic lab=su}
C {lab_pin.sym} 600 -60 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 -60 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_wire.sym} 700 -110 0 1 {name=w9 sig_type=std_logic lab=nb}
C {lab_pin.sym} 900 -330 0 1 {name=l10 sig_type=std_logic lab=pb}
C {lab_pin.sym} 900 -260 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 -100 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 -60 0 0 {name=l13 sig_type=std_logic lab=enb}
C {lab_pin.sym} 960 -60 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 -460 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 -460 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 1400 -240 0 1 {name=w17 sig_type=std_logic lab=pb}
C {lab_wire.sym} 1160 -300 0 0 {name=w18 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1160 -60 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 -60 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1400 0 0 1 {name=w21 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1540 -460 0 0 {name=l22 sig_type=std_logic lab=en}
C {lab_pin.sym} 1580 -460 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1840 -280 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 -460 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 -390 0 1 {name=l26 sig_type=std_logic lab=ib_lna}
C {lab_pin.sym} 2240 -460 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2240 -390 0 1 {name=l28 sig_type=std_logic lab=ib_s2d}
C {lab_pin.sym} 2460 -460 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2460 -390 0 1 {name=l30 sig_type=std_logic lab=ib_quench}
C {lab_pin.sym} 2680 -460 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 -390 0 1 {name=l32 sig_type=std_logic lab=ib_det}
C {lab_pin.sym} 2900 -460 0 0 {name=l33 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2940 -460 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 2990 -260 0 0 {name=w35 sig_type=std_logic lab=bdet}
C {lab_pin.sym} 2900 -60 0 0 {name=l36 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2940 -60 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3160 -460 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 3160 -400 0 1 {name=w39 sig_type=std_logic lab=nor}
C {lab_pin.sym} 3120 -340 0 0 {name=l40 sig_type=std_logic lab=enb}
C {lab_pin.sym} 3160 -340 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3460 -200 0 1 {name=l42 sig_type=std_logic lab=bias_ok}
C {lab_pin.sym} 3160 -60 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3320 -60 0 0 {name=l44 sig_type=std_logic lab=enb}
C {lab_pin.sym} 3360 -60 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 -560 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 160 0 0 {name=l47 sig_type=std_logic lab=vss}
T {holds bdet high in power-down} 2730 -418 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2780 -360 0 0 {name=MP15 w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 2800 -390 0 1 {name=l901 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2760 -360 0 0 {name=l902 sig_type=std_logic lab=en}
C {lab_pin.sym} 2800 -330 0 1 {name=l903 sig_type=std_logic lab=bdet}
C {lab_pin.sym} 2800 -360 0 1 {name=l904 sig_type=std_logic lab=vdd}
T {SUPPLY SENSE} 3520 -680 0 0 0.3 0.3 {}
T {supply gate, off below Vsg + Vtn:} 2960 100 0 0 0.2 0.2 {}
T {0.94 V ss cold, 0.69 V tt} 2960 120 0 0 0.2 0.2 {}
T {diode, Vsg near Vtp} 3640 -500 0 0 0.2 0.2 {}
T {vsen = vdd - Vsg} 3640 -250 0 0 0.2 0.2 {}
T {sinks Iref/32, L 4u} 3640 0 0 0 0.2 0.2 {}
N 3160 -560 3620 -560 {lab=vdd}
N 3360 160 3620 160 {lab=vss}
N 3620 -490 3620 -560 {lab=vdd}
N 3580 -460 3580 -400 {lab=vsen}
N 3580 -400 3620 -400 {lab=vsen}
N 3620 -430 3620 -400 {lab=vsen}
N 3620 -400 3620 -90 {lab=vsen}
N 3620 -30 3620 160 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -460 0 0 {name=MP16 w=4u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -60 0 0 {name=MN16 w=0.5u l=4u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2920 60 0 0 {name=MN17 w=4u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 3620 -460 0 1 {name=l905 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3580 -60 0 0 {name=l906 sig_type=std_logic lab=nb}
C {lab_pin.sym} 3620 -60 0 1 {name=l907 sig_type=std_logic lab=vss}
C {lab_wire.sym} 3620 -250 0 1 {name=w908 sig_type=std_logic lab=vsen}
C {lab_pin.sym} 2900 60 0 0 {name=l909 sig_type=std_logic lab=vsen}
C {lab_pin.sym} 2940 60 0 1 {name=l910 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2940 0 0 1 {name=w911 sig_type=std_logic lab=bsrc}
