"""Vth landing test: the threshold shift each aged transistor really gets."""

from __future__ import annotations

import json
import math
import re
from dataclasses import asdict, dataclass, replace
from pathlib import Path

from ..kit import files, kit as kit_module, modelheader, netlist, paths
from ..spice import spice

CURRENT_PER_SQUARE_A = 100e-9
DRAIN_V = 0.05
BOUND_MV = 1.0

# WHEN interpolates linearly between sweep points. Below threshold the current grows
# e-fold every a = S/ln(10) volts, at least 26 mV at room temperature, so with steps of
# h = 1 mV the chord misses the curve by at most h^2/(8a), under 0.005 mV.
SWEEP_STEP_V = 0.001

_GATE_SOURCE = re.compile(r"^(vbti_(\S+))\s+(\S+)\s+(\S+)\s+dc\s+(\S+)$", re.IGNORECASE)


class LandingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    device: str
    kind: str
    expected_mv: float
    measured_mv: float
    miss_mv: float


@dataclass(frozen=True)
class GateSource:
    name: str
    plus: str
    minus: str
    value: str


@dataclass(frozen=True)
class _Cell:
    path: Path
    body: netlist.Netlist
    gates: dict[str, str]
    sources: dict[str, GateSource]


# reading a netlist and its gate sources

def _gate_lines(text: str, cell: str, where: str) -> tuple[dict[str, str], dict[str, GateSource]]:
    """Gate node of each transistor line and the gate sources, as the cell's own lines give them."""
    gates: dict[str, str] = {}
    sources: dict[str, GateSource] = {}
    inside = False
    for raw in text.splitlines():
        line = raw.strip()
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if head.startswith("x") and len(words) > 2:
            gates[words[0]] = words[2]
        elif head.startswith("vbti_"):
            match = _GATE_SOURCE.match(line)
            if not match:
                raise LandingError(f"{where}: gate source line {line!r} is not 'Vbti_DEVICE node node DC volts'")
            name, device, plus, minus, value = match.groups()
            try:
                volts = float(value)
            except ValueError as error:
                raise LandingError(f"{where}: gate source {name} has value {value!r}, not a number") from error
            if not math.isfinite(volts):
                raise LandingError(f"{where}: gate source {name} has value {value!r}")
            if device in sources:
                raise LandingError(f"{where}: {device} has more than one gate source")
            sources[device] = GateSource(name, plus, minus, value)
    return gates, sources


def _read(path: str | Path, cell: str) -> _Cell:
    path = Path(path)
    try:
        body = netlist.read(path, cell)
    except ValueError as error:
        raise LandingError(str(error)) from error
    gates, sources = _gate_lines(path.read_text(), cell, str(path))
    names = {device.name for device in body.devices}
    unknown = sorted(set(sources) - names)
    if unknown:
        raise LandingError(f"{path}: gate sources for devices {unknown}, which {cell} does not have")
    for device in body.devices:
        gate = gates[device.name]
        source = sources.get(device.name)
        if source is None:
            if gate == netlist.gate_node(device):
                raise LandingError(f"{path}: {device.name} gate {gate} has no gate source driving it")
            continue
        if gate not in (source.plus, source.minus) or source.plus == source.minus:
            raise LandingError(
                f"{path}: gate source {source.name} joins {source.plus} and {source.minus}, "
                f"not the gate {gate} of {device.name}"
            )
    return _Cell(path, body, gates, sources)


# one little circuit per transistor

def _circuit(tag: str, device: netlist.Device, gate: str, source: GateSource | None, target_a: float) -> dict:
    label = f"{tag}_{device.name}"
    drain = f"{label}_drain"
    if source is None:
        gate_net = f"{label}_{gate}"
        channel_gate = gate_net
        source_line = ""
    else:
        outer = source.minus if source.plus == gate else source.plus
        gate_net = f"{label}_{outer}"
        channel_gate = f"{label}_{gate}"
        nodes = {gate: channel_gate, outer: gate_net}
        source_line = f"{source.name}_{tag} {nodes[source.plus]} {nodes[source.minus]} DC {source.value}"
    alone = replace(device, name=f"{device.name}_{tag}", drain=drain, source="0", body="0")
    if device.kind == "nmos":
        drain_volts, gain, current = DRAIN_V, 1, f"-i(vdrain_{label.lower()})"
    else:
        drain_volts, gain, current = -DRAIN_V, -1, f"i(vdrain_{label.lower()})"
    return {
        "label": label,
        "drain": drain,
        "drain_volts": spice.number(drain_volts),
        "gate_net": gate_net,
        "gain": gain,
        "gate_source": source_line,
        "line": netlist.device_line(alone, gate=channel_gate),
        "current": current,
        "target": spice.number(target_a),
    }


