import copy
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "sweeps"))
import sweeps  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "sweeps")
LOGS = os.path.join(CASES, "logs")
WORK = os.path.join(CASES, "work")


def read(point):
    return sweeps.read_point(point, LOGS, WORK)


def centred(result, corner, centre, right):
    """A copy of a passing short receive result, moved to another point and with bit 1 lost if not right."""
    moved = copy.deepcopy(result)
    moved["point"] = "pulse.%s.%d" % (corner, centre)
    if not right:
        moved["figures"]["bit1_received"] = 1
        moved["figures"]["bits_correct"] = 1
    return moved


# READING

def test_known_bits():
    entries = sweeps.bits(read("pulse.tt_1p20V_25C.3"))
    assert [entry["sent"] for entry in entries] == [1, 0]
    assert [entry["decision"] for entry in entries] == [1, 0]
    assert [entry["received"] for entry in entries] == [1, 0]
    assert entries[0]["detector_mv"] == pytest.approx(81.171)
    assert entries[1]["detector_mv"] == pytest.approx(0.498092)
    assert entries[0]["strobe_ns"] == pytest.approx(8.03721)


def test_row_verdicts():
    good = read("pulse.tt_1p20V_25C.3")
    assert good["rows"]["short_bits"]["verdict"] == "met"
    assert good["rows"]["short_bits"]["schematic"]
    assert good["status"] == 0 and good["seconds"] == 185
    assert sweeps.fault(good) is None
    lost = read("pulse.tt_1p20V_25C.8")
    assert lost["rows"]["short_bits"]["verdict"] == "missed"
    assert sweeps.fault(lost) is None
    entries = sweeps.bits(lost)
    assert entries[0]["received"] == 0 and entries[1]["received"] == 0


def test_voided_run_is_a_fault():
    voided = read("pulse.tt_1p20V_25C.4")
    assert "no strobe" in sweeps.fault(voided)
    with pytest.raises(sweeps.SweepError):
        sweeps.bits(voided)


def test_unfinished_run_fails():
    with pytest.raises(sweeps.SweepError, match="did not finish"):
        read("pulse.tt_1p20V_25C.6")


def test_missing_log_fails():
    with pytest.raises(sweeps.SweepError, match="no log"):
        read("pulse.tt_1p20V_25C.1")


def test_garbled_bit_fails():
    with pytest.raises(sweeps.SweepError, match="not a bit"):
        sweeps.bits(read("pulse.tt_1p20V_25C.5"))


def test_bit_count_must_agree():
    result = read("pulse.tt_1p20V_25C.3")
    result["figures"]["bits_correct"] = 1
    with pytest.raises(sweeps.SweepError, match="disagrees"):
        sweeps.bits(result)


def test_missing_figure_fails():
    result = read("pulse.tt_1p20V_25C.3")
    del result["figures"]["bit1_detector_mv"]
    with pytest.raises(sweeps.SweepError, match="bit1_detector_mv"):
        sweeps.bits(result)


# ALIGNMENT WINDOW

def test_window_known_answer():
    assert sweeps.window([2, 3, 4, 5]) == (2, 5)
    assert sweeps.window([]) is None
    assert sweeps.window([6]) == (6, 6)


def test_window_takes_the_longest_run_in_both_orders():
    assert sweeps.window([1, 2, 5, 6, 7]) == (5, 7)
    assert sweeps.window([1, 2, 3, 6, 7]) == (1, 3)
    assert sweeps.window([7, 6, 5, 2, 1]) == (5, 7)


def test_pulse_report_window():
    good = read("pulse.tt_1p20V_25C.3")
    results = [centred(good, corner, centre, 2 <= centre <= 5)
               for corner in sweeps.CORNERS for centre in sweeps.CENTRES]
    lines, holds = sweeps.report_short("sweep-pulse", results, {})
    assert "| tt_1p20V_25C | 2 to 5 ns | 3.5 ns | yes |" in lines
    assert holds
    results = [centred(good, corner, centre, centre >= 4 or corner != "ss_1p08V_m40C")
               for corner in sweeps.CORNERS for centre in sweeps.CENTRES]
    lines, holds = sweeps.report_short("sweep-pulse", results, {})
    assert "| ss_1p08V_m40C | 4 to 8 ns | 6 ns | no |" in lines
    assert not holds


