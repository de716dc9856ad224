import numpy as np
from scipy.interpolate import RectBivariateSpline

from .waveform import measure_edge

STEP = 0.5e-12
MAX_STEPS = 400_000
SETTLE = 0.01
MAX_NEWTON = 30
NEWTON_LIMIT = 0.1
NEWTON_TOLERANCE = 1e-6


class SolverError(RuntimeError):
    pass


class CsmModel:
    """Bicubic tables of one single-stage arc-state: I(Vi, Vo), Co + CM and CM."""

    def __init__(self, vi, vo, current, cocm, cm):
        self.vi = np.asarray(vi)
        self.vo = np.asarray(vo)
        self.current = RectBivariateSpline(self.vi, self.vo, current, kx=3, ky=3, s=0)
        self.cocm = RectBivariateSpline(self.vi, self.vo, cocm, kx=3, ky=3, s=0)
        self.cm = RectBivariateSpline(self.vi, self.vo, cm, kx=3, ky=3, s=0)

    @classmethod
    def from_tables(cls, tables):
        return cls(tables["vi"], tables["vo"], tables["current"], tables["cocm"], tables["cm"])

    def inside(self, vi, vo):
        return ((vi >= self.vi[0]) & (vi <= self.vi[-1]) & (vo >= self.vo[0]) & (vo <= self.vo[-1]))


class Ramp:
    """Piecewise-linear input waveforms, one row of breakpoints per point."""

    def __init__(self, times, values):
        self.times = np.atleast_2d(np.asarray(times, dtype=float))
        self.values = np.atleast_2d(np.asarray(values, dtype=float))
        if self.times.shape != self.values.shape or np.any(np.diff(self.times, axis=1) < 0):
            raise SolverError("input breakpoints are not ordered in time or do not match their values")
        if not (np.all(np.isfinite(self.times)) and np.all(np.isfinite(self.values))):
            raise SolverError("input breakpoints hold a time or value that is not finite")

    @property
    def end(self):
        return self.times[:, -1]

    def __call__(self, t):
        """Values at time t, or at every time of a column vector t (times x points)."""
        t = np.asarray(t, dtype=float)
        result = np.broadcast_to(self.values[:, 0], np.broadcast_shapes(t.shape, self.values[:, 0].shape)).copy()
        for k in range(self.times.shape[1] - 1):
            t0, t1 = self.times[:, k], self.times[:, k + 1]
            v0, v1 = self.values[:, k], self.values[:, k + 1]
            span = np.where(t1 > t0, t1 - t0, 1.0)
            fraction = np.clip((t - t0) / span, 0.0, 1.0)
            result = np.where(t >= t0, v0 + fraction * (v1 - v0), result)
        return result


def _check_inside(model, vi, vo, t, what):
    if (vi.min() >= model.vi[0] and vi.max() <= model.vi[-1]
            and vo.min() >= model.vo[0] and vo.max() <= model.vo[-1]):
        return
    ok = model.inside(vi, vo)
    if not np.all(ok):
        k = int(np.argmin(ok))
        raise SolverError(f"{what}: waveform leaves the table at t = {t * 1e12:.2f} ps "
                          f"(point {k}, Vi = {vi[k]:.4g} V, Vo = {vo[k]:.4g} V)")


def initial_output(model, vi0, vo_guess, iterations=20, tolerance=1e-6):
    """Static output at the first input value, by Newton on I(Vi, Vo) = 0 to tolerance volts."""
    vo = np.asarray(vo_guess, dtype=float).copy()
    for _ in range(iterations):
        current = model.current.ev(vi0, vo)
        slope = model.current.ev(vi0, vo, dy=1)
        updated = np.clip(vo - current / np.where(np.abs(slope) > 1e-12, slope, 1e-12), model.vo[0], model.vo[-1])
        change, vo = np.abs(updated - vo), updated
        if np.max(change) <= tolerance:
            return vo
    k = int(np.argmax(change))
    raise SolverError(f"static output did not settle in {iterations} Newton iterations "
                      f"(point {k}, Vi = {np.broadcast_to(vi0, vo.shape)[k]:.4g} V, last change {change[k]:.3g} V)")


