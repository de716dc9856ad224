"""The sigma check (cornersigma/checks/sigma.py) on made-up draws, tables and libraries."""
import numpy as np
import pytest

from cornersigma import liberty, montecarlo
from cornersigma.checks import sigma
from cornersigma.checks.sigma import SigmaError

from test_pocv import written  # noqa: F401, the fixture of a written inv_8 library with sigma tables
from test_variation_figures import antithetic

GRID = {"index_1": [0.01, 0.1, 0.5], "index_2": [0.001, 0.01, 0.05]}
POINTS = [(0.01, 0.001, "point"), (0.5, 0.05, "point")]
S_DELAY = np.array([[1.0, 0.5, -0.3, 0.2], [2.0, 1.5, -0.8, 0.9]]) * 1e-12
S_SLEW = np.array([[0.4, 0.1, 0.2, -0.1], [0.9, 0.3, 0.5, -0.2]]) * 1e-12


def part_and_terms():
    """A falling output whose delay and transition are exactly linear in X, so the estimates are exact."""
    x = antithetic(50, 11)
    d0, t0 = np.array([20e-12, 90e-12]), np.array([15e-12, 70e-12])
    part = {"cell": "inv_8", "state": "A", "input_rising": True, "output_rising": False, "points": POINTS,
            "delay": (d0[None, :] + x @ S_DELAY.T) * 1e12, "transition": (t0[None, :] + x @ S_SLEW.T) * 1e12}
    terms = [(d0, S_DELAY, np.zeros((2, 4))), (t0, S_SLEW, np.zeros((2, 4)))]
    return part, x, terms


def tables(delay_sigma, slew_sigma):
    """Sigma tables (ns) of a falling output, the two points at two corners of the grid."""
    def grid_table(values):
        table = np.full((3, 3), 0.5e-3)
        table[0, 0], table[2, 2] = values
        return {"index_1": np.array(GRID["index_1"]), "index_2": np.array(GRID["index_2"]), "values": table}
    return {"ocv_sigma_cell_fall": grid_table(delay_sigma), "ocv_sigma_fall_transition": grid_table(slew_sigma),
            "ocv_sigma_cell_rise": grid_table((9e-3, 9e-3)), "ocv_sigma_rise_transition": grid_table((8e-3, 8e-3))}


STATS = {"delay": np.full((3, 3), 0.0), "mean_shift": np.zeros((3, 3))}
STATS["delay"][0, 0], STATS["delay"][2, 2] = 20e-12, 90e-12


def test_exact_sigma_passes_and_swapped_transition_tables_fail():
    part, x, terms = part_and_terms()
    delay_sigma = [np.linalg.norm(row) * 1e9 for row in S_DELAY]
    slew_sigma = [np.linalg.norm(row) * 1e9 for row in S_SLEW]
    rows = sigma.judge_part(part, x, terms, tables(delay_sigma, slew_sigma), STATS, GRID, False)
    assert all(row["pass"] for row in rows)
    assert rows[1]["monte_carlo_sigma"] == pytest.approx(np.linalg.norm(S_DELAY[1]), rel=1e-9)

    # The rise and fall transition tables swapped: the fall output reads the rise table's 8 ps
    swapped = tables(delay_sigma, slew_sigma)
    swapped["ocv_sigma_fall_transition"], swapped["ocv_sigma_rise_transition"] = (
        swapped["ocv_sigma_rise_transition"], swapped["ocv_sigma_fall_transition"])
    rows = sigma.judge_part(part, x, terms, swapped, STATS, GRID, False)
    assert [row["slew_verdict"] for row in rows] == ["miss", "miss"] and not any(row["pass"] for row in rows)


@pytest.mark.parametrize("offset_ps, verdict", [(0.99, "pass"), (1.01, "miss"), (-0.99, "pass"), (-1.01, "miss")])
def test_written_sigma_just_inside_and_past_one_ps(offset_ps, verdict):
    part, x, terms = part_and_terms()
    delay_sigma = [np.linalg.norm(row) * 1e9 + offset_ps * 1e-3 for row in S_DELAY]
    slew_sigma = [np.linalg.norm(row) * 1e9 for row in S_SLEW]
    rows = sigma.judge_part(part, x, terms, tables(delay_sigma, slew_sigma), STATS, GRID, False)
    assert [row["sigma_verdict"] for row in rows] == [verdict, verdict]


