"""reports/montecarlo.md: the sampler at its point of use, every cell's stage sigma from the aging model against direct
runs of the same samples, the clkinvkapwr_2 ring's period against stress time and against whole transistor-level
rings, and the cost of the calculator against the direct runs."""

from __future__ import annotations

import json
import math
import statistics
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import montecarlo as mc
from ..kit import cellset, files, netlist, paths
from ..shifts import bti, variation
from ..timing import dcalc, ring

STRESS = "10y"
SAMPLES = mc.SAMPLES_MOST
RING_SAMPLES = mc.SAMPLES_LEAST
SEED = 2026
RING_CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
POINT_OF_USE_DRAWS = 100_000
RING_TIMINGS = 3
POINT_OF_USE_CELL = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
TIMING = "reports/montecarlo/whole_process.json"


class MonteCarloReportError(RuntimeError):
    pass


def _short(cell: str) -> str:
    return cell.removeprefix("sky130_fd_sc_hd__")


# the sampler at its point of use

def point_of_use(cell: str = POINT_OF_USE_CELL, draws: int = POINT_OF_USE_DRAWS, seed: int = SEED) -> dict:
    """Process shifts read back from the gate sources of written sample netlists, less each sample's BTI part."""
    body = netlist.read(cellset.extracted_path(cell), cell)
    duties = {device.name: 0.5 for device in body.devices}
    sampling = mc.Sampling(SAMPLES, seed)
    values: list[float] = []
    stream = 0
    while len(values) < draws:
        for item in mc.draw(body, duties, sampling, mc.generator(sampling, stream)).at(1e5):
            written = netlist.read_gate_sources(mc.sample_text(body, item, "the report's point-of-use check"))
            values += [written[name] - item.bti_mv[name] for name in written]
        stream += 1
    found = np.array(values[:draws])
    return {"cell": cell, "draws": draws, "mean_mv": float(found.mean()), "sigma_mv": float(found.std(ddof=1)),
            "mean_error_mv": variation.SIGMA_PV_MV / math.sqrt(draws),
            "sigma_error_mv": variation.SIGMA_PV_MV / math.sqrt(2 * draws)}


# the runs

def stage_points(cell: str) -> list[tuple[str, str, str, float, float, str, bool]]:
    """The ring stage's point on both edges and the slowest, heaviest point of the cell's last arc on its rise."""
    found = []
    for edge in ("rise", "fall"):
        pin, output, slew, load = mc.ring_stage_point(cell, edge)
        found.append((pin, output, edge, slew, load, "ring stage", True))
    timing = dcalc.load_cell(cell)
    arc = timing.model.arcs[-1]
    found.append((arc.pin, arc.output, "rise", arc.slews[-1], arc.loads[-1], "slow and heavy", False))
    return found


def same_periods(curves: list) -> object:
    """The first of several runs of one ring with one seed, refused unless every run gave the same periods."""
    first = curves[0]
    for other in curves[1:]:
        if [point.time for point in other.points] != [point.time for point in first.points] or any(
                list(a.values) != list(b.values) for a, b in zip(first.points, other.points)):
            raise mc.MonteCarloError("two runs of the ring with the same seed gave different periods")
    return first


