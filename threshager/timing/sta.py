"""OpenSTA runs of a design's Tcl in sta/, and their reports read back and set against the calculator."""

from __future__ import annotations

import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from .dcalc import Timing

# report_dcalc against the calculator, each arc, in library time units (ns)
ARC_BOUND_NS = 1e-4

EDGE_MARKS = {"^": "rise", "v": "fall"}
CHECK_TYPES = {"setup": "setup", "hold": "hold", "width": "width"}

_EDGE_LINE = re.compile(r"^(\S+) ([\^v]) -> (\S+) ([\^v])$")
_VALUE = re.compile(r"^(Delay|Slew|Check|Annotated value) = (-?[0-9.]+(?:e[-+]?\d+)?)$")
_MARK = re.compile(r"^@@(\w+)(?: (.*))?$")
_PATH_LINE = re.compile(r"^\s*(-?[0-9.]+)\s+(-?[0-9.]+) ([\^v]) (\S+) \((.+)\)$")
_ANNOTATION = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$")
_ANNOTATED_ROW = re.compile(r"^(cell(?: \w+)? arcs)\s+(\d+)\s+(\d+)\s+(\d+)$")


class StaError(RuntimeError):
    pass


@dataclass(frozen=True)
class StaArc:
    """One line pair of report_dcalc: an arc and edge with its delay and slew, or a check with its value."""

    source: str
    target: str
    source_edge: str
    target_edge: str
    arc_type: str
    mode: str
    delay: float | None = None
    slew: float | None = None
    check: float | None = None
    # the delay an SDF gave the arc, once one is read
    annotated: float | None = None


@dataclass
class StaReport:
    text: str
    unannotated: int = -1
    partial: int = -1
    arcs: list[StaArc] = field(default_factory=list)
    not_annotated: list[str] = field(default_factory=list)
    # SDF annotation of each kind of cell arc: total, annotated, not annotated
    annotated: dict[str, tuple[int, int, int]] = field(default_factory=dict)
    paths: dict[tuple[str, str], list[tuple[str, str, float, float]]] = field(default_factory=dict)


def tcl_list(values: dict[str, float]) -> str:
    return " ".join(f"{name} {value!r}" for name, value in values.items())


def settings(liberty: Path, spef: Path, sdf: Path | None, slews: dict[str, float], loads: dict[str, float],
             endpoints: list[tuple[str, str]], netlist: Path | None = None, top: str = "") -> str:
    """Variables the design's script reads, as Tcl; netlist and top name a design other than the script's own."""
    design = [f"set netlist {{{netlist.resolve()}}}", f"set top {{{top}}}"] if netlist is not None else []
    return "\n".join([
        *design,
        f"set liberty {{{liberty.resolve()}}}",
        f"set spef {{{spef.resolve()}}}",
        f"set sdf {{{sdf.resolve() if sdf else ''}}}",
        f"set input_slews {{{tcl_list(slews)}}}",
        f"set output_loads {{{tcl_list(loads)}}}",
        "set endpoints {" + " ".join(f"{name} {edge}" for name, edge in endpoints) + "}",
    ]) + "\n"


def run(script: Path, variables: str, folder: Path) -> StaReport:
    """Run OpenSTA on the script with the variables set; any error or warning fails the run."""
    program = shutil.which("sta")
    if program is None:
        raise StaError("OpenSTA (sta) is not on PATH")
    if not script.is_file():
        raise StaError(f"no script {script}")
    folder.mkdir(parents=True, exist_ok=True)
    wrapper = folder / f"{script.stem}_run.tcl"
    wrapper.write_text(variables + f"source {{{script.resolve()}}}\n")
    completed = subprocess.run([program, "-no_init", "-no_splash", "-exit", str(wrapper)], cwd=folder,
                               capture_output=True, text=True)
    log = folder / f"{script.stem}.log"
    log.write_text(completed.stdout + completed.stderr)
    if completed.returncode != 0:
        raise StaError(f"sta exited with {completed.returncode} on {wrapper} (log {log})")
    complaints = [line for line in (completed.stdout + completed.stderr).splitlines()
                  if re.match(r"^(Warning|Error)\b", line)]
    if complaints:
        raise StaError(f"OpenSTA complained on {wrapper} (log {log}):\n" + "\n".join(complaints[:20]))
    return parse(completed.stdout, str(log))


