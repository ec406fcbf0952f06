"""Stage and path delays of a gate-level design, fresh or aged at a stress.

The lookup is OpenSTA's for lumped loads: NLDM tables bilinear in input slew and load and linear beyond
the last index, each fanout pin's rise or fall capacitance by the edge, wire capacitance from SPEF, and
slews carried from stage to stage. An aged table is the fresh characterisation plus the aging model's
change at each grid point, which is what an aged Liberty holds, so the calculator and OpenSTA read the
same numbers. Duties follow from the ports' duties through the cell functions, with inputs independent.
"""

from __future__ import annotations

import json
import math
import tomllib
from dataclasses import dataclass, field
from functools import cached_property
from pathlib import Path

from ..characterise import cellsetup, constraint, interpolate
from ..formats import sdf, spef, verilog
from ..kit import cells as cells_module, cellset, files, kit as kit_module, logic, netlist as netlist_module, paths
from ..model import aged, agingmodel, leftout
from ..shifts import bti, cornernets, corners, stress as stress_map, variation
from ..characterise.celldata import ArcTables, CellData
from ..formats.verilog import Design, TIE_HIGH, TIE_LOW

EDGES = ("rise", "fall")
STATISTICS = variation.STATISTICS
TIES = {TIE_LOW: 0.0, TIE_HIGH: 1.0}


class DcalcError(ValueError):
    pass


# the stress

@dataclass(frozen=True)
class Stress:
    """A stress time as given, a statistic, and either the ports' duties carried through the design or one
    duty on every cell input, as a Liberty corner is written."""

    time: str = ""
    statistic: str = "fresh"
    uniform_duty: float | None = None

    def __post_init__(self) -> None:
        if self.statistic not in STATISTICS:
            raise DcalcError(f"unknown statistic {self.statistic!r} (known: {', '.join(STATISTICS)})")
        if (self.statistic == "fresh") != (self.time == ""):
            raise DcalcError(f"statistic {self.statistic} with stress time {self.time!r}: a stress needs both, "
                             "fresh neither")
        if self.time:
            if self.time.strip().startswith("-"):
                raise DcalcError(f"stress time {self.time!r} must be finite and above zero")
            try:
                bti.parse_stress_time(self.time)
            except ValueError as error:
                raise DcalcError(str(error)) from error
        if self.uniform_duty is not None and not 0.0 <= self.uniform_duty <= 1.0:
            raise DcalcError(f"input duty {self.uniform_duty} lies outside 0 to 1")
        if self.uniform_duty is not None and self.statistic == "fresh":
            raise DcalcError(f"input duty {self.uniform_duty} without a stress time and statistic: a fresh timing "
                             "has no duty, so give --stress and --statistic with it")

    @property
    def aged(self) -> bool:
        return self.statistic != "fresh"

    @property
    def seconds(self) -> float:
        return bti.parse_stress_time(self.time) if self.time else 0.0

    @property
    def label(self) -> str:
        if not self.aged:
            return "fresh"
        if self.uniform_duty is None:
            return f"{self.time}_{self.statistic}"
        return f"{self.time}_in{round(self.uniform_duty * 100):02d}_{self.statistic}"


def corner_stress(corner_name: str) -> Stress:
    """The uniform stress a Liberty corner was written at."""
    corner = corners.parse(corner_name)
    if not corner.aged:
        return Stress()
    return Stress(corner.stress_time, corner.statistic, corner.input_duty)


# ports and wires

@dataclass
class Ports:
    """Input slews and duties, output loads and wires; a slew or load is one value for both edges, or
    a dict of one value for each edge (a ring's loop slews and the load of its first stage)."""

    slews: dict[str, float | dict[str, float]]
    duties: dict[str, float]
    loads: dict[str, float | dict[str, float]]
    wires: dict[str, float] = field(default_factory=dict)


def by_edge(value: float | dict[str, float], edge: str, what: str, allow_zero: bool = True) -> float:
    """A port's value for one edge, from one value for both or a dict of exactly rise and fall."""
    if isinstance(value, dict):
        if set(value) != set(EDGES):
            raise DcalcError(f"{what} gives edges {sorted(value)}, not exactly rise and fall")
        value = value[edge]
    return _positive(value, f"{what} ({edge})", allow_zero=allow_zero)


def _positive(value, what: str, allow_zero: bool = False) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or value < 0 or (value == 0 and not allow_zero):
        raise DcalcError(f"{what} is {value!r}, not a {'non-negative' if allow_zero else 'positive'} number")
    return float(value)


def read_ports(path: Path, design: Design) -> Ports:
    """Input slews (ns) and duties, output loads (pF) and wire capacitance (pF) of a design, from TOML."""
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DcalcError(f"{path}: {error}") from error
    unknown = set(data) - {"ports", "wires"}
    if unknown:
        raise DcalcError(f"{path}: unknown tables {sorted(unknown)}; expected [ports.NAME] and [wires]")
    ports = _bits_of(design, data.get("ports", {}), set(design.inputs) | set(design.outputs), path, "port")
    named = set(design.inputs) | set(design.outputs)
    if set(ports) != named:
        raise DcalcError(f"{path}: ports {sorted(set(ports) - named)} are not the design's, "
                         f"{sorted(named - set(ports))} are missing")
    slews, duties, loads = {}, {}, {}
    for port, entry in ports.items():
        wanted = {"slew", "duty"} if port in design.inputs else {"load"}
        if set(entry) != wanted:
            raise DcalcError(f"{path}: port {port} has {sorted(entry)}, an "
                             f"{'input' if port in design.inputs else 'output'} needs exactly {sorted(wanted)}")
        if port in design.inputs:
            slews[port] = _positive(entry["slew"], f"{path}: slew of {port}")
            duty = _positive(entry["duty"], f"{path}: duty of {port}", allow_zero=True)
            if duty > 1.0:
                raise DcalcError(f"{path}: duty of {port} is {duty}, above 1")
            duties[port] = duty
        else:
            loads[port] = _positive(entry["load"], f"{path}: load of {port}", allow_zero=True)
    wires = {net: _positive(value, f"{path}: wire {net}", allow_zero=True)
             for net, value in _bits_of(design, data.get("wires", {}), set(design.nets), path, "wire").items()}
    unknown_nets = set(wires) - set(design.nets)
    if unknown_nets:
        raise DcalcError(f"{path}: wires {sorted(unknown_nets)} are not nets of {design.name}")
    return Ports(slews, duties, loads, wires)


