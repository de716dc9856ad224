import json
import math
from pathlib import Path

import numpy as np
import pytest

from cornersigma import build, csm, kcl, spice
from cornersigma.checks import holdout, playback

VDD = 1.8
THRESHOLDS = {f"{kind}_pct_{edge}": value
              for kind, value in [("input_threshold", 50), ("output_threshold", 50),
                                  ("slew_lower_threshold", 20), ("slew_upper_threshold", 80)]
              for edge in ("rise", "fall")}


def corner(ramp_ns):
    """A corner whose driver waveform is a straight ramp of the given 0-100% time at every slew."""
    driver = {"slews": [0.001, 10.0], "voltages": [0.0, 1.0], "times": [[0.0, ramp_ns], [0.0, ramp_ns]]}
    return {"name": "case", "vdd": VDD, "temp": 25,
            "header_fields": {"driver_waveform": driver, "thresholds": THRESHOLDS, "slew_derate": 1.0}}


def linear_inverter(conductance, capacitance, miller=0.0, input_capacitance=0.0):
    """Tables of an inverter whose output current is G (Vo - (VDD - Vi)), with constant capacitances."""
    vi = np.linspace(-0.75 * VDD, 1.75 * VDD, 21)
    vo = np.linspace(-0.5 * VDD, 1.5 * VDD, 17)
    current = conductance * (vo[None, :] - (VDD - vi[:, None]))
    return {"vi": vi, "vo": vo, "current": current, "cocm": np.full(current.shape, capacitance + miller),
            "cm": np.full(current.shape, miller), "ci": np.full(vi.size, input_capacitance)}


def play(tmp_path, tables, ramp_ns, loads, refine=1):
    points = [(0.1, load, "case") for load in loads]
    folder = playback.stage(corner(ramp_ns), "case", "A", tables, True, False, points, runs=tmp_path, refine=refine)
    spice.run(folder)
    return holdout.parse(folder, corner(ramp_ns), False)


def solver(tables, ramp_ns, loads):
    model = kcl.CsmModel.from_tables(tables)
    delay, transition = build.solve_points(model, corner(ramp_ns), [0.1] * len(loads), loads, True, False,
                                           step=0.05e-12)
    return delay, transition


# Export

def test_refined_axis_keeps_the_points_and_splits_each_interval():
    axis = np.array([0.0, 1.0, 3.0])
    assert np.allclose(playback.refined_axis(axis, 1), axis)
    assert np.allclose(playback.refined_axis(axis, 2), [0.0, 0.5, 1.0, 2.0, 3.0])
    with pytest.raises(playback.PlaybackError, match="at least 1"):
        playback.refined_axis(axis, 0)


def test_table_file_holds_one_line_of_x_values_for_each_y():
    x, y = [0.0, 1.0, 2.0], [10.0, 20.0]
    values = np.array([[1.0, 2.0], [3.0, 4.0], [5.0, 6.0]])
    lines = playback.table_text("case", x, y, values).splitlines()
    assert lines[1:3] == ["3", "2"]
    assert [float(v) for v in lines[5].split()] == [1.0, 3.0, 5.0]
    assert [float(v) for v in lines[6].split()] == [2.0, 4.0, 6.0]
    with pytest.raises(playback.PlaybackError, match="shape"):
        playback.table_text("case", x, y, values.T)
    with pytest.raises(playback.PlaybackError, match="finite"):
        playback.table_text("case", x, y, np.where(values > 5, np.nan, values))


def test_model_tables_of_the_wrong_shape_fail():
    tables = linear_inverter(1e-3, 10e-15)
    tables["cm"] = tables["cm"][:, :-1]
    with pytest.raises(playback.PlaybackError, match="cm"):
        playback.model_tables(tables)


def test_table2d_reads_the_export_off_the_grid(tmp_path):
    # A bilinear surface whose four corners all differ, read at a point off the grid in both
    # axes and inside the last interval of each
    x, y = np.array([0.0, 0.5, 1.0, 2.0]), np.array([-1.0, 0.0, 1.5])
    surface = lambda a, b: 1e-3 * (1.0 + 2.0 * a + 3.0 * b + 0.5 * a * b)
    values = surface(x[:, None], y[None, :])
    (tmp_path / "case.tbl").write_text(playback.table_text("case", x, y, values))
    (tmp_path / "deck.sp").write_text(f"""* table2d read-back
vx in 0 1.7
vy out 0 1.1
ai %vd(in 0) %vd(out 0) %id(out 0) case_table
.model case_table table2d (offset=0 gain=1 order=2 verbose=1 file="case.tbl")
.control
op
print i(vy)
echo "cornersigma done"
.endc
.end
""")
    spice.run(tmp_path)
    line = [l for l in (tmp_path / "ngspice.log").read_text().splitlines() if l.startswith("i(vy)")][0]
    # The source's current flows from the node into the table source
    assert -float(line.split("=")[1]) == pytest.approx(surface(1.7, 1.1), rel=1e-6)


