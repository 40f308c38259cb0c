from pathlib import Path
from types import SimpleNamespace

import pytest

from faiqua import logic_cosim, model

CASES = Path(__file__).resolve().parent / "cases"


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
