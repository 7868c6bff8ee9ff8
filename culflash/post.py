import os
import sys
from pathlib import Path

from culflash import measure

RAMP_COLUMNS = ("clk", "vinp", "vinm", *measure.BITS, "ready")
READY_COLUMNS = ("clk", "en", "ready", "cal_loop",
                 *(f"cos{k}" for k in range(measure.CHANNELS)),
                 *(f"ccm{k}" for k in range(measure.CHANNELS)))


def ramp(folder, vdd):
    table = measure.read_table(folder / "ramp.txt", RAMP_COLUMNS)
    vin_mv, bits = measure.samples(table, vdd)
    error, levels = measure.transition_error_lsb(vin_mv, bits)
    figures = {"transition_error_lsb": error}
    for k, level in enumerate(levels):
        figures[f"transition_{k}_mv"] = level
    figures["asymmetry_150_mv"] = measure.asymmetry_mv(levels[-1], levels[0])
    return figures


def sine(folder, vdd):
    table = measure.read_table(folder / "sine.txt", RAMP_COLUMNS)
    vin_mv, bits = measure.samples(table, vdd)
    return {"code_error_lsb": measure.code_error_lsb(vin_mv, bits)}


def ready(folder, vdd):
    table = measure.read_table(folder / "ready.txt", READY_COLUMNS)
    return {"ready_ns": measure.ready_ns(table, vdd),
            "settle_mv": measure.settle_mv(table, vdd)}


def startup(folder, vdd):
    table = measure.read_table(folder / "startup.txt", ("en", "ibias"))
    return {"start_ns": measure.start_ns(table["time"], table["en"], table["ibias"], vdd)}


TRIP_COLUMNS = ("clk", "vinp6", "vinm6", "vinp0", "vinm0", "d0", "d6", "window", "cal_loop",
                "cos6", "ccm6", "cos0", "ccm0")


def window_trip(table, vdd, bit, window, ideal_mv, inputs=("vinp", "vinm")):
    vin_mv, bits = measure.samples(table, vdd, bits=(bit,), valid=window, inputs=inputs)
    try:
        return measure.trip_mv(vin_mv, bits[:, 0], ideal_mv)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{bit} in {window}: {error}") from None


def trip(folder, vdd):
    table = measure.read_table(folder / "trip.txt", TRIP_COLUMNS)
    return {"trip_p150_mv": window_trip(table, vdd, "d6", "window", 150.0, ("vinp6", "vinm6")),
            "trip_m150_mv": window_trip(table, vdd, "d0", "window", -150.0, ("vinp0", "vinm0")),
            "settle_mv": measure.settle_mv(table, vdd, ("cos6", "ccm6", "cos0", "ccm0"))}


OFFSET_BEFORE_COLUMNS = ("clk", "vinp6", "vinm6", "vinp0", "vinm0", "d0", "d6", "window")


def offset_before(folder, vdd):
    table = measure.read_table(folder / "offset_before.txt", OFFSET_BEFORE_COLUMNS)
    return {"trip_p150_mv": window_trip(table, vdd, "d6", "window", 150.0, ("vinp6", "vinm6")),
            "trip_m150_mv": window_trip(table, vdd, "d0", "window", -150.0, ("vinp0", "vinm0"))}


HOLD_COLUMNS = ("clk", "vinp6", "vinm6", "vinp0", "vinm0", "d0", "d6", "early_window", "late_window")
HOLD_CHANNELS = (("p150", "d6", ("vinp6", "vinm6"), 150.0), ("m150", "d0", ("vinp0", "vinm0"), -150.0))


def window_transition(table, vdd, bit, window, inputs):
    """Time in s and level in mV of one bit's transition among the samples of a window."""
    times, vin_mv, bits = measure.timed_samples(table, vdd, bits=(bit,), valid=window, inputs=inputs)
    try:
        return measure.transition_time(times, bits[:, 0]), measure.transition_level(vin_mv, bits[:, 0])
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{bit} in {window}: {error}") from None


def hold(folder, vdd):
    table = measure.read_table(folder / "hold.txt", HOLD_COLUMNS)
    figures = {}
    early, late, intervals = [], [], []
    for name, bit, inputs, ideal_mv in HOLD_CHANNELS:
        early_time, early_mv = window_transition(table, vdd, bit, "early_window", inputs)
        late_time, late_mv = window_transition(table, vdd, bit, "late_window", inputs)
        figures[f"trip_early_{name}_mv"] = early_mv - ideal_mv
        figures[f"trip_late_{name}_mv"] = late_mv - ideal_mv
        early.append(early_mv)
        late.append(late_mv)
        intervals.append(late_time - early_time)
    figures["shift_mv"] = measure.shift_mv(early, late)
    figures["interval_us"] = 1e6 * min(intervals)
    return figures


STEP_CHANNELS = (("d0", ("vinp0", "vinm0"), -150.0), ("d3", ("vinp3", "vinm3"), 0.0), ("d6", ("vinp6", "vinm6"), 150.0))
STEP_COLUMNS = ("clk", "check", *(column for bit, inputs, _ in STEP_CHANNELS for column in (bit, *inputs)))
STEP_CHECKS = 6


def step(folder, vdd):
    table = measure.read_table(folder / "step.txt", STEP_COLUMNS)
    wrong = checked = 0
    for bit, inputs, ideal_mv in STEP_CHANNELS:
        vin_mv, bits = measure.samples(table, vdd, bits=(bit,), valid="check", inputs=inputs)
        count, errors = measure.wrong_decisions(vin_mv, bits[:, 0], ideal_mv)
        if count != STEP_CHECKS:
            raise measure.MeasureError(f"{bit}: {count} checked decisions, expected {STEP_CHECKS}")
        checked += count
        wrong += errors
    return {"wrong_decisions": wrong, "checked_decisions": checked}


BENCHES = {"ramp": ramp, "sine": sine, "ready": ready, "startup": startup, "trip": trip,
           "offset_before": offset_before, "hold": hold, "step": step}


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise measure.MeasureError(f"{name} is not set")
    return value


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m culflash.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2

    # compute every figure before printing any, so a failure prints none
    bench = argv[0]
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        vdd = float(environment("SIGNOFF_VDD"))
        figures = BENCHES[bench](folder, vdd)
    except (measure.MeasureError, ValueError, OSError) as error:
        print(f"post {bench}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
