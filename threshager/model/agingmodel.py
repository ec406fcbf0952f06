"""The aging model of a cell: fresh tables and the change each device group, or pair of groups, adds."""

from __future__ import annotations

import json
import math
from bisect import bisect_right
from dataclasses import asdict, dataclass, field
from pathlib import Path

from ..characterise import interpolate, refine
from ..kit import files, paths
from ..characterise.celldata import TABLES

LEVELS_MV = (-80.0, -40.0, 40.0, 80.0, 120.0)
LOWEST_MV = LEVELS_MV[0]
HIGHEST_MV = LEVELS_MV[-1]
SUBGRID_POINTS = 4
EDGES = ("rise", "fall")
FORMAT = 3
DIGITS = 4

# a term whose changes stay under both at -80 and +80 mV on every sub-grid point of an arc's edge is dropped from it
DROP_DELAY_PS = 0.05
DROP_SLEW_PCT = 0.1
DROP_LEVELS_MV = (-80.0, 80.0)

# finest steps written, near the accuracy of the measures themselves (reltol 1e-4)
DELAY_STEP_PS = 0.01
SLEW_STEP_PCT = 0.001


# the bound on a delay change from fresh: 10% of the direct change plus 0.2 ps
CHANGE_SHARE = 0.10
CHANGE_PS = 0.2


class ModelError(ValueError):
    pass


def change_share(model_change_ps: float, direct_change_ps: float) -> float:
    """Error of the change from fresh as a share of 10% of the direct change plus 0.2 ps."""
    return abs(model_change_ps - direct_change_ps) / (CHANGE_SHARE * abs(direct_change_ps) + CHANGE_PS)


def error_share(model_ps: float, direct_ps: float) -> float:
    """Error as a share of 5% or 2 ps, whichever is larger, the bound the tables hold between grid points."""
    return refine.excess(model_ps / 1000.0, direct_ps / 1000.0)


# one-dimensional pieces

def subgrid(axis: list[float], count: int = SUBGRID_POINTS) -> list[float]:
    """count points of an axis, its ends among them, spread evenly by index."""
    if len(axis) < count:
        raise ModelError(f"an axis of {len(axis)} points has no sub-grid of {count}")
    return [axis[round(index * (len(axis) - 1) / (count - 1))] for index in range(count)]


def _end_slope(h0: float, h1: float, d0: float, d1: float) -> float:
    slope = ((2 * h0 + h1) * d0 - h0 * d1) / (h0 + h1)
    if slope * d0 <= 0:
        return 0.0
    if d0 * d1 <= 0 and abs(slope) > 3 * abs(d0):
        return 3 * d0
    return slope


class Curve:
    """Fritsch-Carlson monotone cubic through the points, inside their range only; its slopes taken once."""

    def __init__(self, xs: list[float], ys: list[float]) -> None:
        if len(xs) != len(ys) or len(xs) < 3:
            raise ModelError(f"{len(ys)} values for {len(xs)} levels; the cubic needs at least 3 of each")
        if any(b <= a for a, b in zip(xs, xs[1:])):
            raise ModelError(f"levels {xs} do not rise")
        h = [b - a for a, b in zip(xs, xs[1:])]
        delta = [(ys[k + 1] - ys[k]) / h[k] for k in range(len(h))]
        slopes = [0.0] * len(xs)
        for k in range(1, len(xs) - 1):
            if delta[k - 1] * delta[k] > 0:
                w1, w2 = 2 * h[k] + h[k - 1], h[k] + 2 * h[k - 1]
                slopes[k] = (w1 + w2) / (w1 / delta[k - 1] + w2 / delta[k])
        slopes[0] = _end_slope(h[0], h[1], delta[0], delta[1])
        slopes[-1] = _end_slope(h[-1], h[-2], delta[-1], delta[-2])
        self.xs, self.ys, self.h, self.slopes = list(xs), list(ys), h, slopes

    def basis(self, x: float) -> tuple[int, float, float, float, float]:
        """The interval of x and the four Hermite weights there, which serve every curve on the same levels."""
        xs, h = self.xs, self.h
        if not xs[0] <= x <= xs[-1]:
            raise ModelError(f"{x:g} lies outside {xs[0]:g} to {xs[-1]:g}, and the model does not extrapolate")
        k = min(max(bisect_right(xs, x) - 1, 0), len(h) - 1)
        t = (x - xs[k]) / h[k]
        return k, (1 + 2 * t) * (1 - t) ** 2, t * (1 - t) ** 2 * h[k], t * t * (3 - 2 * t), t * t * (t - 1) * h[k]

    def at(self, basis: tuple[int, float, float, float, float]) -> float:
        """The curve's value at a basis taken by a curve on the same levels."""
        k, value, slope, next_value, next_slope = basis
        ys, slopes = self.ys, self.slopes
        return value * ys[k] + slope * slopes[k] + next_value * ys[k + 1] + next_slope * slopes[k + 1]

    def __call__(self, x: float) -> float:
        return self.at(self.basis(x))


