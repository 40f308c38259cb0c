"""Lock run of the transistor loop with the logic in d_cosim, one code from the estimate's code."""

from faiqua import bench, tuning


def main():
    corner = bench.corner_from_env()
    code, _ = tuning.estimate_code(corner)
    code_init = code - 1 if code > 0 else code + 1
    lock = tuning.tune(corner, code_init)
    bench.emit(code_init=code_init, **lock.figures(), codes_moved=abs(lock.code - code_init),
               lock_time_us=lock.lock_time_s * 1e6)


if __name__ == "__main__":
    bench.main("lock", main)
