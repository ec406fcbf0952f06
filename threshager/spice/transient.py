"""Transients of one cell: stimuli, decks of many points, and their measures."""

from __future__ import annotations

from concurrent.futures import Executor
from dataclasses import dataclass, field, replace
from pathlib import Path

from . import spice
from ..kit import logic
from ..kit.cells import Cell
from ..kit.kit import Header, Kit
from ..kit.netlist import Netlist
from .progress import Progress

START = 0.05
STIMULI_PER_DECK = 60
SETTLE_SHARE = 0.02
CROSSINGS = ("d1", "t1", "d2", "t2")


class CharacterisationError(RuntimeError):
    pass


def key(value: float) -> float:
    return float(f"{value:.9g}")


@dataclass(frozen=True)
class Stimulus:
    """One transient: pin rises then falls with the side inputs held.

    A latch that holds at the start has its output level in stored, forced by
    .nodeset. An opening edge moves the output on the rise, which holds on the fall.
    """

    pin: str
    output: str | None
    side: tuple[tuple[str, int], ...]
    slew: float
    load: float
    half: float
    output_rises_first: bool | None
    stored: int | None = None
    holds: bool = False

    def tag(self) -> tuple:
        return (self.pin, self.output, self.side, key(self.slew), key(self.load), self.stored, self.holds)

    def output_edges(self) -> list[tuple[int, bool]]:
        """(edge, output rises) of each input edge that moves the output."""
        if self.output is None:
            return []
        first = bool(self.output_rises_first)
        return [(1, first)] if self.holds else [(1, first), (2, not first)]

    def levels(self) -> tuple[int, int, int] | None:
        """Output level at the start, after the rise and after the fall, where the stimulus fixes them."""
        if self.output is None:
            return None if self.stored is None else (self.stored,) * 3
        first = int(bool(self.output_rises_first))
        return (1 - first, first, first if self.holds else 1 - first)


def case_stimulus(arc: logic.Arc, side: tuple, rises: bool, slew: float, load: float, half: float) -> Stimulus:
    """The stimulus of an arc's side state; an opening arc starts from the other level, held."""
    if arc.opening:
        return Stimulus(arc.pin, arc.output, side, slew, load, half, rises, int(not rises), True)
    return Stimulus(arc.pin, arc.output, side, slew, load, half, rises)


@dataclass
class Setup:
    """A cell's netlist at a corner, with the kit, the pool of ngspice workers and the tallies.

    A latch's nodesets (storage net voltages for each held level) come from the operating points of
    the same netlist, and the caller gives them before any held stimulus is simulated.
    """

    kit: Kit
    header: Header
    netlist: Netlist
    netlist_path: Path
    cell: Cell
    corner: str
    folder: Path
    executor: Executor
    model_header: Path
    progress: Progress | None = None
    options: str = "reltol=1e-4"
    nodesets: dict[int, dict[str, float]] = field(default_factory=dict)
    runs: int = 0
    transients: int = 0
    grown_windows: list[dict] = field(default_factory=list)

    @property
    def vdd(self) -> float:
        return self.header.vdd

    def supplies(self) -> list[tuple[str, float]]:
        return [(port, self.header.voltage_map[port]) for port in self.cell.supplies]

    def seconds(self, value: float) -> float:
        return value * self.header.time_unit_s

    def farads(self, value: float) -> float:
        return value * self.header.cap_unit_f

    def ramp_length(self, slew: float) -> float:
        return self.header.edge_points(slew)[-1][0]


def arc_states(setup: Setup, arc: logic.Arc) -> list[tuple[tuple[tuple[str, int], ...], bool]]:
    """Side states of an arc, each with whether the output rises while the pin rises."""
    latch = setup.cell.latch
    found = []
    for state in arc.states:
        side = state.as_dict()
        if latch is not None and arc.output == latch.output:
            rises = bool(latch.data_in({**side, arc.pin: 1}))
        else:
            function = setup.cell.functions[arc.output]
            rises = function({**side, arc.pin: 1}) > function({**side, arc.pin: 0})
        found.append((state.levels, rises))
    return found


