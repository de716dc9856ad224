import tomllib
from pathlib import Path

import numpy as np
import pytest
from numpy.testing import assert_allclose
from scipy.linalg import expm
from scipy.optimize import brentq

from cornersigma import build, csm, kcl
from cornersigma.checks.playback import SOLVER_BOUND
from cornersigma.waveform import input_edge, last_crossing

VDD = 1.8
AXIS = np.linspace(-0.5 * VDD, 1.5 * VDD, 21)


def ladder(g1, g2, c1, c2, coupling, cap_points=7):
    """Tables of an RC ladder: the input drives the output through G1, the output drives x through
    G2, C1 and C2 go to ground and a coupling capacitance joins the output and x."""
    vi, vo, vx = np.meshgrid(AXIS, AXIS, AXIS, indexing="ij")
    currents = np.stack([g1 * (vo - vi) + g2 * (vo - vx), g2 * (vx - vo)], axis=-1)
    cap_axis = np.linspace(AXIS[0], AXIS[-1], cap_points)
    shape = (cap_points,) * 3
    capacitances = np.zeros(shape + (2, 3))
    capacitances[..., 0, 1] = c1 + coupling
    capacitances[..., 0, 2] = -coupling
    capacitances[..., 1, 1] = -coupling
    capacitances[..., 1, 2] = c2 + coupling
    return kcl.StateModel([AXIS] * 3, currents, [cap_axis] * 3, capacitances, VDD)


def ladder_half_time(g1, g2, c1, c2, coupling, load):
    """50% crossing of the output after an ideal step of the input, from the matrix exponential."""
    mass = np.array([[load + c1 + coupling, -coupling], [-coupling, c2 + coupling]])
    conductance = np.array([[g1 + g2, -g2], [-g2, g2]])
    system = -np.linalg.solve(mass, conductance)
    output = lambda t: VDD * (1 - (expm(system * t) @ np.ones(2))[0])
    return brentq(lambda t: output(t) - 0.5 * VDD, 1e-15, 1e-9)


@pytest.mark.parametrize("coupling", [0.0, 4e-15])
def test_two_node_ladder_against_closed_form(coupling):
    g1, g2, c1, c2, load = 1e-3, 0.5e-3, 5e-15, 10e-15, 3e-15
    model = ladder(g1, g2, c1, c2, coupling)
    ramp = kcl.Ramp([[0.0, 10e-12, 10e-12 + 1e-15]], [[0.0, 0.0, VDD]])
    time, vi, states = kcl.solve_states(model, ramp, np.array([load]), VDD, True, np.array([[0.0, 0.0]]),
                                        step=0.05e-12)
    t50 = last_crossing(time, states[:, 0, 0], 0.5 * VDD) - 10e-12
    assert t50 == pytest.approx(ladder_half_time(g1, g2, c1, c2, coupling, load), rel=0.005)


def test_coupling_moves_the_answer():
    # The closed form itself tells the two couplings apart, so the test above can fail
    assert ladder_half_time(1e-3, 0.5e-3, 5e-15, 10e-15, 0.0, 3e-15) != pytest.approx(
        ladder_half_time(1e-3, 0.5e-3, 5e-15, 10e-15, 4e-15, 3e-15), rel=0.02)


def test_spline_off_the_grid_in_every_axis_and_the_last_interval():
    axes = [np.array([0.0, 0.4, 1.0, 1.5, 2.0]), np.array([-1.0, 0.0, 0.5, 1.0, 3.0]),
            np.array([0.0, 1.0, 2.0, 3.0])]
    surface = lambda a, b, c: 1 + 2 * a + 3 * b + 5 * c + 0.5 * a * b + 0.25 * b * c - 0.1 * a ** 3
    grid = np.meshgrid(*axes, indexing="ij")
    values = surface(*grid)
    corners = [values[i, j, k] for i in (0, -1) for j in (0, -1) for k in (0, -1)]
    assert len(set(np.round(corners, 9))) == 8
    spline = kcl.grid_spline(axes, values)
    point = np.array([[1.83, 2.1, 2.6]])
    assert spline(point)[0] == pytest.approx(surface(1.83, 2.1, 2.6), rel=1e-9)
    assert spline(np.array([[0.2, -0.7, 0.3]]))[0] == pytest.approx(surface(0.2, -0.7, 0.3), rel=1e-9)


