import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from culflash import measure, offset
from culflash.post import RAMP_COLUMNS
from model import equations

PLOTS = ("transfer", "trips", "linearity", "spectrum")
TRIP_CORNERS = ("ss_cold", "ff_hot")
TRIP_CHANNELS = (("+3", "trip_p150_mv"), ("-3", "trip_m150_mv"))
SAMPLES = 30
LEVELS = len(equations.CHANNELS)
SAMPLE_RATE_MHZ = 250.0

DECK_VDD = re.compile(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", re.I | re.M)

MODEL_COUNTS = ("converters", "mismatch_seeds", "sndr_cycles", "sndr_points")
MODEL_KEYS = (
    *(f"{name}_{k}" for name in ("inl_mean_lsb", "inl_sigma_lsb", "model_level_mv") for k in range(LEVELS)),
    *(f"{name}_{code}" for name in ("dnl_mean_lsb", "dnl_sigma_lsb") for code in range(1, LEVELS)),
    "sndr_amplitude_mv", "input_noise_mv", *MODEL_COUNTS,
)

SIZE_IN = (6.0, 3.6)
DPI = 100


class FigureError(Exception):
    pass


# RUN FOLDERS

def deck_vdd(folder):
    path = folder / "run.sp"
    if not path.is_file():
        raise FigureError(f"{folder}: no run.sp to read vdd from")
    found = set(DECK_VDD.findall(path.read_text(errors="replace")))
    if not found:
        raise FigureError(f"{path}: no line '.param vdd='")

    # signoff repeats the corner's parameters after the deck's own, so equal lines are expected
    if len(found) > 1:
        raise FigureError(f"{path}: lines '.param vdd=' disagree: {', '.join(sorted(found))}")
    text = found.pop()
    try:
        return float(text)
    except ValueError:
        raise FigureError(f"{path}: vdd '{text}' is not a number") from None


def read_ramp(run):
    """Input in mV and bits of each valid sample of the ramp at tt, read as culflash.plot reads them."""
    folder = Path(run) / "spec" / "ramp" / "tt"
    table = measure.read_table(folder / "ramp.txt", RAMP_COLUMNS)
    return measure.samples(table, deck_vdd(folder))


def post_figures(path):
    """Every figure of a post.log, where each line must read 'name = number'."""
    if not path.is_file():
        raise FigureError(f"{path}: no such file")
    try:
        return offset.figures(path)
    except offset.RunError as error:
        raise FigureError(str(error)) from None


def sample_trips(bench, corner):
    """Trip less ideal threshold in mV of channels +3 and -3, by channel, in the order of samples 1 to 30."""
    if not bench.is_dir():
        raise FigureError(f"{bench}: no such folder")
    folders = {}
    for folder in bench.iterdir():
        match = re.fullmatch(rf"{corner}_sample_(\d+)", folder.name)
        if match:
            folders[int(match.group(1))] = folder
    expected = set(range(1, SAMPLES + 1))
    missing = sorted(expected - set(folders))
    extra = sorted(set(folders) - expected)
    if missing or extra:
        raise FigureError(f"{bench}: {corner} samples missing {missing} and beyond 1 to {SAMPLES} {extra}")

    trips = {channel: [] for channel, _ in TRIP_CHANNELS}
    for number in sorted(folders):
        path = folders[number] / "post.log"
        printed = post_figures(path)
        for channel, name in TRIP_CHANNELS:
            if name not in printed:
                raise FigureError(f"{path}: no {name}")
            trips[channel].append(printed[name])
    return {channel: np.array(values) for channel, values in trips.items()}


def read_trips(run, before=None):
    """{corner: {(channel, phase): trips}}, after calibration from the trip runs, before from make offset's runs."""
    trips = {}
    for corner in TRIP_CORNERS:
        groups = {}
        if before is not None:
            # make offset's reader marks a trip beyond its +-200 mV sweep as None, shown here as NaN
            try:
                samples = [offset.sample_trips(folder) for folder in offset.sample_folders(Path(before), corner)]
            except offset.RunError as error:
                raise FigureError(str(error)) from None
            for channel, _ in TRIP_CHANNELS:
                values = [sample[channel] for sample in samples]
                groups[(channel, "before")] = np.array([np.nan if value is None else value for value in values])
        found = sample_trips(Path(run) / "spec" / "trip", corner)
        groups.update({(channel, "after"): values for channel, values in found.items()})
        trips[corner] = groups
    return trips


def sigma(values):
    # one degree of freedom taken by the mean, as in signoff's sigma rows
    return float(np.std(values, ddof=1))


def legend(channel, phase, values):
    inside = values[np.isfinite(values)]
    outside = len(values) - len(inside)
    if outside:
        return f"{channel} {phase}, {outside} beyond 200 mV"
    return f"{channel} {phase}, σ {sigma(inside):.2f} mV"


def read_model(run):
    path = Path(run) / "spec" / "model" / "tt" / "model.json"
    if not path.is_file():
        raise FigureError(f"{path}: no such file")
    try:
        model = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FigureError(f"{path}: not JSON: {error}") from None
    if not isinstance(model, dict):
        raise FigureError(f"{path}: not a JSON object")

    missing = [key for key in MODEL_KEYS if key not in model]
    if missing:
        raise FigureError(f"{path}: missing key {', '.join(missing)}")
    values = {}
    for key in MODEL_KEYS:
        value = model[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FigureError(f"{path}: {key} is {value!r}, not a finite number")
        if key in MODEL_COUNTS:
            if value != int(value):
                raise FigureError(f"{path}: {key} is {value}, not a whole number")
            value = int(value)
        values[key] = value
    return values


def model_series(model, name, keys):
    return np.array([model[f"{name}_{key}"] for key in keys])


# SPECTRUM

def spectrum(levels_mv, amplitude_mv, cycles, points, noise_mv, rng):
    """One-sided power of each bin of the reconstructed sine, quantised and rebuilt as equations.sndr_db does."""
    levels_mv = equations.check_levels(levels_mv)
    phase = 2 * np.pi * cycles * np.arange(points) / points
    vin_mv = amplitude_mv * np.sin(phase)
    noise = rng.normal(0.0, noise_mv, size=(points, len(levels_mv))) if noise_mv > 0 else 0.0
    codes = np.sum(vin_mv[:, None] + noise > levels_mv[None, :], axis=1)
    output_mv = equations.LSB_MV * codes - equations.END_CODE_MV

    power = np.abs(np.fft.rfft(output_mv)) ** 2
    power[1:points // 2] *= 2
    return power


def spectrum_sndr_db(power, cycles):
    signal = power[cycles]
    rest = np.sum(power[1:]) - signal
    if rest <= 0:
        raise FigureError("no noise or distortion in the record")
    return float(10 * np.log10(signal / rest))


def model_spectrum(model):
    """Spectrum and SNDR of the sine at the model's nominal levels and input noise, with the model's noise seed."""
    levels_mv = model_series(model, "model_level_mv", range(LEVELS))
    inputs = (levels_mv, model["sndr_amplitude_mv"], model["sndr_cycles"], model["sndr_points"],
              model["input_noise_mv"])

    # sndr_db checks the record's inputs and gives the figure. The spectrum repeats its
    # quantisation, so we stop if the two disagree, which means equations.py has changed.
    sndr = equations.sndr_db(*inputs, np.random.default_rng(equations.NOISE_SEED))
    power = spectrum(*inputs, np.random.default_rng(equations.NOISE_SEED))
    if not math.isclose(spectrum_sndr_db(power, model["sndr_cycles"]), sndr, abs_tol=1e-9):
        raise FigureError("the spectrum's SNDR differs from equations.sndr_db; spectrum() no longer matches it")
    return power, sndr


# PLOTS

def new_figure(columns=1, sharey=False):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, columns, figsize=SIZE_IN, dpi=DPI, sharey=sharey)
    return figure, axes


def save(figure, path, source):
    import matplotlib.pyplot as plt

    figure.savefig(path, metadata={"Software": "culflash/figures.py", "Source": str(source)})
    plt.close(figure)
    return path


def draw_transfer(ramp, output, source):
    vin_mv, bits = ramp
    figure, axes = new_figure()
    for k in range(bits.shape[1]):
        axes.axvline(measure.ideal_level_mv(k), color="0.8", linewidth=0.8,
                     label="ideal thresholds" if k == 0 else None)
    axes.step(vin_mv, bits.sum(axis=1), where="post", linewidth=1.2, label="code")
    axes.set_xlabel("vinp - vinm at the sampling edge (mV)")
    axes.set_ylabel("thermometer code")
    axes.set_title("Ramp codes at tt, extracted channel", fontsize=10)
    axes.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    return save(figure, Path(output) / "transfer.png", source)


def draw_trips(trips, output, source):
    figure, axes = new_figure(len(TRIP_CORNERS), sharey=True)
    colours = {("+3", "before"): "#e6a65d", ("+3", "after"): "#1f6fb4",
               ("-3", "before"): "#c44e52", ("-3", "after"): "#55a868"}
    for panel, corner in zip(axes, TRIP_CORNERS):
        groups = trips[corner]
        order = [(channel, phase) for channel, _ in TRIP_CHANNELS for phase in ("before", "after")
                 if (channel, phase) in groups]
        for position, group in enumerate(order):
            values = groups[group]
            # spread in sample order, so that the plot is the same on every run
            spread = position + np.linspace(-0.25, 0.25, len(values))
            channel, phase = group
            panel.plot(spread, values, "o", markersize=3, color=colours[group], label=legend(channel, phase, values))
        panel.axhline(0.0, color="0.6", linewidth=0.8)
        panel.set_xticks(range(len(order)))
        panel.set_xticklabels([f"{channel}\n{phase}" for channel, phase in order], fontsize=8)
        panel.set_title(corner, fontsize=9)
        panel.legend(fontsize=7, loc="best")
    # Before calibration the trips reach 180 mV and after it a few mV, so the axis is linear
    # within 5 mV only.
    if "before" in {phase for groups in trips.values() for _, phase in groups}:
        axes[0].set_yscale("symlog", linthresh=5.0)
    axes[0].set_ylabel("trip less ideal threshold (mV)")
    phases = {phase for groups in trips.values() for _, phase in groups}
    calibration = "before and after calibration" if "before" in phases else "after calibration"
    figure.suptitle(f"Trips of channels +3 and -3 {calibration}\n"
                    f"{SAMPLES} mismatch samples a corner, extracted channel", fontsize=10)
    figure.tight_layout()
    return save(figure, Path(output) / "trips.png", source)


def draw_linearity(model, output, source):
    figure, (inl_axes, dnl_axes) = new_figure(2)
    levels = range(LEVELS)
    codes = range(1, LEVELS)
    inl_axes.errorbar(levels, model_series(model, "inl_mean_lsb", levels),
                      yerr=model_series(model, "inl_sigma_lsb", levels), fmt="o", capsize=3)
    dnl_axes.errorbar(codes, model_series(model, "dnl_mean_lsb", codes),
                      yerr=model_series(model, "dnl_sigma_lsb", codes), fmt="o", capsize=3, color="#c44e52")
    for axes, label, ticks in ((inl_axes, "INL (LSB)", levels), (dnl_axes, "DNL (LSB)", codes)):
        axes.axhline(0.0, color="0.6", linewidth=0.8)
        axes.set_ylabel(label)
        axes.set_xticks(list(ticks))
    inl_axes.set_xlabel("transition k")
    dnl_axes.set_xlabel("code")
    figure.suptitle(f"INL and DNL at tt, model: mean and ±1 σ of {model['converters']} drawn converters\n"
                    f"(spread from {model['mismatch_seeds']} mismatch seeds)", fontsize=10)
    figure.tight_layout()
    return save(figure, Path(output) / "linearity.png", source)


def draw_spectrum(model, output, source):
    power, sndr = model_spectrum(model)
    cycles, points = model["sndr_cycles"], model["sndr_points"]
    relative_db = 10 * np.log10(np.maximum(power[1:], 1e-30) / power[cycles])
    frequency_mhz = SAMPLE_RATE_MHZ * np.arange(1, len(power)) / points

    figure, axes = new_figure()
    axes.plot(frequency_mhz, relative_db, linewidth=0.5)
    axes.plot(frequency_mhz[cycles - 1], 0.0, "o", markersize=4, color="#c44e52", label="signal")
    axes.set_ylim(max(relative_db.min(), -120.0) - 5, 5)
    axes.set_xlim(0, SAMPLE_RATE_MHZ / 2)
    axes.set_xlabel("frequency at 250 MS/s (MHz)")
    axes.set_ylabel("power relative to the signal (dB)")
    axes.set_title(f"Sine of {model['sndr_amplitude_mv']:g} mV, {cycles} cycles in {points} samples, "
                   f"model at tt\nnominal levels and {model['input_noise_mv']:.2f} mV input noise: "
                   f"SNDR {sndr:.2f} dB", fontsize=9)
    axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    return save(figure, Path(output) / "spectrum.png", source)


# MAIN

def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m culflash.figures",
                                     description="Datasheet plots from the run folders of a full sign-off run.")
    parser.add_argument("run", type=Path, help="folder of signoff run signoff/culflash.toml")
    parser.add_argument("output", type=Path, help="folder for the PNG files")
    parser.add_argument("--before", type=Path, help="make offset's folder, for the trips before calibration")
    parser.add_argument("--only", action="append", choices=PLOTS, help="draw this plot alone; may repeat")
    arguments = parser.parse_args(argv)
    plots = arguments.only or PLOTS

    if "trips" in plots and arguments.before is None:
        print("trips.png: no --before folder, so the offsets before calibration are left out "
              "and it shows the trips after calibration alone")

    # read every input before drawing any plot, so a failure writes none
    try:
        inputs = {}
        if "transfer" in plots:
            inputs["transfer"] = read_ramp(arguments.run)
        if "trips" in plots:
            inputs["trips"] = read_trips(arguments.run, arguments.before)
        if "linearity" in plots or "spectrum" in plots:
            model = read_model(arguments.run)
            inputs["linearity"] = inputs["spectrum"] = model

        arguments.output.mkdir(parents=True, exist_ok=True)
        draw = {"transfer": draw_transfer, "trips": draw_trips, "linearity": draw_linearity,
                "spectrum": draw_spectrum}
        sources = {name: arguments.run for name in plots}
        if arguments.before is not None:
            sources["trips"] = f"{arguments.run} and {arguments.before}"
        for name in plots:
            print(draw[name](inputs[name], arguments.output, sources[name]))
    except (FigureError, measure.MeasureError, equations.ModelError, OSError) as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
