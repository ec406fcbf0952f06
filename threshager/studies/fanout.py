"""Fanout-of-four stage delays at a corner, and the same change made by alter delvto."""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..kit import cells, cellset, kit as kit_module, modelcards, netlist, paths
from ..shifts import cornernets, corners
from ..spice import spice
from .delvto import CELL, Delays, DelvtoError, Stage, deck_context, delvto_change_v, pin_and_output
from ..spice.spice import library_slew

SLEW_NS = 0.1
FANOUT = 4
MEASURES = ["dut_rise", "dut_fall", "dut_rise_transition", "dut_fall_transition"]


class FanoutError(RuntimeError):
    pass


@dataclass(frozen=True)
class Timing:
    delay: Delays
    transition: Delays


# checks before any run

def _checked(corner_name: str, cell: str, slew_ns: float) -> corners.Corner:
    corner = corners.parse(corner_name)
    if not slew_ns > 0:
        raise FanoutError(f"slew {slew_ns} ns must be positive")
    header = kit_module.read_header(kit_module.find("sky130").liberty())
    try:
        header.edge_points(library_slew(header, slew_ns))
    except kit_module.KitError as error:
        raise FanoutError(f"slew {slew_ns} ns: {error}") from error

    cellset.extract([cell])
    _describe(netlist.read(cellset.extracted_path(cell), cell))
    return corner


def _describe(body: netlist.Netlist) -> tuple[cells.Cell, str, str, bool]:
    try:
        return pin_and_output(body)
    except DelvtoError as error:
        raise FanoutError(f"{error}, so it has no fanout-of-four stage") from error


def _corner_netlist(cell: str, corner: corners.Corner) -> Path:
    if corner.aged:
        cornernets.landing_corner(cell, corner.name)
    else:
        cellset.extract([cell])
        cornernets.write_corner_netlist(cell, corner.name)
    return cornernets.corner_netlist_path(corner.name, cell)


# the circuit

def _stages(body: netlist.Netlist, path: Path, pin: str, output: str) -> list[Stage]:
    def wired(label: str, input_node: str, output_node: str) -> Stage:
        nodes = [input_node if port == pin else output_node if port == output else port.lower()
                 for port in body.ports]
        return Stage(label, body.cell, path.resolve(), nodes, output_node)

    source, input_node, target = f"{pin}_driver".lower(), f"{pin}_dut".lower(), f"{output}_dut".lower()
    stages = [wired("driver", source, input_node), wired("dut", input_node, target)]
    stages += [wired(f"side{index}", input_node, f"{output}_side{index}".lower()) for index in range(1, FANOUT)]
    stages += [wired(f"load{index}", target, f"{output}_load{index}".lower()) for index in range(1, FANOUT + 1)]
    return stages


def _context(body: netlist.Netlist, path: Path, slew_ns: float, points: list[dict], cards: str,
             driver: bool = True) -> dict:
    kit = kit_module.find("sky130")
    header = kit_module.read_header(kit.liberty())
    _, pin, output, _ = _describe(body)
    vdd = header.vdd

    stages = _stages(body, path, pin, output)
    if not driver:
        stages = [stage for stage in stages if stage.label == "dut" or stage.label.startswith("load")]
    dut = next(stage for stage in stages if stage.label == "dut")
    context = deck_context(header, modelcards.header(kit, cards), body, slew_ns, points)
    context.update({
        "netlist": path.resolve(),
        "source": stages[0].nodes[body.ports.index(pin)],
        "input": dut.nodes[body.ports.index(pin)],
        "target": dut.output,
        "stages": stages,
        "slew_lower": spice.number(vdd * header.slew_lower_pct / 100.0),
        "slew_upper": spice.number(vdd * header.slew_upper_pct / 100.0),
    })
    return context


def _timing(values: dict[str, float]) -> Timing:
    return Timing(
        Delays(values["dut_rise"] * 1e12, values["dut_fall"] * 1e12),
        Delays(values["dut_rise_transition"] * 1e12, values["dut_fall_transition"] * 1e12),
    )


# runs

def _run(corner: corners.Corner, cell: str, slew_ns: float, label: str, cards: str,
         driver: bool = True) -> dict[str, float]:
    path = _corner_netlist(cell, corner)
    body = netlist.read(path, cell)
    deck = spice.render("fanout.sp.j2", **_context(body, path, slew_ns, [{"label": "delays"}], cards, driver))
    job = spice.Job(f"{label}_{cell}{modelcards.suffix(cards)}", deck, {"delays": MEASURES})
    return spice.run_job(job, paths.runs_folder("fanout", corner.name)).points["delays"].values


