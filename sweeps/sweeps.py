#!/usr/bin/env python3
import glob
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "sweeps/sweeps.toml"
PROJECT = "signoff/rebeq.toml"
WORK = "build/work"
LOGS = "build/work/sweeps-logs"
RESULTS = "doc/runs"

CORNERS = ["tt_1p20V_25C", "ss_1p08V_105C", "ss_1p08V_m40C", "ff_1p32V_m40C"]
CROSSINGS = ["ss_1p32V_m40C", "ff_1p08V_105C", "ff_1p32V_105C", "ss_1p08V_105C_rcbcs", "ff_1p32V_m40C_rcwcs"]
CENTRES = [1, 2, 3, 4, 5, 6, 7, 8]
NOMINAL_CENTRE = 3
RIPPLE_PHASES = [0, 2, 4, 6, 8, 10, 12, 14]
RIPPLE_CORNERS = ["tt_1p20V_25C", "ss_1p08V_m40C"]
PATTERNS = ["00", "11"]
MISMATCH_CORNER = "ff_1p32V_m40C"
MISMATCH_SAMPLES = 5
CROSSING_BENCHES = ["startup", "gain", "s11", "tuning", "growth", "detector", "offset"]
TONE_CORNERS = ["tt_1p20V_25C", "ff_1p32V_m40C"]
TONES_MHZ = list(range(4600, 6001, 200))
# comparator trip point and offset sigma (mV) of the last whole run, commit 8221fb2 in the README
TRIP_SIGMA = {"tt_1p20V_25C": (32.8, 2.31), "ff_1p32V_m40C": (33.2, 2.48)}
TONE_MARGIN = 4
SHORT_TARGETS = ["sweep-pulse", "sweep-ripple", "sweep-patterns"]
TARGETS = SHORT_TARGETS + ["sweep-bank-mismatch", "sweep-tuning-step", "crossings", "sweep-interferer"]

NUMBER = r"-?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ROW = re.compile(r"^row (\w+), (not measured|met|missed|measured)( on the schematic)?: (.*)$")
FIGURE = re.compile(r"^\s*(\w+) = (%s)\s*$" % NUMBER)


class SweepError(Exception):
    pass


# POINTS
# A point is KIND.CORNER[.VALUE], one signoff sim run.

def points(target):
    if target == "sweep-pulse":
        return ["pulse.%s.%d" % (corner, centre) for corner in CORNERS for centre in CENTRES]
    if target == "sweep-ripple":
        return ["ripple.%s.%d" % (corner, phase) for corner in RIPPLE_CORNERS for phase in RIPPLE_PHASES]
    if target == "sweep-patterns":
        return ["pattern.%s.%s" % (corner, pattern) for corner in CORNERS for pattern in PATTERNS]
    if target == "sweep-bank-mismatch":
        return ["mismatch.%s" % MISMATCH_CORNER]
    if target == "sweep-tuning-step":
        return ["step.%s" % corner for corner in CORNERS]
    if target == "crossings":
        return ["crossing.%s.%s" % (corner, bench) for corner in CROSSINGS for bench in CROSSING_BENCHES]
    if target == "sweep-interferer":
        return ["tone.%s.%d" % (corner, mhz) for corner in TONE_CORNERS for mhz in TONES_MHZ]
    raise SweepError("unknown target %s" % target)


