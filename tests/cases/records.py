"""Synthetic bench records for the measurement tests.

Run as a script to regenerate the committed tables in tests/cases/post/.
"""
import sys
from pathlib import Path

import numpy as np

VDD = 1.2
PERIOD = 4e-9
POINTS_PER_CYCLE = 4
DECISION_DELAY = 1e-9


def format_table(table, currents=()):
    # same layout as ngspice wrdata with wr_singlescale and wr_vecnames
    names = list(table)
    header = ["time"] + [name if name in currents else f"v({name})" for name in names[1:]]
    rows = np.column_stack([table[name] for name in names])
    lines = [" ".join(header)] + [" ".join(f"{value:.7g}" for value in row) for row in rows]
    return "\n".join(lines) + "\n"


def write_table(path, table, currents=()):
    Path(path).write_text(format_table(table, currents))


def time_grid(cycles):
    # ends three quarters of a cycle after the last rising edge
    return np.arange(cycles * POINTS_PER_CYCLE + 4) * (PERIOD / POINTS_PER_CYCLE)


def clock(t, vdd=VDD, edge=50e-12):
    phase = np.mod(t, PERIOD)
    rise = np.interp(phase, [0, edge, PERIOD / 2 - edge, PERIOD / 2 + edge, PERIOD - edge, PERIOD],
                     [vdd / 2, vdd, vdd, 0, 0, vdd / 2])
    return rise


def registered(t, values, vdd=VDD):
    """A logic level that takes values[n] DECISION_DELAY after rising edge n + 1 (edge n + 1 at (n + 1) PERIOD)."""
    values = np.asarray(values, dtype=float)
    index = np.floor((t - DECISION_DELAY) / PERIOD).astype(int) - 1
    level = np.where(index >= 0, values[np.clip(index, 0, len(values) - 1)], 0.0)
    return vdd * level


def converter_record(vin_mv, thresholds_mv, ready=None, codes=None, vdd=VDD):
    """Sample n is taken at edge n + 1 and its decision holds from just after that edge to just after the next."""
    vin_mv = np.asarray(vin_mv, dtype=float)
    count = len(vin_mv)
    t = time_grid(count + 1)
    edges = PERIOD * (np.arange(count) + 1)
    vin = np.interp(t, edges, vin_mv) / 1e3

    decisions = vin_mv[:, None] > np.asarray(thresholds_mv)[None, :]
    if codes is not None:
        for n, bits in codes.items():
            decisions[n] = bits
    if ready is None:
        ready = np.ones(count, dtype=bool)

    table = {"time": t, "clk": clock(t, vdd), "vinp": 0.8 + vin / 2, "vinm": 0.8 - vin / 2}
    for k in range(decisions.shape[1]):
        table[f"d{k}"] = registered(t, decisions[:, k], vdd)
    table["ready"] = registered(t, ready, vdd)
    return table


def ramp_case():
    thresholds = 50.0 * (np.arange(7) - 3) + np.array([10, -20, 0, 10, -10, 30, -10])
    vin = -205.0 + 10.0 * np.arange(42)
    return converter_record(vin, thresholds)


def stepped_ramp():
    """The ramp bench's input: -200 mV, then 2 mV a sample from 9 mV below every threshold to 9 mV above, then +200 mV."""
    vin = [-200.0]
    for k in range(7):
        vin += list(50.0 * (k - 3) + np.arange(-9.0, 10.0, 2.0))
    return np.array(vin + [200.0, 200.0])


def sine_case():
    thresholds = 50.0 * (np.arange(7) - 3)
    n = np.arange(40)
    vin = 190.0 * np.sin(2 * np.pi * n / 40 + 0.1)
    return converter_record(vin, thresholds)


def ready_case(cos_mv=(0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6), ccm_mv=(0, -0.05, -0.1, -0.15, -0.2, -0.25, -0.3), vdd=VDD):
    t = time_grid(100)
    en = np.interp(t, [0, 10e-9, 10.1e-9, 1], [0, 0, vdd, vdd])
    ready = np.interp(t, [0, 354e-9, 354.1e-9, 1], [0, 0, vdd, vdd])
    cal_loop = np.interp(t, [0, 20e-9, 20.1e-9, 301e-9, 301.1e-9, 1], [0, 0, vdd, vdd, 0, 0])
    table = {"time": t, "clk": clock(t, vdd), "en": en, "ready": ready, "cal_loop": cal_loop}

    # cal_loop falls after the edge at 300 ns, so the window runs from 260 ns to 296 ns
    # and the large steps outside it must not count
    times = [0, 250e-9, 258e-9, 260e-9, 296e-9, 297e-9, 299e-9, 1]
    for k in range(7):
        cos = 0.5 + np.array([-0.05, -0.05, 0, 0, cos_mv[k], cos_mv[k], 20 + k, 20 + k]) / 1e3
        ccm = 0.55 + np.array([0.04, 0.04, 0, 0, ccm_mv[k], ccm_mv[k], -30, -30]) / 1e3
        table[f"cos{k}"] = np.interp(t, times, cos)
        table[f"ccm{k}"] = np.interp(t, times, ccm)
    return table


