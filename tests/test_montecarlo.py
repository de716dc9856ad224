"""Monte Carlo estimates with the model's control variate (cornersigma/montecarlo.py)."""
import numpy as np
import pytest

from cornersigma import montecarlo
from cornersigma.montecarlo import MonteCarloError

from test_variation_figures import antithetic, independent

SEEDS = range(400)
DRAWS = 50
S_TRUE = np.array([1.0, 0.5, -0.3, 0.2])
ZERO = np.zeros(4)
PS = 1e-12




def exact_terms(delay):
    """s and q from model_terms of a delay function at 0 and +-1 sigma of each parameter."""
    unit = np.eye(4)
    return montecarlo.model_terms(delay(np.zeros((1, 4)))[0], delay(unit), delay(-unit))


def repeated(delay, d0, s, q, sample=antithetic):
    pairs = sample is antithetic
    return [montecarlo.estimate(delay(x), x, d0, s, q, pairs) for x in (sample(DRAWS, seed) for seed in SEEDS)]


def linear(x):
    return 3.0 + x @ S_TRUE


def cubic(x):
    return x[:, 0] + 0.1 * x[:, 0] ** 3


def quadratic(x):
    return 2 * x[:, 0] + 1.6 * (x[:, 0] ** 2 - 1)


# Model terms and control variate

def test_model_terms_from_one_sigma_solves():
    s, q = montecarlo.model_terms(10.0, [12.0, 9.0, 10.5, 10.0], [7.0, 11.0, 10.5, 10.0])
    np.testing.assert_allclose(s, [2.5, -1.0, 0.0, 0.0])
    np.testing.assert_allclose(q, [-0.5, 0.0, 0.5, 0.0])


def test_control_variate_at_one_draw():
    s, q = np.array([1.0, 2.0, 0.0, -1.0]), np.array([0.5, 0.0, 0.25, 0.0])
    value = montecarlo.control_variate([[1.0, -1.0, 2.0, 0.5]], 4.0, s, q)
    assert value == pytest.approx([4.0 + 1.0 - 2.0 - 0.5 + 0.0 + 0.25 * 3])


def test_control_variate_mean_and_variance_in_closed_form():
    s, q = np.array([1.0, 0.5, -0.3, 0.2]), np.array([0.4, -0.2, 0.0, 0.1])
    values = montecarlo.control_variate(antithetic(400_000, 11), 7.0, s, q)
    assert values.mean() == pytest.approx(7.0, abs=0.01)
    assert values.var() == pytest.approx(s @ s + 2 * q @ q, rel=0.01)


# Estimates

def test_the_exact_slopes_of_a_linear_delay_leave_no_residual():
    x = antithetic(DRAWS, 5)
    found = montecarlo.estimate(linear(x), x, 3.0, S_TRUE, ZERO)
    assert found.sigma == pytest.approx(np.linalg.norm(S_TRUE), rel=1e-12)
    assert found.mean == pytest.approx(3.0, rel=1e-12)
    assert found.residual_sigma == pytest.approx(0.0, abs=1e-12)
    assert found.sigma_error == pytest.approx(0.0, abs=1e-12)
    assert found.mean_error == pytest.approx(0.0, abs=1e-12)
    assert found.draws == DRAWS


def test_slopes_twice_too_large_leave_the_variance_unbiased():
    # The variance is 4 |s|^2 - 3 mean((s.X)^2) here, which is often negative, so its mean is taken
    # before the sign check in estimate()
    variances = [montecarlo._moments(linear(x), x, 3.0, 2 * S_TRUE, ZERO)[2]
                 for x in (antithetic(DRAWS, seed) for seed in SEEDS)]
    error = np.std(variances, ddof=1) / np.sqrt(len(variances))
    assert abs(np.mean(variances) - S_TRUE @ S_TRUE) < 3 * error


@pytest.mark.xfail(strict=True, raises=MonteCarloError, reason=(
    "listed miss: brief:case:estimator_negative_variance: with s = 2 s_true the variance estimate "
    "4|s|^2 - 3 mean((s.X)^2) is negative in 38 of 400 "
    "seeds of 50 draws, so not every seed gives a sigma to average"))
def test_slopes_twice_too_large_give_a_sigma_at_every_seed():
    sigmas = [found.sigma for found in repeated(linear, 3.0, 2 * S_TRUE, ZERO)]
    error = np.std(sigmas, ddof=1) / np.sqrt(len(sigmas))
    assert abs(np.mean(sigmas) - np.linalg.norm(S_TRUE)) < 3 * error