def command(point, benches, schematic=False):
    """The signoff sim command of a point, or None when its bench is not in the project yet."""
    fields = point.split(".")
    kind = fields[0]
    sim = ["signoff", "sim", CONFIG]
    tail = (["--schematic"] if schematic else []) + ["--out", "%s/sweeps-%s" % (WORK, point)]
    if len(fields) == 3 and kind in ("pulse", "ripple", "pattern"):
        corner, value = fields[1], fields[2]
        if kind == "pulse":
            at = ["--at", "centre=%s" % value]
        elif kind == "ripple":
            at = ["--at", "rphase=%s" % value]
        elif re.fullmatch("[01][01]", value):
            at = ["--at", "first=%s" % value[0], "--at", "second=%s" % value[1]]
        else:
            raise SweepError("no such pattern %s" % value)
        return sim + ["receive_short", "--corner", corner] + at + tail
    if len(fields) == 2 and kind == "mismatch":
        return sim + ["bank_top", "--corner", fields[1], "--samples", str(MISMATCH_SAMPLES), "-j", "1"] + tail
    if len(fields) == 2 and kind == "step":
        return sim + ["tuning_step", "--corner", fields[1]] + tail
    if len(fields) == 3 and kind == "crossing":
        bench = fields[2]
        if bench not in benches:
            return None
        # signoff takes no single sample, so --samples 0 runs the offset bench once with no mismatch
        samples = ["--samples", "0"] if bench == "offset" else []
        return sim + [bench, "--corner", fields[1]] + samples + ["-j", "1"] + tail
    if len(fields) == 3 and kind == "tone":
        if not re.fullmatch("[1-9][0-9]*", fields[2]):
            raise SweepError("no such tone %s MHz" % fields[2])
        return sim + ["interferer_tone", "--corner", fields[1], "--at", "tone=%g" % (int(fields[2]) / 1000)] + tail
    raise SweepError("no such point %s" % point)


def project():
    with open(os.path.join(ROOT, PROJECT), "rb") as handle:
        return tomllib.load(handle)


# RUNNING

def run(point):
    """Runs one point and keeps its command, output and exit status, failures too."""
    os.makedirs(LOGS, exist_ok=True)
    benches = {bench["name"] for bench in project().get("bench", [])}
    argv = command(point, benches, os.environ.get("SWEEPS_SCHEMATIC", "") not in ("", "0"))
    # a run that stops before signoff empties its folder must not leave old figures behind
    shutil.rmtree(os.path.join(WORK, "sweeps-" + point), ignore_errors=True)
    with open(os.path.join(LOGS, point + ".log"), "w") as log:
        if argv is None:
            log.write("command: none\nnot run: %s has no bench %s yet\n" % (PROJECT, point.split(".")[-1]))
            return 0
        log.write("command: %s\n" % " ".join(argv))
        log.flush()
        start = time.monotonic()
        try:
            status = subprocess.run(argv, stdout=log, stderr=subprocess.STDOUT).returncode
        except OSError as error:
            log.write("%s\n" % error)
            status = 127
        log.write("exit: %d\nseconds: %.0f\n" % (status, time.monotonic() - start))
    return 0


# READING

def read_point(point, logs=LOGS, work=WORK):
    """Command, exit status, row verdicts, run errors and deck figures of one point."""
    path = os.path.join(logs, point + ".log")
    if not os.path.exists(path):
        raise SweepError("no log for %s" % point)
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines or not lines[0].startswith("command: "):
        raise SweepError("%s: the log does not start with its command" % point)
    result = {"point": point, "command": lines[0][len("command: "):], "status": None, "seconds": None,
              "not_run": None, "rows": {}, "errors": [], "figures": {}}
    for line in lines[1:]:
        row = ROW.match(line)
        if line.startswith("not run: "):
            result["not_run"] = line[len("not run: "):]
        elif line.startswith("exit: "):
            result["status"] = int(line[len("exit: "):])
        elif line.startswith("seconds: "):
            result["seconds"] = float(line[len("seconds: "):])
        elif row:
            name, verdict, schematic, text = row.groups()
            result["rows"][name] = {"verdict": verdict, "schematic": bool(schematic), "text": text}
        elif line.startswith("SIGNOFF ERROR") or "runs failed" in line or re.search(r"; see \S+run\.log$", line):
            result["errors"].append(line)
    if result["not_run"] is None and result["status"] is None:
        raise SweepError("%s: the log has no exit status, so the run did not finish" % point)
    runs = sorted(glob.glob(os.path.join(work, "sweeps-" + point, "spec", "*", "*", "run.log")))
    if len(runs) == 1:
        result["figures"] = deck_figures(runs[0])
    return result


def deck_figures(path):
    """Last value of each 'name = number' line of a run log."""
    found = {}
    with open(path, errors="replace") as handle:
        for line in handle:
            match = FIGURE.match(line)
            if match:
                found[match.group(1)] = float(match.group(2))
    return found


