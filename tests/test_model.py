import math
import os
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases", "model")
sys.path.insert(0, os.path.join(ROOT, "model"))

import characterise as model  # noqa: E402


# INPUT POWER

def test_binding_input_is_minus_56_7_dbm():
    assert model.average_dbm(5.0) == pytest.approx(-56.7, abs=0.05)
    assert model.peak_mv(-60.0) == pytest.approx(3.42, abs=0.01)
    assert model.peak_mv(model.average_dbm(2.0)) == pytest.approx(2.0, rel=1e-9)


# READING

def test_figures_of_a_log():
    found = model.figures(open(os.path.join(CASES, "ngspice.log")).read())
    assert found["best_code"] == 32
    assert found["tank_onoise"] == pytest.approx(2.6506e-8)
    assert "level" not in found


def test_garbled_figure_fails():
    with pytest.raises(model.CharacteriseError):
        model.figures(open(os.path.join(CASES, "ngspice_garbled.log")).read())


def test_missing_figure_fails():
    with pytest.raises(model.CharacteriseError):
        model.need({"lna_gain": 8.0}, ["lna_gain", "transistor_gain"], "frontend.sp")


def test_garbled_and_missing_columns_fail():
    with pytest.raises(model.CharacteriseError):
        model.read_columns(os.path.join(CASES, "tank_garbled.dat"), 3)
    with pytest.raises(model.CharacteriseError):
        model.read_columns(os.path.join(CASES, "absent.dat"), 3)
    with pytest.raises(model.CharacteriseError):
        model.read_columns(os.path.join(CASES, "tank.dat"), 4)


# COILS

def test_chain_coils_known_answer():
    coils = model.chain_coils(os.path.join(CASES, "chain.spice"))
    assert coils == {"ls": "12n", "ld": "2.5n", "ltank": "0.9n"}


def test_chain_without_a_coil_fails():
    with pytest.raises(model.CharacteriseError):
        model.chain_coils(os.path.join(CASES, "chain_no_ld.spice"))
    with pytest.raises(model.CharacteriseError):
        model.chain_coils(os.path.join(CASES, "ngspice.log"))


# TANK

def test_tank_fit_known_answer():
    frequency, z_real, z_imag = model.read_columns(os.path.join(CASES, "tank.dat"), 3)
    f0, conductance, capacitance = model.fit_tank(frequency, z_real, z_imag)
    assert f0 == pytest.approx(4.0e9, abs=1e6)
    assert conductance == pytest.approx(2.5e-3, rel=0.01)
    assert capacitance == pytest.approx(0.8e-12, rel=0.02)
    assert model.tank_gain(f0, conductance, capacitance, f0) == pytest.approx(400.0, rel=0.01)
    # Q of 8, so 5% low the detuning is 0.8 and the gain falls by sqrt(1.64)
    assert model.tank_gain(f0, conductance, capacitance, 3.8e9) == pytest.approx(400.0 / math.sqrt(1.64), rel=0.02)


def test_tank_with_negative_loss_fails():
    frequency, z_real, z_imag = model.read_columns(os.path.join(CASES, "tank.dat"), 3)
    with pytest.raises(model.CharacteriseError):
        model.fit_tank(frequency, [-value for value in z_real], z_imag)


def test_tank_without_resonance_fails():
    frequency, z_real, z_imag = model.read_columns(os.path.join(CASES, "tank.dat"), 3)
    with pytest.raises(model.CharacteriseError):
        model.fit_tank(frequency[:20], z_real[:20], z_imag[:20])


# DETECTOR

def test_detector_fit_known_answer():
    amplitudes = [0.04, 0.08, 0.15, 0.25, 0.4, 0.7]
    levels = [0.7 * a * a / (1.0 + 0.7 * a * a / 0.3) for a in amplitudes]
    gain, saturation = model.fit_detector(amplitudes, levels)
    assert gain == pytest.approx(0.7, rel=0.01)
    assert saturation == pytest.approx(0.3, rel=0.01)


def test_detector_with_a_negative_level_fails():
    with pytest.raises(model.CharacteriseError):
        model.fit_detector([0.04, 0.08, 0.15], [1e-3, -4e-3, 15e-3])


# PRE-BIAS DAMPING

