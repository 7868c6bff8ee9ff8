import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import report  # noqa: E402


def record():
    terms = {}
    for j in range(-3, 4):
        terms[str(j)] = {"threshold_mv": 50.0 * j, "gain": 8.0, "gain_cos": 0.8, "a1_offset_mv": 0.0,
                         "latch_offset_mv": 0.0, "offset_before_mv": 0.0, "open_step_mv": 0.0,
                         "aux_change_mv": 0.0, "droop_mv": 0.0}
    terms["3"].update(threshold_mv=149.5, latch_offset_mv=-24.0, a1_offset_mv=8.0)
    terms["-3"].update(open_step_mv=10.0, aux_change_mv=5.0)
    result = {"terms": terms}
    for k in range(7):
        result[f"transistor_level_mv_{k}"] = 50.0 * (k - 3)
    result["transistor_level_mv_6"] = 145.0
    return result


def test_terms_by_channel():
    lines = report.table(record()).splitlines()
    assert lines[2] == "| -3 | +0.00 | +0.00 | +0.00 | -1.00 | +0.00 | +0.50 | -0.50 | +0.00 | +0.50 |"
    assert lines[8] == "| +3 | -0.50 | -3.00 | -1.00 | +0.00 | +0.00 | +0.00 | -4.50 | -5.00 | -0.50 |"


def test_missing_term_fails():
    broken = record()
    del broken["terms"]["2"]["gain_cos"]
    with pytest.raises(TypeError):
        report.table(broken)
    assert report.main(["/no/such/model.json"]) == 1
