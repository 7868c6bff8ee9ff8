import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from culflash import counts  # noqa: E402
from culflash.counts import CountError  # noqa: E402


def sequencer_text():
    return counts.SEQUENCER.read_text()


def calibration_text():
    return counts.CALIBRATION.read_text()


def test_calibration_include_follows_the_sequencer():
    assert counts.compare(sequencer_text(), calibration_text()) == {"PRESET": 32, "CALIBRATE": 56}


def test_counts_known_answer():
    text = "  localparam int PRESET    = 7;\n  localparam int CALIBRATE = 123;\n"
    assert counts.sequencer_counts(text) == {"PRESET": 7, "CALIBRATE": 123}
    text = ".param preset = 7\n.param calibrate = 123\n"
    assert counts.calibration_counts(text) == {"PRESET": 7, "CALIBRATE": 123}


@pytest.mark.parametrize("old, new", [(".param preset = 32", ".param preset = 31"),
                                      (".param calibrate = 56", ".param calibrate = 64")])
def test_disagreeing_include_fails(old, new):
    text = calibration_text()
    assert old in text
    with pytest.raises(CountError, match="disagrees"):
        counts.compare(sequencer_text(), text.replace(old, new))


def test_disagreeing_sequencer_fails():
    text = sequencer_text()
    old = "localparam int CALIBRATE = 56;"
    assert old in text
    with pytest.raises(CountError, match="calibrate 56 against 40"):
        counts.compare(text.replace(old, "localparam int CALIBRATE = 40;"), calibration_text())


@pytest.mark.parametrize("old, new, message", [
    (".param preset = 32", ".param preset = 3x2", "not a whole number"),
    (".param preset = 32", ".param preset = {8*4}", "not a whole number"),
    (".param calibrate = 56", "", "0 definitions of calibrate"),
    (".param calibrate = 56", ".param calibrate = 56\n.param calibrate = 56", "2 definitions"),
])
def test_garbled_or_missing_include_count_fails(old, new, message):
    text = calibration_text()
    assert old in text
    with pytest.raises(CountError, match=message):
        counts.compare(sequencer_text(), text.replace(old, new))


@pytest.mark.parametrize("old, new, message", [
    ("localparam int PRESET    = 32;", "localparam int PRESET    = 32'd32;", "not a whole number"),
    ("localparam int PRESET    = 32;", "", "0 definitions of preset"),
])
def test_garbled_or_missing_sequencer_count_fails(old, new, message):
    text = sequencer_text()
    assert old in text
    with pytest.raises(CountError, match=message):
        counts.compare(text.replace(old, new), calibration_text())


def test_files_in_the_tree_agree():
    assert counts.check() == {"PRESET": 32, "CALIBRATE": 56}


def test_missing_file_fails(tmp_path):
    with pytest.raises(CountError, match="no such file"):
        counts.check(calibration=tmp_path / "calibration.inc")
    with pytest.raises(CountError, match="no such file"):
        counts.check(sequencer=tmp_path / "seq.sv")
