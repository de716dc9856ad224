import numpy as np
import pytest
from scipy.optimize import brentq

from cornersigma import kcl
from cornersigma.waveform import last_crossing

VDD = 1.8
VI = np.linspace(-0.75 * VDD, 1.75 * VDD, 41)
VO = np.linspace(-0.25 * VDD, 1.25 * VDD, 31)


def linear_inverter(conductance, capacitance, miller=0.0):
    """An inverter whose output current is G (Vo - (VDD - Vi)), with constant capacitances."""
    current = conductance * (VO[None, :] - (VDD - VI[:, None]))
    cocm = np.full(current.shape, capacitance + miller)
    cm = np.full(current.shape, miller)
    return kcl.CsmModel(VI, VO, current, cocm, cm)


def ramp(transition, rising=True, start=10e-12, points=1):
    low, high = (0.0, VDD) if rising else (VDD, 0.0)
    times = np.tile([0.0, start, start + transition], (points, 1))
    values = np.tile([low, low, high], (points, 1))
    return kcl.Ramp(times, values)


def filtered_ramp_half(tau, transition):
    """50% crossing time after the ramp's start of a first-order lag driven by a full-swing ramp."""
    def response(t):
        if t <= transition:
            return (t - tau * (1 - np.exp(-t / tau))) / transition
        return 1 - tau / transition * (np.exp(-(t - transition) / tau) - np.exp(-t / tau))
    return brentq(lambda t: response(t) - 0.5, 1e-18, 50 * (tau + transition))


def test_rc_delay_within_one_percent():
    conductance, capacitance = 1e-3, 10e-15
    tau = capacitance / conductance
    model = linear_inverter(conductance, 0.0)
    time, vi, vo = kcl.solve(model, ramp(1e-15), np.array([capacitance]), VDD, False, np.array([VDD]),
                             step=0.05e-12)
    t50 = last_crossing(time, vo[:, 0], 0.5 * VDD)
    assert t50 - 10e-12 == pytest.approx(0.693 * tau, rel=0.01)


def test_ramp_response_matches_the_analytic_lag():
    conductance, capacitance, transition = 2e-3, 20e-15, 30e-12
    tau = capacitance / conductance
    model = linear_inverter(conductance, capacitance / 2)
    time, vi, vo = kcl.solve(model, ramp(transition), np.array([capacitance / 2]), VDD, False,
                             np.array([VDD]))
    t50 = last_crossing(time, vo[:, 0], 0.5 * VDD) - 10e-12
    assert t50 == pytest.approx(filtered_ramp_half(tau, transition), rel=0.005)


def test_stable_with_ten_times_the_explicit_step():
    conductance, capacitance = 4e-3, 2e-15
    explicit_limit = capacitance / conductance
    step = 10 * explicit_limit
    model = linear_inverter(conductance, capacitance, miller=0.5e-15)
    time, vi, vo = kcl.solve(model, ramp(20e-12), np.array([0.5e-15]), VDD, False, np.array([VDD]),
                             step=step)
    assert np.all(np.isfinite(vo))
    assert np.all(vo <= VO[-1]) and np.all(vo >= VO[0])
    assert abs(vo[-1, 0]) < 0.01 * VDD
    after = vo[time > 10e-12 + 20e-12 + 5 * step, 0]
    assert np.all(np.abs(np.diff(np.abs(after))) <= np.abs(after[:-1]) + 1e-12)


def test_leaving_the_table_fails():
    model = linear_inverter(1e-3, 10e-15)
    times = np.array([[0.0, 10e-12, 40e-12]])
    values = np.array([[0.0, 0.0, 1.8 * VDD]])
    with pytest.raises(kcl.SolverError, match="leaves the table"):
        kcl.solve(model, kcl.Ramp(times, values), np.array([1e-15]), VDD, False, np.array([VDD]))


def test_miller_overshoot_leaving_the_table_fails():
    model = linear_inverter(1e-6, 1e-15, miller=5e-15)
    with pytest.raises(kcl.SolverError, match="leaves the table"):
        kcl.solve(model, ramp(1e-12), np.array([0.1e-15]), VDD, False, np.array([VDD]))


def test_step_count_limit_is_an_error():
    model = linear_inverter(1e-3, 10e-15)
    with pytest.raises(kcl.SolverError, match="step count limit of 50"):
        kcl.solve(model, ramp(20e-12), np.array([1e-12]), VDD, False, np.array([VDD]), max_steps=50)


