"""Tracking of the filter's edge against the replica, and its drift after lock, as labelled records."""

import argparse
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from faiqua import measure, records, tuning

ROOT = records.ROOT
CONFIG = "benches/tracking.toml"
LEAF_CELLS = ("faiqua_opamp", "faiqua_capbank", "faiqua_bias", "faiqua_comparator")

EDGE_TARGET_HZ = 5.0e6
EDGE_TOLERANCE = 0.04
RIPPLE_LIMIT_HZ = 4.5e6
TRACKING_CODES = (0, 16, 31)
DRIFT_TEMPS = (-40, 27, 85)

# the wide sweep ends at 30 MHz, so the edge search cannot start above it
EDGE_SCALE_RANGE = (0.5, 1.9)


# EDGE AT A FIXED CODE

def edge_scale(replica_hz):
    """Where a filter whose replica runs at replica_hz puts its edge, relative to the tuned one."""
    if not replica_hz > 0:
        raise ValueError(f"replica frequency {replica_hz!r} Hz is not positive")
    scale = replica_hz / tuning.target_frequency()
    low, high = EDGE_SCALE_RANGE
    if not low < scale < high:
        raise ValueError(f"replica at {replica_hz / 1e6:.3f} MHz is {scale:.2f} times the target, "
                         f"outside {low} to {high}")
    return scale


def fixed_code_figures(freq_hz, h, replica_hz, code):
    """Edge, its ratio to the replica and the ripple of the response at one fixed code.

    The passband and the edge search are scaled with the replica, as the response bench
    does for code 16, so that an edge below 4.5 MHz is not read in the stopband. The
    ripple is given both up to 4.5 MHz and over the scaled passband.
    """
    scale = edge_scale(replica_hz)
    band_top = RIPPLE_LIMIT_HZ * scale
    edge = measure.cutoff_hz(freq_hz, h, search_from_hz=15e6 * scale, band=(0.1e6, band_top))
    return {
        "code": int(code),
        "replica_mhz": replica_hz / 1e6,
        "edge_mhz": edge / 1e6,
        "edge_per_replica": edge / replica_hz,
        "ripple_db": measure.ripple_db(freq_hz, h, RIPPLE_LIMIT_HZ),
        "ripple_scaled_db": measure.ripple_db(freq_hz, h, band_top),
    }


def code_from_env(environ):
    """The fixed code that signoff passes as a parameter of the run (--at code=...)."""
    text = environ.get("SIGNOFF_CODE")
    if text is None:
        raise ValueError("SIGNOFF_CODE is unset: run with --at code=...")
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"SIGNOFF_CODE {text!r} is not a number") from None
    if value != int(value) or not 0 <= value <= 31:
        raise ValueError(f"SIGNOFF_CODE {text!r} is not a code of 0 to 31")
    return int(value)


# DRIFT AFTER LOCK

def drift_fit(temps_c, edges_hz):
    """Slope (Hz/K) and intercept of a least-squares line of edge against temperature."""
    temps = np.asarray(temps_c, dtype=float)
    edges = np.asarray(edges_hz, dtype=float)
    if temps.shape != edges.shape or temps.ndim != 1:
        raise ValueError("one edge is needed at each temperature")
    if not (np.all(np.isfinite(temps)) and np.all(np.isfinite(edges))):
        raise ValueError("temperatures and edges must be finite")
    if np.any(edges <= 0):
        raise ValueError("edges must be positive")
    if np.unique(temps).size < 2:
        raise ValueError("a slope needs at least two temperatures")
    slope, intercept = np.polyfit(temps, edges, 1)
    return float(slope), float(intercept)


def relock_kelvin(edge_lock_hz, slope_hz_per_k, target_hz=EDGE_TARGET_HZ, tolerance=EDGE_TOLERANCE):
    """Kelvin of warming and of cooling from the lock before the edge leaves target ± tolerance.

    The edge moves from its value at the lock temperature along a straight line. An edge
    already outside the band needs a relock at once (0 K); a flat edge never leaves (inf).
    """
    if not (edge_lock_hz > 0 and math.isfinite(slope_hz_per_k)):
        raise ValueError("the lock's edge must be positive and the slope finite")
    high = target_hz * (1 + tolerance)
    low = target_hz * (1 - tolerance)
    if not low <= edge_lock_hz <= high:
        return 0.0, 0.0
    if slope_hz_per_k == 0:
        return math.inf, math.inf
    if slope_hz_per_k > 0:
        return (high - edge_lock_hz) / slope_hz_per_k, (edge_lock_hz - low) / slope_hz_per_k
    return (edge_lock_hz - low) / -slope_hz_per_k, (high - edge_lock_hz) / -slope_hz_per_k


