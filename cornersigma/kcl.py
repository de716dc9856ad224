import numpy as np
from scipy.interpolate import CubicSpline, RectBivariateSpline

from .waveform import measure_edge

STEP = 0.5e-12
MAX_STEPS = 400_000
SETTLE = 0.01
MAX_NEWTON = 30
NEWTON_LIMIT = 0.1
NEWTON_TOLERANCE = 1e-6
SUBDIVIDE = 4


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


def _check_inside(model, vi, vo, t, what, points=None):
    if (vi.min() >= model.vi[0] and vi.max() <= model.vi[-1]
            and vo.min() >= model.vo[0] and vo.max() <= model.vo[-1]):
        return
    ok = model.inside(vi, vo)
    if not np.all(ok):
        k = int(np.argmin(ok))
        point = k if points is None else int(points[k])
        raise SolverError(f"{what}: waveform leaves the table at t = {t * 1e12:.2f} ps "
                          f"(point {point}, Vi = {vi[k]:.4g} V, Vo = {vo[k]:.4g} V)")


def _input_steps(ramp, step, max_steps, chunk=2000):
    """(time, input values) at the end of each step, the input sampled a chunk of steps at a time
    to keep the loop cheap."""
    t = 0.0
    for count in range(max_steps):
        if count % chunk == 0:
            upcoming = ramp(t + step * np.arange(1, chunk + 1)[:, None])
        t += step
        yield t, upcoming[count % chunk]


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

    # A point that has settled keeps its last values and leaves the active set. It stays within 1% of
    # its rail after the input has finished, so no threshold is crossed after that.
    active = np.arange(points)
    for t_next, vi_step in _input_steps(ramp, step, max_steps):
        vi_next, vi_now, vo_now = vi_step[active], vi[active], vo[active]
        _check_inside(model, vi_next, vo_now, t_next, what, active)

        # Capacitances at the step's midpoint, output extrapolated from the last step
        vi_mid = 0.5 * (vi_now + vi_next)
        vo_mid = np.clip(vo_now + 0.5 * (vo_now - previous[active]), model.vo[0], model.vo[-1])
        total = loads[active] + model.cocm.ev(vi_mid, vo_mid)
        miller = model.cm.ev(vi_mid, vo_mid)

        # Trapezoidal step solved by Newton from a linear prediction. One correction
        # is not enough at large steps: in saturation dI/dVo is small and a single
        # step from Vo(t_n) overshoots the rail by volts.
        vo_next = np.clip(2 * vo_now - previous[active], model.vo[0], model.vo[-1])
        for _ in range(MAX_NEWTON):
            current_next = model.current.ev(vi_next, vo_next)
            conductance = model.current.ev(vi_next, vo_next, dy=1)
            residual = (total * (vo_next - vo_now) - miller * (vi_next - vi_now)
                        + 0.5 * step * (current[active] + current_next))
            change = np.clip(-residual / (total + 0.5 * step * conductance), -NEWTON_LIMIT * vdd, NEWTON_LIMIT * vdd)
            vo_next = vo_next + change
            _check_inside(model, vi_next, vo_next, t_next, what, active)
            if np.max(np.abs(change)) <= NEWTON_TOLERANCE * vdd:
                break
        else:
            raise SolverError(f"{what}: Newton did not converge in {MAX_NEWTON} iterations at t = {t_next * 1e12:.2f} ps")

        previous, vo, vi, t = vo, vo.copy(), vi_step, t_next
        vo[active] = vo_next
        current[active] = current_next + conductance * change
        times.append(t)
        inputs.append(vi)
        outputs.append(vo)

        passed |= (vo >= final) if output_rising else (vo <= final)
        settled = passed & (np.abs(vo - rail) <= SETTLE * vdd) & (t >= ramp.end)
        if np.all(settled):
            return np.asarray(times), np.vstack(inputs), np.vstack(outputs)
        active = np.flatnonzero(~settled)
    raise SolverError(f"{what}: step count limit of {max_steps} reached before the output settled")


def measure(time, inputs, outputs, vdd, thresholds, input_rising, output_rising, derate):
    delays, transitions = [], []
    for k in range(inputs.shape[1]):
        delay, transition = measure_edge(time, inputs[:, k], outputs[:, k], vdd, thresholds,
                                         input_rising, output_rising, derate)
        delays.append(delay)
        transitions.append(transition)
    return np.asarray(delays), np.asarray(transitions)