def test_pattern_report_fails_on_a_wrong_bit():
    good = read("pulse.tt_1p20V_25C.3")
    results = [centred(good, corner, 3, True) for corner in sweeps.CORNERS]
    assert sweeps.report_short("sweep-patterns", results, {})[1]
    results[2] = centred(good, sweeps.CORNERS[2], 3, False)
    assert not sweeps.report_short("sweep-patterns", results, {})[1]


# COMMANDS

def test_commands():
    pulse = sweeps.command("pulse.ss_1p08V_m40C.7", set())
    assert pulse[3:] == ["receive_short", "--corner", "ss_1p08V_m40C", "--at", "centre=7",
                         "--out", "build/work/sweeps-pulse.ss_1p08V_m40C.7"]
    pattern = sweeps.command("pattern.tt_1p20V_25C.10", set())
    assert pattern[pattern.index("first=1") - 1:][:4] == ["--at", "first=1", "--at", "second=0"]
    offset = sweeps.command("crossing.ff_1p08V_105C.offset", {"offset"}, schematic=True)
    assert "--samples" in offset and offset[offset.index("--samples") + 1] == "0"
    assert "--schematic" in offset
    assert sweeps.command("crossing.ff_1p08V_105C.growth", {"offset"}) is None
    with pytest.raises(sweeps.SweepError):
        sweeps.command("pattern.tt_1p20V_25C.12", set())
    with pytest.raises(sweeps.SweepError):
        sweeps.command("pulse.tt_1p20V_25C", set())


def test_every_point_has_a_command():
    for target in sweeps.TARGETS:
        for point in sweeps.points(target):
            sweeps.command(point, set(sweeps.CROSSING_BENCHES))


# RESULTS FILE

def test_missing_runs_are_written_as_failures(tmp_path):
    assert not sweeps.report("sweep-tuning-step", LOGS, WORK, str(tmp_path), {})
    text = (tmp_path / "sweep-tuning-step.txt").read_text()
    assert "Made by `make sweep-tuning-step`." in text
    assert text.count("no log for step.") == 8
    assert "Failed to run or measure: 4." in text


def test_crossing_rows_met_missed_and_not_run():
    results = [read("crossing.ff_1p08V_105C.gain"), read("crossing.ff_1p32V_105C.gain"),
               read("crossing.ff_1p08V_105C.growth")]
    assert results[0]["rows"]["gain"]["verdict"] == "met"
    assert results[1]["rows"]["gain"]["verdict"] == "missed"
    assert results[1]["rows"]["gain_tail_off"]["verdict"] == "met"
    assert results[2]["not_run"].endswith("no bench growth yet")
    lines, holds = sweeps.report_rows("crossings", results, {})
    assert not holds
    assert "Rows met: 3. Missed: 1. Failed to run or measure: 0. Not run: 1." in lines
    assert any(line.startswith("| ff_1p32V_105C.gain | gain | missed | 22.9134 dB (at least 24)") for line in lines)
    assert sweeps.report_rows("crossings", results[:1], {})[1]


# INTERFERER TONES

def toned(result, corner, mhz, zero=None):
    """A copy of a tone result, moved to another point and with another zero level if given."""
    moved = copy.deepcopy(result)
    moved["point"] = "tone.%s.%d" % (corner, mhz)
    if zero is not None:
        moved["figures"]["zero_detector_mv"] = zero
    return moved


def test_known_tone_point():
    entry = sweeps.tone_entry(read("tone.tt_1p20V_25C.5200"))
    assert entry["bits"] == 2
    assert entry["zero_mv"] == pytest.approx(8.43953)
    assert entry["one_mv"] == pytest.approx(31.3469)
    assert entry["margin"] == pytest.approx((32.8 - 8.43953) / 2.31)