def relock_from_points(temps_c, edges_hz, lock_temp_c, target_hz=EDGE_TARGET_HZ,
                       tolerance=EDGE_TOLERANCE):
    """Kelvin of warming and of cooling from the lock before the edge leaves target ± tolerance,
    each with a flag that is true where it lies beyond the temperatures read.

    The edge is taken as straight between the points read, and beyond the last point along
    its last segment. The edge bends with temperature, so a line fitted through all the
    points can cross the band's bound on the wrong side of a point that is already outside.
    """
    order = np.argsort(np.asarray(temps_c, dtype=float))
    temps = np.asarray(temps_c, dtype=float)[order]
    edges = np.asarray(edges_hz, dtype=float)[order]
    drift_fit(temps, edges)
    if np.unique(temps).size != temps.size:
        raise ValueError("each temperature must be read once")
    matches = np.nonzero(temps == lock_temp_c)[0]
    if matches.size == 0:
        raise ValueError(f"lock at {lock_temp_c:g} C, where no edge was read")
    lock = int(matches[0])
    if not target_hz * (1 - tolerance) <= edges[lock] <= target_hz * (1 + tolerance):
        return (0.0, False), (0.0, False)
    return leaving(temps, edges, lock, 1, target_hz, tolerance), \
        leaving(temps, edges, lock, -1, target_hz, tolerance)


def leaving(temps, edges, lock, step, target_hz, tolerance):
    """(kelvin, beyond) from the lock at index lock, warming for step 1 and cooling for -1."""
    high = target_hz * (1 + tolerance)
    low = target_hz * (1 - tolerance)
    index = lock
    while 0 <= index + step < temps.size:
        near, far = edges[index], edges[index + step]
        if not low <= far <= high:
            bound = high if far > high else low
            crossing = temps[index] + (bound - near) / (far - near) * (temps[index + step] - temps[index])
            return abs(crossing - temps[lock]), False
        index += step

    # past the last point read, along the segment that ends there
    other = index - step
    slope = (edges[index] - edges[other]) / (temps[index] - temps[other])
    further = relock_kelvin(edges[index], slope, target_hz, tolerance)[0 if step > 0 else 1]
    return abs(temps[index] - temps[lock]) + further, True


def temp_name(temp):
    """Figure name of the edge at a temperature: edge_m40_mhz, edge_27_mhz."""
    return f"edge_{'m' if temp < 0 else ''}{abs(int(temp))}_mhz"


def drift_summary(figures, temps=DRIFT_TEMPS):
    """Drift and relock of one corner's printed figures; a missing edge or lock raises."""
    missing = [name for name in ("lock_temp_c", "code", *map(temp_name, temps)) if name not in figures]
    if missing:
        raise ValueError(f"figures {', '.join(missing)} are missing")
    lock_temp = figures["lock_temp_c"]
    if lock_temp not in temps:
        raise ValueError(f"lock at {lock_temp:g} C, where no edge was read")
    edges = [figures[temp_name(temp)] * 1e6 for temp in temps]
    slope, _ = drift_fit(temps, edges)
    edge_lock = edges[list(temps).index(lock_temp)]
    warming, cooling = relock_from_points(temps, edges, lock_temp)
    return {"drift_ppm_per_k": slope / edge_lock * 1e6, "relock_warming": warming,
            "relock_cooling": cooling}


# RUN FOLDERS

POINT = re.compile(r"^(?P<corner>[\w.+-]+?)(?:_code_(?P<code>[\d.]+))?$")


def corner_of(where):
    """The corner name of a run folder (tt, or tt_code_16.0 as signoff names a swept point)."""
    match = POINT.match(where)
    if not match:
        raise ValueError(f"run folder {where!r} names no corner")
    return match.group("corner")


def bench_points(out, bench):
    """(corner, figures) of every run of a bench, a failed run with the figures it printed."""
    return [(corner_of(where), records.read_bench_figures(text))
            for where, text in records.bench_logs(out, bench)]


