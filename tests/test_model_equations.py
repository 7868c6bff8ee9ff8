import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import equations  # noqa: E402
from model.equations import ChannelTerms, ModelError, Spread  # noqa: E402

CHANNELS = equations.CHANNELS
IDEAL = 50.0 * np.arange(-3, 4)


def terms(threshold_mv=150.0, **changes):
    values = dict(threshold_mv=threshold_mv, gain=8.0, gain_cos=0.8, a1_offset_mv=0.0,
                  latch_offset_mv=0.0, offset_before_mv=0.0)
    values.update(changes)
    return ChannelTerms(**values)


def converter(**changes):
    return {j: terms(50.0 * j, **changes) for j in CHANNELS}


def seed(**values):
    measured = {name: {j: 0.0 for j in CHANNELS} for name in equations.RANDOM_TERMS}
    measured["gain"] = {j: 8.0 for j in CHANNELS}
    measured["gain_cos"] = {j: 0.8 for j in CHANNELS}
    measured["threshold_mv"] = {j: 50.0 * j for j in CHANNELS}
    measured.update(values)
    return measured


def spread(**sigma):
    """A 30-seed spread whose pooled sigma of each named term is exactly the given value."""
    seeds = []
    freedom = 30 * 7 - 7
    for n in range(30):
        sign = 1 if n % 2 == 0 else -1
        values = {}
        for name, value in sigma.items():
            step = value * math.sqrt(freedom / (30 * 7))
            base = seed()[name]
            values[name] = {j: base[j] + sign * step for j in CHANNELS}
        seeds.append(seed(**values))
    return Spread.from_seeds(seeds)


# TRIP POINT AFTER CALIBRATION

@pytest.mark.parametrize("change, expected_mv", [
    ({}, 150.0),
    ({"latch_offset_mv": 8.0}, 151.0),
    ({"a1_offset_mv": 8.0}, 149.0),
    ({"latch_offset_mv": 8.0, "a1_offset_mv": 8.0}, 150.0),
    ({"open_step_mv": 10.0}, 149.0),
    ({"aux_change_mv": 10.0}, 151.0),
    ({"droop_mv": 10.0}, 149.0),
    ({"open_step_mv": 10.0, "aux_change_mv": 10.0}, 150.0),
    ({"offset_before_mv": 5.0}, 150.0),
])
def test_trip_known_answers(change, expected_mv):
    assert equations.trip_mv(terms(**change)) == pytest.approx(expected_mv, abs=1e-12)


def test_trip_divides_by_gain_and_adds_noise():
    assert equations.trip_mv(terms(-150.0, latch_offset_mv=8.0, gain=4.0)) == pytest.approx(-148.0)
    assert equations.trip_mv(terms(-150.0, gain_cos=0.4, open_step_mv=10.0)) == pytest.approx(-150.5)
    assert equations.trip_mv(terms(), noise_mv=-0.3) == pytest.approx(149.7)


# TRIP POINT BEFORE CALIBRATION

def test_trip_before_known_answers():
    assert equations.trip_before_mv(terms(offset_before_mv=2.0, latch_offset_mv=8.0)) == pytest.approx(153.0)
    assert equations.trip_before_mv(terms(offset_before_mv=-2.0)) == pytest.approx(148.0)
    held = terms(a1_offset_mv=8.0, open_step_mv=10.0, aux_change_mv=3.0, droop_mv=1.0)
    assert equations.trip_before_mv(held) == pytest.approx(150.0)


# CHANNEL TERMS

@pytest.mark.parametrize("change", [
    {"gain": 0.0},
    {"gain": -8.0},
    {"latch_offset_mv": float("nan")},
    {"a1_offset_mv": float("inf")},
    {"droop_mv": "0.1"},
    {"gain_cos": None},
])
def test_channel_terms_reject_bad_values(change):
    with pytest.raises(ModelError):
        terms(**change)


# LEVELS