def _bits_of(design: Design, table: dict, names: set[str], path: Path, what: str) -> dict:
    """A table by port or net name, a bus's name standing for each of its bits among names."""
    found: dict = {}
    given_by: dict[str, str] = {}
    for key, value in table.items():
        bits = [bit for bit in design.buses.get(key, []) if bit in names] if key in design.buses else [key]
        if not bits:
            raise DcalcError(f"{path}: {what} {key} is a bus of {design.name} with no bit among its "
                             f"{'ports' if what == 'port' else 'nets'}")
        for bit in bits:
            if bit in found:
                raise DcalcError(f"{path}: {what} {bit} is given by {given_by[bit]} and by {key}")
            found[bit] = value
            given_by[bit] = key
    return found


# the cells

@dataclass
class CellTiming:
    """What the calculator knows of one cell: fresh tables, aging model, netlist and stress map."""

    name: str
    fresh: CellData
    model: agingmodel.Model
    netlist: netlist_module.Netlist
    cell: cells_module.Cell
    left_out: set[str]
    _points: object = None

    @cached_property
    def directions(self) -> dict[str, str]:
        """Each pin's direction, taken once; read it, never change it."""
        return {**{pin: "input" for pin in self.cell.inputs}, **{pin: "output" for pin in self.cell.outputs}}

    def capacitance(self, pin: str, edge: str) -> float:
        for data in self.fresh.inputs:
            if data.pin == pin:
                return data.rise_capacitance if edge == "rise" else data.fall_capacitance
        raise DcalcError(f"{self.name} has no input pin {pin}")

    def points(self):
        if self._points is None:
            self._points = cornernets.operating_points(self.name)
        return self._points


def model_path(cell: str) -> Path:
    """The model the last build wrote the aged corners from: built for its model cells, else committed."""
    summary = cellsetup.cell_data_path(kit_module.FRESH_CORNER, cell).parents[1] / "summary.json"
    try:
        model_cells = json.loads(summary.read_text())["model_cells"]
    except (OSError, ValueError, KeyError) as error:
        raise DcalcError(f"{summary} names no model cells ({error}); run make build first") from error
    return agingmodel.built_model_path(cell) if cell in model_cells else agingmodel.committed_model_path(cell)


def load_cell(cell: str) -> CellTiming:
    known = cellset.library_cells()
    if cell not in known:
        raise DcalcError(f"unknown cell {cell}; the library's cells are {', '.join(sorted(known))}")
    path = cellsetup.cell_data_path(kit_module.FRESH_CORNER, cell)
    if not path.is_file():
        raise DcalcError(f"no fresh characterisation of {cell} at {path}; run make build first")
    fresh = CellData.from_json(path.read_text())
    location = model_path(cell)
    model = agingmodel.read(location, cell)
    agingmodel.check_fresh(model, fresh, str(location))
    body = netlist_module.read(cellset.extracted_path(cell), cell)
    items = [item for item in leftout.read() if item.get("cell") == cell]
    if any(item.get("corner") != leftout.EVERY_AGED_CORNER for item in items):
        raise DcalcError(f"{cell} is left out of every library ({leftout.path()})")
    left_out = {item["arc"] for item in items}
    return CellTiming(cell, fresh, model, body, cells_module.describe(body), left_out)


def load_library(design: Design) -> dict[str, CellTiming]:
    return {name: load_cell(name) for name in sorted({instance.cell for instance in design.instances})}


def directions(library: dict[str, CellTiming]) -> dict[str, dict[str, str]]:
    return {name: timing.directions for name, timing in library.items()}


def read_design(path: Path) -> tuple[Design, dict[str, CellTiming]]:
    """A design and its cells, each cell in the library and each pin known."""
    design = verilog.read(path)
    library = load_library(design)
    found = directions(library)
    verilog.check_cells(design, {name: set(pins) for name, pins in found.items()}, found)
    return design, library


# duties and shifts

def topological(design: Design, library: dict[str, CellTiming]) -> list:
    """Instances in an order where every input net is driven before it is read; a loop is refused."""
    driver = {}
    for instance in design.instances:
        for pin, net in instance.pins.items():
            if library[instance.cell].directions[pin] == "output":
                if net in driver:
                    raise DcalcError(f"{design.name}: net {net} has two drivers, {driver[net]} and {instance.name}")
                if net in design.inputs:
                    raise DcalcError(f"{design.name}: input port {net} is also driven by {instance.name}")
                driver[net] = instance.name
    order, state = [], {}
    by_name = {instance.name: instance for instance in design.instances}

    def visit(name: str, trail: list[str]) -> None:
        if state.get(name) == "done":
            return
        if state.get(name) == "open":
            loop = trail[trail.index(name):] + [name]
            raise DcalcError(f"{design.name}: combinational loop through {' -> '.join(loop)}; "
                             "the calculator times loop-free designs, rings as open chains")
        state[name] = "open"
        instance = by_name[name]
        for pin, net in instance.pins.items():
            if library[instance.cell].directions[pin] == "input" and net in driver:
                visit(driver[net], trail + [name])
        state[name] = "done"
        order.append(instance)

    for instance in design.instances:
        visit(instance.name, [])
    return order


