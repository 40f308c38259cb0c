import math
from pathlib import Path

import numpy as np
import pytest

from faiqua import synthesis, tracking, tuning

CASES = Path(__file__).parent / "cases"

# review figures at code 12, tt: edge in MHz at -40, 27 and 85 C
REVIEW_EDGES = {-40: 5.218, 27: 5.079, 85: 4.900}


# EDGE AT A FIXED CODE

def prototype_response(edge_hz):
    freq = np.logspace(4, math.log10(30e6), 4000)
    sections = synthesis.prototype_sections(edge_hz=edge_hz)
    return freq, synthesis.ideal_response(freq, sections, (2, 1, 1))


@pytest.mark.parametrize("edge_hz", [3.5e6, 8.0e6])
def test_fixed_code_edge_follows_the_replica(edge_hz):
    replica_hz = tuning.target_frequency() * edge_hz / 5e6
    freq, h = prototype_response(edge_hz)
    figures = tracking.fixed_code_figures(freq, h, replica_hz, 16)
    assert figures["edge_mhz"] == pytest.approx(edge_hz / 1e6, rel=3e-3)
    assert figures["edge_per_replica"] == pytest.approx(5e6 / tuning.target_frequency(), rel=3e-3)
    assert figures["ripple_scaled_db"] == pytest.approx(0.1, abs=0.02)
    assert figures["code"] == 16


def test_ripple_to_fixed_limit_holds_the_roll_off_of_a_low_edge():
    freq, h = prototype_response(3.5e6)
    figures = tracking.fixed_code_figures(freq, h, tuning.target_frequency() * 0.7, 31)
    assert figures["ripple_db"] > 10


@pytest.mark.parametrize("replica_hz", [0.0, -5e6, float("nan"), 1e6, 12e6])
def test_replica_out_of_reach_fails(replica_hz):
    with pytest.raises(ValueError):
        tracking.edge_scale(replica_hz)


def test_code_read_as_signoff_passes_it():
    assert tracking.code_from_env({"SIGNOFF_CODE": "16.0"}) == 16
    assert tracking.code_from_env({"SIGNOFF_CODE": "0"}) == 0


@pytest.mark.parametrize("environ", [{}, {"SIGNOFF_CODE": "sixteen"}, {"SIGNOFF_CODE": "16.5"},
                                     {"SIGNOFF_CODE": "32"}, {"SIGNOFF_CODE": "-1"}])
def test_bad_code_fails(environ):
    with pytest.raises(ValueError):
        tracking.code_from_env(environ)


# DRIFT AFTER LOCK

@pytest.mark.parametrize("slope", [-2500.0, 1800.0])
def test_fit_returns_a_known_slope(slope):
    temps = [-40, 27, 85]
    edges = [5e6 + slope * (temp - 27) for temp in temps]
    fitted, intercept = tracking.drift_fit(temps, edges)
    assert fitted == pytest.approx(slope)
    assert intercept == pytest.approx(5e6 - 27 * slope)


@pytest.mark.parametrize("temps, edges", [
    ([27, 27], [5e6, 5.1e6]),
    ([-40, 27, 85], [5e6, float("nan"), 4.9e6]),
    ([-40, 27], [5e6, 5.1e6, 5.2e6]),
    ([-40, 27], [5e6, -5e6]),
])
def test_fit_refuses_bad_input(temps, edges):
    with pytest.raises(ValueError):
        tracking.drift_fit(temps, edges)


def test_relock_with_an_edge_that_falls_on_warming():
    warming, cooling = tracking.relock_kelvin(5.05e6, -2500.0)
    assert warming == pytest.approx(100.0)     # down to 4.8 MHz
    assert cooling == pytest.approx(60.0)      # up to 5.2 MHz


def test_relock_with_an_edge_that_rises_on_warming():
    warming, cooling = tracking.relock_kelvin(5.05e6, 2500.0)
    assert warming == pytest.approx(60.0)
    assert cooling == pytest.approx(100.0)


def test_relock_outside_the_band_is_at_once_and_a_flat_edge_never():
    assert tracking.relock_kelvin(5.25e6, -2500.0) == (0.0, 0.0)
    assert tracking.relock_kelvin(5.0e6, 0.0) == (math.inf, math.inf)


def test_relock_refuses_a_garbled_edge():
    with pytest.raises(ValueError):
        tracking.relock_kelvin(float("nan"), -2500.0)


def review_figures(**changes):
    figures = {"lock_temp_c": 27.0, "code": 12.0}
    figures |= {tracking.temp_name(temp): edge for temp, edge in REVIEW_EDGES.items()}
    return figures | changes


