import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(CASES))

import records  # noqa: E402
from culflash import measure, post  # noqa: E402
from culflash.measure import MeasureError  # noqa: E402

VDD = records.VDD
IDEAL = 50.0 * (np.arange(7) - 3)


def thermometer(code):
    return np.arange(7) < code


# READ_TABLE

def test_read_table_names_and_values():
    table = measure.read_table(CASES / "table_good.txt", ("clk", "d0", "ibias"))
    assert list(table) == ["time", "clk", "d0", "ibias"]
    assert table["time"][2] == pytest.approx(2e-9)
    assert table["clk"][1] == pytest.approx(1.2)
    assert table["ibias"][2] == pytest.approx(-3.5e-6)


@pytest.mark.parametrize("name, message", [
    ("no_such_table.txt", "no such file"),
    ("table_empty.txt", "empty"),
    ("table_header_only.txt", "no data"),
    ("table_garbled.txt", "not a number"),
    ("table_short_row.txt", "fields"),
])
def test_read_table_bad_input_fails(name, message):
    with pytest.raises(MeasureError, match=message):
        measure.read_table(CASES / name)


def test_read_table_missing_column_fails():
    with pytest.raises(MeasureError, match="missing column ready"):
        measure.read_table(CASES / "table_good.txt", ("clk", "ready"))


# EDGES AND INTERPOLATION

def test_rising_edges_interpolate_and_ignore_falls():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    v = np.array([0.0, 1.0, 0.0, 0.0, 0.4, 1.2])
    assert measure.rising_edges(t, v, 0.6) == pytest.approx([0.6, 4.25])
    assert measure.falling_edges(t, v, 0.6) == pytest.approx([1.4])


def test_value_at_interpolates_and_rejects_outside():
    t = np.array([0.0, 1.0, 3.0])
    v = np.array([0.0, 2.0, -2.0])
    assert measure.value_at(t, v, [0.25, 2.0]) == pytest.approx([0.5, 0.0])
    with pytest.raises(MeasureError):
        measure.value_at(t, v, [3.5])


# SAMPLES

def test_samples_pair_input_with_the_next_edge():
    vin = np.array([-30.0, -10.0, 10.0, 30.0])
    table = records.converter_record(vin, IDEAL)
    vin_mv, bits = measure.samples(table, VDD)
    assert vin_mv == pytest.approx(vin)
    assert bits[:, 3].tolist() == [False, False, True, True]


def test_samples_read_ready_at_the_next_edge():
    vin = 10.0 * np.arange(6)
    table = records.converter_record(vin, IDEAL, ready=[0, 0, 1, 1, 0, 1])
    vin_mv, _ = measure.samples(table, VDD)
    assert vin_mv == pytest.approx([20.0, 30.0, 50.0])


def test_samples_without_clock_edge_fail():
    table = records.converter_record(np.zeros(4), IDEAL)
    table["clk"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError, match="clock"):
        measure.samples(table, VDD)


def test_samples_without_ready_fail():
    table = records.converter_record(np.zeros(4), IDEAL, ready=np.zeros(4))
    with pytest.raises(MeasureError, match="ready"):
        measure.samples(table, VDD)


# TRANSITIONS

def ramp(offsets, step=2.0, ready=None, codes=None):
    vin = -201.0 + step * np.arange(int(402 / step) + 1)
    return records.converter_record(vin, IDEAL + np.asarray(offsets), ready=ready, codes=codes)


def test_transition_levels_known_answer():
    offsets = [4, -6, 0, 2, -8, 12, -2]
    vin_mv, bits = measure.samples(ramp(offsets), VDD)
    error, levels = measure.transition_error_lsb(vin_mv, bits)
    assert levels == pytest.approx(IDEAL + offsets, abs=1e-9)
    assert error == pytest.approx(12 / 50)


def test_transition_levels_on_the_stepped_ramp():
    # each window holds -9 to +9 mV in 2 mV steps, so a threshold 3.5 mV up lies between +3 and +5 mV
    offsets = np.array([3.5, -0.5, 7.0, -8.5, 0.5, -3.1, 1.9])
    vin = records.stepped_ramp()
    vin_mv, bits = measure.samples(records.converter_record(vin, IDEAL + offsets), VDD)
    error, levels = measure.transition_error_lsb(vin_mv, bits)
    assert levels - IDEAL == pytest.approx([4, 0, 8, -8, 0, -4, 2])
    assert error == pytest.approx(8 / 50)


