v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -36 -6 0 0 0.3 0.3 {}
T {@name} 135 -82 0 0 0.2 0.2 {}
P 4 5 130 -70 -130 -70 -130 70 130 70 130 -70 {}
B 5 147.5 -62.5 152.5 -57.5 {name=vdd dir=inout}
L 7 130 -60 150 -60 {}
T {vdd} 125 -64 0 1 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=vss dir=inout}
L 7 130 -40 150 -40 {}
T {vss} 125 -44 0 1 0.2 0.2 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=en dir=in}
L 4 -150 -60 -130 -60 {}
T {en} -125 -64 0 0 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=ib_lna dir=out}
L 4 130 -20 150 -20 {}
T {ib_lna} 125 -24 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=ib_s2d dir=out}
L 4 130 0 150 0 {}
T {ib_s2d} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=ib_quench dir=out}
L 4 130 20 150 20 {}
T {ib_quench} 125 16 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=ib_det dir=out}
L 4 130 40 150 40 {}
T {ib_det} 125 36 0 1 0.2 0.2 {}
B 5 147.5 57.5 152.5 62.5 {name=bias_ok dir=out}
L 4 130 60 150 60 {}
T {bias_ok} 125 56 0 1 0.2 0.2 {}