def test_drift_of_the_review_figures():
    summary = tracking.drift_summary(review_figures())
    slope = np.polyfit(list(REVIEW_EDGES), list(REVIEW_EDGES.values()), 1)[0]
    assert summary["drift_ppm_per_k"] == pytest.approx(slope / 5.079 * 1e6)
    assert -560 < summary["drift_ppm_per_k"] < -480
    # 5.218 MHz at -40 C is outside, 4.900 MHz at 85 C inside
    assert summary["relock_cooling"] == (pytest.approx(67 * 0.121 / 0.139), False)
    assert summary["relock_warming"][1] is True
    assert summary["relock_warming"][0] == pytest.approx(58 + 0.1 / (0.179 / 58))


@pytest.mark.parametrize("sign", [1, -1])
def test_relock_from_points_on_a_straight_edge_matches_the_line(sign):
    temps = [-40, 27, 85]
    edges = [5.05e6 + sign * 2500.0 * (temp - 27) for temp in temps]
    (warming, warming_beyond), (cooling, cooling_beyond) = tracking.relock_from_points(temps, edges, 27)
    assert (warming, cooling) == pytest.approx(tracking.relock_kelvin(5.05e6, sign * 2500.0))
    assert (warming, cooling) == pytest.approx((60, 100) if sign > 0 else (100, 60))
    assert warming_beyond == (warming > 58)
    assert cooling_beyond == (cooling > 67)


def test_relock_from_points_follows_a_bend():
    # 4.75 MHz at 85 C: steeper when hot, so warming leaves at 4.8 MHz after 46.4 K
    warming, cooling = tracking.relock_from_points([85, -40, 27], [4.75e6, 5.1e6, 5.0e6], 27)
    assert warming == (pytest.approx(58 * 0.2 / 0.25), False)
    assert cooling == (pytest.approx(67 + 67), True)


def test_relock_from_a_cold_lock():
    # inside at every point: warming goes on past 85 C along the last segment
    warming, cooling = tracking.relock_from_points([-40, 27, 85], [5.08e6, 4.93e6, 4.83e6], -40)
    assert warming == (pytest.approx(125 + 58 * 0.03 / 0.1), True)
    assert cooling == (pytest.approx(67 * 0.12 / 0.15), True)


def test_relock_from_a_hot_lock():
    warming, cooling = tracking.relock_from_points([-40, 27, 85], [5.3e6, 5.1e6, 5.0e6], 85)
    assert warming == (pytest.approx(58 * 0.2 / 0.1), True)
    assert cooling == (pytest.approx(58 + 67 * 0.1 / 0.2), False)


def test_relock_from_points_refuses_bad_input():
    with pytest.raises(ValueError):
        tracking.relock_from_points([-40, 27, 85], [5.1e6, 5.0e6, 4.9e6], 50)
    with pytest.raises(ValueError):
        tracking.relock_from_points([-40, 27, 27], [5.1e6, 5.0e6, 4.9e6], 27)
    with pytest.raises(ValueError):
        tracking.relock_from_points([-40, 27, 85], [5.1e6, float("nan"), 4.9e6], 27)


def test_drift_with_a_missing_edge_fails():
    figures = review_figures()
    del figures["edge_85_mhz"]
    with pytest.raises(ValueError, match="edge_85_mhz"):
        tracking.drift_summary(figures)


def test_lock_where_no_edge_was_read_fails():
    with pytest.raises(ValueError):
        tracking.drift_summary(review_figures(lock_temp_c=50.0))


def test_temperature_names():
    assert [tracking.temp_name(temp) for temp in (-40, 27, 85)] == [
        "edge_m40_mhz", "edge_27_mhz", "edge_85_mhz"]


# RUN FOLDERS AND DOCUMENT

def test_points_read_with_their_corners():
    points = tracking.bench_points(CASES / "tracking_run", "tracking")
    assert [corner for corner, _ in points] == ["tt", "tt_rc_low"]
    assert points[1][1]["edge_per_replica"] == pytest.approx(0.9547)


def test_whole_plan_read_is_complete():
    points = tracking.bench_points(CASES / "tracking_run", "tracking")
    assert tracking.incomplete_runs("tracking", points, ["tt", "tt_rc_low"]) == [
        "tt at code 16 did not run", "tt at code 31 did not run", "tt_rc_low at code 0 did not run",
        "tt_rc_low at code 16 did not run"]


def test_garbled_run_is_incomplete():
    points = tracking.bench_points(CASES / "tracking_run_garbled", "tracking")
    gaps = tracking.incomplete_runs("tracking", points, ["tt"])
    assert gaps[0].startswith("tt lacks code, replica_mhz")
    assert "| missing | missing |" in tracking.tracking_table(points, ["tt"])