def uneven_model():
    """A two-state model whose tables are smooth but not polynomial, every corner different."""
    axes = [np.array([-0.1, 0.0, 0.5, 0.9, 1.4, 1.8, 1.9]), np.linspace(-0.2, 2.0, 8), np.linspace(-0.2, 2.0, 6)]
    vi, vo, vx = np.meshgrid(*axes, indexing="ij")
    currents = np.stack([1e-4 * np.tanh(vo - vi) + 2e-5 * vx * vo, 3e-5 * np.sin(vx - 0.3 * vi) + 1e-6 * vo ** 2], -1)
    cap_axes = [axes[0], np.linspace(-0.2, 2.0, 5), np.linspace(-0.2, 2.0, 4)]
    ci, co, cx = np.meshgrid(*cap_axes, indexing="ij")
    capacitances = np.stack([np.stack([1e-15 * (1 + ci + 0.1 * co), 2e-15 + 0.3e-15 * co * cx, -1e-16 * (1 + cx)], -1),
                             np.stack([0.5e-15 * ci * cx, -1e-16 * (1 + co), 3e-15 + 0.2e-15 * ci], -1)], -2)
    return kcl.StateModel(axes, currents, cap_axes, capacitances, VDD)


@pytest.mark.parametrize("held", [0.0, VDD])
def test_held_input_gives_the_same_tables(held):
    """hold_input sums the same spline in another order: at a held input every table and
    conductance equals the unheld model's, in a call that mixes held and moving inputs."""
    plain, fast = uneven_model(), uneven_model()
    fast.hold_input([held, held, -5.0])
    assert list(fast._held) == [held]
    rng = np.random.default_rng(3)
    voltages = np.column_stack([rng.uniform(-0.1, 1.9, 40), rng.uniform(-0.2, 2.0, 40), rng.uniform(-0.2, 2.0, 40)])
    voltages[::3, 0] = held
    voltages[-1] = [held, 1.97, 1.99]
    assert_allclose(fast.currents(voltages), plain.currents(voltages), rtol=1e-12, atol=1e-20)
    assert_allclose(fast.conductances(voltages), plain.conductances(voltages), rtol=1e-10, atol=1e-18)
    assert_allclose(fast.capacitances(voltages), plain.capacitances(voltages), rtol=1e-12, atol=1e-30)
    # Values of the held path differ from those at a nearby moving input, so the mask is used
    moved = voltages.copy()
    moved[::3, 0] = held + (0.05 if held == 0.0 else -0.05)
    assert np.abs(fast.currents(moved) - fast.currents(voltages)).max() > 1e-7


def test_held_input_leaves_the_solution_unchanged():
    plain, fast = ladder(1e-3, 0.5e-3, 5e-15, 10e-15, 4e-15), ladder(1e-3, 0.5e-3, 5e-15, 10e-15, 4e-15)
    ramp = kcl.Ramp([[5e-12, 25e-12], [5e-12, 60e-12]], [[0.0, VDD], [0.0, VDD]])
    loads = np.array([2e-15, 10e-15])
    plain.hold_input = lambda values: None
    start = np.zeros((2, 2))
    one = kcl.solve_states(plain, ramp, loads, VDD, True, start, step=0.2e-12)
    two = kcl.solve_states(fast, ramp, loads, VDD, True, start, step=0.2e-12)
    assert sorted(fast._held) == [0.0, VDD] and not plain._held
    assert one[0].size == two[0].size
    assert_allclose(two[2], one[2], rtol=0, atol=1e-12)


def test_spline_on_a_short_or_falling_axis_fails():
    with pytest.raises(kcl.SolverError, match="too short"):
        kcl.grid_spline([np.array([0.0, 1.0, 2.0])], np.zeros(3))
    with pytest.raises(kcl.SolverError, match="does not rise"):
        kcl.grid_spline([np.array([0.0, 2.0, 1.0, 3.0])], np.zeros(4))


def test_internal_node_leaving_the_table_fails():
    g1, g2 = 1e-3, 0.5e-3
    model = ladder(g1, g2, 5e-15, 10e-15, 0.0)
    ramp = kcl.Ramp([[0.0, 10e-12, 10e-12 + 1e-15]], [[0.0, 0.0, 1.6 * VDD]])
    with pytest.raises(kcl.SolverError, match="leaves the table"):
        kcl.solve_states(model, ramp, np.array([3e-15]), VDD, True, np.array([[0.0, 0.0]]), step=0.05e-12,
                         names=["Vi", "Vo", "a_29_47#"])


