"""The tuning logic in d_cosim around the model's replica, held to the code that the replica needs."""

import argparse
import copy
import shutil
import sys
import time
from pathlib import Path

from faiqua import bench, model, tuning

PARAMETERS = bench.ROOT / "model" / "faiqua_parameters_tt.json"
COSIM_LIBRARY = bench.ROOT / "build" / "cosim" / "faiqua_tune_cosim.so"
VDD = 1.8
TEMP = 27
CODE_MAX = tuning.CODE_MAX

# REPLICA CASES
# The replica's r3 and r4 are scaled together, which scales its period, so that the needed
# code sits low, mid-range and high with its count close to TARGET. Near code 29 one code
# moves the count by under four, the least over the range.
CASES = (
    ("low", 1.25),
    ("mid", 0.965),
    ("high", 0.753),
)

# windows allowed beyond one per code between the start and the needed code
SPARE_WINDOWS = 8


def start_codes(accepted):
    """One code below and one above the accepted codes, then both ends of the range."""
    starts = [min(accepted) - 1, max(accepted) + 1, 0, CODE_MAX]
    return [code for index, code in enumerate(starts)
            if 0 <= code <= CODE_MAX and code not in starts[:index]]


# MODEL RUNS

def scaled(params, scale):
    """The parameters with the replica's r3 and r4 multiplied by scale."""
    result = copy.deepcopy(params)
    for name in ("r3", "r4"):
        result.sections["replica"][name] *= scale
    return result


def replica_needs(corner, params, folder):
    """The accepted codes, walking from the quick estimate's code with model.needed_code, and
    the unrounded code that the replica needs."""
    probe = model.replica_frequency(corner, params, tuning.PROBE_CODE,
                                    folder / f"probe{tuning.PROBE_CODE}")
    guess = tuning.code_for_frequency(probe, tuning.PROBE_CODE, tuning.target_frequency())
    accepted, counts = model.needed_code(corner, params, guess, folder)
    print("  counts " + ", ".join(f"{code}: {counts[code]:.2f}" for code in sorted(counts)),
          flush=True)
    return tuple(accepted), model.code_at_target(counts, tuning.target_count())


def lock_from(corner, params, start, accepted, folder):
    """One loop run from start: its Lock, or None, and the failure that it counts, or ""."""
    windows = min(abs(start - code) for code in accepted) + SPARE_WINDOWS
    try:
        lock = model.tune(corner, params, start, folder, windows=windows)
    except (bench.SimulationError, ValueError) as error:
        return None, f"no lock ({error})"
    if lock.code not in accepted:
        return lock, f"locked on code {lock.code}"
    return lock, ""


def run_cases(corner, params):
    failures = 0
    for name, scale in CASES:
        folder = corner.folder / name
        case_params = scaled(params, scale)
        print(f"case {name}: r3 and r4 of the replica times {scale:g}", flush=True)
        try:
            accepted, unrounded = replica_needs(corner, case_params, folder)
        except (bench.SimulationError, ValueError) as error:
            failures += 1
            print(f"FAIL case {name}: needed code not found, so no run was made ({error})",
                  flush=True)
            continue
        needed = " or ".join(str(code) for code in accepted)
        print(f"  needed code {needed} ({unrounded:.2f} unrounded)", flush=True)

        for start in start_codes(accepted):
            run_folder = folder / f"from{start}"
            shutil.rmtree(run_folder, ignore_errors=True)
            began = time.monotonic()
            lock, failure = lock_from(corner, case_params, start, accepted, run_folder)
            seconds = time.monotonic() - began
            result = (f"code {lock.code} windows {lock.windows} count {lock.count} "
                      f"distance {abs(lock.code - unrounded):.2f}" if lock else "no code")
            line = f"case {name} needed {needed} from {start}: {result}, {seconds:.1f} s"
            if failure:
                failures += 1
                print(f"FAIL {line}: {failure}", flush=True)
            else:
                print(f"ok   {line}", flush=True)
    return failures


# COMMAND

def main(arguments=None):
    parser = argparse.ArgumentParser(
        description="Run the tuning logic in d_cosim against the model's replica")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--parameters", type=Path, default=PARAMETERS)
    options = parser.parse_args(arguments)

    missing = [path for path in (options.parameters, model.OSDI, COSIM_LIBRARY)
               if not path.is_file()]
    if missing:
        sys.exit(f"logic_cosim: missing {', '.join(str(path) for path in missing)}")
    if shutil.which("ngspice") is None:
        sys.exit("logic_cosim: ngspice is not on the path")

    # Model decks include neither a kit header nor a cell netlist, so both name the model's.
    corner = bench.Corner(name="tt", vdd=VDD, temp=TEMP, folder=options.out.resolve(),
                          header=model.NETLIST, netlist=model.NETLIST)

    # a stale model or an unset kit would fail every run, so it stops the command instead
    try:
        params = model.Parameters.load(options.parameters)
        model.model_deck(corner, params, "check", "")
        model.logic_cells()
    except bench.SimulationError as error:
        sys.exit(f"logic_cosim: {error}")
    corner.folder.mkdir(parents=True, exist_ok=True)

    failures = run_cases(corner, params)
    print(f"cosim_failures = {failures}")


if __name__ == "__main__":
    main()
