import itertools
import math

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


def _edge_targets(output_rising, points, vdd):
    """Per point: whether the output rises, its final rail and the 80% (or 20%) level it must pass.
    One edge for every point, or one per point, so that both edges of a table share the steps."""
    rising = np.broadcast_to(np.asarray(output_rising, dtype=bool), (points,))
    return rising, np.where(rising, vdd, 0.0), np.where(rising, 0.8 * vdd, 0.2 * vdd)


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
    rising, rail, final = _edge_targets(output_rising, points, vdd)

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

        passed |= np.where(rising, vo >= final, vo <= final)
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

    def currents_and_conductances(self, voltages):
        return self.currents(voltages), self.conductances(voltages)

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


def power_form(spline):
    """A tensor-product spline as one polynomial in each cell between its knots, in powers of the
    distance from the cell's lower edge: coefficients (cells of each axis..., powers of each axis...,
    trailing) and the cell edges of every axis."""
    from scipy.interpolate import BSpline
    coefficients = np.asarray(spline.c, dtype=float)
    count = len(spline.t)
    edges = []
    for axis, (knots, degree) in enumerate(zip(spline.t, spline.k)):
        breaks = np.unique(knots)
        edges.append(breaks)
        curve = BSpline(knots, coefficients, degree, axis=2 * axis)
        coefficients = np.stack([curve(breaks[:-1], nu=nu) / math.factorial(nu) for nu in range(degree + 1)],
                                axis=2 * axis + 1)
    order = list(range(0, 2 * count, 2)) + list(range(1, 2 * count, 2)) + list(range(2 * count, coefficients.ndim))
    return np.transpose(coefficients, order), edges


def slope_form(coefficients, count, position):
    """The derivative of a power form with `count` axes along the axis at `position`."""
    axis = count + position
    powers = coefficients.shape[axis]
    scale = np.arange(1, powers).reshape([-1 if k == axis else 1 for k in range(coefficients.ndim)])
    shifted = np.take(coefficients, range(1, powers), axis=axis) * scale
    padding = [(0, 1) if k == axis else (0, 0) for k in range(coefficients.ndim)]
    return np.pad(shifted, padding)


# Largest padding, in coefficients a point, that two groups of pieces may take on to merge. A merge
# saves some five numpy calls a sum. On o21ai_2 A1 at tt_025C_1v80 the merge of its two slope groups,
# which pads 128 coefficients a point, was faster at both 5 and 156 points.
MERGE_PADDING = 256

# Width (V) of the span in which each axis' cells are searched. Only points within 512 V of zero
# are placed in their cells, which any voltage of a table is.
AXIS_SPAN = 1024.0


