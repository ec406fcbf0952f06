"""Trends of the BTI model on the kit's device sizes, and the paper's statements as checks."""

from __future__ import annotations

import math
from concurrent.futures import Executor
from dataclasses import dataclass, replace
from statistics import NormalDist

import numpy as np

from ..kit import cellset, netlist
from ..shifts import bti, cornernets, landing, variation

SAMPLES = 100_000
SEED = 2016
LENGTH_NM = 150.0
WIDTHS_NM = (420.0, 650.0, 1000.0)
TIMES_S = tuple(10.0 ** exponent for exponent in range(9)) + (10 * bti.YEAR_S,)
DUTIES = (0.0, 0.25, 0.5, 0.75, 1.0)
PAPER_TIME_S = 1e5
SPREADS = (2.0, 3.0, 4.0)
SPREAD_TIMES_S = (1.0, PAPER_TIME_S, 10 * bti.YEAR_S)
SPREAD_WIDTH_NM = 650.0
TAIL_TIME_S = 10 * bti.YEAR_S
TAIL_DUTIES = (0.5, 1.0)
QUANTILE = NormalDist().cdf(3.0)

# The smallest shift the project resolves is the Vth landing bound, so "small" means below it.
SMALL_SHIFT_MV = landing.BOUND_MV


class TrendError(ValueError):
    pass


# moments, exact and sampled

@dataclass(frozen=True)
class MomentPoint:
    study: str
    width_nm: float
    length_nm: float
    duty: float
    time_s: float
    log10_tau_sd: float
    seed: int
    exact_mean_mv: float = math.nan
    exact_sigma_mv: float = math.nan
    sampled_mean_mv: float = math.nan
    sampled_sigma_mv: float = math.nan
    mean_error_mv: float = math.nan
    sigma_error_mv: float = math.nan

    @property
    def params(self) -> bti.BtiParams:
        return replace(bti.DEFAULT_PARAMS, log10_tau_sd=self.log10_tau_sd)

    @property
    def mean_z(self) -> float:
        return (self.sampled_mean_mv - self.exact_mean_mv) / self.mean_error_mv

    @property
    def sigma_z(self) -> float:
        return (self.sampled_sigma_mv - self.exact_sigma_mv) / self.sigma_error_mv


def evaluate(point: MomentPoint, count: int) -> MomentPoint:
    """Exact moments and those of count sampled devices, with the standard error of each sampled figure."""
    if count < 2:
        raise TrendError(f"{count} samples give no standard deviation")
    mean, sigma = bti.moments(point.width_nm, point.length_nm, point.duty, point.time_s, point.params)
    shifts = bti.sample(point.width_nm, point.length_nm, point.duty, point.time_s, count,
                        np.random.default_rng(point.seed), point.params)
    sampled_mean = float(shifts.mean())
    sampled_sigma = float(shifts.std(ddof=1))

    # standard error of a standard deviation from the sample's fourth central moment
    fourth = float(np.mean((shifts - sampled_mean) ** 4))
    sigma_error = math.sqrt(max(fourth - sampled_sigma ** 4, 0.0) / (4.0 * count * sampled_sigma ** 2)) \
        if sampled_sigma > 0 else math.nan
    return replace(point, exact_mean_mv=mean, exact_sigma_mv=sigma, sampled_mean_mv=sampled_mean,
                   sampled_sigma_mv=sampled_sigma, mean_error_mv=sampled_sigma / math.sqrt(count),
                   sigma_error_mv=sigma_error)


def points(sizes: list[tuple[float, float]]) -> list[MomentPoint]:
    """Every point of the four studies, each with a seed of its own."""
    found = []

    def add(study, width, length, duty, time_s, spread=bti.DEFAULT_PARAMS.log10_tau_sd):
        found.append(MomentPoint(study, width, length, duty, time_s, spread, SEED + len(found)))

    for width in WIDTHS_NM:
        for time_s in TIMES_S:
            add("time", width, LENGTH_NM, 1.0, time_s)
    for width in WIDTHS_NM:
        for duty in DUTIES:
            add("duty", width, LENGTH_NM, duty, PAPER_TIME_S)
    for width, length in sizes:
        add("size", width, length, 1.0, PAPER_TIME_S)
    for spread in SPREADS:
        for time_s in SPREAD_TIMES_S:
            add("spread", SPREAD_WIDTH_NM, LENGTH_NM, 1.0, time_s, spread)
    return found


