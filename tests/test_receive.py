import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "meas"))
import receive  # noqa: E402

VDD = 1.2
STEP = 0.1e-9


def square(time, start, stop):
    return VDD if start <= time < stop else 0.0


def synthetic(one_levels, zero_levels, received="10110010", strobe_delay=7e-9, power=10e-3, decay_rate=0.12e9, zero_growth=3.0):
    """Waveforms of eight bits with the detector level of each bit held from the strobe on."""
    levels = iter(one_levels)
    zeros = iter(zero_levels)
    detector_of_bit = [next(levels) if symbol == "1" else next(zeros) for symbol in receive.PATTERN]
    count = int(1250e-9 / STEP)
    columns = {name: [] for name in ("time",) + receive.COLUMNS}
    for index in range(count):
        t = index * STEP
        bit = int((t - receive.FIRST_EDGE) // receive.PERIOD)
        phase = (t - receive.FIRST_EDGE) - bit * receive.PERIOD
        clock = VDD if (t % receive.PERIOD) < 25e-9 else 0.0
        strobe = VDD if strobe_delay <= (t % receive.PERIOD) < 25e-9 else 0.0
        inside = 0 <= bit < 8
        detector = detector_of_bit[bit] if inside and phase >= strobe_delay - 1e-9 else 0.0
        decision = VDD if inside and received[bit] == "1" and phase >= strobe_delay + 0.5e-9 else 0.0
        if inside and phase < strobe_delay + 0.5e-9 and bit > 0:
            decision = VDD if received[bit - 1] == "1" else 0.0
        registered = 0.0
        if inside and phase >= 25e-9:
            registered = VDD if received[bit] == "1" else 0.0
        elif inside and bit > 0:
            registered = VDD if received[bit - 1] == "1" else 0.0
        envelope = 0.4 if (inside and receive.PATTERN[bit] == "1") else 0.02
        if inside and receive.PATTERN[bit] == "0" and phase < strobe_delay - 1e-9:
            envelope = 0.02 * math.exp(-zero_growth)
        if inside and phase >= 25e-9:
            envelope *= math.exp(-decay_rate * (phase - 25e-9))
        columns["time"].append(t)
        # a carrier sampled at its peaks, alternating in sign
        columns["vtank"].append(envelope if index % 2 else -envelope)
        columns["vdet"].append(detector)
        columns["strobe"].append(strobe)
        columns["clkq"].append(clock)
        columns["decision"].append(decision)
        columns["data"].append(registered)
        columns["psup"].append(power)
    return columns


def test_known_answer():
    figures, bits = receive.evaluate(synthetic([0.060, 0.045, 0.070, 0.055], [0.005, 0.012, 0.008, 0.003]))
    assert figures["bits_correct"] == 8
    assert figures["detector_step_mv"] == pytest.approx(33.0, abs=0.5)
    assert figures["power_mw"] == pytest.approx(10.0, rel=1e-3)
    assert figures["strobe_delay_min_ns"] == pytest.approx(7.0, abs=0.15)
    assert figures["one_envelope_min_mv"] == pytest.approx(400, rel=0.05)
    assert figures["zero_envelope_max_mv"] == pytest.approx(20, rel=0.05)


def test_quench_decay():
    figures, _ = receive.evaluate(synthetic([0.06] * 4, [0.01] * 4, decay_rate=0.12e9))
    # 0.12 Np/ns over the 75 ns low phase
    assert figures["quench_decay_min_np"] == pytest.approx(9.0, rel=0.05)
    slow, _ = receive.evaluate(synthetic([0.06] * 4, [0.01] * 4, decay_rate=0.06e9))
    assert slow["quench_decay_min_np"] == pytest.approx(4.5, rel=0.05)


def test_zero_growth():
    figures, _ = receive.evaluate(synthetic([0.06] * 4, [0.01] * 4, zero_growth=3.0))
    assert figures["zero_growth_max_np"] == pytest.approx(3.0, rel=0.02)
    assert figures["zero_growth_min_np"] == pytest.approx(3.0, rel=0.02)


def test_worst_in_both_orders():
    forward, _ = receive.evaluate(synthetic([0.060, 0.045, 0.070, 0.055], [0.005, 0.012, 0.008, 0.003]))
    backward, _ = receive.evaluate(synthetic([0.055, 0.070, 0.045, 0.060], [0.003, 0.008, 0.012, 0.005]))
    assert forward["detector_step_mv"] == pytest.approx(backward["detector_step_mv"], abs=1e-6)
    assert forward["one_detector_min_mv"] == pytest.approx(45.0, abs=0.5)
    assert backward["zero_detector_max_mv"] == pytest.approx(12.0, abs=0.5)


def test_bit_error_counted():
    figures, bits = receive.evaluate(synthetic([0.06] * 4, [0.01] * 4, received="10110011"))
    assert figures["bits_correct"] == 7
    assert [bit["received"] for bit in bits][-1] is True


def test_strobe_edge_is_the_rising_one():
    figures, _ = receive.evaluate(synthetic([0.06] * 4, [0.01] * 4, strobe_delay=9e-9))
    assert figures["strobe_delay_max_ns"] == pytest.approx(9.0, abs=0.15)


def test_latch_margins():
    figures, _ = receive.evaluate(synthetic([0.06] * 4, [0.01] * 4))
    # decision settles at 7.5 ns, the clock falls at 25 ns, the next change comes at 107.5 ns
    assert figures["latch_setup_min_ns"] == pytest.approx(17.5, abs=0.2)
    assert figures["latch_hold_min_ns"] == pytest.approx(82.5, abs=0.2)


def test_time_average_uneven_grid():
    time = [0.0, 1.0, 1.5, 4.0]
    values = [0.0, 1.0, 1.5, 4.0]
    assert receive.time_average(time, values, 0.0, 4.0) == pytest.approx(2.0)
    assert receive.time_average(time, values, 1.0, 3.0) == pytest.approx(2.0)


def test_crossing_edges():
    time = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.0, 0.0, 1.0]
    assert receive.crossings(time, values, 0.5, "rise") == pytest.approx([0.5, 2.5])
    assert receive.crossings(time, values, 0.5, "fall") == pytest.approx([1.5])