class PieceSum:
    """A sum of piecewise polynomials, each over some of the voltages and added into its own output
    columns. The pieces on one axis share its cell edges, so one search finds every point's cell on
    every axis. Pieces of like size form groups whose cell blocks are gathered together, and one
    product with a 0/1 matrix adds every piece's outputs into their columns."""

    def __init__(self, edges, pieces, width):
        for axes, coefficients, _ in pieces:
            cells = coefficients.shape[:len(axes)]
            if any(a >= len(edges) or edges[a] is None or edges[a].size - 1 != c for a, c in zip(axes, cells)):
                raise SolverError(f"a piece over axes {axes} has {cells} cells against its axes' edges")
            if any(np.max(np.abs(edges[a])) >= AXIS_SPAN / 4 for a in axes):
                raise SolverError(f"an axis of a piece over axes {axes} reaches past {AXIS_SPAN / 4:g} V")
        pieces = _folded(pieces)
        self.edges, self.pieces, self.width = edges, pieces, width
        self.axes = sorted({a for axes, _, _ in pieces for a in axes})
        count = len(self.axes)
        first, last = (self.axes[0], self.axes[-1] + 1) if self.axes else (0, 0)
        self.columns = slice(first, last) if self.axes == list(range(first, last)) else self.axes

        # Each axis' inner edges and a closing edge, shifted into a span of their own, so that a
        # point's place in the whole list is its cell counted from the first cell of the first axis
        cells = [edges[a].size - 1 for a in self.axes]
        self.shift = AXIS_SPAN * np.arange(count)
        self.search = np.concatenate([np.append(edges[a][1:-1], AXIS_SPAN / 2) + shift
                                      for a, shift in zip(self.axes, self.shift)] + [np.zeros(0)])
        self.lower = np.concatenate([edges[a][:-1] for a in self.axes] + [np.zeros(0)])
        start = np.cumsum([0] + cells)[:-1]
        powers = max([max(c.shape[len(a):2 * len(a)], default=1) for a, c, _ in pieces], default=1)
        self.exponents = np.arange(float(powers))

        # Per group: cell blocks (rows, outputs, terms), and per factor of a term the column of its
        # axis' power among the point's powers. A missing factor reads the zeroth power of the first axis.
        self.groups, scatter, strides, base = [], [], [], []
        for group in _merged_groups(pieces):
            terms = max(int(np.prod(c.shape[len(a):2 * len(a)])) for a, c, _ in group)
            outputs = max(c.shape[-1] for _, c, _ in group)
            slots = max(len(axes) for axes, _, _ in group)
            tables, factors, row = [], np.zeros((slots, len(group), terms), dtype=np.intp), 0
            for member, (axes, coefficients, columns) in enumerate(group):
                dims = len(axes)
                shape, own = coefficients.shape[:dims], coefficients.shape[dims:2 * dims]
                block = np.zeros((int(np.prod(shape)), outputs, terms))
                block[:, :coefficients.shape[-1], :int(np.prod(own))] = np.swapaxes(
                    coefficients.reshape(block.shape[0], -1, coefficients.shape[-1]), 1, 2)
                tables.append(block)
                stride = np.zeros(count, dtype=np.intp)
                for k, a in enumerate(axes):
                    stride[self.axes.index(a)] = int(np.prod(shape[k + 1:]))
                strides.append(stride)
                base.append(row - int(start @ stride))
                row += block.shape[0]
                for term, exponents in enumerate(itertools.product(*[range(p) for p in own])):
                    for slot, (a, power) in enumerate(zip(axes, exponents)):
                        factors[slot, member, term] = self.axes.index(a) * self.exponents.size + power
                place = np.zeros((outputs, width))
                place[np.arange(len(columns)), columns] = 1.0
                scatter.append(place)
            first = len(strides) - len(group)
            self.groups.append({"table": np.concatenate(tables), "members": slice(first, len(strides)),
                                "factors": list(factors)})
        self.strides = np.asarray(strides, dtype=np.intp).reshape(-1, count).T
        self.base = np.asarray(base, dtype=np.intp)
        self.scatter = np.concatenate(scatter) if scatter else np.zeros((0, width))

    def __call__(self, voltages):
        """Sums at the points (points, voltages), as (points, columns)."""
        points = voltages.shape[0]
        if not self.groups:
            return np.zeros((points, self.width))
        values = voltages[:, self.columns]
        place = np.searchsorted(self.search, values + self.shift, side="right")
        powers = np.power.outer(values - self.lower[place], self.exponents)
        powers = powers.reshape(points, powers.shape[1] * powers.shape[2])
        rows = place @ self.strides + self.base
        outputs = []
        for group in self.groups:
            factors = group["factors"]
            weights = powers[:, factors[0]]
            for factor in factors[1:]:
                weights *= powers[:, factor]
            outputs.append(np.einsum("pmnt,pmt->pmn", group["table"][rows[:, group["members"]]], weights))
        outputs = [output.reshape(points, output.shape[1] * output.shape[2]) for output in outputs]
        return (outputs[0] if len(outputs) == 1 else np.concatenate(outputs, axis=1)) @ self.scatter

    def fixed(self, axis, value):
        """The same sum with one axis held at a value, as pieces over the other axes."""
        if axis not in self.axes:
            return self
        edges = self.edges[axis]
        cell = int(np.clip(np.searchsorted(edges[1:-1], value, side="right"), 0, edges.size - 2))
        distance = value - edges[cell]
        pieces = []
        for axes, coefficients, columns in self.pieces:
            if axis not in axes:
                pieces.append((axes, coefficients, columns))
                continue
            count, position = len(axes), axes.index(axis)
            taken = np.take(coefficients, cell, axis=position)
            powers = distance ** np.arange(taken.shape[count - 1 + position])
            pieces.append(([a for a in axes if a != axis],
                           np.tensordot(taken, powers, axes=([count - 1 + position], [0])), columns))
        return PieceSum(self.edges, pieces, self.width)