def moment_points(sizes: list[tuple[float, float]], count: int, executor: Executor) -> list[MomentPoint]:
    futures = [executor.submit(evaluate, point, count) for point in points(sizes)]
    return [future.result() for future in futures]


# kit device sizes

@dataclass(frozen=True)
class KitSize:
    width_nm: float
    length_nm: float
    models: tuple[str, ...]
    devices: int


def kit_sizes(cell_names: list[str]) -> list[KitSize]:
    """Every W and L in the cells' extracted netlists, with the models and the number of devices of each."""
    if not cell_names:
        raise TrendError("no cells to read device sizes from")
    cellset.extract(cell_names)
    models: dict[tuple[float, float], set[str]] = {}
    counts: dict[tuple[float, float], int] = {}
    for cell in cell_names:
        for device in netlist.read(cellset.extracted_path(cell), cell).devices:
            size = (device.width_nm, device.length_nm)
            models.setdefault(size, set()).add(device.model)
            counts[size] = counts.get(size, 0) + 1
    return [KitSize(width, length, tuple(sorted(models[(width, length)])), counts[(width, length)])
            for width, length in sorted(models)]


# tails of the summed shift

@dataclass(frozen=True)
class TailRow:
    width_nm: float
    length_nm: float
    duty: float
    time_s: float
    mean_bti_mv: float
    sigma_bti_mv: float
    process_mv: float
    stacked_mv: float
    summed_mv: float
    exact_mv: float

    @property
    def normal_error_mv(self) -> float:
        return self.summed_mv - self.exact_mv


def tail_row(width_nm: float, length_nm: float, duty: float, time_s: float) -> TailRow:
    mean, sigma = bti.moments(width_nm, length_nm, duty, time_s)
    return TailRow(
        width_nm, length_nm, duty, time_s, mean, sigma,
        variation.corner_shift(mean, sigma, "process"),
        variation.corner_shift(mean, sigma, "stacked"),
        variation.corner_shift(mean, sigma, "summed"),
        variation.summed_quantile(QUANTILE, width_nm, length_nm, duty, time_s),
    )


def tail_rows(sizes: list[tuple[float, float]]) -> list[TailRow]:
    return [tail_row(width, length, duty, TAIL_TIME_S) for width, length in sizes for duty in TAIL_DUTIES]


# per-transistor shifts of the built cells

SHIFT_CORNERS = (
    "tt_025C_1v80_10y_in50_summed",
    "tt_025C_1v80_10y_in00_summed",
    "tt_025C_1v80_10y_in100_summed",
    "tt_025C_1v80_10y_in50_stacked",
)


def device_rows(cell_names: list[str], corner_names=SHIFT_CORNERS) -> list[dict]:
    """Stress duty and shift of every device of each cell at each corner, from the stress map."""
    cellset.extract(cell_names)
    rows = []
    for cell in cell_names:
        by_corner = {name: {item.device: item for item in cornernets.corner_shifts(cell, name)} for name in corner_names}
        for device in netlist.read(cellset.extracted_path(cell), cell).devices:
            row = {"cell": cell, "device": device.name, "kind": device.kind, "model": device.model,
                   "gate": device.gate, "width_nm": device.width_nm, "length_nm": device.length_nm}
            for name in corner_names:
                item = by_corner[name][device.name]
                row[f"{name}_duty"] = item.stress_duty
                row[f"{name}_mv"] = item.shift_mv
            rows.append(row)
    return rows


# the paper's statements as checks

@dataclass(frozen=True)
class Check:
    statement: str
    passed: bool
    finding: str


