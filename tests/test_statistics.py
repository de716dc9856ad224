"""Statistics of a table (cornersigma/statistics.py) and the first-order sample check on a made-up inverter."""
import json

import numpy as np
import pytest

from cornersigma import hitting, statistics
from cornersigma.checks import first_order
from cornersigma.statistics import StatisticsError

from test_propagate import CORNER, VDD, fitted_inverter

# Unequal thresholds on the two edges, so that a swapped edge or level shows
UNEQUAL = {**CORNER, "header_fields": {**CORNER["header_fields"], "slew_derate": 0.5, "thresholds": {
    **CORNER["header_fields"]["thresholds"], "slew_lower_threshold_pct_fall": 30, "slew_upper_threshold_pct_fall": 70,
    "output_threshold_pct_fall": 45}}}
GRID = {"index_1": [0.05, 0.2, 0.6], "index_2": [0.001, 0.005, 0.02]}


def test_levels_follow_the_output_edge():
    assert statistics.levels(UNEQUAL, True) == pytest.approx([0.2 * VDD, 0.5 * VDD, 0.8 * VDD])
    assert statistics.levels(UNEQUAL, False) == pytest.approx([0.3 * VDD, 0.45 * VDD, 0.7 * VDD])


def test_point_figures_of_a_linear_edge():
    """A rising output V = s t + b.X: the delay is the 50% crossing less the input's, and the slew sigma
    is the norm of the difference of the two slew forms over the derate."""
    slope, b = 1.8 / 100e-12, np.array([0.01, 0.02, 0.0, 0.005])
    growth = np.array([0.0, 0.01, 0.02, 0.0]) / 100e-12
    times = np.linspace(0, 120e-12, 2401)
    mean = slope * times
    forms = b[None, :] + times[:, None] * growth[None, :]
    window = [(times, mean, forms)] * 3
    found = statistics.point_statistics(window, UNEQUAL, True, 10e-12)
    crossing = 0.5 * VDD / slope
    assert found["delay"] == pytest.approx(crossing - 10e-12, rel=1e-9)
    low, high = 0.2 * VDD / slope, 0.8 * VDD / slope
    difference = (-(b + high * growth) + (b + low * growth)) / slope
    assert found["slew_sigma"] == pytest.approx(np.linalg.norm(difference) / 0.5, rel=1e-6)
    assert found["transition"] == pytest.approx((high - low) / 0.5, rel=1e-9)
    linear = np.linalg.norm(b + crossing * growth) / slope
    assert found["sigma"] == pytest.approx(linear, rel=0.02)
    assert abs(found["mean_shift"]) < 0.05 * found["sigma"]


def test_table_of_a_made_up_inverter():
    tables, seconds = statistics.table_statistics(fitted_inverter(), CORNER, GRID, True, False)
    assert set(tables) == {"delay", "mean_shift", "sigma", "transition", "slew_sigma"}
    for table in tables.values():
        assert table.shape == (3, 3) and np.all(np.isfinite(table))
    assert np.all(tables["sigma"] > 0) and np.all(tables["slew_sigma"] > 0)
    assert np.all(np.diff(tables["delay"], axis=1) > 0)
    assert seconds > 0


def test_state_edges_of_each_arc_state():
    arcs = {"cell": "o21ai_2", "arcs": [
        {"related_pin": "A1", "side_states": [{"A2": 0, "B1": 1}], "output_edges": {"rise": "fall", "fall": "rise"}},
        {"related_pin": "B1", "side_states": [{"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}],
         "output_edges": {"rise": "fall", "fall": "rise"}}]}
    assert statistics.state_edges(arcs, "B1_A10_A21") == [(True, False), (False, True)]
    with pytest.raises(StatisticsError, match="no arc-state B1_A11"):
        statistics.state_edges(arcs, "B1_A11")


@pytest.mark.parametrize("text, message", [(None, "missing"), ("{", "not a fit summary"),
                                           ('{"models": []}', "names no fitted model"),
                                           ('{"models": [{"corner": "tt"}]}', "lacks")],
                         ids=["missing", "garbled", "empty", "entry_without_cell"])
def test_missing_or_garbled_fit_summary_fails(tmp_path, text, message):
    path = tmp_path / "fit_summary.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(StatisticsError, match=message):
        statistics.fitted_models(path)


def test_missing_fitted_model_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(statistics.variation, "VARIATION", tmp_path)
    with pytest.raises(StatisticsError, match="missing: fit the statistics sample first"):
        statistics.fitted_model("tt", "o21ai_2", "A1_A20_B11", ("a_29_47#",))


# First-order sample check

def window_of_the_inverter():
    windows, _ = statistics.solve_windows(fitted_inverter(), CORNER, [0.2], [0.005], True, False)
    return windows[0][1]


def test_sample_check_of_the_made_up_inverter_passes():
    row = first_order.judge(window_of_the_inverter(), 0.5 * VDD, False, draws=40_000)
    assert row["pass"] and abs(row["mean_miss"]) < 0.01 and abs(row["sigma_miss"]) < 0.01


@pytest.mark.parametrize("scale, passes", [(1.0085, True), (1.0115, False), (0.9915, True), (0.9885, False)])
def test_sample_check_just_inside_and_past_one_percent(monkeypatch, scale, passes):
    """The hitting sigma scaled past or short of the sample's by about 1%: the check must follow."""
    window = window_of_the_inverter()
    found = hitting.crossing_statistics(*window, 0.5 * VDD, False)
    sample_mean, sample_sigma = hitting.sample_first_crossing(*window, 0.5 * VDD, False, draws=20_000, seed=5)
    scaled = hitting.Crossing(found.time, found.rising, sample_mean, sample_sigma * scale, found.form)
    monkeypatch.setattr(hitting, "crossing_statistics", lambda *args, **kwargs: scaled)
    monkeypatch.setattr(hitting, "sample_first_crossing", lambda *args, **kwargs: (sample_mean, sample_sigma))
    assert first_order.judge(window, 0.5 * VDD, False)["pass"] is passes


def test_check_points_are_the_centre_and_the_smallest_load():
    assert first_order.check_points(GRID) == [(0.2, 0.005), (0.2, 0.001)]


def test_check_without_a_fit_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "build").mkdir()
    assert first_order.main() is False
    assert "first-order sample FAIL" in capsys.readouterr().out
