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


# Hand values on index_1 = [1, 4] ns: the chord of a + c s^2 misses by c f (1 - f) h^2 = 2c at
# both third points (s = 2 and 3), and the 5% bound is smallest where the delay is, so the
# worst point is s = 2 for a + c s^2 and s = 3 for the mirror a + c (5 - s)^2.

HAND_SLEWS = [1.0, 4.0]
HAND_LOADS = [0.002, 0.05]


def quadratic(a, c, mirrored=False, weights=(1.0, 1.0), flat_first=False):
    """Delay a + c s^2 (or its mirror) scaled by a weight linear in load, beside a flat transition."""
    low, high = HAND_LOADS

    def evaluate(points):
        slews = np.array([p[0] for p in points])
        loads = np.array([p[1] for p in points])
        bend = (5.0 - slews) ** 2 if mirrored else slews ** 2
        weight = weights[0] + (weights[1] - weights[0]) * (loads - low) / (high - low)
        delay = a + c * bend * weight
        flat = 0.03 + 0.01 * slews
        return np.stack([flat, delay] if flat_first else [delay, flat], axis=1)
    return evaluate


def coefficient_for(ratio, a):
    # 2c / (0.05 (a + 4c)) = ratio
    return 0.05 * ratio * a / (2.0 - 0.2 * ratio)


@pytest.mark.parametrize("mirrored", [False, True], ids=["worst_at_one_third", "worst_at_two_thirds"])
def test_worst_ratio_by_hand(mirrored):
    # a = 0.2, c = 0.004: error 2c = 0.008 ns against 5% of 0.2 + 4 * 0.004 = 0.0108 ns
    expected = 0.008 / 0.0108
    assert expected == pytest.approx(20 / 27, rel=1e-12)
    ratios = grids.worst_interval(HAND_SLEWS, HAND_LOADS, quadratic(0.2, 0.004, mirrored), 5.0, 2.0)
    assert ratios["index_1"][0] == pytest.approx(expected, rel=1e-9)
    assert ratios["index_2"][0] == pytest.approx(0.0, abs=1e-12)
    assert ratios["cells"][0, 0] == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("mirrored", [False, True], ids=["worst_at_one_third", "worst_at_two_thirds"])
def test_worst_ratio_by_hand_on_the_picosecond_floor(mirrored):
    # a = 0.01, c = 0.0004: 5% of 0.0116 ns is below the 2 ps floor, so error 0.0008 / 0.002
    ratios = grids.worst_interval(HAND_SLEWS, HAND_LOADS, quadratic(0.01, 0.0004, mirrored), 5.0, 2.0)
    assert ratios["index_1"][0] == pytest.approx(0.0008 / 0.002, rel=1e-9)


@pytest.mark.parametrize("flat_first", [False, True], ids=["delay_first", "delay_last"])
@pytest.mark.parametrize("weights", [(1.0, 0.5), (0.5, 1.0)], ids=["bent_load_first", "bent_load_last"])
def test_worst_ratio_is_found_in_any_order(weights, flat_first):
    # At the half-weight load the error is c = 0.004 against 5% of 0.2 + 2 * 0.004, which is smaller
    assert 0.004 / (0.05 * 0.208) < 20 / 27
    evaluate = quadratic(0.2, 0.004, weights=weights, flat_first=flat_first)
    ratios = grids.worst_interval(HAND_SLEWS, HAND_LOADS, evaluate, 5.0, 2.0)
    assert ratios["index_1"][0] == pytest.approx(20 / 27, rel=1e-9)
    assert ratios["index_2"][0] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("mirrored", [False, True], ids=["worst_at_one_third", "worst_at_two_thirds"])
def test_refine_just_inside_the_target_adds_nothing(mirrored):
    c = coefficient_for(0.499, 0.2)
    grid = {"index_1": HAND_SLEWS, "index_2": HAND_LOADS}
    ratios = grids.worst_interval(HAND_SLEWS, HAND_LOADS, quadratic(0.2, c, mirrored), 5.0, 2.0)
    assert ratios["index_1"][0] == pytest.approx(0.499, rel=1e-9)
    result = grids.refine(grid, quadratic(0.2, c, mirrored), 5.0, 2.0)
    assert result["index_1"] == [] and result["index_2"] == []
    assert result["history"] == [pytest.approx(0.499, rel=1e-9)]


