"""Datasheet of a finished signoff run of the models configuration, with its curves."""

import argparse
import itertools
import math
import re
import shutil
import tempfile
import tomllib
from pathlib import Path

import numpy as np

from faiqua import im3 as two_tone
from faiqua import loopgain, measure, response, tracking, tuning
from faiqua.records import NETLIST_NOTE, bench_logs, netlists, read_bench_figures, read_values
from faiqua.results import read_specs
from faiqua.spice import read_wrdata

ROOT = Path(__file__).resolve().parent.parent

EDGE_MHZ = 5.0
CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold", "slow_cold_rc_low")
REQUIRED_CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold")
FIGURE_SIZE = (6, 4)        # inches at 100 dpi
AGREEMENT = 1e-4            # relative, between a data file and the figure its bench printed

DESIGN = """\
Faiqua is a sixth-order Chebyshev-I active-RC low-pass filter for SKY130 at 1.8 V, serving one
I or Q branch of a direct-conversion LTE receiver with a 10 MHz channel. Three fully
differential Tow-Thomas biquads (pole Qs 0.60, 1.33 and 4.63) are built from res_high_po
resistors, two-stage Miller op-amps with continuous-time common-mode feedback, and 5-bit
cap_mim_m3_1 banks switched on the virtual-ground side. A replica of the high-Q section with a
small negative damping oscillates at that section's pole frequency, and two clocked
comparators, one on each edge of the 20 MHz reference, square it. A counter search in
SystemVerilog counts half cycles of the reference over 32 replica periods and steps the shared
5-bit code by one at the end of each count window until the count meets its target. The replica is then powered down and the ripple-band edge sits at 5.0 MHz."""

# PORTS
# (port, pins of faiqua_top, direction, domain, range, function)
PORTS = (
    ("inp, inn", ("inp", "inn"), "in", "analog",
     "common mode at VDD/2, 250 mV peak differential for each of the two IM3 tones",
     "Differential input from a 1 kΩ differential source (500 Ω in each leg)"),
    ("outp, outn", ("outp", "outn"), "out", "analog",
     "common mode within 50 mV of VDD/2, 6 dB of gain from the source EMF",
     "Filtered output into 10 kΩ differential and 2 pF from each side to ground"),
    ("refclk", ("refclk",), "in", "clock", "20 MHz, 0 to VDD, 1 ns edges",
     "Reference of the tuning count, clock of the comparator and the logic"),
    ("ibias", ("ibias",), "in", "bias", "10 µA sourced into the pin, into a diode-connected nfet",
     "Reference current of the op-amps and the replica"),
    ("start", ("start",), "in", "asynchronous, synchronised to refclk", "0 to VDD",
     "A rising edge starts a tuning search from the present code"),
    ("rst_n", ("rst_n",), "in", "asynchronous assertion, release synchronised to refclk",
     "0 to VDD, active low", "Loads code_init, clears locked and powers the replica down"),
    ("wide", ("wide",), "in", "static", "0 to VDD",
     "Low: 5.0 MHz ripple-band edge. High: 10.0 MHz, at the same code with no new search"),
    ("pd", ("pd",), "in", "static, synchronised to refclk in the logic",
     "0 to VDD; refclk runs for 4 cycles after each change",
     "High: every op-amp, the bias and its vcm divider, the replica and the comparators off, "
     "the logic's code kept"),
    ("code_init[4:0]", ("ci4", "ci3", "ci2", "ci1", "ci0"), "in", "static while rst_n is low",
     "0 to 31, mid-scale 16 in normal use", "Code loaded at reset"),
    ("code[4:0]", ("code4", "code3", "code2", "code1", "code0"), "out", "refclk", "0 to 31",
     "Tuning code, changed only at the end of a count window"),
    ("locked", ("locked",), "out", "refclk", "0 to VDD", "High once a search has ended on a code"),
    ("vdd, vss", ("vdd", "vss"), "supply", "supply", "1.7 to 1.9 V, -40 to 85 °C",
     "Supply of the whole IP"),
)


