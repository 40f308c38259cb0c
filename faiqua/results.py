"""Results table of a signoff run: one line a row, one column a corner, samples as a range."""

import argparse
import json
import textwrap
import tomllib
from pathlib import Path

from faiqua.records import NETLIST_NOTE, NETLIST_WORDS, netlists, read_values

ROOT = Path(__file__).resolve().parent.parent

# rows of the README's table, in order: the narrow setting's row, the wide setting's (None where
# the wide setting has none yet) and their short name
SUMMARY_ROWS = (
    ("cutoff", "wide_cutoff", "Tuned ripple-band edge"),
    ("ripple", "wide_ripple", "Passband ripple to 4.5 or 9 MHz"),
    ("rejection", "wide_rejection", "Rejection at 15 or 30 MHz"),
    ("phase_margin", "wide_phase_margin", "Differential phase margin of each op-amp"),
    ("noise", "wide_noise", "Input noise, 0.1 to 4.5 or 9 MHz"),
    ("im3", "wide_im3", "IM3, two tones of 250 mV peak"),
    ("supply_current", "wide_supply_current", "Supply current after lock"),
    ("model_agreement", None, "Model's cutoff error against the transistors"),
)
README_BEGIN = "<!-- results: written by make results (faiqua/results.py) up to the end marker -->"
README_END = "<!-- results: end -->"


def read_specs(config):
    """[[spec]] entries of a configuration and of the files it includes, in order."""
    config = Path(config)
    try:
        data = tomllib.loads(config.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"{config}: cannot be read ({error})") from error
    includes = data.get("include", [])
    specs = []
    for include in [includes] if isinstance(includes, str) else includes:
        specs += read_specs(ROOT / include)
    return specs + data.get("spec", [])


def limit_text(spec):
    unit = spec.get("unit", "")
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g} {unit}".strip()
    if "min" in spec:
        return f"≥ {spec['min']:g} {unit}".strip()
    if "max" in spec:
        return f"≤ {spec['max']:g} {unit}".strip()
    raise ValueError(f"row {spec.get('name')} has no limit")


def statuses(report_path):
    """Row name to signoff's status text, from the run's report.json."""
    try:
        report = json.loads(Path(report_path).read_text())
        items = report["checks"]["spec"]["items"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ValueError(f"{report_path}: no spec items ({error})") from error
    found = {}
    for item in items:
        status = item["status"]
        if item.get("pending"):
            status += " (pending)"
        found[item["name"]] = status
    return found


def cell(values):
    if not values:
        return ""
    low, high = min(values), max(values)
    return f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"


def table(values, specs, status, corners):
    """Markdown table; a corner's mismatch samples share its column as a range."""
    lines = ["| Row | Limit | " + " | ".join(corners) + " | Netlist | Status |",
             "|---|---|" + "---|" * len(corners) + "---|---|"]
    for spec in specs:
        name = spec["name"]
        rows = [row for row in values if row[0] == name]
        cells = []
        for corner in corners:
            plain = [value for _, where, value, _, _ in rows if where == corner]
            samples = [value for _, where, value, _, _ in rows
                       if where.startswith(corner + " sample")]
            text = cell(plain)
            if samples:
                text = f"{text}, samples {cell(samples)}" if text else f"samples {cell(samples)}"
            cells.append(text)
        default = "stretch, gates nothing" if spec.get("stretch") else "not in report"
        lines.append(f"| {spec.get('about', name)} | {limit_text(spec)} | " + " | ".join(cells)
                     + f" | {netlists(rows)} | {status.get(name, default)} |")
    return "\n".join(lines)


# README SUMMARY
def margin(spec, value):
    """Distance from a figure to its nearer bound, negative outside the limit."""
    distances = []
    if "min" in spec:
        distances.append(value - spec["min"])
    if "max" in spec:
        distances.append(spec["max"] - value)
    if not distances:
        raise ValueError(f"row {spec.get('name')} has no limit")
    return min(distances)


def worst(spec, values):
    """The row's figure nearest to, or furthest past, its limit, as a line of values.csv."""
    rows = [row for row in values if row[0] == spec["name"]]
    if not rows:
        raise ValueError(f"row {spec['name']} has no figure in the run")
    return min(rows, key=lambda row: (margin(spec, row[2]), row[1]))


def summary(values, specs, status, name):
    by_name = {spec["name"]: spec for spec in specs}

    def columns(row):
        if row is None:
            return ["none yet", "", ""], [], "not built"
        if row not in by_name:
            raise ValueError(f"row {row} is not in the configuration")
        spec = by_name[row]
        _, where, value, _, netlist = worst(spec, values)
        figure = f"{value:.4g} {spec.get('unit', '')}".strip()
        return [limit_text(spec), figure, where], [netlist], status.get(row, "not in report")

    lines = [
        textwrap.fill(f"Worst figure over the corners of each main row in each setting, from {name}. "
                      "doc/results.md holds every row at every corner.", width=96),
        "",
        "| Row | Narrow limit | Worst | Corner | Wide limit | Worst | Corner | Netlist | Status |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for narrow_row, wide_row, label in SUMMARY_ROWS:
        narrow, narrow_netlists, narrow_status = columns(narrow_row)
        wide, wide_netlists, wide_status = columns(wide_row)
        netlist = ", ".join(dict.fromkeys(NETLIST_WORDS.get(item, item)
                                          for item in narrow_netlists + wide_netlists))
        lines.append(f"| {label} | " + " | ".join(narrow + wide) + f" | {netlist} | "
                     f"{narrow_status}; {wide_status} |")
    lines += [
        "",
        "faiqua_opamp, faiqua_capbank, faiqua_bias and faiqua_comparator are simulated as their",
        "extracted layouts in every command bench, which signoff labels as having no schematic",
        "cell. The settings bench, a plain deck that includes the filter's netlists by file, is",
        "labelled schematic. The Verilog-A model has no wide setting yet.",
    ]
    return "\n".join(lines)


def replace_block(text, block):
    """text with everything between the README's two markers replaced by block."""
    if text.count(README_BEGIN) != 1 or text.count(README_END) != 1:
        raise ValueError("the README needs each results marker exactly once")
    start = text.index(README_BEGIN) + len(README_BEGIN)
    end = text.index(README_END)
    if end < start:
        raise ValueError("the README's results markers are in the wrong order")
    return f"{text[:start]}\n\n{block}\n\n{text[end:]}"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="signoff's folder of the run, holding report.json and spec/")
    parser.add_argument("--config", default="signoff/faiqua.toml")
    parser.add_argument("--corners", default="tt,slow_hot,slow_cold,fast_cold,slow_cold_rc_low")
    parser.add_argument("--name", required=True, help="the run, as the table names it")
    parser.add_argument("--out", required=True)
    parser.add_argument("--readme", default=str(ROOT / "README.md"))
    args = parser.parse_args(argv)
    run = Path(args.run)
    values = read_values(run / "spec" / "values.csv")
    specs = read_specs(args.config)
    status = statuses(run / "report.json")
    text = table(values, specs, status, args.corners.split(","))
    readme = Path(args.readme)
    readme_text = replace_block(readme.read_text(), summary(values, specs, status, args.name))

    Path(args.out).write_text(
        f"Generated by `make results` (faiqua/results.py) from {args.name}.\n\n"
        f"{NETLIST_NOTE}\n\n{text}\n")
    readme.write_text(readme_text)
    print(f"results: written to {args.out} and {readme}")


if __name__ == "__main__":
    main()