def resonance(damping, phase_deg=20.0, scale=3.0e-3, f0=4.0e9, capacitance=0.8e-12):
    """LNA drain and tank columns of a damped resonator behind a rotated gm."""
    inductance = 1.0 / ((2 * math.pi * f0) ** 2 * capacitance)
    conductance = 2.0 * capacitance * damping
    rotation = scale * complex(math.cos(math.radians(phase_deg)), math.sin(math.radians(phase_deg)))
    frequency = [3.6e9 + 5e6 * step for step in range(161)]
    columns = [[], [], [], []]
    for f in frequency:
        omega = 2 * math.pi * f
        tank = rotation / complex(conductance, omega * capacitance - 1.0 / (omega * inductance))
        for column, value in zip(columns, (0.5, 0.0, tank.real, tank.imag)):
            column.append(value)
    return [frequency] + columns


def test_damping_fit_known_answer():
    f0, damping = model.fit_damping(*resonance(0.6e9))
    assert f0 == pytest.approx(4.0e9, rel=2e-3)
    assert damping == pytest.approx(0.6e9, rel=0.02)
    # the phase of gm and its size do not enter
    assert model.fit_damping(*resonance(0.6e9, phase_deg=-35.0, scale=9e-3))[1] == pytest.approx(0.6e9, rel=0.02)
    assert model.fit_damping(*resonance(1.2e9))[1] == pytest.approx(1.2e9, rel=0.02)


def test_damping_fit_without_peak_fails():
    frequency, *columns = resonance(0.6e9, f0=4.6e9)
    with pytest.raises(model.CharacteriseError):
        model.fit_damping(frequency, *columns)
    frequency, *columns = resonance(0.6e9)
    columns[0] = [0.0] * len(frequency)
    with pytest.raises(model.CharacteriseError):
        model.fit_damping(frequency, *columns)


def test_least_squares_known_answer():
    rows = [(1.0, x, x * x) for x in (-2.0, -1.0, 0.0, 1.0, 3.0)]
    values = [4.0 - 3.0 * x + 0.5 * x * x for _, x, _ in rows]
    assert model.least_squares(rows, values) == pytest.approx([4.0, -3.0, 0.5], abs=1e-9)
    with pytest.raises(model.CharacteriseError):
        model.least_squares([(1.0, 2.0), (2.0, 4.0), (3.0, 6.0)], [1.0, 2.0, 3.0])


# GROWTH

def profile(moment, damping, delay, step, tau, rate):
    """Damping in 1/ns at moment ns after the edge, as the model writes it."""
    if moment <= delay:
        return damping
    swing = damping - step + rate
    return damping - step - swing * (1.0 - math.exp(-(moment - delay) / tau))


def kicked(damping=0.6, delay=0.3, step=0.2, tau=2.0, rate=0.9, strobe_ns=7.0, edge=5e-9, stop=14e-9, spacing=5e-12):
    time, tank, strobe, clock = [], [], [], []
    log_envelope = 0.0
    for index in range(int(round(stop / spacing)) + 1):
        moment = index * spacing
        after = 1e9 * (moment - edge)
        log_envelope -= profile(after, damping, delay, step, tau, rate) * 1e9 * spacing
        time.append(moment)
        tank.append(1e-4 * math.exp(log_envelope) * math.sin(2 * math.pi * model.CARRIER * moment))
        strobe.append(1.2 if after >= strobe_ns else 0.0)
        clock.append(1.2 if after >= 0.0 else 0.0)
    return time, tank, strobe, clock


def test_peaks_follow_the_envelope():
    time = [1e-12 * step for step in range(4000)]
    wave = [math.exp(2e8 * moment) * math.sin(2 * math.pi * 4e9 * moment) for moment in time]
    found = model.peaks(time, wave)
    assert len(found) == pytest.approx(32, abs=1)
    for moment, value in found:
        assert value == pytest.approx(math.exp(2e8 * moment), rel=1e-3)


def test_ramp_growth_known_answer():
    # s_p 0.78125, K 1.5625 and r 0.78125 per ns, crossing at 0.5 + 1.5 ln 2 ns
    crossing, growth = model.ramp_growth(0.78125, 0.0, 1.5625, 0.5, 1.5, 7.5)
    assert crossing == pytest.approx(1.5397, abs=1e-3)
    assert growth == pytest.approx(3.507, abs=2e-3)
    # a step past the pre-bias crosses at once
    assert model.ramp_growth(0.5, 0.7, 1.0, 0.5, 1.5, 7.5)[0] == pytest.approx(0.5)


