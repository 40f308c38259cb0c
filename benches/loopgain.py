"""Tuned loop gains by Tian's method: each op-amp's differential loop at its inputs and its CMFB
loop at the control net."""

import sys

from faiqua import bench, decks, loopgain, probes, tuning
from faiqua.spice import read_wrdata

SWEEP = "ac dec 20 100k 3g"


def runs():
    """(file, settings, vectors) of every AC run; each run clears the probes it set."""
    plan = []
    for section, amplifier in probes.positions():
        prefix = f"xfilter.{section}"
        nets = probes.AMPLIFIERS[amplifier]
        vsrc = [f"v.{prefix}.vprobe_{net}" for net in nets]
        isrc = [f"i.{prefix}.iprobe_{net}" for net in nets]
        dm_vectors = [f"v({prefix}.{net})" for net in nets] + [f"i({source})" for source in vsrc]
        tag = f"{section}_{amplifier}"
        plan.append((f"dm_v_{tag}.txt", [(vsrc[0], 0.5, 0), (vsrc[1], 0.5, 180)], dm_vectors))
        plan.append((f"dm_i_{tag}.txt", [(isrc[0], 0.5, 0), (isrc[1], 0.5, 180)], dm_vectors))
        control = f"{prefix}.{amplifier}"
        cm_vectors = [f"v({control}.{probes.CONTROL_NET})", f"i(v.{control}.vprobe_cm)"]
        plan.append((f"cm_v_{tag}.txt", [(f"v.{control}.vprobe_cm", 1, 0)], cm_vectors))
        plan.append((f"cm_i_{tag}.txt", [(f"i.{control}.iprobe_cm", 1, 0)], cm_vectors))
    return plan


def control(plan):
    lines = [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale"]
    for name, settings, vectors in plan:
        lines += [loopgain.injection(source, magnitude, phase) for source, magnitude, phase in settings]
        lines += [SWEEP, f"wrdata {name} {' '.join(vectors)}"]
        lines += [loopgain.injection(source, 0) for source, _, _ in settings]
    lines.append(".endc")
    return "\n".join(lines)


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

    plan = runs()
    text = "\n".join([
        f"* loop gains at code {lock.code}",
        f".include {corner.header}",
        f".include {probed_netlist}",
        biquads,
        bench.upper_cells(("faiqua_filter", "faiqua_digital")),
        decks.filter_netlist(corner, lock.code),
        control(plan),
        ".end",
        "",
    ])
    bench.run(text, folder, "loopgain")

    margins = {"dm": [], "cm": []}
    for index in range(0, len(plan), 2):
        (vname, _, vectors), (iname, _, _) = plan[index], plan[index + 1]
        vrun = read_wrdata(folder / vname, vectors)
        irun = read_wrdata(folder / iname, vectors)
        kind = vname[:2]
        margin, crossing = loopgain.margin_from_runs(vrun, irun, vectors)
        margins[kind].append(margin)
        print(f"{kind} {vname[5:-4]}: pm {margin:.1f} deg at {crossing / 1e6:.1f} MHz",
              file=sys.stderr)

    bench.emit(code=lock.code, pm_deg=min(margins["dm"]), cm_pm_deg=min(margins["cm"]))


if __name__ == "__main__":
    bench.main("loopgain", main)