def test_transition_outside_its_window_is_overstated():
    # 9.5 mV up lies between the window's +9 mV and the next window's first sample, 41 mV up;
    # 9.5 mV below the top threshold lies between the window below's +9 mV and its own -9 mV
    offsets = np.array([0.5, 0.5, 0.5, 9.5, 0.5, 0.5, -9.5])
    vin_mv, bits = measure.samples(records.converter_record(records.stepped_ramp(), IDEAL + offsets), VDD)
    error, levels = measure.transition_error_lsb(vin_mv, bits)
    assert levels[3] == pytest.approx(25.0)
    assert levels[6] == pytest.approx(125.0)
    assert error == pytest.approx(0.5)


def test_transition_error_worst_in_both_orders():
    low_worst = [-14, 2, 0, 0, 0, 4, 6]
    for offsets in (low_worst, low_worst[::-1]):
        vin_mv, bits = measure.samples(ramp(offsets), VDD)
        assert measure.transition_error_lsb(vin_mv, bits)[0] == pytest.approx(14 / 50)


def test_transition_error_latency_matters():
    # pairing d with the input at its own edge would move every level up by one 2 mV step
    table = ramp([0] * 7)
    edges = measure.clock_edges(table, VDD)
    t = table["time"]
    vin_same_edge = 1e3 * (measure.value_at(t, table["vinp"], edges) - measure.value_at(t, table["vinm"], edges))
    bits_same_edge = np.column_stack([measure.value_at(t, table[f"d{k}"], edges) > VDD / 2 for k in range(7)])
    wrong = measure.transition_levels(vin_same_edge, bits_same_edge)
    right = measure.transition_levels(*measure.samples(table, VDD))
    assert right == pytest.approx(IDEAL)
    assert wrong == pytest.approx(IDEAL + 2.0)


def test_transition_excludes_samples_with_ready_low():
    # a refresh window from 111 to 129 mV with every bit low; counted, it would move d0 to d5
    count = 202
    window = range(156, 166)
    ready = np.ones(count, dtype=bool)
    ready[list(window)] = False
    codes = {n: np.zeros(7, dtype=bool) for n in window}
    vin_mv, bits = measure.samples(ramp([0] * 7, ready=ready, codes=codes), VDD)
    error, levels = measure.transition_error_lsb(vin_mv, bits)
    assert levels == pytest.approx(IDEAL)
    assert error == pytest.approx(0.0, abs=1e-12)


def test_transition_with_toggling_bit_takes_the_midway_rule():
    # first high at 4 mV comes before the last low at 6 mV, so the level is 5 mV
    vin_mv = np.array([0.0, 2.0, 4.0, 6.0, 8.0, 10.0])
    bit = np.array([False, False, True, False, True, True])
    assert measure.transition_level(vin_mv, bit) == pytest.approx(5.0)


def test_transition_not_crossed_fails():
    vin_mv = np.linspace(-100, 100, 41)
    bits = vin_mv[:, None] > IDEAL[None, :]
    with pytest.raises(MeasureError, match="d0 not crossed"):
        measure.transition_error_lsb(vin_mv, bits)


def test_trip_known_answer_and_sign():
    vin_mv = 150.0 - 8.0 + 0.5 * np.arange(33)
    assert measure.trip_mv(vin_mv, vin_mv > 151.6, 150.0) == pytest.approx(1.75)
    assert measure.trip_mv(vin_mv, vin_mv > 147.1, 150.0) == pytest.approx(-2.75)
    with pytest.raises(MeasureError):
        measure.trip_mv(vin_mv, vin_mv > 170.0, 150.0)