def parse(text: str, where: str) -> StaReport:
    report = StaReport(text)
    section = None
    arc = None
    entry = None
    seen = set()
    path_key = None

    def close_entry():
        nonlocal entry
        if entry is None:
            return
        values, kind = entry["values"], entry["type"]
        if kind in CHECK_TYPES:
            if "Check" not in values:
                raise StaError(f"{where}: {entry['line']} has no Check value")
        elif not {"Delay", "Slew"} <= set(values):
            raise StaError(f"{where}: {entry['line']} lacks a Delay or a Slew")
        report.arcs.append(StaArc(entry["source"], entry["target"], entry["source_edge"], entry["target_edge"], kind,
                                  arc[2], values.get("Delay"), values.get("Slew"), values.get("Check"),
                                  values.get("Annotated value")))
        entry = None

    for number, line in enumerate(text.splitlines(), 1):
        mark = _MARK.match(line)
        if mark:
            close_entry()
            name, rest = mark.group(1), (mark.group(2) or "")
            seen.add(name)
            if name == "end":
                section, arc, path_key = None, None, None
            elif name == "arc":
                words = rest.split()
                if len(words) != 3:
                    raise StaError(f"{where}:{number}: garbled arc mark {line!r}")
                section, arc = "arc", words
            elif name == "path":
                words = rest.split()
                if len(words) != 2:
                    raise StaError(f"{where}:{number}: garbled path mark {line!r}")
                section, path_key = "path", (words[0], words[1])
                report.paths[path_key] = []
            elif name in ("annotation", "annotated"):
                section = name
            else:
                raise StaError(f"{where}:{number}: unknown mark {line!r}")
            continue
        if section == "annotation":
            found = _ANNOTATION.match(line.strip())
            if found:
                if found.group(2) == "unannotated":
                    report.unannotated = int(found.group(1))
                else:
                    report.partial = int(found.group(1))
            elif line.strip():
                report.not_annotated.append(line.strip())
        elif section == "arc":
            if line.startswith("Arc type: "):
                close_entry()
                arc_type = line[len("Arc type: "):].strip()
                current_type = arc_type
                continue
            edge = _EDGE_LINE.match(line)
            if edge:
                close_entry()
                instance = arc[0].rsplit("/", 1)[0]
                entry = {"source": f"{instance}/{edge.group(1)}", "target": f"{instance}/{edge.group(3)}",
                         "source_edge": EDGE_MARKS[edge.group(2)], "target_edge": EDGE_MARKS[edge.group(4)],
                         "type": current_type, "values": {}, "line": f"{arc[0]} {line}"}
                if entry["source"] != arc[0] or entry["target"] != arc[1]:
                    raise StaError(f"{where}:{number}: {line!r} under the mark for {arc[0]} to {arc[1]}")
                continue
            value = _VALUE.match(line.strip())
            if value:
                if entry is None:
                    raise StaError(f"{where}:{number}: {line.strip()!r} outside any arc")
                if value.group(1) in entry["values"]:
                    raise StaError(f"{where}:{number}: a second {value.group(1)} for {entry['line']}")
                entry["values"][value.group(1)] = float(value.group(2))
        elif section == "path":
            step = _PATH_LINE.match(line)
            if step and "external delay" not in line:
                report.paths[path_key].append((step.group(4), EDGE_MARKS[step.group(3)], float(step.group(1)),
                                               float(step.group(2))))
        elif section == "annotated":
            row = _ANNOTATED_ROW.match(line.strip())
            if row:
                report.annotated[row.group(1)] = (int(row.group(2)), int(row.group(3)), int(row.group(4)))
    close_entry()
    if section is not None:
        raise StaError(f"{where}: the report stops inside a {section} section")
    if "annotation" not in seen or report.unannotated < 0 or report.partial < 0:
        raise StaError(f"{where}: no parasitic annotation counts")
    if "arc" not in seen:
        raise StaError(f"{where}: no delay calculation")
    return report


