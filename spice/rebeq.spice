* Rebeq super-regenerative OOK receiver, top level

* LUMPED COIL
* Series loss sets Q at the carrier; the coils stay outside the drawn core.
.subckt coil a b l=1n q=10 f0=3.993e9
l1 a mid {l}
r1 mid b {6.2831853*f0*l/q}
.ends coil

* BANK DECODER
* Upper three code bits to a thermometer of seven unary cells, lower three buffered.
.subckt bank_decoder c0 c1 c2 c3 c4 c5 b0 b1 b2 t1 t2 t3 t4 t5 t6 t7 vdd vss
xb0 b0 c0 vdd vss sg13g2_buf_1
xb1 b1 c1 vdd vss sg13g2_buf_1
xb2 b2 c2 vdd vss sg13g2_buf_1
xt1 t1 c3 c4 c5 vdd vss sg13g2_or3_1
xt2 t2 c4 c5 vdd vss sg13g2_or2_1
xt3 t3 c4 c3 c5 vdd vss sg13g2_a21o_1
xt4 t4 c5 vdd vss sg13g2_buf_1
xt5n t5n c4 c3 c5 vdd vss sg13g2_o21ai_1
xt5 t5 t5n vdd vss sg13g2_inv_1
xt6 t6 c5 c4 vdd vss sg13g2_and2_1
xt7 t7 c5 c4 c3 vdd vss sg13g2_and3_1
.ends bank_decoder

* RECEIVER CHAIN
* Every analog block with the bank decoder and the data register, run by
* the block enable en and the gated quench clock clk. data_en releases the
* data register and bias_ok reports a running reference. Short benches drive
* it directly from an enabled operating point, with data_en tied to en.
.subckt rebeq_chain vdd_bias vdd_lna vdd_s2d vdd_tank vdd_osc vdd_quench vdd_det vdd_comp vdd_logic
+ vss rf_in en clk code0 code1 code2 code3 code4 code5 trim0 trim1 trim2 trim3 trim4 data data_en bias_ok
+ ls=10n ld=2n ltank=1n

* quench clock and data register
xclkq clkq clk vdd_logic vss sg13g2_buf_2
xclkn clkn clk vdd_logic vss sg13g2_inv_1
xreg data data_n clkn decision data_en vdd_logic vss sg13g2_dfrbp_1

* bias and front end
xbias vdd_bias vss en ib_lna ib_s2d ib_quench ib_det bias_ok bias
xls rf_in vss coil l={ls}
xlna vdd_lna vss en rf_in lna_out ib_lna lna
xld vdd_lna lna_out coil l={ld}
xs2d vdd_s2d vss lna_out tp tn ib_s2d en s2d

* tank, oscillator and bank
xtankp vdd_tank tp coil l={ltank}
xtankn vdd_tank tn coil l={ltank}
xdec code0 code1 code2 code3 code4 code5 b0 b1 b2 t1 t2 t3 t4 t5 t6 t7 vdd_logic vss bank_decoder
xosc vdd_osc vss tp tn vtail en b0 b1 b2 t1 t2 t3 t4 t5 t6 t7 osc_core
xquench vdd_quench vss en clkq ib_quench vtail strobe bias_ok trim0 trim1 trim2 trim3 trim4 quench

* detection
xdet vdd_det vss tp tn det_p det_n ib_det envdet
xcomp vdd_comp vss det_p det_n strobe decision comparator
.ends rebeq_chain

* RECEIVER
* Each block's supply is a pin of rebeq_split so that benches can measure
* the branches apart; rebeq ties them all to vdd.
.subckt rebeq_split vdd_bias vdd_lna vdd_s2d vdd_tank vdd_osc vdd_quench vdd_det vdd_comp vdd_logic
+ vss rf_in en clk code0 code1 code2 code3 code4 code5 trim0 trim1 trim2 trim3 trim4 data ready
+ ls=10n ld=2n ltank=1n
xseq clk en bias_ok code0 code1 code2 code3 code4 code5 trim0 trim1 trim2 trim3 trim4
+ bias_en clk_q release ready codeq0 codeq1 codeq2 codeq3 codeq4 codeq5 trimq0 trimq1 trimq2 trimq3 trimq4
+ vdd_logic vss rebeq_sequencer
xchain vdd_bias vdd_lna vdd_s2d vdd_tank vdd_osc vdd_quench vdd_det vdd_comp vdd_logic
+ vss rf_in bias_en clk_q codeq0 codeq1 codeq2 codeq3 codeq4 codeq5 trimq0 trimq1 trimq2 trimq3 trimq4
+ data release bias_ok rebeq_chain ls={ls} ld={ld} ltank={ltank}
.ends rebeq_split

.subckt rebeq vdd vss rf_in en clk code0 code1 code2 code3 code4 code5 trim0 trim1 trim2 trim3 trim4 data ready
+ ls=10n ld=2n ltank=1n
xsplit vdd vdd vdd vdd vdd vdd vdd vdd vdd vss rf_in en clk code0 code1 code2 code3 code4 code5
+ trim0 trim1 trim2 trim3 trim4 data ready rebeq_split ls={ls} ld={ld} ltank={ltank}
.ends rebeq
