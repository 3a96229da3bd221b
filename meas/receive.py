#!/usr/bin/env python3
"""Figures of the receive bench from the waveforms that its deck writes."""
import bisect
import math
import os
import sys

PATTERN = "10110010"
FIRST_EDGE = 400e-9
PERIOD = 100e-9
SAMPLE_AFTER_EDGE = 50e-9  # mid low phase, after the register's clk-fall update
DECAY_FROM, DECAY_SPAN = 2e-9, 10e-9  # envelope pair after clk falls, scaled to the low phase
ENVELOPE_WINDOW = 0.3e-9  # a little over one carrier period
START, STOP = 400e-9, 1200e-9
COLUMNS = ("vtank", "vdet", "strobe", "clkq", "decision", "data", "psup")


class MeasureError(Exception):
    pass


# READING

def load(path, columns=COLUMNS):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.exists(path):
        raise MeasureError("no waveform file %s" % path)
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError("line %d has %d fields, header has %d" % (number, len(fields), len(header)))
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError("line %d is not numeric" % number)
    if len(rows) < 2:
        raise MeasureError("%s holds no waveform" % path)
    names = ["time"] + list(columns)
    if len(header) != len(names):
        raise MeasureError("expected %d columns, found %d" % (len(names), len(header)))
    # ngspice repeats a time point at each breakpoint; the later sample stands
    kept = []
    for row in rows:
        if kept and row[0] < kept[-1][0]:
            raise MeasureError("time runs backwards at %.6g s" % row[0])
        if kept and row[0] == kept[-1][0]:
            kept[-1] = row
        else:
            kept.append(row)
    return {name: [row[index] for row in kept] for index, name in enumerate(names)}


# WAVEFORM PRIMITIVES

def crossings(time, values, level, edge):
    """Times where values cross level, edge 'rise' or 'fall', by linear interpolation."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        rising = before < 0 <= after
        falling = before > 0 >= after
        if (edge == "rise" and rising) or (edge == "fall" and falling):
            fraction = before / (before - after)
            found.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return found


def logic_half(values, name):
    """Half of a logic signal's high level, which must have been reached."""
    high = max(values)
    if high < 0.5:
        raise MeasureError("%s never rises" % name)
    return 0.5 * high


def value_at(time, values, when):
    if when < time[0] or when > time[-1]:
        raise MeasureError("%.3g s lies outside the waveform" % when)
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    fraction = (when - time[low]) / span if span else 0.0
    return values[low] + fraction * (values[high] - values[low])


def peak_between(time, values, start, stop):
    first = bisect.bisect_left(time, start)
    last = bisect.bisect_right(time, stop)
    if last <= first:
        raise MeasureError("no samples between %.3g and %.3g s" % (start, stop))
    return max(abs(v) for v in values[first:last])


def envelope_minimum(time, values, start, stop, step=0.1e-9):
    """Time and level of the smallest envelope between start and stop; for a zero it marks the conductance crossing."""
    lowest = None
    moment = start
    while moment <= stop:
        level = peak_between(time, values, moment - ENVELOPE_WINDOW, moment)
        if lowest is None or level < lowest[1]:
            lowest = (moment, level)
        moment += step
    if not lowest or not lowest[1]:
        raise MeasureError("no envelope between %.3g and %.3g s" % (start, stop))
    return lowest


def decay_nepers(time, values, fall, low_phase):
    """Decay over the low phase, from the envelope's fall rate just after clk falls."""
    first = peak_between(time, values, fall + DECAY_FROM - ENVELOPE_WINDOW, fall + DECAY_FROM)
    second = peak_between(time, values, fall + DECAY_FROM + DECAY_SPAN - ENVELOPE_WINDOW, fall + DECAY_FROM + DECAY_SPAN)
    if first <= 0 or second <= 0:
        raise MeasureError("no envelope after the clock fall at %.0f ns" % (fall * 1e9))
    return math.log(first / second) * low_phase / DECAY_SPAN


