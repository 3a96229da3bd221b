#!/usr/bin/env python3
import glob
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "meas"))
sys.path.insert(0, os.path.join(ROOT, "model"))

from receive import ENVELOPE_WINDOW, MeasureError, crossings, envelope_minimum, load, logic_half, peak_between, \
    value_at  # noqa: E402
import characterise as model  # noqa: E402

COLUMNS = ("vtank", "vdet", "strobe", "clk", "decision", "data")
PATTERNS = {"zeros": "10000000" * 4, "pattern": "10110010"}
FIRST_EDGE = 10e-9
PERIOD = 100e-9
STROBE_WINDOW = 0.5e-9  # envelope read just before the strobe edge, as in the growth bench
LATCH_BEFORE_FALL = 1e-9
SAMPLE_AFTER_EDGE = 50e-9  # mid low phase, after the register's clk-fall update
Z90 = 1.6448536  # normal quantile for a two-sided 90% interval
NOISE_HOLD = 50e-12  # the decks' trrandom holds each sample this long

WORK = "build/work"
LOGS = "build/work/model-check-logs"
RESULTS = "doc/runs"
FIGURE = re.compile(r"^\s*(\w+) = (-?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


# BITS AT THE STROBE

def read_bits(columns, pattern, first_edge=FIRST_EDGE, period=PERIOD):
    """Envelope, detector level, growth and decisions of each bit, in V and s."""
    time = columns["time"]
    half = logic_half(columns["clk"], "the clock")
    strobes = crossings(time, columns["strobe"], half, "rise")
    falls = crossings(time, columns["clk"], half, "fall")
    bits = []
    for index, symbol in enumerate(pattern):
        edge = first_edge + index * period
        window = [moment for moment in strobes if edge < moment < edge + 0.5 * period]
        if not window:
            raise MeasureError("no strobe after the clock edge at %.0f ns" % (1e9 * edge))
        strobe = window[0]
        fall = [moment for moment in falls if edge < moment < edge + period]
        if not fall:
            raise MeasureError("no clock fall after the edge at %.0f ns" % (1e9 * edge))
        envelope = peak_between(time, columns["vtank"], strobe - STROBE_WINDOW, strobe)
        lowest = envelope_minimum(time, columns["vtank"], edge + ENVELOPE_WINDOW, strobe)[1]
        bits.append({
            "sent": symbol == "1",
            "after_one": index > 0 and pattern[index - 1] == "1",
            "strobe": strobe - edge,
            "envelope": envelope,
            "detector": value_at(time, columns["vdet"], strobe),
            "growth": math.log(envelope / lowest),
            "decision": value_at(time, columns["decision"], fall[0] - LATCH_BEFORE_FALL) > half,
            "received": value_at(time, columns["data"], edge + SAMPLE_AFTER_EDGE) > half,
        })
    return bits


def worst_zero(bits):
    """The zero with the largest envelope at the strobe, the first one on a tie."""
    found = None
    for bit in bits:
        if not bit["sent"] and (found is None or bit["envelope"] > found["envelope"]):
            found = bit
    if found is None:
        raise MeasureError("no zero among the bits")
    return found


def worst_one(bits):
    """The one with the smallest envelope at the strobe, the first one on a tie."""
    found = None
    for bit in bits:
        if bit["sent"] and (found is None or bit["envelope"] < found["envelope"]):
            found = bit
    if found is None:
        raise MeasureError("no one among the bits")
    return found


# STATISTICS OF THE ZEROS
# A zero at the strobe is the linear growth of Gaussian noise, so its
# envelope is Rayleigh and its square has mean 2 sigma^2. The sum of N
# squares over sigma^2 is chi-square with 2N degrees of freedom, which gives
# the interval on sigma.

def chi_square_quantile(freedom, z):
    """Wilson-Hilferty quantile of chi-square at the normal quantile z."""
    if freedom <= 0:
        raise MeasureError("chi-square needs degrees of freedom")
    spread = 2.0 / (9.0 * freedom)
    return freedom * (1.0 - spread + z * math.sqrt(spread)) ** 3


def rayleigh(envelopes):
    """Mean, rms, Rayleigh sigma and its 90% interval of a set of envelopes."""
    if len(envelopes) < 2:
        raise MeasureError("the statistics need at least two zeros, found %d" % len(envelopes))
    if any(value < 0.0 for value in envelopes):
        raise MeasureError("an envelope is negative")
    count = len(envelopes)
    square = sum(value * value for value in envelopes) / count
    if square <= 0.0:
        raise MeasureError("every zero's envelope is nil")
    sigma = math.sqrt(0.5 * square)
    freedom = 2 * count
    return {
        "count": count,
        "mean": sum(envelopes) / count,
        "rms": math.sqrt(square),
        "sigma": sigma,
        "sigma_low": sigma * math.sqrt(freedom / chi_square_quantile(freedom, Z90)),
        "sigma_high": sigma * math.sqrt(freedom / chi_square_quantile(freedom, -Z90)),
        "largest": max(envelopes),
    }


def false_one(sigma, trip):
    """Chance that a Rayleigh zero of this sigma passes the trip, both as tank envelopes."""
    if sigma <= 0.0 or trip <= 0.0:
        raise MeasureError("false-one probability needs a positive sigma and trip")
    return model.false_alarm_probability(sigma, trip)


# DETECTOR LEVEL BACK TO A TANK ENVELOPE
# The inverse of the model's detector law, lag and limiting, as the model
# takes its trip back to the linear envelope, so that a level seen at the
# strobe reads as the envelope the model would need. A fit from before the
# lag was modelled has no det_tau_ns and reads with none.

def envelope_of_level(level_mv, parameters, rate_per_ns=0.0):
    square = level_mv - parameters["det_rest_mv"]
    if square <= 0.0:
        return 0.0
    if square >= parameters["det_sat_mv"]:
        raise MeasureError("a detector level of %.1f mV is past the fitted saturation" % level_mv)
    square /= 1.0 - square / parameters["det_sat_mv"]
    room = 1e-3 * parameters["det_k_per_v"] - square / parameters["limit_mv"] ** 2
    if room <= 0.0:
        raise MeasureError("a detector level of %.1f mV is past the fitted limiting" % level_mv)
    lag = 1.0 + 2.0 * parameters.get("det_tau_ns", 0.0) * max(0.0, rate_per_ns)
    return math.sqrt(square * lag / room)


def linear_envelope(limited_mv, limit_mv):
    if limited_mv >= limit_mv:
        raise MeasureError("an envelope of %.1f mV is past the fitted limiting of %.1f mV" % (limited_mv, limit_mv))
    return limited_mv / math.sqrt(1.0 - (limited_mv / limit_mv) ** 2)


# MODEL FIGURES

def model_figures(text):
    """The fit's parameters and figures from the output of model/characterise.py."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    needed = ["zero_noise_mv", "threshold_linear_mv", "trim_code", "model_growth_np", "one_gain_per_mv", "input_noise_nv",
              "param_det_k_per_v", "param_det_sat_mv", "param_det_rest_mv", "param_limit_mv", "param_threshold_mv"]
    missing = [name for name in needed if name not in found]
    if missing:
        raise MeasureError("the model's output has no %s" % ", ".join(missing))
    if found["zero_noise_mv"] <= 0.0 or found["threshold_linear_mv"] <= 0.0:
        raise MeasureError("the model's zero sigma and trip must be positive")
    found["parameters"] = {name[len("param_"):]: value for name, value in found.items()
                           if name.startswith("param_")}
    return found


def lagged(fit):
    return dict(fit["parameters"], det_tau_ns=fit["parameters"].get("det_tau_ns", 0.0))


def model_zero(fit):
    sigma, trip = fit["zero_noise_mv"], fit["threshold_linear_mv"]
    return {
        "sigma": sigma,
        "mean": sigma * math.sqrt(0.5 * math.pi),
        "rms": sigma * math.sqrt(2.0),
        "false_one": false_one(sigma, trip),
        "detector_median": model.detector_level_mv(model.rayleigh_quantile(sigma, 0.5), lagged(fit),
                                                   fit.get("strobe_rate_per_ns", 0.0)),
    }


def model_one(fit, peak_mv):
    """The model's one at the strobe for a pulse of peak_mv at the matched input."""
    signal = fit["one_gain_per_mv"] * peak_mv
    sigma, trip = fit["zero_noise_mv"], fit["threshold_linear_mv"]
    limit = fit["parameters"]["limit_mv"]
    return {
        "signal": signal,
        "envelope": signal / math.sqrt(1.0 + (signal / limit) ** 2),
        "detector": model.detector_level_mv(signal, lagged(fit), fit.get("strobe_rate_per_ns", 0.0)),
        "miss": model.miss_probability(signal, sigma, trip),
        "false_one": false_one(sigma, trip),
    }


def transistor_one(bits, fit, sigma_mv):
    """The ones of a run against the model's trip, with the zeros' sigma given."""
    ones = [bit for bit in bits if bit["sent"]]
    if not ones:
        raise MeasureError("no one among the bits")
    limit = fit["parameters"]["limit_mv"]
    trip = fit["threshold_linear_mv"]
    linear = [linear_envelope(1e3 * bit["envelope"], limit) for bit in ones]
    signal = sum(linear) / len(linear)
    spread = Z90 * sigma_mv / math.sqrt(len(linear))
    return {
        "count": len(ones),
        "received": sum(bit["received"] for bit in ones),
        "envelopes": [1e3 * bit["envelope"] for bit in ones],
        "detectors": [1e3 * bit["detector"] for bit in ones],
        "signal": signal,
        "weakest": 1e3 * worst_one(bits)["envelope"],
        "miss": model.miss_probability(signal, sigma_mv, trip),
        "miss_low": model.miss_probability(signal + spread, sigma_mv, trip),
        "miss_high": model.miss_probability(max(0.0, signal - spread), sigma_mv, trip),
    }


# RUN LOGS

def read_log(path):
    """Command, exit status, CPU seconds and figures of one recorded run."""
    if not os.path.exists(path):
        raise MeasureError("no log %s" % path)
    with open(path, errors="replace") as handle:
        lines = handle.read().splitlines()
    if not lines or not lines[0].startswith("command: "):
        raise MeasureError("%s does not start with its command" % path)
    result = {"command": lines[0][len("command: "):], "status": None, "cpu": 0.0, "wall": None, "figures": {}}
    for line in lines[1:]:
        for key, name in (("exit: ", "status"), ("user_seconds: ", "cpu"), ("system_seconds: ", "cpu"),
                          ("wall_seconds: ", "wall")):
            if line.startswith(key):
                value = float(line[len(key):])
                result[name] = value + result[name] if name == "cpu" else value
        match = FIGURE.match(line)
        if match:
            result["figures"][match.group(1)] = float(match.group(2))
    return result


def run_folder(kind, bench, corner):
    """A run's folder, which signoff names after the corner and any --at parameter."""
    spec = os.path.join(ROOT, WORK, "model-%s-%s" % (kind, corner), "spec", bench)
    found = glob.glob(os.path.join(spec, corner)) + glob.glob(os.path.join(spec, corner + "_*"))
    if len(found) != 1:
        raise MeasureError("%d run folders for %s at %s under %s" % (len(found), bench, corner, spec))
    return found[0]


def fit_output(corner, kind="fit"):
    path = os.path.join(run_folder(kind, "model", corner), "command.log")
    if not os.path.exists(path):
        raise MeasureError("no model output %s" % path)
    with open(path, errors="replace") as handle:
        return model_figures(handle.read())


def deck_figures(path):
    found = {}
    if os.path.exists(path):
        with open(path, errors="replace") as handle:
            for line in handle:
                match = FIGURE.match(line)
                if match:
                    found[match.group(1)] = float(match.group(2))
    return found


def held_density(emf_nv):
    """The decks' seeded noise at the matched input and at the carrier, whose held samples roll it off."""
    angle = math.pi * model.CARRIER * NOISE_HOLD
    return 0.5 * emf_nv, 0.5 * emf_nv * math.sin(angle) / angle


def revision():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
        dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True)
    except OSError:
        return "Commit unknown, git did not run."
    if head.returncode != 0:
        return "Commit unknown, git found no commit."
    changed = len(dirty.stdout.splitlines())
    state = ("with uncommitted changes in %d files of the work tree" % changed) if changed else "with a clean work tree"
    return "Written at commit %s, %s." % (head.stdout.strip(), state)