# Playback

def test_constant_conductance_gives_the_rc_delay(tmp_path):
    conductance, capacitance, load = 1e-3, 60e-15, 40e-15
    tables = linear_inverter(conductance, capacitance)
    (result,) = play(tmp_path, tables, 1e-6, [load * 1e12])
    tau = (capacitance + load) / conductance
    assert result["delay"] * 1e-9 == pytest.approx(math.log(2) * tau, rel=0.01, abs=0)
    assert result["delay"] * 1e-9 == pytest.approx(0.693 * tau, rel=0.01, abs=0)


def test_miller_and_input_capacitance_agree_with_the_solver(tmp_path):
    # A swapped sign or edge of CM moves the delay by far more than 1%
    tables = linear_inverter(2e-3, 20e-15, miller=8e-15, input_capacitance=5e-15)
    loads = [0.002, 0.05]
    played = play(tmp_path, tables, 0.05, loads)
    delay, transition = solver(tables, 0.05, loads)
    for k in range(len(loads)):
        assert played[k]["delay"] == pytest.approx(delay[k], rel=0.01)
        assert played[k]["transition"] == pytest.approx(transition[k], rel=0.01)
    without = play(tmp_path, linear_inverter(2e-3, 20e-15), 0.05, loads)
    assert abs(without[0]["delay"] - played[0]["delay"]) > 0.05 * played[0]["delay"]


@pytest.mark.parametrize("input_rising", [True, False])
def test_input_charge_is_that_of_ci_and_the_miller_capacitance(tmp_path, input_rising):
    # The source drives the input, so Ci moves no delay and is seen only in the input current.
    # Over the run it carries Ci dVi + CM (dVi - dVo) for the swings of that run, worked out here.
    input_capacitance, miller = 5e-15, 8e-15
    tables = linear_inverter(2e-3, 20e-15, miller=miller, input_capacitance=input_capacitance)
    points = [(0.1, load, "case") for load in (0.002, 0.05)]
    folder = playback.stage(corner(0.05), "case", "A", tables, input_rising, not input_rising, points,
                            runs=tmp_path)
    spice.run(folder)
    tolerance = playback.SOLVER_BOUND[0] / 100
    for k in range(len(points)):
        time, traces = spice.read_wrdata(folder / f"edge_{k:03d}.txt", 3)
        swing_in, swing_out = traces[-1, :2] - traces[0, :2]
        # The deck stops once the input is 99% and the output 90% of the way
        assert abs(swing_in) >= 0.99 * VDD and abs(swing_out) >= 0.9 * VDD
        charge = np.trapezoid(traces[:, 2], time)

        def expected(ci):
            return ci * swing_in + miller * (swing_in - swing_out)

        assert charge == pytest.approx(expected(input_capacitance), rel=tolerance, abs=0)
        for wrong in (-input_capacitance, 5 * input_capacitance, 0.0):
            assert charge != pytest.approx(expected(wrong), rel=tolerance, abs=0)


def test_missing_table_file_fails_before_the_run(tmp_path):
    tables = linear_inverter(1e-3, 10e-15)
    folder = playback.stage(corner(1e-6), "case", "A", tables, True, False, [(0.1, 0.01, "case")], runs=tmp_path)
    (folder / "co.tbl").unlink()
    with pytest.raises(playback.PlaybackError, match="co.tbl"):
        playback.check_export(folder)


def test_changed_table_file_fails(tmp_path):
    tables = linear_inverter(1e-3, 10e-15)
    folder = playback.stage(corner(1e-6), "case", "A", tables, True, False, [(0.1, 0.01, "case")], runs=tmp_path)
    (folder / "cm.tbl").write_text((folder / "cm.tbl").read_text().replace("e-", "e-1", 1))
    with pytest.raises(playback.PlaybackError, match="differs"):
        playback.check_export(folder)