def differential(vin_mv, suffix=""):
    return {f"vinp{suffix}": 0.8 + vin_mv / 2e3, f"vinm{suffix}": 0.8 - vin_mv / 2e3}


def sampled(t, values_mv):
    """Sample n held at edge n + 1 and moved linearly between edges."""
    edges = PERIOD * (np.arange(len(values_mv)) + 1)
    return np.interp(t, edges, values_mv)


TRIP_SWEEP = np.concatenate([-20 + 2.0 * np.arange(4), -12 + np.arange(24), 12 + 2.0 * np.arange(5)])
TRIP_CALIBRATION = 20


def trip_case(threshold6_mv=151.3, threshold0_mv=-152.2, cos_mv=(0.3, -0.2), ccm_mv=(0.1, 0.7), vdd=VDD):
    """Channels +3 and -3 on their own inputs: 20 samples in calibration, then the trip bench's sweep.

    During calibration the decisions toggle and the window is low, so they must not count.
    cal_loop falls after the edge at 64 ns, so the settling window runs from 24 ns to 60 ns.
    """
    held = np.full(TRIP_CALIBRATION, TRIP_SWEEP[0])
    offsets = np.concatenate([held, TRIP_SWEEP])
    count = len(offsets)
    t = time_grid(count + 1)
    window = np.arange(count) >= TRIP_CALIBRATION
    toggling = np.arange(count) % 2 == 0

    vin6 = 150.0 + offsets
    vin0 = -150.0 + offsets
    table = {"time": t, "clk": clock(t, vdd)}
    table.update(differential(sampled(t, vin6), "6"))
    table.update(differential(sampled(t, vin0), "0"))
    table["d0"] = registered(t, np.where(window, vin0 > threshold0_mv, toggling), vdd)
    table["d6"] = registered(t, np.where(window, vin6 > threshold6_mv, ~toggling), vdd)
    table["window"] = registered(t, window, vdd)
    table["cal_loop"] = np.interp(t, [0, 10e-9, 10.1e-9, 64.3e-9, 64.4e-9, 1], [0, 0, vdd, vdd, 0, 0])

    times = [0, 20e-9, 23e-9, 24e-9, 60e-9, 61e-9, 63e-9, 1]
    for k, name in enumerate(("6", "0")):
        cos = 0.5 + np.array([-0.04, -0.04, 0, 0, cos_mv[k], cos_mv[k], 15, 15]) / 1e3
        ccm = 0.55 + np.array([0.03, 0.03, 0, 0, ccm_mv[k], ccm_mv[k], -25, -25]) / 1e3
        table[f"cos{name}"] = np.interp(t, times, cos)
        table[f"ccm{name}"] = np.interp(t, times, ccm)
    return table


OFFSET_SWEEP = np.concatenate([-200 + 8.0 * np.arange(20), -40 + 2.0 * np.arange(10), -20 + np.arange(40),
                               20 + 2.0 * np.arange(10), 40 + 8.0 * np.arange(21)])
OFFSET_PRESET = 12


def offset_before_case(threshold6_mv=157.3, threshold0_mv=-161.6, vdd=VDD):
    """Channels +3 and -3 on their own inputs: 12 samples in the preset, then the offset_before bench's sweep.

    During the preset the decisions toggle and the window is low, so they must not count.
    """
    offsets = np.concatenate([np.full(OFFSET_PRESET, OFFSET_SWEEP[0]), OFFSET_SWEEP])
    count = len(offsets)
    t = time_grid(count + 1)
    window = np.arange(count) >= OFFSET_PRESET
    toggling = np.arange(count) % 2 == 0

    vin6 = 150.0 + offsets
    vin0 = -150.0 + offsets
    table = {"time": t, "clk": clock(t, vdd)}
    table.update(differential(sampled(t, vin6), "6"))
    table.update(differential(sampled(t, vin0), "0"))
    table["d0"] = registered(t, np.where(window, vin0 > threshold0_mv, toggling), vdd)
    table["d6"] = registered(t, np.where(window, vin6 > threshold6_mv, ~toggling), vdd)
    table["window"] = registered(t, window, vdd)
    return table


