import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(CASES))

import records  # noqa: E402
from model import bench, blocks, equations  # noqa: E402
from model.bench import BenchError  # noqa: E402

CENTRES = [-151.0, -99.0, -50.5, 0.25, 49.0, 101.0, 147.5]


# SWEEP

def sweep_at_edges(centres):
    times, values = zip(*bench.sweep_points(centres))
    edges = [bench.edge_ns(n) for n in range(bench.LAST_EDGE + 1)]
    return np.interp(edges, times, values)


def test_sweep_steps_half_a_millivolt_about_each_centre():
    vin = sweep_at_edges(CENTRES)
    assert vin[bench.FIRST_EDGE - 1] == pytest.approx(-200.0)
    for window, centre in enumerate(CENTRES):
        first = bench.FIRST_EDGE + bench.WINDOW_SAMPLES * window
        samples = vin[first:first + bench.WINDOW_SAMPLES]
        assert samples == pytest.approx(centre + 0.5 * (np.arange(15) - 7))
    assert vin[bench.LAST_EDGE] == pytest.approx(200.0)


def test_pwl_text_in_volts_and_nanoseconds():
    assert bench.pwl_text([(0.0, -200.0), (378.0, 12.5)]) == "0.0000n -0.200000 378.0000n 0.012500"


# COMPARISON RECORD
# records.converter_record takes sample n at t = (n + 1) PERIOD, which is the record's rising
# edge n once the clock edge at t = 0 goes uncounted, as in a deck whose clock starts low.

def comparison_record(thresholds, centres=CENTRES):
    vin = sweep_at_edges(centres)
    ready = np.arange(len(vin)) >= bench.FIRST_EDGE - 1
    table = records.converter_record(vin, thresholds, ready=ready)
    t = table["time"]
    edges = records.PERIOD * (np.arange(len(vin) + 2) + 1)
    opening = edges[bench.LOOP_OPEN_EDGE] + 0.3e-9
    table["xdut.cal_loop"] = np.where(t < opening, records.VDD, 0.0)
    for k in range(7):
        # balance k mV, a step of (k + 1) mV on C_os at the opening, then a droop of 0.1 k mV
        # per window, and vaux 0.2 (k + 1) mV lower from the first window on
        table[f"balance{k}"] = np.full_like(t, 1e-3 * k)
        droop = np.clip((t - edges[bench.FIRST_EDGE]) / (15 * records.PERIOD), 0, None) * 1e-4 * k
        table[f"xdut.xch{k}.cos"] = 0.66 + np.where(t < opening, 0.0, 1e-3 * (k + 1)) + np.where(t < opening, 0.0, droop)
        table[f"xdut.xch{k}.vaux"] = 0.66 - np.where(t < edges[bench.FIRST_EDGE - 1], 0.0, 2e-4 * (k + 1))
    return table


def test_transistor_levels_midway_inside_each_window():
    thresholds = np.array(CENTRES) + np.array([1.2, -2.3, 0.1, 3.3, -3.3, 0.6, -0.9])
    levels = bench.transistor_levels(comparison_record(thresholds), records.VDD)
    assert levels == pytest.approx(thresholds, abs=0.25)
    # midway between the two samples about the threshold
    assert levels[0] == pytest.approx(-151.0 + 1.25)
    assert levels[6] == pytest.approx(147.5 - 0.75)


@pytest.mark.parametrize("channel, shift", [(0, 4.0), (6, -4.0)])
def test_transistor_level_outside_its_window_fails(channel, shift):
    thresholds = np.array(CENTRES)
    thresholds[channel] += shift
    with pytest.raises(BenchError, match="no single transition"):
        bench.transistor_levels(comparison_record(thresholds), records.VDD)