def _folded(pieces):
    """Pieces whose axes all lie in another piece's axes added into that piece, as terms constant
    along its other axes, so that fewer pieces are gathered."""
    kept = []
    for axes, coefficients, columns in sorted(pieces, key=lambda piece: -len(piece[0])):
        host = next((k for k, (other, _, _) in enumerate(kept) if set(axes) <= set(other)), None)
        if host is None:
            kept.append((list(axes), coefficients, list(columns)))
            continue
        other, target, known = kept[host]
        count, inner = len(other), len(axes)
        powers = [coefficients.shape[inner + axes.index(a)] if a in axes else 1 for a in other]
        if any(p != target.shape[count + k] for k, (a, p) in enumerate(zip(other, powers)) if a in axes):
            raise SolverError(f"a piece over axes {axes} has other powers than the piece over {other} it joins")
        added = [c for c in columns if c not in known]
        known = known + added
        target = np.concatenate([target, np.zeros(target.shape[:-1] + (len(added),))], axis=-1)
        spread = coefficients.reshape([coefficients.shape[axes.index(a)] if a in axes else 1 for a in other]
                                      + powers + [coefficients.shape[-1]])
        place = (slice(None),) * count + tuple(slice(None) if a in axes else slice(0, 1) for a in other)
        target[place + ([known.index(c) for c in columns],)] += spread
        kept[host] = (other, target, known)
    return kept


def _merged_groups(pieces):
    """Pieces grouped by term and output count, then merged pairwise while the padding stays within
    MERGE_PADDING coefficients a point."""
    def size(piece):
        axes, coefficients, _ = piece
        return int(np.prod(coefficients.shape[len(axes):2 * len(axes)])), coefficients.shape[-1]

    groups = {}
    for piece in pieces:
        groups.setdefault(size(piece), []).append(piece)
    groups = list(groups.values())
    while len(groups) > 1:
        best = None
        for one, other in itertools.combinations(range(len(groups)), 2):
            members = groups[one] + groups[other]
            terms = max(size(p)[0] for p in members)
            outputs = max(size(p)[1] for p in members)
            padding = sum(terms * outputs - np.prod(size(p)) for p in members)
            if best is None or padding < best[0]:
                best = (padding, one, other)
        if best[0] > MERGE_PADDING:
            break
        _, one, other = best
        groups[one] = groups[one] + groups.pop(other)
    return groups