def test_levels_run_from_channel_minus_three():
    by_channel = {j: terms(50.0 * j, latch_offset_mv=8.0 * j) for j in CHANNELS}
    assert equations.levels(by_channel) == pytest.approx(IDEAL + np.arange(-3, 4))
    assert equations.levels(by_channel, calibrated=False) == pytest.approx(IDEAL + np.arange(-3, 4))


def test_levels_before_and_after_differ_by_their_own_terms():
    by_channel = converter(offset_before_mv=2.0, a1_offset_mv=8.0)
    assert equations.levels(by_channel) == pytest.approx(IDEAL - 1.0)
    assert equations.levels(by_channel, calibrated=False) == pytest.approx(IDEAL + 2.0)


def test_levels_missing_or_unknown_channel_fails():
    by_channel = converter()
    del by_channel[2]
    with pytest.raises(ModelError, match="no terms for channel 2"):
        equations.levels(by_channel)
    by_channel = converter()
    by_channel[4] = terms(200.0)
    with pytest.raises(ModelError, match="unknown channel 4"):
        equations.levels(by_channel)


# ZEROED TERMS

def test_zeroed_gives_ideal_levels_and_keeps_gains():
    by_channel = {
        j: terms(50.0 * j + 0.2, gain=7.0 + 0.1 * j, latch_offset_mv=9.0, a1_offset_mv=-3.0,
                 offset_before_mv=1.5, open_step_mv=4.0, aux_change_mv=-2.0, droop_mv=0.3)
        for j in CHANNELS
    }
    assert np.max(np.abs(equations.levels(by_channel) - IDEAL)) > 1.0

    zero = equations.zeroed(by_channel)
    assert equations.levels(zero) == pytest.approx(IDEAL, abs=1e-12)
    assert equations.levels(zero, calibrated=False) == pytest.approx(IDEAL, abs=1e-12)
    assert [zero[j].gain for j in CHANNELS] == pytest.approx([7.0 + 0.1 * j for j in CHANNELS])
    assert zero[1].gain_cos == 0.8


# SEED TERMS

def test_seed_terms_build_channels_with_systematic_terms():
    measured = seed(latch_offset_mv={j: 8.0 for j in CHANNELS})
    systematic = {"open_step_mv": {j: 10.0 for j in CHANNELS}}
    by_channel = equations.seed_terms(measured, systematic)
    assert equations.levels(by_channel) == pytest.approx(IDEAL)
    assert equations.levels(equations.seed_terms(measured)) == pytest.approx(IDEAL + 1.0)


def test_seed_terms_missing_key_fails():
    measured = seed()
    del measured["latch_offset_mv"][-1]
    with pytest.raises(ModelError, match="no latch_offset_mv for channel -1"):
        equations.seed_terms(measured)


# SPREAD

def test_spread_pools_sigma_after_removing_channel_means():
    seeds = []
    for n in range(30):
        sign = 1 if n % 2 == 0 else -1
        seeds.append(seed(latch_offset_mv={j: 10.0 * j + sign * 2.0 for j in CHANNELS}))
    result = Spread.from_seeds(seeds)
    assert result.seeds == 30
    assert result.sigma["latch_offset_mv"] == pytest.approx(2.0 * math.sqrt(210 / 203))
    assert result.mean["latch_offset_mv"][3] == pytest.approx(30.0)
    assert result.sigma["a1_offset_mv"] == 0.0


def test_spread_uneven_seeds_known_sigma():
    seeds = [seed(a1_offset_mv={j: value for j in CHANNELS}) for value in (1.0, 2.0, 6.0)]
    # Each channel's mean is 3 mV, so 14 mV^2 a channel over 21 - 7 degrees of freedom
    assert Spread.from_seeds(seeds).sigma["a1_offset_mv"] == pytest.approx(math.sqrt(98 / 14))


