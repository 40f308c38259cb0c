import math
from types import SimpleNamespace
import shutil
import subprocess

import numpy as np
import pytest

from faiqua import loopgain, spice


class Network:
    """Small nodal-analysis model with ideal probes, solved per frequency."""

    def __init__(self, nodes):
        self.index = {name: number for number, name in enumerate(nodes)}
        self.admittances = []   # (node, node, function of s)
        self.transconductances = []   # (out+, out-, in+, in-, gm)
        self.probes = []   # (x, y, voltage, current)

    def admittance(self, a, b, function):
        self.admittances.append((a, b, function))

    def vccs(self, out_from, out_to, in_plus, in_minus, gm):
        """Current gm * v(in_plus, in_minus) flowing from out_from to out_to through the source."""
        self.transconductances.append((out_from, out_to, in_plus, in_minus, gm))

    def probe(self, x, y, voltage, current):
        self.probes.append((x, y, voltage, current))

    def solve(self, s):
        size = len(self.index) + len(self.probes)
        matrix = np.zeros((size, size), dtype=complex)
        rhs = np.zeros(size, dtype=complex)

        def node(name):
            return None if name == "0" else self.index[name]

        for a, b, function in self.admittances:
            y = function(s)
            for p, q, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
                if node(p) is not None and node(q) is not None:
                    matrix[node(p), node(q)] += sign * y
        for out_from, out_to, in_plus, in_minus, gm in self.transconductances:
            for out, out_sign in ((out_from, 1), (out_to, -1)):
                for control, control_sign in ((in_plus, 1), (in_minus, -1)):
                    if node(out) is not None and node(control) is not None:
                        matrix[node(out), node(control)] += out_sign * control_sign * gm
        for number, (x, y, voltage, current) in enumerate(self.probes):
            row = len(self.index) + number
            matrix[node(x), row] += 1
            matrix[node(y), row] -= 1
            matrix[row, node(x)] = 1
            matrix[row, node(y)] = -1
            rhs[row] = voltage
            rhs[node(x)] += current
        solution = np.linalg.solve(matrix, rhs)
        return solution, len(self.index)


def conductance(value):
    return lambda s: value


def capacitance(value):
    return lambda s: s * value


FREQ = np.logspace(3, 10, 141)
GM1, RA, CA = 1e-3, 100e3, 1e-12
GM2, RO, CO = 2e-3, 5e3, 2e-12
RF, RG, CN = 10e3, 10e3, 0.5e-12
RIN, CIN = 20e3, 0.3e-12


BREAKS = {"output": ("o", "f"), "input": ("d", "r")}


def amplifier_loop(probed, reverse, voltage, current):
    """Two-stage amplifier with a divider feedback that loads its output.

    The loop can be broken at the amplifier output (o to f) or at the
    divider tap (d to r, ahead of rin and cin at the amplifier input). The
    break that is not probed is closed by a 0 V source.
    """
    network = Network(["n", "a", "o", "f", "d", "r"])
    network.vccs("a", "0", "n", "0", GM1)
    network.admittance("a", "0", conductance(1 / RA))
    network.admittance("a", "0", capacitance(CA))
    network.vccs("0", "o", "a", "0", GM2)
    network.admittance("o", "0", conductance(1 / RO))
    network.admittance("o", "0", capacitance(CO))
    network.admittance("f", "d", conductance(1 / RF))
    network.admittance("d", "0", conductance(1 / RG))
    network.admittance("d", "0", capacitance(CN))
    network.admittance("r", "n", conductance(1 / RIN))
    network.admittance("n", "0", capacitance(CIN))
    x, y = BREAKS[probed][::-1] if reverse else BREAKS[probed]
    network.probe(x, y, voltage, current)
    for name, (a, b) in BREAKS.items():
        if name != probed:
            network.probe(a, b, 0, 0)
    return network, x


def true_loop_gain(freq):
    s = 2j * math.pi * freq
    z_a = 1 / (1 / RA + s * CA)
    z_input = RIN + 1 / (s * CIN)
    z_divider = 1 / (1 / RG + s * CN + 1 / z_input)
    z_output = 1 / (1 / RO + s * CO + 1 / (RF + z_divider))
    beta = z_divider / (RF + z_divider) / (s * CIN * z_input)
    return GM1 * z_a * GM2 * z_output * beta