def subckt_pins(text, name):
    """Pins of a subcircuit, continuation lines included."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            pins = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                pins += more[1:].split()
            return [pin for pin in pins if "=" not in pin]
    raise ValueError(f"subcircuit {name} not found")


def port_table(top_spice):
    """The ports table, checked against the pins of faiqua_top."""
    pins = subckt_pins(Path(top_spice).read_text(), "faiqua_top")
    listed = [pin for port in PORTS for pin in port[1]]
    if sorted(listed) != sorted(pins):
        raise ValueError(f"ports table lists {' '.join(listed)} "
                         f"but faiqua_top has {' '.join(pins)}")
    lines = ["| Port | Pins of faiqua_top | Direction | Domain | Range | Function |",
             "|---|---|---|---|---|---|"]
    for port, port_pins, direction, domain, span, function in PORTS:
        lines.append(f"| {port} | {' '.join(port_pins)} | {direction} | {domain} | {span} | "
                     f"{function} |")
    return "\n".join(lines)


# RESULTS
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


def table_cells(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


def results_table(table_text, specs, values):
    """signoff's spec table with a column naming each row's netlists from values.csv."""
    lines = [line for line in table_text.splitlines() if line.strip()]
    if not lines or table_cells(lines[0]) != TABLE_HEADER:
        raise ValueError(f"spec table header is not {' | '.join(TABLE_HEADER)}")
    if len(lines) < 3 or not re.fullmatch(r"\|(---\|)+", lines[1].strip()):
        raise ValueError("spec table has no rows")
    names = {}
    for spec in specs:
        names.setdefault(spec.get("about", spec["name"]), []).append(spec["name"])
    header = TABLE_HEADER[:-1] + ["Netlist", "Status"]
    out = ["| " + " | ".join(header) + " |", "|---" * len(header) + "|"]
    for line in lines[2:]:
        cells = table_cells(line)
        if len(cells) != len(TABLE_HEADER):
            raise ValueError(f"spec table line has {len(cells)} cells: {line}")
        if len(names.get(cells[0], [])) != 1:
            raise ValueError(f"spec table row {cells[0]!r} is not one row of the configuration")
        rows = [row for row in values if row[0] == names[cells[0]][0]]
        out.append("| " + " | ".join(cells[:-1] + [netlists(rows), cells[-1]]) + " |")
    return "\n".join(out)


def bench_netlists(specs, values, bench):
    """Netlists of every row that a bench's figures feed."""
    names = {spec["name"] for spec in specs if spec.get("figure", "").startswith(bench + ".")}
    return netlists([row for row in values if row[0] in names])


# RUN FOLDERS
def place(folder_name):
    """signoff's name of a run folder, as values.csv writes it."""
    return folder_name.replace("_sample_", " sample ")


def place_order(where):
    corner, _, sample = where.partition(" sample ")
    rank = CORNERS.index(corner) if corner in CORNERS else len(CORNERS)
    return (bool(sample), rank, corner, int(sample) if sample.isdigit() else 0)


def bench_figures(run, bench):
    """{where: figures} of every run of a bench; a bench with no runs raises."""
    logs = bench_logs(run, bench)
    if not logs:
        raise ValueError(f"{run}: no run folder of {bench}")
    return {place(where): read_bench_figures(text) for where, text in logs}


