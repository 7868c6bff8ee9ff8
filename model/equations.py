import math
from dataclasses import dataclass, fields, replace

import numpy as np

LSB_MV = 50.0
CHANNELS = tuple(range(-3, 4))
END_CODE_MV = 175.0
MINIMUM_CONVERTERS = 1000
MINIMUM_POINTS = 4096
SINE_AMPLITUDE_MV = 190.0
SINE_CYCLES = 1021
SINE_POINTS = 8192
DRAW_SEED = 1
NOISE_SEED = 2
BOLTZMANN = 1.380649e-23

RANDOM_TERMS = ("gain", "gain_cos", "a1_offset_mv", "latch_offset_mv", "offset_before_mv", "threshold_mv")


class ModelError(Exception):
    pass


def ideal_threshold_mv(j):
    return LSB_MV * j


# CHANNEL TERMS

@dataclass(frozen=True)
class ChannelTerms:
    threshold_mv: float      # ladder's differential threshold
    gain: float              # preamplifier, both pairs steered by the threshold
    gain_cos: float          # from C_os to op - om
    a1_offset_mv: float      # op - om at which A1 balances
    latch_offset_mv: float   # op - om at which the latch flips
    offset_before_mv: float  # input-referred, hold nodes at their preset
    open_step_mv: float = 0.0
    aux_change_mv: float = 0.0
    droop_mv: float = 0.0

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
                raise ModelError(f"{field.name} is {value!r}, not a number")
            if not math.isfinite(value):
                raise ModelError(f"{field.name} is {value}")
        if self.gain <= 0:
            raise ModelError(f"preamplifier gain {self.gain} is not positive")


def trip_mv(terms, noise_mv=0.0):
    """Trip point after calibration; noise_mv is one draw of v_noise."""
    hold_mv = terms.open_step_mv - terms.aux_change_mv + terms.droop_mv
    output_mv = terms.latch_offset_mv - terms.a1_offset_mv - terms.gain_cos * hold_mv
    return terms.threshold_mv + output_mv / terms.gain + noise_mv


def trip_before_mv(terms):
    return terms.threshold_mv + terms.offset_before_mv + terms.latch_offset_mv / terms.gain


def check_channels(terms_by_channel):
    keys = set(terms_by_channel)
    missing = [j for j in CHANNELS if j not in keys]
    extra = sorted(keys - set(CHANNELS), key=str)
    if missing:
        raise ModelError(f"no terms for channel {', '.join(str(j) for j in missing)}")
    if extra:
        raise ModelError(f"unknown channel {', '.join(str(j) for j in extra)}")


def levels(terms_by_channel, calibrated=True):
    """Transition levels in mV, in order j = -3..3."""
    check_channels(terms_by_channel)
    trip = trip_mv if calibrated else trip_before_mv
    return np.array([trip(terms_by_channel[j]) for j in CHANNELS])


def zeroed(terms_by_channel):
    check_channels(terms_by_channel)
    return {
        j: replace(
            terms_by_channel[j],
            threshold_mv=ideal_threshold_mv(j),
            a1_offset_mv=0.0,
            latch_offset_mv=0.0,
            offset_before_mv=0.0,
            open_step_mv=0.0,
            aux_change_mv=0.0,
            droop_mv=0.0,
        )
        for j in CHANNELS
    }


def seed_terms(seed, systematic=None):
    """One seed's measured terms, {name: {j: value}}, with optional open_step_mv, aux_change_mv and droop_mv alike."""
    systematic = systematic or {}
    per_channel = {}
    for j in CHANNELS:
        values = {name: channel_value(seed, name, j) for name in RANDOM_TERMS}
        values.update({name: channel_value(systematic, name, j) for name in systematic})
        per_channel[j] = ChannelTerms(**values)
    return per_channel


def channel_value(measured, name, j):
    if name not in measured:
        raise ModelError(f"no {name} in the measured terms")
    if j not in measured[name]:
        raise ModelError(f"no {name} for channel {j}")
    return measured[name][j]


# MISMATCH

