"""A state's leakage split over the cell's transistors, from their terminal currents in one operating point."""

from __future__ import annotations

from dataclasses import dataclass, replace
from pathlib import Path

from ..characterise import cellsetup
from ..kit import cells, cellset, kit as kit_module, logic, modelheader, netlist as netlist_module, paths
from ..shifts import cornernets, stress
from ..spice import spice
from ..characterise.celldata import CellData
from ..kit.kit import Header, Kit

TERMINALS = ("d", "g", "s", "b")
LABEL = "state"

# The probes and the supply sources meet at each supply node, so their sums differ by the solver's rounding alone.
SUM_SHARE = 1e-6
SUM_FLOOR_W = 1e-21

# The build's leakage is a second Newton solution of its own deck, its currents printed to six digits. A supply
# current of a few 1e-17 A is rounding, so a state of 0.1 pW can move by 0.0002 pW.
WRITTEN_SHARE = 1e-3
WRITTEN_FLOOR_W = 1e-15


class BreakdownError(RuntimeError):
    pass


@dataclass(frozen=True)
class DeviceCurrents:
    """One transistor's nets as written, and its terminal voltages and currents into it, as drain, gate, source, bulk."""

    name: str
    kind: str
    nets: tuple[str, ...]
    volts: tuple[float, ...]
    amps: tuple[float, ...]
    channel_a: float
    gidl_a: float
    supply_w: float

    def drawn_a(self, supplies: dict[str, float]) -> float:
        """Current drawn from the powered supplies at its terminals."""
        return sum(amps for net, amps in zip(self.nets, self.amps) if supplies.get(net))


@dataclass(frozen=True)
class Breakdown:
    cell: str
    corner: str
    when: str
    supplies: dict[str, float]
    devices: list[DeviceCurrents]
    supply_w: float
    written_w: float | None = None
    gmin_s: float = stress.LEAKAGE_GMIN

    def device_sum_w(self) -> float:
        return sum(device.supply_w for device in self.devices)


@dataclass(frozen=True)
class Case:
    """One state of a cell on the corner's written netlist."""

    cell: str
    corner: str
    state: dict[str, int]
    path: Path
    text: str
    body: netlist_module.Netlist
    described: cells.Cell
    kit: Kit
    header: Header


def case(cell: str, corner: str, state: dict[str, int]) -> Case:
    library = cellset.library_cells()
    if cell not in library:
        raise BreakdownError(f"{cell} is not a cell of the library ({', '.join(library)})")
    path = cornernets.corner_netlist_path(corner, cell)
    if not path.is_file():
        raise BreakdownError(f"{path} not found; run thresh-ager build (or make build) first")
    text = path.read_text()
    body = netlist_module.parse(text, cell)
    described = cells.describe(body)
    if state not in described.states():
        known = ", ".join(logic.when_text(item) for item in described.states())
        raise BreakdownError(f"{cell} has no state {logic.when_text(state) or '(none given)'}; its states are {known}")
    kit = kit_module.find()
    return Case(cell, corner, dict(state), path, text, body, described, kit, kit_module.read_header(kit.liberty()))


def probed(text: str, body: netlist_module.Netlist) -> tuple[str, dict[str, tuple[str, ...]]]:
    """The written netlist with each transistor's terminals moved behind 0 V sources, and each one's nets as written.

    The sources go just before .ends, so no continuation line is split from its device.
    """
    names = {device.name for device in body.devices}
    lines = []
    probes = []
    nets: dict[str, tuple[str, ...]] = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".ends":
            lines += probes
        if words and words[0] in names:
            if len(words) < 6 or words[0] in nets:
                raise BreakdownError(f"{body.cell}: transistor line {line.strip()!r} is not one whole device")
            nets[words[0]] = tuple(words[1:5])
            nodes = [f"probe_{words[0]}_{terminal}" for terminal in TERMINALS]
            lines.append(" ".join([words[0], *nodes, *words[5:]]))
            probes += [f"Vprobe_{words[0]}_{terminal} {net} {node} 0"
                       for terminal, net, node in zip(TERMINALS, words[1:5], nodes)]
        else:
            lines.append(line)
    if set(nets) != names or not probes or probes[0] not in lines:
        raise BreakdownError(f"{body.cell}: the written netlist does not hold each transistor once inside .subckt")
    return "\n".join(lines) + "\n", nets


def vectors(body: netlist_module.Netlist, described: cells.Cell) -> list[tuple[str, str]]:
    """(name, ngspice expression) of every value the deck prints."""
    found = [(f"s_{index}", f"i(vsupply_{port.lower()})") for index, port in enumerate(described.supplies)]
    found += [(f"o_{index}", f"v({output.lower()})") for index, output in enumerate(described.outputs)]
    for index, device in enumerate(body.devices):
        for terminal in TERMINALS:
            probe = f"{device.name}_{terminal}".lower()
            found.append((f"a_{index}_{terminal}", f"i(v.xdut.vprobe_{probe})"))
            found.append((f"v_{index}_{terminal}", f"v(xdut.probe_{probe})"))
        instance = netlist_module.bsim4_instance("dut", device)
        found.append((f"c_{index}", f"@{instance}[id]"))
        found.append((f"g_{index}", f"@{instance}[igidl] + @{instance}[igisl]"))
    return found