def probe_runs(probed, reverse):
    quantities = []
    for voltage, current in ((1, 0), (0, 1)):
        vx, ip = [], []
        for f in FREQ:
            network, x = amplifier_loop(probed, reverse, voltage, current)
            solution, first_probe = network.solve(2j * math.pi * f)
            vx.append(solution[network.index[x]])
            ip.append(solution[first_probe])
        quantities += [np.array(vx), np.array(ip)]
    return quantities


# TIAN'S METHOD

@pytest.mark.parametrize("probed", BREAKS)
@pytest.mark.parametrize("reverse", [False, True])
def test_tian_recovers_true_loop_gain(probed, reverse):
    vx_v, ip_v, vx_i, ip_i = probe_runs(probed, reverse)
    t = loopgain.tian_loop_gain(vx_v, ip_v, vx_i, ip_i)
    expected = true_loop_gain(FREQ)
    assert expected[0].real > 100
    assert np.max(np.abs(t / expected - 1)) < 1e-6


def test_single_voltage_injection_is_wrong_here():
    # The premise of the test above: loading makes -V(y)/V(x) far from T
    network_runs = probe_runs("output", True)
    vx_v = network_runs[0]
    vy_v = vx_v - 1
    middlebrook = -vy_v / vx_v
    assert np.max(np.abs(middlebrook / true_loop_gain(FREQ) - 1)) > 0.5


def differential_loop(mode_signs, voltage, current, cross_gm, rx):
    """Fully differential copy of the amplifier loop with a cross-coupled first stage.

    The first stage of each half also sees the other half's input through
    cross_gm, and rx loads the outputs differentially only, so the
    differential and common-mode loop gains differ.
    """
    halves = ("p", "m")
    network = Network([name + half for half in halves for name in ("n", "a", "o", "f", "d")])
    for half, other in (("p", "m"), ("m", "p")):
        network.vccs("a" + half, "0", "n" + half, "0", GM1)
        network.vccs("a" + half, "0", "n" + other, "0", cross_gm)
        network.admittance("a" + half, "0", conductance(1 / RA))
        network.admittance("a" + half, "0", capacitance(CA))
        network.vccs("0", "o" + half, "a" + half, "0", GM2)
        network.admittance("o" + half, "0", conductance(1 / RO))
        network.admittance("o" + half, "0", capacitance(CO))
        network.admittance("f" + half, "d" + half, conductance(1 / RF))
        network.admittance("d" + half, "0", conductance(1 / RG))
        network.admittance("d" + half, "0", capacitance(CN))
        network.admittance("d" + half, "n" + half, conductance(1 / RIN))
        network.admittance("n" + half, "0", capacitance(CIN))
    network.admittance("op", "om", conductance(1 / rx))
    for half, sign in zip(halves, mode_signs):
        network.probe("o" + half, "f" + half, sign * voltage, sign * current)
    return network


def analytic_loop(mode, cross_gm, rx):
    """Loop gain of differential_loop in one mode, written out from its circuit."""
    s = 2j * math.pi * FREQ
    gm = GM1 - cross_gm if mode == "differential" else GM1 + cross_gm
    load = 2 / rx if mode == "differential" else 0
    z_a = 1 / (1 / RA + s * CA)
    z_input = RIN + 1 / (s * CIN)
    z_divider = 1 / (1 / RG + s * CN + 1 / z_input)
    z_output = 1 / (1 / RO + s * CO + load + 1 / (RF + z_divider))
    beta = z_divider / (RF + z_divider) / (s * CIN * z_input)
    return gm * z_a * GM2 * z_output * beta