def _measure(cells: dict[str, _Cell], cell: str, folder: Path, current_per_square_a: float) -> dict[str, dict[str, float]]:
    if not (math.isfinite(current_per_square_a) and current_per_square_a > 0):
        raise LandingError(f"threshold current {current_per_square_a} A per square must be positive")
    kit = kit_module.find("sky130")
    header = kit_module.read_header(kit.liberty())
    circuits = []
    for tag, item in cells.items():
        for device in item.body.devices:
            target = current_per_square_a * device.width_nm / device.length_nm
            circuits.append(_circuit(tag, device, item.gates[device.name], item.sources.get(device.name), target))
    deck = spice.render(
        "vth.sp.j2",
        cell=cell,
        model_header=modelheader.header(kit),
        temp=header.temperature,
        devices=circuits,
        stop=spice.number(header.vdd),
        step=spice.number(SWEEP_STEP_V),
    )
    job = spice.Job(f"vth_{'_'.join(cells)}_{cell}", deck, {circuit["label"]: ["vth"] for circuit in circuits})
    folder.mkdir(parents=True, exist_ok=True)
    result = spice.run_job(job, folder)
    found: dict[str, dict[str, float]] = {tag: {} for tag in cells}
    for tag, item in cells.items():
        for device in item.body.devices:
            found[tag][device.name] = result.points[f"{tag}_{device.name}"].values["vth"]
    return found


def thresholds(netlist_path: str | Path, cell: str, folder: str | Path,
               current_per_square_a: float = CURRENT_PER_SQUARE_A) -> dict[str, float]:
    """Threshold magnitude in volts of every transistor, at the cell's gate net."""
    return _measure({"cell": _read(netlist_path, cell)}, cell, Path(folder), current_per_square_a)["cell"]


# fresh against aged

def _same_devices(fresh: _Cell, aged: _Cell) -> None:
    fresh_devices = {device.name: device for device in fresh.body.devices}
    aged_devices = {device.name: device for device in aged.body.devices}
    if set(fresh_devices) != set(aged_devices):
        raise LandingError(
            f"{aged.path} has devices {sorted(aged_devices)}, {fresh.path} has {sorted(fresh_devices)}"
        )
    for name, device in fresh_devices.items():
        other = aged_devices[name]
        if (device.model, device.width_nm, device.length_nm, device.drain, device.source, device.body) != (
            other.model, other.width_nm, other.length_nm, other.drain, other.source, other.body
        ):
            raise LandingError(f"{name} differs between {fresh.path} and {aged.path} in more than its gate")


def landing(fresh_path: str | Path, aged_path: str | Path, cell: str, expected_mv: dict[str, float],
            folder: str | Path) -> list[Row]:
    return landing_many(fresh_path, {"aged": (aged_path, expected_mv)}, cell, folder)["aged"]


def landing_many(fresh_path: str | Path, aged: dict[str, tuple[str | Path, dict[str, float]]], cell: str,
                 folder: str | Path, aged_cells: dict[str, str] | None = None) -> dict[str, list[Row]]:
    """Landing rows of several aged netlists of one cell, measured in one run against the fresh one.

    An aged netlist whose subcircuit is a renamed copy of the cell names it in aged_cells by its tag.
    """
    fresh = _read(fresh_path, cell)
    names = [device.name for device in fresh.body.devices]
    measured = {"fresh": fresh}
    renamed = aged_cells or {}
    unknown = sorted(set(renamed) - set(aged))
    if unknown:
        raise LandingError(f"subcircuit names given for {unknown}, which are not among the aged netlists")
    for tag, (path, expected_mv) in aged.items():
        if tag == "fresh":
            raise LandingError("an aged netlist may not take the tag 'fresh'")
        measured[tag] = _read(path, renamed.get(tag, cell))
        _same_devices(fresh, measured[tag])
        if set(expected_mv) != set(names):
            missing = sorted(set(names) - set(expected_mv))
            extra = sorted(set(expected_mv) - set(names))
            raise LandingError(f"{cell}: expected shifts missing for {missing}, given for unknown devices {extra}")

    volts = _measure(measured, cell, Path(folder), CURRENT_PER_SQUARE_A)
    found = {}
    for tag, (_, expected_mv) in aged.items():
        rows = []
        for device in fresh.body.devices:
            shift = (volts[tag][device.name] - volts["fresh"][device.name]) * 1000.0
            expected = float(expected_mv[device.name])
            rows.append(Row(device.name, device.kind, expected, shift, shift - expected))
        found[tag] = rows
    return found


def worst(rows: list[Row]) -> Row:
    if not rows:
        raise LandingError("no transistors to compare")
    for row in rows:
        if not math.isfinite(row.miss_mv):
            return row
    return max(rows, key=lambda row: abs(row.miss_mv))


def check(rows: list[Row], bound_mv: float = BOUND_MV) -> None:
    worst_row = worst(rows)
    failed = [row for row in rows if not abs(row.miss_mv) <= bound_mv]
    if failed:
        listed = ", ".join(f"{row.device} {row.kind} {row.miss_mv:+.3f} mV" for row in failed)
        raise LandingError(
            f"threshold shift misses its target by more than {bound_mv:g} mV on {listed}; "
            f"worst {worst_row.device}: expected {worst_row.expected_mv:.3f} mV, "
            f"measured {worst_row.measured_mv:.3f} mV"
        )


def result_path(corner: str, cell: str) -> Path:
    return paths.build() / "landing" / corner / f"{cell}.json"


def write_rows(path: Path, rows: list[Row]) -> None:
    files.write_text(path, json.dumps([asdict(row) for row in rows], indent=1))


def worst_at(corner: str, cell_names: list[str]) -> Row:
    """The worst landing row the build kept for the cells at a corner, its device named with its cell."""
    rows = []
    for cell in cell_names:
        path = result_path(corner, cell)
        if not path.is_file():
            raise LandingError(f"{path} not found; run thresh-ager build (or make build) first")
        rows += [replace(Row(**row), device=f"{row['device']} of {cell}") for row in json.loads(path.read_text())]
    return worst(rows)