def test_points_are_solved_independently():
    model = linear_inverter(1e-3, 5e-15)
    loads = np.array([1e-15, 20e-15, 100e-15])
    time, vi, vo = kcl.solve(model, ramp(20e-12, points=3), loads, VDD, False, np.full(3, VDD))
    crossings = [last_crossing(time, vo[:, k], 0.5 * VDD) for k in range(3)]
    assert crossings[0] < crossings[1] < crossings[2]
    alone = kcl.solve(model, ramp(20e-12), loads[1:2], VDD, False, np.array([VDD]))
    assert last_crossing(alone[0], alone[2][:, 0], 0.5 * VDD) == pytest.approx(crossings[1], rel=1e-9)


def test_a_settled_point_keeps_its_values_while_the_others_run_on():
    model = linear_inverter(1e-3, 5e-15)
    loads = np.array([1e-15, 200e-15])
    time, vi, vo = kcl.solve(model, ramp(20e-12, points=2), loads, VDD, False, np.full(2, VDD))
    fast = vo[:, 0]
    settled = np.flatnonzero(np.abs(fast) <= kcl.SETTLE * VDD)[0]
    assert settled < time.size - 10
    assert np.all(fast[settled + 1:] == fast[settled + 1])
    assert np.all(np.diff(vo[settled + 1:, 1]) < 0)
    alone = kcl.solve(model, ramp(20e-12), loads[:1], VDD, False, np.array([VDD]))
    assert last_crossing(time, fast, 0.5 * VDD) == pytest.approx(last_crossing(alone[0], alone[2][:, 0], 0.5 * VDD),
                                                                 rel=1e-12)


def test_newton_iteration_limit_is_an_error(monkeypatch):
    monkeypatch.setattr(kcl, "MAX_NEWTON", 1)
    monkeypatch.setattr(kcl, "NEWTON_TOLERANCE", 1e-30)
    model = linear_inverter(1e-3, 10e-15)
    with pytest.raises(kcl.SolverError, match="did not converge in 1 iterations at t = 0.50 ps"):
        kcl.solve(model, ramp(20e-12, start=0.0), np.array([1e-15]), VDD, False, np.array([VDD]))


def test_newton_converges_on_the_linear_inverter_in_two_iterations(monkeypatch):
    # One correction solves the linear step and the second only confirms it
    monkeypatch.setattr(kcl, "MAX_NEWTON", 2)
    model = linear_inverter(1e-3, 10e-15)
    time, vi, vo = kcl.solve(model, ramp(20e-12, start=0.0), np.array([1e-15]), VDD, False, np.array([VDD]))
    assert abs(vo[-1, 0]) <= kcl.SETTLE * VDD


@pytest.mark.parametrize("times, values, message", [
    ([0.0, 10e-12, 10e-12 - 1e-15], [0.0, 0.0, VDD], "not ordered"),
    ([0.0, 10e-12, 30e-12], [0.0, 0.0], "do not match"),
    ([0.0, np.nan, 30e-12], [0.0, 0.0, VDD], "not finite"),
    ([0.0, 10e-12, 30e-12], [0.0, np.inf, VDD], "not finite"),
], ids=["backwards by 1 fs", "values missing", "time not finite", "value not finite"])
def test_bad_breakpoints_fail(times, values, message):
    with pytest.raises(kcl.SolverError, match=message):
        kcl.Ramp([times], [values])


def test_breakpoints_at_the_same_time_are_a_step():
    step = kcl.Ramp([[0.0, 10e-12, 10e-12, 30e-12]], [[0.0, 0.0, VDD, VDD]])
    assert step(np.array([[9e-12], [11e-12]]))[:, 0] == pytest.approx([0.0, VDD])


def test_static_output_that_does_not_settle_fails():
    model = linear_inverter(1e-3, 10e-15)
    assert kcl.initial_output(model, np.array([0.3]), np.array([VDD]))[0] == pytest.approx(VDD - 0.3, abs=1e-9)
    with pytest.raises(kcl.SolverError, match="static output did not settle in 1 Newton"):
        kcl.initial_output(model, np.array([0.3]), np.array([VDD]), iterations=1, tolerance=1e-12)
