"""Stage decks of one cell on the header's waveform, and the cross-check of gate sources against alter delvto."""

from __future__ import annotations

from dataclasses import dataclass, replace
from pathlib import Path

from ..kit import cells, cellset, files, kit as kit_module, modelcards, netlist, paths
from ..spice import spice
from ..spice.spice import OPTIONS, START_NS, STEP_NS, library_slew

CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
AGREEMENT = 0.02
KINDS = ("pmos", "nmos")

# Each edge gets 1 ns after its ramp, in the fanout-of-four circuit for the driver and the cell under test
# together. An output that has not crossed by then fails its measure.
SETTLE_NS = 1.0


class DelvtoError(RuntimeError):
    pass


@dataclass(frozen=True)
class Delays:
    rise_ps: float
    fall_ps: float

    def as_dict(self) -> dict[str, float]:
        return {"rise_ps": self.rise_ps, "fall_ps": self.fall_ps}


@dataclass(frozen=True)
class Stage:
    """One copy of a cell in a deck: its instance label, subcircuit, netlist file, nodes and output node."""

    label: str
    cell: str
    netlist: Path
    nodes: list[str]
    output: str


# the circuit around one cell

def pin_and_output(body: netlist.Netlist) -> tuple[cells.Cell, str, str, bool]:
    """The cell's description, its one input and one output, and whether the output inverts the input."""
    cell = cells.describe(body)
    if len(cell.inputs) != 1 or len(cell.outputs) != 1:
        raise DelvtoError(f"{body.cell}: stage delays need one input and one output")
    pin, output = cell.inputs[0], cell.outputs[0]
    function = cell.functions[output]
    if function({pin: 1}) == function({pin: 0}):
        raise DelvtoError(f"{body.cell}: {output} does not follow {pin}")
    return cell, pin, output, function({pin: 1}) == 0


def _stage(label: str, cell_name: str, path: Path, body: netlist.Netlist, output: str) -> Stage:
    nodes = [f"{port.lower()}_{label}" if port == output else port.lower() for port in body.ports]
    return Stage(label, cell_name, path.resolve(), nodes, f"{output.lower()}_{label}")


def stimulus(header: kit_module.Header, slew_ns: float, inverting: bool,
             settle_ns: float) -> tuple[list[str], list[dict], float]:
    """PWL words of the header's waveform, rising at START_NS and falling one window later,
    the delay thresholds of each output edge, and the window in ns."""
    vdd = header.vdd
    edge = [(at * header.time_unit_s * 1e9, level)
            for at, level in header.edge_points(library_slew(header, slew_ns))]
    window = edge[-1][0] + settle_ns
    words = ["0", "0"]
    for at, level in edge:
        words += [f"{spice.number(START_NS + at)}n", spice.number(level * vdd)]
    for at, level in edge:
        words += [f"{spice.number(START_NS + window + at)}n", spice.number((1.0 - level) * vdd)]

    edges = []
    for name, output_pct in (("rise", header.delay_rise_pct), ("fall", header.delay_fall_pct)):
        input_rises = (name == "fall") == inverting
        input_pct = header.input_rise_pct if input_rises else header.input_fall_pct
        edges.append({
            "name": name,
            "input": "RISE" if input_rises else "FALL",
            "input_volts": spice.number(vdd * input_pct / 100.0),
            "output_volts": spice.number(vdd * output_pct / 100.0),
        })
    return words, edges, window


def deck_context(header: kit_module.Header, model_header: Path, body: netlist.Netlist, slew_ns: float,
                 points: list[dict]) -> dict:
    """What every deck that drives one cell on the header's waveform fills in."""
    cell, pin, output, inverting = pin_and_output(body)
    words, edges, window = stimulus(header, slew_ns, inverting, SETTLE_NS)
    return {
        "cell": body.cell,
        "pin": pin,
        "output": output,
        "model_header": model_header,
        "temp": header.temperature,
        "options": OPTIONS,
        "supplies": [(port, header.voltage_map[port]) for port in cell.supplies],
        "pwl": " ".join(words),
        "edges": edges,
        "points": points,
        "step": f"{spice.number(STEP_NS)}n",
        "stop": f"{spice.number(START_NS + 2 * window + 0.02)}n",
    }


def _context(body: netlist.Netlist, stages: list[Stage], slew_ns: float, load_pf: float, points: list[dict],
             cards: str) -> dict:
    if not load_pf > 0:
        raise DelvtoError(f"load {load_pf} pF must be positive")
    kit = kit_module.find("sky130")
    header = kit_module.read_header(kit.liberty())
    context = deck_context(header, modelcards.header(kit, cards), body, slew_ns, points)
    context.update(stages=stages, load=spice.number(load_pf * header.cap_unit_f))
    return context


def _delays(values: dict[str, float], label: str) -> Delays:
    return Delays(values[f"{label}_rise"] * 1e12, values[f"{label}_fall"] * 1e12)


