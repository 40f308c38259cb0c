import math
from fractions import Fraction

import numpy as np
from scipy.interpolate import CubicSpline


# INPUT CHECKS

def _axis(values, what):
    axis = np.asarray(values, dtype=float)
    if axis.ndim != 1 or axis.size < 2:
        raise ValueError(f"{what} needs at least two points in one dimension")
    if not np.all(np.isfinite(axis)):
        raise ValueError(f"{what} contains NaN or inf")
    if np.any(np.diff(axis) <= 0):
        raise ValueError(f"{what} is not strictly increasing")
    return axis


def _frequency_axis(freq_hz):
    freq = _axis(freq_hz, "frequency")
    if freq[0] <= 0:
        raise ValueError("frequency must be positive")
    return freq


def _samples(values, axis, what, real=False):
    data = np.asarray(values)
    if real and np.iscomplexobj(data):
        raise ValueError(f"{what} must be real")
    data = data.astype(float if real else complex)
    if data.shape != axis.shape:
        raise ValueError(f"{what} has {data.size} points against {axis.size} on its axis")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{what} contains NaN or inf")
    return data


def _covered(axis, low, high, what):
    if not low < high:
        raise ValueError(f"{what}: range {low:g} to {high:g} is empty or swapped")
    if low < axis[0] or high > axis[-1]:
        raise ValueError(f"{what}: range {low:g} to {high:g} is not covered by "
                         f"data from {axis[0]:g} to {axis[-1]:g}")


def _db_at(freq, gain_db, f_hz):
    """Gain interpolated linearly in dB against log frequency."""
    return float(np.interp(math.log(f_hz), np.log(freq), gain_db))


# FREQUENCY RESPONSE

def gain_db_rel_dc(freq_hz, h):
    """Gain in dB relative to the gain at the lowest frequency given."""
    freq = _frequency_axis(freq_hz)
    magnitude = np.abs(_samples(h, freq, "response"))
    if np.any(magnitude == 0):
        raise ValueError("response has zero magnitude")
    return 20 * np.log10(magnitude / magnitude[0])


def cutoff_hz(freq_hz, h, search_from_hz=15e6, band=(0.1e6, 4.5e6)):
    """Ripple-band edge, searched downward from search_from_hz.

    The level is the lower of 0 dB and the passband minimum over band, both
    relative to the lowest frequency given. The edge is the first frequency
    below search_from_hz at which the gain comes back up to that level.
    The sweep must be fine near the edge, because the interpolation is
    linear in dB against log frequency. The ideal prototype reads 0.23 %
    low at 100 points a decade and 0.08 % low at 200.
    """
    freq = _frequency_axis(freq_hz)
    gain = gain_db_rel_dc(freq, h)
    band_low, band_high = band
    _covered(freq, band_low, band_high, "passband")
    _covered(freq, band_high, search_from_hz, "edge search")

    inside = (freq > band_low) & (freq < band_high)
    passband = np.concatenate(([_db_at(freq, gain, band_low)], gain[inside],
                               [_db_at(freq, gain, band_high)]))
    level = min(0.0, float(passband.min()))

    # Walk down from the search start to the top of the band
    above = (freq > band_high) & (freq < search_from_hz)
    search_freq = np.concatenate(([band_high], freq[above], [search_from_hz]))
    search_gain = np.concatenate(([_db_at(freq, gain, band_high)], gain[above],
                                  [_db_at(freq, gain, search_from_hz)]))
    if search_gain[-1] >= level:
        raise ValueError(f"gain at {search_from_hz:g} Hz is already at the "
                         f"passband level of {level:.4f} dB")
    for index in range(len(search_freq) - 2, -1, -1):
        # A monotonic response meets the level only at the band edge itself
        if index == 0 and search_gain[0] <= level:
            break
        if search_gain[index] >= level:
            upper_gain = search_gain[index + 1]
            fraction = (level - upper_gain) / (search_gain[index] - upper_gain)
            log_edge = (math.log(search_freq[index + 1])
                        + fraction * (math.log(search_freq[index])
                                      - math.log(search_freq[index + 1])))
            return math.exp(log_edge)
    raise ValueError(f"gain never reaches the passband level of {level:.4f} dB "
                     f"between {band_high:g} and {search_from_hz:g} Hz")