@dataclass(frozen=True)
class Spread:
    seeds: int
    mean: dict    # {name: {j: mean over seeds}}
    sigma: dict   # {name: pooled sigma}

    @classmethod
    def from_seeds(cls, seeds):
        """seeds is a list with one {name: {j: value}} per mismatch seed."""
        if len(seeds) < 2:
            raise ModelError(f"{len(seeds)} seeds, at least 2 needed for a sigma")

        values = {name: np.empty((len(seeds), len(CHANNELS))) for name in RANDOM_TERMS}
        for number, seed in enumerate(seeds):
            for name in RANDOM_TERMS:
                for column, j in enumerate(CHANNELS):
                    try:
                        value = float(channel_value(seed, name, j))
                    except (TypeError, ValueError):
                        raise ModelError(f"seed {number}: {name} of channel {j} is not a number") from None
                    except ModelError as error:
                        raise ModelError(f"seed {number}: {error}") from None
                    if not math.isfinite(value):
                        raise ModelError(f"seed {number}: {name} of channel {j} is {value}")
                    values[name][number, column] = value

        # The channels are alike by design, so one sigma serves them all.
        # Pooling 30 seeds x 7 channels gives 203 degrees of freedom instead of 29 for a channel alone.
        mean = {}
        sigma = {}
        for name, table in values.items():
            channel_mean = table.mean(axis=0)
            deviation = table - channel_mean
            freedom = table.size - table.shape[1]
            mean[name] = dict(zip(CHANNELS, channel_mean.tolist()))
            sigma[name] = float(np.sqrt(np.sum(deviation ** 2) / freedom))
        return cls(seeds=len(seeds), mean=mean, sigma=sigma)


def draw(nominal_terms, spread, rng, count):
    """count converters, each {j: ChannelTerms}, with the random terms drawn about the nominal ones."""
    check_channels(nominal_terms)
    if count < 1:
        raise ModelError(f"{count} converters requested")

    # Each channel's mean over the seeds is its systematic part, already in the nominal terms.
    # The ladder's taps share segments, so their errors correlate and grow with |j|. We still
    # draw them alike and independently, because a few tenths of a mV is small beside the latch.
    deviations = {
        name: rng.normal(0.0, spread.sigma[name], size=(count, len(CHANNELS)))
        for name in RANDOM_TERMS
    }
    converters = []
    for n in range(count):
        converter = {}
        for column, j in enumerate(CHANNELS):
            nominal = nominal_terms[j]
            drawn = {name: getattr(nominal, name) + deviations[name][n, column] for name in RANDOM_TERMS}
            converter[j] = replace(nominal, **drawn)
        converters.append(converter)
    return converters


def converter_levels(converters, calibrated=True):
    return np.array([levels(converter, calibrated) for converter in converters])


# LINEARITY

def check_levels(levels_mv):
    levels_mv = np.asarray(levels_mv, dtype=float)
    if levels_mv.shape != (len(CHANNELS),):
        raise ModelError(f"{levels_mv.size} levels, expected {len(CHANNELS)}")
    if not np.all(np.isfinite(levels_mv)):
        raise ModelError("a level is not finite")
    if np.any(np.diff(levels_mv) < 0):
        raise ModelError("levels are not in rising order")
    return levels_mv


def ideal_levels_mv():
    return np.array([ideal_threshold_mv(j) for j in CHANNELS])


def inl_lsb(levels_mv):
    """INL of transitions k = 0..6 against the ideal 50(k - 3) mV, endpoint-free."""
    return (check_levels(levels_mv) - ideal_levels_mv()) / LSB_MV


def dnl_lsb(levels_mv):
    """DNL of the six inner codes 1..6."""
    return np.diff(check_levels(levels_mv)) / LSB_MV - 1.0