@pytest.mark.parametrize("garble, message", [
    (lambda s: s.pop("gain"), "no gain in"),
    (lambda s: s["threshold_mv"].pop(3), "no threshold_mv for channel 3"),
    (lambda s: s["a1_offset_mv"].update({0: "x"}), "not a number"),
    (lambda s: s["a1_offset_mv"].update({0: None}), "not a number"),
    (lambda s: s["latch_offset_mv"].update({-3: float("nan")}), "nan"),
])
def test_spread_garbled_seed_fails(garble, message):
    seeds = [seed() for _ in range(3)]
    garble(seeds[1])
    with pytest.raises(ModelError, match=message):
        Spread.from_seeds(seeds)


def test_spread_string_channel_keys_fail():
    measured = seed()
    measured["gain"] = {str(j): 8.0 for j in CHANNELS}
    with pytest.raises(ModelError, match="no gain for channel -3"):
        Spread.from_seeds([seed(), measured])


def test_spread_needs_two_seeds():
    with pytest.raises(ModelError, match="at least 2"):
        Spread.from_seeds([seed()])


# DRAWS

def test_draw_centres_on_nominal_with_pooled_sigma():
    nominal = {j: terms(50.0 * j, gain=7.0 + 0.2 * j, latch_offset_mv=1.0 * j, open_step_mv=2.0)
               for j in CHANNELS}
    drawn = equations.draw(nominal, spread(latch_offset_mv=4.0, gain=0.3), np.random.default_rng(7), 3000)
    assert len(drawn) == 3000

    latch = np.array([[c[j].latch_offset_mv for j in CHANNELS] for c in drawn])
    gain = np.array([[c[j].gain for j in CHANNELS] for c in drawn])
    assert latch.mean(axis=0) == pytest.approx(np.arange(-3, 4), abs=0.3)
    assert (latch - np.arange(-3, 4)).std() == pytest.approx(4.0, rel=0.03)
    assert gain.mean(axis=0) == pytest.approx(7.0 + 0.2 * np.arange(-3, 4), abs=0.03)
    assert gain.std(axis=0) == pytest.approx(np.full(7, 0.3), rel=0.1)

    assert all(c[j].open_step_mv == 2.0 and c[j].a1_offset_mv == 0.0 for c in drawn for j in CHANNELS)


def test_draw_repeats_with_the_same_seed():
    nominal = converter()
    wide = spread(a1_offset_mv=3.0, threshold_mv=0.3)
    first = equations.converter_levels(equations.draw(nominal, wide, np.random.default_rng(3), 5))
    second = equations.converter_levels(equations.draw(nominal, wide, np.random.default_rng(3), 5))
    other = equations.converter_levels(equations.draw(nominal, wide, np.random.default_rng(4), 5))
    assert np.array_equal(first, second)
    assert not np.array_equal(first, other)


def test_draw_missing_channel_fails():
    nominal = converter()
    del nominal[-3]
    with pytest.raises(ModelError, match="no terms for channel -3"):
        equations.draw(nominal, spread(), np.random.default_rng(1), 10)


# INL AND DNL

def test_ideal_levels_have_zero_inl_and_dnl():
    assert equations.inl_lsb(IDEAL) == pytest.approx(np.zeros(7), abs=1e-12)
    assert equations.dnl_lsb(IDEAL) == pytest.approx(np.zeros(6), abs=1e-12)


def test_level_moved_half_an_lsb():
    moved = IDEAL.copy()
    moved[3] += 25.0
    assert equations.dnl_lsb(moved) == pytest.approx([0, 0, 0.5, -0.5, 0, 0])
    assert equations.inl_lsb(moved) == pytest.approx([0, 0, 0, 0.5, 0, 0, 0])

    moved = IDEAL.copy()
    moved[1] -= 25.0
    assert equations.dnl_lsb(moved) == pytest.approx([-0.5, 0.5, 0, 0, 0, 0])
    assert equations.inl_lsb(moved) == pytest.approx([0, -0.5, 0, 0, 0, 0, 0])


