"""The ring's frequency against stress time as a table, CSV and plot, and reports/rings.md."""

from __future__ import annotations

import math
import time as clock
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from ..kit import cellset, files, kit as kit_module, paths
from ..shifts import bti
from ..spice import runcache
from ..timing import pathsim, ring, sta

CSV_HEADER = ["cell", "stages", "mode", "statistic", "stress_time", "stress_s", "period_ps", "frequency_mhz",
              "change_ps", "change_pct", "loop_rise_slew_ps", "loop_fall_slew_ps", "laps"]
REPORT_STATISTICS = ("mean", "summed")
GATE_CELLS = ("sky130_fd_sc_hd__lpflow_clkinvkapwr_2", "sky130_fd_sc_hd__lpflow_isobufsrc_4")
TIMED_CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
LATCH_CELL = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
TIMED_MODE = "running"


def short(cell: str) -> str:
    return cell.removeprefix(cellset.KIT_PREFIX)


def time_label(seconds: float) -> str:
    if math.isclose(seconds, 10 * bti.YEAR_S):
        return "10 y"
    return f"1e{round(math.log10(seconds))} s" if seconds >= 10 else f"{seconds:g} s"


def describe(item: ring.Ring) -> str:
    enable = item.enable
    arc = item.arc
    sides = ", ".join(f"{pin} tied {level}" for pin, level in arc.sides)
    return (f"{item.name}: {item.stages} stages of {short(item.cell)} {arc.pin} to {arc.output}"
            f"{' (' + sides + ')' if sides else ''}, {'inverting' if arc.inverting else 'non-inverting'}; "
            f"stage u1 is {short(enable.arc.cell)} {enable.arc.pin} to {enable.arc.output} with {enable.pin} as the "
            f"enable (runs at {enable.run_level}, parks at {enable.park_level}); {item.wire_pf * 1e3:g} fF of wire "
            f"on every node")


def table_lines(item: ring.Ring, fresh: ring.Calculated, points: list[ring.CurvePoint]) -> list[str]:
    lines = [describe(item), "",
             f"fresh: period {fresh.period_ns * 1e3:.2f} ps, {fresh.frequency_hz / 1e6:.2f} MHz, loop slews "
             f"{fresh.loop_slews[0] * 1e3:.2f} ps rising and {fresh.loop_slews[1] * 1e3:.2f} ps falling", "",
             f"{'mode':8} {'statistic':9} {'stress':>8} {'period ps':>10} {'MHz':>8} {'change ps':>10} {'change %':>9}"]
    for point in points:
        calculated = point.calculated
        lines.append(f"{point.mode:8} {point.statistic:9} {point.time:>8} {calculated.period_ns * 1e3:10.2f} "
                     f"{calculated.frequency_hz / 1e6:8.2f} {point.change_ns * 1e3:10.2f} "
                     f"{100 * point.change_ns / point.fresh_period_ns:9.3f}")
    return lines


def csv_rows(item: ring.Ring, fresh: ring.Calculated, points: list[ring.CurvePoint]) -> list[list]:
    def row(mode, statistic, time, seconds, calculated, change):
        return [item.cell, item.stages, mode, statistic, time, seconds, calculated.period_ns * 1e3,
                calculated.frequency_hz / 1e6, change * 1e3, 100 * change / fresh.period_ns,
                calculated.loop_slews[0] * 1e3, calculated.loop_slews[1] * 1e3, calculated.laps]

    rows = [row("", "fresh", "", 0.0, fresh, 0.0)]
    rows += [row(point.mode, point.statistic, point.time, point.seconds, point.calculated, point.change_ns)
             for point in points]
    return rows


