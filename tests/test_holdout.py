import numpy as np
import pytest

from cornersigma.checks import holdout
from cornersigma.checks.limits import LimitsError, arc_bound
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
        holdout.liberty_tables(tmp_path / "none.lib", "sky130_fd_sc_hd__inv_8", "A", "negative_unate")


def test_garbled_liberty_fails(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text('library (x) {\n cell ("c") {\n  pin ("Y") {\n   direction : "output"\n')
    with pytest.raises(holdout.HoldoutError, match="unreadable Liberty"):
        holdout.liberty_tables(path, "c", "A", "negative_unate")


def test_liberty_without_default_group_fails(tmp_path):
    path = tmp_path / "conditional.lib"
    path.write_text('library (x) {\n cell ("c") {\n  pin ("Y") {\n   direction : "output";\n'
                    '   timing () {\n    related_pin : "A";\n    timing_sense : "negative_unate";\n'
                    '    when : "B";\n   }\n  }\n }\n}\n')
    with pytest.raises(holdout.HoldoutError, match="no default timing group"):
        holdout.liberty_tables(path, "c", "A", "negative_unate")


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