def monotone(xs: list[float], ys: list[float], x: float) -> float:
    """Fritsch-Carlson monotone cubic through the points, inside their range only."""
    return Curve(xs, ys)(x)


def check_shift(group: str, shift_mv: float) -> float:
    if not (math.isfinite(shift_mv) and LOWEST_MV <= shift_mv <= HIGHEST_MV):
        raise ModelError(f"group {group} is shifted by {shift_mv:g} mV, outside the model's {LOWEST_MV:g} to "
                         f"+{HIGHEST_MV:g} mV; the model does not extrapolate")
    return shift_mv


def single_curve(levels: list[float], values: list[float]) -> Curve:
    """The change of one group against its shift, through zero at no shift."""
    return Curve([*levels[:2], 0.0, *levels[2:]], [*values[:2], 0.0, *values[2:]])


def pair_curve(levels: list[float], values: list[float]) -> Curve:
    """The factor c of a pair's interaction c(s1 + s2) * s1 * s2, against s1 + s2, from both groups at each level."""
    return Curve([2 * level for level in levels], [value / (level * level) for level, value in zip(levels, values)])


def single_change(levels: list[float], values: list[float], shift_mv: float) -> float:
    """Change of one group at a shift, through zero at no shift."""
    return single_curve(levels, values)(shift_mv)


def pair_change(levels: list[float], values: list[float], first_mv: float, second_mv: float) -> float:
    """Interaction of two groups, c(s1 + s2) * s1 * s2, with c taken from both groups at each level."""
    return pair_curve(levels, values)(first_mv + second_mv) * first_mv * second_mv


def mean_shift(groups: list[str], shifts: dict[str, float]) -> float:
    """The mean shift of the groups, at which an every-group term is taken."""
    return sum(shifts[name] for name in groups) / len(groups)


def every_change(levels: list[float], values: list[float], groups: list[str], shifts: dict[str, float]) -> float:
    """What the groups do when all are shifted, less their groups alone and pairs, at the groups' mean shift."""
    return single_curve(levels, values)(mean_shift(groups, shifts))


def negligible(delay_ps: list[float], slew_pct: list[float]) -> bool:
    """Changes that stay below both drop thresholds everywhere."""
    return (all(abs(value) < DROP_DELAY_PS for value in delay_ps)
            and all(abs(value) < DROP_SLEW_PCT for value in slew_pct))


# the model

@dataclass
class Group:
    name: str
    kind: str
    devices: list[str]


@dataclass
class Term:
    """Change of one group, the interaction of a pair, or the every-group term, at each level, on the sub-grid
    [level][slew][load].

    A term of more than two groups holds every group of the cell: the change with all of them shifted to the
    level, less the kept terms of groups alone and of pairs, taken at the groups' mean shift. The slew change is
    in percent of the fresh slew.
    """

    groups: list[str]
    delay_ps: list[list[list[float]]]
    slew_pct: list[list[list[float]]]


