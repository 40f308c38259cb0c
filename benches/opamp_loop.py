"""Loop gains of one op-amp as the high-Q section's output integrator, by Tian's method."""

import math
import sys

from faiqua import bench, decks, kit, loopgain, probes
from faiqua.spice import read_wrdata

SWEEP = "ac dec 20 100k 3g"

# bank code that the loop locks to at each corner
CODES = {"tt": 12, "slow_hot": 0, "slow_cold": 2, "fast_cold": 30, "slow_cold_rc_low": 30}

# one whole bank, two faiqua_capbank halves, as seen from its two ends, off units included
BANK_C0_F = 7.77e-12
BANK_UNIT_F = 0.201e-12
MIM_MAX_SIDE_UM = 30.0

# R3 and R4 of faiqua_biquad_hq, two 5.73 um strips in parallel, drawn here as one strip
NETWORK_OHM = kit.high_po_ohm(5.73, 104.06) / 2
NETWORK_WIDTH_UM = 5.73

# wire loads of faiqua_biquad_hq on the integrator's nets
INPUT_WIRE_F = 30e-15
OUTPUT_WIRE_F = 40e-15


def bank_plates(code):
    """Equal square MIM plates that add up to the bank's capacitance at a code."""
    farad = BANK_C0_F + code * BANK_UNIT_F
    count = math.ceil(farad / (kit.MIM_M3_F_PER_UM2 * MIM_MAX_SIDE_UM ** 2))
    return count, kit.mim_square_side(farad / count)


def network(corner, code):
    """Integrator network, previous stage and next stage around the op-amp xamp."""
    length = kit.high_po_length(NETWORK_OHM, NETWORK_WIDTH_UM)
    count, side = bank_plates(code)
    resistor = f"sky130_fd_pr__res_high_po w={NETWORK_WIDTH_UM} l={length:.3f}"
    lines = [
        "* The previous op-amp's output and the lossy integrator's virtual ground are a",
        "* mid-supply source, so that the network does not pull the bias block's vcm.",
        f"vmid mid 0 {corner.vdd / 2}",
        f"xr4p mid a2n 0 {resistor}",
        f"xr4n mid a2p 0 {resistor}",
        f"xr3p outp mid 0 {resistor}",
        f"xr3n outn mid 0 {resistor}",
        "* integrating banks, top plate on the virtual ground",
    ]
    for index in range(count):
        lines.append(f"xc2p{index} a2n outp sky130_fd_pr__cap_mim_m3_1 w={side:.2f} l={side:.2f}")
        lines.append(f"xc2n{index} a2p outn sky130_fd_pr__cap_mim_m3_1 w={side:.2f} l={side:.2f}")
    lines += [
        "* DC feedback only, so that the outputs settle at vcm",
        "lfbp outp a2n 1e6",
        "lfbn outn a2p 1e6",
        f"cwa2p a2p 0 {INPUT_WIRE_F:g}",
        f"cwa2n a2n 0 {INPUT_WIRE_F:g}",
        f"cwo2p outp 0 {OUTPUT_WIRE_F:g}",
        f"cwo2n outn 0 {OUTPUT_WIRE_F:g}",
        "* next stage",
        f"rload outp outn {decks.LOAD_DIFF_OHM:g}",
        f"cloadp outp 0 {decks.LOAD_SIDE_F:g}",
        f"cloadn outn 0 {decks.LOAD_SIDE_F:g}",
        "* Tian probes at the inputs",
        "vprobe_p a2p a2p_pin dc 0 ac 0",
        "iprobe_p 0 a2p dc 0 ac 0",
        "vprobe_n a2n a2n_pin dc 0 ac 0",
        "iprobe_n 0 a2n dc 0 ac 0",
        "xamp a2p_pin a2n_pin outp outn vcm ib5 vdd vdd 0 faiqua_opamp",
        "* The operating point otherwise lands on the dead state of outputs at ground, which",
        "* only the power-up ramp of the whole circuit can judge.",
        f".nodeset v(outp)={corner.vdd / 2} v(outn)={corner.vdd / 2} "
        f"v(a2p)={corner.vdd / 2} v(a2n)={corner.vdd / 2}",
    ]
    return "\n".join(lines)


def bias(corner):
    return "\n".join([
        f"vsupply vdd 0 {corner.vdd}",
        "iref 0 ibias 10u",
        "rrefout ibias 0 10meg",
        "xbias ibias 0 0 vcm vhold ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd 0 faiqua_bias",
    ])


RUNS = [
    ("dm_v.txt", [("vprobe_p", 0.5, 0), ("vprobe_n", 0.5, 180)]),
    ("dm_i.txt", [("iprobe_p", 0.5, 0), ("iprobe_n", 0.5, 180)]),
    ("cm_v.txt", [("v.xamp.vprobe_cm", 1, 0)]),
    ("cm_i.txt", [("i.xamp.iprobe_cm", 1, 0)]),
]
DM_VECTORS = ["v(a2p)", "v(a2n)", "i(vprobe_p)", "i(vprobe_n)"]
CM_VECTORS = [f"v(xamp.{probes.CONTROL_NET})", "i(v.xamp.vprobe_cm)"]


def control():
    lines = [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale", "op",
             "let tail_v = v(xamp.tail)", 'echo "tail_v = $&tail_v"']
    for name, settings in RUNS:
        vectors = DM_VECTORS if name.startswith("dm") else CM_VECTORS
        lines += [loopgain.injection(source, magnitude, phase) for source, magnitude, phase in settings]
        lines += [SWEEP, f"wrdata {name} {' '.join(vectors)}"]
        lines += [loopgain.injection(source, 0) for source, _, _ in settings]
    lines.append(".endc")
    return "\n".join(lines)


def margin(folder, kind):
    vectors = DM_VECTORS if kind == "dm" else CM_VECTORS
    vrun = read_wrdata(folder / f"{kind}_v.txt", vectors)
    irun = read_wrdata(folder / f"{kind}_i.txt", vectors)
    return loopgain.margin_from_runs(vrun, irun, vectors)


def main():
    corner = bench.corner_from_env()
    if corner.name not in CODES:
        raise ValueError(f"no bank code for corner {corner.name}")
    code = CODES[corner.name]
    folder = corner.folder / "opamp_loop"
    folder.mkdir(parents=True, exist_ok=True)

    probed = folder / "cells_probed.spice"
    probed.write_text(probes.probe_control_net(corner.netlist.read_text()))
    text = "\n".join([
        f"* op-amp loop gains as the high-Q output integrator at code {code}",
        f".include {corner.header}",
        f".include {probed}",
        bench.upper_cells(("faiqua_bias",)),
        bias(corner),
        network(corner, code),
        control(),
        ".end",
        "",
    ])
    log = bench.run(text, folder, "opamp_loop")

    figures = {}
    for kind in ("dm", "cm"):
        phase, crossing = margin(folder, kind)
        figures[kind] = phase
        print(f"{kind}: pm {phase:.1f} deg at {crossing / 1e6:.1f} MHz", file=sys.stderr)
    tail = [line for line in log.splitlines() if line.startswith("tail_v = ")]
    if len(tail) != 1:
        raise ValueError("no tail voltage in the log")
    bench.emit(code=code, dm_pm_deg=figures["dm"], cm_pm_deg=figures["cm"],
               pm_deg=min(figures.values()), tail_v=float(tail[0].split("=")[1]))


if __name__ == "__main__":
    bench.main("opamp_loop", main)
