* three kit cells by their port order, bodies left out
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B
+ VDD VSS
.ends
.subckt sg13g2_lgcp_1 GCLK CLK GATE VDD VSS
.ends
.subckt sg13g2_tiehi L_HI VDD VSS
.ends
