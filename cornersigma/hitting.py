"""Hitting-time statistics of a threshold for an output voltage of first-order form."""

from dataclasses import dataclass

import numpy as np
from scipy.special import ndtr, owens_t

# Correlations this close to +1 or -1 take the limit forms, because Owen's T arguments grow like
# 1 / sqrt(1 - rho^2) and the limit is exact to rounding by then.
RHO_LIMIT = 1e-12

# Hitting-time window, in linearised sigmas either side of the nominal crossing
WINDOW = 10.0

# Sub-grid points allowed in one refinement
MAX_STEPS = 200_000

# Crossing-time samples formed at once
CHUNK = 1_000_000


class HittingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Crossing:
    time: float
    rising: bool
    mean: float
    sigma: float
    form: np.ndarray

    @property
    def linear_sigma(self):
        return float(np.linalg.norm(self.form))


# Input checks

def _process(times, mean, forms):
    times = np.asarray(times, dtype=float)
    mean = np.asarray(mean, dtype=float)
    forms = np.asarray(forms, dtype=float)
    if times.ndim != 1 or times.size < 2:
        raise HittingError(f"times have shape {times.shape}, expected at least two steps")
    if mean.shape != times.shape:
        raise HittingError(f"mean has shape {mean.shape}, expected {times.shape}")
    if forms.ndim != 2 or forms.shape[0] != times.size or forms.shape[1] < 1:
        raise HittingError(f"forms have shape {forms.shape}, expected ({times.size}, m)")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(mean)) and np.all(np.isfinite(forms))):
        raise HittingError("times, mean or forms hold a value that is not finite")
    if np.any(np.diff(times) <= 0):
        raise HittingError("times do not increase")
    return times, mean, forms


def _level(level):
    level = float(level)
    if not np.isfinite(level):
        raise HittingError(f"level {level} is not finite")
    return level


# Bivariate normal

def bivariate_below(h, k, rho):
    """P(Z1 < h, Z2 < k) for standard normals Z1, Z2 with correlation rho."""
    h, k, rho = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (h, k, rho)))
    if not (np.all(np.isfinite(h)) and np.all(np.isfinite(k)) and np.all(np.isfinite(rho))):
        raise HittingError("bivariate normal arguments are not finite")
    if np.any(np.abs(rho) > 1 + RHO_LIMIT):
        raise HittingError(f"correlation {rho[np.abs(rho) > 1 + RHO_LIMIT].flat[0]} lies outside [-1, 1]")
    rho = np.clip(rho, -1.0, 1.0)

    upper = rho > 1 - RHO_LIMIT
    lower = rho < -1 + RHO_LIMIT
    middle = ~(upper | lower)
    result = np.empty(h.shape)

    # rho = +1 and -1
    result[upper] = ndtr(np.minimum(h[upper], k[upper]))
    low, high = np.minimum(h[lower], k[lower]), np.maximum(h[lower], k[lower])
    # Write Phi(h) + Phi(k) - 1 so that no term is near 1 unless both arguments are positive
    apart = np.where(low >= 0, 1 - ndtr(-low) - ndtr(-high), ndtr(low) - ndtr(-high))
    result[lower] = np.maximum(apart, 0.0)

    # Owen's T
    h, k, rho = h[middle], k[middle], rho[middle]
    root = np.sqrt((1 - rho) * (1 + rho))
    value = np.empty(h.shape)

    both = (h == 0) & (k == 0)
    value[both] = 0.25 + np.arcsin(rho[both]) / (2 * np.pi)

    only_h = (h == 0) & (k != 0)
    value[only_h] = 0.5 * ndtr(k[only_h]) + owens_t(k[only_h], rho[only_h] / root[only_h])
    only_k = (k == 0) & (h != 0)
    value[only_k] = 0.5 * ndtr(h[only_k]) + owens_t(h[only_k], rho[only_k] / root[only_k])

    free = (h != 0) & (k != 0) & (rho == 0)
    value[free] = ndtr(h[free]) * ndtr(k[free])

    general = (h != 0) & (k != 0) & (rho != 0)
    hg, kg, rg, sg = h[general], k[general], rho[general], root[general]
    beta = np.where(hg * kg < 0, 0.5, 0.0)
    value[general] = (0.5 * ndtr(hg) + 0.5 * ndtr(kg) - beta
                      - owens_t(hg, (kg - rg * hg) / (hg * sg))
                      - owens_t(kg, (hg - rg * kg) / (kg * sg)))

    result[middle] = np.clip(value, 0.0, 1.0)
    return result if result.ndim else float(result)


