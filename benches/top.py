"""Whole circuit from reset until locked, supply and output common mode after lock, then .ac; at tt
and slow_cold a power-down and wake-up at the kept code with a 1 MHz tone; at tt the same after a
change to the wide setting at the kept code, and .ac in that setting."""

import math
import os
import sys
from pathlib import Path

from faiqua import bench, decks, measure, response, tuning
from faiqua.spice import read_wrdata

AFTER_LOCK_S = 2e-6
SETTLE_AFTER_LOCK_S = 1e-6
AFTER_CHANGE_S = 2e-6
CHANGE_RUN_S = AFTER_CHANGE_S + 50e-9  # wide reaches the filter a buffer delay after the source
# The change of setting runs at tt, where its rows are; the response bench gives the wide
# setting at every corner from its own lock.
CHANGE_CORNER = "tt"
CM_WINDOW_S = 0.1e-6        # the output common mode is read over this much before AFTER_CHANGE_S

# WAKE-UP
WAKE_CORNERS = ("tt", "slow_cold")
TONE_HZ = 1e6
TONE_EMF_V = 0.25           # peak differential source EMF
TONE_SETTLE_S = 3e-6        # the reference is the last whole period before pd rises
PD_HOLD_S = 5e-6
WAKE_S = 2e-6               # the rows read whole periods from this long after pd falls
WAKE_PERIODS = 2
FULL_RANGE = "FAIQUA_TOP_CODE_INIT"


def main():
    corner = bench.corner_from_env()
    estimate, _ = tuning.estimate_code(corner)

    # make full-range starts every corner from mid-range instead
    full_range = os.environ.get(FULL_RANGE)
    code_init = int(full_range) if full_range else estimate
    windows = 17 if full_range else 4

    t_stop = tuning.loop_stop_time(windows=windows)
    inner = ["v(xtop.xfilter.s1p)", "v(xtop.xfilter.s1n)", "v(xtop.xfilter.s2p)", "v(xtop.xfilter.s2n)"]
    trains = tuple(name.replace("v(", "v(xtop.") for name in tuning.CMP_VECTORS)
    replica = tuple(name.replace("v(", "v(xtop.") for name in tuning.REPLICA_VECTORS)
    lock_vectors = [name for name in tuning.LOCK_VECTORS
                    if name not in tuning.CMP_VECTORS + tuning.REPLICA_VECTORS]
    lock_vectors += trains + replica
    save = lock_vectors + ["v(outp)", "v(outn)", "v(wide)", "v(pd)", "v(xtop.replica_en)",
                           "i(vsupply)"] + inner
    wake = corner.name in WAKE_CORNERS
    change = corner.name == CHANGE_CORNER
    steps = []
    if wake:
        steps += [([("vtoneamp", TONE_EMF_V)], TONE_SETTLE_S), ([("vpd", corner.vdd)], PD_HOLD_S),
                  ([("vpd", 0)], WAKE_S + WAKE_PERIODS / TONE_HZ + 50e-9)]
    if change:
        steps += [([("vtoneamp", 0), ("vwide", corner.vdd)], CHANGE_RUN_S)]
    tone = (f"btone emf 0 v = v(toneamp) * sin({2 * math.pi * TONE_HZ:.6g} * time)\n"
            "vtoneamp toneamp 0 dc 0")
    body = (tuning.top_netlist(corner, code_init, tone)
            + tuning.lock_control(corner, t_stop, AFTER_LOCK_S, save, steps))
    folder = corner.folder / "top"
    bench.run(bench.deck(corner, f"whole circuit from code {code_init}", body), folder, "loop")
    lock = tuning.read_lock(folder, corner, code_init, t_stop, save, cmp=trains, replica=replica)

    data = read_wrdata(folder / "loop.txt", save)
    time = data.scale
    supply = -data.vectors["i(vsupply)"].real
    common = (data.vectors["v(outp)"] + data.vectors["v(outn)"]).real / 2
    changes = measure.rising_crossings(time, data.vectors["v(wide)"].real - corner.vcm)
    if changes.size != (1 if change else 0):
        raise bench.SimulationError(f"wide rose {changes.size} times after lock")

    pd_level = data.vectors["v(pd)"].real - corner.vcm
    rises, falls = measure.rising_crossings(time, pd_level), measure.rising_crossings(time, -pd_level)
    if rises.size != falls.size or rises.size != (1 if wake else 0):
        raise bench.SimulationError(f"pd rose {rises.size} and fell {falls.size} times")

    # narrow setting after lock, up to the first step if there is one
    t1 = lock.lock_time_s + SETTLE_AFTER_LOCK_S
    t_narrow = lock.lock_time_s + AFTER_LOCK_S - 5e-9 if steps else float(time[-1])
    if t_narrow - t1 < 0.5 * (AFTER_LOCK_S - SETTLE_AFTER_LOCK_S):
        raise bench.SimulationError(f"the narrow setting ended {(t_narrow - lock.lock_time_s) * 1e6:.2f} us "
                                    "after lock")
    idd = measure.time_average(time, supply, t1, t_narrow)
    vocm = measure.time_average(time, common, t1, t_narrow)

    # every section's op-amps alive after the power-up ramp
    inner_error = 0.0
    for positive, negative in (inner[0:2], inner[2:4]):
        level = (data.vectors[positive] + data.vectors[negative]).real / 2
        inner_error = max(inner_error, abs(measure.time_average(time, level, t1, t_narrow) - corner.vcm))

    freq, h = response.response(corner, lock.code, corner.folder / "top_ac")
    figures = response.figures(freq, h)
    bench.emit(code_init=code_init, **lock.figures(),
               lock_time_us=lock.lock_time_s * 1e6, fc_mhz=figures["fc_mhz"],
               idd_ma=idd * 1e3, vocm_err_mv=abs(vocm - corner.vcm) * 1e3,
               inner_cm_err_mv=inner_error * 1e3)
    if wake:
        bench.emit(**wake_up(corner, lock, data, float(rises[0]), float(falls[0])))
    if change:
        bench.emit(**setting_change(corner, lock, data, float(changes[0])))


