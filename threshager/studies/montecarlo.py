"""Monte Carlo of a stage, a path and a ring: defect-level BTI and process samples of every transistor, evaluated
through the aging model and compared with direct ngspice runs of the same samples.

Each sample gives every transistor of an instance a BTI shift drawn defect by defect (bti.draw_defects: a Poisson
number of defects with mean W·L·D, an exponential step of mean s/(W·L) each, an emission time drawn log-normally,
and each defect occupied with its capture probability at the stress time and the device's duty) and a process shift
drawn from a normal of 0 mV mean and 10 mV sigma. A sample's defects are drawn once and read at every stress time,
so it is one instance aging. One generator, seeded by the run's seed and the instance's stream, gives the draws, so a
run is the same wherever it is repeated.
"""

from __future__ import annotations

import math
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from statistics import NormalDist

import numpy as np

from ..kit import files, netlist, paths
from ..kit.kit import FRESH_CORNER
from ..model import modelbuild, playback
from ..model.agingmodel import HIGHEST_MV, LOWEST_MV, ArcModel, Model
from ..shifts import bti, cornernets, landing, stress as stress_map, variation
from ..timing import dcalc, ring

SAMPLES_LEAST = 50
SAMPLES_MOST = 200
CONFIDENCE = 0.95


class MonteCarloError(ValueError):
    pass


@dataclass(frozen=True)
class Sampling:
    """The count of samples and the seed of a run."""

    samples: int
    seed: int | None

    def __post_init__(self) -> None:
        if isinstance(self.samples, bool) or not isinstance(self.samples, int):
            raise MonteCarloError(f"the count of samples {self.samples!r} is not a whole number")
        if not SAMPLES_LEAST <= self.samples <= SAMPLES_MOST:
            raise MonteCarloError(f"a run holds {SAMPLES_LEAST} to {SAMPLES_MOST} samples, not {self.samples}")
        if self.seed is None:
            raise MonteCarloError("a run needs a seed, so that it can be repeated; give --seed")
        if isinstance(self.seed, bool) or not isinstance(self.seed, int) or self.seed < 0:
            raise MonteCarloError(f"the seed {self.seed!r} is not a whole number of 0 or more")


@dataclass(frozen=True)
class Sample:
    """One sample of an instance: each device's BTI and process shift in mV."""

    index: int
    bti_mv: dict[str, float]
    process_mv: dict[str, float]

    @property
    def shifts_mv(self) -> dict[str, float]:
        return {name: self.bti_mv[name] + self.process_mv[name] for name in self.bti_mv}


def generator(sampling: Sampling, *stream: int) -> np.random.Generator:
    """The generator of one stream of a run: the seed and the stream's numbers, such as the instance's index."""
    return np.random.default_rng([sampling.seed, *stream])


@dataclass(frozen=True)
class Drawn:
    """The run's draws of one instance: every device's defects and process shift for each sample. The defects are
    drawn once, so a sample is one instance aging through every stress time."""

    cell: str
    samples: int
    defects: dict[str, bti.Defects]
    process_mv: dict[str, np.ndarray]

    def at(self, stress_s: float) -> list[Sample]:
        """Every sample's shifts at a stress time."""
        aging = {name: defects.shifts(stress_s) for name, defects in self.defects.items()}
        return [Sample(index, {name: float(values[index]) for name, values in aging.items()},
                       {name: float(values[index]) for name, values in self.process_mv.items()})
                for index in range(self.samples)]


def draw(body: netlist.Netlist, duties: dict[str, float], sampling: Sampling, rng: np.random.Generator) -> Drawn:
    """The run's samples of one instance: each device's defects at its own stress duty and its process shift."""
    missing = sorted({device.name for device in body.devices} - set(duties))
    if missing:
        raise MonteCarloError(f"{body.cell}: no stress duty for devices {missing}")
    count = sampling.samples
    defects = {device.name: bti.draw_defects(device.width_nm, device.length_nm, duties[device.name], count, rng)
               for device in body.devices}
    process = {device.name: variation.sample_process(count, rng) for device in body.devices}
    return Drawn(body.cell, count, defects, process)


def checked_shifts(sample: Sample, where: str) -> dict[str, float]:
    """The sample's device shifts, each inside the model's range; a shift outside it is an error naming it."""
    shifts = sample.shifts_mv
    for name, value in shifts.items():
        if not (math.isfinite(value) and LOWEST_MV <= value <= HIGHEST_MV):
            raise MonteCarloError(f"{where} sample {sample.index}: device {name} is shifted by {value:.2f} mV, "
                                  f"outside the aging model's {LOWEST_MV:g} to +{HIGHEST_MV:g} mV; the model does not "
                                  "extrapolate")
    return shifts


