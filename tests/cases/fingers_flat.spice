* three fingers of one device, one drawn source-first, and one finger of another

.subckt cell d g s b
X0 d g s b sg13_lv_nmos ad=0.4p pd=2.4u as=0.6p ps=3.0u w=2u l=0.13u
X1 s g d b sg13_lv_nmos ad=0.6p pd=3.0u as=0.4p ps=2.4u w=2u l=0.13u
X2 d g s b sg13_lv_nmos ad=0.4p pd=2.4u as=0 ps=0 w=2u l=0.13u
X3 d s s b sg13_lv_nmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=0.13u
C0 d b 1.5f
.ends
