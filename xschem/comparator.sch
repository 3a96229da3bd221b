v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strobe inverter, 2:1 for even edges} 60 -610 0 0 0.2 0.2 {}
T {drives the reset switches} 60 -310 0 0 0.2 0.2 {}
T {tail switch, 30 mV drop} 360 -610 0 0 0.2 0.2 {}
T {delay: tail turns on after reset lets go} 660 -910 0 0 0.2 0.2 {}
T {same ratio as M1, M2} 960 -910 0 0 0.2 0.2 {}
T {drives the tail gate} 1260 -910 0 0 0.2 0.2 {}
T {same as M2} 1560 -910 0 0 0.2 0.2 {}
T {input pair, Vt sigma 1.1 mV each} 60 -10 0 0 0.2 0.2 {}
T {threshold: 18 % more width on inp} 360 -10 0 0 0.2 0.2 {}
T {same as M4} 660 -10 0 0 0.2 0.2 {}
T {off, balances drain load of M5} 960 -10 0 0 0.2 0.2 {}
T {balances tail kick of M5 into inp} 1260 -10 0 0 0.2 0.2 {}
T {latch PMOS, long: mismatch against input gain} 60 290 0 0 0.2 0.2 {}
T {same as M8} 360 290 0 0 0.2 0.2 {}
T {latch NMOS, Vt sigma 3 mV} 660 290 0 0 0.2 0.2 {}
T {same as M10} 960 290 0 0 0.2 0.2 {}
T {reset while strobe low, small load} 60 590 0 0 0.2 0.2 {}
T {same as M12} 360 590 0 0 0.2 0.2 {}
T {same as M12} 660 590 0 0 0.2 0.2 {}
T {same as M12} 960 590 0 0 0.2 0.2 {}
T {hold latch, NOR} 1360 -310 0 0 0.2 0.2 {}
T {series PMOS} 1360 -10 0 0 0.2 0.2 {}
T {minimum: light, even load on on} 1660 -10 0 0 0.2 0.2 {}
T {holds qb low} 1960 -10 0 0 0.2 0.2 {}
T {mirror of M16} 1360 290 0 0 0.2 0.2 {}
T {mirror of M17} 1360 590 0 0 0.2 0.2 {}
T {minimum: light, even load on op} 1660 590 0 0 0.2 0.2 {}
T {holds q low} 1960 590 0 0 0.2 0.2 {}
T {drives the flip-flop D pin} 2260 -310 0 0 0.2 0.2 {}
T {half of M24} 2260 -10 0 0 0.2 0.2 {}
T {latch to NOR} 1360 -610 0 0 0.2 0.2 {}
T {latch to NOR} 1660 -610 0 0 0.2 0.2 {}
T {strobe line} 1960 -610 0 0 0.2 0.2 {}
T {route to flip-flop} 2260 -610 0 0 0.2 0.2 {}
T {STRONGARM LATCH WITH HOLD} -600 -700 0 0 0.3 0.3 {}
C {iopin.sym} -600 -400 0 0 {name=p0 lab=vdd}
C {iopin.sym} -600 -370 0 0 {name=p1 lab=vss}
C {ipin.sym} -600 -340 0 0 {name=p2 lab=inp}
C {ipin.sym} -600 -310 0 0 {name=p3 lab=inn}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=strobe}
C {opin.sym} -600 -250 0 0 {name=p5 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=M1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=l0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -600 2 0 {name=l1 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 20 -570 0 0 {name=l2 sig_type=std_logic lab=sb}
C {lab_pin.sym} 20 -600 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=M2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l4 sig_type=std_logic lab=sb}
C {lab_pin.sym} -20 -300 2 0 {name=l5 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 20 -270 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -300 0 0 {name=l7 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -600 0 0 {name=M3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -630 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -600 2 0 {name=l9 sig_type=std_logic lab=st}
C {lab_pin.sym} 320 -570 0 0 {name=l10 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 -600 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -900 0 0 {name=M27 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -930 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -900 2 0 {name=l13 sig_type=std_logic lab=sb}
C {lab_pin.sym} 620 -870 0 0 {name=l14 sig_type=std_logic lab=sd}
C {lab_pin.sym} 620 -900 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -900 0 0 {name=M28 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -930 0 0 {name=l16 sig_type=std_logic lab=sd}
C {lab_pin.sym} 880 -900 2 0 {name=l17 sig_type=std_logic lab=sb}
C {lab_pin.sym} 920 -870 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 -900 0 0 {name=l19 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -900 0 0 {name=M29 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -930 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -900 2 0 {name=l21 sig_type=std_logic lab=sd}
C {lab_pin.sym} 1220 -870 0 0 {name=l22 sig_type=std_logic lab=st}
C {lab_pin.sym} 1220 -900 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -900 0 0 {name=M30 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -930 0 0 {name=l24 sig_type=std_logic lab=st}
C {lab_pin.sym} 1480 -900 2 0 {name=l25 sig_type=std_logic lab=sd}
C {lab_pin.sym} 1520 -870 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 -900 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M4 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l28 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 0 2 0 {name=l29 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l30 sig_type=std_logic lab=xp}
C {lab_pin.sym} 20 0 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M5 l=0.5u w=1.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l32 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 0 2 0 {name=l33 sig_type=std_logic lab=inp}
C {lab_pin.sym} 320 30 0 0 {name=l34 sig_type=std_logic lab=xp}
C {lab_pin.sym} 320 0 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M6 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l36 sig_type=std_logic lab=tail}
C {lab_pin.sym} 580 0 2 0 {name=l37 sig_type=std_logic lab=inn}
C {lab_pin.sym} 620 30 0 0 {name=l38 sig_type=std_logic lab=xn}
C {lab_pin.sym} 620 0 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M7 l=0.5u w=1.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l40 sig_type=std_logic lab=tail}
C {lab_pin.sym} 880 0 2 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 30 0 0 {name=l42 sig_type=std_logic lab=xn}
C {lab_pin.sym} 920 0 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M26 l=0.5u w=0.94u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l44 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1180 0 2 0 {name=l45 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1220 30 0 0 {name=l46 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1220 0 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M8 l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l48 sig_type=std_logic lab=xp}
C {lab_pin.sym} -20 300 2 0 {name=l49 sig_type=std_logic lab=on}
C {lab_pin.sym} 20 330 0 0 {name=l50 sig_type=std_logic lab=op}
C {lab_pin.sym} 20 300 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=M9 l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l52 sig_type=std_logic lab=xn}
C {lab_pin.sym} 280 300 2 0 {name=l53 sig_type=std_logic lab=op}
C {lab_pin.sym} 320 330 0 0 {name=l54 sig_type=std_logic lab=on}
C {lab_pin.sym} 320 300 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M10 l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l56 sig_type=std_logic lab=op}
C {lab_pin.sym} 580 300 2 0 {name=l57 sig_type=std_logic lab=on}
C {lab_pin.sym} 620 330 0 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=l59 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=M11 l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l60 sig_type=std_logic lab=on}
C {lab_pin.sym} 880 300 2 0 {name=l61 sig_type=std_logic lab=op}
C {lab_pin.sym} 920 330 0 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 300 0 0 {name=l63 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M12 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l64 sig_type=std_logic lab=xp}
C {lab_pin.sym} -20 600 2 0 {name=l65 sig_type=std_logic lab=sb}
C {lab_pin.sym} 20 630 0 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l67 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=M13 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l68 sig_type=std_logic lab=xn}
C {lab_pin.sym} 280 600 2 0 {name=l69 sig_type=std_logic lab=sb}
C {lab_pin.sym} 320 630 0 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 600 0 0 {name=l71 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M14 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l72 sig_type=std_logic lab=op}
C {lab_pin.sym} 580 600 2 0 {name=l73 sig_type=std_logic lab=sb}
C {lab_pin.sym} 620 630 0 0 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l75 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=M15 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l76 sig_type=std_logic lab=on}
C {lab_pin.sym} 880 600 2 0 {name=l77 sig_type=std_logic lab=sb}
C {lab_pin.sym} 920 630 0 0 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 600 0 0 {name=l79 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -300 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -330 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 -300 2 0 {name=l81 sig_type=std_logic lab=on}
C {lab_pin.sym} 1320 -270 0 0 {name=l82 sig_type=std_logic lab=qa}
C {lab_pin.sym} 1320 -300 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l84 sig_type=std_logic lab=qa}
C {lab_pin.sym} 1280 0 2 0 {name=l85 sig_type=std_logic lab=q}
C {lab_pin.sym} 1320 30 0 0 {name=l86 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1320 0 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M18 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l88 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1580 0 2 0 {name=l89 sig_type=std_logic lab=on}
C {lab_pin.sym} 1620 30 0 0 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l91 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 0 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 0 {name=l92 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1880 0 2 0 {name=l93 sig_type=std_logic lab=q}
C {lab_pin.sym} 1920 30 0 0 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 0 0 0 {name=l95 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 300 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 270 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 300 2 0 {name=l97 sig_type=std_logic lab=op}
C {lab_pin.sym} 1320 330 0 0 {name=l98 sig_type=std_logic lab=qc}
C {lab_pin.sym} 1320 300 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 600 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 570 0 0 {name=l100 sig_type=std_logic lab=qc}
C {lab_pin.sym} 1280 600 2 0 {name=l101 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1320 630 0 0 {name=l102 sig_type=std_logic lab=q}
C {lab_pin.sym} 1320 600 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=M22 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l104 sig_type=std_logic lab=q}
C {lab_pin.sym} 1580 600 2 0 {name=l105 sig_type=std_logic lab=op}
C {lab_pin.sym} 1620 630 0 0 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 600 0 0 {name=l107 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 600 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 570 0 0 {name=l108 sig_type=std_logic lab=q}
C {lab_pin.sym} 1880 600 2 0 {name=l109 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1920 630 0 0 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 600 0 0 {name=l111 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -300 0 0 {name=M24 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -330 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 -300 2 0 {name=l113 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2220 -270 0 0 {name=l114 sig_type=std_logic lab=out}
C {lab_pin.sym} 2220 -300 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 0 {name=l116 sig_type=std_logic lab=out}
C {lab_pin.sym} 2180 0 2 0 {name=l117 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2220 30 0 0 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 0 0 0 {name=l119 sig_type=std_logic lab=vss}
C {capa.sym} 1300 -600 0 0 {name=C1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1300 -630 0 0 {name=l120 sig_type=std_logic lab=op}
C {lab_pin.sym} 1300 -570 0 0 {name=l121 sig_type=std_logic lab=vss}
C {capa.sym} 1600 -600 0 0 {name=C2 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1600 -630 0 0 {name=l122 sig_type=std_logic lab=on}
C {lab_pin.sym} 1600 -570 0 0 {name=l123 sig_type=std_logic lab=vss}
C {capa.sym} 1900 -600 0 0 {name=C3 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1900 -630 0 0 {name=l124 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1900 -570 0 0 {name=l125 sig_type=std_logic lab=vss}
C {capa.sym} 2200 -600 0 0 {name=C4 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 2200 -630 0 0 {name=l126 sig_type=std_logic lab=out}
C {lab_pin.sym} 2200 -570 0 0 {name=l127 sig_type=std_logic lab=vss}
