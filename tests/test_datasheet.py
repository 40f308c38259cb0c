from pathlib import Path

import numpy as np
import pytest

from faiqua import datasheet, measure, response, synthesis, tuning
from faiqua.records import read_values
from faiqua.results import read_specs

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


# CUTOFF BEFORE TUNING
def scale(tuned_code, fixed_code=16):
    return (1 + tuned_code * tuning.UNIT_RATIO) / (1 + fixed_code * tuning.UNIT_RATIO)


@pytest.mark.parametrize("tuned_code", [0, 13, 31])
def test_fixed_cutoff_of_a_scaled_prototype(prototype, fine_axis, tuned_code):
    # a filter that tunes to 5.0 MHz at tuned_code sits at 5.0 MHz times the ratio at code 16
    sections = synthesis.perturbed(prototype, f0_scale=[scale(tuned_code)] * 3)
    h = synthesis.ideal_response(fine_axis, sections, (2, 1, 1))
    edge = response.fixed_cutoff_hz(fine_axis, h, tuned_code)
    assert edge == pytest.approx(5e6 * scale(tuned_code), rel=5e-4)


def test_fixed_cutoff_needs_the_scaled_band(prototype, fine_axis):
    # with the tuned band, the passband minimum of an edge at 3.5 MHz lies in the stopband
    sections = synthesis.perturbed(prototype, f0_scale=[scale(0)] * 3)
    h = synthesis.ideal_response(fine_axis, sections, (2, 1, 1))
    with pytest.raises(ValueError, match="never reaches"):
        measure.cutoff_hz(fine_axis, h)
    assert response.fixed_cutoff_hz(fine_axis, h, 0) < 3.6e6


def test_fixed_cutoff_rejects_codes_off_the_bank(prototype, fine_axis):
    h = synthesis.ideal_response(fine_axis, prototype, (2, 1, 1))
    with pytest.raises(ValueError):
        response.fixed_cutoff_hz(fine_axis, h, 32)
    with pytest.raises(ValueError):
        response.fixed_cutoff_hz(fine_axis, h, 13, fixed_code=-1)


# SPREAD
def test_spread_in_either_order():
    expected = (4.75, 5.1, -5.0, 2.0)
    assert datasheet.spread([4.75, 5.0, 5.1]) == pytest.approx(expected)
    assert datasheet.spread([5.1, 5.0, 4.75]) == pytest.approx(expected)


@pytest.mark.parametrize("values", [[], [5.0, float("nan")], [5.0, -4.9], [5.0, 0.0]])
def test_spread_rejects_garbled_input(values):
    with pytest.raises(ValueError):
        datasheet.spread(values)


def test_response_cutoffs_in_corner_then_sample_order():
    cutoffs = datasheet.response_cutoffs(CASES / "datasheet_run")
    assert cutoffs == [("tt", 13, 4.66639, 4.97544), ("slow_hot", 0, 3.64, 5.15811),
                       ("tt sample 1", 13, 4.67387, 4.9736), ("tt sample 2", 12, 4.66935, 5.08014)]


def test_spread_table_groups_corners_and_samples():
    cutoffs = datasheet.response_cutoffs(CASES / "datasheet_run")
    lines = datasheet.spread_tables(cutoffs).splitlines()
    assert lines[2] == ("| Corners (2: tt, slow_hot) | 3.640 to 4.666 MHz (-27.2 to -6.7 %) | "
                        "4.975 to 5.158 MHz (-0.5 to +3.2 %) |")
    assert lines[3] == ("| Mismatch samples (2: tt) | 4.669 to 4.674 MHz (-6.6 to -6.5 %) | "
                        "4.974 to 5.080 MHz (-0.5 to +1.6 %) |")


def response_log(run, text):
    """A run folder holding one response run at tt that printed text."""
    folder = run / "spec" / "response" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)
    return run