@pytest.mark.parametrize("mirrored", [False, True], ids=["worst_at_one_third", "worst_at_two_thirds"])
def test_refine_just_past_the_target_adds_the_midpoint(mirrored):
    c = coefficient_for(0.501, 0.2)
    grid = {"index_1": HAND_SLEWS, "index_2": HAND_LOADS}
    result = grids.refine(grid, quadratic(0.2, c, mirrored), 5.0, 2.0)
    assert result["index_1"] == [2.5] and result["index_2"] == []

    # Halving h leaves an error of c (2/9) 1.5^2 = 0.5c, worst next to the low end at 1.5 (or 3.5)
    second = 0.5 * c / (0.05 * (0.2 + 2.25 * c))
    assert result["history"] == [pytest.approx(0.501, rel=1e-9), pytest.approx(second, rel=1e-9)]


@pytest.mark.parametrize("slew_bend, load_bend, added", [
    (0.01, 0.0675, {"index_1": [1.5], "index_2": []}),
    (0.0075, 0.09, {"index_1": [], "index_2": [0.15]}),
], ids=["slew_bends_more", "load_bends_more"])
def test_missed_cell_splits_the_axis_that_bends_more(slew_bend, load_bend, added):
    # Edge errors of 0.02 and 0.015 ns pass alone but add up inside the cell
    def bowl(points):
        slews = np.array([p[0] for p in points])
        loads = np.array([p[1] for p in points])
        return np.stack([1.0 + slew_bend * slews ** 2 + load_bend * (loads / 0.3) ** 2], axis=1)

    grid = {"index_1": [0.0, 3.0], "index_2": [0.0, 0.3]}
    ratios = grids.worst_interval(grid["index_1"], grid["index_2"], bowl, 5.0, 2.0)
    assert max(ratios["index_1"][0], ratios["index_2"][0]) < grids.TARGET < ratios["cells"][0, 0]
    result = grids.refine(grid, bowl, 5.0, 2.0)
    assert {axis: result[axis] for axis in added} == added


def test_short_model_output_fails():
    short = lambda points: quadratic(0.2, 0.004)(points)[:-1]
    with pytest.raises(ValueError):
        grids.worst_interval(HAND_SLEWS, HAND_LOADS, short, 5.0, 2.0)


@pytest.mark.parametrize("where", [0, -1], ids=["first_point", "last_point"])
def test_model_that_returns_nan_fails(where):
    # The last point is inside a cell, so its NaN comes last in refine's max
    def broken(points):
        values = quadratic(0.2, 0.004)(points)
        values[where, 0] = np.nan
        return values

    with pytest.raises(grids.GridError, match="no finite"):
        grids.worst_interval(HAND_SLEWS, HAND_LOADS, broken, 5.0, 2.0)
    with pytest.raises(grids.GridError, match="no finite"):
        grids.refine({"index_1": HAND_SLEWS, "index_2": HAND_LOADS}, broken, 5.0, 2.0)


class _ChunkPool:
    """Stands in for the process pool: each job's value is a known function of its points, its
    case and its chunk, so a point put back in the wrong place shows."""

    def __init__(self):
        self.sizes = []

    def map(self, function, jobs):
        from cornersigma import build
        assert function is build._solve_chunk
        results = []
        for key, corner, slews, loads, input_rising, output_rising in jobs:
            self.sizes.append(len(slews))
            sign = (1.0 if input_rising else -1.0) * (2.0 if output_rising else 1.0)
            results.append(np.array([sign * (slews + 10.0 * loads), key[1] * slews - loads]))
        return iter(results)


def test_pool_solver_puts_every_chunk_back_in_place():
    from cornersigma import build
    slews = np.array([3.0, 1.0, 2.0, 1.0, 5.0, 0.5, 4.0])
    loads = np.array([0.2, 0.4, 0.1, 0.3, 0.6, 0.9, 0.7])
    cases = [(("tt", 2.0), True, False), (("tt", 3.0), False, True)]
    pool = _ChunkPool()
    rows = build._PoolSolver(pool, {"name": "tt"}, cases, chunk=3)(slews, loads)
    assert pool.sizes == [3, 3, 1, 3, 3, 1]
    assert np.allclose(rows, [slews + 10 * loads, 2 * slews - loads,
                              -2 * (slews + 10 * loads), 3 * slews - loads])
