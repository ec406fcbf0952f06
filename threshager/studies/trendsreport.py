"""reports/trends.md with its CSV files and plots."""

from __future__ import annotations

import math
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import delvto, fanout, trends
from ..kit import files, kit as kit_module, modelcards, paths
from ..shifts import bti, variation  # noqa: E402

FANOUT_TIMES = ("1s", "1e2s", "1e4s", "1e5s", "1e6s", "1e7s", "10y")
FANOUT_DUTY = "in50"
FANOUT_STATISTICS = ("process", "stacked", "summed")
ALTER_CORNER = f"{kit_module.FRESH_CORNER}_10y_{FANOUT_DUTY}_stacked"


@dataclass
class Study:
    command: str
    samples: int
    workers: int
    cells: list[str]
    built_cells: list[str]
    sizes: list[trends.KitSize]
    moments: list[trends.MomentPoint]
    checks: list[trends.Check]
    tails: list[trends.TailRow]
    devices: list[dict]
    fanout_times: tuple[str, ...]
    fanout: dict[str, fanout.Delays]
    fresh_timing: fanout.Timing
    ramp: fanout.Delays
    alter: dict[str, dict]


def fanout_corner(time: str, statistic: str) -> str:
    return f"{kit_module.FRESH_CORNER}_{time}_{FANOUT_DUTY}_{statistic}"


def run(command: str, cells: list[str], built_cells: list[str], samples: int, workers: int,
        fanout_times=FANOUT_TIMES) -> Study:
    sizes = trends.kit_sizes(cells)
    with ProcessPoolExecutor(max_workers=workers) as pool:
        moments = trends.moment_points([(size.width_nm, size.length_nm) for size in sizes], samples, pool)
    checks = trends.statement_checks(moments)
    tails = trends.tail_rows([(size.width_nm, size.length_nm) for size in sizes])
    devices = trends.device_rows(built_cells)

    names = [kit_module.FRESH_CORNER] + [fanout_corner(time, statistic)
                                         for time in fanout_times for statistic in FANOUT_STATISTICS]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(fanout.timing, name) for name in names}
        timings = {name: future.result() for name, future in futures.items()}
    delays = {name: timing.delay for name, timing in timings.items()}

    # after the pool, since these runs share the corners' run folders
    fresh_timing = timings[kit_module.FRESH_CORNER]
    ramp = fanout.ramp_delays(kit_module.FRESH_CORNER, fresh_timing.transition)
    alter = {
        modelcards.ZEROED: fanout.alter_check(ALTER_CORNER, cards=modelcards.ZEROED),
        modelcards.KIT: fanout.alter_check(ALTER_CORNER, gate_source=delays.get(ALTER_CORNER), cards=modelcards.KIT),
    }
    return Study(command, samples, workers, cells, built_cells, sizes, moments, checks, tails, devices,
                 tuple(fanout_times), delays, fresh_timing, ramp, alter)


# files

def _time_label(seconds: float) -> str:
    if math.isclose(seconds, 10 * bti.YEAR_S):
        return "10 y"
    return f"1e{round(math.log10(seconds))} s" if seconds >= 10 else f"{seconds:g} s"


MOMENT_HEADER = ["study", "width_nm", "length_nm", "duty", "time_s", "log10_tau_sd", "seed",
                 "exact_mean_mv", "exact_sigma_mv", "sampled_mean_mv", "sampled_sigma_mv",
                 "mean_standard_error_mv", "sigma_standard_error_mv"]


def _moment_row(point: trends.MomentPoint) -> list:
    return [point.study, point.width_nm, point.length_nm, point.duty, point.time_s, point.log10_tau_sd, point.seed,
            point.exact_mean_mv, point.exact_sigma_mv, point.sampled_mean_mv, point.sampled_sigma_mv,
            point.mean_error_mv, point.sigma_error_mv]


