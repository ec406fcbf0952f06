"""Stress duty of each transistor from the cell's DC operating points."""

from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

from ..kit import latch as latch_module, logic, modelheader
from ..spice import spice
from ..kit.cells import Cell
from ..kit.kit import Header, Kit
from ..kit.netlist import Device, Netlist

# ngspice's default gmin of 1e-12 S adds about 1.8 pA a node at 1.8 V, more than most of these cells leak
LEAKAGE_GMIN = 1e-15


class StressError(ValueError):
    pass


@dataclass
class OperatingPoints:
    """Node voltages and leakage in every state; a latch's states carry the output level held."""

    cell: str
    vdd: float
    vectors: list[dict[str, int]]
    voltages: list[dict[str, float]]
    leakage_w: list[float]
    nodesets: dict[int, dict[str, float]] = field(default_factory=dict)

    def index(self, state: dict[str, int]) -> int:
        keys = set(self.vectors[0]) if self.vectors else set()
        wanted = {pin: level for pin, level in state.items() if pin in keys}
        if set(wanted) != keys or wanted not in self.vectors:
            raise StressError(f"{self.cell}: no operating point for {logic.when_text(state)}")
        return self.vectors.index(wanted)


def node_name(net: str, ports: list[str]) -> str:
    return net.lower() if net in ports else f"xdut.{net.lower()}"


def deck(netlist: Netlist, netlist_path: Path, cell: Cell, kit: Kit, header: Header,
         vectors: list[dict[str, int]], nodeset: dict[str, float] | None = None) -> tuple[str, list[str]]:
    nets = sorted(netlist.nets())
    supplies = [(port, header.voltage_map[port]) for port in cell.supplies]
    text = spice.render(
        "op_vectors.sp.j2",
        cell=netlist.cell,
        model_header=modelheader.header(kit),
        netlist=netlist_path.resolve(),
        temp=header.temperature,
        gmin=spice.number(LEAKAGE_GMIN),
        supplies=supplies,
        inputs=cell.inputs,
        ports=netlist.ports,
        nets=[{"node": node_name(net, netlist.ports)} for net in nets],
        nodeset=[(node_name(net, netlist.ports), spice.number(volts)) for net, volts in (nodeset or {}).items()],
        vectors=[
            {"label": f"v{index}", "levels": [(pin, header.vdd if vector[pin] else 0.0) for pin in cell.inputs]}
            for index, vector in enumerate(vectors)
        ],
    )
    return text, nets


def _run(netlist: Netlist, netlist_path: Path, cell: Cell, kit: Kit, header: Header, folder: Path,
         vectors: list[dict[str, int]], name: str,
         nodeset: dict[str, float] | None = None) -> tuple[list[dict[str, float]], list[float]]:
    text, nets = deck(netlist, netlist_path, cell, kit, header, vectors, nodeset)
    names = [f"n{index}" for index in range(1, len(nets) + 1)]
    currents = [f"i{index}" for index in range(1, len(cell.supplies) + 1)]
    job = spice.Job(name, text, {f"v{i}": names + currents for i in range(len(vectors))})
    try:
        result = spice.run_job(job, folder)
    except spice.SpiceError as error:
        raise StressError(
            f"{netlist.cell}: no operating point at gmin {LEAKAGE_GMIN:g} S for every vector: {error}"
        ) from error
    voltages = []
    leakage = []
    for index in range(len(vectors)):
        values = result.points[f"v{index}"].values
        voltages.append({net: values[name] for net, name in zip(nets, names)})
        leakage.append(sum(-header.voltage_map[port] * values[name] for port, name in zip(cell.supplies, currents)))
    return voltages, leakage


def operating_points(netlist: Netlist, netlist_path: Path, cell: Cell, kit: Kit, header: Header,
                     folder: Path) -> OperatingPoints:
    """Every state's operating point; a latch's held states are forced by .nodeset and checked (DR3)."""
    states = cell.states()
    if cell.latch is None:
        voltages, leakage = _run(netlist, netlist_path, cell, kit, header, folder, states, f"op_{netlist.cell}")
        points = OperatingPoints(netlist.cell, header.vdd, states, voltages, leakage)
        check_function(points, cell)
        return points

    # transparent states first: they set the storage nets' levels for each held level
    latch = cell.latch
    storage = latch_module.storage_nets(netlist)
    transparent = [state for state in states if latch.enable(state)]
    voltages, leakage = _run(netlist, netlist_path, cell, kit, header, folder, transparent, f"op_{netlist.cell}_open")
    found = dict(zip(map(_key, transparent), zip(voltages, leakage)))
    nodesets: dict[int, dict[str, float]] = {}
    for level in (0, 1):
        source = [index for index, state in enumerate(transparent) if state[latch.output] == level]
        if not source:
            raise StressError(f"{netlist.cell}: no transparent state shows {latch.output} = {level}")
        nodesets[level] = latch_module.storage_levels(
            storage, voltages[source[0]], header.vdd, f"{netlist.cell} at {logic.when_text(transparent[source[0]])}")
        held = [state for state in states if not latch.enable(state) and state[latch.output] == level]
        if held:
            more = _run(netlist, netlist_path, cell, kit, header, folder, held, f"op_{netlist.cell}_held{level}",
                        nodesets[level])
            found.update(zip(map(_key, held), zip(*more)))
    points = OperatingPoints(netlist.cell, header.vdd, states, [found[_key(state)][0] for state in states],
                             [found[_key(state)][1] for state in states], nodesets)
    check_function(points, cell)
    return points