def output_duty(timing: CellTiming, output: str, duties: dict[str, float]) -> float:
    """Share of time an output is high, for independent inputs of the given duties."""
    latch = timing.cell.latch
    if latch is not None and output == latch.output:
        return sum(stress_map.state_probability(latch, state, duties)
                   for state in timing.cell.states() if state[output])
    function = timing.cell.functions[output]
    return sum(stress_map.vector_probability(vector, duties)
               for vector in logic.vectors(list(timing.cell.inputs)) if function(vector))


def net_duties(design: Design, library: dict[str, CellTiming], port_duties: dict[str, float]) -> dict[str, float]:
    duties = {**TIES, **port_duties}
    for instance in topological(design, library):
        timing = library[instance.cell]
        inputs = {pin: duties[net] for pin, net in instance.pins.items() if timing.directions[pin] == "input"}
        for pin, net in instance.pins.items():
            if timing.directions[pin] == "output":
                duties[net] = output_duty(timing, pin, inputs)
    return duties


def instance_shifts(design: Design, library: dict[str, CellTiming], stress: Stress,
                    duties: dict[str, float]) -> dict[str, dict[str, float]]:
    """Threshold shift in mV of every device of every instance."""
    shifts = {}
    # instances of one cell at the same input duties get the same shifts
    found: dict[tuple, dict[str, float]] = {}
    for instance in design.instances:
        timing = library[instance.cell]
        if not stress.aged:
            shifts[instance.name] = {device.name: 0.0 for device in timing.netlist.devices}
            continue
        if stress.uniform_duty is not None:
            inputs = {pin: stress.uniform_duty for pin in timing.cell.inputs}
        else:
            inputs = {pin: duties[net] for pin, net in instance.pins.items() if timing.directions[pin] == "input"}
        key = (timing.name, tuple(sorted(inputs.items())))
        if key not in found:
            stress_duties = stress_map.device_duties(timing.netlist, timing.points(), inputs, timing.cell)
            found[key] = {item.device: item.shift_mv for item in corners.shifts_at(
                timing.netlist, stress_duties, stress.seconds, stress.statistic)}
        shifts[instance.name] = dict(found[key])
    return shifts


# table lookup

def arc_edges(arc: ArcTables, in_edge: str) -> list[str]:
    """Output edges an input edge causes through an arc."""
    if arc.timing_type == "rising_edge":
        return list(EDGES) if in_edge == "rise" else []
    if arc.timing_type == "falling_edge":
        return list(EDGES) if in_edge == "fall" else []
    if arc.sense == "positive_unate":
        return [in_edge]
    if arc.sense == "negative_unate":
        return ["fall" if in_edge == "rise" else "rise"]
    return list(EDGES)


class ArcLookup:
    """An arc's delay and transition tables at one instance's shifts, aged points computed as needed."""

    def __init__(self, timing: CellTiming, arc: ArcTables, group_shifts: dict[str, float] | None):
        self.timing = timing
        self.arc = arc
        self.group_shifts = group_shifts
        self.modelled = timing.model.arc(arc.pin, arc.output) if group_shifts is not None else None
        self.cache: dict[tuple[str, int, int], tuple[float, float]] = {}
        self.bases: dict = {}

    def point(self, edge: str, i: int, j: int) -> tuple[float, float]:
        if self.modelled is None:
            return self.arc.tables[f"cell_{edge}"][i][j], self.arc.tables[f"{edge}_transition"][i][j]
        key = (edge, i, j)
        if key not in self.cache:
            self.cache[key] = self.timing.model.aged_point(self.modelled, edge, i, j, self.group_shifts, self.arc.tables,
                                                           self.bases)
        return self.cache[key]

    def values(self, edge: str, slew: float, load: float) -> tuple[float, float]:
        spot = interpolate.weights(self.arc.slews, self.arc.loads, slew, load)
        i, j = spot[0], spot[1]
        corner, above, beside, across = (self.point(edge, i, j), self.point(edge, i + 1, j),
                                         self.point(edge, i, j + 1), self.point(edge, i + 1, j + 1))
        return (interpolate.weighted_corners(spot, corner[0], above[0], beside[0], across[0]),
                interpolate.weighted_corners(spot, corner[1], above[1], beside[1], across[1]))


# timing checks of a latch

CHECK_KINDS = {"setup_falling": ("setup", "fall"), "setup_rising": ("setup", "rise"),
               "hold_falling": ("hold", "fall"), "hold_rising": ("hold", "rise")}


@dataclass(frozen=True)
class CheckValue:
    """A setup, hold or pulse width at one instance; for a width, pin and related are the same pin."""

    instance: str
    cell: str
    kind: str
    pin: str
    pin_edge: str
    related: str
    related_edge: str
    related_slew: float
    constrained_slew: float | None
    value: float


def corner_constraints(cell: str, shifts: dict[str, float]) -> list | None:
    """The constraints bisected on an aged corner netlist whose device shifts are exactly these, if one was built."""
    for written in sorted(cellsetup.cell_data_path(kit_module.FRESH_CORNER, cell).parents[1].glob(f"*/{cell}.json")):
        corner_name = written.parent.name
        if corner_name == kit_module.FRESH_CORNER:
            continue
        shift_file = cornernets.corner_netlist_path(corner_name, cell).with_suffix(".shifts.json")
        if not shift_file.is_file():
            continue
        built = {item["device"]: item["shift_mv"] for item in json.loads(shift_file.read_text())}
        if built.keys() == shifts.keys() and all(abs(built[name] - shifts[name]) <= 1e-9 for name in shifts):
            return CellData.from_json(written.read_text()).constraints
    return None


