"""Tuned two-tone IM3: 1.5 and 2 MHz at 250 mV peak differential each, FFT over whole periods."""

from faiqua import bench, decks, measure, tuning
from faiqua.spice import read_wrdata

TONE_PEAK_V = 0.25
F1_HZ = 1.5e6
F2_HZ = 2.0e6
SETTLE_S = 4e-6
PERIODS = 3             # of the 2 us common period


def main():
    corner = bench.corner_from_env()
    _, _, lock = tuning.tune_from_estimate(corner)
    folder = corner.folder / "im3"
    t_stop = SETTLE_S + PERIODS * 2e-6
    tones = (f"vin emf tone2 sin(0 {TONE_PEAK_V} {F1_HZ:g})\n"
             f"vtone2 tone2 0 sin(0 {TONE_PEAK_V} {F2_HZ:g})")
    netlist = decks.filter_netlist(corner, lock.code, emf=tones)
    control = decks.output_transient_control(t_stop)
    bench.run(bench.deck(corner, f"two-tone test at code {lock.code}", netlist + control,
                         decks.FILTER_UPPER), folder, "im3")
    data = read_wrdata(folder / "tones.txt", ["vdiff"])
    im3 = measure.im3_dbc(data.scale, data.vectors["vdiff"].real, F1_HZ, F2_HZ,
                          t_start_s=SETTLE_S, periods=PERIODS)
    bench.emit(**lock.figures(), im3_dbc=im3)


if __name__ == "__main__":
    bench.main("im3", main)
