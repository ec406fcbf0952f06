import math
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from threshager.shifts import bti

HAND = tomllib.loads((Path(__file__).parent / "cases" / "bti_hand.toml").read_text())
SAMPLES = 100_000

# width nm, length nm, duty, time s
SAMPLER_CASES = {
    "nmos_1e5s": (420.0, 150.0, 0.5, 1e5),
    "pmos_10y": (1000.0, 150.0, 1.0, 10 * bti.YEAR_S),
}


@pytest.fixture(scope="module", params=sorted(SAMPLER_CASES))
def sampled(request):
    case = SAMPLER_CASES[request.param]
    rng = np.random.default_rng(12345)
    return case, bti.sample(*case, SAMPLES, rng)


def exact_density(x_mv, case, step_mv):
    return (bti.exact_cdf(x_mv + step_mv, *case) - bti.exact_cdf(x_mv - step_mv, *case)) / (2 * step_mv)


# sampler against the exact distribution

def test_sampler_moments(sampled):
    case, shifts = sampled
    mean, sigma = bti.moments(*case)
    count = shifts.size

    assert abs(shifts.mean() - mean) < 3 * sigma / math.sqrt(count)

    # standard error of the sample deviation from the sample fourth moment, since the shift is not normal
    fourth = np.mean((shifts - shifts.mean()) ** 4)
    error = math.sqrt(fourth - sigma**4) / (2 * sigma * math.sqrt(count))
    assert abs(shifts.std(ddof=1) - sigma) < 3 * error


def test_sampler_against_exact_cdf(sampled):
    case, shifts = sampled
    mean, sigma = bti.moments(*case)
    points = mean + sigma * np.array([-2.5, -1.0, 0.0, 1.0, 2.5, 3.0])
    exact = bti.exact_cdf(points, *case)
    empirical = np.array([np.mean(shifts <= x) for x in points])

    # four binomial standard errors, because six points are judged together
    error = np.sqrt(exact * (1 - exact) / shifts.size)
    assert np.all(np.abs(empirical - exact) < 4 * error)


def test_exact_quantile_against_sampler(sampled):
    case, shifts = sampled
    _, sigma = bti.moments(*case)
    for probability in (0.05, 0.5, 0.99865):
        exact = bti.exact_quantile(probability, *case)
        density = exact_density(exact, case, 0.01 * sigma)
        error = math.sqrt(probability * (1 - probability) / shifts.size) / density
        assert abs(np.quantile(shifts, probability) - exact) < 4 * error


def test_exact_quantile_against_gamma_draws():
    # Second method: the occupied count is Poisson and the sum of its steps is gamma distributed.
    case = (420.0, 150.0, 0.5, 1e5)
    probability = 0.99865
    eta = bti.step_mean_mv(420.0, 150.0)
    occupied_mean = 420.0 * 150.0 * 4e-3 * bti.mean_occupancy(1e5, 0.5)
    rng = np.random.default_rng(777)
    occupied = rng.poisson(occupied_mean, 1_000_000)
    shifts = np.where(occupied > 0, rng.gamma(np.maximum(occupied, 1), eta), 0.0)

    exact = bti.exact_quantile(probability, *case)
    _, sigma = bti.moments(*case)
    density = exact_density(exact, case, 0.01 * sigma)
    error = math.sqrt(probability * (1 - probability) / shifts.size) / density
    assert error < 0.05
    assert abs(np.quantile(shifts, probability) - exact) < 4 * error


def test_exact_cdf_large_count():
    # about 3,600 occupied defects, where a direct product of the Poisson terms would underflow
    case = (3000.0, 300.0, 1.0, 10 * bti.YEAR_S)
    mean, sigma = bti.moments(*case)
    cdf = bti.exact_cdf(mean + sigma * np.array([-3.0, 0.0, 3.0]), *case)
    assert np.all(np.isfinite(cdf))
    assert cdf == pytest.approx([0.00135, 0.5, 0.99865], abs=0.01)
    assert bti.exact_cdf(-1.0, *case) == 0.0
    assert bti.exact_quantile(0.5, *case) == pytest.approx(mean, abs=0.1 * sigma)


# hand-calculated cases

