"""Tuned response: the transistor loop locks from the quick estimate, then .ac at that code."""

from faiqua import bench, response, tuning


def main():
    corner = bench.corner_from_env()
    estimate, frequency, lock = tuning.tune_from_estimate(corner)
    freq, h = response.response(corner, lock.code, corner.folder / "response")

    # the same filter at mid-code, as it stands before tuning
    fixed = response.FIXED_CODE
    fixed_freq, fixed_h = response.response(corner, fixed, corner.folder / f"response_code{fixed}",
                                            edge_hz=response.FIXED_EDGE_HZ)
    fixed_fc = response.fixed_cutoff_hz(fixed_freq, fixed_h, lock.code)

    bench.emit(estimate_code=estimate, replica_mhz=frequency / 1e6, **lock.figures(),
               **response.figures(freq, h), fixed_fc_mhz=fixed_fc / 1e6)


if __name__ == "__main__":
    bench.main("response", main)
