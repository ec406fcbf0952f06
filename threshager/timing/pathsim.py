"""A whole gate-level design in ngspice, the transistor-level reference for the calculator's path delays."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass, replace
from pathlib import Path

from ..kit import cells, cellset, files, kit as kit_module, modelheader, netlist
from ..shifts import landing
from ..spice import spice
from ..spice.spice import OPTIONS, START_NS, STEP_NS, library_slew
from ..formats.verilog import Design, TIE_HIGH, TIE_LOW

POINT = "path"
NET_PREFIX = "net_"
TIE_NODES = {TIE_LOW: ("tie_low", "VGND"), TIE_HIGH: ("tie_high", "VPWR")}
_UNSAFE = re.compile(r"[^a-z0-9_]")


class PathSimError(RuntimeError):
    pass


@dataclass
class PathTimes:
    rise: dict[str, float]
    fall: dict[str, float]


@dataclass(frozen=True)
class CellLibrary:
    bodies: dict[str, netlist.Netlist]
    described: dict[str, cells.Cell]


def unique_names(names: list[str], prefix: str, taken: set[str]) -> dict[str, str]:
    """SPICE names of Verilog names, lower case and safe, with a count added where two would meet."""
    found = {}
    for name in names:
        base = prefix + _UNSAFE.sub("_", name.lower())
        candidate, count = base, 1
        while candidate in taken:
            count += 1
            candidate = f"{base}_{count}"
        taken.add(candidate)
        found[name] = candidate
    return found


# checks of the design

def cell_library(design: Design) -> CellLibrary:
    bodies, described = {}, {}
    for instance in design.instances:
        if instance.cell not in bodies:
            body = netlist.read(cellset.extracted_path(instance.cell), instance.cell)
            bodies[instance.cell] = body
            described[instance.cell] = cells.describe(body)
    return CellLibrary(bodies, described)


def design_nets(design: Design, library: CellLibrary) -> list[str]:
    """Every net of the design in port, wire and pin order, each checked to have exactly one driver."""
    names = [instance.name for instance in design.instances]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise PathSimError(f"design {design.name}: instances {repeated} are placed more than once")

    drivers: dict[str, list[str]] = {}
    for instance in design.instances:
        cell = library.described[instance.cell]
        signals = set(cell.inputs) | set(cell.outputs)
        missing = sorted(signals - set(instance.pins))
        unknown = sorted(set(instance.pins) - signals)
        if missing:
            raise PathSimError(f"design {design.name}: instance {instance.name} ({instance.cell}) "
                               f"leaves pins {missing} unconnected")
        if unknown:
            raise PathSimError(f"design {design.name}: instance {instance.name} ({instance.cell}) "
                               f"has no signal pins {unknown}")
        for pin in cell.outputs:
            net = instance.pins[pin]
            if net in TIE_NODES:
                raise PathSimError(f"design {design.name}: output {instance.name}.{pin} is tied to {net}")
            drivers.setdefault(net, []).append(f"{instance.name}.{pin}")

    pin_nets = [net for instance in design.instances for net in instance.pins.values()]
    nets = [net for net in dict.fromkeys([*design.inputs, *design.outputs, *design.nets, *pin_nets])
            if net not in TIE_NODES]
    for net in nets:
        found = drivers.get(net, [])
        if net in design.inputs and found:
            raise PathSimError(f"design {design.name}: input port {net} is also driven by {found}")
        if net not in design.inputs and len(found) != 1:
            raise PathSimError(f"design {design.name}: net {net} has {len(found)} drivers {found}, one must drive it")
    return nets


def _check_names(what: str, given, expected: set[str]) -> None:
    missing = sorted(expected - set(given))
    unknown = sorted(set(given) - expected)
    if missing or unknown:
        raise PathSimError(f"{what} must name exactly {sorted(expected)}: missing {missing}, unknown {unknown}")


def _check_capacitances(what: str, values: dict[str, float]) -> None:
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
            raise PathSimError(f"{what} of {name} is {value!r}, not a capacitance of 0 pF or more")


def _check_arguments(design: Design, nets: list[str], wires_pf, loads_pf, start, levels, measured) -> None:
    if start not in design.inputs:
        raise PathSimError(f"design {design.name}: start {start!r} is not an input port ({design.inputs})")
    _check_names(f"levels of design {design.name}", levels, set(design.inputs) - {start})
    for port, level in levels.items():
        if isinstance(level, bool) or level not in (0, 1):
            raise PathSimError(f"design {design.name}: level of {port} is {level!r}, not 0 or 1")
    _check_names(f"wires of design {design.name}", wires_pf, set(nets))
    _check_capacitances("wire", wires_pf)
    _check_names(f"loads of design {design.name}", loads_pf, set(design.outputs))
    _check_capacitances("load", loads_pf)
    if not measured:
        raise PathSimError(f"design {design.name}: no nets to measure")
    unknown = [net for net in measured if net not in nets]
    if unknown:
        raise PathSimError(f"design {design.name} has no nets {unknown}")
    repeated = sorted({net for net in measured if measured.count(net) > 1})
    if repeated:
        raise PathSimError(f"design {design.name}: nets {repeated} are measured twice")


def _check_shifts(design: Design, library: CellLibrary, shifts_mv: dict[str, dict[str, float]]) -> None:
    placed = {instance.name: instance for instance in design.instances}
    for name, shifts in shifts_mv.items():
        if name not in placed:
            raise PathSimError(f"design {design.name} has no instance {name} to shift")
        body = library.bodies[placed[name].cell]
        unknown = sorted(set(shifts) - {device.name for device in body.devices})
        if unknown:
            raise PathSimError(f"instance {name} ({body.cell}) has no devices {unknown} to shift")
        for device, shift in shifts.items():
            if not (isinstance(shift, (int, float)) and math.isfinite(shift)):
                raise PathSimError(f"instance {name} ({body.cell}): shift of {device} is {shift!r}")


def _check_header(header: kit_module.Header, slew_ns: float, window_ns: float) -> float:
    """The ramp length in ns at the slew, once the window is known to hold it."""
    if header.delay_rise_pct != header.delay_fall_pct:
        raise PathSimError(f"the header's delay thresholds differ ({header.delay_rise_pct}% rising, "
                           f"{header.delay_fall_pct}% falling), and a net's edge is not known before the run")
    if not (isinstance(slew_ns, (int, float)) and slew_ns > 0):
        raise PathSimError(f"slew {slew_ns!r} ns must be positive")
    try:
        ramp_ns = header.edge_points(library_slew(header, slew_ns))[-1][0] * header.time_unit_s * 1e9
    except kit_module.KitError as error:
        raise PathSimError(f"slew {slew_ns} ns: {error}") from error
    if not (isinstance(window_ns, (int, float)) and math.isfinite(window_ns) and window_ns > ramp_ns):
        raise PathSimError(f"window {window_ns!r} ns must be longer than the {ramp_ns:.6g} ns ramp "
                           f"at slew {slew_ns} ns")
    return ramp_ns


# the deck

def _pwl(header: kit_module.Header, slew_ns: float, window_ns: float) -> str:
    edge = [(at * header.time_unit_s * 1e9, level) for at, level in header.edge_points(library_slew(header, slew_ns))]
    words = ["0", "0"]
    for at, level in edge:
        words += [f"{spice.number(START_NS + at)}n", spice.number(level * header.vdd)]
    for at, level in edge:
        words += [f"{spice.number(START_NS + window_ns + at)}n", spice.number((1.0 - level) * header.vdd)]
    return " ".join(words)


def _measures(header: kit_module.Header, start_node: str, nodes: list[str], window_ns: float) -> list[str]:
    vdd = header.vdd
    target = spice.number(vdd * header.delay_rise_pct / 100.0)
    lines = []
    for edge, direction, input_pct, begin in (("rise", "RISE", header.input_rise_pct, START_NS),
                                               ("fall", "FALL", header.input_fall_pct, START_NS + window_ns)):
        trigger = spice.number(vdd * input_pct / 100.0)
        at = f"{spice.number(begin)}n"
        for node in nodes:
            lines.append(f"{edge}_{node} TRIG v({start_node}) VAL={trigger} {direction}=1 TD={at} "
                         f"TARG v({node}) VAL={target} CROSS=1 TD={at}")
    return lines


def aged_subckts(design: Design, library: CellLibrary, shifts_mv: dict[str, dict[str, float]], folder: Path,
                  name: str) -> dict[str, tuple[str, Path]]:
    """An own renamed copy of its cell for each instance with shifts, written under folder."""
    aged = [instance for instance in design.instances if shifts_mv.get(instance.name)]
    if not aged:
        return {}
    folder.mkdir(parents=True, exist_ok=True)
    labels = unique_names([instance.name for instance in aged], "", set())
    found = {}
    for instance in aged:
        subckt = f"{instance.cell}_{labels[instance.name]}"
        path = folder / f"{name}_{labels[instance.name]}.sp"
        text = netlist.write(replace(library.bodies[instance.cell], cell=subckt), shifts_mv[instance.name],
                             f"{instance.cell} of instance {instance.name} in {design.name}, aged")
        files.write_text(path, text)
        found[instance.name] = (subckt, path.resolve())

    # every copy passes the Vth landing test before it is simulated, the copies of one cell in one run
    for cell in dict.fromkeys(instance.cell for instance in aged):
        devices = [device.name for device in library.bodies[cell].devices]
        copies = {f"copy_{labels[instance.name]}": instance for instance in aged if instance.cell == cell}
        entries = {tag: (found[instance.name][1], {device: float(shifts_mv[instance.name].get(device, 0.0))
                                                   for device in devices})
                   for tag, instance in copies.items()}
        rows = landing.landing_many(cellset.extracted_path(cell), entries, cell, folder / "landing",
                                    {tag: found[instance.name][0] for tag, instance in copies.items()})
        for tag, instance in copies.items():
            try:
                landing.check(rows[tag])
            except landing.LandingError as error:
                raise PathSimError(f"{found[instance.name][1]} of instance {instance.name}: {error}") from error
    return found


def supply_levels(design: Design, library: CellLibrary, header: kit_module.Header) -> list[tuple[str, float]]:
    ports = dict.fromkeys(port for instance in design.instances for port in library.described[instance.cell].supplies)
    missing = sorted(set(ports) - set(header.voltage_map))
    if missing:
        raise PathSimError(f"the header's voltage_map has no level for supplies {missing}")
    return [(port, header.voltage_map[port]) for port in ports]


@dataclass
class Circuit:
    """A design placed for a deck: supply and tie sources, SPICE node of every net, instance lines and includes."""

    supplies: list[tuple[str, float]]
    ties: list[tuple[str, float]]
    nodes: dict[str, str]
    instances: list[tuple[str, list[str], str]]
    netlists: list[Path]


def circuit(design: Design, library: CellLibrary, header: kit_module.Header, shifts_mv: dict[str, dict[str, float]],
            folder: Path, name: str, nets_in_order: list[str]) -> Circuit:
    """Nodes, sources and cells of a design, each shifted instance an aged copy of its cell written under folder."""
    supplies = supply_levels(design, library, header)

    # nodes
    taken = {port.lower() for port, _ in supplies} | {node for node, _ in TIE_NODES.values()}
    nodes = unique_names(nets_in_order, NET_PREFIX, taken)
    used_ties = dict.fromkeys(net for instance in design.instances for net in instance.pins.values()
                              if net in TIE_NODES)
    ties = [(TIE_NODES[net][0], header.voltage_map[TIE_NODES[net][1]]) for net in used_ties]
    for constant, (node, _) in TIE_NODES.items():
        nodes[constant] = node

    # cells
    aged = aged_subckts(design, library, shifts_mv, folder, name)
    labels = unique_names([instance.name for instance in design.instances], "x", set())
    instances = []
    for instance in design.instances:
        body = library.bodies[instance.cell]
        supply_ports = library.described[instance.cell].supplies
        wired = [port.lower() if port in supply_ports else nodes[instance.pins[port]] for port in body.ports]
        subckt = aged[instance.name][0] if instance.name in aged else instance.cell
        instances.append((labels[instance.name], wired, subckt))
    netlists = [cellset.extracted_path(cell).resolve() for cell in library.bodies]
    netlists += [path for _, path in aged.values()]
    return Circuit(supplies, ties, nodes, instances, netlists)

def simulate(design: Design, wires_pf: dict[str, float], loads_pf: dict[str, float], start: str,
             levels: dict[str, int], nets: list[str], slew_ns: float,
             shifts_mv: dict[str, dict[str, float]], folder: Path, name: str, window_ns: float) -> PathTimes:
    """Delays in ns from the start port's 50% to each net's first 50% crossing, start rising and falling."""
    if not design.instances:
        raise PathSimError(f"design {design.name} places no cells")
    library = cell_library(design)
    nets_in_order = design_nets(design, library)
    _check_arguments(design, nets_in_order, wires_pf, loads_pf, start, levels, nets)
    _check_shifts(design, library, shifts_mv)
    kit = kit_module.find()
    header = kit_module.read_header(kit.liberty())
    ramp_ns = _check_header(header, slew_ns, window_ns)
    placed = circuit(design, library, header, shifts_mv, Path(folder), name, nets_in_order)
    supplies, ties, nodes, instances, netlists = (placed.supplies, placed.ties, placed.nodes, placed.instances,
                                                  placed.netlists)
    folder = Path(folder)

    # capacitors
    capacitors = [(f"Cwire_{nodes[net]}", nodes[net], f"{spice.number(value)}p")
                  for net, value in wires_pf.items() if value > 0]
    capacitors += [(f"Cload_{nodes[port]}", nodes[port], f"{spice.number(value)}p")
                   for port, value in loads_pf.items() if value > 0]

    measured = [nodes[net] for net in nets]
    deck = spice.render(
        "design_path.sp.j2",
        design=design.name,
        start=start,
        model_header=modelheader.header(kit),
        netlists=netlists,
        temp=header.temperature,
        options=OPTIONS,
        supplies=supplies,
        ties=ties,
        held=[(nodes[port], spice.number(levels[port] * header.vdd)) for port in design.inputs if port != start],
        start_node=nodes[start],
        pwl=_pwl(header, slew_ns, window_ns),
        instances=instances,
        capacitors=capacitors,
        step=f"{spice.number(STEP_NS)}n",
        stop=f"{spice.number(START_NS + 2 * window_ns)}n",
        measures=_measures(header, nodes[start], measured, window_ns),
    )
    names = [f"{edge}_{node}" for edge in ("rise", "fall") for node in measured]
    result = spice.run_job(spice.Job(name, deck, {POINT: names}), folder)
    values = result.points[POINT].values

    # A crossing later than the window less the ramp may belong to the next edge.
    times = PathTimes({}, {})
    for net, node in zip(nets, measured):
        for edge, found in (("rise", times.rise), ("fall", times.fall)):
            delay_ns = values[f"{edge}_{node}"] / 1e-9
            if delay_ns >= window_ns - ramp_ns:
                raise PathSimError(
                    f"{result.deck_path} (log {result.log_path}): net {net} crosses {delay_ns:.6g} ns after the "
                    f"start's {edge}, too late for a window of {window_ns} ns with a {ramp_ns:.6g} ns ramp"
                )
            found[net] = delay_ns
    return times
