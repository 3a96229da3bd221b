// Real-number model of the Rebeq receiver chain, one envelope-domain evaluation a bit.
`timescale 1ns / 1ps

module rebeq_model #(
  // FRONT END
  parameter real lna_gain_db = 18.0,     // matched input to LNA drain at the carrier
  parameter real lna_noise_nv = 0.7,     // nV/rtHz at the matched input, source included
  parameter real s2d_ms = 12.5,          // differential tank current per volt at the S2D input
  parameter real s2d_noise_nv = 2.0,     // nV/rtHz at the S2D input, tank loss included
  parameter real lna_ghz = 4.1,          // centre of the front end's response
  parameter real lna_bw_mhz = 240.0,     // its half bandwidth, the envelope's pole

  // TANK AND BANK
  parameter real tank_pf = 0.8,          // differential
  parameter real tank_ms = 2.5,          // differential loss with every block attached
  parameter real carrier_ghz = 3.993,
  parameter real bank_ghz = 3.993,       // resonance at bank_code
  parameter integer bank_code = 32,
  parameter real bank_step_mhz = 11.0,   // frequency rises with code

  // QUENCHED OSCILLATOR
  parameter real prebias_ms = 1.25,      // net loss with the tail idling at its pre-bias
  parameter real ramp_ns = 0.5,          // tail leaves its pre-bias
  parameter real step_ms = 0.0,          // change of negative conductance at that moment
  parameter real ramp_tau_ns = 1.5,      // then settles to its plateau
  parameter real excess_ms = 1.25,       // excess conductance on the plateau
  parameter real strobe_ns = 7.5,
  parameter real limit_mv = 700.0,       // compression of the envelope at the strobe, van der Pol

  // PULSE
  parameter real pulse_ns = 3.0,         // centre after clk crosses half its swing
  parameter real pulse_sigma_ns = 0.966,

  // DETECTOR AND COMPARATOR
  parameter real det_k_per_v = 0.704,    // small-signal square law, V out per V^2 of tank peak
  parameter real det_sat_mv = 280.0,
  parameter real det_rest_mv = 0.0,      // output with the tank at rest
  parameter real det_tau_ns = 0.0,       // pole of the square law, seen on a growing envelope
  parameter real threshold_mv = 15.84,
  parameter real offset_mv = 0.0,

  // START-UP AND NOISE
  parameter real settle_ns = 200.0,      // bias within 5% of its final current
  parameter integer seed = 1,
  parameter real step_ns = 0.01
) (
  input  logic       en,       // analog blocks enabled (bias_en)
  input  logic       data_en,  // active-low reset of the data register (release)
  input  logic       clk,      // gated quench clock, high for the 25 ns on-window
  input  logic [5:0] code,     // bank code
  input  real        rf_mv,    // peak of the pulse in this bit period at the matched input, mV (0 for a zero)
  output logic       data      // decision registered at the falling edge of clk, 0 while data_en is low
);

  localparam real PI = 3.14159265358979;
  localparam real START_NS = -2.0;       // integration starts before the edge to catch the pulse's leading tail

  // FIGURES OF THE LAST BIT
  real lna_gain;
  real front_end_gain;                   // at the carrier and the current code
  real noise_nv;                         // input-referred, LNA and S2D together
  real tank_ghz;
  real growth_np;                        // from the crossing to the strobe
  real signal_mv;                        // linear envelope at the strobe, noise free
  real noise_mv;                         // rms of each quadrature at the strobe
  real tank_mv;                          // limited envelope at the strobe, noise included
  real det_mv;
  real bias_fraction;
  logic decision;
  integer bits;
  integer state;


  // response of the last evaluation to a 1 mV pulse, reused while code and bias stay
  real cached_scale;
  integer cached_bank;
  real cached_r, cached_i, cached_variance, cached_growth;
  logic cached;

  real en_rise_ns;
  real edge_ns;
  real sampled_mv;

  initial begin
    state = seed;
    data = 1'b0;
    decision = 1'b0;
    bits = 0;
    en_rise_ns = 0.0;
    cached = 1'b0;
    lna_gain = $pow(10.0, lna_gain_db / 20.0);
    noise_nv = $sqrt(lna_noise_nv * lna_noise_nv + s2d_noise_nv * s2d_noise_nv / (lna_gain * lna_gain));
  end

  // RESONATOR
  function automatic real resonance_ghz(input integer bank);
    resonance_ghz = bank_ghz + 1e-3 * bank_step_mhz * (bank - bank_code);
  endfunction

  // Detuning of the envelope, (w^2 - w0^2)/2w in rad/ns, exact at the carrier.
  function automatic real detuning(input integer bank);
    real w, w0;
    w = 2.0 * PI * carrier_ghz;
    w0 = 2.0 * PI * resonance_ghz(bank);
    detuning = (w * w - w0 * w0) / (2.0 * w);
  endfunction

  function automatic real gain_at(input integer bank, input real scale);
    real decay, beta;
    decay = tank_ms / (2.0 * tank_pf);
    beta = detuning(bank);
    gain_at = scale * lna_gain * scale * s2d_ms / tank_ms / $sqrt(1.0 + (beta / decay) * (beta / decay));
  endfunction

  // EXCESS CONDUCTANCE OF THE TAIL
  // The pair's negative conductance leaves its pre-bias with a step and
  // rises to its plateau as an RC charge. It follows the bias as the tail
  // current does.
  function automatic real excess_at(input real t, input real scale);
    real rise;
    if (t <= ramp_ns)
      rise = 0.0;
    else
      rise = step_ms + (prebias_ms - step_ms + excess_ms) * (1.0 - $exp(-(t - ramp_ns) / ramp_tau_ns));
    excess_at = scale * (tank_ms - prebias_ms + rise) - tank_ms;
  endfunction

  // DETECTOR
  // An envelope growing at rate per ns drives the square law at twice that,
  // and the detector's pole reads it 1 + 2 rate tau low.
  function automatic real detector_mv(input real amplitude_mv, input real rate);
    real square;
    square = 1e-3 * det_k_per_v * amplitude_mv * amplitude_mv;
    if (rate > 0.0)
      square = square / (1.0 + 2.0 * det_tau_ns * rate);
    detector_mv = det_rest_mv + square / (1.0 + square / det_sat_mv);
  endfunction

  // growth rate of the linear envelope at the strobe
  function automatic real strobe_rate(input real scale);
    strobe_rate = excess_at(strobe_ns, scale) / (2.0 * tank_pf);
  endfunction

  // GAUSSIAN DRAW
  function automatic real uniform();
    integer draw;
    draw = $random(state);
    uniform = ($itor(draw) + 2147483648.5) / 4294967296.0;
  endfunction

  // LINEAR ENVELOPE AT THE STROBE
  // The tank envelope V obeys dV/dt = -(s + j b) V + s0 A y(t) with
  // s = -G_excess/2C, s0 = G_tank/2C, b the detuning and A the front-end
  // gain at the carrier, so a steady input gives V = A u on tune. y is the
  // input u(t) through the LNA's resonance, dy/dt = -g (y - u) with
  // g = w_l + j b_l its pole about the carrier. The pole delays a pulse
  // into the tank's growth, which costs a one about a third of its
  // envelope at the fast corner, while the noise near the carrier passes.
  // LNA noise goes through the pole and S2D noise straight into the tank,
  // each white with density S, so the second moments P = E[V V*],
  // Q = E[V y*] and R = E[y y*] obey
  //   dR/dt = -2 w_l R + 2 |g|^2 S_lna
  //   dQ/dt = -(s + j b + g*) Q + s0 A R
  //   dP/dt = -2 s P + 2 s0 A Re(Q) + 2 (s0 A)^2 S_s2d
  // and each quadrature of the tank noise has variance P/2.
  task automatic propagate(input integer bank, input real scale);
    real t, sigma, pulse, drive, decay0, beta, gain, lna_density, s2d_density;
    real vr, vi, rotate_r, rotate_i, shrink, next_r, next_i, theta;
    real pole_r, pole_i, pole_2, fade, turn_r, turn_i, yr, yi, mid_r, mid_i, next_yr, next_yi;
    real tank_power, cross_r, cross_i, lna_power, cross_decay, cross_turn, mid_power, cross_mid_r;
    real wc, wl;
    decay0 = tank_ms / (2.0 * tank_pf);
    beta = detuning(bank);
    gain = scale * lna_gain * scale * s2d_ms / tank_ms;
    drive = decay0 * gain;
    lna_density = 1e-3 * lna_noise_nv * lna_noise_nv;
    s2d_density = 1e-3 * s2d_noise_nv * s2d_noise_nv / (lna_gain * lna_gain);
    wc = 2.0 * PI * carrier_ghz;
    wl = 2.0 * PI * lna_ghz;
    pole_r = 2.0 * PI * 1e-3 * lna_bw_mhz;
    pole_i = (wc * wc - wl * wl) / (2.0 * wc);
    pole_2 = pole_r * pole_r + pole_i * pole_i;

    // tank and LNA at rest before the edge, noise at its steady state
    sigma = -excess_at(START_NS, scale) / (2.0 * tank_pf);
    vr = 0.0;
    vi = 0.0;
    yr = 0.0;
    yi = 0.0;
    lna_power = pole_2 * lna_density / pole_r;
    cross_r = drive * lna_power * (sigma + pole_r)
              / ((sigma + pole_r) * (sigma + pole_r) + (beta - pole_i) * (beta - pole_i));
    tank_power = (2.0 * drive * cross_r + 2.0 * drive * drive * s2d_density) / (2.0 * sigma);
    cross_i = -drive * lna_power * (beta - pole_i)
              / ((sigma + pole_r) * (sigma + pole_r) + (beta - pole_i) * (beta - pole_i));
    theta = 0.0;

    // the LNA's step response over one step, exp(-g dt)
    fade = $exp(-pole_r * step_ns);
    turn_r = fade * $cos(pole_i * step_ns);
    turn_i = -fade * $sin(pole_i * step_ns);

    for (t = START_NS; t < strobe_ns - 0.5 * step_ns; t = t + step_ns) begin
      sigma = -excess_at(t + 0.5 * step_ns, scale) / (2.0 * tank_pf);
      if (sigma < 0.0)
        theta = theta - sigma * step_ns;
      pulse = $exp(-0.5 * ((t + 0.5 * step_ns - pulse_ns) / pulse_sigma_ns) ** 2);

      // signal through the LNA, held input over the step
      next_yr = pulse + (yr - pulse) * turn_r - yi * turn_i;
      next_yi = (yr - pulse) * turn_i + yi * turn_r;
      mid_r = 0.5 * (yr + next_yr);
      mid_i = 0.5 * (yi + next_yi);
      yr = next_yr;
      yi = next_yi;

      // tank
      shrink = $exp(-sigma * step_ns);
      rotate_r = shrink * $cos(beta * step_ns);
      rotate_i = -shrink * $sin(beta * step_ns);
      next_r = vr * rotate_r - vi * rotate_i
               + drive * step_ns * $sqrt(shrink) * (mid_r * $cos(0.5 * beta * step_ns) + mid_i * $sin(0.5 * beta * step_ns));
      next_i = vr * rotate_i + vi * rotate_r
               + drive * step_ns * $sqrt(shrink) * (mid_i * $cos(0.5 * beta * step_ns) - mid_r * $sin(0.5 * beta * step_ns));
      vr = next_r;
      vi = next_i;

      // second moments
      mid_power = lna_power;
      lna_power = lna_power * fade * fade + pole_2 * lna_density * (1.0 - fade * fade) / pole_r;
      mid_power = 0.5 * (mid_power + lna_power);
      cross_decay = $exp(-(sigma + pole_r) * step_ns);
      cross_turn = -(beta - pole_i) * step_ns;
      cross_mid_r = cross_r;
      next_r = cross_decay * (cross_r * $cos(cross_turn) - cross_i * $sin(cross_turn)) + drive * mid_power * step_ns;
      next_i = cross_decay * (cross_r * $sin(cross_turn) + cross_i * $cos(cross_turn));
      cross_r = next_r;
      cross_i = next_i;
      cross_mid_r = 0.5 * (cross_mid_r + cross_r);
      tank_power = tank_power * shrink * shrink
                   + (2.0 * drive * cross_mid_r + 2.0 * drive * drive * s2d_density) * step_ns * shrink;
    end

    cached = 1'b1;
    cached_bank = bank;
    cached_scale = scale;
    cached_r = vr;
    cached_i = vi;
    cached_variance = 0.5 * tank_power;
    cached_growth = theta;
  endtask

  // ONE BIT AT THE STROBE
  // The linear part scales with the pulse and is reused while the code and
  // bias stay, and one complex Gaussian draw adds the noise. The
  // oscillator then limits as a van der Pol envelope,
  // V_lim = V / sqrt(1 + (V/V_limit)^2).
  task automatic evaluate(input real pulse_mv, input integer bank, input real scale, output logic result);
    real u1, u2, radius, noisy_r, noisy_i, amplitude;
    if (!(cached && cached_bank == bank && cached_scale == scale))
      propagate(bank, scale);
    growth_np = cached_growth;
    signal_mv = pulse_mv * $sqrt(cached_r * cached_r + cached_i * cached_i);
    noise_mv = $sqrt(cached_variance);

    // Box-Muller pair for the two quadratures
    u1 = uniform();
    u2 = uniform();
    radius = $sqrt(-2.0 * $ln(u1));
    noisy_r = pulse_mv * cached_r + noise_mv * radius * $cos(2.0 * PI * u2);
    noisy_i = pulse_mv * cached_i + noise_mv * radius * $sin(2.0 * PI * u2);
    amplitude = $sqrt(noisy_r * noisy_r + noisy_i * noisy_i);

    // limiting slows the limited envelope's growth by the same factor
    tank_mv = amplitude / $sqrt(1.0 + (amplitude / limit_mv) ** 2);
    det_mv = detector_mv(tank_mv, strobe_rate(scale) / (1.0 + (amplitude / limit_mv) ** 2));
    result = (det_mv > threshold_mv + offset_mv);
  endtask

  // DECISION LEVEL REFERRED TO THE LINEAR ENVELOPE
  // The inverse of the detector law, its lag and the limiting at the
  // settled bias. With V^2 = u and S the square law's output,
  // S = 1e-3 k u / (1 + u/L^2 + 2 tau rate), which is linear in u. A level
  // the limited swing cannot reach is returned as -1.
  function automatic real threshold_linear_mv();
    real need, square, rate, room;
    need = threshold_mv + offset_mv - det_rest_mv;
    rate = strobe_rate(1.0);
    if (rate < 0.0)
      rate = 0.0;
    if (need <= 0.0)
      threshold_linear_mv = 0.0;
    else if (need >= det_sat_mv)
      threshold_linear_mv = -1.0;
    else begin
      square = need / (1.0 - need / det_sat_mv);
      room = 1e-3 * det_k_per_v - square / (limit_mv * limit_mv);
      if (room <= 0.0)
        threshold_linear_mv = -1.0;
      else
        threshold_linear_mv = $sqrt(square * (1.0 + 2.0 * det_tau_ns * rate) / room);
    end
  endfunction

  // BIAS SETTLING
  // The reference current rises as 1 - exp(-t/tau) and is within 5% at
  // settle_ns. Gains scale with it, and so does the tail, so an early window
  // may never cross to negative conductance.
  always @(posedge en) en_rise_ns = $realtime;

  assign tank_ghz = resonance_ghz(code);
  assign front_end_gain = gain_at(code, 1.0);

  // DECISION AT THE STROBE
  // A window that opens before the bias has settled is decided at the
  // bias it has then and again at the settled bias. Where the two differ
  // the real trajectory decides, which the model does not know, so the
  // decision is unknown.
  always @(posedge clk) if (en) begin : window
    logic settled, early;
    edge_ns = $realtime;
    sampled_mv = rf_mv;
    bias_fraction = 1.0 - $exp(-(edge_ns - en_rise_ns) * $ln(20.0) / settle_ns);
    #(strobe_ns);
    if (en) begin
      if (bias_fraction < 0.95) begin
        evaluate(sampled_mv, code, bias_fraction, early);
        evaluate(sampled_mv, code, 1.0, settled);
        decision = (early === settled) ? settled : 1'bx;
      end else begin
        evaluate(sampled_mv, code, 1.0, settled);
        decision = settled;
      end
      bits = bits + 1;
    end
  end

  // DATA REGISTER
  // decision is the comparator's SR latch, which has no reset and stays
  // powered with en low. It keeps its state across en and changes only at a
  // strobe inside a clk window.
  always @(negedge clk or negedge data_en)
    if (!data_en)
      data <= 1'b0;
    else
      data <= decision;

endmodule
