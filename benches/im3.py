"""Tuned two-tone IM3: 1.5 and 2 MHz at 250 mV peak differential each, FFT over whole periods."""

from faiqua import bench, decks, im3, tuning
from faiqua.spice import read_wrdata


def main():
    corner = bench.corner_from_env()
    _, _, lock = tuning.tune_from_estimate(corner)
    folder = corner.folder / "im3"
    netlist = decks.filter_netlist(corner, lock.code, emf=im3.tone_sources())
    control = decks.output_transient_control(im3.stop_time_s())
    bench.run(bench.deck(corner, f"two-tone test at code {lock.code}", netlist + control,
                         decks.FILTER_UPPER), folder, "im3")
    data = read_wrdata(folder / "tones.txt", ["vdiff"])
    bench.emit(**lock.figures(), im3_dbc=im3.im3_dbc(data.scale, data.vectors["vdiff"].real))


if __name__ == "__main__":
    bench.main("im3", main)
