// Self-checking testbench of the wake-up sequencer driving the receiver model.
`timescale 1ns / 1ps

module rebeq_sequencer_tb;

  localparam real PERIOD = 100.0;
  localparam real HIGH = 25.0;         // clk high phase, the quench on-window
  localparam real FIRST_EDGE = 10.0;   // clk rises at 10 ns into each period
  localparam real SLACK = 0.05;
  localparam real ONE_MV = 5.0;        // pulse peak of a one at the matched input
  localparam int RELEASE_EDGE = 3;     // release rises on this clk edge after wake-up
  localparam int FIRST_PULSE_EDGE = 4; // first clk_q pulse, ready rises as it ends
  localparam real DATA_DELAY = 10.0;   // data is read this long after clk_q falls
  localparam real HOST_SETUP = 1.0;    // the host reads data this long before a clk fall
  localparam real PIN_STEP = 1.5;      // between pin changes of a staggered code step

  typedef enum {RUNNING, STOPPED_LOW, STOPPED_HIGH} clock_mode_t;

  logic clk = 1'b0;
  logic en = 1'bx;
  logic bias_ok = 1'bx;
  logic [5:0] code_pin = 6'd32;
  logic [4:0] trim_pin = 5'd16;
  real rf_mv = 0.0;
  logic bias_en, clk_q, data_en, ready, data;
  logic [5:0] code;
  logic [4:0] trim;
  clock_mode_t clock_mode = RUNNING;
  realtime bias_start = 120.0;         // bias_ok rises this long after en

  int failures = 0;
  bit checking = 0;
  bit [7:0] pattern = 8'b10110010;

  // release drives the data register's reset, which is the model's data_en.
  rebeq_sequencer dut (
    .clk(clk), .en(en), .bias_ok(bias_ok), .code_pin(code_pin), .trim_pin(trim_pin),
    .bias_en(bias_en), .clk_q(clk_q), .\release (data_en), .ready(ready), .code(code), .trim(trim));

  // The model runs without noise, so that a zero is never read as a one by
  // chance and every miss is the sequence's. Its own command bench holds
  // its noise and error rate.
  rebeq_model #(.lna_noise_nv(0.0), .s2d_noise_nv(0.0)) receiver (
    .en(bias_en), .data_en(data_en), .clk(clk_q), .code(code), .rf_mv(rf_mv), .data(data));

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0.2f ns: %s", $realtime, message);
  endtask

  // CLOCK
  // Edges stay on the 100 ns grid. A stopped clock skips edges and
  // resumes at the next slot. The host reads just before each fall.
  initial forever begin
    bit falls;
    #(FIRST_EDGE);
    if (clock_mode != STOPPED_LOW) clk = 1'b1;
    #(HIGH - HOST_SETUP);
    falls = (clk === 1'b1 && clock_mode != STOPPED_HIGH);
    if (falls) host_read();
    #(HOST_SETUP);
    if (falls) clk = 1'b0;
    #(PERIOD - FIRST_EDGE - HIGH);
  end

  // BIAS
  // bias_ok follows en down at once and comes up bias_start after en rises.
  // A supply dip pulls it low while en stays high.
  int bias_starts = 0;

  task automatic start_bias(input int start);
    #(bias_start);
    if (start == bias_starts && en === 1'b1) bias_ok = 1'b1;
  endtask

  always @(en) begin
    bias_starts++;
    bias_ok = 1'b0;
    if (en === 1'b1) fork start_bias(bias_starts); join_none
  end

  task automatic supply_dip(input realtime length);
    bias_starts++;
    bias_ok = 1'b0;
    #(length);
    if (en === 1'b1) bias_ok = 1'b1;
  endtask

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
  // awake is the sequencer's reset as the bench sees it, en and bias_ok high.
  logic awake;
  assign awake = (en === 1'b1 && bias_ok === 1'b1);

  realtime clk_rise = -1e9, clk_fall = -1e9;
  realtime q_rise = -1e9, q_fall = -1e9;
  realtime release_rise = -1e9, sleep_time = -1e9;
  int edges_since_wake = 0;
  bit pulsed = 0;            // a clk_q pulse since awake rose
  bit pulse_with_wake = 0;   // the clk_q pulse in progress began awake

  always @(posedge clk) begin
    clk_rise = $realtime;
    if (awake) edges_since_wake++;
  end

  always @(negedge clk) clk_fall = $realtime;

  // ENABLE
  always @(posedge en) begin
    #(SLACK);
    if (checking && bias_en !== 1'b1) fail("bias_en did not follow en up at once");
  end

  always @(negedge en) begin
    #(SLACK);
    if (checking && bias_en !== 1'b0) fail("bias_en did not follow en down at once");
  end

  // WAKE-UP RESET
  int registered[$];         // bits in the data register that the host has not read
  logic host_reads[$];       // what the host read since ready last rose

  always @(posedge awake) begin
    edges_since_wake = 0;
    pulsed = 0;
  end

  always @(negedge awake) begin
    bit clk_was_high;
    string cause;
    clk_was_high = clk;
    cause = (en === 1'b1) ? "bias_ok" : "en";
    sleep_time = $realtime;
    queue.delete();
    present();
    registered.delete();
    #(SLACK);
    if (checking) begin
      if ({dut.\release , dut.count} !== 3'b000) fail($sformatf("counter %b not cleared at once when %s fell", {dut.\release , dut.count}, cause));
      if (data_en !== 1'b0) fail($sformatf("release not cleared at once when %s fell", cause));
      if (ready !== 1'b0) fail($sformatf("ready not cleared at once when %s fell", cause));
      if (data !== 1'b0) fail($sformatf("data not cleared at once when %s fell", cause));
      if (!clk_was_high && clk_q !== 1'b0) fail($sformatf("clk_q not low after %s fell in a low phase", cause));
    end
  end

  // ASLEEP
  // With en or bias_ok low, release, ready and data are low, and clk_q is
  // low except for a pulse begun awake, which runs to the end of its clk
  // high phase. data is low whenever ready is, and the code and trim
  // latches pass their pins in every low phase.
  always @(clk) if (checking) begin
    #(SLACK);
    if (bias_en !== en) fail($sformatf("bias_en %b with en %b", bias_en, en));
    if (!awake) begin
      if ({dut.\release , dut.count} !== 3'b000) fail($sformatf("counter %b with en or bias_ok low", {dut.\release , dut.count}));
      if (data_en !== 1'b0) fail("release not low with en or bias_ok low");
      if (ready !== 1'b0) fail("ready not low with en or bias_ok low");
      if (clk_q !== 1'b0 && !(clk_q === 1'b1 && pulse_with_wake && clk === 1'b1))
        fail($sformatf("clk_q is %b with en or bias_ok low", clk_q));
    end
    if (ready !== 1'b1 && data !== 1'b0) fail($sformatf("data %b with ready low", data));
    if (clk === 1'b0 && (code !== code_pin || trim !== trim_pin))
      fail($sformatf("code %0d and trim %0d in a low phase, pins %0d and %0d", code, trim, code_pin, trim_pin));
  end

  always @(data) if (checking) begin
    #(SLACK);
    if (data !== 1'b0 && ready !== 1'b1) fail($sformatf("data went to %b with ready low", data));
  end

  always @(posedge dut.count_clk) if (checking && en !== 1'b1) fail("counter clocked with en low");

  // RELEASE
  always @(posedge data_en) if (checking) begin
    release_rise = $realtime;
    if (!awake) fail("release rose with en or bias_ok low");
    if (edges_since_wake != RELEASE_EDGE)
      fail($sformatf("release rose after %0d clk edges, expected %0d", edges_since_wake, RELEASE_EDGE));
    if ($realtime - clk_rise > SLACK) fail("release rose away from a clk rising edge");
  end

  always @(negedge data_en) if (checking && awake) fail("release fell with en and bias_ok high");

  // READY
  always @(posedge ready) if (checking) begin
    if (!awake) fail("ready rose with en or bias_ok low");
    if (!pulsed || edges_since_wake != FIRST_PULSE_EDGE)
      fail($sformatf("ready rose after %0d clk edges, expected at the end of the pulse on edge %0d",
                     edges_since_wake, FIRST_PULSE_EDGE));
    if (clk !== 1'b0 || $realtime - clk_fall > SLACK || $realtime - q_fall > SLACK)
      fail("ready rose away from a clk_q falling edge");
    host_reads.delete();
  end

  always @(negedge ready) if (checking && awake) fail("ready fell with en and bias_ok high");

  // GATED CLOCK
  always @(posedge clk_q) if (checking) begin
    pulse_with_wake = awake;
    if (!awake) fail("clk_q pulse with en or bias_ok low");
    if (data_en !== 1'b1) fail("clk_q pulse before release");
    else if (release_rise > clk_fall) fail("clk_q pulse in the clk phase where release rose");
    if (!pulsed) begin
      pulsed = 1;
      if (edges_since_wake != FIRST_PULSE_EDGE)
        fail($sformatf("first clk_q pulse on clk edge %0d after wake-up, expected edge %0d",
                       edges_since_wake, FIRST_PULSE_EDGE));
    end
    if ($realtime - q_fall < PERIOD - HIGH - SLACK)
      fail($sformatf("clk_q low for only %0.2f ns", $realtime - q_fall));
    if ($realtime - clk_rise > SLACK || clk !== 1'b1) fail("clk_q rose away from a clk rising edge");
    q_rise = $realtime;
    sent = queue.size() > 0 ? queue[0] : 0;
  end

  always @(negedge clk_q) if (checking) begin
    int bit_sent;
    bit kept;
    if ($realtime - q_rise < HIGH - SLACK)
      fail($sformatf("clk_q pulse of %0.2f ns, shorter than the clk high phase", $realtime - q_rise));
    if (clk !== 1'b0 || $realtime - clk_fall > SLACK) fail("clk_q fell away from a clk falling edge");
    q_fall = $realtime;
    bit_sent = sent;
    // A pulse that en or bias_ok cut registers nothing, and the queue it
    // took its bit from was emptied when they fell.
    kept = sleep_time < q_rise;
    if (kept) begin
      registered.push_back(bit_sent);
      if (queue.size() > 0) void'(queue.pop_front());
      present();
    end

    // DATA
    #(DATA_DELAY);
    if (!kept || sleep_time > q_fall) begin
      if (data !== 1'b0) fail($sformatf("data %b after the pulse at %0.2f ns, cut by a wake-up reset", data, q_rise));
    end else begin
      if (ready !== 1'b1) fail($sformatf("ready low after the pulse at %0.2f ns", q_rise));
      if (bit_sent >= 0 && data !== bit_sent[0])
        fail($sformatf("data %b after the pulse at %0.2f ns, sent %0d", data, q_rise, bit_sent));
    end
  end

  // HOST
  // A host that reads data at every clk fall while ready is high must get
  // each registered bit once and in order, so the first bit comes first.
  task automatic host_read();
    int expected;
    if (!checking || ready !== 1'b1) return;
    host_reads.push_back(data);
    if (registered.size() == 0) begin
      fail($sformatf("host read data %b with ready high before a bit was registered", data));
      return;
    end
    expected = registered.pop_front();
    if (expected >= 0 && data !== expected[0]) fail($sformatf("host read %b, bit sent %0d", data, expected));
  endtask

  task automatic expect_host(input string name);
    string reads = "";
    for (int i = 0; i < host_reads.size() && i < 8; i++) reads = {reads, $sformatf("%b", host_reads[i])};
    if (reads != $sformatf("%b", pattern))
      fail($sformatf("%s: the host read %s after ready rose, pattern %b", name, reads, pattern));
  endtask

  // CODE AND TRIM
  // With en high, the held code and trim stay still through every clk high
  // phase and change at most once a period. Pins that change together in
  // one time step count as one change.
  realtime hold_change = -1e9;

  always @(code or trim) if (checking && en === 1'b1) begin
    if (clk === 1'b1) fail($sformatf("code %0d and trim %0d changed in a clk high phase", code, trim));
    if ($realtime - hold_change > SLACK) begin
      if ($realtime - hold_change < PERIOD - SLACK)
        fail($sformatf("code %0d and trim %0d, a second change %0.2f ns after the last",
                       code, trim, $realtime - hold_change));
      hold_change = $realtime;
    end
  end

  // Steps code_pin and trim_pin to new values one pin at a time, code bit 0
  // first, or trim bit 4 first when reversed.
  task automatic step_pins(input logic [5:0] next_code, input logic [4:0] next_trim, input bit reversed);
    for (int i = 0; i < 11; i++) begin
      int pin;
      pin = reversed ? 10 - i : i;
      #(PIN_STEP);
      if (pin < 6) code_pin[pin] = next_code[pin];
      else         trim_pin[pin - 6] = next_trim[pin - 6];
    end
  endtask

  task automatic expect_held(input logic [5:0] expected_code, input logic [4:0] expected_trim, input string name);
    if (code !== expected_code || trim !== expected_trim)
      fail($sformatf("%s: code %0d and trim %0d, expected %0d and %0d", name, code, trim, expected_code, expected_trim));
  endtask

  task automatic after_rise(input realtime offset);
    @(posedge clk);
    #(offset);
  endtask

  // CASES
  initial begin
    // power-up with every state unknown, then en low and clk running
    #1 en = 1'b0;
    #1 checking = 1;
    #998;

    // normal wake-up, bias_ok in a high phase, the pattern on the first pulses
    en = 1'b1;
    send_pattern();
    #1500;
    expect_sent("wake-up");
    expect_host("wake-up");

    // en dropped in a high phase mid-burst, raised in another high phase
    send_pattern();
    repeat (3) @(posedge clk);
    #8 en = 1'b0;
    #200 en = 1'b1;
    send_pattern();
    #1500;
    expect_sent("en dropped in a high phase");
    expect_host("en dropped in a high phase");

    // en dropped in a low phase, raised 10 ns before a clk edge, slow bias
    bias_start = 175.0;
    after_rise(40); en = 1'b0;
    #50 en = 1'b1;
    send_pattern();
    #1500;
    expect_sent("en dropped in a low phase");
    expect_host("en dropped in a low phase");
    bias_start = 120.0;

    // en low for 5 ns inside a pulse: a fresh count, the pulse runs out,
    // data held low until ready rises again
    @(posedge clk_q);
    #8 en = 1'b0;
    #5 en = 1'b1;
    send_pattern();
    #1500;
    expect_sent("en dropped for 5 ns in a pulse");
    expect_host("en dropped for 5 ns in a pulse");

    // en low for 5 ns inside a pulse with the bias kept up, so the reset
    // ends before the pulse does and its fall must leave ready low
    bias_start = 2.0;
    @(posedge clk_q);
    #8 en = 1'b0;
    #5 en = 1'b1;
    send_pattern();
    #1500;
    expect_sent("en dropped for 5 ns with the bias up");
    expect_host("en dropped for 5 ns with the bias up");
    bias_start = 120.0;

    // supply dip of 5 ns inside a pulse
    send_pattern();
    repeat (3) @(posedge clk_q);
    #8;
    supply_dip(5.0);
    send_pattern();
    #1500;
    expect_sent("supply dip of 5 ns in a pulse");
    expect_host("supply dip of 5 ns in a pulse");

    // supply dip inside a window mid-burst, bias back in a low phase
    send_pattern();
    repeat (2) @(posedge clk_q);
    #8;
    supply_dip(30.0);
    send_pattern();
    #1500;
    expect_sent("supply dip in a window");
    expect_host("supply dip in a window");

    // supply dip from a low phase, bias back in a high phase
    after_rise(60); supply_dip(55.0);
    send_pattern();
    #1500;
    expect_sent("supply dip in a low phase");
    expect_host("supply dip in a low phase");

    // clk stopped low for four periods, then restarted
    send_pattern();
    after_rise(50); clock_mode = STOPPED_LOW;
    #400 clock_mode = RUNNING;
    #900;
    expect_sent("clk stopped low");

    // clk stopped high for two periods, then restarted
    send_pattern();
    after_rise(10); clock_mode = STOPPED_HIGH;
    #180 clock_mode = RUNNING;
    #900;
    expect_sent("clk stopped high");

    // bank code moved to its neighbours while receiving, all pins at once
    send_pattern();
    after_rise(50); code_pin = 6'd33;
    repeat (2) @(posedge clk);
    #12 code_pin = 6'd31;
    #900;
    expect_sent("code changed");
    after_rise(50); code_pin = 6'd32;

    // code 31 to 32 and trim 15 to 16 a pin at a time inside a window,
    // then back in the other order
    after_rise(50); begin
      code_pin = 6'd31;
      trim_pin = 5'd15;
    end
    send_pattern();
    repeat (2) @(posedge clk_q);
    #3;
    step_pins(6'd32, 5'd16, 0);
    expect_held(6'd31, 5'd15, "stepped up, clk high");
    @(negedge clk);
    #(SLACK) expect_held(6'd32, 5'd16, "stepped up, after the clk fall");
    @(posedge clk_q);
    #3;
    step_pins(6'd31, 5'd15, 1);
    expect_held(6'd32, 5'd16, "stepped down, clk high");
    @(negedge clk);
    #(SLACK) expect_held(6'd31, 5'd15, "stepped down, after the clk fall");
    #900;
    expect_sent("code and trim stepped in a window");
    after_rise(50); begin
      code_pin = 6'd32;
      trim_pin = 5'd16;
    end

    // power down to the end
    after_rise(50); en = 1'b0;
    #350;

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
