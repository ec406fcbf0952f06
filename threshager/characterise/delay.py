"""Delay, transition and internal energy of an arc at one point, taken from its slowest side state."""

from __future__ import annotations

import math

from ..kit import logic
from .power import internal_energy
from ..spice.transient import CharacterisationError, Setup, case_stimulus, edge_delay, transition


def worst_state(candidates: dict[tuple, float]) -> tuple:
    """The side state with the greatest delay; ties keep the first."""
    if not candidates:
        raise CharacterisationError("no side state to choose from")
    best = None
    for state, value in candidates.items():
        if not math.isfinite(value):
            raise CharacterisationError(f"delay {value} of state {state} is not a number")
        if best is None or value > candidates[best]:
            best = state
    return best


def edge_values(setup: Setup, arc: logic.Arc, states, values_of, slew: float, load: float, leakage) -> dict:
    """Worst-state delay, transition and internal energy of both output edges at one point."""
    per_edge: dict[str, dict[tuple, tuple]] = {"rise": {}, "fall": {}}
    for side, rises in states:
        stimulus = case_stimulus(arc, side, rises, slew, load, 0)
        values = values_of(stimulus)
        for edge, output_rises in stimulus.output_edges():
            direction = "rise" if output_rises else "fall"
            pin_level = 1 if edge == 1 else 0
            per_edge[direction][side] = (
                edge_delay(setup, values, edge),
                transition(setup, values, edge),
                internal_energy(setup, values, edge, output_rises, load, leakage[(arc.pin, side, pin_level)]),
            )
    found = {}
    for direction, candidates in per_edge.items():
        if not candidates:
            raise CharacterisationError(f"{arc.pin} to {arc.output} never has an output {direction}")
        side = worst_state({state: item[0] for state, item in candidates.items()})
        found[f"cell_{direction}"], found[f"{direction}_transition"], found[f"{direction}_power"] = candidates[side]
        found[f"{direction}_state"] = logic.SideState(side).when()
    return found
