#!/usr/bin/env python3
"""Fit the real-number model to block simulations at one corner, then run it."""
import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "model")
sys.path.insert(0, os.path.join(ROOT, "meas"))

import growth as growth_bench  # noqa: E402
from receive import MeasureError  # noqa: E402

CARRIER = 3.993e9
PULSE_SIGMA = 0.966e-9  # of the amplitude envelope
BIT_RATE = 10e6
SOURCE_OHM = 50.0
BER_DBM = -60.0
BINDING_MV = 5.0  # the specification's receive level, peak at the matched input
BER_TARGET = 1e-3
LEVELS_DBM = [-110.0 + 2.5 * step for step in range(29)]
BITS_PER_LEVEL = 2000
KICK_RISE_NS = 5.0  # clk starts to rise here in growth.sp's kicked run
PULSE_AFTER_RISE_NS = 3.0  # the benches centre a one this long after clk starts to rise
WEAK_EMF_V = {"10u": 10e-6, "250u": 250e-6, "500u": 500e-6, "1m": 1e-3}  # growth.sp's weak ones
OSDI = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")


class CharacteriseError(Exception):
    pass


# INPUT POWER
# A one is a Gaussian pulse v(t) = A exp(-t^2/2s^2) cos(wt) across the
# matched 50 ohm input, whose energy is A^2 s sqrt(pi) / (2 R). Half the bits
# at 10 Mb/s are ones, so the average power is 0.5 * 10e6 times that energy.
def average_dbm(peak_mv):
    energy = (1e-3 * peak_mv) ** 2 * PULSE_SIGMA * math.sqrt(math.pi) / (2.0 * SOURCE_OHM)
    return 10.0 * math.log10(0.5 * BIT_RATE * energy / 1e-3)


def peak_mv(dbm):
    energy = 1e-3 * 10.0 ** (dbm / 10.0) / (0.5 * BIT_RATE)
    return 1e3 * math.sqrt(energy * 2.0 * SOURCE_OHM / (PULSE_SIGMA * math.sqrt(math.pi)))


# READING
def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise CharacteriseError("unparsed figure line: %s" % line.strip())
    return found


def need(found, names, where):
    missing = [name for name in names if name not in found]
    if missing:
        raise CharacteriseError("%s printed no %s" % (where, ", ".join(missing)))
    return [found[name] for name in names]


def read_columns(path, count):
    if not os.path.exists(path):
        raise CharacteriseError("missing %s" % path)
    rows = []
    with open(path) as handle:
        header = handle.readline().split()
        if len(header) != count:
            raise CharacteriseError("%s has %d columns, expected %d" % (path, len(header), count))
        for line in handle:
            parts = line.split()
            if not parts:
                continue
            if len(parts) != count:
                raise CharacteriseError("unparsed line in %s: %s" % (path, line.strip()))
            try:
                rows.append([float(part) for part in parts])
            except ValueError:
                raise CharacteriseError("unparsed line in %s: %s" % (path, line.strip()))
    if len(rows) < 3:
        raise CharacteriseError("%s holds too few rows" % path)
    return [list(column) for column in zip(*rows)]


# TANK AS A PARALLEL RESONATOR
# Y = 1/Z = G + j(wC - 1/wL). Resonance is where Im Y crosses zero, G is
# Re Y there, and dB/dw = 2C at resonance.
def fit_tank(frequency, z_real, z_imag):
    admittance = [1.0 / complex(real, imag) for real, imag in zip(z_real, z_imag)]
    for index in range(len(frequency) - 1):
        low, high = admittance[index].imag, admittance[index + 1].imag
        if low < 0.0 <= high or low > 0.0 >= high:
            share = low / (low - high)
            f0 = frequency[index] + share * (frequency[index + 1] - frequency[index])
            conductance = admittance[index].real + share * (admittance[index + 1].real - admittance[index].real)
            slope = (high - low) / (2.0 * math.pi * (frequency[index + 1] - frequency[index]))
            if conductance <= 0.0 or slope <= 0.0:
                raise CharacteriseError("the tank is not a lossy parallel resonator")
            return f0, conductance, slope / 2.0
    raise CharacteriseError("no tank resonance in the sweep")


def tank_gain(f0, conductance, capacitance, frequency):
    omega, omega0 = 2.0 * math.pi * frequency, 2.0 * math.pi * f0
    inductance = 1.0 / (omega0 ** 2 * capacitance)
    return 1.0 / abs(complex(conductance, omega * capacitance - 1.0 / (omega * inductance)))


