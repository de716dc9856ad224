"""First-order forms of a single-node model's output along its nominal solve"""
import numpy as np
from scipy.interpolate import RectBivariateSpline

from . import kcl
from .build import EDGE_START
from .waveform import input_edge

# A window keeps the steps whose nominal output lies within this many sigma of the level
BAND = 8.0

# Steps whose splines are evaluated together
CHUNK = 512


class PropagationError(RuntimeError):
    pass


class FirstOrderCsm:
    """Nominal bicubic tables of a fitted single-node model and bicubic tables of its first-order terms."""

    def __init__(self, fitted):
        missing = [name for name in ("vi", "vo", "current", "cocm", "cm", "current_first", "cocm_first", "cm_first")
                   if name not in fitted]
        if missing:
            raise PropagationError(f"fitted model lacks {', '.join(missing)}")
        self.nominal = kcl.CsmModel.from_tables(fitted)
        vi, vo = np.asarray(fitted["vi"]), np.asarray(fitted["vo"])
        terms = {name: np.asarray(fitted[f"{name}_first"], dtype=float) for name in ("current", "cocm", "cm")}
        counts = {terms[name].shape[0] for name in terms}
        if len(counts) != 1 or any(terms[name].shape[1:] != (vi.size, vo.size) for name in terms):
            raise PropagationError("first-order terms do not share the nominal grid and one parameter count")
        self.parameters = counts.pop()
        self.terms = {name: [RectBivariateSpline(vi, vo, term, kx=3, ky=3, s=0) for term in terms[name]]
                      for name in terms}

    def sensitivities(self, name, vi, vo):
        """Terms of one table at every (vi, vo), parameters last."""
        return np.stack([spline.ev(vi, vo) for spline in self.terms[name]], axis=-1)


class FirstOrderStates:
    """Nominal tables of a fitted model whose states are the output and internal nodes (the summed
    tables of the fit), and one model of the same form for each parameter's first-order terms."""

    def __init__(self, fitted):
        missing = [name for name in ("currents", "capacitances", "currents_first", "capacitances_first", "vdd")
                   if name not in fitted]
        if missing:
            raise PropagationError(f"fitted model lacks {', '.join(missing)}")
        self.nominal = kcl.StateModel.from_tables(fitted)
        count = len(self.nominal.axes)
        axes = [fitted[f"axis_{k}"] for k in range(count)]
        cap_axes = [fitted[f"cap_axis_{k}"] for k in range(count)]
        currents, capacitances = np.asarray(fitted["currents_first"]), np.asarray(fitted["capacitances_first"])
        if currents.shape[0] != capacitances.shape[0]:
            raise PropagationError("first-order terms do not share one parameter count")
        self.parameters = currents.shape[0]
        try:
            self.terms = [kcl.StateModel(axes, currents[j], cap_axes, capacitances[j], float(fitted["vdd"]))
                          for j in range(self.parameters)]
        except kcl.SolverError as exc:
            raise PropagationError(f"first-order terms do not fit the nominal grid: {exc}") from None


def first_order_model(fitted):
    return FirstOrderCsm(fitted) if "cocm" in fitted else FirstOrderStates(fitted)


def solve_nominal(model, corner, slews, loads, input_rising, output_rising, step=kcl.STEP, what="arc"):
    """The nominal solve of build.solve_edges for one edge, with its waveforms kept: time (steps,), Vi
    (steps, points) and the states (steps, points) for a single-node model, (steps, points, states)
    otherwise, the output first."""
    fields, vdd = corner["header_fields"], corner["vdd"]
    inputs = [input_edge(fields["driver_waveform"], s, vdd, input_rising, EDGE_START) for s in np.atleast_1d(slews)]
    ramp = kcl.Ramp(np.array([e[0] for e in inputs]), np.array([e[1] for e in inputs]))
    loads = np.asarray(loads, dtype=float) * 1e-12
    start = np.full(loads.size, 0.0 if output_rising else vdd)
    if isinstance(model, FirstOrderCsm):
        return kcl.solve(model.nominal, ramp, loads, vdd, output_rising, start, step=step, what=what)

    # Internal nodes start from the middle of the supply, as in the build's solve
    guess = np.column_stack([start] + [np.full(start.size, 0.5 * vdd)] * (model.nominal.states - 1))
    return kcl.solve_states(model.nominal, ramp, loads, vdd, output_rising, guess, step=step, what=what)