def test_tables_of_the_wrong_shape_fail():
    vi, vo, vx = np.meshgrid(AXIS, AXIS, AXIS, indexing="ij")
    with pytest.raises(kcl.SolverError, match="current tables"):
        kcl.StateModel([AXIS] * 3, np.zeros(vi.shape + (3,)), [AXIS] * 3, np.zeros(vi.shape + (2, 3)), VDD)
    with pytest.raises(kcl.SolverError, match="capacitance tables"):
        kcl.StateModel([AXIS] * 3, np.zeros(vi.shape + (2,)), [AXIS] * 3, np.zeros(vi.shape + (2, 2)), VDD)


def test_step_count_limit_is_an_error():
    model = ladder(1e-3, 0.5e-3, 5e-15, 10e-15, 0.0)
    ramp = kcl.Ramp([[0.0, 10e-12, 10e-12 + 1e-15]], [[0.0, 0.0, VDD]])
    with pytest.raises(kcl.SolverError, match="step count"):
        kcl.solve_states(model, ramp, np.array([3e-15]), VDD, True, np.array([[0.0, 0.0]]), max_steps=50)


def test_ladder_at_a_large_load():
    # The Jacobian must carry the load, or Newton oversteps and fails here
    g1, g2, c1, c2, load = 1e-3, 0.5e-3, 5e-15, 10e-15, 139.2e-15
    model = ladder(g1, g2, c1, c2, 2e-15)
    ramp = kcl.Ramp([[0.0, 10e-12, 10e-12 + 1e-15]], [[0.0, 0.0, VDD]])
    time, vi, states = kcl.solve_states(model, ramp, np.array([load]), VDD, True, np.array([[0.0, 0.0]]))
    t50 = last_crossing(time, states[:, 0, 0], 0.5 * VDD) - 10e-12
    assert t50 == pytest.approx(ladder_half_time(g1, g2, c1, c2, 2e-15, load), rel=0.005)


def test_capacitance_steps_at_the_rail_without_ringing():
    # A node capacitance of 3.62 fF below VDD and 2.64 fF above, held at points 0.03 VDD either side
    x = np.array([-0.25, -0.03, 0.03, 0.25, 0.5, 0.75, 0.97, 1.03, 1.25]) * VDD
    cap_axes = [np.linspace(AXIS[0], AXIS[-1], 5), np.linspace(AXIS[0], AXIS[-1], 5), x]
    capacitances = np.zeros((5, 5, x.size, 2, 3))
    capacitances[..., 1, 2] = np.where(x > VDD, 2.64e-15, 3.62e-15)[None, None, :]
    capacitances[..., 0, 1] = 1e-15
    vi, vo, vx = np.meshgrid(AXIS, AXIS, AXIS, indexing="ij")
    currents = np.stack([vo - vi, vx - vo], axis=-1) * 1e-3
    model = kcl.StateModel([AXIS] * 3, currents, cap_axes, capacitances, VDD)
    below = model.capacitances(np.array([[0.9, 0.9, v * VDD] for v in (0.8, 0.9, 0.96)]))[:, 1, 2]
    above = model.capacitances(np.array([[0.9, 0.9, v * VDD] for v in (1.04, 1.1, 1.2)]))[:, 1, 2]
    assert np.allclose(below, 3.62e-15) and np.allclose(above, 2.64e-15)


def test_split_resample_keeps_cubics_between_the_rail_pairs():
    x = np.array([-0.25, -0.03, 0.03, 0.25, 0.5, 0.75, 0.97, 1.03, 1.25])
    inner = lambda v: 1 + v - 2 * v ** 2 + 0.7 * v ** 3
    values = np.where(x > 1.0, 5.0, np.where(x < 0.0, -3.0, inner(x)))
    fine, result = kcl.split_resample(x, values[:, None] * np.ones((1, 2)), 0, 1.0)
    middle = (fine >= 0.03) & (fine <= 0.97)
    assert np.allclose(result[middle, 0], inner(fine[middle]))
    assert np.allclose(result[fine >= 1.03, 1], 5.0) and np.allclose(result[fine <= -0.03, 1], -3.0)
    # Straight across each gap, so nothing overshoots either side
    gap = (fine > 0.97) & (fine < 1.03)
    assert np.all(result[gap, 0] >= inner(0.97)) and np.all(result[gap, 0] <= 5.0)


