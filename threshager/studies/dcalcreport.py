"""reports/dcalc.md: the calculator against OpenSTA and against ngspice on the test design, and its cost."""

from __future__ import annotations

import json
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..formats import liberty, spef, verilog
from ..kit import files, paths
from ..spice import spice
from ..timing import dcalc, pathgate, pathsim, sta
from ..kit.kit import FRESH_CORNER

DESIGN = "sta/allcells.v"
SCRIPT = "sta/allcells.tcl"
PORTS = "sta/allcells.toml"
AGED_CORNER = "tt_025C_1v80_10y_in50_summed"
GATE_STRESS = dcalc.Stress("10y", "summed")
COST_TIMES = ("1s", "10s", "100s", "1e3s", "1e4s", "1e5s", "1e6s", "1e7s", "1e8s", "10y")


class DcalcReportError(RuntimeError):
    pass


def design_files() -> tuple[Path, Path, Path]:
    root = paths.project_root()
    return root / DESIGN, root / SCRIPT, root / PORTS


def setup() -> tuple[verilog.Design, dict, dcalc.Ports]:
    design_path, _, ports_path = design_files()
    design, library = dcalc.read_design(design_path)
    return design, library, dcalc.read_ports(ports_path, design)


def opensta(corner: str, folder: Path, command: str, stress: dcalc.Stress | None = None,
            direct_constraints=None) -> tuple[dcalc.Timing, sta.StaReport]:
    """The calculator at a stress, by default the corner's uniform one, its SPEF and SDF, and OpenSTA on the
    corner's Liberty and both files."""
    design, library, ports = setup()
    _, script, _ = design_files()
    spef_path = dcalc.write_spef(design, library, ports.wires, command)
    timing = dcalc.time_design(design, library, ports, spef.read(spef_path), stress or dcalc.corner_stress(corner),
                               direct_constraints)
    sdf_path = dcalc.write_sdf(timing, library, command)
    endpoints = [(path[-1].pin, path[-1].edge) for path in timing.paths]
    variables = sta.settings(liberty.library_path(corner), spef_path, sdf_path, ports.slews, ports.loads, endpoints)
    return timing, sta.run(script, variables, folder)


def cost(design: verilog.Design, library: dict, ports: dcalc.Ports, gate: pathgate.GateResult,
         folder: Path) -> dict:
    """The calculator at ten stress times against ngspice runs of the gate's path at the same ten, one after the other."""
    started = time.perf_counter()
    timings = [dcalc.time_design(design, library, ports, ports.wires, dcalc.Stress(text, GATE_STRESS.statistic))
               for text in COST_TIMES]
    calculator_s = time.perf_counter() - started
    window = 3.0 * max(item.worst[-1].arrival for item in timings) + 1.0
    loads = {port: ports.loads[port] for port in design.outputs}
    started = time.perf_counter()
    for text, timing in zip(COST_TIMES, timings):
        pathsim.simulate(design, ports.wires, loads, gate.start, gate.levels, gate.nets, ports.slews[gate.start],
                         timing.shifts, folder, f"cost_{text}", window)
    ngspice_s = time.perf_counter() - started
    return {"stress_times": list(COST_TIMES), "statistic": GATE_STRESS.statistic,
            "calculator_s": round(calculator_s, 3), "ngspice_s": round(ngspice_s, 2),
            "ratio": round(ngspice_s / calculator_s, 1)}


def latch_checks(design: verilog.Design, library: dict, ports: dcalc.Ports) -> list[dict]:
    """The latch's checks at the gate's stress, bisected on its instance's own netlist, beside the aged corner's."""
    with ThreadPoolExecutor(max_workers=spice.worker_count()) as pool:
        own = dcalc.time_design(design, library, ports, ports.wires, GATE_STRESS,
                                dcalc.bisecting(library, GATE_STRESS, pool))
    corner = dcalc.time_design(design, library, ports, ports.wires, dcalc.corner_stress(AGED_CORNER))
    fresh = dcalc.time_design(design, library, ports, ports.wires, dcalc.Stress())
    keys = [[(check.instance, check.kind, check.pin, check.pin_edge, check.related_edge) for check in timing.checks]
            for timing in (own, corner, fresh)]
    if not keys[0] or keys[1] != keys[0] or keys[2] != keys[0]:
        raise DcalcReportError(f"the latch's checks differ or are missing: {len(keys[0])} bisected on its own "
                               f"netlist, {len(keys[1])} at {AGED_CORNER}, {len(keys[2])} fresh")
    rows = []
    for check, at_corner, at_fresh in zip(own.checks, corner.checks, fresh.checks):
        rows.append({"instance": check.instance, "kind": check.kind, "pin": check.pin, "pin_edge": check.pin_edge,
                     "fresh_ps": round(at_fresh.value * 1e3, 2), "corner_ps": round(at_corner.value * 1e3, 2),
                     "own_ps": round(check.value * 1e3, 2)})
    return rows


def _worst(items: list[sta.Difference], word: str) -> str:
    chosen = [item for item in items if word in item.what]
    if not chosen:
        raise DcalcReportError(f"no {word} figures to report")
    worst = max(chosen, key=lambda item: item.error)
    return f"{worst.error * 1e3:.4f} ps"


