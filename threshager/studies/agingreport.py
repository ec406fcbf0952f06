"""reports/aging_model.md: the model's terms and size, its playback, a scan across its tables and its cost."""

from __future__ import annotations

import json
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..characterise import cellsetup
from ..kit import files, paths
from ..model import agingmodel, equivalentload, modelbuild, playback
from ..characterise.celldata import CellData
from ..kit.paths import project_root

# an aged corner of the library, whose cell data names the model file it was written from
MODEL_CORNER = "tt_025C_1v80_10y_in50_summed"
# a corner that neither the sub-grid's check, the playback's draws nor a library uses
SCAN_CORNER = "tt_025C_1v80_3y_in80_summed"
TIMING = "reports/aging/model_against_direct.json"
CI_BUILD = "reports/aging/build_2_workers.json"
# the architecture's budgets for the CI sample's characterisation and for .ci/run whole, both on 2 cores
CI_SAMPLE_BUDGET_S = 12 * 60
CI_BUDGET_S = 45 * 60


class AgingReportError(RuntimeError):
    pass


def _short(cell: str) -> str:
    return cell.removeprefix("sky130_fd_sc_hd__")


def _read(path: Path) -> dict:
    if not path.is_file():
        raise AgingReportError(f"{path} not found; run thresh-ager build first")
    return json.loads(path.read_text())


def model_of(cell: str, corner: str) -> tuple[str, agingmodel.Model]:
    """The model file that the aged corner of a cell was written from, and the model."""
    path = cellsetup.cell_data_path(corner, cell)
    if not path.is_file():
        raise AgingReportError(f"{path} not found; run thresh-ager build first")
    name = CellData.from_json(path.read_text()).model
    if not name:
        raise AgingReportError(f"{path} was characterised directly, not written from a model")
    return name, agingmodel.read(project_root() / name, cell)


def every_group(arc: agingmodel.ArcModel) -> str:
    """Whether each edge of an arc keeps, drops or has no every-group term."""
    found = []
    for edge in agingmodel.EDGES:
        if any(len(term.groups) > 2 for term in arc.terms[edge]):
            found.append("kept")
        elif any(len(drop.groups) > 2 for drop in arc.dropped if drop.edge == edge):
            found.append("dropped")
        else:
            found.append("none")
    return " / ".join(found)


