import numpy as np
import pytest

from faiqua import tuning


def test_target_is_read_from_the_rtl():
    assert 66 <= tuning.target_count() <= 213
    assert tuning.target_frequency() == pytest.approx(640e6 / tuning.target_count())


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


def rises(gaps, start=1e-6, glitches=()):
    """cmp as the loop saves it: a rise 0.8 ns after a refclk edge, high for up to two cycles.

    Each glitch is a cycle index after the first rise at which cmp flips for 0.5 ns just
    after the edge, as a metastable decision leaves it.
    """
    cycle = 1 / tuning.REFCLK_HZ
    edge = tuning.FIRST_EDGE_S + cycle * round((start - tuning.FIRST_EDGE_S) / cycle)
    starts = np.concatenate([[0], np.cumsum(gaps)])
    highs = set()
    for index, gap in zip(starts, list(gaps) + [2]):
        highs.update(range(index, index + min(2, gap - 1)))
    time, level = [0.0], [0.0]
    for index in range(starts[-1] + 4):
        moment = edge + index * cycle + 0.8e-9
        value = 1.8 if index in highs else 0.0
        if index in glitches:
            time += [moment - 0.05e-9, moment, moment + 0.5e-9]
            level += [level[-1], 1.8 - value, 1.8 - value]
        time += [moment + 0.55e-9, moment + 0.6e-9]
        level += [level[-1], value]
    return np.array(time), np.array(level), edge + starts[-1] * cycle + 0.8e-9


def test_last_window_count_known_gaps():
    gaps = [4, 3, 4, 4, 5, 4] * 6
    time, cmp, last = rises(gaps)
    lock = last + 3 / tuning.REFCLK_HZ
    assert tuning.last_window_count(time, cmp, 0.9, lock) == sum(gaps[-tuning.PERIODS:])


def test_last_window_count_ignores_rises_at_lock():
    gaps = [4] * 40
    time, cmp, last = rises(gaps)
    # lock one cycle after the last rise: that rise is not the window's
    assert tuning.last_window_count(time, cmp, 0.9, last + 1 / tuning.REFCLK_HZ) == 4 * tuning.PERIODS


def test_last_window_count_ignores_glitches_between_edges():
    # a low glitch in a high cycle and a high glitch in a low cycle, neither sampled
    gaps = [4, 3] * 20
    time, cmp, last = rises(gaps, glitches=(41, 43, 60))
    lock = last + 3 / tuning.REFCLK_HZ
    assert tuning.last_window_count(time, cmp, 0.9, lock) == sum(gaps[-tuning.PERIODS:])


def test_last_window_count_rejects_false_decisions():
    time, cmp, last = rises([4] * 20 + [2, 2] + [4] * 20)
    with pytest.raises(ValueError, match="apart"):
        tuning.last_window_count(time, cmp, 0.9, last + 3 / tuning.REFCLK_HZ)


def test_last_window_count_needs_a_whole_window():
    time, cmp, last = rises([4] * 10)
    with pytest.raises(ValueError, match="fewer than"):
        tuning.last_window_count(time, cmp, 0.9, last + 3 / tuning.REFCLK_HZ)
    with pytest.raises(ValueError):
        tuning.last_window_count(time[:-1], cmp, 0.9, last)
    with pytest.raises(ValueError, match="order"):
        tuning.last_window_count(time[::-1], cmp, 0.9, last)


@pytest.mark.parametrize("code, count, clipped", [
    (0, 130, 1), (0, 126, 0), (31, 120, 1), (31, 124, 0), (12, 130, 0), (12, 120, 0)])
def test_clipped_only_on_an_end_code_off_target(code, count, clipped):
    offset = count - 125
    lock = tuning.Lock(code_init=16, code=code, windows=1, lock_time_s=1e-5,
                       count=tuning.target_count() + offset)
    assert lock.clipped == clipped
    assert lock.figures()["clipped"] == clipped


def test_filter_code_load_is_twenty_banks_of_switches():
    corner = tuning.bench.Corner("tt", 1.8, 27, None, None, None)
    lines = tuning.filter_code_load(corner).splitlines()
    assert lines[0].split()[-1] == "0.9"
    bit4 = next(line for line in lines if line.startswith("xswitch4 "))
    assert " code4 " in bit4 and "w=3200 " in bit4 and "nf=320 " in bit4
    bit0 = next(line for line in lines if line.startswith("xswitch0 "))
    assert "w=200 " in bit0 and "nf=40 " in bit0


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
