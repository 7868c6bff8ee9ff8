"""Prints each channel's systematic error at tt term by term, from the model bench's model.json.

Usage: python3 -m model.report MODEL_JSON
"""
import json
import sys
from pathlib import Path

from model import equations


def contributions(terms):
    """Each term's share of a channel's trip error, in mV at the input."""
    return {
        "ladder": terms.threshold_mv,
        "latch": terms.latch_offset_mv / terms.gain,
        "balance": -terms.a1_offset_mv / terms.gain,
        "open_step": -terms.gain_cos * terms.open_step_mv / terms.gain,
        "droop": -terms.gain_cos * terms.droop_mv / terms.gain,
        "vaux": terms.gain_cos * terms.aux_change_mv / terms.gain,
    }


def table(record):
    lines = ["| Channel | Ladder | Drawn latch | A1 balance | C_os step | C_os drift | vaux | Model | Transistors | Left over |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for k, j in enumerate(equations.CHANNELS):
        terms = equations.ChannelTerms(**record["terms"][str(j)])
        parts = contributions(terms)
        ideal = equations.LSB_MV * j
        model = equations.trip_mv(terms) - ideal
        measured = record[f"transistor_level_mv_{k}"] - ideal
        cells = [parts["ladder"] - ideal, parts["latch"], parts["balance"], parts["open_step"],
                 parts["droop"], parts["vaux"], model, measured, measured - model]
        # Adding 0.0 turns a negative zero into a plain one.
        name = f"{j:+d}" if j else "0"
        lines.append(f"| {name} | " + " | ".join(f"{value + 0.0:+.2f}" for value in cells) + " |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 1:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        print(table(json.loads(Path(argv[0]).read_text())))
    except (OSError, KeyError, ValueError, TypeError, equations.ModelError) as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