@dataclass
class Dropped:
    """A term left out of one edge, with its largest changes at -80 and +80 mV."""

    edge: str
    groups: list[str]
    delay_ps: float
    slew_pct: float


@dataclass
class ArcModel:
    pin: str
    output: str
    sense: str
    timing_type: str
    slews: list[float]
    loads: list[float]
    fresh: dict[str, list[list[float]]]
    sub_slews: list[float]
    sub_loads: list[float]
    terms: dict[str, list[Term]]
    dropped: list[Dropped] = field(default_factory=list)

    @property
    def name(self) -> str:
        return f"{self.pin} to {self.output}"

    def inside(self, slew: float, load: float) -> None:
        if not (self.slews[0] <= slew <= self.slews[-1] and self.loads[0] <= load <= self.loads[-1]):
            raise ModelError(f"{self.name}: slew {slew:g} and load {load:g} lie outside the model's "
                             f"{self.slews[0]:g} to {self.slews[-1]:g} and {self.loads[0]:g} to {self.loads[-1]:g}")

    def fresh_value(self, table: str, slew: float, load: float) -> float:
        self.inside(slew, load)
        return interpolate.bilinear(self.slews, self.loads, self.fresh[table], slew, load)

    def sub_table(self, table: str) -> list[list[float]]:
        """A fresh table at the sub-grid points, kept once taken."""
        kept = self.__dict__.setdefault("_sub_tables", {})
        if table not in kept:
            rows = [self.slews.index(slew) for slew in self.sub_slews]
            columns = [self.loads.index(load) for load in self.sub_loads]
            kept[table] = [[self.fresh[table][i][j] for j in columns] for i in rows]
        return kept[table]

    def _bend(self, edge: str, slew: float, load: float, spot) -> tuple[list[list[float]], float]:
        """The fresh transition on the sub-grid and the full grid's departure from it at a point."""
        transition = self.sub_table(f"{edge}_transition")
        return transition, self.fresh_value(f"{edge}_transition", slew, load) - interpolate.weighted(
            spot, lambda i, j: transition[i][j])

    @staticmethod
    def _delay_change(grid: list[list[float]], spot, bend) -> float:
        straight = interpolate.weighted(spot, lambda i, j: grid[i][j])
        if bend is None:
            return straight
        transition, miss = bend
        return straight + interpolate.weighted(spot, lambda i, j: grid[i][j] / transition[i][j]) * miss

    def delay_change(self, grid: list[list[float]], edge: str, slew: float, load: float, bend: bool = True) -> float:
        """A delay change on the sub-grid at a point, bilinear plus the bend of the fresh transition there.

        Bilinear interpolation on four points an axis misses the bends of the change between them, where the
        slew-dominated and the load-dominated regions meet. The full-grid fresh transition bends in the same
        place, so its own miss is added, scaled by the change over the fresh transition.
        """
        spot = interpolate.weights(self.sub_slews, self.sub_loads, slew, load)
        return self._delay_change(grid, spot, self._bend(edge, slew, load, spot) if bend else None)

    def change(self, edge: str, slew: float, load: float, shifts: dict[str, float],
               levels: list[float], bend: bool = True, bases: dict | None = None) -> tuple[float, float]:
        """Delay change in ps and slew change as a share of the fresh slew, summed over the terms.

        Without bend the delay change is bilinear on the sub-grid alone, for comparison. A dict given as bases
        keeps each term's basis at these shifts for the next point: every point's curves of a term lie on the
        same levels.
        """
        delay = share = 0.0
        # a term's two curves lie on the same levels, so one basis serves both
        for groups, delay_curve, share_curve in self.curves(edge, slew, load, levels, bend):
            count = len(groups)
            pair = count == 2
            if count == 1:
                x = shifts[groups[0]]
            elif pair:
                first, second = (shifts[name] for name in groups)
                x = first + second
            else:
                x = mean_shift(groups, shifts)
            # a group's curve and an every-group term's lie on the same levels, a pair's on their doubles
            basis = bases.get((pair, x)) if bases is not None else None
            if basis is None:
                basis = delay_curve.basis(x)
                if bases is not None:
                    bases[(pair, x)] = basis
            # Curve.at written out for both curves, the sums in its order
            k, value, slope, next_value, next_slope = basis
            ys, slopes = delay_curve.ys, delay_curve.slopes
            term_delay = value * ys[k] + slope * slopes[k] + next_value * ys[k + 1] + next_slope * slopes[k + 1]
            ys, slopes = share_curve.ys, share_curve.slopes
            term_share = value * ys[k] + slope * slopes[k] + next_value * ys[k + 1] + next_slope * slopes[k + 1]
            if pair:
                delay += term_delay * first * second
                share += term_share * first * second
            else:
                delay += term_delay
                share += term_share
        return delay, share

    def curves(self, edge: str, slew: float, load: float, levels: list[float],
               bend: bool = True) -> list[tuple[list[str], Curve, Curve]]:
        """Each term's delay and slew change at a point against its shift, kept once taken, since they do not
        depend on the shift; a pair's curves give its factor c against s1 + s2, and an every-group term's its
        change against the groups' mean shift."""
        kept = self.__dict__.setdefault("_curves", {})
        key = (edge, slew, load, tuple(levels), bend)
        if key not in kept:
            self.inside(slew, load)
            spot = interpolate.weights(self.sub_slews, self.sub_loads, slew, load)
            bent = self._bend(edge, slew, load, spot) if bend else None
            found = []
            for term in self.terms[edge]:
                delays = [self._delay_change(grid, spot, bent) for grid in term.delay_ps]
                shares = [interpolate.weighted(spot, lambda i, j, grid=grid: grid[i][j]) / 100.0
                          for grid in term.slew_pct]
                make = pair_curve if len(term.groups) == 2 else single_curve
                found.append((term.groups, make(levels, delays), make(levels, shares)))
            kept[key] = found
        return kept[key]


