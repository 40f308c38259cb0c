"""Linearity of the model at its own tuned code: IM3 against tone level, and compression at 1 MHz.

Records only, run by make model-linearity; the transistors' IM3 row is the im3 bench.
"""

import numpy as np

from faiqua import bench, decks, im3, measure, model, tuning
from faiqua.spice import read_wrdata

TONE_LEVELS_MV = (50, 100, 150, 200, 250, 300, 400, 500)     # peak differential, each tone
SINGLE_HZ = 1e6
SINGLE_LEVELS_MV = (50, 100, 200, 300, 400, 500, 600, 700, 800, 1000, 1200, 1500)
SINGLE_PERIODS = 4


def transient(corner, params, code, emf, t_stop, folder):
    body = model.filter_model_netlist(corner, code, emf=emf) + decks.output_transient_control(t_stop)
    bench.run(model.model_deck(corner, params, f"model transient at code {code}", body),
              folder, "tones")
    data = read_wrdata(folder / "tones.txt", ["vdiff"])
    return data.scale, data.vectors["vdiff"].real


def main():
    corner = bench.corner_from_env()
    params = model.parameters(corner)
    params.save(corner.folder / "model_parameters.json")
    lock = model.tune(corner, params, tuning.PROBE_CODE, corner.folder / "model_loop")
    figures = {"code": lock.code}

    for level in TONE_LEVELS_MV:
        time, v = transient(corner, params, lock.code, im3.tone_sources(level / 1e3),
                            im3.stop_time_s(), corner.folder / f"two_tone_{level}mv")
        figures[f"im3_dbc_{level}mv"] = im3.im3_dbc(time, v)

    gains = []
    for level in SINGLE_LEVELS_MV:
        emf = f"vin emf 0 sin(0 {level / 1e3:g} {SINGLE_HZ:g})"
        t_stop = im3.SETTLE_S + SINGLE_PERIODS / SINGLE_HZ
        time, v = transient(corner, params, lock.code, emf, t_stop, corner.folder / f"single_{level}mv")
        out = measure.tone_amplitude(time, v, SINGLE_HZ, t_start_s=im3.SETTLE_S, periods=SINGLE_PERIODS)
        gains.append(20 * np.log10(out / (level / 1e3)))
    figures["gain_1mhz_db"] = gains[0]
    figures["p1db_in_mv"] = 1e3 * measure.compression_point(
        np.array(SINGLE_LEVELS_MV) / 1e3, gains)
    bench.emit(**figures, **params.figures())


if __name__ == "__main__":
    bench.main("model_linearity", main)
