import datetime
import json

import numpy as np
import pytest

from cornersigma import build, corners as corners_module, pending, reports, variation
from cornersigma.checks import sensitivity

CORNER = "tt_025C_1v80"
INVERTER = {"inv_8": {"arcs": [{"related_pin": "A", "side_states": [{}], "whens": [""],
                                "output_edges": {"rise": "fall", "fall": "rise"}, "nodes": [{}]}]}}

# o21ai_2 A2 with A1 = 0 and B1 = 1 keeps one stack node on a rising output and two on a falling one
STACK = {"o21ai_2": {"arcs": [{
    "related_pin": "A2", "side_states": [{"A1": 0, "B1": 1}], "whens": ["!A1&B1"],
    "output_edges": {"rise": "fall", "fall": "rise"},
    "nodes": [{CORNER: {"rise": {"states": ["a_113_47#"], "swings": {"a_27_297#": 0.1, "a_113_47#": 0.8}},
                        "fall": {"states": ["a_113_47#", "a_27_297#"],
                                 "swings": {"a_27_297#": 0.6, "a_113_47#": 0.7}}}}]}]}}

# ps per sigma at the table centre, each under 4 ps, so the 0.2 ps floor is the bound
DIRECT = np.array([[-3.0], [1.6], [3.1], [2.4]])


@pytest.fixture
def stubbed(tmp_path, monkeypatch):
    """A build folder with one corner, inv_8's arcs, an empty pending list and a commit."""
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(variation, "VARIATION", tmp_path / "build" / "variation")
    monkeypatch.setattr(corners_module, "load", lambda path: {"corners": [{"name": CORNER}]})
    monkeypatch.setattr(build, "load_arcs", lambda *args: INVERTER)
    monkeypatch.setattr(pending, "read", lambda *args: [])
    monkeypatch.setattr(reports, "commit", lambda *args: "6964fde")
    return tmp_path


def write_fitted(cell, state, nodes, **tables):
    path = variation.fitted_path(CORNER, cell, state, nodes)
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savez(path, **tables)
    return path


def direct_edge(cell, state, output_rising, delay):
    part = {"cell": cell, "state": state, "input_rising": not output_rising, "output_rising": output_rising,
            "points": [[0.202, 0.0892, "centre"]]}
    return {"part": part, "delay": np.asarray(delay, dtype=float)}


def inverter_run(monkeypatch, model_rise, model_fall, direct_rise=DIRECT, direct_fall=DIRECT):
    """inv_8 A at one corner, both output edges, with the solver's sensitivities given per output edge."""
    write_fitted("inv_8", "A", [], cocm=np.zeros(3))
    direct = {(CORNER, "inv_8", "A", "fall"): direct_edge("inv_8", "A", True, direct_rise),
              (CORNER, "inv_8", "A", "rise"): direct_edge("inv_8", "A", False, direct_fall)}
    models = {True: np.asarray(model_rise, dtype=float), False: np.asarray(model_fall, dtype=float)}
    monkeypatch.setattr(variation, "direct_sensitivities", lambda *args: direct)
    monkeypatch.setattr(variation, "solver_sensitivities",
                        lambda fitted, corner, points, input_rising, output_rising: (models[output_rising], None))


def record():
    return json.loads((build.BUILD / "reports" / "sensitivity.json").read_text())


def test_a_sensitivity_just_past_five_percent_or_two_tenths_of_a_ps_fails():
    direct = np.array([1.0, -1.0, 10.0, -10.0])
    inside = direct + np.array([0.199, -0.199, 0.499, -0.499])
    outside = direct + np.array([0.201, -0.201, 0.501, -0.501])
    assert all(row["pass"] for row in sensitivity.judge(inside, direct))
    assert not any(row["pass"] for row in sensitivity.judge(outside, direct))
    assert [row["parameter"] for row in sensitivity.judge(inside, direct)] == list(variation.PARAMETERS)