def test_ramp_fit_known_answer():
    ramp = model.fit_ramp(*kicked(), damping_per_ns=0.6)
    assert ramp["delay_ns"] == pytest.approx(0.3, abs=0.03)
    assert ramp["step_np_per_ns"] == pytest.approx(0.2, abs=0.03)
    assert ramp["tau_ns"] == pytest.approx(2.0, rel=0.05)
    assert ramp["rate_np_per_ns"] == pytest.approx(0.9, rel=0.03)
    assert ramp["strobe_ns"] == pytest.approx(7.0, abs=0.01)
    # growth of the profile itself from its crossing to the strobe
    steps = [0.001 * index for index in range(7001)]
    growth = sum(max(0.0, -profile(moment, 0.6, 0.3, 0.2, 2.0, 0.9)) * 0.001 for moment in steps)
    assert ramp["growth_np"] == pytest.approx(growth, abs=0.03)
    assert ramp["residual_np"] < 0.01


def test_ramp_fit_finds_a_late_slow_ramp():
    ramp = model.fit_ramp(*kicked(damping=0.7, delay=0.8, step=0.0, tau=4.0, rate=0.45, strobe_ns=8.9),
                          damping_per_ns=0.7)
    # without a step the kink is soft, so the delay trades against the step
    assert ramp["delay_ns"] == pytest.approx(0.8, abs=0.25)
    assert ramp["rate_np_per_ns"] == pytest.approx(0.45, rel=0.05)
    assert ramp["crossing_ns"] == pytest.approx(4.553, abs=0.1)
    assert ramp["growth_np"] == pytest.approx(0.763, abs=0.03)


def test_ramp_fit_with_wrong_damping_fails():
    with pytest.raises(model.CharacteriseError):
        model.fit_ramp(*kicked(), damping_per_ns=-0.6)
    with pytest.raises(model.CharacteriseError):
        model.fit_ramp(*kicked(), damping_per_ns=3.0)


def test_ramp_fit_without_strobe_fails():
    time, tank, strobe, clock = kicked()
    with pytest.raises(model.CharacteriseError):
        model.fit_ramp(time, tank, [0.0] * len(strobe), clock, damping_per_ns=0.6)


def test_decaying_envelope_fails():
    with pytest.raises(model.CharacteriseError):
        model.fit_ramp(*kicked(step=0.0, rate=-0.3), damping_per_ns=0.6)


def test_compression_known_answer():
    # a reference of 10 uV reads 5 mV, and the others follow V / sqrt(1 + (V/480)^2)
    emfs = [10e-6, 250e-6, 500e-6, 1e-3]
    linear = [5.0 * emf / 10e-6 for emf in emfs]
    envelopes = [value / math.sqrt(1.0 + (value / 480.0) ** 2) for value in linear]
    envelopes[0] = 5.0
    assert model.fit_compression(emfs, envelopes) == pytest.approx(480.0, rel=1e-3)
    # the order of the runs does not matter
    assert model.fit_compression(emfs[::-1], envelopes[::-1]) == pytest.approx(480.0, rel=1e-3)


def test_compression_without_compression_fails():
    emfs = [10e-6, 250e-6, 500e-6]
    with pytest.raises(model.CharacteriseError):
        model.fit_compression(emfs, [5.0, 130.0, 270.0])
    with pytest.raises(model.CharacteriseError):
        model.fit_compression(emfs[:2], [5.0, 120.0])


def test_clock_rise_offset():
    time, _, _, clock = kicked()
    # the clock of the kicked profile steps at 5 ns, so half its swing is there too
    assert model.clock_rise_offset_ns(time, clock, 5.0) == pytest.approx(0.0, abs=0.01)
    assert model.clock_rise_offset_ns(time, clock, 4.9) == pytest.approx(0.1, abs=0.01)


def test_bench_growth_of_a_missing_file_fails():
    with pytest.raises(model.CharacteriseError):
        model.bench_growth(os.path.join(CASES, "absent.dat"))


# ERROR RATE

def test_false_alarm_is_rayleigh():
    assert model.false_alarm_probability(1.0, 3.0) == pytest.approx(math.exp(-4.5), rel=1e-9)


def test_miss_without_signal_is_rayleigh():
    assert model.miss_probability(0.0, 1.0, 1.0) == pytest.approx(1.0 - math.exp(-0.5), rel=1e-4)
    assert model.miss_probability(0.0, 2.0, 1.0) == pytest.approx(1.0 - math.exp(-0.125), rel=1e-4)


def test_miss_of_a_strong_one_is_nearly_gaussian():
    # Q(5) is 2.87e-7; the Rician tail differs by well under a factor 1.5
    miss = model.miss_probability(10.0, 1.0, 5.0)
    assert 2.87e-7 / 1.5 < miss < 2.87e-7 * 1.5


