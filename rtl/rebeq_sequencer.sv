// Wake-up sequencer of the Rebeq receiver: bias first, quench clock three clk edges later.
`timescale 1ns / 1ps

// release is a Verilog keyword, so the port is an escaped identifier. An
// instance names it .\release (net), with the space before the parenthesis.
module rebeq_sequencer (
  input  logic       clk,        // pad clock, 10 MHz
  input  logic       en,         // macro enable, asynchronous
  input  logic       bias_ok,    // bias reference running, asynchronous
  input  logic [5:0] code_pin,   // bank code from the pads, quasi-static
  input  logic [4:0] trim_pin,   // regeneration trim from the pads, quasi-static
  output logic       bias_en,    // enables the bias and every analog block
  output logic       clk_q,      // gated clock to the quench and the comparator
  output logic       \release ,  // count complete, active-low reset of the data register
  output logic       ready,      // first bit registered
  output logic [5:0] code,       // held bank code to the decoder
  output logic [4:0] trim        // held trim to the regeneration DAC
);

  logic       count_clk;
  logic       awake;   // en and bias_ok both high
  logic [1:0] count;   // thermometer of the first two clk edges since awake rose
  logic       pulse_enable;  // release and awake, the quench gate's enable
  logic       clk_q_n;       // clk_q inverted, the ready flip-flop's clock

  // BIAS ENABLE
  // A kit buffer drives bias_en, so that it is a net of its own and not the
  // en pin wired through to every analog block. It follows en alone, because
  // bias_ok comes back from the bias that bias_en starts.
  sg13g2_buf_4 bias_driver (.X(bias_en), .A(en));

  // WAKE-UP RESET
  // The count and ready are held cleared until the bias runs, and cleared
  // again when a supply dip stops it, so a power-up with en high never
  // starts from a random count.
  sg13g2_and2_1 wake_gate (.X(awake), .A(en), .B(bias_ok));

  // COUNTER CLOCK
  // The kit clock gate passes clk only while en is high, so no flip-flop or
  // latch is clocked in power-down. Its latch opens while clk is low, so en
  // rising in a high phase waits for the next rising edge instead of making one.
  sg13g2_lgcp_1 count_gate (.GCLK(count_clk), .CLK(clk), .GATE(en));

  // EDGE COUNT
  // bias_ok can rise right at a clk edge and leave the first stage metastable.
  // The two stages behind it give it a whole period to settle. The stages
  // are kit flip-flops, whose RESET_B clears by level, so the count is clear
  // whenever awake is low, from time zero too.
  sg13g2_dfrbpq_1 count_stage0 (.Q(count[0]), .CLK(count_clk), .D(1'b1), .RESET_B(awake));
  sg13g2_dfrbpq_1 count_stage1 (.Q(count[1]), .CLK(count_clk), .D(count[0]), .RESET_B(awake));

  // The transistor benches set the third stage's state at their DC operating
  // point, by this instance name, to start a window without a wake-up.
  sg13g2_dfrbpq_1 release_stage (.Q(\release ), .CLK(count_clk), .D(count[1]), .RESET_B(awake));

  // QUENCH CLOCK
  // release rises just after the third rising edge, while the gate's latch is
  // closed, so clk_q starts with the whole high phase after the fourth edge.
  //
  // If awake falls while clk is high, count and release clear at once but the
  // latch keeps its enable until clk falls. The clk_q pulse in progress then
  // ends with clk, at its normal width, and no pulse follows. Cutting it
  // short would give the quench and the comparator a runt.
  //
  // The latch takes release and awake, not release alone. In a brown-out the
  // supply can sit too low for release's reset to pass through the
  // flip-flop, while the single gate of awake still falls; the latch then
  // opens in the next low phase with its enable low, and no pulse follows
  // when the supply comes back.
  sg13g2_and2_1 quench_enable (.X(pulse_enable), .A(\release ), .B(awake));
  sg13g2_lgcp_1 quench_gate (.GCLK(clk_q), .CLK(clk), .GATE(pulse_enable));

  // READY
  // ready rises on the first clk_q fall after release, where the data
  // register takes the first decision. The flip-flop samples release and not
  // a constant, because a pulse that runs out after a short drop of awake
  // still ends with a fall, and that fall must leave ready low. The kit has
  // no falling-edge flip-flop with a reset, so an inverter clocks a kit
  // flip-flop, whose RESET_B holds ready low by level while awake is low.
  sg13g2_inv_1 ready_clock (.Y(clk_q_n), .A(clk_q));
  sg13g2_dfrbpq_1 ready_stage (.Q(ready), .CLK(clk_q_n), .D(\release ), .RESET_B(awake));

  // CODE AND TRIM HOLD
  // Kit latches, transparent while count_clk is low, hold the pins through
  // every clk high phase, so a change of several bits reaches the bank and
  // the DAC at once at the next clk fall. A flip-flop would do the same, but
  // the benches search the code at a DC operating point with clk low, where
  // only a latch passes the pins. The latch resets are not used.
  for (genvar i = 0; i < 6; i++) begin : code_hold
    sg13g2_dllrq_1 latch (.Q(code[i]), .D(code_pin[i]), .GATE_N(count_clk), .RESET_B(1'b1));
  end

  for (genvar i = 0; i < 5; i++) begin : trim_hold
    sg13g2_dllrq_1 latch (.Q(trim[i]), .D(trim_pin[i]), .GATE_N(count_clk), .RESET_B(1'b1));
  end

endmodule
