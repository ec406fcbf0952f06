"""The aging model of a cell from ngspice runs with one group, or one contending pair, shifted at a time."""

from __future__ import annotations

import math
import time
from collections.abc import Callable
from concurrent.futures import Executor, ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from ..kit import cells, files, kit as kit_module, modelheader, netlist, paths
from ..shifts import cornernets, landing
from .agingmodel import (ArcModel, DROP_LEVELS_MV, Dropped, EDGES, Group, LEVELS_MV, Model, ModelError, Term,
                         change_share, error_share, negligible, subgrid)
from ..characterise.celldata import CellData
from ..characterise.power import operating_points
from ..spice.progress import Progress
from ..spice.transient import Setup, arc_cases, case_stimulus, edge_delay, simulate, transition, window_for

# an aged edge is slower than the fresh one its window is sized from
AGING_MARGIN = 1.3
DROP_INDICES = [LEVELS_MV.index(level) for level in DROP_LEVELS_MV]


def level_tag(level: float) -> str:
    return f"{'m' if level < 0 else 'p'}{abs(level):g}"


@dataclass(frozen=True)
class EdgeCase:
    """The one side state in which an arc moves its output one way, and the input edge that does it."""

    arc: object
    side: tuple
    rises: bool
    edge: int


def edge_cases(setup: Setup) -> dict[tuple[str, str, str], EdgeCase]:
    found: dict[tuple[str, str, str], EdgeCase] = {}
    for arc, side, rises in arc_cases(setup):
        for edge, output_rises in case_stimulus(arc, side, rises, 1.0, 1.0, 1.0).output_edges():
            key = (arc.pin, arc.output, "rise" if output_rises else "fall")
            if key in found:
                raise ModelError(f"{setup.netlist.cell}: {arc.pin} to {arc.output} {key[2]} has more than one side "
                                 "state, and the model holds the change of one")
            found[key] = EdgeCase(arc, side, rises, edge)
    for arc in setup.cell.arcs():
        for edge in EDGES:
            if (arc.pin, arc.output, edge) not in found:
                raise ModelError(f"{setup.netlist.cell}: {arc.pin} to {arc.output} never has an output {edge}")
    return found


@dataclass(frozen=True)
class Shifted:
    """A term of the model: one group, a PMOS and an NMOS group of one stage, or every group of the cell."""

    groups: tuple[netlist.DeviceGroup, ...]

    @property
    def names(self) -> list[str]:
        return [group.name for group in self.groups]

    def devices(self) -> list[str]:
        return [device for group in self.groups for device in group.devices]


def terms(body: netlist.Netlist) -> tuple[list[netlist.DeviceGroup], list[Shifted]]:
    """Each group alone and each contending pair, and in a cell that stores, every group at once.

    A latch's keeper contends with the path from D across stages, so groups of different stages interact there:
    two large changes of opposite sign can nearly cancel alone and not together (R15-1). The every-group term
    holds what the groups do together less their terms alone and in pairs, so the model is exact with every
    group at a level.
    """
    groups = netlist.device_groups(body)
    pairs = netlist.stage_pairs(body, groups, set(cells.PG_TYPES))
    found = [Shifted((group,)) for group in groups] + [Shifted(pair) for pair in pairs]
    if cells.describe(body).latch is not None and not any(len(term.groups) == len(groups) for term in found):
        found.append(Shifted(tuple(groups)))
    return groups, found


def netlist_setup(path: Path, cell: str, label: str, folder: Path, executor: Executor, progress: Progress | None,
                  nodesets: dict) -> Setup:
    """Transients of a netlist at a shift of its own, holding a latch's levels as the fresh netlist does."""
    kit = kit_module.find()
    body = netlist.read(path, cell)
    return Setup(kit, kit_module.read_header(kit.liberty()), body, path, cells.describe(body), label, folder,
                 executor, modelheader.header(kit), progress, nodesets=nodesets)


def fresh_setup(cell: str, label: str, folder: Path, executor: Executor, progress: Progress | None) -> Setup:
    """The fresh corner's netlist, with a latch's stored levels from its operating points."""
    setup = netlist_setup(cornernets.corner_netlist_path(kit_module.FRESH_CORNER, cell), cell, label, folder, executor,
                          progress, {})
    if setup.cell.latch is not None:
        setup.nodesets = operating_points(setup).nodesets
    return setup


