v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS MIRRORS AND TRIM DAC} 0 -900 0 0 0.3 0.3 {}
T {RAMP AND RESET} 2380 -900 0 0 0.3 0.3 {}
T {STROBE RC AND REFERENCE} 3760 -900 0 0 0.3 0.3 {}
T {STROBE COMPARATOR AND GATE} 4980 -900 0 0 0.3 0.3 {}
T {takes ib, 50 uA} 10 -50 0 0 0.2 0.2 {}
T {1:1 to the PMOS side} 270 -158 0 0 0.2 0.2 {}
T {PMOS diode} 130 -758 0 0 0.2 0.2 {}
T {plateau DAC base, 10 units of ib/4} 450 -758 0 0 0.2 0.2 {}
T {tail master, 3/40 of the tail} 2470 -278 0 0 0.2 0.2 {}
T {footer replica, tail density} 2470 -158 0 0 0.2 0.2 {}
T {ramp capacitor, about 1.8 pF} 2615 -290 0 0 0.2 0.2 {}
T {8x MNq, pre-bias at 1/9} 3120 -278 0 0 0.2 0.2 {}
T {replica footer} 3120 -158 0 0 0.2 0.2 {}
T {reset switch, carries the charge current} 2990 -418 0 0 0.2 0.2 {}
T {reset switch, PMOS half} 3290 -418 0 0 0.2 0.2 {}
T {clock inverter} 3550 -578 0 0 0.2 0.2 {}
T {clock inverter} 3550 -365 0 0 0.2 0.2 {}
T {RC on in the high phase, 1% of Rs} 3810 -758 0 0 0.2 0.2 {}
T {strobe RC, about 16 kOhm} 3815 -632 0 0 0.2 0.2 {}
T {strobe RC, about 0.38 pF} 3815 -320 0 0 0.2 0.2 {}
T {strobe RC reset} 4010 -328 0 0 0.2 0.2 {}
T {enable inverter} 4040 -770 0 0 0.2 0.2 {}
T {enable inverter} 4040 -630 0 0 0.2 0.2 {}
T {divider off in power-down} 4590 -758 0 0 0.2 0.2 {}
T {divider, 0.6 vdd} 4595 -530 0 0 0.2 0.2 {}
T {divider, about 23 uA} 4595 -430 0 0 0.2 0.2 {}
T {comparator pair} 5070 -612 0 0 0.2 0.2 {}
T {comparator pair} 5310 -612 0 0 0.2 0.2 {}
T {comparator tail, 1:1 with ib} 5170 -438 0 0 0.2 0.2 {}
T {mirror load, wide for headroom at ss hot} 4825 -758 0 0 0.2 0.2 {}
T {cmp rises once sr passes vref} 5270 -758 0 0 0.2 0.2 {}
T {NAND3 with clkq and bias_ok, squares the edge} 5490 -758 0 0 0.2 0.2 {}
T {holds the strobe low in power-down} 5770 -758 0 0 0.2 0.2 {}
T {NAND3 input, cmp} 5490 -598 0 0 0.2 0.2 {}
T {NAND3 input, bias running} 5490 -478 0 0 0.2 0.2 {}
T {drives the latch clock} 6270 -728 0 0 0.2 0.2 {}
T {drives the latch clock} 6270 -520 0 0 0.2 0.2 {}
T {wire load} 2835 -290 0 0 0.2 0.2 {}
T {wire load} 6435 -510 0 0 0.2 0.2 {}
T {NAND3 input, clkq} 6030 -758 0 0 0.2 0.2 {}
T {NAND3 input, clkq} 5490 -358 0 0 0.2 0.2 {}
T {trim bit 0, 1 unit} 830 -758 0 0 0.2 0.2 {}
T {bit 0 switch} 830 -618 0 0 0.2 0.2 {}
T {bit 0 inverter} 670 -668 0 0 0.2 0.2 {}
T {trim bit 1, 2 units} 1190 -758 0 0 0.2 0.2 {}
T {bit 1 switch} 1190 -618 0 0 0.2 0.2 {}
T {bit 1 inverter} 1030 -668 0 0 0.2 0.2 {}
T {trim bit 2, 4 units} 1550 -758 0 0 0.2 0.2 {}
T {bit 2 switch} 1550 -618 0 0 0.2 0.2 {}
T {bit 2 inverter} 1390 -668 0 0 0.2 0.2 {}
T {trim bit 3, 8 units} 1910 -758 0 0 0.2 0.2 {}
T {bit 3 switch} 1910 -618 0 0 0.2 0.2 {}
T {bit 3 inverter} 1750 -668 0 0 0.2 0.2 {}
T {trim bit 4, 16 units} 2270 -758 0 0 0.2 0.2 {}
T {bit 4 switch} 2270 -618 0 0 0.2 0.2 {}
T {bit 4 inverter} 2110 -668 0 0 0.2 0.2 {}
N 0 -160 100 -160 {lab=ib}
N 100 -160 180 -160 {lab=ib}
N 180 -160 180 -100 {lab=ib}
N 100 -130 100 -160 {lab=ib}
N 140 -100 180 -100 {lab=ib}
N 180 -100 220 -100 {lab=ib}
N 100 -70 100 0 {lab=vss}
N 260 -70 260 0 {lab=vss}
N 260 -130 260 -620 {lab=gp}
N 260 -620 260 -670 {lab=gp}
N 260 -620 340 -620 {lab=gp}
N 340 -620 340 -700 {lab=gp}
N 300 -700 340 -700 {lab=gp}
N 340 -700 370 -700 {lab=gp}
N 370 -700 400 -700 {lab=gp}
N 260 -730 260 -800 {lab=vdd}
N 440 -730 440 -800 {lab=vdd}
N 440 -670 440 -440 {lab=vtail}
N 820 -730 820 -800 {lab=vdd}
N 660 -640 660 -800 {lab=vdd}
N 820 -670 820 -630 {lab=dac0}
N 820 -630 820 -590 {lab=dac0}
N 660 -580 660 -560 {lab=trimb0}
N 660 -560 660 -540 {lab=trimb0}
N 660 -560 720 -560 {lab=trimb0}
N 720 -560 780 -560 {lab=trimb0}
N 620 -610 600 -610 {lab=trim0}
N 600 -610 600 -560 {lab=trim0}
N 600 -560 600 -510 {lab=trim0}
N 600 -510 620 -510 {lab=trim0}
N 600 -560 580 -560 {lab=trim0}
N 820 -530 820 -440 {lab=vtail}
N 1180 -730 1180 -800 {lab=vdd}
N 1020 -640 1020 -800 {lab=vdd}
N 1180 -670 1180 -630 {lab=dac1}
N 1180 -630 1180 -590 {lab=dac1}
N 1020 -580 1020 -560 {lab=trimb1}
N 1020 -560 1020 -540 {lab=trimb1}
N 1020 -560 1080 -560 {lab=trimb1}
N 1080 -560 1140 -560 {lab=trimb1}
N 980 -610 960 -610 {lab=trim1}
N 960 -610 960 -560 {lab=trim1}
N 960 -560 960 -510 {lab=trim1}
N 960 -510 980 -510 {lab=trim1}
N 960 -560 940 -560 {lab=trim1}
N 1180 -530 1180 -440 {lab=vtail}
N 1540 -730 1540 -800 {lab=vdd}
N 1380 -640 1380 -800 {lab=vdd}
N 1540 -670 1540 -630 {lab=dac2}
N 1540 -630 1540 -590 {lab=dac2}
N 1380 -580 1380 -560 {lab=trimb2}
N 1380 -560 1380 -540 {lab=trimb2}
N 1380 -560 1440 -560 {lab=trimb2}
N 1440 -560 1500 -560 {lab=trimb2}
N 1340 -610 1320 -610 {lab=trim2}
N 1320 -610 1320 -560 {lab=trim2}
N 1320 -560 1320 -510 {lab=trim2}
N 1320 -510 1340 -510 {lab=trim2}
N 1320 -560 1300 -560 {lab=trim2}
N 1540 -530 1540 -440 {lab=vtail}
N 1900 -730 1900 -800 {lab=vdd}
N 1740 -640 1740 -800 {lab=vdd}
N 1900 -670 1900 -630 {lab=dac3}
N 1900 -630 1900 -590 {lab=dac3}
N 1740 -580 1740 -560 {lab=trimb3}
N 1740 -560 1740 -540 {lab=trimb3}
N 1740 -560 1800 -560 {lab=trimb3}
N 1800 -560 1860 -560 {lab=trimb3}
N 1700 -610 1680 -610 {lab=trim3}
N 1680 -610 1680 -560 {lab=trim3}
N 1680 -560 1680 -510 {lab=trim3}
N 1680 -510 1700 -510 {lab=trim3}
N 1680 -560 1660 -560 {lab=trim3}
N 1900 -530 1900 -440 {lab=vtail}
N 2260 -730 2260 -800 {lab=vdd}
N 2100 -640 2100 -800 {lab=vdd}
N 2260 -670 2260 -630 {lab=dac4}
N 2260 -630 2260 -590 {lab=dac4}
N 2100 -580 2100 -560 {lab=trimb4}
N 2100 -560 2100 -540 {lab=trimb4}
N 2100 -560 2160 -560 {lab=trimb4}
N 2160 -560 2220 -560 {lab=trimb4}
N 2060 -610 2040 -610 {lab=trim4}
N 2040 -610 2040 -560 {lab=trim4}
N 2040 -560 2040 -510 {lab=trim4}
N 2040 -510 2060 -510 {lab=trim4}
N 2040 -560 2020 -560 {lab=trim4}
N 2260 -530 2260 -440 {lab=vtail}
N 2460 -440 2460 -290 {lab=vtail}
N 2460 -290 2460 -250 {lab=vtail}
N 2460 -290 2400 -290 {lab=vtail}
N 2400 -290 2400 -220 {lab=vtail}
N 2400 -220 2420 -220 {lab=vtail}
N 2460 -190 2460 -160 {lab=fq}
N 2460 -160 2460 -130 {lab=fq}
N 2460 -70 2460 0 {lab=vss}
N 2600 -440 2600 -250 {lab=vtail}
N 2600 -190 2600 0 {lab=vss}
N 2820 -440 2820 -250 {lab=vtail}
N 2820 -190 2820 0 {lab=vss}
N 2980 -390 2980 -440 {lab=vtail}
N 3240 -390 3240 -440 {lab=vtail}
N 2980 -330 2980 -300 {lab=vpre}
N 2980 -300 3040 -300 {lab=vpre}
N 3040 -300 3110 -300 {lab=vpre}
N 3110 -300 3240 -300 {lab=vpre}
N 3240 -300 3240 -330 {lab=vpre}
N 3110 -300 3110 -270 {lab=vpre}
N 3110 -270 3110 -250 {lab=vpre}
N 3110 -270 3050 -270 {lab=vpre}
N 3050 -270 3050 -220 {lab=vpre}
N 3050 -220 3070 -220 {lab=vpre}
N 3110 -190 3110 -160 {lab=fp}
N 3110 -160 3110 -130 {lab=fp}
N 3110 -70 3110 0 {lab=vss}
N 440 -440 820 -440 {lab=vtail}
N 820 -440 1180 -440 {lab=vtail}
N 1180 -440 1540 -440 {lab=vtail}
N 1540 -440 1900 -440 {lab=vtail}
N 1900 -440 2260 -440 {lab=vtail}
N 2260 -440 2460 -440 {lab=vtail}
N 2460 -440 2600 -440 {lab=vtail}
N 2600 -440 2820 -440 {lab=vtail}
N 2820 -440 2980 -440 {lab=vtail}
N 2980 -440 3240 -440 {lab=vtail}
N 3240 -440 3380 -440 {lab=vtail}
N 3540 -550 3540 -800 {lab=vdd}
N 3540 -390 3540 0 {lab=vss}
N 3500 -520 3480 -520 {lab=clkq}
N 3480 -520 3480 -470 {lab=clkq}
N 3480 -470 3480 -420 {lab=clkq}
N 3480 -420 3500 -420 {lab=clkq}
N 3480 -470 3460 -470 {lab=clkq}
N 3540 -490 3540 -470 {lab=clkqb}
N 3540 -470 3540 -450 {lab=clkqb}
N 3540 -470 3640 -470 {lab=clkqb}
N 3800 -730 3800 -800 {lab=vdd}
N 3800 -670 3800 -640 {lab=rtop}
N 3800 -640 3800 -610 {lab=rtop}
N 3800 -550 3800 -340 {lab=sr}
N 3800 -340 3800 -300 {lab=sr}
N 3800 -240 3800 0 {lab=vss}
N 3800 -340 3900 -340 {lab=sr}
N 3900 -340 4000 -340 {lab=sr}
N 4000 -340 4000 -300 {lab=sr}
N 4000 -240 4000 0 {lab=vss}
N 4200 -780 4200 -800 {lab=vdd}
N 4160 -750 4140 -750 {lab=en}
N 4140 -750 4140 -700 {lab=en}
N 4140 -700 4140 -650 {lab=en}
N 4140 -650 4160 -650 {lab=en}
N 4140 -700 4120 -700 {lab=en}
N 4200 -720 4200 -700 {lab=enb}
N 4200 -700 4200 -680 {lab=enb}
N 4200 -700 4370 -700 {lab=enb}
N 4370 -700 4540 -700 {lab=enb}
N 4580 -730 4580 -800 {lab=vdd}
N 4580 -670 4580 -610 {lab=dtop}
N 4580 -610 4580 -550 {lab=dtop}
N 4580 -490 4580 -475 {lab=vref}
N 4580 -475 4580 -460 {lab=vref}
N 4580 -475 4640 -475 {lab=vref}
N 4580 -400 4580 0 {lab=vss}
N 4000 -340 4980 -340 {lab=sr}
N 4980 -340 4980 -540 {lab=sr}
N 4980 -540 5020 -540 {lab=sr}
N 5060 -730 5060 -800 {lab=vdd}
N 5260 -730 5260 -800 {lab=vdd}
N 5100 -700 5160 -700 {lab=cd}
N 5160 -700 5220 -700 {lab=cd}
N 5160 -700 5160 -630 {lab=cd}
N 5160 -630 5110 -630 {lab=cd}
N 5110 -630 5060 -630 {lab=cd}
N 5060 -670 5060 -630 {lab=cd}
N 5060 -630 5060 -570 {lab=cd}
N 5260 -670 5260 -630 {lab=cmp}
N 5260 -630 5260 -570 {lab=cmp}
N 5060 -510 5060 -460 {lab=ct}
N 5060 -460 5110 -460 {lab=ct}
N 5110 -460 5160 -460 {lab=ct}
N 5160 -460 5260 -460 {lab=ct}
N 5260 -460 5260 -510 {lab=ct}
N 5160 -460 5160 -410 {lab=ct}
N 5160 -350 5160 0 {lab=vss}
N 5260 -630 5340 -630 {lab=cmp}
N 5340 -630 5400 -630 {lab=cmp}
N 5440 -700 5400 -700 {lab=cmp}
N 5400 -700 5400 -630 {lab=cmp}
N 5400 -630 5400 -540 {lab=cmp}
N 5400 -540 5440 -540 {lab=cmp}
N 5480 -730 5480 -800 {lab=vdd}
N 5480 -670 5480 -620 {lab=srb}
N 5760 -730 5760 -800 {lab=vdd}
N 5760 -670 5760 -620 {lab=srb}
N 6020 -730 6020 -800 {lab=vdd}
N 6020 -670 6020 -620 {lab=srb}
N 5480 -570 5480 -620 {lab=srb}
N 5480 -620 5760 -620 {lab=srb}
N 5760 -620 6020 -620 {lab=srb}
N 6020 -620 6100 -620 {lab=srb}
N 6100 -620 6180 -620 {lab=srb}
N 5480 -510 5480 -480 {lab=sn}
N 5480 -480 5480 -450 {lab=sn}
N 5480 -390 5480 -360 {lab=sq}
N 5480 -360 5480 -330 {lab=sq}
N 5480 -270 5480 0 {lab=vss}
N 6220 -670 6180 -670 {lab=srb}
N 6180 -670 6180 -620 {lab=srb}
N 6180 -620 6180 -570 {lab=srb}
N 6180 -570 6220 -570 {lab=srb}
N 6260 -700 6260 -800 {lab=vdd}
N 6260 -540 6260 0 {lab=vss}
N 6260 -640 6260 -620 {lab=strobe}
N 6260 -620 6260 -600 {lab=strobe}
N 6260 -620 6420 -620 {lab=strobe}
N 6420 -620 6500 -620 {lab=strobe}
N 6420 -620 6420 -590 {lab=strobe}
N 6420 -530 6420 0 {lab=vss}
N 0 -800 260 -800 {lab=vdd}
N 260 -800 440 -800 {lab=vdd}
N 440 -800 660 -800 {lab=vdd}
N 660 -800 820 -800 {lab=vdd}
N 820 -800 1020 -800 {lab=vdd}
N 1020 -800 1180 -800 {lab=vdd}
N 1180 -800 1380 -800 {lab=vdd}
N 1380 -800 1540 -800 {lab=vdd}
N 1540 -800 1740 -800 {lab=vdd}
N 1740 -800 1900 -800 {lab=vdd}
N 1900 -800 2100 -800 {lab=vdd}
N 2100 -800 2260 -800 {lab=vdd}
N 2260 -800 3540 -800 {lab=vdd}
N 3540 -800 3800 -800 {lab=vdd}
N 3800 -800 4200 -800 {lab=vdd}
N 4200 -800 4580 -800 {lab=vdd}
N 4580 -800 5060 -800 {lab=vdd}
N 5060 -800 5260 -800 {lab=vdd}
N 5260 -800 5480 -800 {lab=vdd}
N 5480 -800 5760 -800 {lab=vdd}
N 5760 -800 6020 -800 {lab=vdd}
N 6020 -800 6260 -800 {lab=vdd}
N 0 0 100 0 {lab=vss}
N 100 0 260 0 {lab=vss}
N 260 0 2460 0 {lab=vss}
N 2460 0 2600 0 {lab=vss}
N 2600 0 2820 0 {lab=vss}
N 2820 0 3110 0 {lab=vss}
N 3110 0 3540 0 {lab=vss}
N 3540 0 3800 0 {lab=vss}
N 3800 0 4000 0 {lab=vss}
N 4000 0 4580 0 {lab=vss}
N 4580 0 5160 0 {lab=vss}
N 5160 0 5480 0 {lab=vss}
N 5480 0 6260 0 {lab=vss}
N 6260 0 6420 0 {lab=vss}
C {iopin.sym} -400 -400 0 0 {name=p127 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p128 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p129 lab=en}
C {ipin.sym} -400 -340 0 0 {name=p130 lab=clkq}
C {ipin.sym} -400 -320 0 0 {name=p131 lab=ib}
C {opin.sym} -400 -300 0 0 {name=p132 lab=vtail}
C {opin.sym} -400 -280 0 0 {name=p133 lab=strobe}
C {ipin.sym} -400 -260 0 0 {name=p134 lab=bias_ok}
C {ipin.sym} -400 -240 0 0 {name=p135 lab=trim0}
C {ipin.sym} -400 -220 0 0 {name=p136 lab=trim1}
C {ipin.sym} -400 -200 0 0 {name=p137 lab=trim2}
C {ipin.sym} -400 -180 0 0 {name=p138 lab=trim3}
C {ipin.sym} -400 -160 0 0 {name=p139 lab=trim4}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -100 0 1 {name=MN0 w=4u l=1u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -100 0 0 {name=MN1 w=4u l=1u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -700 0 1 {name=MP0 w=32u l=1u ng=8 model=sg13_lv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -700 0 0 {name=MP1 w=80u l=1u ng=20 model=sg13_lv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 -220 0 0 {name=MNq w=12u l=0.5u ng=8 model=sg13_lv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 -100 0 0 {name=MNqf w=3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {sg13g2_pr/cap_cmim.sym} 2600 -220 0 0 {name=Cq w=34e-6 l=34e-6 model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3090 -220 0 0 {name=MNp w=96u l=0.5u ng=48 model=sg13_lv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3090 -100 0 0 {name=MNpf w=24u l=0.13u ng=12 model=sg13_lv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2960 -360 0 0 {name=MNr w=16u l=0.13u ng=4 model=sg13_lv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3260 -360 2 0 {name=MPr w=32u l=0.13u ng=8 model=sg13_lv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3520 -520 0 0 {name=MPi w=2u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3520 -420 0 0 {name=MNi w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3780 -700 0 0 {name=MPsw w=4u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {sg13g2_pr/rppd.sym} 3800 -580 0 0 {name=Rs w=0.5u l=31u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 3800 -270 0 0 {name=Cs w=16e-6 l=16e-6 model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3980 -270 0 0 {name=MNs w=2u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 4180 -750 0 0 {name=MPe w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 4180 -650 0 0 {name=MNe w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 4560 -700 0 0 {name=MPd w=2u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {sg13g2_pr/rppd.sym} 4580 -520 0 1 {name=Ra w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 4580 -430 0 1 {name=Rb w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 5040 -540 0 0 {name=MNc1 w=4u l=0.5u ng=2 model=sg13_lv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 5280 -540 0 1 {name=MNc2 w=4u l=0.5u ng=2 model=sg13_lv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 5140 -380 0 0 {name=MNct w=4u l=1u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 5080 -700 0 1 {name=MPc1 w=8u l=0.5u ng=2 model=sg13_lv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 5240 -700 0 0 {name=MPc2 w=8u l=0.5u ng=2 model=sg13_lv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 5460 -700 0 0 {name=MPs1 w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 5740 -700 0 0 {name=MPs1e w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 5460 -540 0 0 {name=MNs1 w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 5460 -420 0 0 {name=MNs1e w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 6240 -670 0 0 {name=MPs2 w=4u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 6240 -570 0 0 {name=MNs2 w=2u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {capa.sym} 2820 -220 0 0 {name=C1 value=20f footprint=1206 device="wire load" m=1}
C {capa.sym} 6420 -560 0 0 {name=C2 value=10f footprint=1206 device="wire load" m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 6000 -700 0 0 {name=MPs1q w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 5460 -300 0 0 {name=MNs1q w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -700 0 0 {name=MPu0 w=8u l=1u ng=2 model=sg13_lv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -560 0 0 {name=MPw0 w=2u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -610 0 0 {name=MPv0 w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -510 0 0 {name=MNv0 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -700 0 0 {name=MPu1 w=16u l=1u ng=4 model=sg13_lv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -560 0 0 {name=MPw1 w=4u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -610 0 0 {name=MPv1 w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -510 0 0 {name=MNv1 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -700 0 0 {name=MPu2 w=32u l=1u ng=8 model=sg13_lv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -560 0 0 {name=MPw2 w=8u l=0.13u ng=2 model=sg13_lv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -610 0 0 {name=MPv2 w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 -510 0 0 {name=MNv2 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 -700 0 0 {name=MPu3 w=64u l=1u ng=16 model=sg13_lv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 -560 0 0 {name=MPw3 w=16u l=0.13u ng=4 model=sg13_lv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 -610 0 0 {name=MPv3 w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 -510 0 0 {name=MNv3 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -700 0 0 {name=MPu4 w=128u l=1u ng=32 model=sg13_lv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -560 0 0 {name=MPw4 w=32u l=0.13u ng=8 model=sg13_lv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -610 0 0 {name=MPv4 w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 -510 0 0 {name=MNv4 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 0 -160 0 0 {name=l1 sig_type=std_logic lab=ib}
C {lab_wire.sym} 370 -700 0 0 {name=w2 sig_type=std_logic lab=gp}
C {lab_pin.sym} 100 -100 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 -100 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 -700 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 -700 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -700 0 0 {name=l7 sig_type=std_logic lab=gp}
C {lab_wire.sym} 820 -630 0 1 {name=w8 sig_type=std_logic lab=dac0}
C {lab_wire.sym} 720 -560 0 0 {name=w9 sig_type=std_logic lab=trimb0}
C {lab_pin.sym} 580 -560 0 0 {name=l10 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 660 -480 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -700 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -560 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 -610 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 -510 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 -700 0 0 {name=l16 sig_type=std_logic lab=gp}
C {lab_wire.sym} 1180 -630 0 1 {name=w17 sig_type=std_logic lab=dac1}
C {lab_wire.sym} 1080 -560 0 0 {name=w18 sig_type=std_logic lab=trimb1}
C {lab_pin.sym} 940 -560 0 0 {name=l19 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 1020 -480 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 -700 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -560 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -610 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -510 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 -700 0 0 {name=l25 sig_type=std_logic lab=gp}
C {lab_wire.sym} 1540 -630 0 1 {name=w26 sig_type=std_logic lab=dac2}
C {lab_wire.sym} 1440 -560 0 0 {name=w27 sig_type=std_logic lab=trimb2}
C {lab_pin.sym} 1300 -560 0 0 {name=l28 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 1380 -480 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 -700 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 -560 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 -610 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 -510 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1860 -700 0 0 {name=l34 sig_type=std_logic lab=gp}
C {lab_wire.sym} 1900 -630 0 1 {name=w35 sig_type=std_logic lab=dac3}
C {lab_wire.sym} 1800 -560 0 0 {name=w36 sig_type=std_logic lab=trimb3}
C {lab_pin.sym} 1660 -560 0 0 {name=l37 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 1740 -480 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 -700 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 -560 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1740 -610 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1740 -510 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 -700 0 0 {name=l43 sig_type=std_logic lab=gp}
C {lab_wire.sym} 2260 -630 0 1 {name=w44 sig_type=std_logic lab=dac4}
C {lab_wire.sym} 2160 -560 0 0 {name=w45 sig_type=std_logic lab=trimb4}
C {lab_pin.sym} 2020 -560 0 0 {name=l46 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 2100 -480 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 -700 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2260 -560 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 -610 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 -510 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2460 -160 0 0 {name=w52 sig_type=std_logic lab=fq}
C {lab_pin.sym} 2420 -100 0 0 {name=l53 sig_type=std_logic lab=en}
C {lab_pin.sym} 2940 -360 0 0 {name=l54 sig_type=std_logic lab=clkqb}
C {lab_pin.sym} 3280 -360 0 1 {name=l55 sig_type=std_logic lab=clkq}
C {lab_wire.sym} 3040 -300 0 0 {name=w56 sig_type=std_logic lab=vpre}
C {lab_wire.sym} 3110 -160 0 0 {name=w57 sig_type=std_logic lab=fp}
C {lab_pin.sym} 3070 -100 0 0 {name=l58 sig_type=std_logic lab=en}
C {lab_pin.sym} 3380 -440 0 1 {name=l59 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 2460 -220 0 1 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2460 -100 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2980 -360 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3240 -360 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3110 -220 0 1 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3110 -100 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3460 -470 0 0 {name=l66 sig_type=std_logic lab=clkq}
C {lab_pin.sym} 3640 -470 0 1 {name=l67 sig_type=std_logic lab=clkqb}
C {lab_pin.sym} 3540 -520 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3540 -420 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3760 -700 0 0 {name=l70 sig_type=std_logic lab=clkqb}
C {lab_wire.sym} 3800 -640 0 0 {name=w71 sig_type=std_logic lab=rtop}
C {lab_wire.sym} 3900 -340 0 0 {name=w72 sig_type=std_logic lab=sr}
C {lab_pin.sym} 3960 -270 0 0 {name=l73 sig_type=std_logic lab=clkqb}
C {lab_pin.sym} 3800 -700 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4000 -270 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4200 -620 0 1 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4120 -700 0 0 {name=l77 sig_type=std_logic lab=en}
C {lab_wire.sym} 4370 -700 0 0 {name=w78 sig_type=std_logic lab=enb}
C {lab_wire.sym} 4580 -610 0 1 {name=w79 sig_type=std_logic lab=dtop}
C {lab_pin.sym} 4640 -475 0 1 {name=l80 sig_type=std_logic lab=vref}
C {lab_pin.sym} 4200 -750 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4200 -650 0 1 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4580 -700 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 5110 -630 0 0 {name=w84 sig_type=std_logic lab=cd}
C {lab_pin.sym} 5300 -540 0 1 {name=l85 sig_type=std_logic lab=vref}
C {lab_wire.sym} 5110 -460 0 0 {name=w86 sig_type=std_logic lab=ct}
C {lab_pin.sym} 5120 -380 0 0 {name=l87 sig_type=std_logic lab=ib}
C {lab_pin.sym} 5060 -540 0 1 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5060 -700 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5260 -700 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5260 -540 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5160 -380 0 1 {name=l92 sig_type=std_logic lab=vss}
C {lab_wire.sym} 5340 -630 0 0 {name=w93 sig_type=std_logic lab=cmp}
C {lab_wire.sym} 6100 -620 0 0 {name=w94 sig_type=std_logic lab=srb}
C {lab_pin.sym} 5720 -700 0 0 {name=l95 sig_type=std_logic lab=bias_ok}
C {lab_pin.sym} 5980 -700 0 0 {name=l96 sig_type=std_logic lab=clkq}
C {lab_wire.sym} 5480 -480 0 0 {name=w97 sig_type=std_logic lab=sn}
C {lab_pin.sym} 5440 -420 0 0 {name=l98 sig_type=std_logic lab=bias_ok}
C {lab_wire.sym} 5480 -360 0 0 {name=w99 sig_type=std_logic lab=sq}
C {lab_pin.sym} 5440 -300 0 0 {name=l100 sig_type=std_logic lab=clkq}
C {lab_pin.sym} 6500 -620 0 1 {name=l101 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 5480 -700 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5760 -700 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6020 -700 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5480 -540 0 1 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5480 -420 0 1 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5480 -300 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6260 -670 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6260 -570 0 1 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 -800 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 0 0 0 {name=l111 sig_type=std_logic lab=vss}
