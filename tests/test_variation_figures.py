import json

import numpy as np
import pytest
from numpy.testing import assert_allclose

from cornersigma import variation

# Sensitivities (ps per sigma) of the stubbed solver and direct runs, parameters x points, every entry
# different so that a swap of parameters, points, sign or figure shows
DELAY = np.array([[0.4, 0.7, 1.1], [-0.2, -0.5, -0.9], [1.3, 1.8, 2.6], [0.05, 0.15, 0.35]])
TRANSITION = np.array([[0.9, -0.3, 0.6], [0.25, 0.45, -1.2], [-2.1, 0.8, 1.5], [0.6, 0.02, -0.07]])
POINTS = [(0.05, 0.002), (0.12, 0.023), (0.4, 0.09)]


def curvature(x):
    # Even in X, so half the difference of the +1 and -1 runs cancels it exactly
    return 0.3 * float(np.asarray(x) @ np.asarray(x))


# Fitted tables through the solver

def test_perturbed_tables_add_x_times_the_first_order_terms():
    generator = np.random.Generator(np.random.PCG64(21))
    current = generator.standard_normal((2, 3))
    first = generator.standard_normal((4, 2, 3))
    fitted = {"current": current, "current_first": first, "current_second": 5 + first,
              "current_residual": np.ones((2, 3)), "vi": np.array([0.0, 0.9])}
    x = np.array([0.5, -1.0, 2.0, 0.25])
    tables = variation.perturbed_tables(fitted, x)
    assert sorted(tables) == ["current", "vi"]
    assert_allclose(tables["current"], current + sum(x[j] * first[j] for j in range(4)), rtol=0, atol=1e-12)
    assert_allclose(variation.perturbed_tables(fitted, [0.0, 0.0, -1.0, 0.0])["current"], current - first[2])
    assert_allclose(tables["vi"], fitted["vi"])


@pytest.mark.parametrize("fitted, x", [
    ({"current": np.zeros(3), "current_first": np.zeros((4, 1))}, [1.0, 0.0, 0.0, 0.0]),
    ({"current": np.zeros(3), "current_first": np.zeros((3, 3))}, [1.0, 0.0, 0.0, 0.0]),
    ({"current": np.zeros(3), "current_first": np.zeros((4, 3))}, [1.0, 0.0, 0.0]),
    ({"vi": np.zeros(3), "current_first": np.zeros((4, 3))}, [1.0, 0.0, 0.0, 0.0]),
])
def test_garbled_fitted_tables_fail(fitted, x):
    with pytest.raises(variation.VariationError):
        variation.perturbed_tables(fitted, x)


@pytest.fixture
def linear_solver(monkeypatch):
    """A solver whose delay and transition are linear in the shift, plus an even curvature; the
    fitted tables carry the shift itself, so X . first is all the stub sees."""
    calls = []

    def solve(model, corner, slews, loads, input_rising, output_rising):
        calls.append((corner, input_rising, output_rising))
        assert_allclose(slews, [p[0] for p in POINTS])
        assert_allclose(loads, [p[1] for p in POINTS])
        delay = 50.0 + model @ DELAY + curvature(model)
        transition = 30.0 + model @ TRANSITION - curvature(model)
        return delay / 1e3, transition / 1e3

    monkeypatch.setattr(variation, "model_of", lambda tables: tables["shift"])
    monkeypatch.setattr(variation.build, "solve_points", solve)
    return calls


def test_solver_sensitivities_are_half_the_differences_per_parameter_and_point(linear_solver):
    fitted = {"shift": np.zeros(4), "shift_first": np.eye(4)}
    delay, transition = variation.solver_sensitivities(fitted, {"name": "tt"}, POINTS, True, False)
    assert_allclose(delay, DELAY, rtol=0, atol=1e-9)
    assert_allclose(transition, TRANSITION, rtol=0, atol=1e-9)
    assert linear_solver == [({"name": "tt"}, True, False)] * 8


def test_the_solver_needs_points(linear_solver):
    with pytest.raises(variation.VariationError):
        variation.solver_sensitivities({"shift": np.zeros(4), "shift_first": np.eye(4)}, {}, [], True, False)


# Direct transients

DIRECT_DELAY = {True: DELAY[:, :2], False: -1.5 * DELAY[:, :2] + 0.01}


