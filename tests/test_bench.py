import subprocess
import sys

import pytest

from faiqua import bench


def test_cpu_seconds_counts_waited_children():
    before = bench.cpu_seconds()
    subprocess.run([sys.executable, "-c", "sum(range(3_000_000))"], check=True)
    assert bench.cpu_seconds() - before > 0.01


def test_main_prints_figures_then_cpu_time(capsys):
    bench.main("demo", lambda: bench.emit(fc_mhz=5.0381))
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "fc_mhz = 5.0381"
    name, value = lines[1].split(" = ")
    assert name == "cpu_s" and float(value) >= 0


def test_main_fails_loudly_without_cpu_time(capsys):
    def broken():
        raise bench.SimulationError("no operating point")
    with pytest.raises(SystemExit) as stop:
        bench.main("demo", broken)
    assert stop.value.code == 1
    captured = capsys.readouterr()
    assert "cpu_s" not in captured.out
    assert "demo: no operating point" in captured.err
