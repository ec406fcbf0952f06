"""Cells of the library: function from cells.toml, ports and rails from the netlist."""

from __future__ import annotations

import tomllib
from dataclasses import dataclass
from importlib import resources

from . import logic
from .netlist import Netlist

PG_TYPES = {
    "VPWR": "primary_power",
    "VGND": "primary_ground",
    "KAPWR": "backup_power",
    "VPB": "nwell",
    "VNB": "pwell",
}
BIAS_PINS = {"VPWR": "VPB", "VGND": "VNB"}


class CellError(ValueError):
    pass


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    supplies: tuple[str, ...]
    functions: dict[str, logic.Function]

    def arcs(self) -> list[logic.Arc]:
        found: list[logic.Arc] = []
        for output in self.outputs:
            found += logic.arcs(self.functions[output], output, list(self.inputs))
        return found


def functions_table() -> dict[str, dict[str, str]]:
    text = resources.files("threshager").joinpath("cells.toml").read_text()
    table = tomllib.loads(text)
    return {name: dict(entry["function"]) for name, entry in table.items()}


def describe(netlist: Netlist) -> Cell:
    table = functions_table()
    if netlist.cell not in table:
        raise CellError(f"{netlist.cell} has no function in cells.toml")
    functions = {pin: logic.parse(text) for pin, text in table[netlist.cell].items()}
    outputs = tuple(pin for pin in netlist.ports if pin in functions)
    if set(outputs) != set(functions):
        missing = sorted(set(functions) - set(outputs))
        raise CellError(f"{netlist.cell}: outputs {missing} are not ports of the netlist")
    supplies = tuple(pin for pin in netlist.ports if pin in PG_TYPES)
    inputs = tuple(pin for pin in netlist.ports if pin not in outputs and pin not in PG_TYPES)
    for output, function in functions.items():
        unknown = set(function.inputs) - set(inputs)
        if unknown:
            raise CellError(f"{netlist.cell}: function of {output} names {sorted(unknown)}, which are not inputs")
    unused = set(inputs) - {name for f in functions.values() for name in f.inputs}
    if unused:
        raise CellError(f"{netlist.cell}: inputs {sorted(unused)} appear in no function")
    return Cell(netlist.cell, inputs, outputs, supplies, functions)


def feeding_rail(netlist: Netlist, pin: str, rails: list[str]) -> str:
    """The power rail that the pull-up devices of a pin reach through PMOS channels.

    For an input the pull-ups are the PMOS devices it drives, for an output the
    PMOS devices on its net.
    """
    pmos = [device for device in netlist.devices if device.kind == "pmos"]
    if any(device.gate == pin for device in pmos):
        start = {net for device in pmos if device.gate == pin for net in (device.drain, device.source)}
    else:
        start = {pin}
    seen = set(start)
    frontier = list(start)
    reached: set[str] = set()
    while frontier:
        net = frontier.pop()
        if net in rails:
            reached.add(net)
            continue
        for device in pmos:
            if net in (device.drain, device.source):
                other = device.source if net == device.drain else device.drain
                if other not in seen:
                    seen.add(other)
                    frontier.append(other)
    if len(reached) != 1:
        raise CellError(f"{netlist.cell} pin {pin}: pull-up devices reach rails {sorted(reached) or 'none'}")
    return reached.pop()
