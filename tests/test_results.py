import json
from pathlib import Path

import pytest

from faiqua import results
from faiqua.records import read_values

CASES = Path(__file__).parent / "cases"


def rendered():
    values = read_values(CASES / "results_run" / "spec" / "values.csv")
    specs = results.read_specs(CASES / "results_config.toml")
    status = results.statuses(CASES / "results_run" / "report.json")
    return results.table(values, specs, status, ["tt", "slow_hot"]).splitlines()


def test_each_row_in_its_corner_column():
    lines = rendered()
    assert lines[0] == "| Row | Limit | tt | slow_hot | Netlist | Status |"
    assert lines[2] == "| Tuned edge | 4.8 to 5.2 MHz | 5.003 | 5.073 | extracted layout | pass |"


def test_samples_are_a_range_in_either_order_with_every_netlist():
    line = rendered()[3]
    assert "| samples 4.991 to 5.013 | samples 5.064 to 5.083 |" in line
    assert "| extracted layout, schematic | fail (pending) |" in line


def test_row_with_no_value_is_shown_empty():
    assert rendered()[4] == "| Input noise | ≤ 50 nV/rtHz |  |  | none | not in report |"


def test_report_without_spec_items_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": {"lock": {}}}))
    with pytest.raises(ValueError, match="no spec items"):
        results.statuses(path)
    with pytest.raises(ValueError):
        results.statuses(tmp_path / "missing.json")


def test_row_without_limit_fails():
    with pytest.raises(ValueError, match="no limit"):
        results.limit_text({"name": "odd", "unit": "dB"})


def test_project_netlist_named_as_no_schematic():
    values = [("cutoff", "tt", 5.0, "MHz", "configured")]
    specs = [{"name": "cutoff", "min": 4.8, "max": 5.2, "unit": "MHz"}]
    line = results.table(values, specs, {"cutoff": "pass"}, ["tt"]).splitlines()[2]
    assert "| no schematic cell | pass |" in line