# REPORTS

def markdown(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return lines + ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]


def number(value, digits=3):
    return "" if value is None else "%.*g" % (digits, value)


def zero_corner(corner, kinds):
    """Model and transistor figures of the zero run at one corner, the trip from the first model."""
    fits = {kind: fit_output(corner, kind) for kind in kinds}
    fit = fits[kinds[0]]
    folder = run_folder("zeros", "zero_run", corner)
    bits = read_bits(load(os.path.join(folder, "zero_run.dat"), COLUMNS), PATTERNS["zeros"])
    zeros = [bit for bit in bits if not bit["sent"]]
    measured = rayleigh([1e3 * bit["envelope"] for bit in zeros])
    trip = fit["threshold_linear_mv"]
    return {
        "fits": fits,
        "models": {kind: model_zero(fits[kind]) for kind in kinds},
        "trip": trip,
        "bits": bits,
        "zeros": measured,
        "quiet": rayleigh([1e3 * bit["envelope"] for bit in zeros if not bit["after_one"]]),
        "through": rayleigh([envelope_of_level(1e3 * bit["detector"], fit["parameters"],
                                               fit.get("strobe_rate_per_ns", 0.0)) for bit in zeros]),
        "false_one": false_one(measured["sigma"], trip),
        "false_one_low": false_one(measured["sigma_low"], trip),
        "false_one_high": false_one(measured["sigma_high"], trip),
        "wrong": sum(bit["received"] for bit in zeros),
        "ones_right": sum(bit["received"] for bit in bits if bit["sent"]),
        "growth": sum(bit["growth"] for bit in zeros) / len(zeros),
        "detector_mean": 1e3 * sum(bit["detector"] for bit in zeros) / len(zeros),
        "detector_largest": 1e3 * max(bit["detector"] for bit in zeros),
        "deck": deck_figures(os.path.join(folder, "run.log")),
    }


