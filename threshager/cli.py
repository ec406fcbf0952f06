"""The thresh-ager command."""

from __future__ import annotations

import argparse
import json
import os
import shutil
import signal
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import build
from .characterise import cellsetup, constraint
from .formats import liberty
from .kit import cellset, files, interrupt, kit as kit_module, paths
from .model import agingmodel, leftout, modelbuild
from .shifts import bti, cornernets, corners
from .spice import runcache, spice
from .studies import agingreport, report
from .timing import dcalc
from .characterise.celldata import CellData
from .spice.progress import Progress

CORNERS = ["tt_025C_1v80", "tt_025C_1v80_10y_in50_summed", "tt_025C_1v80_10y_in00_summed",
           "tt_025C_1v80_10y_in100_summed", "tt_025C_1v80_10y_in50_stacked"]
TOOLS = {
    "ngspice": "ngspice runs every simulation",
    "signoff": "signoff extract extracts the cells into build/extracted",
    "sta": "OpenSTA times the test design",
}


def _check_inputs(args: argparse.Namespace) -> None:
    """Workers, kit and tools, checked before anything runs or is written."""
    if "jobs" in args:
        args.jobs = spice.worker_count(args.jobs)
    if "kit" in args.needs:
        kit_module.find()
    tools = [tool for tool in args.needs if tool in TOOLS]
    if "signoff" in tools:
        cells = args.cells if "cells" in args else cellset.library_cells()
        if all(cellset.extracted_path(cell).is_file() for cell in cells):
            tools.remove("signoff")
    for tool in tools:
        if shutil.which(tool) is None:
            raise FileNotFoundError(f"{tool} is not on PATH ({TOOLS[tool]})")


def _library(corner: str, cells: list[CellData], command: str, output: str = "") -> None:
    kit = kit_module.find()
    header = kit_module.read_header(kit.liberty())
    path = files.write_text(liberty.library_path(corner, output), liberty.write(cells, header, corner, command))
    print(f"wrote {path}")


def _record(args: argparse.Namespace, workers: int, started: float, stages: dict[str, tuple[int, int]], folder: str,
            what: str, **extra) -> None:
    """build/FOLDER/summary.json with the runs and transients of each stage, and a closing line."""
    elapsed = time.monotonic() - started
    summary = {
        "command": args.command_line,
        "cells": args.cells,
        "corners": args.corners,
        "runs": sum(runs for runs, _ in stages.values()),
        "transients": sum(transients for _, transients in stages.values()),
        "stages": {name: {"runs": runs, "transients": transients} for name, (runs, transients) in stages.items()},
        "simulated": runcache.tally.simulated,
        "reused": runcache.tally.reused,
        "refused": runcache.tally.refused,
        "seconds": round(elapsed, 1),
        "workers": workers,
        "cores": len(os.sched_getaffinity(0)),
        **extra,
    }
    files.write_text(paths.build() / folder / "summary.json", json.dumps(summary, indent=1))
    print(f"{what}: {_cache_line()}; {summary['transients']} transients in the characterising stages, "
          f"{elapsed:.0f} s on {workers} workers")


def _cache_line() -> str:
    """Every ngspice run of the command counted once, as simulated or as reused from the cache."""
    tally = runcache.tally
    line = (f"{tally.simulated + tally.reused} ngspice runs, {tally.simulated} simulated and {tally.reused} reused "
            f"from {runcache.folder(paths.build())}")
    if tally.refused:
        line += f", {tally.refused} kept results refused as garbled and simulated again"
    return line


def _stopped(number: int) -> int:
    """One line on what a stop kept, and the shell's code for the signal."""
    interrupt.stop(number)
    print(f"thresh-ager: stopped by {signal.Signals(number).name}, no ngspice run of ours is left running; "
          f"{runcache.kept(paths.build())} finished ngspice results are kept in {runcache.folder(paths.build())} "
          f"({runcache.tally.simulated} of them from this run) and every file was written whole, "
          f"so the same command goes on where this one stopped", file=sys.stderr)
    return 128 + number