# against the calculator

@dataclass(frozen=True)
class Difference:
    what: str
    calculator: float
    sta: float
    bound: float = ARC_BOUND_NS

    @property
    def error(self) -> float:
        return abs(self.calculator - self.sta)


def misses(differences: list[Difference]) -> list[Difference]:
    return [item for item in differences if not item.error <= item.bound]


def arc_differences(timing: Timing, report: StaReport) -> list[Difference]:
    """Every delay, slew and check of the calculator against report_dcalc; the two sets of arcs must be equal."""
    theirs = {}
    for item in report.arcs:
        kind = CHECK_TYPES.get(item.arc_type, "delay")
        if item.mode != ("min" if kind == "hold" else "max"):
            continue
        key = (kind, item.source, item.target, item.source_edge, item.target_edge)
        if key in theirs:
            raise StaError(f"report_dcalc gives {key} twice")
        theirs[key] = item
    ours = {}
    for arc in timing.arcs:
        ours[("delay", f"{arc.instance}/{arc.pin}", f"{arc.instance}/{arc.output}", arc.in_edge, arc.out_edge)] = arc
    for check in timing.checks:
        if check.kind == "width":
            other = "fall" if check.pin_edge == "rise" else "rise"
            key = ("width", f"{check.instance}/{check.pin}", f"{check.instance}/{check.pin}", check.pin_edge, other)
        else:
            key = (check.kind, f"{check.instance}/{check.related}", f"{check.instance}/{check.pin}",
                   check.related_edge, check.pin_edge)
        ours[key] = check
    unchecked = {name for name in timing.unchecked}
    only_theirs = sorted(key for key in set(theirs) - set(ours)
                         if not (key[0] != "delay" and key[1].split("/")[0] in unchecked))
    only_ours = sorted(set(ours) - set(theirs))
    if only_theirs or only_ours:
        raise StaError(f"arcs only in report_dcalc: {only_theirs}; only in the calculator: {only_ours}")
    found = []
    for key, item in ours.items():
        name = " ".join(key)
        if key[0] == "delay":
            found.append(Difference(f"{name} delay", item.delay, theirs[key].delay))
            found.append(Difference(f"{name} slew", item.transition, theirs[key].slew))
        else:
            found.append(Difference(name, item.value, theirs[key].check))
    return found


def path_differences(timing: Timing, report: StaReport) -> list[Difference]:
    """Each arc of every calculator path against the same path in OpenSTA with the SDF read."""
    found = []
    for points in timing.paths:
        end = points[-1]
        key = (end.pin, end.edge)
        if key not in report.paths:
            raise StaError(f"OpenSTA reported no path to {end.pin} {end.edge}")
        steps = report.paths[key]
        theirs = {(pin, edge): (delay, time) for pin, edge, delay, time in steps}
        for point in points:
            if point.arc is None:
                continue
            if (point.pin, point.edge) not in theirs:
                raise StaError(f"the path to {end.pin} {end.edge} in OpenSTA does not pass {point.pin} {point.edge}: "
                               f"{[(pin, edge) for pin, edge, _, _ in steps]}")
            delay, arrival = theirs[(point.pin, point.edge)]
            found.append(Difference(f"path to {end.pin} {end.edge}: {point.pin} {point.edge} delay",
                                    point.arc.delay, delay))
        arcs = sum(1 for point in points if point.arc is not None)
        found.append(Difference(f"path to {end.pin} {end.edge}: arrival", end.arrival, steps[-1][3],
                                ARC_BOUND_NS * arcs))
    return found
