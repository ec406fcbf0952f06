"""Cells of the library: function from cells.toml, ports and rails from the netlist."""

from __future__ import annotations

import tomllib
from dataclasses import dataclass
from importlib import resources

from . import logic
from .latch import Latch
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
    latch: Latch | None = None

    def arcs(self) -> list[logic.Arc]:
        found: list[logic.Arc] = []
        for output in self.outputs:
            if self.latch is not None and output == self.latch.output:
                found += self.latch.arcs(list(self.inputs))
            else:
                found += logic.arcs(self.functions[output], output, list(self.inputs))
        return found

    def states(self) -> list[dict[str, int]]:
        """Input vectors, and for a latch each with the output levels it can hold."""
        if self.latch is not None:
            return self.latch.states(list(self.inputs))
        return logic.vectors(list(self.inputs))

    def expected(self, output: str, state: dict[str, int]) -> int:
        """The level an output shows in a state."""
        if self.latch is not None and output == self.latch.output:
            return state[output]
        return self.functions[output](state)


LATCH_KEYS = {"state", "inverted", "data_in", "enable"}


def cells_table() -> dict[str, dict]:
    text = resources.files("threshager.kit").joinpath("cells.toml").read_text()
    return tomllib.loads(text)


def functions_table() -> dict[str, dict[str, str]]:
    return {name: dict(entry["function"]) for name, entry in cells_table().items()}


def read_latch(cell: str, entry: dict, functions: dict[str, logic.Function]) -> Latch | None:
    """The latch group of a cells.toml entry, with the output whose function is its state."""
    if "latch" not in entry:
        return None
    group = entry["latch"]
    if set(group) != LATCH_KEYS:
        raise CellError(f"{cell}: latch needs exactly {sorted(LATCH_KEYS)}, has {sorted(group)}")
    shown = [pin for pin, function in functions.items() if function.text == group["state"]]
    if len(shown) != 1:
        raise CellError(f"{cell}: {len(shown)} outputs show the latch state {group['state']}, one must")
    try:
        return Latch(group["state"], group["inverted"], logic.parse(group["data_in"]), logic.parse(group["enable"]),
                     shown[0])
    except logic.FunctionError as error:
        raise CellError(f"{cell}: latch {error}") from error


def describe(netlist: Netlist) -> Cell:
    table = cells_table()
    if netlist.cell not in table:
        raise CellError(f"{netlist.cell} has no function in cells.toml")
    entry = table[netlist.cell]
    functions = {pin: logic.parse(text) for pin, text in entry["function"].items()}
    latch = read_latch(netlist.cell, entry, functions)
    outputs = tuple(pin for pin in netlist.ports if pin in functions)
    if set(outputs) != set(functions):
        missing = sorted(set(functions) - set(outputs))
        raise CellError(f"{netlist.cell}: outputs {missing} are not ports of the netlist")
    supplies = tuple(pin for pin in netlist.ports if pin in PG_TYPES)
    inputs = tuple(pin for pin in netlist.ports if pin not in outputs and pin not in PG_TYPES)
    used = [function for output, function in functions.items() if latch is None or output != latch.output]
    if latch is not None:
        used += [latch.data_in, latch.enable]
    for function in used:
        unknown = set(function.inputs) - set(inputs)
        if unknown:
            raise CellError(f"{netlist.cell}: function {function.text} names {sorted(unknown)}, which are not inputs")
    unused = set(inputs) - {name for function in used for name in function.inputs}
    if unused:
        raise CellError(f"{netlist.cell}: inputs {sorted(unused)} appear in no function")
    return Cell(netlist.cell, inputs, outputs, supplies, functions, latch)


@dataclass(frozen=True)
class Isolation:
    enable: str
    data: tuple[str, ...]


def isolation(cell: Cell) -> Isolation | None:
    """The enable and data pins of an isolation cell, or None for any other cell.

    A latch isolates by holding: its enable and data_in are the pins. Otherwise exactly
    one pin must clamp every output at one of its levels and, at the other, leave each
    output equal to the one remaining pin.
    """
    if cell.latch is not None:
        return Isolation(single_pin(cell, cell.latch.enable), (single_pin(cell, cell.latch.data_in),))
    found = []
    for pin in cell.inputs:
        others = [name for name in cell.inputs if name != pin]
        if not others:
            continue
        for clamp in (0, 1):
            vectors = logic.vectors(others)
            clamped = all(len({cell.functions[output]({**vector, pin: clamp}) for vector in vectors}) == 1
                          for output in cell.outputs)
            passed = [name for name in others
                      if all(cell.functions[output]({**vector, pin: 1 - clamp}) == vector[name]
                             for output in cell.outputs for vector in vectors)]
            if clamped and passed == others:
                found.append(Isolation(pin, tuple(passed)))
    return found[0] if len(found) == 1 else None


def single_pin(cell: Cell, function: logic.Function) -> str:
    """The pin of a latch's enable or data_in, which here must be a single pin."""
    if len(function.inputs) != 1:
        raise CellError(f"{cell.name}: latch function {function.text} is not a single pin")
    return function.inputs[0]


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
