import json

import numpy as np
import pytest

from faiqua import model, tuning

FREQ = np.logspace(4, np.log10(3e8), 111)


def rational(numerator, denominator, freq=FREQ):
    return model.rational_response(freq, numerator, denominator)


# OP-AMP FIT

def test_fit_recovers_a_shared_denominator():
    denominator = np.array([1, 12.0, 20.0, 18.0, 0.1, 2e-4])
    gain = np.array([480.0, 11000.0, 1900.0, 12.0, -0.02])
    impedance = np.array([4.0, 42.0, 47.0, 4.3, 0.016])
    (fitted_gain, fitted_impedance), fitted = model.fit_rational(
        FREQ, [rational(gain, denominator), rational(impedance, denominator)], 4, 5)
    assert fitted == pytest.approx(denominator, rel=1e-6)
    assert fitted_gain[0] == pytest.approx(480, rel=1e-6)
    assert fitted_impedance[0] == pytest.approx(4.0, rel=1e-6)
    assert model.fit_error_db(FREQ, rational(gain, denominator), fitted_gain, fitted) < 1e-6


def test_fit_error_sees_a_factor_of_two():
    denominator = np.array([1, 2.0])
    h = rational([100.0], denominator)
    assert model.fit_error_db(FREQ, h, [200.0], denominator) == pytest.approx(6.02, abs=0.01)
    # a sign flip is a phase error of pi
    assert model.fit_error_db(FREQ, h, [-100.0], denominator) > 20


def test_fit_refuses_a_right_half_plane_pole():
    unstable = rational([1.0], [1, -2.0])
    with pytest.raises(ValueError, match="right half-plane"):
        model.fit_rational(FREQ, [unstable], 0, 1)


def test_fit_refuses_garbled_input():
    good = rational([1.0], [1, 2.0])
    with pytest.raises(ValueError):
        model.fit_rational(FREQ[::-1], [good], 0, 1)
    with pytest.raises(ValueError):
        model.fit_rational(FREQ, [good[:-1]], 0, 1)
    bad = good.copy()
    bad[5] = np.nan
    with pytest.raises(ValueError):
        model.fit_rational(FREQ, [bad], 0, 1)
    with pytest.raises(ValueError):
        model.fit_rational(FREQ[:3], [good[:3]], 1, 2)


# BANK

def lag(fr, k=1e-21, hz=5e6):
    return [-k * (2 * np.pi * f) ** 2 / (1 + (f / fr) ** 2) for f in (hz / 2, hz, 1.5 * hz)]


def test_lag_rolloff_known_answer():
    assert model.lag_rolloff_hz(*lag(9e6)) == pytest.approx(9e6, rel=1e-9)
    assert model.lag_rolloff_hz(*lag(30e6)) == pytest.approx(30e6, rel=1e-9)


def test_lead_has_no_rolloff_in_the_band():
    # the bank's switch lead: w^2 plus a constant, as read at tt
    points = [6.614e-08, 4.2179e-07, 1.01472e-06]
    assert model.lag_rolloff_hz(*points) == model.LEAD_ROLLOFF_HZ
    # at fast_cold the constant outweighs the lead at 2.5 MHz
    assert model.lag_rolloff_hz(-2.15212e-08, 1.18527e-07, 3.52475e-07) == model.LEAD_ROLLOFF_HZ
    with pytest.raises(model.ModelError):
        model.lag_rolloff_hz(points[0], 2 * points[1], points[2])


def test_lag_rolloff_refuses_what_is_no_lag():
    low, middle, high = lag(9e6)
    with pytest.raises(model.ModelError):
        model.lag_rolloff_hz(high, middle, low)
    with pytest.raises(model.ModelError):
        model.lag_rolloff_hz(low, 1.1 * middle, high)


def synthetic_bank(c0=7e-12, unit=0.2e-12, parasitic=0.25e-12, held_ratio=0.8, conductance=2e-6):
    """Admittances of a bank whose bit k has 2^k units, at the codes that the model reads."""
    measured = {"c": {}, "held": {}, "loss": {}, "heldloss": {}}
    for code in model.BANK_CODES:
        off = 31 - code
        measured["c"][code] = c0 + code * unit
        measured["held"][code] = parasitic + off * unit * held_ratio
        measured["loss"][code] = -1e-7 * (1 + off / 31)
        measured["heldloss"][code] = off * conductance
    measured["loss_points"] = lag(9e6)
    return measured


def test_bank_parameters_known_answer():
    bank = model.bank_parameters(synthetic_bank())
    assert bank["c0"] == pytest.approx(7e-12)
    assert [bank[f"u{bit}"] for bit in range(5)] == pytest.approx([0.2e-12 * 2 ** bit for bit in range(5)])
    assert bank["cp"] == pytest.approx(0.25e-12)
    assert [bank[f"w{bit}"] for bit in range(5)] == pytest.approx([0.16e-12 * 2 ** bit for bit in range(5)])
    assert [bank[f"g{bit}"] for bit in range(5)] == pytest.approx([2e-6 * 2 ** bit for bit in range(5)])
    assert bank["fr"] == pytest.approx(9e6)
    # a unit that is on lessens the lag, so its coefficient has the other sign to the base's
    assert bank["k"] > 0 > bank["k4"]


def test_bank_parameters_refuse_a_negative_step():
    measured = synthetic_bank()
    measured["c"][4] = measured["c"][0] - 1e-13
    with pytest.raises(model.ModelError):
        model.bank_parameters(measured)


# NETLISTS

