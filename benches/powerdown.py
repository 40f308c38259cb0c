"""Supply current of the whole circuit with pd high and refclk stopped, the logic holding the code
that reset loaded."""

from faiqua import bench, measure, tuning
from faiqua.spice import read_wrdata

CODE_INIT = 12
PD_RISE_S = 1e-6
CLOCK_CYCLES = 40           # refclk stops low 1.25 us after pd rises, long after the logic saw it
READ_FROM_S = 4e-6
STOP_S = 6e-6
SAVE = ["i(vsupply)", "v(pd)", "v(locked)", "v(xtop.replica_en)",
        "v(code4)", "v(code3)", "v(code2)", "v(code1)", "v(code0)"]


def control():
    return f"""
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save {' '.join(SAVE)}
tran 0.5n {STOP_S:g} 0 {tuning.MAX_STEP_S:g}
wrdata powerdown.txt {' '.join(SAVE)}
.endc
"""


def main():
    corner = bench.corner_from_env()
    pd = f"pwl(0 0 {PD_RISE_S:g} 0 {PD_RISE_S + 1e-9:g} {corner.vdd})"
    body = tuning.top_netlist(corner, CODE_INIT, pd=pd, clock_cycles=CLOCK_CYCLES, start=False)
    folder = corner.folder / "powerdown"
    bench.run(bench.deck(corner, "whole circuit powered down", body + control()), folder, "powerdown")

    data = read_wrdata(folder / "powerdown.txt", SAVE)
    time = data.scale
    read = time >= READ_FROM_S
    if tuning.code_at(data, corner, time[-1]) != CODE_INIT:
        raise bench.SimulationError("the code did not hold through power-down")
    pd_high = data.vectors["v(pd)"].real[read].min() > corner.vcm
    search_off = max(data.vectors[name].real[read].max()
                     for name in ("v(locked)", "v(xtop.replica_en)")) < corner.vcm
    if not (pd_high and search_off):
        raise bench.SimulationError("pd, locked or replica_en is not where power-down leaves it")
    idd = measure.time_average(time, -data.vectors["i(vsupply)"].real, READ_FROM_S, STOP_S)
    bench.emit(code=CODE_INIT, pd_idd_ua=idd * 1e6)


if __name__ == "__main__":
    bench.main("powerdown", main)