# DETECTOR LAW
# v = k A^2 / (1 + k A^2 / v_sat), so 1/v = (1/k) / A^2 + 1/v_sat is a
# straight line in 1/A^2.
def fit_detector(amplitudes_v, levels_v):
    points = [(1.0 / amplitude ** 2, 1.0 / level) for amplitude, level in zip(amplitudes_v, levels_v)
              if amplitude > 0.0]
    if len(points) < 3 or any(level <= 0.0 for level in levels_v):
        raise CharacteriseError("the detector law needs three positive levels")
    count = float(len(points))
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / sum((x - mean_x) ** 2 for x, _ in points)
    intercept = mean_y - slope * mean_x
    if slope <= 0.0:
        raise CharacteriseError("the detector does not rise with amplitude")
    saturation = 1.0 / intercept if intercept > 0.0 else 1e3
    return 1.0 / slope, saturation


# DETECTOR LAG
# An envelope growing at r per ns drives the square law at 2r, and a
# detector with one pole of tau reads it 1 + 2 r tau low, ahead of its
# saturation. The levels read at 200 mV on envelopes growing at 0.5 and
# 1 Np/ns give tau through the origin.
GROWTH_RATES = {"05": 0.5, "10": 1.0}
GROWTH_END_V = 0.2


def fit_detector_lag(levels_v, rates_per_ns, det_k, det_sat, amplitude_v=GROWTH_END_V):
    square = det_k * amplitude_v ** 2
    if len(levels_v) < 2 or any(not 0.0 < level < det_sat for level in levels_v):
        raise CharacteriseError("the detector's lag needs two levels on growing envelopes below saturation")
    points = [(2.0 * rate, square * (1.0 - level / det_sat) / level - 1.0)
              for level, rate in zip(levels_v, rates_per_ns)]
    tau = sum(x * y for x, y in points) / sum(x * x for x, _ in points)
    return max(0.0, tau)


def crossing(time, wave, level, after):
    for index in range(len(time) - 1):
        if time[index] >= after and wave[index] < level <= wave[index + 1]:
            share = (level - wave[index]) / (wave[index + 1] - wave[index])
            return time[index] + share * (time[index + 1] - time[index])
    return None


# DAMPING AT THE PRE-BIAS
# The tank over the LNA drain is gm Z e^(j phi), and near resonance
# 1/|Z|^2 is (G^2 + 4 C^2 (w - w0)^2) / gm^2 whatever the phase of gm, so a
# parabola through the top of the peak gives the damping G/2C.
def fit_damping(frequency, drive_r, drive_i, tank_r, tank_i, share=0.5):
    power = []
    for values in zip(drive_r, drive_i, tank_r, tank_i):
        drive = complex(values[0], values[1])
        if drive == 0:
            raise CharacteriseError("the pre-bias sweep has no drive at some frequency")
        power.append(abs(complex(values[2], values[3]) / drive) ** 2)
    top = max(range(len(power)), key=lambda index: power[index])
    if top in (0, len(power) - 1):
        raise CharacteriseError("the pre-bias resonance lies at the end of the sweep")
    points = [(2e-9 * math.pi * f, 1.0 / p) for f, p in zip(frequency, power) if p >= share * power[top]]
    if len(points) < 5:
        raise CharacteriseError("too few points across the pre-bias resonance")
    centre = sum(x for x, _ in points) / len(points)
    a, b, c = fit_parabola([(x - centre, y) for x, y in points])
    if c <= 0.0:
        raise CharacteriseError("the pre-bias response has no peak")
    lowest = a - b * b / (4.0 * c)
    if lowest <= 0.0:
        raise CharacteriseError("the pre-bias tank is not damped")
    return 1e9 * (centre - b / (2.0 * c)) / (2.0 * math.pi), 1e9 * math.sqrt(lowest / c)


# LNA RESONANCE
# Near its peak the LNA drain is a single resonator, so 1/H is a straight
# line in frequency, H = H0 / (f - p) with p = f_l + j b_l its pole. The
# envelope sees a pole of 2 pi b_l at f_l - f about the carrier.
def fit_lna(frequency, drive_r, drive_i, share=0.5):
    response = [complex(real, imag) for real, imag in zip(drive_r, drive_i)]
    if any(value == 0 for value in response):
        raise CharacteriseError("the pre-bias sweep has no LNA response at some frequency")
    top = max(range(len(response)), key=lambda index: abs(response[index]))
    if top in (0, len(response) - 1):
        raise CharacteriseError("the LNA's peak lies at the end of the sweep")
    points = [(1e-9 * f, 1.0 / value) for f, value in zip(frequency, response)
              if abs(value) >= share * abs(response[top])]
    if len(points) < 5:
        raise CharacteriseError("too few points across the LNA's peak")
    rows = [(1.0, x) for x, _ in points]
    real = least_squares(rows, [y.real for _, y in points])
    imag = least_squares(rows, [y.imag for _, y in points])
    offset, slope = complex(real[0], imag[0]), complex(real[1], imag[1])
    if slope == 0:
        raise CharacteriseError("the LNA's response does not vary across its peak")
    pole = -offset / slope
    worst = max(abs((offset + slope * x) * (1.0 / y) - 1.0) for x, y in points)
    if pole.imag == 0.0 or worst > 0.2:
        raise CharacteriseError("the LNA is not a single resonator (worst error %.2f)" % worst)
    return 1e9 * pole.real, 1e9 * abs(pole.imag)


