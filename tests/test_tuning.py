import numpy as np
import pytest

from faiqua import tuning
from faiqua.spice import Wrdata


def test_target_is_read_from_the_rtl():
    assert 132 <= tuning.target_count() <= 426
    assert tuning.target_frequency() == pytest.approx(1280e6 / tuning.target_count())


def test_code_for_frequency_known_steps():
    target = 5.0e6
    assert tuning.code_for_frequency(target, 16, target) == 16
    # a replica 2.6 % of C0 too fast at code 16 needs one unit more
    faster = target * (1 + 17 * tuning.UNIT_RATIO) / (1 + 16 * tuning.UNIT_RATIO)
    assert tuning.code_for_frequency(faster, 16, target) == 17
    slower = target * (1 + 12 * tuning.UNIT_RATIO) / (1 + 16 * tuning.UNIT_RATIO)
    assert tuning.code_for_frequency(slower, 16, target) == 12


def test_code_for_frequency_stops_at_the_ends():
    assert tuning.code_for_frequency(10e6, 16, 5e6) == 31
    assert tuning.code_for_frequency(2e6, 16, 5e6) == 0


def test_code_for_frequency_rejects_nonsense():
    with pytest.raises(ValueError):
        tuning.code_for_frequency(0, 16, 5e6)
    with pytest.raises(ValueError):
        tuning.code_for_frequency(5e6, 16, -1)


def test_needed_code_is_unrounded_and_unbounded():
    target = 5.0e6
    assert tuning.needed_code(target, 16, target) == pytest.approx(16)
    half_unit = target * (1 + 16.5 * tuning.UNIT_RATIO) / (1 + 16 * tuning.UNIT_RATIO)
    assert tuning.needed_code(half_unit, 16, target) == pytest.approx(16.5)
    # a replica too slow even at code 0 needs a negative code
    slow = target * (1 - 0.4 * tuning.UNIT_RATIO) / (1 + 16 * tuning.UNIT_RATIO)
    assert tuning.needed_code(slow, 16, target) == pytest.approx(-0.4)
    assert tuning.code_for_frequency(slow, 16, target) == 0


HALF = 0.5 / tuning.REFCLK_HZ


def trains(gaps, start=1e-6, glitches=()):
    """cmp and cmp_fall as the loop saves them, from one decision every half cycle.

    gaps are half cycles between rising decisions, the first taken on a rising refclk edge.
    Each rise is high for up to three decisions. A comparator's output changes 0.8 ns after
    its own edge, and each glitch is a decision index after the first rise at which the
    output flips for 0.5 ns just after the edge, as a metastable decision leaves it. Returns
    the time, both trains, and the edge and index of the last rise.
    """
    edge = tuning.FIRST_EDGE_S + 2 * HALF * round((start - tuning.FIRST_EDGE_S) / (2 * HALF))
    starts = np.concatenate([[0], np.cumsum(gaps)])
    highs = set()
    for index, gap in zip(starts, list(gaps) + [2]):
        highs.update(range(index, index + min(3, gap - 1)))
    series = [([0.0], [0.0]), ([0.0], [0.0])]
    for index in range(starts[-1] + 8):
        time, level = series[index % 2]
        moment = edge + index * HALF + 0.8e-9
        value = 1.8 if index in highs else 0.0
        if index in glitches:
            time += [moment - 0.05e-9, moment, moment + 0.5e-9]
            level += [level[-1], 1.8 - value, 1.8 - value]
        time += [moment + 0.55e-9, moment + 0.6e-9]
        level += [level[-1], value]
    # both trains on one time axis, as wrdata writes them
    axis = np.union1d(series[0][0], series[1][0])
    cmp, cmp_fall = (np.interp(axis, time, level) for time, level in series)
    return axis, cmp, cmp_fall, edge + starts[-1] * HALF, int(starts[-1])


def lock_after(last_edge, last_index):
    """When the logic asserts locked after a window that closes on the given rise."""
    return last_edge + (5 if last_index % 2 else 6) * HALF + 2e-9


def test_last_window_count_known_gaps():
    # odd gaps, so the window's rises fall on both trains
    gaps = [8, 7, 8, 9, 8, 7] * 6 + [7]
    time, cmp, cmp_fall, edge, index = trains(gaps)
    lock = lock_after(edge, index)
    assert index % 2 == 1
    assert tuning.last_window_count(time, cmp, cmp_fall, 0.9, lock) == sum(gaps[-tuning.PERIODS:])


def test_last_window_count_reads_half_cycles():
    # an odd count, which the rising-edge train alone cannot give
    gaps = [9] * 39 + [8]
    time, cmp, cmp_fall, edge, index = trains(gaps)
    lock = lock_after(edge, index)
    assert tuning.last_window_count(time, cmp, cmp_fall, 0.9, lock) == 287
    assert tuning.last_window_count(time, cmp, cmp, 0.9, lock) % 2 == 0


