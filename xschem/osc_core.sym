v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -54 -6 0 0 0.3 0.3 {}
T {@name} 135 -132 0 0 0.2 0.2 {}
P 4 5 130 -120 -130 -120 -130 120 130 120 130 -120 {}
B 5 147.5 -112.5 152.5 -107.5 {name=vdd dir=inout}
L 7 130 -110 150 -110 {}
T {vdd} 125 -114 0 1 0.2 0.2 {}
B 5 147.5 -92.5 152.5 -87.5 {name=vss dir=inout}
L 7 130 -90 150 -90 {}
T {vss} 125 -94 0 1 0.2 0.2 {}
B 5 147.5 -72.5 152.5 -67.5 {name=tp dir=inout}
L 7 130 -70 150 -70 {}
T {tp} 125 -74 0 1 0.2 0.2 {}
B 5 147.5 -52.5 152.5 -47.5 {name=tn dir=inout}
L 7 130 -50 150 -50 {}
T {tn} 125 -54 0 1 0.2 0.2 {}
B 5 -152.5 -112.5 -147.5 -107.5 {name=vtail dir=in}
L 4 -150 -110 -130 -110 {}
T {vtail} -125 -114 0 0 0.2 0.2 {}
B 5 -152.5 -92.5 -147.5 -87.5 {name=en dir=in}
L 4 -150 -90 -130 -90 {}
T {en} -125 -94 0 0 0.2 0.2 {}
B 5 -152.5 -72.5 -147.5 -67.5 {name=b0 dir=in}
L 4 -150 -70 -130 -70 {}
T {b0} -125 -74 0 0 0.2 0.2 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=b1 dir=in}
L 4 -150 -50 -130 -50 {}
T {b1} -125 -54 0 0 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=b2 dir=in}
L 4 -150 -30 -130 -30 {}
T {b2} -125 -34 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=t1 dir=in}
L 4 -150 -10 -130 -10 {}
T {t1} -125 -14 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=t2 dir=in}
L 4 -150 10 -130 10 {}
T {t2} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=t3 dir=in}
L 4 -150 30 -130 30 {}
T {t3} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=t4 dir=in}
L 4 -150 50 -130 50 {}
T {t4} -125 46 0 0 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=t5 dir=in}
L 4 -150 70 -130 70 {}
T {t5} -125 66 0 0 0.2 0.2 {}
B 5 -152.5 87.5 -147.5 92.5 {name=t6 dir=in}
L 4 -150 90 -130 90 {}
T {t6} -125 86 0 0 0.2 0.2 {}
B 5 -152.5 107.5 -147.5 112.5 {name=t7 dir=in}
L 4 -150 110 -130 110 {}
T {t7} -125 106 0 0 0.2 0.2 {}