def arc_cases(setup: Setup) -> list[tuple[logic.Arc, tuple, bool]]:
    return [(arc, side, rises) for arc in setup.cell.arcs() for side, rises in arc_states(setup, arc)]


# window sizes

@dataclass
class Estimate:
    """Output transition against load at the slowest input slew, for window sizes."""

    intercept: float
    slope: float

    def transition(self, load: float) -> float:
        return max(self.intercept + self.slope * load, 0.0)


def larger_estimate(*estimates: Estimate) -> Estimate:
    """An estimate at least as slow as each edge's, for a window that fits them all."""
    if not estimates:
        raise CharacterisationError("no edge estimate to size a window from")
    return Estimate(max(item.intercept for item in estimates), max(item.slope for item in estimates))


def window(setup: Setup, slew: float, load: float, estimate: Estimate | None) -> float:
    if estimate is None:
        return setup.ramp_length(slew) + 1.0 + 75.0 * load
    return window_for(setup, slew, estimate.transition(load))


def window_for(setup: Setup, slew: float, transition: float) -> float:
    """Half window of a stimulus whose output edge is expected to take transition."""
    return setup.ramp_length(slew) + 0.3 + 6.0 * transition


# decks

def measures(setup: Setup, stimulus: Stimulus) -> tuple[list[str], list[str]]:
    vdd = setup.vdd
    header = setup.header
    rise_at = setup.seconds(START)
    fall_at = setup.seconds(START + stimulus.half)
    end_at = setup.seconds(START + 2 * stimulus.half)
    pin = f"v({stimulus.pin.lower()})"
    lines: list[str] = []
    names: list[str] = []
    if stimulus.output is not None:
        out = f"v({stimulus.output.lower()})"
        lower = vdd * header.slew_lower_pct / 100.0
        upper = vdd * header.slew_upper_pct / 100.0
        for edge, output_rises in stimulus.output_edges():
            edge_at, input_direction = (rise_at, "RISE") if edge == 1 else (fall_at, "FALL")
            output_direction = "RISE" if output_rises else "FALL"
            input_pct = header.input_rise_pct if input_direction == "RISE" else header.input_fall_pct
            output_pct = header.delay_rise_pct if output_rises else header.delay_fall_pct
            start = spice.number(edge_at)
            lines.append(
                f"d{edge} TRIG {pin} VAL={spice.number(vdd * input_pct / 100)} {input_direction}=1 TD={start} "
                f"TARG {out} VAL={spice.number(vdd * output_pct / 100)} {output_direction}=1 TD={start}"
            )
            first, second = (lower, upper) if output_rises else (upper, lower)
            lines.append(
                f"t{edge} TRIG {out} VAL={spice.number(first)} {output_direction}=1 TD={start} "
                f"TARG {out} VAL={spice.number(second)} {output_direction}=1 TD={start}"
            )
            names += [f"d{edge}", f"t{edge}"]
    for edge, start, stop in ((1, rise_at, fall_at), (2, fall_at, end_at)):
        for port, volts in setup.supplies():
            if volts == 0:
                continue
            name = f"e{edge}_{port.lower()}"
            lines.append(f"{name} INTEG i(vsupply_{port.lower()}) FROM={spice.number(start)} TO={spice.number(stop)}")
            names.append(name)
        lines.append(f"q{edge} INTEG i(vin) FROM={spice.number(start)} TO={spice.number(stop)}")
        names.append(f"q{edge}")
    watched = stimulus.output or setup.cell.outputs[0]
    for index, at in enumerate((rise_at, fall_at, end_at)):
        lines.append(f"v{index} FIND v({watched.lower()}) AT={spice.number(at)}")
        names.append(f"v{index}")
    return lines, names


