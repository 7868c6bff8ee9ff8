import json
import os
import sys
from pathlib import Path

import numpy as np

from culflash import measure
from model import blocks, equations

ROOT = Path(__file__).resolve().parent.parent
DECKS = Path(__file__).resolve().parent / "decks"
CHANNELS = equations.CHANNELS
SEEDS = range(1, 31)

# COMPARISON SWEEP
# The converter's timing is the sequencer's: the loop opens at edge 92 and the first valid
# sample is edge 94 (benches/calibration.inc).
CLOCK_DELAY_NS = 2.0
CLOCK_PERIOD_NS = 4.0
LOOP_OPEN_EDGE = 92
FIRST_EDGE = 95
STEP_MV = 0.5
WINDOW_SAMPLES = 15
LAST_EDGE = FIRST_EDGE + WINDOW_SAMPLES * len(CHANNELS)

# LATCH NOISE ESTIMATE
# The StrongARM's integrating nodes carry about 5 fF each, its input pair about 60 uS in the
# integration phase, which lasts about 100 ps before the regeneration takes over. These are
# round values read from cells/latch.spice and the latch bench, not simulated.
LATCH_CAPACITANCE_F = 5e-15
LATCH_GM_S = 60e-6
LATCH_INTEGRATION_S = 100e-12


class BenchError(Exception):
    pass


def edge_ns(n):
    return CLOCK_DELAY_NS + n * CLOCK_PERIOD_NS


# MODEL TERMS

def channel_terms(figures, systematic=None):
    """Terms of each channel from one run of the block decks, with the layout's terms if given."""
    # The latch's offset in a rising sweep, where the block decks measured it, is the one that
    # the transistor comparison's staircase sees.
    latch = figures.get("latch_sweep_offset_mv", figures["latch_offset_mv"])
    terms = {}
    for j in CHANNELS:
        extra = systematic[j] if systematic else {}
        terms[j] = equations.ChannelTerms(
            threshold_mv=figures["threshold_mv"][j],
            gain=figures["gain"][j],
            gain_cos=figures["gain_cos"][j],
            a1_offset_mv=extra.get("balance_mv", figures["a1_offset_mv"][j]),
            latch_offset_mv=latch[j],
            offset_before_mv=figures["offset_before_mv"][j],
            open_step_mv=extra.get("open_step_mv", 0.0),
            aux_change_mv=extra.get("aux_change_mv", 0.0),
            droop_mv=extra.get("droop_mv", 0.0))
    return terms


def sample_figures(terms):
    """The figures of one mismatch sample: trips at +-150 mV before and after calibration."""
    plus, minus = terms[3], terms[-3]
    return {
        "trip_p150_mv": equations.trip_mv(plus) - 150.0,
        "trip_m150_mv": equations.trip_mv(minus) + 150.0,
        "offset_before_p150_mv": equations.trip_before_mv(plus) - 150.0,
        "offset_before_m150_mv": equations.trip_before_mv(minus) + 150.0,
        "a1_offset_mv": plus.a1_offset_mv,
        "latch_offset_mv": plus.latch_offset_mv,
        "gain_p150": plus.gain,
        "gain_m150": minus.gain,
    }


# COMPARISON DECK

def sweep_values(centres_mv):
    """Input at each edge from the first valid sample on: 15 samples 0.5 mV apart about each centre."""
    half = STEP_MV * (WINDOW_SAMPLES - 1) / 2
    values = [-200.0]
    for centre in centres_mv:
        values += [centre - half + STEP_MV * n for n in range(WINDOW_SAMPLES)]
    return values + [200.0]


def sweep_points(centres_mv):
    # Each value is set 200 to 600 ps after the edge before its own and then held, so the
    # preamplifier has settled at the edge that samples it.
    values = sweep_values(centres_mv)
    points = [(0.0, values[0])]
    for n, (before, value) in enumerate(zip(values, values[1:]), start=FIRST_EDGE):
        points += [(edge_ns(n - 1) + 0.2, before), (edge_ns(n - 1) + 0.6, value)]
    return points