REQUIRED = {
    "tracking": ("code", "replica_mhz", "edge_mhz", "edge_per_replica", "ripple_db", "ripple_scaled_db"),
    "drift": ("lock_temp_c", "code", "needed_code", *map(temp_name, DRIFT_TEMPS)),
}


def incomplete_runs(record, points, corners):
    """Runs of the plan that are absent or lack a figure of the record's table."""
    gaps = []
    for corner, figures in points:
        lacking = [name for name in REQUIRED[record] if name not in figures]
        if lacking:
            gaps.append(f"{corner}{code_words(figures)} lacks {', '.join(lacking)}")
    if record == "tracking":
        found = {(corner, figures.get("code")) for corner, figures in points}
        gaps += [f"{corner} at code {code} did not run" for corner in corners
                 for code in TRACKING_CODES if (corner, code) not in found]
    else:
        found = {corner for corner, _ in points}
        gaps += [f"{corner} did not run" for corner in corners if corner not in found]
    return gaps


def code_words(figures):
    return f" at code {figures['code']:.0f}" if "code" in figures else ""


def listed(names):
    return " and ".join(names) if len(names) < 3 else ", ".join(names[:-1]) + " and " + names[-1]


def drawn_netlists(config=CONFIG):
    """The cells that the record's configuration simulates as extracted layouts."""
    path = ROOT / config
    seen, cells = set(), []
    while path not in seen:
        seen.add(path)
        data = tomllib.loads(path.read_text())
        cells += [cell["name"] for cell in data.get("cell", []) if "extracted" in cell]
        if "include" not in data:
            break
        path = ROOT / data["include"]
    return cells


# TABLES

def number(value, digits):
    if value is None:
        return "missing"
    if math.isinf(value):
        return "never"
    return f"{value:.{digits}f}"


def tracking_table(points, corners):
    lines = ["| Corner | Code | Replica (MHz) | Edge (MHz) | Edge/replica | Ripple to 4.5 MHz (dB) "
             "| Ripple, scaled band (dB) |",
             "|---|---|---|---|---|---|---|"]
    ordered = sorted(points, key=lambda point: (corners.index(point[0]) if point[0] in corners
                                                else len(corners), point[1].get("code", -1)))
    for corner, figures in ordered:
        code = figures.get("code")
        lines.append(" | ".join([
            f"| {corner}", "missing" if code is None else f"{code:.0f}",
            number(figures.get("replica_mhz"), 3), number(figures.get("edge_mhz"), 3),
            number(figures.get("edge_per_replica"), 4), number(figures.get("ripple_db"), 2),
            number(figures.get("ripple_scaled_db"), 2)]) + " |")
    return "\n".join(lines)


def ratio_spread(points, key):
    """Spread of edge/replica, in % of its mean, within each group of points sharing key."""
    groups = {}
    for corner, figures in points:
        if "edge_per_replica" not in figures:
            continue
        name = corner if key == "corner" else f"{figures['code']:.0f}"
        groups.setdefault(name, []).append(figures["edge_per_replica"])
    return {name: (max(ratios) - min(ratios)) / float(np.mean(ratios)) * 100
            for name, ratios in groups.items() if len(ratios) > 1}


def spread_table(points):
    lines = ["| Ratio held | Across | Spread of edge/replica (%) |", "|---|---|---|"]
    for name, spread in ratio_spread(points, "corner").items():
        lines.append(f"| corner {name} | codes | {spread:.2f} |")
    for name, spread in ratio_spread(points, "code").items():
        lines.append(f"| code {name} | corners | {spread:.2f} |")
    return "\n".join(lines)


def relock_cell(relock):
    if relock is None:
        return "missing"
    kelvin, beyond = relock
    return number(kelvin, 0) + (" (extrapolated)" if beyond and math.isfinite(kelvin) else "")


