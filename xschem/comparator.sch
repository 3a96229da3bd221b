v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {STRONGARM LATCH WITH HOLD} 0 -900 0 0 0.3 0.3 {}
T {strobe inverter, 2:1 for even edges} 20 -260 0 0 0.2 0.2 {}
T {drives the reset switches} 20 50 0 0 0.2 0.2 {}
T {delay: tail turns on after reset lets go} 250 -290 0 0 0.2 0.2 {}
T {same ratio as M1, M2} 290 50 0 0 0.2 0.2 {}
T {drives the tail gate} 520 -260 0 0 0.2 0.2 {}
T {same as M2} 520 50 0 0 0.2 0.2 {}
T {strobe line} 295 30 0 0 0.2 0.2 {}
T {tail switch, 30 mV drop} 1190 -710 0 0 0.2 0.2 {}
T {balances tail kick of M5 into inp} 540 -640 0 0 0.2 0.2 {}
T {threshold: 18 % more width on inp} 510 -580 0 0 0.2 0.2 {}
T {input pair, Vt sigma 1.1 mV each} 1004 -605 0 0 0.2 0.2 {}
T {same as M4} 1250 -605 0 0 0.2 0.2 {}
T {off, balances drain load of M5} 1510 -580 0 0 0.2 0.2 {}
T {latch PMOS, long: mismatch against input gain} 660 -467 0 0 0.2 0.2 {}
T {same as M8} 1250 -467 0 0 0.2 0.2 {}
T {latch NMOS, Vt sigma 3 mV} 800 -180 0 0 0.2 0.2 {}
T {same as M10} 1240 -190 0 0 0.2 0.2 {}
T {reset while strobe low, small load} 440 -350 0 0 0.2 0.2 {}
T {same as M12} 680 -205 0 0 0.2 0.2 {}
T {same as M12} 1580 -350 0 0 0.2 0.2 {}
T {same as M12} 1460 -205 0 0 0.2 0.2 {}
T {latch to NOR} 1700 -250 0 0 0.2 0.2 {}
T {hold latch, NOR} 1880 -730 0 0 0.2 0.2 {}
T {series PMOS} 1680 -620 0 0 0.2 0.2 {}
T {minimum: light, even load on on} 1700 -360 0 0 0.2 0.2 {}
T {holds qb low} 2030 -360 0 0 0.2 0.2 {}
T {mirror of M16} 2220 -730 0 0 0.2 0.2 {}
T {mirror of M17} 2500 -620 0 0 0.2 0.2 {}
T {minimum: light, even load on op} 2390 -360 0 0 0.2 0.2 {}
T {holds q low} 2180 -360 0 0 0.2 0.2 {}
T {latch to NOR} 2540 -250 0 0 0.2 0.2 {}
T {drives the flip-flop D pin} 2780 -660 0 0 0.2 0.2 {}
T {half of M24} 2780 -390 0 0 0.2 0.2 {}
T {route to flip-flop} 2860 -450 0 0 0.2 0.2 {}
N 140 -160 120 -160 {lab=strobe}
N 120 -160 120 -90 {lab=strobe}
N 120 -90 120 -20 {lab=strobe}
N 120 -20 140 -20 {lab=strobe}
N 180 -130 180 -90 {lab=sb}
N 180 -90 180 -50 {lab=sb}
N 180 -190 180 -220 {lab=vdd}
N 180 10 180 100 {lab=vss}
N 360 -160 340 -160 {lab=sb}
N 340 -160 340 -90 {lab=sb}
N 340 -90 340 -20 {lab=sb}
N 340 -20 360 -20 {lab=sb}
N 400 -130 400 -90 {lab=sd}
N 400 -90 400 -50 {lab=sd}
N 400 -190 400 -220 {lab=vdd}
N 400 10 400 100 {lab=vss}
N 580 -160 560 -160 {lab=sd}
N 560 -160 560 -90 {lab=sd}
N 560 -90 560 -20 {lab=sd}
N 560 -20 580 -20 {lab=sd}
N 620 -130 620 -90 {lab=st}
N 620 -90 620 -50 {lab=st}
N 620 -190 620 -220 {lab=vdd}
N 620 10 620 100 {lab=vss}
N 0 -90 120 -90 {lab=strobe}
N 180 -90 230 -90 {lab=sb}
N 230 -90 280 -90 {lab=sb}
N 280 -90 340 -90 {lab=sb}
N 400 -90 480 -90 {lab=sd}
N 480 -90 560 -90 {lab=sd}
N 620 -90 680 -90 {lab=st}
N 280 -40 280 -90 {lab=sb}
N 280 20 280 100 {lab=vss}
N 1100 -730 1100 -800 {lab=vdd}
N 1100 -670 1100 -620 {lab=tail}
N 0 -700 620 -700 {lab=inn}
N 660 -670 660 -620 {lab=tail}
N 660 -730 660 -750 {lab=tail}
N 660 -750 740 -750 {lab=tail}
N 740 -750 740 -620 {lab=tail}
N 660 -620 740 -620 {lab=tail}
N 740 -620 780 -620 {lab=tail}
N 780 -620 980 -620 {lab=tail}
N 980 -620 1040 -620 {lab=tail}
N 1040 -620 1100 -620 {lab=tail}
N 1100 -620 1220 -620 {lab=tail}
N 1220 -620 1420 -620 {lab=tail}
N 780 -570 780 -620 {lab=tail}
N 980 -570 980 -620 {lab=tail}
N 1220 -570 1220 -620 {lab=tail}
N 1420 -570 1420 -620 {lab=tail}
N 0 -540 740 -540 {lab=inp}
N 780 -510 780 -480 {lab=xp}
N 980 -510 980 -480 {lab=xp}
N 980 -480 980 -430 {lab=xp}
N 1220 -510 1220 -480 {lab=xn}
N 1220 -480 1220 -430 {lab=xn}
N 1420 -510 1420 -480 {lab=xn}
N 600 -480 780 -480 {lab=xp}
N 780 -480 900 -480 {lab=xp}
N 900 -480 980 -480 {lab=xp}
N 1220 -480 1300 -480 {lab=xn}
N 1300 -480 1420 -480 {lab=xn}
N 1420 -480 1600 -480 {lab=xn}
N 980 -370 980 -350 {lab=op}
N 980 -350 980 -330 {lab=op}
N 980 -330 980 -300 {lab=op}
N 980 -300 980 -290 {lab=op}
N 1220 -370 1220 -330 {lab=on}
N 1220 -330 1220 -310 {lab=on}
N 1220 -310 1220 -300 {lab=on}
N 1220 -300 1220 -290 {lab=on}
N 1020 -400 1040 -400 {lab=on}
N 1040 -400 1040 -310 {lab=on}
N 1040 -310 1040 -260 {lab=on}
N 1040 -260 1020 -260 {lab=on}
N 1180 -400 1160 -400 {lab=op}
N 1160 -400 1160 -350 {lab=op}
N 1160 -350 1160 -260 {lab=op}
N 1160 -260 1180 -260 {lab=op}
N 980 -350 1160 -350 {lab=op}
N 1220 -310 1040 -310 {lab=on}
N 980 -230 980 100 {lab=vss}
N 1220 -230 1220 100 {lab=vss}
N 600 -430 600 -480 {lab=xp}
N 1600 -430 1600 -480 {lab=xn}
N 780 -290 780 -330 {lab=op}
N 780 -330 980 -330 {lab=op}
N 1420 -290 1420 -330 {lab=on}
N 1420 -330 1220 -330 {lab=on}
N 780 -230 780 100 {lab=vss}
N 1420 -230 1420 100 {lab=vss}
N 1420 -330 1680 -330 {lab=on}
N 1680 -330 1760 -330 {lab=on}
N 1680 -270 1680 100 {lab=vss}
N 1780 -700 1760 -700 {lab=on}
N 1760 -700 1760 -400 {lab=on}
N 1760 -400 1780 -400 {lab=on}
N 1820 -730 1820 -800 {lab=vdd}
N 1820 -670 1820 -640 {lab=qa}
N 1820 -640 1820 -610 {lab=qa}
N 1820 -370 1820 100 {lab=vss}
N 2020 -370 2020 100 {lab=vss}
N 2500 -700 2520 -700 {lab=op}
N 2520 -700 2520 -400 {lab=op}
N 2520 -400 2500 -400 {lab=op}
N 2460 -730 2460 -800 {lab=vdd}
N 2460 -670 2460 -640 {lab=qc}
N 2460 -640 2460 -610 {lab=qc}
N 2460 -370 2460 100 {lab=vss}
N 2260 -370 2260 100 {lab=vss}
N 1760 -400 1760 -330 {lab=on}
N 1820 -550 1820 -470 {lab=qb}
N 1820 -470 1820 -430 {lab=qb}
N 2020 -430 2020 -470 {lab=qb}
N 1820 -470 1900 -470 {lab=qb}
N 1900 -470 2020 -470 {lab=qb}
N 2020 -470 2160 -470 {lab=qb}
N 2460 -550 2460 -510 {lab=q}
N 2460 -510 2460 -430 {lab=q}
N 2260 -430 2260 -510 {lab=q}
N 2460 -510 2380 -510 {lab=q}
N 2380 -510 2260 -510 {lab=q}
N 2260 -510 2120 -510 {lab=q}
N 1860 -580 2120 -580 {lab=q}
N 2120 -580 2120 -510 {lab=q}
N 2120 -510 2120 -400 {lab=q}
N 2120 -400 2060 -400 {lab=q}
N 2420 -580 2160 -580 {lab=qb}
N 2160 -580 2160 -470 {lab=qb}
N 2160 -470 2160 -400 {lab=qb}
N 2160 -400 2220 -400 {lab=qb}
N 2520 -400 2520 -330 {lab=op}
N 2520 -270 2520 100 {lab=vss}
N 2760 -630 2760 -800 {lab=vdd}
N 2760 -410 2760 100 {lab=vss}
N 2720 -600 2700 -600 {lab=qb}
N 2700 -600 2700 -520 {lab=qb}
N 2700 -520 2700 -440 {lab=qb}
N 2700 -440 2720 -440 {lab=qb}
N 2700 -520 2660 -520 {lab=qb}
N 2760 -570 2760 -520 {lab=out}
N 2760 -520 2760 -470 {lab=out}
N 2760 -520 2840 -520 {lab=out}
N 2840 -520 2940 -520 {lab=out}
N 2840 -460 2840 100 {lab=vss}
N 0 -800 1100 -800 {lab=vdd}
N 1100 -800 1820 -800 {lab=vdd}
N 1820 -800 2460 -800 {lab=vdd}
N 2460 -800 2760 -800 {lab=vdd}
N 0 100 180 100 {lab=vss}
N 180 100 280 100 {lab=vss}
N 280 100 400 100 {lab=vss}
N 400 100 620 100 {lab=vss}
N 620 100 780 100 {lab=vss}
N 780 100 980 100 {lab=vss}
N 980 100 1220 100 {lab=vss}
N 1220 100 1420 100 {lab=vss}
N 1420 100 1680 100 {lab=vss}
N 1680 100 1820 100 {lab=vss}
N 1820 100 2020 100 {lab=vss}
N 2020 100 2260 100 {lab=vss}
N 2260 100 2460 100 {lab=vss}
N 2460 100 2520 100 {lab=vss}
N 2520 100 2760 100 {lab=vss}
N 2760 100 2840 100 {lab=vss}
C {iopin.sym} -600 -400 0 0 {name=p0 lab=vdd}
C {iopin.sym} -600 -370 0 0 {name=p1 lab=vss}
C {ipin.sym} -600 -340 0 0 {name=p2 lab=inp}
C {ipin.sym} -600 -310 0 0 {name=p3 lab=inn}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=strobe}
C {opin.sym} -600 -250 0 0 {name=p5 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -160 0 0 {name=M1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -20 0 0 {name=M2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -700 0 0 {name=M3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -160 0 0 {name=M27 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -20 0 0 {name=M28 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -160 0 0 {name=M29 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -20 0 0 {name=M30 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -540 0 1 {name=M4 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -540 0 0 {name=M5 l=0.5u w=1.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -540 0 0 {name=M6 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -540 0 1 {name=M7 l=0.5u w=1.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -700 0 0 {name=M26 l=0.5u w=0.94u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -400 0 1 {name=M8 l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=M9 l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -260 0 1 {name=M10 l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -260 0 0 {name=M11 l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -400 0 0 {name=M12 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 -400 0 1 {name=M13 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -260 0 0 {name=M14 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -260 0 1 {name=M15 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -700 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 -580 0 1 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -400 0 0 {name=M18 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 -400 0 1 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 -700 0 1 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 -580 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 -400 0 1 {name=M22 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 -400 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2740 -600 0 0 {name=M24 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 -440 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {capa.sym} 2520 -300 0 0 {name=C1 m=1 value=2f footprint=1206 device="wire load"}
C {capa.sym} 1680 -300 0 0 {name=C2 m=1 value=2f footprint=1206 device="wire load"}
C {capa.sym} 280 -10 0 0 {name=C3 m=1 value=2f footprint=1206 device="wire load"}
C {capa.sym} 2840 -490 0 0 {name=C4 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 -800 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 100 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 -540 0 0 {name=l3 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 -700 0 0 {name=l4 sig_type=std_logic lab=inn}
C {lab_pin.sym} 0 -90 0 0 {name=l5 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 2940 -520 0 1 {name=l6 sig_type=std_logic lab=out}
C {lab_pin.sym} 180 -220 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -160 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -20 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 -220 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 -160 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 -20 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -220 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -160 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -20 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_wire.sym} 230 -90 0 0 {name=w16 sig_type=std_logic lab=sb}
C {lab_wire.sym} 480 -90 0 0 {name=w17 sig_type=std_logic lab=sd}
C {lab_pin.sym} 680 -90 0 1 {name=l18 sig_type=std_logic lab=st}
C {lab_pin.sym} 1060 -700 0 0 {name=l19 sig_type=std_logic lab=st}
C {lab_pin.sym} 1100 -700 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 -700 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 1040 -620 0 0 {name=w22 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1020 -540 0 1 {name=l23 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1180 -540 0 0 {name=l24 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1460 -540 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -540 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 -540 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -540 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -540 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 900 -480 0 0 {name=w30 sig_type=std_logic lab=xp}
C {lab_wire.sym} 1300 -480 0 1 {name=w31 sig_type=std_logic lab=xn}
C {lab_wire.sym} 980 -300 0 0 {name=w32 sig_type=std_logic lab=op}
C {lab_wire.sym} 1220 -300 0 1 {name=w33 sig_type=std_logic lab=on}
C {lab_pin.sym} 980 -400 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -400 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 -260 0 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -260 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 -400 0 0 {name=l38 sig_type=std_logic lab=sb}
C {lab_pin.sym} 600 -400 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 -260 0 0 {name=l40 sig_type=std_logic lab=sb}
C {lab_pin.sym} 780 -260 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1640 -400 0 1 {name=l42 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1600 -400 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 -260 0 1 {name=l44 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1420 -260 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 -370 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 -370 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 -700 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 -580 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 -400 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 -400 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2460 -700 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2460 -580 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2460 -400 0 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 -400 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1820 -640 0 1 {name=w56 sig_type=std_logic lab=qa}
C {lab_wire.sym} 2460 -640 0 0 {name=w57 sig_type=std_logic lab=qc}
C {lab_wire.sym} 1900 -470 0 0 {name=w58 sig_type=std_logic lab=qb}
C {lab_wire.sym} 2380 -510 0 0 {name=w59 sig_type=std_logic lab=q}
C {lab_pin.sym} 2520 -330 0 1 {name=l60 sig_type=std_logic lab=op}
C {lab_pin.sym} 2660 -520 0 0 {name=l61 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2760 -600 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2760 -440 0 1 {name=l63 sig_type=std_logic lab=vss}