def table(corners, kinds, found, rows):
    """One column for each model fit and one for the transistors at each corner."""
    header = ["Figure"]
    for corner in corners:
        header += ["%s, model (%s)" % (corner, kind) for kind in kinds] + ["%s, transistors" % corner]
    lines = []
    for label, model_cell, transistor_cell in rows:
        cells = [label]
        for corner in corners:
            entry = found[corner]
            if isinstance(entry, str):
                cells += [""] * (len(kinds) + 1)
                continue
            cells += [model_cell(entry, kind) if model_cell else "" for kind in kinds]
            cells.append(transistor_cell(entry) if transistor_cell else "")
        lines.append(cells)
    return markdown(header, lines)


def zero_rows():
    sigma = lambda e: "%.1f (%.1f to %.1f)" % (e["zeros"]["sigma"], e["zeros"]["sigma_low"], e["zeros"]["sigma_high"])
    probability = lambda e: "%s (%s to %s)" % (number(e["false_one"]), number(e["false_one_low"]),
                                                number(e["false_one_high"]))
    noise = lambda e: ("%.3f, %.3f at the carrier" % held_density(e["deck"]["input_noise_nv"])
                       if "input_noise_nv" in e["deck"] else "")
    return [
        ("trim code", lambda e, k: "%d" % e["fits"][k]["trim_code"], lambda e: number(e["deck"].get("trim_code"))),
        ("bank code", lambda e, k: "%d" % e["fits"][k]["param_bank_code"],
         lambda e: number(e["deck"].get("bank_code"))),
        ("input noise at the matched input (nV/rtHz)", lambda e, k: "%.3f" % e["fits"][k]["input_noise_nv"],
         noise),
        ("zeros", None, lambda e: "%d" % e["zeros"]["count"]),
        ("kicked growth to the strobe (Np)", lambda e, k: "%.2f" % e["fits"][k]["model_growth_np"],
         lambda e: number(e["deck"].get("trim_search_np"))),
        ("zeros' growth from their envelope minimum (Np)", None, lambda e: "%.2f" % e["growth"]),
        ("envelope mean (mV)", lambda e, k: "%.1f" % e["models"][k]["mean"], lambda e: "%.1f" % e["zeros"]["mean"]),
        ("envelope rms (mV)", lambda e, k: "%.1f" % e["models"][k]["rms"], lambda e: "%.1f" % e["zeros"]["rms"]),
        ("Rayleigh sigma (mV)", lambda e, k: "%.1f" % e["models"][k]["sigma"], sigma),
        ("sigma, zeros not right after a one (mV)", None, lambda e: "%.1f" % e["quiet"]["sigma"]),
        ("sigma read back through the detector law (mV)", None, lambda e: "%.1f" % e["through"]["sigma"]),
        ("largest zero envelope (mV)", None, lambda e: "%.1f" % e["zeros"]["largest"]),
        ("trip as a tank envelope (mV)", lambda e, k: "%.1f" % e["fits"][k]["threshold_linear_mv"],
         lambda e: "%.1f" % e["trip"]),
        ("false-one probability a zero", lambda e, k: number(e["models"][k]["false_one"]), probability),
        ("zero detector level, median or mean (mV)", lambda e, k: "%.2f" % e["models"][k]["detector_median"],
         lambda e: "%.2f" % e["detector_mean"]),
        ("largest zero detector level (mV)", None, lambda e: "%.2f" % e["detector_largest"]),
        ("zeros received as one", None, lambda e: "%d" % e["wrong"]),
        ("ones received, of 4", None, lambda e: "%d" % e["ones_right"]),
    ]


