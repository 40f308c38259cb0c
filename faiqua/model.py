"""The Verilog-A model of the filter and its replica, with its parameters from block simulations."""

import argparse
import json
import re
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from faiqua import bench, decks, measure, response, tuning
from faiqua.spice import read_figures, read_wrdata

OSDI = bench.ROOT / "build" / "model" / "faiqua_model.osdi"
SOURCE = bench.ROOT / "model" / "faiqua_model.va"
NETLIST = bench.ROOT / "model" / "faiqua_model.spice"
NORM_HZ = 5e6                   # as NORM_HZ in the Verilog-A

# OP-AMP BLOCK
# open-circuit gain and output impedance share one denominator, of the order of OPAMP_POLES
OPAMP_ZEROS = 4
OPAMP_POLES = 5
OPAMP_LOAD_OHM = 3.2e3          # for the swing only
OPAMP_SWEEP = (1e4, 1e9)
FIT_BAND_HZ = (0.1e6, 30e6)
FIT_LIMIT_DB = 0.1              # a fit worse than this over FIT_BAND_HZ voids the run
SWING_SWEEP_V = 0.05            # differential input, either way, far past the linear range

# BANK BLOCK
BANK_CODES = (0, 1, 2, 4, 8, 16, 31)
BANK_HZ = 5e6
BANK_POINTS = ("low", "middle", "high")    # BANK_HZ / 2, BANK_HZ, 1.5 BANK_HZ
LOCK_BAND = 2                   # counts: a read is up to one off by phase, either way
HELD_FLOOR_S = 1e-7             # keeps the held R and C slower than 1 ns with every unit on
LEAD_ROLLOFF_HZ = 1e9           # a lead's corner, Ron C of the bank's switches, far above the band

# RESISTORS
# R3 and R4 are two equal strips in parallel in every section and in the replica
STRIP_WIDTH_UM = 5.73
PAIRED = ("r3l", "r4l")

# REPLICA PAIR
# the lvt pair of faiqua_replica, its gate and drain at mid-supply, its tail twice the
# op-amp bias current
PAIR_DEVICE = "sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6"
TAIL_RATIO = 2

SECTIONS = ("xs1", "xs2", "xs3")
BANKS_PER_SIDE = {"xs1": 4, "xs2": 4, "xs3": 2}


class ModelError(bench.SimulationError):
    pass


# OP-AMP FIT

def fit_rational(freq_hz, responses, zeros, poles, norm_hz=NORM_HZ, iterations=40):
    """Least-squares fit of each response h_i(s) = N_i(s) / D(s), with one D shared and D(0) = 1,
    s normalised to norm_hz.

    Sanathanan-Koerner iteration on the relative error. Returns the list of numerators and the
    denominator, coefficients lowest order first. A fit with a pole in the right half-plane
    raises.
    """
    freq = np.asarray(freq_hz, dtype=float)
    responses = [np.asarray(h, dtype=complex) for h in responses]
    if freq.ndim != 1 or freq.size < zeros + poles + 2:
        raise ValueError("the fit needs more frequencies than unknowns")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must be positive and rising")
    for h in responses:
        if h.shape != freq.shape:
            raise ValueError("the fit needs one complex value per frequency")
        if not np.all(np.isfinite(h)) or np.any(h == 0):
            raise ValueError("responses must be finite and nonzero")
    s = 1j * freq / norm_hz
    count = len(responses)
    width = count * (zeros + 1) + poles
    denominator = np.ones(1)
    for _ in range(iterations):
        rows, rhs = [], []
        for index, h in enumerate(responses):
            weight = 1 / (np.abs(np.polyval(denominator[::-1], s)) * np.abs(h))
            block = np.zeros((freq.size, width), dtype=complex)
            for k in range(zeros + 1):
                block[:, index * (zeros + 1) + k] = s ** k
            for k in range(1, poles + 1):
                block[:, count * (zeros + 1) + k - 1] = -h * s ** k
            rows.append(block * weight[:, None])
            rhs.append(h * weight)
        matrix = np.vstack(rows)
        vector = np.concatenate(rhs)
        solution = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                   np.concatenate([vector.real, vector.imag]), rcond=None)[0]
        numerators = [solution[index * (zeros + 1):(index + 1) * (zeros + 1)]
                      for index in range(count)]
        denominator = np.concatenate([[1.0], solution[count * (zeros + 1):]])
    roots = np.roots(denominator[::-1])
    if np.any(roots.real >= 0):
        raise ValueError(f"the fit has a pole in the right half-plane: "
                         f"{', '.join(f'{root * norm_hz / 1e6:.3g}' for root in roots)} MHz")
    return numerators, denominator