def pwl_text(points):
    return " ".join(f"{time:.4f}n {value / 1000:.6f}" for time, value in points)


def write_converter_deck(folder, header, netlist, centres_mv):
    folder.mkdir(parents=True, exist_ok=True)
    sequencer = (ROOT / "cells" / "seq.spice").read_text().replace("$ROOT", str(ROOT))
    (folder / "seq.spice").write_text(sequencer)
    body = (DECKS / "converter.sp").read_text().replace("@SWEEP@", pwl_text(sweep_points(centres_mv)))
    deck = folder / "run.sp"
    deck.write_text("culflash model comparison, whole converter at its predicted levels\n"
                    f".include {header}\n.include {netlist}\n.include seq.spice\n"
                    f".include {ROOT / 'cells' / 'culflash.spice'}\n" + body)
    return deck


def run_ngspice(deck, record):
    # The comparison runs for about ten minutes, so only signoff's bound on the bench applies.
    log = blocks.simulate(deck, timeout=None)
    text = log.read_text(errors="replace")
    if "Simulation interrupted" in text or "Transient iterations" not in text:
        raise BenchError(f"{deck}: ngspice failed, see {log}")
    if not (deck.parent / record).is_file():
        raise BenchError(f"{deck}: ngspice wrote no {record}")


# COMPARISON MEASUREMENT

CONVERTER_COLUMNS = ("clk", "vinp", "vinm", *measure.BITS, "ready", "xdut.cal_loop",
                     *(f"balance{k}" for k in range(7)),
                     *(f"xdut.xch{k}.cos" for k in range(7)),
                     *(f"xdut.xch{k}.vaux" for k in range(7)))