@pytest.fixture
def direct_runs(tmp_path, monkeypatch):
    """Eight finished runs of two input edges at two points, listed out of unit_shifts order. Returns
    the manifest, which a test may change before reading it."""
    parts = [{"kind": "edge", "cell": "inv_8", "state": "A", "input_rising": rising, "output_rising": not rising,
              "points": [list(p) + ["centre"] for p in POINTS[:2]], "edges": []} for rising in (True, False)]
    manifest = []
    for index in (5, 2, 7, 0, 3, 6, 1, 4):
        folder = tmp_path / f"run{index}"
        folder.mkdir()
        (folder / "meta.json").write_text(json.dumps({"parts": parts}))
        manifest.append({"corner": "tt_025C_1v80", "x": variation.unit_shifts()[index].tolist(),
                         "folder": str(folder)})
    shift_of = {entry["folder"]: np.array(entry["x"]) for entry in manifest}

    def edge_results(folder, part, corner):
        x = shift_of[str(folder)]
        delays = 60.0 + x @ DIRECT_DELAY[part["input_rising"]] + curvature(x)
        transitions = 20.0 + x @ TRANSITION[:, :2]
        return [{"delay": float(d), "transition": float(t)} for d, t in zip(delays, transitions)]

    monkeypatch.setattr(variation, "read_manifest", lambda purpose: manifest)
    monkeypatch.setattr(variation.corners_module, "load", lambda path: {"corners": [{"name": "tt_025C_1v80"}]})
    monkeypatch.setattr(variation.spice, "is_done", lambda folder: True)
    monkeypatch.setattr(variation, "edge_results", edge_results)
    return manifest


def test_direct_sensitivities_are_half_the_differences_in_parameter_order(direct_runs):
    found = variation.direct_sensitivities()
    assert sorted(found) == [("tt_025C_1v80", "inv_8", "A", "fall"), ("tt_025C_1v80", "inv_8", "A", "rise")]
    assert_allclose(found[("tt_025C_1v80", "inv_8", "A", "rise")]["delay"], DIRECT_DELAY[True], rtol=0, atol=1e-12)
    assert_allclose(found[("tt_025C_1v80", "inv_8", "A", "fall")]["delay"], DIRECT_DELAY[False], rtol=0, atol=1e-12)


@pytest.mark.parametrize("change", ["missing", "twice", "stray"])
def test_direct_runs_that_are_not_the_eight_unit_shifts_fail(direct_runs, change):
    if change == "missing":
        direct_runs.pop(3)
    elif change == "twice":
        direct_runs.append(dict(direct_runs[0]))
    else:
        direct_runs[2] = {**direct_runs[2], "x": [0.5, 0.0, 0.0, 0.0]}
    with pytest.raises(variation.VariationError):
        variation.direct_sensitivities()


def test_an_unfinished_direct_run_fails(direct_runs, monkeypatch):
    monkeypatch.setattr(variation.spice, "is_done", lambda folder: not folder.endswith("run6"))
    with pytest.raises(variation.VariationError, match="not finished"):
        variation.direct_sensitivities()


# Corner probe

def probe_case(order=1):
    slopes = np.array([1.0, -2.0, 2.0, 4.0])
    bends = np.array([0.3, -0.1, 0.05, 0.2])
    shifts = np.array([[40.0 + s + c, 40.0 - s + c] for s, c in zip(slopes, bends)]).ravel()
    x = np.random.Generator(np.random.PCG64(31)).standard_normal((20, 4))[::order]
    return shifts, x, 40.0 + x @ slopes + 0.25 * x[:, 2] ** 2


@pytest.mark.parametrize("order", [1, -1])
def test_probe_figures_from_the_shifts_and_the_draws(order):
    shifts, x, delays = probe_case(order)
    row = variation.probe_figures(40.0, shifts, x, delays)
    assert row["delay_ps"] == 40.0
    assert_allclose(row["slopes_ps"], [1.0, -2.0, 2.0, 4.0], rtol=0, atol=1e-12)
    assert row["first_order_sigma_ps"] == pytest.approx(5.0, rel=1e-12)
    assert_allclose(row["quadratic_ps"], [0.0, 0.0, 0.25, 0.0], rtol=0, atol=1e-9)
    worst = int(np.argmax(np.abs(x[:, 2])))
    assert row["worst_rest_x"] == x[worst].tolist()
    assert row["worst_rest_ps"] == pytest.approx(0.25 * x[worst, 2] ** 2, rel=1e-9)
    assert row["monte_carlo_mean_shift"] == pytest.approx(np.mean(0.25 * x[:, 2] ** 2), rel=1e-9)
    assert row["monte_carlo_sigma"] == variation.control_variate(delays, x, 40.0, row["slopes_ps"])["sigma"]