def _study_plot(study: Study, name: str, x_of, x_label: str, log_x: bool, group_of, label_of, folder: Path) -> None:
    figure, (mean_axes, sigma_axes) = plt.subplots(1, 2, figsize=(9, 3.6))
    points = [p for p in study.moments if p.study == name]
    for group in sorted({group_of(p) for p in points}):
        rows = sorted((p for p in points if group_of(p) == group), key=x_of)
        x = [x_of(p) for p in rows]
        line, = mean_axes.plot(x, [p.exact_mean_mv for p in rows], label=f"{label_of(group)} exact")
        mean_axes.plot(x, [p.sampled_mean_mv for p in rows], "o", color=line.get_color(), markersize=4,
                       label=f"{label_of(group)} sampled")
        sigma_axes.plot(x, [p.exact_sigma_mv for p in rows], color=line.get_color())
        sigma_axes.plot(x, [p.sampled_sigma_mv for p in rows], "o", color=line.get_color(), markersize=4)
    for axes, what in ((mean_axes, "mean"), (sigma_axes, "sigma")):
        axes.set_xlabel(x_label)
        axes.set_ylabel(f"{what} of the shift (mV)")
        axes.grid(True, alpha=0.3)
        if log_x:
            axes.set_xscale("log")
    mean_axes.legend(fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    files.write_figure(folder / f"{name}.png", study.command, figure)


def _fanout_plot(study: Study, folder: Path) -> None:
    figure, axes_pair = plt.subplots(1, 2, figsize=(9, 3.6))
    seconds = [bti.parse_stress_time(time) for time in study.fanout_times]
    fresh = study.fanout[kit_module.FRESH_CORNER]
    for axes, edge in zip(axes_pair, ("rise", "fall")):
        axes.axhline(getattr(fresh, f"{edge}_ps"), color="0.5", linestyle=":", label="fresh")
        for statistic, style in zip(FANOUT_STATISTICS, ("--", "-.", "-")):
            values = [getattr(study.fanout[fanout_corner(time, statistic)], f"{edge}_ps") for time in study.fanout_times]
            axes.plot(seconds, values, style, marker="o", markersize=3, label=statistic)
        axes.set_xscale("log")
        axes.set_xlabel("stress time (s)")
        axes.set_ylabel(f"cell {edge} delay (ps)")
        axes.grid(True, alpha=0.3)
    axes_pair[0].legend(fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    files.write_figure(folder / "fanout.png", study.command, figure)


def write_files(study: Study, folder: Path) -> list[Path]:
    folder.mkdir(parents=True, exist_ok=True)
    files.write_csv(folder / "moments.csv", study.command, MOMENT_HEADER, [_moment_row(p) for p in study.moments])
    files.write_csv(folder / "tails.csv", study.command,
         ["width_nm", "length_nm", "duty", "time_s", "mean_bti_mv", "sigma_bti_mv", "process_mv", "stacked_mv",
          "summed_normal_mv", "summed_exact_mv", "normal_minus_exact_mv"],
         [[row.width_nm, row.length_nm, row.duty, row.time_s, row.mean_bti_mv, row.sigma_bti_mv, row.process_mv,
           row.stacked_mv, row.summed_mv, row.exact_mv, row.normal_error_mv] for row in study.tails])
    header = list(study.devices[0]) if study.devices else []
    files.write_csv(folder / "devices.csv", study.command, header, [list(row.values()) for row in study.devices])
    rows = []
    for name, delays in study.fanout.items():
        rows.append([name, delays.rise_ps, delays.fall_ps])
    files.write_csv(folder / "fanout.csv", study.command, ["corner", "cell_rise_ps", "cell_fall_ps"], rows)

    _study_plot(study, "time", lambda p: p.time_s, "stress time (s), DF 1.0", True,
                lambda p: p.width_nm, lambda width: f"W {width:g} nm", folder)
    _study_plot(study, "duty", lambda p: p.duty, f"device stress duty DF, {trends.PAPER_TIME_S:g} s", False,
                lambda p: p.width_nm, lambda width: f"W {width:g} nm", folder)
    _study_plot(study, "size", lambda p: p.width_nm, f"width (nm), DF 1.0, {trends.PAPER_TIME_S:g} s", False,
                lambda p: p.length_nm, lambda length: f"L {length:g} nm", folder)
    _study_plot(study, "spread", lambda p: p.time_s, f"stress time (s), DF 1.0, W {trends.SPREAD_WIDTH_NM:g} nm",
                True, lambda p: p.log10_tau_sd, lambda spread: f"sd {spread:g} decades", folder)
    _fanout_plot(study, folder)
    return sorted(folder.iterdir())


# the report

def _table(header: list[str], rows: list[list[str]]) -> str:
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def _short(cell: str) -> str:
    return cell.removeprefix("sky130_fd_sc_hd__")


def _point(study: Study, name: str, **where) -> trends.MomentPoint:
    found = [p for p in study.moments if p.study == name and all(getattr(p, key) == value for key, value in where.items())]
    if len(found) != 1:
        raise trends.TrendError(f"{len(found)} {name} points at {where}")
    return found[0]


def _moment_cells(point: trends.MomentPoint) -> list[str]:
    return [f"{point.exact_mean_mv:.3f}", f"{point.sampled_mean_mv:.3f}",
            f"{point.exact_sigma_mv:.3f}", f"{point.sampled_sigma_mv:.3f}"]


def _statements(study: Study) -> str:
    rows = [[check.statement, check.finding, "holds" if check.passed else "**does not hold**"] for check in study.checks]
    zero = _point(study, "duty", width_nm=trends.SPREAD_WIDTH_NM, duty=0.0)
    full = _point(study, "duty", width_nm=trends.SPREAD_WIDTH_NM, duty=1.0)
    first = _point(study, "time", width_nm=trends.SPREAD_WIDTH_NM, time_s=trends.TIMES_S[0])
    last = _point(study, "time", width_nm=trends.SPREAD_WIDTH_NM, time_s=trends.TIMES_S[-1])
    worst, where = trends.score(study.moments)
    return "\n".join([
        "## The paper's statements",
        "",
        "Each statement of section \"Analytical Model of BTI Variation\" is checked on the exact moments. "
        f"\"Small\" means at most {trends.SMALL_SHIFT_MV:g} mV, the Vth landing bound and so the smallest shift "
        "the project resolves.",
        "",
        _table(["statement", "our model", "result"], rows),
        "",
        "Two statements hold only in degree.",
        "",
        f"- The paper says the threshold stays constant at DF 0. Our relaxed capture time (100 times the emission "
        f"time) still fills about 1% of the defects, so at {trends.PAPER_TIME_S:g} s the mean at DF 0 is "
        f"{zero.exact_mean_mv:.3f} mV, {100 * zero.exact_mean_mv / full.exact_mean_mv:.2f}% of the "
        f"{full.exact_mean_mv:.2f} mV at DF 1.",
        f"- The paper says the sigma stays mostly constant with stress time. Ours follows the square root of the "
        f"mean, from {first.exact_sigma_mv:.3f} mV at 1 s to {last.exact_sigma_mv:.3f} mV at ten years "
        f"(W = {trends.SPREAD_WIDTH_NM:g} nm, DF 1.0), "
        f"{100 * (last.exact_sigma_mv / first.exact_sigma_mv - 1):+.1f}% while the mean moves "
        f"{100 * (last.exact_mean_mv / first.exact_mean_mv - 1):+.1f}%.",
        "",
        f"The sampled figures lie at most {worst:.2f} standard errors from the exact ones "
        f"({where.study} study, W = {where.width_nm:g} nm, DF {where.duty:g}, {_time_label(where.time_s)}, "
        f"seed {where.seed}). This is a score of one fixed draw, not a gate.",
    ])


def _moment_sections(study: Study) -> str:
    widths = trends.WIDTHS_NM
    time_rows = []
    for time_s in trends.TIMES_S:
        row = [_time_label(time_s)]
        for width in widths:
            point = _point(study, "time", width_nm=width, time_s=time_s)
            row += [f"{point.exact_mean_mv:.3f} / {point.sampled_mean_mv:.3f}",
                    f"{point.exact_sigma_mv:.3f} / {point.sampled_sigma_mv:.3f}"]
        time_rows.append(row)
    duty_rows = []
    for duty in trends.DUTIES:
        row = [f"{duty:g}"]
        for width in widths:
            point = _point(study, "duty", width_nm=width, duty=duty)
            row += [f"{point.exact_mean_mv:.3f} / {point.sampled_mean_mv:.3f}",
                    f"{point.exact_sigma_mv:.3f} / {point.sampled_sigma_mv:.3f}"]
        duty_rows.append(row)
    width_header = [text for width in widths for text in (f"mean, {width:g} nm", f"sigma, {width:g} nm")]
    size_rows = []
    for size in study.sizes:
        point = _point(study, "size", width_nm=size.width_nm, length_nm=size.length_nm)
        size_rows.append([f"{size.width_nm:g}", f"{size.length_nm:g}", ", ".join(size.models), str(size.devices),
                          *_moment_cells(point)])
    spread_rows = []
    for spread in trends.SPREADS:
        for time_s in trends.SPREAD_TIMES_S:
            point = _point(study, "spread", log10_tau_sd=spread, time_s=time_s)
            spread_rows.append([f"{spread:g}", _time_label(time_s), *_moment_cells(point)])
    moment_header = ["exact mean (mV)", "sampled mean", "exact sigma (mV)", "sampled sigma"]
    return "\n".join([
        "## Stress time",
        "",
        f"Device stress duty 1.0 and L = {trends.LENGTH_NM:g} nm. Each cell gives the exact figure and the "
        "sampled one, in mV.",
        "",
        _table(["stress time", *width_header], time_rows),
        "",
        "![mean and sigma against stress time](trends/time.png)",
        "",
        "## Device stress duty",
        "",
        f"At {trends.PAPER_TIME_S:g} s, the input time the paper states, and L = {trends.LENGTH_NM:g} nm.",
        "",
        _table(["DF", *width_header], duty_rows),
        "",
        "![mean and sigma against duty](trends/duty.png)",
        "",
        "## Device sizes of the kit's cells",
        "",
        f"Every W and L in the extracted netlists of {', '.join(_short(cell) for cell in study.cells)}, "
        f"at DF 1.0 and {trends.PAPER_TIME_S:g} s. The mean does not depend on the size, and the sigma falls "
        "with the square root of the area.",
        "",
        _table(["W (nm)", "L (nm)", "models", "devices", *moment_header], size_rows),
        "",
        "![sigma against width](trends/size.png)",
        "",
        "## Spread of the emission times",
        "",
        "The paper gives only the range of the log-normal emission times, 1e-9 s to 1e9 s. We read it as "
        f"log10(tau_el / 1 s) normal with mean 0 and a standard deviation of {bti.DEFAULT_PARAMS.log10_tau_sd:g} "
        "decades, cut at the range. The table shows what the spread does at "
        f"W = {trends.SPREAD_WIDTH_NM:g} nm, L = {trends.LENGTH_NM:g} nm and DF 1.0. A wider spread puts more "
        "defects beyond the stress time, so the early mean is lower and still growing at ten years.",
        "",
        _table(["sd (decades)", "stress time", *moment_header], spread_rows),
        "",
        "![mean and sigma against stress time for three spreads](trends/spread.png)",
    ])


def _tail_section(study: Study) -> str:
    rows = [[f"{row.width_nm:g} x {row.length_nm:g}", f"{row.duty:g}", f"{row.mean_bti_mv:.3f}",
             f"{row.sigma_bti_mv:.3f}", f"{row.process_mv:.2f}", f"{row.stacked_mv:.2f}", f"{row.summed_mv:.3f}",
             f"{row.exact_mv:.3f}", f"{row.normal_error_mv:+.3f}"] for row in study.tails]
    errors = [row.normal_error_mv for row in study.tails]
    savings = [row.stacked_mv - row.summed_mv for row in study.tails]
    return "\n".join([
        "## Corners and the exact tail",
        "",
        f"The shift of each kit device size after ten years, under the three corners of the architecture, with "
        f"mu_PV = {variation.MEAN_PV_MV:g} mV and sigma_PV = {variation.SIGMA_PV_MV:g} mV. The summed corner "
        "treats the BTI shift as normal. The exact column is the 0.99865 quantile (the normal 3 sigma point) of "
        "the compound Poisson-exponential BTI shift convolved with the process normal, found by numerical "
        "convolution of the exact BTI CDF with the process density.",
        "",
        _table(["W x L (nm)", "DF", "mu_BTI (mV)", "sigma_BTI (mV)", "process", "stacked", "summed, normal",
                "summed, exact", "normal - exact"], rows),
        "",
        f"{_normal_finding(errors)} The stacked corner sits {min(savings):.2f} to {max(savings):.2f} mV above the "
        "summed one.",
    ])


def _normal_finding(errors: list[float]) -> str:
    if max(errors) < 0:
        side = "below the exact quantile, so the normal assumption is slightly optimistic"
    elif min(errors) > 0:
        side = "above the exact quantile, so the normal assumption is slightly pessimistic"
    else:
        side = "either side of the exact quantile"
    return (f"The summed corner lies {min(abs(e) for e in errors):.3f} to {max(abs(e) for e in errors):.3f} mV "
            f"{side}. The process sigma dominates the sum, which keeps the skew of the BTI shift from showing.")


def _device_section(study: Study) -> str:
    corners = trends.SHIFT_CORNERS
    labels = [name.removeprefix(f"{kit_module.FRESH_CORNER}_10y_") for name in corners]
    duty_corners = {"in50": corners[0], "in00": corners[1], "in100": corners[2]}
    rows = []
    for row in study.devices:
        rows.append([_short(row["cell"]), row["device"], row["kind"].upper(), f"{row['width_nm']:g} x {row['length_nm']:g}",
                     row["gate"], *[f"{row[f'{name}_duty']:.3g}" for name in duty_corners.values()],
                     *[f"{row[f'{name}_mv']:.2f}" for name in corners]])
    return "\n".join([
        "## Shift of every device of the built cells",
        "",
        "The device stress duty comes from the stress map (one DC operating point per input vector of the "
        "extracted netlist, and for the latch one per level it holds, forced with .nodeset) with every input at "
        "the stated input duty, and the shift after ten years from the exact moments. These are the values the "
        "aged netlists carry.",
        "",
        _table(["cell", "device", "type", "W x L (nm)", "gate", *[f"DF at {key}" for key in duty_corners],
                *[f"{label} (mV)" for label in labels]], rows),
    ])


def _fanout_section(study: Study) -> str:
    fresh = study.fanout[kit_module.FRESH_CORNER]
    rows = []
    for time in study.fanout_times:
        row = [time]
        for edge in ("rise", "fall"):
            values = {statistic: getattr(study.fanout[fanout_corner(time, statistic)], f"{edge}_ps")
                      for statistic in FANOUT_STATISTICS}
            row += [f"{values[statistic]:.2f}" for statistic in FANOUT_STATISTICS]
        rows.append(row)
    last = study.fanout_times[-1]
    saving = []
    for edge in ("rise", "fall"):
        before = getattr(fresh, f"{edge}_ps")
        stacked = getattr(study.fanout[fanout_corner(last, "stacked")], f"{edge}_ps") - before
        summed = getattr(study.fanout[fanout_corner(last, "summed")], f"{edge}_ps") - before
        process = getattr(study.fanout[fanout_corner(last, "process")], f"{edge}_ps") - before
        saving.append(f"the {edge} delay moves {process:+.2f} ps at the process corner, {summed:+.2f} ps at the "
                      f"summed corner and {stacked:+.2f} ps at the stacked one, so the summed corner saves "
                      f"{stacked - summed:.2f} ps, {100 * (stacked - summed) / stacked:.0f}% of the stacked aging")
    ratios = [variation.SIGMA_PV_MV / row.sigma_bti_mv for row in study.tails]
    header = [f"{statistic} {edge} (ps)" for edge in ("rise", "fall") for statistic in FANOUT_STATISTICS]
    alter_rows = []
    for cards, label in ((modelcards.ZEROED, "zeroed"), (modelcards.KIT, "kit's own")):
        alter = study.alter[cards]
        for edge in ("rise", "fall"):
            by_gate, by_alter = alter["gate_source"][f"{edge}_ps"], alter["alter"][f"{edge}_ps"]
            apart = abs(by_alter - by_gate) / by_gate
            alter_rows.append([label, edge, f"{alter['fresh'][f'{edge}_ps']:.2f}", f"{by_gate:.2f}", f"{by_alter:.2f}",
                               f"{alter['change']['gate_source'][f'{edge}_ps']:+.2f}",
                               f"{alter['change']['alter'][f'{edge}_ps']:+.2f}", f"{100 * apart:.2f}%",
                               "meets" if apart < delvto.AGREEMENT else "**misses**"])
    return "\n".join([
        "## Fanout-of-four delay against stress time",
        "",
        f"{_short(fanout.CELL)} drives four copies of itself and is driven by one that drives four, every copy "
        f"from the same corner netlist at input duty 0.5, as in section \"Delay Analysis with Variation of BTI and "
        f"Process\". The driver's input is the header's waveform at {fanout.SLEW_NS:g} ns. Every figure is a "
        f"direct ngspice run of the written netlists (build/runs/fanout), each aged netlist having passed the "
        f"Vth landing test first. Fresh, the cell rises in {fresh.rise_ps:.2f} ps and falls in "
        f"{fresh.fall_ps:.2f} ps, and its output edges take {study.fresh_timing.transition.rise_ps:.2f} ps and "
        f"{study.fresh_timing.transition.fall_ps:.2f} ps from 20% to 80%. As a second simulation the header's ramp "
        "drives the cell under test and its four loads directly, with each input edge as long as the driver's. "
        f"It gives {study.ramp.rise_ps:.2f} ps rising ({100 * (study.ramp.rise_ps / fresh.rise_ps - 1):+.1f}%) "
        f"and {study.ramp.fall_ps:.2f} ps falling ({100 * (study.ramp.fall_ps / fresh.fall_ps - 1):+.1f}%).",
        "",
        _table(["stress time", *header], rows),
        "",
        "![fanout-of-four delay against stress time](trends/fanout.png)",
        "",
        _early(study),
        "",
        f"After {last}, {saving[0]}. For the fall, {saving[1].removeprefix('the fall delay moves ')}. "
        f"The summed corner stays close to the process corner because the process sigma "
        f"({variation.SIGMA_PV_MV:g} mV) is {min(ratios):.1f} to {max(ratios):.1f} times the BTI sigma of the "
        "kit's devices after ten years, so adding the two in quadrature adds little, while the stacked corner "
        "adds three BTI sigmas in full.",
        "",
        f"A second simulation at {ALTER_CORNER} applies the same shifts with ngspice `alter` on the delvto of "
        "every device of every copy in the fresh netlist. The two methods are not the same device on the kit's "
        "cards. BSIM4 with mobMod = 0 takes the effective vertical field from Vgsteff + 2·Vth, so a delvto that "
        "raises the threshold also lowers the mobility, while a gate source moves the I-V curve rigidly, as "
        "trapped charge does. Both methods therefore also run on copies of the kit's cards with UA, UB, UC and UD, "
        f"their temperature coefficients and their binning terms zeroed ({_zeroed_header()}, written by "
        f"threshager.modelcards), and there the architecture bounds the two stage delays at "
        f"{100 * delvto.AGREEMENT:g}% apart. tests/test_modelcards.py measures the cause on the drain current of "
        "each device type at 1.8 V.",
        "",
        _table(["cards", "edge", "fresh (ps)", "gate sources (ps)", "alter (ps)", "change, gate sources",
                "change, alter", "apart", f"{100 * delvto.AGREEMENT:g}% bound"], alter_rows),
        "",
        _alter_finding(study.alter),
    ])


def _early(study: Study) -> str:
    first, last = (bti.parse_stress_time(time) for time in (study.fanout_times[0], study.fanout_times[-1]))
    early, _ = bti.moments(trends.SPREAD_WIDTH_NM, trends.LENGTH_NM, 0.5, first)
    late, _ = bti.moments(trends.SPREAD_WIDTH_NM, trends.LENGTH_NM, 0.5, last)
    return (f"Most of the change is in place after {study.fanout_times[0]}. At DF 0.5 a stressed defect captures in a "
            f"hundredth of its relaxed emission time, so the mean shift is already {early:.1f} mV of its "
            f"{late:.1f} mV at {study.fanout_times[-1]}, and every corner carries its process term of "
            f"{3 * variation.SIGMA_PV_MV:g} mV or more from the start.")


def _zeroed_header() -> Path:
    header = modelcards.zeroed_folder(kit_module.find("sky130")).with_suffix(".spice")
    return header.relative_to(paths.project_root())


def _alter_finding(checks: dict[str, dict]) -> str:
    def apart(alter: dict, edge: str) -> float:
        return abs(alter["alter"][edge] - alter["gate_source"][edge]) / alter["gate_source"][edge]

    def extra(alter: dict, edge: str) -> float:
        return alter["change"]["alter"][edge] / alter["change"]["gate_source"][edge] - 1

    edges = ("rise_ps", "fall_ps")
    zeroed, kit = checks[modelcards.ZEROED], checks[modelcards.KIT]
    widest = max(apart(zeroed, edge) for edge in edges)
    text = (f"On the zeroed cards the two methods lie at most {100 * widest:.2f}% apart, and alter changes the delays "
            f"{100 * extra(zeroed, 'rise_ps'):+.2f}% (rise) and {100 * extra(zeroed, 'fall_ps'):+.2f}% (fall) more "
            "than the gate sources. ")
    if widest >= delvto.AGREEMENT:
        text += "That misses the bound, and no row of signoff/pending covers it. "
    text += (f"The zeroed cards are not the kit's device (fresh, the stage rises in "
             f"{zeroed['fresh']['rise_ps']:.2f} ps on them against {kit['fresh']['rise_ps']:.2f} ps on the kit's "
             "cards), so they serve this comparison only. "
             f"On the kit's own cards alter changes the rise delay {100 * extra(kit, 'rise_ps'):.0f}% and the fall "
             f"delay {100 * extra(kit, 'fall_ps'):.0f}% more than the gate sources, because it also lowers the "
             "mobility.")
    missed = [edge for edge in edges if apart(kit, edge) >= delvto.AGREEMENT]
    if missed:
        names = " and ".join(edge.removesuffix("_ps") for edge in missed)
        misses, stands = ("misses", "stands") if len(missed) == 1 else ("miss", "stand")
        text += (f" The {names} {misses} the bound there and {stands} in signoff/pending as "
                 "thresh-ager:fanout-alter-delvto with its cause.")
    return text


def markdown(study: Study) -> str:
    return "\n\n".join([
        "# BTI trends",
        f"Generated by `{study.command}` on {study.workers} workers; do not edit. The CSV files and plots in "
        "trends/, beside this file, come from the same run.",
        "We recompute with our model, on the kit's device sizes, the trends that the paper on transistor size "
        "optimization considering BTI and process variations states in section \"Analytical Model of BTI "
        "Variation\", and its comparison of corners in section \"Delay Analysis with Variation of BTI and "
        "Process\". The paper's tables and figures are not in our copy, so only the trends its text states are "
        "compared.",
        "In our reading the mean shift is s * D * p_bar, 36 mV times the mean occupancy p_bar over the emission "
        "times, so it does not depend on the device size. The sigma is sqrt(2 * eta * mean) with "
        "eta = s / (W * L), so it falls as the area grows. Sampled figures come from "
        f"{study.samples} devices a point, drawn defect by defect with the seed listed for the point in "
        "trends/moments.csv, and stand next to the exact moments.",
        _statements(study),
        _moment_sections(study),
        _tail_section(study),
        _device_section(study),
        _fanout_section(study),
    ]) + "\n"


def write(study: Study, report_path: Path, folder: Path) -> list[Path]:
    written = write_files(study, folder)
    files.write_text(report_path, markdown(study))
    return [report_path, *written]
