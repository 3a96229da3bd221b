// Self-checking testbench of the wake-up sequencer driving the receiver model.
`timescale 1ns / 1ps

module rebeq_sequencer_tb;

  localparam real PERIOD = 100.0;
  localparam real HIGH = 25.0;         // clk high phase, the quench on-window
  localparam real FIRST_EDGE = 10.0;   // clk rises at 10 ns into each period
  localparam real SLACK = 0.05;
  localparam real ONE_MV = 5.0;        // pulse peak of a one at the matched input
  localparam int RELEASE_EDGE = 4;     // clk_q follows from this clk edge after en
  localparam int READY_EDGE = 3;
  localparam real DATA_DELAY = 10.0;   // data is read this long after clk_q falls

  typedef enum {RUNNING, STOPPED_LOW, STOPPED_HIGH} clock_mode_t;

  logic clk = 1'b0;
  logic en = 1'bx;
  logic [5:0] code = 6'd32;
  real rf_mv = 0.0;
  logic bias_en, clk_q, ready, data;
  clock_mode_t clock_mode = RUNNING;

  int failures = 0;
  bit checking = 0;
  bit [7:0] pattern = 8'b10110010;

  rebeq_sequencer dut (.clk(clk), .en(en), .bias_en(bias_en), .clk_q(clk_q), .ready(ready));
  // The model runs without noise, so that a zero is never read as a one by
  // chance and every miss is the sequence's. Its own command bench holds
  // its noise and error rate.
  rebeq_model #(.lna_noise_nv(0.0), .s2d_noise_nv(0.0)) receiver (
    .en(bias_en), .clk(clk_q), .code(code), .rf_mv(rf_mv), .data(data));

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0.2f ns: %s", $realtime, message);
  endtask

  // CLOCK
  // Edges stay on the 100 ns grid. A stopped clock skips edges and
  // resumes at the next slot.
  initial forever begin
    #(FIRST_EDGE);
    if (clock_mode != STOPPED_LOW) clk = 1'b1;
    #(HIGH);
    if (clock_mode != STOPPED_HIGH) clk = 1'b0;
    #(PERIOD - FIRST_EDGE - HIGH);
  end

  // BITS TO SEND
  // Each clk_q pulse takes the head of the queue (1, 0, or -1 for a bit that
  // is sent as a zero and not checked). An empty queue sends zeros.
  int queue[$];
  int sent = 0;

  function automatic void present();
    rf_mv = (queue.size() > 0 && queue[0] == 1) ? ONE_MV : 0.0;
  endfunction

  task automatic send_pattern();
    for (int i = 7; i >= 0; i--) queue.push_back(pattern[i]);
    present();
  endtask

  task automatic expect_sent(input string name);
    if (queue.size() != 0) fail($sformatf("%s: %0d bits never went out on clk_q", name, queue.size()));
    queue.delete();
    present();
  endtask

  // EDGE HISTORY
  realtime clk_rise = -1e9, clk_fall = -1e9;
  realtime q_rise = -1e9, q_fall = -1e9;
  realtime en_rise = -1e9, ready_rise = -1e9;
  int edges_since_en = 0;
  bit released = 0;
  bit pulse_with_en = 0;   // the clk_q pulse in progress began with en high

  always @(posedge clk) begin
    clk_rise = $realtime;
    if (en === 1'b1) edges_since_en++;
  end

  always @(negedge clk) clk_fall = $realtime;

  // ENABLE
  always @(posedge en) begin
    en_rise = $realtime;
    edges_since_en = 0;
    released = 0;
    #(SLACK);
    if (checking && bias_en !== 1'b1) fail("bias_en did not follow en up at once");
  end

  always @(negedge en) begin
    bit clk_was_high;
    clk_was_high = clk;
    queue.delete();
    present();
    #(SLACK);
    if (checking) begin
      if (bias_en !== 1'b0) fail("bias_en did not follow en down at once");
      if (ready !== 1'b0) fail("ready not cleared at once when en fell");
      if (dut.count !== 3'b000) fail($sformatf("counter %b not cleared at once when en fell", dut.count));
      if (data !== 1'b0) fail("data not cleared when en fell");
      if (!clk_was_high && clk_q !== 1'b0) fail("clk_q not low after en fell in a low phase");
    end
  end

  // POWER-DOWN
  // With en low every output is low, except that a clk_q pulse begun with
  // en high runs to the end of its clk high phase.
  always @(clk) if (checking && en === 1'b0) begin
    #(SLACK);
    if (en === 1'b0) begin
      if (bias_en !== 1'b0) fail("bias_en not low with en low");
      if (ready !== 1'b0) fail("ready not low with en low");
      if (data !== 1'b0) fail("data not low with en low");
      if (clk_q !== 1'b0 && !(clk_q === 1'b1 && pulse_with_en && clk === 1'b1))
        fail($sformatf("clk_q is %b with en low", clk_q));
    end
  end

  always @(posedge dut.count_clk) if (checking && en !== 1'b1) fail("counter clocked with en low");

  // READY
  always @(posedge ready) if (checking) begin
    ready_rise = $realtime;
    if (en !== 1'b1) fail("ready rose with en low");
    if (edges_since_en != READY_EDGE)
      fail($sformatf("ready rose after %0d clk edges, expected %0d", edges_since_en, READY_EDGE));
    if ($realtime - clk_rise > SLACK) fail("ready rose away from a clk rising edge");
  end

  always @(negedge ready) if (checking && en === 1'b1) fail("ready fell with en high");

  // GATED CLOCK
  always @(posedge clk_q) if (checking) begin
    pulse_with_en = (en === 1'b1);
    if (en !== 1'b1) fail("clk_q pulse with en low");
    if (ready !== 1'b1) fail("clk_q pulse before ready");
    else if (ready_rise > clk_fall) fail("clk_q pulse in the clk phase where ready rose");
    if (!released) begin
      released = 1;
      if (edges_since_en != RELEASE_EDGE)
        fail($sformatf("first clk_q pulse on clk edge %0d after en, expected edge %0d",
                       edges_since_en, RELEASE_EDGE));
    end
    if ($realtime - q_fall < PERIOD - HIGH - SLACK)
      fail($sformatf("clk_q low for only %0.2f ns", $realtime - q_fall));
    if ($realtime - clk_rise > SLACK || clk !== 1'b1) fail("clk_q rose away from a clk rising edge");
    q_rise = $realtime;
    sent = queue.size() > 0 ? queue[0] : 0;
  end

  always @(negedge clk_q) if (checking) begin
    int bit_sent;
    if ($realtime - q_rise < HIGH - SLACK)
      fail($sformatf("clk_q pulse of %0.2f ns, shorter than the clk high phase", $realtime - q_rise));
    if (clk !== 1'b0 || $realtime - clk_fall > SLACK) fail("clk_q fell away from a clk falling edge");
    q_fall = $realtime;
    bit_sent = sent;
    if (queue.size() > 0) void'(queue.pop_front());
    present();

    // DATA
    #(DATA_DELAY);
    if (en !== 1'b1) begin
      if (data !== 1'b0) fail($sformatf("data %b with en low", data));
    end else if (bit_sent >= 0 && data !== bit_sent[0]) begin
      fail($sformatf("data %b after the pulse at %0.2f ns, sent %0d", data, q_rise, bit_sent));
    end
  end

  // CASES
  initial begin
    // power-up with every state unknown, then en low and clk running
    #1 en = 1'b0;
    #1 checking = 1;
    #998;

    // normal wake-up, then the pattern on the first pulses
    en = 1'b1;
    send_pattern();
    @(posedge clk_q);
    if ($realtime - en_rise < 310.0 - SLACK || $realtime - en_rise > 310.0 + SLACK)
      fail($sformatf("first clk_q pulse %0.2f ns after en, expected 310", $realtime - en_rise));
    #(1050 - ($realtime - en_rise));
    expect_sent("wake-up");

    // en dropped in a high phase mid-burst, raised in another high phase
    send_pattern();
    #272 en = 1'b0;
    #208 en = 1'b1;
    send_pattern();
    #1120;
    expect_sent("en dropped in a high phase");

    // en dropped in a low phase, raised 10 ns before a clk edge
    en = 1'b0;
    #50 en = 1'b1;
    send_pattern();
    #1115;
    expect_sent("en dropped in a low phase");

    // en low for 5 ns inside a pulse: a fresh count, the pulse runs out
    en = 1'b0;
    #5 en = 1'b1;
    #380;

    // clk stopped low for four periods, then restarted
    send_pattern();
    #240 clock_mode = STOPPED_LOW;
    #400 clock_mode = RUNNING;
    #510;
    expect_sent("clk stopped low");

    // clk stopped high for two periods, then restarted
    send_pattern();
    #70 clock_mode = STOPPED_HIGH;
    #180 clock_mode = RUNNING;
    #800;
    expect_sent("clk stopped high");

    // bank code moved to its neighbours while receiving
    send_pattern();
    #250 code = 6'd33;
    #300 code = 6'd31;
    #350;
    expect_sent("code changed");
    code = 6'd32;

    // power down to the end
    #50 en = 1'b0;
    #350;

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