def outside(samples: list[Sample]) -> int:
    """How many samples hold a device shift outside the model's range."""
    return sum(1 for sample in samples
               if any(not LOWEST_MV <= value <= HIGHEST_MV for value in sample.shifts_mv.values()))


# statistics

@dataclass(frozen=True)
class Spread:
    """Mean and sigma of a quantity over the samples, with the interval on sigma at CONFIDENCE."""

    samples: int
    mean: float
    sigma: float
    sigma_low: float
    sigma_high: float

    @property
    def mean_plus_three_sigma(self) -> float:
        return self.mean + 3.0 * self.sigma


def chi_square_quantile(probability: float, freedom: int) -> float:
    """The Wilson-Hilferty quantile of the chi-square distribution; tests/test_montecarlo.py holds it within 0.1% of
    the table at 49 and 199 degrees of freedom, the ends of a run's samples."""
    if not 0.0 < probability < 1.0 or freedom < 1:
        raise MonteCarloError(f"no chi-square quantile at {probability} with {freedom} degrees of freedom")
    z = NormalDist().inv_cdf(probability)
    share = 2.0 / (9.0 * freedom)
    return freedom * (1.0 - share + z * math.sqrt(share)) ** 3


def spread(values) -> Spread:
    """Sample mean and sigma (n - 1), and the interval on sigma from the chi-square distribution."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise MonteCarloError(f"a spread needs at least two values, not {values.size}")
    if not np.all(np.isfinite(values)):
        raise MonteCarloError("a sampled value is not a number")
    freedom = values.size - 1
    sigma = float(values.std(ddof=1))
    tail = (1.0 - CONFIDENCE) / 2.0
    return Spread(int(values.size), float(values.mean()), sigma,
                  sigma * math.sqrt(freedom / chi_square_quantile(1.0 - tail, freedom)),
                  sigma * math.sqrt(freedom / chi_square_quantile(tail, freedom)))


# a stage through the aging model

def stage_delays(model: Model, arc: ArcModel, edge: str, slew: float, load: float,
                 samples: list[Sample]) -> np.ndarray:
    """The aged delay in ps of one arc's edge at a point for every sample, fresh plus the model's change."""
    fresh_ps = arc.fresh_value(f"cell_{edge}", slew, load) * model.time_unit_ps
    found = []
    for sample in samples:
        groups = model.group_shifts(checked_shifts(sample, model.cell))
        found.append(fresh_ps + arc.change(edge, slew, load, groups, model.levels_mv)[0])
    return np.array(found)


# the same samples in ngspice

LANDING_BATCH = 10

@dataclass(frozen=True)
class DirectStage:
    """A stage's delays in ps from ngspice, fresh and for every sample's own netlist."""

    fresh_ps: float
    delays_ps: np.ndarray
    landing_worst_mv: float
    netlists: int


def sample_text(body: netlist.Netlist, sample: Sample, label: str) -> str:
    """A sample's own netlist of the cell: a gate source in series with every gate carries the device's shift."""
    return netlist.write(body, sample.shifts_mv, f"{body.cell}, Monte Carlo sample {sample.index} of {label}, "
                                                 "written by thresh-ager montecarlo")


def sample_netlists(cell: str, samples: list[Sample], folder: Path, label: str) -> dict[str, tuple[Path, dict]]:
    """Every sample's own netlist of the cell, by tag, with the shifts its gate sources must carry."""
    body = netlist.read(cornernets.corner_netlist_path(FRESH_CORNER, cell), cell)
    written = {}
    for sample in samples:
        path = folder / f"{tag(sample)}.sp"
        files.write_text(path, sample_text(body, sample, label))
        written[tag(sample)] = (path, sample.shifts_mv)
    return written


def tag(sample: Sample) -> str:
    return f"s{sample.index:03d}"


