import numpy as np
import pytest
from numpy.testing import assert_allclose
from scipy import integrate
from scipy.special import ndtr

from cornersigma import hitting
from cornersigma.hitting import HittingError, bivariate_below

PS = 1e-12

# Linear edge V = SLOPE t + B X crossing LEVEL at 10 ps with a sigma of 3 ps
SLOPE = 4.5e10
B = 0.135
LEVEL = 0.45
MEAN = LEVEL / SLOPE
SIGMA = B / SLOPE


def linear_edge(step=2.0, start=-60.0, end=80.0, split=False, rising=True):
    times = np.arange(start, end + step / 2, step) * PS
    weights = np.full(4, 0.5) if split else np.array([1.0, 0.0, 0.0, 0.0])
    forms = np.outer(np.ones(times.size), B * weights)
    if rising:
        return times, SLOPE * times, forms
    return times, 2 * LEVEL - SLOPE * times, forms


def curved_edge():
    """tanh edge from 0 to 0.9 V at 50 ps, its four forms changing along the edge."""
    times = np.arange(0.0, 121.0, 2.0) * PS
    u = (times - 50 * PS) / (15 * PS)
    mean = 0.45 * (1 + np.tanh(u))
    bell = 1 / np.cosh(u) ** 2
    forms = np.column_stack([0.03 * bell, 0.02 * mean / 0.9, -0.02 * u * bell, 0.015 * (1 - mean / 0.9)])
    return times, mean, forms


def below_by_quadrature(h, k, rho):
    spread = np.sqrt((1 - rho) * (1 + rho))
    density = lambda x: np.exp(-x * x / 2) / np.sqrt(2 * np.pi) * ndtr((k - rho * x) / spread)
    # Split at the kink of the inner cdf, which is very sharp near rho = 1
    kink = min(k / rho, h) if rho > 0 else h
    head = integrate.quad(density, -np.inf, kink, epsabs=1e-15, epsrel=1e-13, limit=200)[0]
    tail = integrate.quad(density, kink, h, epsabs=1e-15, epsrel=1e-13, limit=200)[0]
    return head + tail


# Bivariate normal

def test_uncorrelated_pairs_give_the_product_of_the_marginals():
    h = np.array([-1.3, 0.2, 0.7, 2.1])
    k = np.array([0.4, -0.9, 1.8, -0.05])
    assert_allclose(bivariate_below(h, k, 0.0), ndtr(h) * ndtr(k), rtol=1e-14)


@pytest.mark.parametrize("rho", [0.5, 0.999, 0.99999])
def test_origin_against_the_arcsine_law(rho):
    assert bivariate_below(0.0, 0.0, rho) == pytest.approx(0.25 + np.arcsin(rho) / (2 * np.pi), abs=1e-9)


def test_origin_at_one_half_is_one_third():
    assert bivariate_below(0.0, 0.0, 0.5) == pytest.approx(1 / 3, abs=1e-12)


@pytest.mark.parametrize("h, k", [(0.3, 0.31), (0.31, 0.3), (-1.2, -1.19), (1.7, 1.75)])
def test_near_unit_correlation_with_unequal_arguments(h, k):
    assert bivariate_below(h, k, 0.99999) == pytest.approx(below_by_quadrature(h, k, 0.99999), abs=1e-12)


@pytest.mark.parametrize("h, k, rho", [(0.0, 0.7, 0.4), (-0.7, 0.0, -0.4), (0.5, -0.7, 0.6), (1.2, 0.4, -0.3)])
def test_one_argument_zero_and_mixed_signs(h, k, rho):
    assert bivariate_below(h, k, rho) == pytest.approx(below_by_quadrature(h, k, rho), abs=1e-12)


def test_unit_correlation_gives_the_smaller_marginal():
    assert bivariate_below(0.3, 0.31, 1.0) == ndtr(0.3)
    assert bivariate_below(-0.8, -1.4, 1.0) == ndtr(-1.4)


@pytest.mark.parametrize("h, k, rho", [(2.0, -1.5, -0.9), (-0.4, 0.2, -0.7), (0.3, -0.31, -0.99999)])
def test_negative_correlation(h, k, rho):
    assert bivariate_below(h, k, rho) == pytest.approx(below_by_quadrature(h, k, rho), abs=1e-12)