def figure(result, name):
    if name not in result["figures"]:
        raise SweepError("%s: no figure %s" % (result["point"], name))
    return result["figures"][name]


def fault(result):
    """Why a point gave no usable result, or None."""
    if result["not_run"]:
        return "not run, " + result["not_run"]
    if result["errors"]:
        return result["errors"][0]
    if not result["rows"]:
        return "no row was judged (exit %s)" % result["status"]
    unmeasured = sorted(name for name, row in result["rows"].items() if row["verdict"] == "not measured")
    if unmeasured:
        return "not measured: " + ", ".join(unmeasured)
    return None


def made_by(target, results):
    ran = [result for result in results if result["status"] is not None]
    schematic = ran and all("--schematic" in result["command"].split() for result in ran)
    return "Made by `make %s%s`." % (target, " SWEEP_SCHEMATIC=1" if schematic else "")


def netlists(results, layout_paths):
    """Which netlists the runs simulated, from their commands and the cells with a layout."""
    ran = [result for result in results if result["status"] is not None]
    schematic = ["--schematic" in result["command"].split() for result in ran]
    drawn = [name for name, path in sorted(layout_paths.items()) if os.path.exists(os.path.join(ROOT, path))]
    if not ran:
        return "none, no run finished"
    if all(schematic) or not drawn:
        return "schematic netlists of every cell"
    if any(schematic):
        return "mixed: some runs on schematics only, the others on the extracted %s" % ", ".join(drawn)
    return "extracted %s, schematic netlists of the other cells" % ", ".join(drawn)


def crossing_corners():
    with open(os.path.join(ROOT, CONFIG), "rb") as handle:
        found = {corner["name"]: corner for corner in tomllib.load(handle).get("corner", [])}
    missing = [name for name in CROSSINGS if name not in found]
    if missing:
        raise SweepError("%s defines no corner %s" % (CONFIG, ", ".join(missing)))
    return [found[name] for name in CROSSINGS]


def layouts():
    return {cell["name"]: cell["layout"] for cell in project().get("cell", []) if "layout" in cell}


# SHORT RECEIVE

def bits(result, count=2):
    """Each bit of a short receive run: sent, decision, detector level (mV), received."""
    found = []
    for index in range(count):
        prefix = "bit%d_" % index
        entry = {key: figure(result, prefix + key)
                 for key in ("sent", "decision", "detector_mv", "received", "strobe_ns", "ripple_edge_ns")}
        for key in ("sent", "decision", "received"):
            if entry[key] not in (0, 1):
                raise SweepError("%s: %s%s is %g, not a bit" % (result["point"], prefix, key, entry[key]))
        found.append(entry)
    if sum(entry["sent"] == entry["received"] for entry in found) != figure(result, "bits_correct"):
        raise SweepError("%s: bits_correct disagrees with the bits" % result["point"])
    return found


def window(centres, step=1):
    """Longest run of centres a step apart, as (first, last), or None."""
    best = start = previous = None
    for centre in sorted(set(centres)):
        if previous is None or centre - previous != step:
            start = centre
        previous = centre
        if best is None or centre - start > best[1] - best[0]:
            best = (start, centre)
    return best


def short_table(results):
    table = []
    for result in results:
        corner, value = result["point"].split(".")[1:3]
        reason = fault(result)
        if not reason:
            try:
                entries = bits(result)
            except SweepError as error:
                reason = str(error)
        if reason:
            table.append({"corner": corner, "value": value, "right": None, "cells": ["failed", "", "", "", reason]})
            continue
        right = sum(entry["sent"] == entry["received"] for entry in entries)
        cells = ["%d of 2" % right]
        cells += ["%d/%d/%.1f/%d" % (entry["sent"], entry["decision"], entry["detector_mv"], entry["received"])
                  for entry in entries]
        cells.append("%.1f, %.1f" % (entries[0]["strobe_ns"], entries[1]["strobe_ns"]))
        cells.append("%.1f, %.1f" % (entries[0]["ripple_edge_ns"], entries[1]["ripple_edge_ns"]))
        table.append({"corner": corner, "value": value, "right": right, "cells": cells})
    return table