def command_build(args: argparse.Namespace) -> int:
    started = time.monotonic()
    workers = args.jobs
    fresh_corner = kit_module.FRESH_CORNER
    if fresh_corner not in args.corners:
        raise ValueError(f"the library is built from {fresh_corner}, which --corners must name")
    aged_corners = [corner for corner in args.corners if corner != fresh_corner]
    model_cells = args.cells if args.model_cells is None else args.model_cells
    output = build.output_folder(args.cells)
    if output:
        print(f"building {len(args.cells)} of the library's {len(cellset.library_cells())} cells: the cell data, models, "
              f"left-out list, summary and libraries go to build/{output}, replacing an earlier partial build's, "
              f"and the whole library's files in build/ are left as they are")
    built = build.build_library(args.cells, aged_corners, model_cells, workers, args.command_line, Progress(), output)

    # cells whose fresh tables miss between grid points, arcs whose model misses at unseen points
    left_out = []
    kept = []
    for item in built:
        if leftout.misses(item.fresh):
            entry = leftout.entry(item.fresh)
            left_out.append(entry)
            print(f"left out of every library: {item.fresh.cell}, whose {entry['table']} table of {entry['arc']} "
                  f"misses linear interpolation between grid points by {entry['share_of_bound']:.2f} times "
                  f"the 5% or 2 ps bound")
            continue
        kept.append(item)
        for arc, row in item.playback["missed"].items():
            entry = leftout.arc_entry(item.fresh.cell, arc, row)
            left_out.append(entry)
            print(f"left out of the aged libraries: {arc} of {item.fresh.cell}, whose model misses at an unseen "
                  f"point ({entry['quantity']} {entry['edge']}, {entry['error_share']:.2f} of the 5% or 2 ps bound, "
                  f"{entry['change_share']:.2f} of the change bound)")
    print(f"wrote {leftout.write(left_out, paths.build() / output / 'left_out.json')}")
    _library(fresh_corner, [item.fresh for item in kept], args.command_line, output)
    for corner in aged_corners:
        _library(corner, [data for item in kept for data in item.aged if data.corner == corner], args.command_line,
                 output)

    # the runs of this build: a committed cell's were those of the build that measured it
    measured = [item for item in built if not item.committed]
    stages = {
        "fresh": (sum(item.fresh.runs for item in measured), sum(item.fresh.transients for item in measured)),
        "model": (sum(item.model.runs for item in measured), sum(item.model.transients for item in measured)),
        "playback": (sum(item.playback["runs"] for item in measured),
                     sum(item.playback["transients"] for item in measured)),
        "aged": (sum(data.runs for item in measured for data in item.aged),
                 sum(data.transients for item in measured for data in item.aged)),
    }
    _record(args, workers, started, stages, cellsetup.cells_folder(output),
            f"built {len(args.cells)} cells, {len(measured)} measured in ngspice and {len(built) - len(measured)} read "
            f"from models/, {len(aged_corners)} aged corners",
            model_cells=model_cells, committed_cells=[item.fresh.cell for item in built if item.committed])
    return 0


def command_commit_data(args: argparse.Namespace) -> int:
    from .model import committed, playback

    summary_path = paths.build() / "cells" / "summary.json"
    try:
        summary = json.loads(summary_path.read_text())
        measured, corners = summary["model_cells"], summary["corners"]
    except (OSError, ValueError, KeyError) as error:
        raise ValueError(f"{summary_path}: no whole build to commit ({error}); run thresh-ager build first") from error
    unmeasured = sorted(set(args.cells) - set(measured))
    if unmeasured:
        raise ValueError(f"the last build read {unmeasured} from models/ rather than measuring them; "
                         "run thresh-ager build with every cell measured (make models)")
    aged_corners = [corner for corner in corners if corner != kit_module.FRESH_CORNER]
    for cell in args.cells:
        fresh = CellData.from_json(cellsetup.cell_data_path(kit_module.FRESH_CORNER, cell).read_text())
        aged = [CellData.from_json(cellsetup.cell_data_path(corner, cell).read_text()) for corner in aged_corners]
        played = json.loads(playback.result_path(cell).read_text())
        model = files.write_text(agingmodel.committed_model_path(cell), agingmodel.built_model_path(cell).read_text())
        print(f"wrote {model}")
        print(f"wrote {committed.write(cell, fresh, aged, played, model, args.command_line)}")
    return 0


def command_characterise(args: argparse.Namespace) -> int:
    started = time.monotonic()
    workers = args.jobs
    data = build.characterise_cells(args.cells, args.corners, workers, Progress(), "direct")
    _record(args, workers, started, {"direct": (sum(item.runs for item in data), sum(item.transients for item in data))},
            "direct", f"characterised {len(args.cells)} cells at {len(args.corners)} corners directly into build/direct")
    return 0


def command_model(args: argparse.Namespace) -> int:
    started = time.monotonic()
    workers = args.jobs
    _check_cell_data([kit_module.FRESH_CORNER], args.cells)
    fresh = [CellData.from_json(cellsetup.cell_data_path(kit_module.FRESH_CORNER, cell).read_text()) for cell in args.cells]
    with ThreadPoolExecutor(max_workers=workers) as pool, ThreadPoolExecutor(max_workers=len(fresh)) as drivers:
        models = list(drivers.map(lambda data: modelbuild.characterise(data.cell, data, pool, args.command_line,
                                                                       Progress()), fresh))
    for model in models:
        print(f"wrote {agingmodel.write(model, agingmodel.built_model_path(model.cell))}")
    elapsed = time.monotonic() - started
    print(f"built {len(models)} aging models: {sum(model.runs for model in models)} ngspice runs, "
          f"{sum(model.transients for model in models)} transients, {elapsed:.0f} s on {workers} workers")
    return 0


def command_netlists(args: argparse.Namespace) -> int:
    cellset.extract(args.cells)
    for corner in args.corners:
        for cell in args.cells:
            print(f"wrote {cornernets.write_corner_netlist(cell, corner)}")
    return 0