def sensitivity_corner(corner, kinds, zero_sigma=None):
    fits = {kind: fit_output(corner, kind) for kind in kinds}
    fit = fits[kinds[0]]
    folder = run_folder("sensitivity", "sensitivity_run", corner)
    deck = deck_figures(os.path.join(folder, "run.log"))
    if "one_peak_mv" not in deck:
        raise MeasureError("the sensitivity run at %s printed no one_peak_mv" % corner)
    peak = deck["one_peak_mv"]
    bits = read_bits(load(os.path.join(folder, "sensitivity_run.dat"), COLUMNS), PATTERNS["pattern"])
    sigma = zero_sigma if zero_sigma is not None else fit["zero_noise_mv"]
    zeros = [bit for bit in bits if not bit["sent"]]
    return {
        "fits": fits,
        "deck": deck,
        "peak": peak,
        "models": {kind: model_one(fits[kind], peak) for kind in kinds},
        "ones": transistor_one(bits, fit, sigma),
        "trip": fit["threshold_linear_mv"],
        "sigma": sigma,
        "sigma_source": "zero run" if zero_sigma is not None else "model",
        "zeros_right": sum(not bit["received"] for bit in zeros),
        "zero_largest": 1e3 * worst_zero(bits)["envelope"],
    }


def sensitivity_rows():
    miss = lambda e: "%s (%s to %s)" % (number(e["ones"]["miss"]), number(e["ones"]["miss_low"]),
                                         number(e["ones"]["miss_high"]))
    return [
        ("trim code", lambda e, k: "%d" % e["fits"][k]["trim_code"], lambda e: number(e["deck"].get("trim_code"))),
        ("bank code", lambda e, k: "%d" % e["fits"][k]["param_bank_code"],
         lambda e: number(e["deck"].get("bank_code"))),
        ("input, peak at the matched input (mV)", None, lambda e: "%.4g" % e["peak"]),
        ("input, average (dBm)", lambda e, k: "%.1f" % e["fits"][k].get("sensitivity_dbm", float("nan")),
         lambda e: "%.1f" % model.average_dbm(e["peak"])),
        ("one's linear envelope at the strobe (mV)", lambda e, k: "%.1f" % e["models"][k]["signal"],
         lambda e: "%.1f" % e["ones"]["signal"]),
        ("one's envelope at the strobe (mV)", lambda e, k: "%.1f" % e["models"][k]["envelope"],
         lambda e: ", ".join("%.1f" % value for value in e["ones"]["envelopes"])),
        ("one's detector level at the strobe (mV)", lambda e, k: "%.1f" % e["models"][k]["detector"],
         lambda e: ", ".join("%.1f" % value for value in e["ones"]["detectors"])),
        ("comparator trip (mV)", lambda e, k: "%.1f" % e["fits"][k]["param_threshold_mv"], None),
        ("trip as a tank envelope (mV)", lambda e, k: "%.1f" % e["fits"][k]["threshold_linear_mv"],
         lambda e: "%.1f" % e["trip"]),
        ("zero sigma (mV)", lambda e, k: "%.1f" % e["fits"][k]["zero_noise_mv"],
         lambda e: "%.1f (%s)" % (e["sigma"], e["sigma_source"])),
        ("miss probability a one", lambda e, k: number(e["models"][k]["miss"]), miss),
        ("ones received, of 4", None, lambda e: "%d" % e["ones"]["received"]),
        ("zeros received, of 4", None, lambda e: "%d" % e["zeros_right"]),
        ("largest zero envelope (mV)", None, lambda e: "%.1f" % e["zero_largest"]),
    ]


