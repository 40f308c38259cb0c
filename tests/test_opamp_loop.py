import importlib.util
import re
from pathlib import Path

import pytest

from faiqua import kit

BENCH = Path(__file__).resolve().parent.parent / "benches" / "opamp_loop.py"
spec = importlib.util.spec_from_file_location("opamp_loop", BENCH)
opamp_loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(opamp_loop)


@pytest.mark.parametrize("code, farad", [(0, 7.77e-12), (12, 10.182e-12), (30, 13.8e-12)])
def test_bank_plates_add_up(code, farad):
    count, side = opamp_loop.bank_plates(code)
    assert side <= opamp_loop.MIM_MAX_SIDE_UM
    assert count * side ** 2 * kit.MIM_M3_F_PER_UM2 == pytest.approx(farad, rel=1e-3)


def section_three_strip_um():
    text = (Path(__file__).resolve().parent.parent / "spice" / "faiqua_filter.spice").read_text()
    match = re.search(r"^xs3 .*\n\+.*\br3l=([0-9.]+)", text, re.MULTILINE)
    assert match, "section 3 has no r3l"
    return float(match.group(1))


def test_network_resistors_keep_biquad_value():
    pair = kit.high_po_ohm(5.73, section_three_strip_um()) / 2
    length = kit.high_po_length(opamp_loop.NETWORK_OHM, opamp_loop.NETWORK_WIDTH_UM)
    assert kit.high_po_ohm(opamp_loop.NETWORK_WIDTH_UM, length) == pytest.approx(pair, rel=1e-3)
    assert pair == pytest.approx(2987.5, rel=1e-3)


def test_every_corner_has_a_code():
    for corner in ("tt", "slow_hot", "slow_cold", "fast_cold", "slow_cold_rc_low"):
        assert 0 <= opamp_loop.CODES[corner] <= 31
