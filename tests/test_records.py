from pathlib import Path

import pytest

from faiqua import records

CASES = Path(__file__).parent / "cases"


def test_values_read_in_file_order():
    rows = records.read_values(CASES / "values_corners.csv")
    assert rows[0] == ("cutoff", "slow_hot", 5.073, "MHz", "schematic")
    assert rows[1][2] == pytest.approx(5.003)
    assert len(rows) == 5


@pytest.mark.parametrize("name", ["values_garbled.csv", "values_wrong_header.csv",
                                  "values_short_line.csv", "values_absent.csv"])
def test_bad_values_fail(name):
    with pytest.raises(ValueError):
        records.read_values(CASES / name)


def table_cells(table, row):
    line = next(line for line in table.splitlines() if line.startswith(f"| {row} |"))
    return [cell.strip() for cell in line.strip("|").split("|")]


@pytest.mark.parametrize("corners", [["tt", "slow_hot"], ["slow_hot", "tt"]])
def test_row_table_puts_each_value_under_its_corner(corners):
    table = records.row_table(records.read_values(CASES / "values_corners.csv"), corners)
    header = [cell.strip() for cell in table.splitlines()[0].strip("|").split("|")]
    cutoff = table_cells(table, "cutoff")
    assert cutoff[header.index("tt")] == "5.003"
    assert cutoff[header.index("slow_hot")] == "5.073"
    assert header.index(corners[0]) < header.index(corners[1])


def test_samples_follow_their_corner_and_keep_their_own_values():
    table = records.row_table(records.read_values(CASES / "values_corners.csv"), ["slow_hot", "tt"])
    header = [cell.strip() for cell in table.splitlines()[0].strip("|").split("|")]
    samples = table_cells(table, "cutoff_mismatch")
    assert samples[header.index("slow_hot sample 1")] == "5.064"
    assert samples[header.index("slow_hot sample 2")] == "5.083"
    assert samples[header.index("tt")] == ""


def test_netlists_named():
    rows = records.read_values(CASES / "values_corners.csv")
    assert records.netlists(rows) == "extracted layout, schematic"


def test_bench_figures_known_lines():
    text = "Doing analysis\ntail_v = 0.253068\ngain_5m3_db         =  4.950410e+01\nnote = n/a\n"
    figures = records.read_bench_figures(text)
    assert figures == {"tail_v": pytest.approx(0.253068), "gain_5m3_db": pytest.approx(49.5041)}


def test_missing_figure_is_marked():
    table = records.figure_table("opamp", [("tt", "a = 1\nb = 2\n"), ("slow_hot", "a = -3\n")])
    assert table_cells(table, "a")[1:] == ["1", "-3"]
    assert table_cells(table, "b")[1:] == ["2", "missing"]