def test_rail_pairs_are_found_on_an_axis_with_uneven_steps():
    # The output's capacitance axis of o21ai_2 at 1.8 V, where a step of 4.03 fF at 1.375 VDD
    # once rang to -1.5 fF through a single cubic
    vo = np.array([-0.675, -0.054, 0.054, 0.18, 0.36, 0.54, 0.72, 0.9, 1.08, 1.26, 1.44, 1.62, 1.746, 1.854, 2.475])
    c = np.array([2.14, 1.95, 1.972, 1.959, 1.951, 1.953, 1.96, 1.933, 1.764, 1.63, 1.627, 1.762, 2.586, 2.185, 4.031])
    fine, result = kcl.split_resample(vo, c, 0, 1.8)
    assert result.min() >= c.min() - 0.2 and result[fine > 1.854].min() >= 2.185 - 1e-9


@pytest.mark.parametrize("count", [1, 2])
def test_every_node_grid_keeps_the_rail_pairs_and_spans_its_tables(count):
    from cornersigma import csm
    vdd = 1.6
    layout = csm.node_axes(vdd, count)
    axes, cap_axes = layout["axes"], layout["cap_axes"]
    for axis in cap_axes[1:]:
        for rail in (0.0, vdd):
            assert np.any(np.isclose(axis, rail - 0.03 * vdd)) and np.any(np.isclose(axis, rail + 0.03 * vdd))
    # Eighths of VDD between the rail pairs of every state node, where its capacitances change most
    for axis in cap_axes[2:]:
        assert all(np.any(np.isclose(axis, k * vdd / 8)) for k in range(1, 8))
    for axis, cap_axis in zip(axes, cap_axes):
        assert np.all(np.diff(axis) > 0) and np.all(np.diff(cap_axis) > 0)
        assert cap_axis[0] >= axis[0] - 1e-12 and cap_axis[-1] <= axis[-1] + 1e-12


@pytest.mark.parametrize("count, dc_vi, x_points, cap_points", [
    (1, None, 31, [15, 15, 13]),
    (2, [-0.75, -0.375] + [k / 20 for k in range(21)] + [1.375, 1.75], 61, [9, 15, 13, 13]),
], ids=["one", "two"])
def test_node_grids_as_documented(count, dc_vi, x_points, cap_points):
    # x at VDD/20 for one node and VDD/40 for two, and the capacitances' Vo at tenths of VDD with
    # the rail pairs and the ends of the output's axis (-0.375 and 1.375 VDD at 1.8 V)
    layout = csm.node_axes(VDD, count)
    vi, vo = layout["axes"][:2]
    assert_allclose(vi, csm.vi_axis(VDD) if dc_vi is None else np.asarray(dc_vi) * VDD, rtol=0, atol=1e-12)
    assert_allclose(vo, csm.vo_axis(VDD), rtol=0, atol=0)
    x = np.linspace(-0.25, 1.25, x_points) * VDD
    for axis in layout["axes"][2:]:
        assert_allclose(axis, x, rtol=0, atol=1e-12)
    assert layout["dc_x"] == pytest.approx((-0.25 * VDD, 1.25 * VDD, 1.5 * VDD / (x_points - 1)), abs=1e-12)

    cap_vo = [-0.375, -0.03, 0.03, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.97, 1.03, 1.375]
    assert_allclose(layout["cap_axes"][1], np.asarray(cap_vo) * VDD, rtol=0, atol=1e-12)
    assert [axis.size for axis in layout["cap_axes"]] == cap_points


def test_a_node_count_without_a_grid_fails():
    from cornersigma import csm
    with pytest.raises(csm.TableError, match="no grid for 0"):
        csm.node_axes(1.8, 0)


# Linear networks under a ramp

NETWORKS = Path(__file__).parent / "cases" / "linear_networks.toml"


def network(name, flip_input=False, transpose_mass=False):
    """A ladder of tests/cases/linear_networks.toml as arrays, with the input's column negated or the
    states' block transposed if asked."""
    with open(NETWORKS, "rb") as handle:
        net = tomllib.load(handle)[name]
    conductance, capacitance = np.asarray(net["conductance"]), np.asarray(net["capacitance"])
    if flip_input:
        capacitance[:, 0] = -capacitance[:, 0]
    if transpose_mass:
        capacitance[:, 1:] = capacitance[:, 1:].T.copy()
    return conductance, capacitance, net["load"], net["transition"]