def rational_response(freq_hz, numerator, denominator, norm_hz=NORM_HZ):
    s = 1j * np.asarray(freq_hz, dtype=float) / norm_hz
    return np.polyval(np.asarray(numerator)[::-1], s) / np.polyval(np.asarray(denominator)[::-1], s)


def fit_error_db(freq_hz, h, numerator, denominator, band=FIT_BAND_HZ):
    """Largest error of the fit over the band, magnitude in dB with the phase taken as dB too."""
    freq = np.asarray(freq_hz, dtype=float)
    inside = (freq >= band[0]) & (freq <= band[1])
    if not np.any(inside):
        raise ValueError("no frequency inside the fit band")
    ratio = rational_response(freq[inside], numerator, denominator) / np.asarray(h)[inside]
    # a phase error of x rad moves the gain as much as a magnitude error of x nepers
    return float(np.max(np.abs(np.log(ratio))) * 20 / np.log(10))


# PARAMETERS

@dataclass
class Parameters:
    corner: str
    sections: dict              # r1..r4 in Ohm per section, and the replica's
    bank: dict                  # one bank: coupled c0, u0..u4 (F), lag k, k0..k4 (F s) and fr,
                                # held cp, w0..w4 (F) and gp, g0..g4 (S) at 5 MHz
    bank_c31_f: float           # measured at code 31, against c0 plus every unit
    opamp: dict                 # gain, n1..n4, z0..z4 in kOhm, a1..a5, vsat
    opamp_fit_db: float
    gm: float                   # replica pair, S
    itail: float                # replica pair, A
    source: str = ""            # the run that made them, when they are kept in a file

    def cards(self, vdd):
        """The .model lines of the three sections, the replica and the comparator."""
        common = {**self.bank, **self.opamp, "vdd": vdd}
        lines = []
        for index, name in enumerate(SECTIONS, start=1):
            values = {**self.sections[name], "banks": BANKS_PER_SIDE[name], **common}
            lines.append(card(f"faiqua_section_{index}", "faiqua_section", values))
        values = {**self.sections["replica"], "banks": 2, **common, "gm": self.gm,
                  "itail": self.itail}
        lines.append(card("faiqua_replica_model", "faiqua_replica", values))
        lines.append(card("faiqua_comparator_model", "faiqua_comparator", {"vdd": vdd}))
        return "\n".join(lines)

    def figures(self):
        """The parameters as figures, so that a change in a cell shows in them."""
        numerator = self.opamp["gain"] * np.array(
            [1] + [self.opamp[f"n{k}"] for k in range(1, OPAMP_ZEROS + 1)])
        denominator = [1] + [self.opamp[f"a{k}"] for k in range(1, OPAMP_POLES + 1)]
        impedance = [self.opamp[f"z{k}"] for k in range(OPAMP_ZEROS + 1)]
        gain_5mhz, impedance_5mhz = np.abs([rational_response([5e6], numerator, denominator)[0],
                                            rational_response([5e6], impedance, denominator)[0]])
        return {
            "opamp_dc_gain_db": 20 * np.log10(self.opamp["gain"]),
            "opamp_gain_5mhz_db": 20 * np.log10(gain_5mhz),
            "opamp_gbw_mhz": gain_5mhz * 5.0,
            "opamp_zout_5mhz_kohm": impedance_5mhz,
            "opamp_fit_db": self.opamp_fit_db,
            "opamp_swing_v": self.opamp["vsat"],
            "bank_c0_pf": self.bank["c0"] * 1e12,
            "bank_unit_ff": self.bank["u0"] * 1e15,
            "bank_msb_ff": self.bank["u4"] * 1e15,
            "bank_held_msb_ff": self.bank["w4"] * 1e15,
            "bank_lag_rolloff_mhz": self.bank["fr"] / 1e6,
            "bank_sum_err_pct": 100 * (self.bank_c0_sum() / self.bank_c31_f - 1),
            "r3_section3_kohm": self.sections["xs3"]["r3"] / 1e3,
            "replica_gm_us": self.gm * 1e6,
            "replica_itail_ua": self.itail * 1e6,
        }

    def bank_c0_sum(self):
        return self.bank["c0"] + sum(self.bank[f"u{bit}"] for bit in range(5))

    def save(self, path):
        path.write_text(json.dumps(asdict(self), indent=1))

    @classmethod
    def load(cls, path):
        try:
            return cls(**json.loads(path.read_text()))
        except (OSError, TypeError, json.JSONDecodeError) as error:
            raise ModelError(f"{path}: no model parameters ({error})") from error