def direct_stage(model: Model, pin: str, output: str, edge: str, slew: float, load: float, samples: list[Sample],
                 label: str, executor) -> DirectStage:
    """The same samples' delays of one arc's edge at a point, each on a netlist of its own after the landing test."""
    cell = model.cell
    folder = paths.build() / "montecarlo" / "netlists" / cell / label
    written = sample_netlists(cell, samples, folder, label)
    fresh_path = cornernets.corner_netlist_path(FRESH_CORNER, cell)
    # the landing test of every sample netlist, LANDING_BATCH netlists a run
    names = list(written)
    batches = [executor.submit(landing.landing_many, fresh_path, {name: written[name] for name in names[start:start
                                                                                                     + LANDING_BATCH]},
                               cell, paths.runs_folder("montecarlo", "landing", cell, label, f"batch{start:03d}"))
               for start in range(0, len(names), LANDING_BATCH)]
    worst = 0.0
    for batch in batches:
        for found in batch.result().values():
            landing.check(found)
            worst = max(worst, abs(landing.worst(found).miss_mv))
    reference = modelbuild.fresh_setup(cell, "montecarlo", paths.runs_folder("montecarlo", cell, label, "fresh"),
                                       executor, None)
    key = (pin, output, edge)
    cases = modelbuild.edge_cases(reference)
    if key not in cases:
        raise MonteCarloError(f"{cell} has no arc {pin} to {output} with an output {edge}")
    every = {"fresh": reference}
    for name, (path, _) in written.items():
        every[name] = modelbuild.netlist_setup(path, cell, "montecarlo",
                                               paths.runs_folder("montecarlo", cell, label, name), executor, None,
                                               reference.nodesets)
    measured = modelbuild.measure(every, {key: cases[key]}, [(slew, load)],
                                  lambda item, at_slew, at_load: playback.fresh_slowest(model, item, at_slew, at_load))
    unit = model.time_unit_ps
    return DirectStage(measured["fresh"][(key, slew, load)][0] * unit,
                       np.array([measured[tag(sample)][(key, slew, load)][0] * unit for sample in samples]),
                       worst, len(written))


# sigma against the direct runs

SIGMA_PS = 1.0
SIGMA_SHARE = 0.10
SIGMA_FLOOR_PS = 0.05
# where the direct sigma passes this, the tighter bound holds
TIGHT_ABOVE_PS = 3.0


@dataclass(frozen=True)
class SigmaGate:
    """The calculator's sigma against the direct runs' at one point: within 1 ps, and within 10% plus 0.05 ps at
    a ring stage's point and wherever the direct sigma passes 3 ps."""

    where: str
    calculator: Spread
    direct: Spread
    tight: bool

    @property
    def bound_ps(self) -> float:
        if self.tight or self.direct.sigma > TIGHT_ABOVE_PS:
            return min(SIGMA_PS, SIGMA_SHARE * self.direct.sigma + SIGMA_FLOOR_PS)
        return SIGMA_PS

    @property
    def error_ps(self) -> float:
        return abs(self.calculator.sigma - self.direct.sigma)

    @property
    def share(self) -> float:
        return self.error_ps / self.bound_ps

    @property
    def passed(self) -> bool:
        return self.share <= 1.0


# a design's instances and a ring's

def instance_duties(design, library, port_duties: dict[str, float]) -> dict[str, dict[str, float]]:
    """Every device's stress duty of every instance, from the ports' duties carried through the cell functions."""
    nets = dcalc.net_duties(design, library, port_duties)
    found = {}
    for instance in design.instances:
        timing = library[instance.cell]
        inputs = {pin: nets[net] for pin, net in instance.pins.items() if timing.directions[pin] == "input"}
        found[instance.name] = stress_map.device_duties(timing.netlist, timing.points(), inputs, timing.cell)
    return found


def design_draws(design, library, duties: dict[str, dict[str, float]], sampling: Sampling,
                 stream: int = 0) -> dict[str, Drawn]:
    """Every instance's draws, each instance from a stream of its own."""
    return {instance.name: draw(library[instance.cell].netlist, duties[instance.name], sampling,
                                generator(sampling, stream, index))
            for index, instance in enumerate(design.instances)}


def design_samples(name: str, draws: dict[str, Drawn], stress_s: float) -> list[dict[str, dict[str, float]]]:
    """For each sample at a stress time, every instance's device shifts, each inside the model's range."""
    at = {instance: drawn.at(stress_s) for instance, drawn in draws.items()}
    count = next(iter(draws.values())).samples
    return [{instance: checked_shifts(samples[index], f"{name} {instance}") for instance, samples in at.items()}
            for index in range(count)]


