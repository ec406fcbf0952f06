import math
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from threshager.kit import cellset, modelcards, paths
from threshager.shifts import bti, variation
from threshager.studies import trends, trendsreport

HAND = tomllib.loads((Path(__file__).parent / "cases" / "hand_shifts.toml").read_text())
CLKINV = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
ISO = "sky130_fd_sc_hd__lpflow_inputiso0p_1"
TEN_YEARS = 10 * bti.YEAR_S


# trend checks

def test_grows_needs_every_step_to_rise():
    assert trends.grows("up", ["a", "b", "c"], [1.0, 2.0, 2.0 + 1e-9]).passed
    assert not trends.grows("up", ["a", "b", "c"], [1.0, 2.0, 2.0]).passed
    assert not trends.grows("up", ["a", "b", "c"], [1.0, 2.0, 2.0 - 1e-9]).passed


def test_grows_names_the_smallest_step_in_either_place():
    first = trends.grows("up", ["a", "b", "c"], [1.0, 1.5, 3.0])
    second = trends.grows("up", ["a", "b", "c"], [1.0, 2.5, 3.0])
    assert "smallest rise 0.5 mV, from a to b" in first.finding
    assert "smallest rise 0.5 mV, from b to c" in second.finding
    assert not trends.grows("up", ["a", "b", "c"], [1.0, 3.0, 2.0]).passed
    assert not trends.grows("up", ["a", "b", "c"], [3.0, 1.0, 2.0]).passed


def test_falls_needs_every_step_to_fall():
    assert trends.falls("down", ["a", "b", "c"], [3.0, 2.0, 2.0 - 1e-9]).passed
    assert not trends.falls("down", ["a", "b", "c"], [3.0, 2.0, 2.0]).passed
    assert not trends.falls("down", ["a", "b", "c"], [3.0, 2.0, 2.0 + 1e-9]).passed
    assert "smallest fall 0.5 mV, from a to b" in trends.falls("down", ["a", "b", "c"], [3.0, 2.5, 1.0]).finding
    assert "smallest fall 0.5 mV, from b to c" in trends.falls("down", ["a", "b", "c"], [3.0, 1.5, 1.0]).finding


def test_at_most_passes_at_the_limit_and_fails_just_past():
    assert trends.at_most("small", 1.0, 1.0).passed
    assert not trends.at_most("small", 1.0001, 1.0).passed


@pytest.mark.parametrize("values", [[1.0, "x"], [1.0, math.nan], [1.0], [], None, [1.0, math.inf]])
def test_trend_checks_refuse_garbled_values(values):
    with pytest.raises(trends.TrendError):
        trends.grows("up", ["a", "b"], values)
    with pytest.raises(trends.TrendError):
        trends.falls("down", ["a", "b"], values)


def test_trend_checks_refuse_a_short_axis_and_a_bad_single_value():
    with pytest.raises(trends.TrendError):
        trends.grows("up", ["a"], [1.0, 2.0])
    for value in ("x", math.nan, -0.1, None):
        with pytest.raises(trends.TrendError):
            trends.at_most("small", value, 1.0)


# moment points

def _point(mean_z: float, sigma_z: float, seed: int) -> trends.MomentPoint:
    return trends.MomentPoint("time", 650.0, 150.0, 1.0, 1.0, 3.0, seed, 10.0, 2.0,
                              10.0 + mean_z * 0.1, 2.0 + sigma_z * 0.01, 0.1, 0.01)


def test_score_picks_the_largest_distance_in_either_order():
    low, high = _point(1.0, -0.5, 1), _point(0.2, -2.5, 2)
    for moments in ([low, high], [high, low]):
        worst, where = trends.score(moments)
        assert worst == pytest.approx(2.5)
        assert where.seed == 2
    with pytest.raises(trends.TrendError):
        trends.score([])


def test_points_have_seeds_of_their_own():
    found = trends.points([(420.0, 150.0), (650.0, 150.0)])
    assert len({point.seed for point in found}) == len(found)
    assert len([point for point in found if point.study == "time"]) == 3 * 10
    assert [point.time_s for point in found if point.study == "time"][-1] == pytest.approx(3.156e8)


def test_evaluate_is_repeatable_and_near_the_exact_moments():
    point = trends.MomentPoint("duty", 650.0, 150.0, 0.5, 1e5, 3.0, 7)
    first = trends.evaluate(point, 4000)
    assert trends.evaluate(point, 4000) == first
    assert abs(first.mean_z) < 4 and abs(first.sigma_z) < 4
    with pytest.raises(trends.TrendError):
        trends.evaluate(point, 1)


@pytest.fixture(scope="module")
def moments():
    sizes = [(size.width_nm, size.length_nm) for size in trends.kit_sizes([CLKINV, ISO])]
    with ThreadPoolExecutor(max_workers=2) as pool:
        return trends.moment_points(sizes, 300, pool)


