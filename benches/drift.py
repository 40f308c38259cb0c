"""Lock at the corner's temperature, then the edge at the locked code at each temperature."""

from faiqua import bench, measure, response, tracking, tuning


def main():
    corner = bench.corner_from_env()
    estimate, frequency, lock = tuning.tune_from_estimate(corner)
    edges = {}
    for temp in tracking.DRIFT_TEMPS:
        name = tracking.temp_name(temp)
        freq, h = response.response(corner, lock.code, corner.folder / name.removesuffix("_mhz"),
                                    temp=temp)
        edges[name] = measure.cutoff_hz(freq, h) / 1e6
    bench.emit(lock_temp_c=corner.temp, estimate_code=estimate, replica_mhz=frequency / 1e6,
               **lock.figures(), **edges)


if __name__ == "__main__":
    bench.main("drift", main)