def _cell_name(text: str) -> str:
    try:
        return cellset.full_cell_name(text)
    except (RuntimeError, FileNotFoundError) as error:
        raise argparse.ArgumentTypeError(str(error)) from error


def _corner_name(text: str) -> str:
    try:
        corners.parse(text)
    except corners.CornerError as error:
        raise argparse.ArgumentTypeError(str(error)) from error
    return text


def _check_cell_data(corner_names: list[str], cell_names: list[str], output: str = "") -> None:
    folder = cellsetup.cells_folder(output)
    missing = [cellsetup.cell_data_path(corner, cell, folder) for corner in corner_names for cell in cell_names]
    missing = [path for path in missing if not path.is_file()]
    if missing:
        more = f" and {len(missing) - 1} more cell files" if len(missing) > 1 else ""
        command = "thresh-ager build (or make build)" if not output else \
            f"thresh-ager build --cells {' '.join(cell_names)}"
        raise FileNotFoundError(f"{missing[0]} not found{more}; run {command} first, "
                                f"which characterises the cells into build/{folder}")


def command_liberty(args: argparse.Namespace) -> int:
    output = build.output_folder(args.cells)
    _check_cell_data(args.corners, args.cells, output)
    if output:
        print(f"Liberty of {len(args.cells)} of the library's {len(cellset.library_cells())} cells goes from "
              f"build/{cellsetup.cells_folder(output)} to build/{output}/lib, and build/lib is left as it is")
    by_corner = {corner: [CellData.from_json(cellsetup.cell_data_path(corner, cell, cellsetup.cells_folder(output)).read_text())
                          for cell in args.cells]
                 for corner in args.corners}
    # corners written together carry constraints bisected at one load
    for index, cell in enumerate(args.cells):
        constraint.common_load({corner: data[index].constraints for corner, data in by_corner.items()})
    for corner, cells in by_corner.items():
        _library(corner, cells, args.command_line, output)
    return 0


def command_left_out(args: argparse.Namespace) -> int:
    from .model import playback

    items = leftout.read()
    rows = leftout.pending_rows()
    missing = leftout.unlisted(items, list(rows))
    for item in missing:
        print(f"thresh-ager: {item['cell']} at {item['corner']} was left out ({item['table']} of {item['arc']}, "
              f"{item['share_of_bound']:.2f} times the bound) and signoff/pending has no row {item['key']}",
              file=sys.stderr)
    print(f"{len(items)} cells or arcs left out of the libraries, {len(items) - len(missing)} of them listed in signoff/pending")

    # the transition's change, measured at every build and listed by arc until the model holds it (R10-8)
    misses = {}
    for cell in cellset.library_cells():
        played = playback.read(cell)
        found = playback.transition_misses(played["rows"])
        misses[cell] = {arc: row.change_share for arc, row in found.items()}
    problems = leftout.transition_problems(misses, rows)
    for problem in problems:
        print(f"thresh-ager: {problem}", file=sys.stderr)
    count = sum(len(arcs) for arcs in misses.values())
    listed = sum(1 for cell, arcs in misses.items() for arc in arcs if leftout.transition_key(cell, arc) in rows)
    print(f"{count} arcs whose transition change misses 10% plus 0.2 ps, {listed} of them listed in signoff/pending")
    return 1 if missing or problems else 0


def command_report(args: argparse.Namespace) -> int:
    from .shifts import landing
    from .studies import deviceleakage, drift

    fresh = [corner for corner in args.corners if corner == kit_module.FRESH_CORNER]
    aged = [corner for corner in args.corners if corner != kit_module.FRESH_CORNER]
    if len(fresh) != 1 or len(aged) != 1:
        raise ValueError("the report compares one fresh and one aged corner")
    report.check_signoff()
    worst = landing.worst_at(aged[0], args.cells)
    aging = drift.table(args.cells, aged[0], report.STATISTICS, args.jobs)
    leakage = deviceleakage.fresh_and_aged(report.LEAKAGE_CELL, report.LEAKAGE_STATE, fresh[0], aged[0])
    print(f"wrote {report.write(args.cells, fresh[0], aged[0], aging, worst, leakage)}")
    return 0


def command_aging_report(args: argparse.Namespace) -> int:
    workers = args.jobs
    print(f"wrote {agingreport.write(args.cells, args.scan_cells, workers, args.command_line)}")
    return 0


def command_trends(args: argparse.Namespace) -> int:
    from .studies import trends, trendsreport

    samples = args.samples or trends.SAMPLES
    if samples < 2:
        raise ValueError(f"--samples {samples}: the sigma needs at least 2 samples a point")
    fanout_times = tuple(args.fanout_times or trendsreport.FANOUT_TIMES)
    for time_text in fanout_times:
        bti.parse_stress_time(time_text)
    out = args.out or paths.project_root() / "reports"
    workers = args.jobs
    study = trendsreport.run(args.command_line, cellset.library_cells(), cellset.library_cells(), samples, workers, fanout_times)
    for path in trendsreport.write(study, out / "trends.md", out / "trends"):
        print(f"wrote {path}")
    failed = [check for check in study.checks if not check.passed]
    for check in failed:
        print(f"thresh-ager: the paper's statement \"{check.statement}\" does not hold: {check.finding}", file=sys.stderr)
    return 1 if failed else 0