def test_error_rate_is_the_mean_of_both_kinds():
    rate = model.bit_error_rate(10.0, 1.0, 5.0)
    expected = 0.5 * (model.miss_probability(10.0, 1.0, 5.0) + math.exp(-12.5))
    assert rate == pytest.approx(expected, rel=1e-9)
    assert model.bit_error_rate(10.0, 1.0, -1.0) == 0.5


def test_detector_lag_known_answer():
    # 0.7 V^-1 at 200 mV is 28 mV, 25 mV after 250 mV of saturation; a pole of
    # 0.2 ns reads it 1.2 and 1.4 times low at 0.5 and 1 Np/ns
    square = 0.7 * 0.04
    levels = [square / lag / (1.0 + square / lag / 0.25) for lag in (1.2, 1.4)]
    assert model.fit_detector_lag(levels, [0.5, 1.0], 0.7, 0.25) == pytest.approx(0.2, rel=1e-9)
    assert model.fit_detector_lag(levels[::-1], [1.0, 0.5], 0.7, 0.25) == pytest.approx(0.2, rel=1e-9)
    # a detector that reads high on a growing envelope has no lag
    assert model.fit_detector_lag([0.03, 0.03], [0.5, 1.0], 0.7, 0.25) == 0.0
    with pytest.raises(model.CharacteriseError):
        model.fit_detector_lag([0.02, -0.01], [0.5, 1.0], 0.7, 0.25)


def test_zero_detector_levels():
    parameters = {"limit_mv": 700.0, "det_k_per_v": 0.7, "det_sat_mv": 250.0, "det_rest_mv": 0.0}
    assert model.rayleigh_quantile(30.0, 0.5) == pytest.approx(30.0 * math.sqrt(2.0 * math.log(2.0)), rel=1e-9)
    # 0.7 V^-1 (40 mV)^2 = 1.12 mV, less 0.8% for limiting and saturation
    assert model.detector_level_mv(40.0, parameters) == pytest.approx(1.111, rel=0.002)
    assert model.detector_level_mv(40.0, parameters) < 1.12
    with pytest.raises(model.CharacteriseError):
        model.rayleigh_quantile(30.0, 1.0)


def test_stationary_noise_known_answer():
    # 20 dB and 10 mS into 2 x 0.8 pF drive 62.5 per ns; 1 nV/rtHz in all;
    # 0.5 per ns of damping leaves 62.5^2 x 1e-3 mV^2 per quadrature
    # with an LNA far wider than the tank
    parameters = {"lna_gain_db": 20.0, "lna_noise_nv": 0.6, "s2d_noise_nv": 8.0, "s2d_ms": 10.0,
                  "tank_pf": 0.8, "prebias_ms": 0.8, "lna_ghz": 3.993, "lna_bw_mhz": 1e9}
    assert model.stationary_noise_mv(parameters) == pytest.approx(62.5 * math.sqrt(1e-3), rel=1e-6)
    parameters["prebias_ms"] = 3.2
    assert model.stationary_noise_mv(parameters) == pytest.approx(0.5 * 62.5 * math.sqrt(1e-3), rel=1e-6)
    parameters["prebias_ms"] = -0.8
    with pytest.raises(model.CharacteriseError):
        model.stationary_noise_mv(parameters)


def test_stationary_noise_through_the_lna_pole():
    # a pole of 0.5 per ns on tune, as wide as the idling tank, halves the
    # LNA's 0.36 nV^2/Hz and leaves the S2D's 0.64
    parameters = {"lna_gain_db": 20.0, "lna_noise_nv": 0.6, "s2d_noise_nv": 8.0, "s2d_ms": 10.0,
                  "tank_pf": 0.8, "prebias_ms": 0.8, "lna_ghz": 3.993, "lna_bw_mhz": 500.0 / (2.0 * math.pi)}
    assert model.stationary_noise_mv(parameters) == pytest.approx(62.5 * math.sqrt(1e-3 * 0.82), rel=1e-6)
    # 0.5 per ns off tune as well: |g|^2 Re(1 / (s_p + g*)) / w_l = 0.5 / 0.5 / 1.25 = 0.8
    parameters["lna_ghz"] = 3.993 - 0.5 / (2.0 * math.pi)
    assert model.stationary_noise_mv(parameters) == pytest.approx(62.5 * math.sqrt(1e-3 * (0.8 * 0.36 + 0.64)),
                                                                   rel=2e-3)
    parameters["lna_bw_mhz"] = 0.0
    with pytest.raises(model.CharacteriseError):
        model.stationary_noise_mv(parameters)


