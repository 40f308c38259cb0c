"""Recorded runs outside CI: signoff sim over a set of corners, written as a Markdown table."""

import argparse
import csv
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# figure lines as the benches print them, "name = number"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")

# signoff's label of a row's netlist, in the words the project's tables use
NETLIST_WORDS = {"schematic": "schematic", "extracted": "extracted layout", "model": "model",
                 "configured": "no schematic cell"}
NETLIST_NOTE = (
    "signoff labels a row schematic when any cell of its bench is. faiqua_opamp, faiqua_capbank,\n"
    "faiqua_bias and faiqua_comparator are simulated in every command bench as their extracted\n"
    "layouts with each device's fingers merged (make extracted), and such a row is labelled as\n"
    "having no schematic cell, as are the bank rows and the logic and flow rows.")

MODEL_NOTE = (
    "Every figure here is of the Verilog-A model. At each corner the run first simulates the\n"
    "op-amp, the bank, the resistors, the bias and the replica's pair at that corner, with\n"
    "the drawn cells as their extracted layouts, and the model takes its\n"
    "parameters from them. The figures from opamp_dc_gain_db on are those parameters, and each\n"
    "run folder keeps the whole set in model_parameters.json.")

RECORDS = {
    "crossings": {
        "config": "benches/crossings.toml",
        "benches": ["opamp", "bank", "startup", "cmode", "response", "loopgain"],
        "corners": ["fast_hot_low_supply", "slow_cold_rc_low", "slow_hot_rc_low",
                    "fast_cold_rc_high", "fast_hot_rc_high"],
        "samples": 0,
        "title": "Crossings of the specification's ranges",
    },
    "mismatch": {
        "config": "signoff/faiqua.toml",
        "benches": ["response", "cmode"],
        "corners": ["slow_hot", "slow_cold", "fast_cold"],
        "samples": 8,
        "title": "Mismatch at the extreme corners",
    },
    "model_lock": {
        "config": "benches/model_records.toml",
        "benches": ["model_lock"],
        "corners": ["tt", "slow_hot", "slow_cold", "fast_cold"],
        "samples": 0,
        "title": "Model loop from either end of the code range",
        "note": MODEL_NOTE,
    },
    "model_linearity": {
        "config": "benches/model_records.toml",
        "benches": ["model_linearity"],
        "corners": ["tt", "slow_hot", "slow_cold", "fast_cold"],
        "samples": 0,
        "title": "Model linearity",
        "note": MODEL_NOTE,
    },
}


def read_values(path):
    """Rows of signoff's spec/values.csv as (row, where, value, unit, netlist)."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"{path}: cannot be read ({error.strerror})") from error
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header != ["row", "where", "value", "unit", "netlist"]:
        raise ValueError(f"{path}: unexpected header {header}")
    rows = []
    for number, fields in enumerate(reader, start=2):
        if len(fields) != 5:
            raise ValueError(f"{path}: line {number} has {len(fields)} fields")
        row, where, value, unit, netlist = fields
        if not NUMBER.match(value):
            raise ValueError(f"{path}: line {number} value {value!r} is not a number")
        rows.append((row, where, float(value), unit, netlist))
    return rows


def read_bench_figures(text):
    """Every "name = number" line a bench printed, in order; a name printed twice keeps its last."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and NUMBER.match(match.group(2)):
            figures[match.group(1)] = float(match.group(2))
    return figures


def bench_logs(out, bench):
    """(where, log text) of every run of a bench under signoff's spec folder."""
    folder = Path(out) / "spec" / bench
    if not folder.is_dir():
        return []
    logs = []
    for run in sorted(path for path in folder.iterdir() if path.is_dir()):
        for name in ("command.log", "run.log"):
            log = run / name
            if log.is_file():
                logs.append((run.name, log.read_text(errors="replace")))
                break
    return logs


def row_table(rows, corners):
    """Markdown table of row against where, one column a corner or sample."""
    places = []
    for _, where, _, _, _ in rows:
        if where not in places:
            places.append(where)
    ordered = [place for corner in corners for place in places
               if place == corner or place.startswith(corner + " ")]
    ordered += [place for place in places if place not in ordered]
    names = []
    for name, _, _, unit, _ in rows:
        if (name, unit) not in names:
            names.append((name, unit))
    lines = ["| Row | Unit | " + " | ".join(ordered) + " |",
             "|---|---|" + "---|" * len(ordered)]
    for name, unit in names:
        cells = []
        for place in ordered:
            values = [value for row, where, value, _, _ in rows if row == name and where == place]
            cells.append(f"{values[0]:.4g}" if values else "")
        lines.append(f"| {name} | {unit} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def figure_table(bench, logs):
    """Markdown table of every figure a bench printed, one column a run."""
    if not logs:
        return f"No run folder of {bench} was found."
    figures = [(where, read_bench_figures(text)) for where, text in logs]
    names = []
    for _, values in figures:
        names += [name for name in values if name not in names]
    lines = [f"| {bench} | " + " | ".join(where for where, _ in figures) + " |",
             "|---|" + "---|" * len(figures)]
    for name in names:
        cells = [f"{values[name]:.5g}" if name in values else "missing" for _, values in figures]
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def netlists(rows):
    """signoff's netlist labels of the rows, in the project's words."""
    kinds = sorted({NETLIST_WORDS.get(netlist, netlist) for *_, netlist in rows})
    return ", ".join(kinds) if kinds else "none"


def run(record, jobs, doc):
    plan = RECORDS[record]
    out = ROOT / "build" / "records" / record
    # a row with samples runs them at every corner given, so crossings leave them out
    shown = ["signoff", "sim", plan["config"], *plan["benches"],
             "--corner", ",".join(plan["corners"]), "--samples", str(plan["samples"])]
    command = shown + ["-j", str(jobs), "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (ROOT / "build" / "records").mkdir(parents=True, exist_ok=True)
    (ROOT / "build" / "records" / f"{record}.log").write_text(result.stdout + result.stderr)

    values_path = out / "spec" / "values.csv"
    rows = read_values(values_path) if values_path.is_file() else []
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    failures = [line for line in (result.stdout + result.stderr).splitlines()
                if re.search(r"\b(missed|failed|error|Traceback)\b", line, re.IGNORECASE)]

    parts = [
        f"# {plan['title']}",
        "",
        f"Generated by `make {record.replace('_', '-')}` (faiqua/records.py) from `{' '.join(shown)}` on commit "
        f"{commit}." + ("" if "note" in plan else f" Netlists: {netlists(rows)}.")
        + f" signoff sim exited with {result.returncode}.",
        "",
        plan.get("note", NETLIST_NOTE),
        "",
    ]
    if "note" not in plan:
        parts += ["## Rows", "", row_table(rows, plan["corners"]) if rows else "No row gave a value.", ""]
    parts += ["## Misses and failures", ""]
    parts += [f"- {line.strip()}" for line in failures] or ["None printed."]
    parts += ["", "## Bench figures", ""]
    for bench in plan["benches"]:
        parts += [figure_table(bench, bench_logs(out, bench)), ""]
    Path(doc).write_text("\n".join(parts))
    return result.returncode


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("record", choices=sorted(RECORDS))
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--doc", required=True)
    args = parser.parse_args(argv)
    status = run(args.record, args.jobs, args.doc)
    print(f"{args.record}: written to {args.doc}, signoff sim exit {status}")
    return status


if __name__ == "__main__":
    sys.exit(main())