def test_the_model_meets_the_statements(moments):
    checks = trends.statement_checks(moments)
    assert len(checks) == 4
    assert all(check.passed for check in checks), [check for check in checks if not check.passed]


def test_statement_checks_fail_without_the_duty_zero_point(moments):
    with pytest.raises(trends.TrendError):
        trends.statement_checks([point for point in moments if not (point.study == "duty" and point.duty == 0.0)])


# kit sizes

def test_kit_sizes_of_the_inverter():
    sizes = trends.kit_sizes([CLKINV])
    assert [(size.width_nm, size.length_nm) for size in sizes] == [(420.0, 150.0), (1000.0, 150.0)]
    assert sum(size.devices for size in sizes) == len(HAND["cell"][0]["device"])
    with pytest.raises(trends.TrendError):
        trends.kit_sizes([])


def test_library_cells_come_from_the_specification(tmp_path, monkeypatch):
    assert len(cellset.library_cells()) == 6
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "bti.limits.toml").write_text("[library]\ncells = [1, 2]\n")
    monkeypatch.setattr(paths, "project_root", lambda: tmp_path)
    with pytest.raises(cellset.CellSetError):
        cellset.library_cells()
    (tmp_path / "signoff" / "bti.limits.toml").write_text("[library\n")
    with pytest.raises(cellset.CellSetError):
        cellset.library_cells()


# corners and the exact tail

def test_tail_row_against_a_hand_calculation():
    # DF 1.0 at ten years: every tau_el up to 1e9 s is saturated at A = 100 / 100.01,
    # so mean = 36 * 0.99990 = 35.9964 mV, eta = 9000 / 97500 = 0.0923077 mV and
    # sigma = sqrt(2 * 0.0923077 * 35.9964) = 2.57790 mV
    row = trends.tail_row(650.0, 150.0, 1.0, TEN_YEARS)
    assert row.mean_bti_mv == pytest.approx(35.9964, abs=5e-4)
    assert row.sigma_bti_mv == pytest.approx(2.57790, abs=5e-5)
    assert row.process_mv == pytest.approx(35.9964 + 30.0, abs=5e-4)
    assert row.stacked_mv == pytest.approx(35.9964 + 3 * 2.57790 + 30.0, abs=1e-3)
    assert row.summed_mv == pytest.approx(35.9964 + 3 * math.sqrt(2.57790 ** 2 + 100.0), abs=1e-3)
    assert abs(row.normal_error_mv) < 0.2


def _gamma_draws(width_nm, length_nm, duty, t_s, count, seed, params=bti.DEFAULT_PARAMS,
                 sigma_pv=variation.SIGMA_PV_MV):
    # occupied defects are Poisson, and the sum of k exponential steps is a gamma of shape k
    rng = np.random.default_rng(seed)
    occupied = rng.poisson(width_nm * length_nm * params.density_per_nm2 * bti.mean_occupancy(t_s, duty, params), count)
    shifts = np.zeros(count)
    some = occupied > 0
    shifts[some] = rng.gamma(occupied[some], bti.step_mean_mv(width_nm, length_nm, params))
    return shifts + rng.normal(variation.MEAN_PV_MV, sigma_pv, count)


def test_summed_quantile_against_direct_sampling():
    # 4e6 draws give a standard error of about 0.05 mV at this quantile
    exact = variation.summed_quantile(trends.QUANTILE, 360.0, 150.0, 0.5, TEN_YEARS)
    sampled = float(np.quantile(_gamma_draws(360.0, 150.0, 0.5, TEN_YEARS, 4_000_000, 11), trends.QUANTILE))
    assert exact == pytest.approx(sampled, abs=0.25)


def test_summed_quantile_of_a_skewed_shift_against_direct_sampling():
    # About 5 occupied defects of 16.7 mV mean step and a 2 mV process sigma: the exact tail
    # lies near 316 mV and the normal 3 sigma point near 253 mV, so the draws tell them apart.
    skewed = replace(bti.DEFAULT_PARAMS, density_per_nm2=1e-4, step_mv_nm2=9e5)
    exact = variation.summed_quantile(trends.QUANTILE, 360.0, 150.0, 0.5, TEN_YEARS, skewed, sigma_pv=2.0)
    draws = _gamma_draws(360.0, 150.0, 0.5, TEN_YEARS, 4_000_000, 12, skewed, sigma_pv=2.0)
    assert exact == pytest.approx(float(np.quantile(draws, trends.QUANTILE)), rel=0.01)
    mean, sigma = bti.moments(360.0, 150.0, 0.5, TEN_YEARS, skewed)
    assert exact - (mean + 3 * math.hypot(sigma, 2.0)) > 50.0


