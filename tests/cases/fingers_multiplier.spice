.subckt cell d g s b
X0 d g s b sg13_lv_nmos ad=0.4p pd=2.4u as=0.6p ps=3.0u w=2u l=0.13u m=2
.ends