def runs_section(names):
    lines = ["", "## Runs", ""]
    for name in names:
        try:
            entry = read_log(os.path.join(ROOT, LOGS, name + ".log"))
        except MeasureError as error:
            lines.append("- %s: %s" % (name, error))
            continue
        if entry["status"] is None:
            lines.append("- `%s`, did not finish" % entry["command"])
        else:
            lines.append("- `%s`, exit %d, %.0f CPU seconds, %.0f s of wall time"
                         % (entry["command"], entry["status"], entry["cpu"], entry["wall"] or 0.0))
    return lines


def report(kind, corners, kinds=("fit",), folder=RESULTS):
    kinds = list(kinds)
    found = {}
    for corner in corners:
        try:
            if kind == "zeros":
                found[corner] = zero_corner(corner, kinds)
            else:
                sigma = None
                try:
                    sigma = zero_corner(corner, kinds[:1])["zeros"]["sigma"]
                except (MeasureError, model.CharacteriseError):
                    pass
                found[corner] = sensitivity_corner(corner, kinds, sigma)
        except (MeasureError, model.CharacteriseError) as error:
            found[corner] = str(error)

    target = "model-%s" % kind
    made = "Made by `make %s`." % target
    if kinds != ["fit"]:
        made = ("Runs made by `make %s`, this file by `python3 meas/zero_run.py report %s %s %s`."
                % (target, kind, " ".join("--model %s" % name for name in kinds), " ".join(corners)))
    folders = ", ".join("%s from build/work/model-%s-CORNER" % (name, name) for name in kinds)
    if kind == "zeros":
        lines = ["# Zero run against the model", "", made, revision(), "",
                 "The deck sweeps/zero_run.sp runs the chain from its enabled operating point with supply ripple, "
                 "the bank, trim and noise searches and seeded input noise, and sends 32 bits with a 5 mV one at "
                 "bits 0, 8, 16 and 24. Envelopes are read over the 0.5 ns before each strobe and detector levels at "
                 "the strobe (transistors, oscillator core extracted). The model columns come from "
                 "model/characterise.py at the same corner (%s). The trip as a tank envelope is the model's "
                 "threshold_linear_mv, the comparator trip of model/comparator.sp taken back through the detector "
                 "law fitted to model/detector.sp, and it serves the transistor column too. The interval on the "
                 "transistors' sigma and on their false-one probability is 90%%, from the 28 zeros." % folders, ""]
        rows = zero_rows()
    else:
        lines = ["# Sensitivity run against the model", "", made, revision(), "",
                 "The deck sweeps/sensitivity_run.sp sends 10110010 with every one at the sensitivity input of the "
                 "first model column (the peak for sensitivity_dbm of model/characterise.py at that corner), with "
                 "the searches, ripple and seeded noise of the zero run (transistors, oscillator core extracted). "
                 "The model columns are %s. The transistors' miss probability is that of a Rician one with the "
                 "ones' mean linear envelope and the zero run's sigma against the trip. Its interval is 90%%, from "
                 "the spread of a mean of four ones." % folders, ""]
        rows = sensitivity_rows()
    lines += table(corners, kinds, found, rows)
    failed = [corner for corner in corners if isinstance(found[corner], str)]
    if failed:
        lines += [""] + ["Failed at %s: %s" % (corner, found[corner]) for corner in failed]
    names = []
    for corner in corners:
        names += ["fit-%s" % corner, "%s-%s" % (kind, corner)]
    lines += runs_section(names)
    os.makedirs(os.path.join(ROOT, folder), exist_ok=True)
    path = os.path.join(ROOT, folder, "%s.txt" % target)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("%s: see %s" % (target, path))
    return not failed