def card(name, module, values):
    fields = " ".join(f"{key}={value:.8g}" if isinstance(value, float) else f"{key}={value}"
                      for key, value in values.items())
    return f".model {name} {module} {fields}"


# RESISTOR LENGTHS
# taken from the filter and replica netlists, so that the model follows a resized resistor

def _lengths(text, pattern):
    return {key: float(value) for key, value in re.findall(pattern, text)}


def resistor_lengths():
    """Strip length of r1l..r4l for each section of faiqua_filter and for faiqua_replica."""
    lengths = {}
    text = (bench.SPICE / "faiqua_filter.spice").read_text()
    for name in SECTIONS:
        match = re.search(rf"^{name}\b.*?\n((?:\+.*\n)+)", text, re.MULTILINE)
        if not match:
            raise ModelError(f"section {name} not found in faiqua_filter.spice")
        lengths[name] = _lengths(match.group(1), r"\b(r[1-4]l)=([0-9.]+)")
    text = (bench.SPICE / "faiqua_replica.spice").read_text()
    match = re.search(r"^\.subckt faiqua_replica\b.*?\n((?:\+.*\n)+)", text, re.MULTILINE)
    if not match:
        raise ModelError("faiqua_replica's parameters not found")
    lengths["replica"] = _lengths(match.group(1), r"\b(r[1-4]l)=([0-9.]+)")
    for name, values in lengths.items():
        if sorted(values) != ["r1l", "r2l", "r3l", "r4l"]:
            raise ModelError(f"{name}: resistor lengths {sorted(values)}, not r1l to r4l")
    return lengths


# BLOCK SIMULATIONS