@pytest.mark.parametrize("mode, signs", [("differential", (0.5, -0.5)), ("common", (0.5, 0.5))])
def test_tian_differential_and_common_mode(mode, signs):
    cross_gm, rx = -0.3e-3, 8e3
    combine = (lambda p, m: p - m) if mode == "differential" else (lambda p, m: p + m)
    quantities = []
    for voltage, current in ((1, 0), (0, 1)):
        vx, ip = [], []
        for f in FREQ:
            network = differential_loop(signs, voltage, current, cross_gm, rx)
            solution, first_probe = network.solve(2j * math.pi * f)
            vx.append(combine(solution[network.index["op"]], solution[network.index["om"]]))
            ip.append(combine(solution[first_probe], solution[first_probe + 1]))
        quantities += [np.array(vx), np.array(ip)]
    t = loopgain.tian_loop_gain(*quantities)
    expected = analytic_loop(mode, cross_gm, rx)
    assert np.max(np.abs(t / expected - 1)) < 1e-6


def test_tian_rejects_garbled_probe_data():
    good = np.ones(4, dtype=complex)
    with pytest.raises(ValueError):
        loopgain.tian_loop_gain(good, good, good, good[:3])
    with pytest.raises(ValueError):
        loopgain.tian_loop_gain(good, good * np.nan, good, good)
    with pytest.raises(ValueError):
        loopgain.tian_loop_gain([], [], [], [])


def test_tian_probe_snippet_in_ngspice(tmp_path):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not installed")
    deck = tmp_path / "probe.cir"
    deck.write_text(f"""Tian probe on a two-stage transconductance loop
.param vinj=1 iinj=0
g1 a 0 n 0 {GM1}
ra a 0 {RA}
ca a 0 {CA}
g2 0 o a 0 {GM2}
ro o 0 {RO}
co o 0 {CO}
Vprobe o f dc 0 ac {{vinj}}
Iprobe 0 o dc 0 ac {{iinj}}
rf f d {RF}
rg d 0 {RG}
cn d 0 {CN}
rin d ni {RIN}
cin ni 0 {CIN}
vshort ni n 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1k 10g
alterparam vinj=0
alterparam iinj=1
reset
ac dec 20 1k 10g
let vx_vrun = ac1.v(o)
let ip_vrun = ac1.i(vprobe)
let vx_irun = ac2.v(o)
let ip_irun = ac2.i(vprobe)
wrdata probes.txt vx_vrun ip_vrun vx_irun ip_irun
.endc
.end
""")
    run = subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, capture_output=True,
                         text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    names = ["vx_vrun", "ip_vrun", "vx_irun", "ip_irun"]
    data = spice.read_wrdata(tmp_path / "probes.txt", names)
    t = loopgain.tian_loop_gain(*(data.vectors[name] for name in names))
    expected = true_loop_gain(data.scale)
    assert data.scale.size == 141
    # Nine written digits cancel in the probe terms where |T| is far below 1
    relevant = np.abs(expected) > 1e-3
    assert np.count_nonzero(relevant) > 100
    assert np.max(np.abs(t[relevant] / expected[relevant] - 1)) < 1e-4


# PHASE MARGIN

def two_pole(freq, a0, p1_hz, p2_hz):
    s = 2j * math.pi * freq
    return a0 / ((1 + s / (2 * math.pi * p1_hz)) * (1 + s / (2 * math.pi * p2_hz)))


def two_pole_margin(a0, p1_hz, p2_hz):
    # |T| = 1 is a quadratic in f^2
    a = 1 / (p1_hz * p2_hz) ** 2
    b = 1 / p1_hz**2 + 1 / p2_hz**2
    f_squared = (-b + math.sqrt(b * b - 4 * a * (1 - a0 * a0))) / (2 * a)
    crossing = math.sqrt(f_squared)
    return 180 - math.degrees(math.atan(crossing / p1_hz) + math.atan(crossing / p2_hz)), crossing


@pytest.mark.parametrize("a0, p1_hz, p2_hz", [(1000, 1e3, 1e6), (3000, 2e3, 40e6), (200, 10e3, 500e3)])
def test_phase_margin_of_two_pole_loop(a0, p1_hz, p2_hz):
    freq = np.logspace(1, 10, 451)
    margin, crossing = two_pole_margin(a0, p1_hz, p2_hz)
    t = two_pole(freq, a0, p1_hz, p2_hz)
    assert loopgain.phase_margin_deg(freq, t) == pytest.approx(margin, abs=0.5)
    assert loopgain.crossover_hz(freq, t) == pytest.approx(crossing, rel=0.01)