def test_response_cutoffs_fail_without_the_fixed_code(tmp_path):
    response_log(tmp_path, "code = 13\nfc_mhz = 4.97544\ncpu_s = 100\n")
    with pytest.raises(ValueError, match="fixed_fc_mhz"):
        datasheet.response_cutoffs(tmp_path)
    with pytest.raises(ValueError, match="fixed_fc_mhz"):
        datasheet.response_cutoffs(CASES / "datasheet_run_garbled")
    with pytest.raises(ValueError, match="no run folder"):
        datasheet.response_cutoffs(tmp_path / "missing")


# TUNING RANGE
def test_range_left_of_a_needed_code():
    assert datasheet.range_left(0.5) == (0.5, 30.5)
    assert datasheet.range_left(-0.25) == (-0.25, 31.25)
    assert datasheet.range_left(30.75) == (30.75, 0.25)


def test_needed_codes_in_corner_then_sample_order():
    assert datasheet.needed_codes(CASES / "datasheet_run") == [
        ("tt", 13, 12.4203), ("slow_hot", 0, -0.102), ("tt sample 1", 13, 12.61),
        ("tt sample 2", 12, 12.38)]


@pytest.mark.parametrize("items", [
    [("a", 0, 0.4), ("b", 31, 30.8)], [("b", 31, 30.8), ("a", 0, 0.4)]])
def test_least_range_left_in_either_order(items):
    least, where, end = datasheet.least_range_left(items)
    assert (round(least, 6), where, end) == (0.2, "b", 31)


def test_range_table_states_the_least_reach():
    lines = datasheet.range_table(datasheet.needed_codes(CASES / "datasheet_run")).splitlines()
    assert lines[3] == "| slow_hot | 0 | -0.10 | -0.10 | +31.10 |"
    assert lines[-1] == "The least reach left is -0.10 codes, at slow_hot towards code 0."


def test_needed_codes_fail_on_garbled_or_missing_values(tmp_path):
    with pytest.raises(ValueError, match="needed_code"):
        datasheet.needed_codes(CASES / "datasheet_run_garbled")
    with pytest.raises(ValueError, match="needed_code"):
        datasheet.needed_codes(response_log(tmp_path, "code = 13\nneeded_code = nan\n"))
    with pytest.raises(ValueError, match="needed code"):
        datasheet.range_left(float("nan"))
    with pytest.raises(ValueError, match="no needed code"):
        datasheet.least_range_left([])


# LOCK WINDOWS
CYCLE = 1 / tuning.REFCLK_HZ


def square(time, rises, period):
    """A 0 to 1.8 V square wave with the given rise times."""
    level = np.zeros_like(time)
    for rise in rises:
        level[(time >= rise) & (time < rise + period / 2)] = 1.8
    return level


def loop_run(first_period, second_period, lock=True):
    """Code 11 counted at first_period, a step to 12 through a 2 ns glitch, then second_period."""
    step, lock_time = 14e-6, 21e-6
    time = np.arange(0, lock_time + 200e-9, 1e-9)
    rises = np.arange(1e-6 + 10e-9, step, first_period)
    later = np.arange(step + 30e-9, time[-1], second_period)
    cmp = np.maximum(square(time, rises, first_period), square(time, later, second_period))
    code = np.where(time < step, 11, 12)
    code[(time >= step) & (time < step + 2e-9)] = 10
    locked = (time >= lock_time) if lock else np.zeros_like(time, dtype=bool)
    return time, code, locked, cmp


def windows(run):
    time, code, locked, cmp = run
    # one continuous train read on both edges, as the model's comparator gives it
    return datasheet.lock_windows(time, code, locked, (cmp, cmp), 0.9,
                                  tuning.START_S + tuning.SETTLE_S)


def test_lock_windows_give_each_code_and_count():
    found = windows(loop_run(4 * CYCLE, 3.5 * CYCLE))
    assert [(code, count) for _, code, count in found] == [(11, 256), (12, 224)]
    assert [end for end, _, _ in found] == pytest.approx([14e-6, 21e-6], abs=2e-9)