def check_values(instance, timing: CellTiming, tables: list, slews: dict[tuple[str, str], float],
                 least: dict[tuple[str, str], float]) -> list[CheckValue]:
    """Setup and pulse width at the greatest slews, hold at the least."""
    found = []
    for table in tables:
        pin_net, related_net = instance.pins.get(table.pin), instance.pins.get(table.related_pin)
        if pin_net is None or related_net is None or pin_net in TIES or related_net in TIES:
            continue
        if table.timing_type == "min_pulse_width":
            for edge, values in (("rise", table.rise_constraint), ("fall", table.fall_constraint)):
                if values is None:
                    continue
                slew = slews[(related_net, edge)]
                found.append(CheckValue(instance.name, timing.name, "width", table.pin, edge, table.related_pin, edge,
                                        slew, None, interpolate.linear(table.related_slews, values, slew)))
            continue
        if table.timing_type not in CHECK_KINDS:
            raise DcalcError(f"{timing.name}: timing check {table.timing_type} of {table.pin} is not timed")
        kind, related_edge = CHECK_KINDS[table.timing_type]
        chosen = least if kind == "hold" else slews
        for edge, values in (("rise", table.rise_constraint), ("fall", table.fall_constraint)):
            if values is None:
                continue
            related_slew, constrained_slew = chosen[(related_net, related_edge)], chosen[(pin_net, edge)]
            found.append(CheckValue(instance.name, timing.name, kind, table.pin, edge, table.related_pin, related_edge,
                                    related_slew, constrained_slew,
                                    interpolate.bilinear(table.related_slews, table.constrained_slews, values,
                                                         related_slew, constrained_slew)))
    return found


# the design

@dataclass(frozen=True)
class ArcDelay:
    instance: str
    cell: str
    pin: str
    output: str
    in_edge: str
    out_edge: str
    slew: float
    load: float
    delay: float
    transition: float


@dataclass
class PathPoint:
    pin: str
    net: str
    edge: str
    arrival: float
    arc: ArcDelay | None = None
    previous: "PathPoint | None" = None


@dataclass
class Timing:
    design: Design
    stress: Stress
    duties: dict[str, float]
    shifts: dict[str, dict[str, float]]
    arcs: list[ArcDelay]
    slews: dict[tuple[str, str], float]
    loads: dict[tuple[str, str], float]
    paths: list[list[PathPoint]]
    checks: list[CheckValue] = field(default_factory=list)
    # instances whose constraints at this stress no run has given, with the reason
    unchecked: dict[str, str] = field(default_factory=dict)

    @property
    def worst(self) -> list[PathPoint]:
        return self.paths[0]


def _prepared(design: Design, library: dict[str, CellTiming], ports: Ports, wires: dict[str, float],
              lookups: dict | None) -> tuple[list, dict[str, float], dict[tuple[str, str], float]]:
    """The instance order, net duties and net loads, kept in lookups for the next call on the same inputs."""
    key = ("prepared", repr(ports.duties), repr(ports.loads), repr(wires))
    kept = lookups.get(key) if lookups is not None else None
    if kept is not None and kept[0] is design:
        return kept[1:]
    found = (topological(design, library), net_duties(design, library, ports.duties),
             _net_loads(design, library, wires, ports.loads))
    if lookups is not None:
        lookups[key] = (design, *found)
    return found


def _net_loads(design: Design, library: dict[str, CellTiming], wires: dict[str, float],
               given_loads: dict[str, float | dict[str, float]]) -> dict[tuple[str, str], float]:
    if set(wires) != set(design.nets):
        raise DcalcError(f"wire capacitance given for {sorted(set(wires) - set(design.nets))}, which are not nets "
                         f"of {design.name}, and missing for {sorted(set(design.nets) - set(wires))}")
    edge_loads = {edge: {port: by_edge(value, edge, f"load of {port}") for port, value in given_loads.items()}
                  for edge in EDGES}
    outputs = set(design.outputs)
    loads = {(net, edge): wires[net] + (edge_loads[edge].get(net, 0.0) if net in outputs else 0.0)
             for net in design.nets for edge in EDGES}
    # pins added in the order of the instances and of their pins, as a net's own loop over them would
    for instance in design.instances:
        timing = library[instance.cell]
        for pin, net in instance.pins.items():
            if timing.directions[pin] == "input" and (net, EDGES[0]) in loads:
                for edge in EDGES:
                    loads[(net, edge)] += timing.capacitance(pin, edge)
    return loads


def is_latch_data(timing: CellTiming, pin: str) -> bool:
    """A latch's transparent data pin, where OpenSTA ends a path at a timing check."""
    return timing.cell.latch is not None and any(
        arc.pin == pin and arc.timing_type == "combinational" for arc in timing.fresh.arcs)