def test_ngspice_run_with_a_missing_table_file_fails(tmp_path):
    tables = linear_inverter(1e-3, 10e-15)
    folder = playback.stage(corner(1e-6), "case", "A", tables, True, False, [(0.1, 0.01, "case")], runs=tmp_path)
    (folder / "current.tbl").unlink()
    with pytest.raises(spice.SpiceError):
        spice.run(folder)
    assert "cannot open file current.tbl" in (folder / "ngspice.log").read_text()


def test_leaving_the_table_fails(tmp_path):
    tables = linear_inverter(1e-3, 10e-15)
    keep = tables["vo"] >= 0.3 * VDD
    tables.update(vo=tables["vo"][keep], current=tables["current"][:, keep], cocm=tables["cocm"][:, keep],
                  cm=tables["cm"][:, keep])
    with pytest.raises(spice.SpiceError):
        play(tmp_path, tables, 1e-6, [0.01])
    logs = [path.read_text() for path in tmp_path.glob("*/ngspice.log")]
    assert len(logs) == 1 and "exceeds table limits" in logs[0]


def test_garbled_playback_output_fails(tmp_path):
    tables = linear_inverter(1e-3, 10e-15)
    folder = playback.stage(corner(1e-6), "case", "A", tables, True, False, [(0.1, 0.01, "case")], runs=tmp_path)
    (folder / "edge_000.txt").write_text("0 0.0 0 1.8\n1e-12 garbled\n")
    with pytest.raises(spice.SpiceError):
        holdout.parse(folder, corner(1e-6), False)
    (folder / "edge_000.txt").unlink()
    with pytest.raises(spice.SpiceError, match="missing"):
        holdout.parse(folder, corner(1e-6), False)


def test_deck_names_the_model_by_its_hash(tmp_path):
    one = playback.stage(corner(1e-6), "case", "A", linear_inverter(1e-3, 10e-15), True, False,
                         [(0.1, 0.01, "case")], runs=tmp_path)
    two = playback.stage(corner(1e-6), "case", "A", linear_inverter(1e-3, 11e-15), True, False,
                         [(0.1, 0.01, "case")], runs=tmp_path)
    assert one != two
    assert json.loads((one / "meta.json").read_text())["purpose"] == "playback"


# Points and judging

def test_points_are_the_corners_and_the_centre():
    grid = {"index_1": [0.01, 0.1, 0.5, 1.5], "index_2": [0.001, 0.01, 1.0]}
    points = playback.playback_points(grid)
    assert [(s, l) for s, l, _ in points] == [(0.01, 0.001), (0.01, 1.0), (1.5, 0.001), (1.5, 1.0), (0.5, 0.01)]
    assert [k for _, _, k in points] == ["corner"] * 4 + ["centre"]


@pytest.mark.parametrize("value, reference, passes", [
    (10.0999, 10.0, True), (10.1001, 10.0, False), (9.9001, 10.0, True), (9.8999, 10.0, False),
    (0.0101999, 0.010, True), (0.0102001, 0.010, False), (0.0098001, 0.010, True), (0.0097999, 0.010, False),
])
def test_solver_bound_just_past_each_limit(value, reference, passes):
    assert (playback.compare(value, reference, *playback.SOLVER_BOUND)["ratio"] <= 1.0) == passes


@pytest.mark.parametrize("value, reference, passes", [
    (1.0499, 1.0, True), (1.0501, 1.0, False), (0.01199, 0.010, True), (0.01201, 0.010, False),
])
def test_transistor_bound_just_past_each_limit(value, reference, passes):
    assert (playback.compare(value, reference, 5.0, 2.0)["ratio"] <= 1.0) == passes


def point(playback_delay, spice_delay, solver_delay):
    return {"slew": 0.1, "load": 0.01, "kind": "case",
            "playback": {"delay": playback_delay, "transition": 0.05},
            "spice": {"delay": spice_delay, "transition": 0.05},
            "solver": {"delay": solver_delay, "transition": 0.05}}


def test_point_is_judged_against_both_references():
    rows = playback.judge_point(point(0.100, 0.100, 0.1015), (5.0, 2.0), playback.SOLVER_BOUND)
    failed = [(r["against"], r["quantity"]) for r in rows if not r["pass"]]
    assert failed == [("solver", "delay")]
    rows = playback.judge_point(point(0.100, 0.110, 0.100), (5.0, 2.0), playback.SOLVER_BOUND)
    assert [(r["against"], r["quantity"]) for r in rows if not r["pass"]] == [("transistor", "delay")]


