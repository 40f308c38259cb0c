"""Tuned response: the transistor loop locks from the quick estimate, then .ac at that code in
both settings."""

from faiqua import bench, response, tuning


def main():
    corner = bench.corner_from_env()
    estimate, frequency, lock = tuning.tune_from_estimate(corner)
    freq, h = response.response(corner, lock.code, corner.folder / "response")
    wide_freq, wide_h = response.response(corner, lock.code, corner.folder / "response_wide",
                                          wide=True)
    wide = {f"wide_{name}": value
            for name, value in response.figures(wide_freq, wide_h, wide=True).items()}

    # the same filter at mid-code, as it stands before tuning
    fixed = response.FIXED_CODE
    fixed_freq, fixed_h = response.response(corner, fixed, corner.folder / f"response_code{fixed}",
                                            edge_hz=response.FIXED_EDGE_HZ)
    fixed_fc = response.fixed_cutoff_hz(fixed_freq, fixed_h, lock.code)

    bench.emit(estimate_code=estimate, replica_mhz=frequency / 1e6, **lock.figures(),
               **response.figures(freq, h), fixed_fc_mhz=fixed_fc / 1e6, **wide)


if __name__ == "__main__":
    bench.main("response", main)
