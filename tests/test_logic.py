import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

GLITCH_S = 20e-9
CMP_PERIOD_S = 200e-9
WINDOW_STEP_S = 33 * CMP_PERIOD_S  # 32 periods counted, then the next edge opens a window


def settled_states(time, columns, threshold):
    """Return (time, code, locked, replica_en) at each change that lasts longer than GLITCH_S."""
    if columns.ndim != 2 or columns.shape[1] != 7 or len(time) != columns.shape[0]:
        raise ValueError("expected d4 d3 d2 d1 d0 locked replica_en against time")
    if len(time) < 2 or not np.all(np.diff(time) >= 0):
        raise ValueError("time must rise")
    bits = columns > threshold
    code = bits[:, :5] @ np.array([16, 8, 4, 2, 1])
    states = list(zip(code.tolist(), bits[:, 5].tolist(), bits[:, 6].tolist()))

    changes = [(time[0], states[0])]
    for index in range(1, len(states)):
        if states[index] != states[index - 1]:
            changes.append((time[index], states[index]))
    changes.append((time[-1], None))

    settled = []
    for (start, state), (end, _) in zip(changes, changes[1:]):
        if end - start < GLITCH_S and end != time[-1]:
            continue
        if not settled or settled[-1][1:] != state:
            settled.append((start, *state))
    return settled


def test_settled_states_known_trace():
    time = np.array([0, 1e-6, 2e-6, 2.0005e-6, 3e-6])
    high, low = 1.8, 0.0
    columns = np.array([
        [low, low, low, high, low, low, low],    # code 2
        [low, low, low, high, low, low, high],   # enabled
        [low, low, low, low, low, low, high],    # 0.5 ns glitch to 0
        [low, low, low, low, high, low, high],   # code 1
        [low, low, low, low, high, high, low],   # locked
    ])
    states = settled_states(time, columns, 0.9)
    assert [state[1:] for state in states] == [
        (2, False, False), (2, False, True), (1, False, True), (1, True, False)]
    assert states[2][0] == pytest.approx(2.0005e-6)


def test_settled_states_rejects_garbled_input():
    with pytest.raises(ValueError):
        settled_states(np.array([0.0, 1.0]), np.zeros((2, 5)), 0.9)
    with pytest.raises(ValueError):
        settled_states(np.array([1.0, 0.0]), np.zeros((2, 7)), 0.9)


def rtl_target():
    text = (ROOT / "rtl/faiqua_tune.sv").read_text()
    match = re.search(r"TARGET\s*=\s*9'd(\d+)", text)
    assert match, "no TARGET in rtl/faiqua_tune.sv"
    return int(match.group(1))


def build_deck(run_dir):
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    models = Path(pdk_root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    assert models.is_file(), f"no {models}"

    # ngspice expands neither $ROOT nor $PDK_ROOT, so both are written in here.
    digital = (ROOT / "spice/faiqua_digital.spice").read_text()
    digital = digital.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", pdk_root)
    (run_dir / "faiqua_digital.spice").write_text(digital)

    lines = (CASES / "logic_digital.sp").read_text().splitlines()
    lines.insert(1, f".lib {models} tt")
    deck = "\n".join(lines) + "\n"
    deck = deck.replace("$ROOT/spice/faiqua_digital.spice", "faiqua_digital.spice")
    assert "$ROOT" not in deck
    (run_dir / "run.sp").write_text(deck)
    (run_dir / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")


def test_digital_steps_down_and_locks(tmp_path):
    # Every window of the comparator trains reads 256 counts, which must stay
    # outside the lock band so that the code walks down to the end code.
    assert rtl_target() <= 252, "logic_digital.sp needs slower comparator trains for this TARGET"

    build = subprocess.run(["make", "-f", "mk/logic.mk", "cosim"], cwd=ROOT,
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stdout[-2000:] + build.stderr[-2000:]

    build_deck(tmp_path)
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=600)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log[-2000:]
    assert "d_cosim failed" not in log and "rror" not in log, log[-2000:]

    data = np.loadtxt(tmp_path / "logic_digital.txt", skiprows=1)
    states = settled_states(data[:, 0], data[:, 1:], 0.9)
    codes = [code for _, code, _, _ in states]
    assert [code for index, code in enumerate(codes) if index == 0 or code != codes[index - 1]] == [2, 1, 0]

    # Reset loads code_init with the replica off.
    first = states[0]
    assert first[1:] == (2, False, False) and first[0] < 0.3e-6

    # start at 1 us enables the replica within a few clock cycles.
    enable = states[1]
    assert enable[1:] == (2, False, True)
    assert 1.0e-6 < enable[0] < 1.3e-6

    # Steps fall at window ends: 128 cycles of settling, then one window
    # per step, each 33 comparator periods after the last.
    step_down = states[2]
    step_end = states[3]
    lock = states[4]
    assert step_down[1:] == (1, False, True)
    assert 13.8e-6 < step_down[0] < 14.6e-6
    assert step_end[1:] == (0, False, True)
    assert step_end[0] - step_down[0] == pytest.approx(WINDOW_STEP_S, abs=0.1e-6)

    # Code 0 with the count still high locks on the end code and stops the replica.
    assert lock[1:] == (0, True, False)
    assert lock[0] - step_end[0] == pytest.approx(WINDOW_STEP_S, abs=0.1e-6)
    assert len(states) == 5