def fit_parabola(points):
    return least_squares([(1.0, x, x * x) for x, _ in points], [y for _, y in points])


def least_squares(rows, values):
    size = len(rows[0])
    sums = [[0.0] * (size + 1) for _ in range(size)]
    for row, value in zip(rows, values):
        for i in range(size):
            for j in range(size):
                sums[i][j] += row[i] * row[j]
            sums[i][size] += row[i] * value
    for i in range(size):
        pivot = max(range(i, size), key=lambda k: abs(sums[k][i]))
        sums[i], sums[pivot] = sums[pivot], sums[i]
        if abs(sums[i][i]) < 1e-12 * max(1.0, max(abs(x) for x in sums[i][:size])):
            raise CharacteriseError("the least-squares fit is undetermined")
        for j in range(i + 1, size):
            factor = sums[j][i] / sums[i][i]
            for k in range(size + 1):
                sums[j][k] -= factor * sums[i][k]
    solution = [0.0] * size
    for i in reversed(range(size)):
        solution[i] = (sums[i][size] - sum(sums[i][k] * solution[k] for k in range(i + 1, size))) / sums[i][i]
    return solution


# PEAKS OF A CARRIER WAVEFORM
# Every half cycle's peak at its own time, so that a growing envelope is
# not read late as the peak of a window would be.
def peaks(time, wave):
    found = []
    for index in range(1, len(time) - 1):
        here = abs(wave[index])
        if here > 0.0 and here >= abs(wave[index - 1]) and here > abs(wave[index + 1]):
            found.append((time[index], here))
    return found


# RAMP OF THE NET CONDUCTANCE
# The tank's damping holds its pre-bias value s_p until a delay d after the
# clk edge, drops there by a step j as the quench switches over, and then
# falls towards the plateau growth rate r as the tail charges:
#   s(t) = s_p - j - K (1 - exp(-(t - d)/tau)),  K = s_p - j + r,  t > d.
# The log envelope of the kick, c - integral of s, is linear in c, j and K
# for a given d and tau, so d and tau are searched on a grid and the rest
# is solved at each point, with s_p taken from the pre-bias sweep.
def ramp_terms(moment, delay, tau):
    if moment <= delay:
        return 0.0, 0.0
    after = moment - delay
    return after, after - tau * (1.0 - math.exp(-after / tau))


def ramp_residual(points, damping, delay, tau):
    rows = [(1.0,) + ramp_terms(moment, delay, tau) for moment, _ in points]
    values = [value + damping * moment for moment, value in points]
    if sum(1 for row in rows if row[1] > 0.0) < 3 or sum(1 for row in rows if row[1] == 0.0) < 3:
        return None
    try:
        offset, step, swing = least_squares(rows, values)
    except CharacteriseError:
        return None
    residual = sum((value - offset - step * row[1] - swing * row[2]) ** 2 for row, value in zip(rows, values))
    return residual, step, swing


def ramp_growth(damping, step, swing, delay, tau, strobe):
    """Crossing time and growth from the crossing to the strobe of the ramp."""
    rate = swing - damping + step
    left = damping - step
    if rate <= 0.0:
        raise CharacteriseError("the ramp never turns to growth")
    crossing_at = delay if left <= 0.0 else delay - tau * math.log(1.0 - left / swing)
    growth = rate * (strobe - crossing_at) \
        - swing * tau * (math.exp(-(crossing_at - delay) / tau) - math.exp(-(strobe - delay) / tau))
    return crossing_at, growth