def _frozen_from(vo):
    """First step of each point after which its output no longer changes: the solver holds a point that
    has settled, so its forms are held too."""
    changed = np.diff(vo, axis=0) != 0
    if changed.ndim == 3:
        changed = changed.any(axis=2)
    last = vo.shape[0] - 1 - np.argmax(changed[::-1], axis=0)
    return np.where(changed.any(axis=0), last, 0)


def tangent(model, time, vi, vo, loads):
    """The solver's trapezoidal step differentiated by each parameter: yields (n, forms) for every step,
    forms (points, parameters) of dVo(t_n)/dX. For a model with internal nodes vo holds every state,
    and the forms are those of the output."""
    if isinstance(model, FirstOrderStates):
        for n, forms in tangent_states(model, time, vi, vo, loads):
            yield n, forms[:, 0, :]
        return
    steps, points = vo.shape
    if time.shape != (steps,) or vi.shape != vo.shape or np.shape(loads) != (points,):
        raise PropagationError("waveforms, times and loads do not fit together")
    nominal, count = model.nominal, model.parameters
    loads = np.asarray(loads, dtype=float)
    frozen = _frozen_from(vo)
    lo, hi = nominal.vo[0], nominal.vo[-1]

    # Start from the static output, I(Vi, Vo) + dI/dX = 0
    forms = -model.sensitivities("current", vi[0], vo[0]) / nominal.current.ev(vi[0], vo[0], dy=1)[:, None]
    earlier = forms.copy()
    yield 0, forms
    for first in range(0, steps - 1, CHUNK):
        last = min(first + CHUNK, steps - 1)
        block = slice(first, last)
        vi_now, vi_next = vi[block], vi[first + 1:last + 1]
        vo_now, vo_next = vo[block], vo[first + 1:last + 1]
        vo_before = vo[max(first - 1, 0):last - 1] if first > 0 else np.vstack([vo[:1], vo[:last - 1]])
        vi_mid = 0.5 * (vi_now + vi_next)
        vo_mid = np.clip(vo_now + 0.5 * (vo_now - vo_before), lo, hi)
        inside = (vo_mid > lo) & (vo_mid < hi)

        # Nominal values and slopes, then the first-order terms, for the whole block
        total = loads + nominal.cocm.ev(vi_mid, vo_mid)
        total_slope = np.where(inside, nominal.cocm.ev(vi_mid, vo_mid, dy=1), 0.0)
        miller_slope = np.where(inside, nominal.cm.ev(vi_mid, vo_mid, dy=1), 0.0)
        conductance_now = nominal.current.ev(vi_now, vo_now, dy=1)
        conductance_next = nominal.current.ev(vi_next, vo_next, dy=1)
        total_terms = model.sensitivities("cocm", vi_mid, vo_mid)
        miller_terms = model.sensitivities("cm", vi_mid, vo_mid)
        current_now = model.sensitivities("current", vi_now, vo_now)
        current_next = model.sensitivities("current", vi_next, vo_next)

        for k in range(last - first):
            n = first + k
            step = time[n + 1] - time[n]
            rise_out = (vo_next[k] - vo_now[k])[:, None]
            rise_in = (vi_next[k] - vi_now[k])[:, None]
            mid = 1.5 * forms - 0.5 * earlier if n > 0 else forms
            total_form = total_terms[k] + total_slope[k][:, None] * mid
            miller_form = miller_terms[k] + miller_slope[k][:, None] * mid
            current_form = current_now[k] + conductance_now[k][:, None] * forms
            updated = ((total[k][:, None] * forms - total_form * rise_out + miller_form * rise_in
                        - 0.5 * step * (current_form + current_next[k]))
                       / (total[k] + 0.5 * step * conductance_next[k])[:, None])
            held = n + 1 > frozen
            updated[held] = forms[held]
            earlier, forms = forms, updated
            yield n + 1, forms


