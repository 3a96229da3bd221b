import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "meas"))
import growth  # noqa: E402
import receive  # noqa: E402

VDD = 1.2
STEP = 0.02e-9
EDGE = 3e-9


def kicked(strobe_delay=7e-9, crossing=2.5e-9, decay=1.0e9, rise=0.8e9, start=1e-3, second_dip=None, strobe_falls=False):
    """A carrier envelope that falls at decay Np/s to the crossing and grows at rise Np/s after it."""
    columns = {name: [] for name in ("time",) + growth.COLUMNS}
    count = int(20e-9 / STEP)
    for index in range(count):
        t = index * STEP
        after = t - EDGE
        if after < crossing:
            level = start * math.exp(-decay * max(after, 0.0))
        else:
            level = start * math.exp(-decay * crossing + rise * (after - crossing))
        if second_dip and abs(after - second_dip[0]) < 0.2e-9:
            level *= second_dip[1]
        columns["time"].append(t)
        columns["vtank"].append(level if index % 2 else -level)
        high = after >= strobe_delay
        columns["strobe"].append((0.0 if high else VDD) if strobe_falls else (VDD if high else 0.0))
        columns["clk"].append(VDD if 0 <= after < 25e-9 else 0.0)
    return columns


def test_known_answer():
    figures = growth.evaluate(kicked())
    # 0.8 Np/ns over the 4.5 ns from the crossing to the strobe; the envelope
    # window straddles the dip, which reads it about 0.15 Np high
    assert figures["growth_np"] == pytest.approx(3.6, abs=0.25)
    assert figures["strobe_delay_ns"] == pytest.approx(7.0, abs=0.05)
    assert figures["crossing_ns"] == pytest.approx(2.5, abs=0.15)


def test_growth_scales_with_rate_and_window():
    slow = growth.evaluate(kicked(rise=0.4e9))
    late = growth.evaluate(kicked(strobe_delay=11.5e-9))
    assert slow["growth_np"] == pytest.approx(1.8, abs=0.25)
    assert late["growth_np"] == pytest.approx(7.2, abs=0.25)


def test_deeper_dip_wins_in_both_orders():
    early = growth.evaluate(kicked(crossing=2.0e-9, second_dip=(4.0e-9, 0.01)))
    late = growth.evaluate(kicked(crossing=4.0e-9, second_dip=(2.0e-9, 0.01)))
    assert early["crossing_ns"] == pytest.approx(4.0, abs=0.25)
    assert late["crossing_ns"] == pytest.approx(2.0, abs=0.25)


def test_strobe_edge_is_the_rising_one():
    with pytest.raises(receive.MeasureError):
        growth.evaluate(kicked(strobe_falls=True))


def test_early_strobe_fails():
    with pytest.raises(receive.MeasureError):
        growth.evaluate(kicked(strobe_delay=1.2e-9))


def test_missing_file_fails(tmp_path):
    assert growth.main(["growth.py", str(tmp_path / "absent.dat")]) == 1


def test_garbled_file_fails():
    path = os.path.join(os.path.dirname(__file__), "cases", "growth_garbled.dat")
    with pytest.raises(receive.MeasureError):
        receive.load(path, growth.COLUMNS)
    assert growth.main(["growth.py", path]) == 1