def blocks_deck(corner, lengths):
    """Op-amp, bias, resistors and the replica pair at the corner, in one deck."""
    strips = sorted({length for values in lengths.values() for length in values.values()})
    vdd = corner.vdd
    lines = [
        f"vsupply vdd 0 {vdd}",
        "iref 0 ibias 10u",
        "rrefout ibias 0 10meg",
        "* replica enabled, ib1 to ib3 into the op-amp copies below, the others into bias diodes",
        "xbias ibias vdd 0 vcm vhold ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd 0 faiqua_bias",
    ]
    for index in range(4, 9):
        lines.append(f"vsense{index} ib{index} load{index} 0")
        lines.append(f"xload{index} load{index} load{index} 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 "
                     "ad=1.16 as=1.16 pd=8.58 ps=8.58")
    lines += [
        f"vmid mid 0 {vdd / 2}",
        "* OP-AMP GAIN AND OUTPUT IMPEDANCE",
        "* Two copies, each with inductors that close the loop at DC only, so that the outputs",
        "* sit at vcm: one is driven at its inputs, the other at its outputs.",
        "xamp inp inn outp outn vcm ib1 vdd vdd 0 faiqua_opamp",
        "lfbp outp inn 1e6",
        "lfbn outn inp 1e6",
        "ep srcp vcm drive 0 0.5",
        "en srcn vcm drive 0 -0.5",
        "vdrive drive 0 dc 0 ac 1",
        "cinp srcp inp 1",
        "cinn srcn inn 1",
        "xout zip zin zop zon vcm ib2 vdd vdd 0 faiqua_opamp",
        "lzp zop zin 1e6",
        "lzn zon zip 1e6",
        "czp zip vcm 1",
        "czn zin vcm 1",
        "izp 0 zop dc 0 ac 0.5",
        "izn zon 0 dc 0 ac 0.5",
        "* OP-AMP SWING: a third copy, open loop at DC",
        "xswing swp swn sop son vcm ib3 vdd vdd 0 faiqua_opamp",
        "vswing swing 0 0",
        "eswp swp vcm swing 0 0.5",
        "eswn swn vcm swing 0 -0.5",
        f"rswp sop mid {OPAMP_LOAD_OHM:g}",
        f"rswn son mid {OPAMP_LOAD_OHM:g}",
        "* RESISTOR STRIPS, 0.1 V across each",
        "vstrip strip 0 0.1",
    ]
    for index, length in enumerate(strips):
        lines.append(f"vr{index} strip rs{index} 0")
        lines.append(f"xr{index} rs{index} 0 0 sky130_fd_pr__res_high_po w={STRIP_WIDTH_UM} l={length}")
    lines += [
        "* REPLICA PAIR DEVICE: gate and drain at mid-supply, half the tail from its source",
        "vpairg pairg 0 {vdd/2}",
        "vpaird paird 0 {vdd/2}",
        f"fpair pairs 0 vsense7 {TAIL_RATIO / 2:g}",
        f"xpair paird pairg pairs 0 {PAIR_DEVICE}",
    ]
    echoes = [f'let strip{index} = 0.1 / i(vr{index})' for index in range(len(strips))]
    echoes += [f'echo "strip{index} = $&strip{index}"' for index in range(len(strips))]
    control = decks.control([
        "op",
        "let ib7 = i(vsense7)",
        'echo "bias_ib7 = $&ib7"',
        f"let gm = @m.xpair.m{PAIR_DEVICE.split()[0]}[gm]",
        'echo "pair_gm = $&gm"',
        *echoes,
        f"ac dec 20 {OPAMP_SWEEP[0]:g} {OPAMP_SWEEP[1]:g}",
        "let gain = v(outp) - v(outn)",
        "let impedance = v(zop) - v(zon)",
        "wrdata opamp.txt gain impedance",
        f"dc vswing {-SWING_SWEEP_V} {SWING_SWEEP_V} {2 * SWING_SWEEP_V}",
        "let swing = v(sop) - v(son)",
        "wrdata swing.txt swing",
    ])
    return "\n".join(lines) + "\n" + control, strips


