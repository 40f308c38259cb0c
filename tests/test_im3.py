import math

import numpy as np
import pytest

from faiqua import im3


def record(products_dbc, stop_s=None, settling=0.0):
    """Two tones of 0.25 and 0.2 V with products at 1.0 and 2.5 MHz planted relative to the
    smaller, plus a decaying step of the given size that is over before SETTLE_S."""
    time = np.arange(0, (stop_s or im3.stop_time_s()) + 0.5e-9, 1e-9)
    v = 0.25 * np.sin(2 * math.pi * im3.F1_HZ * time) + 0.2 * np.sin(2 * math.pi * im3.F2_HZ * time)
    for f_hz, level in zip((1.0e6, 2.5e6), products_dbc):
        v += 0.2 * 10 ** (level / 20) * np.cos(2 * math.pi * f_hz * time + 0.3)
    v += settling * np.where(time < 3e-6, np.exp(-time / 0.2e-6), 0.0)
    return time, v


def test_tone_sources_in_series_from_emf():
    assert im3.tone_sources() == ("vin emf tone2 sin(0 0.25 1.5e+06)\n"
                                  "vtone2 tone2 0 sin(0 0.25 2e+06)")
    assert "sin(0 0.05 1.5e+06)" in im3.tone_sources(0.05)


def test_record_spans_settling_and_three_common_periods():
    assert im3.stop_time_s() == pytest.approx(10e-6)


@pytest.mark.parametrize("levels", [(-66, -58), (-58, -66)])
def test_worse_product_after_settling(levels):
    time, v = record(levels, settling=0.5)
    assert im3.im3_dbc(time, v) == pytest.approx(-58, abs=0.05)


def test_short_record_fails():
    time, v = record((-60, -60), stop_s=8e-6)
    with pytest.raises(ValueError):
        im3.im3_dbc(time, v)


# WIDE SETTING

def wide_record(products_dbc, stop_s=None):
    """The wide tones at 3 and 4 MHz with products planted at 2 and 5 MHz."""
    tones = im3.WIDE
    time = np.arange(0, (stop_s or im3.stop_time_s(tones)) + 0.5e-9, 0.5e-9)
    v = 0.25 * np.sin(2 * math.pi * tones.f1_hz * time) + 0.2 * np.sin(2 * math.pi * tones.f2_hz * time)
    for f_hz, level in zip((2.0e6, 5.0e6), products_dbc):
        v += 0.2 * 10 ** (level / 20) * np.cos(2 * math.pi * f_hz * time + 0.3)
    return time, v


def test_wide_tones_and_record_length():
    assert im3.tone_sources(tones=im3.WIDE) == ("vin emf tone2 sin(0 0.25 3e+06)\n"
                                                "vtone2 tone2 0 sin(0 0.25 4e+06)")
    assert im3.stop_time_s(im3.WIDE) == pytest.approx(5e-6)


@pytest.mark.parametrize("levels", [(-70, -61), (-61, -70)])
def test_wide_worse_product(levels):
    time, v = wide_record(levels)
    assert im3.im3_dbc(time, v, im3.WIDE) == pytest.approx(-61, abs=0.05)


def test_wide_record_is_too_short_for_the_narrow_test():
    time, v = wide_record((-61, -61))
    with pytest.raises(ValueError):
        im3.im3_dbc(time, v)
