"""Frequency response of the filter at a code, and its figures."""

from pathlib import Path

import numpy as np

from faiqua import bench, decks, measure, tuning
from faiqua.spice import read_wrdata

EDGE_HZ = (3.5e6, 7e6)

# WIDE SETTING
# Every frequency of the narrow figures doubles: the edge search, the ripple band and the
# rejection point.
WIDE_SCALE = 2

# CUTOFF BEFORE TUNING
FIXED_CODE = 16
FIXED_EDGE_HZ = (2.5e6, 9e6)    # the corners put the untuned edge from about 3.6 to 6.3 MHz


def ac_control(points_per_decade_wide=50, points_per_decade_edge=1000, edge_hz=EDGE_HZ, stop_hz=30e6):
    # fine sweep around the edge, since the edge is read by interpolation
    return f"""
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(outp) v(outn)
ac dec {points_per_decade_wide} 10k {stop_hz:g}
let hdiff = v(outp) - v(outn)
wrdata wide.txt hdiff
ac dec {points_per_decade_edge} {edge_hz[0]:g} {edge_hz[1]:g}
let hdiff = v(outp) - v(outn)
wrdata edge.txt hdiff
.endc
"""


def response(corner, code, folder, edge_hz=EDGE_HZ, temp=None, wide=False):
    """Merged wide and edge sweeps of the differential gain from the source EMF.

    temp runs the deck at another temperature than the corner's, since the last .temp
    line in a deck is the one that ngspice uses. wide runs the filter in its wide setting,
    over a sweep and edge scaled to it.
    """
    body = decks.filter_netlist(corner, code, wide=wide)
    if temp is not None:
        body += f"\n.temp {temp:g}"
    if wide:
        body += ac_control(edge_hz=tuple(WIDE_SCALE * f for f in edge_hz), stop_hz=40e6)
    else:
        body += ac_control(edge_hz=edge_hz)
    title = (f"filter response at code {code}" + (", wide setting" if wide else "")
             + ("" if temp is None else f", {temp:g} C"))
    bench.run(bench.deck(corner, title, body, decks.FILTER_UPPER), folder, "response")
    return read_response(folder)


def read_response(folder, files=("wide.txt", "edge.txt")):
    """The wide and edge sweeps of a response run, merged on one frequency axis."""
    parts = [read_wrdata(Path(folder) / name, ["hdiff"]) for name in files]
    freq = np.concatenate([part.scale for part in parts])
    h = np.concatenate([part.vectors["hdiff"] for part in parts])
    order = np.argsort(freq, kind="stable")
    freq, h = freq[order], h[order]
    keep = np.concatenate([[True], np.diff(freq) > 0])
    return freq[keep], h[keep]


def figures(freq, h, wide=False):
    scale = WIDE_SCALE if wide else 1
    return {
        "fc_mhz": measure.cutoff_hz(freq, h, search_from_hz=15e6 * scale,
                                    band=(0.1e6, 4.5e6 * scale)) / 1e6,
        "ripple_db": measure.ripple_db(freq, h, 4.5e6 * scale),
        "rejection_db": measure.rejection_db(freq, h, 15e6 * scale),
        "dc_gain_db": float(20 * np.log10(abs(h[0]))),
    }


def fixed_cutoff_hz(freq, h, tuned_code, fixed_code=FIXED_CODE):
    """Ripple-band edge of the response at fixed_code, for a filter that tunes to tuned_code.

    Untuned, the edge can fall below 4.5 MHz, where the passband minimum would be read in the
    stopband, so the passband and the search start are scaled by the bank's capacitance ratio
    to where they sit on the tuned response.
    """
    if not (0 <= tuned_code <= 31 and 0 <= fixed_code <= 31):
        raise ValueError(f"codes {tuned_code} and {fixed_code} must lie in 0 to 31")
    scale = (1 + tuned_code * tuning.UNIT_RATIO) / (1 + fixed_code * tuning.UNIT_RATIO)
    return measure.cutoff_hz(freq, h, search_from_hz=15e6 * scale, band=(0.1e6, 4.5e6 * scale))