def plot(path: Path, command: str, item: ring.Ring, fresh: ring.Calculated, points: list[ring.CurvePoint]) -> Path:
    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    series = sorted({(point.mode, point.statistic) for point in points},
                    key=lambda key: (ring.MODES.index(key[0]), key[1]))
    for mode, statistic in series:
        rows = sorted((point for point in points if (point.mode, point.statistic) == (mode, statistic)),
                      key=lambda point: point.seconds)
        axes.plot([point.seconds for point in rows], [point.calculated.frequency_hz / 1e6 for point in rows],
                  "-" if mode == "running" else "--", marker="o", markersize=3, label=f"{mode}, {statistic}")
    axes.axhline(fresh.frequency_hz / 1e6, color="0.5", linestyle=":", label="fresh")
    axes.set_xscale("log")
    axes.set_xlabel("stress time (s)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(f"{item.name}, calculator", fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return files.write_figure(path, command, figure)


# the report's study

@dataclass
class CellStudy:
    prepared: ring.Prepared
    simulated: dict[str, ring.Simulated]
    gates: list[ring.GateResult]
    points: list[ring.CurvePoint]
    sta_fresh: list[sta.Difference]
    sta_aged: list[sta.Difference]
    sta_label: str
    # one lap of the open chain in ngspice from a ramp, fresh and at CHAIN_LABEL: rise plus fall in ns
    chain_laps: dict[str, float] = field(default_factory=dict)


@dataclass
class Timed:
    """The calculator and the transistor-level ring at the same points, each timed in this run."""

    cell: str
    mode: str
    points: int
    calculator_s: float
    simulated_s: float
    simulated_wall_s: float
    workers: int
    periods: list[tuple[str, str, float, float]] = field(default_factory=list)

    @property
    def ratio(self) -> float:
        return self.simulated_s / self.calculator_s


@dataclass
class Study:
    command: str
    workers: int
    cells: list[CellStudy]
    timed: Timed
    elapsed_s: float
    simulated: int
    reused: int


def _timed(pool, workers: int, folder: Path) -> Timed:
    """The calculator for every stress time and statistic of one ring on one core, then ngspice at the same
    points with no cached run, each run's own time summed."""
    item = ring.make(TIMED_CELL)
    library = ring.load_library(item)
    fresh = ring.calculate(item, library, ring.stress_of(TIMED_MODE, "", "fresh"))
    ring.curve(item, library, fresh, [TIMED_MODE], ring.AGED_STATISTICS, ring.STRESS_TIMES[:1], None)
    start = clock.perf_counter()
    points = ring.curve(item, library, fresh, [TIMED_MODE], ring.AGED_STATISTICS, ring.STRESS_TIMES, None)
    calculator_s = clock.perf_counter() - start

    def one(point: ring.CurvePoint):
        begun = clock.perf_counter()
        found = ring.shifts(item, library, point.calculated.stress)
        simulated = ring.simulate(item, found, folder / "timed", f"timed_{point.calculated.stress.label}",
                                  point.calculated.period_ns, cache=False)
        return simulated, clock.perf_counter() - begun

    start = clock.perf_counter()
    results = list(pool.map(one, points))
    wall = clock.perf_counter() - start
    periods = [(point.statistic, point.time, point.calculated.period_ns, simulated.period_ns)
               for point, (simulated, _) in zip(points, results)]
    return Timed(TIMED_CELL, TIMED_MODE, len(points), calculator_s, sum(seconds for _, seconds in results), wall,
                 workers, periods)


CHAIN_LABEL = "running_10y_summed"


def chain_lap(prepared: ring.Prepared, label: str, folder: Path) -> float:
    """One lap of the open chain simulated in ngspice, driven by a ramp at the mean of the calculator's loop slews
    and loaded on loop_out by the mean of the first stage's two pin capacitances: start rising plus start falling."""
    item = prepared.ring
    calculated, found = (prepared.fresh, {}) if label == "fresh" else prepared.aged[label]
    ports = ring.chain_ports(item, prepared.library, calculated.loop_slews)
    load = sum(ports.loads[ring.LOOP_OUT].values()) / 2
    times = pathsim.simulate(item.chain(item.enable.run_level), item.wires(), {ring.LOOP_OUT: load}, ring.LOOP_IN, {},
                             [ring.LOOP_OUT], sum(calculated.loop_slews) / 2, found, folder, f"{item.name}_chain_{label}",
                             2 * calculated.period_ns + 1.0)
    return times.rise[ring.LOOP_OUT] + times.fall[ring.LOOP_OUT]


def run(command: str, cells: list[str], workers: int) -> Study:
    started = clock.perf_counter()
    before = (runcache.tally.simulated, runcache.tally.reused)
    folder = paths.build() / "rings"
    studies = []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        prepared = list(pool.map(lambda cell: ring.prepare(cell, folder / "runs"), cells))
        futures = [ring.submit(item, pool, folder / "runs") for item in prepared]
        laps = [{label: pool.submit(chain_lap, item, label, folder / "runs") for label in ("fresh", CHAIN_LABEL)}
                for item in prepared]
        for item, found, lap in zip(prepared, futures, laps):
            simulated = {label: future.result() for label, future in found.items()}
            points = ring.curve(item.ring, item.library, item.fresh, ring.MODES, REPORT_STATISTICS, ring.STRESS_TIMES,
                                item.levels)
            sta_folder = ring.folder_of(item.ring)
            sta_fresh = ring.opensta(item.ring, item.library, item.fresh, sta_folder, command)
            sta_aged = ring.opensta(item.ring, item.library, item.aged[CHAIN_LABEL][0], sta_folder, command)
            studies.append(CellStudy(item, simulated, ring.gate_results(item, simulated), points, sta_fresh, sta_aged,
                                     CHAIN_LABEL, {label: future.result() for label, future in lap.items()}))
        timed = _timed(pool, workers, folder / "runs")
    return Study(command, workers, studies, timed, clock.perf_counter() - started,
                 runcache.tally.simulated - before[0], runcache.tally.reused - before[1])


# the report

def closest_change(gates: list[ring.GateResult]) -> ring.GateResult:
    """The gate whose change comes closest to its bound; a share that is not a number is refused."""
    if not gates or any(not math.isfinite(gate.change_share) for gate in gates):
        raise ValueError(f"no change share to rank among {len(gates)} gates")
    return max(gates, key=lambda gate: gate.change_share)


def share_at_one_second(points: list[ring.CurvePoint], mode: str, statistic: str) -> float:
    """The share of the ten-year change of the period that the ring has at 1 s."""
    rows = {point.time: point for point in points if (point.mode, point.statistic) == (mode, statistic)}
    if not {"1s", "10y"} <= set(rows):
        raise ValueError(f"the {mode} {statistic} curve has no point at 1s or at 10y (it has {sorted(rows)})")
    if not rows["10y"].change_ns > 0:
        raise ValueError(f"the {mode} {statistic} curve does not slow by ten years ({rows['10y'].change_ns} ns)")
    return rows["1s"].change_ns / rows["10y"].change_ns


def write(study: Study, markdown: Path, folder: Path) -> list[Path]:
    written = []
    rows = []
    for cell in study.cells:
        item = cell.prepared.ring
        rows += csv_rows(item, cell.prepared.fresh, cell.points)
        written.append(plot(folder / f"{short(item.cell)}.png", study.command, item, cell.prepared.fresh, cell.points))
    written.append(files.write_csv(folder / "curves.csv", study.command, CSV_HEADER, rows))
    gate_rows = [gate.record() for cell in study.cells for gate in cell.gates]
    written.append(files.write_csv(folder / "gates.csv", study.command, list(gate_rows[0]),
                                   [list(row.values()) for row in gate_rows]))
    written.append(files.write_text(markdown, "\n".join(markdown_lines(study, folder, markdown.parent)) + "\n"))
    return written


def _relative(path: Path, base: Path) -> str:
    return str(path.relative_to(base)) if path.is_relative_to(base) else str(path)


def markdown_lines(study: Study, folder: Path, base: Path) -> list[str]:
    header = kit_module.read_header(kit_module.find().liberty())
    lines = [
        "# Ring oscillators: frequency against stress time",
        "",
        f"Generated by `{study.command}` ({study.workers} workers, {study.elapsed_s / 60:.1f} min); do not edit. "
        f"Every figure below comes from that run: the calculator reads the build's fresh tables and aging models, "
        f"and ngspice simulates the closed rings of the build's extracted and aged netlists at "
        f"{kit_module.FRESH_CORNER} ({header.vdd:g} V, {header.temperature:g} C). Of the run's ngspice results, "
        f"{study.simulated} were simulated and {study.reused} read from build/cache, where an earlier run of the "
        "identical deck had left them, so the time above is not that of a run from nothing. The timed runs of the "
        "section on cost are always simulated.",
        "",
        "Each ring has 11 stages. The cell forms every stage but the first, the enable stage u1 that parks the "
        "ring; each ring node carries "
        f"{ring.WIRE_PF * 1e3:g} fF of wire, in the SPEF of the calculator and OpenSTA and in the transistor-level "
        "ring alike. The transistor-level period is averaged over "
        f"{ring.MEASURED_CYCLES} cycles after {ring.STARTUP_CYCLES} start-up cycles from the parked operating point. "
        "The calculator iterates the loop slews until a lap repeats them within 0.01 ps and sums every stage's "
        "rise and fall delay. Running, every ring node is stressed at input duty 0.5; parked, each node at its "
        "level in the DC operating point of the parked ring, and side inputs at their tied levels.",
        "",
        "## The rings",
        "",
    ]
    for cell in study.cells:
        lines.append(f"- {describe(cell.prepared.ring)}")
    lines += [
        "",
        "## Fresh period and frequency",
        "",
        "| cell | calculator ps | ngspice ps | error | calculator MHz | ngspice MHz | loop slews rise/fall ps |",
        "|---|---|---|---|---|---|---|",
    ]
    for cell in study.cells:
        calculated = cell.prepared.fresh.period_ns
        simulated = cell.simulated["fresh"].period_ns
        lines.append(f"| {short(cell.prepared.ring.cell)} | {calculated * 1e3:.1f} | {simulated * 1e3:.1f} | "
                     f"{100 * (calculated / simulated - 1):+.2f}% | {1e3 / calculated:.1f} | {1e3 / simulated:.1f} | "
                     f"{cell.prepared.fresh.loop_slews[0] * 1e3:.2f} / {cell.prepared.fresh.loop_slews[1] * 1e3:.2f} |")
    lines += [
        "",
        "## The gates at ten years",
        "",
        "The calculator's period against the transistor-level ring within 10%, and its change from fresh within "
        "10% of the ring's change plus 0.5 ps. A share is the error over its bound, so 1.00 is the bound. "
        "CI runs these gates on clkinvkapwr_2 and isobufsrc_4 (tests/test_ring.py); this run holds all six cells.",
        "",
        "| cell | stress | calculator ps | ngspice ps | change calculator ps | change ngspice ps | period share | "
        "change share | passed |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for cell in study.cells:
        for gate in cell.gates:
            lines.append(f"| {short(gate.cell)} | {gate.stress} | {gate.calculator_aged * 1e3:.1f} | "
                         f"{gate.simulated_aged * 1e3:.1f} | {(gate.calculator_aged - gate.calculator_fresh) * 1e3:.2f} | "
                         f"{(gate.simulated_aged - gate.simulated_fresh) * 1e3:.2f} | {gate.period_share:.2f} | "
                         f"{gate.change_share:.2f} | {'yes' if gate.passed else 'NO'} |")
    missed = [gate for cell in study.cells for gate in cell.gates if not gate.passed]
    lines += ["", f"{len(missed)} of {sum(len(cell.gates) for cell in study.cells)} gates missed."
              + ("" if not missed else " Missed: " + ", ".join(f"{short(gate.cell)} {gate.stress}" for gate in missed))]
    lines += [
        "",
        "## Frequency against stress time",
        "",
        "The calculator's frequency from 1 s to ten years in decades, for the mean and summed statistics in both "
        f"modes. The values are in {_relative(folder / 'curves.csv', base)}, one plot a cell beside it.",
        "",
        "| cell | mode | statistic | 1 s MHz | 1e4 s MHz | 1e8 s MHz | 10 y MHz | change at 10 y | share of the 10 y "
        "change reached at 1 s |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for cell in study.cells:
        for mode in ring.MODES:
            for statistic in REPORT_STATISTICS:
                rows = {point.time: point for point in cell.points if (point.mode, point.statistic) == (mode, statistic)}
                lines.append(
                    f"| {short(cell.prepared.ring.cell)} | {mode} | {statistic} | "
                    + " | ".join(f"{rows[time].calculated.frequency_hz / 1e6:.1f}" for time in ("1s", "1e4s", "1e8s", "10y"))
                    + f" | {100 * rows['10y'].change_ns / rows['10y'].fresh_period_ns:+.2f}% | "
                    f"{share_at_one_second(cell.points, mode, statistic):.2f} |")
    shares = [share_at_one_second(cell.points, mode, statistic)
              for cell in study.cells for mode in ring.MODES for statistic in REPORT_STATISTICS]
    lines += [
        "",
        f"At 1 s the model has already reached {min(shares):.0%} to {max(shares):.0%} of its ten-year change of the "
        "period, over every cell, mode and statistic above. A measurement plan against time therefore sees most of "
        "the aging before its first reading at 1 s. Under stress a defect is captured a hundred times faster than it is emitted while relaxed, "
        "so at duty 0.5 every defect whose relaxed emission time is below about 50 s is already occupied at 1 s "
        "(100 s at duty 1). With log10 of the emission time normal around 1 s with a spread of 3 decades, that is 71 "
        "to 75% of the defects, close to the mean statistic's share. The summed statistic reaches more, because its "
        "process part (three times 10 mV) does not grow with time.",
        "",
        "## OpenSTA on the open chain",
        "",
        "Each ring is timed in OpenSTA as an open chain of one lap: the loop slews on the input port, the first "
        "stage's pin capacitance of each edge on the output port, and the SPEF of the ring's wire. report_dcalc "
        "of every arc against the calculator, bound 0.1 ps: fresh from the fresh Liberty (delay and slew), and "
        "with the calculator's SDF at the named stress (the annotated delay). Arcs from a tied pin never switch "
        "and are left out on both sides.",
        "",
        "| cell | fresh values | fresh worst ps | SDF stress | SDF values | SDF worst ps |",
        "|---|---|---|---|---|---|",
    ]
    for cell in study.cells:
        lines.append(f"| {short(cell.prepared.ring.cell)} | {len(cell.sta_fresh)} | "
                     f"{max(item.error for item in cell.sta_fresh) * 1e3:.4f} | {cell.sta_label} | "
                     f"{len(cell.sta_aged)} | {max(item.error for item in cell.sta_aged) * 1e3:.4f} |")
    misses = [(cell, sta.misses(cell.sta_fresh + cell.sta_aged)) for cell in study.cells]
    misses = [(cell, found) for cell, found in misses if found]
    for cell, found in misses:
        worst = max(found, key=lambda item: item.error)
        lines += ["", f"{short(cell.prepared.ring.cell)} misses the 0.1 ps bound on {len(found)} values, worst "
                      f"{worst.what} ({worst.calculator * 1e3:.3f} ps from the calculator, {worst.sta * 1e3:.3f} ps "
                      "from OpenSTA)."]
    if any(cell.prepared.ring.cell == LATCH_CELL for cell, _ in misses):
        lines += ["", "OpenSTA takes a latch output's slew from the enable arc and carries none through D to Q. With "
                      "SLEEP_B tied high in the latch ring, every D after the first therefore sees 0 ps, where the "
                      "calculator carries the D to Q transition. The transistor-level ring bears the calculator out "
                      "(its fresh period error above). The miss stands in signoff/pending as "
                      "thresh-ager:ring-latch-opensta, and tests/test_ring.py keeps it as an expected failure."]
    timed = study.timed
    lines += [
        "",
        "## Cost",
        "",
        f"In this run the calculator gave {short(timed.cell)}'s ring at {timed.points} points ({len(ring.STRESS_TIMES)} "
        f"stress times and {len(ring.AGED_STATISTICS)} statistics, {timed.mode}) in {timed.calculator_s:.2f} s on one "
        f"core, against a bound of 1 s. ngspice simulated the same {timed.points} rings, with no run taken from the "
        f"cache, in {timed.simulated_s:.0f} s of run time summed over its runs ({timed.simulated_wall_s:.0f} s of wall "
        f"time on {timed.workers} workers): a ratio of {timed.ratio:.0f} to 1.",
        "",
        "| statistic | stress | calculator ps | ngspice ps | error |",
        "|---|---|---|---|---|",
    ]
    for statistic, time, calculated, simulated in timed.periods:
        lines.append(f"| {statistic} | {time} | {calculated * 1e3:.1f} | {simulated * 1e3:.1f} | "
                     f"{100 * (calculated / simulated - 1):+.2f}% |")
    lines += [
        "",
        "## The residual of NLDM timing under the header's ramp",
        "",
        "The tables are characterised with the kit header's driver waveform, a linear ramp, into a lumped load, "
        "and the header's normalized_driver_waveform stays that ramp (R10-10 of the design review). A real stage's "
        "output has a slow top, and a stage driven by it is slower than one driven by a ramp of the same 20 to 80% "
        "slew. The fresh error column above is that residual as this run measured it. The aged libraries keep the "
        "fresh pin capacitance at every corner, and the calculator reads the same.",
    ]
    fast = [cell for cell in study.cells if cell.prepared.fresh.period_ns < cell.simulated["fresh"].period_ns]
    slow = [cell for cell in study.cells if cell not in fast]
    lines += ["", f"In this run the calculator is fast on {', '.join(short(cell.prepared.ring.cell) for cell in fast) or 'no ring'}"
                  f" and slow on {', '.join(short(cell.prepared.ring.cell) for cell in slow) or 'no ring'}"
                  + (", so the residual has no one sign across the cells." if fast and slow else ".")]
    closest = closest_change([gate for cell in study.cells for gate in cell.gates])
    calculated = closest.calculator_aged - closest.calculator_fresh
    simulated = closest.simulated_aged - closest.simulated_fresh
    lines += ["", f"The change closest to its gate is {short(closest.cell)} at {closest.stress}, share "
                  f"{closest.change_share:.2f}: the calculator gives {calculated * 1e3:.2f} ps against the ring's "
                  f"{simulated * 1e3:.2f} ps ({100 * (calculated / simulated - 1):+.1f}%)."]
    lines += [
        "",
        "To tell the tables from the loop, one lap of each open chain was also simulated in ngspice, driven by a "
        "ramp at the mean of the two loop slews and loaded by the mean of the first stage's two pin capacitances. "
        "A lap is the delay from loop_in to loop_out for a rising start plus that for a falling start, which the "
        f"calculator's period sums stage by stage. The change is from fresh to {CHAIN_LABEL}.",
        "",
        "| cell | calculator ps | open chain ps | ring ps | calculator change ps | open chain change ps | "
        "ring change ps |",
        "|---|---|---|---|---|---|---|",
    ]
    for cell in study.cells:
        calculated = (cell.prepared.fresh.period_ns, cell.prepared.aged[CHAIN_LABEL][0].period_ns)
        chain = (cell.chain_laps["fresh"], cell.chain_laps[CHAIN_LABEL])
        closed = (cell.simulated["fresh"].period_ns, cell.simulated[CHAIN_LABEL].period_ns)
        lines.append(f"| {short(cell.prepared.ring.cell)} | {calculated[0] * 1e3:.1f} | {chain[0] * 1e3:.1f} | "
                     f"{closed[0] * 1e3:.1f} | {(calculated[1] - calculated[0]) * 1e3:.2f} | "
                     f"{(chain[1] - chain[0]) * 1e3:.2f} | {(closed[1] - closed[0]) * 1e3:.2f} |")
    return lines
