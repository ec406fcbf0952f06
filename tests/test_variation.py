import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from threshager.shifts import variation
from threshager.shifts.variation import corner_shift, sample_process

HAND = tomllib.loads((Path(__file__).parent / "cases" / "bti_hand.toml").read_text())
SAMPLES = 100_000


def test_defaults():
    assert variation.MEAN_PV_MV == 0.0
    assert variation.SIGMA_PV_MV == 10.0


@pytest.mark.parametrize("name", ["nmos_ten_years", "pmos_ten_years"])
@pytest.mark.parametrize("statistic", ["summed", "stacked", "process"])
def test_hand_corners(name, statistic):
    case = HAND[name]
    shift = corner_shift(case["mean_mv"], case["sigma_mv"], statistic)
    assert shift == pytest.approx(case[f"{statistic}_mv"], abs=1e-3)


@pytest.mark.parametrize("name", ["nmos_ten_years", "pmos_ten_years"])
def test_mean_is_the_bti_mean_alone(name):
    case = HAND[name]
    assert corner_shift(case["mean_mv"], case["sigma_mv"], "mean") == pytest.approx(case["mean_mv"], abs=1e-9)


def test_fresh_is_zero():
    assert corner_shift(35.64, 3.19, "fresh") == 0.0
    assert corner_shift(35.64, 3.19, "fresh", mean_pv=2.0, sigma_pv=5.0) == 0.0


def test_unequal_values():
    # BTI mean 5, sigma 2, process mean 1, sigma 4
    assert corner_shift(5.0, 2.0, "summed", mean_pv=1.0, sigma_pv=4.0) == pytest.approx(6.0 + 3.0 * math.sqrt(20.0))
    assert corner_shift(5.0, 2.0, "stacked", mean_pv=1.0, sigma_pv=4.0) == pytest.approx(11.0 + 13.0)
    assert corner_shift(5.0, 2.0, "process", mean_pv=1.0, sigma_pv=4.0) == pytest.approx(18.0)
    assert corner_shift(5.0, 2.0, "mean", mean_pv=1.0, sigma_pv=4.0) == pytest.approx(5.0)

    # sigmas swapped, so a mix-up of the two shows in the process corner
    assert corner_shift(5.0, 4.0, "process", mean_pv=1.0, sigma_pv=2.0) == pytest.approx(12.0)

    # summed lies above the process corner and below the stacked one
    summed = corner_shift(30.0, 3.0, "summed")
    assert 30.0 + 30.0 < summed < 30.0 + 9.0 + 30.0


@pytest.mark.parametrize("statistic", ["typical", "Summed", "", "worst"])
def test_unknown_statistic(statistic):
    with pytest.raises(ValueError, match="unknown statistic"):
        corner_shift(35.0, 3.0, statistic)


def test_negative_sigma():
    with pytest.raises(ValueError):
        corner_shift(35.0, -1.0, "summed")
    with pytest.raises(ValueError):
        corner_shift(35.0, 3.0, "summed", sigma_pv=-10.0)
    with pytest.raises(ValueError):
        sample_process(10, np.random.default_rng(1), sigma_pv=-1.0)


@pytest.mark.parametrize("mean_pv, sigma_pv", [(0.0, 10.0), (5.0, 2.0)])
def test_sample_process(mean_pv, sigma_pv):
    shifts = sample_process(SAMPLES, np.random.default_rng(2024), mean_pv=mean_pv, sigma_pv=sigma_pv)
    assert shifts.shape == (SAMPLES,)
    assert abs(shifts.mean() - mean_pv) < 3 * sigma_pv / math.sqrt(SAMPLES)

    # normal draws, so the sample deviation has standard error sigma / sqrt(2 n)
    assert abs(shifts.std(ddof=1) - sigma_pv) < 3 * sigma_pv / math.sqrt(2 * SAMPLES)


def test_sample_process_defaults():
    shifts = sample_process(SAMPLES, np.random.default_rng(99))
    assert abs(shifts.mean()) < 3 * 10.0 / math.sqrt(SAMPLES)
    assert abs(shifts.std(ddof=1) - 10.0) < 3 * 10.0 / math.sqrt(2 * SAMPLES)
    assert sample_process(0, np.random.default_rng(1)).shape == (0,)
