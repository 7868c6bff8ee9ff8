import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import equations  # noqa: E402

RECORD = json.loads((ROOT / "tests" / "cases" / "model" / "levels_tt.json").read_text())
ROW_MV = 1.0


def recorded_terms():
    return {int(j): equations.ChannelTerms(**terms) for j, terms in RECORD["terms"].items()}


def gap_mv(levels):
    return float(np.max(np.abs(np.asarray(levels) - np.asarray(RECORD["transistor_level_mv"]))))


def test_zeroed_terms_fail_the_agreement_row():
    zeroed = equations.levels(equations.zeroed(recorded_terms()))
    assert zeroed == pytest.approx(50.0 * np.arange(-3, 4))
    assert gap_mv(zeroed) > ROW_MV


def test_measured_terms_meet_the_agreement_row():
    assert gap_mv(equations.levels(recorded_terms())) <= ROW_MV
