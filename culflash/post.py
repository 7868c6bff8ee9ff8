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


TRIP_COLUMNS = ("clk", "vinp", "vinm", "d0", "d6")


def window_trip(table, vdd, bit, window, ideal_mv):
    vin_mv, bits = measure.samples(table, vdd, bits=(bit,), valid=window)
    return measure.trip_mv(vin_mv, bits[:, 0], ideal_mv)


def trip(folder, vdd):
    table = measure.read_table(folder / "trip.txt", TRIP_COLUMNS + ("window_p150", "window_m150"))
    return {"trip_p150_mv": window_trip(table, vdd, "d6", "window_p150", 150.0),
            "trip_m150_mv": window_trip(table, vdd, "d0", "window_m150", -150.0)}


def hold(folder, vdd):
    windows = ("early_p150", "early_m150", "late_p150", "late_m150")
    table = measure.read_table(folder / "hold.txt", TRIP_COLUMNS + windows)
    early = [window_trip(table, vdd, "d6", "early_p150", 150.0),
             window_trip(table, vdd, "d0", "early_m150", -150.0)]
    late = [window_trip(table, vdd, "d6", "late_p150", 150.0),
            window_trip(table, vdd, "d0", "late_m150", -150.0)]
    return {"trip_early_p150_mv": early[0], "trip_early_m150_mv": early[1],
            "trip_late_p150_mv": late[0], "trip_late_m150_mv": late[1],
            "shift_mv": measure.shift_mv(early, late)}


BENCHES = {"ramp": ramp, "sine": sine, "ready": ready, "startup": startup, "trip": trip, "hold": hold}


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
