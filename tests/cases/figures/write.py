"""Writes the made-up run folders in tests/cases/figures/ for the tests of culflash.figures.

Run from the repository's top as python3 tests/cases/figures/write.py.
"""
import json
import shutil
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE.parent))

import records  # noqa: E402
from model import equations  # noqa: E402

RUN = HERE / "made_up_run"
BEFORE = HERE / "made_up_offset"
SAMPLES = 30

# Mean and half-spread in mV of each group. Odd samples sit at mean + half-spread and even ones
# at mean - half-spread, so each sigma is half-spread * sqrt(30 / 29). Every group differs, so a
# swapped channel, corner or phase changes the statistics.
TRIPS = {
    ("after", "ss_cold"): {"trip_p150_mv": (-1.5, 1.2), "trip_m150_mv": (0.5, 0.9)},
    ("after", "ff_hot"): {"trip_p150_mv": (-3.5, 1.8), "trip_m150_mv": (-1.5, 1.5)},
    ("before", "ss_cold"): {"trip_p150_mv": (2.0, 6.0), "trip_m150_mv": (-1.0, 4.5)},
    ("before", "ff_hot"): {"trip_p150_mv": (3.0, 7.5), "trip_m150_mv": (-2.0, 5.5)},
}

# MADE-UP MODEL TERMS
LADDER_MV = {-3: 0.4, -2: -0.2, -1: 0.1, 0: 0.0, 1: -0.1, 2: 0.3, 3: -0.5}
SIGMA = {"threshold_mv": 0.3, "gain": 0.3, "gain_cos": 0.02, "a1_offset_mv": 2.0,
         "latch_offset_mv": 8.0, "offset_before_mv": 5.0}
PREAMP_NOISE_MV = 0.4
LATCH_NOISE_MV = 2.0
TRANSISTOR_GAP_MV = (0.6, -0.4, 0.2, -0.1, 0.3, -0.7, 0.5)


def trip_value(mean, half_spread, sample):
    return mean + half_spread if sample % 2 else mean - half_spread


def write_trips(phase, corner, bench):
    for sample in range(1, SAMPLES + 1):
        folder = bench / f"{corner}_sample_{sample}"
        folder.mkdir(parents=True)
        lines = [f"{name} = {trip_value(*values, sample):g}" for name, values in TRIPS[(phase, corner)].items()]
        if phase == "after":
            lines.append("settle_mv = 0.2")
        (folder / "post.log").write_text("\n".join(lines) + "\n")


def write_ramp():
    folder = RUN / "spec" / "ramp" / "tt"
    folder.mkdir(parents=True)
    records.write_table(folder / "ramp.txt", records.ramp_case())
    (folder / "run.sp").write_text("culflash figures test case, written by tests/cases/figures/write.py\n"
                                   f".param vdd={records.VDD:g}\n.end\n")


def write_model():
    nominal = {j: equations.ChannelTerms(threshold_mv=equations.ideal_threshold_mv(j) + LADDER_MV[j], gain=8.0,
                                         gain_cos=0.8, a1_offset_mv=0.0, latch_offset_mv=1.0,
                                         offset_before_mv=2.0)
               for j in equations.CHANNELS}
    mean = {name: {j: getattr(nominal[j], name) for j in equations.CHANNELS} for name in SIGMA}
    spread = equations.Spread(seeds=30, mean=mean, sigma=SIGMA)
    figures = {"test_case": "made-up terms for tests/test_figures.py, written by tests/cases/figures/write.py; "
                            "not a model run"}
    figures.update(equations.summary(nominal, spread, PREAMP_NOISE_MV, LATCH_NOISE_MV))
    for k in range(len(equations.CHANNELS)):
        figures[f"model_level_mv_{k}"] = figures[f"level_mv_{k}"]
        figures[f"transistor_level_mv_{k}"] = round(figures[f"level_mv_{k}"] + TRANSISTOR_GAP_MV[k], 6)

    folder = RUN / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "model.json").write_text(json.dumps(figures, indent=1) + "\n")


def main():
    for folder in (RUN, BEFORE):
        if folder.exists():
            shutil.rmtree(folder)
    write_ramp()
    for corner in ("ss_cold", "ff_hot"):
        write_trips("after", corner, RUN / "spec" / "trip")
        write_trips("before", corner, BEFORE / corner / "spec" / "offset_before")
    write_model()
    return 0


if __name__ == "__main__":
    sys.exit(main())