def tangent_states(model, time, vi, states, loads):
    """The trapezoidal step of kcl.solve_states differentiated by each parameter: yields (n, forms),
    forms (points, states, parameters)."""
    steps, points, count = states.shape
    if time.shape != (steps,) or vi.shape != (steps, points) or np.shape(loads) != (points,):
        raise PropagationError("waveforms, times and loads do not fit together")
    nominal, parameters = model.nominal, model.parameters
    frozen = _frozen_from(states)
    low, high = nominal.low[1:], nominal.high[1:]
    load_matrix = np.zeros((points, count, count))
    load_matrix[:, 0, 0] = loads

    def voltages(k):
        return np.column_stack([vi[k], states[k]])

    # Static states: I(Vi, S) + dI/dX = 0
    conductance_now = nominal.conductances(voltages(0))
    terms_now = np.stack([term.currents(voltages(0)) for term in model.terms], axis=-1)
    forms = np.linalg.solve(conductance_now, -terms_now)
    earlier = forms.copy()
    yield 0, forms
    for n in range(steps - 1):
        step = time[n + 1] - time[n]
        before = states[n - 1] if n > 0 else states[0]
        middle_raw = states[n] + 0.5 * (states[n] - before)
        middle = np.clip(middle_raw, low, high)
        inside = (middle_raw > low) & (middle_raw < high)
        at_middle = np.column_stack([0.5 * (vi[n] + vi[n + 1]), middle])
        matrix = nominal.capacitances(at_middle)
        mass = matrix[..., 1:] + load_matrix
        slopes = []
        for state in range(count):
            order = [0] * (count + 1)
            order[state + 1] = 1
            slopes.append(nominal._evaluate(1, at_middle, nu=order))
        conductance_next = nominal.conductances(voltages(n + 1))
        middle_forms = (1.5 * forms - 0.5 * earlier if n > 0 else forms) * inside[:, :, None]
        change = states[n + 1] - states[n]
        input_change = vi[n + 1] - vi[n]
        updated = np.empty_like(forms)
        system = mass + 0.5 * step * conductance_next
        for j, term in enumerate(model.terms):
            moved = term.capacitances(at_middle) + sum(slopes[s] * middle_forms[:, s, j][:, None, None]
                                                       for s in range(count))
            right = (kcl._times(mass, forms[:, :, j]) - kcl._times(moved[..., 1:], change)
                     - moved[..., 0] * input_change[:, None]
                     - 0.5 * step * (term.currents(voltages(n)) + kcl._times(conductance_now, forms[:, :, j])
                                     + term.currents(voltages(n + 1))))
            updated[:, :, j] = kcl._small_solve(system, right)
        held = n + 1 > frozen
        updated[held] = forms[held]
        earlier, forms, conductance_now = forms, updated, conductance_next
        yield n + 1, forms


def windows(model, time, vi, vo, loads, levels, rising):
    """For each level (V) and point, the stretch of steps whose nominal output lies within BAND sigma of
    the level, with the nominal output and its forms there: {level index: [(time, vo, forms)] per point}.
    Two passes over the tangent, the first to find each window, so that only the windows are kept."""
    output = vo[:, :, 0] if vo.ndim == 3 else vo
    steps, points = output.shape
    levels = np.asarray(levels, dtype=float)
    first_step = np.full((levels.size, points), steps, dtype=int)
    last_step = np.full((levels.size, points), -1, dtype=int)
    for n, forms in tangent(model, time, vi, vo, loads):
        sigma = np.sqrt(np.sum(forms ** 2, axis=1))
        near = np.abs(output[n][None, :] - levels[:, None]) <= BAND * sigma[None, :] + 1e-12
        first_step = np.where(near & (first_step == steps), n, first_step)
        last_step = np.where(near, n, last_step)
    if np.any(last_step < 0):
        level, point = np.argwhere(last_step < 0)[0]
        raise PropagationError(f"point {point}: the output never comes near {levels[level]:.4g} V")

    # One step beyond each side, so that the window brackets the whole distribution
    first_step = np.maximum(first_step - 1, 0)
    last_step = np.minimum(last_step + 1, steps - 1)
    kept = {(i, p): np.empty((last_step[i, p] - first_step[i, p] + 1, model.parameters))
            for i in range(levels.size) for p in range(points)}
    for n, forms in tangent(model, time, vi, vo, loads):
        for i, p in zip(*np.nonzero((first_step <= n) & (n <= last_step))):
            kept[(i, p)][n - first_step[i, p]] = forms[p]
    return {i: [(time[first_step[i, p]:last_step[i, p] + 1], output[first_step[i, p]:last_step[i, p] + 1, p],
                 kept[(i, p)])
                for p in range(points)] for i in range(levels.size)}
