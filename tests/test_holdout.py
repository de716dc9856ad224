import json
import re
from pathlib import Path

import numpy as np
import pytest

from cornersigma.checks import holdout
from cornersigma.limits import LimitsError, arc_bound
from cornersigma.nldm import lookup
from cornersigma.waveform import WaveformError, measure_edge

THRESHOLDS = {f"{kind}_pct_{edge}": value
              for kind, value in [("input_threshold", 50), ("output_threshold", 50),
                                  ("slew_lower_threshold", 20), ("slew_upper_threshold", 80)]
              for edge in ("rise", "fall")}


def row(table, spice):
    return {"table": table, "spice": spice}


def verdicts(rows):
    judged, worst = holdout.judge(rows, 5.0, 2.0)
    return [r["pass"] for r in judged], worst


def test_just_past_five_percent_fails():
    passes, _ = verdicts([row(1.0499, 1.0), row(1.0501, 1.0), row(0.9501, 1.0), row(0.9499, 1.0)])
    assert passes == [True, False, True, False]


def test_just_past_two_picoseconds_fails():
    passes, _ = verdicts([row(0.01199, 0.010), row(0.01201, 0.010), row(0.00801, 0.010), row(0.00799, 0.010)])
    assert passes == [True, False, True, False]


def test_worst_is_found_in_either_order():
    small, large = row(1.03, 1.0), row(0.013, 0.010)
    for rows in ([dict(small), dict(large)], [dict(large), dict(small)]):
        _, worst = verdicts(rows)
        assert worst["spice"] == 0.010
    for rows in ([row(1.01, 1.0), row(1.04, 1.0)], [row(1.04, 1.0), row(1.01, 1.0)]):
        _, worst = verdicts(rows)
        assert worst["table"] == 1.04


@pytest.mark.parametrize("spice", [0.05, 1.2, -0.01], ids=["fast_edge", "slow_edge", "negative_delay"])
def test_a_table_one_picosecond_slow_is_a_positive_error(spice):
    [slow], _ = holdout.judge([row(spice + 0.001, spice)], 5.0, 2.0)
    assert slow["error_ps"] == pytest.approx(1.0)
    assert slow["error_pct"] == pytest.approx(0.1 / abs(spice)) and slow["error_pct"] > 0

    [fast], _ = holdout.judge([row(spice - 0.001, spice)], 5.0, 2.0)
    assert fast["error_ps"] == pytest.approx(-1.0)
    assert fast["error_pct"] == pytest.approx(-0.1 / abs(spice)) and fast["error_pct"] < 0


@pytest.mark.parametrize("slow_ps, fast_ps", [(1.0, -1.5), (1.5, -1.0)])
def test_worst_is_the_largest_error_of_either_sign(slow_ps, fast_ps):
    slow, fast = row(0.050 + slow_ps / 1000, 0.050), row(0.050 + fast_ps / 1000, 0.050)
    largest = max(slow_ps, fast_ps, key=abs)
    for rows in ([dict(slow), dict(fast)], [dict(fast), dict(slow)]):
        passes, worst = verdicts(rows)
        assert passes == [True, True]
        assert worst["error_ps"] == pytest.approx(largest)


def test_nothing_to_judge_fails():
    with pytest.raises(holdout.HoldoutError, match="nothing"):
        holdout.judge([], 5.0, 2.0)


def test_points_cover_every_interval():
    grid = {"index_1": [0.01, 0.1, 1.5], "index_2": [0.001, 0.01, 0.5, 1.0]}
    points = holdout.holdout_points(grid)
    between = [(s, l) for s, l, kind in points if kind == "between"]
    assert len(points) == 12 + 6 and len(between) == 6
    assert (0.8, 0.75) in [(pytest.approx(s), pytest.approx(l)) for s, l in between]


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(OSError):
        holdout.liberty_groups(tmp_path / "none.lib", "sky130_fd_sc_hd__inv_8", "A", "negative_unate")


