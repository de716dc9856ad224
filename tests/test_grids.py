import numpy as np
import pytest

from cornersigma import grids


def curved(points):
    """Delay (ns) with strong curvature in slew above 1 ns and none in load."""
    slews = np.array([p[0] for p in points])
    loads = np.array([p[1] for p in points])
    delay = 0.05 + 2.0 * loads + 0.02 * np.maximum(slews - 1.0, 0.0) ** 2
    return np.stack([delay, delay], axis=1)


GRID = {"index_1": [0.01, 0.1, 1.0, 5.0], "index_2": [0.001, 0.01, 0.1, 1.0]}


def test_refine_adds_points_where_curved():
    result = grids.refine(GRID, curved, 5.0, 2.0)
    assert result["index_2"] == []
    assert result["index_1"] and all(1.0 < x < 5.0 for x in result["index_1"])
    assert result["history"][-1] <= grids.TARGET < result["history"][0]


def test_refine_leaves_a_linear_table_alone():
    linear = lambda points: np.array([[0.1 + p[0] + 3 * p[1]] for p in points])
    assert grids.refine(GRID, linear, 5.0, 2.0) == {"index_1": [], "index_2": [], "history": [pytest.approx(0.0)]}


def test_refine_that_cannot_converge_fails():
    wild = lambda points: np.array([[1.0 + np.sin(1e4 * p[0]) ** 2] for p in points])
    with pytest.raises(grids.GridError, match="rounds"):
        grids.refine(GRID, wild, 5.0, 2.0, max_rounds=2)


def test_merged_grid_and_bad_points():
    merged = grids.merged(GRID, {"index_1": [3.0], "index_2": []})
    assert merged["index_1"] == [0.01, 0.1, 1.0, 3.0, 5.0]
    with pytest.raises(grids.GridError, match="inside"):
        grids.merged(GRID, {"index_1": [6.0]})


def test_evaluator_solves_each_point_once():
    calls = []

    def solve(slews, loads):
        calls.append(len(slews))
        return np.vstack([slews + loads])

    evaluate = grids.Evaluator(solve)
    first = evaluate([(1.0, 2.0), (3.0, 4.0)])
    second = evaluate([(3.0, 4.0), (5.0, 6.0)])
    assert calls == [2, 1]
    assert first[:, 0].tolist() == [3.0, 7.0] and second[:, 0].tolist() == [7.0, 11.0]


def test_cell_interior_is_judged_where_both_axes_bend():
    # Each axis alone stays within the target along grid lines; together they miss inside the cells.
    def saddle(points):
        slews = np.array([p[0] for p in points])
        loads = np.array([p[1] for p in points])
        delay = 0.1 + 0.03 * (slews - 2.5) ** 2 + 30.0 * (loads - 0.5) ** 2
        return np.stack([delay], axis=1)

    grid = {"index_1": [0.0, 5.0], "index_2": [0.0, 1.0]}
    ratios = grids.worst_interval(grid["index_1"], grid["index_2"], saddle, 5.0, 2.0)
    assert ratios["cells"][0, 0] > max(ratios["index_1"][0], ratios["index_2"][0])
    result = grids.refine(grid, saddle, 5.0, 2.0, max_rounds=8)
    assert result["history"][-1] <= grids.TARGET