def test_minus_unit_correlation_gives_the_overlap():
    assert bivariate_below(0.5, 0.2, -1.0) == pytest.approx(ndtr(0.5) + ndtr(0.2) - 1, abs=1e-15)
    assert bivariate_below(4.0, -3.99, -1.0) == pytest.approx(ndtr(4.0) - ndtr(3.99), rel=1e-12)
    assert bivariate_below(-0.5, 0.2, -1.0) == 0.0


def test_symmetric_in_its_arguments():
    rows = np.random.default_rng(3).uniform(-2.5, 2.5, (2, 200))
    rho = np.linspace(-0.99999, 0.99999, 200)
    assert_allclose(bivariate_below(rows[0], rows[1], rho), bivariate_below(rows[1], rows[0], rho),
                    rtol=0, atol=1e-15)


@pytest.mark.parametrize("h, k, rho", [(np.nan, 0.0, 0.5), (0.0, np.inf, 0.5), (0.1, 0.2, 1.1), (0.1, 0.2, -1.1)])
def test_garbled_arguments_raise(h, k, rho):
    with pytest.raises(HittingError):
        bivariate_below(h, k, rho)


# Pairs and sub-grid

def test_pair_sigma_and_correlation_by_hand():
    forms = np.array([[0.0, 0.0], [3.0, 4.0], [4.0, 3.0], [0.0, 2.0]])
    sigma, rho = hitting.joint_pair(np.zeros(4), forms)
    assert_allclose(sigma, [0.0, 5.0, 5.0, 2.0])
    assert_allclose(rho, [0.0, 24 / 25, 0.6])


def test_refine_splits_the_steps_near_the_crossing():
    times, mean, forms = linear_edge()
    fine_times, fine_mean, fine_forms = hitting.refine(times, mean, forms, LEVEL)
    assert np.all(np.isin(times, fine_times))
    assert_allclose(fine_mean, SLOPE * fine_times, rtol=0, atol=1e-15)
    assert_allclose(fine_forms, B * np.eye(4)[np.zeros(fine_times.size, dtype=int)])

    steps = np.diff(fine_times)
    near = np.abs(fine_times[:-1] - MEAN) < 5 * SIGMA
    assert steps[near].max() < SIGMA / 50
    assert steps[~near].max() == pytest.approx(2 * PS)


def test_refine_leaves_a_deterministic_waveform_alone():
    times, mean, forms = linear_edge()
    fine = hitting.refine(times, mean, 0 * forms, LEVEL)
    assert_allclose(fine[0], times)


def test_refine_refuses_too_many_steps():
    times, mean, forms = linear_edge()
    with pytest.raises(HittingError):
        hitting.refine(times, mean, forms * 1e-6, LEVEL)


# Hitting time of a linear edge

@pytest.mark.parametrize("split", [False, True])
@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("step", [0.5, 2.0])
def test_linear_edge_against_hand_values(step, rising, split):
    times, mean, forms = linear_edge(step=step, split=split, rising=rising)
    found = hitting.crossing_statistics(times, mean, forms, LEVEL, rising)
    assert found.time == pytest.approx(MEAN, rel=1e-12)
    assert found.mean == pytest.approx(MEAN, rel=1e-3)
    assert found.sigma == pytest.approx(SIGMA, rel=1e-3)
    assert found.linear_sigma == pytest.approx(SIGMA, rel=1e-12)


def test_quiet_steps_at_the_rail_are_allowed():
    times, mean, forms = linear_edge()
    forms[times < -40 * PS] = 0.0
    cdf = hitting.hitting_cdf(times, mean, forms, LEVEL, True)
    assert np.all(np.isfinite(cdf))
    found = hitting.crossing_statistics(times, mean, forms, LEVEL, True)
    assert found.mean == pytest.approx(MEAN, rel=1e-3)
    assert found.sigma == pytest.approx(SIGMA, rel=1e-3)