@dataclass
class Model:
    generated: str
    cell: str
    corner: str
    time_unit_ps: float
    levels_mv: list[float]
    groups: list[Group]
    arcs: list[ArcModel]
    runs: int = 0
    transients: int = 0
    seconds: float = 0.0
    # each round of the sub-grid's check: the points checked, the worst share of half the change bound, and
    # the full-grid points the round added
    subgrid_checks: list[dict] = field(default_factory=list)

    def arc(self, pin: str, output: str) -> ArcModel:
        for arc in self.arcs:
            if (arc.pin, arc.output) == (pin, output):
                return arc
        raise ModelError(f"the model of {self.cell} has no arc {pin} to {output}")

    def group_shifts(self, device_shifts: dict[str, float]) -> dict[str, float]:
        """Mean shift of each group's devices, checked against the model's range."""
        devices = {name for group in self.groups for name in group.devices}
        if set(device_shifts) != devices:
            missing, unknown = sorted(devices - set(device_shifts)), sorted(set(device_shifts) - devices)
            raise ModelError(f"{self.cell}: shifts missing for {missing}, given for devices {unknown} it lacks")
        return {group.name: check_shift(group.name, sum(device_shifts[name] for name in group.devices)
                                        / len(group.devices))
                for group in self.groups}

    def aged(self, delay: float, transition: float, delay_ps: float, share: float) -> tuple[float, float]:
        """A fresh delay and transition with a change added: the delay's in ps, the transition's as a share."""
        return delay + delay_ps / self.time_unit_ps, transition * (1.0 + share)

    def value(self, arc: ArcModel, edge: str, slew: float, load: float,
              shifts: dict[str, float]) -> tuple[float, float]:
        """Aged delay and transition of an edge in library time units."""
        delay_ps, share = arc.change(edge, slew, load, shifts, self.levels_mv)
        return self.aged(arc.fresh_value(f"cell_{edge}", slew, load), arc.fresh_value(f"{edge}_transition", slew, load),
                         delay_ps, share)

    def aged_point(self, arc: ArcModel, edge: str, i: int, j: int, shifts: dict[str, float],
                   base: dict[str, list[list[float]]], bases: dict | None = None) -> tuple[float, float]:
        """Aged delay and transition at a grid point, the changes added to the base tables' values there; bases
        as ArcModel.change takes it, for many points at the same shifts."""
        delay_ps, share = arc.change(edge, arc.slews[i], arc.loads[j], shifts, self.levels_mv, bases=bases)
        return self.aged(base[f"cell_{edge}"][i][j], base[f"{edge}_transition"][i][j], delay_ps, share)

    def aged_tables(self, arc: ArcModel, shifts: dict[str, float],
                    base: dict[str, list[list[float]]] | None = None) -> dict[str, list[list[float]]]:
        """Aged tables on the full grid; the base is the fresh characterisation, else the model's own fresh tables."""
        base = arc.fresh if base is None else base
        tables = {name: [[0.0] * len(arc.loads) for _ in arc.slews] for name in TABLES}
        for i in range(len(arc.slews)):
            for j in range(len(arc.loads)):
                for edge in EDGES:
                    delay, transition = self.aged_point(arc, edge, i, j, shifts, base)
                    tables[f"cell_{edge}"][i][j] = delay
                    tables[f"{edge}_transition"][i][j] = transition
        return tables


