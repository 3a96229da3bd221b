v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {common gate, gm+gmb 20 mS at 2 mA} 40 -70 0 0 0.2 0.2 {}
T {The drain load is Ld alone, whose own loss gives about 400 ohm at 2 nH, so the
loaded Q is near 9 and the drain rejects 2.4 and 5.8 GHz by about 5 dB more than
a 4 nH coil with rppd. The MIM corners move the drain tuning by up to 5%, which
the gain rows cover. Ld is the ld parameter of the chain.} -400 -600 0 0 0.2 0.2 {}
T {cascode, L 0.26 for low Vgs at 1.08 V} 340 -70 0 0 0.2 0.2 {}
T {replica diode, one M1 finger} 640 -70 0 0 0.2 0.2 {}
T {replica of the Ls DC drop} 940 -70 0 0 0.2 0.2 {}
T {filters diode noise} 40 190 0 0 0.2 0.2 {}
T {gate bypass, 16 ohm at 4 GHz} 340 190 0 0 0.2 0.2 {}
T {en filter, 10 ns} 640 190 0 0 0.2 0.2 {}
T {cascode gate bypass} 940 190 0 0 0.2 0.2 {}
T {tunes the 2 nH Ld near 4.05 GHz, returned to vdd} 340 450 0 0 0.2 0.2 {}
T {wire load} 640 450 0 0 0.2 0.2 {}
T {wire load} 940 450 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=en}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=rf_in}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=out}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=ib}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 w=80u l=0.13u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p7 lab=cas}
C {lab_pin.sym} -20 0 0 0 {name=p8 lab=gate}
C {lab_pin.sym} 20 30 0 1 {name=p9 lab=rf_in}
C {lab_pin.sym} 20 0 0 1 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 w=80u l=0.26u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=p11 lab=out}
C {lab_pin.sym} 280 0 0 0 {name=p12 lab=casg}
C {lab_pin.sym} 320 30 0 1 {name=p13 lab=cas}
C {lab_pin.sym} 320 0 0 1 {name=p14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=p15 lab=ib}
C {lab_pin.sym} 580 0 0 0 {name=p16 lab=ib}
C {lab_pin.sym} 620 30 0 1 {name=p17 lab=rep}
C {lab_pin.sym} 620 0 0 1 {name=p18 lab=vss}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R1 w=1e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=p19 lab=rep}
C {lab_pin.sym} 900 30 0 0 {name=p20 lab=vss}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=R2 w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 230 0 0 {name=p21 lab=ib}
C {lab_pin.sym} 0 290 0 0 {name=p22 lab=gate}
C {sg13g2_pr/cap_cmim.sym} 300 260 0 0 {name=C1 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 230 0 0 {name=p23 lab=gate}
C {lab_pin.sym} 300 290 0 0 {name=p24 lab=vss}
C {sg13g2_pr/rppd.sym} 600 260 0 0 {name=R3 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 230 0 0 {name=p25 lab=en}
C {lab_pin.sym} 600 290 0 0 {name=p26 lab=casg}
C {sg13g2_pr/cap_cmim.sym} 900 260 0 0 {name=C2 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 230 0 0 {name=p27 lab=casg}
C {lab_pin.sym} 900 290 0 0 {name=p28 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 520 0 0 {name=C3 model=cap_cmim w=19.6e-6 l=19.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 490 0 0 {name=p31 lab=out}
C {lab_pin.sym} 300 550 0 0 {name=p32 lab=vdd}
C {capa.sym} 600 520 0 0 {name=C4 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 600 490 0 0 {name=p33 lab=rf_in}
C {lab_pin.sym} 600 550 0 0 {name=p34 lab=vss}
C {capa.sym} 900 520 0 0 {name=C5 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 900 490 0 0 {name=p35 lab=out}
C {lab_pin.sym} 900 550 0 0 {name=p36 lab=vss}
