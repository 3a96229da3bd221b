#!/usr/bin/env python3
"""Figures of the growth bench: strobe delay and the growth of a kicked zero."""
import math
import os
import sys

from receive import ENVELOPE_WINDOW, MeasureError, crossings, envelope_minimum, load, logic_half, peak_between

COLUMNS = ("vtank", "strobe", "clk")
STROBE_WINDOW = 0.5e-9  # envelope read just before the strobe edge
SETTLE = 1e-9  # the kick is over this long after the clock edge


def evaluate(columns):
    time = columns["time"]
    half = logic_half(columns["clk"], "the clock")
    edges = crossings(time, columns["clk"], half, "rise")
    if not edges:
        raise MeasureError("no clock edge")
    edge = edges[0]
    strobes = [t for t in crossings(time, columns["strobe"], half, "rise") if t > edge]
    if not strobes:
        raise MeasureError("no strobe after the clock edge")
    strobe = strobes[0]
    if strobe - STROBE_WINDOW < edge + SETTLE:
        raise MeasureError("strobe %.2f ns after the edge leaves no growth window" % ((strobe - edge) * 1e9))

    envelope = peak_between(time, columns["vtank"], strobe - STROBE_WINDOW, strobe)
    # the envelope minimum is reported at the middle of its window
    crossing, lowest = envelope_minimum(time, columns["vtank"], edge + SETTLE, strobe - STROBE_WINDOW)
    crossing -= 0.5 * ENVELOPE_WINDOW
    return {
        "strobe_delay_ns": 1e9 * (strobe - edge),
        "crossing_ns": 1e9 * (crossing - edge),
        "strobe_envelope_mv": 1e3 * envelope,
        "growth_np": math.log(envelope / lowest),
    }


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[1] if len(argv) > 1 else os.path.join(folder, "growth.dat")
    try:
        figures = evaluate(load(path, COLUMNS))
    except MeasureError as error:
        print("growth: %s" % error, file=sys.stderr)
        return 1
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
