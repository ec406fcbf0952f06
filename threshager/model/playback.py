"""The aging model played back against direct ngspice runs at points and shifts that no fit used."""

from __future__ import annotations

import json
import math
from concurrent.futures import Executor
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from . import equivalentload, modelbuild
from ..kit import cells, files, kit as kit_module, netlist, paths
from ..shifts import bti, cornernets, landing, stress, variation
from .agingmodel import EDGES, Model, ModelError, change_share, error_share
from ..spice.progress import Progress

# The change bound holds on delays, the figure it was set for. A transition's change is measured and
# reported, and its whole value holds to 5% or 2 ps.
CHANGE_GATED = ("delay",)

# where an unseen point lies inside its sub-grid interval
INTERVAL_SHARE = 0.45


class PlaybackError(RuntimeError):
    pass


@dataclass(frozen=True)
class Draw:
    """A shift vector: BTI and process shifts drawn for every device at a stress no corner uses.

    history says what is known of the draw and the model's form: a choice made on its rows, or that it came
    after every choice.
    """

    name: str
    stress_time: str
    input_duty: float
    seed: int
    history: str = ""


DRAWS = (
    Draw("d1", "1e4s", 0.3, 9101),
    Draw("d2", "3e6s", 0.7, 9102, "its rows informed the choice of the bend form (R7-2)"),
    Draw("d3", "2e8s", 0.85, 9103),
    Draw("d4", "5e7s", 0.15, 9104),
    Draw("d5", "7e5s", 0.45, 9105, "added after every choice of form, so no choice has seen it (R10-13)"),
)


@dataclass(frozen=True)
class Point:
    slew: float
    load: float
    where: str


@dataclass(frozen=True)
class ScoreCase:
    """A row that a score with new seeds found past a bound, kept in the fixed list at its cell, point and draw."""

    cell: str
    arc: str
    edge: str
    slew: float
    load: float
    draw: Draw


FOUND = "a new-seed score found its row past the delay-change bound (R10-7), kept as found"
SCORE_CASES = (
    ScoreCase("sky130_fd_sc_hd__lpflow_clkinvkapwr_2", "A to Y", "rise", 1.24163, 0.00232314,
              Draw("s1", "4e7s", 0.6, 424244, FOUND)),
    ScoreCase("sky130_fd_sc_hd__lpflow_clkinvkapwr_2", "A to Y", "rise", 1.24163, 0.00232314,
              Draw("s2", "3e8s", 0.4, 424249, FOUND)),
    ScoreCase("sky130_fd_sc_hd__lpflow_isobufsrc_4", "SLEEP to X", "rise", 1.24163, 0.0027614,
              Draw("s3", "3e8s", 0.95, 424245, FOUND)),
)


def score_cases(cell: str) -> list[ScoreCase]:
    return [case for case in SCORE_CASES if case.cell == cell]


def draws_of(cell: str) -> list[Draw]:
    """The fixed draws, and the draws of the cell's score cases."""
    return [*DRAWS, *(case.draw for case in score_cases(cell))]


def points_of(model: Model) -> list[Point]:
    """The unseen points, and the points of the cell's score cases, each once."""
    points = unseen_points(model)
    first = model.arcs[0]
    for case in score_cases(model.cell):
        if case.slew in first.slews or case.load in first.loads:
            raise PlaybackError(f"{model.cell}: the score case of draw {case.draw.name} lies on the grid")
        if (case.slew, case.load) not in {(point.slew, point.load) for point in points}:
            points.append(Point(case.slew, case.load, f"the score case of draw {case.draw.name} (R10-7)"))
    return points


@dataclass
class Row:
    arc: str
    edge: str
    quantity: str
    slew: float
    load: float
    where: str
    draw: str
    model_ps: float
    direct_ps: float
    model_change_ps: float
    direct_change_ps: float
    error_share: float
    change_share: float

    @property
    def misses(self) -> bool:
        if not self.error_share <= 1.0:
            return True
        return self.quantity in CHANGE_GATED and not self.change_share <= 1.0