def test_worst_is_found_in_either_order():
    small = playback.judge_point(point(0.100, 0.101, 0.100), (5.0, 2.0), playback.SOLVER_BOUND)
    large = playback.judge_point(point(0.100, 0.104, 0.100), (5.0, 2.0), playback.SOLVER_BOUND)
    for rows in (small + large, large + small):
        assert playback.worst(rows, "transistor")["reference"] == 0.104
    with pytest.raises(playback.PlaybackError, match="no playback row"):
        playback.worst([r for r in small if r["against"] == "solver"], "transistor")


def test_value_that_is_not_finite_fails():
    with pytest.raises(playback.PlaybackError, match="finite"):
        playback.compare(float("nan"), 0.1, 1.0, 0.2)


def test_models_with_nodes_pass_only_while_listed():
    missing = ["o21ai_2 A2_A10_B11 tt_025C_1v80 output fall (states a_29_47#)"]
    assert playback.unplayed_listed([], set())
    assert playback.unplayed_listed(missing, {playback.UNPLAYED_ROW, "brief:cell:a22oi_1"})
    assert not playback.unplayed_listed(missing, {"brief:cell:a22oi_1"})


def test_transistor_row_judges_the_playback_and_the_solver_row_the_solver():
    # Playback 5.5% off the transistors, solver 4% off them
    rows = playback.judge_point(point(0.1055, 0.100, 0.104), (5.0, 2.0), playback.SOLVER_BOUND)
    delay = {r["against"]: r for r in rows if r["quantity"] == "delay"}
    assert (delay["transistor"]["value"], delay["transistor"]["reference"]) == (0.1055, 0.100)
    assert not delay["transistor"]["pass"]
    assert (delay["solver"]["value"], delay["solver"]["reference"]) == (0.104, 0.1055)
    assert not delay["solver"]["pass"]

    # Playback 3% off, solver 6.5% off the transistors and 3.4% off the playback
    rows = playback.judge_point(point(0.103, 0.100, 0.1065), (5.0, 2.0), playback.SOLVER_BOUND)
    delay = {r["against"]: r for r in rows if r["quantity"] == "delay"}
    assert delay["transistor"]["pass"] and not delay["solver"]["pass"]

    # Solver 5.4% off the transistors but 0.86% off the playback
    rows = playback.judge_point(point(0.1045, 0.100, 0.1054), (5.0, 2.0), playback.SOLVER_BOUND)
    assert all(r["pass"] for r in rows)


@pytest.mark.parametrize("offset", [1e-3, -1e-3])
def test_error_is_value_less_reference(offset):
    spice_delay, spice_transition = 0.200, 0.150
    played = {"delay": spice_delay + offset, "transition": spice_transition + offset}
    solved = {"delay": played["delay"] + offset, "transition": played["transition"] + offset}
    measured = {"slew": 0.1, "load": 0.01, "kind": "case", "playback": played, "solver": solved,
                "spice": {"delay": spice_delay, "transition": spice_transition}}
    rows = playback.judge_point(measured, (5.0, 2.0), playback.SOLVER_BOUND)
    references = {("transistor", "delay"): spice_delay, ("transistor", "transition"): spice_transition,
                  ("solver", "delay"): played["delay"], ("solver", "transition"): played["transition"]}
    for row in rows:
        reference = references[(row["against"], row["quantity"])]
        assert row["error_ps"] == pytest.approx(offset * 1e3, abs=1e-9)
        assert row["error_pct"] == pytest.approx(100 * offset / reference, rel=1e-9)
        assert math.copysign(1, row["error_pct"]) == math.copysign(1, offset)

    summary, _ = playback.judge([job("inv_8", "tt_025C_1v80", "fall", [measured])], [], set(), (5.0, 2.0))
    (item,) = summary["classes"]
    assert item["transistor"]["error_ps"] == pytest.approx(offset * 1e3, abs=1e-9)
    assert item["solver"]["error_ps"] == pytest.approx(offset * 1e3, abs=1e-9)


# Verdict of a run