def test_inl_is_endpoint_free():
    shifted = IDEAL + 10.0
    assert equations.inl_lsb(shifted) == pytest.approx(np.full(7, 0.2))
    assert equations.dnl_lsb(shifted) == pytest.approx(np.zeros(6), abs=1e-12)


@pytest.mark.parametrize("bad, message", [
    (IDEAL[::-1], "rising order"),
    (np.array([-150, -100, -50, 10, 0, 100, 150.0]), "rising order"),
    (IDEAL[:6], "6 levels"),
    (np.append(IDEAL, 200.0), "8 levels"),
    (np.array([-150, -100, -50, np.nan, 50, 100, 150.0]), "not finite"),
])
def test_bad_levels_fail(bad, message):
    for function in (equations.inl_lsb, equations.dnl_lsb):
        with pytest.raises(ModelError, match=message):
            function(bad)


# LINEARITY OVER CONVERTERS

def ideal_sets(count=1000):
    return np.tile(IDEAL, (count, 1))


def test_linearity_worst_inl_in_both_orders():
    sets = ideal_sets()
    for row, (low_mv, high_mv) in enumerate([(15.0, -20.0), (-20.0, 15.0), (-15.0, 20.0), (20.0, -15.0)]):
        sets[row, 1] += low_mv
        sets[row, 5] += high_mv
    result = equations.linearity(sets)
    assert result["worst_inl_lsb"][:5] == pytest.approx([0.4, 0.4, 0.4, 0.4, 0.0])


def test_linearity_worst_dnl_in_both_orders():
    # A shift of s LSB at the end levels gives DNL -s at code 1 and +s at code 6
    sets = ideal_sets()
    for row, (first_mv, last_mv) in enumerate([(-15.0, -10.0), (10.0, 15.0), (15.0, 10.0), (-10.0, -15.0)]):
        sets[row, 0] += first_mv
        sets[row, 6] += last_mv
    result = equations.linearity(sets)
    assert result["worst_dnl_lsb"][:5] == pytest.approx([0.3, 0.3, 0.3, 0.3, 0.0])


def test_linearity_statistics_known_answers():
    sets = ideal_sets()
    sets[:, 3] += 0.05 * np.arange(1000)
    result = equations.linearity(sets)
    assert result["inl_worst_median_lsb"] == pytest.approx(0.4995)
    assert result["inl_worst_p99_lsb"] == pytest.approx(0.98901)
    assert result["dnl_worst_median_lsb"] == pytest.approx(0.4995)
    assert result["dnl_worst_p99_lsb"] == pytest.approx(0.98901)

    spread_lsb = 0.001 * np.std(np.arange(1000), ddof=1)
    assert result["inl_mean_lsb"] == pytest.approx([0, 0, 0, 0.4995, 0, 0, 0], abs=1e-12)
    assert result["inl_sigma_lsb"] == pytest.approx([0, 0, 0, spread_lsb, 0, 0, 0], abs=1e-12)
    assert result["dnl_mean_lsb"] == pytest.approx([0, 0, 0.4995, -0.4995, 0, 0], abs=1e-12)
    assert result["dnl_sigma_lsb"] == pytest.approx([0, 0, spread_lsb, spread_lsb, 0, 0], abs=1e-12)


def test_linearity_needs_a_thousand_converters():
    with pytest.raises(ModelError, match="at least 1000"):
        equations.linearity(ideal_sets(999))


def test_linearity_bad_converter_fails():
    sets = ideal_sets()
    sets[500, 2], sets[500, 3] = sets[500, 3], sets[500, 2]
    with pytest.raises(ModelError, match="rising order"):
        equations.linearity(sets)


# SNDR

