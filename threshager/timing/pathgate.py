"""The calculator's worst path against the same path simulated at transistor level, fresh and aged."""

from __future__ import annotations

import itertools
from dataclasses import dataclass
from pathlib import Path

from . import dcalc, pathsim
from ..kit import logic
from .dcalc import CellTiming, Timing
from ..formats.verilog import Design

# the path delay against the simulation, and its change from fresh against the simulated change
DELAY_SHARE = 0.10
CHANGE_SHARE = 0.10
CHANGE_FLOOR_PS = 0.5


class PathGateError(RuntimeError):
    pass


@dataclass(frozen=True)
class Step:
    """One arc of a path: the instance, its input and output pins and nets."""

    instance: str
    pin: str
    output: str
    net: str


def path_steps(timing: Timing) -> tuple[str, list[Step]]:
    """The start port and the arcs of the worst path; a path launched at a latch's enable is not simulated."""
    points = timing.worst
    start = points[0]
    if start.pin not in timing.design.inputs:
        raise PathGateError(f"the worst path starts at {start.pin}, not at an input port")
    steps = [Step(point.arc.instance, point.arc.pin, point.arc.output, point.net) for point in points if point.arc]
    return start.pin, steps


def evaluate(design: Design, library: dict[str, CellTiming], levels: dict[str, int]) -> dict[str, int | None]:
    """Logic level of every net for the given port levels; a closed latch's output is unknown (None)."""
    values: dict[str, int | None] = {**{net: int(duty) for net, duty in dcalc.TIES.items()}, **levels}
    for instance in dcalc.topological(design, library):
        timing = library[instance.cell]
        inputs = {pin: values[net] for pin, net in instance.pins.items() if timing.directions[pin] == "input"}
        for pin, net in instance.pins.items():
            if timing.directions[pin] != "output":
                continue
            if any(value is None for value in inputs.values()):
                values[net] = None
            elif timing.cell.latch is not None and pin == timing.cell.latch.output:
                latch = timing.cell.latch
                values[net] = latch.data_in(inputs) if latch.enable(inputs) else None
            else:
                values[net] = timing.cell.functions[pin](inputs)
    return values


def sensitising_levels(design: Design, library: dict[str, CellTiming], start: str,
                       steps: list[Step]) -> dict[str, int]:
    """Levels of the other input ports under which a toggle of the start port toggles every net of the path.

    Every assignment is tried in order of the ports, so the first that works is always the same one.
    """
    others = [port for port in design.inputs if port != start]
    nets = [step.net for step in steps]
    for values in itertools.product((0, 1), repeat=len(others)):
        levels = dict(zip(others, values))
        low = evaluate(design, library, {**levels, start: 0})
        high = evaluate(design, library, {**levels, start: 1})
        if all(low[net] is not None and high[net] is not None and low[net] != high[net] for net in nets):
            return levels
    raise PathGateError(f"no levels of {others} let {start} toggle every net of the path {nets}")


class ChangeGate:
    """The gate on a delay and on its change from fresh, for a result with calculator and simulated values."""

    calculator_fresh: float
    calculator_aged: float
    simulated_fresh: float
    simulated_aged: float

    @property
    def delay_share(self) -> float:
        """The aged delay's error as a share of the 10% bound."""
        return abs(self.calculator_aged - self.simulated_aged) / (DELAY_SHARE * self.simulated_aged)

    @property
    def fresh_share(self) -> float:
        return abs(self.calculator_fresh - self.simulated_fresh) / (DELAY_SHARE * self.simulated_fresh)

    @property
    def change_share(self) -> float:
        """The change's error as a share of 10% of the simulated change plus 0.5 ps."""
        simulated = self.simulated_aged - self.simulated_fresh
        calculated = self.calculator_aged - self.calculator_fresh
        return abs(calculated - simulated) / (CHANGE_SHARE * abs(simulated) + CHANGE_FLOOR_PS * 1e-3)

    @property
    def passed(self) -> bool:
        return max(self.delay_share, self.fresh_share, self.change_share) <= 1.0


@dataclass
class EdgeResult(ChangeGate):
    start_edge: str
    end_edge: str
    calculator_fresh: float
    calculator_aged: float
    simulated_fresh: float
    simulated_aged: float


def path_delay(timing: Timing, steps: list[Step], start_edge: str) -> tuple[float, str]:
    """The sum of the path's arc delays for one start edge, and the edge at its end."""
    edge, total = start_edge, 0.0
    for step in steps:
        found = [arc for arc in timing.arcs
                 if (arc.instance, arc.pin, arc.output, arc.in_edge) == (step.instance, step.pin, step.output, edge)]
        if len(found) != 1:
            raise PathGateError(f"{step.instance}/{step.pin} {edge} has {len(found)} arcs to {step.output}; "
                                "a path through a non-unate arc is not simulated")
        total += found[0].delay
        edge = found[0].out_edge
    return total, edge


@dataclass
class GateResult:
    start: str
    nets: list[str]
    levels: dict[str, int]
    stress: str
    edges: list[EdgeResult]

    @property
    def passed(self) -> bool:
        return all(edge.passed for edge in self.edges)


def run(design: Design, library: dict[str, CellTiming], ports: dcalc.Ports, stress: dcalc.Stress,
        folder: Path) -> GateResult:
    """The worst path at the stress, simulated fresh and with every instance's shifts, against the calculator."""
    fresh = dcalc.time_design(design, library, ports, ports.wires, dcalc.Stress())
    aged = dcalc.time_design(design, library, ports, ports.wires, stress)
    start, steps = path_steps(aged)
    levels = sensitising_levels(design, library, start, steps)
    nets = [step.net for step in steps]
    window = 3.0 * aged.worst[-1].arrival + 1.0
    loads = {port: ports.loads[port] for port in design.outputs}
    simulated_fresh = pathsim.simulate(design, ports.wires, loads, start, levels, nets, ports.slews[start], {},
                                       folder, f"{design.name}_fresh", window)
    simulated_aged = pathsim.simulate(design, ports.wires, loads, start, levels, nets, ports.slews[start],
                                      aged.shifts, folder, f"{design.name}_{stress.label}", window)
    edges = []
    for start_edge in dcalc.EDGES:
        calculated_fresh, end_edge = path_delay(fresh, steps, start_edge)
        calculated_aged, _ = path_delay(aged, steps, start_edge)
        edges.append(EdgeResult(start_edge, end_edge, calculated_fresh, calculated_aged,
                                getattr(simulated_fresh, start_edge)[nets[-1]],
                                getattr(simulated_aged, start_edge)[nets[-1]]))
    return GateResult(start, nets, levels, stress.label, edges)


def record(result: GateResult) -> dict:
    """The gate's figures in ps, as the report and build/dcalc keep them."""
    return {
        "stress": result.stress,
        "start": result.start,
        "nets": result.nets,
        "levels": result.levels,
        "passed": result.passed,
        "edges": [{
            "start_edge": edge.start_edge,
            "end_edge": edge.end_edge,
            "calculator_fresh_ps": round(edge.calculator_fresh * 1e3, 3),
            "calculator_aged_ps": round(edge.calculator_aged * 1e3, 3),
            "simulated_fresh_ps": round(edge.simulated_fresh * 1e3, 3),
            "simulated_aged_ps": round(edge.simulated_aged * 1e3, 3),
            "delay_share": round(edge.delay_share, 4),
            "fresh_share": round(edge.fresh_share, 4),
            "change_share": round(edge.change_share, 4),
        } for edge in result.edges],
    }
