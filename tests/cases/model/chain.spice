* two-line chain header with coil defaults
.subckt rebeq_chain vdd vss rf_in en clk code0 code1 code2 code3 code4 code5 data
+ ls=12n ld=2.5n ltank=0.9n
xbias vdd vss en ib bias
.ends rebeq_chain