LEFT_OUT = {"cell": "o21ai_2", "state": "A2_A10_B11", "corner": "tt_025C_1v80", "input_edge": "rise",
            "output_edge": "fall", "nodes": ["a_29_47#"]}


def job(cell, corner, output_edge, points, state="A"):
    return {"cell": cell, "corner": corner, "state": state, "output_edge": output_edge,
            "input_edge": "rise" if output_edge == "fall" else "fall",
            "runs": [f"runs/{cell}_{corner}_{output_edge}_{name}" for name in ("playback", "spice")],
            "points": points}


def within():
    return [point(0.100, 0.101, 0.1003), point(0.2503, 0.2491, 0.2507)]


def test_run_passes_only_while_every_point_is_within_its_bounds():
    good = job("inv_8", "tt_025C_1v80", "rise", within())
    summary, ok = playback.judge([good, job("inv_8", "tt_025C_1v80", "fall", within())], [], set(), (5.0, 2.0))
    assert ok and [item["verdict"] for item in summary["classes"]] == ["pass", "pass"]

    # 6.2 ps against a bound of 5.31 ps, first and last in the job
    outside = point(0.100, 0.1062, 0.1003)
    for points in (within() + [outside], [outside] + within()):
        bad = job("inv_8", "tt_025C_1v80", "fall", points)
        for jobs in ([good, bad], [bad, good]):
            summary, ok = playback.judge(jobs, [], set(), (5.0, 2.0))
            assert not ok
            assert {item["arc_class"]: item["verdict"] for item in summary["classes"]} == {"rise": "pass",
                                                                                          "fall": "FAIL"}
            assert summary["classes"][0]["transistor"]["reference"] == 0.1062


def test_run_without_a_played_point_fails():
    summary, ok = playback.judge([], [LEFT_OUT], {playback.UNPLAYED_ROW}, (5.0, 2.0))
    assert not ok and summary["rows"] == [] and summary["left_out"][0]["pending"] == playback.UNPLAYED_ROW
    summary, ok = playback.judge([job("inv_8", "tt_025C_1v80", "rise", [])], [], set(), (5.0, 2.0))
    assert not ok
    empty = job("inv_8", "ss_125C_1v60", "rise", [])
    summary, ok = playback.judge([job("inv_8", "tt_025C_1v80", "rise", within()), empty], [], set(), (5.0, 2.0))
    assert not ok and [item["points"] for item in summary["played"]] == [2, 0]


def test_models_left_out_fail_without_their_pending_row():
    played = [job("inv_8", "tt_025C_1v80", "rise", within())]
    summary, ok = playback.judge(played, [LEFT_OUT], {playback.UNPLAYED_ROW, "brief:cell:a22oi_1"}, (5.0, 2.0))
    assert ok and summary["left_out"] == [dict(LEFT_OUT, pending=playback.UNPLAYED_ROW)]
    summary, ok = playback.judge(played, [LEFT_OUT], {"brief:cell:a22oi_1"}, (5.0, 2.0))
    assert not ok and summary["left_out"] == [dict(LEFT_OUT, pending=None)]


@pytest.mark.parametrize("out_of_bounds", [False, True])
def test_main_returns_the_verdict_of_the_measured_points(tmp_path, monkeypatch, capsys, out_of_bounds):
    # Everything but the judging is replaced: no deck is staged or run
    jobs = [{"cell_name": "inv_8", "corner": {"name": "tt_025C_1v80"}, "state": "A", "input_rising": input_rising,
             "output_edge": "fall" if input_rising else "rise", "playback": tmp_path / f"playback_{input_rising}",
             "spice": tmp_path / f"spice_{input_rising}"} for input_rising in (True, False)]

    def plan(refine, unplayed):
        unplayed.append(LEFT_OUT)
        return jobs

    def measured(job):
        points = within()
        if out_of_bounds and not job["input_rising"]:
            points.append(point(0.100, 0.130, 0.100))
        return points

    monkeypatch.setattr(playback, "plan", plan)
    monkeypatch.setattr(playback, "measured", measured)
    monkeypatch.setattr(playback.spice, "run_all", lambda folders, workers=None: None)
    monkeypatch.setattr(playback, "REPORTS", tmp_path)
    monkeypatch.setattr("cornersigma.pending.read", lambda: [{"key": playback.UNPLAYED_ROW, "reason": "case"}])
    assert playback.main() is not out_of_bounds
    assert capsys.readouterr().out.splitlines()[-1] == f"playback {'FAIL' if out_of_bounds else 'PASS'}"
    data = json.loads((tmp_path / "playback.json").read_text())
    assert data["verdict"] == ("FAIL" if out_of_bounds else "pass")
    assert data["left_out"] == [dict(LEFT_OUT, pending=playback.UNPLAYED_ROW)]