def fresh_slowest(model: Model, key: tuple, slew: float, load: float) -> float:
    """The slower fresh transition of an arc at a point, in library units, to size a window from."""
    arc = model.arc(key[0], key[1])
    return max(arc.fresh_value(f"{edge}_transition", slew, load) for edge in EDGES)


def worst(rows: list[Row], share: str) -> Row:
    """The row with the largest error_share or change_share; ties keep the first."""
    if not rows:
        raise PlaybackError("no playback rows to pick from")
    for row in rows:
        value = getattr(row, share)
        if not math.isfinite(value):
            raise PlaybackError(f"{row.arc} {row.edge} {row.quantity}: {share} is {value}")
    found = rows[0]
    for row in rows[1:]:
        if getattr(row, share) > getattr(found, share):
            found = row
    return found


def missed_arcs(rows: list[Row]) -> dict[str, Row]:
    """Each arc with a row past either bound, and its worst such row by the larger share."""
    found: dict[str, Row] = {}
    for row in rows:
        if row.misses:
            known = found.get(row.arc)
            if known is None or max(row.error_share, row.change_share) > max(known.error_share, known.change_share):
                found[row.arc] = row
    return found


def transition_misses(rows: list[Row]) -> dict[str, Row]:
    """Each arc whose transition change misses 10% plus 0.2 ps at some row, with its worst such row."""
    found: dict[str, Row] = {}
    for row in rows:
        if row.quantity != "transition":
            continue
        if not math.isfinite(row.change_share):
            raise PlaybackError(f"{row.arc} {row.edge} transition: change_share is {row.change_share}")
        if row.change_share > 1.0:
            known = found.get(row.arc)
            if known is None or row.change_share > known.change_share:
                found[row.arc] = row
    return found


# points and shifts

def _inside(axis: list[float], index: int) -> float:
    return float(f"{axis[index] + INTERVAL_SHARE * (axis[index + 1] - axis[index]):.6g}")


def least_fresh_delay(model: Model) -> tuple[str, str, int, int, float]:
    """The arc, edge and grid point of the least fresh delay; ties keep the first."""
    found = None
    for arc in model.arcs:
        for edge in EDGES:
            for i, row in enumerate(arc.fresh[f"cell_{edge}"]):
                for j, value in enumerate(row):
                    if found is None or value < found[4]:
                        found = (arc.name, edge, i, j, value)
    if found is None:
        raise PlaybackError(f"the model of {model.cell} has no fresh delays")
    return found


def unseen_points(model: Model) -> list[Point]:
    """Off the sub-grid in both axes, in its first, middle and last intervals, and next to the least delay."""
    first = model.arcs[0]
    for arc in model.arcs[1:]:
        if (arc.slews, arc.loads, arc.sub_slews, arc.sub_loads) != (first.slews, first.loads, first.sub_slews,
                                                                     first.sub_loads):
            raise PlaybackError(f"{model.cell}: the arcs do not share their axes")
    sub_slews, sub_loads = first.sub_slews, first.sub_loads
    # a refined sub-grid holds more intervals in one axis than in the other, so each axis has its own middle and last
    middle_slew, middle_load = (len(sub_slews) - 1) // 2, (len(sub_loads) - 1) // 2
    points = [
        Point(_inside(sub_slews, 0), _inside(sub_loads, middle_load), "first slew and middle load interval"),
        Point(_inside(sub_slews, middle_slew), _inside(sub_loads, 0), "middle slew and first load interval"),
        Point(_inside(sub_slews, len(sub_slews) - 2), _inside(sub_loads, len(sub_loads) - 2),
              "last interval of both axes"),
    ]
    arc, edge, i, j, value = least_fresh_delay(model)
    i = min(i, len(first.slews) - 2)
    j = min(j, len(first.loads) - 2)
    points.append(Point(_inside(first.slews, i), _inside(first.loads, j),
                        f"next to the least fresh delay, {arc} cell_{edge} {value * model.time_unit_ps:.2f} ps"))
    for point in points:
        if point.slew in first.slews or point.load in first.loads:
            raise PlaybackError(f"{model.cell}: the unseen point {point} lies on the grid")
    return points


