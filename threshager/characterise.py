"""NLDM characterisation of one cell at one corner from ngspice transients."""

from __future__ import annotations

import json
import math
import time
from concurrent.futures import Executor
from dataclasses import asdict, dataclass, field
from pathlib import Path

from . import interpolate, logic, spice, stress
from .cells import Cell, PG_TYPES, feeding_rail
from .kit import Header, Kit
from .netlist import Netlist

SLEW_RANGE = (0.01, 1.5)
MIN_LOAD = 0.0005
AXIS_POINTS = 7
REFINE_ROUNDS = 3
BOUND_PCT = 5.0
BOUND_ABS = 0.002
MAX_CAP_RUNS = 4
MAX_CAP_TOLERANCE = 0.005
MAX_CAP_SWEEP = (0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6)
SETTLE_SHARE = 0.02
START = 0.05
POINTS_PER_JOB = 60
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CROSSINGS = ("d1", "t1", "d2", "t2")


class CharacterisationError(RuntimeError):
    pass


def log_axis(low: float, high: float, count: int) -> list[float]:
    if not 0 < low < high or count < 2:
        raise ValueError(f"axis from {low} to {high} in {count} points is not a rising log axis")
    ratio = (high / low) ** (1.0 / (count - 1))
    values = [low * ratio**index for index in range(count)]
    values[-1] = high
    return [float(f"{value:.6g}") for value in values]


def key(value: float) -> float:
    return float(f"{value:.9g}")


def within_bound(model: float, reference: float, share: float = 1.0) -> bool:
    """Model against reference within 5% or 2 ps, whichever is larger, scaled by share."""
    limit = share * max(BOUND_PCT / 100.0 * abs(reference), BOUND_ABS)
    return abs(model - reference) <= limit


@dataclass(frozen=True)
class Stimulus:
    """One transient: pin rises then falls with the side inputs held."""

    pin: str
    output: str | None
    side: tuple[tuple[str, int], ...]
    slew: float
    load: float
    half: float
    output_rises_first: bool | None

    def tag(self) -> tuple:
        return (self.pin, self.output, self.side, key(self.slew), key(self.load))


@dataclass
class Context:
    kit: Kit
    header: Header
    netlist: Netlist
    netlist_path: Path
    cell: Cell
    corner: str
    folder: Path
    executor: Executor
    options: str = "reltol=1e-4"
    runs: int = 0
    transients: int = 0
    log: list[str] = field(default_factory=list)

    @property
    def vdd(self) -> float:
        return self.header.vdd

    def supplies(self) -> list[tuple[str, float]]:
        return [(port, self.header.voltage_map[port]) for port in self.cell.supplies]


def _seconds(ctx: Context, value: float) -> float:
    return value * ctx.header.time_unit_s


def _farads(ctx: Context, value: float) -> float:
    return value * ctx.header.cap_unit_f


def ramp_length(ctx: Context, slew: float) -> float:
    return ctx.header.edge_points(slew)[-1][0]


def _measures(ctx: Context, stim: Stimulus) -> tuple[list[str], list[str]]:
    vdd = ctx.vdd
    header = ctx.header
    t_a = _seconds(ctx, START)
    t_b = _seconds(ctx, START + stim.half)
    t_end = _seconds(ctx, START + 2 * stim.half)
    pin = f"v({stim.pin.lower()})"
    lines: list[str] = []
    names: list[str] = []
    if stim.output is not None:
        out = f"v({stim.output.lower()})"
        lower = vdd * header.slew_lower_pct / 100.0
        upper = vdd * header.slew_upper_pct / 100.0
        for edge, (t0, input_dir) in enumerate(((t_a, "RISE"), (t_b, "FALL")), start=1):
            output_rises = stim.output_rises_first if edge == 1 else not stim.output_rises_first
            out_dir = "RISE" if output_rises else "FALL"
            in_pct = header.input_rise_pct if input_dir == "RISE" else header.input_fall_pct
            out_pct = header.delay_rise_pct if output_rises else header.delay_fall_pct
            start = spice.number(t0)
            lines.append(
                f"d{edge} TRIG {pin} VAL={spice.number(vdd * in_pct / 100)} {input_dir}=1 TD={start} "
                f"TARG {out} VAL={spice.number(vdd * out_pct / 100)} {out_dir}=1 TD={start}"
            )
            first, second = (lower, upper) if output_rises else (upper, lower)
            lines.append(
                f"t{edge} TRIG {out} VAL={spice.number(first)} {out_dir}=1 TD={start} "
                f"TARG {out} VAL={spice.number(second)} {out_dir}=1 TD={start}"
            )
            names += [f"d{edge}", f"t{edge}"]
    windows = ((1, t_a, t_b), (2, t_b, t_end))
    for edge, t0, t1 in windows:
        for port, volts in ctx.supplies():
            if volts == 0:
                continue
            name = f"e{edge}_{port.lower()}"
            lines.append(f"{name} INTEG i(vsupply_{port.lower()}) FROM={spice.number(t0)} TO={spice.number(t1)}")
            names.append(name)
        lines.append(f"q{edge} INTEG i(vin) FROM={spice.number(t0)} TO={spice.number(t1)}")
        names.append(f"q{edge}")
    watched = stim.output or ctx.cell.outputs[0]
    for index, at in enumerate((t_a, t_b, t_end)):
        lines.append(f"v{index} FIND v({watched.lower()}) AT={spice.number(at)}")
        names.append(f"v{index}")
    return lines, names


