"""Writes levels_tt.json from the model.json that the model bench leaves at tt.

Usage: python3 tests/cases/model/write_levels.py MODEL_JSON RUN_NAME
"""
import json
import sys
from pathlib import Path

TERMS = ("threshold_mv", "gain", "gain_cos", "a1_offset_mv", "latch_offset_mv", "offset_before_mv",
         "open_step_mv", "aux_change_mv", "droop_mv")


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    record = json.loads(Path(argv[0]).read_text())
    levels = {
        "generated": f"by tests/cases/model/write_levels.py from the model bench's model.json of {argv[1]}",
        "transistor_level_mv": [record[f"transistor_level_mv_{k}"] for k in range(7)],
        "terms": {j: {name: record["terms"][j][name] for name in TERMS} for j in map(str, range(-3, 4))},
    }
    output = Path(__file__).with_name("levels_tt.json")
    output.write_text(json.dumps(levels, indent=1) + "\n")
    print(output)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
