import numpy as np
import pytest

from cornersigma import variation
from cornersigma.checks import sensitivity


def test_a_sensitivity_just_past_five_percent_or_two_tenths_of_a_ps_fails():
    direct = np.array([1.0, -1.0, 10.0, -10.0])
    inside = direct + np.array([0.199, -0.199, 0.499, -0.499])
    outside = direct + np.array([0.201, -0.201, 0.501, -0.501])
    assert all(row["pass"] for row in sensitivity.judge(inside, direct))
    assert not any(row["pass"] for row in sensitivity.judge(outside, direct))
    assert [row["parameter"] for row in sensitivity.judge(inside, direct)] == list(variation.PARAMETERS)


def test_the_check_fails_without_direct_runs(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert not sensitivity.main()
    assert "sensitivity FAIL" in capsys.readouterr().out


def test_the_check_fails_without_a_fitted_model(tmp_path, monkeypatch):
    monkeypatch.setattr(variation, "VARIATION", tmp_path)
    arcs = {"inv_8": {"arcs": [{"related_pin": "A", "side_states": [{}], "whens": [""],
                                "output_edges": {"rise": "fall", "fall": "rise"}, "nodes": [{}]}]}}
    with pytest.raises(variation.VariationError, match="missing"):
        sensitivity.fitted_for(arcs, "tt_025C_1v80", "inv_8", "A", True)
    with pytest.raises(variation.VariationError, match="no arc-state"):
        sensitivity.fitted_for(arcs, "tt_025C_1v80", "inv_8", "B", True)


def test_settings_that_hold_different_arc_states_fail():
    row = {"corner": "tt", "cell": "inv_8", "state": "A", "output": "rise", "points": [(0.1, 0.01)],
           "delay": [[1.0]] * 4, "transition": [[1.0]] * 4}
    with pytest.raises(variation.VariationError, match="reference holds no"):
        variation.compare_settings([row], [{**row, "output": "fall"}])
    with pytest.raises(variation.VariationError, match="different arc-states"):
        variation.compare_settings([row], [row, {**row, "output": "fall"}])


def test_an_unfinished_sample_run_is_not_parsed(tmp_path):
    (tmp_path / "deck.sp").write_text("* deck\n")
    with pytest.raises(variation.VariationError, match="not finished"):
        variation.sample_tables(tmp_path)


def test_the_statistics_sample_names_cells_states_and_corners():
    assert variation.parse_items(["inv_8", "o21ai_2:A2_A10_B11@tt_025C_1v80", "buf_1@ff_100C_1v20"]) == [
        ("inv_8", None, None), ("o21ai_2", "A2_A10_B11", "tt_025C_1v80"), ("buf_1", None, "ff_100C_1v20")]
    with pytest.raises(variation.VariationError):
        variation.parse_items([":A@tt"])


def test_cost_needs_a_core_per_model(tmp_path, monkeypatch):
    monkeypatch.setattr(variation, "selected_models", lambda data, arcs, items: {"tt": [{}, {}]})
    monkeypatch.setattr(variation.corners_module, "load", lambda path: {"corners": [{"name": "tt"}]})
    monkeypatch.setattr(variation.build, "load_arcs", lambda: {})
    with pytest.raises(variation.VariationError, match="2 models to time and 1 cores"):
        variation.do_cost(["inv_8"], ["3"])


def test_a_listed_miss_passes_and_a_listed_pass_fails():
    assert sensitivity.verdict(True, False) == (True, "")
    assert sensitivity.verdict(False, False)[0] is False
    assert sensitivity.verdict(False, True)[0] is True
    assert sensitivity.verdict(True, True)[0] is False


def test_variation_rows_of_the_pending_list():
    from cornersigma import pending
    rows = [{"key": "cornersigma-variation:inv_8/ff_100C_1v20/A/rise", "reason": "miss"},
            {"key": "brief:check:sigma", "reason": "not built"}]
    assert pending.listed_variation(rows) == {("inv_8", "ff_100C_1v20", "A", "rise")}
    with pytest.raises(pending.PendingError):
        pending.listed_variation([{"key": "cornersigma-variation:inv_8/ff_100C_1v20/A", "reason": "x"}])