HOLD_SWEEP = -8 + 0.5 * np.arange(33)
HOLD_GAP = 509          # the late sweep starts 542 edges after the early one, as in the bench


def hold_case(threshold6_mv=151.3, threshold0_mv=-152.2, drift6_mv_per_us=0.0, drift0_mv_per_us=0.0, vdd=VDD):
    """Channels +3 and -3 on their own inputs: 10 samples in calibration, the early sweep, 509 samples
    8 mV below the threshold, the late sweep. Each threshold drifts linearly from the early sweep's first edge."""
    calibration = 10
    offsets = np.concatenate([np.full(calibration, HOLD_SWEEP[0]), HOLD_SWEEP,
                              np.full(HOLD_GAP, HOLD_SWEEP[0]), HOLD_SWEEP])
    count = len(offsets)
    index = np.arange(count)
    early = (index >= calibration) & (index < calibration + len(HOLD_SWEEP))
    late = index >= count - len(HOLD_SWEEP)
    toggling = index % 2 == 0
    edge_us = 1e6 * PERIOD * (index - calibration)

    t = time_grid(count + 1)
    table = {"time": t, "clk": clock(t, vdd)}
    decisions = {}
    for name, ideal, threshold, drift in (("6", 150.0, threshold6_mv, drift6_mv_per_us),
                                          ("0", -150.0, threshold0_mv, drift0_mv_per_us)):
        vin = ideal + offsets
        table.update(differential(sampled(t, vin), name))
        decisions[name] = np.where(early | late, vin > threshold + drift * edge_us, toggling)
    table["d0"] = registered(t, decisions["0"], vdd)
    table["d6"] = registered(t, decisions["6"], vdd)
    table["early_window"] = registered(t, early, vdd)
    table["late_window"] = registered(t, late, vdd)
    return table


STEP_CHANNELS = (("0", -150.0), ("3", 0.0), ("6", 150.0))
STEP_FIRST = 10


def step_profile(threshold_mv):
    """The step bench's input from its first valid sample: -200 mV, 25 mV above, +200 mV, 25 mV below."""
    return np.array([-200.0] * 5 + [threshold_mv + 25] * 2 + [200.0] * 5 + [threshold_mv - 25] * 3)


def step_case(delay_cycles=0, flips=(), vdd=VDD):
    """Channels -3, 0 and +3: 10 samples in calibration, then the step bench's inputs.

    Checked are the samples 4 to 6 and 11 to 13 after the first valid one. Decisions are ideal,
    except those listed in flips as (channel, sample after the first valid one), and each d is
    moved by delay_cycles edges, later when positive.
    """
    count = STEP_FIRST + len(step_profile(0.0))
    t = time_grid(count + 1)
    index = np.arange(count) - STEP_FIRST
    check = np.isin(index, (4, 5, 6, 11, 12, 13))
    toggling = index % 2 == 0

    table = {"time": t, "clk": clock(t, vdd)}
    for name, threshold in STEP_CHANNELS:
        vin = np.concatenate([np.full(STEP_FIRST, -200.0), step_profile(threshold)])
        table.update(differential(sampled(t, vin), name))
        decisions = np.where(index >= 0, vin > threshold, toggling)
        for channel, sample in flips:
            if channel == name:
                decisions[STEP_FIRST + sample] = not decisions[STEP_FIRST + sample]
        table[f"d{name}"] = registered(t - delay_cycles * PERIOD, decisions, vdd)
    table["check"] = registered(t, check, vdd)
    return table


def startup_case(vdd=VDD):
    """Overshoot, first entry into the 10 % band at 35 ns, a dip out of it and the last entry at 46.667 ns."""
    t = np.array([0, 9.95, 10.05, 12, 17, 37, 40, 45, 50, 400]) * 1e-9
    en = np.array([0, 0, vdd, vdd, vdd, vdd, vdd, vdd, vdd, vdd])
    ibias = np.array([0, 0, 0, 0, 20, 10, 10, 8.5, 10, 10]) * 1e-6
    return {"time": t, "en": en, "ibias": ibias}


def main():
    folder = Path(__file__).parent / "post"
    folder.mkdir(exist_ok=True)
    write_table(folder / "ramp.txt", ramp_case())
    write_table(folder / "sine.txt", sine_case())
    write_table(folder / "ready.txt", ready_case())
    write_table(folder / "startup.txt", startup_case(), currents=("ibias",))
    write_table(folder / "trip.txt", trip_case())
    write_table(folder / "step.txt", step_case())
    return 0


if __name__ == "__main__":
    sys.exit(main())