def drop_hz(freq_hz, h, drop_db=3.0):
    """First frequency at which the gain has fallen drop_db below the gain at the lowest
    frequency, interpolated linearly in dB against log frequency."""
    freq = _frequency_axis(freq_hz)
    gain = gain_db_rel_dc(freq, h)
    below = np.nonzero(gain <= -drop_db)[0]
    if below.size == 0:
        raise ValueError(f"the gain falls only {-gain.min():.2f} dB up to {freq[-1]:g} Hz")
    index = below[0]
    if index == 0:
        raise ValueError("the gain is already down at the lowest frequency")
    fraction = (-drop_db - gain[index - 1]) / (gain[index] - gain[index - 1])
    return math.exp(math.log(freq[index - 1])
                    + fraction * (math.log(freq[index]) - math.log(freq[index - 1])))


def ripple_db(freq_hz, h, f_max_hz=4.5e6):
    """Peak-to-peak gain from the lowest frequency given up to f_max_hz."""
    freq = _frequency_axis(freq_hz)
    gain = gain_db_rel_dc(freq, h)
    _covered(freq, freq[0], f_max_hz, "ripple band")
    inside = gain[freq < f_max_hz]
    edge = _db_at(freq, gain, f_max_hz)
    return float(max(inside.max(), edge) - min(inside.min(), edge))


def rejection_db(freq_hz, h, f_hz=15e6):
    """Attenuation at f_hz relative to the lowest frequency, as a positive dB figure."""
    freq = _frequency_axis(freq_hz)
    gain = gain_db_rel_dc(freq, h)
    if not freq[0] < f_hz <= freq[-1]:
        raise ValueError(f"{f_hz:g} Hz is outside the data from {freq[0]:g} to {freq[-1]:g} Hz")
    return -_db_at(freq, gain, f_hz)


# NOISE

def average_noise(freq_hz, density, f1_hz=0.1e6, f2_hz=4.5e6):
    """Root of the mean power density over f1_hz to f2_hz.

    The power density is integrated by trapezoids on the linear frequency
    axis, and the band edges are interpolated in power.
    """
    freq = _frequency_axis(freq_hz)
    noise = _samples(density, freq, "noise density", real=True)
    if np.any(noise < 0):
        raise ValueError("noise density is negative")
    _covered(freq, f1_hz, f2_hz, "noise band")

    power = noise**2
    inside = (freq > f1_hz) & (freq < f2_hz)
    band_freq = np.concatenate(([f1_hz], freq[inside], [f2_hz]))
    band_power = np.concatenate(([np.interp(f1_hz, freq, power)], power[inside],
                                 [np.interp(f2_hz, freq, power)]))
    integral = np.sum(0.5 * (band_power[1:] + band_power[:-1]) * np.diff(band_freq))
    return math.sqrt(integral / (f2_hz - f1_hz))


# DISTORTION

def _common_period(f1_hz, f2_hz):
    tones = [Fraction(f).limit_denominator(1000) for f in (f1_hz, f2_hz)]
    for tone, f in zip(tones, (f1_hz, f2_hz)):
        if not tone > 0 or abs(float(tone) - f) > 1e-9 * f:
            raise ValueError(f"tone {f:g} Hz is not a positive multiple of 1 mHz")
    numerator = math.gcd(tones[0].numerator * tones[1].denominator,
                         tones[1].numerator * tones[0].denominator)
    spacing = Fraction(numerator, tones[0].denominator * tones[1].denominator)
    return 1 / float(spacing), [int(tone / spacing) for tone in tones]


def _line_spectrum(time, signal, t_start_s, period_s, periods, top_harmonic):
    """Peak amplitudes at the harmonics of 1 / period_s over whole periods from t_start_s.

    The record is resampled uniformly, at least as finely as the simulator stepped, and
    transformed with a rectangular window. Entry h * periods is harmonic h.
    """
    window_s = periods * period_s
    t_stop_s = t_start_s + window_s
    tolerance = 1e-9 * window_s
    if t_start_s < time[0] - tolerance or t_stop_s > time[-1] + tolerance:
        raise ValueError(f"record from {time[0]:g} to {time[-1]:g} s does not cover "
                         f"{periods} periods from {t_start_s:g} s")
    steps_inside = np.count_nonzero((time >= t_start_s) & (time <= t_stop_s))
    count = max(steps_inside, 64 * periods * top_harmonic)
    uniform = t_start_s + window_s * np.arange(count) / count
    uniform = np.clip(uniform, time[0], time[-1])
    return np.abs(np.fft.rfft(CubicSpline(time, signal)(uniform))) * 2 / count


