// Wake-up sequencer of the Rebeq receiver: bias first, quench clock three clk edges later.
`timescale 1ns / 1ps

module rebeq_sequencer (
  input  logic clk,      // pad clock, 10 MHz
  input  logic en,       // macro enable, asynchronous
  output logic bias_en,  // enables the bias and every analog block
  output logic clk_q,    // gated clock to the quench and the comparator
  output logic ready
);

  logic       count_clk;
  logic [2:0] count;  // thermometer of clk edges since en rose

  // BIAS ENABLE
  // A kit buffer drives bias_en, so that it is a net of its own and not the
  // en pin wired through to every analog block.
  sg13g2_buf_4 bias_driver (.X(bias_en), .A(en));

  // COUNTER CLOCK
  // The kit clock gate passes clk only while en is high, so no flip-flop is
  // clocked in power-down. Its latch opens while clk is low, so en rising in
  // a high phase waits for the next rising edge instead of making one.
  sg13g2_lgcp_1 count_gate (.GCLK(count_clk), .CLK(clk), .GATE(en));

  // EDGE COUNT
  // en can rise right at a clk edge and leave the first stage metastable.
  // The two stages behind it give it a whole period to settle.
  always_ff @(posedge count_clk or negedge en)
    if (!en) count <= '0;
    else     count <= {count[1:0], 1'b1};

  assign ready = count[2];

  // QUENCH CLOCK
  // ready rises just after the third rising edge, while the gate's latch is
  // closed, so clk_q starts with the whole high phase after the fourth edge.
  //
  // If en falls while clk is high, count and ready clear at once but the
  // latch keeps its enable until clk falls. The clk_q pulse in progress then
  // ends with clk, at its normal width, and no pulse follows. Cutting it
  // short would give the quench and the comparator a runt.
  sg13g2_lgcp_1 quench_gate (.GCLK(clk_q), .CLK(clk), .GATE(ready));

endmodule
