"""Plots the codes of a ramp record against its input and prints the transitions.

Usage: python3 -m culflash.plot RAMP_TXT OUTPUT_PNG [VDD]
"""
import sys
from pathlib import Path

from culflash import measure
from culflash.post import RAMP_COLUMNS


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    record, output = Path(argv[0]), Path(argv[1])
    vdd = float(argv[2]) if len(argv) == 3 else 1.2

    table = measure.read_table(record, RAMP_COLUMNS)
    vin_mv, bits = measure.samples(table, vdd)
    error, levels = measure.transition_error_lsb(vin_mv, bits)
    for k, level in enumerate(levels):
        print(f"transition {k}: {level:8.2f} mV (ideal {measure.ideal_level_mv(k):6.1f} mV)")
    print(f"largest error: {error:.3f} LSB")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.step(vin_mv, bits.sum(axis=1), where="post", label="code")
    for k in range(bits.shape[1]):
        axes.axvline(measure.ideal_level_mv(k), color="0.8", linewidth=0.8)
    axes.set_xlabel("vinp - vinm at the sampling edge (mV)")
    axes.set_ylabel("thermometer code")
    axes.set_title("Ramp at typical, extracted channel")
    figure.tight_layout()
    figure.savefig(output)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