def point(setup: Setup, stimulus: Stimulus, label: str) -> dict:
    edge = setup.header.edge_points(stimulus.slew)
    ramp = edge[-1][0]
    if ramp >= stimulus.half:
        raise CharacterisationError(f"window {stimulus.half} ns is shorter than the {ramp} ns ramp")
    breaks = []
    for index, (at, _) in enumerate(edge):
        breaks.append((f"tr{index}", spice.number(setup.seconds(START + at))))
        breaks.append((f"tf{index}", spice.number(setup.seconds(START + stimulus.half + at))))
    stop = setup.seconds(START + 2.02 * stimulus.half)
    max_step = setup.seconds(stimulus.half / 400.0)
    lines, names = measures(setup, stimulus)
    return {
        "label": label,
        "load": spice.number(setup.farads(stimulus.load)),
        "breaks": breaks,
        "step": spice.number(max_step),
        "stop": spice.number(stop),
        "max_step": spice.number(max_step),
        "measures": lines,
        "names": names,
    }


def pwl(setup: Setup, stimulus: Stimulus) -> str:
    edge = setup.header.edge_points(stimulus.slew)
    words = ["0", "0"]
    for index, (_, level) in enumerate(edge):
        words += [f"{{tr{index}}}", spice.number(level * setup.vdd)]
    for index, (_, level) in enumerate(edge):
        words += [f"{{tf{index}}}", spice.number((1.0 - level) * setup.vdd)]
    return " ".join(words)


def jobs(setup: Setup, stimuli: list[Stimulus], stage: str) -> list[tuple[spice.Job, list[Stimulus]]]:
    groups: dict[tuple, list[Stimulus]] = {}
    for stimulus in stimuli:
        group = (stimulus.pin, stimulus.output, stimulus.side, stimulus.output_rises_first, stimulus.stored,
                 stimulus.holds)
        groups.setdefault(group, []).append(stimulus)
    found = []
    for members in groups.values():
        for start in range(0, len(members), STIMULI_PER_DECK):
            chunk = members[start:start + STIMULI_PER_DECK]
            first = chunk[0]
            points = [point(setup, stimulus, f"p{index}") for index, stimulus in enumerate(chunk)]
            side = [(pin, setup.vdd if level else 0.0) for pin, level in first.side]
            deck = spice.render(
                "arc.sp.j2",
                cell=setup.netlist.cell,
                pin=first.pin,
                output=first.output or "",
                model_header=setup.model_header,
                netlist=setup.netlist_path.resolve(),
                temp=setup.header.temperature,
                options=setup.options,
                supplies=setup.supplies(),
                side=side,
                pwl=pwl(setup, first),
                ports=setup.netlist.ports,
                load_node=(first.output or setup.cell.outputs[0]).lower(),
                nodeset=nodeset(setup, first.stored),
                points=points,
            )
            name = f"{stage}_{first.pin}_{len(found)}"
            required = {item["label"]: [n for n in item["names"] if n not in CROSSINGS] for item in points}
            # A crossing missed in a short window grows the window, so it may fail here.
            optional = {item["label"]: [n for n in item["names"] if n in CROSSINGS] for item in points}
            found.append((spice.Job(name, deck, required, optional), chunk))
    return found


def deck_nodesets(nodesets: dict[int, dict[str, float]]) -> dict[int, list[tuple[str, str]]]:
    """For each level a latch can hold, the .nodeset entries of its storage nets inside Xdut."""
    return {level: [(f"xdut.{net.lower()}", spice.number(volts)) for net, volts in nets.items()]
            for level, nets in nodesets.items()}


def nodeset(setup: Setup, stored: int | None) -> list[tuple[str, str]]:
    """.nodeset entries that make the latch hold a level at the start, none where nothing is held."""
    if stored is None:
        return []
    if sorted(setup.nodesets) != [0, 1]:
        raise CharacterisationError(
            f"{setup.netlist.cell} {setup.corner}: no storage levels for both held levels; "
            f"give the setup the nodesets of its operating points"
        )
    return deck_nodesets(setup.nodesets)[stored]


# running and settling