def stage_delays(netlist_path: str | Path, cell: str, slew_ns: float, load_pf: float, folder: str | Path,
                 cards: str = modelcards.KIT) -> Delays:
    """Rise and fall delay in ps of a one-input cell driven on the header's waveform."""
    path = Path(netlist_path)
    body = netlist.read(path, cell)
    _, _, output, _ = pin_and_output(body)
    stage = _stage("dut", cell, path, body, output)
    context = _context(body, [stage], slew_ns, load_pf, [{"label": "delays"}], cards)
    deck = spice.render("stage_delay.sp.j2", **context)
    job = spice.Job(f"stage_{path.parent.name}_{cell}{modelcards.suffix(cards)}", deck,
                    {"delays": ["dut_rise", "dut_fall"]})
    result = spice.run_job(job, Path(folder))
    return _delays(result.points["delays"].values, "dut")


# alter delvto against the gate sources

def delvto_change_v(kind: str, shift_mv: float) -> float:
    """Change of delvto that slows a device by shift_mv: a PMOS threshold is negative."""
    if kind == "nmos":
        return shift_mv / 1000.0
    if kind == "pmos":
        return -shift_mv / 1000.0
    raise DelvtoError(f"unknown device type {kind!r}")


def _relative(first: Delays, second: Delays) -> float:
    return max(abs(first.rise_ps - second.rise_ps) / second.rise_ps,
               abs(first.fall_ps - second.fall_ps) / second.fall_ps)


def compare(cell: str = CELL, shift_mv: float = 50.0, slew_ns: float = 0.2, load_pf: float = 0.01, *,
            cards: str) -> dict:
    """Stage delays with every PMOS, then every NMOS, shifted by shift_mv, from gate sources and from alter delvto.

    Both methods run on the card set given (modelcards.KIT or modelcards.ZEROED).
    """
    folder = paths.runs_folder("delvto", cell)
    folder.mkdir(parents=True, exist_ok=True)
    cellset.extract([cell])
    fresh_path = cellset.extracted_path(cell)
    fresh = netlist.read(fresh_path, cell)
    _, _, output, _ = pin_and_output(fresh)
    stages = [_stage("fresh", cell, fresh_path, fresh, output)]
    points = [{"label": "fresh", "changes": {device.name: spice.number(0.0) for device in fresh.devices}}]

    # one aged netlist per device type, each under a name of its own so that every stage loads in one run
    for kind in KINDS:
        shifts = {device.name: shift_mv for device in fresh.devices if device.kind == kind}
        if not shifts:
            raise DelvtoError(f"{cell} has no {kind.upper()} devices")
        aged_cell = f"{cell}_{kind}_gate_sources"
        aged_path = folder / f"{aged_cell}_{shift_mv:g}mV.sp"
        header = f"{cell}, {kind.upper()} devices shifted by {shift_mv:g} mV"
        files.write_text(aged_path, netlist.write(replace(fresh, cell=aged_cell), shifts, header))
        stages.append(_stage(kind, aged_cell, aged_path, fresh, output))
        changes = {device.name: delvto_change_v(device.kind, shifts.get(device.name, 0.0)) for device in fresh.devices}
        points.append({"label": kind, "changes": {name: spice.number(value) for name, value in changes.items()}})

    # alter acts on the fresh stage only
    altered = [{"name": device.name, "instance": netlist.bsim4_instance("fresh", device)} for device in fresh.devices]
    context = _context(fresh, stages, slew_ns, load_pf, points, cards)
    deck = spice.render("alter_delvto.sp.j2", altered=altered, **context)
    set_names = [f"set_{device.name.lower()}" for device in fresh.devices]
    names = [f"{stage.label}_{edge}" for stage in stages for edge in ("rise", "fall")] + set_names
    required = {"kit": [f"delvto_{device.name.lower()}" for device in fresh.devices]}
    required.update({point["label"]: names for point in points})
    result = spice.run_job(spice.Job(f"alter_delvto_{cell}{modelcards.suffix(cards)}", deck, required), folder)
    values = {label: point.values for label, point in result.points.items()}

    comparison = {
        "cell": cell,
        "cards": cards,
        "shift_mv": shift_mv,
        "slew_ns": slew_ns,
        "load_pf": load_pf,
        "kit_delvto_v": {device.name: values["kit"][f"delvto_{device.name.lower()}"] for device in fresh.devices},
        "fresh": _delays(values["fresh"], "fresh").as_dict(),
    }
    for kind in KINDS:
        gate_source = _delays(values[kind], kind)
        by_alter = _delays(values[kind], "fresh")
        comparison[kind] = {
            "alter_delvto_v": {device.name: values[kind][f"set_{device.name.lower()}"] for device in fresh.devices},
            "gate_source": gate_source.as_dict(),
            "alter": by_alter.as_dict(),
            "difference": _relative(by_alter, gate_source),
        }
    return comparison