def test_garbled_liberty_fails(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text('library (x) {\n cell ("c") {\n  pin ("Y") {\n   direction : "output"\n')
    with pytest.raises(holdout.HoldoutError, match="unreadable Liberty"):
        holdout.liberty_groups(path, "c", "A", "negative_unate")


def test_liberty_without_default_group_fails(tmp_path):
    path = tmp_path / "conditional.lib"
    path.write_text('library (x) {\n cell ("c") {\n  pin ("Y") {\n   direction : "output";\n'
                    '   timing () {\n    related_pin : "A";\n    timing_sense : "negative_unate";\n'
                    '    when : "B";\n   }\n  }\n }\n}\n')
    with pytest.raises(holdout.HoldoutError, match="no default timing group"):
        holdout.liberty_groups(path, "c", "A", "negative_unate")


def test_limits_missing_or_incomplete_fail(tmp_path):
    with pytest.raises(LimitsError, match="missing"):
        arc_bound(tmp_path / "none.toml")
    partial = tmp_path / "partial.toml"
    partial.write_text("[limits]\narc_error_pct = 5\n")
    with pytest.raises(LimitsError, match="arc_error_ps"):
        arc_bound(partial)
    assert arc_bound() == (5.0, 2.0)


def test_measure_edge_by_thresholds():
    time = np.linspace(0, 100e-12, 1001)
    vin = np.clip((time - 10e-12) / 20e-12, 0, 1) * 1.8
    vout = 1.8 - np.clip((time - 30e-12) / 40e-12, 0, 1) * 1.8
    delay, transition = measure_edge(time, vin, vout, 1.8, THRESHOLDS, True, False, 1.0)
    assert delay == pytest.approx(50e-12 - 20e-12)
    assert transition == pytest.approx(0.6 * 40e-12)
    _, derated = measure_edge(time, vin, vout, 1.8, THRESHOLDS, True, False, 0.5)
    assert derated == pytest.approx(2 * transition)


def test_edge_that_never_switches_fails():
    time = np.linspace(0, 100e-12, 101)
    vin = np.clip((time - 10e-12) / 20e-12, 0, 1) * 1.8
    with pytest.raises(WaveformError, match="output never crosses"):
        measure_edge(time, vin, np.full(time.size, 1.8), 1.8, THRESHOLDS, True, False, 1.0)


def test_transient_runs_past_a_slow_input(tmp_path):
    # At 1.5 ns and 0.5 fF the output is 90% of the way before the input reaches 50%,
    # so the run must not end on the output alone.
    from cornersigma import build, corners, csm
    data = corners.build(["inv_8"], tmp_path / "corners.json")
    corner = data["corners"][0]
    cell = corner["cells"]["inv_8"]
    state = {"pin": "A", "side": {}}
    text, meta = holdout.render(corner, cell, data["kit"], state, True, False, [(1.5, 0.0005, "grid")])
    folder = csm.stage(text, meta, tmp_path / "runs")
    build.spice.run(folder)
    [result] = holdout.parse(folder, corner, False)
    assert -0.2 < result["delay"] < 0.0
    assert result["transition"] > 0.05


def test_listed_class_verdicts():
    assert holdout.judge_class(False, True) == ("pass", True)
    assert holdout.judge_class(False, False) == ("FAIL", False)
    assert holdout.judge_class(True, False) == ("listed miss", True)
    assert holdout.judge_class(True, True)[1] is False


def test_no_job_fails(monkeypatch):
    monkeypatch.setattr(holdout, "plan", lambda sampled=(), cells=None: [])
    with pytest.raises(holdout.HoldoutError, match="no holdout job"):
        holdout.main(workers=1)


# Side states and their groups

GRID = {"template": "del_1_2_2", "index_1": [0.1, 0.2], "index_2": [0.01, 0.02]}
ARC = {"related_pin": "B1", "timing_sense": "negative_unate"}


def state_tables(delay, transition):
    delay, transition = np.asarray(delay, dtype=float), np.asarray(transition, dtype=float)
    return {"cell_fall": delay, "fall_transition": transition,
            "cell_rise": 2 * delay, "rise_transition": 2 * transition}


# One state is slower in delay, the other has the larger transition
SLOW = state_tables([[0.30, 0.40], [0.35, 0.45]], [[0.10, 0.20], [0.15, 0.25]])
SHARP = state_tables([[0.20, 0.30], [0.25, 0.35]], [[0.50, 0.60], [0.55, 0.65]])


def written(tmp_path, order):
    from cornersigma import liberty
    by_state = {when: {name: table.tolist() for name, table in tables.items()} for when, tables in order}
    view = {"name": "c", "area": 1.0, "cell_footprint": None, "pg_pins": []}
    output = {"name": "Y", "function": "!(B1&(A1|A2))", "timing": liberty.timing_groups(ARC, by_state, GRID)}
    lib = tmp_path / "c.lib"
    lib.write_text("library (x) {\n" + liberty.cell(view, [], [output]) + "}\n")
    nldm = tmp_path / "c.json"
    nldm.write_text(json.dumps({"grid": GRID, "arcs": [{"arc": ARC, "by_state": by_state}]}))
    return lib, nldm


@pytest.mark.parametrize("order", [[("A1", SLOW), ("A2", SHARP)], [("A2", SHARP), ("A1", SLOW)]])
def test_listed_tables_agree_with_the_written_default(tmp_path, order):
    lib, nldm = written(tmp_path, order)
    from_liberty = holdout.liberty_groups(lib, "c", "B1", "negative_unate")
    from_json = holdout.json_groups(nldm, "B1", "negative_unate", GRID)
    assert sorted(from_liberty) == sorted(from_json) == ["", "A1", "A2"]
    for when in from_liberty:
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            assert np.asarray(from_json[when][name]["values"]) == pytest.approx(
                np.asarray(from_liberty[when][name]["values"]), rel=1e-5)
    # The default holds the slow state's transition, not the larger one
    assert from_json[""]["fall_transition"]["values"].tolist() == SLOW["fall_transition"].tolist()
    assert from_json[""]["cell_fall"]["values"].tolist() == SLOW["cell_fall"].tolist()


def test_listed_tables_missing_arc_or_table_fail(tmp_path):
    _, nldm = written(tmp_path, [("A1", SLOW), ("A2", SHARP)])
    with pytest.raises(holdout.HoldoutError, match="no arc A1"):
        holdout.json_groups(nldm, "A1", "negative_unate", GRID)
    data = json.loads(nldm.read_text())
    del data["arcs"][0]["by_state"]["A2"]["rise_transition"]
    nldm.write_text(json.dumps(data))
    with pytest.raises(holdout.HoldoutError, match="A2' has no rise_transition"):
        holdout.json_groups(nldm, "B1", "negative_unate", GRID)


def measured(tables, edge="fall"):
    delay, transition = holdout.CLASS_TABLES[edge]
    return [{"slew": s, "load": l, "kind": "grid", "delay": float(tables[delay][i][j]),
             "transition": float(tables[transition][i][j])}
            for i, s in enumerate(GRID["index_1"]) for j, l in enumerate(GRID["index_2"])]


def groups_of(tables_by_when):
    axes = {"index_1": np.asarray(GRID["index_1"]), "index_2": np.asarray(GRID["index_2"])}
    return {when: {name: {**axes, "values": np.asarray(values)} for name, values in tables.items()}
            for when, tables in tables_by_when.items()}


def failing_groups(groups, by_state):
    rows, _ = holdout.judge(holdout.compare_groups(groups, by_state, "fall"), 5.0, 2.0)
    return sorted({row["when"] for row in rows if not row["pass"]})


@pytest.mark.parametrize("order", [("A1", "A2"), ("A2", "A1")])
def test_a_fast_state_table_twenty_percent_slow_fails(order):
    states = {"A1": SLOW, "A2": SHARP}
    by_state = {when: measured(states[when]) for when in order}
    good = {"": SLOW, "A1": SLOW, "A2": SHARP}
    assert failing_groups(groups_of(good), by_state) == []

    # The fast state's own table 20% slow, as a wrong stack node would make it
    spoiled = dict(good, A2={name: 1.2 * table for name, table in SHARP.items()})
    assert failing_groups(groups_of(spoiled), by_state) == ["A2"]


def test_default_group_must_hold_the_slowest_state():
    by_state = {"A1": measured(SLOW), "A2": measured(SHARP)}
    assert failing_groups(groups_of({"": SHARP, "A1": SLOW, "A2": SHARP}), by_state) == [""]
    # Largest transition instead of the slow state's own
    mixed = dict(SLOW, fall_transition=SHARP["fall_transition"])
    assert failing_groups(groups_of({"": mixed, "A1": SLOW, "A2": SHARP}), by_state) == [""]


def test_groups_and_simulated_states_must_match():
    by_state = {"A1": measured(SLOW), "A2": measured(SHARP)}
    with pytest.raises(holdout.HoldoutError, match="do not match"):
        holdout.compare_groups(groups_of({"": SLOW, "A1": SLOW}), by_state, "fall")
    with pytest.raises(holdout.HoldoutError, match="one side state"):
        holdout.compare_groups(groups_of({"": SLOW, "A1": SLOW}), {"A1": measured(SLOW)}, "fall")
    moved = [dict(point, slew=point["slew"] + 0.01) for point in measured(SHARP)]
    with pytest.raises(holdout.HoldoutError, match="other points"):
        holdout.compare_groups(groups_of({"": SLOW, "A1": SLOW, "A2": SHARP}), {"A1": measured(SLOW), "A2": moved},
                               "fall")


def test_liberty_group_missing_a_table_fails(tmp_path):
    lib, _ = written(tmp_path, [("A1", SLOW), ("A2", SHARP)])
    text = lib.read_text()
    lib.write_text(text.replace("rise_transition (", "rise_transition_x (", 1))
    with pytest.raises(holdout.HoldoutError, match="when '' has 0 rise_transition tables"):
        holdout.liberty_groups(lib, "c", "B1", "negative_unate")


def test_sample_holds_the_grid_corners_and_the_last_intervals():
    grid = {"index_1": [0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.0], "index_2": [0.001, 0.002, 0.01, 0.1]}
    points = holdout.sample_points(grid)
    full = [(pytest.approx(s), pytest.approx(l), k) for s, l, k in holdout.holdout_points(grid)]
    assert all(p in full for p in points)
    grid_points = {(s, l) for s, l, kind in points if kind == "grid"}
    assert {(0.01, 0.001), (0.01, 0.1), (1.0, 0.001), (1.0, 0.1)} <= grid_points
    assert (pytest.approx(0.75), pytest.approx(0.055)) in [(s, l) for s, l, k in points if k == "between"]
    assert len(points) == 4 * 4 + 4


# Seven slews and four loads, unevenly spaced, so that the thirds of the slew axis (0, 2, 4, 6)
# differ from its first three entries
SLEWS = [0.01, 0.023, 0.047, 0.09, 0.18, 0.41, 1.3]
LOADS = [0.0005, 0.0021, 0.0093, 0.047]
WIDE = {"template": "del_1_7_4", "index_1": SLEWS, "index_2": LOADS}


def test_sample_points_on_a_seven_by_four_grid():
    expected = [
        (0.01, 0.0005, "grid"), (0.01, 0.0021, "grid"), (0.01, 0.0093, "grid"), (0.01, 0.047, "grid"),
        (0.047, 0.0005, "grid"), (0.047, 0.0021, "grid"), (0.047, 0.0093, "grid"), (0.047, 0.047, "grid"),
        (0.18, 0.0005, "grid"), (0.18, 0.0021, "grid"), (0.18, 0.0093, "grid"), (0.18, 0.047, "grid"),
        (1.3, 0.0005, "grid"), (1.3, 0.0021, "grid"), (1.3, 0.0093, "grid"), (1.3, 0.047, "grid"),
        (0.0165, 0.0013, "between"), (0.0165, 0.02815, "between"),
        (0.855, 0.0013, "between"), (0.855, 0.02815, "between"),
    ]
    points = holdout.sample_points(WIDE)
    assert len(points) == len(expected)
    assert sorted((round(s, 9), round(l, 9), kind) for s, l, kind in points) == sorted(expected)

    rule = holdout.point_rule(WIDE, True)
    assert rule == {"points": "sample", "slews": 7, "slew_entries": [0, 2, 4, 6], "slew_intervals": [0, 5],
                    "loads": 4, "load_entries": [0, 1, 2, 3], "load_intervals": [0, 2]}
    assert holdout.point_rule(WIDE, False) == {
        "points": "every", "slews": 7, "slew_entries": list(range(7)), "slew_intervals": list(range(6)),
        "loads": 4, "load_entries": list(range(4)), "load_intervals": list(range(3))}


def test_a_two_entry_axis_is_sampled_once_and_one_entry_fails():
    grid = {"index_1": [0.01, 0.3], "index_2": LOADS}
    points = holdout.sample_points(grid)
    assert len(points) == len(set(points)) == 2 * 4 + 1 * 2
    with pytest.raises(holdout.HoldoutError, match="index_1 holds 1 entries"):
        holdout.sample_points({"index_1": [0.01], "index_2": LOADS})


def run_two_arcs(monkeypatch, tmp_path, capsys, listed_rows, a1_factor, a1_rise_factor=1.0):
    """holdout.main on a cell with arcs of A1 and B1 at one corner, both output edges, B1 exact and
    A1's falling-output tables off by a factor (its rising-output tables by another); returns the
    verdict, what it printed and which reader served each arc."""
    corner = {"name": "tt"}
    jobs = [{"corner": corner, "cell_name": "c", "cell": {"name": "c"}, "arc": {**ARC, "related_pin": pin},
             "when": "", "output_edge": edge, "folder": tmp_path / f"{pin}_{edge}", "grid": GRID,
             "rule": holdout.point_rule(GRID, False)}
            for pin in ("A1", "B1") for edge in ("fall", "rise")]
    read_by = {}

    def tables(pin, reader):
        read_by[pin] = reader
        fall, rise = (a1_factor, a1_rise_factor) if pin == "A1" else (1.0, 1.0)
        factors = {"cell_fall": fall, "fall_transition": fall, "cell_rise": rise, "rise_transition": rise}
        return groups_of({"": {name: factors[name] * np.asarray(values) for name, values in SLOW.items()}})

    monkeypatch.setattr(holdout, "plan", lambda sampled=(), cells=None: [
        job for job in jobs if cells is None or job["cell_name"] in cells])
    monkeypatch.setattr(holdout.spice, "run_all", lambda folders, workers=None: None)
    monkeypatch.setattr(holdout, "parse",
                        lambda folder, corner, rising: measured(SLOW, "rise" if rising else "fall"))
    monkeypatch.setattr(holdout.pending, "read", lambda: listed_rows)
    monkeypatch.setattr(holdout, "liberty_groups", lambda path, cell, pin, sense: tables(pin, "liberty"))
    monkeypatch.setattr(holdout, "json_groups", lambda path, pin, sense, grid: tables(pin, "json"))
    monkeypatch.setattr(holdout, "write_reports", lambda *args: None)
    monkeypatch.setattr(holdout, "REPORTS", tmp_path / "reports")
    ok = holdout.main(workers=1, percent=5.0, picoseconds=2.0)
    return ok, capsys.readouterr().out, read_by


A1_LISTED = [{"key": "arc:c/tt/A1", "reason": "a listed miss"}]


def test_a_listed_arc_that_misses_is_judged_apart_and_passes(monkeypatch, tmp_path, capsys):
    ok, out, read_by = run_two_arcs(monkeypatch, tmp_path, capsys, A1_LISTED, 1.2)
    assert ok
    assert "rise and fall (arcs of A1) listed miss" in out and read_by == {"A1": "json", "B1": "liberty"}


@pytest.mark.parametrize("factors", [(1.2, 1.0), (1.0, 1.2)], ids=["fall_misses", "rise_misses"])
def test_a_listed_arc_that_misses_on_one_edge_only_is_still_a_listed_miss(monkeypatch, tmp_path, capsys, factors):
    ok, out, _ = run_two_arcs(monkeypatch, tmp_path, capsys, A1_LISTED, *factors)
    assert ok and "rise and fall (arcs of A1) listed miss" in out and "now passes" not in out


def test_an_unlisted_arc_that_misses_fails(monkeypatch, tmp_path, capsys):
    ok, out, read_by = run_two_arcs(monkeypatch, tmp_path, capsys, [], 1.2)
    assert not ok and "FAIL" in out and read_by == {"A1": "liberty", "B1": "liberty"}


def test_a_listed_arc_that_passes_fails_until_its_row_goes(monkeypatch, tmp_path, capsys):
    ok, out, _ = run_two_arcs(monkeypatch, tmp_path, capsys, A1_LISTED, 1.0)
    assert not ok and "listed, now passes" in out


# Reports of a run

def wide_tables(factor):
    slews, loads = np.meshgrid(SLEWS, LOADS, indexing="ij")
    delay = factor * (0.02 + 0.3 * np.sqrt(slews) + 5.0 * loads + 2.0 * slews * loads)
    return {"cell_fall": delay, "fall_transition": 0.7 * delay,
            "cell_rise": 1.3 * delay, "rise_transition": 0.9 * delay}


def run_report(monkeypatch, tmp_path, capsys, sampled, offset_ps, cells=None):
    """holdout.main on inv_8 and o21ai_2 at one corner on the 7 x 4 grid, with every table value
    offset_ps above ngspice, and the real reports; returns holdout.json, what main printed and the
    report text."""
    corner = {"name": "tt_025C_1v80"}
    tables = {"inv_8": wide_tables(1.0), "o21ai_2": wide_tables(1.4)}
    jobs, simulated = [], {}
    for cell in tables:
        rule = holdout.point_rule(WIDE, cell in sampled)
        for edge in ("fall", "rise"):
            folder = tmp_path / "runs" / f"{cell}_{edge}"
            jobs.append({"corner": corner, "cell_name": cell, "cell": {"name": cell}, "arc": ARC, "when": "",
                         "output_edge": edge, "folder": folder, "grid": WIDE, "rule": rule})
            delay, transition = holdout.CLASS_TABLES[edge]
            simulated[folder] = [
                {"slew": s, "load": l, "kind": kind,
                 "delay": lookup(SLEWS, LOADS, tables[cell][delay], s, l) - offset_ps / 1000,
                 "transition": lookup(SLEWS, LOADS, tables[cell][transition], s, l) - offset_ps / 1000}
                for s, l, kind in holdout.rule_points(WIDE, rule)]

    axes = {"index_1": np.asarray(SLEWS), "index_2": np.asarray(LOADS)}
    monkeypatch.setattr(holdout, "plan", lambda sampled=(), cells=None: [
        job for job in jobs if cells is None or job["cell_name"] in cells])
    monkeypatch.setattr(holdout.spice, "run_all", lambda folders, workers=None: None)
    monkeypatch.setattr(holdout, "parse", lambda folder, corner, rising: simulated[folder])
    monkeypatch.setattr(holdout.pending, "read", lambda: [])
    monkeypatch.setattr(holdout, "liberty_groups", lambda path, cell, pin, sense: {
        "": {name: {**axes, "values": values} for name, values in tables[cell].items()}})
    monkeypatch.setattr(holdout, "REPORTS", tmp_path / "reports")
    monkeypatch.setattr(holdout.build, "BUILD", tmp_path)
    (tmp_path / "corners.json").write_text(json.dumps({"grids": "refined"}))

    assert holdout.main(workers=1, percent=5.0, picoseconds=2.0, sampled=sampled, cells=cells)
    out = capsys.readouterr().out
    report = holdout.report(tmp_path / "holdout.md")
    return json.loads((tmp_path / "reports" / "holdout.json").read_text()), out, Path(report).read_text()


EVERY_ROW = "| all 7 | all 4 | all 6 | all 3 |"
SAMPLE_ROW = "| 0, 2, 4 and 6 of 7 | all 4 | 0 and 5 of 6 | 0 and 2 of 3 |"


@pytest.mark.parametrize("offset_ps", [1.0, -1.0], ids=["table_slow", "table_fast"])
def test_report_of_a_sampled_run_says_which_points(monkeypatch, tmp_path, capsys, offset_ps):
    data, out, text = run_report(monkeypatch, tmp_path, capsys, ("o21ai_2",), offset_ps)
    coverage = {item["cell"]: item for item in data["coverage"]}
    assert coverage["o21ai_2"]["points"] == "sample"
    assert coverage["o21ai_2"]["slew_entries"] == [0, 2, 4, 6] and coverage["o21ai_2"]["slew_intervals"] == [0, 5]
    assert coverage["o21ai_2"]["load_entries"] == [0, 1, 2, 3] and coverage["o21ai_2"]["load_intervals"] == [0, 2]
    assert coverage["inv_8"]["points"] == "every"

    assert "inv_8 is judged at every entry and every interval middle" in text
    assert "o21ai_2 is judged on the fixed sample of `--sample`" in text
    assert "middles of the first and last interval of each axis" in text
    assert "| inv_8 | tt_025C_1v80 | every " + EVERY_ROW in text
    assert "| o21ai_2 | tt_025C_1v80 | sample " + SAMPLE_ROW in text

    # Two quantities at 28 entries and 18 middles, or at 16 entries and 4 middles
    assert "| inv_8 | tt_025C_1v80 | fall | 92 |" in text
    assert "| o21ai_2 | tt_025C_1v80 | fall | 40 |" in text

    # The sign of every reported error is the table's side of ngspice
    sign = re.escape("+" if offset_ps > 0 else "-")
    for item in data["classes"]:
        assert item["worst_error_ps"] == pytest.approx(offset_ps)
        assert (item["worst_error_pct"] > 0) == (offset_ps > 0)
    for cell, values in (("inv_8", 92), ("o21ai_2", 40)):
        for edge in ("fall", "rise"):
            head = rf"\| {cell} \| tt_025C_1v80 \| {edge} \| "
            assert re.search(rf"{head}{values} \| {sign}\d\.\d\d% \| {sign}1\.00 ps \|", text)
            assert re.search(rf"{head}{sign}\d\.\d\d% \| {sign}1\.00 ps \| {sign}\d\.\d\d% \| {sign}1\.00 ps \|", text)
            assert re.search(rf"{cell} +tt_025C_1v80 +{edge} pass +worst \w+ {sign}\d\.\d\d% {sign}1\.000 ps", out)
    assert "a positive error means that the table is slow" in text


def test_report_of_an_unsampled_run_says_every_point(monkeypatch, tmp_path, capsys):
    data, _, text = run_report(monkeypatch, tmp_path, capsys, (), 1.0)
    assert {item["points"] for item in data["coverage"]} == {"every"}
    assert "inv_8 is judged at every entry and every interval middle" in text
    assert "o21ai_2 is judged at every entry and every interval middle" in text
    assert "| o21ai_2 | tt_025C_1v80 | every " + EVERY_ROW in text
    assert "sample" not in text
    assert "| o21ai_2 | tt_025C_1v80 | fall | 92 |" in text


def test_report_without_a_point_record_fails(monkeypatch, tmp_path, capsys):
    run_report(monkeypatch, tmp_path, capsys, ("o21ai_2",), 1.0)
    path = tmp_path / "reports" / "holdout.json"
    data = json.loads(path.read_text())

    path.write_text(json.dumps({key: value for key, value in data.items() if key != "coverage"}))
    with pytest.raises(holdout.HoldoutError, match="does not record which points"):
        holdout.report(tmp_path / "holdout.md")

    path.write_text(json.dumps(dict(data, coverage=[c for c in data["coverage"] if c["cell"] != "inv_8"])))
    with pytest.raises(holdout.HoldoutError, match="no points for inv_8 at tt_025C_1v80"):
        holdout.report(tmp_path / "holdout.md")

    garbled = [dict(c, points="some") if c["cell"] == "inv_8" else c for c in data["coverage"]]
    path.write_text(json.dumps(dict(data, coverage=garbled)))
    with pytest.raises(holdout.HoldoutError, match="unknown points 'some'"):
        holdout.report(tmp_path / "holdout.md")


def test_a_sampled_cell_the_build_does_not_hold_fails(monkeypatch, tmp_path, capsys):
    with pytest.raises(holdout.HoldoutError, match="--sample names o21ai2"):
        run_report(monkeypatch, tmp_path, capsys, ("o21ai2",), 1.0)


def test_cells_option_judges_only_those_cells(monkeypatch, tmp_path, capsys):
    data, out, _ = run_report(monkeypatch, tmp_path, capsys, ("inv_8",), 1.0, cells=["inv_8"])
    assert {item["cell"] for item in data["coverage"]} == {"inv_8"}
    assert {item["cell"] for item in data["classes"]} == {"inv_8"}
    assert "only inv_8 judged" in out


def test_a_cell_the_build_does_not_hold_fails(monkeypatch, tmp_path, capsys):
    with pytest.raises(holdout.HoldoutError, match="--cells names inv8"):
        run_report(monkeypatch, tmp_path, capsys, (), 1.0, cells=["inv_8", "inv8"])