def test_systematic_terms_by_channel():
    table = comparison_record(np.array(CENTRES))
    terms = bench.systematic_terms(table, records.VDD)
    for k, j in enumerate(equations.CHANNELS):
        assert terms[j]["balance_mv"] == pytest.approx(k, abs=1e-6)
        assert terms[j]["open_step_mv"] == pytest.approx(k + 1, abs=0.01)
        assert terms[j]["aux_change_mv"] == pytest.approx(-0.2 * (k + 1), abs=0.01)
    # the droop grows with the window's distance from the opening and with k
    assert terms[-3]["droop_mv"] == pytest.approx(0.0, abs=0.01)
    assert terms[3]["droop_mv"] > terms[2]["droop_mv"] > 0


def test_missing_probe_fails():
    table = comparison_record(np.array(CENTRES))
    del table["xdut.xch3.cos"]
    with pytest.raises(KeyError):
        bench.systematic_terms(table, records.VDD)


# TERMS AND SAMPLE FIGURES

def block_figures(gain_plus=8.0, gain_minus=6.0):
    figures = {name: {j: 0.0 for j in equations.CHANNELS}
               for name in ("a1_offset_mv", "latch_offset_mv", "offset_before_mv")}
    figures["threshold_mv"] = {j: 50.0 * j for j in equations.CHANNELS}
    figures["gain"] = {j: 7.0 for j in equations.CHANNELS}
    figures["gain"][3], figures["gain"][-3] = gain_plus, gain_minus
    figures["gain_cos"] = {j: 0.8 for j in equations.CHANNELS}
    return figures


def test_sample_figures_refer_each_offset_through_its_gain():
    figures = block_figures()
    figures["latch_offset_mv"][3] = 8.0
    figures["a1_offset_mv"][-3] = 3.0
    figures["offset_before_mv"][3] = -5.0
    result = bench.sample_figures(bench.channel_terms(figures))
    assert result["trip_p150_mv"] == pytest.approx(1.0)
    assert result["trip_m150_mv"] == pytest.approx(-0.5)
    assert result["offset_before_p150_mv"] == pytest.approx(-5.0 + 1.0)
    assert result["a1_offset_mv"] == pytest.approx(0.0)
    assert result["gain_p150"] == pytest.approx(8.0)


def test_layout_terms_replace_the_block_balance():
    figures = block_figures()
    figures["a1_offset_mv"][3] = 5.0
    systematic = {j: {"balance_mv": 0.0, "open_step_mv": 0.0, "aux_change_mv": 0.0, "droop_mv": 0.0}
                  for j in equations.CHANNELS}
    systematic[3]["balance_mv"] = -8.0
    systematic[3]["open_step_mv"] = 10.0
    terms = bench.channel_terms(figures, systematic)
    assert terms[3].a1_offset_mv == -8.0
    # (0 - (-8) - 0.8 * 10) / 8 = 0
    assert equations.trip_mv(terms[3]) == pytest.approx(150.0)


def test_missing_block_figure_fails():
    figures = block_figures()
    del figures["gain_cos"][2]
    with pytest.raises(KeyError):
        bench.channel_terms(figures)


# NGSPICE

def test_converter_run_without_transient_fails(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("no transient\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n")
    with pytest.raises(BenchError, match="ngspice failed"):
        bench.run_ngspice(deck, "converter.txt")


def test_converter_run_without_record_fails(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("transient\nv1 a 0 pulse(0 1 1n 1n 1n 5n 10n)\nr1 a 0 1k\n.control\n"
                    "tran 1n 20n\nrusage traniter trantime\n.endc\n.end\n")
    with pytest.raises(BenchError, match="wrote no converter.txt"):
        bench.run_ngspice(deck, "converter.txt")


def test_converter_run_with_ngspice_error_fails(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("broken\nv1 a 0 1\nr1 a 0 1k\n.control\ntran 1n 20n\nlet x = v(nowhere)\n"
                    "rusage traniter trantime\n.endc\n.end\n")
    with pytest.raises((BenchError, blocks.BlockError)):
        bench.run_ngspice(deck, "converter.txt")
