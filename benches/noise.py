"""Tuned input-referred noise from .noise, averaged over the band as the root of the mean power."""

from faiqua import bench, decks, measure, tuning
from faiqua.spice import read_wrdata

NOISE_CONTROL = """
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
noise v(outp,outn) vin dec 40 50k 6meg
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
"""


def main():
    corner = bench.corner_from_env()
    _, _, lock = tuning.tune_from_estimate(corner)
    folder = corner.folder / "noise"
    body = decks.filter_netlist(corner, lock.code) + NOISE_CONTROL
    bench.run(bench.deck(corner, f"filter noise at code {lock.code}", body, decks.FILTER_UPPER),
              folder, "noise")
    data = read_wrdata(folder / "noise.txt", ["inoise_spectrum", "onoise_spectrum"])
    density = data.vectors["inoise_spectrum"].real
    bench.emit(**lock.figures(),
               input_nv=measure.average_noise(data.scale, density) * 1e9,
               output_nv=measure.average_noise(data.scale, data.vectors["onoise_spectrum"].real) * 1e9)


if __name__ == "__main__":
    bench.main("noise", main)
