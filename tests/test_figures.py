import json
import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "figures"
RUN = CASES / "made_up_run"
BEFORE = CASES / "made_up_offset"
sys.path.insert(0, str(ROOT))

from culflash import figures, measure  # noqa: E402
from culflash.figures import FigureError  # noqa: E402
from culflash.measure import MeasureError  # noqa: E402
from model import equations  # noqa: E402

PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"
AFTER = math.sqrt(30 / 29)


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == PNG_SIGNATURE
    return int.from_bytes(header[16:20], "big"), int.from_bytes(header[20:24], "big")


@pytest.fixture
def run(tmp_path):
    copy = tmp_path / "run"
    shutil.copytree(RUN, copy)
    return copy


@pytest.fixture
def before(tmp_path):
    copy = tmp_path / "before"
    shutil.copytree(BEFORE, copy)
    return copy


# WHOLE SCRIPT

def test_every_plot_written(tmp_path, capsys):
    output = tmp_path / "doc"
    assert figures.main([str(RUN), str(output), "--before", str(BEFORE)]) == 0
    printed = capsys.readouterr().out.split()
    for name in figures.PLOTS:
        path = output / f"{name}.png"
        assert str(path) in printed
        assert 0 < path.stat().st_size < 60_000
        assert png_size(path) == (600, 360)


def test_without_before_says_so_and_draws_trips(tmp_path, capsys):
    assert figures.main([str(RUN), str(tmp_path), "--only", "trips"]) == 0
    out = capsys.readouterr().out
    assert "no --before folder" in out
    assert (tmp_path / "trips.png").stat().st_size > 0
    assert not (tmp_path / "transfer.png").exists()


def test_failure_writes_no_plot(tmp_path, run, capsys):
    (run / "spec" / "model" / "tt" / "model.json").unlink()
    output = tmp_path / "doc"
    assert figures.main([str(run), str(output)]) == 1
    assert "model.json: no such file" in capsys.readouterr().err
    assert not output.exists()


# TRIP STATISTICS

@pytest.mark.parametrize("corner, channel, phase, mean, half_spread", [
    ("ss_cold", "+3", "after", -1.5, 1.2),
    ("ss_cold", "-3", "after", 0.5, 0.9),
    ("ff_hot", "+3", "after", -3.5, 1.8),
    ("ff_hot", "-3", "after", -1.5, 1.5),
    ("ss_cold", "+3", "before", 2.0, 6.0),
    ("ss_cold", "-3", "before", -1.0, 4.5),
    ("ff_hot", "+3", "before", 3.0, 7.5),
    ("ff_hot", "-3", "before", -2.0, 5.5),
])
def test_trip_statistics_by_hand(corner, channel, phase, mean, half_spread):
    trips = figures.read_trips(RUN, BEFORE)[corner][(channel, phase)]
    assert len(trips) == 30
    assert trips[0] == pytest.approx(mean + half_spread)
    assert trips[1] == pytest.approx(mean - half_spread)
    assert trips.mean() == pytest.approx(mean, abs=1e-9)
    assert figures.sigma(trips) == pytest.approx(half_spread * AFTER, rel=1e-9)


def test_trips_without_before_are_after_alone():
    trips = figures.read_trips(RUN)
    assert set(trips["ff_hot"]) == {("+3", "after"), ("-3", "after")}


def test_trips_follow_sample_number_not_folder_name():
    # in name order sample 10 would follow sample 1, and the odd samples sit above the mean
    trips = figures.read_trips(RUN)["ss_cold"][("+3", "after")]
    expected = [-1.5 + 1.2 if sample % 2 else -1.5 - 1.2 for sample in range(1, 31)]
    assert trips == pytest.approx(expected)


# RAMP

def test_ramp_read_at_deck_vdd():
    # the synthetic ramp steps 10 mV a sample from -205 mV, so each transition lies midway at its threshold
    vin_mv, bits = figures.read_ramp(RUN)
    thresholds = 50.0 * np.arange(-3, 4) + np.array([10, -20, 0, 10, -10, 30, -10])
    assert measure.transition_levels(vin_mv, bits) == pytest.approx(thresholds)
    assert vin_mv[0] == pytest.approx(-205.0)


# MISSING AND GARBLED INPUTS

def test_missing_ramp_fails(run):
    (run / "spec" / "ramp" / "tt" / "ramp.txt").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        figures.read_ramp(run)


def test_missing_vdd_fails(run):
    (run / "spec" / "ramp" / "tt" / "run.sp").write_text("no parameters\n.end\n")
    with pytest.raises(FigureError, match="no line '.param vdd='"):
        figures.read_ramp(run)


def test_disagreeing_vdd_fails(run):
    (run / "spec" / "ramp" / "tt" / "run.sp").write_text(".param vdd=1.2\n.param vdd=1.08\n")
    with pytest.raises(FigureError, match="disagree"):
        figures.read_ramp(run)


def test_missing_post_log_fails(run):
    (run / "spec" / "trip" / "ff_hot_sample_7" / "post.log").unlink()
    with pytest.raises(FigureError, match="ff_hot_sample_7/post.log: no such file"):
        figures.read_trips(run)