def test_lock_windows_keep_their_order():
    found = windows(loop_run(3.5 * CYCLE, 4 * CYCLE))
    assert [(code, count) for _, code, count in found] == [(11, 224), (12, 256)]


def test_lock_windows_fail_without_lock_or_edges():
    with pytest.raises(ValueError, match="never locked"):
        windows(loop_run(4 * CYCLE, 3.5 * CYCLE, lock=False))
    time, code, locked, _ = loop_run(4 * CYCLE, 3.5 * CYCLE)
    with pytest.raises(ValueError, match="comparator edges"):
        windows((time, code, locked, np.zeros_like(time)))


# SPECTRUM
def two_tones(first, second):
    time = np.linspace(0, 10e-6, 10001)
    v = (0.2 + first * np.sin(2 * np.pi * 1.5e6 * time)
         + second * np.sin(2 * np.pi * 1e6 * time + 0.3))
    return time, v


@pytest.mark.parametrize("first, second", [(0.5, 0.01), (0.01, 0.5)])
def test_spectrum_reads_peak_amplitudes_on_their_bins(first, second):
    freq, amplitude = measure.line_spectrum(*two_tones(first, second), t_start_s=4e-6, window_s=6e-6)
    assert amplitude[datasheet.bin_at(freq, 1.5e6)] == pytest.approx(first, abs=1e-4)
    assert amplitude[datasheet.bin_at(freq, 1e6)] == pytest.approx(second, abs=1e-4)
    assert amplitude[0] == pytest.approx(0.2, abs=1e-4)
    assert amplitude[datasheet.bin_at(freq, 2.5e6)] < 1e-4


