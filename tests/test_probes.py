from pathlib import Path

import pytest

from faiqua import probes

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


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


def test_extracted_loads_move_with_source_first():
    text = (CASES / "opamp_extracted.spice").read_text()
    probed = probes.probe_control_net(text)
    assert gates_on(probed, "cmc_load") == ["X0", "X1"]
    assert gates_on(probed, "cmc") == ["X2"]
    # the wiring capacitance of the net stays on the driven side
    assert "C0 cmc vss 0.112f" in probed
    assert probed.index("vprobe_cm") < probed.index(".ends")


def test_unlabelled_control_net_fails():
    text = (CASES / "opamp_extracted.spice").read_text().replace(" cmc ", " net17 ")
    with pytest.raises(ValueError, match="no gate on cmc"):
        probes.probe_control_net(text)


def test_control_net_without_diode_fails():
    text = (CASES / "opamp_extracted.spice").read_text()
    text = text.replace("X2 vdd cmc cmc vdd", "X2 vdd cmc net9 vdd")
    with pytest.raises(ValueError, match="no diode on cmc"):
        probes.probe_control_net(text)


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError, match="faiqua_opamp not found"):
        probes.probe_control_net("* empty\n")