def lna_response(centre=4.2e9, half=245e6, scale=6.0, phase_deg=30.0):
    frequency = [3.6e9 + 5e6 * step for step in range(161)]
    gain = scale * half * complex(math.cos(math.radians(phase_deg)), math.sin(math.radians(phase_deg)))
    response = [gain / complex(half, f - centre) for f in frequency]
    return frequency, [value.real for value in response], [value.imag for value in response]


def test_lna_fit_known_answer():
    centre, half = model.fit_lna(*lna_response())
    assert centre == pytest.approx(4.2e9, rel=1e-6)
    assert half == pytest.approx(245e6, rel=1e-6)
    assert model.fit_lna(*lna_response(centre=3.9e9, half=150e6, phase_deg=-60.0))[1] == pytest.approx(150e6, rel=1e-6)


def test_lna_fit_without_a_resonance_fails():
    frequency, real, imag = lna_response(centre=4.6e9)
    with pytest.raises(model.CharacteriseError):
        model.fit_lna(frequency, real, imag)
    frequency, real, imag = lna_response()
    # two narrow resonances of equal weight are no single pole
    frequency, real, imag = lna_response(centre=4.25e9, half=60e6)
    second = lna_response(centre=3.75e9, half=60e6)
    with pytest.raises(model.CharacteriseError):
        model.fit_lna(frequency, [a + b for a, b in zip(real, second[1])], [a + b for a, b in zip(imag, second[2])])


def test_sensitivity_interpolates_in_log():
    levels = [-90.0, -85.0, -80.0]
    assert model.sensitivity(levels, [0.1, 0.01, 1e-4]) == pytest.approx(-82.5, abs=1e-9)
    assert model.sensitivity(levels, [0.1, 1e-4, 1e-5]) == pytest.approx(-86.667, abs=1e-3)


def test_sensitivity_out_of_range_fails():
    with pytest.raises(model.CharacteriseError):
        model.sensitivity([-90.0, -85.0], [0.4, 0.1])


# MODEL EQUATIONS IN ICARUS

def test_model_equations(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog is not installed")
    bench = tmp_path / "bench.sv"
    bench.write_text("""`timescale 1ns / 1ps
module bench;
  logic en = 1'b0, clk = 1'b0;
  logic [5:0] code = 6'd32;
  real rf_mv = 0.0;
  wire data;
  rebeq_model dut (.en(en), .clk(clk), .code(code), .rf_mv(rf_mv), .data(data));
  initial begin
    $display("detector_150 = %.5f", dut.detector_mv(150.0, 0.0));
    $display("threshold_linear = %.5f", dut.threshold_linear_mv());
    #10 en = 1'b1;
    #490 rf_mv = 5.0;
    clk = 1'b1;
    #25 clk = 1'b0;
    #1 $display("growth = %.5f", dut.growth_np);
    $display("gain = %.5f", dut.front_end_gain);
    $display("one = %b", data);
    #74 rf_mv = 0.0;
    clk = 1'b1;
    #25 clk = 1'b0;
    #1 $display("zero = %b", data);
    en = 1'b0;
    #1 $display("off = %b", data);
    $finish;
  end
endmodule
""")
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "bench.vvp"), str(bench),
                    os.path.join(ROOT, "model", "rebeq_model.sv")], check=True)
    text = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], check=True,
                          stdout=subprocess.PIPE, universal_newlines=True).stdout
    found = dict(line.split(" = ") for line in text.splitlines() if " = " in line)
    # 0.704 V^-1 * (150 mV)^2 = 15.84 mV, compressed by 1 + 15.84/280
    assert float(found["detector_150"]) == pytest.approx(15.84 / (1.0 + 15.84 / 280.0), rel=1e-4)
    # pre-bias and plateau 1.25 mS over 2 x 0.8 pF, ramp from 0.5 ns with 1.5 ns, strobe at 7.5 ns
    assert float(found["growth"]) == pytest.approx(3.507, rel=0.01)
    # 18 dB LNA, 12.5 mS into 2.5 mS, one code step off the carrier is negligible
    assert 20.0 * math.log10(float(found["gain"])) == pytest.approx(32.0, abs=0.05)
    assert float(found["threshold_linear"]) > 150.0
    assert (found["one"], found["zero"], found["off"]) == ("1", "0", "0")