def test_missing_file_fails(tmp_path):
    with pytest.raises(receive.MeasureError):
        receive.load(str(tmp_path / "absent.dat"))
    assert receive.main(["receive.py", str(tmp_path / "absent.dat")]) == 1


def test_garbled_file_fails():
    path = os.path.join(os.path.dirname(__file__), "cases", "receive_garbled.dat")
    with pytest.raises(receive.MeasureError):
        receive.load(path)


def test_missing_strobe_fails():
    columns = synthetic([0.06] * 4, [0.01] * 4)
    columns["strobe"] = [0.0] * len(columns["strobe"])
    with pytest.raises(receive.MeasureError):
        receive.evaluate(columns)


def test_repeated_time_points_kept_once(tmp_path):
    path = tmp_path / "repeat.dat"
    header = "time " + " ".join(receive.COLUMNS) + "\n"
    path.write_text(header + "0 0 0 0 0 0 0 1\n1e-9 0 0 0 0 0 0 2\n1e-9 0 0 0 0 0 0 3\n2e-9 0 0 0 0 0 0 4\n")
    columns = receive.load(str(path))
    assert columns["time"] == [0.0, 1e-9, 2e-9]
    assert columns["psup"] == [1.0, 3.0, 4.0]


def test_backward_time_fails(tmp_path):
    path = tmp_path / "backward.dat"
    header = "time " + " ".join(receive.COLUMNS) + "\n"
    path.write_text(header + "0 0 0 0 0 0 0 1\n2e-9 0 0 0 0 0 0 2\n1e-9 0 0 0 0 0 0 3\n")
    with pytest.raises(receive.MeasureError):
        receive.load(str(path))


def wakeup(spurious):
    time = [index * 1e-9 for index in range(500)]
    clkq = [VDD if t >= 300e-9 else 0.0 for t in time]
    strobe = [spurious if 20e-9 <= t < 30e-9 else 0.0 for t in time]
    strobe = [VDD if 307e-9 <= t < 325e-9 else level for t, level in zip(time, strobe)]
    return time, strobe, clkq


def test_wakeup_strobe_known_answer():
    time, strobe, clkq = wakeup(0.45)
    assert receive.wakeup_strobe(time, strobe, clkq, 0.5 * VDD) == pytest.approx(0.45)
    time, strobe, clkq = wakeup(0.0)
    assert receive.wakeup_strobe(time, strobe, clkq, 0.5 * VDD) == 0.0


def test_wakeup_strobe_needs_a_gated_clock_edge():
    time, strobe, clkq = wakeup(0.45)
    with pytest.raises(receive.MeasureError):
        receive.wakeup_strobe(time, strobe, [0.0] * len(time), 0.5 * VDD)