def test_samples_read_a_named_window():
    vin = 150.0 - 8.0 + 0.5 * np.arange(33)
    window = np.zeros(33)
    window[10:] = 1
    table = records.converter_record(vin, [151.6] * 7, ready=window)
    table["window_p150"] = table.pop("ready")
    vin_mv, bits = measure.samples(table, VDD, bits=("d6",), valid="window_p150")
    assert vin_mv == pytest.approx(vin[10:])
    assert measure.trip_mv(vin_mv, bits[:, 0], 150.0) == pytest.approx(1.75)
    with pytest.raises(KeyError):
        measure.samples(table, VDD, bits=("d6",))


def test_window_that_misses_the_trip_fails():
    vin = 150.0 - 8.0 + 0.5 * np.arange(33)
    window = np.zeros(33)
    window[:16] = 1
    table = records.converter_record(vin, [151.6] * 7, ready=window)
    vin_mv, bits = measure.samples(table, VDD, bits=("d6",))
    with pytest.raises(MeasureError):
        measure.trip_mv(vin_mv, bits[:, 0], 150.0)


def test_shift_known_answer_and_worst_in_both_orders():
    assert measure.shift_mv([1.0, -2.0], [1.5, -2.0]) == pytest.approx(0.5)
    assert measure.shift_mv([1.0, -2.0], [1.0, -5.0]) == pytest.approx(3.0)
    assert measure.shift_mv([-2.0, 1.0], [-5.0, 1.0]) == pytest.approx(3.0)
    assert measure.shift_mv([0.0, 0.0], [-0.8, 0.3]) == pytest.approx(0.8)


def test_shift_unpaired_fails():
    with pytest.raises(MeasureError):
        measure.shift_mv([1.0, 2.0], [1.0])
    with pytest.raises(MeasureError):
        measure.shift_mv([], [])


# CODES

def test_code_error_ideal_is_zero_and_distance_known():
    vin_mv = np.array([-180.0, -120.0, -20.0, 20.0, 120.0, 180.0])
    ideal_bits = vin_mv[:, None] > IDEAL[None, :]
    assert measure.code_error_lsb(vin_mv, ideal_bits) == pytest.approx(0.0)

    # 20 mV read as code 2, whose interval ends at -50 mV: 70 mV away
    bits = ideal_bits.copy()
    bits[3] = thermometer(2)
    assert measure.code_error_lsb(vin_mv, bits) == pytest.approx(70 / 50)


def test_code_error_ends_of_range_are_open():
    vin_mv = np.array([-400.0, 400.0])
    bits = np.array([thermometer(0), thermometer(7)])
    assert measure.code_error_lsb(vin_mv, bits) == pytest.approx(0.0)
    bits = np.array([thermometer(7), thermometer(0)])
    assert measure.code_error_lsb(vin_mv, bits) == pytest.approx(550 / 50)


def test_code_error_worst_in_both_orders():
    # 30 mV as code 5 is 0.4 LSB out, 10 mV as code 3 is 0.2 LSB out
    vin_mv = np.array([30.0, 10.0])
    bits = np.array([thermometer(5), thermometer(3)])
    assert measure.code_error_lsb(vin_mv, bits) == pytest.approx(0.4)
    assert measure.code_error_lsb(vin_mv[::-1], bits[::-1]) == pytest.approx(0.4)


def test_code_error_non_thermometer_counts_one_lsb():
    vin_mv = np.array([20.0, 20.0])
    bits = np.array([thermometer(4), thermometer(4)])
    bits[1, 1] = False   # four bits high but not a thermometer code
    assert measure.code_error_lsb(vin_mv, bits) == pytest.approx(1.0)


def test_code_error_refresh_window_excluded():
    vin = 190.0 * np.sin(2 * np.pi * np.arange(64) / 64 + 0.1)
    ready = np.ones(64, dtype=bool)
    ready[20:30] = False
    codes = {n: thermometer(7) ^ (np.arange(7) == 2) for n in range(20, 30)}
    vin_mv, bits = measure.samples(records.converter_record(vin, IDEAL, ready=ready, codes=codes), VDD)
    assert len(vin_mv) == 54
    assert measure.code_error_lsb(vin_mv, bits) == pytest.approx(0.0)


# READY AND SETTLING

def test_ready_ns_known_answer():
    assert measure.ready_ns(records.ready_case(), VDD) == pytest.approx(344.0)


