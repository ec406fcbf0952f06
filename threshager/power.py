"""Supply energy per edge, internal and hidden power, and the leakage they are corrected by."""

from __future__ import annotations

from . import logic, stress
from .stress import OperatingPoints
from .transient import Setup, Stimulus, simulate


def library_energy(setup: Setup) -> float:
    """Joules in one library energy unit (pF V^2 = pJ)."""
    return setup.header.cap_unit_f * setup.header.voltage_unit_v**2


def energy(setup: Setup, values: dict[str, float], edge: int) -> float:
    """Energy drawn from the supplies over one window, in library units."""
    joules = 0.0
    for port, volts in setup.supplies():
        if volts:
            joules += -volts * values[f"e{edge}_{port.lower()}"]
    return joules / library_energy(setup)


def operating_points(setup: Setup) -> OperatingPoints:
    """DC operating points of the setup's netlist over every input vector, run in its pool."""
    points = setup.executor.submit(
        stress.operating_points, setup.netlist, setup.netlist_path, setup.cell, setup.kit, setup.header, setup.folder,
    ).result()
    setup.runs += 1
    return points


def ordered(setup: Setup, vector: dict[str, int]) -> dict[str, int]:
    return {pin: vector[pin] for pin in setup.cell.inputs}


def leakage_w(setup: Setup, points: OperatingPoints, vector: dict[str, int]) -> float:
    return points.leakage_w[points.vectors.index(ordered(setup, vector))]


def leakage_by_case(setup: Setup, cases, points: OperatingPoints) -> dict[tuple, float]:
    """Leakage in watts of each arc's side state with the pin low and high."""
    found = {}
    for arc, side, _ in cases:
        for level in (0, 1):
            found[(arc.pin, side, level)] = leakage_w(setup, points, {**dict(side), arc.pin: level})
    return found


def internal_energy(setup: Setup, values: dict[str, float], edge: int, output_rises: bool, load: float,
                    leakage: float) -> float:
    """Supply energy of one edge less the load's share (rising output) and the leakage over the window."""
    found = energy(setup, values, edge)
    if output_rises:
        found -= load * setup.vdd**2 * setup.header.cap_unit_f / library_energy(setup)
    return found - leakage * setup.seconds(values["half"]) / library_energy(setup)


def quiet_stimuli(setup: Setup, slews: list[float], load: float) -> list[Stimulus]:
    """An edge on each input in every state where no output follows it, across the slew axis."""
    found = []
    for pin in setup.cell.inputs:
        for function in setup.cell.functions.values():
            for state in logic.quiet_states(function, pin, list(setup.cell.inputs)):
                for slew in slews:
                    found.append(Stimulus(pin, None, state.levels, slew, load, setup.ramp_length(slew) + 0.5, None))
    return found


def run_quiet(setup: Setup, slews: list[float], load: float) -> tuple[list[Stimulus], dict]:
    stimuli = quiet_stimuli(setup, slews, load)
    return stimuli, (simulate(setup, stimuli, "quiet") if stimuli else {})


def hidden_power(setup: Setup, pin: str, stimuli: list[Stimulus], quiet: dict, slews: list[float],
                 points: OperatingPoints) -> list[dict]:
    """Rows of rise and fall energy against input slew for each quiet state of a pin."""
    rows = []
    for side in sorted({stimulus.side for stimulus in stimuli if stimulus.pin == pin}):
        rise_row, fall_row = [], []
        for stimulus in [s for s in stimuli if s.pin == pin and s.side == side]:
            values = quiet[stimulus.tag()]
            high = leakage_w(setup, points, {**dict(side), pin: 1})
            low = leakage_w(setup, points, {**dict(side), pin: 0})
            rise_row.append(internal_energy(setup, values, 1, False, 0.0, high))
            fall_row.append(internal_energy(setup, values, 2, False, 0.0, low))
        rows.append({"when": logic.SideState(side).when(), "rise_power": rise_row, "fall_power": fall_row,
                     "slews": slews})
    return rows


def leakage_rows(setup: Setup, points: OperatingPoints) -> list[tuple[str, float]]:
    return [(logic.when_text(vector), watts / setup.header.leakage_unit_w)
            for vector, watts in zip(points.vectors, points.leakage_w)]