def report_short(target, results, drawn):
    if target == "sweep-pulse":
        title, column = "Pulse-centre sweep", "Centre (ns)"
        about = ("The short receive deck (sweeps/receive_short.sp) sends a one then a zero with the pulse centred "
                 "1 to 8 ns after the clock edge, ripple phase 0 ns, at the four locked corners.")
    elif target == "sweep-ripple":
        title, column = "Ripple-phase sweep", "Phase (ns)"
        about = ("The short receive deck (sweeps/receive_short.sp) sends a one then a zero, pulse centre 3 ns, "
                 "with the ripple's rising edge 0 to 14 ns after the second clock edge, at %s."
                 % " and ".join(RIPPLE_CORNERS))
    else:
        title, column = "All-zero and all-one patterns", "Pattern"
        about = ("The short receive deck (sweeps/receive_short.sp) sends 00 and 11, pulse centre 3 ns, "
                 "ripple phase 0 ns, at the four locked corners.")
    table = short_table(results)
    lines = ["# %s" % title, "", made_by(target, results), "",
             "%s Netlists: %s." % (about, netlists(results, drawn)), "",
             "A bit reads sent/decision/detector level at the strobe (mV)/received. The strobe is timed from "
             "each bit's clock edge, and so is the next ripple edge.", ""]
    header = ["Corner", column, "Right", "Bit 0", "Bit 1", "Strobe (ns)", "Ripple edge (ns)"]
    lines += markdown(header, [[entry["corner"], entry["value"]] + entry["cells"] for entry in table])
    broken = [entry for entry in table if entry["right"] is None]
    wrong = [entry for entry in table if entry["right"] is not None and entry["right"] < 2]
    holds = not broken
    if target == "sweep-pulse":
        summary = []
        for corner in CORNERS:
            right = [int(entry["value"]) for entry in table if entry["corner"] == corner and entry["right"] == 2]
            found = window(right)
            inside = found is not None and found[0] <= NOMINAL_CENTRE <= found[1]
            holds = holds and inside
            summary.append([corner, "%d to %d ns" % found if found else "none",
                            "%g ns" % (0.5 * (found[0] + found[1])) if found else "", "yes" if inside else "no"])
        lines += ["", "## Alignment window", "",
                  "The window is the longest run of centres at which both bits were received right.", ""]
        lines += markdown(["Corner", "Window", "Middle", "Holds 3 ns"], summary)
    else:
        holds = holds and not wrong
    lines += ["", "Runs that failed: %d. Runs with a wrong bit: %d." % (len(broken), len(wrong))]
    return lines, holds


# JUDGED ROWS