def path_delays(design, library, ports, wires, time_text: str, samples: list[dict[str, dict[str, float]]],
                start: str | None = None, end: str | None = None) -> np.ndarray:
    """The path's delay in ps for every sample: the worst path, or the latest from start to end."""
    stress = dcalc.Stress(time_text, "mean")
    found = []
    for shifts in samples:
        timing = dcalc.time_design(design, library, ports, wires, stress, shifts=shifts)
        path = dcalc.path_between(timing, library, start, end) if start or end else timing.worst
        found.append(path[-1].arrival * 1e3)
    return np.array(found)


def ring_periods(item, library, time_text: str, samples: list[dict[str, dict[str, float]]]) -> np.ndarray:
    """The running ring's period in ps for every sample."""
    stress = ring.stress_of("running", time_text, "mean")
    return np.array([ring.calculate(item, library, stress, shifts).period_ns * 1e3 for shifts in samples])


def ring_duties(item, library) -> tuple[object, dict[str, dict[str, float]]]:
    """The running ring's open chain and the stress duty of every device of every stage."""
    chain = item.chain(item.enable.run_level)
    return chain, instance_duties(chain, library, {ring.LOOP_IN: ring.RUNNING_DUTY})


# a run: one quantity at every stress time

@dataclass
class Point:
    """The spread of one quantity at one stress time, in ps, and how many samples fell outside the model: none in a
    finished run, since the first such sample stops it with its device and shift named."""

    time: str
    seconds: float
    spread: Spread
    values: np.ndarray
    outside: int


@dataclass
class Run:
    what: str
    quantity: str
    sampling: Sampling
    points: list[Point]
    fresh_ps: float
    # for a ring: the period at the summed and the stacked corner of each stress time, in ps
    corners_ps: dict[str, dict[str, float]] | None = None
    # the draws and their evaluation at every stress time, without reading the library
    seconds: float = 0.0
    workers: int = 1


def stage_run(cell: str, pin: str, output: str, edge: str, slew: float, load: float, sampling: Sampling,
              times: list[str], input_duty: float = 0.5) -> Run:
    """One arc's delay at a point through the aging model, every input at one duty."""
    timing = dcalc.load_cell(cell)
    model = timing.model
    arc = model.arc(pin, output)
    if edge not in ("rise", "fall"):
        raise MonteCarloError(f"edge {edge!r} is neither rise nor fall")
    duties = stress_map.device_duties(timing.netlist, timing.points(), {name: input_duty for name in timing.cell.inputs},
                                      timing.cell)
    started = time.perf_counter()
    drawn = draw(timing.netlist, duties, sampling, generator(sampling, 0))
    points = []
    for text in times:
        seconds = bti.parse_stress_time(text)
        values = stage_delays(model, arc, edge, slew, load, drawn.at(seconds))
        points.append(Point(text, seconds, spread(values), values, 0))
    return Run(f"{cell} {pin} to {output} {edge} at {slew:g} ns and {load:g} pF", "delay", sampling, points,
               arc.fresh_value(f"cell_{edge}", slew, load) * model.time_unit_ps,
               seconds=time.perf_counter() - started)


def path_run(design, library, ports, wires, sampling: Sampling, times: list[str], start: str | None = None,
             end: str | None = None) -> Run:
    """A design's path delay: the worst path, or the latest from start to end, sample by sample."""
    duties = instance_duties(design, library, ports.duties)
    started = time.perf_counter()
    draws = design_draws(design, library, duties, sampling)
    points = []
    for text in times:
        seconds = bti.parse_stress_time(text)
        values = path_delays(design, library, ports, wires, text, design_samples(design.name, draws, seconds),
                             start, end)
        points.append(Point(text, seconds, spread(values), values, 0))
    elapsed = time.perf_counter() - started
    fresh = dcalc.time_design(design, library, ports, wires, dcalc.Stress())
    path = dcalc.path_between(fresh, library, start, end) if start or end else fresh.worst
    ends = f"from {start or 'any input'} to {end or 'any output'}" if start or end else "worst path"
    return Run(f"{design.name} {ends}", "delay", sampling, points, path[-1].arrival * 1e3, seconds=elapsed)


CORNER_STATISTICS = ("summed", "stacked")


_worker_ring: dict = {}


def _start_ring_worker(cell: str, stages: int, wire_pf: float) -> None:
    item = ring.make(cell, stages, wire_pf)
    _worker_ring["ring"], _worker_ring["library"] = item, ring.load_library(item)


