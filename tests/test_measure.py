import math

import numpy as np
import pytest

from faiqua import measure, synthesis


def response(axis, sections, gains=(2, 1, 1)):
    return synthesis.ideal_response(axis, sections, gains)


def analytic_edge(sections, level_db=0.0):
    """Edge of the ideal cascade by root search on the exact response."""
    from scipy.optimize import brentq

    dc = abs(response(np.array([1e4]), sections)[0])

    def above(f_hz):
        return 20 * math.log10(abs(response(np.array([f_hz]), sections)[0]) / dc) - level_db

    return brentq(above, 4.8e6, 6e6, xtol=1.0)


# GAIN RELATIVE TO DC

def test_gain_rel_dc_uses_lowest_frequency():
    gain = measure.gain_db_rel_dc([1e4, 1e5, 1e6], [2.0, 1.0, 0.2j])
    assert gain == pytest.approx([0, -6.0206, -20], abs=1e-3)


@pytest.mark.parametrize("freq, h", [
    ([], []),
    ([1e4, 1e5], [1.0, float("nan")]),
    ([1e5, 1e4], [1.0, 1.0]),
    ([1e4, 1e4], [1.0, 1.0]),
    ([1e4, 1e5, 1e6], [1.0, 1.0]),
    ([1e4, 1e5], [1.0, 0.0]),
])
def test_gain_rel_dc_rejects_garbled_input(freq, h):
    with pytest.raises(ValueError):
        measure.gain_db_rel_dc(freq, h)


# CUTOFF

def test_cutoff_of_prototype(prototype, fine_axis):
    assert measure.cutoff_hz(fine_axis, response(fine_axis, prototype)) == pytest.approx(5e6, rel=5e-4)


def test_cutoff_catches_factor_in_frequency(prototype, fine_axis):
    scaled = synthesis.perturbed(prototype, f0_scale=(1.1, 1.1, 1.1))
    assert measure.cutoff_hz(fine_axis, response(fine_axis, scaled)) == pytest.approx(5.5e6, rel=5e-4)


PERTURBATIONS = {
    "q3_low": dict(q_scale=(1, 1, 0.99)),
    "f0_12_high": dict(f0_scale=(1.01, 1.01, 1)),
    "both": dict(q_scale=(1, 1, 0.99), f0_scale=(1.01, 1.01, 1)),
    "f0_12_low": dict(f0_scale=(0.99, 0.99, 1)),
}


@pytest.mark.parametrize("case", PERTURBATIONS)
def test_cutoff_of_perturbed_filter_stays_out_of_trap(prototype, fine_axis, case):
    sections = synthesis.perturbed(prototype, **PERTURBATIONS[case])
    edge = measure.cutoff_hz(fine_axis, response(fine_axis, sections))
    assert not 2e6 <= edge <= 4e6
    assert edge > 4.8e6


@pytest.mark.parametrize("case", PERTURBATIONS)
def test_cutoff_of_perturbed_filter_matches_exact_edge(prototype, fine_axis, case):
    sections = synthesis.perturbed(prototype, **PERTURBATIONS[case])
    h = response(fine_axis, sections)
    gain = measure.gain_db_rel_dc(fine_axis, h)
    level = min(0.0, gain[(fine_axis >= 0.1e6) & (fine_axis <= 4.5e6)].min())
    assert measure.cutoff_hz(fine_axis, h) == pytest.approx(analytic_edge(sections, level), rel=2e-4)


@pytest.mark.parametrize("case", [
    "q3_low",
    pytest.param("f0_12_high", marks=pytest.mark.xfail(
        strict=False, reason="sections 1 and 2 with f0 1 % high move the exact edge by +2.7 %")),
    pytest.param("both", marks=pytest.mark.xfail(
        strict=False, reason="the combined case moves the exact edge by +2.2 %")),
])
def test_cutoff_of_perturbed_filter_within_two_percent(prototype, fine_axis, case):
    sections = synthesis.perturbed(prototype, **PERTURBATIONS[case])
    edge = measure.cutoff_hz(fine_axis, response(fine_axis, sections))
    assert edge == pytest.approx(5e6, rel=0.02)


def test_cutoff_ignores_small_passband_dip(prototype, fine_axis):
    # A 6 mdB notch at 2.5 MHz must not pull the edge down to the notch
    h = response(fine_axis, prototype)
    dip = 1 - (1 - 10 ** (-0.006 / 20)) * np.exp(-((np.log(fine_axis / 2.5e6) / 0.02) ** 2))
    edge = measure.cutoff_hz(fine_axis, h * dip)
    assert edge == pytest.approx(5e6, rel=2e-3)