def _fresh_arc(fresh: CellData, pin: str, output: str):
    for arc in fresh.arcs:
        if (arc.pin, arc.output) == (pin, output):
            return arc
    raise ModelError(f"the fresh data of {fresh.cell} has no arc {pin} to {output}")


def measure(every: dict[str, Setup], cases: dict[tuple, EdgeCase], points: list[tuple[float, float]],
            slowest: Callable[[tuple, float, float], float]) -> dict[str, dict[tuple, tuple[float, float]]]:
    """Delay and transition in library units of every setup, by (arc edge, slew, load).

    slowest(arc edge, slew, load) is the fresh transition a window is sized from. A transient that serves
    both edges of an arc runs once.
    """
    reference = next(iter(every.values()))
    stimuli = {(key, slew, load): case_stimulus(case.arc, case.side, case.rises, slew, load,
                                                window_for(reference, slew, AGING_MARGIN * slowest(key, slew, load)))
               for key, case in cases.items() for slew, load in points}
    unique = list({stimulus.tag(): stimulus for stimulus in stimuli.values()}.values())
    with ThreadPoolExecutor(max_workers=len(every)) as drivers:
        futures = {name: drivers.submit(simulate, setup, unique, name) for name, setup in every.items()}
        results = {name: future.result() for name, future in futures.items()}
    return {name: {point: (edge_delay(every[name], results[name][stimulus.tag()], cases[point[0]].edge),
                           transition(every[name], results[name][stimulus.tag()], cases[point[0]].edge))
                   for point, stimulus in stimuli.items()}
            for name in every}


# The sub-grid's check: the delay change and the aged transition at each of these corners' shifts, at the middle of
# each sub-grid interval, against a direct run. One past half its bound adds the point to the sub-grid
# (architecture, "Aging model").
CHECK_CORNERS = ("tt_025C_1v80_10y_in50_summed", "tt_025C_1v80_10y_in00_summed", "tt_025C_1v80_10y_in100_summed",
                 "tt_025C_1v80_10y_in50_stacked")
CHECK_SHARE = 0.5
# The every-group term takes the groups' interaction whole only where their shifts are uniform, as the check
# corners' nearly are and a draw of the playback or of Monte Carlo is not. So the check also judges a model with
# that term less it, and a point that either form misses joins the sub-grid: the term never coarsens the
# sub-grid, on which the transition's change, which the check does not hold, depends (R10-8, R15-1).
WITHOUT_EVERY = "without the every-group term"


def middle_point(axis: list[float], low: float, high: float) -> float | None:
    """The full-grid point strictly between two sub-grid points nearest their middle; of two as near, the lower."""
    inside = [value for value in axis if low < value < high]
    if not inside:
        return None
    middle = (low + high) / 2
    return min(inside, key=lambda value: (abs(value - middle), value))


def middles(axis: list[float], sub: list[float]) -> list[float]:
    found = [middle_point(axis, low, high) for low, high in zip(sub, sub[1:])]
    return [value for value in found if value is not None]


def check_points(slews: list[float], loads: list[float], sub_slews: list[float],
                 sub_loads: list[float]) -> list[tuple[float, float]]:
    """Every point with each axis on the sub-grid or at an interval's middle, less the sub-grid itself."""
    slew_axis = sorted(set(sub_slews) | set(middles(slews, sub_slews)))
    load_axis = sorted(set(sub_loads) | set(middles(loads, sub_loads)))
    return [(slew, load) for slew in slew_axis for load in load_axis
            if not (slew in sub_slews and load in sub_loads)]


@dataclass(frozen=True)
class Check:
    """The model against a direct run at one point of one corner: a delay's change from fresh, or an aged
    transition's whole value."""

    arc: str
    edge: str
    corner: str
    slew: float
    load: float
    model_ps: float
    direct_ps: float
    quantity: str = "delay"
    form: str = ""

    @property
    def share(self) -> float:
        """The error as a share of half its bound: 10% plus 0.2 ps of a delay's change, 5% or 2 ps of a
        transition."""
        if self.quantity == "delay":
            return change_share(self.model_ps, self.direct_ps) / CHECK_SHARE
        if self.quantity == "transition":
            return error_share(self.model_ps, self.direct_ps) / CHECK_SHARE
        raise ModelError(f"a sub-grid check of {self.quantity!r}, neither a delay nor a transition")