def linear_model(conductance, capacitance, points=11, cap_points=5):
    """State model of a linear network on tables over -0.5 to 1.5 VDD in every axis."""
    states = conductance.shape[0]
    axis = np.linspace(-0.5 * VDD, 1.5 * VDD, points)
    grid = np.stack(np.meshgrid(*[axis] * (states + 1), indexing="ij"), axis=-1)
    cap_axis = np.linspace(axis[0], axis[-1], cap_points)
    capacitances = np.broadcast_to(capacitance, (cap_points,) * (states + 1) + capacitance.shape)
    return kcl.StateModel([axis] * (states + 1), grid @ conductance.T, [cap_axis] * (states + 1),
                          capacitances.copy(), VDD)


class ClosedForm:
    """States of a linear network under a piecewise-linear input, from DC at the first input
    value. Each segment is solved by the matrix exponential of (S, Vi, 1)."""

    def __init__(self, conductance, capacitance, load, times, values):
        self.states = states = conductance.shape[0]
        self.times = np.asarray(times, dtype=float)
        mass = capacitance[:, 1:] + np.diag([load] + [0.0] * (states - 1))
        rates = np.append(np.diff(values) / np.diff(self.times), 0.0)
        self.systems = []
        for rate in rates:
            matrix = np.zeros((states + 2, states + 2))
            matrix[:states, :states] = -np.linalg.solve(mass, conductance[:, 1:])
            matrix[:states, states] = -np.linalg.solve(mass, conductance[:, 0])
            matrix[:states, states + 1] = -np.linalg.solve(mass, capacitance[:, 0]) * rate
            matrix[states, states + 1] = rate
            self.systems.append(matrix)
        start = -np.linalg.solve(conductance[:, 1:], conductance[:, 0] * values[0])
        self.at_breakpoints = [np.concatenate([start, [values[0], 1.0]])]
        for k in range(len(self.times) - 1):
            span = self.times[k + 1] - self.times[k]
            self.at_breakpoints.append(expm(self.systems[k] * span) @ self.at_breakpoints[-1])

    def __call__(self, t):
        k = int(np.searchsorted(self.times, t, side="right")) - 1
        return (expm(self.systems[k] * (t - self.times[k])) @ self.at_breakpoints[k])[:self.states]

    def sample(self, stop, step=0.1e-12):
        """Times and states (times, states) from 0 to stop, at most `step` apart within each segment."""
        times, states = [], []
        ends = np.append(self.times[1:], np.inf)
        for k, (begin, end) in enumerate(zip(self.times, ends)):
            end = min(end, stop)
            if end <= begin:
                continue
            count = int(np.ceil((end - begin) / step))
            advance = expm(self.systems[k] * (end - begin) / count)
            value = self.at_breakpoints[k]
            for j in range(count + 1):
                times.append(begin + j * (end - begin) / count)
                states.append(value[:self.states])
                value = advance @ value
        return np.asarray(times), np.asarray(states)


def exact_crossing(solution, state, level, stop):
    """Last time a state of the exact solution passes `level` before `stop`."""
    time, states = solution.sample(stop)
    trace = states[:, state] - level
    change = np.flatnonzero(np.sign(trace[1:]) != np.sign(trace[:-1]))
    assert change.size, f"state {state} never passes {level:.4g} V before {stop:.4g} s"
    k = change[-1]
    return brentq(lambda t: solution(t)[state] - level, time[k], time[k + 1], xtol=1e-18)


def solver_bound(reference):
    """How far two solutions of one model may differ (s), as the playback check allows."""
    percent, picoseconds = SOLVER_BOUND
    return max(percent / 100 * abs(reference), picoseconds * 1e-12)


def ramp_delays(solution, states, stop, start, transition):
    """Each state's 50% crossing after the input's, and the output's 20% to 80% time."""
    delays = [exact_crossing(solution, k, 0.5 * VDD, stop) - (start + transition / 2) for k in range(states)]
    rise = exact_crossing(solution, 0, 0.8 * VDD, stop) - exact_crossing(solution, 0, 0.2 * VDD, stop)
    return np.array(delays), rise