def drift_table(points, corners, temps=DRIFT_TEMPS):
    heads = [f"Edge at {temp} °C (MHz)" for temp in temps]
    lines = ["| Corner | Lock at (°C) | Code | Needed code | " + " | ".join(heads)
             + " | Drift (ppm/K) | Warming to relock (K) | Cooling to relock (K) |",
             "|---|---|---|---|" + "---|" * len(temps) + "---|---|---|"]
    ordered = sorted(points, key=lambda point: corners.index(point[0]) if point[0] in corners
                     else len(corners))
    for corner, figures in ordered:
        try:
            summary = drift_summary(figures, temps)
        except ValueError as error:
            summary = {}
            corner = f"{corner} ({error})"
        cells = [f"| {corner}", number(figures.get("lock_temp_c"), 0), number(figures.get("code"), 0),
                 number(figures.get("needed_code"), 2)]
        cells += [number(figures.get(temp_name(temp)), 3) for temp in temps]
        cells += [number(summary.get("drift_ppm_per_k"), 0), relock_cell(summary.get("relock_warming")),
                  relock_cell(summary.get("relock_cooling"))]
        lines.append(" | ".join(cells) + " |")
    return "\n".join(lines)


# LABELLED DOCUMENT

RUN_HEADING = "## Run "


def merge_runs(existing, intro, label, section):
    """The document with intro on top and the labelled run replaced, or appended after the others."""
    runs = []
    if existing:
        parts = re.split(rf"(?m)^(?={re.escape(RUN_HEADING)})", existing)
        for part in parts[1:]:
            name = part.splitlines()[0][len(RUN_HEADING):].strip()
            runs.append((name, part.rstrip("\n") + "\n"))
    heading = f"{RUN_HEADING}{label}"
    new = heading + "\n\n" + section.rstrip("\n") + "\n"
    names = [name for name, _ in runs]
    if label in names:
        runs[names.index(label)] = (label, new)
    else:
        runs.append((label, new))
    return intro.rstrip("\n") + "\n\n" + "\n".join(text for _, text in runs)


PLANS = {
    "tracking": {
        "bench": "tracking",
        "corners": ["tt", "tt_rc_high", "tt_rc_low"],
        "at": "code=" + ",".join(map(str, TRACKING_CODES)),
        "title": "Tracking of the filter's edge against the replica",
        "intro": (
            "The replica runs at the pole frequency of the third section, so the loop sets the\n"
            "filter's edge only as well as the ratio of that edge to the replica's frequency holds.\n"
            "Each point here is taken at a fixed code, with no lock: the replica alone with its bias\n"
            "and comparator, and the filter's .ac at the same code. The edge is the ripple-band edge of\n"
            "faiqua/measure.py, with the passband scaled by the replica's frequency against the loop's\n"
            "target, so that an edge below 4.5 MHz is not read in the stopband. The ripple is given up\n"
            "to 4.5 MHz and up to 4.5 MHz times that scale. Where the edge lies below 4.5 MHz, the\n"
            "first ripple column holds the roll-off as well.\n\n"
            "A ratio that moves with the code points to the bank (its fixed capacitance and switch\n"
            "resistance); one that moves with the passive corner points to the op-amp's load. The\n"
            "corners are tt transistors at 1.8 V and 27 °C with typical, high (tt_rc_high) and low\n"
            "(tt_rc_low) resistors and capacitors. The kit moves the two together, so signoff does\n"
            "not run high resistors with low capacitors or the reverse, and those crossings are not here."),
    },
    "drift": {
        "bench": "drift",
        "corners": ["tt", "slow_27c", "fast_27c", "slow_m40c", "slow_85c", "fast_m40c", "fast_85c"],
        "at": None,
        "title": "Drift of the edge after lock",
        "intro": (
            "The code does not move after lock, so the edge drifts with temperature until a start\n"
            "pulse runs a new search. Each corner locks the transistor loop (the replica estimate,\n"
            "then the search with the logic in d_cosim) at its own temperature, then reads the\n"
            "filter's .ac at the locked code at -40, 27 and 85 °C. The drift is the slope of a\n"
            "least-squares line of edge against temperature, relative to the edge at the lock\n"
            "temperature. The relock columns give how far the temperature can move from the lock\n"
            "before the edge leaves 5.0 MHz ± 4 % and a start pulse is needed. They follow the edge\n"
            "straight between the temperatures read, since the edge falls faster when hot than the\n"
            "fitted line does. A value marked extrapolated lies beyond -40 or 85 °C, along the last\n"
            "segment, and only says that the edge stays inside over the whole range.\n\n"
            "The corners are tt (1.8 V), slow (ss, 1.7 V, high resistors and capacitors) and fast\n"
            "(ff, 1.9 V, low resistors and capacitors). tt locks at 27 °C, and every other corner's\n"
            "name ends with its lock temperature."),
    },
}