def test_sigma_of_a_cubic_delay():
    # var(X + 0.1 X^3) = E[X^2] + 0.2 E[X^4] + 0.01 E[X^6] = 1 + 0.6 + 0.15
    s, q = exact_terms(cubic)
    np.testing.assert_allclose(s, [1.1, 0.0, 0.0, 0.0], atol=1e-15)
    np.testing.assert_allclose(q, ZERO, atol=1e-15)
    runs = repeated(cubic, 0.0, s, q)
    sigmas = np.array([run.sigma for run in runs])
    assert abs(sigmas.mean() - np.sqrt(1.75)) < 3 * sigmas.std(ddof=1) / np.sqrt(sigmas.size)
    variances = sigmas ** 2
    assert abs(variances.mean() - 1.75) < 3 * variances.std(ddof=1) / np.sqrt(variances.size)


def test_the_quadratic_term_removes_the_spread_of_a_quadratic_delay():
    first_order = repeated(quadratic, -1.6, np.array([2.0, 0, 0, 0]), ZERO)
    spread = np.std([run.sigma for run in first_order], ddof=1)
    assert 0.45 < spread < 0.7

    # The reported error is compared as an rms over the seeds, because a 50-draw estimate of it
    # comes out low on most seeds from the X^8 tail of this residual
    reported = np.sqrt(np.mean([run.sigma_error ** 2 for run in first_order]))
    assert spread / 1.5 < reported < spread * 1.5

    s, q = exact_terms(quadratic)
    second_order = repeated(quadratic, -1.6, s, q)
    sigmas = [run.sigma for run in second_order]
    assert np.std(sigmas, ddof=1) < 0.1
    assert np.mean(sigmas) == pytest.approx(np.sqrt(4 + 2 * 1.6 ** 2), rel=1e-9)
    assert max(run.sigma_error for run in second_order) < 1e-9


@pytest.mark.xfail(strict=True, reason=(
    "listed miss: brief:case:estimator_error_median: with the first-order control variate on "
    "D = 2 X1 + 1.6 (X1^2 - 1) the median reported "
    "sigma error over 400 seeds of 50 draws is 0.30 against an observed spread of 0.55, a factor of 1.85"))
def test_the_median_sigma_error_of_a_first_order_variate_follows_the_spread():
    runs = repeated(quadratic, -1.6, np.array([2.0, 0, 0, 0]), ZERO)
    spread = np.std([run.sigma for run in runs], ddof=1)
    median = np.median([run.sigma_error for run in runs])
    assert spread / 1.5 < median < spread * 1.5


@pytest.mark.parametrize("sample", [antithetic, independent])
def test_the_mean_error_follows_the_spread_of_the_mean(sample):
    runs = repeated(quadratic, 0.0, np.array([2.0, 0, 0, 0]), ZERO, sample)
    spread = np.std([run.mean for run in runs], ddof=1)
    reported = np.sqrt(np.mean([run.mean_error ** 2 for run in runs]))
    assert reported == pytest.approx(spread, rel=0.2)


def test_an_odd_residual_has_no_mean_error_on_pairs():
    x = antithetic(DRAWS, 3)
    found = montecarlo.estimate(cubic(x), x, 0.0, np.array([1.0, 0, 0, 0]), ZERO)
    assert found.mean == pytest.approx(0.0, abs=1e-12)
    assert found.mean_error == pytest.approx(0.0, abs=1e-12)


def test_the_plain_sample():
    delays = 40e-12 + 3e-12 * cubic(antithetic(200, 8)) + 1e-12 * antithetic(200, 9)[:, 2] ** 2
    x = antithetic(200, 8)
    plain = montecarlo.estimate(delays, x, 0.0, ZERO, ZERO, pairs=False)
    assert plain.mean == pytest.approx(np.mean(delays), rel=1e-12)
    assert plain.sigma == pytest.approx(np.std(delays, ddof=1), rel=1e-9)
    assert plain.mean_error == pytest.approx(np.std(delays, ddof=1) / np.sqrt(200), rel=1e-9)

    paired = montecarlo.estimate(delays, x, 0.0, ZERO, ZERO)
    assert paired.mean == pytest.approx(np.mean(delays), rel=1e-12)
    variance_error = 2 * paired.sigma * paired.sigma_error
    assert abs(paired.sigma ** 2 - np.var(delays, ddof=1)) < variance_error


# Verdicts