def line_spectrum(time_s, v, t_start_s, window_s, points=4096):
    """Frequency and peak amplitude of each bin of v over window_s from t_start_s.

    A tone with whole periods in the window reads its peak amplitude in its own bin.
    """
    time = _axis(time_s, "time")
    signal = _samples(v, time, "signal", real=True)
    amplitude = _line_spectrum(time, signal, t_start_s, window_s, 1, -(-points // 64))
    amplitude[0] /= 2
    return np.arange(amplitude.size) / window_s, amplitude


def _whole_periods(periods):
    if int(periods) != periods or periods < 1:
        raise ValueError(f"periods must be a positive integer, got {periods}")
    return int(periods)


def im3_dbc(time_s, v, f1_hz=1.5e6, f2_hz=2.0e6, *, t_start_s, periods):
    """Worse third-order product of a two-tone record, in dBc.

    The record is read over an integer number of common periods from t_start_s. Both
    products at 2 f1 - f2 and 2 f2 - f1 are read against the smaller fundamental. The time
    axis may have variable steps.
    """
    time = _axis(time_s, "time")
    signal = _samples(v, time, "signal", real=True)
    if f1_hz == f2_hz:
        raise ValueError("the two tones are equal")
    periods = _whole_periods(periods)

    period_s, harmonics = _common_period(f1_hz, f2_hz)
    low_product = 2 * harmonics[0] - harmonics[1]
    high_product = 2 * harmonics[1] - harmonics[0]
    if low_product <= 0 or high_product <= 0:
        raise ValueError("a third-order product falls at or below DC")
    spectrum = _line_spectrum(time, signal, t_start_s, period_s, periods, max(harmonics))

    def amplitude(harmonic):
        index = harmonic * periods
        if index >= len(spectrum) - 1:
            raise ValueError("a tone lies above the resampled bandwidth")
        return spectrum[index]

    fundamental = min(amplitude(harmonics[0]), amplitude(harmonics[1]))
    if fundamental == 0:
        raise ValueError("a fundamental is missing from the record")
    product = max(amplitude(low_product), amplitude(high_product))
    if product == 0:
        return -math.inf
    return 20 * math.log10(product / fundamental)


def tone_amplitude(time_s, v, f_hz, *, t_start_s, periods):
    """Peak amplitude of the tone at f_hz over whole periods from t_start_s."""
    time = _axis(time_s, "time")
    signal = _samples(v, time, "signal", real=True)
    if not f_hz > 0:
        raise ValueError(f"tone frequency {f_hz} must be positive")
    periods = _whole_periods(periods)
    return float(_line_spectrum(time, signal, t_start_s, 1 / f_hz, periods, 3)[periods])


def compression_point(levels, gains_db, drop_db=1.0):
    """Input level at which the gain has fallen drop_db below its value at the lowest level.

    Levels must rise. Between the two levels that straddle the drop, the level is
    interpolated on a log scale. A gain that never falls so far raises.
    """
    levels = np.asarray(levels, dtype=float)
    gains = np.asarray(gains_db, dtype=float)
    if levels.ndim != 1 or levels.shape != gains.shape or levels.size < 2:
        raise ValueError("one gain per level, at two levels or more")
    if not np.all(np.isfinite(levels)) or not np.all(np.isfinite(gains)):
        raise ValueError("levels and gains must be finite")
    if np.any(levels <= 0) or np.any(np.diff(levels) <= 0):
        raise ValueError("levels must be positive and rising")
    drop = gains[0] - gains
    beyond = np.nonzero(drop >= drop_db)[0]
    if beyond.size == 0:
        raise ValueError(f"the gain falls only {drop.max():.2f} dB up to {levels[-1]:g}")
    index = beyond[0]
    fraction = (drop_db - drop[index - 1]) / (drop[index] - drop[index - 1])
    return float(np.exp(np.log(levels[index - 1])
                        + fraction * (np.log(levels[index]) - np.log(levels[index - 1]))))


# OSCILLATION

def _waveform(time_s, v):
    time = _axis(time_s, "time")
    return time, _samples(v, time, "waveform", real=True)


def rising_crossings(time_s, v, t_from_s=None):
    """Times at which v rises through zero, interpolated between samples."""
    time, data = _waveform(time_s, v)
    if t_from_s is not None:
        keep = time >= t_from_s
        time, data = time[keep], data[keep]
    index = np.nonzero((data[:-1] < 0) & (data[1:] >= 0))[0]
    slope = (data[index + 1] - data[index]) / (time[index + 1] - time[index])
    return time[index] - data[index] / slope


def oscillation_hz(time_s, v, t_from_s):
    """Mean frequency over the whole periods between the first and last rising crossing."""
    crossings = rising_crossings(time_s, v, t_from_s)
    if crossings.size < 4:
        raise ValueError(f"only {crossings.size} rising crossings after {t_from_s * 1e6:g} us")
    return (crossings.size - 1) / (crossings[-1] - crossings[0])


def envelope(time_s, v, min_half_periods=10):
    """Peak of |v| in each half period between sign changes, stamped at the peak."""
    time, data = _waveform(time_s, v)
    edges = np.nonzero(np.diff(np.sign(data)) != 0)[0] + 1
    stamps, peaks = [], []
    for first, last in zip(edges[:-1], edges[1:]):
        index = first + int(np.argmax(np.abs(data[first:last])))
        stamps.append(time[index])
        peaks.append(abs(data[index]))
    if len(peaks) < min_half_periods:
        raise ValueError(f"only {len(peaks)} half periods: no oscillation")
    return np.array(stamps), np.array(peaks)


def settling_time(stamps, peaks, t_final_from_s, band=0.05):
    """Last envelope peak outside the band around the final amplitude, and that amplitude.

    The final amplitude is the mean of the peaks from t_final_from_s on. Peaks in that stretch
    that spread by more than the band mean the amplitude has not settled, which raises.
    """
    stamps = _axis(stamps, "peak times")
    peaks = _samples(peaks, stamps, "peaks", real=True)
    final = peaks[stamps >= t_final_from_s]
    if final.size < 4:
        raise ValueError("too few peaks to set the final amplitude")
    level = final.mean()
    if final.max() - final.min() > band * level:
        raise ValueError("the amplitude is still moving at the end of the run")
    outside = np.nonzero(np.abs(peaks - level) > band * level)[0]
    return (float(stamps[outside[-1]]) if outside.size else float(stamps[0])), float(level)


# WAKE-UP

def recovery_errors(time_s, tone_v, level_v, f_hz, *, reference_s, from_s, periods):
    """Worst amplitude error in dB of the tone in tone_v, and worst error of the mean of
    level_v, over whole periods of f_hz.

    The reference is one period from reference_s. Each of the given number of periods from
    from_s is read against it, the amplitude as 20 log10 of the ratio and the mean as the
    difference, and the worst magnitude of each is returned.
    """
    periods = _whole_periods(periods)
    time, tone = _waveform(time_s, tone_v)
    level = _samples(level_v, time, "level", real=True)
    if not f_hz > 0:
        raise ValueError(f"tone frequency {f_hz} must be positive")
    period_s = 1 / f_hz
    if from_s < reference_s + period_s:
        raise ValueError("the periods read overlap the reference period")
    reference = tone_amplitude(time, tone, f_hz, t_start_s=reference_s, periods=1)
    if reference == 0:
        raise ValueError("no tone in the reference period")
    mean = time_average(time, level, reference_s, reference_s + period_s)
    worst_db = worst_level = 0.0
    for index in range(periods):
        start = from_s + index * period_s
        amplitude = tone_amplitude(time, tone, f_hz, t_start_s=start, periods=1)
        worst_db = max(worst_db, abs(20 * math.log10(amplitude / reference)) if amplitude else math.inf)
        worst_level = max(worst_level, abs(time_average(time, level, start, start + period_s) - mean))
    return worst_db, worst_level


# TUNING LOOP

def lock_events(time_s, code, locked, count_from_s, merge_s=100e-9):
    """Lock time, final code and count windows of a tuning run.

    A window ends either with a code step or with the lock itself; a step and a lock within
    merge_s of each other end the same window (the logic steps back on lock). Steps before
    count_from_s are not windows. A run that never locks raises.
    """
    time = _axis(time_s, "time")
    code = np.asarray(code)
    locked = np.asarray(locked, dtype=bool)
    if code.shape != time.shape or locked.shape != time.shape:
        raise ValueError("code and locked need one sample per time point")
    if not locked.any():
        raise ValueError("the loop never locked")
    lock_index = int(np.argmax(locked))
    lock_time = time[lock_index]
    steps = np.nonzero(np.diff(code) != 0)[0] + 1
    steps = steps[time[steps] <= lock_time + merge_s]
    events = sorted([float(time[index]) for index in steps if time[index] >= count_from_s]
                    + [float(lock_time)])
    windows = []
    for moment in events:
        if not windows or moment - windows[-1] > merge_s:
            windows.append(moment)
    return float(lock_time), int(code[-1]), len(windows)


# AVERAGES

def time_average(time_s, v, t1_s, t2_s):
    """Mean of v over t1 to t2 by the trapezoid rule."""
    time, data = _waveform(time_s, v)
    _covered(time, t1_s, t2_s, "average")
    keep = (time > t1_s) & (time < t2_s)
    t = np.concatenate([[t1_s], time[keep], [t2_s]])
    x = np.concatenate([[np.interp(t1_s, time, data)], data[keep], [np.interp(t2_s, time, data)]])
    return float(np.trapezoid(x, t) / (t2_s - t1_s))
