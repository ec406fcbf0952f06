"""max_capacitance: the load at which the slowest output edge reaches the header's default_max_transition."""

from __future__ import annotations

from ..spice.transient import (CharacterisationError, Estimate, Setup, arc_cases, case_stimulus, larger_estimate,
                               simulate, transition, window)

RUNS = 4
TOLERANCE = 0.005
SWEEP = (0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6)
# a strong driver that has not reached the target by the last load gets the load doubled, this many times at most
DOUBLINGS = 3
SLEW = 1.5


def crossing(points: list[tuple[float, float]], target: float) -> float | None:
    """Load where the transition first reaches the target, by linear interpolation between points."""
    points = sorted(points)
    for (load0, slew0), (load1, slew1) in zip(points, points[1:]):
        if slew0 <= target <= slew1 and slew1 != slew0:
            return load0 + (target - slew0) * (load1 - load0) / (slew1 - slew0)
    return None


def smallest(crossings: list[tuple]) -> tuple:
    """The case whose load, its first entry, is least; ties keep the first."""
    if not crossings:
        raise CharacterisationError("no arc reaches the maximum transition")
    found = crossings[0]
    for item in crossings[1:]:
        if item[0] < found[0]:
            found = item
    return found


def converged(found: float, target: float) -> bool:
    """A transition within 0.5% of the target ends the search."""
    return abs(found - target) <= TOLERANCE * target


def within_target(worst: float, target: float) -> bool:
    """Every other edge may exceed the target by at most the same 0.5%."""
    return worst <= target * (1 + TOLERANCE)


def max_capacitance(setup: Setup) -> tuple[float, dict[tuple, Estimate]]:
    """max_capacitance and, per arc, state and edge, an estimate of the transition for window sizes."""
    target = setup.header.default_max_transition
    cases = arc_cases(setup)
    loads = list(SWEEP)

    def sweep(at: list[float], stage: str) -> dict:
        return simulate(setup, [case_stimulus(arc, side, rises, SLEW, load, window(setup, SLEW, load, None))
                                for arc, side, rises in cases for load in at], stage)

    def least_transition(load: float) -> float:
        return min(transition(setup, results[case_stimulus(arc, side, rises, SLEW, load, 0).tag()], edge)
                   for arc, side, rises in cases
                   for edge, _ in case_stimulus(arc, side, rises, SLEW, 0, 0).output_edges())

    results = sweep(loads, "maxcap")
    for doubling in range(DOUBLINGS):
        # every edge must reach the target somewhere on the sweep
        if least_transition(loads[-1]) >= target:
            break
        loads.append(2 * loads[-1])
        results.update(sweep(loads[-1:], f"maxcap_double{doubling}"))
    estimates: dict[tuple, Estimate] = {}
    crossings = []
    for arc, side, rises in cases:
        for edge, _ in case_stimulus(arc, side, rises, SLEW, 0, 0).output_edges():
            points = [(load, transition(setup, results[case_stimulus(arc, side, rises, SLEW, load, 0).tag()], edge))
                      for load in loads]
            (load0, slew0), (load1, slew1) = points[-2], points[-1]
            slope = (slew1 - slew0) / (load1 - load0)
            estimates[(arc.pin, arc.output, side, edge)] = Estimate(slew1 - slope * load1, slope)
            found = crossing(points, target)
            if found is None:
                raise CharacterisationError(
                    f"{setup.netlist.cell}: {arc.pin} to {arc.output} edge {edge} does not reach "
                    f"{target} ns within {loads[-1]} pF"
                )
            crossings.append((found, arc, side, rises, edge, points))
    load, arc, side, rises, edge, points = smallest(crossings)
    for run in range(RUNS):
        stimulus = case_stimulus(arc, side, rises, SLEW, load,
                                 window(setup, SLEW, load, estimates[(arc.pin, arc.output, side, edge)]))
        found = transition(setup, simulate(setup, [stimulus], f"maxcap{run}")[stimulus.tag()], edge)
        if converged(found, target):
            return _check_others(setup, load, cases, target, estimates), estimates
        points = sorted(points + [(load, found)])
        load = crossing(points, target)
    raise CharacterisationError(f"{setup.netlist.cell}: max_capacitance did not converge in {RUNS} runs")


def _check_others(setup: Setup, load: float, cases, target: float, estimates) -> float:
    stimuli = []
    for arc, side, rises in cases:
        # the window must fit the slower of the two edges, which may be the second
        edges = case_stimulus(arc, side, rises, SLEW, load, 0).output_edges()
        estimate = larger_estimate(*[estimates[(arc.pin, arc.output, side, edge)] for edge, _ in edges])
        stimuli.append(case_stimulus(arc, side, rises, SLEW, load, window(setup, SLEW, load, estimate)))
    results = simulate(setup, stimuli, "maxcap_all")
    worst = max(transition(setup, results[s.tag()], edge) for s in stimuli for edge, _ in s.output_edges())
    if not within_target(worst, target):
        raise CharacterisationError(f"{setup.netlist.cell}: at {load} pF an edge reaches {worst} ns")
    return float(f"{load:.5g}")
