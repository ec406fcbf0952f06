"""Delays at a few points of every arc, run directly on the fresh netlist and on aged netlists of one stress."""

from __future__ import annotations

from concurrent.futures import Executor, ThreadPoolExecutor

from ..characterise import cellsetup, delay, power
from ..kit import cellset, kit as kit_module
from ..shifts import cornernets, corners
from ..spice.progress import Progress
from ..spice.transient import arc_cases, case_stimulus, simulate, window

# slew in ns and load in pF: a fast edge into a light load, the middle, a slow edge into a heavy load
POINTS = ((0.0231, 0.0015), (0.1225, 0.0145), (0.6507, 0.1372))


def corner_with(aged: str, statistic: str) -> str:
    """The corner of the same stress time and input duty under another statistic."""
    corner = corners.parse(aged)
    if not corner.aged:
        raise corners.CornerError(f"{aged} is not an aged corner")
    return corners.parse(f"{corner.base}_{corner.stress_time}_in{round(corner.input_duty * 100):02d}_{statistic}").name


def delays(cell: str, corner_name: str, points, executor: Executor, progress: Progress | None = None) -> dict:
    """Worst-state cell_rise and cell_fall in ns by (arc, table, slew, load), from one netlist at one corner."""
    if corners.parse(corner_name).aged:
        cornernets.landing_corner(cell, corner_name)
    else:
        cellset.extract([cell])
        cornernets.write_corner_netlist(cell, corner_name)
    setup = cellsetup.setup_for(cell, corner_name, "drift", executor, progress)
    cases = arc_cases(setup)
    operating = power.operating_points(setup)
    setup.nodesets = operating.nodesets
    leakage = power.leakage_by_case(setup, cases, operating)
    stimuli = [case_stimulus(arc, side, rises, slew, load, window(setup, slew, load, None))
               for arc, side, rises in cases for slew, load in points]
    results = simulate(setup, stimuli, "drift")
    found = {}
    for arc in setup.cell.arcs():
        states = [(side, rises) for other, side, rises in cases if other == arc]
        for slew, load in points:
            values = delay.edge_values(setup, arc, states, lambda s: results[s.tag()], slew, load, leakage)
            for table in ("cell_rise", "cell_fall"):
                found[(f"{arc.pin} to {arc.output}", table, slew, load)] = values[table]
    return found


def table(cell_names: list[str], aged: str, statistics: tuple[str, ...], workers: int,
          progress: Progress | None = None) -> list[dict]:
    """Fresh delay and its change at each statistic, per cell, arc, table and point."""
    names = {"fresh": kit_module.FRESH_CORNER, **{statistic: corner_with(aged, statistic) for statistic in statistics}}
    with ThreadPoolExecutor(max_workers=workers) as pool, ThreadPoolExecutor(max_workers=len(cell_names) * len(names)) as drivers:
        futures = {(cell, statistic): drivers.submit(delays, cell, corner, POINTS, pool, progress)
                   for cell in cell_names for statistic, corner in names.items()}
        found = {item: future.result() for item, future in futures.items()}
    rows = []
    for cell in cell_names:
        fresh = found[(cell, "fresh")]
        for point, before in fresh.items():
            arc, table_name, slew, load = point
            row = {"cell": cell, "arc": arc, "table": table_name, "slew": slew, "load": load, "fresh_ps": before * 1000}
            for statistic in statistics:
                row[f"{statistic}_ps"] = (found[(cell, statistic)][point] - before) * 1000
            rows.append(row)
    return rows