def test_ready_ns_without_ready_rise_fails():
    table = records.ready_case()
    table["ready"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError, match="ready"):
        measure.ready_ns(table, VDD)


def test_settle_mv_worst_in_both_orders():
    cos = (0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6)
    ccm = (0, -0.05, -0.1, -0.15, -0.2, -0.25, -0.3)
    assert measure.settle_mv(records.ready_case(cos, ccm), VDD) == pytest.approx(0.6)
    assert measure.settle_mv(records.ready_case(cos[::-1], ccm[::-1]), VDD) == pytest.approx(0.6)
    assert measure.settle_mv(records.ready_case(ccm, [0.9] + [0] * 6), VDD) == pytest.approx(0.9)
    assert measure.settle_mv(records.ready_case(ccm, [0] * 6 + [-0.9]), VDD) == pytest.approx(0.9)


def test_settle_mv_without_cal_loop_fall_fails():
    table = records.ready_case()
    table["cal_loop"] = np.full_like(table["time"], VDD)
    with pytest.raises(MeasureError, match="cal_loop"):
        measure.settle_mv(table, VDD)


# START-UP

def test_start_ns_takes_the_last_entry():
    case = records.startup_case()
    assert measure.start_ns(case["time"], case["en"], case["ibias"], VDD) == pytest.approx(36.6667, abs=1e-3)


def test_start_ns_undershoot_known_answer():
    t = np.array([0, 9.95, 10.05, 30, 50, 400]) * 1e-9
    en = np.array([0, 0, VDD, VDD, VDD, VDD])
    current = np.array([0, 0, 0, 0, 10, 10]) * 1e-6
    # enters the band at 9 uA, 18 ns after 30 ns
    assert measure.start_ns(t, en, current, VDD) == pytest.approx(38.0)


def test_start_ns_of_a_reference_that_never_started_fails():
    t = np.array([0, 9.95, 10.05, 200, 400]) * 1e-9
    en = np.array([0, 0, VDD, VDD, VDD])
    leakage = np.array([2e-11, 2e-11, 2e-11, 5e-11, 1e-10])
    with pytest.raises(MeasureError, match="before en rose"):
        measure.start_ns(t, en, leakage, VDD)


def test_start_ns_without_en_fails():
    case = records.startup_case()
    with pytest.raises(MeasureError, match="en"):
        measure.start_ns(case["time"], np.zeros_like(case["en"]), case["ibias"], VDD)


# POST

def run_post(monkeypatch, capsys, bench, folder=CASES / "post"):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    status = post.main([bench])
    out, err = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.splitlines())
    return status, {name: float(value) for name, value in figures.items()}, err


def test_post_ramp(monkeypatch, capsys):
    status, figures, _ = run_post(monkeypatch, capsys, "ramp")
    assert status == 0
    assert figures["transition_error_lsb"] == pytest.approx(0.6)
    assert [figures[f"transition_{k}_mv"] for k in range(7)] == pytest.approx([-140, -120, -50, 10, 40, 130, 140])
    assert figures["asymmetry_150_mv"] == pytest.approx(0.0)


def test_asymmetry_sign_and_scale():
    assert measure.asymmetry_mv(151.0, -148.0) == pytest.approx(3.0)
    assert measure.asymmetry_mv(148.0, -151.0) == pytest.approx(-3.0)
    assert measure.asymmetry_mv(150.0, -150.0) == pytest.approx(0.0)


def test_post_sine_ready_startup(monkeypatch, capsys):
    assert run_post(monkeypatch, capsys, "sine")[1] == {"code_error_lsb": 0.0}
    assert run_post(monkeypatch, capsys, "ready")[1] == pytest.approx({"ready_ns": 344.0, "settle_mv": 0.6})
    assert run_post(monkeypatch, capsys, "startup")[1]["start_ns"] == pytest.approx(36.6667, abs=1e-3)


def test_post_missing_file_prints_no_figure(monkeypatch, capsys, tmp_path):
    status, figures, err = run_post(monkeypatch, capsys, "ramp", folder=tmp_path)
    assert status != 0
    assert figures == {}
    assert "no such file" in err


def test_post_without_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert post.main(["ramp"]) != 0
    assert capsys.readouterr().out == ""


