"""The drawn cells' netlists for simulation: Magic's extraction with each device's fingers merged.

Magic writes every drawn finger as its own instance, so the drawn op-amp has 206 transistors where
its schematic has 23, and each one costs a BSIM4 evaluation at every time step of every op-amp in
the filter. This module writes the same circuit with each set of parallel fingers as one instance
of nf fingers, as the schematic writes them:

- transistors of one model, finger width and length, with the same gate and bulk and the same two
  diffusion nets in either order, become one instance; w, nf, ad, as, pd and ps add up, and a
  finger drawn with source and drain swapped gives its areas to the side that they lie on;
- a transistor with all four terminals on one net, or a MIM with both plates on one net, carries
  no current and no charge, and is left out;
- the rest (resistors, MIM capacitors, Magic's wiring capacitances) is written unchanged.

The mismatch of the kit's transistors scales with the whole instance's w times l, so a merged
instance keeps the mismatch of its fingers taken together.
"""
import argparse
import sys
from pathlib import Path

MOS_PARAMS = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def _number(text, where):
    try:
        return float(text)
    except ValueError:
        raise ValueError(f"{where}: {text!r} is not a number") from None


def _format(value):
    return f"{value:.6g}"


def _split(line, where):
    """Instance name, nodes, model and parameters of one device line."""
    tokens = line.split()
    model_at = [i for i, token in enumerate(tokens) if token.startswith("sky130_fd_pr__")]
    if len(model_at) != 1:
        raise ValueError(f"{where}: no single kit model in {line!r}")
    at = model_at[0]
    params = {}
    for token in tokens[at + 1:]:
        key, sep, value = token.partition("=")
        if not sep or not key or not value:
            raise ValueError(f"{where}: unparsed parameter {token!r}")
        params[key.lower()] = value
    return tokens[0], tokens[1:at], tokens[at], params


def merge(text, source="netlist"):
    """Magic's flat netlist of one cell, with parallel fingers merged. Fails on any line it can't read."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+"):
            if not lines:
                raise ValueError(f"{source}:{number}: continuation before any line")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:])
        else:
            lines.append((number, raw))

    head, tail, kept = [], [], []
    groups = {}
    order = []
    counts = {"mos": 0, "mos_out": 0, "dropped": 0}
    in_cell = False
    ended = False
    for number, line in lines:
        where = f"{source}:{number}"
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            (tail if ended else head if not in_cell else kept).append(line)
            continue
        lower = stripped.lower()
        if lower.startswith(".subckt"):
            if in_cell or ended:
                raise ValueError(f"{where}: a second .subckt; the netlist must hold one flat cell")
            in_cell = True
            head.append(line)
            continue
        if lower.startswith(".ends"):
            if not in_cell:
                raise ValueError(f"{where}: .ends without .subckt")
            in_cell, ended = False, True
            tail.append(line)
            continue
        if not in_cell:
            raise ValueError(f"{where}: {stripped!r} outside the cell")
        kind = lower[0]
        if kind == "c" or kind == "r":
            kept.append(line)
            continue
        if kind != "x":
            raise ValueError(f"{where}: unknown element {stripped!r}")
        name, nodes, model, params = _split(stripped, where)
        if "fet" in model:
            if len(nodes) != 4:
                raise ValueError(f"{where}: a transistor needs four nodes: {stripped!r}")
            counts["mos"] += 1
            drain, gate, src, bulk = nodes
            if len(set(nodes)) == 1:
                counts["dropped"] += 1
                continue
            nf = _number(params.get("nf", "1"), where)
            width = _number(params["w"], where)
            length = params["l"]
            side_a, side_b = sorted((drain, src))
            swapped = (drain, src) != (side_a, side_b)
            key = ("mos", model, length, _format(width / nf), gate, bulk, side_a, side_b)
            areas = {}
            for param in MOS_PARAMS:
                if param in params:
                    areas[SWAPPED[param] if swapped else param] = _number(params[param], where)
            extra = set(params) - set(MOS_PARAMS) - {"w", "l", "nf", "mult", "m"}
            if extra:
                raise ValueError(f"{where}: parameters not merged: {sorted(extra)}")
            if params.get("m", "1") != "1" or params.get("mult", "1") != "1":
                raise ValueError(f"{where}: a multiplied transistor: {stripped!r}")
            if key not in groups:
                groups[key] = {"name": name, "w": 0.0, "nf": 0.0, "areas": {}, "keys": set(areas)}
                order.append(key)
            group = groups[key]
            if set(areas) != group["keys"]:
                raise ValueError(f"{where}: fingers of {group['name']} differ in which areas they give")
            group["w"] += width
            group["nf"] += nf
            for param, value in areas.items():
                group["areas"][param] = group["areas"].get(param, 0.0) + value
            continue
        if "cap_mim" in model:
            if len(nodes) != 2:
                raise ValueError(f"{where}: a MIM needs two nodes: {stripped!r}")
            if nodes[0] == nodes[1]:
                counts["dropped"] += 1
                continue
            kept.append(line)
            continue
        if "res_" in model:
            kept.append(line)
            continue
        raise ValueError(f"{where}: unknown kit device {model}")

    if not head or not tail:
        raise ValueError(f"{source}: no complete .subckt")

    merged = []
    for key in order:
        _, model, length, _, gate, bulk, side_a, side_b = key
        group = groups[key]
        fields = [group["name"], side_a, gate, side_b, bulk, model,
                  f"w={_format(group['w'])}", f"l={length}", f"nf={_format(group['nf'])}"]
        fields += [f"{param}={_format(group['areas'][param])}" for param in MOS_PARAMS
                   if param in group["areas"]]
        merged.append(" ".join(fields))
    counts["mos_out"] = len(merged)
    return "\n".join(head + merged + kept + tail) + "\n", counts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("magic", type=Path, help="Magic's netlist, from signoff extract")
    parser.add_argument("out", type=Path)
    args = parser.parse_args(argv)
    text, counts = merge(args.magic.read_text(), str(args.magic))
    header = (f"* Generated by faiqua/extracted.py from {args.magic} (Magic's extraction):"
              f" {counts['mos']} drawn transistors as {counts['mos_out']} instances,"
              f" {counts['dropped']} shorted dummies left out. Do not edit.\n")
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(header + text)
    print(f"{args.out}: {counts['mos']} transistors as {counts['mos_out']}, "
          f"{counts['dropped']} shorted dummies left out")
    return 0


if __name__ == "__main__":
    sys.exit(main())