def _point(ctx: Context, stim: Stimulus, label: str) -> dict:
    edge = ctx.header.edge_points(stim.slew)
    ramp = edge[-1][0]
    if ramp >= stim.half:
        raise CharacterisationError(f"window {stim.half} ns is shorter than the {ramp} ns ramp")
    breaks = []
    for index, (at, _) in enumerate(edge):
        breaks.append((f"tr{index}", spice.number(_seconds(ctx, START + at))))
        breaks.append((f"tf{index}", spice.number(_seconds(ctx, START + stim.half + at))))
    stop = _seconds(ctx, START + 2.02 * stim.half)
    # Steps of a 400th of the window keep delays and slews within 0.1% of a run
    # with five times finer steps, at a third of the time of steps tied to the ramp.
    max_step = _seconds(ctx, stim.half / 400.0)
    lines, names = _measures(ctx, stim)
    return {
        "label": label,
        "load": spice.number(_farads(ctx, stim.load)),
        "breaks": breaks,
        "step": spice.number(max_step),
        "stop": spice.number(stop),
        "max_step": spice.number(max_step),
        "measures": lines,
        "names": names,
    }


def _pwl(ctx: Context, stim: Stimulus) -> str:
    edge = ctx.header.edge_points(stim.slew)
    words = ["0", "0"]
    for index, (_, level) in enumerate(edge):
        words += [f"{{tr{index}}}", spice.number(level * ctx.vdd)]
    for index, (_, level) in enumerate(edge):
        words += [f"{{tf{index}}}", spice.number((1.0 - level) * ctx.vdd)]
    return " ".join(words)


def _jobs(ctx: Context, stimuli: list[Stimulus], tag: str) -> list[tuple[spice.Job, list[Stimulus]]]:
    groups: dict[tuple, list[Stimulus]] = {}
    for stim in stimuli:
        groups.setdefault((stim.pin, stim.output, stim.side, stim.output_rises_first), []).append(stim)
    jobs = []
    for group_key, members in groups.items():
        for start in range(0, len(members), POINTS_PER_JOB):
            chunk = members[start:start + POINTS_PER_JOB]
            first = chunk[0]
            points = [_point(ctx, stim, f"p{index}") for index, stim in enumerate(chunk)]
            side = [(pin, ctx.vdd if level else 0.0) for pin, level in first.side]
            deck = spice.render(
                "arc.sp.j2",
                cell=ctx.netlist.cell,
                pin=first.pin,
                output=first.output or "",
                models=ctx.kit.models,
                process="tt",
                netlist=ctx.netlist_path.resolve(),
                temp=ctx.header.temperature,
                options=ctx.options,
                supplies=ctx.supplies(),
                side=side,
                pwl=_pwl(ctx, first),
                ports=ctx.netlist.ports,
                load_node=(first.output or ctx.cell.outputs[0]).lower(),
                points=points,
            )
            name = f"{tag}_{first.pin}_{len(jobs)}"
            required = {point["label"]: [n for n in point["names"] if n not in CROSSINGS] for point in points}
            # A crossing missed in a short window grows the window, so it may fail here.
            optional = {point["label"]: [n for n in point["names"] if n in CROSSINGS] for point in points}
            jobs.append((spice.Job(name, deck, required, optional), chunk))
    return jobs