def solve(model, ramp, loads, vdd, output_rising, vo_start, step=STEP, max_steps=MAX_STEPS, what="arc"):
    """Trapezoidal integration of (CL + Co + CM) dVo/dt = CM dVi/dt - I(Vi, Vo) for every point at once.

    Returns time (steps,) and Vi, Vo arrays (steps, points)."""
    loads = np.asarray(loads, dtype=float)
    points = loads.size
    rail = vdd if output_rising else 0.0
    final = 0.8 * vdd if output_rising else 0.2 * vdd

    t = 0.0
    vi = ramp(t)
    vo = initial_output(model, vi, vo_start)
    _check_inside(model, vi, vo, t, what)
    current = model.current.ev(vi, vo)
    previous = vo.copy()
    times, inputs, outputs = [t], [vi], [vo]
    passed = np.zeros(points, dtype=bool)

    chunk = 2000
    for count in range(max_steps):
        # Input values a chunk of steps at a time, to keep the loop cheap
        if count % chunk == 0:
            upcoming = ramp(t + step * np.arange(1, chunk + 1)[:, None])
        t_next = t + step
        vi_next = upcoming[count % chunk]
        _check_inside(model, vi_next, vo, t_next, what)

        # Capacitances at the step's midpoint, output extrapolated from the last step
        vi_mid = 0.5 * (vi + vi_next)
        vo_mid = np.clip(vo + 0.5 * (vo - previous), model.vo[0], model.vo[-1])
        total = loads + model.cocm.ev(vi_mid, vo_mid)
        miller = model.cm.ev(vi_mid, vo_mid)

        # Trapezoidal step solved by Newton from a linear prediction. One correction
        # is not enough at large steps: in saturation dI/dVo is small and a single
        # step from Vo(t_n) overshoots the rail by volts.
        vo_next = np.clip(2 * vo - previous, model.vo[0], model.vo[-1])
        for _ in range(MAX_NEWTON):
            current_next = model.current.ev(vi_next, vo_next)
            conductance = model.current.ev(vi_next, vo_next, dy=1)
            residual = (total * (vo_next - vo) - miller * (vi_next - vi)
                        + 0.5 * step * (current + current_next))
            change = np.clip(-residual / (total + 0.5 * step * conductance), -NEWTON_LIMIT * vdd, NEWTON_LIMIT * vdd)
            vo_next = vo_next + change
            _check_inside(model, vi_next, vo_next, t_next, what)
            if np.max(np.abs(change)) <= NEWTON_TOLERANCE * vdd:
                break
        else:
            raise SolverError(f"{what}: Newton did not converge in {MAX_NEWTON} iterations at t = {t_next * 1e12:.2f} ps")

        previous, vo, vi, t = vo, vo_next, vi_next, t_next
        current = current_next + conductance * change
        times.append(t)
        inputs.append(vi)
        outputs.append(vo)

        passed |= (vo >= final) if output_rising else (vo <= final)
        settled = passed & (np.abs(vo - rail) <= SETTLE * vdd) & (t >= ramp.end)
        if np.all(settled):
            return np.asarray(times), np.vstack(inputs), np.vstack(outputs)
    raise SolverError(f"{what}: step count limit of {max_steps} reached before the output settled")


def measure(time, inputs, outputs, vdd, thresholds, input_rising, output_rising, derate):
    delays, transitions = [], []
    for k in range(inputs.shape[1]):
        delay, transition = measure_edge(time, inputs[:, k], outputs[:, k], vdd, thresholds,
                                         input_rising, output_rising, derate)
        delays.append(delay)
        transitions.append(transition)
    return np.asarray(delays), np.asarray(transitions)