@pytest.mark.parametrize("name", ["ladder_one", "ladder_two"])
def test_ladder_with_input_couplings_under_a_ramp_against_closed_form(name):
    conductance, capacitance, load, transition = network(name)
    states = conductance.shape[0]
    assert_allclose(conductance.sum(axis=1), 0.0, atol=1e-15)
    start = 10e-12
    times, values = np.array([0.0, start, start + transition]), np.array([0.0, 0.0, VDD])
    time, vi, solved = kcl.solve_states(linear_model(conductance, capacitance), kcl.Ramp([times], [values]),
                                        np.array([load]), VDD, True, np.zeros((1, states)))

    delays, rise = ramp_delays(ClosedForm(conductance, capacitance, load, times, values),
                               states, time[-1], start, transition)
    for k in range(states):
        solved_delay = last_crossing(time, solved[:, 0, k], 0.5 * VDD) - (start + transition / 2)
        assert abs(solved_delay - delays[k]) <= solver_bound(delays[k]), f"state {k}"
    solved_rise = last_crossing(time, solved[:, 0, 0], 0.8 * VDD) - last_crossing(time, solved[:, 0, 0], 0.2 * VDD)
    assert abs(solved_rise - rise) <= solver_bound(rise)


@pytest.mark.parametrize("name", ["ladder_one", "ladder_two"])
@pytest.mark.parametrize("change", ["flip_input", "transpose_mass"])
def test_closed_form_tells_a_flipped_input_or_a_transposed_mass_apart(name, change):
    # Twice the bound apart, so no solver lies within the bound of both answers
    conductance, capacitance, load, transition = network(name)
    times, values = np.array([0.0, 10e-12, 10e-12 + transition]), np.array([0.0, 0.0, VDD])
    right, _ = ramp_delays(ClosedForm(conductance, capacitance, load, times, values),
                           conductance.shape[0], 300e-12, 10e-12, transition)
    changed = network(name, **{change: True})
    wrong, _ = ramp_delays(ClosedForm(changed[0], changed[1], load, times, values),
                           conductance.shape[0], 300e-12, 10e-12, transition)
    assert abs(wrong[0] - right[0]) > 2 * solver_bound(right[0])


# Table points of a state model

DRIVER = {"slews": [0.01, 1.5], "voltages": [0.0, 0.5, 1.0],
          "times": [[0.0, 0.0083333333, 0.016666667], [0.0, 1.25, 2.5]]}
THRESHOLDS = {f"{kind}_pct_{edge}": value for edge in ("rise", "fall")
              for kind, value in (("input_threshold", 50.0), ("output_threshold", 50.0),
                                  ("slew_lower_threshold", 20.0), ("slew_upper_threshold", 80.0))}
CORNER = {"vdd": VDD, "header_fields": {"driver_waveform": DRIVER, "thresholds": THRESHOLDS, "slew_derate": 1.0}}


def exact_point(conductance, capacitance, slew, load, rising, state=0):
    """Delay and 20% to 80% transition (ns) of one state at a table point (ns, pF)."""
    times, values = input_edge(DRIVER, slew, VDD, rising, build.EDGE_START)
    solution = ClosedForm(conductance, capacitance, load * 1e-12, times, values)
    stop = times[-1] + 500e-12
    middle = exact_crossing(solution, state, 0.5 * VDD, stop)
    lower, upper = (exact_crossing(solution, state, level * VDD, stop) for level in (0.2, 0.8))
    input_middle = times[np.flatnonzero(np.isclose(values, 0.5 * VDD))[0]]
    return (middle - input_middle) * 1e9, abs(upper - lower) * 1e9


@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
def test_table_points_of_a_state_model_read_the_output(rising):
    conductance, capacitance, _, _ = network("ladder_one")
    slews, loads = np.array([0.02, 0.02, 0.08, 0.08]), np.array([0.001, 0.004, 0.001, 0.004])
    delay, transition = build.solve_points(linear_model(conductance, capacitance), CORNER, slews, loads,
                                           rising, rising)
    for k in range(slews.size):
        expected_delay, expected_transition = exact_point(conductance, capacitance, slews[k], loads[k], rising)
        assert abs(delay[k] - expected_delay) <= solver_bound(expected_delay * 1e-9) * 1e9, f"point {k}"
        assert abs(transition[k] - expected_transition) <= solver_bound(expected_transition * 1e-9) * 1e9, \
            f"point {k}"


def test_internal_node_is_far_from_the_output_at_a_table_point():
    # Reading the node instead of the output must put the delay outside the bound
    conductance, capacitance, _, _ = network("ladder_one")
    output, _ = exact_point(conductance, capacitance, 0.02, 0.001, True)
    node, _ = exact_point(conductance, capacitance, 0.02, 0.001, True, state=1)
    assert abs(node - output) > 2 * solver_bound(output * 1e-9) * 1e9