def test_missing_sample_fails(before):
    shutil.rmtree(before / "ss_cold" / "spec" / "offset_before" / "ss_cold_sample_30")
    with pytest.raises(FigureError, match=r"29\], expected 1 to 30"):
        figures.read_trips(RUN, before)


def test_missing_before_folder_fails(tmp_path):
    with pytest.raises(FigureError, match="no run of offset_before at ss_cold"):
        figures.read_trips(RUN, tmp_path / "offset")


@pytest.mark.parametrize("line, message", [
    ("trip_p150_mv = -0.5x", "not a number"),
    ("trip_p150_mv -0.5", "not a figure"),
    ("trip_p150_mv = nan", "not finite"),
    ("", "not a figure"),
])
def test_garbled_post_log_line_fails(run, line, message):
    path = run / "spec" / "trip" / "ss_cold_sample_4" / "post.log"
    lines = path.read_text().splitlines()
    lines[0] = line
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(FigureError, match=message):
        figures.read_trips(run)


def test_post_log_without_trip_fails(before):
    path = before / "ff_hot" / "spec" / "offset_before" / "ff_hot_sample_12" / "post.log"
    path.write_text("trip_p150_mv = 1.0\n")
    with pytest.raises(FigureError, match="no trip_m150_mv"):
        figures.read_trips(RUN, before)


def rewrite_model(run, change):
    path = run / "spec" / "model" / "tt" / "model.json"
    model = json.loads(path.read_text())
    change(model)
    path.write_text(json.dumps(model))


@pytest.mark.parametrize("key", ["inl_sigma_lsb_3", "dnl_mean_lsb_1", "model_level_mv_6", "input_noise_mv",
                                 "sndr_points", "converters"])
def test_missing_model_key_fails(run, key):
    rewrite_model(run, lambda model: model.pop(key))
    with pytest.raises(FigureError, match=f"missing key {key}"):
        figures.read_model(run)


@pytest.mark.parametrize("key, value, message", [
    ("inl_mean_lsb_2", "0.1", "not a finite number"),
    ("dnl_sigma_lsb_4", None, "not a finite number"),
    ("sndr_cycles", 1021.5, "not a whole number"),
])
def test_garbled_model_value_fails(run, key, value, message):
    rewrite_model(run, lambda model: model.update({key: value}))
    with pytest.raises(FigureError, match=message):
        figures.read_model(run)


def test_model_not_json_fails(run):
    (run / "spec" / "model" / "tt" / "model.json").write_text("level_mv_0 = 1\n")
    with pytest.raises(FigureError, match="not JSON"):
        figures.read_model(run)


# SPECTRUM

@pytest.mark.parametrize("levels_mv, noise_mv", [
    (50.0 * np.arange(-3, 4), 0.0),
    (50.0 * np.arange(-3, 4) + np.array([4.0, -6.0, 0.0, 2.0, -3.0, 8.0, -1.0]), 0.0),
    (50.0 * np.arange(-3, 4) + np.array([4.0, -6.0, 0.0, 2.0, -3.0, 8.0, -1.0]), 1.5),
])
def test_spectrum_sndr_equals_model(levels_mv, noise_mv):
    inputs = (levels_mv, 190.0, 1021, 8192, noise_mv)
    power = figures.spectrum(*inputs, np.random.default_rng(7))
    expected = equations.sndr_db(*inputs, np.random.default_rng(7))
    assert figures.spectrum_sndr_db(power, 1021) == pytest.approx(expected, abs=1e-9)


def test_model_spectrum_uses_model_levels_and_noise():
    model = figures.read_model(RUN)
    power, sndr = figures.model_spectrum(model)
    levels_mv = [model[f"model_level_mv_{k}"] for k in range(7)]
    expected = equations.sndr_db(levels_mv, 190.0, 1021, 8192, model["input_noise_mv"],
                                 np.random.default_rng(equations.NOISE_SEED))
    assert sndr == pytest.approx(expected, abs=1e-9)
    assert figures.spectrum_sndr_db(power, 1021) == pytest.approx(expected, abs=1e-9)
    assert int(np.argmax(power[1:])) + 1 == 1021


def test_model_spectrum_stops_when_it_differs_from_the_model(monkeypatch):
    spectrum = figures.spectrum

    def shifted(*inputs):
        power = spectrum(*inputs)
        power[1] += power[1021] / 100
        return power

    monkeypatch.setattr(figures, "spectrum", shifted)
    with pytest.raises(FigureError, match="differs from equations.sndr_db"):
        figures.model_spectrum(figures.read_model(RUN))


def test_spectrum_with_nothing_beside_the_signal_fails():
    power = np.zeros(4097)
    power[1021] = 1.0
    with pytest.raises(FigureError, match="no noise or distortion"):
        figures.spectrum_sndr_db(power, 1021)


def test_legend_counts_trips_beyond_the_sweep():
    assert figures.legend("+3", "before", np.array([1.0, np.nan, 3.0])) == "+3 before, 1 beyond 200 mV"
    assert figures.legend("-3", "after", np.array([1.0, 3.0])) == "-3 after, σ 1.41 mV"
