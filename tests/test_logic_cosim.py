import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from faiqua import logic_cosim, model, tuning

TARGET = 125
CASES = Path(__file__).resolve().parent / "cases"


def frequencies(counts):
    """Replica frequencies that give these window counts, 32 periods against 20 MHz."""
    return {code: 640e6 / count for code, count in counts.items()}


def test_window_count_of_a_known_frequency():
    # 32 periods of 5.12 MHz last 6.25 us, which is 125 cycles of 20 MHz
    assert logic_cosim.window_count(5.12e6) == pytest.approx(125.0)


def test_nearest_code_known_answer():
    counts = {11: 122.2, 12: 124.6, 13: 127.1, 16: 134.0}
    assert logic_cosim.needed_codes(frequencies(counts), TARGET) == (12,)


def test_nearest_code_with_counts_given_in_both_orders():
    rising = {4: 120.4, 5: 122.8, 6: 125.4, 7: 128.0}
    assert logic_cosim.needed_codes(frequencies(rising), TARGET) == (6,)
    backwards = dict(reversed(list(frequencies(rising).items())))
    assert logic_cosim.needed_codes(backwards, TARGET) == (6,)
    # a replica that runs faster as the bank grows is broken, and is refused
    falling = {4: 128.0, 5: 125.4, 6: 122.8, 7: 120.4}
    with pytest.raises(ValueError):
        logic_cosim.needed_codes(frequencies(falling), TARGET)


def test_a_neighbour_inside_the_lock_band_is_accepted():
    counts = {9: 121.0, 10: 123.8, 11: 126.0, 12: 128.5}
    assert logic_cosim.needed_codes(frequencies(counts), TARGET) == (10, 11)
    near = {9: 121.0, 10: 123.2, 11: 125.5, 12: 128.5}
    assert logic_cosim.needed_codes(frequencies(near), TARGET) == (10, 11)
    apart = {9: 120.0, 10: 122.9, 11: 125.5, 12: 128.5}
    assert logic_cosim.needed_codes(frequencies(apart), TARGET) == (11,)


def test_end_codes_need_one_neighbour():
    slow = {0: 131.0, 1: 133.5}
    assert logic_cosim.needed_codes(frequencies(slow), TARGET) == (0,)
    fast = {30: 117.0, 31: 119.0}
    assert logic_cosim.needed_codes(frequencies(fast), TARGET) == (31,)


def test_missing_neighbour_is_undecided():
    with pytest.raises(logic_cosim.Undecided) as missing:
        logic_cosim.needed_codes(frequencies({12: 124.6, 13: 127.1}), TARGET)
    assert missing.value.code == 11
    with pytest.raises(logic_cosim.Undecided) as missing:
        logic_cosim.needed_codes(frequencies({11: 122.2, 12: 124.9}), TARGET)
    assert missing.value.code == 13


@pytest.mark.parametrize("garbled", [
    {},
    {12: math.nan, 13: 5.0e6, 11: 5.2e6},
    {12: -5.1e6, 13: 5.0e6, 11: 5.2e6},
    {12: 0.0, 13: 5.0e6, 11: 5.2e6},
    {32: 5.1e6, 31: 5.2e6},
    {-1: 5.1e6, 0: 5.2e6},
    {"12": 5.1e6, 13: 5.0e6, 11: 5.2e6},
])
def test_garbled_frequencies_fail(garbled):
    with pytest.raises(ValueError):
        logic_cosim.needed_codes(garbled, TARGET)


def test_counts_that_turn_back_fail():
    counts = {11: 122.2, 12: 124.6, 13: 123.9, 14: 127.0}
    with pytest.raises(ValueError, match="one way"):
        logic_cosim.needed_codes(frequencies(counts), TARGET)


def test_target_defaults_to_the_rtl():
    target = tuning.target_count()
    counts = {5: target - 2.6, 6: target + 0.1, 7: target + 2.7}
    assert logic_cosim.needed_codes(frequencies(counts)) == (6,)


def test_start_codes():
    assert logic_cosim.start_codes((14,)) == [13, 15, 0, 31]
    assert logic_cosim.start_codes((10, 11)) == [9, 12, 0, 31]
    assert logic_cosim.start_codes((1,)) == [0, 2, 31]
    assert logic_cosim.start_codes((31,)) == [30, 0, 31]


def test_scaled_parameters_leave_the_original():
    original = SimpleNamespace(sections={"replica": {"r1": 3e3, "r2": 14e3, "r3": 3e3, "r4": 3e3}})
    result = logic_cosim.scaled(original, 1.25)
    assert result.sections["replica"] == {"r1": 3e3, "r2": 14e3, "r3": 3750.0, "r4": 3750.0}
    assert original.sections["replica"]["r3"] == 3e3


# COMMAND INPUTS
# Both stop before any simulation, with the built files stood in by this file.

@pytest.fixture
def built(monkeypatch):
    monkeypatch.setattr(logic_cosim, "COSIM_LIBRARY", Path(__file__))
    monkeypatch.setattr(model, "OSDI", Path(__file__))


def test_missing_parameters_stop_the_command(built, tmp_path):
    missing = tmp_path / "parameters.json"
    with pytest.raises(SystemExit) as stop:
        logic_cosim.main(["--out", str(tmp_path / "run"), "--parameters", str(missing)])
    assert str(missing) in str(stop.value.code)
    assert not (tmp_path / "run").exists()


def test_garbled_parameters_stop_the_command(built, tmp_path):
    garbled = CASES / "logic_cosim_parameters_garbled.json"
    with pytest.raises(SystemExit) as stop:
        logic_cosim.main(["--out", str(tmp_path / "run"), "--parameters", str(garbled)])
    assert "no model parameters" in str(stop.value.code)
    assert not (tmp_path / "run").exists()