MEAN_NOTE = ("thresh-ager: --stress without --statistic takes the mean, the drift that a ring on a wafer follows; "
             "give --statistic summed, stacked or process for a corner's shift")


def _stress(args: argparse.Namespace) -> dcalc.Stress:
    if args.corner:
        if args.stress or args.statistic is not None or args.input_duty is not None:
            raise ValueError("--corner gives the stress; leave out --stress, --statistic and --input-duty")
        return dcalc.corner_stress(args.corner)
    statistic = args.statistic
    if statistic is None:
        statistic = "mean" if args.stress else "fresh"
    return dcalc.Stress(args.stress or "", statistic, args.input_duty)


def _output(args: argparse.Namespace) -> Path:
    """The folder that takes spef/, dcalc/ and sdf/: --out, else build/."""
    return args.out if args.out is not None else paths.build()


def command_spef(args: argparse.Namespace) -> int:
    design, library = dcalc.read_design(args.design)
    ports = dcalc.read_ports(args.ports, design)
    wires = dict(ports.wires)
    if args.wire_cap is not None:
        missing = [net for net in design.nets if net not in wires]
        wires.update({net: args.wire_cap for net in missing})
        print(f"{len(missing)} of the {len(design.nets)} nets of {design.name} took the default wire capacitance of "
              f"{args.wire_cap:g} pF, and {len(design.nets) - len(missing)} their [wires] entry")
    print(f"wrote {dcalc.write_spef(design, library, wires, args.command_line, _output(args))}")
    return 0


def command_dcalc(args: argparse.Namespace) -> int:
    from .formats import spef

    if args.stress and args.statistic is None and not args.corner:
        print(MEAN_NOTE)
    stress = _stress(args)
    design, library = dcalc.read_design(args.design)
    ports = dcalc.read_ports(args.ports, design)
    wires = spef.read(args.spef, design.name)
    # the path's ends are refused before any latch is bisected
    dcalc.path_ends(design, args.start, args.end)
    workers = args.jobs
    bisected = dcalc.instances_to_bisect(design, library, ports, stress)
    if bisected:
        print(f"{len(bisected)} latch instances have no aged corner at their shifts, so their constraints are "
              f"bisected in ngspice: {', '.join(bisected)}")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        timing = dcalc.time_design(design, library, ports, wires, stress,
                                   dcalc.bisecting(library, stress, pool, print, len(bisected), Progress()))
        fresh = dcalc.time_design(design, library, ports, wires, dcalc.Stress()) if stress.aged else None
    if fresh is None:
        print("\n".join(dcalc.summary(timing)))
        if args.start or args.end:
            path = dcalc.path_between(timing, library, args.start, args.end)
            print("")
            print(f"path {path[0].pin} to {path[-1].pin}, {path[-1].arrival * 1e3:.2f} ps:")
            print("\n".join(f"  {point.pin:12} {point.edge:4} {point.arrival * 1e3:9.2f} ps" for point in path))
    else:
        print("\n".join([*dcalc.checks_summary(timing), *dcalc.comparison(fresh, timing, library, args.start,
                                                                          args.end)]))

    out = args.csv or _output(args) / "dcalc" / f"{design.name}_{stress.label}.csv"
    files.write_text(out, dcalc.csv_text(timing, fresh))
    print(f"wrote {out}")
    sdf_path = dcalc.write_sdf(timing, library, args.command_line, _output(args))
    print(f"wrote {sdf_path}")
    for instance, reason in timing.unchecked.items():
        print(f"thresh-ager: {sdf_path} holds no timing checks of {instance}: {reason}", file=sys.stderr)
    for item in dcalc.past_tables(timing, library):
        print(f"thresh-ager: {item.message()}", file=sys.stderr)
    return 0


def command_dcalc_report(args: argparse.Namespace) -> int:
    from .studies import dcalcreport

    print(f"wrote {dcalcreport.write(args.command_line, paths.build() / 'dcalc' / 'report')}")
    return 0


def command_ring(args: argparse.Namespace) -> int:
    from .studies import ringreport
    from .timing import ring

    item = ring.make(args.cell, args.stages, args.wire)
    args.times = list(dict.fromkeys(args.times or ring.STRESS_TIMES))
    for time_text in args.times:
        ring.stress_of(args.modes[0], time_text, args.statistics[0])
    library = ring.load_library(item)
    levels = ring.parked_levels(item, paths.build() / "rings" / "runs") if "parked" in args.modes else None
    fresh = ring.calculate(item, library, ring.stress_of("running", "", "fresh"))
    points = ring.curve(item, library, fresh, args.modes, args.statistics, args.times, levels)
    print("\n".join(ringreport.table_lines(item, fresh, points)))
    folder = ring.folder_of(item)
    csv_path = args.csv or folder / f"{item.name}.csv"
    print(f"wrote {files.write_csv(csv_path, args.command_line, ringreport.CSV_HEADER, ringreport.csv_rows(item, fresh, points))}")
    print(f"wrote {ringreport.plot(args.plot or folder / f'{item.name}.png', args.command_line, item, fresh, points)}")
    print(f"wrote {ring.write_ring(item, folder, args.command_line)}")
    for path in ring.write_chain(item, library, folder, args.command_line):
        print(f"wrote {path}")
    return 0