def linearity(level_sets):
    """Worst |INL| and |DNL| of each converter, their median and 99th percentile, and the per-code mean and sigma."""
    level_sets = np.asarray(level_sets, dtype=float)
    if level_sets.ndim != 2 or level_sets.shape[0] < MINIMUM_CONVERTERS:
        raise ModelError(f"{len(level_sets)} converters, at least {MINIMUM_CONVERTERS} needed")

    inl = np.array([inl_lsb(row) for row in level_sets])
    dnl = np.array([dnl_lsb(row) for row in level_sets])
    worst_inl = np.max(np.abs(inl), axis=1)
    worst_dnl = np.max(np.abs(dnl), axis=1)

    return {
        "worst_inl_lsb": worst_inl,
        "worst_dnl_lsb": worst_dnl,
        "inl_worst_median_lsb": float(np.median(worst_inl)),
        "inl_worst_p99_lsb": float(np.percentile(worst_inl, 99)),
        "dnl_worst_median_lsb": float(np.median(worst_dnl)),
        "dnl_worst_p99_lsb": float(np.percentile(worst_dnl, 99)),
        "inl_mean_lsb": inl.mean(axis=0),
        "inl_sigma_lsb": inl.std(axis=0, ddof=1),
        "dnl_mean_lsb": dnl.mean(axis=0),
        "dnl_sigma_lsb": dnl.std(axis=0, ddof=1),
    }


# SNDR