def worst_check(checks: list[Check]) -> Check:
    """The check with the largest share; ties keep the first, and a share that is not a number fails."""
    if not checks:
        raise ModelError("no sub-grid checks to pick from")
    found = None
    for check in checks:
        if not math.isfinite(check.share):
            raise ModelError(f"{check.arc} {check.edge} at {check.corner}: the sub-grid check's share is "
                             f"{check.share}")
        if found is None or check.share > found.share:
            found = check
    return found


def without_every_group(model: Model) -> Model | None:
    """The model less its every-group terms, to check its sub-grid with; None where it holds none."""
    if not any(len(term.groups) > 2 for arc in model.arcs for edge in EDGES for term in arc.terms[edge]):
        return None
    arcs = [ArcModel(arc.pin, arc.output, arc.sense, arc.timing_type, arc.slews, arc.loads, arc.fresh, arc.sub_slews,
                     arc.sub_loads, {edge: [term for term in arc.terms[edge] if len(term.groups) <= 2]
                                     for edge in EDGES}, arc.dropped)
            for arc in model.arcs]
    return replace(model, arcs=arcs)


def refined(sub_slews: list[float], sub_loads: list[float],
            misses: list[Check]) -> tuple[list[float], list[float]]:
    """The sub-grid with each missed point's axis values added."""
    return (sorted(set(sub_slews) | {check.slew for check in misses}),
            sorted(set(sub_loads) | {check.load for check in misses}))


