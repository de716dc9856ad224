"""Monte Carlo delay and slew statistics against the fitted model's quadratic control variate."""
import math
from dataclasses import dataclass

import numpy as np


class MonteCarloError(RuntimeError):
    pass


@dataclass(frozen=True)
class Estimate:
    mean: float
    sigma: float
    mean_error: float
    sigma_error: float
    draws: int
    residual_sigma: float


def _vector(value, name):
    array = np.asarray(value, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise MonteCarloError(f"{name} has shape {array.shape}, expected one value a parameter")
    if not np.all(np.isfinite(array)):
        raise MonteCarloError(f"{name} is not finite")
    return array


def _scalar(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MonteCarloError(f"{name} {value!r} is not a number") from None
    if not math.isfinite(number):
        raise MonteCarloError(f"{name} {number} is not finite")
    return number


def _bound(value, name):
    number = _scalar(value, name)
    if number < 0:
        raise MonteCarloError(f"{name} {number} is negative")
    return number


def _terms(x, s, q):
    s, q = _vector(s, "s"), _vector(q, "q")
    if q.shape != s.shape:
        raise MonteCarloError(f"{s.size} slopes and {q.size} quadratic terms")
    x = np.asarray(x, dtype=float)
    if x.ndim != 2 or x.shape[1] != s.size:
        raise MonteCarloError(f"draws have shape {x.shape}, expected (n, {s.size})")
    if not np.all(np.isfinite(x)):
        raise MonteCarloError("a draw is not finite")
    return x, s, q


# Model terms and control variate

def model_terms(nominal, plus, minus):
    """Slopes s and quadratic terms q of the model from its nominal value and its values at +1 and -1
    sigma of each parameter."""
    nominal = _scalar(nominal, "nominal")
    plus, minus = _vector(plus, "plus"), _vector(minus, "minus")
    if plus.shape != minus.shape:
        raise MonteCarloError(f"{plus.size} values at +1 sigma and {minus.size} at -1 sigma")
    return 0.5 * (plus - minus), 0.5 * (plus + minus - 2 * nominal)


def control_variate(x, d0, s, q):
    """L = d0 + s . X + sum q (X^2 - 1) at each draw (a row of x). Its mean is d0 and its variance
    |s|^2 + 2 |q|^2."""
    x, s, q = _terms(x, s, q)
    return _scalar(d0, "d0") + x @ s + (x * x - 1) @ q


# Estimate

def _moments(delays, x, d0, s, q, pairs=True):
    """(mean, mean error, variance, variance error, residual sigma) before the sign of the variance is
    checked."""
    x, s, q = _terms(x, s, q)
    d0 = _scalar(d0, "d0")
    delays = np.asarray(delays, dtype=float)
    count = x.shape[0]
    if delays.shape != (count,):
        raise MonteCarloError(f"{delays.shape} delays for {count} draws")
    if not np.all(np.isfinite(delays)):
        raise MonteCarloError("a Monte Carlo delay is not finite")
    if count < 4:
        raise MonteCarloError(f"{count} draws, at least 4 are needed")
    if pairs and count % 2:
        raise MonteCarloError(f"{count} draws do not make antithetic pairs")
    if pairs and not np.array_equal(x[1::2], -x[0::2]):
        raise MonteCarloError("draws are not antithetic pairs (X, -X) in consecutive rows")

    shift = control_variate(x, 0.0, s, q)
    rest = delays - d0 - shift

    # Even and odd parts of each unit
    if pairs:
        rest_even, rest_odd = 0.5 * (rest[0::2] + rest[1::2]), 0.5 * (rest[0::2] - rest[1::2])
        shift_even, shift_odd = 0.5 * (shift[0::2] + shift[1::2]), 0.5 * (shift[0::2] - shift[1::2])
    else:
        rest_even, rest_odd, shift_even, shift_odd = rest, 0.0, shift, 0.0
    units = rest_even.size

    # We treat each pair as one unit, since X and -X are not independent. With R = D - L and
    # l = L - d0, var(D) = var(L) + var(R) + 2 cov(l, R). The odd parts (Ro, lo) of a pair have zero
    # mean and no correlation with the even parts (Re, le), so the variance is var(L) plus the mean
    # over P units of
    #   w = Ro^2 + 2 lo Ro + P/(P-1) (Re - mean Re) (Re - mean Re + 2 le),
    # which is unbiased. Re must be centred because R carries a constant whenever d0 is not the
    # model's mean. The centring moves w only at second order, so the variance's standard error is
    # std(w)/sqrt(P) and sigma's is that over 2 sigma. Unpaired draws have Ro = lo = 0.
    centred = rest_even - rest_even.mean()
    spread = centred ** 2 * units / (units - 1)
    per_unit = rest_odd ** 2 + 2 * shift_odd * rest_odd + spread + 2 * centred * shift_even * units / (units - 1)
    variance = float(s @ s + 2 * q @ q + per_unit.mean())
    variance_error = float(np.std(per_unit, ddof=1) / math.sqrt(units))

    mean = d0 + float(rest.mean())
    mean_error = float(np.std(rest_even, ddof=1) / math.sqrt(units))
    residual_sigma = math.sqrt(float(np.mean(rest_odd ** 2) + spread.mean()))
    return mean, mean_error, variance, variance_error, residual_sigma


def estimate(delays, x, d0, s, q, pairs=True):
    """Mean and sigma of the delays (or slews) at draws x, with their standard errors, using the control
    variate L of d0, s and q. With pairs, rows 2k and 2k + 1 hold X and -X."""
    mean, mean_error, variance, variance_error, residual_sigma = _moments(delays, x, d0, s, q, pairs)
    if variance < 0:
        raise MonteCarloError(f"Monte Carlo variance {variance:.3g} is negative")
    sigma = math.sqrt(variance)

    # A zero sigma is only known to lie below sqrt of the variance's error
    sigma_error = variance_error / (2 * sigma) if sigma > 0 else math.sqrt(variance_error)
    return Estimate(mean=mean, sigma=sigma, mean_error=mean_error, sigma_error=sigma_error,
                    draws=int(np.asarray(delays).size), residual_sigma=residual_sigma)


# Verdicts

def judge_point(liberty_sigma, estimate_sigma, sigma_error, bound=1e-12, error_limit=0.3e-12):
    """("pass", "miss" or "undecided", Liberty less Monte Carlo sigma) of one point, in seconds. An
    undecided point fails."""
    liberty_sigma = _scalar(liberty_sigma, "Liberty sigma")
    estimate_sigma = _scalar(estimate_sigma, "Monte Carlo sigma")
    sigma_error = _bound(sigma_error, "sigma error")
    bound, error_limit = _bound(bound, "bound"), _bound(error_limit, "error limit")
    error = liberty_sigma - estimate_sigma
    if sigma_error >= error_limit:
        return "undecided", error
    return ("pass" if abs(error) <= bound else "miss"), error


def judge_mean(statistics_mean, estimate_mean, percent=5.0, absolute=2e-12):
    """(ok, statistics less Monte Carlo mean): ok within percent of the Monte Carlo mean or within
    absolute seconds, whichever is larger."""
    statistics_mean = _scalar(statistics_mean, "statistics mean")
    estimate_mean = _scalar(estimate_mean, "Monte Carlo mean")
    percent, absolute = _bound(percent, "percent"), _bound(absolute, "absolute bound")
    difference = statistics_mean - estimate_mean
    return abs(difference) <= max(percent / 100 * abs(estimate_mean), absolute), difference


def worst(rows, key):
    """The row with the largest |row[key]|, the first of equals."""
    if not rows:
        raise MonteCarloError("no rows to pick the worst from")
    found, largest = None, -1.0
    for row in rows:
        try:
            size = abs(_scalar(row[key], key))
        except (KeyError, TypeError):
            raise MonteCarloError(f"a row has no {key}") from None
        if size > largest:
            found, largest = row, size
    return found