def test_drift_run_without_an_edge_is_incomplete():
    figures = review_figures(needed_code=12.4)
    assert tracking.incomplete_runs("drift", [("tt", figures)], ["tt"]) == []
    del figures["edge_27_mhz"]
    assert tracking.incomplete_runs("drift", [("tt", figures)], ["tt", "slow_27c"]) == [
        "tt at code 12 lacks edge_27_mhz", "slow_27c did not run"]


@pytest.mark.parametrize("where, corner", [("tt", "tt"), ("tt_code_16.0", "tt"),
                                           ("tt_rc_high_code_31.0", "tt_rc_high"),
                                           ("slow_27c", "slow_27c")])
def test_corner_of_run_folder(where, corner):
    assert tracking.corner_of(where) == corner


def test_spread_over_codes_and_corners():
    points = [("tt", {"code": 0.0, "edge_per_replica": 1.0}),
              ("tt", {"code": 31.0, "edge_per_replica": 0.9}),
              ("tt_rc_low", {"code": 0.0, "edge_per_replica": 1.02})]
    assert tracking.ratio_spread(points, "corner") == {"tt": pytest.approx(0.1 / 0.95 * 100)}
    assert tracking.ratio_spread(points, "code") == {"0": pytest.approx(0.02 / 1.01 * 100)}


def test_drift_table_names_a_corner_that_lacks_an_edge():
    figures = review_figures()
    del figures["edge_m40_mhz"]
    table = tracking.drift_table([("tt", figures)], ["tt"])
    assert "edge_m40_mhz" in table
    assert "| missing |" in table


def test_new_label_is_appended_after_the_earlier_runs():
    text = tracking.merge_runs((CASES / "tracking_before.md").read_text(), "# Title\n\nNew intro.",
                               "mended", "Third run's table.")
    assert text.startswith("# Title\n\nNew intro.\n")
    assert "An older introduction" not in text
    order = [text.index(f"## Run {label}") for label in ("before", "after", "mended")]
    assert order == sorted(order)
    assert "First run's table." in text and "Third run's table." in text


def test_same_label_replaces_only_its_own_run():
    text = tracking.merge_runs((CASES / "tracking_before.md").read_text(), "# Title",
                               "before", "Rerun table.")
    assert "First run's table." not in text
    assert text.index("## Run before") < text.index("## Run after")
    assert "Second run's table." in text


def test_record_without_its_log_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(tracking, "ROOT", tmp_path)
    with pytest.raises(ValueError):
        tracking.run("drift", 1, tmp_path / "drift.md", "before", rerun=False)


def test_record_from_a_log_without_its_commit_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(tracking, "ROOT", tmp_path)
    (tmp_path / "build" / "records").mkdir(parents=True)
    (tmp_path / "build" / "records" / "drift.log").write_text("signoff output\n\nexit 0\n")
    with pytest.raises(ValueError, match="commit"):
        tracking.run("drift", 1, tmp_path / "drift.md", "before", rerun=False)


def test_partial_run_is_written_and_fails(tmp_path, monkeypatch):
    import shutil

    monkeypatch.setattr(tracking, "ROOT", tmp_path)
    monkeypatch.setattr(tracking, "drawn_netlists", lambda: ["faiqua_opamp", "faiqua_capbank"])
    shutil.copytree(CASES / "tracking_run", tmp_path / "build" / "records" / "tracking")
    (tmp_path / "build" / "records" / "tracking.log").write_text(
        "source commit 1234567, circuit of commit 7654321 (spice/ and layout/)\nexit 0\n")
    doc = tmp_path / "tracking.md"
    doc.write_text((CASES / "tracking_before.md").read_text())
    assert tracking.run("tracking", 1, doc, "after", rerun=False) == 1
    text = doc.read_text()
    assert "on commit 1234567, circuit of commit 7654321" in text
    assert ("faiqua_opamp and faiqua_capbank are simulated as their extracted layouts (make extracted, "
            "fingers merged), faiqua_bias and faiqua_comparator as their schematics.") in text
    assert "| tt_rc_low | 31 | 4.971 | 4.746 | 0.9547 |" in text
    assert "- tt at code 16 did not run" in text
    assert "First run's table." in text and "Second run's table." not in text


def test_cells_are_listed_in_prose():
    assert tracking.listed(["faiqua_bias"]) == "faiqua_bias"
    assert tracking.listed(["faiqua_opamp", "faiqua_bias"]) == "faiqua_opamp and faiqua_bias"
    assert tracking.listed(["a", "b", "c"]) == "a, b and c"
