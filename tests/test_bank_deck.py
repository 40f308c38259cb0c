import subprocess

import pytest

from faiqua import bench
from faiqua.spice import read_figures

FIGURES = ["step_pct", "span_pct", "c0_pf", "c16_pf", "c31_pf"]


def ideal_bank(weights=(16, 8, 4, 2, 1), c0="7p", cu="0.182p", extra=""):
    """A bank of ideal capacitors whose value follows the deck's code parameters."""
    code = " + ".join(f"{weight} * b{4 - index}" for index, weight in enumerate(weights))
    return (".subckt faiqua_capbank top vg d4 d3 d2 d1 d0 en vhold vdd vss\n"
            f"cbank top vg {{{c0} + {cu} * ({code})}}\n"
            f"{extra}"
            ".ends\n")


def run_bank_deck(tmp_path, bank):
    text = (bench.ROOT / "benches" / "bank.sp").read_text().split("\n", 1)[1]
    deck = "* bank deck on an ideal bank\n.param vdd=1.8\n" + bank + text
    (tmp_path / "bank.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "bank.sp"], cwd=tmp_path,
                            capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def test_bank_deck_on_ideal_binary_bank(tmp_path):
    status, log = run_bank_deck(tmp_path, ideal_bank())
    assert status == 0, log
    figures = read_figures(log, FIGURES)
    # C(k) = C0 (1 + 0.026 k): the largest step within 25 % of C(16) is from code 3 to 4,
    # and the span is the reach above, C(31) / C(16) - 1
    assert figures["step_pct"] == pytest.approx(100 * 0.026 / 1.078, rel=1e-3)
    assert figures["span_pct"] == pytest.approx(100 * (1.806 / 1.416 - 1), rel=1e-3)
    assert figures["c0_pf"] == pytest.approx(7.0, rel=1e-6)
    assert figures["c31_pf"] == pytest.approx(7.0 + 31 * 0.182, rel=1e-6)


def test_bank_deck_ignores_the_bottom_plate_parasitic(tmp_path):
    # 2 pF from top to the substrate and 0.5 pF from vg to vdd, as an extracted bank has;
    # neither lies between top and vg
    parasitics = "cbottom top vss 2p\ncwell vg vdd 0.5p\n"
    status, log = run_bank_deck(tmp_path, ideal_bank(extra=parasitics))
    assert status == 0, log
    figures = read_figures(log, FIGURES)
    assert figures["c0_pf"] == pytest.approx(7.0, rel=1e-6)
    assert figures["c31_pf"] == pytest.approx(7.0 + 31 * 0.182, rel=1e-6)
    assert figures["step_pct"] == pytest.approx(100 * 0.026 / 1.078, rel=1e-3)


def test_bank_deck_reads_a_larger_unit(tmp_path):
    # a unit of 0.364 pF doubles every step, so a reading off by a factor of 2 fails
    status, log = run_bank_deck(tmp_path, ideal_bank(cu="0.364p"))
    assert status == 0, log
    figures = read_figures(log, FIGURES)
    assert figures["c16_pf"] == pytest.approx(7.0 + 16 * 0.364, rel=1e-6)
    assert figures["c0_pf"] == pytest.approx(7.0, rel=1e-6)


def test_bank_deck_sees_a_short_msb(tmp_path):
    # An MSB of 12 units brings code 0 within 25 % of C(16), so the largest step is the first
    # one, and the reach below sets the span.
    status, log = run_bank_deck(tmp_path, ideal_bank(weights=(12, 8, 4, 2, 1)))
    assert status == 0, log
    figures = read_figures(log, FIGURES)
    assert figures["step_pct"] == pytest.approx(100 * 0.182 / 7.0, rel=1e-3)
    assert figures["c16_pf"] == pytest.approx(7.0 + 12 * 0.182, rel=1e-6)
    assert figures["span_pct"] == pytest.approx(100 * (1 - 7.0 / (7.0 + 12 * 0.182)), rel=1e-3)


def test_bank_deck_fails_on_a_dead_code(tmp_path):
    # code 31 reads a negative capacitance, as an open or wrongly wired bank would
    bank = (".subckt faiqua_capbank top vg d4 d3 d2 d1 d0 en vhold vdd vss\n"
            "cbank top vg {(b4 * b3 * b2 * b1 * b0 > 0.5) ? -7p : 7p}\n"
            ".ends\n")
    status, log = run_bank_deck(tmp_path, bank)
    assert status != 0
    assert "no capacitance at code 31" in log