def test_mean_past_two_ps_misses_where_two_ps_is_the_larger_bound():
    part, x, terms = part_and_terms()
    delay_sigma = [np.linalg.norm(row) * 1e9 for row in S_DELAY]
    slew_sigma = [np.linalg.norm(row) * 1e9 for row in S_SLEW]
    shifted = {**STATS, "mean_shift": np.full((3, 3), 2.1e-12)}
    rows = sigma.judge_part(part, x, terms, tables(delay_sigma, slew_sigma), shifted, GRID, False)
    # 2 ps holds at 20 ps of delay, 5% (4.5 ps) at 90 ps
    assert rows[0]["mean_verdict"] == "miss" and rows[1]["mean_verdict"] == "pass"
    shifted = {**STATS, "mean_shift": np.full((3, 3), 1.9e-12)}
    rows = sigma.judge_part(part, x, terms, tables(delay_sigma, slew_sigma), shifted, GRID, False)
    assert rows[0]["mean_verdict"] == "pass"


def test_point_off_the_grid_fails():
    with pytest.raises(SigmaError, match="not a grid point"):
        sigma.at_point(tables((1, 1), (1, 1))["ocv_sigma_cell_fall"], 0.02, 0.001)


def test_draws_of_the_wrong_count_fail():
    part, x, terms = part_and_terms()
    with pytest.raises(montecarlo.MonteCarloError):
        sigma.judge_part(part, x[:-2], terms, tables((1, 1), (1, 1)), STATS, GRID, False)


def test_reader_finds_the_sigma_tables_of_a_written_library(written):  # noqa: F811
    path, grid, table_sigma, _ = written
    found = sigma.sigma_groups(path, "sky130_fd_sc_hd__inv_8", "A", "negative_unate")
    assert set(found) == {""} and set(found[""]) == set(liberty.SIGMA_TABLES)
    assert sigma.at_point(found[""]["ocv_sigma_cell_fall"], grid["index_1"][2], grid["index_2"][3]) == \
        pytest.approx(table_sigma["cell_fall"][2, 3], rel=1e-5)


def test_reader_fails_on_a_library_without_sigma_groups(written, tmp_path):  # noqa: F811
    path = written[0]
    text = path.read_text()
    start = text.index("                ocv_sigma_cell_rise")
    end = text.index("}", text.index("values", start)) + 1
    plain = tmp_path / "plain.lib"
    plain.write_text(text[:start] + text[end:])
    with pytest.raises(SigmaError, match="0 ocv_sigma_cell_rise tables"):
        sigma.sigma_groups(plain, "sky130_fd_sc_hd__inv_8", "A", "negative_unate")
    with pytest.raises(SigmaError, match="not found once"):
        sigma.sigma_groups(path, "sky130_fd_sc_hd__inv_4", "A", "negative_unate")


def test_an_arc_written_with_lvf_but_not_judged_is_named(tmp_path, monkeypatch):
    """The arcs that make lvf writes with sigma tables: each of their states must have been judged."""
    import json
    monkeypatch.chdir(tmp_path)
    arc = {"related_pin": "A", "timing_sense": "negative_unate", "side_states": [{}], "whens": [""],
           "output_edges": {"rise": "fall", "fall": "rise"}}
    (tmp_path / "build" / "nldm" / "tt").mkdir(parents=True)
    (tmp_path / "build" / "nldm" / "tt" / "inv_8.json").write_text(json.dumps({"grid": GRID, "arcs": [{"arc": arc}]}))
    data = {"corners": [{"name": "tt", "cells": {"inv_8": {}}}]}
    assert sigma.written_without_check(data, set(), set()) == []
    (tmp_path / "build" / "statistics" / "tt" / "inv_8").mkdir(parents=True)
    figures = {"sigma": [[1e-12]], "slew_sigma": [[1e-12]]}
    (tmp_path / "build" / "statistics" / "tt" / "inv_8" / "A.json").write_text(json.dumps(
        {"edges": [{"output": "rise", "tables": figures}, {"output": "fall", "tables": figures}]}))
    assert sigma.written_without_check(data, set(), set()) == [("tt", "inv_8", "A")]
    assert sigma.written_without_check(data, set(), {("tt", "inv_8", "A")}) == []
    assert sigma.written_without_check(data, {("inv_8", "tt", "A")}, set()) == []