@pytest.mark.parametrize("error, sigma_error, verdict", [
    (0.99 * PS, 0.29 * PS, "pass"),
    (1.01 * PS, 0.29 * PS, "miss"),
    (0.5 * PS, 0.31 * PS, "undecided"),
    (1.01 * PS, 0.31 * PS, "undecided"),
])
@pytest.mark.parametrize("sign", [1, -1])
def test_judge_point(error, sigma_error, verdict, sign):
    liberty = 5 * PS + sign * error
    found, difference = montecarlo.judge_point(liberty, 5 * PS, sigma_error)
    assert found == verdict
    assert difference == pytest.approx(sign * error, rel=1e-9)


@pytest.mark.parametrize("estimate_mean, shift, ok", [
    (200 * PS, 0.049 * 200 * PS, True),
    (200 * PS, 0.051 * 200 * PS, False),
    (10 * PS, 1.9 * PS, True),
    (10 * PS, 2.1 * PS, False),
])
@pytest.mark.parametrize("sign", [1, -1])
def test_judge_mean(estimate_mean, shift, ok, sign):
    found, difference = montecarlo.judge_mean(estimate_mean + sign * shift, estimate_mean)
    assert found is ok
    assert difference == pytest.approx(sign * shift, rel=1e-9)


def test_worst():
    rows = [{"name": "a", "error": 0.3}, {"name": "b", "error": -0.7}, {"name": "c", "error": 0.5}]
    assert montecarlo.worst(rows, "error")["name"] == "b"
    assert montecarlo.worst(rows[::-1], "error")["name"] == "b"
    assert montecarlo.worst([{"name": "a", "error": 0.1}, {"name": "b", "error": 0.9}], "error")["name"] == "b"
    assert montecarlo.worst([{"name": "a", "error": 0.9}, {"name": "b", "error": 0.1}], "error")["name"] == "a"
    ties = [{"name": "a", "error": 0.1}, {"name": "b", "error": -0.7}, {"name": "c", "error": 0.7}]
    assert montecarlo.worst(ties, "error")["name"] == "b"
    with pytest.raises(MonteCarloError):
        montecarlo.worst([], "error")


# Garbled input

def test_garbled_estimate_inputs_fail():
    x = antithetic(DRAWS, 3)
    delays = cubic(x)
    s = np.array([1.1, 0, 0, 0])
    cases = [
        (delays[:-2], x, 0.0, s, ZERO, True),
        (delays, x[:, :3], 0.0, s, ZERO, True),
        (delays, x, 0.0, s[:3], ZERO, True),
        (delays, x, 0.0, s, ZERO[:3], True),
        (np.where(np.arange(DRAWS) == 7, np.nan, delays), x, 0.0, s, ZERO, True),
        (delays, np.where(np.arange(DRAWS)[:, None] == 7, np.inf, x), 0.0, s, ZERO, True),
        (delays, x, np.nan, s, ZERO, True),
        (delays[:3], x[:3], 0.0, s, ZERO, False),
        (delays[:5], x[:5], 0.0, s, ZERO, True),
        (delays, antithetic(DRAWS, 4)[np.r_[1:DRAWS, 0]], 0.0, s, ZERO, True),
    ]
    for case in cases:
        with pytest.raises(MonteCarloError):
            montecarlo.estimate(*case)
    assert montecarlo.estimate(delays[:5], x[:5], 0.0, s, ZERO, pairs=False).draws == 5


def test_garbled_terms_and_bounds_fail():
    with pytest.raises(MonteCarloError):
        montecarlo.model_terms(1.0, [1.0, 2.0], [1.0])
    with pytest.raises(MonteCarloError):
        montecarlo.model_terms(np.nan, [1.0], [1.0])
    with pytest.raises(MonteCarloError):
        montecarlo.control_variate(np.ones((3, 4)), 0.0, np.ones(4), np.ones(3))
    with pytest.raises(MonteCarloError):
        montecarlo.judge_point(1 * PS, 1 * PS, 0.1 * PS, bound=-1 * PS)
    with pytest.raises(MonteCarloError):
        montecarlo.judge_point(1 * PS, 1 * PS, 0.1 * PS, error_limit=np.inf)
    with pytest.raises(MonteCarloError):
        montecarlo.judge_point(np.nan, 1 * PS, 0.1 * PS)
    with pytest.raises(MonteCarloError):
        montecarlo.judge_mean(1 * PS, 1 * PS, percent=-5.0)
    with pytest.raises(MonteCarloError):
        montecarlo.judge_mean(1 * PS, 1 * PS, absolute=np.nan)
