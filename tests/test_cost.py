import json

import pytest

from cornersigma import cost


def summary(commit="abc1234"):
    case = {"cell": "inv_8", "state": "A", "nodes": [], "kind": "single-node", "points": 216, "load_s": 10.0,
            "before_s": 80.0, "after_s": 20.0, "direct_s": 50.0, "solve_s": 5.0}
    nodes = {"cell": "o21ai_2", "state": "A1_A20_B11", "nodes": ["a_112_297#", "a_29_47#"], "kind": "two nodes",
             "points": 156, "load_s": 8.0, "before_s": 4000.0, "after_s": 40.0, "direct_s": 100.0, "solve_s": 60.0,
             "selftest_current": 1.5e-7, "selftest_capacitance": 0.0029}
    return {"corner": "tt_025C_1v80", "cores": "6", "commit": commit, "date": "2026-12-21", "before": "old/build",
            "before_commit": "9d8a47a", "cases": [case, nodes]}


def test_report_gives_both_ratios_and_the_self_test(tmp_path):
    source = tmp_path / "cost.json"
    source.write_text(json.dumps(summary()))
    text = (tmp_path / "cost.md").read_text() if cost.report(tmp_path / "cost.md", source) else ""
    # (20 + 5) / 50 and (80 + 5) / 50; (40 + 60) / 100 and (4000 + 60) / 100
    assert "| inv_8 A | single-node | 216 | 10.0 | 80.0 | 20.0 | 5.0 | 50.0 | 0.50 | 1.70 |" in text
    assert "| o21ai_2 A1_A20_B11 | two nodes | 156 | 8.0 | 4000.0 | 40.0 | 60.0 | 100.0 | 1.00 | 40.60 |" in text
    assert "| o21ai_2 A1_A20_B11 | 1.50e-07 | 0.29% |" in text
    assert "inv_8 A |" not in text.split("Largest miss")[1]
    assert "commit abc1234" in text and "-dirty" not in text


def test_report_says_when_the_tree_was_dirty(tmp_path):
    source = tmp_path / "cost.json"
    source.write_text(json.dumps(summary("abc1234-dirty")))
    cost.report(tmp_path / "cost.md", source)
    assert "held uncommitted changes" in (tmp_path / "cost.md").read_text()


def test_missing_or_garbled_summary_fails(tmp_path):
    with pytest.raises(cost.CostError, match="missing"):
        cost.report(tmp_path / "cost.md", tmp_path / "none.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text(json.dumps(summary())[:200])
    with pytest.raises(json.JSONDecodeError):
        cost.report(tmp_path / "cost.md", garbled)
    broken = summary()
    del broken["cases"][0]["direct_s"]
    garbled.write_text(json.dumps(broken))
    with pytest.raises(KeyError):
        cost.report(tmp_path / "cost.md", garbled)
