import re
from pathlib import Path

import pytest

from faiqua import extracted, probes

ROOT = Path(__file__).resolve().parent.parent
# Magic's netlist of the drawn op-amp, written by make extracted
MAGIC_OPAMP = ROOT / "build" / "extracted" / "faiqua_opamp.spice"


def device_lines(text):
    start, end = probes.subckt_span(text, "faiqua_opamp")
    return [line.split() for line in text[start:end].split("\n")]


def gates_on(text, net):
    return sorted(fields[0] for fields in device_lines(text)
                  if len(fields) >= 6 and fields[0].lower().startswith("x") and fields[2] == net)


def test_schematic_loads_move_and_diode_stays():
    text = (ROOT / "spice" / "faiqua_opamp.spice").read_text()
    probed = probes.probe_control_net(text)
    assert gates_on(probed, "cmc_load") == ["xm3n", "xm3p"]
    assert gates_on(probed, "cmc") == ["xm9s"]
    assert "vprobe_cm cmc cmc_load dc 0 ac 0" in probed
    assert "iprobe_cm 0 cmc dc 0 ac 0" in probed


def mos_on(text, gate):
    """(drain, source) of every MOS line whose gate is the given net."""
    return [(fields[1], fields[3]) for fields in device_lines(text)
            if len(fields) >= 6 and fields[0].lower().startswith("x") and "fet" in fields[5] and fields[2] == gate]


def test_extracted_loads_move_with_source_first():
    text = MAGIC_OPAMP.read_text()
    probed = probes.probe_control_net(text)
    moved = mos_on(probed, "cmc_load")
    # the 24 load fingers, Magic writing vdd first on half of them
    assert len(moved) == 24
    assert {frozenset(pair) for pair in moved} == {frozenset({"x1p", "vdd"}), frozenset({"x1n", "vdd"})}
    assert any(drain == "vdd" for drain, _ in moved)
    # the four diode fingers of xm9s stay on the driven side
    kept = mos_on(probed, "cmc")
    assert len(kept) == 4 and all("cmc" in pair for pair in kept)
    # the wiring capacitance of the net stays on the driven side
    assert re.search(r"^Cw\d+ (cmc \S+|\S+ cmc) ", probed, re.MULTILINE)
    assert not re.search(r"^Cw.*cmc_load", probed, re.MULTILINE)
    assert probed.index("vprobe_cm") < probed.index(".ends")


def test_unlabelled_control_net_fails():
    text = re.sub(r"\bcmc\b", "net17", MAGIC_OPAMP.read_text())
    with pytest.raises(ValueError, match="no gate on cmc"):
        probes.probe_control_net(text)


def test_control_net_without_diode_fails():
    text = MAGIC_OPAMP.read_text()
    text = re.sub(r"^(X\d+) (vdd cmc) cmc vdd", r"\1 \2 net9 vdd", text, flags=re.MULTILINE)
    text = re.sub(r"^(X\d+) cmc (cmc vdd vdd)", r"\1 net9 \2", text, flags=re.MULTILINE)
    with pytest.raises(ValueError, match="no diode on cmc"):
        probes.probe_control_net(text)


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError, match="faiqua_opamp not found"):
        probes.probe_control_net("* empty\n")


def test_merged_extraction_loads_move():
    """The netlist that the models configuration simulates: Magic's with the fingers merged."""
    text, _ = extracted.merge(MAGIC_OPAMP.read_text())
    probed = probes.probe_control_net(text)
    moved = mos_on(probed, "cmc_load")
    assert {frozenset(pair) for pair in moved} == {frozenset({"x1p", "vdd"}), frozenset({"x1n", "vdd"})}
    assert len(moved) == 2
    kept = mos_on(probed, "cmc")
    assert len(kept) == 1 and kept[0] == ("cmc", "vdd")