# Arc-states with internal nodes as states

def grid_spline(axes, values, degree=3):
    """Interpolating tensor-product spline on a regular grid, built one axis at a time, of one degree
    or one per axis. Values may carry trailing dimensions, which the spline returns as they are."""
    from scipy.interpolate import NdBSpline, make_interp_spline
    degrees = [degree] * len(axes) if np.ndim(degree) == 0 else list(degree)
    coefficients = np.asarray(values, dtype=float)
    knots = []
    for axis, (points, order) in enumerate(zip(axes, degrees)):
        if len(points) <= order or np.any(np.diff(points) <= 0):
            raise SolverError(f"axis {axis} of {len(points)} points does not rise or is too short for degree {order}")
        fitted = make_interp_spline(np.asarray(points, dtype=float), coefficients, k=order, axis=axis)
        coefficients = np.moveaxis(fitted.c, 0, axis)
        knots.append(fitted.t)
    return NdBSpline(tuple(knots), coefficients, tuple(degrees))


def split_resample(points, values, axis, vdd, subdivide=None):
    """Values on an axis `subdivide` times finer: a cubic spline on each run of points between
    gaps, and straight lines across each gap. A gap is an interval of at most 0.1 VDD with a rail
    (0 or VDD) inside it, as the pair of points either side of a rail is."""
    subdivide = subdivide or SUBDIVIDE
    points = np.asarray(points, dtype=float)
    widths = np.diff(points)
    gaps = np.zeros(widths.size, dtype=bool)
    for rail in (0.0, vdd):
        gaps |= (points[:-1] < rail) & (points[1:] > rail) & (widths <= 0.1 * vdd)
    fine = np.append((points[:-1, None] + np.linspace(0, 1, subdivide + 1)[None, :-1]
                      * widths[:, None]).ravel(), points[-1])
    values = np.moveaxis(np.asarray(values, dtype=float), axis, 0)

    # Straight lines everywhere, then a cubic over each run of four points or more between gaps
    index = np.clip(np.searchsorted(points, fine, side="right") - 1, 0, widths.size - 1)
    fraction = ((fine - points[index]) / widths[index]).reshape((-1,) + (1,) * (values.ndim - 1))
    result = (1 - fraction) * values[index] + fraction * values[index + 1]
    bounds = [0] + [k + 1 for k in np.flatnonzero(gaps)] + [points.size]
    for first, last in zip(bounds[:-1], bounds[1:]):
        if last - first >= 4:
            inside = (fine >= points[first]) & (fine <= points[last - 1])
            result[inside] = CubicSpline(points[first:last], values[first:last], axis=0)(fine[inside])
    return fine, np.moveaxis(result, 0, axis)