def draw_shifts(body: netlist.Netlist, duties: dict[str, float], draw: Draw) -> dict[str, float]:
    """BTI shift by defect-level sampling plus a process shift, for each device in netlist order."""
    rng = np.random.default_rng(draw.seed)
    stress_s = bti.parse_stress_time(draw.stress_time)
    shifts = {}
    for device in body.devices:
        aging = bti.sample(device.width_nm, device.length_nm, duties[device.name], stress_s, 1, rng)[0]
        shifts[device.name] = float(aging + variation.sample_process(1, rng)[0])
    return shifts


# direct runs

def result_path(cell: str, build_folder: str = "") -> Path:
    """The playback record under build/, or under a folder of it such as build/partial."""
    return paths.build() / build_folder / "playback" / f"{cell}.json"


def run(cell: str, model: Model, executor: Executor, progress: Progress | None = None,
        build_folder: str = "") -> dict:
    """Model and direct runs at every unseen point under every draw; the rows and the arcs that miss."""
    header = kit_module.read_header(kit_module.find().liberty())
    fresh_path = cornernets.corner_netlist_path(kit_module.FRESH_CORNER, cell)
    body = netlist.read(fresh_path, cell)
    description = cells.describe(body)
    points = points_of(model)
    draws = draws_of(cell)
    operating = cornernets.operating_points(cell)

    # draws, their netlists and the landing test
    drawn = {}
    netlists = {}
    folder = paths.build() / "playback" / "netlists" / cell
    folder.mkdir(parents=True, exist_ok=True)
    for draw in draws:
        duties = stress.device_duties(body, operating, {pin: draw.input_duty for pin in description.inputs},
                                      description)
        shifts = draw_shifts(body, duties, draw)
        try:
            groups = model.group_shifts(shifts)
        except ModelError as error:
            raise PlaybackError(f"{cell} draw {draw.name}: {error}") from error
        drawn[draw.name] = {"draw": asdict(draw), "device_shifts_mv": shifts, "group_shifts_mv": groups}
        netlists[draw.name] = folder / f"{draw.name}.sp"
        files.write_text(netlists[draw.name], netlist.write(
            body, shifts, f"{cell} at playback draw {draw.name} ({draw.stress_time}, input duty {draw.input_duty}, "
                          f"seed {draw.seed}), written by thresh-ager"))
    rows_by_draw = landing.landing_many(fresh_path, {name: (path, drawn[name]["device_shifts_mv"])
                                                     for name, path in netlists.items()},
                                        cell, paths.runs_folder("landing", "playback", cell))
    for rows in rows_by_draw.values():
        landing.check(rows)

    # transients on the fresh netlist and on each draw's
    reference = modelbuild.fresh_setup(cell, "playback", paths.runs_folder("playback", cell, "fresh"), executor,
                                       progress)
    cases = modelbuild.edge_cases(reference)
    every = {"fresh": reference, **{name: modelbuild.netlist_setup(path, cell, "playback",
                                                                   paths.runs_folder("playback", cell, name),
                                                                   executor, progress, reference.nodesets)
                                    for name, path in netlists.items()}}
    measured = modelbuild.measure(every, cases, [(point.slew, point.load) for point in points],
                                  lambda key, slew, load: fresh_slowest(model, key, slew, load))

    unit_ps = header.time_unit_s / 1e-12
    rows = []
    for key in cases:
        pin, output, edge = key
        arc = model.arc(pin, output)
        for point in points:
            fresh = [value * unit_ps for value in measured["fresh"][(key, point.slew, point.load)]]
            model_fresh = (arc.fresh_value(f"cell_{edge}", point.slew, point.load) * unit_ps,
                           arc.fresh_value(f"{edge}_transition", point.slew, point.load) * unit_ps)
            for draw in draws:
                aged = [value * unit_ps for value in measured[draw.name][(key, point.slew, point.load)]]
                value = [item * unit_ps for item in model.value(arc, edge, point.slew, point.load,
                                                                drawn[draw.name]["group_shifts_mv"])]
                for index, quantity in enumerate(("delay", "transition")):
                    model_change = value[index] - model_fresh[index]
                    direct_change = aged[index] - fresh[index]
                    rows.append(Row(arc.name, edge, quantity, point.slew, point.load, point.where, draw.name,
                                    value[index], aged[index], model_change, direct_change,
                                    error_share(value[index], aged[index]), change_share(model_change, direct_change)))
    missed = missed_arcs(rows)
    result = {
        "cell": cell,
        "points": [asdict(point) for point in points],
        "draws": drawn,
        "rows": [asdict(row) for row in rows],
        "missed": {name: asdict(row) for name, row in missed.items()},
        "runs": sum(setup.runs for setup in every.values()) + 1,
        "transients": sum(setup.transients for setup in every.values()),
    }
    path = result_path(cell, build_folder)
    files.write_text(path, json.dumps(result, indent=1))
    return result