def test_a_missing_or_garbled_sensitivity_fails():
    direct = np.array([1.0, -1.0, 10.0, -10.0])
    assert not sensitivity.judge(np.array([1.0, np.nan, 10.0, -10.0]), direct)[1]["pass"]
    with pytest.raises(ValueError):
        sensitivity.judge(direct[:3], direct[:3])


@pytest.mark.parametrize("manifest, words", [("[]\n", "no direct transients"), (None, "render the direct decks")])
def test_the_check_fails_without_direct_runs(stubbed, capsys, manifest, words):
    if manifest is not None:
        variation.VARIATION.mkdir(parents=True)
        variation.manifest_path("direct").write_text(manifest)
    assert not sensitivity.main()
    out = capsys.readouterr().out
    assert "sensitivity FAIL" in out and words in out


def test_equal_sensitivities_pass_and_the_record_names_the_run(stubbed, monkeypatch, capsys):
    inverter_run(monkeypatch, DIRECT, DIRECT)
    assert sensitivity.main()
    assert "sensitivity PASS: 2 arc-state edges" in capsys.readouterr().out
    written = record()
    assert written["commit"] == "6964fde" and written["date"] == datetime.date.today().isoformat()
    assert {row["output"]: row["nodes"] for row in written["rows"]} == {"rise": [], "fall": []}


@pytest.mark.parametrize("offset", [0.3, -0.3], ids=["model_above", "model_below"])
@pytest.mark.parametrize("index", range(4), ids=variation.PARAMETERS)
def test_one_parameter_0_3_ps_off_fails(stubbed, monkeypatch, capsys, index, offset):
    model = DIRECT.copy()
    model[index] += offset
    inverter_run(monkeypatch, model, DIRECT)
    assert not sensitivity.main()
    out = capsys.readouterr().out
    assert "sensitivity FAIL" in out and "PASS" not in out
    rise = next(row for row in record()["rows"] if row["output"] == "rise")
    assert [row["pass"] for row in rise["parameters"]] == [j != index for j in range(4)]


def test_a_direct_figure_0_3_ps_off_fails_on_the_other_edge(stubbed, monkeypatch):
    direct = DIRECT.copy()
    direct[2] += 0.3
    inverter_run(monkeypatch, DIRECT, DIRECT, direct_fall=direct)
    assert not sensitivity.main()


@pytest.mark.parametrize("fault", ["missing", "garbled", "unsolvable", "other corner", "no commit"])
def test_the_check_fails_when_the_fitted_model_cannot_be_solved(stubbed, monkeypatch, capsys, fault):
    inverter_run(monkeypatch, DIRECT, DIRECT)
    path = variation.fitted_path(CORNER, "inv_8", "A", [])
    if fault == "missing":
        path.unlink()
    elif fault == "garbled":
        path.write_bytes(b"PK\x03\x04 not a zip archive")
    elif fault == "unsolvable":
        def solver(*args):
            raise RuntimeError("Newton did not converge")
        monkeypatch.setattr(variation, "solver_sensitivities", solver)
    elif fault == "other corner":
        monkeypatch.setattr(corners_module, "load", lambda path: {"corners": [{"name": "ss_100C_1v60"}]})
    else:
        def no_commit(*args):
            raise reports.ReportError("no commit checked out in .")
        monkeypatch.setattr(reports, "commit", no_commit)
    assert not sensitivity.main()
    out = capsys.readouterr().out
    assert "sensitivity FAIL" in out and "PASS" not in out


def test_each_output_edge_gets_its_own_state_nodes_and_fitted_file(stubbed):
    rise = write_fitted("o21ai_2", "A2_A10_B11", ["a_113_47#"], marker=np.array(1.0))
    fall = write_fitted("o21ai_2", "A2_A10_B11", ["a_27_297#", "a_113_47#"], marker=np.array(2.0))
    assert rise != fall
    fitted, nodes = sensitivity.fitted_for(STACK, CORNER, "o21ai_2", "A2_A10_B11", True)
    assert (nodes, float(fitted["marker"])) == (["a_113_47#"], 1.0)
    fitted, nodes = sensitivity.fitted_for(STACK, CORNER, "o21ai_2", "A2_A10_B11", False)
    assert (nodes, float(fitted["marker"])) == (["a_27_297#", "a_113_47#"], 2.0)


