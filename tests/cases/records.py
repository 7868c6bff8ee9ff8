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
    return 0


if __name__ == "__main__":
    sys.exit(main())
