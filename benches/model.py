"""Verilog-A model against the transistors at one corner.

Block simulations give the model's parameters. The transistor loop locks from the quick
estimate and its filter is swept at that code, the model is swept at the same code, and the
model's own loop, with the logic in d_cosim, locks from mid-range.
"""

from faiqua import bench, measure, model, response, tuning


def main():
    corner = bench.corner_from_env()
    params = model.parameters(corner)
    params.save(corner.folder / "model_parameters.json")

    _, _, lock = tuning.tune_from_estimate(corner)
    freq, h = response.response(corner, lock.code, corner.folder / "response")
    fc = measure.cutoff_hz(freq, h)
    model_freq, model_h = model.model_response(corner, params, lock.code,
                                               corner.folder / "model_response")
    model_fc = measure.cutoff_hz(model_freq, model_h)

    model_lock = model.tune(corner, params, tuning.PROBE_CODE, corner.folder / "model_loop")
    model_freq, model_h = model.model_response(corner, params, model_lock.code,
                                               corner.folder / "model_tuned")
    bench.emit(code=lock.code, fc_mhz=fc / 1e6, model_fc_mhz=model_fc / 1e6,
               fc_err_pct=100 * abs(model_fc / fc - 1),
               model_code=model_lock.code, model_windows=model_lock.windows,
               model_count=model_lock.count,
               model_tuned_fc_mhz=measure.cutoff_hz(model_freq, model_h) / 1e6,
               **params.figures())


if __name__ == "__main__":
    bench.main("model", main)