def joint_pair(mean, forms):
    """Sigma of every step and the correlation of every adjacent pair of steps."""
    mean = np.asarray(mean, dtype=float)
    forms = np.asarray(forms, dtype=float)
    if mean.ndim != 1 or forms.ndim != 2 or forms.shape[0] != mean.size or forms.shape[1] < 1:
        raise HittingError(f"mean of shape {mean.shape} and forms of shape {forms.shape} do not match")
    if not (np.all(np.isfinite(mean)) and np.all(np.isfinite(forms))):
        raise HittingError("mean or forms hold a value that is not finite")

    sigma = np.sqrt(np.sum(forms ** 2, axis=1))
    covariance = np.sum(forms[1:] * forms[:-1], axis=1)
    scale = sigma[1:] * sigma[:-1]

    # A deterministic step is uncorrelated with its neighbours
    rho = np.zeros(covariance.shape)
    random = scale > 0
    rho[random] = np.clip(covariance[random] / scale[random], -1.0, 1.0)
    return sigma, rho


# Nominal crossings

def _crossing_steps(mean, level):
    above = mean >= level
    steps = np.nonzero(above[1:] != above[:-1])[0]
    return steps, above[steps + 1]


def _crossing_at(times, mean, forms, level, step):
    span = times[step + 1] - times[step]
    rise = mean[step + 1] - mean[step]
    share = (level - mean[step]) / rise
    time = times[step] + share * span
    form = -(forms[step] + share * (forms[step + 1] - forms[step])) / (rise / span)
    return time, form


def linear_crossing(times, mean, forms, level, rising):
    """Nominal crossing time (s) and its first-order form, shape (m,), in s per unit X."""
    times, mean, forms = _process(times, mean, forms)
    level = _level(level)
    steps, directions = _crossing_steps(mean, level)
    steps = steps[directions == bool(rising)]
    if steps.size == 0:
        edge = "rising" if rising else "falling"
        raise HittingError(f"the nominal waveform never crosses {level:.4g} {edge}")
    return _crossing_at(times, mean, forms, level, steps[0])


# Sub-grid

def refine(times, mean, forms, level, fraction=1 / 50):
    """Sub-grid with every step within WINDOW sigmas of a crossing shorter than fraction * sigma."""
    times, mean, forms = _process(times, mean, forms)
    level = _level(level)
    if not 0 < fraction < 1:
        raise HittingError(f"sub-step fraction {fraction} must lie between 0 and 1")

    spans = np.diff(times)
    pieces = np.ones(spans.size)
    for step in _crossing_steps(mean, level)[0]:
        time, form = _crossing_at(times, mean, forms, level, step)
        sigma = np.linalg.norm(form)
        if sigma == 0:
            continue
        near = (times[1:] > time - WINDOW * sigma) & (times[:-1] < time + WINDOW * sigma)
        pieces[near] = np.maximum(pieces[near], np.floor(spans[near] / (fraction * sigma)) + 1)

    # Check the count in floating point first, since a tiny sigma can overflow an integer
    total = pieces.sum() + 1
    if total > MAX_STEPS:
        raise HittingError(f"the sub-grid needs {total:.3g} steps, more than {MAX_STEPS}")
    pieces = pieces.astype(int)

    step = np.repeat(np.arange(spans.size), pieces)
    first = np.concatenate([[0], np.cumsum(pieces)[:-1]])
    share = (np.arange(step.size) - first[step]) / pieces[step]
    fine_times = np.append(times[step] + share * spans[step], times[-1])
    fine_mean = np.append(mean[step] + share * (mean[step + 1] - mean[step]), mean[-1])
    fine_forms = np.vstack([forms[step] + share[:, None] * (forms[step + 1] - forms[step]), forms[-1]])
    return fine_times, fine_mean, fine_forms