def command_montecarlo(args: argparse.Namespace) -> int:
    from .formats import spef
    from .studies import montecarlo
    from .timing import ring

    sampling = montecarlo.Sampling(args.samples, args.seed)
    times = list(dict.fromkeys(args.times or ring.STRESS_TIMES))
    for text in times:
        dcalc.Stress(text, "mean")
    # what the run would leave unread is refused before it starts
    if args.direct and not args.cell:
        raise ValueError("--direct runs the samples of a cell's arc in ngspice; give --cell")
    given = {} if args.cell else {"--arc": args.arc, "--slew": args.slew, "--load": args.load}
    if not args.design:
        given.update({"--ports": args.ports, "--spef": args.spef, "--from": args.start, "--to": args.end})
    stray = [name for name, value in given.items() if value is not None]
    if stray:
        what = "a cell's arc" if args.cell else "a design's path" if args.design else "a ring"
        raise ValueError(f"{', '.join(stray)} {'does' if len(stray) == 1 else 'do'} not apply to the Monte Carlo of "
                         f"{what}")
    if args.cell:
        if args.arc is None or args.slew is None or args.load is None:
            raise ValueError("a cell's Monte Carlo needs --arc PIN-OUTPUT, --slew and --load")
        pin, _, output = args.arc.partition("-")
        run = montecarlo.stage_run(args.cell, pin, output, args.edge, args.slew, args.load, sampling, times)
        name = f"{args.cell.removeprefix('sky130_fd_sc_hd__')}_{pin}_{output}_{args.edge}"
    elif args.design:
        if args.ports is None or args.spef is None:
            raise ValueError("a design's Monte Carlo needs --ports and --spef")
        design, library = dcalc.read_design(args.design)
        ports = dcalc.read_ports(args.ports, design)
        dcalc.path_ends(design, args.start, args.end)
        run = montecarlo.path_run(design, library, ports, spef.read(args.spef, design.name), sampling, times,
                                  args.start, args.end)
        name = design.name
    else:
        item = ring.make(args.ring, args.stages)
        run = montecarlo.ring_run(item, ring.load_library(item), sampling, times, args.jobs)
        name = item.name
    print("\n".join(montecarlo.table_lines(run)))
    print(f"\nthe draws and the calculator took {run.seconds:.2f} s for {sampling.samples} samples at {len(times)} "
          f"stress times on {run.workers} {'process' if run.workers == 1 else 'processes'}, the library read before")
    if args.direct:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            found = montecarlo.stage_comparison(args.cell, pin, output, args.edge, args.slew, args.load, sampling,
                                                times[-1], "the command's point", False, pool)
        print("\n".join(montecarlo.comparison_lines([found])))
    folder = args.out or paths.build() / "montecarlo"
    stem = f"{name}_{sampling.samples}_seed{sampling.seed}"
    print(f"wrote {files.write_csv(folder / f'{stem}.csv', args.command_line, montecarlo.CSV_HEADER, montecarlo.csv_rows(run))}")
    print(f"wrote {montecarlo.plot(folder / f'{stem}.png', args.command_line, run)}")
    return 0


def command_montecarlo_report(args: argparse.Namespace) -> int:
    from .studies import montecarloreport

    print(f"wrote {montecarloreport.write(args.command_line, args.jobs, args.out)}")
    return 0


def command_ring_report(args: argparse.Namespace) -> int:
    from .studies import ringreport

    out = args.out or paths.project_root() / "reports"
    study = ringreport.run(args.command_line, args.cells, args.jobs)
    for path in ringreport.write(study, out / "rings.md", out / "rings"):
        print(f"wrote {path}")
    missed = [gate for cell in study.cells for gate in cell.gates if not gate.passed]
    for gate in missed:
        print(f"thresh-ager: the ring of {gate.cell} at {gate.stress} misses its gate: period share "
              f"{gate.period_share:.2f}, change share {gate.change_share:.2f}", file=sys.stderr)
    return 1 if missed else 0


# options whose value may start with a minus sign, which argparse would take for an option
VALUE_OPTIONS = ("--stress",)


def _joined(words: list[str]) -> list[str]:
    """--stress -1s as --stress=-1s, so that a negative time reaches the project's own check."""
    joined: list[str] = []
    index = 0
    while index < len(words):
        word = words[index]
        if word in VALUE_OPTIONS and index + 1 < len(words) and words[index + 1].startswith("-") and \
                words[index + 1][1:2].isdigit():
            joined.append(f"{word}={words[index + 1]}")
            index += 2
            continue
        joined.append(word)
        index += 1
    return joined


