// Reset test of the wake-up sequencer: no output may be unknown once en is low.
`timescale 1ns / 1ps

module rebeq_sequencer_reset_tb;

  logic clk = 1'b0;
  logic en = 1'bx;
  logic bias_en, clk_q, ready;
  int unknown = 0;

  rebeq_sequencer dut (.clk(clk), .en(en), .bias_en(bias_en), .clk_q(clk_q), .ready(ready));

  // 10 MHz, rising at 10 ns into each period
  initial forever begin
    #10 clk = 1'b1;
    #25 clk = 1'b0;
    #65;
  end

  task automatic checkpoint(input string when);
    logic [2:0] outputs;
    outputs = {bias_en, clk_q, ready};
    for (int i = 0; i < 3; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown++;
    $display("%9.2f ns  %-28s bias_en=%b clk_q=%b ready=%b", $realtime, when, bias_en, clk_q, ready);
  endtask

  // CHECKPOINTS
  // Every state starts unknown and en is unknown until 1 ns. Checks fall in
  // both clk phases, with en low and after en rises.
  initial begin
    #1 en = 1'b0;
    #4 checkpoint("en low, clk low");
    #15 checkpoint("en low, clk high");
    #100 checkpoint("en low, clk high");
    #30 checkpoint("en low, clk low");
    #50 en = 1'b1;
    #30 checkpoint("counting, clk high");
    #50 checkpoint("counting, clk low");
    #100 checkpoint("counting, clk low");
    #60 checkpoint("ready, clk low");
    #80 checkpoint("released, clk high");
    #50 checkpoint("released, clk low");
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