def characterise(cell: str, fresh: CellData, executor: Executor, command: str,
                 progress: Progress | None = None) -> Model:
    """Every term at every level on the sub-grid of the fresh axes, refined where its check misses."""
    started = time.monotonic()
    header = kit_module.read_header(kit_module.find().liberty())
    fresh_path = cornernets.corner_netlist_path(kit_module.FRESH_CORNER, cell)
    body = netlist.read(fresh_path, cell)
    groups, shifted = terms(body)
    sub_slews, sub_loads = subgrid(fresh.slews), subgrid(fresh.loads)
    folder = paths.build() / "aging" / "netlists" / cell

    # netlists, each term at each level and each check corner, and their landing test
    term_paths: dict[tuple[int, float], Path] = {}
    expected: dict[tuple[int, float], dict[str, float]] = {}
    for index, term in enumerate(shifted):
        moved = set(term.devices())
        for level in LEVELS_MV:
            shifts = {device.name: level for device in body.devices if device.name in moved}
            path = folder / f"term{index:02d}_{level_tag(level)}.sp"
            files.write_text(path, netlist.write(body, shifts, f"{cell} with {' and '.join(term.names)} shifted by "
                                                        f"{level:g} mV, written by thresh-ager for its aging model"))
            term_paths[(index, level)] = path
            expected[(index, level)] = {device.name: shifts.get(device.name, 0.0) for device in body.devices}
    check_paths: dict[str, Path] = {}
    check_shifts: dict[str, dict[str, float]] = {}
    for corner in CHECK_CORNERS:
        shifts = {item.device: item.shift_mv for item in cornernets.corner_shifts(cell, corner)}
        check_paths[corner] = folder / f"check_{corner}.sp"
        check_shifts[corner] = shifts
        files.write_text(check_paths[corner], netlist.write(
            body, shifts, f"{cell} at the shifts of {corner}, written by thresh-ager to check its aging model's "
                          "sub-grid"))
    landings = [executor.submit(landing.landing_many, fresh_path,
                                {level_tag(level): (term_paths[(index, level)], expected[(index, level)])
                                 for level in LEVELS_MV},
                                cell, paths.runs_folder("landing", "model", cell, f"term{index:02d}"))
                for index in range(len(shifted))]
    landings.append(executor.submit(landing.landing_many, fresh_path,
                                    {corner: (check_paths[corner], check_shifts[corner]) for corner in CHECK_CORNERS},
                                    cell, paths.runs_folder("landing", "model", cell, "check")))
    runs = 0
    for future in landings:
        for rows in future.result().values():
            landing.check(rows)
        runs += 1

    # transients: the fresh netlist, every term and level, and every check corner
    reference = fresh_setup(cell, "model", paths.runs_folder("model", cell, "fresh"), executor, progress)
    cases = edge_cases(reference)
    every = {"fresh": reference}
    for (index, level), path in term_paths.items():
        every[path.stem] = netlist_setup(path, cell, "model", paths.runs_folder("model", cell, path.stem), executor,
                                         progress, reference.nodesets)
    checking = {"fresh": reference}
    for corner, path in check_paths.items():
        checking[corner] = netlist_setup(path, cell, "model", paths.runs_folder("model", cell, path.stem), executor,
                                         progress, reference.nodesets)

    def slowest(key: tuple, slew: float, load: float) -> float:
        tables = _fresh_arc(fresh, key[0], key[1]).tables
        i, j = fresh.slews.index(slew), fresh.loads.index(load)
        return max(tables["rise_transition"][i][j], tables["fall_transition"][i][j])

    unit_ps = header.time_unit_s / 1e-12
    measured: dict[str, dict] = {name: {} for name in every}
    direct: dict[str, dict] = {name: {} for name in checking}
    measured_points: set[tuple[float, float]] = set()
    checked_points: set[tuple[float, float]] = set()
    group_shifts = {}
    rounds = []
    # each round adds at least one point to an axis, so the axes' lengths bound the rounds
    for number in range(1, len(fresh.slews) + len(fresh.loads) + 1):
        needed = [(slew, load) for slew in sub_slews for load in sub_loads if (slew, load) not in measured_points]
        if needed:
            for name, values in measure(every, cases, needed, slowest).items():
                measured[name].update(values)
            measured_points.update(needed)
        points = check_points(fresh.slews, fresh.loads, sub_slews, sub_loads)
        unchecked = [point for point in points if point not in checked_points]
        if unchecked:
            for name, values in measure(checking, cases, unchecked, slowest).items():
                direct[name].update(values)
            checked_points.update(unchecked)
        model = _model(cell, fresh, command, unit_ps, groups, shifted, reference, cases, measured, sub_slews,
                       sub_loads)
        if not group_shifts:
            group_shifts = {corner: model.group_shifts(check_shifts[corner]) for corner in CHECK_CORNERS}
        checks = []
        forms = {"": model}
        plain = without_every_group(model)
        if plain is not None:
            forms[WITHOUT_EVERY] = plain
        for form, judged in forms.items():
            for key in cases:
                arc = judged.arc(key[0], key[1])
                for slew, load in points:
                    fresh_delay = direct["fresh"][(key, slew, load)][0]
                    for corner in CHECK_CORNERS:
                        delay_ps = arc.change(key[2], slew, load, group_shifts[corner], judged.levels_mv)[0]
                        transition = judged.value(arc, key[2], slew, load, group_shifts[corner])[1]
                        aged_delay, aged_transition = direct[corner][(key, slew, load)]
                        checks.append(Check(arc.name, key[2], corner, slew, load, delay_ps,
                                            (aged_delay - fresh_delay) * unit_ps, "delay", form))
                        checks.append(Check(arc.name, key[2], corner, slew, load, transition * unit_ps,
                                            aged_transition * unit_ps, "transition", form))
        misses = [check for check in checks if check.share > 1.0]
        record = {"round": number, "points": len(points), "worst_share": 0.0, "added": []}
        if checks:
            worst = worst_check(checks)
            record["worst_share"] = round(worst.share, 3)
            record["worst"] = (f"{worst.arc} {worst.edge} {worst.quantity}{' ' + worst.form if worst.form else ''} at "
                               f"{worst.corner}, {worst.slew:g} ns and {worst.load:g} pF")
        if misses:
            new_slews, new_loads = refined(sub_slews, sub_loads, misses)
            for axis, old, new in (("slew", sub_slews, new_slews), ("load", sub_loads, new_loads)):
                for value in sorted(set(new) - set(old)):
                    cause = worst_check([check for check in misses if getattr(check, axis) == value])
                    record["added"].append({"axis": axis, "value": value, "arc": cause.arc, "edge": cause.edge,
                                            "quantity": cause.quantity, "form": cause.form,
                                            "corner": cause.corner, "share": round(cause.share, 3)})
            sub_slews, sub_loads = new_slews, new_loads
        rounds.append(record)
        if not misses:
            break
    else:
        raise ModelError(f"{cell}: the sub-grid check still misses with the full grid taken")
    setups = [*every.values(), *(setup for name, setup in checking.items() if name != "fresh")]
    runs += sum(setup.runs for setup in setups)
    transients = sum(setup.transients for setup in setups)
    model.runs, model.transients = runs, transients
    model.seconds = round(time.monotonic() - started, 1)
    model.subgrid_checks = rounds
    return model