def _project(folder: Path) -> None:
    """Work in the checkout at folder, from wherever the command was started."""
    if not ((folder / "decks").is_dir() and (folder / "pyproject.toml").is_file()):
        raise FileNotFoundError(f"--project {folder} is not a thresh-ager checkout (decks/ and pyproject.toml)")
    os.environ["THRESHAGER_ROOT"] = str(folder.resolve())


def _restore_root(project: Path | None, root: str | None) -> None:
    """THRESHAGER_ROOT as it was before --project set it."""
    if project is None:
        return
    if root is None:
        os.environ.pop("THRESHAGER_ROOT", None)
    else:
        os.environ["THRESHAGER_ROOT"] = root


def _capacitance(text: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a capacitance in pF") from None
    if not (value >= 0 and value < float("inf")):
        raise argparse.ArgumentTypeError(f"wire capacitance {text} pF is not a finite value of zero or more")
    return value


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="thresh-ager", description="BTI-aged timing models of sky130 lpflow cells")
    parser.add_argument("--project", type=Path, default=None, metavar="DIR",
                        help="the thresh-ager checkout to work in (default: the working folder or the one above it "
                             "that holds decks/ and pyproject.toml)")
    commands = parser.add_subparsers(dest="command", required=True)

    def cells_option(sub):
        sub.add_argument("--cells", nargs="+", type=_cell_name, default=None, metavar="CELL",
                         help="cells (default: the library's list in signoff/bti.limits.toml)")

    def jobs_option(sub, what="ngspice workers"):
        sub.add_argument("-j", "--jobs", default=None, metavar="N",
                         help=f"{what} (default: THRESHAGER_WORKERS, else the cores available)")

    def common(sub):
        cells_option(sub)
        sub.add_argument("--corners", nargs="+", type=_corner_name, default=CORNERS, metavar="CORNER",
                         help=f"corners (default: {' '.join(CORNERS)})")

    sub = commands.add_parser("build", help="characterise the fresh corner and the aging model, write every corner's Liberty")
    common(sub)
    jobs_option(sub)
    sub.add_argument("--model-cells", nargs="*", type=_cell_name, default=None, metavar="CELL",
                     help="cells measured in ngspice, fresh tables, aging model, playback and aged corners "
                          "(default: every cell); the others read all of that from their committed data in models/, "
                          "which is refused when a deck, a measuring stage's source, the netlist, the model header "
                          "or a corner's shifts has changed since")
    sub.set_defaults(run=command_build, needs=("kit", "ngspice", "signoff"))

    sub = commands.add_parser("commit-data", help="write models/CELL.json and models/CELL.data.json of cells the last "
                                                  "build measured, with the digest of what made them")
    cells_option(sub)
    sub.set_defaults(run=command_commit_data, needs=("kit",))

    sub = commands.add_parser("characterise", help="characterise the cells directly at the corners into build/direct")
    common(sub)
    jobs_option(sub)
    sub.set_defaults(run=command_characterise, needs=("kit", "ngspice", "signoff"))

    sub = commands.add_parser("model", help="build the aging models of the cells from their fresh data in build/cells")
    cells_option(sub)
    jobs_option(sub)
    sub.set_defaults(run=command_model, needs=("kit", "ngspice"))

    sub = commands.add_parser("netlists", help="write the fresh and aged cell netlists")
    common(sub)
    sub.set_defaults(run=command_netlists, needs=("kit", "ngspice", "signoff"))

    sub = commands.add_parser("liberty", help="write Liberty from characterised cells")
    common(sub)
    sub.set_defaults(run=command_liberty, needs=("kit",))

    sub = commands.add_parser("left-out", help="fail when a cell left out of a library has no row in signoff/pending")
    sub.set_defaults(run=command_left_out, needs=())

    sub = commands.add_parser("report", help="write reports/first_cells.md from the build and the sign-off report")
    cells_option(sub)
    report_corners = [kit_module.FRESH_CORNER, "tt_025C_1v80_10y_in50_summed"]
    sub.add_argument("--corners", nargs=2, type=_corner_name, default=report_corners, metavar="CORNER",
                     help=f"the fresh corner and one aged corner (default: {' '.join(report_corners)})")
    jobs_option(sub)
    sub.set_defaults(run=command_report, needs=("kit", "ngspice", "signoff"))

    sub = commands.add_parser("aging-report", help="write reports/aging_model.md from the build, with a scan of two "
                                                   "cells' models across their tables")
    cells_option(sub)
    scan_cells = ["sky130_fd_sc_hd__lpflow_clkinvkapwr_2", "sky130_fd_sc_hd__lpflow_inputiso0p_1"]
    sub.add_argument("--scan-cells", nargs="+", type=_cell_name, default=scan_cells, metavar="CELL",
                     help=f"cells whose models are scanned across their tables (default: {' '.join(scan_cells)})")
    jobs_option(sub)
    sub.set_defaults(run=command_aging_report, needs=("kit", "ngspice"))

    sub = commands.add_parser("trends", help="write reports/trends.md: the BTI model's trends and the corners compared")
    jobs_option(sub, "workers")
    sub.add_argument("--samples", type=int, default=0, help="sampled devices a point (default: 100000)")
    sub.add_argument("--fanout-times", nargs="+", default=None, metavar="TIME",
                     help="stress times of the fanout-of-four delay (default: 1s 1e2s 1e4s 1e5s 1e6s 1e7s 10y)")
    sub.add_argument("--out", type=Path, default=None, help="folder of trends.md and trends/ (default: reports)")
    sub.set_defaults(run=command_trends, needs=("kit", "ngspice", "signoff"))

    def design_options(sub):
        sub.add_argument("design", type=Path, help="gate-level Verilog of library cells")
        sub.add_argument("--ports", type=Path, required=True,
                         help="TOML of input slews and duties, output loads and wire capacitance (see sta/allcells.toml)")

    def out_option(sub):
        sub.add_argument("--out", type=Path, default=None, metavar="DIR",
                         help="folder of spef/, dcalc/ and sdf/ (default: build/ of the checkout)")

    sub = commands.add_parser("spef", help="write build/spef/DESIGN.spef from the wire capacitance in --ports")
    design_options(sub)
    sub.add_argument("--wire-cap", type=_capacitance, default=None, metavar="PF",
                     help="wire capacitance in pF of every net that the [wires] table does not name "
                          "(default: none, and such a net is refused)")
    out_option(sub)
    sub.set_defaults(run=command_spef, needs=())

    sub = commands.add_parser("dcalc", help="stage and path delays of a design at a stress; writes a CSV file "
                                            "and build/sdf/DESIGN_STRESS.sdf")
    design_options(sub)
    sub.add_argument("--spef", type=Path, required=True, help="SPEF of the design's wires (lumped capacitance)")
    sub.add_argument("--stress", default=None, metavar="TIME", help="stress time, for example 1s, 1e5s or 10y; "
                                                                      "the delays are printed fresh and at it")
    sub.add_argument("--statistic", default=None, choices=dcalc.STATISTICS,
                     help="shift of each transistor: mean is the BTI mean alone, the drift a ring on a wafer follows "
                          "(default: mean with --stress, else fresh)")
    sub.add_argument("--from", dest="start", default=None, metavar="PORT|INSTANCE/PIN",
                     help="a path from this input port or pin instead of the worst path")
    sub.add_argument("--to", dest="end", default=None, metavar="PORT|INSTANCE/PIN",
                     help="a path to this output port or pin instead of the worst path")
    sub.add_argument("--input-duty", type=float, default=None, metavar="DUTY",
                     help="one input duty on every cell input, as a Liberty corner is written "
                          "(default: the ports' duties carried through the cell functions)")
    sub.add_argument("--corner", default=None, help="the uniform stress of a Liberty corner, for example "
                                                    "tt_025C_1v80_10y_in50_summed")
    sub.add_argument("--csv", type=Path, default=None, help="default: dcalc/DESIGN_STRESS.csv in --out")
    out_option(sub)
    sub.add_argument("-j", "--jobs", default=None, metavar="N",
                     help="ngspice workers for a latch's constraints at a stress no corner was built at "
                          "(default: THRESHAGER_WORKERS, else the cores available)")
    sub.set_defaults(run=command_dcalc, needs=())

    sub = commands.add_parser("dcalc-report", help="write reports/dcalc.md: the test design against OpenSTA and "
                                                   "ngspice, and the calculator's cost")
    sub.set_defaults(run=command_dcalc_report, needs=("kit", "ngspice", "sta"))

    sub = commands.add_parser("ring", help="a cell's ring oscillator: period and frequency against stress time, "
                                           "as a table, a CSV file and a plot")
    sub.add_argument("cell", type=_cell_name, help="the cell whose ring it is, by its full or short name")
    sub.add_argument("--stages", type=int, default=11, help="odd count of stages, the enable stage included (default: 11)")
    sub.add_argument("--modes", nargs="+", choices=("running", "parked"), default=["running", "parked"],
                     help="running: every ring node at input duty 0.5; parked: each node at its level in the parked "
                          "ring's operating point (default: both)")
    sub.add_argument("--statistics", nargs="+", choices=("mean", "summed", "stacked", "process"),
                     default=["mean", "summed", "stacked", "process"], help="shift of each transistor (default: all four)")
    sub.add_argument("--times", nargs="+", default=None, metavar="TIME",
                     help="stress times, such as 1s, 1e5s or 10y (default: 1 s to ten years in decades)")
    sub.add_argument("--wire", type=float, default=0.001, metavar="PF",
                     help="wire capacitance of every ring node in pF (default: 0.001)")
    sub.add_argument("--csv", type=Path, default=None, help="default: build/rings/RING/RING.csv")
    sub.add_argument("--plot", type=Path, default=None, help="default: build/rings/RING/RING.png")
    sub.set_defaults(run=command_ring, needs=("kit", "ngspice"))

    sub = commands.add_parser("montecarlo", help="mean and sigma of a stage's delay, a path's delay or a ring's period "
                                                 "against stress time, from defect-level BTI and process samples")
    target = sub.add_mutually_exclusive_group(required=True)
    target.add_argument("--cell", type=_cell_name, default=None, help="a cell's arc (with --arc, --slew and --load)")
    target.add_argument("--design", type=Path, default=None, help="a design's path (with --ports and --spef)")
    target.add_argument("--ring", type=_cell_name, default=None, metavar="CELL", help="a cell's running ring")
    sub.add_argument("--arc", default=None, metavar="PIN-OUTPUT", help="the arc of --cell, such as A-Y")
    sub.add_argument("--edge", choices=("rise", "fall"), default="rise", help="the output edge (default: rise)")
    sub.add_argument("--slew", type=float, default=None, metavar="NS", help="the input slew of --cell's arc")
    sub.add_argument("--load", type=float, default=None, metavar="PF", help="the load of --cell's arc")
    sub.add_argument("--ports", type=Path, default=None, help="the ports of --design")
    sub.add_argument("--spef", type=Path, default=None, help="the SPEF of --design")
    sub.add_argument("--from", dest="start", default=None, metavar="PORT|INSTANCE/PIN", help="a path's start")
    sub.add_argument("--to", dest="end", default=None, metavar="PORT|INSTANCE/PIN", help="a path's end")
    sub.add_argument("--stages", type=int, default=11, help="stages of --ring (default: 11)")
    sub.add_argument("--samples", type=int, default=200, help="samples, 50 to 200 (default: 200)")
    sub.add_argument("--seed", type=int, default=None, help="the seed of the draws, written into every output "
                                                            "(required)")
    sub.add_argument("--times", nargs="+", default=None, metavar="TIME",
                     help="stress times (default: 1 s to ten years in decades)")
    sub.add_argument("--out", type=Path, default=None, help="folder of the CSV file and plot (default: build/montecarlo)")
    sub.add_argument("--direct", action="store_true",
                     help="also run the same samples of --cell's arc in ngspice at the last stress time, each on a "
                          "netlist of its own, and compare the sigmas")
    jobs_option(sub)
    sub.set_defaults(run=command_montecarlo, needs=("kit",))

    sub = commands.add_parser("montecarlo-report", help="write reports/montecarlo.md: every cell's stage sigma against "
                                                        "direct runs of the same samples, the ring against whole "
                                                        "transistor-level rings, the sampler and the cost")
    jobs_option(sub)
    sub.add_argument("--out", type=Path, default=None, help="folder of montecarlo.md (default: reports)")
    sub.set_defaults(run=command_montecarlo_report, needs=("kit", "ngspice"))

    sub = commands.add_parser("ring-report", help="write reports/rings.md: every cell's ring against transistor-level "
                                                  "rings, its frequency against stress time, and the cost")
    cells_option(sub)
    jobs_option(sub)
    sub.add_argument("--out", type=Path, default=None, help="folder of rings.md and rings/ (default: reports)")
    sub.set_defaults(run=command_ring_report, needs=("kit", "ngspice", "sta"))

    words = sys.argv[1:] if argv is None else list(argv)
    # the checkout is set before the arguments are read, since a cell's name is looked up in it
    early = argparse.ArgumentParser(add_help=False)
    early.add_argument("--project", type=Path, default=None)
    given, _ = early.parse_known_args(words[:2] if words[:1] == ["--project"] else [])
    root = os.environ.get("THRESHAGER_ROOT")
    try:
        if given.project is not None:
            _project(given.project)
    except FileNotFoundError as error:
        print(f"thresh-ager: {error}", file=sys.stderr)
        return 1
    try:
        args = parser.parse_args(_joined(words))
    except SystemExit:
        _restore_root(given.project, root)
        raise
    args.command_line = " ".join(["thresh-ager", *words])
    previous = interrupt.install()
    try:
        if "cells" in args and args.cells is None:
            args.cells = cellset.library_cells()
        for name in ("cells", "model_cells", "scan_cells"):
            if getattr(args, name, None):
                setattr(args, name, list(dict.fromkeys(getattr(args, name))))
        _check_inputs(args)
        code = args.run(args)
    except interrupt.Stopped as stop:
        return _stopped(stop.number)
    except KeyboardInterrupt:
        return _stopped(signal.SIGINT)
    except (ValueError, RuntimeError, FileNotFoundError) as error:
        # an error that a stop caused is the stop's
        if interrupt.requested():
            return _stopped(interrupt.requested())
        print(f"thresh-ager: {error}", file=sys.stderr)
        return 1
    finally:
        interrupt.restore(previous)
        _restore_root(given.project, root)
    if interrupt.requested():
        return _stopped(interrupt.requested())
    return code


if __name__ == "__main__":
    sys.exit(main())
