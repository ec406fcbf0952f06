"""NLDM characterisation of one cell at one corner from ngspice transients."""

from __future__ import annotations

import time

from . import constraint, delay, maxcap, pincap, power, refine
from ..spice import transient
from ..kit.cells import PG_TYPES, feeding_rail, isolation, single_pin
from .celldata import ArcTables, CellData, OutputData, PinData, Refinement, TABLES
from ..spice.transient import Setup, Stimulus, arc_cases, case_stimulus, larger_estimate, simulate, window

SLEW_RANGE = (0.01, 1.5)
MIN_LOAD = 0.0005
AXIS_POINTS = 7
CONSTRAINT_POINTS = 3


def _stimuli(setup: Setup, cases, points, estimates) -> list[Stimulus]:
    found = []
    for arc, side, rises in cases:
        estimate = larger_estimate(*[value for (pin, output, state, _), value in estimates.items()
                                     if (pin, output, state) == (arc.pin, arc.output, side)])
        for slew, load in points:
            found.append(case_stimulus(arc, side, rises, slew, load, window(setup, slew, load, estimate)))
    return found


def unmet_tables(arc_worst: dict[tuple[str, str], dict[str, float]]) -> list[dict]:
    """Tables still over half the bound between grid points, worst first."""
    found = [{"arc": f"{pin} to {output}", "table": table, "share": share}
             for (pin, output), tables in arc_worst.items()
             for table, share in tables.items() if share > 0.5]
    return sorted(found, key=lambda item: -item["share"])


def latch_constraints(setup: Setup, nodesets: dict[int, dict[str, float]]) -> list:
    """Setup, hold and pulse width of a latch at the constraint load, none for any other cell."""
    latch = setup.cell.latch
    if latch is None:
        return []
    return constraint.latch_constraints(
        setup, single_pin(setup.cell, latch.data_in), single_pin(setup.cell, latch.enable), latch.output,
        constraint.OUTPUT_LOAD, refine.log_axis(*SLEW_RANGE, CONSTRAINT_POINTS),
        {level: dict(nodes) for level, nodes in transient.deck_nodesets(nodesets).items()},
    )


def characterise(setup: Setup, area: float) -> CellData:
    started = time.monotonic()
    points = power.operating_points(setup)
    setup.nodesets = points.nodesets
    cases = arc_cases(setup)
    leakage = power.leakage_by_case(setup, cases, points)

    max_cap, estimates = maxcap.max_capacitance(setup)
    slews = refine.log_axis(*SLEW_RANGE, AXIS_POINTS)
    loads = refine.log_axis(MIN_LOAD, max_cap, AXIS_POINTS)
    results: dict[tuple, dict[str, float]] = {}

    def run(grid_points, stage):
        wanted = [s for s in _stimuli(setup, cases, grid_points, estimates) if s.tag() not in results]
        if wanted:
            results.update(simulate(setup, wanted, stage))

    def values_at(arc):
        states = [(side, rises) for other, side, rises in cases if other == arc]
        return lambda slew, load: delay.edge_values(setup, arc, states, lambda s: results[s.tag()], slew, load, leakage)

    # grid, then midpoints of every interval, splitting intervals that miss half the bound
    run([(s, c) for s in slews for c in loads], "grid")
    arc_worst: dict[tuple[str, str], dict[str, float]] = {}
    rounds = 0
    met = False
    for round_index in range(refine.ROUNDS + 1):
        middles = ([(m, c) for m in refine.midpoints(slews) for c in loads]
                   + [(s, m) for s in slews for m in refine.midpoints(loads)])
        run(middles, f"mid{round_index}")
        split_slews: set[int] = set()
        split_loads: set[int] = set()
        arc_worst = {}
        for arc in setup.cell.arcs():
            at = values_at(arc)
            slew_splits, load_splits, arc_worst[(arc.pin, arc.output)] = refine.refine_axes(slews, loads, at, at)
            split_slews.update(slew_splits)
            split_loads.update(load_splits)
        if not split_slews and not split_loads:
            met = True
            break
        if round_index == refine.ROUNDS:
            break
        rounds += 1
        slews = sorted(set(slews) | {refine.midpoints(slews)[i] for i in split_slews})
        loads = sorted(set(loads) | {refine.midpoints(loads)[j] for j in split_loads})
        run([(s, c) for s in slews for c in loads], f"grid{round_index + 1}")

    arcs_out = []
    for arc in setup.cell.arcs():
        at = values_at(arc)
        grid = [[at(slew, load) for load in loads] for slew in slews]
        arcs_out.append(ArcTables(
            pin=arc.pin,
            output=arc.output,
            sense=arc.sense,
            slews=slews,
            loads=loads,
            tables={name: [[cell[name] for cell in row] for row in grid] for name in TABLES},
            power={name: [[cell[name] for cell in row] for row in grid] for name in ("rise_power", "fall_power")},
            worst_states={name: [[cell[f"{name}_state"] for cell in row] for row in grid] for name in ("rise", "fall")},
            between_points_worst=arc_worst[(arc.pin, arc.output)],
            timing_type=arc.timing_type,
        ))

    # input pins: capacitance from the arcs' input charge, hidden power from quiet edges
    quiet_stimuli, quiet = power.run_quiet(setup, slews, loads[0])
    rails = [port for port in setup.cell.supplies if PG_TYPES[port] in ("primary_power", "backup_power")]
    isolated = isolation(setup.cell)
    latch = setup.cell.latch
    inputs = []
    for pin in setup.cell.inputs:
        rise, fall = pincap.capacitance(setup, pin, cases, results, quiet_stimuli, quiet, slews, loads)
        role = None
        if isolated is not None:
            role = "enable" if pin == isolated.enable else "data" if pin in isolated.data else None
        inputs.append(PinData(pin, feeding_rail(setup.netlist, pin, rails), rise, fall,
                              power.hidden_power(setup, pin, quiet_stimuli, quiet, slews, points),
                              clock=latch is not None and pin in latch.enable.inputs, isolation=role))
    outputs = [
        OutputData(pin, feeding_rail(setup.netlist, pin, rails), setup.cell.functions[pin].text, max_cap)
        for pin in setup.cell.outputs
    ]
    constraints = latch_constraints(setup, points.nodesets)
    worst = {name: max(tables[name] for tables in arc_worst.values()) for name in TABLES}
    return CellData(
        cell=setup.netlist.cell,
        corner=setup.corner,
        netlist=str(setup.netlist_path),
        area=area,
        slews=slews,
        loads=loads,
        supplies=[(port, PG_TYPES[port], port) for port in setup.cell.supplies],
        inputs=inputs,
        outputs=outputs,
        arcs=arcs_out,
        leakage=power.leakage_rows(setup, points),
        between_points_worst=worst,
        runs=setup.runs,
        transients=setup.transients,
        seconds=round(time.monotonic() - started, 1),
        refinement=Refinement(rounds, met, [] if met else unmet_tables(arc_worst)),
        grown_windows=setup.grown_windows,
        latch=None if latch is None else {"state": latch.state, "inverted": latch.inverted,
                                          "data_in": latch.data_in.text, "enable": latch.enable.text},
        constraints=constraints,
    )