def _model(cell: str, fresh: CellData, command: str, unit_ps: float, groups, shifted: list[Shifted],
           reference: Setup, cases: dict, measured: dict, sub_slews: list[float], sub_loads: list[float]) -> Model:
    """The model from the term runs on a sub-grid: changes from the fresh netlist, pairs less their groups alone."""
    base = measured["fresh"]

    def change(term: tuple[int, float], point) -> tuple[float, float]:
        delay_value, slew = measured[f"term{term[0]:02d}_{level_tag(term[1])}"][point]
        fresh_delay, fresh_slew = base[point]
        return (delay_value - fresh_delay) * unit_ps, slew / fresh_slew - 1.0

    single = {group.name: index for index, term in enumerate(shifted) if len(term.groups) == 1
              for group in term.groups}

    def term_change(index: int, level: float, point) -> tuple[float, float]:
        delay_ps, share = change((index, level), point)
        if len(shifted[index].groups) == 2:
            for name in shifted[index].names:
                alone = change((single[name], level), point)
                delay_ps -= alone[0]
                share -= alone[1]
        return delay_ps, share

    def grids(index: int, edge_key: tuple) -> tuple[list, list]:
        """A term's delay changes in ps and slew changes in percent, [level][slew][load]."""
        grid = [[[term_change(index, level, (edge_key, slew, load)) for load in sub_loads] for slew in sub_slews]
                for level in LEVELS_MV]
        return ([[[point[0] for point in row] for row in level] for level in grid],
                [[[100.0 * point[1] for point in row] for row in level] for level in grid])

    def less(values: list, kept_terms: list[Term], name: str) -> list:
        """Values [level][slew][load] less the same values of each kept term."""
        return [[[value - sum(getattr(term, name)[k][i][j] for term in kept_terms) for j, value in enumerate(row)]
                 for i, row in enumerate(level)] for k, level in enumerate(values)]

    arcs = []
    for arc in reference.cell.arcs():
        fresh_arc = _fresh_arc(fresh, arc.pin, arc.output)
        if fresh_arc.slews != fresh.slews or fresh_arc.loads != fresh.loads:
            raise ModelError(f"{cell}: {arc.pin} to {arc.output} has axes of its own")
        kept: dict[str, list[Term]] = {edge: [] for edge in EDGES}
        dropped = []
        # the every-group term, where there is one, comes last: it is taken less the terms kept before it
        for index, term in enumerate(shifted):
            for edge in EDGES:
                delays, shares = grids(index, (arc.pin, arc.output, edge))
                if len(term.groups) > 2:
                    delays, shares = less(delays, kept[edge], "delay_ps"), less(shares, kept[edge], "slew_pct")
                delay_values = [value for k in DROP_INDICES for row in delays[k] for value in row]
                share_values = [value for k in DROP_INDICES for row in shares[k] for value in row]
                if negligible(delay_values, share_values):
                    dropped.append(Dropped(edge, term.names, max(abs(value) for value in delay_values),
                                           max(abs(value) for value in share_values)))
                else:
                    kept[edge].append(Term(term.names, delays, shares))
        arcs.append(ArcModel(arc.pin, arc.output, fresh_arc.sense, fresh_arc.timing_type, list(fresh.slews),
                             list(fresh.loads), {name: fresh_arc.tables[name] for name in fresh_arc.tables},
                             list(sub_slews), list(sub_loads), kept, dropped))
    return Model(
        generated=f"Generated by `{command}` from thresh-ager's own ngspice runs; do not edit.",
        cell=cell,
        corner=fresh.corner,
        time_unit_ps=unit_ps,
        levels_mv=list(LEVELS_MV),
        groups=[Group(group.name, group.kind, list(group.devices)) for group in groups],
        arcs=arcs,
    )