def test_cutoff_rejects_garbled_input(prototype, fine_axis):
    h = response(fine_axis, prototype)
    garbled = h.copy()
    garbled[1000] = np.nan
    with pytest.raises(ValueError):
        measure.cutoff_hz(fine_axis, garbled)
    with pytest.raises(ValueError):
        measure.cutoff_hz(fine_axis[::-1], h[::-1])
    with pytest.raises(ValueError):
        measure.cutoff_hz(fine_axis[fine_axis < 10e6], h[fine_axis < 10e6])
    with pytest.raises(ValueError):
        measure.cutoff_hz(fine_axis[fine_axis > 0.2e6], h[fine_axis > 0.2e6])
    with pytest.raises(ValueError):
        measure.cutoff_hz(fine_axis, h[:-1])


def test_cutoff_raises_without_roll_off(fine_axis):
    with pytest.raises(ValueError):
        measure.cutoff_hz(fine_axis, np.ones_like(fine_axis))


def test_cutoff_raises_when_edge_is_inside_band(fine_axis):
    single_pole = 1 / (1 + 1j * fine_axis / 1e6)
    with pytest.raises(ValueError):
        measure.cutoff_hz(fine_axis, single_pole)


# RIPPLE

def single_pole(axis, f0_hz):
    return 1 / (1 + 1j * np.asarray(axis) / f0_hz)


def test_drop_of_single_pole(fine_axis):
    half_power = 10 * math.log10(2)
    for f0 in (5e6, 2.5e6):
        assert measure.drop_hz(fine_axis, single_pole(fine_axis, f0), half_power) == pytest.approx(
            f0, rel=1e-4)
    # 3 dB exactly lies a little below the half-power point
    assert measure.drop_hz(fine_axis, single_pole(fine_axis, 5e6)) == pytest.approx(
        5e6 * math.sqrt(10 ** 0.3 - 1), rel=1e-4)


def test_drop_depth_is_below_dc(fine_axis):
    # 6 dB down on a single pole lies at f0 times root 3
    assert measure.drop_hz(fine_axis, 2 * single_pole(fine_axis, 2e6), drop_db=6.0206) == pytest.approx(
        2e6 * math.sqrt(3), rel=1e-3)


def test_drop_of_prototype_lies_past_its_edge(prototype, fine_axis):
    assert 5.1e6 < measure.drop_hz(fine_axis, response(fine_axis, prototype)) < 5.6e6


def test_drop_refuses_what_never_falls_or_starts_down(fine_axis):
    with pytest.raises(ValueError):
        measure.drop_hz(fine_axis, single_pole(fine_axis, 1e9))
    with pytest.raises(ValueError):
        measure.drop_hz([1e4, 1e5], [1.0, float("nan")])


def test_ripple_of_prototype(prototype, fine_axis):
    assert measure.ripple_db(fine_axis, response(fine_axis, prototype)) == pytest.approx(0.1, abs=0.005)


def test_ripple_of_single_pole_reaches_band_edge(fine_axis):
    corner = 10e6
    h = 1 / (1 + 1j * fine_axis / corner)
    expected = 10 * math.log10(1 + (4.5e6 / corner) ** 2) - 10 * math.log10(1 + (1e4 / corner) ** 2)
    assert measure.ripple_db(fine_axis, h) == pytest.approx(expected, rel=1e-4)


def test_ripple_of_peaking_section(fine_axis):
    q = 2.0
    f0 = 3.6e6
    h = synthesis.ideal_response(fine_axis, [{"f0_hz": f0, "q": q}])
    peak_db = 20 * math.log10(q / math.sqrt(1 - 1 / (4 * q * q)))
    low = min(0.0, measure.gain_db_rel_dc(fine_axis, h)[fine_axis <= 4.5e6].min())
    assert low == 0.0
    assert measure.ripple_db(fine_axis, h) == pytest.approx(peak_db, abs=2e-4)


def test_ripple_rejects_uncovered_band(fine_axis):
    with pytest.raises(ValueError):
        measure.ripple_db(fine_axis[fine_axis < 4e6], np.ones(np.count_nonzero(fine_axis < 4e6)))
    with pytest.raises(ValueError):
        measure.ripple_db([], [])


# REJECTION

def test_rejection_of_prototype(prototype, fine_axis):
    epsilon_sq = 10 ** (0.1 / 10) - 1
    chebyshev = math.cosh(6 * math.acosh(3))
    expected = 10 * math.log10(1 + epsilon_sq * chebyshev**2) - 0.1
    assert expected == pytest.approx(69.4, abs=0.05)
    assert measure.rejection_db(fine_axis, response(fine_axis, prototype)) == pytest.approx(expected, abs=0.005)