def term_lines(models: dict[str, tuple[str, agingmodel.Model]]) -> list[str]:
    lines = ["| cell | groups | pairs | arc | terms kept (rise / fall) | every-group term (rise / fall) | "
             "dropped pairs | dropped groups | file | size | transients | fresh corner's transients times four |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for cell, (name, model) in models.items():
        size = (project_root() / name).stat().st_size
        fresh = CellData.from_json(cellsetup.cell_data_path(model.corner, cell).read_text())
        pairs = {tuple(item.groups) for arc in model.arcs for edge in agingmodel.EDGES
                 for item in arc.terms[edge] + [drop for drop in arc.dropped if drop.edge == edge]
                 if len(item.groups) == 2}
        for index, arc in enumerate(model.arcs):
            groups = ", ".join(f"{drop.groups[0]} ({drop.edge})" for drop in arc.dropped if len(drop.groups) == 1)
            dropped_pairs = sum(1 for drop in arc.dropped if len(drop.groups) == 2)
            cells = [_short(cell), str(len(model.groups)), str(len(pairs))] if index == 0 else ["", "", ""]
            tail = ([name, f"{size / 1000:.1f} kB", str(model.transients), str(4 * fresh.transients)] if index == 0
                    else ["", "", "", ""])
            lines.append("| " + " | ".join([*cells, arc.name, f"{len(arc.terms['rise'])} / {len(arc.terms['fall'])}",
                                           every_group(arc), str(dropped_pairs), groups or "none", *tail]) + " |")
    return lines


def check_lines(models: dict[str, tuple[str, agingmodel.Model]]) -> list[str]:
    lines = ["| cell | round | points checked | worst share of half the bound | points added | sub-grid after |",
             "|---|---|---|---|---|---|"]
    for cell, (_, model) in models.items():
        rounds = model.subgrid_checks
        if not rounds:
            raise AgingReportError(f"the model of {cell} holds no sub-grid check")
        arc = model.arcs[0]
        slews, loads = len(agingmodel.subgrid(arc.slews)), len(agingmodel.subgrid(arc.loads))
        for index, item in enumerate(rounds):
            added = "; ".join(f"{entry['axis']} {entry['value']:g} ({entry['arc']} {entry['edge']} "
                              f"{entry['quantity']}{' ' + entry['form'] if entry['form'] else ''} at "
                              f"{entry['corner'].removeprefix('tt_025C_1v80_')}, {entry['share']:.2f})"
                              for entry in item["added"]) or "none"
            slews += sum(1 for entry in item["added"] if entry["axis"] == "slew")
            loads += sum(1 for entry in item["added"] if entry["axis"] == "load")
            lines.append(f"| {_short(cell) if index == 0 else ''} | {item['round']} | {item['points']} | "
                         f"{item['worst_share']:.2f} | {added} | {slews} by {loads} |")
        if (slews, loads) != (len(arc.sub_slews), len(arc.sub_loads)):
            raise AgingReportError(f"the sub-grid check of {cell} adds up to {slews} by {loads} points, the model "
                                   f"holds {len(arc.sub_slews)} by {len(arc.sub_loads)}")
    return lines


def playback_lines(results: dict[str, dict]) -> list[str]:
    lines = ["| cell | rows | worst error, delay | worst error, transition | worst change, delay | "
             "worst change, transition (not gated) | arcs that miss |",
             "|---|---|---|---|---|---|---|"]
    for cell, data in results.items():
        rows = data["rows"]

        def worst(quantity: str, share: str) -> str:
            found = playback.worst([row for row in rows if row.quantity == quantity], share)
            return f"{getattr(found, share):.2f} ({found.arc} {found.edge}, {found.draw})"

        missed = ", ".join(data["missed"]) or "none"
        lines.append(f"| {_short(cell)} | {len(rows)} | {worst('delay', 'error_share')} | "
                     f"{worst('transition', 'error_share')} | {worst('delay', 'change_share')} | "
                     f"{worst('transition', 'change_share')} | {missed} |")
    return lines


def equivalent_load_lines(models: dict[str, tuple[str, agingmodel.Model]], results: dict[str, dict]) -> list[str]:
    """The playback's transition rows in the relative form the model takes and in the equivalent-load form."""
    lines = ["| cell | transition rows | past the bound, relative form | worst | past the bound, equivalent-load "
             "form | worst | rows that took an equivalent load |", "|---|---|---|---|---|---|---|"]
    for cell, data in results.items():
        model = models[cell][1]
        kept: dict[tuple, dict] = {}
        relative, trial, taken = [], [], 0
        rows = [row for row in data["rows"] if row.quantity == "transition"]
        if not rows:
            raise AgingReportError(f"the playback of {cell} has no transition rows")
        for row in rows:
            pin, output = row.arc.split(" to ")
            arc = model.arc(pin, output)
            shifts = data["draws"][row.draw]["group_shifts_mv"]
            key = (row.arc, row.edge, row.draw)
            if key not in kept:
                kept[key] = equivalentload.equivalent_loads(arc, row.edge, shifts, model.levels_mv)
            change, form = equivalentload.transition_change(arc, row.edge, row.slew, row.load, shifts,
                                                            model.levels_mv, kept[key])
            taken += form == "equivalent load"
            relative.append(row.change_share)
            trial.append(agingmodel.change_share(change * model.time_unit_ps, row.direct_change_ps))
        lines.append(f"| {_short(cell)} | {len(rows)} | {sum(1 for value in relative if value > 1.0)} | "
                     f"{max(relative):.2f} | {sum(1 for value in trial if value > 1.0)} | {max(trial):.2f} | "
                     f"{taken} |")
    return lines


def least_delay_lines(results: dict[str, dict]) -> list[str]:
    lines = ["| cell | point | slew (ns) | load (pF) | draw | model change (ps) | direct change (ps) | share |",
             "|---|---|---|---|---|---|---|---|"]
    for cell, data in results.items():
        rows = [row for row in data["rows"] if row.where.startswith("next to the least fresh delay")
                and row.quantity == "delay"]
        if not rows:
            raise AgingReportError(f"the playback of {cell} has no point next to the least fresh delay")
        row = max(rows, key=lambda item: abs(item.direct_change_ps))
        lines.append(f"| {_short(cell)} | {row.where.removeprefix('next to the least fresh delay, ')} | "
                     f"{row.slew:g} | {row.load:g} | {row.draw} | {row.model_change_ps:.2f} | "
                     f"{row.direct_change_ps:.2f} | {row.change_share:.2f} |")
    return lines


def scan_lines(scans: list[dict]) -> list[str]:
    lines = ["| cell | change | worst share of the bound | edges and points over it |", "|---|---|---|---|"]
    names = {"delay": "delay, as the model takes it", "delay_bilinear": "delay, bilinear on the sub-grid alone",
             "transition": "transition", "transition_equivalent_load": "transition, equivalent-load form (trial)"}
    for item in scans:
        for index, (quantity, name) in enumerate(names.items()):
            found = item[quantity]
            lines.append(f"| {_short(item['cell']) if index == 0 else ''} | {name} | {found['worst']:.2f} | "
                         f"{found['over']} of {found['of']} |")
    return lines


def timing_lines(record: dict) -> list[str]:
    missing = {"model", "direct", "pairs", "cores", "wall_ratio_median", "cpu_ratio_median", "run"} - set(record)
    if missing:
        raise AgingReportError(f"{TIMING} lacks {sorted(missing)}")
    model, direct = record["model"], record["direct"]
    return [
        f"{record['run']}" + (f" {record['note']}" if record.get("note") else ""),
        "",
        "| command | ngspice runs | transients | wall time, median | processor time, median |",
        "|---|---|---|---|---|",
        f"| `{model['command']}` | {model['runs']} | {model['transients']} | {model['wall_s']:.1f} s | "
        f"{model['cpu_s']:.1f} s |",
        f"| `{direct['command']}` | {direct['runs']} | {direct['transients']} | {direct['wall_s']:.1f} s | "
        f"{direct['cpu_s']:.1f} s |",
        "",
        f"Taken pair by pair over {record['pairs']} pairs on {record['cores']} cores, the model took "
        f"{record['wall_ratio_median']:.2f} times the wall time and {record['cpu_ratio_median']:.2f} times the "
        "processor time of the direct characterisation of the four aged corners.",
    ]


def build_lines(record: dict) -> list[str]:
    missing = {"command", "stages", "runs", "transients", "seconds", "workers", "cores"} - set(record)
    if missing:
        raise AgingReportError(f"{CI_BUILD} lacks {sorted(missing)}")
    lines = [f"The build that `make build` runs in CI, `{record['command']}`, on {record['workers']} workers and "
             f"{record['cores']} cores (copied from build/cells/summary.json of that build"
             + (f"; {record['run']}" if record.get("run") else "") + "):", "",
             "| stage | ngspice runs | transients |", "|---|---|---|"]
    lines += [f"| {name} | {stage['runs']} | {stage['transients']} |" for name, stage in record["stages"].items()]
    verdict = "within" if record["seconds"] <= CI_SAMPLE_BUDGET_S else "over"
    lines += [f"| all | {record['runs']} | {record['transients']} |", "",
              f"It took {record['seconds'] / 60:.1f} min, {verdict} the {CI_SAMPLE_BUDGET_S // 60} min that the "
              "architecture sets for the characterisation runs of its two-cell CI sample (about 3,300 transients "
              "before the sub-grid's check). It measures clkinvkapwr_2 and inputiso0p_1 and reads the other four "
              "cells from their committed data under its digest. The model stage holds the sub-grid's check and its "
              "added points, and the aged stage counts the operating points and constraint probes of the aged "
              f"corners. The {CI_BUDGET_S // 60} min of `.ci/run` whole are not judged here, since this report does "
              "not time CI."]
    return lines


def report(cells: list[str], scan_cells: list[str], scans: list[dict], command: str) -> str:
    corner = SCAN_CORNER
    models = {cell: model_of(cell, MODEL_CORNER) for cell in cells}
    results = {cell: playback.read(cell) for cell in cells}
    summary = _read(paths.build() / "cells" / "summary.json")
    record = _read(project_root() / TIMING)
    ci_build = _read(project_root() / CI_BUILD)
    draws = "\n".join(f"| {draw.name} | {draw.stress_time} | {draw.input_duty:g} | {draw.seed} | "
                      f"{draw.history or 'no choice of form is recorded against it'} |" for draw in playback.DRAWS)
    return "\n".join([
        "# Aging model",
        "",
        f"Generated by `{command}` from the files named below; do not edit.",
        "",
        "Each cell's aging model holds its fresh delay and slew tables and, for every device group and every "
        "contending PMOS and NMOS pair of one stage, the change it adds at -80, -40, +40, +80 and +120 mV on a "
        "sub-grid of the fresh axes. The latch's model also holds what every group shifted at once adds to the "
        "terms kept of groups alone and in pairs, since its keeper contends across stages (R15-1). The sub-grid "
        "starts at 4 by 4 "
        "and gains the full-grid points that its check asks for (below). An aged table is the fresh table plus the "
        "sum of those changes, each group's at its mean shift and the every-group term's at the groups' mean. "
        "The models and aged corners below come from "
        f"`{summary['command']}` (build/cells/summary.json), with the models of "
        f"{', '.join(_short(cell) for cell in summary.get('model_cells', [])) or 'no cell'} built from ngspice "
        "in that run and the others read from models/.",
        "",
        "## Terms and size",
        "",
        "A term is dropped from an arc's edge when its delay change stays below 0.05 ps and its slew change "
        "below 0.1% at -80 and +80 mV on every sub-grid point. The dropped pairs are counted per arc, edges "
        "together, and the dropped groups named with their edge. The size is that of the file, against a limit of "
        "100 kB. The transients are those that built the model, the sub-grid's check and its added points among "
        "them, with four times the fresh corner's transients beside them, about what direct characterisation of "
        "the four aged corners takes (for the two cells timed below it took 2692 against 2756).",
        "",
        *term_lines(models),
        "",
        "## The sub-grid's check",
        "",
        "In each round the model's delay change and aged transition are compared with direct runs at the "
        "full-grid point nearest the middle of every sub-grid interval, each axis on its own and both together, "
        f"on every arc's edges, at the shifts of {', '.join(modelbuild.CHECK_CORNERS)}. A delay change that misses "
        "by more than half its bound, 5% plus 0.1 ps of the direct change, or a transition that misses by more "
        "than half of 5% or 2 ps, adds its point's axis values to the sub-grid, and the next round checks the new "
        "intervals. The latch's model is judged both as written and without its every-group term, and a point either "
        "form misses is added, so that the term never coarsens the sub-grid (R15-1). "
        "The check ends when a round adds nothing or no interval holds a full-grid point. A share of "
        "1.00 is at half the bound. The added points name the check that added them and its share. Figures from "
        "the models' own records.",
        "",
        *check_lines(models),
        "",
        "## Playback at unseen points",
        "",
        "Each model is played back against direct ngspice runs of netlists that carry every device's own shift, "
        "at four points off the sub-grid (in its first slew and middle load interval, its middle slew and first "
        f"load interval, its last interval of both axes, and next to the least fresh delay) under {len(playback.DRAWS)} "
        "draws of BTI and process shifts at stresses no corner uses. The table says what is known of each draw and "
        "the choices of the model's form. "
        "The bounds are 5% or 2 ps on the value and 10% plus 0.2 ps on the change from fresh. A share of 1.00 "
        "is at the bound. The change bound holds on delays, the figure it was set for, and the transition's "
        f"change is given for reference. Results from build/playback, written by `{summary['command']}`.",
        "",
        "| draw | stress time | input duty | seed | choices of form |",
        "|---|---|---|---|---|",
        draws,
        "",
        *playback_lines(results),
        "",
        "### Next to the least fresh delay",
        "",
        "A delay change kept as a share of a fresh delay near zero would vanish there. The model adds changes "
        "in ps, and at the point next to each cell's least fresh delay the draw with the largest direct change "
        "gives these figures.",
        "",
        *least_delay_lines(results),
        "",
        "## Scan across the tables",
        "",
        f"A score and not a gate. At {corner}, a shift vector that neither the fits, the sub-grid's check nor "
        "the playback draws use, "
        f"the model's change is compared with direct runs at every grid point and interval midpoint off the "
        f"sub-grid of {', '.join(_short(cell) for cell in scan_cells)}, by `{command}`. The delay change is "
        "bilinear on the sub-grid plus the bend of the fresh transition between sub-grid points, scaled by the "
        "change over the fresh transition. That form was chosen on such scans of these two cells at "
        "tt_025C_1v80_10y_in50_summed and at playback draw d2. This corner's shifts are new, but the form was "
        "chosen on these two cells, so the figures show how far it holds and are no independent test.",
        "",
        *scan_lines(scans),
        "",
        "## The transition's change in an equivalent-load form, a trial (R10-8)",
        "",
        "The model takes a transition's change as a share of the fresh transition, interpolated bilinearly on the "
        "sub-grid. The trial form of the architecture's section \"Aging model\" turns that change at each "
        "sub-grid point into the change of load that moves the fresh transition as much along the fresh table's "
        "row at that slew, interpolates the load change bilinearly, and reads it back through the fresh table at "
        "the point. A sub-grid point where the fresh transition rises by less than "
        f"{equivalentload.MIN_RISE:.0%} to the next load has no equivalent load, and a point with such a neighbour "
        "keeps the relative form. No library is written from the trial. Below are the playback's transition rows "
        "in both forms, computed from build/playback and the models above with no new ngspice runs; the scan "
        "above gives the same trial across the tables in its last row for each cell.",
        "",
        *equivalent_load_lines(models, results),
        "",
        "## Cost against direct characterisation",
        "",
        *timing_lines(record),
        "",
        "## The CI build",
        "",
        *build_lines(ci_build),
        "",
    ])


def write(cells: list[str], scan_cells: list[str], workers: int, command: str) -> Path:
    with ThreadPoolExecutor(max_workers=workers) as pool:
        scans = [playback.scan(cell, model_of(cell, MODEL_CORNER)[1], SCAN_CORNER, pool) for cell in scan_cells]
    path = project_root() / "reports" / "aging_model.md"
    files.write_text(path, report(cells, scan_cells, scans, command))
    return path