def test_deterministic_edge_gives_the_nominal_crossing():
    times, mean, forms = linear_edge(step=0.7)
    forms[:] = 0.0
    found = hitting.crossing_statistics(times, mean, forms, LEVEL, True)
    assert found.mean == found.time == pytest.approx(MEAN, rel=1e-12)
    assert found.sigma == 0.0

    # The distribution steps from 0 to 1 inside the step that holds the crossing
    cdf = hitting.hitting_cdf(times, mean, forms, LEVEL, True)
    assert set(cdf) == {0.0, 1.0}
    assert times[np.argmax(cdf) - 1] < MEAN <= times[np.argmax(cdf)]


def test_a_window_cut_short_raises():
    times, mean, forms = linear_edge(end=16.0)
    with pytest.raises(HittingError):
        hitting.crossing_statistics(times, mean, forms, LEVEL, True)


def test_a_level_never_crossed_raises():
    times, mean, forms = linear_edge()
    with pytest.raises(HittingError):
        hitting.crossing_statistics(times, mean, forms, 10.0, True)
    with pytest.raises(HittingError):
        hitting.linear_crossing(times, mean, forms, LEVEL, False)


# Repeated crossings

def test_an_edge_with_a_dip_crosses_three_times():
    times = np.arange(0.0, 100.5, 1.0) * PS
    mean = np.interp(times, np.array([0, 10, 30, 50, 70, 100]) * PS, [0.0, 0.0, 0.7, 0.3, 0.9, 0.9])
    drift = 1 + 0.3 * np.outer(times / (100 * PS), np.arange(1, 5))
    forms = 0.005 * drift

    found = hitting.crossings(times, mean, forms, LEVEL)
    assert [crossing.rising for crossing in found] == [True, False, True]
    assert_allclose([crossing.time for crossing in found], np.array([10 + 0.45 / 0.7 * 20, 42.5, 55.0]) * PS)

    last = hitting.last_crossing(times, mean, forms, LEVEL)
    assert last.time == found[-1].time
    assert abs(last.mean - last.time) < 0.05 * last.sigma
    assert last.sigma == pytest.approx(last.linear_sigma, rel=0.01)


# Slew form

def test_slew_form_from_the_difference_of_the_crossing_forms():
    # 0.9 V in 50 ps, so 20% at 10 ps and 80% at 40 ps. Only the first form changes along the edge.
    slope = 0.9 / (50 * PS)
    drift = 2e8
    times = np.arange(87) * 0.7 * PS
    forms = np.column_stack([0.02 + drift * times, np.full(times.size, 0.01),
                             np.full(times.size, -0.01), np.full(times.size, 0.005)])
    lower_time, lower_form = hitting.linear_crossing(times, slope * times, forms, 0.18, True)
    upper_time, upper_form = hitting.linear_crossing(times, slope * times, forms, 0.72, True)
    assert lower_time == pytest.approx(10 * PS, rel=1e-12)
    assert upper_time == pytest.approx(40 * PS, rel=1e-12)

    slew = upper_form - lower_form
    assert_allclose(slew, [-drift * 30 * PS / slope, 0, 0, 0], rtol=1e-9, atol=1e-21)
    assert np.linalg.norm(slew) == pytest.approx(drift * 30 * PS / slope, rel=1e-9)
    assert np.linalg.norm(upper_form + lower_form) > 2 * np.linalg.norm(slew)


# Direct sample

def test_sample_of_the_linear_edge_against_hand_values():
    times, mean, forms = linear_edge(split=True)
    draws = 100_000
    sample_mean, sample_sigma = hitting.sample_first_crossing(times, mean, forms, LEVEL, True, draws, seed=11)
    assert abs(sample_mean - MEAN) < 3 * SIGMA / np.sqrt(draws)
    assert abs(sample_sigma - SIGMA) < 3 * SIGMA / np.sqrt(2 * draws)
    assert hitting.sample_first_crossing(times, mean, forms, LEVEL, True, draws, seed=11) == (sample_mean, sample_sigma)


def test_sample_of_a_falling_edge():
    times, mean, forms = linear_edge(rising=False)
    sample_mean, sample_sigma = hitting.sample_first_crossing(times, mean, forms, LEVEL, False, 20_000, seed=5)
    assert abs(sample_mean - MEAN) < 3 * SIGMA / np.sqrt(20_000)
    assert abs(sample_sigma - SIGMA) < 3 * SIGMA / np.sqrt(40_000)


