"""Tuned two-tone IM3 in both settings: 1.5 and 2 MHz, then 3 and 4 MHz in the wide setting, at
250 mV peak differential each, FFT over whole periods."""

from faiqua import bench, decks, im3, tuning
from faiqua.spice import read_wrdata


def two_tone(corner, code, tones, wide, folder):
    netlist = decks.filter_netlist(corner, code, emf=im3.tone_sources(tones=tones), wide=wide)
    control = decks.output_transient_control(im3.stop_time_s(tones))
    title = f"two-tone test at code {code}" + (", wide setting" if wide else "")
    bench.run(bench.deck(corner, title, netlist + control, decks.FILTER_UPPER), folder, "im3")
    data = read_wrdata(folder / "tones.txt", ["vdiff"])
    return im3.im3_dbc(data.scale, data.vectors["vdiff"].real, tones)


def main():
    corner = bench.corner_from_env()
    _, _, lock = tuning.tune_from_estimate(corner)
    narrow = two_tone(corner, lock.code, im3.NARROW, False, corner.folder / "im3")
    wide = two_tone(corner, lock.code, im3.WIDE, True, corner.folder / "im3_wide")
    bench.emit(**lock.figures(), im3_dbc=narrow, wide_im3_dbc=wide)


if __name__ == "__main__":
    bench.main("im3", main)