class PartModel:
    """The tables of a model with state nodes as the sum of its parts, each over its own axes.

    Each part holds DC currents into its state terminals on the table points of its axes, and dq_n/dV_m
    on the capacitance points of its axes, n over its state terminals and then the input and m over its
    axes. The splines are StateModel's, taken part by part, so the sums agree with StateModel on the
    summed tables to rounding without splines over every axis."""

    def __init__(self, axes, cap_axes, parts, vdd):
        self.axes = [np.asarray(a, dtype=float) for a in axes]
        self.cap_axes = [np.asarray(a, dtype=float) for a in cap_axes]
        total = len(self.axes)
        self.states = states = total - 1
        if len(self.cap_axes) != total or total < 2:
            raise SolverError(f"{total} axes and {len(self.cap_axes)} capacitance axes do not make a model")
        self.low = np.maximum([a[0] for a in self.axes], [a[0] for a in self.cap_axes])
        self.high = np.minimum([a[-1] for a in self.axes], [a[-1] for a in self.cap_axes])

        current_pieces, slope_pieces, cap_pieces = [], [], []
        current_edges, cap_edges = [None] * total, [None] * total
        touched = set()
        for index, (own, currents, capacitances) in enumerate(parts):
            own = [int(a) for a in np.asarray(own).ravel()]
            currents, capacitances = np.asarray(currents, dtype=float), np.asarray(capacitances, dtype=float)
            if own != sorted(set(own)) or any(not 0 <= a < total for a in own):
                raise SolverError(f"part {index} has axes {own}, not rising axes of a model of {total}")
            nodes = [a for a in own if a]
            terminals = len(nodes) + (0 in own)
            if currents.shape != tuple(self.axes[a].size for a in own) + (len(nodes),):
                raise SolverError(f"part {index}: current table of shape {currents.shape} does not fit axes {own} "
                                  f"of {[self.axes[a].size for a in own]} points")
            if capacitances.shape != tuple(self.cap_axes[a].size for a in own) + (terminals, len(own)):
                raise SolverError(f"part {index}: capacitance table of shape {capacitances.shape} does not fit "
                                  f"axes {own} of {[self.cap_axes[a].size for a in own]} points")
            touched.update(nodes)

            # Currents, then their slopes along the part's own state axes
            if nodes and np.any(currents):
                form, edges = power_form(grid_spline([self.axes[a] for a in own], currents))
                _share(current_edges, own, edges)
                slopes = [slope_form(form, len(own), own.index(m)) for m in nodes]
                current_pieces.append((own, form, [n - 1 for n in nodes]))
                slope_pieces.append((own, np.concatenate([form] + slopes, axis=-1), [n - 1 for n in nodes] + [
                    states + (n - 1) * states + m - 1 for m in nodes for n in nodes]))

            # Capacitances of the state terminals, resampled along every axis but the input as StateModel does
            values = capacitances[..., :len(nodes), :]
            if nodes and np.any(values):
                fine_axes = []
                for position, a in enumerate(own):
                    if a == 0:
                        fine_axes.append(self.cap_axes[0])
                    else:
                        fine, values = split_resample(self.cap_axes[a], values, position, vdd)
                        fine_axes.append(fine)
                form, edges = power_form(grid_spline(fine_axes, values, [3 if a == 0 else 1 for a in own]))
                _share(cap_edges, own, edges)
                columns = [(n - 1) * (states + 1) + m for n in nodes for m in own]
                cap_pieces.append((own, form.reshape(form.shape[:-2] + (-1,)), columns))
        missing = [a for a in range(1, total) if a not in touched]
        if missing:
            raise SolverError(f"states {missing} are touched by no part")

        self._sums = (PieceSum(current_edges, current_pieces, states),
                      PieceSum(current_edges, slope_pieces, states + states * states),
                      PieceSum(cap_edges, cap_pieces, states * (states + 1)))
        self._held = {}

    @classmethod
    def from_tables(cls, tables):
        """From arrays named as StateModel's axes and vdd, parts (their count) and part_{i}_axes,
        part_{i}_currents and part_{i}_capacitances for each part."""
        def table(name):
            if name not in tables:
                raise SolverError(f"the tables hold no {name}")
            return np.asarray(tables[name])
        count = int(table("parts"))
        if f"part_{count}_axes" in tables:
            raise SolverError(f"the tables hold more part tables than their count of {count}")
        total = 0
        while f"axis_{total}" in tables:
            total += 1
        parts = [(table(f"part_{i}_axes"), table(f"part_{i}_currents"), table(f"part_{i}_capacitances"))
                 for i in range(count)]
        return cls([table(f"axis_{k}") for k in range(total)], [table(f"cap_axis_{k}") for k in range(total)],
                   parts, float(table("vdd")))

    def inside(self, voltages):
        return ((voltages >= self.low) & (voltages <= self.high)).all(axis=1)

    def hold_input(self, values):
        """Keep the sums at each of these input values, with the parts over the input reduced to
        pieces over their other axes."""
        for value in np.unique(np.asarray(values, dtype=float)):
            if value in self._held or not self.low[0] <= value <= self.high[0]:
                continue
            self._held[float(value)] = tuple(total.fixed(0, value) for total in self._sums)

    def _evaluate(self, which, voltages):
        # A call whose points all stand at one held input takes that input's sums. Any other call
        # takes the full sums in one pass, which costs less here than splitting the points.
        if self._held and voltages.shape[0]:
            vi = voltages[:, 0]
            sums = self._held.get(float(vi[0]))
            if sums is not None and (vi == vi[0]).all():
                return sums[which](voltages)
        return self._sums[which](voltages)

    def currents(self, voltages):
        return self._evaluate(0, voltages)

    def currents_and_conductances(self, voltages):
        both = self._evaluate(1, voltages)
        return both[:, :self.states], both[:, self.states:].reshape(-1, self.states, self.states)

    def conductances(self, voltages):
        """dI_n/dS_m at each point, as (points, n, m)."""
        return self.currents_and_conductances(voltages)[1]

    def capacitances(self, voltages):
        return self._evaluate(2, voltages).reshape(-1, self.states, self.states + 1)