def test_the_check_solves_each_output_edge_with_its_own_nodes(stubbed, monkeypatch):
    monkeypatch.setattr(build, "load_arcs", lambda *args: STACK)
    write_fitted("o21ai_2", "A2_A10_B11", ["a_113_47#"], marker=np.array(1.0))
    write_fitted("o21ai_2", "A2_A10_B11", ["a_27_297#", "a_113_47#"], marker=np.array(2.0))
    direct = {(CORNER, "o21ai_2", "A2_A10_B11", "fall"): direct_edge("o21ai_2", "A2_A10_B11", True, DIRECT),
              (CORNER, "o21ai_2", "A2_A10_B11", "rise"): direct_edge("o21ai_2", "A2_A10_B11", False, 2 * DIRECT)}
    monkeypatch.setattr(variation, "direct_sensitivities", lambda *args: direct)
    monkeypatch.setattr(variation, "solver_sensitivities", lambda fitted, *args: (fitted["marker"] * DIRECT, None))
    assert sensitivity.main()
    assert {row["output"]: row["nodes"] for row in record()["rows"]} == {
        "rise": ["a_113_47#"], "fall": ["a_27_297#", "a_113_47#"]}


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


def listing(*rows):
    return lambda *args: [{"key": f"cornersigma-variation:{key}", "reason": "miss"} for key in rows]


def test_a_listed_miss_leaves_the_check_passing(stubbed, monkeypatch, capsys):
    monkeypatch.setattr(pending, "read", listing(f"inv_8/{CORNER}/A/rise"))
    inverter_run(monkeypatch, DIRECT + 0.3, DIRECT)
    assert sensitivity.main()
    out = capsys.readouterr().out
    assert "miss, listed in signoff/pending" in out and "sensitivity PASS" in out
    assert {row["output"]: row["listed"] for row in record()["rows"]} == {"rise": True, "fall": False}


def test_a_listed_edge_that_passes_fails_the_check(stubbed, monkeypatch, capsys):
    monkeypatch.setattr(pending, "read", listing(f"inv_8/{CORNER}/A/rise"))
    inverter_run(monkeypatch, DIRECT, DIRECT)
    assert not sensitivity.main()
    assert "passes, but signoff/pending lists it" in capsys.readouterr().out


def test_a_row_listing_the_other_edge_does_not_excuse_a_miss(stubbed, monkeypatch):
    monkeypatch.setattr(pending, "read", listing(f"inv_8/{CORNER}/A/fall"))
    inverter_run(monkeypatch, DIRECT + 0.3, DIRECT + 0.3)
    assert not sensitivity.main()


def test_a_garbled_variation_row_fails_the_check(stubbed, monkeypatch, capsys):
    monkeypatch.setattr(pending, "read", listing(f"inv_8/{CORNER}/A"))
    inverter_run(monkeypatch, DIRECT, DIRECT)
    assert not sensitivity.main()
    assert "is not cornersigma-variation:CELL/CORNER/STATE/EDGE" in capsys.readouterr().out


def test_variation_rows_of_the_pending_list():
    from cornersigma import pending
    rows = [{"key": "cornersigma-variation:inv_8/ff_100C_1v20/A/rise", "reason": "miss"},
            {"key": "brief:check:sigma", "reason": "not built"}]
    assert pending.listed_variation(rows) == {("inv_8", "ff_100C_1v20", "A", "rise")}
    with pytest.raises(pending.PendingError):
        pending.listed_variation([{"key": "cornersigma-variation:inv_8/ff_100C_1v20/A", "reason": "x"}])
