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


# README SUMMARY
ROOT = Path(__file__).resolve().parent.parent
SUMMARY_RUN = CASES / "results_summary_run"


def summary_lines(values=None, name="the case run"):
    values = read_values(SUMMARY_RUN / "spec" / "values.csv") if values is None else values
    specs = results.read_specs(ROOT / "signoff" / "faiqua.toml")
    status = results.statuses(SUMMARY_RUN / "report.json")
    return results.summary(values, specs, status, name).splitlines()


def test_summary_known_answer():
    lines = summary_lines()
    header = lines.index("| Row | Narrow limit | Worst | Corner | Wide limit | Worst | Corner | Netlist "
                         "| Status |")
    assert "from the case run." in " ".join(lines[:header])
    assert lines[header + 2:header + 10] == [
        "| Tuned ripple-band edge | 4.8 to 5.2 MHz | 5.158 MHz | slow_hot | 9.6 to 10.4 MHz | 9.68 MHz "
        "| slow_cold_rc_low | schematic | pass; pass |",
        "| Passband ripple to 4.5 or 9 MHz | ≤ 1.5 dB | 1.383 dB | slow_hot | ≤ 1.5 dB | 1.38 dB | slow_hot "
        "| extracted layout, schematic | pass; fail (pending) |",
        "| Rejection at 15 or 30 MHz | ≥ 55 dB | 70.56 dB | fast_cold | ≥ 55 dB | 69.7 dB | tt | schematic "
        "| pass; pass |",
        "| Differential phase margin of each op-amp | ≥ 45 deg | 52.89 deg | fast_cold | ≥ 45 deg | 47.2 deg "
        "| fast_cold | schematic | pass; pass |",
        "| Input noise, 0.1 to 4.5 or 9 MHz | ≤ 50 nV/rtHz | 38.17 nV/rtHz | slow_hot | ≤ 50 nV/rtHz "
        "| 36.9 nV/rtHz | slow_hot | schematic | pass; pass |",
        "| IM3, two tones of 250 mV peak | ≤ -50 dBc | -74.1 dBc | tt | ≤ -50 dBc | -61.4 dBc | tt "
        "| schematic | pass; pass |",
        "| Supply current after lock | ≤ 16 mA | 8.838 mA | tt | ≤ 16 mA | 8.9 mA | tt | schematic "
        "| fail (pending); pass |",
        "| Model's cutoff error against the transistors | ≤ 2 % | 1.882 % | slow_cold_rc_low | none yet "
        "|  |  | schematic | pass; not built |",
    ]


def test_summary_worst_in_either_order():
    values = read_values(SUMMARY_RUN / "spec" / "values.csv")
    assert summary_lines(values[::-1]) == summary_lines(values)
    spec = {"name": "cutoff", "min": 4.8, "max": 5.2}
    low, high = ("cutoff", "tt", 4.83, "MHz", "x"), ("cutoff", "fast_cold", 5.18, "MHz", "x")
    assert results.worst(spec, [low, high]) == results.worst(spec, [high, low]) == high
    beyond = ("cutoff", "slow_hot", 4.7, "MHz", "x")
    assert results.worst(spec, [high, beyond]) == results.worst(spec, [beyond, high]) == beyond


def test_summary_without_a_row_fails():
    values = [row for row in read_values(SUMMARY_RUN / "spec" / "values.csv") if row[0] != "im3"]
    with pytest.raises(ValueError, match="im3 has no figure"):
        summary_lines(values)
    values = [row for row in read_values(SUMMARY_RUN / "spec" / "values.csv") if row[0] != "wide_im3"]
    with pytest.raises(ValueError, match="wide_im3 has no figure"):
        summary_lines(values)
    with pytest.raises(ValueError, match="not in the configuration"):
        results.summary(values, [], {}, "the case run")


def test_readme_block_between_markers():
    text = f"# Title\n\n{results.README_BEGIN}\nold\n{results.README_END}\n\n## Next\n"
    once = results.replace_block(text, "new table")
    assert once == (f"# Title\n\n{results.README_BEGIN}\n\nnew table\n\n{results.README_END}\n\n"
                    "## Next\n")
    assert results.replace_block(once, "new table") == once
    results.replace_block((ROOT / "README.md").read_text(), "new table")


@pytest.mark.parametrize("text", [
    "no markers",
    f"{results.README_BEGIN}\nold\n",
    f"{results.README_END}\nold\n{results.README_BEGIN}\n",
    f"{results.README_BEGIN}\n{results.README_BEGIN}\n{results.README_END}\n",
])
def test_readme_without_its_markers_fails(text):
    with pytest.raises(ValueError, match="marker"):
        results.replace_block(text, "new table")


def run_main(tmp_path, run):
    readme = tmp_path / "README.md"
    readme.write_text(f"# Title\n{results.README_BEGIN}\n{results.README_END}\n")
    out = tmp_path / "results.md"
    results.main([str(run), "--config", str(ROOT / "signoff" / "faiqua.toml"),
                  "--name", "the case run", "--out", str(out), "--readme", str(readme)])
    return readme.read_text(), out.read_text()


def test_main_writes_the_table_and_the_readme(tmp_path):
    readme, table = run_main(tmp_path, SUMMARY_RUN)
    assert "| Rejection at 15 or 30 MHz | ≥ 55 dB | 70.56 dB | fast_cold | ≥ 55 dB | 69.7 dB | tt |" in readme
    assert "from the case run." in readme
    assert table.startswith("Generated by `make results` (faiqua/results.py) from the case run.")


@pytest.mark.parametrize("case", ["values_garbled.csv", None])
def test_main_on_a_garbled_or_missing_run_fails_and_writes_nothing(tmp_path, case):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    (run / "report.json").write_text((SUMMARY_RUN / "report.json").read_text())
    if case:
        (run / "spec" / "values.csv").write_text((CASES / case).read_text())
    with pytest.raises(ValueError):
        run_main(tmp_path, run)
    assert not (tmp_path / "results.md").exists()
    assert results.README_END in (tmp_path / "README.md").read_text()
