"""The thresh-ager command."""

from __future__ import annotations

import argparse
import json
import os
import sys
import time
from pathlib import Path

from . import bti, build, kit as kit_module, leftout, liberty, paths, report, spice
from .celldata import CellData
from .progress import Progress

CORNERS = ["tt_025C_1v80", "tt_025C_1v80_10y_in50_summed"]


def _library(corner: str, cells: list[CellData], command: str) -> None:
    kit = kit_module.find()
    header = kit_module.read_header(kit.liberty())
    path = liberty.library_path(corner)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(liberty.write(cells, header, corner, command))
    print(f"wrote {path}")


def command_build(args: argparse.Namespace) -> int:
    started = time.monotonic()
    workers = args.jobs or spice.default_workers()
    data = build.characterise_cells(args.cells, args.corners, workers, Progress())
    kept = []
    left_out = []
    for item in data:
        if leftout.misses(item):
            entry = leftout.entry(item)
            left_out.append(entry)
            print(f"left out of bti_{item.corner}.lib: {item.cell}, whose {entry['table']} table of {entry['arc']} "
                  f"misses linear interpolation between grid points by {entry['share_of_bound']:.2f} times "
                  f"the 5% or 2 ps bound")
        else:
            kept.append(item)
    print(f"wrote {leftout.write(left_out)}")
    for corner in args.corners:
        _library(corner, [item for item in kept if item.corner == corner], args.command_line)
    elapsed = time.monotonic() - started
    runs = sum(item.runs for item in data)
    transients = sum(item.transients for item in data)
    summary = {
        "command": args.command_line,
        "cells": args.cells,
        "corners": args.corners,
        "runs": runs,
        "transients": transients,
        "seconds": round(elapsed, 1),
        "workers": workers,
        "cores": len(os.sched_getaffinity(0)),
    }
    (paths.build() / "cells" / "summary.json").write_text(json.dumps(summary, indent=1))
    print(f"characterised {len(args.cells)} cells at {len(args.corners)} corners: "
          f"{runs} ngspice runs, {transients} transients, {elapsed:.0f} s on {workers} workers")
    return 0


def command_netlists(args: argparse.Namespace) -> int:
    build.extract(args.cells)
    for corner in args.corners:
        for cell in args.cells:
            print(f"wrote {build.write_corner_netlist(cell, corner)}")
    return 0


def command_liberty(args: argparse.Namespace) -> int:
    for corner in args.corners:
        cells = [CellData.from_json(build.cell_data_path(corner, cell).read_text()) for cell in args.cells]
        _library(corner, cells, args.command_line)
    return 0


def command_left_out(args: argparse.Namespace) -> int:
    items = leftout.read()
    missing = leftout.unlisted(items, leftout.pending_keys())
    for item in missing:
        print(f"thresh-ager: {item['cell']} at {item['corner']} was left out ({item['table']} of {item['arc']}, "
              f"{item['share_of_bound']:.2f} times the bound) and signoff/pending has no row {item['key']}",
              file=sys.stderr)
    print(f"{len(items)} cells left out of the libraries, {len(items) - len(missing)} of them listed in signoff/pending")
    return 1 if missing else 0


def command_report(args: argparse.Namespace) -> int:
    fresh = [corner for corner in args.corners if corner == kit_module.FRESH_CORNER]
    aged = [corner for corner in args.corners if corner != kit_module.FRESH_CORNER]
    if len(fresh) != 1 or len(aged) != 1:
        raise ValueError("the report compares one fresh and one aged corner")
    print(f"wrote {report.write(args.cells, fresh[0], aged[0], args.jobs or spice.default_workers())}")
    return 0


def command_trends(args: argparse.Namespace) -> int:
    from . import trends, trendsreport

    samples = args.samples or trends.SAMPLES
    if samples < 2:
        raise ValueError(f"--samples {samples}: the sigma needs at least 2 samples a point")
    fanout_times = tuple(args.fanout_times or trendsreport.FANOUT_TIMES)
    for time_text in fanout_times:
        bti.parse_stress_time(time_text)
    out = args.out or paths.project_root() / "reports"
    workers = args.jobs or spice.default_workers()
    study = trendsreport.run(args.command_line, build.library_cells(), build.library_cells(), samples, workers, fanout_times)
    for path in trendsreport.write(study, out / "trends.md", out / "trends"):
        print(f"wrote {path}")
    failed = [check for check in study.checks if not check.passed]
    for check in failed:
        print(f"thresh-ager: the paper's statement \"{check.statement}\" does not hold: {check.finding}", file=sys.stderr)
    return 1 if failed else 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="thresh-ager", description="BTI-aged timing models of sky130 lpflow cells")
    commands = parser.add_subparsers(dest="command", required=True)

    def common(sub):
        sub.add_argument("--cells", nargs="+", default=None, help="default: the library's cells")
        sub.add_argument("--corners", nargs="+", default=CORNERS)

    sub = commands.add_parser("build", help="characterise the cells at the corners and write Liberty")
    common(sub)
    sub.add_argument("-j", "--jobs", type=int, default=0, help="ngspice workers (default: the cores available)")
    sub.set_defaults(run=command_build)

    sub = commands.add_parser("netlists", help="write the fresh and aged cell netlists")
    common(sub)
    sub.set_defaults(run=command_netlists)

    sub = commands.add_parser("liberty", help="write Liberty from characterised cells")
    common(sub)
    sub.set_defaults(run=command_liberty)

    sub = commands.add_parser("left-out", help="fail when a cell left out of a library has no row in signoff/pending")
    sub.set_defaults(run=command_left_out)

    sub = commands.add_parser("report", help="write reports/first_cells.md from the build and the sign-off report")
    common(sub)
    sub.add_argument("-j", "--jobs", type=int, default=0, help="ngspice workers (default: the cores available)")
    sub.set_defaults(run=command_report)

    sub = commands.add_parser("trends", help="write reports/trends.md: the BTI model's trends and the corners compared")
    sub.add_argument("-j", "--jobs", type=int, default=0, help="workers (default: the cores available)")
    sub.add_argument("--samples", type=int, default=0, help="sampled devices a point (default: 100000)")
    sub.add_argument("--fanout-times", nargs="+", default=None, metavar="TIME",
                     help="stress times of the fanout-of-four delay (default: 1s 1e2s 1e4s 1e5s 1e6s 1e7s 10y)")
    sub.add_argument("--out", type=Path, default=None, help="folder of trends.md and trends/ (default: reports)")
    sub.set_defaults(run=command_trends)

    words = sys.argv[1:] if argv is None else list(argv)
    args = parser.parse_args(words)
    args.command_line = " ".join(["thresh-ager", *words])
    try:
        if "cells" in args and args.cells is None:
            args.cells = build.library_cells()
        return args.run(args)
    except (ValueError, RuntimeError, FileNotFoundError) as error:
        print(f"thresh-ager: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