def run(command: str, workers: int) -> dict:
    """Every figure of the report, with the seconds each part took."""
    sampling = mc.Sampling(SAMPLES, SEED)
    record: dict = {"command": command, "workers": workers, "seed": SEED, "stress": STRESS}
    record["point_of_use"] = point_of_use()

    comparisons = []
    direct_seconds = calculator_seconds = 0.0
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for cell in cellset.library_cells():
            for pin, output, edge, slew, load, where, tight in stage_points(cell):
                started = time.perf_counter()
                found = mc.stage_comparison(cell, pin, output, edge, slew, load, sampling, STRESS, where, tight, pool)
                direct_seconds += time.perf_counter() - started
                comparisons.append(found)
        # the calculator alone on one of them, the same samples, for the cost
        cell = RING_CELL
        pin, output, edge, slew, load, _, _ = stage_points(cell)[0]
        started = time.perf_counter()
        stage = mc.stage_run(cell, pin, output, edge, slew, load, sampling, [STRESS])
        calculator_seconds = stage.seconds
        record["stage_cost"] = {"cell": cell, "samples": SAMPLES, "calculator_s": round(calculator_seconds, 3),
                                "with_reading_s": round(time.perf_counter() - started, 3)}
    record["comparisons"] = comparisons
    record["direct_comparison_s"] = round(direct_seconds, 1)

    # the ring at every stress time, and whole rings of the same samples at one
    item = ring.make(RING_CELL)
    library = ring.load_library(item)
    # run RING_TIMINGS times, since one time on a shared machine says little; every run gives the same periods
    curves = [mc.ring_run(item, library, sampling, list(ring.STRESS_TIMES)) for _ in range(RING_TIMINGS)]
    record["ring_curve"] = same_periods(curves)
    record["ring_seconds"] = sorted(curve.seconds for curve in curves)
    ring_sampling = mc.Sampling(RING_SAMPLES, SEED)
    chain, duties = mc.ring_duties(item, library)
    draws = mc.design_draws(chain, library, duties, ring_sampling)
    samples = mc.design_samples(item.name, draws, bti.parse_stress_time(STRESS))
    started = time.perf_counter()
    calculated = mc.ring_periods(item, library, STRESS, samples)
    ring_calculator_s = time.perf_counter() - started
    folder = paths.build() / "montecarlo" / "rings"
    started = time.perf_counter()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        # simulated afresh, never read from build/cache, so that the time is the simulation's
        futures = [pool.submit(ring.simulate, item, shifts, folder / f"s{index:03d}", f"mc_{SEED}_{index:03d}",
                               calculated[index] / 1e3, False)
                   for index, shifts in enumerate(samples)]
        direct = np.array([future.result().period_ns * 1e3 for future in futures])
    ring_direct_s = time.perf_counter() - started
    record["ring_gate"] = mc.SigmaGate(f"{_short(RING_CELL)} ring, {RING_SAMPLES} whole rings at {STRESS}",
                                       mc.spread(calculated), mc.spread(direct), True)
    record["ring_cost"] = {"samples": RING_SAMPLES, "calculator_s": round(ring_calculator_s, 3),
                           "direct_s": round(ring_direct_s, 1), "workers": workers}
    return record


# the report

def sampler_lines(found: dict) -> list[str]:
    mean_share = abs(found["mean_mv"] - variation.MEAN_PV_MV) / found["mean_error_mv"]
    sigma_share = abs(found["sigma_mv"] - variation.SIGMA_PV_MV) / found["sigma_error_mv"]
    return [
        f"{found['draws']:,} process shifts of {_short(found['cell'])}'s devices were read back from the gate sources "
        "of the written sample netlists, each less the sample's BTI part.",
        "",
        "| quantity | drawn | expected | standard error | standard errors apart |",
        "|---|---|---|---|---|",
        f"| mean (mV) | {found['mean_mv']:.4f} | {variation.MEAN_PV_MV:g} | {found['mean_error_mv']:.4f} | "
        f"{mean_share:.2f} |",
        f"| sigma (mV) | {found['sigma_mv']:.4f} | {variation.SIGMA_PV_MV:g} | {found['sigma_error_mv']:.4f} | "
        f"{sigma_share:.2f} |",
    ]


def ring_lines(record: dict) -> list[str]:
    curve = record["ring_curve"]
    gate = record["ring_gate"]
    return [
        *(f"    {line}" if line else "" for line in mc.table_lines(curve)),
        "",
        f"The same {RING_SAMPLES} samples' periods at {STRESS}, each a whole transistor-level ring of the extracted "
        "cells with its own shifts (every copy passes the landing test first), against the calculator's:",
        "",
        "| | mean (ps) | sigma (ps) | interval on sigma (ps) |",
        "|---|---|---|---|",
        f"| calculator | {gate.calculator.mean:.2f} | {gate.calculator.sigma:.3f} | "
        f"{gate.calculator.sigma_low:.3f} to {gate.calculator.sigma_high:.3f} |",
        f"| transistor-level rings | {gate.direct.mean:.2f} | {gate.direct.sigma:.3f} | "
        f"{gate.direct.sigma_low:.3f} to {gate.direct.sigma_high:.3f} |",
        "",
        f"The sigmas differ by {gate.error_ps:.3f} ps against a bound of {gate.bound_ps:.3f} ps (10% plus 0.05 ps): "
        f"share {gate.share:.2f}, {'within' if gate.passed else 'past'} the bound. The means differ by "
        f"{gate.direct.mean - gate.calculator.mean:.2f} ps "
        f"({100 * (gate.direct.mean - gate.calculator.mean) / gate.direct.mean:.1f}% of the rings'), the calculator's "
        "ring running fast by about as much as the fresh ring does in reports/rings.md.",
    ]