def test_rejection_sign_and_interpolation():
    freq = np.array([1e4, 10e6, 20e6])
    h = np.array([1.0, 0.1, 0.001])
    # Linear in dB against log f between 10 and 20 MHz
    expected = 20 + 40 * math.log10(1.5) / math.log10(2)
    assert measure.rejection_db(freq, h) == pytest.approx(expected, rel=1e-12)


def test_rejection_rejects_uncovered_frequency():
    with pytest.raises(ValueError):
        measure.rejection_db([1e4, 10e6], [1.0, 0.1])


# NOISE

def test_average_noise_of_flat_density():
    freq = np.logspace(4, 7, 301)
    assert measure.average_noise(freq, np.full(freq.size, 30e-9)) == pytest.approx(30e-9, rel=1e-12)


def test_average_noise_of_flicker_density():
    freq = np.logspace(4, 7, 3001)
    a = 1e-12
    f1, f2 = 0.1e6, 4.5e6
    expected = math.sqrt(a * math.log(f2 / f1) / (f2 - f1))
    assert measure.average_noise(freq, np.sqrt(a / freq)) == pytest.approx(expected, rel=1e-4)


def test_average_noise_is_power_mean_not_amplitude_mean():
    freq = np.linspace(0, 10e6, 10001)[1:]
    density = np.where(freq < 2.3e6, 10e-9, 50e-9)
    f1, f2 = 0.1e6, 4.5e6
    expected = math.sqrt(((2.3e6 - f1) * 1e-16 + (f2 - 2.3e6) * 25e-16) / (f2 - f1))
    assert measure.average_noise(freq, density) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("f1, f2", [(4.5e6, 0.1e6), (1e6, 1e6), (1e3, 4.5e6), (0.1e6, 20e6)])
def test_average_noise_rejects_bad_band(f1, f2):
    freq = np.logspace(4, 7, 301)
    with pytest.raises(ValueError):
        measure.average_noise(freq, np.full(freq.size, 30e-9), f1, f2)


def test_average_noise_rejects_garbled_density():
    freq = np.logspace(4, 7, 301)
    density = np.full(freq.size, 30e-9)
    density[100] = np.inf
    with pytest.raises(ValueError):
        measure.average_noise(freq, density)
    with pytest.raises(ValueError):
        measure.average_noise(freq, -np.full(freq.size, 30e-9))


# THIRD-ORDER INTERMODULATION

def variable_time_axis(stop_s, seed=1):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(1e-9, 4e-9, int(stop_s / 1e-9))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop_s + 4e-9]


def two_tone(time, products_dbc, a1=0.25, a2=0.2, extra=()):
    """Tones at 1.5 and 2 MHz with planted third-order products.

    products_dbc gives the levels at 1.0 and 2.5 MHz, relative to the smaller
    tone.
    """
    rng = np.random.default_rng(7)
    tones = [(1.5e6, a1), (2.0e6, a2)]
    tones += [(f, a2 * 10 ** (level / 20)) for f, level in zip((1.0e6, 2.5e6), products_dbc)]
    tones += [(f, a2 * 10 ** (level / 20)) for f, level in extra]
    v = np.full(time.size, 0.9)
    for f, amplitude in tones:
        v += amplitude * np.cos(2 * math.pi * f * time + rng.uniform(0, 2 * math.pi))
    return v


@pytest.mark.parametrize("levels", [(-60, -52), (-52, -60)])
def test_im3_picks_worse_product(levels):
    time = variable_time_axis(12e-6)
    v = two_tone(time, levels)
    result = measure.im3_dbc(time, v, t_start_s=1.3e-6, periods=5)
    assert result == pytest.approx(-52, abs=0.05)


def test_im3_is_relative_to_smaller_tone():
    time = variable_time_axis(12e-6)
    v = two_tone(time, (-70, -58), a1=0.2, a2=0.4)
    # Products are planted relative to a2 here, so a1 is the reference
    assert measure.im3_dbc(time, v, t_start_s=1e-6, periods=4) == pytest.approx(-58 + 20 * math.log10(2), abs=0.05)


def test_im3_ignores_product_at_other_frequency():
    time = variable_time_axis(12e-6)
    v = two_tone(time, (-70, -65), extra=[(1.25e6, -30), (3.5e6, -35), (3.0e6, -40)])
    assert measure.im3_dbc(time, v, t_start_s=2e-6, periods=4) == pytest.approx(-65, abs=0.05)


def test_im3_raises_on_short_record():
    time = variable_time_axis(9e-6)
    v = two_tone(time, (-60, -52))
    with pytest.raises(ValueError):
        measure.im3_dbc(time, v, t_start_s=2e-6, periods=4)
    with pytest.raises(ValueError):
        measure.im3_dbc(time, v, t_start_s=-1e-6, periods=2)


