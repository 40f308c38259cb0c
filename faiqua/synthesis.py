import math

import numpy as np
from scipy import signal

from faiqua import measure


def prototype_sections(order=6, ripple_db=0.1, edge_hz=5.0e6):
    """Second-order sections of the analog Chebyshev-I low-pass prototype.

    edge_hz is the ripple-band edge. Returns dicts with f0_hz and q, sorted
    by rising Q.
    """
    if order < 2 or order % 2:
        raise ValueError(f"order must be even and at least 2, got {order}")
    if not ripple_db > 0 or not edge_hz > 0:
        raise ValueError("ripple_db and edge_hz must be positive")

    zeros, poles, _ = signal.cheby1(order, ripple_db, 2 * math.pi * edge_hz,
                                    analog=True, output="zpk")
    if len(zeros):
        raise ValueError("the prototype has finite zeros")

    sections = []
    for pole in poles:
        if pole.imag > 0:
            omega = abs(pole)
            sections.append({"f0_hz": omega / (2 * math.pi),
                             "q": omega / (-2 * pole.real)})
    if len(sections) != order // 2:
        raise ValueError("poles do not pair into second-order sections")
    return sorted(sections, key=lambda section: section["q"])


def section_values(sections, r3_ohm=(3320, 2040, 3200), gains=(2, 1, 1),
                   source_leg_ohm=500):
    """Tow-Thomas element values with R3 = R4 and equal integrating capacitors.

    The source leg is in series with R1 of the first section, so it is taken
    off that resistor.
    """
    if not len(sections) == len(r3_ohm) == len(gains):
        raise ValueError("sections, r3_ohm and gains differ in length")

    values = []
    for index, (section, r3, gain) in enumerate(zip(sections, r3_ohm, gains)):
        r1 = r3 / gain
        if index == 0:
            r1 -= source_leg_ohm
        if r1 <= 0:
            raise ValueError(f"section {index + 1}: R1 of {r1} Ohm is not positive")
        values.append({
            "f0_hz": section["f0_hz"],
            "q": section["q"],
            "gain": gain,
            "r1_ohm": r1,
            "r2_ohm": section["q"] * r3,
            "r3_ohm": r3,
            "r4_ohm": r3,
            "c_farad": 1 / (2 * math.pi * section["f0_hz"] * r3),
        })
    return values


def ideal_response(freq_hz, sections, gains=None):
    """Complex response of the cascade of ideal low-pass biquads."""
    if gains is None:
        gains = [1] * len(sections)
    if len(gains) != len(sections):
        raise ValueError("sections and gains differ in length")

    s = 2j * math.pi * np.asarray(freq_hz, dtype=float)
    response = np.ones_like(s)
    for section, gain in zip(sections, gains):
        omega = 2 * math.pi * section["f0_hz"]
        response = response * gain * omega**2 / (s**2 + s * omega / section["q"] + omega**2)
    return response


def perturbed(sections, q_scale=None, f0_scale=None):
    """Copy of the sections with Q and f0 scaled per section (None keeps them)."""
    count = len(sections)
    q_scale = [1.0] * count if q_scale is None else list(q_scale)
    f0_scale = [1.0] * count if f0_scale is None else list(f0_scale)
    if len(q_scale) != count or len(f0_scale) != count:
        raise ValueError("one scale factor a section is needed")
    return [dict(section, f0_hz=section["f0_hz"] * f0, q=section["q"] * q)
            for section, q, f0 in zip(sections, q_scale, f0_scale)]


def setting_drop_ratio(wide_q_scale, narrow_edge_hz=5.0e6, wide_edge_hz=10.0e6):
    """Ratio of the ideal cascade's -3 dB frequencies, wide setting over narrow, with every Q of
    the wide setting scaled by wide_q_scale."""
    if not wide_q_scale > 0:
        raise ValueError(f"Q scale {wide_q_scale} must be positive")
    freq = np.logspace(5, 8, 20001)
    narrow = ideal_response(freq, prototype_sections(edge_hz=narrow_edge_hz))
    wide = perturbed(prototype_sections(edge_hz=wide_edge_hz), q_scale=[wide_q_scale] * 3)
    return measure.drop_hz(freq, ideal_response(freq, wide)) / measure.drop_hz(freq, narrow)