def report_rows(target, results, drawn):
    if target == "sweep-bank-mismatch":
        title = "Bank steps over the top codes with mismatch"
        about = ("The deck sweeps/bank_top.sp steps codes 63 down to 48 at 5 ps, with %d fixed-seed mismatch "
                 "samples at %s, and is judged against the 15 MHz step limit." % (MISMATCH_SAMPLES, MISMATCH_CORNER))
    elif target == "sweep-tuning-step":
        title = "Best code at 1 ps against 0.5 ps"
        about = ("The deck sweeps/tuning_step.sp finds the bank code by AC resonance, times it and its two "
                 "neighbours at 1 ps and again at 0.5 ps, and compares the best code's frequency at the four "
                 "locked corners. The two must agree within 0.5 MHz.")
    else:
        title = "Corner crossings"
        about = ("Each block's shortest bench (%s) runs at the crossings below. signoff sim judges each figure "
                 "against the rows of signoff/rebeq.toml and their locked limits. The offset bench runs once with "
                 "no mismatch, so the sigma rows are left out and only its headroom row is judged."
                 % ", ".join(CROSSING_BENCHES))
    lines = ["# %s" % title, "", made_by(target, results), "",
             "%s Netlists: %s." % (about, netlists(results, drawn)), ""]
    if target == "crossings":
        lines += markdown(["Crossing", "Process", "vdd (V)", "Temperature (C)", "Resistors", "Capacitors"],
                          [[corner["name"], corner["process"], "%g" % corner["vdd"], "%g" % corner["temp"],
                            corner.get("res", "typ"), corner.get("cap", "typ")] for corner in crossing_corners()])
        lines.append("")
    table = []
    counts = {"met": 0, "missed": 0, "failed": 0, "not run": 0}
    for result in results:
        where = result["point"].split(".", 1)[1]
        if result["not_run"]:
            table.append([where, "", "not run", result["not_run"]])
            counts["not run"] += 1
            continue
        for name, row in sorted(result["rows"].items()):
            state = {"not measured": "failed", "measured": "met"}.get(row["verdict"], row["verdict"])
            counts[state] += 1
            table.append([where, name, state, row["text"]])
        if result["errors"] or not result["rows"]:
            table.append([where, "", "failed", fault(result)])
            counts["failed"] += 1
    lines += markdown(["Point", "Row", "Status", "Figure"], table)
    if target == "sweep-tuning-step":
        rows = []
        for result in results:
            if fault(result):
                continue
            try:
                rows.append([result["point"].split(".")[1], "%d" % figure(result, "best_code"),
                             "%.2f" % figure(result, "freq_1ps_mhz"), "%.2f" % figure(result, "freq_half_ps_mhz"),
                             "%.3f" % figure(result, "step_disagreement_mhz")])
            except SweepError as error:
                rows.append([result["point"].split(".")[1], "", "", "", str(error)])
                counts["failed"] += 1
        lines += ["", "## Frequencies", ""]
        lines += markdown(["Corner", "Best code", "1 ps (MHz)", "0.5 ps (MHz)", "Difference (MHz)"], rows)
    lines += ["", "Rows met: %d. Missed: %d. Failed to run or measure: %d. Not run: %d."
              % (counts["met"], counts["missed"], counts["failed"], counts["not run"])]
    return lines, counts["missed"] == 0 and counts["failed"] == 0


# INTERFERER TONES

def tone_entry(result):
    """Zero and one detector levels (mV), bits right and margin in offset sigma of one tone point."""
    corner = result["point"].split(".")[1]
    if corner not in TRIP_SIGMA:
        raise SweepError("%s: no trip point for %s" % (result["point"], corner))
    sent, correct = figure(result, "bits_sent"), figure(result, "bits_correct")
    if sent != 2 or correct not in (0, 1, 2):
        raise SweepError("%s: %g of %g bits right is not a bit count of one tone" % (result["point"], correct, sent))
    zero = figure(result, "zero_detector_mv")
    trip, sigma = TRIP_SIGMA[corner]
    return {"zero_mv": zero, "one_mv": figure(result, "one_detector_mv"), "bits": int(correct),
            "margin": (trip - zero) / sigma}


def least_margin(entries):
    """The entry with the smallest margin, the first one on a tie, or None."""
    found = None
    for entry in entries:
        if found is None or entry["margin"] < found["margin"]:
            found = entry
    return found