def _key(state: dict[str, int]) -> tuple:
    return tuple(sorted(state.items()))


def check_function(points: OperatingPoints, cell: Cell) -> None:
    """Each output settles within 10% of the rail its function gives, or of the level a latch holds."""
    margin = 0.1 * points.vdd
    for state, voltages in zip(points.vectors, points.voltages):
        for output in cell.outputs:
            expected = cell.expected(output, state) * points.vdd
            if abs(voltages[output] - expected) > margin:
                what = (f"the held state {output} = {state[output]}" if cell.latch and output == cell.latch.output
                        else f"function {cell.functions[output].text}")
                raise StressError(
                    f"{points.cell}: {output} = {voltages[output]:.3f} V at {logic.when_text(state)}, "
                    f"{what} gives {expected:.2f} V"
                )


def is_stressed(device: Device, voltages: dict[str, float], vdd: float) -> bool:
    """Gate-to-source bias beyond half the supply, with the source the channel end nearer the device's rail."""
    gate = voltages[device.gate]
    ends = (voltages[device.drain], voltages[device.source])
    if not all(math.isfinite(value) for value in (gate, *ends)):
        raise StressError(f"{device.name}: node voltage not a number (gate {gate}, ends {ends[0]} and {ends[1]})")
    if device.kind == "nmos":
        return gate - min(ends) > vdd / 2
    return max(ends) - gate > vdd / 2


def vector_probability(vector: dict[str, int], duties: dict[str, float]) -> float:
    """Probability of an input vector for independent inputs of the given duties."""
    probability = 1.0
    for pin, level in vector.items():
        if pin not in duties:
            raise StressError(f"no input duty for {pin}; duties are given for {sorted(duties)}")
        duty = duties[pin]
        probability *= duty if level else 1.0 - duty
    return probability


def state_probability(latch: latch_module.Latch, state: dict[str, int], duties: dict[str, float]) -> float:
    """Probability of a latch state, its inputs and the level held, for independent inputs of the given duties.

    While holding, the stored level is the data sampled at the last closing edge,
    which for independent inputs is high with the data function's own probability.
    """
    vector = {pin: level for pin, level in state.items() if pin != latch.output}
    probability = vector_probability(vector, duties)
    if latch.enable(vector):
        return probability if state[latch.output] == latch.data_in(vector) else 0.0
    high = sum(vector_probability(other, duties) for other in logic.vectors(list(duties)) if latch.data_in(other))
    return probability * (high if state[latch.output] else 1.0 - high)


def device_duties(netlist: Netlist, points: OperatingPoints, input_duties: dict[str, float],
                  cell: Cell | None = None) -> dict[str, float]:
    """Device stress duty DF of every transistor for independent inputs of the given input duties."""
    latch = cell.latch if cell is not None else None
    pins = set(points.vectors[0]) if points.vectors else set()
    if latch is not None:
        pins.discard(latch.output)
    if set(input_duties) != pins:
        raise StressError(f"{netlist.cell}: input duties given for {sorted(input_duties)}, inputs are {sorted(pins)}")
    for pin, duty in input_duties.items():
        if not 0.0 <= duty <= 1.0:
            raise StressError(f"{netlist.cell}: input duty {duty} of {pin} lies outside 0 to 1")
    duties = {device.name: 0.0 for device in netlist.devices}
    for vector, voltages in zip(points.vectors, points.voltages):
        weight = (state_probability(latch, vector, input_duties) if latch is not None
                  else vector_probability(vector, input_duties))
        for device in netlist.devices:
            if is_stressed(device, voltages, points.vdd):
                duties[device.name] += weight
    return {name: min(1.0, max(0.0, duty)) for name, duty in duties.items()}
