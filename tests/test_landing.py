import math
import re
import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

from handcalc import mean_occupancy
from threshager.kit import cellset, netlist
from threshager.shifts import cornernets, landing
from threshager.studies import delvto
from threshager.kit.kit import FRESH_CORNER
from threshager.shifts.landing import LandingError, Row
from threshager.spice.spice import SpiceError

HAND = tomllib.loads((Path(__file__).parent / "cases" / "landing_hand.toml").read_text())
CELL = HAND["cell"]
CASES = {name: case for name, case in HAND.items() if isinstance(case, dict)}
AGED = "tt_025C_1v80_10y_in50_summed"
RELAXED = "tt_025C_1v80_10y_in00_summed"
CURRENT = landing.CURRENT_PER_SQUARE_A


def hand_case(corner: str, kind: str) -> dict:
    return next(case for case in CASES.values() if case["corner"] == corner and case["kind"] == kind)


def input_duty(corner: str) -> float:
    return int(re.search(r"_in(\d+)_", corner).group(1)) / 100.0


# hand cases, worked without threshager.bti

@pytest.mark.parametrize("name", sorted(CASES))
def test_hand_arithmetic(name):
    case = CASES[name]
    duty = input_duty(case["corner"])
    assert case["duty"] == (duty if case["kind"] == "nmos" else 1.0 - duty)

    mean = 36.0 * mean_occupancy(case["duty"], case["time_s"])
    sigma = math.sqrt(2.0 * 9000.0 / (case["width_nm"] * case["length_nm"]) * mean)
    assert mean == pytest.approx(case["mean_mv"], abs=2e-4)
    assert sigma == pytest.approx(case["sigma_mv"], abs=2e-4)
    assert mean + 3.0 * math.hypot(sigma, 10.0) == pytest.approx(case["summed_mv"], abs=2e-4)


@pytest.mark.parametrize("name", sorted(CASES))
def test_corner_shifts_match_hand(name):
    case = CASES[name]
    shifts = [item for item in cornernets.corner_shifts(CELL, case["corner"]) if item.kind == case["kind"]]
    assert len(shifts) == (2 if case["kind"] == "nmos" else 3)
    for item in shifts:
        assert (item.width_nm, item.length_nm) == (case["width_nm"], case["length_nm"])
        assert item.stress_duty == pytest.approx(case["duty"], abs=1e-9)
        assert item.mean_bti_mv == pytest.approx(case["mean_mv"], abs=0.05)
        assert item.shift_mv == pytest.approx(case["summed_mv"], abs=0.05)


# the landing test on the cell

def test_landing_at_ten_years():
    rows = cornernets.landing_corner(CELL, AGED)
    assert [row.device for row in rows] == ["X0", "X1", "X2", "X3", "X4"]
    assert abs(landing.worst(rows).miss_mv) <= 1.0
    for row in rows:
        assert row.measured_mv == pytest.approx(hand_case(AGED, row.kind)["summed_mv"], abs=1.0)


def test_landing_catches_wrong_sign(tmp_path):
    fresh = netlist.read(cellset.extracted_path(CELL), CELL)
    shifts = {"X0": 67.1305, "X1": 66.2749}
    aged = netlist.write(fresh, shifts)
    volts = netlist.gate_offset_v(fresh.device("X0"), 67.1305)
    aged = aged.replace(f"Vbti_X0 bti_X0_g A DC {volts:.6g}", f"Vbti_X0 bti_X0_g A DC {-volts:.6g}")
    (tmp_path / "aged.sp").write_text(aged)
    expected = {device.name: shifts.get(device.name, 0.0) for device in fresh.devices}

    rows = landing.landing(cellset.extracted_path(CELL), tmp_path / "aged.sp", CELL, expected, tmp_path)
    assert {row.device: round(row.measured_mv) for row in rows} == {"X0": -67, "X1": 66, "X2": 0, "X3": 0, "X4": 0}
    with pytest.raises(LandingError, match=r"on X0 nmos -134\.\d+ mV; worst X0"):
        landing.check(rows)


# bound and ordering

def row(device: str, miss: float) -> Row:
    return Row(device, "nmos", 50.0, 50.0 + miss, miss)


def test_check_bound():
    landing.check([row("X0", 0.999), row("X1", -0.999)])
    for miss in (1.001, -1.001):
        with pytest.raises(LandingError, match="X0"):
            landing.check([row("X0", miss)])
    with pytest.raises(LandingError, match=r"X1 .*X2 .*worst X2"):
        landing.check([row("X0", 0.5), row("X1", 1.2), row("X2", -3.0)])
    with pytest.raises(LandingError, match="X0"):
        landing.check([row("X0", math.nan)])
    with pytest.raises(LandingError):
        landing.check([])


def test_worst():
    small, large = row("X0", 0.5), row("X1", -0.7)
    assert landing.worst([small, large]) is large
    assert landing.worst([large, small]) is large
    first, second = row("X0", 0.7), row("X1", -0.7)
    assert landing.worst([first, second]) is first