def test_probed_channel_is_current():
    from culflash import probe_channel
    assert probe_channel.TARGET.read_text() == probe_channel.probed(probe_channel.SOURCE.read_text())


def test_probed_channel_rejects_a_channel_without_hold_nodes():
    text = probe_channel_source().replace(" cos vaux ccm ", " c_os vaux c_cm ")
    from culflash import probe_channel
    with pytest.raises(ValueError):
        probe_channel.probed(text)


def probe_channel_source():
    return (ROOT / "cells" / "channel.spice").read_text()


def test_committed_records_match_their_generator():
    expected = {
        "ramp.txt": records.format_table(records.ramp_case()),
        "ready.txt": records.format_table(records.ready_case()),
        "sine.txt": records.format_table(records.sine_case()),
        "startup.txt": records.format_table(records.startup_case(), currents=("ibias",)),
        "trip.txt": records.format_table(records.trip_case()),
        "step.txt": records.format_table(records.step_case()),
    }
    for name, text in expected.items():
        assert (CASES / "post" / name).read_text() == text


# TRIP

def test_post_trip_known_answer(monkeypatch, capsys):
    # +3 trips between 151 and 152 mV, -3 between -153 and -152 mV
    status, figures, _ = run_post(monkeypatch, capsys, "trip")
    assert status == 0
    assert figures == pytest.approx({"trip_p150_mv": 1.5, "trip_m150_mv": -2.5, "settle_mv": 0.7})


def test_post_trip_coarse_part_of_the_sweep(monkeypatch, capsys, tmp_path):
    # 13 mV above the ideal threshold lies in the 2 mV steps, between 162 and 164 mV;
    # 15.7 mV below lies between -166 and -164 mV
    records.write_table(tmp_path / "trip.txt", records.trip_case(threshold6_mv=162.4, threshold0_mv=-165.7))
    status, figures, _ = run_post(monkeypatch, capsys, "trip", folder=tmp_path)
    assert status == 0
    assert figures["trip_p150_mv"] == pytest.approx(13.0)
    assert figures["trip_m150_mv"] == pytest.approx(-15.0)


def test_post_trip_settle_worst_in_both_orders(monkeypatch, capsys, tmp_path):
    for cos, ccm in (((0.9, 0.1), (0.2, -0.3)), ((0.1, 0.2), (-0.3, -0.9))):
        records.write_table(tmp_path / "trip.txt", records.trip_case(cos_mv=cos, ccm_mv=ccm))
        assert run_post(monkeypatch, capsys, "trip", folder=tmp_path)[1]["settle_mv"] == pytest.approx(0.9)


@pytest.mark.parametrize("threshold6, threshold0", [(171.0, -152.2), (151.3, -171.0), (129.0, -152.2)])
def test_post_trip_channel_that_does_not_cross_fails(monkeypatch, capsys, tmp_path, threshold6, threshold0):
    records.write_table(tmp_path / "trip.txt", records.trip_case(threshold6, threshold0))
    status, figures, err = run_post(monkeypatch, capsys, "trip", folder=tmp_path)
    assert status != 0
    assert figures == {}
    assert "not crossed" in err


def test_post_trip_missing_column_fails(monkeypatch, capsys, tmp_path):
    table = records.trip_case()
    del table["cos0"]
    records.write_table(tmp_path / "trip.txt", table)
    status, figures, err = run_post(monkeypatch, capsys, "trip", folder=tmp_path)
    assert status != 0 and figures == {}
    assert "cos0" in err


def test_settle_mv_missing_column_fails():
    with pytest.raises(MeasureError, match="cos7"):
        measure.settle_mv(records.ready_case(), VDD, ("cos0", "cos7"))
    with pytest.raises(MeasureError, match="no hold node"):
        measure.settle_mv(records.ready_case(), VDD, ())


# OFFSET BEFORE CALIBRATION

def offset_before_post(monkeypatch, capsys, folder, table):
    records.write_table(folder / "offset_before.txt", table)
    return run_post(monkeypatch, capsys, "offset_before", folder=folder)