def test_summed_quantile_without_bti_is_the_process_corner():
    nearly_none = replace(bti.DEFAULT_PARAMS, density_per_nm2=1e-12)
    assert variation.summed_quantile(trends.QUANTILE, 650.0, 150.0, 1.0, 1e5, nearly_none) == pytest.approx(30.0, abs=1e-3)
    assert variation.summed_quantile(trends.QUANTILE, 650.0, 150.0, 1.0, 1e5, nearly_none,
                                     mean_pv=5.0, sigma_pv=20.0) == pytest.approx(65.0, abs=2e-3)


def test_summed_quantile_refuses_bad_input():
    for probability in (0.0, 1.0, math.nan):
        with pytest.raises(ValueError):
            variation.summed_quantile(probability, 650.0, 150.0, 1.0, 1e5)
    with pytest.raises(ValueError):
        variation.summed_quantile(trends.QUANTILE, 650.0, 150.0, 1.0, 1e5, sigma_pv=0.0)
    with pytest.raises(ValueError):
        variation.summed_quantile(trends.QUANTILE, 0.65, 0.15, 1.0, 1e5)


# per-transistor shifts

def test_device_rows_against_the_hand_shifts():
    rows = {(row["cell"], row["device"]): row for row in trends.device_rows([cell["name"] for cell in HAND["cell"]])}
    summed = {(entry["area_nm2"], entry["duty"], entry["time"]): entry for entry in HAND["summed"]}
    assert len(rows) == sum(len(cell["device"]) for cell in HAND["cell"])
    for cell in HAND["cell"]:
        for device in cell["device"]:
            row = rows[(cell["name"], device["name"])]
            for column, label in enumerate(("in00", "in50", "in100")):
                corner = f"tt_025C_1v80_10y_{label}_summed"
                assert row[f"{corner}_duty"] == pytest.approx(device["duty"][column], abs=1e-9)
                assert row[f"{corner}_mv"] == pytest.approx(device["summed_10y_mv"][column], abs=0.01)

            # stacked at input duty 0.5 from the hand mean and variance
            entry = summed[(device["width_nm"] * device["length_nm"], device["duty"][1], "10y")]
            stacked = entry["mean_mv"] + 3 * math.sqrt(entry["sigma2_mv2"]) + 30.0
            assert row["tt_025C_1v80_10y_in50_stacked_mv"] == pytest.approx(stacked, abs=0.01)


# the alter delvto finding of the report

def _alter_check(fresh: tuple[float, float], gate: tuple[float, float], alter: tuple[float, float]) -> dict:
    edges = ("rise_ps", "fall_ps")
    return {
        "fresh": dict(zip(edges, fresh)),
        "gate_source": dict(zip(edges, gate)),
        "alter": dict(zip(edges, alter)),
        "change": {"gate_source": {edge: g - f for edge, g, f in zip(edges, gate, fresh)},
                   "alter": {edge: a - f for edge, a, f in zip(edges, alter, fresh)}},
    }


def test_alter_finding_names_the_widest_zeroed_edge_in_either_order():
    kit = _alter_check((100.0, 90.0), (110.0, 100.0), (111.0, 101.0))
    for alter, widest in (((221.0, 180.9), "0.50%"), ((222.2, 180.0), "1.00%")):
        zeroed = _alter_check((200.0, 150.0), (220.0, 180.0), alter)
        text = trendsreport._alter_finding({modelcards.ZEROED: zeroed, modelcards.KIT: kit})
        assert f"at most {widest} apart" in text
        assert "misses" not in text and " miss " not in text
        assert "rises in 200.00 ps on them against 100.00 ps" in text
        assert "rise delay 10% and the fall delay 10% more" in text


def test_alter_finding_at_the_bound():
    kit = _alter_check((100.0, 90.0), (110.0, 100.0), (111.0, 101.0))
    below = _alter_check((200.0, 150.0), (220.0, 180.0), (224.39, 180.0))
    past = _alter_check((200.0, 150.0), (220.0, 180.0), (224.41, 180.0))
    text = trendsreport._alter_finding({modelcards.ZEROED: below, modelcards.KIT: kit})
    assert "no row of signoff/pending" not in text
    assert "That misses the bound, and no row of signoff/pending covers it." in trendsreport._alter_finding(
        {modelcards.ZEROED: past, modelcards.KIT: kit})

    zeroed = _alter_check((200.0, 150.0), (220.0, 180.0), (220.0, 180.0))
    fall = _alter_check((100.0, 90.0), (110.0, 100.0), (111.0, 102.01))
    both = _alter_check((100.0, 90.0), (110.0, 100.0), (112.21, 102.01))
    text = trendsreport._alter_finding({modelcards.ZEROED: zeroed, modelcards.KIT: fall})
    assert "The fall misses the bound there and stands in signoff/pending as thresh-ager:fanout-alter-delvto" in text
    text = trendsreport._alter_finding({modelcards.ZEROED: zeroed, modelcards.KIT: both})
    assert "The rise and fall miss the bound there and stand in signoff/pending" in text