def sndr_db(levels_mv, amplitude_mv, cycles, points, noise_mv, rng):
    levels_mv = check_levels(levels_mv)
    if points < MINIMUM_POINTS or points & (points - 1):
        raise ModelError(f"{points} points, expected a power of two of at least {MINIMUM_POINTS}")
    if not 0 < cycles < points // 2 or math.gcd(cycles, points) != 1:
        raise ModelError(f"{cycles} cycles in {points} points is not coherent")
    if amplitude_mv <= 0:
        raise ModelError(f"amplitude {amplitude_mv} mV")
    if noise_mv < 0:
        raise ModelError(f"noise sigma {noise_mv} mV")
    if noise_mv > 0 and rng is None:
        raise ModelError("noise without a random generator")

    # QUANTISE
    # Each channel has its own noise, so a draw per channel and sample, and the code counts the ones.
    phase = 2 * np.pi * cycles * np.arange(points) / points
    vin_mv = amplitude_mv * np.sin(phase)
    noise = rng.normal(0.0, noise_mv, size=(points, len(levels_mv))) if noise_mv > 0 else 0.0
    codes = np.sum(vin_mv[:, None] + noise > levels_mv[None, :], axis=1)

    # RECONSTRUCT
    # Code c sits at 50c - 175 mV, the middle of its ideal interval, and the end codes at ±175 mV.
    output_mv = LSB_MV * codes - END_CODE_MV

    # SPECTRUM
    power = np.abs(np.fft.rfft(output_mv)) ** 2
    power[1:points // 2] *= 2
    signal = power[cycles]
    rest = np.sum(power[1:]) - signal
    if rest <= 0:
        raise ModelError("no noise or distortion in the record")
    return float(10 * np.log10(signal / rest))


def sndr_over_draws(level_sets, noise_mv, rng, amplitude_mv=SINE_AMPLITUDE_MV, cycles=SINE_CYCLES, points=SINE_POINTS):
    """Median SNDR over drawn converters; 190 mV is the largest sine that the sine bench applies."""
    level_sets = np.asarray(level_sets, dtype=float)
    if level_sets.ndim != 2 or level_sets.shape[0] == 0:
        raise ModelError("no converters")
    values = [sndr_db(row, amplitude_mv, cycles, points, noise_mv, rng) for row in level_sets]
    return float(np.median(values))


# NOISE

def latch_noise_estimate_uv(capacitance_f, gm_s, integration_time_s, temperature_k, gamma=1.0):
    """Noise sigma of a StrongARM latch referred to its own input, in µV.

    capacitance_f is each integrating node and gm_s each input device's mean gm while the nodes integrate.
    """
    # An estimate, not a simulation, because ngspice has no periodic noise analysis.
    # Form used: the pair's white drain noise 4 k T gamma gm integrated on the two nodes for t,
    # and each node's reset kT/C, both referred to the input by the integration gain gm t / C:
    # sigma^2 = 4 k T gamma / (gm t) + 2 k T C / (gm t)^2.
    for name, value in (("capacitance", capacitance_f), ("gm", gm_s),
                        ("integration time", integration_time_s), ("temperature", temperature_k),
                        ("gamma", gamma)):
        if not value > 0:
            raise ModelError(f"{name} {value} is not positive")

    kt = BOLTZMANN * temperature_k
    charge_gain = gm_s * integration_time_s
    variance = 4 * kt * gamma / charge_gain + 2 * kt * capacitance_f / charge_gain ** 2
    return 1e6 * math.sqrt(variance)


def input_noise_mv(preamp_noise_mv, latch_noise_mv, gain):
    """v_noise sigma at the converter's input; the latch's own noise is divided by the preamplifier's gain."""
    if preamp_noise_mv < 0 or latch_noise_mv < 0 or gain <= 0:
        raise ModelError("noise sigma below zero or gain not positive")
    return math.hypot(preamp_noise_mv, latch_noise_mv / gain)


# OFFSETS

def trip_errors_mv(converters, j, calibrated=True):
    trip = trip_mv if calibrated else trip_before_mv
    return np.array([trip(converter[j]) - ideal_threshold_mv(j) for converter in converters])


def trip_error_statistics(converters, j, calibrated=True):
    """Mean and sigma of channel j's trip less its ideal threshold, in mV."""
    if len(converters) < 2:
        raise ModelError(f"{len(converters)} converters, at least 2 needed for a sigma")
    errors = trip_errors_mv(converters, j, calibrated)
    return float(errors.mean()), float(errors.std(ddof=1))


# SUMMARY

def summary(nominal_terms, spread, preamp_noise_mv, latch_noise_mv, count=MINIMUM_CONVERTERS,
            draw_seed=DRAW_SEED, noise_seed=NOISE_SEED):
    """Every model figure as name: number; latch_noise_mv is at the latch's own input."""
    results = {}

    # NOMINAL LEVELS
    for k, level in enumerate(levels(nominal_terms)):
        results[f"level_mv_{k}"] = float(level)
    for k, level in enumerate(levels(nominal_terms, calibrated=False)):
        results[f"level_before_mv_{k}"] = float(level)

    # NOISE
    # The channel with the least gain lets the most latch noise through, so its figure serves all.
    least_gain = min(nominal_terms[j].gain for j in CHANNELS)
    noise_mv = input_noise_mv(preamp_noise_mv, latch_noise_mv, least_gain)
    results["preamp_noise_mv"] = float(preamp_noise_mv)
    results["latch_noise_mv"] = float(latch_noise_mv)
    results["input_noise_mv"] = noise_mv

    # DRAWN CONVERTERS
    converters = draw(nominal_terms, spread, np.random.default_rng(draw_seed), count)
    level_sets = converter_levels(converters)
    results["converters"] = count
    results["mismatch_seeds"] = spread.seeds

    # LINEARITY
    figures = linearity(level_sets)
    for name in ("inl_worst_median_lsb", "inl_worst_p99_lsb", "dnl_worst_median_lsb", "dnl_worst_p99_lsb"):
        results[name] = figures[name]
    for k in range(len(CHANNELS)):
        results[f"inl_mean_lsb_{k}"] = float(figures["inl_mean_lsb"][k])
        results[f"inl_sigma_lsb_{k}"] = float(figures["inl_sigma_lsb"][k])
    for code in range(1, len(CHANNELS)):
        results[f"dnl_mean_lsb_{code}"] = float(figures["dnl_mean_lsb"][code - 1])
        results[f"dnl_sigma_lsb_{code}"] = float(figures["dnl_sigma_lsb"][code - 1])

    # SNDR
    noise_rng = np.random.default_rng(noise_seed)
    results["sndr_db"] = sndr_over_draws(level_sets, noise_mv, noise_rng)
    results["sndr_ideal_db"] = sndr_db(ideal_levels_mv(), SINE_AMPLITUDE_MV, SINE_CYCLES, SINE_POINTS, 0.0, None)
    results["sndr_amplitude_mv"] = SINE_AMPLITUDE_MV
    results["sndr_cycles"] = SINE_CYCLES
    results["sndr_points"] = SINE_POINTS

    # OFFSETS
    for j, label in ((3, "p150"), (-3, "m150")):
        for calibrated, phase in ((False, "before"), (True, "after")):
            mean, sigma = trip_error_statistics(converters, j, calibrated)
            results[f"trip_{phase}_{label}_mean_mv"] = mean
            results[f"trip_{phase}_{label}_sigma_mv"] = sigma
    return results