def test_post_offset_before_known_answer(monkeypatch, capsys, tmp_path):
    # +3 trips between 157 and 158 mV, -3 between -162 and -161 mV
    status, figures, _ = offset_before_post(monkeypatch, capsys, tmp_path, records.offset_before_case())
    assert status == 0
    assert figures == pytest.approx({"trip_p150_mv": 7.5, "trip_m150_mv": -11.5})


def test_post_offset_before_coarse_part_of_the_sweep(monkeypatch, capsys, tmp_path):
    # 32.5 mV above the threshold lies in the 2 mV steps, between 32 and 34 mV; 51 mV below lies
    # in the 8 mV steps, between -56 and -48 mV
    table = records.offset_before_case(threshold6_mv=182.5, threshold0_mv=-201.0)
    status, figures, _ = offset_before_post(monkeypatch, capsys, tmp_path, table)
    assert status == 0
    assert figures == pytest.approx({"trip_p150_mv": 33.0, "trip_m150_mv": -52.0})


def test_post_offset_before_ends_of_the_sweep(monkeypatch, capsys, tmp_path):
    # +3 between the sweep's last two samples, -3 between its first two
    table = records.offset_before_case(threshold6_mv=345.0, threshold0_mv=-347.0)
    status, figures, _ = offset_before_post(monkeypatch, capsys, tmp_path, table)
    assert status == 0
    assert figures == pytest.approx({"trip_p150_mv": 196.0, "trip_m150_mv": -196.0})


@pytest.mark.parametrize("threshold6, threshold0, bit", [
    (350.5, -161.6, "d6"), (-51.0, -161.6, "d6"),
    (157.3, 50.5, "d0"), (157.3, -351.0, "d0"),
])
def test_post_offset_before_trip_outside_the_sweep_fails(monkeypatch, capsys, tmp_path, threshold6, threshold0, bit):
    table = records.offset_before_case(threshold6, threshold0)
    status, figures, err = offset_before_post(monkeypatch, capsys, tmp_path, table)
    assert status != 0 and figures == {}
    assert f"{bit} in window: transition not crossed" in err


def test_post_offset_before_missing_column_fails(monkeypatch, capsys, tmp_path):
    table = records.offset_before_case()
    del table["window"]
    status, figures, err = offset_before_post(monkeypatch, capsys, tmp_path, table)
    assert status != 0 and figures == {}
    assert "window" in err


# HOLD

def hold_post(monkeypatch, capsys, folder, **case):
    records.write_table(folder / "hold.txt", records.hold_case(**case))
    return run_post(monkeypatch, capsys, "hold", folder=folder)


def test_post_hold_without_drift(monkeypatch, capsys, tmp_path):
    # both trips of +3 between 151.0 and 151.5 mV, 542 cycles apart; -3 between -152.5 and -152.0 mV
    status, figures, _ = hold_post(monkeypatch, capsys, tmp_path)
    assert status == 0
    assert figures == pytest.approx({"trip_early_p150_mv": 1.25, "trip_late_p150_mv": 1.25,
                                     "trip_early_m150_mv": -2.25, "trip_late_m150_mv": -2.25,
                                     "shift_mv": 0.0, "interval_us": 2.168})


def test_post_hold_planted_linear_drift(monkeypatch, capsys, tmp_path):
    # +3 drifts 1.25 mV/us: its threshold is 151.3 + 0.005 k mV at early sample k, so it trips
    # between k = 18 and 19 at 151.25 mV, and 154.01 + 0.005 k at late sample k, so between
    # k = 24 and 25 at 154.25 mV. The trips are 542 + 6 cycles apart, 2.192 us.
    # -3 drifts -2 mV/us: -152.2 - 0.008 k trips between k = 11 and 12 at -152.25 mV, and
    # -156.536 - 0.008 k between k = 2 and 3 at -156.75 mV, 542 - 9 cycles apart, 2.132 us.
    status, figures, _ = hold_post(monkeypatch, capsys, tmp_path, drift6_mv_per_us=1.25, drift0_mv_per_us=-2.0)
    assert status == 0
    assert figures == pytest.approx({"trip_early_p150_mv": 1.25, "trip_late_p150_mv": 4.25,
                                     "trip_early_m150_mv": -2.25, "trip_late_m150_mv": -6.75,
                                     "shift_mv": 4.5, "interval_us": 2.132})