def simulate(ctx: Context, stimuli: list[Stimulus], tag: str) -> dict[tuple, dict[str, float]]:
    """Measures of every stimulus; a stimulus whose output has not settled is run once more with twice the window."""
    results = _simulate_once(ctx, stimuli, tag)
    unsettled = [stim for stim in stimuli if not _settled(ctx, stim, results[stim.tag()])]
    if unsettled:
        grown = [Stimulus(s.pin, s.output, s.side, s.slew, s.load, 2 * s.half, s.output_rises_first) for s in unsettled]
        again = _simulate_once(ctx, grown, tag + "_grown")
        for stim in grown:
            values = again[stim.tag()]
            if not _settled(ctx, stim, values):
                raise CharacterisationError(
                    f"{ctx.netlist.cell} {ctx.corner}: {stim.pin} to {stim.output} at slew {stim.slew} ns, "
                    f"load {stim.load} pF has not settled in a window of {stim.half} ns"
                )
            results[stim.tag()] = values
        ctx.log.append(f"{tag}: {len(unsettled)} windows grown")
    return results


def _simulate_once(ctx: Context, stimuli: list[Stimulus], tag: str) -> dict[tuple, dict[str, float]]:
    jobs = _jobs(ctx, stimuli, tag)
    futures = [ctx.executor.submit(spice.run_job, job, ctx.folder) for job, _ in jobs]
    results: dict[tuple, dict[str, float]] = {}
    for future, (job, chunk) in zip(futures, jobs):
        result = future.result()
        ctx.runs += 1
        ctx.transients += len(chunk)
        for index, stim in enumerate(chunk):
            values = dict(result.points[f"p{index}"].values)
            values["half"] = stim.half
            results[stim.tag()] = values
    return results


def _settled(ctx: Context, stim: Stimulus, values: dict[str, float]) -> bool:
    """Every crossing was found and the output ends each window within 2% of its rail."""
    vdd = ctx.vdd
    if stim.output is not None and any(name not in values for name in CROSSINGS):
        return False
    if stim.output is None:
        levels = [values["v0"], values["v1"], values["v2"]]
        return max(levels) - min(levels) <= SETTLE_SHARE * vdd
    first = vdd if stim.output_rises_first else 0.0
    second = vdd - first
    return abs(values["v1"] - first) <= SETTLE_SHARE * vdd and abs(values["v2"] - second) <= SETTLE_SHARE * vdd


def arc_states(ctx: Context, arc: logic.Arc) -> list[tuple[tuple[tuple[str, int], ...], bool]]:
    """Side states of an arc, each with whether the output rises while the pin rises."""
    function = ctx.cell.functions[arc.output]
    found = []
    for state in arc.states:
        side = state.as_dict()
        rises = function({**side, arc.pin: 1}) > function({**side, arc.pin: 0})
        found.append((state.levels, rises))
    return found


@dataclass
class Estimate:
    """Output transition against load at the slowest input slew, for window sizes."""

    intercept: float
    slope: float

    def transition(self, load: float) -> float:
        return max(self.intercept + self.slope * load, 0.0)


def _window(ctx: Context, slew: float, load: float, estimate: Estimate | None) -> float:
    ramp = ramp_length(ctx, slew)
    if estimate is None:
        return ramp + 1.0 + 75.0 * load
    return ramp + 0.3 + 6.0 * estimate.transition(load)


