import math
import re
import sys
from pathlib import Path

from culflash import measure, post
from culflash.iterations import RunError, counts

USAGE = "Usage: python3 -m culflash.offset RUN_FOLDER OUTPUT"

BENCH = "offset_before"
CORNERS = ("ss_cold", "ff_hot")
SAMPLES = 30
CHANNELS = (("+3", "trip_p150_mv"), ("-3", "trip_m150_mv"))
CHANNEL_BITS = {"+3": ("d6", ("vinp6", "vinm6"), 150.0), "-3": ("d0", ("vinp0", "vinm0"), -150.0)}
SWEEP_MV = 200
FINE_MV = 20

# The trip rows' sigma after calibration, from the full sign-off run on a clean clone of 889e91d
# on the extracted channel. They are printed beside the figures before calibration, not computed here.
AFTER_CALIBRATION = {("ss_cold", "+3"): 1.2794, ("ss_cold", "-3"): 1.2077,
                     ("ff_hot", "+3"): 1.8474, ("ff_hot", "-3"): 1.7354}

FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
NOT_CROSSED = re.compile(r"post offset_before: d[06] in window: transition not crossed in the record")
VDD = re.compile(r"^\.param vdd=(\S+)$", re.M)
STAMP = {"commit": re.compile(r"[0-9a-f]{7,40}( with uncommitted changes)?"),
         "date": re.compile(r"\d{4}-\d{2}-\d{2}")}


# READING

def figures(path):
    """The figures that the post printed into one run's post.log, every line a figure."""
    if not path.is_file():
        raise RunError(f"{path.parent}: no post.log")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        match = FIGURE.match(line.strip())
        if not match:
            raise RunError(f"{path}:{number}: not a figure: '{line.strip()}'")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise RunError(f"{path}:{number}: {name} is not a number: '{text}'") from None
        if not math.isfinite(value):
            raise RunError(f"{path}:{number}: {name} is not finite")
        if name in found:
            raise RunError(f"{path}:{number}: {name} printed twice")
        found[name] = value
    return found


def sample_folders(root, corner):
    bench = Path(root) / corner / "spec" / BENCH
    if not bench.is_dir():
        raise RunError(f"{bench}: no run of {BENCH} at {corner}")
    numbers = {}
    for folder in bench.iterdir():
        match = re.fullmatch(rf"{corner}_sample_(\d+)", folder.name)
        if not match:
            raise RunError(f"{folder}: not a {corner} sample")
        numbers[int(match.group(1))] = folder
    if sorted(numbers) != list(range(1, SAMPLES + 1)):
        raise RunError(f"{bench}: samples {sorted(numbers)}, expected 1 to {SAMPLES}")
    return [numbers[n] for n in sorted(numbers)]


def trips_from_table(folder):
    """Each channel's trip in mV from the run's own table, or None where it lies outside the sweep.

    The post prints no figure once one channel fails, so the other channel of such a sample is
    measured here with the post's own code.
    """
    deck = folder / "run.sp"
    if not deck.is_file():
        raise RunError(f"{folder}: no run.sp")
    # signoff sets vdd in the header and again after the deck's own parameters
    supply = set(VDD.findall(deck.read_text(errors="replace")))
    if len(supply) != 1:
        raise RunError(f"{deck}: no '.param vdd=' line, or lines that disagree")
    try:
        vdd = float(supply.pop())
    except ValueError:
        raise RunError(f"{deck}: vdd is not a number") from None
    try:
        table = measure.read_table(folder / "offset_before.txt", post.OFFSET_BEFORE_COLUMNS)
    except measure.MeasureError as error:
        raise RunError(str(error)) from None
    trips = {}
    for channel, (bit, inputs, ideal_mv) in CHANNEL_BITS.items():
        try:
            trips[channel] = post.window_trip(table, vdd, bit, "window", ideal_mv, inputs)
        except measure.MeasureError as error:
            if "transition not crossed" not in str(error):
                raise RunError(f"{folder}: {error}") from None
            trips[channel] = None
    if all(trip is not None for trip in trips.values()):
        raise RunError(f"{folder}: the post failed, but both channels cross in the table")
    return trips


def sample_trips(folder):
    path = folder / "post.log"
    if path.is_file() and NOT_CROSSED.fullmatch(path.read_text(errors="replace").strip()):
        return trips_from_table(folder)
    printed = figures(path)
    missing = [name for _, name in CHANNELS if name not in printed]
    if missing:
        raise RunError(f"{folder}: post.log has no {', '.join(missing)}")
    return {channel: printed[name] for channel, name in CHANNELS}


def read_corner(root, corner):
    """Each sample's trips in mV by channel (None outside the sweep), its transient iterations and its CPU seconds."""
    samples = []
    for folder in sample_folders(root, corner):
        trips = sample_trips(folder)
        iterations, seconds = counts(folder)
        samples.append({"trips": trips, "iterations": iterations, "seconds": seconds})
    return samples