def mean_over(t, v, start, stop):
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise BenchError(f"fewer than two points between {start:.3e} and {stop:.3e} s")
    return float(np.trapezoid(v[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def transistor_levels(table, vdd):
    """Each channel's transition inside its own window of the comparison sweep, in mV."""
    times, vin_mv, bits = measure.timed_samples(table, vdd)
    edges = measure.clock_edges(table, vdd)
    levels = []
    for window, j in enumerate(CHANNELS):
        first = FIRST_EDGE + WINDOW_SAMPLES * window
        inside = (times >= edges[first] - 1e-9) & (times <= edges[first + WINDOW_SAMPLES - 1] + 1e-9)
        if np.count_nonzero(inside) != WINDOW_SAMPLES:
            raise BenchError(f"channel {j:+d}: {np.count_nonzero(inside)} samples in its window")
        bit = bits[inside, window]
        changes = np.count_nonzero(bit[1:] != bit[:-1])
        if changes != 1 or bit[0] or not bit[-1]:
            raise BenchError(f"channel {j:+d}: no single transition inside its window ({bit.astype(int)})")
        levels.append(measure.transition_level(vin_mv[inside], bit))
    return np.array(levels)


def systematic_terms(table, vdd):
    """The layout's terms of each channel, probed by net name in the comparison run."""
    t = table["time"]
    edges = measure.clock_edges(table, vdd)
    calibration = (edges[LOOP_OPEN_EDGE - 2], edges[LOOP_OPEN_EDGE])
    after = (edges[LOOP_OPEN_EDGE + 1] + 0.3e-9, edges[LOOP_OPEN_EDGE + 2] + 0.3e-9)
    terms = {}
    for window, j in enumerate(CHANNELS):
        first = FIRST_EDGE + WINDOW_SAMPLES * window
        own = (edges[first], edges[first + WINDOW_SAMPLES])
        cos = table[f"xdut.xch{window}.cos"]
        vaux = table[f"xdut.xch{window}.vaux"]
        cos_calibration = mean_over(t, cos, *calibration)
        cos_after = mean_over(t, cos, *after)
        terms[j] = {
            "balance_mv": 1e3 * mean_over(t, table[f"balance{window}"], *calibration),
            "open_step_mv": 1e3 * (cos_after - cos_calibration),
            "droop_mv": 1e3 * (mean_over(t, cos, *own) - cos_after),
            "aux_change_mv": 1e3 * (mean_over(t, vaux, *own) - mean_over(t, vaux, *calibration)),
        }
    return terms


# TYPICAL CORNER

def typical(header, netlist, folder, vdd):
    nominal = blocks.run(header, netlist, folder / "blocks", vdd, noise=True, sweep=True)
    seeds = [blocks.run(header, netlist, folder / "blocks", vdd, seed=seed) for seed in SEEDS]
    spread = equations.Spread.from_seeds(seeds)

    # The windows centre on the block decks' levels. The layout's terms come from the same
    # run, read at the loop's opening and over each channel's window, never from the decisions.
    block_levels = equations.levels(channel_terms(nominal))
    deck = write_converter_deck(folder / "converter", header, netlist, block_levels)
    run_ngspice(deck, "converter.txt")
    table = measure.read_table(deck.parent / "converter.txt", CONVERTER_COLUMNS)
    measured = transistor_levels(table, vdd)
    systematic = systematic_terms(table, vdd)
    terms = channel_terms(nominal, systematic)
    model_levels = equations.levels(terms)
    ideal = np.array([equations.LSB_MV * j for j in CHANNELS])

    latch_noise_mv = 1e-3 * equations.latch_noise_estimate_uv(
        LATCH_CAPACITANCE_F, LATCH_GM_S, LATCH_INTEGRATION_S, 273.15 + float(os.environ["SIGNOFF_TEMP"]))
    summary = equations.summary(terms, spread, 1e-3 * nominal["preamp_noise_uv"], latch_noise_mv)

    figures = {
        "transition_delta_mv": float(np.max(np.abs(model_levels - measured))),
        "ideal_delta_mv": float(np.max(np.abs(measured - ideal))),
        "block_delta_mv": float(np.max(np.abs(block_levels - measured))),
        "latch_edge_offset_mv": nominal["latch_offset_mv"][3],
        "latch_sweep_offset_mv": nominal["latch_sweep_offset_mv"][3],
        "sndr_db": summary["sndr_db"],
        "resistor_noise_share": nominal["resistor_noise_share"],
    }
    for k, j in enumerate(CHANNELS):
        figures[f"transistor_level_mv_{k}"] = float(measured[k])
        figures[f"model_level_mv_{k}"] = float(model_levels[k])
        figures[f"block_level_mv_{k}"] = float(block_levels[k])
        for name, value in systematic[j].items():
            figures[f"{name}_{k}"] = value
    record = {**summary, **figures,
              "terms": {str(j): vars(terms[j]) for j in CHANNELS},
              "block_figures": {name: ({str(j): v for j, v in value.items()} if isinstance(value, dict) else value)
                                for name, value in nominal.items()}}
    (folder / "model.json").write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")
    return {**figures, **{name: value for name, value in summary.items()
                          if isinstance(value, (int, float)) and not name.startswith(("inl_mean", "inl_sigma", "dnl_mean", "dnl_sigma"))}}


# ENTRY

def environment(name):
    value = os.environ.get(name)
    if value is None or (not value and name != "SIGNOFF_SEED"):
        raise BenchError(f"{name} is not set")
    return value


def main():
    try:
        header = Path(environment("SIGNOFF_HEADER"))
        netlist = Path(environment("SIGNOFF_NETLIST"))
        folder = Path(environment("SIGNOFF_DIR"))
        vdd = float(environment("SIGNOFF_VDD"))
        corner = environment("SIGNOFF_CORNER")
        seed = environment("SIGNOFF_SEED")

        # Mismatch samples and the extreme corners run the block decks alone. The typical
        # corner without mismatch also draws its own 30 seeds and runs the transistor comparison.
        if corner == "tt" and not seed:
            figures = typical(header, netlist, folder, vdd)
        else:
            figures = sample_figures(channel_terms(blocks.run(header, netlist, folder / "blocks", vdd)))
    except (BenchError, blocks.BlockError, equations.ModelError, measure.MeasureError,
            OSError, KeyError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