def test_last_window_count_ignores_rises_at_lock():
    gaps = [8] * 40
    time, cmp, cmp_fall, edge, index = trains(gaps)
    # lock one cycle after the last rise: that rise is not the window's
    count = tuning.last_window_count(time, cmp, cmp_fall, 0.9, edge + 2 * HALF)
    assert count == 8 * tuning.PERIODS


def test_last_window_count_takes_a_falling_edge_rise_before_lock():
    gaps = [8] * 39 + [7]
    time, cmp, cmp_fall, edge, index = trains(gaps)
    # a rise on cmp_fall is the window's 2.5 cycles before lock, not 2 cycles before it
    assert tuning.last_window_count(time, cmp, cmp_fall, 0.9, edge + 5 * HALF + 2e-9) == 8 * 31 + 7
    assert tuning.last_window_count(time, cmp, cmp_fall, 0.9, edge + 4 * HALF + 2e-9) == 8 * 32


def test_last_window_count_ignores_glitches_between_edges():
    # a low glitch in a high decision and a high glitch in a low one, neither sampled
    gaps = [8, 7] * 20
    time, cmp, cmp_fall, edge, index = trains(gaps, glitches=(81, 84, 121))
    lock = lock_after(edge, index)
    assert tuning.last_window_count(time, cmp, cmp_fall, 0.9, lock) == sum(gaps[-tuning.PERIODS:])


def test_last_window_count_rejects_false_decisions():
    time, cmp, cmp_fall, edge, index = trains([8] * 20 + [4, 4] + [8] * 20)
    with pytest.raises(ValueError, match="apart"):
        tuning.last_window_count(time, cmp, cmp_fall, 0.9, lock_after(edge, index))


def test_last_window_count_needs_a_whole_window():
    time, cmp, cmp_fall, edge, index = trains([8] * 10)
    lock = lock_after(edge, index)
    with pytest.raises(ValueError, match="fewer than"):
        tuning.last_window_count(time, cmp, cmp_fall, 0.9, lock)
    with pytest.raises(ValueError):
        tuning.last_window_count(time[:-1], cmp, cmp_fall, 0.9, lock)
    with pytest.raises(ValueError):
        tuning.last_window_count(time, cmp, cmp_fall[:-1], 0.9, lock)
    with pytest.raises(ValueError, match="order"):
        tuning.last_window_count(time[::-1], cmp, cmp_fall, 0.9, lock)


@pytest.mark.parametrize("code, offset, clipped", [
    (0, 5, 1), (0, 1, 0), (31, -5, 1), (31, -1, 0), (12, 5, 0), (12, -5, 0),
    # off TARGET towards the inside of the range: the nearer end code, not a clipped search
    (0, -5, 0), (31, 2, 0)])
def test_clipped_only_on_an_end_code_off_target(code, offset, clipped):
    lock = tuning.Lock(code_init=16, code=code, windows=1, lock_time_s=1e-5,
                       count=tuning.target_count() + offset, needed_code=code)
    assert lock.clipped == clipped
    assert lock.figures()["clipped"] == clipped


@pytest.mark.parametrize("code, needed, distance", [(12, 12.42, 0.42), (13, 12.42, 0.58),
                                                    (0, -0.27, 0.27), (31, 30.69, 0.31)])
def test_code_distance_either_side(code, needed, distance):
    lock = tuning.Lock(code_init=16, code=code, windows=2, lock_time_s=1e-5, count=250,
                       needed_code=needed)
    assert lock.code_distance == pytest.approx(distance)
    assert lock.figures()["code_distance"] == pytest.approx(distance)


def test_code_distance_unknown_without_a_needed_code():
    lock = tuning.Lock(code_init=16, code=12, windows=2, lock_time_s=1e-5, count=250)
    assert np.isnan(lock.code_distance)


def test_filter_code_load_is_twenty_half_banks_of_switches():
    corner = tuning.bench.Corner("tt", 1.8, 27, None, None, None)
    lines = tuning.filter_code_load(corner).splitlines()
    assert lines[0].split()[-1] == "0.9"
    bit4 = next(line for line in lines if line.startswith("xswitch4 "))
    assert " code4 " in bit4 and "w=1600 " in bit4 and "nf=320 " in bit4
    bit0 = next(line for line in lines if line.startswith("xswitch0 "))
    assert "w=100 " in bit0 and "nf=40 " in bit0


def test_switch_table_matches_the_half_bank():
    text = (tuning.bench.SPICE / "faiqua_capbank.spice").read_text()
    for bit, (width, fingers, *_) in zip((4, 3, 2, 1, 0), tuning.SWITCH):
        line = next(line for line in text.splitlines() if line.startswith(f"xm{bit} "))
        assert f" w={width:g} " in line and f" nf={fingers} " in line