def job(found: Case, nodeset: dict[str, float] | None = None) -> tuple[spice.Job, dict[str, tuple[str, ...]]]:
    """The deck of the case's state, at the leakage's gmin and operating-point options."""
    subcircuit, nets = probed(found.text, found.body)
    names = vectors(found.body, found.described)
    when = logic.when_text(found.state)
    deck = spice.render(
        "device_currents.sp.j2",
        cell=found.cell,
        when=f"{when} ({found.corner})",
        model_header=modelheader.header(found.kit),
        temp=found.header.temperature,
        gmin=spice.number(stress.LEAKAGE_GMIN),
        subcircuit=subcircuit,
        supplies=[(port, found.header.voltage_map[port]) for port in found.described.supplies],
        levels=[(pin, found.header.vdd if found.state[pin] else 0.0) for pin in found.described.inputs],
        ports=found.body.ports,
        nodeset=[(stress.node_name(net, found.body.ports), spice.number(volts))
                 for net, volts in (nodeset or {}).items()],
        label=LABEL,
        vectors=names,
    )
    name = "devices_" + (when.replace("!", "n").replace("&", "_") or "none")
    return spice.Job(name, deck, {LABEL: [item for item, _ in names]}), nets


def held_nodeset(found: Case, folder: Path) -> dict[str, float] | None:
    """The .nodeset of a latch state that holds its level, from the operating points the leakage comes from."""
    latch = found.described.latch
    if latch is None or latch.enable(found.state):
        return None
    points = stress.operating_points(found.body, found.path, found.described, found.kit, found.header, folder)
    return points.nodesets[found.state[latch.output]]


def read(values: dict[str, float], found: Case, nets: dict[str, tuple[str, ...]]) -> Breakdown:
    """The breakdown from one run's values; the outputs must show the state's levels and the sums must meet."""
    outputs = {output: values[f"o_{index}"] for index, output in enumerate(found.described.outputs)}
    points = stress.OperatingPoints(found.cell, found.header.vdd, [found.state], [outputs], [0.0])
    try:
        stress.check_function(points, found.described)
    except stress.StressError as error:
        raise BreakdownError(f"{found.corner}: {error}") from error

    supplies = {port: found.header.voltage_map[port] for port in found.described.supplies}
    devices = []
    for index, device in enumerate(found.body.devices):
        amps = tuple(values[f"a_{index}_{terminal}"] for terminal in TERMINALS)
        volts = tuple(values[f"v_{index}_{terminal}"] for terminal in TERMINALS)
        written = nets[device.name]
        drawn = sum(supplies.get(net, 0.0) * current for net, current in zip(written, amps))
        devices.append(DeviceCurrents(device.name, device.kind, written, volts, amps, values[f"c_{index}"],
                                      values[f"g_{index}"], drawn))
    supply_w = sum(-supplies[port] * values[f"s_{index}"] for index, port in enumerate(found.described.supplies))
    breakdown = Breakdown(found.cell, found.corner, logic.when_text(found.state), supplies, devices, supply_w)
    check_sum(breakdown)
    return breakdown


def check_sum(breakdown: Breakdown) -> None:
    """The devices' supply power must equal the supply sources' of the same run."""
    total = breakdown.device_sum_w()
    if not abs(total - breakdown.supply_w) <= SUM_SHARE * abs(breakdown.supply_w) + SUM_FLOOR_W:
        raise BreakdownError(
            f"{breakdown.cell} {breakdown.corner} at {breakdown.when}: the transistors draw {total:.6e} W from the "
            f"supplies, the supply sources give {breakdown.supply_w:.6e} W"
        )


def run(cell: str, corner: str, state: dict[str, int], folder: Path) -> Breakdown:
    """Every transistor's terminal currents in one state of the corner's written netlist."""
    found = case(cell, corner, state)
    spice_job, nets = job(found, held_nodeset(found, folder))
    return read(spice.run_job(spice_job, folder).points[LABEL].values, found, nets)


def written_leakage_w(cell: str, corner: str, when: str) -> float:
    """The leakage of one state as the build wrote it in build/cells, in watts."""
    path = cellsetup.cell_data_path(corner, cell)
    if not path.is_file():
        raise BreakdownError(f"{path} not found; run thresh-ager build (or make build) first")
    data = CellData.from_json(path.read_text())
    found = [value for state, value in data.leakage if state == when]
    if len(found) != 1:
        raise BreakdownError(f"{path} holds {len(found)} leakage values for {when}")
    return found[0] * kit_module.read_header(kit_module.find().liberty()).leakage_unit_w


def check_written(breakdown: Breakdown, written_w: float) -> None:
    """The devices' sum must give the leakage the build wrote for the state."""
    total = breakdown.device_sum_w()
    if not abs(total - written_w) <= WRITTEN_SHARE * abs(written_w) + WRITTEN_FLOOR_W:
        raise BreakdownError(
            f"{breakdown.cell} {breakdown.corner} at {breakdown.when}: the transistors draw {total:.6e} W, the build "
            f"wrote {written_w:.6e} W"
        )


def fresh_and_aged(cell: str, state: dict[str, int], fresh: str, aged: str) -> tuple[Breakdown, Breakdown]:
    """The state at both corners, each held to the leakage the build wrote for it."""
    found = []
    for corner in (fresh, aged):
        breakdown = run(cell, corner, state, paths.runs_folder("leakage", corner, cell))
        written = written_leakage_w(cell, corner, breakdown.when)
        check_written(breakdown, written)
        found.append(replace(breakdown, written_w=written))
    return found[0], found[1]