def test_report_names_the_models_played_and_left_out(tmp_path):
    played = [job("inv_8", "tt_025C_1v80", "rise", within()), job("inv_8", "ss_125C_1v60", "rise", within()),
              job("o21ai_2", "tt_025C_1v80", "fall", within(), state="B1_A10_A21")]
    other = dict(LEFT_OUT, state="B1_A11_A20", nodes=["a_112_297#"])
    left_out = [LEFT_OUT, dict(LEFT_OUT, corner="ss_125C_1v60"), other]
    summary, ok = playback.judge(played, left_out, {playback.UNPLAYED_ROW}, (5.0, 2.0))
    playback.write_reports(summary, ok, 4, (5.0, 2.0), folder=tmp_path)
    data = json.loads((tmp_path / "playback.json").read_text())
    assert data["verdict"] == "pass"
    assert data["left_out"] == [dict(model, pending=playback.UNPLAYED_ROW) for model in left_out]
    assert [(item["cell"], item["state"], item["corner"]) for item in data["played"]] == [
        ("inv_8", "A", "tt_025C_1v80"), ("inv_8", "A", "ss_125C_1v60"), ("o21ai_2", "B1_A10_A21", "tt_025C_1v80")]

    lines = Path(playback.report(tmp_path / "playback.md", source=tmp_path / "playback.json")).read_text().splitlines()
    assert "| inv_8 | A | fall | rise | ss_125C_1v60, tt_025C_1v80 | 4 |" in lines
    assert "| o21ai_2 | B1_A10_A21 | rise | fall | tt_025C_1v80 | 2 |" in lines
    assert ("| o21ai_2 | A2_A10_B11 | rise | fall | ss_125C_1v60, tt_025C_1v80 | `a_29_47#` | "
            "`brief:check:playback_nodes` |") in lines
    assert ("| o21ai_2 | B1_A11_A20 | rise | fall | tt_025C_1v80 | `a_112_297#` | "
            "`brief:check:playback_nodes` |") in lines
    assert "every corner" not in "\n".join(lines)
    assert lines[-1] == "Verdict of the run: pass."

    summary, ok = playback.judge(played, [LEFT_OUT], set(), (5.0, 2.0))
    playback.write_reports(summary, ok, 4, (5.0, 2.0), folder=tmp_path)
    lines = Path(playback.report(tmp_path / "playback.md", source=tmp_path / "playback.json")).read_text().splitlines()
    assert ("| o21ai_2 | A2_A10_B11 | rise | fall | tt_025C_1v80 | `a_29_47#` | none, so the check fails |"
            in lines)
    assert lines[-1] == "Verdict of the run: FAIL."


def test_report_of_a_missing_or_garbled_summary_fails(tmp_path):
    with pytest.raises(playback.PlaybackError, match="missing"):
        playback.report(tmp_path / "playback.md", source=tmp_path / "playback.json")
    summary, ok = playback.judge([job("inv_8", "tt_025C_1v80", "rise", within())], [LEFT_OUT],
                                 {playback.UNPLAYED_ROW}, (5.0, 2.0))
    playback.write_reports(summary, ok, 4, (5.0, 2.0), folder=tmp_path)
    data = json.loads((tmp_path / "playback.json").read_text())
    del data["left_out"]
    (tmp_path / "playback.json").write_text(json.dumps(data))
    with pytest.raises(playback.PlaybackError, match="without left_out"):
        playback.report(tmp_path / "playback.md", source=tmp_path / "playback.json")
    data["left_out"] = [{"cell": "o21ai_2"}]
    (tmp_path / "playback.json").write_text(json.dumps(data))
    with pytest.raises(playback.PlaybackError, match="garbled"):
        playback.report(tmp_path / "playback.md", source=tmp_path / "playback.json")
    (tmp_path / "playback.json").write_text("{ garbled")
    with pytest.raises(playback.PlaybackError, match="unreadable"):
        playback.report(tmp_path / "playback.md", source=tmp_path / "playback.json")
    assert not (tmp_path / "playback.md").exists()