def bank_deck(corner):
    """One bank at the codes of BANK_CODES: what top couples to vg, and what else it sees.

    Each code is swept at BANK_HZ and at half and one and a half times it. vg's own parasitic
    is not read, since the op-amp holds vg at a virtual ground.
    """
    vdd = corner.vdd
    lines = [
        ".param b0=0 b1=0 b2=0 b3=0 b4=0",
        f"vdd vdd 0 {vdd}",
        f"vvg vg 0 {vdd / 2}",
        f"vtop top 0 dc {vdd / 2} ac 1",
        f"vvhold vhold 0 {0.72 * vdd:g}",
    ]
    lines += [f"vd{bit} d{bit} 0 {{b{bit}*{vdd}}}" for bit in range(5)]
    lines.append("xbank top vg d4 d3 d2 d1 d0 vdd vhold vdd 0 faiqua_capbank")
    steps = []
    for code in BANK_CODES:
        steps += [f"alterparam b{bit} = {(code >> bit) & 1}" for bit in range(5)]
        steps += ["reset", f"ac lin 3 {BANK_HZ / 2:g} {1.5 * BANK_HZ:g}",
                  "let coupled = i(vvg)",
                  "let top = -i(vtop)"]
        for index, name in enumerate(BANK_POINTS):
            steps += [f"let value = imag(coupled[{index}]) / (2 * pi * frequency[{index}])",
                      f'echo "bank_c{code}_{name} = $&value"',
                      f"let value = imag(top[{index}] - coupled[{index}]) / (2 * pi * frequency[{index}])",
                      f'echo "bank_held{code}_{name} = $&value"',
                      f"let value = real(coupled[{index}])",
                      f'echo "bank_loss{code}_{name} = $&value"',
                      f"let value = real(top[{index}])",
                      f'echo "bank_heldloss{code}_{name} = $&value"']
    return "\n".join(lines) + "\n" + decks.control(steps)


def lag_rolloff_hz(low, middle, high, hz=BANK_HZ):
    """Roll-off of a conductance -k w^2 / (1 + (f / fr)^2) read at hz / 2, hz and 1.5 hz.

    A lag (negative readings) sets fr from the two outer points, and the middle one must agree
    with it within 2 %. A lead (rising to positive readings) is the bank's switches in series
    with its plates, whose corner lies far above the band, so it grows as w^2 plus a constant,
    and the middle point must then lie 3/8 of the way from the low to the high one.
    """
    if high > middle > 0:
        share = (middle - low) / (high - low)
        if abs(share / 0.375 - 1) > 0.02:
            raise ModelError(f"coupling lead {low:.3g}, {middle:.3g}, {high:.3g} S at "
                             f"{hz / 2e6:g}, {hz / 1e6:g} and {1.5 * hz / 1e6:g} MHz does not "
                             "grow as w^2")
        return LEAD_ROLLOFF_HZ
    ratio = high / low
    if not 1 < ratio < 9:
        raise ModelError(f"coupling loss {low:.3g}, {high:.3g} S at {hz / 2e6:g} and "
                         f"{1.5 * hz / 1e6:g} MHz does not roll off as a lag")
    inverse_square = (9 - ratio) / ((1.5 * hz) ** 2 * (ratio - 1))
    fr = 1 / np.sqrt(inverse_square)
    expected = low * 4 * (1 + (hz / 2 / fr) ** 2) / (1 + (hz / fr) ** 2)
    if abs(middle / expected - 1) > 0.02:
        raise ModelError(f"coupling loss {middle:.3g} S at {hz / 1e6:g} MHz, where the roll-off "
                         f"gives {expected:.3g} S")
    return fr


