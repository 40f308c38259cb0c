from pathlib import Path

import pytest

from faiqua import extracted

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
MAGIC_OPAMP = ROOT / "build" / "extracted" / "faiqua_opamp.spice"


def devices(text):
    out = {}
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0][0] in "XxCc":
            out[tokens[0]] = tokens
    return out


def params(tokens):
    return {k: float(v) if k != "l" else v for k, _, v in (t.partition("=") for t in tokens if "=" in t)}


def test_fingers_in_opposite_directions_merge_with_their_areas():
    text, counts = extracted.merge((CASES / "magic_fingers.spice").read_text())
    found = devices(text)
    assert counts == {"mos": 5, "mos_out": 3, "dropped": 2}
    # X0 (a to b) and X1 (b to a) are one device of two fingers, written from a to b
    assert found["X0"][1:6] == ["a", "g", "b", "vss", "sky130_fd_pr__nfet_01v8"]
    p = params(found["X0"])
    assert p["w"] == 4 and p["nf"] == 2 and p["l"] == "0.5"
    assert p["ad"] == 1 + 7 and p["as"] == 3 + 5
    assert p["pd"] == 4 + 12 and p["ps"] == 8 + 10
    assert "X1" not in found


def test_another_gate_stays_apart_and_a_half_shorted_dummy_stays():
    text, _ = extracted.merge((CASES / "magic_fingers.spice").read_text())
    found = devices(text)
    assert params(found["X2"])["nf"] == 1 and found["X2"][2] == "h"
    assert "X3" not in found
    # drain, gate and source on b, bulk on vss: its junction to vss is real
    assert found["X4"][1:5] == ["b", "b", "b", "vss"] and params(found["X4"])["as"] == 20


def test_shorted_mim_goes_and_the_rest_is_unchanged():
    text, _ = extracted.merge((CASES / "magic_fingers.spice").read_text())
    found = devices(text)
    assert "X5" not in found
    assert found["X6"][1:4] == ["a", "b", "sky130_fd_pr__cap_mim_m3_1"]
    assert found["X7"][1:4] == ["a", "net_1", "vss"]
    assert found["Cw0"] == ["Cw0", "a", "b", "1.5e-15"]
    assert text.splitlines()[-1] == ".ends cell"


@pytest.mark.parametrize("change, message", [
    (("w=2 l=0.5\nX1", "w=2 l=0.5 sa=1\nX1"), "not merged"),
    (("as=3 ps=8 ", "ps=8 "), "differ in which areas"),
    ((".ends cell", ""), "no complete"),
    (("Cw0 a b", "Q9 a b"), "unknown element"),
    (("ad=5 pd=10", "ad=five pd=10"), "not a number"),
    (("X6 a b", "X6 a b c"), "MIM needs two"),
    (("w=2 l=0.5\nX3", "w2 l=0.5\nX3"), "unparsed"),
])
def test_garbled_netlists_fail(change, message):
    text = (CASES / "magic_fingers.spice").read_text().replace(*change, 1)
    assert text != (CASES / "magic_fingers.spice").read_text()
    with pytest.raises(ValueError, match=message):
        extracted.merge(text)


def test_drawn_opamp_merges_to_its_schematic_devices():
    """Needs make extracted: Magic's netlist of the drawn op-amp."""
    text, counts = extracted.merge(MAGIC_OPAMP.read_text(), str(MAGIC_OPAMP))
    assert counts["mos"] == 209
    widths = {}
    for tokens in devices(text).values():
        if "fet" in " ".join(tokens):
            p = params(tokens)
            key = (tokens[2], tokens[5])
            widths[key] = widths.get(key, 0) + p["w"]
    # the input pair, its loads and the output devices, at the schematic's widths
    assert widths[("inp", "sky130_fd_pr__nfet_01v8_lvt")] == pytest.approx(85)
    assert widths[("inn", "sky130_fd_pr__nfet_01v8_lvt")] == pytest.approx(85)
    assert widths[("cmc", "sky130_fd_pr__pfet_01v8_lvt")] == pytest.approx(2 * 58.5 + 18)
    assert widths[("gnp", "sky130_fd_pr__nfet_01v8")] == pytest.approx(80)
    # the enable: the two pullups and the start-up switch
    assert widths[("en", "sky130_fd_pr__pfet_01v8")] == pytest.approx(2 * 0.42)
    assert widths[("en", "sky130_fd_pr__nfet_01v8")] == pytest.approx(1)
    # every wiring capacitance of Magic's netlist is kept
    assert sum(1 for name in devices(text) if name.startswith("C")) == \
        sum(1 for line in MAGIC_OPAMP.read_text().splitlines() if line.startswith("C"))


def test_drawn_comparator_merges_to_its_schematic_devices():
    """Needs make extracted: Magic's netlist of the drawn comparator."""
    magic = ROOT / "build" / "extracted" / "faiqua_comparator.spice"
    text, counts = extracted.merge(magic.read_text(), str(magic))
    assert counts == {"mos": 36, "mos_out": 35, "dropped": 0}
    found = [tokens for tokens in devices(text).values() if "fet" in " ".join(tokens)]
    # the tail, drawn as two fingers about the axis, comes back as one device
    tail = [tokens for tokens in found if tokens[1:5] == ["tail", "ck", "vss", "vss"]]
    assert len(tail) == 1 and params(tail[0])["w"] == pytest.approx(1) and params(tail[0])["nf"] == 2
    # the input pair, mirror images with the same junctions
    pair = {tokens[2]: params(tokens) for tokens in found if tokens[5] == "sky130_fd_pr__nfet_01v8_lvt"}
    assert set(pair) == {"inp", "inn"}
    assert pair["inp"] == pair["inn"] and pair["inp"]["w"] == pytest.approx(2)