def cost_lines(record: dict) -> list[str]:
    stage, ring_cost = record["stage_cost"], record["ring_cost"]
    curve = record["ring_curve"]
    seconds = record["ring_seconds"]
    median = statistics.median(seconds)
    lines = [
        f"In this run, in one process: the draws and the calculator took {stage['calculator_s']:.3f} s for "
        f"{stage['samples']} samples of one clkinvkapwr_2 stage at one stress time (bound 1 s), and "
        f"{median:.2f} s for the ring's {len(curve.points)} stress times with {curve.sampling.samples} samples "
        f"each (bound 10 s{', not met' if median > 10 else ''}), the median of {len(seconds)} runs that took "
        f"{' s, '.join(f'{value:.2f}' for value in seconds)} s. The calculator took "
        f"{ring_cost['calculator_s']:.2f} s for the {ring_cost['samples']} ring samples that ngspice ran as whole "
        f"rings in {ring_cost['direct_s']:.1f} s on {ring_cost['workers']} workers, every ring simulated afresh. The "
        "stage comparisons above take their ngspice results from build/cache where an earlier identical run left "
        "them, so their time is not given. Other jobs on the machine can only slow a run, so these times are upper "
        "bounds for it.",
    ]
    whole = paths.project_root() / TIMING
    if whole.is_file():
        data = json.loads(whole.read_text())
        lines += ["", data["run"], "", "| command | wall time, median | processor time, median |", "|---|---|---|"]
        for entry in data["commands"]:
            lines.append(f"| `{entry['command']}` | {entry['wall_s']:.2f} s | {entry['cpu_s']:.2f} s |")
        lines += ["", data["ratio"]]
    else:
        lines += ["", f"No whole-process timing is recorded ({TIMING} is missing)."]
    return lines


def report(record: dict) -> str:
    comparisons = record["comparisons"]
    missed = [item for item in comparisons if not item.gate.passed]
    outside = sum(point.outside for point in record["ring_curve"].points)
    return "\n".join([
        "# Monte Carlo",
        "",
        f"Generated by `{record['command']}`; do not edit. Seed {record['seed']} throughout.",
        "",
        "Each sample gives every transistor a BTI shift drawn defect by defect, with its defects drawn once so that a "
        "sample ages through every stress time, and a process shift of 0 mV mean and 10 mV sigma. The calculator "
        "evaluates the samples through the aging model. The direct runs put each sample's shifts on a netlist of its "
        "own, test the landing of every one, and run ngspice. A sample with a device shifted outside the model's "
        "-80 to +120 mV stops its run with the sample, device and shift named; "
        f"no sample of this report did (outside the model: {outside} of the ring's samples, and none of the stages').",
        "",
        "## The sampler at its point of use (R2-2)",
        "",
        *sampler_lines(record["point_of_use"]),
        "",
        "The BTI part is held to the exact mean and sigma of the BTI code within 3 standard errors at 10^5 draws of one "
        "device at 1 s and at ten years, against the hand values of tests/cases/bti_hand.toml, and for every device of "
        "a drawn clkinvkapwr_2 at its own duty, by tests/test_bti.py and tests/test_montecarlo.py.",
        "",
        f"## Stage sigma against direct runs, {SAMPLES} samples at {record['stress']}",
        "",
        "Every cell, at its ring's third stage (the slew and load that stage sees in the fresh running ring) on both "
        "edges, and at the slowest, heaviest point of its last arc. The bound is 1 ps, and 10% of the direct sigma "
        "plus 0.05 ps at a ring stage and wherever the direct sigma passes 3 ps.",
        "",
        *mc.comparison_lines(comparisons),
        "",
        f"{len(comparisons) - len(missed)} of {len(comparisons)} points within their bound"
        + (f"; past it: {', '.join(f'{item.cell} {item.arc} {item.edge} ({item.gate.where})' for item in missed)}"
           if missed else "") + ".",
        "",
        f"## The clkinvkapwr_2 ring, {SAMPLES} samples at every stress time",
        "",
        "The running 11-stage ring's period: mean, sigma with its 95% interval, and mu + 3 sigma of the samples beside "
        "the calculator's period at the summed and the stacked corner. The corners put every transistor at its own "
        "tail at once, which no sample of a whole ring does.",
        "",
        *ring_lines(record),
        "",
        "## Cost",
        "",
        *cost_lines(record),
        "",
    ])


def write(command: str, workers: int, out: Path | None = None) -> Path:
    record = run(command, workers)
    path = (out or paths.project_root() / "reports") / "montecarlo.md"
    files.write_text(path, report(record))
    return path