# CODE AND SETTING AFTER LOCK

def test_code_at_reads_the_lines_at_a_time():
    corner = tuning.bench.Corner("tt", 1.8, 27, None, None, None)
    time = np.array([0.0, 1e-6, 2e-6])
    high = np.array([0.0, 1.8, 1.8])
    low = np.zeros(3)
    vectors = {"v(code4)": low, "v(code3)": high, "v(code2)": high, "v(code1)": low, "v(code0)": low}
    data = Wrdata("time", time, vectors)
    assert tuning.code_at(data, corner, 2e-6) == 12
    assert tuning.code_at(data, corner, 0.0) == 0


def test_lock_control_changes_pins_only_when_asked():
    corner = tuning.bench.Corner("tt", 1.8, 27, None, None, None)
    plain = tuning.lock_control(corner, 40e-6, 2e-6, ["v(locked)"])
    assert "alter" not in plain
    steps = [([("vwide", 1.8)], 2e-6), ([("vpd", 1.8), ("vtone", 0)], 3e-6)]
    lines = tuning.lock_control(corner, 40e-6, 2e-6, ["v(locked)"], steps).splitlines()
    wide = lines.index("alter vwide dc=1.8")
    assert lines.index("let t_step_end = t_end + 2e-06") > wide
    power = lines.index("alter vpd dc=1.8")
    assert lines.index("alter vtone dc=0") == power + 1
    assert lines.index("let t_step_end = t_end + 5e-06") > power > wide
    assert lines.index("wrdata loop.txt v(locked)") > power
    assert lines.count("resume") == 3


# FINAL WINDOW

def test_final_window_ends_at_lock_without_a_step_back():
    time = np.array([0.0, 1e-6, 2e-6, 3e-6, 4e-6])
    code = np.array([16, 15, 14, 14, 14])
    assert tuning.final_window_end(time, code, 14, 3.5e-6) == 3.5e-6


def test_final_window_is_the_one_before_a_step_back():
    # 1 to 0 at 2 us, then back to 1 on lock at 3 us: code 1's window ended at 2 us
    time = np.array([0.0, 1e-6, 2e-6, 2.5e-6, 3e-6, 3.2e-6])
    code = np.array([2, 1, 0, 0, 1, 1])
    assert tuning.final_window_end(time, code, 1, 3e-6) == 2e-6
    # the other way round, with the codes swapped in value
    code = np.array([29, 30, 31, 31, 30, 30])
    assert tuning.final_window_end(time, code, 30, 3e-6) == 2e-6


def test_final_window_refuses_a_code_never_counted():
    time = np.array([0.0, 1e-6, 2e-6, 3e-6])
    code = np.array([5, 5, 5, 6])
    with pytest.raises(ValueError):
        tuning.final_window_end(time, code, 6, 2.9e-6)


def _replica_trace(step_s, before_hz, after_hz, end_s=12e-6, points=200000):
    """A replica output at before_hz up to a code step at step_s and after_hz from there on."""
    time = np.linspace(0, end_s, points)
    phase = np.where(time < step_s, before_hz * time,
                     before_hz * step_s + after_hz * (time - step_s))
    code = np.where(time < step_s, 11, 12)
    return time, code, np.sin(2 * np.pi * phase)


def test_final_code_frequency_reads_only_the_final_code():
    time, code, v = _replica_trace(4e-6, 4.0e6, 5.0e6)
    frequency = tuning.final_code_frequency(time, code, 12, 11.5e-6, v, 1e-6)
    assert frequency == pytest.approx(5.0e6, rel=2e-3)


def test_final_code_frequency_starts_after_the_settling_time():
    # one code all along: the count starts at count_from_s, and the window end bounds it
    time = np.linspace(0, 12e-6, 200000)
    code = np.full(time.size, 12)
    v = np.sin(2 * np.pi * np.where(time < 5e-6, 2.0e6 * time, 2.0e6 * 5e-6 + 6.0e6 * (time - 5e-6)))
    assert tuning.final_code_frequency(time, code, 12, 12e-6, v, 5e-6) == pytest.approx(6.0e6, rel=2e-3)


def test_final_code_frequency_needs_half_a_window():
    time, code, v = _replica_trace(9e-6, 4.0e6, 5.0e6)
    with pytest.raises(ValueError, match="replica crossings"):
        tuning.final_code_frequency(time, code, 12, 11e-6, v, 1e-6)


def test_final_code_frequency_refuses_a_flat_replica():
    time = np.linspace(0, 12e-6, 1000)
    with pytest.raises(ValueError, match="replica crossings"):
        tuning.final_code_frequency(time, np.full(time.size, 12), 12, 12e-6, np.zeros(time.size), 1e-6)