def test_resistor_lengths_follow_the_netlists():
    lengths = model.resistor_lengths()
    assert set(lengths) == {"xs1", "xs2", "xs3", "replica"}
    assert lengths["xs1"] == {"r1l": 17.60, "r2l": 31.48, "r3l": 108.02, "r4l": 108.02}
    assert lengths["replica"]["r2l"] == pytest.approx(245.17)


def test_cards_carry_every_section():
    params = model.Parameters.load(model.bench.ROOT / "model" / "faiqua_parameters_tt.json")
    cards = params.cards(1.8).splitlines()
    assert [line.split()[1] for line in cards] == [
        "faiqua_section_1", "faiqua_section_2", "faiqua_section_3", "faiqua_replica_model",
        "faiqua_comparator_model"]
    assert "banks=4" in cards[0] and "banks=2" in cards[2] and "banks=2" in cards[3]
    assert f"r2={params.sections['xs3']['r2']:.8g}" in cards[2]


def test_kept_parameters_say_where_they_come_from():
    text = (model.bench.ROOT / "model" / "faiqua_parameters_tt.json").read_text()
    assert json.loads(text)["source"].startswith("generated by make model-parameters")


def test_parameters_refuse_a_garbled_file(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text('{"corner": "tt"}')
    with pytest.raises(model.ModelError):
        model.Parameters.load(path)
    with pytest.raises(model.ModelError):
        model.Parameters.load(tmp_path / "missing.json")


# LOOP DATA

def test_settled_points_keep_the_last_point_at_a_time():
    time = np.array([0.0, 1.0, 1.0, 1.0, 2.0])
    level = np.array([0.0, 0.1, 0.5, 0.9, 1.0])
    kept_time, kept = tuning.settled_points(time, {"level": level})
    assert kept_time.tolist() == [0.0, 1.0, 2.0]
    assert kept["level"].tolist() == [0.0, 0.9, 1.0]


def test_settled_points_leave_backward_time_to_the_readers():
    time = np.array([0.0, 2.0, 1.0])
    kept_time, _ = tuning.settled_points(time, {"level": np.zeros(3)})
    assert kept_time.tolist() == [0.0, 2.0, 1.0]


# NEEDED CODE

def test_best_codes_known_answer_and_lock_band():
    assert model.best_codes({11: 242.8, 12: 249.2, 13: 255.6}, 250) == [12]
    assert model.best_codes({12: 244.6, 13: 252.4}, 250) == [13]
    # code 31 can read 251, inside the lock band, and code 30 can read 248 against 252
    assert model.best_codes({30: 247.6, 31: 251.2}, 250) == [30, 31]
    # reads of 247 and 253 change sign with equal errors, which keeps the present code
    assert model.best_codes({12: 246.4, 13: 252.4}, 250) == [12, 13]
    # an end code is the nearest when every count lies on one side
    assert model.best_codes({0: 257.0, 1: 263.2}, 250) == [0]
    assert model.best_codes({30: 236.0, 31: 242.2}, 250) == [31]


def test_best_codes_refuse_counts_that_do_not_rise():
    with pytest.raises(model.ModelError):
        model.best_codes({11: 254.0, 12: 249.2}, 250)
    with pytest.raises(model.ModelError):
        model.best_codes({}, 250)


def test_replica_count_at_the_target_frequency():
    assert model.replica_count(5.12e6) == pytest.approx(250)
    assert model.replica_count(2 * 5.12e6) == pytest.approx(125)
    with pytest.raises(model.ModelError):
        model.replica_count(0)


def test_needed_code_walks_to_the_nearest_count(monkeypatch, tmp_path):
    counts = {code: 200 + 5 * code for code in range(32)}        # 250 at code 10
    asked = []

    def frequency(corner, params, code, folder):
        asked.append(code)
        return 1280e6 / counts[code]

    monkeypatch.setattr(model, "replica_frequency", frequency)
    best, read = model.needed_code(None, None, 4, tmp_path)
    assert best == [10]
    assert {9, 10, 11} <= set(read) and read[10] == pytest.approx(250)
    # from the other side, and at an end of the range
    asked.clear()
    assert model.needed_code(None, None, 20, tmp_path)[0] == [10]
    assert max(asked) <= 21
    counts.update({code: 260 + 2 * code for code in range(32)})
    assert model.needed_code(None, None, 3, tmp_path)[0] == [0]


def test_code_at_target_between_and_beyond_the_counts():
    counts = {11: 240.0, 12: 245.0, 13: 250.0, 14: 255.0}
    assert model.code_at_target(counts, 247.0) == pytest.approx(12.4)
    assert model.code_at_target(counts, 252.5) == pytest.approx(13.5)
    # beyond the counts read, along the nearest two
    assert model.code_at_target({0: 252.0, 1: 257.0}, 250.0) == pytest.approx(-0.4)
    assert model.code_at_target({30: 236.0, 31: 240.0}, 250.0) == pytest.approx(33.5)


def test_code_at_target_refuses_garbled_counts():
    with pytest.raises(model.ModelError):
        model.code_at_target({12: 245.0}, 250.0)
    with pytest.raises(model.ModelError):
        model.code_at_target({12: 250.0, 13: 245.0}, 250.0)


def test_bank_parameters_take_a_negative_held_step_while_the_branch_stays_a_conductance():
    measured = synthetic_bank()
    # bit 4 on adds more switch loss than its off units held; every switch on loses 1 uS
    measured["heldloss"][31] = 1e-6
    measured["heldloss"][16] = measured["heldloss"][0] + 1e-7
    bank = model.bank_parameters(measured)
    assert bank["g4"] == pytest.approx(-1e-7)
    measured["heldloss"][16] = measured["heldloss"][0] + 1e-3
    with pytest.raises(model.ModelError):
        model.bank_parameters(measured)