def test_sndr_of_an_ideal_quantizer():
    # A separate projection over two million phases gives 19.573 dB at 199 mV and 19.928 dB at 190 mV.
    assert equations.sndr_db(IDEAL, 199.0, 1021, 4096, 0.0, None) == pytest.approx(19.573, abs=0.02)
    assert equations.sndr_db(IDEAL, 190.0, 1021, 8192, 0.0, None) == pytest.approx(19.928, abs=0.02)
    assert equations.sndr_db(IDEAL, 95.0, 1021, 8192, 0.0, None) == pytest.approx(13.47, abs=0.05)


def test_sndr_falls_with_noise_and_level_errors():
    ideal = equations.sndr_db(IDEAL, 190.0, 1021, 8192, 0.0, None)
    noisy = equations.sndr_db(IDEAL, 190.0, 1021, 8192, 20.0, np.random.default_rng(1))
    assert noisy < ideal - 1.0

    moved = IDEAL.copy()
    moved[4] += 25.0
    assert equations.sndr_db(moved, 190.0, 1021, 8192, 0.0, None) < ideal - 0.5


def test_sndr_noise_repeats_with_the_same_seed():
    first = equations.sndr_db(IDEAL, 190.0, 1021, 4096, 5.0, np.random.default_rng(9))
    second = equations.sndr_db(IDEAL, 190.0, 1021, 4096, 5.0, np.random.default_rng(9))
    assert first == second


@pytest.mark.parametrize("levels, cycles, points, noise_mv, message", [
    (IDEAL, 1021, 4000, 0.0, "power of two"),
    (IDEAL, 511, 2048, 0.0, "power of two"),
    (IDEAL, 1020, 4096, 0.0, "coherent"),
    (IDEAL, 2049, 4096, 0.0, "coherent"),
    (IDEAL, 0, 4096, 0.0, "coherent"),
    (IDEAL[:6], 1021, 4096, 0.0, "6 levels"),
    (IDEAL[::-1], 1021, 4096, 0.0, "rising order"),
    (IDEAL, 1021, 4096, -1.0, "noise sigma"),
    (IDEAL, 1021, 4096, 1.0, "random generator"),
])
def test_sndr_bad_input_fails(levels, cycles, points, noise_mv, message):
    with pytest.raises(ModelError, match=message):
        equations.sndr_db(levels, 190.0, cycles, points, noise_mv, None)


def test_sndr_over_draws_takes_the_median():
    gain_error = IDEAL * 1.3
    moved = IDEAL.copy()
    moved[4] += 20.0
    sets = np.array([gain_error, IDEAL, moved])
    values = [equations.sndr_db(row, 190.0, 1021, 8192, 0.0, None) for row in sets]
    assert values[0] < values[2] < values[1]
    assert equations.sndr_over_draws(sets, 0.0, None) == pytest.approx(values[2])
    assert equations.sndr_over_draws(sets[::-1], 0.0, None) == pytest.approx(values[2])


# NOISE

def test_latch_noise_estimate_known_answer():
    # kT at 300 K is 4.1419e-21 J and gm t is 8e-14 C/V, so 2.0710e-7 + 1.2943e-8 V^2.
    assert equations.latch_noise_estimate_uv(10e-15, 0.5e-3, 160e-12, 300.0) == pytest.approx(469.09, rel=1e-3)
    assert equations.latch_noise_estimate_uv(10e-15, 1.0e-3, 160e-12, 300.0) == pytest.approx(
        1e6 * math.sqrt(1.0355e-7 + 3.2357e-9), rel=1e-3)


@pytest.mark.parametrize("arguments", [
    (0.0, 0.5e-3, 160e-12, 300.0),
    (10e-15, -0.5e-3, 160e-12, 300.0),
    (10e-15, 0.5e-3, 0.0, 300.0),
    (10e-15, 0.5e-3, 160e-12, float("nan")),
])
def test_latch_noise_estimate_bad_input_fails(arguments):
    with pytest.raises(ModelError):
        equations.latch_noise_estimate_uv(*arguments)


