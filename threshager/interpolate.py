"""Table lookup as OpenSTA does it: bilinear inside, linear beyond the last index."""

from __future__ import annotations

from bisect import bisect_right


class TableError(ValueError):
    pass


def _interval(axis: list[float], value: float) -> int:
    """Index of the interval that holds value, the first or last one beyond the ends."""
    if len(axis) < 2:
        raise TableError("an axis needs at least two points")
    if any(b <= a for a, b in zip(axis, axis[1:])):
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
    i = _interval(rows, x)
    j = _interval(columns, y)
    sx = (x - rows[i]) / (rows[i + 1] - rows[i])
    sy = (y - columns[j]) / (columns[j + 1] - columns[j])
    low = table[i][j] + sy * (table[i][j + 1] - table[i][j])
    high = table[i + 1][j] + sy * (table[i + 1][j + 1] - table[i + 1][j])
    return low + sx * (high - low)