# Hitting time

def hitting_cdf(times, mean, forms, level, rising):
    """P(T <= t_k) at every step for the first hitting of `level` in the given direction."""
    times, mean, forms = _process(times, mean, forms)
    level = _level(level)

    # A falling output is the rising case of -V
    if not rising:
        mean, forms, level = -mean, -forms, -level

    sigma, rho = joint_pair(mean, forms)
    random = sigma > 0
    h = np.zeros(mean.shape)
    h[random] = (level - mean[random]) / sigma[random]
    below = np.where(random, ndtr(h), (mean < level).astype(float))
    above = np.where(random, ndtr(-h), (mean >= level).astype(float))

    # Escape from below within each step, P(V_(i-1) < a, V_i >= a)
    escape = below[:-1] * above[1:]
    pair = random[:-1] & random[1:]
    escape[pair] = bivariate_below(h[:-1][pair], -h[1:][pair], -rho[pair])

    # Once P(V_(i-1) < a) is zero the survival is zero as well, so such a step ends it
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = np.where(below[:-1] > 0, escape / below[:-1], 1.0)
        ratio = np.clip(ratio, 0.0, 1.0)
        survival = np.log(below[0]) + np.concatenate([[0.0], np.cumsum(np.log1p(-ratio))])
    return -np.expm1(survival)


def moments(times, cdf, tolerance=1e-9):
    """Mean and sigma (s) of T from its distribution, taken as linear between steps."""
    times = np.asarray(times, dtype=float)
    cdf = np.asarray(cdf, dtype=float)
    if times.ndim != 1 or times.size < 2 or cdf.shape != times.shape:
        raise HittingError(f"times of shape {times.shape} and cdf of shape {cdf.shape} do not match")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(cdf))):
        raise HittingError("times or cdf hold a value that is not finite")
    if np.any(np.diff(times) <= 0):
        raise HittingError("times do not increase")
    if cdf[0] > tolerance:
        raise HittingError(f"the distribution has {cdf[0]:.3g} of its mass before {times[0]:.6e} s")
    if cdf[-1] < 1 - tolerance:
        raise HittingError(f"the distribution has {1 - cdf[-1]:.3g} of its mass after {times[-1]:.6e} s")

    mass = np.diff(cdf)
    if np.any(mass < -tolerance):
        raise HittingError("the distribution decreases")
    mass = np.maximum(mass, 0.0)
    mass /= mass.sum()

    # Uniform within every step, so a linear cdf gives exact moments
    middle = 0.5 * (times[1:] + times[:-1])
    spans = np.diff(times)
    mean = np.sum(mass * middle)
    variance = np.sum(mass * ((middle - mean) ** 2 + spans ** 2 / 12))
    return float(mean), float(np.sqrt(variance))


def _cut(times, mean, forms, start, end):
    inside = (times > start) & (times < end)
    ends = np.array([start, end])
    cut_times = np.concatenate([[start], times[inside], [end]])
    cut_mean = np.concatenate([[np.interp(start, times, mean)], mean[inside], [np.interp(end, times, mean)]])
    edge_forms = np.column_stack([np.interp(ends, times, column) for column in forms.T])
    cut_forms = np.vstack([edge_forms[0], forms[inside], edge_forms[1]])
    return cut_times, cut_mean, cut_forms


def crossing_statistics(times, mean, forms, level, rising, fraction=1 / 50):
    """Nominal time, hitting-time mean and sigma, and linearised form of the first crossing."""
    times, mean, forms = _process(times, mean, forms)
    level = _level(level)
    time, form = linear_crossing(times, mean, forms, level, rising)

    if not np.any(forms):
        return Crossing(float(time), bool(rising), float(time), 0.0, form)
    sigma = np.linalg.norm(form)
    if sigma == 0:
        raise HittingError(f"the forms vanish at the crossing at {time:.6e} s but not elsewhere")

    start = max(times[0], time - WINDOW * sigma)
    end = min(times[-1], time + WINDOW * sigma)
    window = refine(*_cut(times, mean, forms, start, end), level, fraction)
    cdf = hitting_cdf(*window, level, rising)
    try:
        hitting_mean, hitting_sigma = moments(window[0], cdf)
    except HittingError as error:
        raise HittingError(f"crossing at {time:.6e} s: the window is not wide enough ({error})") from error
    return Crossing(float(time), bool(rising), hitting_mean, hitting_sigma, form)