def _values(values, label: str) -> list[float]:
    try:
        numbers = [float(value) for value in values]
    except (TypeError, ValueError) as error:
        raise TrendError(f"{label}: values {values!r} are not numbers") from error
    if len(numbers) < 2:
        raise TrendError(f"{label}: a trend needs at least two values, got {len(numbers)}")
    if not all(math.isfinite(value) for value in numbers):
        raise TrendError(f"{label}: values {numbers} are not all finite")
    return numbers


def _trend(statement: str, axis: list, values, unit: str, sense: int) -> Check:
    numbers = _values(values, statement)
    if len(axis) != len(numbers):
        raise TrendError(f"{statement}: {len(axis)} axis points for {len(numbers)} values")
    steps = [sense * (later - earlier) for earlier, later in zip(numbers, numbers[1:])]
    worst = min(range(len(steps)), key=lambda index: steps[index])
    word = "smallest rise" if sense > 0 else "smallest fall"
    finding = (f"from {numbers[0]:.4g} {unit} at {axis[0]} to {numbers[-1]:.4g} {unit} at {axis[-1]}; "
               f"{word} {steps[worst]:.3g} {unit}, from {axis[worst]} to {axis[worst + 1]}")
    return Check(statement, steps[worst] > 0, finding)


def grows(statement: str, axis: list, values, unit: str = "mV") -> Check:
    """Each value is larger than the one before."""
    return _trend(statement, axis, values, unit, 1)


def falls(statement: str, axis: list, values, unit: str = "mV") -> Check:
    """Each value is smaller than the one before."""
    return _trend(statement, axis, values, unit, -1)


def at_most(statement: str, value, limit: float, unit: str = "mV") -> Check:
    number = _values([value, limit], statement)[0]
    if number < 0:
        raise TrendError(f"{statement}: a shift of {number} {unit} is negative")
    return Check(statement, number <= limit, f"{number:.3g} {unit} against a limit of {limit:g} {unit}")


def _study(moments: list[MomentPoint], study: str, width_nm: float, key) -> list[MomentPoint]:
    rows = sorted((p for p in moments if p.study == study and p.width_nm == width_nm), key=key)
    if not rows:
        raise TrendError(f"no {study} points at W = {width_nm:g} nm")
    return rows


def statement_checks(moments: list[MomentPoint]) -> list[Check]:
    """The exact mean does not depend on the size, so the mean's checks use one width."""
    rows = _study(moments, "time", SPREAD_WIDTH_NM, lambda p: p.time_s)
    checks = [grows("the mean grows with stress time (DF 1.0)",
                    [f"{p.time_s:.3g} s" for p in rows], [p.exact_mean_mv for p in rows])]

    rows = _study(moments, "duty", SPREAD_WIDTH_NM, lambda p: p.duty)
    checks.append(grows(f"the mean grows with DF ({PAPER_TIME_S:g} s)",
                        [f"DF {p.duty:g}" for p in rows], [p.exact_mean_mv for p in rows]))

    rows = sorted((p for p in moments if p.study == "size" and p.length_nm == LENGTH_NM), key=lambda p: p.width_nm)
    checks.append(falls(f"the sigma falls as the width grows (every kit width at L = {LENGTH_NM:g} nm, "
                        f"DF 1.0, {PAPER_TIME_S:g} s)",
                        [f"{p.width_nm:g} nm" for p in rows], [p.exact_sigma_mv for p in rows]))

    zero = [p for p in _study(moments, "duty", SPREAD_WIDTH_NM, lambda p: p.duty) if p.duty == 0.0]
    if len(zero) != 1:
        raise TrendError("no single DF 0 point")
    checks.append(at_most(f"the mean shift at DF 0 is small ({PAPER_TIME_S:g} s)", zero[0].exact_mean_mv,
                          SMALL_SHIFT_MV))
    return checks


def score(moments: list[MomentPoint]) -> tuple[float, MomentPoint]:
    """Largest distance of a sampled mean or sigma from the exact one, in standard errors, and its point."""
    if not moments:
        raise TrendError("no moment points to score")
    worst = max(moments, key=lambda p: max(abs(p.mean_z), abs(p.sigma_z)))
    return max(abs(worst.mean_z), abs(worst.sigma_z)), worst