def test_probe_figures_need_every_shift_and_a_delay_per_draw():
    shifts, x, delays = probe_case()
    with pytest.raises(variation.VariationError):
        variation.probe_figures(40.0, shifts[:-1], x, delays)
    with pytest.raises(variation.VariationError):
        variation.probe_figures(40.0, shifts, x, delays[:-1])


# Control variate

def antithetic(count, seed):
    half = np.random.Generator(np.random.PCG64(seed)).standard_normal((count // 2, 4))
    x = np.empty((count, 4))
    x[0::2], x[1::2] = half, -half
    return x


def independent(count, seed):
    return np.random.Generator(np.random.PCG64(seed)).standard_normal((count, 4))


SLOPES = np.array([1.0, 0.0, 0.0, 0.0])


def cubic(x):
    return x[:, 0] + 0.1 * x[:, 0] ** 3


def test_control_variate_sigma_of_a_cubic_delay():
    # var(X + 0.1 X^3) = E[X^2] + 0.2 E[X^4] + 0.01 E[X^6] = 1 + 0.6 + 0.15. The rest is odd in X,
    # so antithetic pairs keep the cross term.
    x = variation.draws(200_000, "probe")
    result = variation.control_variate(cubic(x), x, 0.0, SLOPES)
    assert result["sigma"] == pytest.approx(np.sqrt(1.75), rel=0.01)
    assert result["mean_shift"] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("sample", [antithetic, independent])
def test_the_standard_error_of_sigma_matches_its_spread_over_repeated_runs(sample):
    # The reported error is compared as an rms over the runs, because a 100-draw estimate of it is
    # skewed low by the X^6 tail of this delay
    runs = [variation.control_variate(cubic(x), x, 0.0, SLOPES) for x in (sample(100, seed) for seed in range(200))]
    spread = np.std([run["sigma"] for run in runs], ddof=1)
    reported = np.sqrt(np.mean([run["sigma_error"] ** 2 for run in runs]))
    assert reported == pytest.approx(spread, rel=0.2)


@pytest.mark.parametrize("sample", [antithetic, independent])
def test_the_standard_error_of_the_mean_shift_matches_its_spread(sample):
    runs = [variation.control_variate(x[:, 0] + 0.5 * x[:, 0] ** 2, x, 0.0, SLOPES)
            for x in (sample(100, seed) for seed in range(200))]
    spread = np.std([run["mean_shift"] for run in runs], ddof=1)
    reported = np.sqrt(np.mean([run["mean_error"] ** 2 for run in runs]))
    assert reported == pytest.approx(spread, rel=0.2)


def test_an_odd_rest_has_no_mean_error_on_antithetic_pairs():
    x = antithetic(100, 3)
    result = variation.control_variate(cubic(x), x, 0.0, SLOPES)
    assert result["mean_shift"] == pytest.approx(0.0, abs=1e-12)
    assert result["mean_error"] == pytest.approx(0.0, abs=1e-12)


def test_garbled_monte_carlo_inputs_fail():
    x = antithetic(100, 3)
    delays = cubic(x)
    with pytest.raises(variation.VariationError):
        variation.control_variate(delays[:-1], x, 0.0, SLOPES)
    with pytest.raises(variation.VariationError):
        variation.control_variate(delays, x[:, :3], 0.0, SLOPES[:3])
    with pytest.raises(variation.VariationError):
        variation.control_variate(np.where(np.arange(100) == 41, np.nan, delays), x, 0.0, SLOPES)
    with pytest.raises(variation.VariationError):
        variation.control_variate(delays[:2], x[:2], 0.0, SLOPES)


# Setting comparison

def setting_row(delay, transition, points=POINTS):
    return {"corner": "tt", "cell": "inv_8", "state": "A", "output": "rise", "points": list(points),
            "delay": np.asarray(delay).tolist(), "transition": np.asarray(transition).tolist()}


REFERENCE = 1.0 + np.arange(4)[:, None] + 0.5 * np.arange(3)[None, :]


@pytest.mark.parametrize("worst, runner_up", [((2, 1), (1, 2)), ((1, 2), (2, 1))])
def test_the_worst_sensitivity_is_named_where_it_sits(worst, runner_up):
    # The worst misses by twice its bound and the runner-up by 1.6 times; the largest miss in ps
    # sits at a 40 ps reference and is inside its bound
    reference = REFERENCE.copy()
    reference[3, 0] = 40.0
    candidate = reference.copy()
    candidate[3, 0] += 1.5
    candidate[worst] -= 2.0 * 0.05 * reference[worst]
    candidate[runner_up] += 1.6 * 0.05 * reference[runner_up]
    rows = variation.compare_settings([setting_row(candidate, reference)], [setting_row(reference, candidate)])
    assert [row["figure"] for row in rows] == ["delay", "transition"]
    for row in rows:
        assert row["worst_parameter"] == variation.PARAMETERS[worst[0]]
        assert row["worst_point"] == list(POINTS[worst[1]])
        assert row["worst_ps"] == pytest.approx(0.1 * reference[worst])
        assert not row["pass"]
    assert rows[0]["worst_ratio"] == pytest.approx(2.0)
    assert rows[0]["reference_ps"] == reference[worst]
    assert rows[1]["reference_ps"] == candidate[worst]


def test_a_setting_just_past_its_bound_fails():
    reference = np.full((4, 3), 2.0)
    inside, outside = reference.copy(), reference.copy()
    inside[2, 1] += 0.099
    outside[2, 1] += 0.101
    assert all(row["pass"] for row in variation.compare_settings([setting_row(inside, inside)],
                                                                 [setting_row(reference, inside)]))
    rows = variation.compare_settings([setting_row(reference, outside)], [setting_row(reference, reference)])
    assert [row["pass"] for row in rows] == [True, False]


def test_an_empty_comparison_fails():
    with pytest.raises(variation.VariationError, match="no arc-state"):
        variation.compare_settings([], [])


@pytest.mark.parametrize("candidate, reference", [
    ([setting_row(REFERENCE, REFERENCE)], [setting_row(REFERENCE[:, :2], REFERENCE[:, :2], POINTS[:2])]),
    ([setting_row(REFERENCE, REFERENCE)], [setting_row(REFERENCE, REFERENCE, POINTS[::-1])]),
    ([setting_row(REFERENCE[:3], REFERENCE[:3])], [setting_row(REFERENCE[:3], REFERENCE[:3])]),
    ([setting_row(REFERENCE, REFERENCE[:, :2])], [setting_row(REFERENCE, REFERENCE)]),
    ([setting_row(np.zeros((4, 0)), np.zeros((4, 0)), [])], [setting_row(np.zeros((4, 0)), np.zeros((4, 0)), [])]),
    ([setting_row(REFERENCE, REFERENCE)] * 2, [setting_row(REFERENCE, REFERENCE),
                                               {**setting_row(REFERENCE, REFERENCE), "output": "fall"}]),
])
def test_garbled_setting_rows_fail(candidate, reference):
    with pytest.raises(variation.VariationError):
        variation.compare_settings(candidate, reference)


def test_accept_fails_on_a_run_with_no_sensitivities(tmp_path, monkeypatch):
    monkeypatch.setattr(variation.build, "BUILD", tmp_path)
    monkeypatch.setattr(variation.corners_module, "load", lambda path: {"corners": []})
    monkeypatch.setattr(variation.build, "load_arcs", lambda: {})
    monkeypatch.setattr(variation, "do_render", lambda *args: [])
    monkeypatch.setattr(variation, "do_run", lambda *args: None)
    monkeypatch.setattr(variation, "setting_sensitivities", lambda purpose, data, all_arcs: [])
    with pytest.raises(variation.VariationError, match="no arc-state"):
        variation.do_accept(["inv_8"])
    assert not (tmp_path / "reports" / "setting.json").exists()