def fit_ramp(time, tank, strobe, clock, damping_per_ns, start_ns=-1.5, worst_np=0.05):
    if damping_per_ns <= 0.0:
        raise CharacteriseError("the pre-bias damping must be positive")
    edge = crossing(time, clock, 0.5 * max(clock), time[0])
    if edge is None:
        raise CharacteriseError("no clock edge in the growth run")
    strobe_at = crossing(time, strobe, 0.5 * max(strobe), edge)
    if strobe_at is None:
        raise CharacteriseError("no strobe after the clock edge")
    strobe_ns = 1e9 * (strobe_at - edge)
    points = [(1e9 * (moment - edge), math.log(value)) for moment, value in peaks(time, tank)
              if edge + 1e-9 * start_ns <= moment <= strobe_at]
    if len(points) < 16 or points[0][0] > start_ns + 0.5:
        raise CharacteriseError("too little envelope between the kick and the strobe")

    def search(delays, taus):
        best = None
        for delay in delays:
            for tau in taus:
                found = ramp_residual(points, damping_per_ns, delay, tau)
                if found and found[2] > 0.0 and found[2] - damping_per_ns + found[1] > 0.0 \
                        and (best is None or found[0] < best[0]):
                    best = (found[0], delay, tau) + found[1:]
        return best

    best = search([-0.5 + 0.05 * step for step in range(41)], [0.2 * 1.15 ** step for step in range(36)])
    if best is None:
        raise CharacteriseError("the kicked envelope never turns to growth")
    _, delay, tau = best[:3]
    best = search([delay + 0.01 * step for step in range(-5, 6)], [tau * 1.02 ** step for step in range(-7, 8)])
    residual, delay, tau, step, swing = best
    rms = math.sqrt(residual / len(points))
    if rms > worst_np:
        raise CharacteriseError("the kicked envelope departs from the ramp by %.3f Np rms" % rms)
    crossing_ns, growth = ramp_growth(damping_per_ns, step, swing, delay, tau, strobe_ns)
    if not 0.0 < crossing_ns < strobe_ns:
        raise CharacteriseError("the fitted crossing at %.2f ns is not before the strobe" % crossing_ns)
    return {
        "delay_ns": delay,
        "tau_ns": tau,
        "step_np_per_ns": step,
        "rate_np_per_ns": swing - damping_per_ns + step,
        "crossing_ns": crossing_ns,
        "strobe_ns": strobe_ns,
        "growth_np": growth,
        "residual_np": rms,
    }


# GROWTH AS THE GROWTH BENCH MEASURES IT
def bench_growth(path):
    try:
        return growth_bench.evaluate(growth_bench.load(path, growth_bench.COLUMNS))
    except MeasureError as error:
        raise CharacteriseError("growth of the kick: %s" % error)


# COMPRESSION AT THE STROBE
# The model limits the linear envelope V as V / sqrt(1 + (V/L)^2), so
# 1/c^2 - 1 = (V/L)^2 for a one compressed by c. The weakest pulse is the
# linear reference, and the others give a line through the origin in V^2.
def fit_compression(emfs, envelopes):
    pairs = sorted(zip(emfs, envelopes))
    if len(pairs) < 3 or any(emf <= 0.0 or envelope <= 0.0 for emf, envelope in pairs):
        raise CharacteriseError("the compression needs a reference and two positive ones")
    reference_emf, reference = pairs[0]
    points = []
    for emf, envelope in pairs[1:]:
        linear = reference * emf / reference_emf
        points.append((linear ** 2, (linear / envelope) ** 2 - 1.0))
    slope = sum(x * y for x, y in points) / sum(x * x for x, _ in points)
    if slope <= 0.0:
        raise CharacteriseError("the weak ones show no compression at the strobe")
    return 1.0 / math.sqrt(slope)


def clock_rise_offset_ns(time, clock, rise_ns):
    edge = crossing(time, clock, 0.5 * max(clock), time[0])
    if edge is None:
        raise CharacteriseError("no clock edge in the kicked run")
    return 1e9 * edge - rise_ns


def fit_limit(time, tank, clock, after_ns):
    edge = crossing(time, clock, 0.5 * max(clock), time[0])
    if edge is None:
        raise CharacteriseError("no clock edge in the limiting run")
    points = [value for moment, value in peaks(time, tank) if moment >= edge + 1e-9 * after_ns]
    if not points:
        raise CharacteriseError("no envelope after the strobe in the limiting run")
    return max(points)


# BIT ERROR RATE FROM THE MODEL'S DISTRIBUTIONS
# At the strobe the linear envelope is complex Gaussian about the signal, so
# a zero is Rayleigh and a one Rician, and either errs when it falls on the
# wrong side of the threshold referred to the linear envelope.
def bessel_i0_scaled(x):
    if x < 15.0:
        term, total, order = 1.0, 1.0, 1
        while term > 1e-17 * total:
            term *= (0.5 * x / order) ** 2
            total += term
            order += 1
        return total * math.exp(-x)
    return (1.0 + 1.0 / (8.0 * x) + 9.0 / (128.0 * x * x)) / math.sqrt(2.0 * math.pi * x)


def miss_probability(signal, sigma, threshold, steps=2000):
    if threshold <= 0.0:
        return 0.0
    width = threshold / steps
    total = 0.0
    for index in range(steps + 1):
        radius = index * width
        weight = 1.0 if index in (0, steps) else (4.0 if index % 2 else 2.0)
        exponent = -((radius - signal) ** 2) / (2.0 * sigma ** 2)
        total += weight * radius / sigma ** 2 * math.exp(exponent) * bessel_i0_scaled(radius * signal / sigma ** 2)
    return min(1.0, total * width / 3.0)


