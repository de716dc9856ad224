import json

import pytest

from cornersigma import cost


def summary(commit="abc1234"):
    case = {"cell": "inv_8", "state": "A", "nodes": [], "kind": "single-node", "points": 216, "load_s": 10.0,
            "deck_s": 20.0, "direct_s": 50.0, "solve_s": 5.0}
    nodes = {"cell": "o21ai_2", "state": "A1_A20_B11", "nodes": ["a_112_297#", "a_29_47#"], "kind": "two nodes",
             "points": 156, "load_s": 8.0, "deck_s": 40.0, "direct_s": 100.0, "solve_s": 20.0,
             "solve_assembled_s": 80.0, "difference_ps": [1e-12, 2e-12],
             "selftest_current": 1.5e-7, "selftest_capacitance": 0.0029}
    return {"corner": "tt_025C_1v80", "cores": "6", "commit": commit, "date": "2026-12-21", "cases": [case, nodes]}


def comparison(commit="abc1234", delays=(3e-12, 1e-12)):
    rows = [{"corner": "tt_025C_1v80", "cell": "o21ai_2", "state": state, "nodes": ["a_29_47#"], "kind": "one node",
             "points": 156, "part_s": 10.0, "assembled_s": 15.0, "delay_ps": delay, "transition_ps": 5e-13}
            for state, delay in zip(("A2_A10_B11", "B1_A11_A20"), delays)]
    return {"commit": commit, "date": "2026-12-21", "rows": rows}


def write(tmp_path, data=None, paths=None):
    source, paths_source = tmp_path / "cost.json", tmp_path / "solve_paths.json"
    source.write_text(json.dumps(data or summary()))
    paths_source.write_text(json.dumps(paths or comparison()))
    cost.report(tmp_path / "cost.md", source, paths_source)
    return (tmp_path / "cost.md").read_text()


def test_report_gives_both_solve_paths_and_the_self_test(tmp_path):
    text = write(tmp_path)
    # (20 + 5) / 50; (40 + 20) / 100 and (40 + 80) / 100
    assert "| inv_8 A | single-node | 216 | 10.0 | 20.0 | 5.0 |  | 50.0 | 0.50 |  |" in text
    assert "| o21ai_2 A1_A20_B11 | two nodes | 156 | 8.0 | 40.0 | 20.0 | 80.0 | 100.0 | 0.60 | 1.20 |" in text
    assert "| o21ai_2 A1_A20_B11 | 1.50e-07 | 0.29% |" in text
    assert "inv_8 A |" not in text.split("Largest miss")[1]
    assert "commit abc1234" in text and "-dirty" not in text


@pytest.mark.parametrize("delays", [(3e-12, 1e-12), (1e-12, 3e-12)])
def test_report_names_the_largest_difference_in_either_order(tmp_path, delays):
    text = write(tmp_path, paths=comparison(delays=delays))
    assert "agree within 3.0e-12 ps" in text
    assert "| tt_025C_1v80 | o21ai_2 A2_A10_B11 | one node | 156 | 10.0 | 15.0 | 1.50 |" in text


def test_report_says_when_the_tree_was_dirty(tmp_path):
    assert "held uncommitted changes" in write(tmp_path, paths=comparison("abc1234-dirty"))


def test_missing_or_garbled_summary_fails(tmp_path):
    with pytest.raises(cost.CostError, match="missing"):
        cost.report(tmp_path / "cost.md", tmp_path / "none.json", tmp_path / "none.json")
    paths = tmp_path / "solve_paths.json"
    paths.write_text(json.dumps(comparison()))
    garbled = tmp_path / "garbled.json"
    garbled.write_text(json.dumps(summary())[:200])
    with pytest.raises(json.JSONDecodeError):
        cost.report(tmp_path / "cost.md", garbled, paths)
    broken = summary()
    del broken["cases"][0]["direct_s"]
    garbled.write_text(json.dumps(broken))
    with pytest.raises(KeyError):
        cost.report(tmp_path / "cost.md", garbled, paths)


def test_kind_names_every_node_count():
    assert [cost.kind(["x"] * n) for n in range(4)] == ["single-node", "one node", "two nodes", "3 nodes"]


def test_state_job_takes_the_arc_states_own_edges(monkeypatch):
    buffer = {"state": "A", "edges": [("rise", "rise"), ("fall", "fall")]}
    monkeypatch.setattr(cost.build, "nldm_jobs", lambda *args: [buffer, {"state": "B", "edges": []}])
    assert cost.state_job(None, "buf_1", None, None, "A")["edges"] == [("rise", "rise"), ("fall", "fall")]


@pytest.mark.parametrize("jobs", [[], [{"state": "A", "edges": [("rise", "fall")]}],
                                  [{"state": "A", "edges": [("rise", "fall"), ("fall", "rise")]}] * 2])
def test_state_job_without_one_job_of_both_edges_fails(monkeypatch, jobs):
    monkeypatch.setattr(cost.build, "nldm_jobs", lambda *args: jobs)
    with pytest.raises(cost.CostError):
        cost.state_job(None, "o21ai_2", None, None, "A")