def test_a_draw_that_never_crosses_raises():
    # The grid ends one sigma after the nominal crossing
    times, mean, forms = linear_edge(end=13.0)
    with pytest.raises(HittingError):
        hitting.sample_first_crossing(times, mean, forms, LEVEL, True, 1000, seed=1)


def test_curved_edge_against_its_sample():
    times, mean, forms = curved_edge()
    for level in (0.3, 0.45, 0.6):
        found = hitting.crossing_statistics(times, mean, forms, level, True)
        sample = hitting.sample_first_crossing(times, mean, forms, level, True, 400_000, seed=7)
        ok, mean_miss, sigma_miss = hitting.sample_check(found.mean, found.sigma, *sample)
        assert ok, (level, mean_miss, sigma_miss)


# Sample check

@pytest.mark.parametrize("sign", [1, -1])
def test_sample_check_limits(sign):
    centre, sigma = 100 * PS, 2 * PS
    inside, outside = 0.0099 * sign, 0.0101 * sign

    ok, mean_miss, sigma_miss = hitting.sample_check(centre + inside * sigma, sigma, centre, sigma)
    assert ok and mean_miss == pytest.approx(inside, rel=1e-6) and sigma_miss == 0.0
    assert not hitting.sample_check(centre + outside * sigma, sigma, centre, sigma)[0]

    ok, mean_miss, sigma_miss = hitting.sample_check(centre, sigma * (1 + inside), centre, sigma)
    assert ok and sigma_miss == pytest.approx(inside, rel=1e-9) and mean_miss == 0.0
    assert not hitting.sample_check(centre, sigma * (1 + outside), centre, sigma)[0]


def test_sample_check_misses_are_fractions_of_the_sample_sigma():
    ahead = hitting.sample_check(101 * PS, 2.0 * PS, 100 * PS, 2.5 * PS)
    behind = hitting.sample_check(100 * PS, 2.5 * PS, 101 * PS, 2.0 * PS)
    assert ahead[1:] == pytest.approx((0.4, -0.2))
    assert behind[1:] == pytest.approx((-0.5, 0.25))
    assert not ahead[0] and not behind[0]


@pytest.mark.parametrize("figures", [(np.nan, 1.0, 0.0, 1.0), (0.0, -1.0, 0.0, 1.0), (0.0, 1.0, 0.0, -1.0),
                                     (0.0, 1.0, 0.0, np.nan), (0.0, np.inf, 0.0, 1.0)])
def test_sample_check_refuses_garbled_figures(figures):
    with pytest.raises(HittingError):
        hitting.sample_check(*figures)


# Moments and shapes

def test_moments_of_a_uniform_distribution():
    times = np.array([0.0, 1.0, 3.0]) * PS
    mean, sigma = hitting.moments(times, [0.0, 0.5, 1.0])
    # Half the mass uniform on [0, 1] ps and half on [1, 3] ps
    second = 0.5 * (1 / 3) + 0.5 * (27 - 1) / 6
    assert mean == pytest.approx(1.25 * PS)
    assert sigma == pytest.approx(np.sqrt(second - 1.25 ** 2) * PS)


@pytest.mark.parametrize("cdf", [[0.0, 0.5, 0.99], [1e-6, 0.5, 1.0], [0.0, 0.6, 0.5, 1.0]])
def test_moments_refuse_an_unfinished_distribution(cdf):
    times = np.arange(len(cdf)) * PS
    with pytest.raises(HittingError):
        hitting.moments(times, cdf)


def test_hitting_cdf_refuses_garbled_grids():
    times, mean, forms = linear_edge()
    with pytest.raises(HittingError):
        hitting.hitting_cdf(times, mean[:-1], forms, LEVEL, True)
    with pytest.raises(HittingError):
        hitting.hitting_cdf(times, mean, forms[:, 0], LEVEL, True)
    with pytest.raises(HittingError):
        hitting.hitting_cdf(times[::-1], mean, forms, LEVEL, True)
    repeated = times.copy()
    repeated[5] = repeated[4]
    with pytest.raises(HittingError):
        hitting.hitting_cdf(repeated, mean, forms, LEVEL, True)
    with pytest.raises(HittingError):
        hitting.hitting_cdf(times, mean, forms, np.nan, True)