@pytest.mark.parametrize("name", ["nmos_ten_years", "pmos_ten_years"])
def test_hand_ten_years(name):
    case = HAND[name]
    time = bti.parse_stress_time(case["time"])
    assert time == pytest.approx(case["time_s"], rel=1e-12)
    assert case["capture"] / (case["capture"] + case["emission"]) == pytest.approx(case["p_bar"], abs=1e-6)

    assert bti.mean_occupancy(time, case["duty"]) == pytest.approx(case["p_bar"], abs=1e-6)
    assert bti.step_mean_mv(case["width_nm"], case["length_nm"]) == pytest.approx(case["eta_mv"], abs=1e-6)
    mean, sigma = bti.moments(case["width_nm"], case["length_nm"], case["duty"], time)
    assert mean == pytest.approx(case["mean_mv"], abs=1e-3)
    assert sigma == pytest.approx(case["sigma_mv"], abs=1e-3)


def test_hand_one_second():
    case = HAND["nmos_one_second"]
    time = bti.parse_stress_time(case["time"])
    assert time == pytest.approx(case["time_s"], rel=1e-12)

    # midpoint sum over log10(tau_el), 0.001 decade per step on [-9, 9]
    x = -9.0 + 0.001 * (np.arange(18_000) + 0.5)
    weight = np.exp(-0.5 * (x / 3.0) ** 2)
    weight /= weight.sum()
    saturation = case["capture"] / (case["capture"] + case["emission"])
    occupied = saturation * (1 - np.exp(-time * (case["capture"] + case["emission"]) / 10.0**x))
    p_bar = float(np.sum(weight * occupied))
    assert 0.6 < p_bar < 0.8

    assert bti.mean_occupancy(time, case["duty"]) == pytest.approx(p_bar, abs=1e-6)
    mean, sigma = bti.moments(case["width_nm"], case["length_nm"], case["duty"], time)
    assert mean == pytest.approx(36.0 * p_bar, abs=1e-4)
    assert sigma == pytest.approx(math.sqrt(2 * case["eta_mv"] * 36.0 * p_bar), abs=1e-4)


def test_occupancy_single_defect():
    # tau_el = 1 s, DF = 0.5, t = 0.01 s: 0.990002 * (1 - exp(-0.01 * 50.51)) = 0.990002 * 0.39654 = 0.39259
    assert bti.occupancy(0.01, 0.5, 1.0) == pytest.approx(0.39259, abs=1e-5)

    tau = np.array([1e-6, 1.0, 1e6])
    values = bti.occupancy(0.01, 0.5, tau)
    assert values.shape == (3,)
    assert values[0] == pytest.approx(50.005 / 50.51, abs=1e-9)
    assert values[2] == pytest.approx(50.005 / 50.51 * 0.01 * 50.51 / 1e6, rel=1e-4)


# input checks

def test_check_size():
    bti.check_size(100.0, 100.0)
    bti.check_size(420, 150)
    for width, length in ((99.9, 150.0), (420.0, 99.9)):
        with pytest.raises(ValueError, match="below 100 nm"):
            bti.check_size(width, length)
    with pytest.raises(ValueError, match=r"width 0\.42 nm .*um where nm"):
        bti.check_size(0.42, 150.0)
    with pytest.raises(ValueError, match=r"length 0\.15 nm .*um where nm"):
        bti.check_size(420.0, 0.15)
    for width in (0.0, -420.0, math.nan, math.inf):
        with pytest.raises(ValueError):
            bti.check_size(width, 150.0)


def test_size_checked_by_model():
    with pytest.raises(ValueError, match="um"):
        bti.moments(0.42, 0.15, 0.5, 1.0)
    with pytest.raises(ValueError, match="um"):
        bti.sample(0.42, 150.0, 0.5, 1.0, 10, np.random.default_rng(1))
    with pytest.raises(ValueError, match="um"):
        bti.exact_quantile(0.5, 420.0, 0.15, 0.5, 1.0)


def test_check_duty_and_time():
    assert bti.check_duty(1.0) == 1.0
    assert bti.check_duty(0.0) == 0.0
    for duty in (1.0001, -0.0001, math.nan):
        with pytest.raises(ValueError, match="duty"):
            bti.check_duty(duty)
        with pytest.raises(ValueError):
            bti.moments(420.0, 150.0, duty, 1.0)

    assert bti.check_time(1e-3) == 1e-3
    for time in (0.0, -1.0, math.nan, math.inf):
        with pytest.raises(ValueError, match="time"):
            bti.check_time(time)
        with pytest.raises(ValueError):
            bti.moments(420.0, 150.0, 0.5, time)