def max_capacitance(ctx: Context) -> tuple[float, dict[tuple, Estimate]]:
    """Load at which the slowest output edge reaches the header's default_max_transition."""
    target = ctx.header.default_max_transition
    slew = SLEW_RANGE[1]
    cases = []
    for arc in ctx.cell.arcs():
        for side, rises in arc_states(ctx, arc):
            cases.append((arc, side, rises))
    sweep = [
        Stimulus(arc.pin, arc.output, side, slew, load, _window(ctx, slew, load, None), rises)
        for arc, side, rises in cases
        for load in MAX_CAP_SWEEP
    ]
    results = simulate(ctx, sweep, "maxcap")
    estimates: dict[tuple, Estimate] = {}
    crossings = []
    for arc, side, rises in cases:
        for edge in (1, 2):
            points = [(load, _transition(ctx, results[Stimulus(arc.pin, arc.output, side, slew, load, 0, rises).tag()], edge))
                      for load in MAX_CAP_SWEEP]
            (l0, t0), (l1, t1) = points[-2], points[-1]
            slope = (t1 - t0) / (l1 - l0)
            estimates[(arc.pin, arc.output, side, edge)] = Estimate(t1 - slope * l1, slope)
            crossing = _crossing(points, target)
            if crossing is None:
                raise CharacterisationError(
                    f"{ctx.netlist.cell}: {arc.pin} to {arc.output} edge {edge} does not reach "
                    f"{target} ns within {MAX_CAP_SWEEP[-1]} pF"
                )
            crossings.append((crossing, arc, side, rises, edge, points))
    load, arc, side, rises, edge, points = smallest(crossings)
    for run in range(MAX_CAP_RUNS):
        stim = Stimulus(arc.pin, arc.output, side, slew, load,
                        _window(ctx, slew, load, estimates[(arc.pin, arc.output, side, edge)]), rises)
        found = _transition(ctx, simulate(ctx, [stim], f"maxcap{run}")[stim.tag()], edge)
        if abs(found - target) <= MAX_CAP_TOLERANCE * target:
            return _settle_max_cap(ctx, load, cases, slew, target, estimates), estimates
        points = sorted(points + [(load, found)])
        load = _crossing(points, target)
    raise CharacterisationError(f"{ctx.netlist.cell}: max_capacitance did not converge in {MAX_CAP_RUNS} runs")


def smallest(crossings: list[tuple]) -> tuple:
    """The case whose load, its first entry, is least; ties keep the first."""
    if not crossings:
        raise CharacterisationError("no arc reaches the maximum transition")
    found = crossings[0]
    for item in crossings[1:]:
        if item[0] < found[0]:
            found = item
    return found


def _settle_max_cap(ctx, load, cases, slew, target, estimates) -> float:
    """Every other arc and edge must stay at or below the target at the chosen load."""
    stimuli = [
        Stimulus(arc.pin, arc.output, side, slew, load,
                 _window(ctx, slew, load, estimates[(arc.pin, arc.output, side, 1)]), rises)
        for arc, side, rises in cases
    ]
    results = simulate(ctx, stimuli, "maxcap_all")
    worst = max(_transition(ctx, results[s.tag()], edge) for s in stimuli for edge in (1, 2))
    if worst > target * (1 + MAX_CAP_TOLERANCE):
        raise CharacterisationError(f"{ctx.netlist.cell}: at {load} pF an edge reaches {worst} ns")
    return float(f"{load:.5g}")


def _transition(ctx: Context, values: dict[str, float], edge: int) -> float:
    return values[f"t{edge}"] / ctx.header.time_unit_s / ctx.header.slew_derate


def _crossing(points: list[tuple[float, float]], target: float) -> float | None:
    """Load where the transition first reaches the target, by linear interpolation between points."""
    points = sorted(points)
    for (l0, t0), (l1, t1) in zip(points, points[1:]):
        if t0 <= target <= t1 and t1 != t0:
            return l0 + (target - t0) * (l1 - l0) / (t1 - t0)
    return None


@dataclass
class ArcTables:
    pin: str
    output: str
    sense: str
    slews: list[float]
    loads: list[float]
    tables: dict[str, list[list[float]]]
    power: dict[str, list[list[float]]]
    worst_states: dict[str, list[list[str]]]


@dataclass
class PinData:
    pin: str
    rail: str
    rise_capacitance: float
    fall_capacitance: float
    hidden_power: list[dict] = field(default_factory=list)


@dataclass
class OutputData:
    pin: str
    rail: str
    function: str
    max_capacitance: float


@dataclass
class CellData:
    cell: str
    corner: str
    netlist: str
    area: float
    slews: list[float]
    loads: list[float]
    supplies: list[tuple[str, str, str]]
    inputs: list[PinData]
    outputs: list[OutputData]
    arcs: list[ArcTables]
    leakage: list[tuple[str, float]]
    between_points_worst: dict[str, float]
    runs: int
    transients: int
    seconds: float

    def to_json(self) -> str:
        return json.dumps(asdict(self), indent=1)

    @staticmethod
    def from_json(text: str) -> "CellData":
        data = json.loads(text)
        data["inputs"] = [PinData(**pin) for pin in data["inputs"]]
        data["outputs"] = [OutputData(**pin) for pin in data["outputs"]]
        data["arcs"] = [ArcTables(**arc) for arc in data["arcs"]]
        data["supplies"] = [tuple(item) for item in data["supplies"]]
        data["leakage"] = [tuple(item) for item in data["leakage"]]
        return CellData(**data)


