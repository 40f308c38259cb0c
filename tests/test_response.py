import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from faiqua import response, synthesis

ROOT = Path(__file__).resolve().parent.parent


def test_wide_figures_are_the_narrow_ones_at_twice_the_frequency(prototype, fine_axis):
    h = synthesis.ideal_response(fine_axis, prototype, (2, 1, 1))
    narrow = response.figures(fine_axis, h)
    wide = response.figures(2 * fine_axis, h, wide=True)
    assert wide["fc_mhz"] == pytest.approx(2 * narrow["fc_mhz"], rel=1e-9)
    for name in ("ripple_db", "rejection_db", "dc_gain_db"):
        assert wide[name] == pytest.approx(narrow[name], abs=1e-9)


def test_narrow_figures_of_a_wide_response_read_its_rejection_too_early(prototype, fine_axis):
    h = synthesis.ideal_response(fine_axis, prototype, (2, 1, 1))
    wide = response.figures(2 * fine_axis, h, wide=True)
    assert response.figures(2 * fine_axis, h)["rejection_db"] < wide["rejection_db"] - 20


# SETTINGS BENCH

def write_ac(path, freq, h):
    lines = [" frequency hdiff hdiff"]
    lines += [f" {f:.9e} {v.real:.9e} {v.imag:.9e}" for f, v in zip(freq, h)]
    path.write_text("\n".join(lines) + "\n")


def settings_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "settings.py")],
                          capture_output=True, text=True, env=env)


def single_poles(folder, narrow_hz, wide_hz):
    sweep = np.logspace(4, np.log10(40e6), 400)
    edge = np.linspace(2.5e6, 18e6, 400)
    for name, f0 in (("narrow", narrow_hz), ("wide", wide_hz)):
        write_ac(folder / f"{name}.txt", sweep, 1 / (1 + 1j * sweep / f0))
        write_ac(folder / f"{name}_edge.txt", edge, 1 / (1 + 1j * edge / f0))


@pytest.mark.parametrize("narrow_hz, wide_hz, ratio", [(5e6, 10e6, 2.0), (6e6, 3e6, 0.5)])
def test_settings_ratio_known_answer(tmp_path, narrow_hz, wide_hz, ratio):
    single_poles(tmp_path, narrow_hz, wide_hz)
    result = settings_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["ratio"]) == pytest.approx(ratio, rel=2e-3)


def test_settings_fails_on_a_garbled_sweep(tmp_path):
    single_poles(tmp_path, 5e6, 10e6)
    (tmp_path / "wide_edge.txt").write_text(" frequency hdiff hdiff\n 1e6 nan 0\n")
    assert settings_post(tmp_path).returncode != 0
    (tmp_path / "wide_edge.txt").unlink()
    assert settings_post(tmp_path).returncode != 0
