"""Table lookup as OpenSTA does it: bilinear inside, linear beyond the last index."""

from __future__ import annotations

from bisect import bisect_right
from functools import lru_cache
from typing import Callable


class TableError(ValueError):
    pass


@lru_cache(maxsize=4096)
def _rising(axis: tuple[float, ...]) -> bool:
    return all(a < b for a, b in zip(axis, axis[1:]))


def _interval(axis: list[float], value: float) -> int:
    """Index of the interval that holds value, the first or last one beyond the ends."""
    if len(axis) < 2:
        raise TableError("an axis needs at least two points")
    if not _rising(tuple(axis)):
        raise TableError(f"axis {axis} does not rise")
    index = bisect_right(axis, value) - 1
    return min(max(index, 0), len(axis) - 2)


def linear(axis: list[float], values: list[float], x: float) -> float:
    if len(axis) != len(values):
        raise TableError(f"{len(values)} values for an axis of {len(axis)}")
    i = _interval(axis, x)
    share = (x - axis[i]) / (axis[i + 1] - axis[i])
    return values[i] + share * (values[i + 1] - values[i])


def bilinear(rows: list[float], columns: list[float], table: list[list[float]], x: float, y: float) -> float:
    if len(table) != len(rows) or any(len(row) != len(columns) for row in table):
        raise TableError(f"table shape does not match axes of {len(rows)} by {len(columns)}")
    return bilinear_at(rows, columns, lambda i, j: table[i][j], x, y)


def bilinear_at(rows: list[float], columns: list[float], value: Callable[[int, int], float], x: float, y: float) -> float:
    """The same lookup on a table given as a function of its indices, read at four points only."""
    return weighted(weights(rows, columns, x, y), value)


def weights(rows: list[float], columns: list[float], x: float, y: float) -> tuple[int, int, float, float]:
    """The interval of a point in both axes and its share of each, for several tables on the same axes."""
    i = _interval(rows, x)
    j = _interval(columns, y)
    return i, j, (x - rows[i]) / (rows[i + 1] - rows[i]), (y - columns[j]) / (columns[j + 1] - columns[j])


def weighted(spot: tuple[int, int, float, float], value: Callable[[int, int], float]) -> float:
    i, j = spot[0], spot[1]
    return weighted_corners(spot, value(i, j), value(i + 1, j), value(i, j + 1), value(i + 1, j + 1))


def weighted_corners(spot: tuple[int, int, float, float], corner: float, above: float, beside: float,
                     across: float) -> float:
    """The lookup of weighted() on its four values given: at (i, j), (i + 1, j), (i, j + 1) and (i + 1, j + 1)."""
    sx, sy = spot[2], spot[3]
    low = corner + sy * (beside - corner)
    high = above + sy * (across - above)
    return low + sx * (high - low)