def _energy(ctx: Context, values: dict[str, float], edge: int) -> float:
    """Energy drawn from the supplies over one window, in library units (pF V^2 = pJ)."""
    joules = 0.0
    for port, volts in ctx.supplies():
        if volts:
            joules += -volts * values[f"e{edge}_{port.lower()}"]
    return joules / (ctx.header.cap_unit_f * ctx.header.voltage_unit_v**2)


def worst_state(candidates: dict[tuple, float]) -> tuple:
    """The side state with the greatest delay; ties keep the first."""
    if not candidates:
        raise CharacterisationError("no side state to choose from")
    best = None
    for state, delay in candidates.items():
        if not math.isfinite(delay):
            raise CharacterisationError(f"delay {delay} of state {state} is not a number")
        if best is None or delay > candidates[best]:
            best = state
    return best


def _arc_cases(ctx: Context) -> list[tuple[logic.Arc, tuple, bool]]:
    return [(arc, side, rises) for arc in ctx.cell.arcs() for side, rises in arc_states(ctx, arc)]


def larger_estimate(first: Estimate, second: Estimate) -> Estimate:
    """An estimate at least as slow as either edge's, for a window that fits both."""
    return Estimate(max(first.intercept, second.intercept), max(first.slope, second.slope))


def _stimuli(ctx: Context, cases, points, estimates) -> list[Stimulus]:
    found = []
    for arc, side, rises in cases:
        estimate = larger_estimate(estimates[(arc.pin, arc.output, side, 1)], estimates[(arc.pin, arc.output, side, 2)])
        for slew, load in points:
            found.append(Stimulus(arc.pin, arc.output, side, slew, load, _window(ctx, slew, load, estimate), rises))
    return found


def _library_energy(ctx: Context) -> float:
    return ctx.header.cap_unit_f * ctx.header.voltage_unit_v**2


def _edge_values(ctx: Context, arc: logic.Arc, states, values_of, slew: float, load: float, leakage) -> dict:
    """Worst-state delay, transition and internal energy of both output edges at one point."""
    per_edge: dict[str, dict[tuple, tuple]] = {"rise": {}, "fall": {}}
    for side, rises in states:
        values = values_of(Stimulus(arc.pin, arc.output, side, slew, load, 0, rises))
        for edge in (1, 2):
            output_rises = rises if edge == 1 else not rises
            direction = "rise" if output_rises else "fall"
            delay = values[f"d{edge}"] / ctx.header.time_unit_s
            transition = values[f"t{edge}"] / ctx.header.time_unit_s / ctx.header.slew_derate
            energy = _energy(ctx, values, edge)
            if output_rises:
                energy -= load * ctx.vdd**2 * ctx.header.cap_unit_f / _library_energy(ctx)
            pin_level = 1 if edge == 1 else 0
            window = _seconds(ctx, values["half"])
            energy -= leakage[(arc.pin, side, pin_level)] * window / _library_energy(ctx)
            per_edge[direction][side] = (delay, transition, energy)
    found = {}
    for direction, candidates in per_edge.items():
        if not candidates:
            raise CharacterisationError(f"{arc.pin} to {arc.output} never has an output {direction}")
        side = worst_state({state: item[0] for state, item in candidates.items()})
        delay, transition, energy = candidates[side]
        found[f"cell_{direction}"] = delay
        found[f"{direction}_transition"] = transition
        found[f"{direction}_power"] = energy
        found[f"{direction}_state"] = logic.SideState(side).when()
    return found


def _midpoints(axis: list[float]) -> list[float]:
    return [key((a + b) / 2) for a, b in zip(axis, axis[1:])]