def need(figures, where, bench, *names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError(f"{bench} at {where} printed no {', '.join(missing)}")
    return [figures[name] for name in names]


def bench_folder(run, bench, where, *parts):
    path = Path(run, "spec", bench, where.replace(" sample ", "_sample_"), *parts)
    if not path.exists():
        raise ValueError(f"{path} is missing")
    return path


def agree(value, printed, what):
    if not math.isclose(value, printed, rel_tol=AGREEMENT, abs_tol=AGREEMENT):
        raise ValueError(f"{what}: {value:.6g} from the data files against {printed:.6g} printed")


# CUTOFF SPREAD
def response_cutoffs(run):
    """(where, tuned code, cutoff at the fixed code, tuned cutoff) of every response run, in MHz."""
    found = []
    for where, figures in bench_figures(run, "response").items():
        code, fixed, tuned = need(figures, where, "response", "code", "fixed_fc_mhz", "fc_mhz")
        found.append((where, int(code), fixed, tuned))
    return sorted(found, key=lambda item: place_order(item[0]))


def spread(cutoffs_mhz, centre_mhz=EDGE_MHZ):
    """Lowest and highest cutoff, and each in percent off centre_mhz."""
    values = [float(value) for value in cutoffs_mhz]
    if not values:
        raise ValueError("no cutoff to spread")
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise ValueError(f"cutoffs must be positive numbers: {values}")
    low, high = min(values), max(values)
    return low, high, 100 * (low / centre_mhz - 1), 100 * (high / centre_mhz - 1)


def spread_text(cutoffs_mhz):
    low, high, below, above = spread(cutoffs_mhz)
    return f"{low:.3f} to {high:.3f} MHz ({below:+.1f} to {above:+.1f} %)"


def spread_tables(cutoffs):
    groups = [("Corners", [item for item in cutoffs if " sample " not in item[0]]),
              ("Mismatch samples", [item for item in cutoffs if " sample " in item[0]])]
    lines = [f"| Runs | Before tuning, code {response.FIXED_CODE} | After tuning |",
             "|---|---|---|"]
    for title, items in groups:
        if not items:
            raise ValueError(f"no response run among the {title.lower()}")
        corners = sorted({where.partition(" sample ")[0] for where, *_ in items},
                         key=lambda name: place_order(name))
        label = f"{title} ({len(items)}: {', '.join(corners)})"
        lines.append(f"| {label} | {spread_text([item[2] for item in items])} | "
                     f"{spread_text([item[3] for item in items])} |")
    lines += ["", f"| Run | Cutoff at code {response.FIXED_CODE} (MHz) | Tuned code | "
              "Tuned cutoff (MHz) |", "|---|---|---|---|"]
    for where, code, fixed, tuned in cutoffs:
        lines.append(f"| {where} | {fixed:.3f} | {code} | {tuned:.3f} |")
    return "\n".join(lines)


# TUNING RANGE
CODE_TOP = tuning.CODE_MAX


def range_left(needed_code, top=CODE_TOP):
    """Codes of reach left below and above needed_code; a negative value lies past that end."""
    value = float(needed_code)
    if not math.isfinite(value):
        raise ValueError(f"needed code must be a number: {needed_code!r}")
    return value, top - value


def needed_codes(run):
    """(where, tuned code, needed code) of every response run, in corner then sample order."""
    found = []
    for where, figures in bench_figures(run, "response").items():
        code, needed = need(figures, where, "response", "code", "needed_code")
        range_left(needed)
        found.append((where, int(code), needed))
    return sorted(found, key=lambda item: place_order(item[0]))


def least_range_left(items):
    """(codes, where, end) of the smallest reach left over the runs; end is 0 or CODE_TOP."""
    if not items:
        raise ValueError("no needed code to judge the range by")
    candidates = []
    for where, _, needed in items:
        below, above = range_left(needed)
        candidates += [(below, where, 0), (above, where, CODE_TOP)]
    return min(candidates, key=lambda item: item[0])


def range_table(items):
    least, where, end = least_range_left(items)
    lines = ["| Run | Tuned code | Needed code | Codes left below | Codes left above |",
             "|---|---|---|---|---|"]
    for place_name, code, needed in items:
        below, above = range_left(needed)
        lines.append(f"| {place_name} | {code} | {needed:.2f} | {below:+.2f} | {above:+.2f} |")
    lines += ["", f"The least reach left is {least:+.2f} codes, at {where} towards code {end}."]
    return "\n".join(lines)


# LOCK TRANSIENT
def lock_windows(time_s, code, locked, trains, threshold, count_from_s, merge_s=100e-9):
    """(end time, code, count) of every count window of a tuning run, up to the lock.

    trains are cmp and cmp_fall, the comparators' outputs on the two clock edges.

    A window ends with a code step or with the lock, and events within merge_s of each other
    end the same window, as measure.lock_events counts them. The code of a window is the one
    held just before its end.
    """
    time = np.asarray(time_s, dtype=float)
    code = np.asarray(code)
    lock_time, _, windows = measure.lock_events(time, code, locked, count_from_s, merge_s)
    steps = np.nonzero(np.diff(code) != 0)[0] + 1
    events = sorted([float(time[index]) for index in steps
                     if count_from_s <= time[index] <= lock_time + merge_s] + [lock_time])
    ends = []
    for moment in events:
        if not ends or moment - ends[-1] > merge_s:
            ends.append(moment)
    if len(ends) != windows:
        raise ValueError(f"{len(ends)} window ends against {windows} windows")
    found = []
    for end in ends:
        before = int(code[max(np.searchsorted(time, end) - 1, 0)])
        found.append((end, before, tuning.last_window_count(time, *trains, threshold, end)))
    return found


def corner_vdd(config, name):
    """Supply of a corner of a configuration or of the files it includes."""
    data = tomllib.loads(Path(config).read_text())
    for corner in data.get("corner", []):
        if corner.get("name") == name:
            return float(corner["vdd"])
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        try:
            return corner_vdd(ROOT / include, name)
        except ValueError:
            pass
    raise ValueError(f"{config}: no corner {name}")


# SPECTRUM
def bin_at(freq, f_hz):
    index = int(round(f_hz / freq[1]))
    if index >= freq.size or not math.isclose(freq[index], f_hz, rel_tol=1e-6):
        raise ValueError(f"{f_hz:g} Hz falls on no bin of the spectrum")
    return index


# PLOTS
# matplotlib is imported only to plot, because CI runs the tests without it.
def new_figure(rows=1, columns=1, **options):
    from matplotlib import pyplot

    return pyplot.subplots(rows, columns, figsize=FIGURE_SIZE, dpi=100, **options)


def save(figure, path):
    from matplotlib import pyplot

    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


def plot_response(run, folder):
    """Tuned response at every corner, checked against the cutoff that each run printed."""
    printed = bench_figures(run, "response")
    corners = sorted((where for where in printed if " sample " not in where), key=place_order)
    missing = [corner for corner in REQUIRED_CORNERS if corner not in corners]
    if missing:
        raise ValueError(f"no response run at {', '.join(missing)}")
    figure, (wide, edge) = new_figure(1, 2)
    for corner in corners:
        freq, h = response.read_response(bench_folder(run, "response", corner, "response"))
        fc_mhz = need(printed[corner], corner, "response", "fc_mhz")[0]
        agree(measure.cutoff_hz(freq, h) / 1e6, fc_mhz, f"response cutoff at {corner}")
        gain = measure.gain_db_rel_dc(freq, h)
        wide.semilogx(freq / 1e6, gain, linewidth=1, label=corner)
        edge.plot(freq / 1e6, gain, linewidth=1)
    wide.set(xlim=(0.1, 30), ylim=(-90, 5), xlabel="Frequency (MHz)", ylabel="Gain re DC (dB)")
    wide.set_xticks([0.1, 1, 10], ["0.1", "1", "10"])
    edge.axvspan(4.8, 5.2, color="0.9")
    edge.set(xlim=(0, 6), ylim=(-3, 2), xlabel="Frequency (MHz)")
    wide.legend(fontsize=7)
    for axes in (wide, edge):
        axes.grid(True, linewidth=0.3)
    save(figure, folder / "datasheet_response.png")
    return corners


def plot_spread(cutoffs, folder):
    figure, axes = new_figure()
    positions = np.arange(len(cutoffs))
    axes.axhspan(4.8, 5.2, color="0.9", label="4.8 to 5.2 MHz")
    axes.plot(positions, [item[2] for item in cutoffs], "o", markerfacecolor="none",
              label=f"code {response.FIXED_CODE}, before tuning")
    axes.plot(positions, [item[3] for item in cutoffs], "o", label="tuned code")
    labels = [where.replace("tt sample ", "tt s") for where, *_ in cutoffs]
    axes.set_xticks(positions, labels, rotation=60, fontsize=7)
    axes.set(ylabel="Cutoff (MHz)")
    axes.grid(True, axis="y", linewidth=0.3)
    axes.legend(fontsize=7)
    save(figure, folder / "datasheet_spread.png")


def plot_bank(run, folder):
    printed = bench_figures(run, "bank")
    corners = sorted(printed, key=place_order)
    figure, axes = new_figure()
    # corners that share a capacitor corner draw one line, so each has its own dashes
    for corner, dashes in zip(corners, itertools.cycle(["-", "--", ":", "-.", (0, (6, 2, 1, 2))])):
        data = read_wrdata(bench_folder(run, "bank", corner, "capacitance.txt"), ["capacitance"])
        if data.scale.size != 32 or not np.array_equal(data.scale, np.arange(32)):
            raise ValueError(f"bank at {corner}: capacitance.txt does not hold codes 0 to 31")
        picofarads = data.vectors["capacitance"] * 1e12
        agree(picofarads[16], need(printed[corner], corner, "bank", "c16_pf")[0],
              f"bank C(16) at {corner}")
        axes.plot(data.scale, picofarads, linestyle=dashes, linewidth=1, label=corner)
    axes.set(xlabel="Code", ylabel="C (pF), one bank side", xlim=(0, 31))
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    save(figure, folder / "datasheet_bank.png")
    return corners


def plot_lock(run, folder, config, where="tt"):
    """Code and count of each window of the lock bench; the run must agree with its printout."""
    figures = bench_figures(run, "lock")
    if where not in figures:
        raise ValueError(f"no lock run at {where}")
    code_init, final, windows, count = (int(value) for value in need(
        figures[where], where, "lock", "code_init", "code", "windows", "count"))
    data = read_wrdata(bench_folder(run, "lock", where, f"tune{code_init}", "loop.txt"),
                       tuning.LOCK_VECTORS)
    time, vectors = tuning.settled_points(data.scale, data.vectors)
    half = corner_vdd(config, where) / 2
    code = sum((vectors[f"v(code{bit})"] > half).astype(int) << bit for bit in range(5))
    found = lock_windows(time, code, vectors["v(locked)"] > half,
                         [vectors[name] for name in tuning.CMP_VECTORS], half,
                         tuning.START_S + tuning.SETTLE_S)
    if (len(found), found[-1][2], int(code[-1])) != (windows, count, final):
        raise ValueError(f"lock at {where}: {len(found)} windows, count {found[-1][2]} and code "
                         f"{int(code[-1])} from loop.txt against {windows}, {count} and {final}")

    target = tuning.target_count()
    figure, (upper, lower) = new_figure(2, 1, sharex=True)
    times = [tuning.START_S] + [end for end, _, _ in found] + [float(time[-1])]
    codes = [window_code for _, window_code, _ in found] + [final, final]
    upper.step(np.array(times) * 1e6, codes, where="post")
    upper.set(ylabel="Code")
    upper.yaxis.get_major_locator().set_params(integer=True)
    lower.axhspan(target - 1, target + 1, color="0.9", label=f"TARGET {target} ± 1")
    lower.plot([end * 1e6 for end, _, _ in found], [value for _, _, value in found], "o")
    for end, window_code, value in found:
        lower.annotate(f"{value} at code {window_code}", (end * 1e6, value), fontsize=7,
                       textcoords="offset points", xytext=(-70, 6))
    counts = [value for _, _, value in found] + [target]
    lower.set(xlabel="Time (µs)", ylabel="Count", ylim=(min(counts) - 3, max(counts) + 3))
    lower.legend(fontsize=7)
    for axes in (upper, lower):
        axes.grid(True, linewidth=0.3)
    save(figure, folder / "datasheet_lock.png")
    return code_init, found


def loop_gain(run, where, file_v, file_i, vectors):
    folder = bench_folder(run, "loopgain", where, "loopgain")
    vrun = read_wrdata(folder / file_v, vectors)
    irun = read_wrdata(folder / file_i, vectors)
    margin, crossing = loopgain.margin_from_runs(vrun, irun, vectors)
    values = [[run_.vectors[name] for name in vectors] for run_ in (vrun, irun)]
    if len(vectors) == 4:
        values = [[run_[0] - run_[1], run_[2] - run_[3]] for run_ in values]
    t = loopgain.tian_loop_gain(values[0][0], values[0][1], values[1][0], values[1][1])
    return margin, crossing, vrun.scale, t


def plot_loopgain(run, folder):
    """Loop gain of the op-amp with the worst differential margin and of the worst CMFB loop."""
    printed = bench_figures(run, "loopgain")
    plan = loopgain.probe_runs()
    worst = {}
    for where in sorted(printed, key=place_order):
        margins = {"dm": [], "cm": []}
        for kind, tag, file_v, file_i, vectors in loopgain.loops(plan):
            margin, crossing, freq, t = loop_gain(run, where, file_v, file_i, vectors)
            margins[kind].append(margin)
            if kind not in worst or margin < worst[kind][0]:
                worst[kind] = (margin, crossing, freq, t, f"{tag} at {where}")
        for kind, name in (("dm", "pm_deg"), ("cm", "cm_pm_deg")):
            agree(min(margins[kind]), need(printed[where], where, "loopgain", name)[0],
                  f"loopgain {name} at {where}")

    figure, (magnitude, phase) = new_figure(2, 1, sharex=True)
    for kind, title in (("dm", "differential"), ("cm", "CMFB")):
        margin, crossing, freq, t, label = worst[kind]
        text = f"{title}, {label}, {margin:.1f}° at {crossing / 1e6:.0f} MHz"
        magnitude.semilogx(freq, 20 * np.log10(np.abs(t)), linewidth=1, label=text)
        phase.semilogx(freq, np.degrees(np.unwrap(np.angle(t))), linewidth=1)
    magnitude.axhline(0, color="0.5", linewidth=0.5)
    magnitude.set(ylabel="|T| (dB)")
    magnitude.legend(fontsize=7)
    phase.set(xlabel="Frequency (Hz)", ylabel="Phase of T (°)")
    for axes in (magnitude, phase):
        axes.grid(True, linewidth=0.3)
    save(figure, folder / "datasheet_loopgain.png")
    return {kind: (value[0], value[1], value[4]) for kind, value in worst.items()}


def plot_noise(run, folder):
    printed = bench_figures(run, "noise")
    figure, axes = new_figure()
    averages = {}
    for where in sorted(printed, key=place_order):
        data = read_wrdata(bench_folder(run, "noise", where, "noise", "noise.txt"),
                           ["inoise_spectrum", "onoise_spectrum"])
        density = data.vectors["inoise_spectrum"]
        averages[where] = measure.average_noise(data.scale, density) * 1e9
        agree(averages[where], need(printed[where], where, "noise", "input_nv")[0],
              f"noise average at {where}")
        axes.semilogx(data.scale, density * 1e9, linewidth=1,
                      label=f"{where}, {averages[where]:.1f} nV/√Hz averaged")
    axes.axvspan(0.1e6, 4.5e6, color="0.93")
    axes.set(xlabel="Frequency (Hz)", ylabel="Input noise (nV/√Hz)")
    axes.set_ylim(bottom=0)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    save(figure, folder / "datasheet_noise.png")
    return averages


def plot_im3(run, folder, where="tt"):
    printed = bench_figures(run, "im3")
    if where not in printed:
        raise ValueError(f"no im3 run at {where}")
    im3 = need(printed[where], where, "im3", "im3_dbc")[0]
    data = read_wrdata(bench_folder(run, "im3", where, "im3", "tones.txt"), ["vdiff"])
    window = two_tone.PERIODS * two_tone.COMMON_PERIOD_S
    freq, amplitude = measure.line_spectrum(data.scale, data.vectors["vdiff"], two_tone.SETTLE_S,
                                            window)
    f1, f2 = two_tone.F1_HZ, two_tone.F2_HZ
    tone = min(amplitude[bin_at(freq, f1)], amplitude[bin_at(freq, f2)])
    product = max(amplitude[bin_at(freq, 2 * f1 - f2)], amplitude[bin_at(freq, 2 * f2 - f1)])
    read = 20 * math.log10(product / tone)
    if abs(read - im3) > 0.1:
        raise ValueError(f"im3 at {where}: {read:.2f} dBc from the spectrum "
                         f"against {im3:.2f} printed")

    figure, axes = new_figure()
    keep = (freq > 0) & (freq <= 8e6)
    level = 20 * np.log10(np.maximum(amplitude[keep], 1e-12) / tone)
    axes.vlines(freq[keep] / 1e6, -140, level, linewidth=1.5)
    axes.plot(freq[keep] / 1e6, level, ".", markersize=3)
    for f_hz in (2 * f1 - f2, 2 * f2 - f1):
        value = 20 * math.log10(amplitude[bin_at(freq, f_hz)] / tone)
        axes.annotate(f"{value:.1f} dBc", (f_hz / 1e6, value), fontsize=7,
                      textcoords="offset points", xytext=(4, 6))
    axes.set(xlabel="Frequency (MHz)", ylabel="Output re the smaller tone (dB)", ylim=(-140, 10),
             xlim=(0, 8))
    axes.grid(True, linewidth=0.3)
    save(figure, folder / "datasheet_im3.png")
    return im3


# DOCUMENT
LAYOUT_PICTURES = ("faiqua_opamp_layout.png", "faiqua_capbank_layout.png", "faiqua_comparator_layout.png")


def last_log_line(drift, corner):
    """The last line of a drift run's log, which says why a run printed no edge."""
    path = Path(drift, "spec", "drift", corner, "command.log")
    try:
        lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    except OSError:
        return "no log"
    return lines[-1] if lines else "an empty log"


RELOCK_STEP_K = 5   # the relock rule is the nearest relock rounded down to this step


def drift_rule(summaries):
    """Drift range and relock rule from {corner: drift_summary}.

    Returns (least ppm/K, greatest ppm/K, nearest relock) where the nearest relock is
    (kelvin, corner, "warming" or "cooling") over the relocks that lie within the
    temperatures read, or None when every one lies beyond them.
    """
    if not summaries:
        raise ValueError("no drift summary to judge")
    drifts = [summary["drift_ppm_per_k"] for summary in summaries.values()]
    if not all(math.isfinite(value) for value in drifts):
        raise ValueError(f"drifts must be numbers: {drifts}")
    relocks = [(kelvin, corner, direction)
               for corner, summary in summaries.items()
               for direction in ("warming", "cooling")
               for kelvin, beyond in [summary[f"relock_{direction}"]]
               if not beyond and math.isfinite(kelvin)]
    nearest = min(relocks) if relocks else None
    return min(drifts), max(drifts), nearest


def drift_rule_text(summaries):
    low, high, nearest = drift_rule(summaries)
    text = (f"Over the corners read, the edge at a fixed code moves by {low:.0f} to "
            f"{high:.0f} ppm/K. ")
    if nearest is None:
        return text + "No corner left the band within the temperatures read."
    kelvin, corner, direction = nearest
    rule = math.floor(kelvin / RELOCK_STEP_K) * RELOCK_STEP_K
    return text + (f"The nearest relock within the temperatures read comes after {kelvin:.0f} K "
                   f"of {direction} at {corner}, so a start pulse should run a new search "
                   f"whenever the die temperature has moved by {rule} K since the last lock.")


def drift_section(drift, name=None):
    """The drift record's table, from the run folder of make drift.

    A corner that printed no complete set of edges is named below the table with the last
    line of its log; a folder with no drift run, or with no complete corner, raises.
    """
    points = tracking.bench_points(drift, "drift")
    if not points:
        raise ValueError(f"{drift} holds no run of the drift bench")
    unread = []
    summaries = {}
    for corner, figures in points:
        try:
            summaries[corner] = tracking.drift_summary(figures)
        except ValueError as error:
            unread.append((corner, str(error)))
    if len(unread) == len(points):
        raise ValueError(f"{drift}: no drift run printed its edges ({unread[0][1]})")
    corners = [corner for corner, _ in points]
    lines = [
        "### Drift after lock",
        "",
        "The code does not move after lock, so the edge follows the resistors' temperature "
        "coefficient until a start pulse runs a new search. Each corner below locked at the "
        "temperature in its row and read the edge at the code it kept "
        f"({name or f'make drift in {drift}'}). The relock columns give the temperature "
        "change after which the edge leaves 5.0 MHz ± 4 %; a value marked extrapolated lies "
        "beyond -40 or 85 °C. "
        + drift_rule_text(summaries),
        "",
        tracking.drift_table(points, corners),
        "",
    ]
    if unread:
        lines += ["Not read in this record:", ""]
        lines += [f"- {corner}: {message}; its log ends with: {last_log_line(drift, corner)}"
                  for corner, message in unread]
        lines.append("")
    return lines


def write(run, name, doc, config, drift=None, drift_name=None):
    """The datasheet and its curves, written only once every part of it has been made."""
    doc = Path(doc)
    for picture in LAYOUT_PICTURES:
        if not (doc.parent / picture).is_file():
            raise ValueError(f"{doc.parent / picture} is missing")
    with tempfile.TemporaryDirectory() as staging:
        text = render(Path(run), name, config, Path(staging))
        if drift:
            text = text.replace("### Drawn cells", "\n".join(drift_section(Path(drift), drift_name))
                                + "\n### Drawn cells", 1)
        for picture in sorted(Path(staging).glob("datasheet_*.png")):
            shutil.move(picture, doc.parent / picture.name)
    doc.write_text(text)


def render(run, name, config, folder):
    """Text of the datasheet, with its curves drawn into folder."""
    specs = read_specs(config)
    values = read_values(run / "spec" / "values.csv")
    table_path = run / "spec" / "table.md"
    try:
        table_text = table_path.read_text()
    except OSError as error:
        raise ValueError(f"{table_path}: cannot be read ({error.strerror})") from error

    cutoffs = response_cutoffs(run)
    response_corners = plot_response(run, folder)
    plot_spread(cutoffs, folder)
    bank_corners = plot_bank(run, folder)
    code_init, windows = plot_lock(run, folder, config)
    worst = plot_loopgain(run, folder)
    noise = plot_noise(run, folder)
    im3 = plot_im3(run, folder)

    def netlist(bench):
        return f"Netlist: {bench_netlists(specs, values, bench)} (see the note under Results)."

    window_lines = ["| Window | Code | Count | Ends at (µs) |", "|---|---|---|---|"]
    window_lines += [f"| {index} | {code} | {count} | {end * 1e6:.2f} |"
                     for index, (end, code, count) in enumerate(windows, start=1)]
    parts = [
        "# Faiqua datasheet",
        "",
        f"Generated by `make datasheet` (faiqua/datasheet.py) from {name}. The results, the "
        "cutoff spread and every curve come from that run.",
        "",
        "## Design",
        "",
        DESIGN,
        "",
        "## Ports",
        "",
        port_table(ROOT / "spice" / "faiqua_top.spice"),
        "",
        "## Results",
        "",
        "The table is signoff's own table of the run (spec/table.md), with the netlist of each "
        "row taken from its values (spec/values.csv).",
        "",
        NETLIST_NOTE,
        "",
        results_table(table_text, specs, values),
        "",
        "## Cutoff before and after tuning",
        "",
        f"The response bench runs .ac of the filter at the code that the transistor loop locked "
        f"on, and again at the fixed code {response.FIXED_CODE}, which is the cutoff before "
        "tuning. "
        f"Both are read as the ripple-band edge and given against the specification's 5.0 MHz. "
        f"{netlist('response')}",
        "",
        spread_tables(cutoffs),
        "",
        "![Cutoff at the fixed code and at the tuned code of every response run]"
        "(datasheet_spread.png)",
        "",
        "### Tuning range",
        "",
        "The needed code is the unrounded code at which the replica would run at the loop's "
        "target, read from the replica's frequency at the locked code in the same run. The "
        f"bank's 5-bit range is 0 to {CODE_TOP}: a needed code below 0 or above {CODE_TOP} is "
        "clipped, and the edge then moves with the excess. "
        f"{netlist('response')}",
        "",
        range_table(needed_codes(run)),
        "",
        "## Curves",
        "",
        "### Tuned response",
        "",
        "![Tuned response at every corner](datasheet_response.png)",
        "",
        f"Gain relative to DC from the response bench at {', '.join(response_corners)}, at each "
        f"corner's tuned code. The band of 4.8 to 5.2 MHz is shaded. {netlist('response')}",
        "",
        "### Capacitor bank",
        "",
        "![Bank capacitance against code](datasheet_bank.png)",
        "",
        f"One side of one integrating capacitor, C(k) from .ac at 5 MHz for every code, at "
        f"{', '.join(bank_corners)}. {netlist('bank')}",
        "",
        "### Lock transient",
        "",
        "![Code and count of each window of the lock run at tt](datasheet_lock.png)",
        "",
        f"The lock bench at tt starts the transistor loop one code from the estimate, at code "
        f"{code_init}. Each count window ends with a code step or with the lock, and its count "
        f"is read from the comparator output as the logic samples it. {netlist('lock')}",
        "",
        "\n".join(window_lines),
        "",
        "### Loop gain",
        "",
        "![Loop gain of the op-amp with the worst phase margin](datasheet_loopgain.png)",
        "",
        f"Loop gain by Tian's method of the differential loop with the worst phase margin "
        f"({worst['dm'][2]}, {worst['dm'][0]:.1f}°) and of the CMFB loop with the worst margin "
        f"({worst['cm'][2]}, {worst['cm'][0]:.1f}°), over every op-amp and corner of the "
        f"loopgain bench. The differential loop is broken at the op-amp's inputs, and the "
        f"CMFB loop at its control net cmc, between the CMFB diode and error-pair drain on one "
        f"side and the first-stage load gates on the other. {netlist('loopgain')}",
        "",
        "### Input noise",
        "",
        "![Input-referred noise density](datasheet_noise.png)",
        "",
        "Input-referred noise density from .noise at the tuned code, including the source, with "
        "the 0.1 to 4.5 MHz band shaded. Averaged over that band it is "
        + " and ".join(f"{value:.1f} nV/√Hz at {where}" for where, value in noise.items())
        + ". The clocked parts are powered down after lock and are not in it, because ngspice has "
        f"no periodic noise analysis. {netlist('noise')}",
        "",
        "### IM3 spectrum",
        "",
        "![Two-tone output spectrum at tt](datasheet_im3.png)",
        "",
        f"Output spectrum at tt for tones at 1.5 and 2 MHz of 250 mV peak differential each, "
        f"taken over {two_tone.PERIODS} whole periods of {two_tone.COMMON_PERIOD_S * 1e6:g} µs "
        f"after {two_tone.SETTLE_S * 1e6:g} µs. "
        f"The worse product is {im3:.1f} dBc. {netlist('im3')}",
        "",
        "### Drawn cells",
        "",
        "![faiqua_opamp layout](faiqua_opamp_layout.png)",
        "",
        "![faiqua_capbank layout](faiqua_capbank_layout.png)",
        "",
        "![faiqua_comparator layout](faiqua_comparator_layout.png)",
        "",
        "faiqua_opamp, faiqua_capbank and faiqua_comparator as drawn by the klayout.db script "
        "(make layout-png).",
        "",
    ]
    return "\n".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="signoff's folder of the run, holding spec/")
    parser.add_argument("--config", default="signoff/faiqua.toml")
    parser.add_argument("--name", required=True, help="the run, as the datasheet names it")
    parser.add_argument("--doc", required=True)
    parser.add_argument("--drift", help="run folder of make drift, for the drift table")
    parser.add_argument("--drift-name", help="the drift run, as the datasheet names it")
    args = parser.parse_args(argv)
    import matplotlib

    matplotlib.use("Agg")
    try:
        write(args.run, args.name, args.doc, args.config, args.drift, args.drift_name)
    except ValueError as error:
        raise SystemExit(f"datasheet: {error}")
    print(f"datasheet: written to {args.doc}")


if __name__ == "__main__":
    main()