@pytest.mark.parametrize("text, seconds", [
    ("1s", 1.0), ("1e5s", 1e5), ("100000s", 1e5),
    ("10y", 3.156e8), ("1y", 3.156e7), ("0.5y", 1.578e7),
])
def test_parse_stress_time(text, seconds):
    assert bti.parse_stress_time(text) == pytest.approx(seconds, rel=1e-12)


@pytest.mark.parametrize("text", ["", "10", "10 years", "-1s", "ten y", "nan s", "0s", "1h", "1e400s"])
def test_parse_stress_time_refused(text):
    with pytest.raises(ValueError, match=re.escape(repr(text))):
        bti.parse_stress_time(text)


def test_emission_time_draws():
    log10_tau = bti._log10_tau(200_000, np.random.default_rng(5), bti.DEFAULT_PARAMS)
    assert log10_tau.min() >= -9.0 and log10_tau.max() <= 9.0

    # standard deviation of a normal cut at +-3 sd: 3 * sqrt(1 - 6 * phi(3) / 0.9973) = 2.9597
    error = 3.0 / math.sqrt(2 * log10_tau.size)
    assert abs(log10_tau.mean()) < 3 * 2.9597 / math.sqrt(log10_tau.size)
    assert abs(log10_tau.std(ddof=1) - 2.9597) < 3 * error


def test_sample_seeded_and_empty():
    first = bti.sample(420.0, 150.0, 0.5, 1.0, 50, np.random.default_rng(3))
    second = bti.sample(420.0, 150.0, 0.5, 1.0, 50, np.random.default_rng(3))
    assert np.array_equal(first, second)
    assert np.all(first >= 0)
    assert bti.sample(420.0, 150.0, 0.5, 1.0, 0, np.random.default_rng(3)).shape == (0,)


# defects drawn once and read at any stress time (the Monte Carlo's sampler, R2-2)

def within_three_standard_errors(values: np.ndarray, mean: float, sigma: float) -> None:
    """The sample mean and sigma against exact ones, each within 3 standard errors of its estimate; the error of
    the sigma comes from the sample's fourth central moment, since the shift is far from normal."""
    count = values.size
    assert abs(values.mean() - mean) <= 3 * sigma / math.sqrt(count)
    fourth = float(np.mean((values - values.mean()) ** 4))
    sigma_error = math.sqrt(max(fourth - sigma ** 4, 0.0) / count) / (2 * sigma)
    assert abs(values.std(ddof=1) - sigma) <= 3 * sigma_error


def hand_one_second_p_bar(case) -> float:
    # midpoint sum over log10(tau_el), 0.001 decade per step on [-9, 9], as test_hand_one_second takes it
    x = -9.0 + 0.001 * (np.arange(18_000) + 0.5)
    weight = np.exp(-0.5 * (x / 3.0) ** 2)
    weight /= weight.sum()
    saturation = case["capture"] / (case["capture"] + case["emission"])
    return float(np.sum(weight * saturation * (1 - np.exp(-case["time_s"] * (case["capture"] + case["emission"])
                                                          / 10.0**x))))


@pytest.mark.parametrize("name", ["nmos_one_second", "nmos_ten_years"])
def test_defects_read_at_a_stress_time_give_the_hand_mean_and_sigma(name):
    case = HAND[name]
    if "mean_mv" in case:
        mean, sigma = case["mean_mv"], case["sigma_mv"]
    else:
        # 36 mV at full occupancy times p_bar, and sigma = sqrt(2 eta mean) of the compound distribution
        mean = 36.0 * hand_one_second_p_bar(case)
        sigma = math.sqrt(2 * case["eta_mv"] * mean)
    defects = bti.draw_defects(case["width_nm"], case["length_nm"], case["duty"], SAMPLES, np.random.default_rng(7))
    within_three_standard_errors(defects.shifts(bti.parse_stress_time(case["time"])), mean, sigma)


def test_one_draw_of_defects_ages_with_stress_time():
    defects = bti.draw_defects(420.0, 150.0, 0.5, 2000, np.random.default_rng(3))
    early, late = defects.shifts(1.0), defects.shifts(10 * bti.YEAR_S)
    # a defect occupied early stays occupied later at this duty, so no device's shift falls
    assert np.all(late >= early - 1e-9) and late.sum() > early.sum()
    with pytest.raises(ValueError, match="must be finite and above zero"):
        defects.shifts(0.0)
    with pytest.raises(ValueError, match="must lie in"):
        bti.draw_defects(420.0, 150.0, 1.5, 10, np.random.default_rng(3))
