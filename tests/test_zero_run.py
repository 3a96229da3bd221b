import math
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases", "zero_run")
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "meas"))

import zero_run  # noqa: E402
from receive import MeasureError  # noqa: E402


def waveforms(envelopes, detectors, received, first_edge=10e-9, period=100e-9, spacing=10e-12):
    """A run whose bits grow at 1 Np/ns to the given envelopes at a strobe 8 ns after each edge.

    A carrier peak falls on the last sample before each strobe, 10 ps early.
    """
    columns = {name: [] for name in ("time",) + zero_run.COLUMNS}
    stop = first_edge + len(envelopes) * period
    for index in range(int(round(stop / spacing)) + 1):
        moment = index * spacing
        bit = min(len(envelopes) - 1, max(0, int((moment - first_edge) // period)))
        edge = first_edge + bit * period
        after = moment - edge
        inside = moment >= first_edge and after < 25e-9
        envelope = envelopes[bit] * math.exp((after - 8e-9) / 1e-9) if inside else 0.0
        columns["time"].append(moment)
        columns["vtank"].append(envelope * math.cos(2.0 * math.pi * 4e9 * (after - 7.99e-9)))
        columns["vdet"].append(detectors[bit] if inside else 0.0)
        columns["strobe"].append(1.2 if inside and after >= 8e-9 else 0.0)
        columns["clk"].append(1.2 if inside else 0.0)
        columns["decision"].append(1.2 if received[bit] and inside and after >= 8e-9 else 0.0)
        previous = bit if after >= 25e-9 else bit - 1
        columns["data"].append(1.2 if previous >= 0 and received[previous] and moment >= first_edge + 25e-9 else 0.0)
    return columns


# BITS

def test_bits_known_answer():
    columns = waveforms([0.5, 0.04, 0.06], [0.2, 0.001, 0.002], [True, False, True])
    bits = zero_run.read_bits(columns, "100")
    assert [bit["sent"] for bit in bits] == [True, False, False]
    assert [bit["after_one"] for bit in bits] == [False, True, False]
    assert [bit["received"] for bit in bits] == [True, False, True]
    assert [bit["decision"] for bit in bits] == [True, False, True]
    assert [bit["envelope"] for bit in bits] == pytest.approx([0.5 * math.exp(-0.01), 0.04 * math.exp(-0.01),
                                                              0.06 * math.exp(-0.01)], rel=1e-3)
    assert [bit["detector"] for bit in bits] == pytest.approx([0.2, 0.001, 0.002], rel=1e-6)
    assert bits[1]["strobe"] == pytest.approx(8e-9, abs=20e-12)
    # the envelope minimum sits at the edge, 8 ns of 1 Np/ns before the strobe, less the window
    assert bits[1]["growth"] == pytest.approx(8.0 - 0.3, abs=0.05)


def test_truncated_run_fails():
    columns = waveforms([0.5, 0.04], [0.2, 0.001], [True, False])
    with pytest.raises(MeasureError):
        zero_run.read_bits(columns, "100")


def test_missing_and_garbled_files_fail():
    with pytest.raises(MeasureError):
        zero_run.load(os.path.join(CASES, "absent.dat"), zero_run.COLUMNS)
    with pytest.raises(MeasureError):
        zero_run.load(os.path.join(CASES, "garbled.dat"), zero_run.COLUMNS)


def test_worst_zero_and_one_either_order():
    small = {"sent": False, "envelope": 0.03}
    large = {"sent": False, "envelope": 0.09}
    weak = {"sent": True, "envelope": 0.2}
    strong = {"sent": True, "envelope": 0.6}
    assert zero_run.worst_zero([small, large, weak]) is large
    assert zero_run.worst_zero([large, strong, small]) is large
    assert zero_run.worst_one([weak, small, strong]) is weak
    assert zero_run.worst_one([strong, weak, large]) is weak
    with pytest.raises(MeasureError):
        zero_run.worst_one([small, large])
    with pytest.raises(MeasureError):
        zero_run.worst_zero([weak])


# STATISTICS

def test_rayleigh_known_answer():
    found = zero_run.rayleigh([30.0, 40.0])
    assert found["mean"] == pytest.approx(35.0)
    assert found["rms"] == pytest.approx(math.sqrt(1250.0))
    assert found["sigma"] == pytest.approx(25.0)
    assert found["largest"] == 40.0
    assert found["sigma_low"] < 25.0 < found["sigma_high"]


def test_rayleigh_interval_of_28_zeros():
    # chi-square with 56 degrees of freedom: 39.801 and 74.468 at 5% and 95%
    assert zero_run.chi_square_quantile(56, zero_run.Z90) == pytest.approx(74.468, rel=2e-3)
    assert zero_run.chi_square_quantile(56, -zero_run.Z90) == pytest.approx(39.801, rel=3e-3)
    found = zero_run.rayleigh([10.0] * 28)
    assert found["sigma"] == pytest.approx(10.0 / math.sqrt(2.0))
    assert found["sigma_low"] == pytest.approx(math.sqrt(50.0 * 56.0 / 74.468), rel=2e-3)
    assert found["sigma_high"] == pytest.approx(math.sqrt(50.0 * 56.0 / 39.801), rel=3e-3)


def test_rayleigh_needs_two_positive_zeros():
    with pytest.raises(MeasureError):
        zero_run.rayleigh([40.0])
    with pytest.raises(MeasureError):
        zero_run.rayleigh([0.0, 0.0])
    with pytest.raises(MeasureError):
        zero_run.rayleigh([30.0, -40.0])


def test_false_one_known_answer():
    # 37 mV against 217 mV, the design review's transistor figures
    assert zero_run.false_one(37.0, 217.0) == pytest.approx(math.exp(-217.0 ** 2 / (2.0 * 37.0 ** 2)), rel=1e-9)
    assert zero_run.false_one(25.0, 100.0) == pytest.approx(3.3546e-4, rel=1e-4)
    assert zero_run.false_one(37.0, 217.0) < zero_run.false_one(55.0, 217.0)
    with pytest.raises(MeasureError):
        zero_run.false_one(-25.0, 100.0)


# DETECTOR AND LIMITING

def test_envelope_of_level_inverts_the_model():
    parameters = zero_run.model_figures(open(os.path.join(CASES, "model.log")).read())["parameters"]
    for envelope in (20.0, 80.0, 220.0, 450.0):
        level = zero_run.model.detector_level_mv(envelope, parameters)
        assert zero_run.envelope_of_level(level, parameters) == pytest.approx(envelope, rel=1e-9)
    # with a 0.2 ns pole on an envelope growing at 1 Np/ns
    lagged = dict(parameters, det_tau_ns=0.2)
    for envelope in (20.0, 220.0, 450.0):
        level = zero_run.model.detector_level_mv(envelope, lagged, 1.0)
        assert level < zero_run.model.detector_level_mv(envelope, parameters)
        assert zero_run.envelope_of_level(level, lagged, 1.0) == pytest.approx(envelope, rel=1e-9)
    assert zero_run.envelope_of_level(0.3, parameters) == 0.0
    with pytest.raises(MeasureError):
        zero_run.envelope_of_level(300.0, parameters)


def test_linear_envelope_known_answer():
    assert zero_run.linear_envelope(600.0, 1000.0) == pytest.approx(750.0)
    with pytest.raises(MeasureError):
        zero_run.linear_envelope(1000.0, 1000.0)


# MODEL FIGURES

def test_model_figures_known_answer():
    fit = zero_run.model_figures(open(os.path.join(CASES, "model.log")).read())
    assert fit["zero_noise_mv"] == 40.0
    assert fit["parameters"]["det_rest_mv"] == 0.5
    zero = zero_run.model_zero(fit)
    assert zero["false_one"] == pytest.approx(math.exp(-220.0 ** 2 / (2.0 * 40.0 ** 2)), rel=1e-9)
    assert zero["mean"] == pytest.approx(50.133, rel=1e-4)
    one = zero_run.model_one(fit, 3.0)
    assert one["signal"] == pytest.approx(300.0)
    assert one["envelope"] == pytest.approx(300.0 / math.sqrt(1.0 + (300.0 / 700.0) ** 2))
    # 80 mV above the trip is two sigma, so a miss is a little under Q(2),
    # since the quadrature noise only lifts the envelope
    assert 0.015 < one["miss"] < 0.02275


def test_model_figures_missing_a_figure_fail():
    with pytest.raises(MeasureError):
        zero_run.model_figures(open(os.path.join(CASES, "model_no_sigma.log")).read())


def test_transistor_one_known_answer():
    fit = zero_run.model_figures(open(os.path.join(CASES, "model.log")).read())
    bits = [{"sent": True, "envelope": 0.28, "detector": 0.05, "received": True},
            {"sent": False, "envelope": 0.04, "detector": 0.001, "received": False},
            {"sent": True, "envelope": 0.2, "detector": 0.03, "received": False}]
    ones = zero_run.transistor_one(bits, fit, 40.0)
    assert ones["count"] == 2
    assert ones["received"] == 1
    assert ones["weakest"] == pytest.approx(200.0)
    linear = [value / math.sqrt(1.0 - (value / 700.0) ** 2) for value in (280.0, 200.0)]
    assert ones["signal"] == pytest.approx(sum(linear) / 2.0)
    assert ones["miss"] == pytest.approx(zero_run.model.miss_probability(ones["signal"], 40.0, 220.0))


def test_held_noise_known_answer():
    # 50 ps held samples pass sinc(3.993 GHz x 50 ps) = 0.9357 of the density at the carrier
    matched, carrier = zero_run.held_density(1.32)
    assert matched == pytest.approx(0.66)
    assert carrier == pytest.approx(0.66 * 0.93574, rel=1e-4)


def test_miss_interval_brackets_the_estimate():
    fit = zero_run.model_figures(open(os.path.join(CASES, "model.log")).read())
    bits = [{"sent": True, "envelope": envelope, "detector": 0.03, "received": True}
            for envelope in (0.23, 0.25, 0.26, 0.24)]
    ones = zero_run.transistor_one(bits, fit, 40.0)
    assert ones["miss_low"] < ones["miss"] < ones["miss_high"]
