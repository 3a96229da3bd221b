module sg13g2_dfrbp_1 (Q, Q_N, CLK, D, RESET_B);
	output Q, Q_N;
	input CLK, D, RESET_B;
endmodule

module sg13g2_lgcp_1 (GCLK, CLK, GATE);
	output GCLK;
	input CLK, GATE;
endmodule

module sg13g2_tiehi (L_HI);
	output L_HI;
endmodule