# the file

AXES = ("slews", "loads", "sub_slews", "sub_loads", "value")
STEPS = {"delay_ps": DELAY_STEP_PS, "slew_pct": SLEW_STEP_PCT}


def _rounded(value, step: float = 0.0):
    """Four significant digits, no finer than the step; axes stay as the fresh characterisation wrote them."""
    if isinstance(value, float):
        if step:
            value = round(value / step) * step
        value = float(f"{value:.{DIGITS}g}")
        return int(value) if value.is_integer() else value
    if isinstance(value, list):
        return [_rounded(item, step) for item in value]
    if isinstance(value, dict):
        return {name: item if name in AXES else _rounded(item, STEPS.get(name, step)) for name, item in value.items()}
    return value


def _numeric(value) -> bool:
    if isinstance(value, list):
        return bool(value) and all(_numeric(item) for item in value)
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def _dump(value) -> str:
    """Nested dictionaries and lists one item a line, each array of numbers on a line of its own."""
    if _numeric(value) or not isinstance(value, (dict, list)) or not value:
        return json.dumps(value, separators=(",", ":"))
    if isinstance(value, dict):
        return "{\n" + ",\n".join(f"{json.dumps(name)}: {_dump(item)}" for name, item in value.items()) + "\n}"
    return "[\n" + ",\n".join(_dump(item) for item in value) + "\n]"


def to_json(model: Model) -> str:
    data = asdict(model)
    data = {"generated": data.pop("generated"), "format": FORMAT, **data}
    return _dump(_rounded(data)) + "\n"


def _field(data: dict, name: str, kind, where: str):
    if not isinstance(data, dict) or name not in data:
        raise ModelError(f"{where}: field {name!r} is missing")
    value = data[name]
    if kind is float:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{where}: field {name!r} is {value!r}, not a number")
        return float(value)
    if not isinstance(value, kind):
        raise ModelError(f"{where}: field {name!r} is {type(value).__name__}, not {kind.__name__}")
    return value


def _numbers(value, shape: tuple[int, ...], where: str) -> list:
    if not shape:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{where}: {value!r} is not a number")
        return float(value)
    if not isinstance(value, list) or len(value) != shape[0]:
        raise ModelError(f"{where}: expected {shape[0]} entries, found "
                         f"{len(value) if isinstance(value, list) else type(value).__name__}")
    return [_numbers(item, shape[1:], where) for item in value]


