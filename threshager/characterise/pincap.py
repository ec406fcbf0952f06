"""Input pin capacitance from the charge the driving source delivers over a full swing."""

from __future__ import annotations

from ..spice.transient import CharacterisationError, Setup, Stimulus, case_stimulus

SLEW_INDEX = 3
LOAD_INDEX = 3


def from_charge(setup: Setup, values: dict[str, float]) -> tuple[float, float]:
    """Rise and fall capacitance in library units from the input charge of both edges."""
    rise = -values["q1"] / setup.vdd / setup.header.cap_unit_f
    fall = values["q2"] / setup.vdd / setup.header.cap_unit_f
    return rise, fall


def capacitance(setup: Setup, pin: str, cases, results: dict, quiet_stimuli: list[Stimulus], quiet: dict,
                slews: list[float], loads: list[float]) -> tuple[float, float]:
    """Mean over the pin's arc states at one grid point, or its first quiet edge where it drives no arc."""
    slew = slews[min(SLEW_INDEX, len(slews) - 1)]
    load = loads[min(LOAD_INDEX, len(loads) - 1)]
    charges = [from_charge(setup, results[case_stimulus(arc, side, rises, slew, load, 0).tag()])
               for arc, side, rises in cases if arc.pin == pin]
    if not charges:
        charges = [from_charge(setup, quiet[stimulus.tag()]) for stimulus in quiet_stimuli if stimulus.pin == pin][:1]
    if not charges:
        raise CharacterisationError(f"{setup.netlist.cell}: no transient of pin {pin} to take its capacitance from")
    return (sum(rise for rise, _ in charges) / len(charges), sum(fall for _, fall in charges) / len(charges))