def test_phase_margin_unwraps_past_minus_180():
    freq = np.logspace(1, 10, 451)
    pole_hz, a0 = 1e5, 100
    s = 2j * math.pi * freq
    t = a0 / (1 + s / (2 * math.pi * pole_hz)) ** 3
    crossing = pole_hz * math.sqrt(a0 ** (2 / 3) - 1)
    expected = 180 - 3 * math.degrees(math.atan(crossing / pole_hz))
    assert expected < -40
    assert loopgain.phase_margin_deg(freq, t) == pytest.approx(expected, abs=0.5)


def test_phase_margin_ignores_whole_turns_below_crossing():
    # the phase of the plain two-pole loop turns once more between 100 Hz and 1 kHz
    freq = np.logspace(1, 10, 451)
    margin, _ = two_pole_margin(1000, 1e4, 1e7)
    turn = 2 * math.pi * np.clip(np.log10(freq) - 2, 0, 1)
    t = two_pole(freq, 1000, 1e4, 1e7) * np.exp(1j * turn)
    assert np.degrees(np.unwrap(np.angle(t)))[-1] > 0
    assert loopgain.phase_margin_deg(freq, t) == pytest.approx(margin, abs=0.5)


def shaped_loop(freq, phase_deg):
    """|T| falls through 1 at 100 kHz, rises at 1 MHz and falls again at 10 MHz."""
    u = np.log10(freq)
    magnitude = 10 ** (-(u - 5) * (u - 6) * (u - 7))
    return magnitude * np.exp(1j * np.radians(phase_deg(u)))


@pytest.mark.parametrize("slope, worst_hz", [(-20, 1e7), (20, 1e5)])
def test_phase_margin_takes_worse_of_two_crossings(slope, worst_hz):
    freq = np.logspace(3, 9, 601)
    t = shaped_loop(freq, lambda u: -120 + slope * (u - 6))
    assert loopgain.phase_margin_deg(freq, t) == pytest.approx(40, abs=0.05)
    assert loopgain.crossover_hz(freq, t) == pytest.approx(worst_hz, rel=1e-3)


def test_phase_margin_ignores_upward_crossing():
    freq = np.logspace(3, 9, 601)
    t = shaped_loop(freq, lambda u: -100 - 30 * (1 - (u - 6) ** 2))
    assert loopgain.phase_margin_deg(freq, t) == pytest.approx(80, abs=0.05)


@pytest.mark.parametrize("scale", [1e-3, 1e6])
def test_phase_margin_raises_without_crossing(scale):
    freq = np.logspace(1, 10, 451)
    t = scale * two_pole(freq, 1.0, 1e3, 1e6) * (1 + 1j * freq / 1e3) * (1 + 1j * freq / 1e6)
    with pytest.raises(ValueError):
        loopgain.phase_margin_deg(freq, t)


def test_phase_margin_rejects_garbled_input():
    freq = np.logspace(1, 10, 451)
    t = two_pole(freq, 1000, 1e3, 1e6)
    with pytest.raises(ValueError):
        loopgain.phase_margin_deg(freq[::-1], t[::-1])
    broken = t.copy()
    broken[200] = np.nan
    with pytest.raises(ValueError):
        loopgain.phase_margin_deg(freq, broken)
    with pytest.raises(ValueError):
        loopgain.phase_margin_deg(freq, t[:-1])


# MARGIN FROM TWO RUNS

def differential_runs(signs):
    runs = []
    for voltage, current in ((1, 0), (0, 1)):
        columns = {name: [] for name in ("v(op)", "v(om)", "i(vprobe_p)", "i(vprobe_m)")}
        for f in FREQ:
            network = differential_loop(signs, voltage, current, -0.3e-3, 8e3)
            solution, first_probe = network.solve(2j * math.pi * f)
            columns["v(op)"].append(solution[network.index["op"]])
            columns["v(om)"].append(solution[network.index["om"]])
            columns["i(vprobe_p)"].append(solution[first_probe])
            columns["i(vprobe_m)"].append(solution[first_probe + 1])
        runs.append(SimpleNamespace(scale=FREQ, vectors={k: np.array(v) for k, v in columns.items()}))
    return runs