def test_post_hold_worst_in_the_other_order(monkeypatch, capsys, tmp_path):
    # +3 at 2.5 mV/us trips late between k = 30 and 31 at 157.25 mV, 554 cycles after its early
    # trip; -3 at -1 mV/us trips late between k = 7 and 8 at -154.25 mV, 538 cycles after
    status, figures, _ = hold_post(monkeypatch, capsys, tmp_path, drift6_mv_per_us=2.5, drift0_mv_per_us=-1.0)
    assert status == 0
    assert figures["shift_mv"] == pytest.approx(6.0)
    assert figures["interval_us"] == pytest.approx(2.152)


def test_post_hold_late_sweep_not_crossed_fails(monkeypatch, capsys, tmp_path):
    status, figures, err = hold_post(monkeypatch, capsys, tmp_path, drift0_mv_per_us=-5.0)
    assert status != 0 and figures == {}
    assert "d0 in late_window" in err


def test_post_hold_missing_window_fails(monkeypatch, capsys, tmp_path):
    table = records.hold_case()
    del table["late_window"]
    records.write_table(tmp_path / "hold.txt", table)
    status, figures, err = run_post(monkeypatch, capsys, "hold", folder=tmp_path)
    assert status != 0 and figures == {}
    assert "late_window" in err


# STEP

def step_post(monkeypatch, capsys, folder, table):
    records.write_table(folder / "step.txt", table)
    return run_post(monkeypatch, capsys, "step", folder=folder)


def test_post_step_known_answer(monkeypatch, capsys):
    status, figures, _ = run_post(monkeypatch, capsys, "step")
    assert status == 0
    assert figures == {"wrong_decisions": 0.0, "checked_decisions": 18.0}


@pytest.mark.parametrize("flips, wrong", [
    ((("3", 5),), 1),                         # 25 mV above 0 read low right after the step
    ((("0", 12), ("6", 4)), 2),               # after the down step, and before the up step
    ((("6", 13), ("6", 11), ("0", 6)), 3),
])
def test_post_step_planted_wrong_decisions_count(monkeypatch, capsys, tmp_path, flips, wrong):
    status, figures, _ = step_post(monkeypatch, capsys, tmp_path, records.step_case(flips=flips))
    assert status == 0
    assert figures == {"wrong_decisions": float(wrong), "checked_decisions": 18.0}


def test_post_step_unchecked_sample_does_not_count(monkeypatch, capsys, tmp_path):
    # sample 7 is the move to +200 mV, which the bench does not check
    status, figures, _ = step_post(monkeypatch, capsys, tmp_path, records.step_case(flips=(("3", 7),)))
    assert status == 0
    assert figures["wrong_decisions"] == 0.0


@pytest.mark.parametrize("delay", [1, -1])
def test_post_step_edge_pairing(monkeypatch, capsys, tmp_path, delay):
    # one edge late, each channel's first decision after both steps still shows the input before
    # it; one edge early, the last decision before each step already shows the input after it
    status, figures, _ = step_post(monkeypatch, capsys, tmp_path, records.step_case(delay_cycles=delay))
    assert status == 0
    assert figures == {"wrong_decisions": 6.0, "checked_decisions": 18.0}


def test_post_step_checked_input_near_threshold_fails(monkeypatch, capsys, tmp_path):
    table = records.step_case()
    table["vinp3"] = table["vinp3"] - 0.010
    status, figures, err = step_post(monkeypatch, capsys, tmp_path, table)
    assert status != 0 and figures == {}
    assert "within 20 mV" in err


def test_post_step_missing_check_fails(monkeypatch, capsys, tmp_path):
    table = records.step_case()
    table["check"] = np.where(table["time"] > 80e-9, 0.0, table["check"])
    status, figures, err = step_post(monkeypatch, capsys, tmp_path, table)
    assert status != 0 and figures == {}
    assert "expected 6" in err


def test_post_step_missing_column_fails(monkeypatch, capsys, tmp_path):
    table = records.step_case()
    del table["d3"]
    status, figures, err = step_post(monkeypatch, capsys, tmp_path, table)
    assert status != 0 and figures == {}
    assert "d3" in err