def _axis(data: dict, name: str, where: str) -> list[float]:
    axis = _numbers(_field(data, name, list, where), (len(data[name]),), f"{where} {name}")
    if len(axis) < 2 or any(b <= a for a, b in zip(axis, axis[1:])):
        raise ModelError(f"{where}: {name} {axis} is not a rising axis")
    return axis


CHECK_FIELDS = {"round": float, "points": float, "worst_share": float, "added": list}


def _checks(data: dict, where: str) -> list[dict]:
    """The sub-grid check's rounds, each with its fields, the last adding nothing."""
    rounds = _field(data, "subgrid_checks", list, where)
    for number, item in enumerate(rounds, 1):
        for name, kind in CHECK_FIELDS.items():
            _field(item, name, kind, f"{where} sub-grid check round {number}")
    if rounds and rounds[-1]["added"]:
        raise ModelError(f"{where}: the sub-grid check's last round added points, so a round is missing")
    return rounds


def from_dict(data: dict, cell: str, where: str) -> Model:
    generated = _field(data, "generated", str, where)
    if not generated.startswith("Generated by `thresh-ager"):
        raise ModelError(f"{where}: the first field does not name thresh-ager's generator")
    if next(iter(data)) != "generated":
        raise ModelError(f"{where}: 'generated' is not the first field")
    if _field(data, "format", int, where) != FORMAT:
        raise ModelError(f"{where}: format {data['format']} is not {FORMAT}")
    written_for = _field(data, "cell", str, where)
    if written_for != cell:
        raise ModelError(f"{where} was written for {written_for}, not {cell}")
    levels = _numbers(_field(data, "levels_mv", list, where), (len(LEVELS_MV),), f"{where} levels_mv")
    if tuple(levels) != LEVELS_MV:
        raise ModelError(f"{where}: levels {levels} are not {list(LEVELS_MV)}")
    groups = []
    for item in _field(data, "groups", list, where):
        groups.append(Group(_field(item, "name", str, f"{where} group"), _field(item, "kind", str, f"{where} group"),
                            _field(item, "devices", list, f"{where} group")))
    names = {group.name for group in groups}
    if not groups or len(names) != len(groups):
        raise ModelError(f"{where}: groups are missing or named twice")
    arcs = []
    for item in _field(data, "arcs", list, where):
        here = f"{where} arc {item.get('pin') if isinstance(item, dict) else item!r}"
        slews, loads = _axis(item, "slews", here), _axis(item, "loads", here)
        sub_slews, sub_loads = _axis(item, "sub_slews", here), _axis(item, "sub_loads", here)
        if len(sub_slews) < SUBGRID_POINTS or len(sub_loads) < SUBGRID_POINTS:
            raise ModelError(f"{here}: the sub-grid of {len(sub_slews)} by {len(sub_loads)} points is smaller than "
                             f"{SUBGRID_POINTS} by {SUBGRID_POINTS}")
        if not set(sub_slews) <= set(slews) or not set(sub_loads) <= set(loads):
            raise ModelError(f"{here}: the sub-grid is not part of the arc's axes")
        if (sub_slews[0], sub_slews[-1], sub_loads[0], sub_loads[-1]) != (slews[0], slews[-1], loads[0], loads[-1]):
            raise ModelError(f"{here}: the sub-grid does not reach the ends of the arc's axes")
        fresh_data = _field(item, "fresh", dict, here)
        fresh = {name: _numbers(_field(fresh_data, name, list, here), (len(slews), len(loads)), f"{here} {name}")
                 for name in TABLES}
        terms_data = _field(item, "terms", dict, here)
        terms = {}
        for edge in EDGES:
            terms[edge] = []
            for term in _field(terms_data, edge, list, here):
                members = _field(term, "groups", list, f"{here} term")
                if not (len(members) in (1, 2) and set(members) <= names and len(set(members)) == len(members)
                        or len(members) > 2 and members == [group.name for group in groups]):
                    raise ModelError(f"{here}: term {members} names neither one or two of the model's groups nor "
                                     "every group in the model's order")
                shape = (len(LEVELS_MV), len(sub_slews), len(sub_loads))
                terms[edge].append(Term(
                    members,
                    _numbers(_field(term, "delay_ps", list, here), shape, f"{here} {members} delay_ps"),
                    _numbers(_field(term, "slew_pct", list, here), shape, f"{here} {members} slew_pct"),
                ))
        dropped = []
        for entry in _field(item, "dropped", list, here):
            edge = _field(entry, "edge", str, f"{here} dropped")
            if edge not in EDGES:
                raise ModelError(f"{here}: a dropped term names the edge {edge!r}")
            dropped.append(Dropped(edge, _field(entry, "groups", list, f"{here} dropped"),
                                   _field(entry, "delay_ps", float, f"{here} dropped"),
                                   _field(entry, "slew_pct", float, f"{here} dropped")))
        arcs.append(ArcModel(_field(item, "pin", str, here), _field(item, "output", str, here),
                             _field(item, "sense", str, here), _field(item, "timing_type", str, here),
                             slews, loads, fresh, sub_slews, sub_loads, terms, dropped))
    if not arcs:
        raise ModelError(f"{where}: the model has no arcs")
    return Model(generated, written_for, _field(data, "corner", str, where),
                 _field(data, "time_unit_ps", float, where), levels, groups, arcs,
                 int(_field(data, "runs", float, where)), int(_field(data, "transients", float, where)),
                 _field(data, "seconds", float, where), _checks(data, where))


