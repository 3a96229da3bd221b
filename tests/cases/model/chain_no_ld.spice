* chain header that lost its drain coil
.subckt rebeq_chain vdd vss rf_in en clk code0 code1 code2 code3 code4 code5 data
+ ls=12n ltank=0.9n
.ends rebeq_chain