def test_margin_from_runs_differential_known_answer():
    cross_gm, rx = -0.3e-3, 8e3
    vrun, irun = differential_runs((0.5, -0.5))
    vectors = ["v(op)", "v(om)", "i(vprobe_p)", "i(vprobe_m)"]
    expected = analytic_loop("differential", cross_gm, rx)
    margin, crossing = loopgain.margin_from_runs(vrun, irun, vectors)
    assert margin == pytest.approx(loopgain.phase_margin_deg(FREQ, expected), abs=1e-3)
    assert crossing == pytest.approx(loopgain.crossover_hz(FREQ, expected), rel=1e-4)
    # the halves swapped in v but not in i no longer form the loop
    with pytest.raises(ValueError):
        loopgain.margin_from_runs(vrun, irun, ["v(om)", "v(op)", "i(vprobe_p)", "i(vprobe_m)"])


def test_margin_from_runs_single_break_known_answer():
    vx_v, ip_v, vx_i, ip_i = probe_runs("output", False)
    vrun = SimpleNamespace(scale=FREQ, vectors={"v(x)": vx_v, "i(vprobe)": ip_v})
    irun = SimpleNamespace(scale=FREQ, vectors={"v(x)": vx_i, "i(vprobe)": ip_i})
    margin, crossing = loopgain.margin_from_runs(vrun, irun, ["v(x)", "i(vprobe)"])
    assert margin == pytest.approx(loopgain.phase_margin_deg(FREQ, true_loop_gain(FREQ)), abs=1e-3)
    assert crossing == pytest.approx(loopgain.crossover_hz(FREQ, true_loop_gain(FREQ)), rel=1e-4)


def test_margin_from_runs_rejects_missing_or_odd_vectors():
    vx_v, ip_v, vx_i, ip_i = probe_runs("output", False)
    vrun = SimpleNamespace(scale=FREQ, vectors={"v(x)": vx_v, "i(vprobe)": ip_v})
    irun = SimpleNamespace(scale=FREQ, vectors={"v(x)": vx_i, "i(vprobe)": ip_i})
    with pytest.raises(KeyError):
        loopgain.margin_from_runs(vrun, irun, ["v(y)", "i(vprobe)"])
    with pytest.raises(ValueError):
        loopgain.margin_from_runs(vrun, irun, ["v(x)", "i(vprobe)", "v(x)"])


# PROBED FILTER PLAN
def test_probe_runs_pair_every_loop():
    plan = loopgain.probe_runs()
    found = list(loopgain.loops(plan))
    assert len(found) == 12
    assert [kind for kind, *_ in found].count("dm") == 6
    kind, tag, file_v, file_i, vectors = found[0]
    assert (kind, tag, file_v, file_i) == ("dm", "xs1_xa1", "dm_v_xs1_xa1.txt", "dm_i_xs1_xa1.txt")
    assert vectors == ["v(xfilter.xs1.a1p)", "v(xfilter.xs1.a1n)",
                       "i(v.xfilter.xs1.vprobe_a1p)", "i(v.xfilter.xs1.vprobe_a1n)"]
    assert plan[0][1] == [("v.xfilter.xs1.vprobe_a1p", 0.5, 0), ("v.xfilter.xs1.vprobe_a1n", 0.5, 180)]


def test_probe_control_clears_each_injection():
    plan = loopgain.probe_runs()[:2]
    lines = loopgain.probe_control(plan).splitlines()
    assert lines[:2] == [".control", "set num_threads=1"]
    assert lines.count(loopgain.SWEEP) == 2
    set_at = lines.index("alter @v.xfilter.xs1.vprobe_a1p[acmag] = 0.5")
    cleared_at = lines.index("alter @v.xfilter.xs1.vprobe_a1p[acmag] = 0")
    assert set_at < lines.index(f"wrdata dm_v_xs1_xa1.txt {' '.join(plan[0][2])}") < cleared_at


def test_loops_refuse_an_unpaired_plan():
    plan = loopgain.probe_runs()
    with pytest.raises(ValueError):
        list(loopgain.loops(plan[:-1]))
    with pytest.raises(ValueError):
        list(loopgain.loops([plan[1], plan[0]]))