@pytest.mark.parametrize("order", [1, -1])
def test_worst_kept_row_names_its_cell_in_both_orders(tmp_path, monkeypatch, order):
    monkeypatch.setattr(landing.paths, "build", lambda: tmp_path)
    for cell, miss in (("case_a", 0.2), ("case_b", -0.6)):
        landing.write_rows(landing.result_path(AGED, cell), [row("X0", miss), row("X1", miss / 2)])

    found = landing.worst_at(AGED, ["case_a", "case_b"][::order])

    assert (found.device, found.miss_mv) == ("X0 of case_b", -0.6)
    with pytest.raises(LandingError, match="case_c.json not found; run thresh-ager build"):
        landing.worst_at(AGED, ["case_a", "case_c"])


# garbled and missing inputs

def aged_text(extra: str) -> str:
    fresh = netlist.read(cellset.extracted_path(CELL), CELL)
    text = netlist.write(fresh, {"X1": 50.0})
    return text.replace(f".ends {CELL}", f"{extra}\n.ends {CELL}")


def test_gate_source_for_missing_device(tmp_path):
    path = tmp_path / "aged.sp"
    path.write_text(aged_text("Vbti_X9 bti_X9_g A DC 0.05"))
    with pytest.raises(LandingError, match="X9"):
        landing.thresholds(path, CELL, tmp_path)


def test_garbled_gate_source(tmp_path):
    path = tmp_path / "aged.sp"
    path.write_text(aged_text("").replace("Vbti_X1 bti_X1_g A DC 0.05", "Vbti_X1 bti_X1_g A 0.05"))
    with pytest.raises(LandingError, match="Vbti_X1"):
        landing.thresholds(path, CELL, tmp_path)


def test_missing_netlist(tmp_path):
    with pytest.raises(LandingError, match="not found"):
        landing.thresholds(tmp_path / "missing.sp", CELL, tmp_path)


def test_expected_shifts_must_name_every_device(tmp_path):
    path = cellset.extracted_path(CELL)
    with pytest.raises(LandingError, match=r"missing for \['X4'\]"):
        landing.landing(path, path, CELL, {"X0": 0.0, "X1": 0.0, "X2": 0.0, "X3": 0.0}, tmp_path)


def test_unresolved_threshold(tmp_path):
    # one ampere per square is never reached, so every WHEN measure fails
    with pytest.raises(SpiceError, match="measure vth of point cell_X0 failed"):
        landing.thresholds(cellset.extracted_path(CELL), CELL, tmp_path, current_per_square_a=1.0)


@pytest.mark.parametrize("current", [0.0, -0.0, -1e-12, -CURRENT, math.nan, math.inf])
def test_threshold_current_must_be_positive(tmp_path, current):
    with pytest.raises(LandingError, match="must be positive"):
        landing.thresholds(cellset.extracted_path(CELL), CELL, tmp_path, current_per_square_a=current)
    assert not list(tmp_path.iterdir())


# direction of degradation

def test_rise_degrades_more_at_input_duty_zero(tmp_path):
    # At input duty 0 the PMOS is stressed all the time (66.6 mV) and the NMOS only relaxes (30.4 mV).
    fresh = delvto.stage_delays(cornernets.write_corner_netlist(CELL, FRESH_CORNER), CELL, 0.1, 0.01, tmp_path)
    aged = delvto.stage_delays(cornernets.write_corner_netlist(CELL, RELAXED), CELL, 0.1, 0.01, tmp_path)
    rise_growth = aged.rise_ps - fresh.rise_ps
    fall_growth = aged.fall_ps - fresh.fall_ps
    assert fall_growth > 0
    assert rise_growth > fall_growth
    assert rise_growth / fresh.rise_ps > fall_growth / fresh.fall_ps


def test_a_renamed_copy_is_read_by_its_own_subcircuit_name(tmp_path):
    cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
    body = netlist.read(cellset.extracted_path(cell), cell)
    shifts = {device.name: 30.0 for device in body.devices}
    copy = tmp_path / "copy.sp"
    copy.write_text(netlist.write(replace(body, cell=f"{cell}_u7"), shifts, "a renamed copy"))
    rows = landing.landing_many(cellset.extracted_path(cell), {"copy_u7": (copy, shifts)}, cell, tmp_path / "runs",
                                {"copy_u7": f"{cell}_u7"})["copy_u7"]
    landing.check(rows)
    assert [row.device for row in rows] == [device.name for device in body.devices]
    with pytest.raises(landing.LandingError, match="not among the aged netlists"):
        landing.landing_many(cellset.extracted_path(cell), {"copy_u7": (copy, shifts)}, cell, tmp_path / "runs",
                             {"copy_u8": f"{cell}_u7"})
    # read under the cell's own name, the copy has no devices of that subcircuit
    with pytest.raises(landing.LandingError):
        landing.landing_many(cellset.extracted_path(cell), {"copy_u7": (copy, shifts)}, cell, tmp_path / "runs")
