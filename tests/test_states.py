import numpy as np
import pytest
from scipy.linalg import expm
from scipy.optimize import brentq

from cornersigma import kcl
from cornersigma.waveform import last_crossing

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


def test_a_node_count_without_a_grid_fails():
    from cornersigma import csm
    with pytest.raises(csm.TableError, match="no grid for 3"):
        csm.node_axes(1.8, 3)