def wake_up(corner, lock, data, t_down, t_up):
    """Tone and output common mode after pd falls, against the last period before it rose.

    The code must stay and the replica stay off, since a lock kept through power-down needs
    no new search.
    """
    time = data.scale
    t_read = t_up + WAKE_S
    if time[-1] < t_read + WAKE_PERIODS / TONE_HZ:
        raise bench.SimulationError(f"the run ended {(time[-1] - t_up) * 1e6:.2f} us after pd fell")
    kept = tuning.code_at(data, corner, time[-1])
    if kept != lock.code:
        raise bench.SimulationError(f"the code moved from {lock.code} to {kept} through power-down")
    after = time >= t_down
    if (data.vectors["v(xtop.replica_en)"].real[after].max() > corner.vcm
            or data.vectors["v(locked)"].real[after].min() < corner.vcm):
        raise bench.SimulationError("a search ran after power-down")
    outp, outn = data.vectors["v(outp)"].real, data.vectors["v(outn)"].real
    tone_db, cm_error = measure.recovery_errors(time, outp - outn, (outp + outn) / 2, TONE_HZ,
                                                reference_s=t_down - 1 / TONE_HZ, from_s=t_read,
                                                periods=WAKE_PERIODS)
    return {"wake_tone_err_db": tone_db, "wake_cm_err_mv": cm_error * 1e3}


def setting_change(corner, lock, data, t_change):
    """Wide edge at the kept code, supply current and output common mode after wide rose."""
    time = data.scale
    t2 = t_change + AFTER_CHANGE_S
    if time[-1] < t2:
        raise bench.SimulationError(f"the run ended {(time[-1] - t_change) * 1e6:.2f} us after wide rose")
    kept = tuning.code_at(data, corner, time[-1])
    if kept != lock.code:
        raise bench.SimulationError(f"the code moved from {lock.code} to {kept} after wide rose")
    supply = -data.vectors["i(vsupply)"].real
    common = (data.vectors["v(outp)"] + data.vectors["v(outn)"]).real / 2
    idd = measure.time_average(time, supply, t_change + SETTLE_AFTER_LOCK_S, t2)
    vocm = measure.time_average(time, common, t2 - CM_WINDOW_S, t2)
    freq, h = response.response(corner, lock.code, corner.folder / "top_ac_wide", wide=True)
    return {"wide_fc_mhz": response.figures(freq, h, wide=True)["fc_mhz"], "wide_idd_ma": idd * 1e3,
            "wide_vocm_err_mv": abs(vocm - corner.vcm) * 1e3}


# FULL-RANGE TABLE
TABLE_FIGURES = ("code_init", "needed_code", "code", "code_distance", "windows", "count", "clipped",
                 "lock_time_us", "fc_mhz", "idd_ma", "vocm_err_mv")


def full_range_table(folder, corners):
    """A Markdown table of top's runs under a signoff sim folder; a run that failed gives its error."""
    lines = ["Generated by `make full-range` (benches/top.py from code 16 at every corner). "
             "faiqua_opamp, faiqua_capbank, faiqua_bias and faiqua_comparator are their "
             "extracted layouts.",
             "",
             "| corner | " + " | ".join(TABLE_FIGURES) + " | result |",
             "|---" * (len(TABLE_FIGURES) + 2) + "|"]
    for corner in corners:
        log = Path(folder) / "spec" / "top" / corner / "command.log"
        figures, last = {}, "no log"
        if log.is_file():
            text = [line.strip() for line in log.read_text().splitlines() if line.strip()]
            last = text[-1] if text else "empty log"
            for line in text:
                name, _, value = line.partition(" = ")
                if name in TABLE_FIGURES:
                    figures[name] = value
        complete = all(name in figures for name in TABLE_FIGURES)
        result = "locked" if complete else f"failed: {last.replace('|', '/')}"
        cells = [figures.get(name, "") for name in TABLE_FIGURES]
        lines.append(f"| {corner} | " + " | ".join(cells) + f" | {result} |")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if sys.argv[1:2] == ["--table"]:
        if len(sys.argv) != 5:
            sys.exit("usage: top.py --table FOLDER CORNERS OUTPUT")
        Path(sys.argv[4]).write_text(full_range_table(sys.argv[2], sys.argv[3].split(",")))
    else:
        bench.main("top", main)
