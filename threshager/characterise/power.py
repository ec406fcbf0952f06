"""Supply energy per edge, internal and hidden power, and the leakage they are corrected by."""

from __future__ import annotations

from ..kit import logic
from ..shifts import stress
from ..shifts.stress import OperatingPoints
from ..spice.transient import Setup, Stimulus, case_stimulus, simulate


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
    """DC operating points of the setup's netlist over every input vector, run in its pool.

    A latch's nodesets come back in the points, for the caller to give to the setup and the constraints.
    """
    points = setup.executor.submit(
        stress.operating_points, setup.netlist, setup.netlist_path, setup.cell, setup.kit, setup.header, setup.folder,
    ).result()
    setup.runs += 1
    return points


def leakage_w(setup: Setup, points: OperatingPoints, state: dict[str, int]) -> float:
    return points.leakage_w[points.index(state)]


def state_after(setup: Setup, stimulus: Stimulus, level: int) -> dict[str, int]:
    """Inputs, and a latch's output level, after the stimulus's pin has risen (1) or fallen again (0)."""
    state = {**dict(stimulus.side), stimulus.pin: level}
    latch = setup.cell.latch
    if latch is not None:
        levels = stimulus.levels()
        if levels is None:
            raise ValueError(f"{stimulus.pin} stimulus of {setup.netlist.cell} leaves the latch level open")
        state[latch.output] = levels[1] if level else levels[2]
    return state


def leakage_by_case(setup: Setup, cases, points: OperatingPoints) -> dict[tuple, float]:
    """Leakage in watts of each arc's side state after the pin rises (1) and after it falls (0)."""
    found = {}
    for arc, side, rises in cases:
        stimulus = case_stimulus(arc, side, rises, 0.0, 0.0, 0.0)
        for level in (0, 1):
            found[(arc.pin, side, level)] = leakage_w(setup, points, state_after(setup, stimulus, level))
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
    inputs = list(setup.cell.inputs)
    for pin in inputs:
        if setup.cell.latch is not None:
            cases = setup.cell.latch.quiet(pin, inputs)
        else:
            cases = [(state, None) for function in setup.cell.functions.values()
                     for state in logic.quiet_states(function, pin, inputs)]
        for state, stored in cases:
            for slew in slews:
                found.append(Stimulus(pin, None, state.levels, slew, load, setup.ramp_length(slew) + 0.5, None,
                                      stored))
    return found


def run_quiet(setup: Setup, slews: list[float], load: float) -> tuple[list[Stimulus], dict]:
    stimuli = quiet_stimuli(setup, slews, load)
    return stimuli, (simulate(setup, stimuli, "quiet") if stimuli else {})


def hidden_power(setup: Setup, pin: str, stimuli: list[Stimulus], quiet: dict, slews: list[float],
                 points: OperatingPoints) -> list[dict]:
    """Rows of rise and fall energy against input slew for each quiet state of a pin."""
    rows = []
    cases = sorted({(stimulus.side, stimulus.stored) for stimulus in stimuli if stimulus.pin == pin},
                   key=lambda case: (case[0], -1 if case[1] is None else case[1]))
    latch = setup.cell.latch
    for side, stored in cases:
        rise_row, fall_row = [], []
        for stimulus in [s for s in stimuli if s.pin == pin and (s.side, s.stored) == (side, stored)]:
            values = quiet[stimulus.tag()]
            held = {} if stored is None else {latch.output: stored}
            high = leakage_w(setup, points, {**dict(side), pin: 1, **held})
            low = leakage_w(setup, points, {**dict(side), pin: 0, **held})
            rise_row.append(internal_energy(setup, values, 1, False, 0.0, high))
            fall_row.append(internal_energy(setup, values, 2, False, 0.0, low))
        when = logic.when_text({**dict(side), **held})
        rows.append({"when": when, "rise_power": rise_row, "fall_power": fall_row, "slews": slews})
    return rows


def leakage_rows(setup: Setup, points: OperatingPoints) -> list[tuple[str, float]]:
    return [(logic.when_text(vector), watts / setup.header.leakage_unit_w)
            for vector, watts in zip(points.vectors, points.leakage_w)]
