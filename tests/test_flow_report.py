import json
import os
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "flow"))
import report  # noqa: E402

CASE = os.path.join(HERE, "cases", "sequencer_flow")
SCRIPT = os.path.join(HERE, "..", "flow", "report.py")
LOGS = os.path.join("logs", report.RUN)
REPORTS = os.path.join("reports", report.RUN)


@pytest.fixture
def work(tmp_path):
    target = tmp_path / "flow"
    shutil.copytree(CASE, target)
    return target


def set_metric(work, name, key, value):
    path = work / LOGS / name
    metrics = json.loads(path.read_text())
    metrics[key] = value
    path.write_text(json.dumps(metrics))


def run(work):
    return subprocess.run([sys.executable, SCRIPT, str(work)], capture_output=True, text=True)


def test_known_answer(work):
    result = run(work)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "setup_slack_ns = 12.5000",
        "hold_slack_ns = -0.0310",
        "route_violations = 0",
    ]


def test_setup_and_hold_not_swapped(work):
    set_metric(work, "6_report.json", "finish__timing__setup__ws", 0.25)
    set_metric(work, "6_report.json", "finish__timing__hold__ws", 40.0)
    setup, hold, _ = report.figures(work)
    assert setup == pytest.approx(0.25)
    assert hold == pytest.approx(40.0)


def test_route_counts_larger_of_metric_and_markers(work):
    markers = os.path.join(CASE, "route_markers.rpt")
    shutil.copy(markers, work / REPORTS / "5_route_drc.rpt")
    assert report.figures(work)[2] == 2

    set_metric(work, "5_2_route.json", "detailedroute__route__drc_errors", 5)
    assert report.figures(work)[2] == 5


@pytest.mark.parametrize("missing", [
    os.path.join(LOGS, "6_report.json"),
    os.path.join(LOGS, "5_2_route.json"),
    os.path.join(REPORTS, "6_finish.rpt"),
    os.path.join(REPORTS, "5_route_drc.rpt"),
])
def test_missing_report_fails(work, missing):
    os.remove(work / missing)
    result = run(work)
    assert result.returncode != 0
    assert "= " not in result.stdout


def test_garbled_metrics_fail(work):
    (work / LOGS / "6_report.json").write_text("{\"finish__timing__setup__ws\": 12.5,")
    assert run(work).returncode != 0


def test_missing_key_fails(work):
    path = work / LOGS / "6_report.json"
    metrics = json.loads(path.read_text())
    del metrics["finish__timing__hold__ws"]
    path.write_text(json.dumps(metrics))
    assert run(work).returncode != 0


def test_value_not_a_number_fails(work):
    set_metric(work, "5_2_route.json", "detailedroute__route__drc_errors", "N/A")
    assert run(work).returncode != 0


def test_one_corner_only_fails(work):
    path = work / REPORTS / "6_finish.rpt"
    path.write_text(path.read_text().replace("Corner: fast", "Corner: slow"))
    result = run(work)
    assert result.returncode != 0
    assert "fast" in result.stderr