def _ring_worker_periods(text: str, samples: list[dict[str, dict[str, float]]]) -> np.ndarray:
    return ring_periods(_worker_ring["ring"], _worker_ring["library"], text, samples)


def ring_run(item, library, sampling: Sampling, times: list[str], workers: int = 1) -> Run:
    """A running ring's period sample by sample, and the calculator's period at the summed and stacked corners.

    With more than one worker the stress times are shared among that many processes, each of which reads the
    library once.
    """
    chain, duties = ring_duties(item, library)
    started = time.perf_counter()
    draws = design_draws(chain, library, duties, sampling)
    at = {text: design_samples(item.name, draws, bti.parse_stress_time(text)) for text in times}
    if workers > 1:
        with ProcessPoolExecutor(max_workers=workers, initializer=_start_ring_worker,
                                 initargs=(item.cell, item.stages, item.wire_pf)) as pool:
            futures = {text: pool.submit(_ring_worker_periods, text, at[text]) for text in times}
            periods = {text: future.result() for text, future in futures.items()}
    else:
        periods = {text: ring_periods(item, library, text, at[text]) for text in times}
    elapsed = time.perf_counter() - started
    points = []
    corners_ps: dict[str, dict[str, float]] = {}
    for text in times:
        seconds = bti.parse_stress_time(text)
        values = periods[text]
        points.append(Point(text, seconds, spread(values), values, 0))
        corners_ps[text] = {}
        for statistic in CORNER_STATISTICS:
            stress = ring.stress_of("running", text, statistic)
            corners_ps[text][statistic] = ring.calculate(item, library, stress,
                                                         ring.shifts(item, library, stress)).period_ns * 1e3
    fresh = ring.calculate(item, library, ring.stress_of("running", "", "fresh"))
    return Run(item.name, "period", sampling, points, fresh.period_ns * 1e3, corners_ps, elapsed, workers)


# printing and files

def table_lines(run: Run) -> list[str]:
    """The mean and sigma with its interval at every stress time; for a ring, the corners beside mu + 3 sigma."""
    percent = f"{CONFIDENCE:.0%}"
    lines = [f"{run.what}: {run.quantity}, {run.sampling.samples} samples, seed {run.sampling.seed}; "
             f"fresh {run.fresh_ps:.2f} ps", ""]
    head = f"{'stress':>8} {'mean ps':>10} {'sigma ps':>9} {percent + ' interval on sigma':>24}"
    if run.corners_ps is not None:
        head += f" {'mu+3sigma of samples ps':>24} {'summed corner ps':>17} {'stacked corner ps':>18}"
    lines.append(head + f" {'outside the model':>18}")
    for point in run.points:
        found = point.spread
        line = (f"{point.time:>8} {found.mean:10.2f} {found.sigma:9.3f} "
                f"{f'{found.sigma_low:.3f} to {found.sigma_high:.3f}':>24}")
        if run.corners_ps is not None:
            corners = run.corners_ps[point.time]
            line += f" {found.mean_plus_three_sigma:24.2f} {corners['summed']:17.2f} {corners['stacked']:18.2f}"
        lines.append(line + f" {point.outside:>18}")
    if run.corners_ps is not None:
        lines += ["", f"mu+3sigma is the sample mean plus three sample sigmas of {run.sampling.samples} samples, not a "
                      "sampled quantile, which so few samples cannot place."]
    return lines


CSV_HEADER = ["stress_time", "seconds", "samples", "seed", "mean_ps", "sigma_ps", "sigma_low_ps", "sigma_high_ps",
              "mean_plus_3_sigma_ps", "summed_corner_ps", "stacked_corner_ps", "outside_the_model"]


def csv_rows(run: Run) -> list[list]:
    rows = []
    for point in run.points:
        found = point.spread
        corners = run.corners_ps.get(point.time, {}) if run.corners_ps is not None else {}
        rows.append([point.time, point.seconds, found.samples, run.sampling.seed, found.mean, found.sigma,
                     found.sigma_low, found.sigma_high, found.mean_plus_three_sigma, corners.get("summed", ""),
                     corners.get("stacked", ""), point.outside])
    return rows


