"""Tuned input-referred noise from .noise in both settings, averaged over each band as the root of
the mean power."""

from faiqua import bench, decks, measure, tuning
from faiqua.spice import read_wrdata

BAND_HZ = (0.1e6, 4.5e6)
WIDE_BAND_HZ = (0.1e6, 9e6)


def noise_control(stop_hz):
    return f"""
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
noise v(outp,outn) vin dec 40 50k {stop_hz:g}
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
"""


def band_noise(corner, code, folder, wide):
    """Input- and output-referred noise over the setting's band, in V per root Hz."""
    band = WIDE_BAND_HZ if wide else BAND_HZ
    body = decks.filter_netlist(corner, code, wide=wide) + noise_control(band[1] * 4 / 3)
    title = f"filter noise at code {code}" + (", wide setting" if wide else "")
    bench.run(bench.deck(corner, title, body, decks.FILTER_UPPER), folder, "noise")
    data = read_wrdata(folder / "noise.txt", ["inoise_spectrum", "onoise_spectrum"])
    return [measure.average_noise(data.scale, data.vectors[name].real, *band)
            for name in ("inoise_spectrum", "onoise_spectrum")]


def main():
    corner = bench.corner_from_env()
    _, _, lock = tuning.tune_from_estimate(corner)
    narrow_in, narrow_out = band_noise(corner, lock.code, corner.folder / "noise", wide=False)
    wide_in, wide_out = band_noise(corner, lock.code, corner.folder / "noise_wide", wide=True)
    bench.emit(**lock.figures(), input_nv=narrow_in * 1e9, output_nv=narrow_out * 1e9,
               wide_input_nv=wide_in * 1e9, wide_output_nv=wide_out * 1e9)


if __name__ == "__main__":
    bench.main("noise", main)
