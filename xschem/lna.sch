v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {common gate, gm+gmb 20 mS at 2 mA} 690 -110 0 0 0.2 0.2 {}
T {cascode, L 0.26 for low Vgs at 1.08 V} 690 -270 0 0 0.2 0.2 {}
T {tunes the 2 nH Ld near 4.05 GHz, returned to vdd} 780 -470 0 0 0.2 0.2 {}
T {wire load} 980 -250 0 0 0.2 0.2 {}
T {wire load} 320 175 0 0 0.2 0.2 {}
T {replica diode, one M1 finger} 300 -50 0 0 0.2 0.2 {}
T {replica of the Ls DC drop} 250 50 0 0 0.2 0.2 {}
T {filters diode noise} 300 -170 0 0 0.2 0.2 {}
T {gate bypass, 16 ohm at 4 GHz} 430 20 0 0 0.2 0.2 {}
T {en filter, 10 ns} 300 -350 0 0 0.2 0.2 {}
T {cascode gate bypass} 430 -150 0 0 0.2 0.2 {}
T {The drain load is Ld alone, whose own loss gives about 400 ohm at 2 nH, so the
loaded Q is near 9 and the drain rejects 2.4 and 5.8 GHz by about 5 dB more than
a 4 nH coil with rppd. The MIM corners move the drain tuning by up to 5%, which
the gain rows cover. Ld is the ld parameter of the chain.} 0 -640 0 0 0.2 0.2 {}
N 0 -500 760 -500 {lab=vdd}
N 0 200 300 200 {lab=vss}
N 300 200 960 200 {lab=vss}
N 620 -230 620 -180 {lab=cas}
N 620 -180 620 -130 {lab=cas}
N 620 -70 620 100 {lab=rf_in}
N 620 100 300 100 {lab=rf_in}
N 300 100 0 100 {lab=rf_in}
N 620 -290 620 -380 {lab=out}
N 620 -380 760 -380 {lab=out}
N 760 -380 960 -380 {lab=out}
N 960 -380 1100 -380 {lab=out}
N 760 -470 760 -500 {lab=vdd}
N 760 -410 760 -380 {lab=out}
N 960 -330 960 -380 {lab=out}
N 960 -270 960 200 {lab=vss}
N 300 160 300 200 {lab=vss}
N 0 -190 160 -190 {lab=ib}
N 160 -190 220 -190 {lab=ib}
N 220 -190 400 -190 {lab=ib}
N 220 -90 220 -190 {lab=ib}
N 180 -60 160 -60 {lab=ib}
N 160 -60 160 -190 {lab=ib}
N 220 -30 220 -10 {lab=rep}
N 220 -10 220 0 {lab=rep}
N 400 -160 400 -190 {lab=ib}
N 400 -100 460 -100 {lab=gate}
N 460 -100 500 -100 {lab=gate}
N 500 -100 580 -100 {lab=gate}
N 500 -70 500 -100 {lab=gate}
N 0 -330 400 -330 {lab=en}
N 400 -270 400 -260 {lab=casg}
N 400 -260 460 -260 {lab=casg}
N 460 -260 500 -260 {lab=casg}
N 500 -260 580 -260 {lab=casg}
N 500 -230 500 -260 {lab=casg}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=en}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=rf_in}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=out}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=ib}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=M1 w=80u l=0.13u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -260 0 0 {name=M2 w=80u l=0.26u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -60 0 0 {name=M3 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 220 30 0 1 {name=R1 w=1e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 400 -130 0 1 {name=R2 w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 500 -40 0 0 {name=C1 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 400 -300 0 1 {name=R3 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 500 -200 0 0 {name=C2 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 760 -440 2 0 {name=C3 model=cap_cmim w=19.6e-6 l=19.6e-6 m=1 spiceprefix=X}
C {capa.sym} 300 130 0 0 {name=C4 m=1 value=10f footprint=1206 device="wire load"}
C {capa.sym} 960 -300 0 0 {name=C5 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 -500 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 200 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 -330 0 0 {name=l3 sig_type=std_logic lab=en}
C {lab_pin.sym} 0 100 0 0 {name=l4 sig_type=std_logic lab=rf_in}
C {lab_pin.sym} 1100 -380 0 1 {name=l5 sig_type=std_logic lab=out}
C {lab_pin.sym} 0 -190 0 0 {name=l6 sig_type=std_logic lab=ib}
C {lab_wire.sym} 620 -180 0 1 {name=w7 sig_type=std_logic lab=cas}
C {lab_pin.sym} 620 -100 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -260 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_wire.sym} 220 -10 0 1 {name=w10 sig_type=std_logic lab=rep}
C {lab_pin.sym} 220 -60 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 60 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_wire.sym} 460 -100 0 0 {name=w13 sig_type=std_logic lab=gate}
C {lab_pin.sym} 500 -10 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_wire.sym} 460 -260 0 0 {name=w15 sig_type=std_logic lab=casg}
C {lab_pin.sym} 500 -170 0 1 {name=l16 sig_type=std_logic lab=vss}