class StateModel:
    """Tables of an arc-state whose states are the output and one or two internal nodes.

    Voltages are columns (Vi, Vo, x...). currents[..., n] is the DC current from state n into the
    cell on the axes grid, and capacitances[..., n, m] is dq_n/dV_m on the coarser grid, with m = 0
    the input and m = 1... the states."""

    def __init__(self, axes, currents, cap_axes, capacitances, vdd):
        self.axes = [np.asarray(a, dtype=float) for a in axes]
        self.cap_axes = [np.asarray(a, dtype=float) for a in cap_axes]
        self.states = len(self.axes) - 1
        currents, capacitances = np.asarray(currents), np.asarray(capacitances)
        if currents.shape != tuple(a.size for a in self.axes) + (self.states,):
            raise SolverError(f"current tables of shape {currents.shape} do not fit axes of "
                              f"{[a.size for a in self.axes]} and {self.states} states")
        if capacitances.shape != tuple(a.size for a in self.cap_axes) + (self.states, self.states + 1):
            raise SolverError(f"capacitance tables of shape {capacitances.shape} do not fit axes of "
                              f"{[a.size for a in self.cap_axes]} and {self.states} states")
        self.low = np.maximum([a[0] for a in self.axes], [a[0] for a in self.cap_axes])
        self.high = np.minimum([a[-1] for a in self.axes], [a[-1] for a in self.cap_axes])
        self._current = grid_spline(self.axes, currents)

        # Diffusion capacitances step at the rails, where one cubic through the step rings. Along
        # the output and the nodes the capacitances are resampled piece by piece onto an axis
        # SUBDIVIDE times finer and read linearly (split_resample).
        fine_axes = [self.cap_axes[0]]
        for axis in range(1, self.states + 1):
            fine, capacitances = split_resample(self.cap_axes[axis], capacitances, axis, vdd)
            fine_axes.append(fine)
        self._capacitance = grid_spline(fine_axes, capacitances, [3] + [1] * self.states)
        self._held = {}

    @classmethod
    def from_tables(cls, tables):
        """From arrays named axis_0 (Vi), axis_1 (Vo), axis_2..., cap_axis_0..., currents, capacitances
        and vdd."""
        count = int(np.asarray(tables["currents"]).ndim) - 1
        return cls([tables[f"axis_{k}"] for k in range(count)], tables["currents"],
                   [tables[f"cap_axis_{k}"] for k in range(count)], tables["capacitances"], float(tables["vdd"]))

    def inside(self, voltages):
        return np.all((voltages >= self.low) & (voltages <= self.high), axis=1)

    def hold_input(self, values):
        """Keep the tables at each of these input values as splines over the states alone: the same
        sums taken in another order, cheaper for the steps where an input stands at a rail."""
        from scipy.interpolate import BSpline, NdBSpline
        for value in np.unique(np.asarray(values, dtype=float)):
            if value in self._held or not self.low[0] <= value <= self.high[0]:
                continue
            pair = []
            for spline in (self._current, self._capacitance):
                row = BSpline.design_matrix(np.array([value]), spline.t[0], spline.k[0]).toarray()[0]
                pair.append(NdBSpline(spline.t[1:], np.tensordot(row, spline.c, axes=(0, 0)), spline.k[1:]))
            self._held[float(value)] = pair

    def _evaluate(self, which, voltages, nu=None):
        """One spline (0 currents, 1 capacitances) at the voltages, the points whose input stands
        at a held value through its spline over the states."""
        spline = (self._current, self._capacitance)[which]
        if not self._held:
            return spline(voltages, nu=nu)
        vi = voltages[:, 0]
        result, rest = None, np.ones(vi.size, dtype=bool)
        for value, pair in self._held.items():
            mask = vi == value
            if not mask.any():
                continue
            part = pair[which](voltages[mask, 1:], nu=None if nu is None else nu[1:])
            if result is None:
                result = np.empty((vi.size,) + part.shape[1:])
            result[mask] = part
            rest &= ~mask
        if result is None:
            return spline(voltages, nu=nu)
        if rest.any():
            result[rest] = spline(voltages[rest], nu=nu)
        return result

    def currents(self, voltages):
        return self._evaluate(0, voltages)

    def conductances(self, voltages):
        """dI_n/dS_m at each point, as (points, n, m)."""
        columns = []
        for state in range(self.states):
            order = [0] * (self.states + 1)
            order[state + 1] = 1
            columns.append(self._evaluate(0, voltages, nu=order))
        return np.stack(columns, axis=-1)

    def capacitances(self, voltages):
        return self._evaluate(1, voltages)


def _check_states_inside(model, voltages, t, what, names, points=None):
    ok = model.inside(voltages)
    if np.all(ok):
        return
    k = int(np.argmin(ok))
    point = k if points is None else int(points[k])
    outside = [names[j] for j in range(voltages.shape[1])
               if not model.low[j] <= voltages[k, j] <= model.high[j]]
    values = ", ".join(f"{names[j]} = {voltages[k, j]:.4g} V" for j in range(voltages.shape[1]))
    raise SolverError(f"{what}: {', '.join(outside)} leaves the table at t = {t * 1e12:.2f} ps (point {point}, {values})")