def read_stamp(root):
    path = Path(root) / "run.txt"
    if not path.is_file():
        raise RunError(f"{path}: no stamp of the run's commit and date")
    stamp = {}
    for line in path.read_text().splitlines():
        name, _, value = line.partition(" = ")
        if name not in STAMP or not STAMP[name].fullmatch(value.strip()):
            raise RunError(f"{path}: garbled line '{line}'")
        stamp[name] = value.strip()
    if set(stamp) != set(STAMP):
        raise RunError(f"{path}: needs both commit and date")
    return stamp


# STATISTICS

def mean(values):
    return sum(values) / len(values)


def sigma(values):
    # with one degree of freedom taken by the mean, as signoff's sigma rows
    centre = mean(values)
    return math.sqrt(sum((value - centre) ** 2 for value in values) / (len(values) - 1))


# DOCUMENT

def statistics(trips):
    """Mean and sigma in mV, or None for both when a trip lies outside the sweep."""
    if any(trip is None for trip in trips):
        return None, None
    return mean(trips), sigma(trips)


def shown(value, digits):
    return "none" if value is None else f"{value:.{digits}f}"


def document(runs, stamp, source):
    lines = [
        f"Generated by culflash/offset.py (make offset) from the runs in {source}, made at commit "
        f"{stamp['commit']} on {stamp['date']}.",
        "",
        "# Offset before calibration",
        "",
        "The offset_before bench starts channels +3 and -3 as the sequencer does, but stops after the "
        "preset. A1 and A2 follow their references while the loop gates are closed, so they preset C_os "
        "towards vaux and C_cm towards the tail bias, and cal_sense never rises. The loop opens PRESET "
        "cycles after it closed, the inputs switch to the signal, and each channel's input rises from "
        f"{SWEEP_MV} mV below its threshold to {SWEEP_MV} mV above, 1 mV a cycle within 20 mV of it, 2 mV a "
        "cycle out to 40 mV and 8 mV a cycle beyond. Every figure below comes from the extracted channel "
        "with the kit's mismatch, 30 fixed-seed samples at each corner, and is input-referred with the "
        "latch included. A trip is the midway level between the last sample read low and the first read "
        "high, less the ideal threshold.",
        "",
        f"A trip outside the sweep fails its run. We count such samples, and give no mean or sigma for a "
        f"channel that has one, since neither would be bounded. We also count the samples that trip within "
        f"±{FINE_MV} mV, where the sweep steps 1 mV. We record beside them the trip rows' sigma "
        "after calibration, from the full sign-off run on a clean clone of 889e91d on the extracted channel.",
        "",
        f"| Corner | Channel | Samples | Within ±{FINE_MV} mV | Outside ±{SWEEP_MV} mV | Mean before (mV) | "
        "Sigma before (mV) | Sigma after (mV) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        for channel, _ in CHANNELS:
            trips = [sample["trips"][channel] for sample in runs[corner]]
            outside = sum(trip is None for trip in trips)
            within = sum(trip is not None and abs(trip) <= FINE_MV for trip in trips)
            centre, spread = statistics(trips)
            lines.append(f"| {corner} | {channel} | {len(trips)} | {within} | {outside} | {shown(centre, 2)} | "
                         f"{shown(spread, 2)} | {AFTER_CALIBRATION[(corner, channel)]:.2f} |")

    lines += [
        "",
        "Each sample simulates both channels in one ngspice run. The iterations and CPU time are those "
        "that ngspice's rusage printed at the end of each run.",
        "",
        "| Corner | Runs | Transient iterations per run | Transient CPU per run (s) | Transient CPU (min) |",
        "|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        iterations = [sample["iterations"] for sample in runs[corner]]
        seconds = [sample["seconds"] for sample in runs[corner]]
        lines.append(f"| {corner} | {len(iterations)} | {min(iterations):,} to {max(iterations):,} | "
                     f"{min(seconds):.0f} to {max(seconds):.0f} | {sum(seconds) / 60:.1f} |")

    lines += ["", "## Trips by sample", "",
              "A trip outside the sweep reads 'outside'.", "",
              "| Sample | " + " | ".join(f"{corner} {channel} (mV)" for corner in CORNERS for channel, _ in CHANNELS) + " |",
              "|---" * (1 + len(CORNERS) * len(CHANNELS)) + "|"]
    for index in range(SAMPLES):
        values = [runs[corner][index]["trips"][channel] for corner in CORNERS for channel, _ in CHANNELS]
        lines.append(f"| {index + 1} | " + " | ".join("outside" if value is None else f"{value:.1f}"
                                                      for value in values) + " |")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 2:
        print(USAGE, file=sys.stderr)
        return 2
    source, output = argv
    try:
        stamp = read_stamp(source)
        runs = {corner: read_corner(source, corner) for corner in CORNERS}
    except RunError as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    Path(output).write_text(document(runs, stamp, source))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