def time_design(design: Design, library: dict[str, CellTiming], ports: Ports, wires: dict[str, float],
                stress: Stress, direct_constraints=None, shifts: dict[str, dict[str, float]] | None = None,
                lookups: dict | None = None) -> Timing:
    """Every arc's delay and transition, slews carried stage to stage, and the paths by arrival, worst first.

    A latch's constraints come from the fresh data, from an aged corner built at exactly the instance's
    shifts, or else from direct_constraints(cell, shifts), which bisects them on the instance's own netlist.
    Without that function such an instance is listed as unchecked. Shifts, when given, are the instances'
    own (a parked ring's, from its operating point) and replace those of the ports' duties at the stress.
    A dict given as lookups keeps each arc's table points at its group shifts from one call to the next, and
    the design's instance order, net duties and net loads from one call on the same design, port duties, port
    loads and wires to the next.
    """
    for port in design.inputs:
        if port not in ports.slews:
            raise DcalcError(f"input port {port} has no slew")
    order, duties, loads = _prepared(design, library, ports, wires, lookups)
    if shifts is None:
        shifts = instance_shifts(design, library, stress, duties)
    elif not stress.aged:
        raise DcalcError("shifts were given for a fresh timing")
    elif set(shifts) != {instance.name for instance in design.instances}:
        raise DcalcError(f"shifts name instances {sorted(shifts)}, the design has "
                         f"{sorted(instance.name for instance in design.instances)}")

    # slews at their greatest, which time delays and setup, and at their least, which time hold as OpenSTA does
    slews: dict[tuple[str, str], float] = {}
    least: dict[tuple[str, str], float] = {}
    arrivals: dict[tuple[str, str], PathPoint] = {}
    for port in design.inputs:
        for edge in EDGES:
            slews[(port, edge)] = least[(port, edge)] = by_edge(ports.slews[port], edge, f"slew of {port}",
                                                                   allow_zero=False)
            arrivals[(port, edge)] = PathPoint(port, port, edge, 0.0)

    arcs: list[ArcDelay] = []
    endpoints: list[PathPoint] = []
    for instance in order:
        timing = library[instance.cell]
        groups = timing.model.group_shifts(shifts[instance.name]) if stress.aged else None
        shifts_key = None if groups is None else tuple(sorted(groups.items()))
        outputs: dict[tuple[str, str], list[tuple[float, float, bool, PathPoint | None]]] = {}
        for arc in timing.fresh.arcs:
            net = instance.pins.get(arc.pin)
            output_net = instance.pins.get(arc.output)
            if net is None or output_net is None or net in TIES:
                continue
            name = f"{arc.pin} to {arc.output}"
            if stress.aged and name in timing.left_out:
                raise DcalcError(f"{instance.name} ({timing.name}): arc {name} is left out of the aged libraries, "
                                 "since its model missed at an unseen point")
            key = (timing.name, arc.pin, arc.output, shifts_key)
            lookup = lookups.get(key) if lookups is not None else None
            if lookup is None:
                lookup = ArcLookup(timing, arc, groups)
                if lookups is not None:
                    lookups[key] = lookup
            launches = timing.cell.latch is not None and arc.timing_type != "combinational"
            data = is_latch_data(timing, arc.pin)
            for in_edge in EDGES:
                for out_edge in arc_edges(arc, in_edge):
                    load = loads[(output_net, out_edge)]
                    slew, least_slew = slews[(net, in_edge)], least[(net, in_edge)]
                    delay, transition = lookup.values(out_edge, slew, load)
                    # a net with one driver carries one slew, which gives the least transition too
                    smallest = transition if least_slew == slew else lookup.values(out_edge, least_slew, load)[1]
                    item = ArcDelay(instance.name, timing.name, arc.pin, arc.output, in_edge, out_edge,
                                    slews[(net, in_edge)], load, delay, transition)
                    arcs.append(item)
                    # a latch's enable launches a path from zero; its data pin ends one
                    if launches:
                        start = PathPoint(f"{instance.name}/{arc.pin}", net, in_edge, 0.0)
                        step = PathPoint(f"{instance.name}/{arc.output}", output_net, out_edge, delay, item, start)
                    elif data or (net, in_edge) not in arrivals:
                        step = None
                    else:
                        before = arrivals[(net, in_edge)]
                        step = PathPoint(f"{instance.name}/{arc.output}", output_net, out_edge,
                                         before.arrival + delay, item, before)
                    outputs.setdefault((output_net, out_edge), []).append((transition, smallest, data, step))
        for (output_net, out_edge), found in outputs.items():
            # OpenSTA takes a latch output's slew from its enable arc, not from the data arc
            carried = [item for item in found if not item[2]] or found
            slews[(output_net, out_edge)] = max(item[0] for item in carried)
            least[(output_net, out_edge)] = min(item[1] for item in carried)
            steps = [item[3] for item in found if item[3] is not None]
            if steps:
                arrivals[(output_net, out_edge)] = latest(steps)
        for pin, net in instance.pins.items():
            if is_latch_data(timing, pin):
                for edge in EDGES:
                    if (net, edge) in arrivals:
                        end = arrivals[(net, edge)]
                        endpoints.append(PathPoint(f"{instance.name}/{pin}", net, edge, end.arrival, None, end))
    for port in design.outputs:
        for edge in EDGES:
            if (port, edge) in arrivals:
                end = arrivals[(port, edge)]
                endpoints.append(PathPoint(port, port, edge, end.arrival, None, end))
    if not endpoints:
        raise DcalcError(f"{design.name}: no timed path reaches an output port or a latch's data pin")
    ordered = ordered_endpoints(endpoints)

    checks, unchecked = [], {}
    for instance in design.instances:
        timing = library[instance.cell]
        if not timing.fresh.constraints:
            continue
        tables = corner_constraints(timing.name, shifts[instance.name]) if stress.aged else timing.fresh.constraints
        if tables is None and direct_constraints is not None:
            tables = direct_constraints(timing.name, shifts[instance.name])
        if tables is None:
            unchecked[instance.name] = (f"no aged corner was built at the shifts of {instance.name} at {stress.label}, "
                                        "and its constraints come from direct runs only")
            continue
        try:
            constraint.check_kinds(timing.name, timing.fresh.constraints, tables, f"{instance.name} at {stress.label}")
        except constraint.CharacterisationError as error:
            raise DcalcError(str(error)) from error
        checks += check_values(instance, timing, tables, slews, least)
    return Timing(design, stress, duties, shifts, arcs, slews, loads, [trace(point) for point in ordered],
                  checks, unchecked)


def instances_to_bisect(design: Design, library: dict[str, CellTiming], ports: Ports, stress: Stress) -> list[str]:
    """The latch instances whose constraints at the stress no aged corner holds, so they are bisected directly."""
    if not stress.aged:
        return []
    shifts = instance_shifts(design, library, stress, net_duties(design, library, ports.duties))
    return [instance.name for instance in design.instances if library[instance.cell].fresh.constraints
            and corner_constraints(instance.cell, shifts[instance.name]) is None]