def initial_states(model, vi0, guess, iterations=50, tolerance=1e-6):
    """States where every DC current is zero at the first input value, by Newton from a guess."""
    states = np.array(guess, dtype=float, copy=True)
    limit = 0.1 * (model.high[1] - model.low[1])
    for _ in range(iterations):
        voltages = np.column_stack([vi0, states])
        residual = model.currents(voltages)
        jacobian = model.conductances(voltages)
        change = np.clip(np.linalg.solve(jacobian, -residual[..., None])[..., 0], -limit, limit)
        states = np.clip(states + change, model.low[1:], model.high[1:])
        if np.max(np.abs(change)) <= tolerance:
            return states
    raise SolverError(f"static states did not settle in {iterations} Newton iterations "
                      f"(last change {np.max(np.abs(change)):.3g} V)")


def solve_states(model, ramp, loads, vdd, output_rising, start, step=STEP, max_steps=MAX_STEPS, what="arc",
                 names=None):
    """Trapezoidal integration of (M + CL) dS/dt = -I(Vi, S) - C_Si dVi/dt for every point at once,
    with S the output and the internal nodes. Returns time (steps,), Vi (steps, points) and
    S (steps, points, states)."""
    loads = np.asarray(loads, dtype=float)
    states = model.states
    names = names or ["Vi", "Vo"] + [f"x{k}" for k in range(1, states)]
    rail = vdd if output_rising else 0.0
    final = 0.8 * vdd if output_rising else 0.2 * vdd
    load_matrix = np.zeros((loads.size, states, states))
    load_matrix[:, 0, 0] = loads

    t = 0.0
    vi = ramp(t)
    # The input stands at its first and last values before and after its edge
    model.hold_input(np.concatenate([ramp.values[:, 0], ramp(np.max(ramp.end) + 1.0)]))
    now = initial_states(model, vi, start)
    _check_states_inside(model, np.column_stack([vi, now]), t, what, names)
    current = model.currents(np.column_stack([vi, now]))
    previous = now.copy()
    times, inputs, outputs = [t], [vi], [now]
    passed = np.zeros(loads.size, dtype=bool)

    # Settled points leave the active set with their last values, as in solve
    active = np.arange(loads.size)
    for t_next, vi_step in _input_steps(ramp, step, max_steps):
        vi_next, vi_now, now_active = vi_step[active], vi[active], now[active]

        # Capacitances at the step's midpoint, states extrapolated from the last step
        middle = np.clip(now_active + 0.5 * (now_active - previous[active]), model.low[1:], model.high[1:])
        matrix = model.capacitances(np.column_stack([0.5 * (vi_now + vi_next), middle]))
        mass = matrix[..., 1:] + load_matrix[active]
        coupling = matrix[..., 0]

        # Newton on the trapezoidal step from a linear prediction
        following = np.clip(2 * now_active - previous[active], model.low[1:], model.high[1:])
        for _ in range(MAX_NEWTON):
            voltages = np.column_stack([vi_next, following])
            _check_states_inside(model, voltages, t_next, what, names, active)
            current_next = model.currents(voltages)
            residual = (np.einsum("pij,pj->pi", mass, following - now_active) + coupling * (vi_next - vi_now)[:, None]
                        + 0.5 * step * (current[active] + current_next))
            jacobian = mass + 0.5 * step * model.conductances(voltages)
            change = np.clip(np.linalg.solve(jacobian, -residual[..., None])[..., 0],
                             -NEWTON_LIMIT * vdd, NEWTON_LIMIT * vdd)
            following = following + change
            if np.max(np.abs(change)) <= NEWTON_TOLERANCE * vdd:
                break
        else:
            raise SolverError(f"{what}: Newton did not converge in {MAX_NEWTON} iterations at t = {t_next * 1e12:.2f} ps")
        voltages = np.column_stack([vi_next, following])
        _check_states_inside(model, voltages, t_next, what, names, active)

        previous, now, vi, t = now, now.copy(), vi_step, t_next
        now[active] = following
        current[active] = model.currents(voltages)
        times.append(t)
        inputs.append(vi)
        outputs.append(now)

        output = now[:, 0]
        passed |= (output >= final) if output_rising else (output <= final)
        settled = passed & (np.abs(output - rail) <= SETTLE * vdd) & (t >= ramp.end)
        if np.all(settled):
            return np.asarray(times), np.vstack(inputs), np.stack(outputs)
        active = np.flatnonzero(~settled)
    raise SolverError(f"{what}: step count limit of {max_steps} reached before the output settled")