def test_input_noise_divides_the_latch_by_the_gain():
    assert equations.input_noise_mv(0.3, 3.2, 8.0) == pytest.approx(0.5)
    assert equations.input_noise_mv(0.4, 0.0, 8.0) == pytest.approx(0.4)
    with pytest.raises(ModelError):
        equations.input_noise_mv(0.3, 3.2, 0.0)


# OFFSETS

def test_trip_error_statistics_known_answers():
    converters = [converter(latch_offset_mv=value, offset_before_mv=-value / 8) for value in (8.0, -8.0, 24.0)]
    assert equations.trip_error_statistics(converters, 3) == pytest.approx((1.0, 2.0))
    assert equations.trip_error_statistics(converters, -3) == pytest.approx((1.0, 2.0))
    assert equations.trip_error_statistics(converters, 3, calibrated=False) == pytest.approx((0.0, 0.0))

    converters = [converter(a1_offset_mv=value, offset_before_mv=value) for value in (8.0, -8.0, 24.0)]
    assert equations.trip_error_statistics(converters, 3) == pytest.approx((-1.0, 2.0))
    assert equations.trip_error_statistics(converters, 3, calibrated=False) == pytest.approx((8.0, 16.0))


def test_trip_error_statistics_needs_two_converters():
    with pytest.raises(ModelError, match="at least 2"):
        equations.trip_error_statistics([converter()], 3)


# SUMMARY

def test_summary_without_spread_is_ideal():
    result = equations.summary(converter(), spread(), 0.0, 0.0)
    assert all(isinstance(value, (int, float)) for value in result.values())
    json.dumps(result)

    assert [result[f"level_mv_{k}"] for k in range(7)] == pytest.approx(IDEAL)
    assert result["inl_worst_p99_lsb"] == 0.0
    assert result["dnl_worst_p99_lsb"] == pytest.approx(0.0, abs=1e-12)
    assert result["sndr_db"] == pytest.approx(result["sndr_ideal_db"])
    assert result["sndr_ideal_db"] == pytest.approx(19.928, abs=0.02)
    assert result["sndr_amplitude_mv"] == 190.0
    assert result["converters"] == 1000
    assert result["trip_after_p150_sigma_mv"] == 0.0


def test_summary_offsets_from_known_spread():
    nominal = converter(latch_offset_mv=8.0, offset_before_mv=-2.0)
    wide = spread(latch_offset_mv=8.0, a1_offset_mv=4.0, threshold_mv=0.3, offset_before_mv=2.0)
    result = equations.summary(nominal, wide, 0.3, 3.2)

    assert result["level_mv_6"] == pytest.approx(151.0)
    assert result["level_before_mv_0"] == pytest.approx(-151.0)
    assert result["input_noise_mv"] == pytest.approx(0.5)
    for label in ("p150", "m150"):
        assert result[f"trip_after_{label}_mean_mv"] == pytest.approx(1.0, abs=0.15)
        assert result[f"trip_after_{label}_sigma_mv"] == pytest.approx(math.sqrt(1 + 0.25 + 0.09), rel=0.08)
        assert result[f"trip_before_{label}_mean_mv"] == pytest.approx(-1.0, abs=0.2)
        assert result[f"trip_before_{label}_sigma_mv"] == pytest.approx(math.sqrt(4 + 1 + 0.09), rel=0.08)
    assert result["inl_sigma_lsb_3"] == pytest.approx(math.sqrt(1 + 0.25 + 0.09) / 50, rel=0.08)
    assert result["dnl_sigma_lsb_4"] == pytest.approx(math.sqrt(2 * (1 + 0.25 + 0.09)) / 50, rel=0.08)
    assert 19.0 < result["sndr_db"] < result["sndr_ideal_db"]


def test_summary_missing_channel_fails():
    nominal = converter()
    del nominal[0]
    with pytest.raises(ModelError, match="no terms for channel 0"):
        equations.summary(nominal, spread(), 0.0, 0.0)