def git(*args):
    result = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
    return result.stdout.strip()


def circuit_words():
    """Which commit the run's circuit is, by the last commit to spice/ and layout/."""
    circuit = git("log", "-1", "--format=%h", "--", "spice", "layout") or "unknown"
    words = f"circuit of commit {circuit} (spice/ and layout/)"
    if git("status", "--porcelain", "--", "spice", "layout"):
        words += " with uncommitted changes to spice/ or layout/"
    elif git("status", "--porcelain", "--untracked-files=no"):
        words += ", with uncommitted changes outside spice/ and layout/"
    return words


def command_line(record, jobs, out):
    plan = PLANS[record]
    shown = ["signoff", "sim", CONFIG, plan["bench"], "--corner", ",".join(plan["corners"])]
    if plan["at"]:
        shown += ["--at", plan["at"]]
    return shown, shown + ["-j", str(jobs), "--out", str(out)]


def run_section(record, points, shown, status, log, source):
    """The run's section of the document, and the runs that it lacks."""
    plan = PLANS[record]
    drawn = drawn_netlists()
    gaps = incomplete_runs(record, points, plan["corners"])
    failures = [line.strip() for line in log.splitlines()
                if re.search(r"\b(missed|failed|error|Traceback)\b", line, re.IGNORECASE)]
    parts = [
        f"Generated by `make {record}` (faiqua/tracking.py) from `{' '.join(shown)}` on {source}. "
        f"signoff sim exited with {status}.",
        "",
        f"{listed(drawn)} are simulated as their extracted layouts (make extracted, fingers "
        f"merged), {listed([cell for cell in LEAF_CELLS if cell not in drawn])} as their schematics.",
        "",
    ]
    if record == "tracking":
        parts += [tracking_table(points, plan["corners"]) if points else "No run printed a figure.",
                  "", spread_table(points) if points else "", ""]
    else:
        parts += [drift_table(points, plan["corners"]) if points else "No run printed a figure.", ""]
    parts += ["Misses and failures:", ""]
    parts += [f"- {line}" for line in failures + gaps] or ["None printed."]
    return "\n".join(parts) + "\n", gaps


def run(record, jobs, doc, label, rerun=True):
    out = ROOT / "build" / "records" / record
    shown, command = command_line(record, jobs, out)
    log_path = ROOT / "build" / "records" / f"{record}.log"
    if rerun:
        # the commit is taken before the run, so that a document written again later names it
        source = f"commit {git('rev-parse', '--short', 'HEAD') or 'unknown'}, {circuit_words()}"
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        log_path.parent.mkdir(parents=True, exist_ok=True)
        log_path.write_text(f"source {source}\n" + result.stdout + result.stderr
                            + f"\nexit {result.returncode}\n")
    if not log_path.is_file():
        raise ValueError(f"{log_path} is missing: run the record first")
    log = log_path.read_text()
    first = re.match(r"source (.+)\n", log)
    match = re.search(r"\nexit (-?\d+)\n$", log)
    if not (first and match):
        raise ValueError(f"{log_path} lacks the run's commit or signoff's exit status")
    status = int(match.group(1))
    doc = Path(doc)
    existing = doc.read_text() if doc.is_file() else ""
    intro = f"# {PLANS[record]['title']}\n\n{PLANS[record]['intro']}\n"
    points = bench_points(out, PLANS[record]["bench"])
    section, gaps = run_section(record, points, shown, status, log, first.group(1))
    doc.write_text(merge_runs(existing, intro, label, section))
    for gap in gaps:
        print(f"{record}: {gap}", file=sys.stderr)
    return status or int(bool(gaps))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("record", choices=sorted(PLANS))
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--doc", required=True)
    parser.add_argument("--label", required=True, help="name of this run in the document")
    parser.add_argument("--from-log", action="store_true",
                        help="write the document from the last run's folder without running again")
    args = parser.parse_args(argv)
    try:
        status = run(args.record, args.jobs, args.doc, args.label, rerun=not args.from_log)
    except ValueError as error:
        print(f"{args.record}: {error}", file=sys.stderr)
        return 1
    print(f"{args.record}: run {args.label!r} written to {args.doc}, signoff sim exit {status}")
    return status


if __name__ == "__main__":
    sys.exit(main())
