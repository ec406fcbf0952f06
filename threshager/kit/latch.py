"""A latch cell's states, arcs and storage nodes, from its Liberty latch group and its netlist."""

from __future__ import annotations

from dataclasses import dataclass

from . import logic
from .netlist import Netlist

RAILS = ("VPWR", "VGND", "KAPWR", "VPB", "VNB")

# a storage net must sit within this share of the swing of a rail in the transparent operating point
RAIL_SHARE = 0.1


class LatchError(ValueError):
    pass


@dataclass(frozen=True)
class Latch:
    """Liberty's latch (state, inverted) group with its data_in and enable, and the output that shows the state."""

    state: str
    inverted: str
    data_in: logic.Function
    enable: logic.Function
    output: str

    def next_level(self, vector: dict[str, int], stored: int) -> int:
        return self.data_in(vector) if self.enable(vector) else stored

    def opens_on_rise(self, pin: str, side: dict[str, int]) -> bool:
        return not self.enable({**side, pin: 0}) and bool(self.enable({**side, pin: 1}))

    def states(self, inputs: list[str]) -> list[dict[str, int]]:
        """Every input vector with the output level it can hold: one while transparent, both while holding."""
        found = []
        for vector in logic.vectors(inputs):
            levels = [self.data_in(vector)] if self.enable(vector) else [0, 1]
            found += [{**vector, self.output: level} for level in levels]
        return found

    def levels(self, pin: str, side: dict[str, int], stored: int) -> tuple[int, int, int]:
        """Output level at the start, after the pin rises and after it falls again."""
        start = self.next_level({**side, pin: 0}, stored)
        high = self.next_level({**side, pin: 1}, start)
        return start, high, self.next_level({**side, pin: 0}, high)

    def arcs(self, inputs: list[str]) -> list[logic.Arc]:
        """The transparent data arcs and the enable's opening arc, with their side states."""
        found: list[logic.Arc] = []
        for pin in inputs:
            others = [name for name in inputs if name != pin]
            if any(self.enable({**side, pin: 0}) and not self.enable({**side, pin: 1})
                   for side in logic.vectors(others)):
                raise LatchError(f"the latch opens on a falling edge of {pin}, which no arc here describes")
            through: list[logic.SideState] = []
            opening: list[logic.SideState] = []
            senses: set[str] = set()
            for side in logic.vectors(others):
                seen = set()
                for stored in (0, 1):
                    start, high, end = self.levels(pin, side, stored)
                    if start == high == end or (start, high, end) in seen:
                        continue
                    seen.add((start, high, end))
                    state = logic.SideState(tuple(sorted(side.items())))
                    if start != high and high != end:
                        through.append(state)
                        senses.add("positive_unate" if high > start else "negative_unate")
                    elif start != high and self.opens_on_rise(pin, side):
                        opening.append(state)
                    else:
                        raise LatchError(f"{pin} at {state.when() or 'no side state'} moves the latch output "
                                         f"{start} {high} {end}, which no arc here describes")
            if through and opening:
                raise LatchError(f"{pin} is both a data and an enable pin of the latch")
            if through:
                sense = senses.pop() if len(senses) == 1 else "non_unate"
                found.append(logic.Arc(pin, self.output, sense, tuple(through)))
            if opening:
                found.append(logic.Arc(pin, self.output, "non_unate", tuple(opening), "rising_edge"))
        return found

    def quiet(self, pin: str, inputs: list[str]) -> list[tuple[logic.SideState, int | None]]:
        """Side states and stored levels in which the pin switches and the output does not."""
        others = [name for name in inputs if name != pin]
        found = []
        for side in logic.vectors(others):
            holding = not self.enable({**side, pin: 0})
            for stored in ((0, 1) if holding else (None,)):
                start, high, end = self.levels(pin, side, 0 if stored is None else stored)
                if start == high == end:
                    found.append((logic.SideState(tuple(sorted(side.items()))), stored))
        return found


def storage_nets(netlist: Netlist) -> list[str]:
    """Gate nets on a feedback loop: the nodes a .nodeset must set to hold a state.

    A net influences the channel nets of each device it gates, and channel nets
    influence each other through the device. A gate net that reaches itself stores state.
    """
    rails = set(RAILS)
    gated: dict[str, set[str]] = {}
    edges: dict[str, set[str]] = {}
    for device in netlist.devices:
        channel = [net for net in (device.drain, device.source) if net not in rails]
        gated.setdefault(device.gate, set()).update(channel)
        edges.setdefault(device.gate, set()).update(channel)
        for net in channel:
            edges.setdefault(net, set()).update(other for other in channel if other != net)

    # a loop must pass through a gate, so the search starts from the channels a net gates
    found = sorted(net for net, channels in gated.items()
                   if net not in rails and net not in netlist.ports and net in _reachable(edges, channels))
    if not found:
        raise LatchError(f"{netlist.cell}: no feedback loop through a gate, so no node can hold a state")
    return found


def _reachable(edges: dict[str, set[str]], start: set[str]) -> set[str]:
    seen = set(start)
    frontier = list(start)
    while frontier:
        for other in edges.get(frontier.pop(), set()):
            if other not in seen:
                seen.add(other)
                frontier.append(other)
    return seen


def storage_levels(nets: list[str], voltages: dict[str, float], vdd: float, where: str) -> dict[str, float]:
    """Each storage net's rail in a transparent operating point, for the .nodeset of a held state."""
    found = {}
    for net in nets:
        volts = voltages[net]
        if abs(volts) <= RAIL_SHARE * vdd:
            found[net] = 0.0
        elif abs(volts - vdd) <= RAIL_SHARE * vdd:
            found[net] = vdd
        else:
            raise LatchError(f"{where}: storage net {net} sits at {volts:.3f} V, off both rails")
    return found