def refine_axes(slews: list[float], loads: list[float], table_at, simulated_at) -> tuple[list[int], list[int], dict]:
    """Intervals of each axis whose midpoint misses linear interpolation by more than half the bound.

    table_at(slew, load) gives the grid values (a dict of tables) at grid points,
    simulated_at(slew, load) the simulated values at midpoints.
    """
    worst = {name: 0.0 for name in TABLES}
    split_slews: set[int] = set()
    split_loads: set[int] = set()
    for i, middle in enumerate(_midpoints(slews)):
        for load in loads:
            low, high, sim = table_at(slews[i], load), table_at(slews[i + 1], load), simulated_at(middle, load)
            for name in TABLES:
                guess = interpolate.linear(slews[i:i + 2], [low[name], high[name]], middle)
                worst[name] = max(worst[name], _excess(guess, sim[name]))
                if not within_bound(guess, sim[name], 0.5):
                    split_slews.add(i)
    for j, middle in enumerate(_midpoints(loads)):
        for slew in slews:
            low, high, sim = table_at(slew, loads[j]), table_at(slew, loads[j + 1]), simulated_at(slew, middle)
            for name in TABLES:
                guess = interpolate.linear(loads[j:j + 2], [low[name], high[name]], middle)
                worst[name] = max(worst[name], _excess(guess, sim[name]))
                if not within_bound(guess, sim[name], 0.5):
                    split_loads.add(j)
    return sorted(split_slews), sorted(split_loads), worst


def worst_share(data: "CellData") -> float:
    """The largest between-points error of a cell's tables, as a share of the bound."""
    if not data.between_points_worst:
        raise CharacterisationError(f"{data.cell} at {data.corner} has no between-points figures")
    return max(data.between_points_worst.values())


def _excess(model: float, reference: float) -> float:
    """Error as a share of the bound: 1.0 is exactly at 5% or 2 ps."""
    return abs(model - reference) / max(BOUND_PCT / 100.0 * abs(reference), BOUND_ABS)


def characterise(ctx: Context, area: float) -> CellData:
    started = time.monotonic()
    points = ctx.executor.submit(
        stress.operating_points, ctx.netlist, ctx.netlist_path, ctx.cell, ctx.kit, ctx.header, ctx.folder
    ).result()
    ctx.runs += 1
    leakage = {}
    cases = _arc_cases(ctx)
    for arc, side, rises in cases:
        for level in (0, 1):
            vector = {**dict(side), arc.pin: level}
            leakage[(arc.pin, side, level)] = points.leakage_w[points.vectors.index(_ordered(ctx, vector))]

    max_cap, estimates = max_capacitance(ctx)
    slews = log_axis(*SLEW_RANGE, AXIS_POINTS)
    loads = log_axis(MIN_LOAD, max_cap, AXIS_POINTS)
    results: dict[tuple, dict[str, float]] = {}

    def run(grid_points, tag):
        wanted = [s for s in _stimuli(ctx, cases, grid_points, estimates) if s.tag() not in results]
        if wanted:
            results.update(simulate(ctx, wanted, tag))

    def values_at(arc):
        states = [(side, rises) for a, side, rises in cases if a == arc]
        return lambda slew, load: _edge_values(ctx, arc, states, lambda s: results[s.tag()], slew, load, leakage)

    run([(s, c) for s in slews for c in loads], "grid")
    worst: dict[str, float] = {}
    for round_index in range(REFINE_ROUNDS + 1):
        middles = [(m, c) for m in _midpoints(slews) for c in loads] + [(s, m) for s in slews for m in _midpoints(loads)]
        run(middles, f"mid{round_index}")
        split_slews: set[int] = set()
        split_loads: set[int] = set()
        worst = {name: 0.0 for name in TABLES}
        for arc, _, _ in cases:
            at = values_at(arc)
            slew_splits, load_splits, arc_worst = refine_axes(slews, loads, at, at)
            split_slews.update(slew_splits)
            split_loads.update(load_splits)
            for name, value in arc_worst.items():
                worst[name] = max(worst[name], value)
        if not split_slews and not split_loads:
            break
        if round_index == REFINE_ROUNDS:
            ctx.log.append(f"refinement stopped after {REFINE_ROUNDS} rounds with worst {worst}")
            break
        slews = sorted(set(slews) | {_midpoints(slews)[i] for i in split_slews})
        loads = sorted(set(loads) | {_midpoints(loads)[j] for j in split_loads})
        run([(s, c) for s in slews for c in loads], f"grid{round_index + 1}")

    arcs_out = []
    for arc in ctx.cell.arcs():
        at = values_at(arc)
        grid = [[at(slew, load) for load in loads] for slew in slews]
        arcs_out.append(ArcTables(
            pin=arc.pin,
            output=arc.output,
            sense=arc.sense,
            slews=slews,
            loads=loads,
            tables={name: [[cell[name] for cell in row] for row in grid] for name in TABLES},
            power={name: [[cell[name] for cell in row] for row in grid] for name in ("rise_power", "fall_power")},
            worst_states={name: [[cell[f"{name}_state"] for cell in row] for row in grid] for name in ("rise", "fall")},
        ))

    inputs = _input_data(ctx, cases, results, slews, loads, leakage, points)
    rails = [port for port in ctx.cell.supplies if PG_TYPES[port] in ("primary_power", "backup_power")]
    outputs = [
        OutputData(pin, feeding_rail(ctx.netlist, pin, rails), ctx.cell.functions[pin].text, max_cap)
        for pin in ctx.cell.outputs
    ]
    leakage_rows = [(logic.when_text(vector), watts / ctx.header.leakage_unit_w)
                    for vector, watts in zip(points.vectors, points.leakage_w)]
    return CellData(
        cell=ctx.netlist.cell,
        corner=ctx.corner,
        netlist=str(ctx.netlist_path),
        area=area,
        slews=slews,
        loads=loads,
        supplies=[(port, PG_TYPES[port], port) for port in ctx.cell.supplies],
        inputs=inputs,
        outputs=outputs,
        arcs=arcs_out,
        leakage=leakage_rows,
        between_points_worst=worst,
        runs=ctx.runs,
        transients=ctx.transients,
        seconds=round(time.monotonic() - started, 1),
    )