def false_alarm_probability(sigma, threshold):
    return math.exp(-threshold ** 2 / (2.0 * sigma ** 2))


def bit_error_rate(signal, sigma, threshold):
    if threshold < 0.0:
        return 0.5
    return 0.5 * (miss_probability(signal, sigma, threshold) + false_alarm_probability(sigma, threshold))


# DETECTOR LEVEL OF A LINEAR ENVELOPE
# The model's limiting and detector law, for quoting levels at the strobe.
def rayleigh_quantile(sigma, share):
    if not 0.0 < share < 1.0 or sigma < 0.0:
        raise CharacteriseError("no Rayleigh quantile %g of sigma %g" % (share, sigma))
    return sigma * math.sqrt(-2.0 * math.log(1.0 - share))


def detector_level_mv(amplitude_mv, parameters, rate_per_ns=0.0):
    compression = 1.0 + (amplitude_mv / parameters["limit_mv"]) ** 2
    limited = amplitude_mv / math.sqrt(compression)
    square = 1e-3 * parameters["det_k_per_v"] * limited ** 2
    if rate_per_ns > 0.0:
        square /= 1.0 + 2.0 * parameters["det_tau_ns"] * rate_per_ns / compression
    return parameters["det_rest_mv"] + square / (1.0 + square / parameters["det_sat_mv"])


# STATIONARY NOISE OF THE IDLING TANK
# Each quadrature of the model's envelope settles at (s0 A)^2 S / 2 s_p for
# noise that reaches the tank white, and the LNA's pole g = w_l + j b_l
# scales its own part by |g|^2 Re(1 / (s_p + g*)) / w_l. This is also the
# variance of the differential tank voltage that .noise integrates over
# the band.
def stationary_noise_mv(parameters):
    lna_gain = 10.0 ** (parameters["lna_gain_db"] / 20.0)
    drive = lna_gain * parameters["s2d_ms"] / (2.0 * parameters["tank_pf"])
    damping = parameters["prebias_ms"] / (2.0 * parameters["tank_pf"])
    if damping <= 0.0:
        raise CharacteriseError("the idling tank is not damped")
    if parameters["lna_bw_mhz"] <= 0.0:
        raise CharacteriseError("the LNA's pole must be damped")
    carrier, centre = 2.0 * math.pi * CARRIER * 1e-9, 2.0 * math.pi * parameters["lna_ghz"]
    pole = complex(2e-3 * math.pi * parameters["lna_bw_mhz"], (carrier ** 2 - centre ** 2) / (2.0 * carrier))
    share = abs(pole) ** 2 * (1.0 / (damping + pole.conjugate())).real / pole.real
    density = share * parameters["lna_noise_nv"] ** 2 + (parameters["s2d_noise_nv"] / lna_gain) ** 2
    return math.sqrt(1e-3 * drive ** 2 * density / (2.0 * damping))


def sensitivity(levels_dbm, rates, target=BER_TARGET):
    for index in range(len(levels_dbm) - 1):
        high, low = rates[index], rates[index + 1]
        if high >= target > low:
            if low <= 0.0:
                return levels_dbm[index + 1]
            share = (math.log10(high) - math.log10(target)) / (math.log10(high) - math.log10(low))
            return levels_dbm[index] + share * (levels_dbm[index + 1] - levels_dbm[index])
    raise CharacteriseError("the BER does not pass %g over the levels simulated" % target)


# COILS OF THE CHAIN
# The front-end deck builds the chain from its blocks, so it takes the
# coil values from the defaults of rebeq_chain in the top-level SPICE.
def chain_coils(path, names=("ls", "ld", "ltank")):
    if not os.path.exists(path):
        raise CharacteriseError("missing %s" % path)
    header = None
    for line in open(path):
        if header is None:
            if re.match(r"^\.subckt\s+rebeq_chain\b", line, re.IGNORECASE):
                header = line.strip()
        elif line.startswith("+"):
            header += " " + line[1:].strip()
        else:
            break
    if header is None:
        raise CharacteriseError("%s defines no rebeq_chain" % path)
    found = dict(re.findall(r"\b(\w+)=(\S+)", header))
    missing = [name for name in names if name not in found]
    if missing:
        raise CharacteriseError("rebeq_chain in %s gives no %s" % (path, ", ".join(missing)))
    return {name: found[name] for name in names}


# RUNS
def run(command, folder, log_name):
    with open(os.path.join(folder, log_name), "w") as log:
        result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                universal_newlines=True)
        log.write(result.stdout)
    if result.returncode != 0:
        raise CharacteriseError("%s failed (exit %d), see %s" % (command[0], result.returncode, log_name))
    for line in result.stdout.splitlines():
        if re.match(r"^\s*(error|fatal)", line, re.IGNORECASE) or "RHS" in line and "invalid" in line:
            raise CharacteriseError("%s reported '%s', see %s" % (command[0], line.strip(), log_name))
    return result.stdout