def test_im3_rejects_garbled_record():
    time = variable_time_axis(12e-6)
    v = two_tone(time, (-60, -52))
    v[500] = np.nan
    with pytest.raises(ValueError):
        measure.im3_dbc(time, v, t_start_s=1e-6, periods=4)
    with pytest.raises(ValueError):
        measure.im3_dbc(time[::-1], v[::-1], t_start_s=1e-6, periods=4)
    with pytest.raises(ValueError):
        measure.im3_dbc(time, two_tone(time, (-60, -52)), t_start_s=1e-6, periods=2.5)


# SINGLE TONE AND COMPRESSION

def test_tone_amplitude_known_answer():
    time = np.linspace(0, 5e-6, 4001)
    signal = 0.3 * np.sin(2 * np.pi * 1e6 * time) + 0.05 * np.sin(2 * np.pi * 3e6 * time)
    assert measure.tone_amplitude(time, signal, 1e6, t_start_s=1e-6, periods=3) == pytest.approx(0.3, rel=1e-3)
    assert measure.tone_amplitude(time, signal, 3e6, t_start_s=1e-6, periods=9) == pytest.approx(0.05, rel=1e-3)


def test_tone_amplitude_refuses_a_short_record():
    time = np.linspace(0, 2e-6, 1001)
    with pytest.raises(ValueError):
        measure.tone_amplitude(time, np.sin(2 * np.pi * 1e6 * time), 1e6, t_start_s=1e-6, periods=3)
    with pytest.raises(ValueError):
        measure.tone_amplitude(time, np.sin(2 * np.pi * 1e6 * time), 0, t_start_s=0, periods=1)


def test_compression_point_known_answer():
    levels = [0.1, 0.2, 0.4, 0.8]
    assert measure.compression_point(levels, [6.0, 6.0, 5.5, 4.5]) == pytest.approx(0.4 * 2 ** 0.5)
    # a gain that falls 2 dB at once puts the point halfway on a log scale
    assert measure.compression_point([0.1, 0.4], [6.0, 4.0]) == pytest.approx(0.2)


def test_compression_point_refuses_what_never_compresses_or_is_garbled():
    with pytest.raises(ValueError, match="falls only"):
        measure.compression_point([0.1, 0.2], [6.0, 5.5])
    with pytest.raises(ValueError):
        measure.compression_point([0.2, 0.1], [6.0, 4.0])
    with pytest.raises(ValueError):
        measure.compression_point([0.1, 0.2], [6.0, float("nan")])


# WAKE-UP

def wake_record(gain_after, offset_after):
    time = np.linspace(0, 8e-6, 16001)
    gain = np.where(time < 4e-6, 1.0, gain_after)
    common = np.where(time < 4e-6, 0.9, 0.9 + offset_after)
    return time, 0.2 * gain * np.sin(2 * np.pi * 1e6 * time), common


def test_recovery_errors_known_answer():
    time, tone, common = wake_record(10 ** (-0.5 / 20), -0.03)
    tone_db, level = measure.recovery_errors(time, tone, common, 1e6, reference_s=1e-6, from_s=5e-6,
                                             periods=2)
    assert tone_db == pytest.approx(0.5, abs=1e-3)
    assert level == pytest.approx(0.03, abs=1e-4)


def test_recovery_errors_take_the_worst_period_in_either_order():
    time = np.linspace(0, 8e-6, 16001)
    for first, second in ((0.9, 0.8), (0.8, 0.9)):
        gain = np.select([time < 5e-6, time < 6e-6], [1.0, first], second)
        common = np.select([time < 5e-6, time < 6e-6], [0.9, 0.9 + (first - 0.85)], 0.9 + (second - 0.85))
        tone_db, level = measure.recovery_errors(time, 0.2 * gain * np.sin(2 * np.pi * 1e6 * time), common,
                                                 1e6, reference_s=1e-6, from_s=5e-6, periods=2)
        assert tone_db == pytest.approx(-20 * np.log10(0.8), abs=1e-3)
        assert level == pytest.approx(0.05, abs=1e-4)


def test_recovery_errors_refuse_a_short_record_an_overlap_and_a_ragged_level():
    time, tone, common = wake_record(1.0, 0.0)
    with pytest.raises(ValueError):
        measure.recovery_errors(time, tone, common, 1e6, reference_s=1e-6, from_s=5e-6, periods=4)
    with pytest.raises(ValueError):
        measure.recovery_errors(time, tone, common, 1e6, reference_s=1e-6, from_s=1.5e-6, periods=1)
    with pytest.raises(ValueError):
        measure.recovery_errors(time, tone, common[:-1], 1e6, reference_s=1e-6, from_s=5e-6, periods=1)
    with pytest.raises(ValueError):
        measure.recovery_errors(time, 0 * tone, common, 1e6, reference_s=1e-6, from_s=5e-6, periods=1)
