"""Whole circuit from reset until locked, supply and output common mode after lock, then .ac; at tt
the same after a change to the wide setting at the kept code, and .ac in that setting."""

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
FULL_RANGE = "FAIQUA_TOP_CODE_INIT"


def top_netlist(corner, code_init):
    return "\n".join([
        tuning.sources(corner, code_init),
        "* idle input through the 1 kOhm source",
        f"vsrccm srccm 0 {corner.vcm}",
        f"rsrcp srccm inp {decks.SOURCE_LEG_OHM}",
        f"rsrcn srccm inn {decks.SOURCE_LEG_OHM}",
        "* narrow setting until the run raises wide after lock",
        "vwide widesrc 0 dc 0",
        "xwidebuf widesrc 0 0 vdd vdd wide sky130_fd_sc_hd__buf_2",
        "xtop inp inn outp outn refclk ibias start rst_n wide ci4 ci3 ci2 ci1 ci0 "
        "code4 code3 code2 code1 code0 locked vdd 0 faiqua_top",
        f"rload outp outn {decks.LOAD_DIFF_OHM:g}",
        f"cloadp outp 0 {decks.LOAD_SIDE_F:g}",
        f"cloadn outn 0 {decks.LOAD_SIDE_F:g}",
    ])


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
    save = lock_vectors + ["v(outp)", "v(outn)", "v(wide)", "i(vsupply)"] + inner
    change = ("vwide", corner.vdd, CHANGE_RUN_S) if corner.name == CHANGE_CORNER else None
    body = top_netlist(corner, code_init) + tuning.lock_control(corner, t_stop, AFTER_LOCK_S, save,
                                                                change)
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

    # narrow setting after lock, up to the change if there is one
    t1 = lock.lock_time_s + SETTLE_AFTER_LOCK_S
    t_narrow = float(changes[0]) if change else float(time[-1])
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
    if change:
        bench.emit(**setting_change(corner, lock, data, t_narrow))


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
             "faiqua_opamp, faiqua_capbank and faiqua_comparator are their extracted layouts, "
             "faiqua_bias its schematic.",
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
