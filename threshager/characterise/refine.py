"""Table axes and the check between grid points that decides where a table gains points."""

from __future__ import annotations

from . import interpolate
from .celldata import TABLES
from ..spice.transient import key

BOUND_PCT = 5.0
BOUND_ABS = 0.002
ROUNDS = 3


def log_axis(low: float, high: float, count: int) -> list[float]:
    if not 0 < low < high or count < 2:
        raise ValueError(f"axis from {low} to {high} in {count} points is not a rising log axis")
    ratio = (high / low) ** (1.0 / (count - 1))
    values = [low * ratio**index for index in range(count)]
    values[-1] = high
    return [float(f"{value:.6g}") for value in values]


def within_bound(model: float, reference: float, share: float = 1.0) -> bool:
    """Model against reference within 5% or 2 ps, whichever is larger, scaled by share."""
    limit = share * max(BOUND_PCT / 100.0 * abs(reference), BOUND_ABS)
    return abs(model - reference) <= limit


def excess(model: float, reference: float) -> float:
    """Error as a share of the bound: 1.0 is exactly at 5% or 2 ps."""
    return abs(model - reference) / max(BOUND_PCT / 100.0 * abs(reference), BOUND_ABS)


def midpoints(axis: list[float]) -> list[float]:
    return [key((a + b) / 2) for a, b in zip(axis, axis[1:])]


def refine_axes(slews: list[float], loads: list[float], table_at, simulated_at) -> tuple[list[int], list[int], dict]:
    """Intervals of each axis whose midpoint misses linear interpolation by more than half the bound.

    table_at(slew, load) gives the grid values (a dict of tables) at grid points,
    simulated_at(slew, load) the simulated values at midpoints.
    """
    worst = {name: 0.0 for name in TABLES}
    split_slews: set[int] = set()
    split_loads: set[int] = set()
    for i, middle in enumerate(midpoints(slews)):
        for load in loads:
            low, high, simulated = table_at(slews[i], load), table_at(slews[i + 1], load), simulated_at(middle, load)
            for name in TABLES:
                guess = interpolate.linear(slews[i:i + 2], [low[name], high[name]], middle)
                worst[name] = max(worst[name], excess(guess, simulated[name]))
                if not within_bound(guess, simulated[name], 0.5):
                    split_slews.add(i)
    for j, middle in enumerate(midpoints(loads)):
        for slew in slews:
            low, high, simulated = table_at(slew, loads[j]), table_at(slew, loads[j + 1]), simulated_at(slew, middle)
            for name in TABLES:
                guess = interpolate.linear(loads[j:j + 2], [low[name], high[name]], middle)
                worst[name] = max(worst[name], excess(guess, simulated[name]))
                if not within_bound(guess, simulated[name], 0.5):
                    split_loads.add(j)
    return sorted(split_slews), sorted(split_loads), worst