def write(command: str, folder: Path) -> Path:
    design, library, ports = setup()
    rows = []
    for corner in (FRESH_CORNER, AGED_CORNER):
        timing, report = opensta(corner, folder / corner, command)
        arcs, routes = sta.arc_differences(timing, report), sta.path_differences(timing, report)
        missed = sta.misses(arcs) + sta.misses(routes)
        rows.append(f"| {corner} | {sum(1 for item in arcs if item.what.startswith('delay')) // 2} | "
                    f"{sum(1 for item in arcs if not item.what.startswith('delay'))} | {_worst(arcs, ' delay')} | "
                    f"{_worst(arcs, ' slew')} | {_worst([a for a in arcs if not a.what.startswith('delay')], ' ')} | "
                    f"{len(routes)} | {_worst(routes, 'delay')} | {report.unannotated} / {report.partial} | "
                    f"{'pass' if not missed else 'miss: ' + ', '.join(item.what for item in missed)} |")

    gate = pathgate.run(design, library, ports, GATE_STRESS, folder / "gate")
    figures = cost(design, library, ports, gate, folder / "cost")
    checks = latch_checks(design, library, ports)
    record = {"command": command, "gate": pathgate.record(gate), "cost": figures, "latch_checks": checks}
    files.write_text(paths.project_root() / "reports" / "dcalc" / "figures.json", json.dumps(record, indent=1) + "\n")

    latch_rows = "\n".join(f"| {row['kind']} of {row['pin']} | {row['pin_edge']} | {row['fresh_ps']:.2f} | "
                           f"{row['corner_ps']:.2f} | {row['own_ps']:.2f} |" for row in checks)
    instances = "\n".join(f"| {item.name} | {item.cell.removeprefix('sky130_fd_sc_hd__')} | "
                          f"{', '.join(f'{pin} {net}' for pin, net in item.pins.items())} |"
                          for item in design.instances)
    gate_rows = "\n".join(
        f"| {edge.start_edge} | {edge.end_edge} | {edge.calculator_fresh * 1e3:.2f} | {edge.simulated_fresh * 1e3:.2f} | "
        f"{edge.fresh_share:.2f} | {edge.calculator_aged * 1e3:.2f} | {edge.simulated_aged * 1e3:.2f} | "
        f"{edge.delay_share:.2f} | {(edge.calculator_aged - edge.calculator_fresh) * 1e3:.2f} | "
        f"{(edge.simulated_aged - edge.simulated_fresh) * 1e3:.2f} | {edge.change_share:.2f} |"
        for edge in gate.edges)
    text = f"""# Delay calculator

Generated by `{command}`; do not edit. The figures are also kept in reports/dcalc/figures.json.

The calculator times a gate-level design as OpenSTA does for lumped loads. Each instance's input duties follow from the ports' duties through the cell functions, its device stress duties from the stress map, its shifts from the BTI model at the stress time and statistic, and its tables from the fresh characterisation plus the aging model's change at each grid point. Slews are carried from stage to stage, each fanout pin's rise or fall capacitance is taken by the edge, and wire capacitance comes from the design's SPEF.

The test design is {DESIGN}, with its ports and wires in {PORTS}. Its nine instances use every cell of the library, and {SCRIPT} times it in OpenSTA.

| instance | cell | connections |
|---|---|---|
{instances}

## Against OpenSTA

OpenSTA 3.1.0 reads the corner's Liberty, the design, the SPEF written by `thresh-ager spef` and the SDF written by the calculator at the corner's uniform stress. Every arc and edge of report_dcalc is compared with the calculator, and so is each arc of the path to every endpoint after the SDF is read. The bound is 0.1 ps an arc. A driver OpenSTA finds unannotated or partially annotated in the SPEF would be counted in the last column.

| corner | arcs | checks | worst delay | worst slew | worst check | path arcs | worst path arc | unannotated / partial | result |
|---|---|---|---|---|---|---|---|---|---|
{chr(10).join(rows)}

## Longest path against ngspice

The worst path at {GATE_STRESS.label} (stress time 10 years, the ports' duties carried through the design, summed corner) runs from port {gate.start} through nets {', '.join(gate.nets)}. It is simulated as one netlist of the kit's extracted cells with the same wire capacitance, every other input held at the level that lets the path switch ({', '.join(f'{port} = {level}' for port, level in gate.levels.items())}), once fresh and once with each instance's own shifts. The calculator's path delay must lie within 10% of the simulated one, and its change from fresh within 10% of the simulated change plus 0.5 ps. A share of 1.00 is at the bound. Times are in ps.

| start edge | end edge | calculator fresh | ngspice fresh | share | calculator aged | ngspice aged | share | calculator change | ngspice change | share |
|---|---|---|---|---|---|---|---|---|---|---|
{gate_rows}

## Latch checks at a stress of its own

The latch u7 sees its own input duties at {GATE_STRESS.label}, so no aged corner holds its setup, hold and pulse width. They were bisected on a netlist of its own shifts, after its landing test, and the SDF of that stress carries them. The columns give each check at the test design's slews fresh, at {AGED_CORNER} and at u7's own shifts, in ps.

| check | pin edge | fresh | {AGED_CORNER} | own shifts at {GATE_STRESS.label} |
|---|---|---|---|---|
{latch_rows}

## Cost

The calculator timed the design at the ten stress times {', '.join(COST_TIMES)} (statistic {figures['statistic']}) in {figures['calculator_s']} s. One ngspice run of the path above at each of the same ten stresses took {figures['ngspice_s']} s in all, one run after the other in the same process. The calculator is {figures['ratio']} times faster. The calculator's stress map (one operating-point run of each cell) was run before both and is not counted.
"""
    out = paths.project_root() / "reports" / "dcalc.md"
    files.write_text(out, text)
    return out
