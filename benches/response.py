"""Tuned response: the transistor loop locks from the quick estimate, then .ac at that code."""

from faiqua import bench, response, tuning


def main():
    corner = bench.corner_from_env()
    estimate, frequency, lock = tuning.tune_from_estimate(corner)
    freq, h = response.response(corner, lock.code, corner.folder / "response")
    bench.emit(estimate_code=estimate, replica_mhz=frequency / 1e6, **lock.figures(),
               **response.figures(freq, h))


if __name__ == "__main__":
    bench.main("response", main)