# Repeated crossings

def crossings(times, mean, forms, level):
    """Every nominal crossing in time order, each as the first hitting on its own stretch."""
    times, mean, forms = _process(times, mean, forms)
    level = _level(level)
    steps, directions = _crossing_steps(mean, level)

    # Turning points, the extremes of the nominal waveform between neighbouring crossings
    turns = [0]
    for this, after, rising in zip(steps[:-1], steps[1:], directions[:-1]):
        stretch = mean[this + 1:after + 1]
        turns.append(this + 1 + int(np.argmax(stretch) if rising else np.argmin(stretch)))
    turns.append(times.size - 1)

    found = []
    for number, rising in enumerate(directions):
        first, last = turns[number], turns[number + 1] + 1
        found.append(crossing_statistics(times[first:last], mean[first:last], forms[first:last],
                                         level, bool(rising)))
    return found


def last_crossing(times, mean, forms, level):
    """The last crossing, which gives the delay for a noisy input."""
    found = crossings(times, mean, forms, level)
    if not found:
        raise HittingError(f"the nominal waveform never crosses {level:.4g}")
    return found[-1]


# Direct sample

def sample_first_crossing(times, mean, forms, level, rising, draws=100_000, seed=20240):
    """Sample mean and sigma (s) of the first crossing of draws of the same process."""
    times, mean, forms = _process(times, mean, forms)
    level = _level(level)
    if int(draws) != draws or draws < 2:
        raise HittingError(f"{draws} draws: at least two are needed")
    draws = int(draws)
    if not rising:
        mean, forms, level = -mean, -forms, -level

    generator = np.random.default_rng(seed)
    found = np.empty(draws)
    size = max(1, CHUNK // times.size)
    for begin in range(0, draws, size):
        count = min(size, draws - begin)
        waves = mean + generator.standard_normal((count, forms.shape[1])) @ forms.T
        above = waves >= level
        if not np.all(np.any(above, axis=1)):
            missing = int(np.sum(~np.any(above, axis=1)))
            raise HittingError(f"{missing} draws never cross {level:.4g} inside the grid")

        # A draw already past the level at the first step hits at that step
        step = np.argmax(above, axis=1)
        rows = np.arange(count)
        before = np.maximum(step - 1, 0)
        low, high = waves[rows, before], waves[rows, step]
        with np.errstate(divide="ignore", invalid="ignore"):
            share = np.where(step > 0, (level - low) / (high - low), 1.0)
        found[begin:begin + count] = times[before] + share * (times[step] - times[before])
    return float(found.mean()), float(found.std(ddof=1))


def sample_check(hitting_mean, hitting_sigma, sample_mean, sample_sigma, fraction=0.01):
    """Agreement of hitting-time and sample figures, the misses as signed fractions of the sample sigma."""
    values = np.array([hitting_mean, hitting_sigma, sample_mean, sample_sigma, fraction], dtype=float)
    if not np.all(np.isfinite(values)):
        raise HittingError("a hitting-time or sample figure is not finite")
    if hitting_sigma < 0 or sample_sigma <= 0 or fraction < 0:
        raise HittingError(f"sigmas {hitting_sigma:.3g} and {sample_sigma:.3g} s or fraction {fraction} out of range")
    mean_miss = (hitting_mean - sample_mean) / sample_sigma
    sigma_miss = (hitting_sigma - sample_sigma) / sample_sigma
    ok = abs(mean_miss) <= fraction and abs(sigma_miss) <= fraction
    return bool(ok), float(mean_miss), float(sigma_miss)