def timing(corner_name: str, cell: str = CELL, slew_ns: float = SLEW_NS, cards: str = modelcards.KIT) -> Timing:
    """Delays and 20-80 transitions in ps of the cell under test, on the corner's written netlist."""
    return _timing(_run(_checked(corner_name, cell, slew_ns), cell, slew_ns, "fanout", cards))


def delays(corner_name: str, cell: str = CELL, slew_ns: float = SLEW_NS, cards: str = modelcards.KIT) -> Delays:
    """Rise and fall delay in ps of the cell under test; an aged netlist passes its landing test first."""
    return timing(corner_name, cell, slew_ns, cards).delay


def ramp_delays(corner_name: str, transition: Delays, cell: str = CELL) -> Delays:
    """The cell under test and its four loads driven straight by the header's ramp.

    Each edge of the input takes the 20-80 time that the same edge has at the output of the
    cell under test, which in the fanout-of-four circuit is also what its driver gives it.
    """
    found = {}
    for edge, input_edge in (("rise", "fall"), ("fall", "rise")):
        slew_ns = getattr(transition, f"{input_edge}_ps") / 1000.0
        corner = _checked(corner_name, cell, slew_ns)
        found[edge] = _run(corner, cell, slew_ns, f"fanout_ramp_{edge}", modelcards.KIT, driver=False)[f"dut_{edge}"]
    return Delays(found["rise"] * 1e12, found["fall"] * 1e12)


def _change(aged: Delays, fresh: Delays) -> dict[str, float]:
    return {"rise_ps": aged.rise_ps - fresh.rise_ps, "fall_ps": aged.fall_ps - fresh.fall_ps}


def alter_check(corner_name: str, cell: str = CELL, slew_ns: float = SLEW_NS,
                gate_source: Delays | None = None, *, cards: str) -> dict:
    """Gate-source delays at a corner against the fresh netlist with every delvto altered by the corner's shifts.

    Both methods run on the card set given (modelcards.KIT or modelcards.ZEROED). The gate-source delays
    are run here unless a caller that has just run them on the same cards passes them in.
    """
    if gate_source is None:
        gate_source = delays(corner_name, cell, slew_ns, cards)
    fresh_path = cornernets.corner_netlist_path(kit_module.FRESH_CORNER, cell)
    fresh = netlist.read(fresh_path, cell)
    shifts = cornernets.corner_shifts(cell, corner_name)

    points = [
        {"label": "fresh", "changes": {item.device: spice.number(0.0) for item in shifts}},
        {"label": "aged", "changes": {item.device: spice.number(delvto_change_v(item.kind, item.shift_mv))
                                      for item in shifts}},
    ]
    context = _context(fresh, fresh_path, slew_ns, points, cards)
    altered = [
        {"name": f"{stage.label}_{device.name}".lower(), "stage": stage.label, "device": device.name,
         "instance": netlist.bsim4_instance(stage.label, device)}
        for stage in context["stages"] for device in fresh.devices
    ]
    deck = spice.render("fanout_alter.sp.j2", altered=altered, **context)
    set_names = [f"set_{device['name']}" for device in altered]
    required = {"kit": [f"delvto_{device['name']}" for device in altered]}
    required.update({point["label"]: MEASURES + set_names for point in points})
    job = spice.Job(f"fanout_alter_{cell}{modelcards.suffix(cards)}", deck, required)
    result = spice.run_job(job, paths.runs_folder("fanout", corner_name))
    values = {label: point.values for label, point in result.points.items()}

    def by_stage(label: str, prefix: str) -> dict[str, dict[str, float]]:
        found: dict[str, dict[str, float]] = {}
        for device in altered:
            found.setdefault(device["stage"], {})[device["device"]] = values[label][f"{prefix}_{device['name']}"]
        return found

    before = _timing(values["fresh"]).delay
    by_alter = _timing(values["aged"]).delay
    return {
        "cell": cell,
        "corner": corner_name,
        "cards": cards,
        "slew_ns": slew_ns,
        "shifts": {item.device: {"kind": item.kind, "shift_mv": item.shift_mv} for item in shifts},
        "kit_delvto_v": by_stage("kit", "delvto"),
        "alter_delvto_v": by_stage("aged", "set"),
        "fresh": before.as_dict(),
        "gate_source": gate_source.as_dict(),
        "alter": by_alter.as_dict(),
        "change": {"gate_source": _change(gate_source, before), "alter": _change(by_alter, before)},
    }