def bisecting(library: dict[str, CellTiming], stress: Stress, executor, announce=None, total: int = 0,
              progress=None):
    """The direct_constraints of time_design: a latch's checks bisected on its instance's own netlist.

    With total, the instances to bisect counted before, each is announced as one of that many.
    """
    done = []

    def direct(cell: str, shifts: dict[str, float]) -> list:
        done.append(cell)
        if announce is not None:
            count = f"{len(done)} of {total}: " if total else ""
            announce(f"{count}bisecting the constraints of {cell} on a netlist of its instance's shifts")
        return aged.instance_constraints(cell, shifts, library[cell].fresh, stress.label, executor, progress=progress)

    return direct


def ordered_endpoints(endpoints: list[PathPoint]) -> list[PathPoint]:
    """Latest arrival first; equal arrivals by pin and edge."""
    return sorted(endpoints, key=lambda point: (-point.arrival, point.pin, point.edge))


def latest(steps: list[PathPoint]) -> PathPoint:
    """The step of greatest arrival; equal arrivals go to the first pin by name, so the pick never depends on order."""
    return sorted(steps, key=lambda step: (-step.arrival, step.previous.pin if step.previous else ""))[0]


def trace(end: PathPoint) -> list[PathPoint]:
    points = [end]
    while points[-1].previous is not None:
        points.append(points[-1].previous)
    return points[::-1]


# a path between two points, and fresh against aged

def _pin_of(design: Design, name: str, what: str) -> tuple[str, str] | None:
    """A port, as ("", port), or an instance pin, as (instance, pin); None for nothing given."""
    if name is None:
        return None
    if name in design.inputs or name in design.outputs:
        return "", name
    instance, _, pin = name.rpartition("/")
    if instance:
        for item in design.instances:
            if item.name == instance:
                if pin not in item.pins:
                    raise DcalcError(f"{what} {name}: instance {instance} ({item.cell}) has no connected pin {pin}")
                return instance, pin
    raise DcalcError(f"{what} {name} is neither a port nor an instance pin (INSTANCE/PIN) of {design.name}")


def path_ends(design: Design, start: str | None, end: str | None) -> tuple[tuple[str, str] | None,
                                                                          tuple[str, str] | None]:
    """A path's start and end as path_between reads them, refused before any timing where a path cannot begin or
    end there."""
    source, sink = _pin_of(design, start, "--from"), _pin_of(design, end, "--to")
    if source is not None and source[0] == "" and source[1] not in design.inputs:
        raise DcalcError(f"--from {start} is an output port, where no path starts")
    if sink is not None and sink[0] == "" and sink[1] not in design.outputs:
        raise DcalcError(f"--to {end} is an input port, where no path ends")
    return source, sink


def path_between(timing: Timing, library: dict[str, CellTiming], start: str | None = None,
                 end: str | None = None) -> list[PathPoint]:
    """The latest path from start to end, each a port or an instance pin; without one, from every input port and
    latch enable, or to every output port and latch data pin, as the worst path is found."""
    design = timing.design
    source, sink = path_ends(design, start, end)
    instances = {instance.name: instance for instance in design.instances}
    best: dict[tuple[str, str], PathPoint] = {}

    def offer(key: tuple[str, str], point: PathPoint) -> None:
        # the later arrival; of equal ones the step from the first pin by name, as latest() picks
        known = best.get(key)
        if known is None or (-point.arrival, point.previous.pin if point.previous else "") < \
                (-known.arrival, known.previous.pin if known.previous else ""):
            best[key] = point

    def seed(net: str, pin: str) -> None:
        for edge in EDGES:
            offer((net, edge), PathPoint(pin, net, edge, 0.0))

    if source is None:
        for port in design.inputs:
            seed(port, port)
    elif source[0] == "":
        seed(source[1], source[1])
    else:
        instance = instances[source[0]]
        if library[instance.cell].directions.get(source[1]) == "output":
            seed(instance.pins[source[1]], start)
    for arc in timing.arcs:
        instance = instances[arc.instance]
        timing_cell = library[arc.cell]
        net, output_net = instance.pins[arc.pin], instance.pins[arc.output]
        starts_here = source is not None and (source[0], source[1]) == (arc.instance, arc.pin)
        # a path ends at a latch's data pin, unless it starts there
        if is_latch_data(timing_cell, arc.pin) and not starts_here:
            continue
        from_pin = f"{arc.instance}/{arc.pin}"
        before = best.get((net, arc.in_edge))
        kind = next(item.timing_type for item in timing_cell.fresh.arcs
                    if (item.pin, item.output) == (arc.pin, arc.output))
        launches = timing_cell.cell.latch is not None and kind != "combinational"
        if starts_here:
            before = PathPoint(from_pin, net, arc.in_edge, 0.0)
        elif source is None and launches:
            before = PathPoint(from_pin, net, arc.in_edge, 0.0)
        if before is None:
            continue
        offer((output_net, arc.out_edge), PathPoint(f"{arc.instance}/{arc.output}", output_net, arc.out_edge,
                                                    before.arrival + arc.delay, arc, before))

    ends: list[PathPoint] = []
    if sink is None:
        targets = [(port, port) for port in design.outputs]
        for instance in design.instances:
            for pin, net in instance.pins.items():
                if is_latch_data(library[instance.cell], pin):
                    targets.append((f"{instance.name}/{pin}", net))
    elif sink[0] == "":
        targets = [(sink[1], sink[1])]
    else:
        targets = [(end, instances[sink[0]].pins[sink[1]])]
    for name, net in targets:
        for edge in EDGES:
            found = best.get((net, edge))
            if found is not None and found.arc is not None:
                ends.append(PathPoint(name, net, edge, found.arrival, None, found))
    if not ends:
        raise DcalcError(f"{design.name}: no timed path {'from ' + start if start else ''}"
                         f"{' ' if start and end else ''}{'to ' + end if end else ''}".rstrip())
    return trace(ordered_endpoints(ends)[0])