def read(cell: str) -> dict:
    path = result_path(cell)
    if not path.is_file():
        raise PlaybackError(f"{path} not found; thresh-ager build plays every model back")
    try:
        data = json.loads(path.read_text())
        data["rows"] = [Row(**row) for row in data["rows"]]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise PlaybackError(f"{path} is not a playback result: {error}") from error
    if data.get("cell") != cell:
        raise PlaybackError(f"{path} was written for {data.get('cell')}, not {cell}")
    return data


# a score over the whole table, not a gate

def scan(cell: str, model: Model, corner: str, executor: Executor, progress: Progress | None = None) -> dict:
    """Model against direct changes at every grid point and interval midpoint off the sub-grid, at one corner."""
    header = kit_module.read_header(kit_module.find().liberty())
    cornernets.landing_corner(cell, corner)
    groups = model.group_shifts({item.device: item.shift_mv for item in cornernets.corner_shifts(cell, corner)})
    first = model.arcs[0]
    slews = sorted(set(first.slews) | {(a + b) / 2 for a, b in zip(first.slews, first.slews[1:])})
    loads = sorted(set(first.loads) | {(a + b) / 2 for a, b in zip(first.loads, first.loads[1:])})
    points = [(slew, load) for slew in slews for load in loads
              if not (slew in first.sub_slews and load in first.sub_loads)]

    reference = modelbuild.fresh_setup(cell, "scan", paths.runs_folder("scan", cell, "fresh"), executor, progress)
    aged = modelbuild.netlist_setup(cornernets.corner_netlist_path(corner, cell), cell, "scan",
                                    paths.runs_folder("scan", cell, corner), executor, progress, reference.nodesets)
    cases = modelbuild.edge_cases(reference)
    measured = modelbuild.measure({"scan_fresh": reference, "scan_aged": aged}, cases, points,
                                  lambda key, slew, load: fresh_slowest(model, key, slew, load))

    unit_ps = header.time_unit_s / 1e-12
    shares = {"delay": [], "delay_bilinear": [], "transition": [], "transition_equivalent_load": []}
    for key in cases:
        arc = model.arc(key[0], key[1])
        extra = equivalentload.equivalent_loads(arc, key[2], groups, model.levels_mv)
        for slew, load in points:
            delay_ps, share = arc.change(key[2], slew, load, groups, model.levels_mv)
            straight_ps = arc.change(key[2], slew, load, groups, model.levels_mv, bend=False)[0]
            (fresh_delay, fresh_slew), (aged_delay, aged_slew) = (measured[name][(key, slew, load)]
                                                                  for name in ("scan_fresh", "scan_aged"))
            model_slew = share * arc.fresh_value(f"{key[2]}_transition", slew, load) * unit_ps
            shares["delay"].append(change_share(delay_ps, (aged_delay - fresh_delay) * unit_ps))
            shares["delay_bilinear"].append(change_share(straight_ps, (aged_delay - fresh_delay) * unit_ps))
            shares["transition"].append(change_share(model_slew, (aged_slew - fresh_slew) * unit_ps))
            trial = equivalentload.transition_change(arc, key[2], slew, load, groups, model.levels_mv, extra)[0]
            shares["transition_equivalent_load"].append(change_share(trial * unit_ps,
                                                                     (aged_slew - fresh_slew) * unit_ps))
    return {
        "cell": cell,
        "corner": corner,
        "points": len(points),
        "transients": reference.transients + aged.transients,
        **{quantity: {"worst": max(values), "over": sum(1 for value in values if value > 1.0), "of": len(values)}
           for quantity, values in shares.items()},
    }
