from pathlib import Path

import numpy as np

LSB_MV = 50.0
BITS = tuple(f"d{k}" for k in range(7))
CHANNELS = 7


class MeasureError(Exception):
    pass


# TABLES

def vector_name(header_name):
    # wrdata names a node voltage v(node); the tables use the bare node name.
    name = header_name.lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def read_table(path, columns=()):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].strip():
        raise MeasureError(f"{path}: empty file or no header line")

    names = [vector_name(field) for field in lines[0].split()]
    if names[0] != "time":
        raise MeasureError(f"{path}: first column is {names[0]}, not time")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column name in {' '.join(names)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(np.isfinite(row)):
            raise MeasureError(f"{path}:{number}: non-finite value in '{line.strip()}'")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path}: header line only, no data")

    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    table = {name: data[:, i] for i, name in enumerate(names)}

    missing = [name for name in columns if name not in table]
    if missing:
        raise MeasureError(f"{path}: missing column {', '.join(missing)}")
    return table


# WAVEFORMS

def rising_edges(t, v, level):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    below = v[:-1] < level
    above = v[1:] >= level
    i = np.nonzero(below & above)[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def falling_edges(t, v, level):
    return rising_edges(t, -np.asarray(v, dtype=float), -level)


def value_at(t, v, times):
    t = np.asarray(t, dtype=float)
    times = np.asarray(times, dtype=float)
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise MeasureError("a requested time lies outside the record")
    return np.interp(times, t, v)


def clock_edges(table, vdd):
    edges = rising_edges(table["time"], table["clk"], vdd / 2)
    if edges.size < 2:
        raise MeasureError("fewer than two rising clock edges in the record")
    return edges


# SAMPLES

def samples(table, vdd, bits=BITS, valid="ready", inputs=("vinp", "vinm")):
    """Input at edge n in mV and the bits read at edge n + 1, for samples with valid high at n + 1."""
    return timed_samples(table, vdd, bits, valid, inputs)[1:]


def timed_samples(table, vdd, bits=BITS, valid="ready", inputs=("vinp", "vinm")):
    """As samples, with the time of each sample's own edge n first."""
    t = table["time"]
    edges = clock_edges(table, vdd)
    sample_edges = edges[:-1]
    read_edges = edges[1:]

    plus, minus = inputs
    vin_mv = 1e3 * (value_at(t, table[plus], sample_edges) - value_at(t, table[minus], sample_edges))
    levels = np.column_stack([value_at(t, table[name], read_edges) for name in bits])
    ready = value_at(t, table[valid], read_edges) > vdd / 2

    if not ready.any():
        raise MeasureError(f"no sample has {valid} high")
    return sample_edges[ready], vin_mv[ready], levels[ready] > vdd / 2


# TRANSITIONS

def ideal_level_mv(k):
    return LSB_MV * (k - 3)


def transition_level(vin_mv, bit):
    """Midway between the last sample with the bit low and the first with it high, in record order."""
    low = np.nonzero(~bit)[0]
    high = np.nonzero(bit)[0]
    if low.size == 0 or high.size == 0:
        raise MeasureError("transition not crossed in the record")
    return (vin_mv[low[-1]] + vin_mv[high[0]]) / 2


def transition_time(times, bit):
    """Midway between the edges of the samples that transition_level pairs."""
    low = np.nonzero(~bit)[0]
    high = np.nonzero(bit)[0]
    if low.size == 0 or high.size == 0:
        raise MeasureError("transition not crossed in the record")
    return float((times[low[-1]] + times[high[0]]) / 2)


def transition_levels(vin_mv, bits):
    levels = []
    for k in range(bits.shape[1]):
        try:
            levels.append(transition_level(vin_mv, bits[:, k]))
        except MeasureError:
            raise MeasureError(f"transition of d{k} not crossed in the record") from None
    return np.array(levels)


def transition_error_lsb(vin_mv, bits):
    levels = transition_levels(vin_mv, bits)
    ideal = np.array([ideal_level_mv(k) for k in range(len(levels))])
    return float(np.max(np.abs(levels - ideal)) / LSB_MV), levels


def asymmetry_mv(upper_mv, lower_mv):
    """How far a pair of transitions at +x and -x sits off zero, as their sum."""
    return float(upper_mv + lower_mv)


def trip_mv(vin_mv, bit, ideal_mv):
    return float(transition_level(vin_mv, bit) - ideal_mv)


def wrong_decisions(vin_mv, bit, ideal_mv, margin_mv=20.0):
    """Checked decisions and those that disagree with the ideal threshold; every input must lie clear of it."""
    vin_mv = np.asarray(vin_mv, dtype=float)
    bit = np.asarray(bit, dtype=bool)
    if vin_mv.size == 0:
        raise MeasureError("no checked decision")
    close = np.abs(vin_mv - ideal_mv) < margin_mv
    if close.any():
        raise MeasureError(f"checked input {vin_mv[close][0]:.1f} mV lies within {margin_mv:g} mV of {ideal_mv:g} mV")
    return int(vin_mv.size), int(np.count_nonzero(bit != (vin_mv > ideal_mv)))


def shift_mv(early_mv, late_mv):
    """Largest magnitude of a channel's trip change between two measurements."""
    early_mv = np.asarray(early_mv, dtype=float)
    late_mv = np.asarray(late_mv, dtype=float)
    if early_mv.size == 0 or early_mv.shape != late_mv.shape:
        raise MeasureError("early and late trips do not pair up")
    return float(np.max(np.abs(late_mv - early_mv)))


# CODES

def code_error_lsb(vin_mv, bits):
    bits = np.asarray(bits, dtype=bool)
    if bits.shape[0] == 0:
        raise MeasureError("no samples")
    codes = bits.sum(axis=1)
    thermometer = np.all(bits[:, :-1] >= bits[:, 1:], axis=1)

    lower = np.where(codes == 0, -np.inf, LSB_MV * (codes - 4))
    upper = np.where(codes == bits.shape[1], np.inf, LSB_MV * (codes - 3))
    distance = np.maximum.reduce([np.zeros_like(vin_mv), lower - vin_mv, vin_mv - upper]) / LSB_MV
    distance = np.where(thermometer, distance, 1.0)
    return float(distance.max())


# START-UP AND CALIBRATION

def first_rise(t, v, level, after=None, name="signal"):
    edges = rising_edges(t, v, level)
    if after is not None:
        edges = edges[edges > after]
    if edges.size == 0:
        raise MeasureError(f"{name} never rises")
    return edges[0]


def ready_ns(table, vdd):
    t = table["time"]
    en_rise = first_rise(t, table["en"], vdd / 2, name="en")
    ready_rise = first_rise(t, table["ready"], vdd / 2, after=en_rise, name="ready after en")
    return float(1e9 * (ready_rise - en_rise))


def hold_columns(channels=range(CHANNELS)):
    return [f"{prefix}{channel}" for prefix in ("cos", "ccm") for channel in channels]


def settle_mv(table, vdd, columns=None):
    """Largest change of any C_os or C_cm between the edges ten cycles and one cycle before cal_loop falls."""
    if columns is None:
        columns = hold_columns()
    t = table["time"]
    falls = falling_edges(t, table["cal_loop"], vdd / 2)
    if falls.size == 0:
        raise MeasureError("cal_loop never falls")

    # cal_loop is registered, so the edge that launched its fall is the last clock edge before it
    edges = clock_edges(table, vdd)
    launch = np.nonzero(edges < falls[-1])[0]
    if launch.size == 0 or launch[-1] < 10:
        raise MeasureError("fewer than ten clock edges before cal_loop falls")
    window = edges[[launch[-1] - 10, launch[-1] - 1]]

    changes = []
    for name in columns:
        if name not in table:
            raise MeasureError(f"no column {name} for the settling")
        start, end = value_at(t, table[name], window)
        changes.append(abs(end - start))
    if not changes:
        raise MeasureError("no hold node for the settling")
    return float(1e3 * max(changes))


def start_ns(t, en, signal, vdd, band=0.1):
    """From en rising until signal enters, and stays within, band of its value at the end of the record."""
    t = np.asarray(t, dtype=float)
    signal = np.asarray(signal, dtype=float)
    en_rise = first_rise(t, en, vdd / 2, name="en")

    # a reference that never started settles too, at its off level
    final = signal[-1]
    off_level = np.max(np.abs(signal[t < en_rise]), initial=0.0)
    if abs(final) <= 10 * off_level or final == 0:
        raise MeasureError("settled value is not above ten times the level before en rose")
    limit = band * abs(final)
    outside = np.nonzero(np.abs(signal - final) > limit)[0]
    if outside.size == 0 or t[outside[-1]] < en_rise:
        raise MeasureError("signal already settled before en rose")

    # interpolate the last entry into the band
    i = outside[-1]
    boundary = final + limit if signal[i] > final else final - limit
    entry = t[i] + (boundary - signal[i]) * (t[i + 1] - t[i]) / (signal[i + 1] - signal[i])
    return float(1e9 * (entry - en_rise))