def plot(path: Path, command: str, run: Run) -> Path:
    """A histogram of the last stress time's samples; for a ring, also the frequency's mean and its 3 sigma band."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    panels = 2 if run.corners_ps is not None else 1
    figure, axes = plt.subplots(1, panels, figsize=(6.4 * panels / 1.4, 3.8), squeeze=False)
    last = run.points[-1]
    axes[0][0].hist(last.values, bins=20, color="0.6", edgecolor="0.3")
    axes[0][0].set_xlabel(f"{run.quantity} at {last.time} (ps)")
    axes[0][0].set_ylabel("samples")
    axes[0][0].set_title(f"{run.sampling.samples} samples, seed {run.sampling.seed}", fontsize=9)
    if run.corners_ps is not None:
        frequency = [[1e6 / value for value in point.values] for point in run.points]
        means = np.array([np.mean(values) for values in frequency])
        sigmas = np.array([np.std(values, ddof=1) for values in frequency])
        seconds = [point.seconds for point in run.points]
        band = axes[0][1]
        band.plot(seconds, means, marker="o", markersize=3, label="mean")
        band.fill_between(seconds, means - 3 * sigmas, means + 3 * sigmas, alpha=0.3, label="mean ± 3 sigma")
        band.axhline(1e6 / run.fresh_ps, color="0.5", linestyle=":", label="fresh")
        band.set_xscale("log")
        band.set_xlabel("stress time (s)")
        band.set_ylabel("frequency (MHz)")
        band.grid(True, which="both", alpha=0.3)
        band.legend(fontsize=8)
    figure.suptitle(run.what, fontsize=9)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return files.write_figure(path, command, figure)


# the stage comparison: the calculator and the direct runs on the same samples

STAGE_INPUT_DUTY = 0.5


@dataclass
class StageComparison:
    cell: str
    arc: str
    edge: str
    slew: float
    load: float
    time: str
    gate: SigmaGate
    direct: DirectStage


def ring_stage_point(cell: str, edge: str) -> tuple[str, str, float, float]:
    """The loop arc of the cell's fresh running ring and the slew and load of its third stage's output edge."""
    item = ring.make(cell)
    calculated = ring.calculate(item, ring.load_library(item), ring.stress_of("running", "", "fresh"))
    instance, arc = item.stage_arcs()[2]
    for delay in calculated.timing.arcs:
        if (delay.instance, delay.pin, delay.output, delay.out_edge) == (instance, arc.pin, arc.output, edge):
            return arc.pin, arc.output, delay.slew, delay.load
    raise MonteCarloError(f"the ring of {cell} times no {edge} output of {instance}")


def stage_comparison(cell: str, pin: str, output: str, edge: str, slew: float, load: float, sampling: Sampling,
                     time_text: str, where: str, tight: bool, executor) -> StageComparison:
    """The sigma of one arc's delay from the aging model against direct runs of the same samples."""
    timing = dcalc.load_cell(cell)
    model = timing.model
    duties = stress_map.device_duties(timing.netlist, timing.points(),
                                      {name: STAGE_INPUT_DUTY for name in timing.cell.inputs}, timing.cell)
    samples = draw(timing.netlist, duties, sampling, generator(sampling, 0)).at(bti.parse_stress_time(time_text))
    calculated = stage_delays(model, model.arc(pin, output), edge, slew, load, samples)
    label = f"{pin}_{output}_{edge}_{slew:g}_{load:g}_{time_text}_{sampling.samples}_seed{sampling.seed}"
    direct = direct_stage(model, pin, output, edge, slew, load, samples, label, executor)
    gate = SigmaGate(where, spread(calculated), spread(direct.delays_ps), tight)
    return StageComparison(cell, f"{pin} to {output}", edge, slew, load, time_text, gate, direct)


def comparison_lines(found: list[StageComparison]) -> list[str]:
    """The calculator's and the direct runs' mean and sigma at each point, and the sigma gate."""
    lines = ["| cell | arc, edge | slew (ns) | load (pF) | stress | point | samples | mean, calculator (ps) | "
             "mean, direct (ps) | sigma, calculator (ps) | sigma, direct (ps) | bound (ps) | share | passes |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for item in found:
        gate = item.gate
        lines.append(f"| {item.cell.removeprefix('sky130_fd_sc_hd__')} | {item.arc}, {item.edge} | {item.slew:.4g} | "
                     f"{item.load:.4g} | {item.time} | {gate.where} | {gate.direct.samples} | "
                     f"{gate.calculator.mean:.2f} | {gate.direct.mean:.2f} | {gate.calculator.sigma:.3f} | "
                     f"{gate.direct.sigma:.3f} | {gate.bound_ps:.3f} | {gate.share:.2f} | "
                     f"{'yes' if gate.passed else 'no'} |")
    return lines