def test_spectrum_rejects_short_or_garbled_records():
    time, v = two_tones(0.5, 0.01)
    with pytest.raises(ValueError, match="does not cover"):
        measure.line_spectrum(time, v, t_start_s=5e-6, window_s=6e-6)
    garbled = v.copy()
    garbled[100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        measure.line_spectrum(time, garbled, t_start_s=4e-6, window_s=6e-6)
    freq, _ = measure.line_spectrum(time, v, t_start_s=4e-6, window_s=6e-6)
    with pytest.raises(ValueError, match="no bin"):
        datasheet.bin_at(freq, 1.1e6)


# RESULTS TABLE
def test_results_table_adds_the_netlist_of_each_row():
    lines = datasheet.results_table((CASES / "datasheet_table.md").read_text(),
                                    read_specs(CASES / "results_config.toml"),
                                    read_values(CASES / "results_run" / "spec" / "values.csv"))
    lines = lines.splitlines()
    assert lines[0] == ("| Row | Limit | Worst | Unit | Where | Least | Greatest | Netlist "
                        "| Status |")
    assert lines[2].endswith("| 5.003 | 5.073 | extracted layout | met on the schematic |")
    assert lines[3].endswith("| extracted layout, schematic | met on the schematic |")
    assert lines[4] == "| Input noise | at most 50 |  | nV/rtHz |  |  |  | none | not measured |"


def test_results_table_rejects_other_tables():
    specs = read_specs(CASES / "results_config.toml")
    text = (CASES / "datasheet_table.md").read_text()
    with pytest.raises(ValueError, match="header"):
        datasheet.results_table(text.replace("| Worst |", "| Best |"), specs, [])
    with pytest.raises(ValueError, match="not one row"):
        datasheet.results_table(text.replace("Input noise", "Output noise"), specs, [])
    twice = specs + [dict(specs[0], name="cutoff_again")]
    with pytest.raises(ValueError, match="not one row"):
        datasheet.results_table(text, twice, [])
    with pytest.raises(ValueError, match="cells"):
        datasheet.results_table(text.replace("| not measured |", "|"), specs, [])


# PORTS AND CORNERS
def test_port_table_covers_every_pin_of_the_top():
    lines = datasheet.port_table(ROOT / "spice" / "faiqua_top.spice").splitlines()
    assert len(lines) == 2 + len(datasheet.PORTS)
    assert "| code_init[4:0] | ci4 ci3 ci2 ci1 ci0 | in |" in "\n".join(lines)


def test_port_table_fails_on_a_pin_it_does_not_list(tmp_path):
    top = tmp_path / "top.spice"
    text = (ROOT / "spice" / "faiqua_top.spice").read_text()
    top.write_text(text.replace("locked vdd vss", "locked ready vdd vss", 1))
    with pytest.raises(ValueError, match="ready"):
        datasheet.port_table(top)
    top.write_text("* no top here\n")
    with pytest.raises(ValueError, match="not found"):
        datasheet.port_table(top)


def test_corner_supply_from_the_included_limits():
    assert datasheet.corner_vdd(ROOT / "signoff" / "faiqua.toml", "tt") == 1.8
    assert datasheet.corner_vdd(ROOT / "signoff" / "faiqua.toml", "fast_cold") == 1.9
    with pytest.raises(ValueError, match="no corner"):
        datasheet.corner_vdd(ROOT / "signoff" / "faiqua.toml", "nokit")


# DRIFT

def test_drift_section_gives_the_record_table():
    lines = datasheet.drift_section(CASES / "drift_run_complete")
    table = "\n".join(lines)
    assert "| tt | 27 | 12 | 11.99 | 5.148 | 5.020 | 4.845 |" in table
    # a falling edge: -480 ppm/K from the fitted line, not +480
    assert "| -480 |" in table


def summary(drift, warming, cooling):
    return {"drift_ppm_per_k": drift, "relock_warming": warming, "relock_cooling": cooling}


@pytest.mark.parametrize("order", [1, -1])
def test_drift_rule_takes_the_nearest_relock_within_the_range(order):
    summaries = dict(list({
        "slow_85c": summary(-378.0, (121.0, True), (32.4, False)),
        "fast_85c": summary(-718.0, (29.0, True), (55.0, False)),
        "tt": summary(-479.0, (88.0, False), (70.0, True)),
    }.items())[::order])
    low, high, nearest = datasheet.drift_rule(summaries)
    assert (low, high) == (-718.0, -378.0)
    # the 29 K of fast_85c lies beyond 85 C and does not count
    assert nearest == (32.4, "slow_85c", "cooling")
    text = datasheet.drift_rule_text(summaries)
    assert "after 32 K of cooling at slow_85c" in text
    assert "moved by 30 K since the last lock" in text


def test_drift_rule_without_a_relock_in_range_or_with_garbled_drift():
    only_beyond = {"tt": summary(-479.0, (88.0, True), (70.0, True))}
    assert datasheet.drift_rule(only_beyond)[2] is None
    assert "No corner left the band" in datasheet.drift_rule_text(only_beyond)
    with pytest.raises(ValueError):
        datasheet.drift_rule({"tt": summary(float("nan"), (1.0, False), (1.0, False))})
    with pytest.raises(ValueError):
        datasheet.drift_rule({})


def test_drift_section_names_a_run_without_an_edge():
    text = "\n".join(datasheet.drift_section(CASES / "drift_run"))
    assert "| tt | 27 | 12 | 11.99 | 5.148 | 5.020 | 4.845 |" in text
    assert ("- slow_27c: figures edge_85_mhz are missing; its log ends with: "
            "edge_27_mhz = 5.069") in text


def test_drift_section_refuses_a_run_with_no_complete_corner(tmp_path):
    folder = tmp_path / "spec" / "drift" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("lock_temp_c = 27\ncode = 12\nedge_27_mhz = 5.0\n")
    with pytest.raises(ValueError, match="no drift run printed its edges"):
        datasheet.drift_section(tmp_path)


def test_drift_section_refuses_a_folder_without_drift_runs(tmp_path):
    with pytest.raises(ValueError):
        datasheet.drift_section(tmp_path)