def bank_parameters(measured, hz=BANK_HZ):
    """The bank's parameters from its admittances at the codes of BANK_CODES.

    measured[kind][code] holds, at hz, the coupled capacitance (c) and conductance (loss) from
    top to vg, and the rest of what top sees (held, heldloss); measured["loss_points"] holds
    the coupling loss at code 0 at hz / 2, hz and 1.5 hz, which sets the lag's roll-off. A unit
    adds its coupled values when on and its held ones when off.
    """
    fr = lag_rolloff_hz(*measured["loss_points"], hz=hz)
    lag_scale = -(1 + (hz / fr) ** 2) / (2 * np.pi * hz) ** 2
    names = {"c": ("c0", "u", 1), "loss": ("k", "k", lag_scale),
             "held": ("cp", "w", 1), "heldloss": ("gp", "g", 1)}
    bank = {"fr": fr}
    for kind, (base_name, bit_name, scale) in names.items():
        values = measured[kind]
        coupled = kind in ("c", "loss")
        bank[base_name] = scale * (values[0] if coupled else values[31])
        for bit in range(5):
            step = values[1 << bit] - values[0]
            bank[f"{bit_name}{bit}"] = scale * (step if coupled else -step)
    # with every unit on, the plates' own loss reads a few nS either way, too little for a held
    # branch that the transient solver can follow
    bank["gp"] = max(bank["gp"], HELD_FLOOR_S)
    # a unit that is on adds its switch's loss to what top sees, so a bit's held conductance
    # step can be negative, but the held branch must stay a conductance at every code
    positive = ["c0", "cp"] + [f"{letter}{bit}" for letter in "uw" for bit in range(5)]
    least_held = bank["gp"] + sum(min(bank[f"g{bit}"], 0) for bit in range(5))
    if min(bank[key] for key in positive) <= 0 or least_held <= 0:
        raise ModelError(f"bank capacitances or held conductances not all positive: {bank}")
    return bank


def opamp_parameters(folder):
    """Gain, output impedance and swing of the op-amp from its block runs."""
    data = read_wrdata(folder / "opamp.txt", ["gain", "impedance"])
    responses = [data.vectors["gain"], data.vectors["impedance"] / 1e3]
    (gain, impedance), denominator = fit_rational(data.scale, responses, OPAMP_ZEROS, OPAMP_POLES)
    fit_db = max(fit_error_db(data.scale, response, numerator, denominator)
                 for response, numerator in zip(responses, (gain, impedance)))
    if fit_db > FIT_LIMIT_DB:
        raise ModelError(f"the op-amp fit is off by {fit_db:.2f} dB in its band")
    swing = read_wrdata(folder / "swing.txt", ["swing"]).vectors["swing"].real
    opamp = {"gain": float(gain[0]),
             **{f"n{k}": float(gain[k] / gain[0]) for k in range(1, OPAMP_ZEROS + 1)},
             **{f"z{k}": float(impedance[k]) for k in range(OPAMP_ZEROS + 1)},
             **{f"a{k}": float(denominator[k]) for k in range(1, OPAMP_POLES + 1)},
             "vsat": float((swing.max() - swing.min()) / 2)}
    return opamp, fit_db


def parameters(corner, folder=None):
    """Block simulations at the corner, and the model parameters that they give."""
    folder = folder or corner.folder / "model_blocks"
    lengths = resistor_lengths()
    text, strips = blocks_deck(corner, lengths)
    log = bench.run(bench.deck(corner, "model blocks", text, upper=()), folder, "blocks")
    names = ["bias_ib7", "pair_gm"] + [f"strip{index}" for index in range(len(strips))]
    figures = read_figures(log, names)
    ohm = dict(zip(strips, (figures[f"strip{index}"] for index in range(len(strips)))))

    opamp, fit_db = opamp_parameters(folder)

    log = bench.run(bench.deck(corner, "model bank", bank_deck(corner), upper=()), folder, "bank")
    kinds = ("c", "held", "loss", "heldloss")
    values = read_figures(log, [f"bank_{kind}{code}_{point}" for code in BANK_CODES
                                for kind in kinds for point in BANK_POINTS]
)
    measured = {kind: {code: values[f"bank_{kind}{code}_middle"] for code in BANK_CODES}
                for kind in kinds}
    measured["loss_points"] = [values[f"bank_loss0_{point}"] for point in BANK_POINTS]
    bank = bank_parameters(measured)

    sections = {}
    for name, values_um in lengths.items():
        sections[name] = {key[:2]: ohm[length] / (2 if key in PAIRED else 1)
                          for key, length in sorted(values_um.items())}

    itail = TAIL_RATIO * abs(figures["bias_ib7"])
    return Parameters(corner=corner.name, sections=sections, bank=bank,
                      bank_c31_f=values["bank_c31_middle"], opamp=opamp, opamp_fit_db=fit_db,
                      gm=figures["pair_gm"], itail=itail)


