// Runs the fitted model over a list of input levels and prints its distributions and error counts.
`timescale 1ns / 1ps

module characterise_tb;

  logic en = 1'b0;
  logic clk = 1'b0;
  logic [5:0] code;
  real rf_mv = 0.0;
  wire data;

  rebeq_model #(
`include "rebeq_params.svh"
  ) dut (
    .en(en),
    .data_en(en),  // no sequencer here, so the data register leaves reset with the bias
    .clk(clk),
    .code(code),
    .rf_mv(rf_mv),
    .data(data)
  );

  integer best, bits, file, status, index, errors_one, errors_zero, unknown;
  real dbm, level_mv, signal_mv, noise_mv, zero_noise_mv;

  // one bit period, decision read after the falling edge
  task automatic bit_period(input real pulse_mv, output logic received);
    rf_mv = pulse_mv;
    clk = 1'b1;
    #25;
    clk = 1'b0;
    #1;
    received = data;
    #74;
  endtask

  initial begin : run
    logic received;
    if (!$value$plusargs("code=%d", best) || !$value$plusargs("bits=%d", bits)) begin
      $display("error: +code and +bits are required");
      $finish(1);
    end
    code = best;
    file = $fopen("levels.txt", "r");
    if (file == 0) begin
      $display("error: no levels.txt");
      $finish(1);
    end

    // settled bias before the first window
    #10 en = 1'b1;
    #490;

    $display("model_gain_db = %.4f", 20.0 * $log10(dut.front_end_gain));
    $display("model_threshold_linear_mv = %.4f", dut.threshold_linear_mv());
    $display("model_strobe_rate_per_ns = %.5f", dut.strobe_rate(1.0));

    // zero: noise alone
    bit_period(0.0, received);
    zero_noise_mv = dut.noise_mv;
    $display("model_growth_np = %.4f", dut.growth_np);
    $display("model_zero_noise_mv = %.5f", zero_noise_mv);

    while (!$feof(file)) begin
      status = $fscanf(file, "%f %f\n", dbm, level_mv);
      if (status != 2) begin
        $display("error: unreadable line in levels.txt");
        $finish(1);
      end
      errors_one = 0;
      errors_zero = 0;
      unknown = 0;
      for (index = 0; index < bits; index = index + 1) begin
        bit_period(level_mv, received);
        signal_mv = dut.signal_mv;
        noise_mv = dut.noise_mv;
        if (received === 1'b0) errors_one = errors_one + 1;
        if (received !== 1'b0 && received !== 1'b1) unknown = unknown + 1;
        bit_period(0.0, received);
        if (received === 1'b1) errors_zero = errors_zero + 1;
        if (received !== 1'b0 && received !== 1'b1) unknown = unknown + 1;
      end
      $display("level %.3f %.6f %.6f %.6f %0d %0d %0d %0d", dbm, level_mv, signal_mv, noise_mv,
               errors_one, errors_zero, unknown, bits);
    end
    $fclose(file);
    $finish(0);
  end

endmodule
