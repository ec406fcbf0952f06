"""Stress duty of each transistor from the cell's DC operating points."""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from . import logic, modelheader, spice
from .cells import Cell
from .kit import Header, Kit
from .netlist import Device, Netlist

# ngspice's default gmin of 1e-12 S adds about 1.8 pA a node at 1.8 V, more than most of these cells leak
LEAKAGE_GMIN = 1e-15


class StressError(ValueError):
    pass


@dataclass
class OperatingPoints:
    cell: str
    vdd: float
    vectors: list[dict[str, int]]
    voltages: list[dict[str, float]]
    leakage_w: list[float]


def node_name(net: str, ports: list[str]) -> str:
    return net.lower() if net in ports else f"xdut.{net.lower()}"


def deck(netlist: Netlist, netlist_path: Path, cell: Cell, kit: Kit, header: Header,
         vectors: list[dict[str, int]]) -> tuple[str, list[str]]:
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
        vectors=[
            {"label": f"v{index}", "levels": [(pin, header.vdd if level else 0.0) for pin, level in vector.items()]}
            for index, vector in enumerate(vectors)
        ],
    )
    return text, nets


def operating_points(netlist: Netlist, netlist_path: Path, cell: Cell, kit: Kit, header: Header,
                     folder: Path) -> OperatingPoints:
    vectors = logic.vectors(list(cell.inputs))
    text, nets = deck(netlist, netlist_path, cell, kit, header, vectors)
    names = [f"n{index}" for index in range(1, len(nets) + 1)]
    currents = [f"i{index}" for index in range(1, len(cell.supplies) + 1)]
    job = spice.Job(f"op_{netlist.cell}", text, {f"v{i}": names + currents for i in range(len(vectors))})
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
    points = OperatingPoints(netlist.cell, header.vdd, vectors, voltages, leakage)
    check_function(points, cell)
    return points


def check_function(points: OperatingPoints, cell: Cell) -> None:
    """Each output settles within 10% of the rail its function gives."""
    margin = 0.1 * points.vdd
    for vector, voltages in zip(points.vectors, points.voltages):
        for output, function in cell.functions.items():
            expected = function(vector) * points.vdd
            if abs(voltages[output] - expected) > margin:
                raise StressError(
                    f"{points.cell}: {output} = {voltages[output]:.3f} V at {logic.when_text(vector)}, "
                    f"function {function.text} gives {expected:.2f} V"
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
    probability = 1.0
    for pin, level in vector.items():
        duty = duties[pin]
        probability *= duty if level else 1.0 - duty
    return probability


def device_duties(netlist: Netlist, points: OperatingPoints, input_duties: dict[str, float]) -> dict[str, float]:
    """Device stress duty DF of every transistor for independent inputs of the given input duties."""
    pins = set(points.vectors[0]) if points.vectors else set()
    if set(input_duties) != pins:
        raise StressError(f"{netlist.cell}: input duties given for {sorted(input_duties)}, inputs are {sorted(pins)}")
    for pin, duty in input_duties.items():
        if not 0.0 <= duty <= 1.0:
            raise StressError(f"{netlist.cell}: input duty {duty} of {pin} lies outside 0 to 1")
    duties = {device.name: 0.0 for device in netlist.devices}
    for vector, voltages in zip(points.vectors, points.voltages):
        weight = vector_probability(vector, input_duties)
        for device in netlist.devices:
            if is_stressed(device, voltages, points.vdd):
                duties[device.name] += weight
    return {name: min(1.0, max(0.0, duty)) for name, duty in duties.items()}