def simulate(setup: Setup, stimuli: list[Stimulus], stage: str) -> dict[tuple, dict[str, float]]:
    """Measures of every stimulus; a stimulus whose output has not settled is run once more with twice the window."""
    results = simulate_once(setup, stimuli, stage)
    unsettled = [stimulus for stimulus in stimuli if not settled(setup, stimulus, results[stimulus.tag()])]
    if unsettled:
        grown = [replace(s, half=2 * s.half) for s in unsettled]
        again = simulate_once(setup, grown, stage + "_grown")
        for stimulus in grown:
            values = again[stimulus.tag()]
            if not settled(setup, stimulus, values):
                raise CharacterisationError(
                    f"{setup.netlist.cell} {setup.corner}: {stimulus.pin} to {stimulus.output} at slew "
                    f"{stimulus.slew} ns, load {stimulus.load} pF has not settled in a window of {stimulus.half} ns"
                )
            results[stimulus.tag()] = values
        setup.grown_windows.append({
            "stage": stage,
            "grown": len(unsettled),
            "of": len(stimuli),
            "points": [[s.pin, s.output, logic.SideState(s.side).when(), s.slew, s.load] for s in unsettled],
        })
    return results


def simulate_once(setup: Setup, stimuli: list[Stimulus], stage: str) -> dict[tuple, dict[str, float]]:
    pending = jobs(setup, stimuli, stage)
    if setup.progress is not None:
        setup.progress.submitted(setup.netlist.cell, setup.corner, len(pending))
    futures = [setup.executor.submit(spice.run_job, job, setup.folder) for job, _ in pending]
    results: dict[tuple, dict[str, float]] = {}
    for future, (job, chunk) in zip(futures, pending):
        result = future.result()
        setup.runs += 1
        setup.transients += len(chunk)
        for index, stimulus in enumerate(chunk):
            values = dict(result.points[f"p{index}"].values)
            values["half"] = stimulus.half
            results[stimulus.tag()] = values
    if setup.progress is not None:
        setup.progress.finished(setup.netlist.cell, setup.corner, len(pending), stage)
    return results


def settled(setup: Setup, stimulus: Stimulus, values: dict[str, float]) -> bool:
    """Every crossing was found and the output ends each window within 2% of its rail.

    A latch that does not hold its stored level at the start fails here, since a
    longer window can't mend a wrong operating point (DR3).
    """
    vdd = setup.vdd
    levels = stimulus.levels()
    if stimulus.stored is not None and abs(values["v0"] - stimulus.stored * vdd) > SETTLE_SHARE * vdd:
        raise CharacterisationError(
            f"{setup.netlist.cell} {setup.corner}: the operating point does not hold "
            f"{stimulus.output or setup.cell.outputs[0]} = {stimulus.stored} at "
            f"{logic.SideState(stimulus.side).when() or 'no side state'}, {stimulus.pin} low "
            f"({values['v0']:.3f} V)"
        )
    for edge, _ in stimulus.output_edges():
        if f"d{edge}" not in values or f"t{edge}" not in values:
            return False
    if levels is None:
        found = [values["v0"], values["v1"], values["v2"]]
        return max(found) - min(found) <= SETTLE_SHARE * vdd
    return all(abs(values[f"v{index}"] - levels[index] * vdd) <= SETTLE_SHARE * vdd for index in (1, 2))


def transition(setup: Setup, values: dict[str, float], edge: int) -> float:
    """Output transition of edge 1 or 2 in library time units, from the measured 20% to 80% time."""
    name = f"t{edge}"
    if name not in values:
        raise CharacterisationError(f"the output did not cross both slew thresholds on edge {edge}")
    return values[name] / setup.header.time_unit_s / setup.header.slew_derate


def edge_delay(setup: Setup, values: dict[str, float], edge: int) -> float:
    """Delay of edge 1 or 2 in library time units."""
    name = f"d{edge}"
    if name not in values:
        raise CharacterisationError(f"the output did not cross its delay threshold on edge {edge}")
    return values[name] / setup.header.time_unit_s