def spice(deck, folder, parameters=None):
    text = open(os.path.join(MODEL, deck)).read()
    for name, value in (parameters or {}).items():
        text, count = re.subn(r"(\.param[^\n]*\b%s=)\S+" % name, r"\g<1>%s" % value, text)
        if count != 1:
            raise CharacteriseError("%s has no parameter %s" % (deck, name))
    with open(os.path.join(folder, deck), "w") as handle:
        handle.write(text)
    return run(["ngspice", "-b", deck], folder, deck.replace(".sp", ".log"))


def prepare(folder):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    kit = os.environ.get("PDK_ROOT")
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist), ("PDK_ROOT", kit)):
        if not value:
            raise CharacteriseError("%s is not set" % name)
    kit = os.path.join(kit, "ihp-sg13g2")
    cells = os.path.join(kit, "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    for path in (header, netlist, cells):
        if not os.path.exists(path):
            raise CharacteriseError("missing %s" % path)
    with open(os.path.join(folder, "setup.spice"), "w") as handle:
        for path in (header, netlist, cells, os.path.join(ROOT, "spice/rebeq.spice")):
            handle.write(".include %s\n" % path)
    # the decks include the benches' shared searches by their project path
    shutil.copytree(os.path.join(ROOT, "benches/search"), os.path.join(folder, "benches/search"),
                    dirs_exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n")
        for name in OSDI:
            handle.write("osdi %s\n" % os.path.join(kit, "libs.tech/ngspice/osdi", name))


def characterise(folder):
    prepare(folder)
    result = {}

    # FRONT END AND TANK
    front = figures(spice("frontend.sp", folder, chain_coils(os.path.join(ROOT, "spice/rebeq.spice"))))
    best, low, high, tail_ua, lna_gain, transistor_gain, lna_noise, tank_noise = need(
        front, ["best_code", "low_code", "high_code", "tail_current_ua", "lna_gain", "transistor_gain",
                "lna_onoise", "tank_onoise"], "frontend.sp")
    tanks = {}
    for which in ("low", "high", "best"):
        frequency, z_real, z_imag = read_columns(os.path.join(folder, "tank_%s.dat" % which), 3)
        tanks[which] = fit_tank(frequency, z_real, z_imag)
    f0, conductance, capacitance = tanks["best"]
    step_hz = (tanks["high"][0] - tanks["low"][0]) / (high - low)
    s2d_ms, = need(figures(spice("s2d.sp", folder)), ["s2d_gm_ms"], "s2d.sp")

    # DETECTOR AND COMPARATOR
    detector = figures(spice("detector.sp", folder))
    amplitudes = [40, 80, 150, 250, 400, 700]
    levels = need(detector, ["det_level_a%d_mv" % amplitude for amplitude in amplitudes], "detector.sp")
    det_k, det_sat = fit_detector([1e-3 * a for a in amplitudes], [1e-3 * level for level in levels])
    growing = need(detector, ["det_grow_%s_mv" % name for name in GROWTH_RATES], "detector.sp")
    det_tau = fit_detector_lag([1e-3 * level for level in growing], list(GROWTH_RATES.values()), det_k, det_sat)
    comparator = figures(spice("comparator.sp", folder))
    det_rest, trip = need(comparator, ["det_rest_mv", "trip_mv"], "comparator.sp")

    # OSCILLATOR
    oscillator = figures(spice("growth.sp", folder, {"code": int(best)}))
    prebias_noise, tank_noise_mv, trim = need(oscillator, ["prebias_inoise", "prebias_tank_noise_mv", "trim_code"],
                                               "growth.sp")
    prebias = read_columns(os.path.join(folder, "prebias.dat"), 5)
    bank_hz, damping = fit_damping(*prebias)
    lna_hz, lna_half_hz = fit_lna(*prebias[:3])
    kick = os.path.join(folder, "kick.dat")
    ramp = fit_ramp(*read_columns(kick, 4), damping_per_ns=1e-9 * damping)
    kicked = bench_growth(kick)
    time, tank, strobe, clock = read_columns(os.path.join(folder, "one.dat"), 4)
    limit = fit_limit(time, tank, clock, ramp["strobe_ns"] + 2.0)
    time, tank, strobe, clock = read_columns(kick, 4)
    pulse_ns = PULSE_AFTER_RISE_NS - clock_rise_offset_ns(time, clock, KICK_RISE_NS)
    weak = [bench_growth(os.path.join(folder, "weak_%s.dat" % name))["strobe_envelope_mv"] for name in WEAK_EMF_V]
    compression_mv = fit_compression(list(WEAK_EMF_V.values()), weak)

    # NOISE
    # Referred to the matched input, half the source EMF. The total is taken
    # with the pair idling at its pre-bias, whose own noise the tank sees
    # from the clk edge on; what the LNA does not give is put at the S2D.
    lna_noise_nv = 1e9 * lna_noise / lna_gain
    total_noise_nv = 0.5e9 * prebias_noise
    if total_noise_nv < lna_noise_nv:
        raise CharacteriseError("the chain's noise of %.3f nV/rtHz is below the LNA's %.3f"
                                % (total_noise_nv, lna_noise_nv))
    s2d_noise_nv = lna_gain * math.sqrt(total_noise_nv ** 2 - lna_noise_nv ** 2)

    parameters = {
        "lna_gain_db": 20.0 * math.log10(lna_gain),
        "lna_noise_nv": lna_noise_nv,
        "s2d_ms": s2d_ms,
        "s2d_noise_nv": s2d_noise_nv,
        "lna_ghz": 1e-9 * lna_hz,
        "lna_bw_mhz": 1e-6 * lna_half_hz,
        "tank_pf": 1e12 * capacitance,
        "tank_ms": 1e3 * conductance,
        "bank_ghz": 1e-9 * f0,
        "bank_code": int(best),
        "bank_step_mhz": 1e-6 * step_hz,
        "prebias_ms": 2.0 * capacitance * damping * 1e3,
        "ramp_ns": ramp["delay_ns"],
        "step_ms": 2.0 * capacitance * ramp["step_np_per_ns"] * 1e9 * 1e3,
        "ramp_tau_ns": ramp["tau_ns"],
        "excess_ms": 2.0 * capacitance * ramp["rate_np_per_ns"] * 1e9 * 1e3,
        "strobe_ns": ramp["strobe_ns"],
        "pulse_ns": pulse_ns,
        "limit_mv": compression_mv,
        "det_k_per_v": det_k,
        "det_sat_mv": 1e3 * det_sat,
        "det_tau_ns": det_tau,
        "det_rest_mv": det_rest,
        "threshold_mv": trip,
        "seed": int(os.environ.get("SIGNOFF_SEED") or 1),
    }
    composed = lna_gain * 1e-3 * s2d_ms * tank_gain(f0, conductance, capacitance, CARRIER)
    result["transistor_gain_db"] = 20.0 * math.log10(transistor_gain)
    result["composed_gain_db"] = 20.0 * math.log10(composed)
    result["input_noise_nv"] = total_noise_nv
    result["tail_off_noise_nv"] = 1e9 * tank_noise / transistor_gain
    result["prebias_tank_noise_mv"] = tank_noise_mv
    result["kicked_growth_np"] = kicked["growth_np"]
    result["ramp_growth_np"] = ramp["growth_np"]
    result["ramp_residual_np"] = ramp["residual_np"]
    result["crossing_ns"] = ramp["crossing_ns"]
    result["prebias_ghz"] = 1e-9 * bank_hz
    result["tail_current_ua"] = tail_ua
    result["final_swing_mv"] = 1e3 * limit
    result["trim_code"] = int(trim)
    return parameters, result


def write_parameters(folder, parameters):
    lines = []
    for name, value in parameters.items():
        text = "%d" % value if isinstance(value, int) else "%.9g" % value
        lines.append("  .%s(%s)" % (name, text))
    with open(os.path.join(folder, "rebeq_params.svh"), "w") as handle:
        handle.write(",\n".join(lines) + "\n")


def simulate_model(folder, code):
    with open(os.path.join(folder, "levels.txt"), "w") as handle:
        for dbm in LEVELS_DBM:
            handle.write("%.3f %.6f\n" % (dbm, peak_mv(dbm)))
    run(["iverilog", "-g2012", "-I", folder, "-o", "model.vvp", os.path.join(MODEL, "characterise_tb.sv"),
         os.path.join(MODEL, "rebeq_model.sv")], folder, "iverilog.log")
    text = run(["vvp", "-n", "model.vvp", "+code=%d" % code, "+bits=%d" % BITS_PER_LEVEL], folder, "vvp.log")
    found = figures(text)
    rows = []
    for line in text.splitlines():
        if line.startswith("level "):
            parts = line.split()
            if len(parts) != 9:
                raise CharacteriseError("unparsed model line: %s" % line)
            rows.append([float(part) for part in parts[1:5]] + [int(part) for part in parts[5:9]])
    if len(rows) != len(LEVELS_DBM):
        raise CharacteriseError("the model ran %d of %d levels" % (len(rows), len(LEVELS_DBM)))
    return found, rows


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        print("characterise: SIGNOFF_DIR is not a folder", file=sys.stderr)
        return 1
    for tool in ("ngspice", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            print("characterise: %s is not installed" % tool, file=sys.stderr)
            return 1
    try:
        parameters, result = characterise(folder)
        write_parameters(folder, parameters)
        found, rows = simulate_model(folder, parameters["bank_code"])
        model_gain, threshold, zero_noise, model_growth, strobe_rate = need(
            found, ["model_gain_db", "model_threshold_linear_mv", "model_zero_noise_mv", "model_growth_np",
                    "model_strobe_rate_per_ns"], "the model")

        rates = []
        with open(os.path.join(folder, "ber.csv"), "w") as handle:
            handle.write("input_dbm,peak_mv,ber_model_distributions,ber_model_bits,bits\n")
            for dbm, level, signal, sigma, errors_one, errors_zero, unknown, bits in rows:
                if unknown:
                    raise CharacteriseError("the model gave %d unknown decisions at %.1f dBm" % (unknown, dbm))
                rate = bit_error_rate(signal, sigma, threshold)
                counted = (errors_one + errors_zero) / (2.0 * bits)
                rates.append(rate)
                handle.write("%.2f,%.6g,%.6g,%.6g,%d\n" % (dbm, level, rate, counted, 2 * bits))
        level = peak_mv(BER_DBM)
        signal = level * rows[0][2] / rows[0][1]
        ber = bit_error_rate(signal, zero_noise, threshold)
        ber_binding = bit_error_rate(BINDING_MV * rows[0][2] / rows[0][1], zero_noise, threshold)
        try:
            sensitivity_dbm = sensitivity(LEVELS_DBM, rates)
        except CharacteriseError:
            sensitivity_dbm = None
        zero_levels = [detector_level_mv(rayleigh_quantile(zero_noise, share), parameters, strobe_rate)
                       for share in (0.05, 0.5, 0.95)]
        one_level = detector_level_mv(BINDING_MV * rows[0][2] / rows[0][1], parameters, strobe_rate)
        stationary_noise = stationary_noise_mv(parameters)
    except (CharacteriseError, OSError) as error:
        print("characterise: %s" % error, file=sys.stderr)
        return 1

    print("noise: input-referred density from .noise of the chain at its pre-bias, %.3f nV/rtHz at the "
          "matched input" % result["input_noise_nv"])
    print("ber: computed from the model's distributions (Rayleigh zero, Rician one at the strobe), "
          "checked against %d simulated bits a level in ber.csv" % (2 * BITS_PER_LEVEL))
    for name, value in parameters.items():
        print("param_%s = %.6g" % (name, value))
    print("trim_code = %d" % result["trim_code"])
    print("final_swing_mv = %.4g" % result["final_swing_mv"])
    print("transistor_gain_db = %.4f" % result["transistor_gain_db"])
    print("model_gain_db = %.4f" % model_gain)
    print("gain_error_db = %.4f" % abs(model_gain - result["transistor_gain_db"]))
    print("kicked_growth_np = %.4f" % result["kicked_growth_np"])
    print("ramp_growth_np = %.4f" % result["ramp_growth_np"])
    print("model_growth_np = %.4f" % model_growth)
    print("growth_error_np = %.4f" % abs(model_growth - result["kicked_growth_np"]))
    print("ramp_residual_np = %.4f" % result["ramp_residual_np"])
    print("crossing_ns = %.4f" % result["crossing_ns"])
    print("prebias_damping_per_ns = %.4f" % (parameters["prebias_ms"] / (2.0 * parameters["tank_pf"])))
    print("input_noise_nv = %.4f" % result["input_noise_nv"])
    print("tail_off_noise_nv = %.4f" % result["tail_off_noise_nv"])
    print("prebias_tank_noise_mv = %.4f" % result["prebias_tank_noise_mv"])
    print("model_prebias_noise_mv = %.4f" % stationary_noise)
    print("strobe_rate_per_ns = %.4f" % strobe_rate)
    print("zero_noise_mv = %.4f" % zero_noise)
    print("threshold_linear_mv = %.4f" % threshold)
    print("zero_detector_p05_mv = %.4f" % zero_levels[0])
    print("zero_detector_median_mv = %.4f" % zero_levels[1])
    print("zero_detector_p95_mv = %.4f" % zero_levels[2])
    print("one_detector_binding_mv = %.4f" % one_level)
    print("ber = %.4g" % ber)
    print("ber_binding = %.4g" % ber_binding)
    print("one_gain_per_mv = %.6g" % (rows[0][2] / rows[0][1]))
    if sensitivity_dbm is None:
        print("sensitivity: the BER stays above %g at every level, lowest %.3g" % (BER_TARGET, min(rates)))
    else:
        print("sensitivity_dbm = %.3f" % sensitivity_dbm)
        print("sensitivity_peak_mv = %.5g" % peak_mv(sensitivity_dbm))
    return 0


if __name__ == "__main__":
    sys.exit(main())
