// Reset test of the wake-up sequencer: no output may be unknown once clk has been low with defined inputs.
`timescale 1ns / 1ps

// The synthesised netlist has its buses split into scalar ports. It is
// joined here by position, in the pin order of the SPICE subcircuit.
module rebeq_sequencer_pins (
  input  logic       clk, en, bias_ok,
  input  logic [5:0] code_pin,
  input  logic [4:0] trim_pin,
  output wire        bias_en, clk_q, released, ready,
  output wire  [5:0] code,
  output wire  [4:0] trim
);

`ifdef GATE_LEVEL
  rebeq_sequencer dut (clk, en, bias_ok,
    code_pin[0], code_pin[1], code_pin[2], code_pin[3], code_pin[4], code_pin[5],
    trim_pin[0], trim_pin[1], trim_pin[2], trim_pin[3], trim_pin[4],
    bias_en, clk_q, released, ready,
    code[0], code[1], code[2], code[3], code[4], code[5],
    trim[0], trim[1], trim[2], trim[3], trim[4]);
`else
  rebeq_sequencer dut (
    .clk(clk), .en(en), .bias_ok(bias_ok), .code_pin(code_pin), .trim_pin(trim_pin),
    .bias_en(bias_en), .clk_q(clk_q), .\release (released), .ready(ready), .code(code), .trim(trim));
`endif

endmodule

module rebeq_sequencer_reset_tb;

  localparam int STARTS = 3;
  localparam real CHECK_STEP = 5.0;   // checks fall halfway between the 5 ns grid of the edges

  // Start 0 has en low at power-up and clk rising at 10 ns. Start 1 has en
  // high from time zero with the bias still starting, and clk high from
  // time zero until 25 ns. In both, bias_ok is unknown until 1 ns, and in
  // start 0 en too.
  //
  // Start 2 is start 0 with en and bias_ok low from time zero, never
  // unknown, as from a host that holds en low from its own reset or a pad
  // tied low. awake is then low with no falling edge, so count and ready
  // must be cleared by its level.
  logic [STARTS-1:0] clk = 3'b010;
  logic [STARTS-1:0] en = 3'b01x;
  logic [STARTS-1:0] bias_ok = 3'b0xx;
  logic [5:0] code_pin [STARTS] = '{6'd32, 6'd31, 6'd32};
  logic [4:0] trim_pin [STARTS] = '{5'd16, 5'd15, 5'd16};
  wire  [STARTS-1:0] bias_en, clk_q, released, ready;
  wire  [5:0] code [STARTS];
  wire  [4:0] trim [STARTS];
  // 5 ns into the first clk low phase with defined inputs
  realtime check_from [STARTS] = '{5.0, 30.0, 5.0};
  int unknown = 0;

  for (genvar s = 0; s < STARTS; s++) begin : start
    rebeq_sequencer_pins dut (
      .clk(clk[s]), .en(en[s]), .bias_ok(bias_ok[s]), .code_pin(code_pin[s]), .trim_pin(trim_pin[s]),
      .bias_en(bias_en[s]), .clk_q(clk_q[s]), .released(released[s]), .ready(ready[s]),
      .code(code[s]), .trim(trim[s]));
  end

  // CLOCKS
  // 10 MHz, high for 25 ns; starts 0 and 2 share one
  initial forever begin
    #10 {clk[2], clk[0]} = 2'b11;
    #25 {clk[2], clk[0]} = 2'b00;
    #65;
  end

  initial forever begin
    #25 clk[1] = 1'b0;
    #75 clk[1] = 1'b1;
  end

  // CHECKS
  // Every output bit that is not 0 or 1 counts once at each check.
  function automatic int unknown_bits(input logic [14:0] outputs);
    unknown_bits = 0;
    for (int i = 0; i < 15; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_bits++;
  endfunction

  function automatic logic [14:0] outputs_of(input int s);
    outputs_of = {bias_en[s], clk_q[s], released[s], ready[s], code[s], trim[s]};
  endfunction

  initial begin
    #(CHECK_STEP / 2);
    forever begin
      for (int s = 0; s < STARTS; s++)
        if ($realtime >= check_from[s] && unknown_bits(outputs_of(s)) > 0) begin
          unknown += unknown_bits(outputs_of(s));
          show(s, "unknown output");
        end
      #(CHECK_STEP);
    end
  end

  task automatic show(input int s, input string when);
    $display("%9.2f ns  start %0d  %-24s bias_en=%b clk_q=%b release=%b ready=%b code=%b trim=%b",
             $realtime, s, when, bias_en[s], clk_q[s], released[s], ready[s], code[s], trim[s]);
  endtask

  task automatic at(input realtime time_ns);
    #(time_ns - $realtime);
  endtask

  // STARTS 0 AND 2
  // en low at power-up, a wake-up, then en low for 5 ns inside a window.
  // Start 0 drives en and bias_ok low at 1 ns; in start 2 they are low
  // from time zero.
  task automatic wake_up_and_drop(input int s);
    at(5);    show(s, "en low, clk low");
    at(20);   show(s, "en low, clk high");
    at(150);  show(s, "en low, clk low");
    at(200);  en[s] = 1'b1;
    at(230);  show(s, "bias starting, clk high");
    at(330);  bias_ok[s] = 1'b1;
    at(450);  show(s, "counting, clk low");
    at(620);  show(s, "released, clk high");
    at(720);  show(s, "first pulse, clk high");
    at(760);  show(s, "ready, clk low");
    at(818);  en[s] = 1'b0;
              bias_ok[s] = 1'b0;
    at(823);  en[s] = 1'b1;
    at(824);  show(s, "en back in a window");
    at(850);  show(s, "pulse run out, clk low");
    at(960);  bias_ok[s] = 1'b1;
              code_pin[s] = 6'd33;
              trim_pin[s] = 5'd17;
    at(1360); show(s, "ready again, clk low");
  endtask

  initial begin
    at(1);    en[0] = 1'b0;
              bias_ok[0] = 1'b0;
    wake_up_and_drop(0);
  end

  initial wake_up_and_drop(2);

  // START 1
  // en high at power-up with clk running, the bias up at 140 ns, then a
  // supply dip inside a window
  initial begin
    at(1);    bias_ok[1] = 1'b0;
    at(20);   show(1, "power-up, clk high");
    at(40);   show(1, "bias starting, clk low");
    at(140);  bias_ok[1] = 1'b1;
    at(410);  show(1, "released, clk high");
    at(510);  show(1, "first pulse, clk high");
    at(550);  show(1, "ready, clk low");
    at(612);  bias_ok[1] = 1'b0;
              show(1, "dip in a window");
    at(642);  bias_ok[1] = 1'b1;
              code_pin[1] = 6'd32;
              trim_pin[1] = 5'd16;
    at(660);  show(1, "after the dip, clk low");
    at(1050); show(1, "ready again, clk low");
  end

  initial begin
    #1500;
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
