import os
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "doc", "plots"))

import rows  # noqa: E402

CASES = os.path.join(HERE, "cases", "rows")


def table():
    limits = rows.read_limits([os.path.join(CASES, "rows.toml")])
    return rows.read_rows(os.path.join(CASES, "values.csv"), limits)


def test_each_corner_keeps_its_own_value():
    found = table()
    assert rows.cell(found["gain"], "tt_1p20V_25C") == "31.3"
    assert rows.cell(found["gain"], "ss_1p08V_105C") == "28.7"
    assert rows.cell(found["gain"], "ff_1p32V_m40C") == ""


def test_worst_is_nearest_the_limit_in_either_order():
    entry = {"min": 5, "max": 12}
    assert rows.worst(entry, [6.0, 5.7]) == 5.7
    assert rows.worst(entry, [5.7, 6.0]) == 5.7
    assert rows.worst({"min": None, "max": 12}, [11.0, 7.0]) == 11.0
    assert rows.worst({"min": None, "max": 12}, [7.0, 11.0]) == 11.0


def test_bench_and_limit_come_from_the_configuration():
    found = table()
    assert found["strobe_delay_fast_hot"]["bench"] == "growth"
    assert rows.limit(found["strobe_delay_fast_hot"]) == "at least 5, at most 12"
    assert rows.cell(found["strobe_delay_fast_hot"], "ff_1p32V_m40C") == "5.7"


def test_garbled_value_fails():
    limits = rows.read_limits([os.path.join(CASES, "rows.toml")])
    with pytest.raises(rows.TableError):
        rows.read_rows(os.path.join(CASES, "garbled.csv"), limits)


def test_missing_file_fails():
    with pytest.raises(rows.TableError):
        rows.read_limits([os.path.join(CASES, "absent.toml")])
    with pytest.raises(rows.TableError):
        rows.read_rows(os.path.join(CASES, "absent.csv"), {})


def test_row_outside_the_configuration_fails():
    with pytest.raises(rows.TableError):
        rows.read_rows(os.path.join(CASES, "values.csv"), {})


def test_sampled_row_keeps_its_corner():
    found = table()
    assert rows.cell(found["offset_sigma_tt"], "tt_1p20V_25C") == "2.31"
    assert rows.limit(found["offset_sigma_tt"]) == "stretch"
