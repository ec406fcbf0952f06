"""reports/first_cells.md from the build, the sign-off report and the results of the report's own runs."""

from __future__ import annotations

import json
from pathlib import Path
from typing import TYPE_CHECKING

from ..kit import files, kit as kit_module, kitleakage
from ..model import leftout
from ..characterise.celldata import CellData
from ..kit.paths import build, project_root

# types only: the modules that run ngspice are the command's, never imported here
if TYPE_CHECKING:
    from .deviceleakage import Breakdown, DeviceCurrents
    from ..shifts.landing import Row

FIGURE = "kit_median_error_tt_025C_1v80_extracted_pct"
CONSTRAINTS_FIGURE = "kit_median_error_tt_025C_1v80_constraints_pct"
MODEL_LOADING = "reports/model_loading.txt"
TIMING = "reports/timing"

# the delay change columns, which the command has the drift runs give
STATISTICS = ("mean", "process", "summed")

# the leakage state broken down by device (the design review, finding R6-3)
LEAKAGE_CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
LEAKAGE_STATE = {"A": 1}
# the fewest devices that draw this share of the supply power are named as carrying the leakage
CARRIER_SHARE = 0.9

# the architecture's budgets that a characterisation of the library's cells is held to, by worker count
BUDGETS = {
    8: [("characterisation runs of the full build, about 14,400 transients", 15 * 60)],
    2: [("characterisation runs of the CI sample, about 3,300 transients", 12 * 60)],
}


class ReportError(RuntimeError):
    pass


def _read(path: Path) -> dict | list:
    if not path.is_file():
        raise ReportError(f"{path} not found; run the command that writes it first")
    return json.loads(path.read_text())


def _short(cell: str) -> str:
    return cell.removeprefix("sky130_fd_sc_hd__")


def aging_lines(rows: list[dict]) -> list[str]:
    lines = [
        "| cell | arc | table | slew (ns) | load (pF) | fresh (ps) | mean | process | summed |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        changes = [f"{row[f'{name}_ps']:+.2f} ps ({row[f'{name}_ps'] / row['fresh_ps'] * 100:+.1f}%)"
                   for name in STATISTICS]
        lines.append(f"| {_short(row['cell'])} | {row['arc']} | {row['table']} | {row['slew']} | {row['load']} | "
                     f"{row['fresh_ps']:.2f} | {' | '.join(changes)} |")
    return lines


def leakage_lines(data: list[CellData], unit_w: float) -> list[str]:
    """Our leakage and the kit's per state in pW, both given in the library's leakage unit of unit_w watts."""
    picowatts = unit_w / 1e-12
    lines = ["| cell | state | ours (pW) | kit (pW) | ours / kit |", "|---|---|---|---|---|"]
    for item in data:
        kit = kitleakage.read(item.cell)
        for row in kitleakage.match(item.leakage, kit.states):
            lines.append(f"| {_short(item.cell)} | {row.when} | {row.ours * picowatts:.3f} | "
                         f"{row.kit * picowatts:.3f} | {row.ratio:.2f} |")
    return lines


def _picoamps(amps: float) -> str:
    # a rounded tiny negative current would print as -0.0000
    return f"{round(amps * 1e12, 4) + 0.0:.4f}"


def _span(values: list[float], form: str) -> str:
    low, high = min(values), max(values)
    return form.format(low) if form.format(low) == form.format(high) else f"{form.format(low)} to {form.format(high)}"


def _names(items: list[str]) -> str:
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])} and {items[-1]}"


def carriers(breakdown: Breakdown) -> list[str]:
    """The fewest devices that draw CARRIER_SHARE of the supply power, largest first."""
    total = breakdown.device_sum_w()
    if not total > 0:
        raise ReportError(f"{breakdown.cell} {breakdown.corner} at {breakdown.when} draws {total:.3e} W")
    found = []
    drawn = 0.0
    for device in sorted(breakdown.devices, key=lambda item: -item.supply_w):
        found.append(device.name)
        drawn += device.supply_w
        if drawn >= CARRIER_SHARE * total:
            return found
    raise ReportError(f"{breakdown.cell}: the devices' shares do not add up to their sum")