# MODEL DECKS

def model_deck(corner, params, title, body):
    """A deck of the model alone: its netlist, parameters and compiled module, no transistors."""
    if not OSDI.is_file():
        raise ModelError(f"{OSDI} is missing (make model)")
    if OSDI.stat().st_mtime < SOURCE.stat().st_mtime:
        raise ModelError(f"{OSDI} is older than {SOURCE.name} (make model)")
    return "\n".join([
        f"* {title}",
        ".control",
        f"pre_osdi {OSDI}",
        ".endc",
        f".param vdd={corner.vdd}",
        params.cards(corner.vdd),
        NETLIST.read_text(),
        body.strip("\n"),
        ".end",
        "",
    ])


def code_sources(corner, code):
    return "\n".join(f"vcode{4 - index} code{4 - index} 0 {bit * corner.vdd}"
                     for index, bit in enumerate(bench.code_bits(code)))


def filter_model_netlist(corner, code, emf="vin emf 0 dc 0 ac 1"):
    return "\n".join([
        f"vvcm vcm 0 {corner.vcm}",
        code_sources(corner, code),
        "xfilter inp inn outp outn code4 code3 code2 code1 code0 vcm faiqua_filter_model",
        decks.source_and_load(corner, emf),
    ])


def model_response(corner, params, code, folder):
    """The model's differential gain from the source EMF at a code, as the transistors' is read."""
    body = filter_model_netlist(corner, code) + response.ac_control()
    bench.run(model_deck(corner, params, f"model response at code {code}", body), folder, "response")
    return response.read_response(folder)


def loop_netlist(corner, code_init):
    """The model's replica and comparator around the logic in d_cosim, from reset at code_init."""
    return "\n".join([
        tuning.sources(corner, code_init),
        f"vvcm vcm 0 {corner.vcm}",
        "xlogic refclk rst_n start 0 cmp cmp_fall ci4 ci3 ci2 ci1 ci0 code4 code3 code2 code1 code0 "
        "locked replica_en faiqua_logic",
        "nreplica rp rn vcm code4 code3 code2 code1 code0 replica_en faiqua_replica_model",
        "ncmp rp rn replica_en cmp faiqua_comparator_model",
        "ncmpf rp rn replica_en cmp_fall faiqua_comparator_model",
    ])


def logic_cells():
    """faiqua_logic alone, without the kit's cells that faiqua_digital.spice includes."""
    text = bench.upper_cells(("faiqua_digital",))
    start = text.index(".subckt faiqua_logic")
    end = text.index(".ends faiqua_logic")
    return text[start:end + len(".ends faiqua_logic")]


def tune(corner, params, code_init, folder, windows=18):
    """Lock the model's loop from reset at code_init; the Lock of tuning.read_lock."""
    t_stop = tuning.loop_stop_time(windows)
    body = "\n".join([
        logic_cells(),
        loop_netlist(corner, code_init),
        "* ngspice cuts trtol to 1 in a circuit with XSPICE devices, which stalls the model's",
        "* fast op-amp poles at the first step; with no transistor latch to protect, it goes back to 7.",
        ".options xtrtol=7",
        tuning.lock_control(corner, t_stop, 0.2e-6, tuning.LOCK_VECTORS),
    ])
    bench.run(model_deck(corner, params, f"model loop from code {code_init}", body), folder, "loop")
    return tuning.read_lock(folder, corner, code_init, t_stop)


