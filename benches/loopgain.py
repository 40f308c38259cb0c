"""Tuned loop gains by Tian's method in both settings: each op-amp's differential loop at its
inputs and its CMFB loop at the control net."""

import sys

from faiqua import bench, decks, loopgain, probes, tuning
from faiqua.spice import read_wrdata


def margins(corner, code, folder, probed_netlist, biquads, wide):
    """Worst DM and CM phase margins of the twelve op-amps in one setting."""
    plan = loopgain.probe_runs()
    setting = "wide" if wide else "narrow"
    text = "\n".join([
        f"* loop gains at code {code}, {setting} setting",
        f".include {corner.header}",
        f".include {probed_netlist}",
        biquads,
        bench.upper_cells(("faiqua_filter", "faiqua_digital")),
        decks.filter_netlist(corner, code, wide=wide),
        loopgain.probe_control(plan),
        ".end",
        "",
    ])
    folder.mkdir(parents=True, exist_ok=True)
    bench.run(text, folder, "loopgain")

    worst = {"dm": [], "cm": []}
    for kind, tag, file_v, file_i, vectors in loopgain.loops(plan):
        vrun = read_wrdata(folder / file_v, vectors)
        irun = read_wrdata(folder / file_i, vectors)
        margin, crossing = loopgain.margin_from_runs(vrun, irun, vectors)
        worst[kind].append(margin)
        print(f"{setting} {kind} {tag}: pm {margin:.1f} deg at {crossing / 1e6:.1f} MHz",
              file=sys.stderr)
    return min(worst["dm"]), min(worst["cm"])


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

    pm, cm_pm = margins(corner, lock.code, folder, probed_netlist, biquads, wide=False)
    wide_pm, wide_cm_pm = margins(corner, lock.code, corner.folder / "loopgain_wide",
                                  probed_netlist, biquads, wide=True)
    bench.emit(code=lock.code, pm_deg=pm, cm_pm_deg=cm_pm, wide_pm_deg=wide_pm,
               wide_cm_pm_deg=wide_cm_pm)


if __name__ == "__main__":
    bench.main("loopgain", main)