def gidl_end(device: DeviceCurrents) -> tuple[float, float]:
    """Gate voltage and that of the channel end farther from it, where gate-induced drain leakage arises."""
    drain, gate, source, _ = device.volts
    return gate, max((drain, source), key=lambda end: abs(gate - end))


def device_leakage_lines(fresh: Breakdown, aged: Breakdown) -> list[str]:
    """The table of every transistor's terminals fresh and aged, the sums, and what carries the leakage."""
    names = [device.name for device in fresh.devices]
    if (fresh.cell, fresh.when, names) != (aged.cell, aged.when, [device.name for device in aged.devices]):
        raise ReportError(f"the breakdowns are of {fresh.cell} {fresh.when} and {aged.cell} {aged.when}")
    if fresh.written_w is None or aged.written_w is None:
        raise ReportError("a breakdown has no leakage from build/cells to be held to")
    lines = [
        f"{_short(fresh.cell)} in the leakage state {fresh.when}, broken down by transistor in one operating point "
        f"of the written netlists (build/netlists/CORNER/CELL.sp) at {fresh.corner} (fresh) and {aged.corner} "
        f"(aged). The deck has the leakage's options, a gmin of {fresh.gmin_s:g} S and no transient operating "
        "point, and places each transistor's four terminals behind 0 V sources (`thresh-ager report`, "
        "build/runs/leakage). Currents flow into the device. The last column is the power that a device draws "
        "from the supplies at its terminals, and GIDL is BSIM4's gate-induced drain and source leakage "
        "(igidl + igisl).",
        "",
        "| device | nets (d, g, s, b) | corner | V (d, g, s, b) | I d (pA) | I g (pA) | I s (pA) | I b (pA) | "
        "GIDL (pA) | from supplies (pW) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for before, after in zip(fresh.devices, aged.devices):
        for label, device in (("fresh", before), ("aged", after)):
            volts = ", ".join(f"{value:.4f}" for value in device.volts)
            amps = " | ".join(_picoamps(value) for value in device.amps)
            lines.append(f"| {device.name} ({device.kind}) | {', '.join(device.nets)} | {label} | {volts} | {amps} | "
                         f"{_picoamps(device.gidl_a)} | {device.supply_w * 1e12:.4f} |")
    lines += [
        "",
        "| corner | sum of the transistors (pW) | supply sources, same run (pW) | build/cells (pW) |",
        "|---|---|---|---|",
    ]
    for item in (fresh, aged):
        lines.append(f"| {item.corner} | {item.device_sum_w() * 1e12:.4f} | {item.supply_w * 1e12:.4f} | "
                     f"{item.written_w * 1e12:.4f} |")

    carrying = carriers(aged)
    chosen = {label: [device for device in item.devices if device.name in carrying]
              for label, item in (("fresh", fresh), ("aged", aged))}
    kinds = sorted({device.kind.upper() for device in chosen["aged"]})
    share = {label: sum(device.supply_w for device in devices) / item.device_sum_w()
             for (label, devices), item in zip(chosen.items(), (fresh, aged))}
    drawn = {label: sum(device.drawn_a(item.supplies) for device in devices)
             for (label, devices), item in zip(chosen.items(), (fresh, aged))}
    gidl = {label: sum(device.gidl_a for device in devices) for label, devices in chosen.items()}
    bulk = {label: sum(max(device.amps[3], 0.0) for device in devices) for label, devices in chosen.items()}
    channel = {label: sum(abs(device.channel_a) for device in devices) for label, devices in chosen.items()}
    ends = {label: list(map(gidl_end, devices)) for label, devices in chosen.items()}
    across = {label: [abs(gate - end) for gate, end in found] for label, found in ends.items()}
    moved = [(after.volts[1] - before.volts[1]) * 1000 for before, after in zip(chosen["fresh"], chosen["aged"])]
    wells = sorted({device.nets[3] for device in chosen["aged"]})
    one = len(carrying) == 1
    their = "its" if one else "their"
    widens = "widens" if min(across["aged"]) > max(across["fresh"]) else "changes"
    first = (f"The {' and '.join(kinds)} {_names([device.name for device in chosen['aged']])} "
             f"{'draws' if one else 'draw'} {share['fresh']:.1%} of the supply power fresh and {share['aged']:.1%} "
             f"aged, and the state's leakage goes from {fresh.written_w * 1e12:.3f} pW to "
             f"{aged.written_w * 1e12:.3f} pW ({aged.written_w / fresh.written_w - 1:+.1%}).")
    second = (f"Of the current {'it draws' if one else 'they draw'}, {gidl['fresh'] / drawn['fresh']:.1%} fresh and "
              f"{gidl['aged'] / drawn['aged']:.1%} aged is gate-induced drain leakage, band-to-band tunnelling under "
              f"the gate edge at the channel end held at {_span([end for _, end in ends['aged']], '{:.3f}')} V, and "
              f"{bulk['fresh'] / drawn['fresh']:.1%} and {bulk['aged'] / drawn['aged']:.1%} of that current enters "
              f"at {their} bulk ({', '.join(wells)}).")
    third = (f"The aged netlist's gate {'source moves its gate' if one else 'sources move their gates'} by "
             f"{_span(moved, '{:+.1f}')} mV, which {widens} the voltage from the gate to that end from "
             f"{_span(across['fresh'], '{:.3f}')} V to {_span(across['aged'], '{:.3f}')} V, so {their} GIDL goes from "
             f"{gidl['fresh'] * 1e12:.3f} pA to {gidl['aged'] * 1e12:.3f} pA ({gidl['aged'] / gidl['fresh'] - 1:+.1%}) "
             f"while {their} channel current goes from {channel['fresh'] * 1e15:.2f} fA to "
             f"{channel['aged'] * 1e15:.2f} fA.")
    lines += ["", " ".join((first, second, third))]
    return lines


def refinement_lines(data: list[CellData]) -> list[str]:
    lines = []
    for item in data:
        name = f"{_short(item.cell)} at {item.corner}"
        refinement = item.refinement
        if item.model:
            lines.append(f"- {name}: written from the aging model {item.model} on the fresh axes; its accuracy "
                         "off the grid is the playback's (reports/aging_model.md).")
        elif refinement.met:
            rounds = "no refinement" if refinement.rounds == 0 else (
                "1 refinement round" if refinement.rounds == 1 else f"{refinement.rounds} refinement rounds")
            lines.append(f"- {name}: every table is within half the bound between grid points after "
                         f"{rounds} ({len(item.slews)} slews, {len(item.loads)} loads).")
        else:
            unmet = ", ".join(f"{entry['table']} of {entry['arc']} at {entry['share']:.2f} times the bound"
                              for entry in refinement.unmet)
            lines.append(f"- {name}: after {refinement.rounds} rounds these tables still exceed half the bound "
                         f"between grid points: {unmet}.")
        for grown in item.grown_windows:
            lines.append(f"  - {grown['grown']} of {grown['of']} transients of stage {grown['stage']} were run again "
                         f"in a window twice as long.")
        if not item.grown_windows:
            lines.append("  - No window was grown.")
    return lines


def constraint_lines(data: list[CellData], fresh: str, aged: str) -> list[str]:
    """Each latch constraint at both corners, with the confirmations 30% short of every value."""
    lines = []
    by_cell: dict[str, dict[str, CellData]] = {}
    for item in data:
        if item.constraints:
            by_cell.setdefault(item.cell, {})[item.corner] = item
    for cell, corners in sorted(by_cell.items()):
        if set(corners) != {fresh, aged}:
            raise ReportError(f"{cell} has constraints at {sorted(corners)}, not at both {fresh} and {aged}")
        tables = {corner: {(table.timing_type, name): (table, getattr(table, name))
                           for table in item.constraints
                           for name in ("rise_constraint", "fall_constraint") if getattr(table, name) is not None}
                  for corner, item in corners.items()}
        first = next(iter(tables[fresh].values()))[0]
        columns = first.constrained_slews
        lines += [f"{_short(cell)}, in ns, fresh and at {aged} (fresh / aged). Rows are the related pin's slew, "
                  f"columns the constrained pin's slew ({', '.join(f'{slew:g}' for slew in columns)} ns); the "
                  "pulse width has the related pin's slew only.", "",
                  "| constraint | edge | related slew (ns) | " + " | ".join(f"{slew:g} ns" for slew in columns) + " |",
                  "|---|---|---|" + "---|" * len(columns)]
        for (timing_type, name), (table, values) in tables[fresh].items():
            aged_values = tables[aged][(timing_type, name)][1]
            edge = "rise" if name.startswith("rise") else "fall"
            for row, slew in enumerate(table.related_slews):
                if table.constrained_slews:
                    cells_text = [f"{values[row][column]:.4f} / {aged_values[row][column]:.4f}"
                                  for column in range(len(table.constrained_slews))]
                else:
                    cells_text = [f"{values[row]:.4f} / {aged_values[row]:.4f}"] + [""] * (len(columns) - 1)
                lines.append(f"| {timing_type} | {edge} | {slew:g} | {' | '.join(cells_text)} |")
        lines.append("")
        for corner, item in corners.items():
            outcomes = [(table.timing_type, confirmation) for table in item.constraints
                        for confirmation in table.bisection.confirmations]
            failed = sum(1 for _, confirmation in outcomes if confirmation.outcome == "failed")
            lines.append(f"- At {corner}, {failed} of {len(outcomes)} values were probed again 30% short of "
                         "the value and failed there, as they must.")
            for timing_type, confirmation in outcomes:
                if confirmation.outcome != "failed":
                    slews = f"{confirmation.related_slew:g}"
                    if confirmation.constrained_slew is not None:
                        slews += f" / {confirmation.constrained_slew:g}"
                    lines.append(f"  - {timing_type} {confirmation.constraint} at {slews} ns "
                                 f"({confirmation.value * 1000:+.1f} ps): {confirmation.outcome}.")
            lines += floor_lines(corner, item)
        lines.append("")
    return lines


def floor_lines(corner: str, item: CellData) -> list[str]:
    """The pulse widths that the full ramp of the enable sets rather than the bisection."""
    lines = []
    for table in item.constraints:
        record = table.bisection
        if not record.floors:
            continue
        if len(record.floors) != len(table.related_slews) or len(record.bisected) != len(table.related_slews):
            raise ReportError(f"{item.cell} at {corner}: the {table.timing_type} record does not hold a bisected "
                              "width and a floor at every slew")
        for slew, width, floor in zip(table.related_slews, record.bisected, record.floors):
            if floor > width:
                lines.append(f"  - {table.timing_type} at {slew:g} ns is the full ramp of {table.related_pin} "
                             f"({floor:.4f} ns), above the bisected {width:.4f} ns, so that the pulse reaches the rail.")
    return lines


def committed_sentence(summary: dict) -> str:
    """Which cells the build read from their committed data rather than measuring them."""
    kept = summary.get("committed_cells", [])
    if not kept:
        return ""
    return (f"It measured {', '.join(summary['model_cells'])} and read {', '.join(kept)} from their committed data in "
            "models/, which the full build of `make models` measured and whose digest the build checked. ")


def reuse_sentence(summary: dict) -> str:
    """How many of a build's runs came from build/cache, which its time does not pay for."""
    reused = summary.get("reused")
    if reused is None:
        raise ReportError("build/cells/summary.json does not say how many runs were reused from build/cache")
    if not reused:
        return ""
    return (f"It took {reused} ngspice results from build/cache, kept by an earlier build, and simulated "
            f"{summary['simulated']} (both counts take in the landing and operating-point runs as well), so the "
            "time is not that of a build from nothing. ")


def timing_lines(records: list[dict]) -> list[str]:
    lines = ["| command | workers | cores | ngspice runs | transients | time | budget |", "|---|---|---|---|---|---|---|"]
    for record in records:
        budgets = BUDGETS.get(record["workers"], [])
        budget = "; ".join(f"{text}: {limit // 60} min" for text, limit in budgets) or "none set"
        lines.append(f"| `{record['command']}` | {record['workers']} | {record['cores']} | {record['runs']} | "
                     f"{record['transients']} | {record['seconds'] / 60:.1f} min | {budget} |")
    return lines


def budget_lines(records: list[dict]) -> list[str]:
    """Each build's time against each budget of its worker count, in words."""
    lines = []
    for record in records:
        for text, limit in BUDGETS.get(record["workers"], []):
            verdict = "within" if record["seconds"] <= limit else "over"
            lines.append(f"- `{record['command']}` took {record['seconds'] / 60:.1f} min for {record['transients']} "
                         f"transients, {verdict} the {limit // 60} min of the budget for {text}.")
    return lines


def timing_records() -> list[dict]:
    folder = project_root() / TIMING
    records = [json.loads(path.read_text()) for path in sorted(folder.glob("*.json"))] if folder.is_dir() else []
    if not records:
        raise ReportError(f"no timing record in {folder}; copy build/cells/summary.json there after a build")
    for record in records:
        missing = {"command", "workers", "cores", "runs", "transients", "seconds"} - set(record)
        if missing:
            raise ReportError(f"a timing record in {folder} lacks {sorted(missing)}")
    return sorted(records, key=lambda record: -record["workers"])


def signoff_report() -> Path:
    """The last sign-off run's report, which `make signoff` writes."""
    return build() / "signoff" / "bti" / "report.json"


def check_signoff() -> None:
    """The last sign-off run's report must be there before the report's runs start."""
    if not signoff_report().is_file():
        raise ReportError(f"{signoff_report()} not found; run make signoff first, which builds the libraries if "
                          "needed and runs signoff run signoff/bti.toml on them")


def first_cells(cells: list[str], fresh: str, aged: str, aging: list[dict], landing_worst: Row,
                leakage: tuple[Breakdown, Breakdown]) -> str:
    """The report from the build's files, the drift rows, the worst landing row and the leakage of one state."""
    summary = _read(build() / "cells" / "summary.json")
    signoff = _read(signoff_report())
    if FIGURE not in signoff.get("figures", {}):
        raise ReportError(f"the sign-off report has no figure {FIGURE}")
    median = signoff["figures"][FIGURE]
    constraints_median = signoff["figures"].get(CONSTRAINTS_FIGURE)
    records = timing_records()
    data = [CellData.from_json((build() / "cells" / corner / f"{cell}.json").read_text())
            for corner in (fresh, aged) for cell in cells]
    left_out = leftout.read()
    header = kit_module.read_header(kit_module.find().liberty())
    loading = project_root() / MODEL_LOADING
    if not loading.is_file():
        raise ReportError(f"{loading} not found")

    lines = [
        "# First cells",
        "",
        "Generated by `thresh-ager report` from the files named below; do not edit.",
        "",
        f"The cells are {', '.join(cells)}, characterised at {fresh} and at {aged}.",
        "",
        "## Agreement with the kit",
        "",
        f"The median error of our delay and slew tables against the kit's tables at {fresh} is "
        f"{median:.2f}%, against a bound of 10%. The figure is {FIGURE} of `signoff run signoff/bti.toml` "
        "(build/signoff/bti/report.json).",
        "",
        "## Aging against the process corner",
        "",
        "The change of each delay from fresh after ten years at input duty 0.5, under three statistics of the "
        "threshold shift. `mean` applies the BTI mean alone and is the drift that ring measurements on a wafer "
        "follow. `process` adds three process sigmas to that mean, and `summed` adds three times the combined "
        "sigma of BTI and process. Every figure comes from a direct ngspice run of the fresh or aged netlist at "
        "that point (`thresh-ager report`, build/runs/drift), with the slowest side state of the arc.",
        "",
        *aging_lines(aging),
        "",
        "## Vth landing",
        "",
        f"The worst landing miss at {aged} is {landing_worst.miss_mv:+.3f} mV, on {landing_worst.device} "
        f"({landing_worst.kind}), which was meant to move {landing_worst.expected_mv:.3f} mV. The bound is 1 mV. "
        f"The figure comes from `thresh-ager build`, which runs the landing test on every aged netlist "
        f"before characterising it (build/landing/{aged}).",
        "",
        "## Leakage against the kit",
        "",
        "Our leakage in each state, measured at a gmin of 1e-15 S, next to the kit's table at "
        f"{fresh} (build/cells/{fresh}).",
        "",
        *leakage_lines([item for item in data if item.corner == fresh], header.leakage_unit_w),
        "",
        "The kit's figures come from its own characterisation, whose netlists and conditions we do not know, "
        "so the ratios are a comparison and not a bound.",
        "",
        "## Aged leakage by device",
        "",
        *device_leakage_lines(*leakage),
        "",
        "## Grid refinement",
        "",
        *refinement_lines(data),
        "",
        "## Latch constraints",
        "",
        "Setup and hold of D against SLEEP_B falling and the pulse width of SLEEP_B high, bisected on the fresh "
        "and on the aged latch netlist by the definitions of doc/constraints.rst.",
        "",
        *constraint_lines(data, fresh, aged),
        ("The kit's own constraint tables follow other definitions. `signoff run` reports ours "
         f"{constraints_median:.1f}% from them at the median ({CONSTRAINTS_FIGURE}) and does not judge them."
         if constraints_median is not None else
         f"The sign-off report has no figure {CONSTRAINTS_FIGURE}, so no comparison with the kit's constraints "
         "is given."),
        "",
        "## Cells left out",
        "",
    ]
    if left_out:
        lines += [f"- {item['cell']} at {item['corner']}: {item['table']} of {item['arc']} misses linear "
                  f"interpolation by {item['share_of_bound']:.2f} times the bound." for item in left_out]
    else:
        lines.append("No cell was left out of a library (build/left_out.json).")
    lines += [
        "",
        "## Characterisation runs",
        "",
        f"The last build, `{summary['command']}`, ran {summary['runs']} ngspice processes with "
        f"{summary['transients']} transients in {summary['seconds']:.0f} s on {summary['workers']} workers "
        f"({summary['cores']} cores available). {committed_sentence(summary)}{reuse_sentence(summary)}Each ngspice "
        "process reads the tt section "
        "of the kit's model library once, through a header written from that section, and steps through its points.",
        "",
        f"Builds of the library's cells at both corners, timed with the worker count limited (records in {TIMING}, "
        "each copied from build/cells/summary.json of that build), against the architecture's budgets. The cores "
        "column counts the cores the build could run on.",
        "",
        *timing_lines(records),
        "",
        *budget_lines(records),
        "",
        "The budgets of 8 cores are set for the full build with the aging model, rings and Monte Carlo, and the "
        "12-minute budget of 2 cores for the architecture's two-cell CI sample, so these builds of the six cells "
        "at two corners are held to them only as the nearest figures. The 45 minutes of `.ci/run` whole are "
        "not judged here, since this report does not time CI.",
        "",
        loading.read_text().strip(),
        "",
    ]
    return "\n".join(lines)


def write(cells: list[str], fresh: str, aged: str, aging: list[dict], landing_worst: Row,
          leakage: tuple[Breakdown, Breakdown]) -> Path:
    path = project_root() / "reports" / "first_cells.md"
    files.write_text(path, first_cells(cells, fresh, aged, aging, landing_worst, leakage))
    return path