def _ordered(ctx: Context, vector: dict[str, int]) -> dict[str, int]:
    return {pin: vector[pin] for pin in ctx.cell.inputs}


CAP_SLEW_INDEX = 3
CAP_LOAD_INDEX = 3


def _input_data(ctx, cases, results, slews, loads, leakage, points) -> list[PinData]:
    """Pin capacitance per edge from the charge of the input source, and hidden power of quiet states."""
    rails = [port for port in ctx.cell.supplies if PG_TYPES[port] in ("primary_power", "backup_power")]
    slew = slews[min(CAP_SLEW_INDEX, len(slews) - 1)]
    load = loads[min(CAP_LOAD_INDEX, len(loads) - 1)]
    quiet_stimuli = []
    for pin in ctx.cell.inputs:
        for output, function in ctx.cell.functions.items():
            for state in logic.quiet_states(function, pin, list(ctx.cell.inputs)):
                for s in slews:
                    half = ramp_length(ctx, s) + 0.5
                    quiet_stimuli.append(Stimulus(pin, None, state.levels, s, loads[0], half, None))
    quiet = simulate(ctx, quiet_stimuli, "quiet") if quiet_stimuli else {}
    found = []
    for pin in ctx.cell.inputs:
        rises, falls = [], []
        for arc, side, arc_rises in cases:
            if arc.pin != pin:
                continue
            values = results[Stimulus(pin, arc.output, side, slew, load, 0, arc_rises).tag()]
            rises.append(-values["q1"] / ctx.vdd / ctx.header.cap_unit_f)
            falls.append(values["q2"] / ctx.vdd / ctx.header.cap_unit_f)
        hidden = []
        states = {stim.side for stim in quiet_stimuli if stim.pin == pin}
        for side in sorted(states):
            rise_row, fall_row = [], []
            for s in slews:
                values = quiet[Stimulus(pin, None, side, s, loads[0], 0, None).tag()]
                window = _seconds(ctx, values["half"])
                vector_high = _ordered(ctx, {**dict(side), pin: 1})
                vector_low = _ordered(ctx, {**dict(side), pin: 0})
                leak_high = points.leakage_w[points.vectors.index(vector_high)]
                leak_low = points.leakage_w[points.vectors.index(vector_low)]
                rise_row.append(_energy(ctx, values, 1) - leak_high * window / _library_energy(ctx))
                fall_row.append(_energy(ctx, values, 2) - leak_low * window / _library_energy(ctx))
                if not rises:
                    rises.append(-values["q1"] / ctx.vdd / ctx.header.cap_unit_f)
                    falls.append(values["q2"] / ctx.vdd / ctx.header.cap_unit_f)
            hidden.append({"when": logic.SideState(side).when(), "rise_power": rise_row, "fall_power": fall_row})
        if not rises:
            raise CharacterisationError(f"{ctx.netlist.cell}: no transient of pin {pin} to take its capacitance from")
        found.append(PinData(
            pin=pin,
            rail=feeding_rail(ctx.netlist, pin, rails),
            rise_capacitance=sum(rises) / len(rises),
            fall_capacitance=sum(falls) / len(falls),
            hidden_power=[dict(row, slews=slews) for row in hidden],
        ))
    return found