def time_average(time, values, start, stop):
    """Trapezoidal mean over [start, stop] of a waveform on an uneven time grid."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError("average window outside the waveform")
    area = 0.0
    points = [(start, value_at(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < stop]
    points.append((stop, value_at(time, values, stop)))
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        area += 0.5 * (v0 + v1) * (t1 - t0)
    return area / (stop - start)


def wakeup_strobe(time, strobe, clkq, half):
    """Highest strobe level from the start of the run to the first rise of the gated clock."""
    rises = crossings(time, clkq, half, "rise")
    if not rises:
        raise MeasureError("the gated clock never rises")
    before = [level for moment, level in zip(time, strobe) if moment < rises[0]]
    if not before:
        raise MeasureError("no samples before the first gated clock edge")
    return max(before)


# FIGURES

def evaluate(columns, pattern=PATTERN, first_edge=FIRST_EDGE, period=PERIOD):
    time = columns["time"]
    half = logic_half(columns["clkq"], "the gated clock")
    strobes = crossings(time, columns["strobe"], half, "rise")
    falls = crossings(time, columns["clkq"], half, "fall")
    changes = crossings(time, columns["decision"], half, "rise") + crossings(time, columns["decision"], half, "fall")
    changes.sort()

    bits = []
    for index, symbol in enumerate(pattern):
        edge = first_edge + index * period
        window = [t for t in strobes if edge < t < edge + 0.5 * period]
        if not window:
            raise MeasureError("no strobe after the clock edge at %.0f ns" % (edge * 1e9))
        strobe = window[0]
        fall = [t for t in falls if edge < t < edge + period]
        if not fall:
            raise MeasureError("no clock fall after the edge at %.0f ns" % (edge * 1e9))
        fall = fall[0]
        received = value_at(time, columns["data"], edge + SAMPLE_AFTER_EDGE) > half
        before = [t for t in changes if edge < t <= fall]
        after = [t for t in changes if fall < t < fall + period]
        envelope = peak_between(time, columns["vtank"], strobe - 0.5e-9, strobe)
        bits.append({
            "sent": symbol == "1",
            "received": received,
            "strobe": strobe - edge,
            "detector": value_at(time, columns["vdet"], strobe),
            "envelope": envelope,
            "growth": math.log(envelope / envelope_minimum(time, columns["vtank"], edge + ENVELOPE_WINDOW, strobe)[1]),
            "setup": fall - (before[-1] if before else edge),
            "decay": decay_nepers(time, columns["vtank"], fall, period - (fall - edge)),
            "hold": (after[0] if after else fall + period) - fall,
        })

    ones = [bit for bit in bits if bit["sent"]]
    zeros = [bit for bit in bits if not bit["sent"]]
    if not ones or not zeros:
        raise MeasureError("the pattern needs both ones and zeros")
    figures = {
        "bits_correct": sum(bit["sent"] == bit["received"] for bit in bits),
        "detector_step_mv": 1e3 * (min(bit["detector"] for bit in ones) - max(bit["detector"] for bit in zeros)),
        "power_mw": 1e3 * time_average(time, columns["psup"], START, STOP),
        "one_envelope_min_mv": 1e3 * min(bit["envelope"] for bit in ones),
        "zero_envelope_max_mv": 1e3 * max(bit["envelope"] for bit in zeros),
        "one_detector_min_mv": 1e3 * min(bit["detector"] for bit in ones),
        "zero_detector_max_mv": 1e3 * max(bit["detector"] for bit in zeros),
        "strobe_delay_min_ns": 1e9 * min(bit["strobe"] for bit in bits),
        "strobe_delay_max_ns": 1e9 * max(bit["strobe"] for bit in bits),
        "zero_growth_min_np": min(bit["growth"] for bit in zeros),
        "zero_growth_max_np": max(bit["growth"] for bit in zeros),
        "quench_decay_min_np": min(bit["decay"] for bit in ones),
        "latch_setup_min_ns": 1e9 * min(bit["setup"] for bit in bits),
        "latch_hold_min_ns": 1e9 * min(bit["hold"] for bit in bits),
        "strobe_wakeup_mv": 1e3 * wakeup_strobe(time, columns["strobe"], columns["clkq"], half),
    }
    return figures, bits


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[1] if len(argv) > 1 else os.path.join(folder, "receive.dat")
    try:
        figures, bits = evaluate(load(path))
    except MeasureError as error:
        print("receive: %s" % error, file=sys.stderr)
        return 1
    for index, bit in enumerate(bits):
        print("bit%d_received = %d" % (index, bit["received"]))
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
