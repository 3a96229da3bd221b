import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(__file__)
SCRIPT = os.path.join(HERE, "..", "layout", "merge_fingers.py")
CASES = os.path.join(HERE, "cases")


def fold(source, target):
    return subprocess.run([sys.executable, SCRIPT, source, str(target)], capture_output=True, text=True)


def devices(path):
    found = {}
    for line in open(path):
        words = line.split()
        if words and words[0].startswith("XM"):
            params = dict(word.split("=", 1) for word in words[6:])
            found[tuple(words[1:5])] = params
    return found


def test_fingers_fold_with_summed_areas(tmp_path):
    target = tmp_path / "merged.spice"
    result = fold(os.path.join(CASES, "fingers_flat.spice"), target)
    assert result.returncode == 0, result.stderr
    folded = devices(target)
    # the finger drawn source-first joins the other two, its areas swapped back
    main = folded[("s", "g", "d", "b")] if ("s", "g", "d", "b") in folded else folded[("d", "g", "s", "b")]
    assert main["ng"] == "3"
    assert float(main["w"]) == pytest.approx(6e-6)
    areas = {"ad": 0.4e-12 + 0.6e-12 + 0.4e-12, "as": 0.6e-12 + 0.4e-12 + 0.0}
    drain_first = ("d", "g", "s", "b") in folded
    assert float(main["ad" if drain_first else "as"]) == pytest.approx(areas["ad"])
    assert float(main["as" if drain_first else "ad"]) == pytest.approx(areas["as"])
    assert len(folded) == 2


def test_other_gate_stays_apart(tmp_path):
    target = tmp_path / "merged.spice"
    fold(os.path.join(CASES, "fingers_flat.spice"), target)
    others = [key for key in devices(target) if key[1] == "s"]
    assert len(others) == 1
    text = open(target).read()
    assert "C0 d b 1.5f" in text
    assert text.rstrip().endswith(".ends")


def test_multiplier_refused(tmp_path):
    result = fold(os.path.join(CASES, "fingers_multiplier.spice"), tmp_path / "merged.spice")
    assert result.returncode != 0


def test_missing_input_fails(tmp_path):
    result = fold(str(tmp_path / "absent.spice"), tmp_path / "merged.spice")
    assert result.returncode != 0


def test_garbled_input_fails(tmp_path):
    result = fold(os.path.join(CASES, "growth_garbled.dat"), tmp_path / "merged.spice")
    assert result.returncode != 0