def from_json(text: str, cell: str, where: str = "model") -> Model:
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ModelError(f"{where} is not JSON: {error}") from error
    if not isinstance(data, dict):
        raise ModelError(f"{where} is not a JSON object")
    return from_dict(data, cell, where)


def read(path: Path, cell: str) -> Model:
    if not path.is_file():
        raise ModelError(f"model {path} not found")
    return from_json(path.read_text(), cell, str(path))


# the rounding to four significant digits moves a value by at most half a unit of the fourth digit
FRESH_AGREEMENT = 5e-4


def check_fresh(model: Model, fresh, where: str) -> None:
    """A model read from a file must hold the fresh tables of this build, to its own rounding."""
    if model.corner != fresh.corner:
        raise ModelError(f"{where} was built on {model.corner}, the fresh data is {fresh.corner}")
    arcs = {(arc.pin, arc.output) for arc in fresh.arcs}
    if arcs != {(arc.pin, arc.output) for arc in model.arcs}:
        raise ModelError(f"{where} has arcs {sorted(arc.name for arc in model.arcs)}, the fresh data "
                         f"{sorted(f'{pin} to {output}' for pin, output in arcs)}")
    for arc in fresh.arcs:
        modelled = model.arc(arc.pin, arc.output)
        if (modelled.slews, modelled.loads) != (arc.slews, arc.loads):
            raise ModelError(f"{where}: the axes of {modelled.name} are not the fresh characterisation's; "
                             "run make models")
        for name in TABLES:
            for row, fresh_row in zip(modelled.fresh[name], arc.tables[name]):
                for value, fresh_value in zip(row, fresh_row):
                    if abs(value - fresh_value) > FRESH_AGREEMENT * abs(fresh_value) + 1e-12:
                        raise ModelError(f"{where}: {modelled.name} {name} holds {value}, the fresh "
                                         f"characterisation {fresh_value}; run make models")


def write(model: Model, path: Path) -> Path:
    return files.write_text(path, to_json(model))


# where a model file lies

def committed_model_path(cell: str) -> Path:
    return paths.project_root() / "models" / f"{cell}.json"


def built_model_path(cell: str, output: str = "") -> Path:
    return paths.build() / output / "aging" / f"{cell}.json"