def _share(edges, axes, found):
    """Record the cell edges of a part's axes, which every part on one axis must share."""
    for a, breaks in zip(axes, found):
        if edges[a] is None:
            edges[a] = breaks
        elif edges[a].shape != breaks.shape or np.any(edges[a] != breaks):
            raise SolverError(f"parts on axis {a} have different cell edges")


def _times(matrices, vectors):
    """Matrix times vector at every point, for (points, n, n) and (points, n)."""
    return np.matmul(matrices, vectors[..., None])[..., 0]


def _small_solve(matrices, vectors):
    """Solutions of the (points, n, n) systems, in closed form for one and two states. Cramer's rule
    is exact here, and it skips the batched LAPACK call that costs more than the arithmetic."""
    size = matrices.shape[-1]
    if size == 1:
        return vectors / matrices[:, :, 0]
    if size == 2:
        a, b, c, d = matrices[:, 0, 0], matrices[:, 0, 1], matrices[:, 1, 0], matrices[:, 1, 1]
        determinant = a * d - b * c
        return np.column_stack([d * vectors[:, 0] - b * vectors[:, 1],
                                a * vectors[:, 1] - c * vectors[:, 0]]) / determinant[:, None]
    return np.linalg.solve(matrices, vectors[..., None])[..., 0]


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
        residual, jacobian = model.currents_and_conductances(voltages)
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
    rising, rail, final = _edge_targets(output_rising, loads.size, vdd)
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
            current_next, conductance = model.currents_and_conductances(voltages)
            residual = (_times(mass, following - now_active) + coupling * (vi_next - vi_now)[:, None]
                        + 0.5 * step * (current[active] + current_next))
            change = np.clip(_small_solve(mass + 0.5 * step * conductance, -residual),
                             -NEWTON_LIMIT * vdd, NEWTON_LIMIT * vdd)
            following = following + change
            if np.max(np.abs(change)) <= NEWTON_TOLERANCE * vdd:
                break
        else:
            raise SolverError(f"{what}: Newton did not converge in {MAX_NEWTON} iterations at t = {t_next * 1e12:.2f} ps")
        voltages = np.column_stack([vi_next, following])
        _check_states_inside(model, voltages, t_next, what, names, active)

        # The current at the new states from the last Newton linearisation, as in solve
        previous, now, vi, t = now, now.copy(), vi_step, t_next
        now[active] = following
        current[active] = current_next + _times(conductance, change)
        times.append(t)
        inputs.append(vi)
        outputs.append(now)

        output = now[:, 0]
        passed |= np.where(rising, output >= final, output <= final)
        settled = passed & (np.abs(output - rail) <= SETTLE * vdd) & (t >= ramp.end)
        if np.all(settled):
            return np.asarray(times), np.vstack(inputs), np.stack(outputs)
        active = np.flatnonzero(~settled)
    raise SolverError(f"{what}: step count limit of {max_steps} reached before the output settled")
