import math

import numpy as np
import pytest

from faiqua import synthesis


def test_prototype_matches_section_table():
    sections = synthesis.prototype_sections()
    assert [s["f0_hz"] for s in sections] == pytest.approx([2.566e6, 4.172e6, 5.314e6], rel=1e-3)
    assert [s["q"] for s in sections] == pytest.approx([0.599, 1.332, 4.633], rel=1e-3)


def test_prototype_scales_with_edge():
    sections = synthesis.prototype_sections(edge_hz=10e6)
    assert sections[2]["f0_hz"] == pytest.approx(2 * 5.314e6, rel=1e-3)
    assert sections[2]["q"] == pytest.approx(4.633, rel=1e-3)


def test_prototype_rejects_odd_order():
    with pytest.raises(ValueError):
        synthesis.prototype_sections(order=5)


def test_section_values_match_table():
    values = synthesis.section_values(synthesis.prototype_sections())
    assert [v["r2_ohm"] for v in values] == pytest.approx([1990, 2720, 14800], rel=3e-3)
    assert [v["c_farad"] for v in values] == pytest.approx([18.7e-12, 18.7e-12, 9.36e-12], rel=3e-3)
    assert [v["r1_ohm"] for v in values] == pytest.approx([1160, 2040, 3200])
    assert [v["r4_ohm"] for v in values] == [3320, 2040, 3200]
    assert [v["gain"] for v in values] == [2, 1, 1]


def test_section_values_rebuild_f0_and_q():
    sections = synthesis.prototype_sections()
    for section, value in zip(sections, synthesis.section_values(sections)):
        c = value["c_farad"]
        f0 = 1 / (2 * math.pi * c * math.sqrt(value["r3_ohm"] * value["r4_ohm"]))
        q = value["r2_ohm"] / math.sqrt(value["r3_ohm"] * value["r4_ohm"])
        assert f0 == pytest.approx(section["f0_hz"], rel=1e-12)
        assert q == pytest.approx(section["q"], rel=1e-12)


def test_section_values_reject_source_leg_above_r1():
    with pytest.raises(ValueError):
        synthesis.section_values(synthesis.prototype_sections(), source_leg_ohm=2000)


def test_ideal_response_dc_gain_edge_and_peak():
    sections = synthesis.prototype_sections()
    freq = np.array([1.0, 5e6, 15e6])
    response = synthesis.ideal_response(freq, sections, (2, 1, 1))
    assert abs(response[0]) == pytest.approx(2, rel=1e-9)
    # Even order, so DC and the edge both sit at the bottom of the ripple
    assert abs(response[1]) == pytest.approx(2, rel=1e-6)
    peak = np.abs(synthesis.ideal_response(np.linspace(0.1e6, 4.9e6, 20000), sections, (2, 1, 1))).max()
    assert 20 * math.log10(peak / 2) == pytest.approx(0.1, abs=1e-4)
    assert abs(response[2]) < abs(response[1]) / 1000


def test_perturbed_scales_only_named_sections():
    sections = synthesis.prototype_sections()
    moved = synthesis.perturbed(sections, q_scale=(1, 1, 0.99), f0_scale=(1.01, 1.01, 1))
    assert moved[2]["q"] == pytest.approx(0.99 * sections[2]["q"])
    assert moved[2]["f0_hz"] == sections[2]["f0_hz"]
    assert moved[0]["f0_hz"] == pytest.approx(1.01 * sections[0]["f0_hz"])
    assert moved[0]["q"] == sections[0]["q"]
    assert sections[2]["q"] == pytest.approx(4.633, rel=1e-3)


def test_setting_drop_ratio_known_answer():
    # equal Qs give exactly the edges' ratio; the wide setting's Q 7 % lower pulls it to 1.95
    assert synthesis.setting_drop_ratio(1.0) == pytest.approx(2.0, abs=2e-3)
    assert synthesis.setting_drop_ratio(13.3 / 14.3) == pytest.approx(1.950, abs=2e-3)
    assert synthesis.setting_drop_ratio(1.0, wide_edge_hz=2.5e6) == pytest.approx(0.5, abs=1e-3)


def test_setting_drop_ratio_refuses_a_q_scale_of_zero():
    with pytest.raises(ValueError):
        synthesis.setting_drop_ratio(0.0)