@dataclass(frozen=True)
class PastTable:
    """An arc timed past its table's greatest slew or load, where the calculator extrapolates as OpenSTA does."""

    arc: ArcDelay
    quantity: str
    value: float
    end: float

    def message(self) -> str:
        unit = "ns" if self.quantity == "slew" else "pF"
        return (f"{self.arc.instance}/{self.arc.output} ({self.arc.cell}, {self.arc.pin} to {self.arc.output} "
                f"{self.arc.in_edge}>{self.arc.out_edge}): {self.quantity} {self.value:.5g} {unit} lies past the "
                f"table's greatest, {self.end:.5g} {unit}, so its delay and transition are extrapolated")


def past_tables(timing: Timing, library: dict[str, CellTiming]) -> list[PastTable]:
    """Every timed arc whose input slew or output load lies past the greatest of its table's axis."""
    found = []
    for arc in timing.arcs:
        tables = next(item for item in library[arc.cell].fresh.arcs if (item.pin, item.output) == (arc.pin, arc.output))
        if arc.slew > tables.slews[-1]:
            found.append(PastTable(arc, "slew", arc.slew, tables.slews[-1]))
        if arc.load > tables.loads[-1]:
            found.append(PastTable(arc, "load", arc.load, tables.loads[-1]))
    return found


def arc_key(arc: ArcDelay) -> tuple[str, str, str, str, str]:
    return arc.instance, arc.pin, arc.output, arc.in_edge, arc.out_edge


@dataclass(frozen=True)
class Compared:
    """An arc's delay fresh and at a stress, in library units."""

    fresh: ArcDelay
    aged: ArcDelay

    @property
    def change(self) -> float:
        return self.aged.delay - self.fresh.delay

    @property
    def change_pct(self) -> float:
        if self.fresh.delay <= 0:
            return math.nan
        return 100.0 * self.change / self.fresh.delay


def compared(fresh: Timing, aged: Timing) -> dict[tuple, Compared]:
    """Each arc of the aged timing beside the same arc and edges fresh."""
    if fresh.stress.aged or not aged.stress.aged:
        raise DcalcError("a comparison takes a fresh timing and one at a stress")
    if fresh.design is not aged.design:
        raise DcalcError("the fresh and aged timings are of different designs")
    kept = {arc_key(arc): arc for arc in fresh.arcs}
    if set(kept) != {arc_key(arc) for arc in aged.arcs}:
        raise DcalcError(f"{aged.design.name}: the fresh and aged timings hold different arcs")
    return {arc_key(arc): Compared(kept[arc_key(arc)], arc) for arc in aged.arcs}


def _percent(value: float) -> str:
    return "n/a" if not math.isfinite(value) else f"{value:+.2f}"


def path_lines(path: list[PathPoint], arcs: dict[tuple, Compared], label: str) -> list[str]:
    """Every arc of a path fresh, at the stress, and the change in ps and percent, with the path's totals."""
    lines = [f"{'instance':10} {'arc':16} {'edges':10} {'fresh ps':>9} {label + ' ps':>12} {'change ps':>10} "
             f"{'change %':>9}"]
    fresh_total = aged_total = 0.0
    for point in path:
        if point.arc is None:
            continue
        item = arcs[arc_key(point.arc)]
        fresh_total += item.fresh.delay
        aged_total += item.aged.delay
        lines.append(f"{item.aged.instance:10} {item.aged.pin + ' to ' + item.aged.output:16} "
                     f"{item.aged.in_edge + '>' + item.aged.out_edge:10} {item.fresh.delay * 1e3:9.2f} "
                     f"{item.aged.delay * 1e3:12.2f} {item.change * 1e3:+10.2f} {_percent(item.change_pct):>9}")
    change = aged_total - fresh_total
    lines.append(f"{'path':10} {path[0].pin + ' to ' + path[-1].pin:27} {fresh_total * 1e3:9.2f} "
                 f"{aged_total * 1e3:12.2f} {change * 1e3:+10.2f} "
                 f"{_percent(100.0 * change / fresh_total if fresh_total > 0 else math.nan):>9}")
    return lines


def _route(path: list[PathPoint]) -> list[tuple]:
    return [arc_key(point.arc) for point in path if point.arc is not None] + [(path[-1].pin, path[-1].edge)]


def comparison(fresh: Timing, aged: Timing, library: dict[str, CellTiming], start: str | None = None,
               end: str | None = None) -> list[str]:
    """The aged path (the worst, or from start to end) arc by arc fresh and aged, and the fresh worst path."""
    arcs = compared(fresh, aged)
    label = aged.stress.label
    picked = start is not None or end is not None
    path = path_between(aged, library, start, end) if picked else aged.worst
    title = (f"path {path[0].pin} to {path[-1].pin} {path[-1].edge}" if picked
             else f"worst path at {label}, ending at {path[-1].pin} {path[-1].edge}")
    lines = [f"{aged.design.name}: {title}, fresh and at {label}", "", *path_lines(path, arcs, label)]
    fresh_path = path_between(fresh, library, start, end) if picked else fresh.worst
    if _route(fresh_path) == _route(path):
        lines += ["", f"fresh, the same path is the {'latest' if picked else 'worst'} one"]
    else:
        lines += ["", f"fresh, the {'latest path' if picked else 'worst path'} ends at {fresh_path[-1].pin} "
                      f"{fresh_path[-1].edge}, {fresh_path[-1].arrival * 1e3:.2f} ps, by another route:"]
        lines += [f"  {point.pin:12} {point.edge:4} {point.arrival * 1e3:9.2f} ps" for point in fresh_path]
    return lines