def report_tones(target, results, drawn):
    lines = ["# Interferer tone sweep", "", made_by(target, results), "",
             "The interferer bench (benches/interferer.sp) runs a single -10 dBm CW tone at the matched input, "
             "set by --at tone, from 4.6 to 6.0 GHz in 0.2 GHz steps at %s. Each run sends a one and a zero "
             "with the pulse at 2.8 mV peak, at a 10 ps step limit. Netlists: %s."
             % (" and ".join(TONE_CORNERS), netlists(results, drawn)), "",
             "The margin is the trip point less the zero's detector level at the strobe, over the offset sigma. "
             "Trip point and sigma come from the offset bench of the last whole run (commit 8221fb2, README), "
             "not from these runs:", ""]
    lines += markdown(["Corner", "Trip point (mV)", "Offset sigma (mV)"],
                      [[corner, "%.1f" % TRIP_SIGMA[corner][0], "%.2f" % TRIP_SIGMA[corner][1]]
                       for corner in TONE_CORNERS])
    lines += ["", "A point holds when both bits are right and the margin is at least %d sigma." % TONE_MARGIN, ""]
    table = []
    entries = {corner: [] for corner in TONE_CORNERS}
    broken = short = 0
    for result in results:
        corner, mhz = result["point"].split(".")[1:3]
        tone = "%.1f" % (int(mhz) / 1000)
        reason = fault(result)
        if not reason:
            try:
                entry = tone_entry(result)
            except SweepError as error:
                reason = str(error)
        if reason:
            table.append([corner, tone, "", "", "", "", "failed, " + reason])
            broken += 1
            continue
        entry["tone"] = tone
        entries[corner].append(entry)
        holds = entry["bits"] == 2 and entry["margin"] >= TONE_MARGIN
        short += not holds
        table.append([corner, tone, "%.2f" % entry["zero_mv"], "%.1f" % entry["one_mv"], "%d of 2" % entry["bits"],
                      "%.1f" % entry["margin"], "holds" if holds else "misses"])
    lines += markdown(["Corner", "Tone (GHz)", "Zero (mV)", "One (mV)", "Bits", "Margin (sigma)", "Status"], table)
    summary = []
    for corner in TONE_CORNERS:
        worst = least_margin(entries[corner])
        summary.append([corner, worst["tone"] if worst else "", "%.1f" % worst["margin"] if worst else "none"])
    lines += ["", "## Least margin", ""]
    lines += markdown(["Corner", "Tone (GHz)", "Margin (sigma)"], summary)
    lines += ["", "Runs that failed: %d. Points that miss: %d." % (broken, short)]
    return lines, broken == 0 and short == 0


# WRITING

def markdown(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return lines + ["| " + " | ".join(str(cell).replace("|", "/") for cell in row) + " |" for row in rows]


def runs_section(results):
    lines = ["", "## Runs", ""]
    for result in results:
        if result["not_run"]:
            lines.append("- %s: not run, %s" % (result["point"], result["not_run"]))
        elif result["status"] is None:
            lines.append("- %s: no result, %s" % (result["point"], result["errors"][0]))
        else:
            lines.append("- `%s`, exit %d, %.0f s" % (result["command"], result["status"], result["seconds"] or 0))
    return lines


def revision():
    """The commit whose circuits the report describes, as git gives it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--", "xschem", "spice", "layout", "benches", "sweeps"],
                               cwd=ROOT, capture_output=True, text=True)
    except OSError:
        return "Commit: unknown, git did not run."
    if head.returncode != 0:
        return "Commit: unknown, git found no commit."
    state = " with uncommitted changes to circuits or decks" if dirty.stdout.strip() else ""
    return "Written at commit %s%s." % (head.stdout.strip(), state)


def report(target, logs=LOGS, work=WORK, folder=RESULTS, drawn=None):
    """Writes the target's results file; true when every run gave its figures and held."""
    results = []
    for point in points(target):
        try:
            results.append(read_point(point, logs, work))
        except SweepError as error:
            results.append({"point": point, "command": "", "status": None, "seconds": None, "not_run": None,
                            "rows": {}, "errors": [str(error)], "figures": {}})
    drawn = layouts() if drawn is None else drawn
    if target in SHORT_TARGETS:
        lines, holds = report_short(target, results, drawn)
    elif target == "sweep-interferer":
        lines, holds = report_tones(target, results, drawn)
    else:
        lines, holds = report_rows(target, results, drawn)
    lines[3:3] = [revision()]
    lines += runs_section(results)
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, target + ".txt")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("%s: %s; see %s" % (target, "holds" if holds else "does not hold", path))
    return holds


def main(argv):
    if len(argv) != 3 or argv[1] not in ("points", "run", "report"):
        print("usage: sweeps.py points TARGET | run POINT | report TARGET", file=sys.stderr)
        return 2
    try:
        if argv[1] == "points":
            print(" ".join(points(argv[2])))
            return 0
        if argv[1] == "run":
            return run(argv[2])
        return 0 if report(argv[2]) else 1
    except (SweepError, OSError, tomllib.TOMLDecodeError) as error:
        print("sweeps: %s" % error, file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