# POST SCRIPT OF THE DECKS

def post(kind, path):
    bits = read_bits(load(path, COLUMNS), PATTERNS[kind])
    for index, bit in enumerate(bits):
        print("bit%d_envelope_mv = %.6g" % (index, 1e3 * bit["envelope"]))
        print("bit%d_detector_mv = %.6g" % (index, 1e3 * bit["detector"]))
        print("bit%d_received = %d" % (index, bit["received"]))
    print("bits_correct = %d" % sum(bit["sent"] == bit["received"] for bit in bits))
    zeros = rayleigh([1e3 * bit["envelope"] for bit in bits if not bit["sent"]])
    print("zero_envelope_mean_mv = %.6g" % zeros["mean"])
    print("zero_envelope_rms_mv = %.6g" % zeros["rms"])
    print("zero_sigma_mv = %.6g" % zeros["sigma"])
    print("zero_envelope_max_mv = %.6g" % zeros["largest"])
    print("one_envelope_min_mv = %.6g" % (1e3 * worst_one(bits)["envelope"]))


def main(argv):
    try:
        if len(argv) in (2, 3) and argv[1] in PATTERNS:
            bench = "zero_run" if argv[1] == "zeros" else "sensitivity_run"
            folder = os.environ.get("SIGNOFF_DIR", ".")
            post(argv[1], argv[2] if len(argv) == 3 else os.path.join(folder, bench + ".dat"))
            return 0
        if len(argv) == 3 and argv[1] == "peak":
            fit = deck_figures(os.path.join(run_folder("fit", "model", argv[2]), "command.log"))
            if "sensitivity_peak_mv" not in fit:
                raise MeasureError("the model fit at %s gave no sensitivity" % argv[2])
            print("%.5g" % fit["sensitivity_peak_mv"])
            return 0
        if len(argv) > 3 and argv[1] == "report" and argv[2] in ("zeros", "sensitivity"):
            kinds, corners, rest = [], [], argv[3:]
            while rest:
                if rest[0] == "--model" and len(rest) > 1:
                    kinds.append(rest[1])
                    rest = rest[2:]
                else:
                    corners.append(rest[0])
                    rest = rest[1:]
            if corners:
                return 0 if report(argv[2], corners, kinds or ["fit"]) else 1
    except (MeasureError, model.CharacteriseError, OSError) as error:
        print("zero_run: %s" % error, file=sys.stderr)
        return 1
    print("usage: zero_run.py zeros|pattern [FILE] | peak CORNER | report zeros|sensitivity [--model KIND] CORNER ...",
          file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
