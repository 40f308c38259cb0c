"""Tuned loop gains by Tian's method: each op-amp's differential loop at its inputs and its CMFB
loop at the control net."""

import sys

from faiqua import bench, decks, loopgain, probes, tuning
from faiqua.spice import read_wrdata


def main():
    corner = bench.corner_from_env()
    _, _, lock = tuning.tune_from_estimate(corner)
    folder = corner.folder / "loopgain"
    folder.mkdir(parents=True, exist_ok=True)

    # probed copies of the cells and the biquads
    netlist = probes.probe_control_net(corner.netlist.read_text())
    probed_netlist = folder / "cells_probed.spice"
    probed_netlist.write_text(netlist)
    biquads = bench.upper_cells(("faiqua_biquad",))
    for subckt in ("faiqua_biquad", "faiqua_biquad_hq"):
        biquads = probes.probe_inputs(biquads, subckt)

    plan = loopgain.probe_runs()
    text = "\n".join([
        f"* loop gains at code {lock.code}",
        f".include {corner.header}",
        f".include {probed_netlist}",
        biquads,
        bench.upper_cells(("faiqua_filter", "faiqua_digital")),
        decks.filter_netlist(corner, lock.code),
        loopgain.probe_control(plan),
        ".end",
        "",
    ])
    bench.run(text, folder, "loopgain")

    margins = {"dm": [], "cm": []}
    for kind, tag, file_v, file_i, vectors in loopgain.loops(plan):
        vrun = read_wrdata(folder / file_v, vectors)
        irun = read_wrdata(folder / file_i, vectors)
        margin, crossing = loopgain.margin_from_runs(vrun, irun, vectors)
        margins[kind].append(margin)
        print(f"{kind} {tag}: pm {margin:.1f} deg at {crossing / 1e6:.1f} MHz", file=sys.stderr)

    bench.emit(code=lock.code, pm_deg=min(margins["dm"]), cm_pm_deg=min(margins["cm"]))


if __name__ == "__main__":
    bench.main("loopgain", main)
