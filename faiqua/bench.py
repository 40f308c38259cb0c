"""Deck assembly and ngspice runs shared by the command benches."""

import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"

# levels above the leaf cells, in the order a deck includes them
UPPER = ("faiqua_biquad", "faiqua_filter", "faiqua_replica", "faiqua_digital", "faiqua_top")

# ngspice log lines that void a run
FAILURE = re.compile(
    r"^\s*(error\b|fatal\b)|error on line|simulation\(s\) aborted|timestep too small"
    r"|could not find a valid modelname|unknown subckt|no such vector|not found\b"
    r"|singular matrix|cannot open",
    re.IGNORECASE | re.MULTILINE,
)


class SimulationError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    folder: Path
    header: Path
    netlist: Path

    @property
    def vcm(self):
        return self.vdd / 2


def corner_from_env():
    """The corner that signoff runs a command bench at."""
    names = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR",
             "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
    corner = Corner(
        name=os.environ["SIGNOFF_CORNER"],
        vdd=float(os.environ["SIGNOFF_VDD"]),
        temp=float(os.environ["SIGNOFF_TEMP"]),
        folder=Path(os.environ["SIGNOFF_DIR"]),
        header=Path(os.environ["SIGNOFF_HEADER"]),
        netlist=Path(os.environ["SIGNOFF_NETLIST"]),
    )
    for path in (corner.header, corner.netlist):
        if not path.is_file():
            raise SimulationError(f"{path} is missing")
    return corner


def upper_cells(names=UPPER):
    """Text of the upper-level subcircuits with the project and kit paths filled in."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimulationError("PDK_ROOT is unset")
    parts = []
    for name in names:
        text = (SPICE / f"{name}.spice").read_text()
        text = text.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", pdk_root)
        parts.append(text)
    return "\n".join(parts)


def deck(corner, title, body, upper=UPPER):
    """A whole deck: signoff's header and cells, the upper levels, then the bench."""
    return "\n".join([
        f"* {title}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        upper_cells(upper),
        body.strip("\n"),
        ".end",
        "",
    ])


def run(deck_text, folder, name):
    """Run one deck in batch mode and return its log; any failure raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    log_path.write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{deck_path}: ngspice exited with {result.returncode}")
    match = FAILURE.search(log)
    if match:
        line = log[log.rfind("\n", 0, match.start()) + 1:log.find("\n", match.end())]
        raise SimulationError(f"{deck_path}: {line.strip()}")
    return log


def code_bits(code):
    """The five bank bits of a code, MSB first."""
    if not 0 <= code <= 31:
        raise ValueError(f"code {code} is outside 0 to 31")
    return [(code >> bit) & 1 for bit in (4, 3, 2, 1, 0)]


def emit(**figures):
    """Print figures in the form signoff reads."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def cpu_seconds():
    """CPU time of this process and of the simulations that it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(name, body):
    """Run a command bench; a failed simulation or measurement exits non-zero.

    A bench that ends well also prints its CPU time, so that each run's cost is recorded
    with its figures.
    """
    try:
        body()
    except (SimulationError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
    emit(cpu_s=round(cpu_seconds(), 1))