def test_least_margin_in_both_orders():
    high, low = {"margin": 9.5, "tone": "4.6"}, {"margin": 3.2, "tone": "5.2"}
    assert sweeps.least_margin([high, low]) is low
    assert sweeps.least_margin([low, high]) is low
    tie = {"margin": 3.2, "tone": "5.4"}
    assert sweeps.least_margin([low, tie]) is low
    assert sweeps.least_margin([]) is None


def test_garbled_bit_count_fails():
    with pytest.raises(sweeps.SweepError, match="not a bit count"):
        sweeps.tone_entry(read("tone.ff_1p32V_m40C.5200"))


def test_voided_tone_run_is_a_fault():
    voided = read("tone.tt_1p20V_25C.5600")
    assert voided["rows"]["tone_bits"]["verdict"] == "not measured"
    assert "upper limit -1 should be 0" in sweeps.fault(voided)


def test_tone_without_zero_level_fails():
    voided = read("tone.tt_1p20V_25C.5400")
    assert sweeps.fault(voided) is None
    with pytest.raises(sweeps.SweepError, match="zero_detector_mv"):
        sweeps.tone_entry(voided)


def test_tone_report_finds_the_least_margin():
    good = read("tone.tt_1p20V_25C.5200")
    results = [toned(good, corner, mhz) for corner in sweeps.TONE_CORNERS for mhz in sweeps.TONES_MHZ]
    lines, holds = sweeps.report_tones("sweep-interferer", results, {})
    assert holds
    assert "| tt_1p20V_25C | 5.2 | 8.44 | 31.3 | 2 of 2 | 10.5 | holds |" in lines
    results[3] = toned(good, "tt_1p20V_25C", 5200, zero=25.0)
    results[-1] = toned(good, "ff_1p32V_m40C", 6000, zero=20.0)
    lines, holds = sweeps.report_tones("sweep-interferer", results, {})
    assert not holds
    assert "| tt_1p20V_25C | 5.2 | 25.00 | 31.3 | 2 of 2 | 3.4 | misses |" in lines
    assert "| tt_1p20V_25C | 5.2 | 3.4 |" in lines
    assert "| ff_1p32V_m40C | 6.0 | 5.3 |" in lines
    assert "Runs that failed: 0. Points that miss: 1." in lines


def test_missing_tone_runs_are_written_as_failures(tmp_path):
    assert not sweeps.report("sweep-interferer", LOGS, WORK, str(tmp_path), {})
    text = (tmp_path / "sweep-interferer.txt").read_text()
    assert "Made by `make sweep-interferer`." in text
    assert "| tt_1p20V_25C | 5.2 | 8.44 | 31.3 | 2 of 2 | 10.5 | holds |" in text
    assert "failed, no log for tone.tt_1p20V_25C.4600" in text
    assert "failed, tone.ff_1p32V_m40C.5200: 3 of 2 bits right is not a bit count of one tone" in text
    assert "failed, tone.tt_1p20V_25C.5400: no figure zero_detector_mv" in text
    assert "| tt_1p20V_25C | 5.6 |  |  |  |  | failed, interferer_tone tt_1p20V_25C tone=5.6: ngspice:" in text
    assert "Runs that failed: 15. Points that miss: 0." in text


def test_tone_commands():
    tone = sweeps.command("tone.ff_1p32V_m40C.4600", set())
    assert tone[3:] == ["interferer_tone", "--corner", "ff_1p32V_m40C", "--at", "tone=4.6",
                        "--out", "build/work/sweeps-tone.ff_1p32V_m40C.4600"]
    assert sweeps.command("tone.tt_1p20V_25C.6000", set())[7] == "tone=6"
    with pytest.raises(sweeps.SweepError):
        sweeps.command("tone.tt_1p20V_25C.5.2", set())
    with pytest.raises(sweeps.SweepError):
        sweeps.command("tone.tt_1p20V_25C.high", set())