def replica_frequency(corner, params, code, folder, t_stop=12e-6, t_from=4e-6):
    """The model replica's frequency at a fixed code, enabled from the start."""
    body = "\n".join([
        f"vvcm vcm 0 {corner.vcm}",
        code_sources(corner, code),
        f"ven en 0 pwl(0 0 {tuning.ENABLE_S:g} 0 {tuning.ENABLE_S + 1e-9:g} {corner.vdd})",
        "nreplica rp rn vcm code4 code3 code2 code1 code0 en faiqua_replica_model",
        decks.control(["save v(rp) v(rn)", f"tran 0.5n {t_stop:g} 0 2n", "let vdiff = v(rp) - v(rn)",
                  "wrdata replica.txt vdiff"]),
    ])
    bench.run(model_deck(corner, params, f"model replica at code {code}", body), folder, "replica")
    data = read_wrdata(folder / "replica.txt", ["vdiff"])
    try:
        return measure.oscillation_hz(data.scale, data.vectors["vdiff"].real, t_from)
    except ValueError as error:
        raise ModelError(f"model replica at code {code}: {error}") from error


def replica_count(frequency_hz):
    """Half cycles of the reference over the logic's window of replica periods, unrounded."""
    if not frequency_hz > 0:
        raise ModelError(f"replica frequency {frequency_hz} is not positive")
    return tuning.PERIODS * tuning.COUNTS_PER_CYCLE * tuning.REFCLK_HZ / frequency_hz


def best_codes(counts, target):
    """The codes that the logic may lock on, from {code: unrounded count}.

    A count is read up to one high or low by the replica's phase. A search may end on a code
    whose read lies within one of target, or on the code that read nearer at a change of sign,
    so every code whose count lies less than two counts further from target than the nearest
    code's may end it. The count rises with the code, as the bank slows the replica; counts
    that do not rise raise.
    """
    codes = sorted(counts)
    if not codes:
        raise ModelError("no replica counts")
    values = [counts[code] for code in codes]
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise ModelError(f"replica counts do not rise with the code: {counts}")
    errors = [abs(value - target) for value in values]
    least = min(errors)
    return [code for code, error in zip(codes, errors) if error < least + LOCK_BAND]


def code_at_target(counts, target):
    """The unrounded code at which the count meets target, from {code: unrounded count}.

    Straight between the two adjacent codes read whose counts bracket target, or beyond the
    two nearest an end of the counts when none do.
    """
    codes = sorted(counts)
    if len(codes) < 2:
        raise ModelError(f"two counts are needed, got {counts}")
    values = [counts[code] for code in codes]
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise ModelError(f"replica counts do not rise with the code: {counts}")
    index = int(np.clip(np.searchsorted(values, target), 1, len(codes) - 1))
    low, high = codes[index - 1], codes[index]
    return low + (high - low) * (target - counts[low]) / (counts[high] - counts[low])


def needed_code(corner, params, near, folder):
    """The code that the model's replica needs: walk from near to the nearest count to TARGET.

    Returns the best codes and the counts read on the way.
    """
    target = tuning.target_count()
    counts = {}

    def count(code):
        if code not in counts:
            counts[code] = replica_count(replica_frequency(corner, params, code,
                                                          Path(folder) / f"code{code}"))
        return counts[code]

    code = near
    while True:
        for neighbour in (code - 1, code + 1):
            if 0 <= neighbour <= 31:
                count(neighbour)
        count(code)
        best = best_codes(counts, target)
        nearest = min(counts, key=lambda key: abs(counts[key] - target))
        if nearest == code:
            return best, counts
        code = nearest


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Keep a run's model parameters in the project")
    commands = parser.add_subparsers(dest="command", required=True)
    keep = commands.add_parser("keep")
    keep.add_argument("run_file", type=Path)
    keep.add_argument("kept_file", type=Path)
    keep.add_argument("--source", required=True)
    options = parser.parse_args(arguments)
    params = Parameters.load(options.run_file)
    params.source = f"generated by {options.source}; do not edit"
    params.save(options.kept_file)


if __name__ == "__main__":
    main()
