"""A trial form of the transition's change: the change taken as an equivalent change of load (R10-8).

At each sub-grid point the model's transition change is turned into the change of load that moves the fresh
transition by as much, read along the fresh table's row at that slew. That load change is interpolated
bilinearly on the sub-grid and read back through the fresh table at the point, so the change follows the fresh
table's own slope in load. Where the fresh transition hardly depends on the load there is no such load change,
and a point with one of those among its four sub-grid neighbours keeps the relative form. The form is tried in
reports/aging_model.md; no library is written from it.
"""

from __future__ import annotations

from ..characterise import interpolate
from .agingmodel import ArcModel, ModelError

# a sub-grid point has an equivalent load where the fresh transition rises by at least this share of its value
# to the next load of the full grid (to the one before it at the last load)
MIN_RISE = 0.01


def equivalent_load(loads: list[float], row: list[float], load: float, target: float) -> float | None:
    """The load at which a row of the fresh transition reaches target, linear beyond its ends.

    None where the row does not rise with load, or rises by less than MIN_RISE next to the load.
    """
    if len(loads) != len(row) or len(loads) < 2:
        raise ModelError(f"{len(row)} transitions for {len(loads)} loads")
    if load not in loads:
        raise ModelError(f"{load:g} is not a load of the grid")
    if any(b <= a for a, b in zip(row, row[1:])):
        return None
    j = loads.index(load)
    k = j if j + 1 < len(loads) else j - 1
    if (row[k + 1] - row[k]) / row[j] < MIN_RISE:
        return None
    if target <= row[0]:
        k = 0
    elif target >= row[-1]:
        k = len(row) - 2
    else:
        k = max(index for index in range(len(row) - 1) if row[index] <= target)
    return loads[k] + (target - row[k]) * (loads[k + 1] - loads[k]) / (row[k + 1] - row[k])


def equivalent_loads(arc: ArcModel, edge: str, shifts: dict[str, float],
                     levels: list[float]) -> dict[tuple[float, float], float | None]:
    """The load change of each sub-grid point under a shift vector, None where the transition hardly follows load."""
    table = arc.fresh[f"{edge}_transition"]
    extra = {}
    for sub_slew in arc.sub_slews:
        row = table[arc.slews.index(sub_slew)]
        for sub_load in arc.sub_loads:
            share = arc.change(edge, sub_slew, sub_load, shifts, levels)[1]
            start = row[arc.loads.index(sub_load)]
            found = equivalent_load(arc.loads, row, sub_load, start * (1.0 + share))
            extra[(sub_slew, sub_load)] = None if found is None else found - sub_load
    return extra


def transition_change(arc: ArcModel, edge: str, slew: float, load: float, shifts: dict[str, float],
                      levels: list[float], extra: dict | None = None) -> tuple[float, str]:
    """The change of the transition in library time units at a point, and the form that gave it.

    extra is equivalent_loads of the same arc, edge and shifts, when it has been taken already.
    """
    if extra is None:
        extra = equivalent_loads(arc, edge, shifts, levels)
    table = arc.fresh[f"{edge}_transition"]
    fresh = arc.fresh_value(f"{edge}_transition", slew, load)
    spot = interpolate.weights(arc.sub_slews, arc.sub_loads, slew, load)
    i, j = spot[0], spot[1]
    around = [extra[(arc.sub_slews[i + a], arc.sub_loads[j + b])] for a in (0, 1) for b in (0, 1)]
    if any(value is None for value in around):
        return arc.change(edge, slew, load, shifts, levels)[1] * fresh, "relative"
    added = interpolate.weighted(spot, lambda a, b: extra[(arc.sub_slews[a], arc.sub_loads[b])])
    return interpolate.bilinear(arc.slews, arc.loads, table, slew, load + added) - fresh, "equivalent load"