# files and printing

SDF_CHECKS = {"setup": "SETUP", "hold": "HOLD", "width": "WIDTH"}
SDF_EDGES = {"rise": "posedge", "fall": "negedge"}


def write_spef(design: Design, library: dict[str, CellTiming], wires: dict[str, float], command: str,
               out: Path | None = None) -> Path:
    """spef/DESIGN.spef of the design's wire capacitance, in out or build/."""
    path = (out if out is not None else paths.build()) / "spef" / f"{design.name}.spef"
    files.write_text(path, spef.write(design, directions(library), wires, command))
    return path


def write_sdf(timing: Timing, library: dict[str, CellTiming], command: str, out: Path | None = None) -> Path:
    """sdf/DESIGN_STRESS.sdf of a timing, in out or build/."""
    path = (out if out is not None else paths.build()) / "sdf" / f"{timing.design.name}_{timing.stress.label}.sdf"
    delays, checks = sdf_entries(timing, library)
    files.write_text(path, sdf.write(timing.design.name, delays, checks, command))
    return path


def sdf_entries(timing: Timing, library: dict[str, CellTiming]) -> tuple[list, list]:
    """IOPATH rise and fall delays of every arc, and the latch's checks, for sdf.write."""
    paths: dict[tuple[str, str, str], dict] = {}
    for arc in timing.arcs:
        tables = next(item for item in library[arc.cell].fresh.arcs if (item.pin, item.output) == (arc.pin, arc.output))
        edge = {"rising_edge": "posedge", "falling_edge": "negedge"}.get(tables.timing_type, "")
        entry = paths.setdefault((arc.instance, arc.pin, arc.output), {"cell": arc.cell, "edge": edge})
        if arc.out_edge in entry:
            raise DcalcError(f"{arc.instance} {arc.pin} to {arc.output}: two input edges give the output "
                             f"{arc.out_edge}, which one IOPATH cannot hold")
        entry[arc.out_edge] = arc.delay
    written = []
    for (instance, pin, output), entry in paths.items():
        if not {"rise", "fall"} <= set(entry):
            raise DcalcError(f"{instance} {pin} to {output} has no delay for the output "
                             f"{'rise' if 'rise' not in entry else 'fall'}")
        written.append(sdf.IoPath(instance, entry["cell"], pin, output, entry["rise"], entry["fall"], entry["edge"]))
    checks = [sdf.Check(check.instance, check.cell, SDF_CHECKS[check.kind], check.pin, SDF_EDGES[check.pin_edge],
                        "" if check.kind == "width" else check.related,
                        "" if check.kind == "width" else SDF_EDGES[check.related_edge], check.value)
              for check in timing.checks]
    return written, checks


CSV_FIELDS = ("instance", "cell", "pin", "output", "in_edge", "out_edge", "slew_ns", "load_pf", "delay_ns",
              "transition_ns")


CSV_COMPARED = ("fresh_delay_ns", "delay_change_ps", "delay_change_pct")


def csv_text(timing: Timing, fresh: Timing | None = None) -> str:
    """Every arc's slew, load, delay and transition; at a stress with the fresh timing given, the same arc's fresh
    delay and the change in ps and percent beside them."""
    arcs = compared(fresh, timing) if fresh is not None else None
    rows = [",".join(CSV_FIELDS + (CSV_COMPARED if arcs is not None else ()))]
    for arc in timing.arcs:
        values = [arc.instance, arc.cell, arc.pin, arc.output, arc.in_edge, arc.out_edge,
                  *(f"{value:.9g}" for value in (arc.slew, arc.load, arc.delay, arc.transition))]
        if arcs is not None:
            item = arcs[arc_key(arc)]
            values += [f"{item.fresh.delay:.9g}", f"{item.change * 1e3:.9g}", f"{item.change_pct:.9g}"]
        rows.append(",".join(values))
    return "\n".join(rows) + "\n"


def _check_lines(timing: Timing) -> list[str]:
    """A line for each latch check, and one for each instance without checks."""
    lines = [f"{check.instance:10} {check.kind + ' ' + check.pin:16} {check.pin_edge + '/' + check.related_edge:10} "
             f"{check.related_slew * 1e3:8.2f} {'':8} {check.value * 1e3:9.2f}" for check in timing.checks]
    return lines + [f"{instance:10} no timing checks: {reason}" for instance, reason in timing.unchecked.items()]


def checks_summary(timing: Timing) -> list[str]:
    """The latch checks at the timing's stress and the instances without them; nothing for a design without latches."""
    found = _check_lines(timing)
    if not found:
        return []
    return [f"{timing.design.name} at {timing.stress.label}: timing checks", "",
            f"{'instance':10} {'check':16} {'edges':10} {'slew ps':>8} {'':8} {'value ps':>9}", *found, ""]


def summary(timing: Timing) -> list[str]:
    lines = [f"{timing.design.name} at {timing.stress.label}", "",
             f"{'instance':10} {'arc':16} {'edges':10} {'slew ps':>8} {'load fF':>8} {'delay ps':>9} {'slew out ps':>11}"]
    for arc in timing.arcs:
        lines.append(f"{arc.instance:10} {arc.pin + ' to ' + arc.output:16} {arc.in_edge + '>' + arc.out_edge:10} "
                     f"{arc.slew * 1e3:8.2f} {arc.load * 1e3:8.3f} {arc.delay * 1e3:9.2f} {arc.transition * 1e3:11.2f}")
    lines += _check_lines(timing)
    lines += ["", f"worst path, {timing.worst[-1].arrival * 1e3:.2f} ps:"]
    for point in timing.worst:
        lines.append(f"  {point.pin:12} {point.edge:4} {point.arrival * 1e3:9.2f} ps")
    return lines
