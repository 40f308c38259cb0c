"""The model's loop from either end of the code range, at one corner.

Records only, run by make model-lock. Each search must end on a code that the model's own
replica needs: the code whose count lies nearest TARGET, or its neighbour when that one's
count is also within the logic's lock band.
"""

from faiqua import bench, measure, model, tuning

ENDS = (0, 31)
WINDOWS = 36                # a search across the whole range, with room to spare


def main():
    corner = bench.corner_from_env()
    params = model.parameters(corner)
    params.save(corner.folder / "model_parameters.json")

    figures, misses = {}, 0
    target = tuning.target_count()
    for start in ENDS:
        lock = model.tune(corner, params, start, corner.folder / f"from{start}", WINDOWS)
        best, counts = model.needed_code(corner, params, lock.code, corner.folder / f"needed{start}")
        freq, h = model.model_response(corner, params, lock.code, corner.folder / f"response{start}")
        right = lock.code in best
        misses += not right
        figures.update({
            f"from{start}_code": lock.code,
            f"from{start}_windows": lock.windows,
            f"from{start}_count": lock.count,
            f"from{start}_replica_count": counts[lock.code],
            f"from{start}_nearest_code": min(counts, key=lambda code: abs(counts[code] - target)),
            f"from{start}_code_distance": abs(lock.code - model.code_at_target(counts, target)),
            f"from{start}_right": int(right),
            f"from{start}_fc_mhz": measure.cutoff_hz(freq, h) / 1e6,
        })
    bench.emit(**figures, misses=misses, target=target, **params.figures())


if __name__ == "__main__":
    bench.main("model_lock", main)
