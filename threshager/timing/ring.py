"""Ring oscillators of the library's cells: their netlists, stress modes, transistor-level period and the calculator's.

A cell's ring has the cell in every stage but the first, the enable stage that parks it. The cell is
looped through its inverting arc where it has one (an isolation cell's enable arc, with its data pin at
the level that passes it), else through its non-inverting arc. The enable stage always inverts, so a ring
of an odd count of stages has an odd count of inversions either way, and for a cell that does not invert
the enable stage is the ring's one inverting stage. The enable stage is the cell itself where a side pin
of its loop arc can hold its output, else ENABLE_CELL through its inverting enable arc.

Stage 1 is the enable stage, u1, and stage k drives node nk; nN is the loop node, which u1 reads. The
calculator and OpenSTA time the ring as an open chain of one lap (DR9 of the design review): the loop
node is cut into the input port loop_in and the output port loop_out, the enable pin is tied at the
running level, and loop_out carries the first stage's pin capacitance of each edge. ngspice simulates the
closed ring from the operating point of its parked state.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field, replace
from pathlib import Path

from . import dcalc, pathsim, sta
from ..formats import liberty, sdf, spef, verilog
from ..kit import (cells as cells_module, cellset, files, kit as kit_module, logic, modelheader,
                   netlist as netlist_module, paths)
from ..spice import spice
from ..spice.spice import OPTIONS, START_NS, STEP_NS
from .pathgate import ChangeGate
from ..formats.verilog import Design, Instance, TIE_HIGH, TIE_LOW

STAGES = 11
# wire capacitance of every ring node, in the SPEF and in the transistor-level ring alike
WIRE_PF = 0.001
ENABLE_CELL = "sky130_fd_sc_hd__lpflow_inputiso0p_1"
MODES = ("running", "parked")
# the input duty of every ring node while the ring runs
RUNNING_DUTY = 0.5
AGED_STATISTICS = ("mean", "summed", "stacked", "process")
# 1 s to ten years in decades
STRESS_TIMES = ("1s", "10s", "100s", "1e3s", "1e4s", "1e5s", "1e6s", "1e7s", "1e8s", "10y")

# the calculator's loop: slews from the start value until a lap repeats them within 0.01 ps
START_SLEW_NS = 0.03
SLEW_REPEAT_NS = 1e-5
SLEW_LAPS = 30

# the transistor-level ring: cycles after the release that are left out, then cycles averaged
STARTUP_CYCLES = 3
MEASURED_CYCLES = 5
RELEASE_NS = 0.02
# the window holds the expected cycles this many times over, and is grown once to twice that
WINDOW_MARGIN = 1.15
# a parked node must lie within this share of the supply from a rail
RAIL_SHARE = 0.1

LOOP_IN = "loop_in"
LOOP_OUT = "loop_out"
ENABLE = "en"
TIES = {0: TIE_LOW, 1: TIE_HIGH}
POINT = "ring"


class RingError(ValueError):
    pass


# the ring's structure

@dataclass(frozen=True)
class LoopArc:
    """The arc a stage is looped through: pin to output with the other inputs tied at their levels."""

    cell: str
    pin: str
    output: str
    sides: tuple[tuple[str, int], ...]
    inverting: bool


def _single_output(cell: cells_module.Cell) -> str:
    if len(cell.outputs) != 1:
        raise RingError(f"{cell.name} has outputs {list(cell.outputs)}; a ring stage needs exactly one")
    return cell.outputs[0]


def loop_arc(cell: cells_module.Cell) -> LoopArc:
    """The first inverting arc of the cell in pin order and side levels 0 before 1, else the first non-inverting."""
    output = _single_output(cell)
    if cell.latch is not None:
        data = cells_module.single_pin(cell, cell.latch.data_in)
        enable = cells_module.single_pin(cell, cell.latch.enable)
        transparent = [level for level in (0, 1) if cell.latch.enable({enable: level})]
        if len(transparent) != 1 or cell.latch.data_in({data: 1}) != 1:
            raise RingError(f"{cell.name}: a latch ring needs one transparent level of {enable} and a Q that "
                            "shows its data")
        return LoopArc(cell.name, data, output, ((enable, transparent[0]),), False)
    function = cell.functions[output]
    found = []
    for pin in cell.inputs:
        others = [name for name in cell.inputs if name != pin]
        for vector in logic.vectors(others):
            low, high = function({**vector, pin: 0}), function({**vector, pin: 1})
            if low != high:
                found.append(LoopArc(cell.name, pin, output, tuple(vector.items()), low == 1))
    if not found:
        raise RingError(f"{cell.name}: no input moves its output {output}")
    inverting = [arc for arc in found if arc.inverting]
    return (inverting or found)[0]


@dataclass(frozen=True)
class Enable:
    """The enable stage: its loop arc, and the side pin the enable port drives with its two levels."""

    arc: LoopArc
    pin: str
    run_level: int
    park_level: int
    parked_output: int


def parking(cell: cells_module.Cell, arc: LoopArc) -> Enable | None:
    """The enable stage the cell makes through this arc: inverting, with a side pin that holds the output."""
    if not arc.inverting or cell.latch is not None:
        return None
    function = cell.functions[arc.output]
    sides = dict(arc.sides)
    for pin, level in arc.sides:
        held = {function({**sides, pin: 1 - level, arc.pin: value}) for value in (0, 1)}
        if len(held) == 1:
            return Enable(arc, pin, level, 1 - level, held.pop())
    return None


@dataclass(frozen=True)
class Ring:
    cell: str
    stages: int
    wire_pf: float
    arc: LoopArc
    enable: Enable

    @property
    def name(self) -> str:
        return f"ring_{self.cell.removeprefix(cellset.KIT_PREFIX).removeprefix('lpflow_')}_{self.stages}"

    @property
    def nodes(self) -> list[str]:
        return [f"n{index}" for index in range(1, self.stages + 1)]

    @property
    def loop_node(self) -> str:
        return self.nodes[-1]

    def stage_arcs(self) -> list[tuple[str, LoopArc]]:
        """Each instance and the arc the ring runs through, the enable stage first."""
        return [("u1", self.enable.arc)] + [(f"u{index}", self.arc) for index in range(2, self.stages + 1)]

    def _instances(self, first_input: str, last_output: str, enable_net: str) -> list[Instance]:
        found = []
        for index, (name, arc) in enumerate(self.stage_arcs()):
            pins = {pin: TIES[level] for pin, level in arc.sides}
            if index == 0:
                pins[self.enable.pin] = enable_net
            pins[arc.pin] = first_input if index == 0 else self.nodes[index - 1]
            pins[arc.output] = last_output if index == self.stages - 1 else self.nodes[index]
            found.append(Instance(name, arc.cell, pins))
        return found

    def closed(self) -> Design:
        """The ring itself, with the enable port; ngspice simulates it."""
        return Design(self.name, [ENABLE], [], self._instances(self.loop_node, self.loop_node, ENABLE),
                      [ENABLE, *self.nodes])

    def chain(self, enable_level: int) -> Design:
        """One lap cut open at the loop node, the enable pin tied; the calculator and OpenSTA time it."""
        nets = [LOOP_IN, LOOP_OUT, *self.nodes[:-1]]
        return Design(f"{self.name}_chain", [LOOP_IN], [LOOP_OUT],
                      self._instances(LOOP_IN, LOOP_OUT, TIES[enable_level]), nets)

    def chain_node(self, net: str) -> str:
        """The ring node a net of the chain stands for."""
        return self.loop_node if net in (LOOP_IN, LOOP_OUT) else net

    def wires(self) -> dict[str, float]:
        """Wire capacitance of the chain's nets: each ring node once, on the net that drives it."""
        return {LOOP_IN: 0.0, **{node: self.wire_pf for node in self.nodes[:-1]}, LOOP_OUT: self.wire_pf}


def _described(cell: str) -> cells_module.Cell:
    return cells_module.describe(netlist_module.read(cellset.extracted_path(cell), cell))


def make(cell: str, stages: int = STAGES, wire_pf: float = WIRE_PF) -> Ring:
    """The ring of a library cell, by its full or short name; refused for an even or short stage count."""
    try:
        full = cellset.full_cell_name(cell)
    except cellset.CellSetError as error:
        raise RingError(str(error)) from error
    if isinstance(stages, bool) or not isinstance(stages, int) or stages < 3 or stages % 2 == 0:
        raise RingError(f"a ring has an odd count of stages, 3 or more, not {stages!r}")
    if isinstance(wire_pf, bool) or not isinstance(wire_pf, (int, float)) or not math.isfinite(wire_pf) \
            or wire_pf < 0:
        raise RingError(f"wire capacitance {wire_pf!r} pF is not a capacitance of 0 or more")
    described = _described(full)
    arc = loop_arc(described)
    enable = parking(described, arc)
    if enable is None:
        enable = parking(_described(ENABLE_CELL), loop_arc(_described(ENABLE_CELL)))
        if enable is None:
            raise RingError(f"{ENABLE_CELL} has no inverting arc with a side pin that holds its output")
    return Ring(full, stages, float(wire_pf), arc, enable)


def load_library(ring: Ring) -> dict[str, dcalc.CellTiming]:
    return dcalc.load_library(ring.closed())


# stress

@dataclass(frozen=True)
class Stress:
    """A ring's stress: the mode and the calculator's stress time and statistic."""

    mode: str
    stress: dcalc.Stress

    def __post_init__(self) -> None:
        if self.mode not in MODES:
            raise RingError(f"unknown mode {self.mode!r} (known: {', '.join(MODES)})")
        if self.stress.uniform_duty is not None:
            raise RingError("a ring's duties come from its mode, not from one input duty")

    @property
    def label(self) -> str:
        return "fresh" if not self.stress.aged else f"{self.mode}_{self.stress.label}"


def stress_of(mode: str, time: str, statistic: str) -> Stress:
    """A ring stress from a stress time as given (1s, 10y) and a statistic; errors name what is wrong."""
    try:
        return Stress(mode, dcalc.Stress(time, statistic))
    except dcalc.DcalcError as error:
        raise RingError(str(error)) from error


def node_duties(ring: Ring, library: dict[str, dcalc.CellTiming], mode: str,
                levels: dict[str, int] | None) -> dict[str, float]:
    """The duty of every net of the chain: 0.5 everywhere while running, the parked levels while parked."""
    if mode == "running":
        duties = dcalc.net_duties(ring.chain(ring.enable.run_level), library, {LOOP_IN: RUNNING_DUTY})
        uneven = {net: duties[net] for net in ring.chain(ring.enable.run_level).nets if duties[net] != RUNNING_DUTY}
        if uneven:
            raise RingError(f"{ring.name}: nodes {uneven} do not run at duty {RUNNING_DUTY}")
        return duties
    if levels is None or set(levels) != set(ring.nodes):
        raise RingError(f"{ring.name}: a parked ring needs the level of every node {ring.nodes}, "
                        f"from its operating point, not {sorted(levels or {})}")
    chain = ring.chain(ring.enable.park_level)
    return {**dcalc.TIES, **{net: float(levels[ring.chain_node(net)]) for net in chain.nets}}


def shifts(ring: Ring, library: dict[str, dcalc.CellTiming], stress: Stress,
           levels: dict[str, int] | None = None) -> dict[str, dict[str, float]]:
    """Each instance's device shifts in mV: the stress map of its own input duties, at the stress time."""
    enable_level = ring.enable.run_level if stress.mode == "running" else ring.enable.park_level
    duties = node_duties(ring, library, stress.mode, levels)
    return dcalc.instance_shifts(ring.chain(enable_level), library, stress.stress, duties)


# the transistor-level ring

@dataclass(frozen=True)
class Simulated:
    period_ns: float
    deck: Path
    log: Path


def copies_name(ring: Ring, label: str) -> str:
    """The name the aged copies of a ring's instances are written under, for the deck and for aged_netlists."""
    return f"{ring.name}_{label}"


def aged_netlists(ring: Ring, shifts_mv: dict[str, dict[str, float]], folder: Path,
                  label: str) -> dict[str, tuple[str, Path]]:
    """The aged copy of each shifted instance's cell that the transistor-level ring includes: its subcircuit
    name and file, by instance."""
    design = ring.closed()
    return pathsim.aged_subckts(design, pathsim.cell_library(design), shifts_mv, Path(folder), copies_name(ring, label))


def _deck(ring: Ring, shifts_mv: dict[str, dict[str, float]], folder: Path, label: str, release: bool,
          stop_ns: float, measures: list[str]) -> tuple[str, dict[str, str]]:
    design = ring.closed()
    library = pathsim.cell_library(design)
    kit = kit_module.find()
    header = kit_module.read_header(kit.liberty())
    placed = pathsim.circuit(design, library, header, shifts_mv, Path(folder), copies_name(ring, label),
                             pathsim.design_nets(design, library))
    nodes = placed.nodes
    volts = {level: spice.number(level * header.vdd) for level in (0, 1)}
    park, run = volts[ring.enable.park_level], volts[ring.enable.run_level]
    if release:
        source = (f"PWL(0 {park} {spice.number(START_NS)}n {park} "
                  f"{spice.number(START_NS + RELEASE_NS)}n {run})")
    else:
        source = f"DC {park}"
    deck = spice.render(
        "ring.sp.j2",
        ring=ring.name,
        purpose="period after release" if release else "parked operating point",
        model_header=modelheader.header(kit),
        netlists=placed.netlists,
        temp=header.temperature,
        options=OPTIONS,
        supplies=placed.supplies,
        ties=placed.ties,
        enable_node=nodes[ENABLE],
        enable_source=source,
        instances=placed.instances,
        capacitors=[(f"Cwire_{nodes[node]}", nodes[node], f"{spice.number(ring.wire_pf)}p")
                    for node in ring.nodes if ring.wire_pf > 0],
        step=f"{spice.number(STEP_NS)}n",
        stop=f"{spice.number(stop_ns)}n",
        measures=[line.format(**{f"node_{node}": nodes[node] for node in ring.nodes},
                              half=spice.number(header.vdd / 2)) for line in measures],
    )
    return deck, nodes


def parked_levels(ring: Ring, folder: Path) -> dict[str, int]:
    """The level of every ring node in the DC operating point of the parked ring (DR4 of the design review)."""
    measures = [f"v_{node} FIND v({{node_{node}}}) AT={spice.number(STEP_NS)}n" for node in ring.nodes]
    deck, _ = _deck(ring, {}, Path(folder), "parked", False, 2 * STEP_NS, measures)
    result = spice.run_job(spice.Job(f"{ring.name}_parked", deck, {POINT: [f"v_{node}" for node in ring.nodes]}),
                           Path(folder))
    vdd = kit_module.read_header(kit_module.find().liberty()).vdd
    try:
        return {node: level_of(result.points[POINT].values[f"v_{node}"], vdd, node) for node in ring.nodes}
    except RingError as error:
        raise RingError(f"{result.deck_path} (log {result.log_path}): {error}") from error


def level_of(volts: float, vdd: float, node: str) -> int:
    """0 or 1 for a node within RAIL_SHARE of the supply from a rail; anything else is refused."""
    if not math.isfinite(volts):
        raise RingError(f"parked node {node} has no voltage ({volts})")
    if volts <= RAIL_SHARE * vdd:
        return 0
    if volts >= (1 - RAIL_SHARE) * vdd:
        return 1
    raise RingError(f"parked node {node} sits at {volts:.4g} V, not within {RAIL_SHARE:.0%} of a rail")


def simulate(ring: Ring, shifts_mv: dict[str, dict[str, float]], folder: Path, label: str,
             estimate_ns: float, cache: bool = True) -> Simulated:
    """The ring's period in ngspice: released from its parked operating point, the first STARTUP_CYCLES
    left out and the next MEASURED_CYCLES averaged at the loop node's mid-supply rising crossings.

    The window holds the cycles at the estimated period with a margin, and is grown once to twice that
    when the last crossing is missing; a second miss is an error with the deck and log.
    """
    if not (isinstance(estimate_ns, (int, float)) and math.isfinite(estimate_ns) and estimate_ns > 0):
        raise RingError(f"estimated period {estimate_ns!r} ns is not a positive time")
    first, last = STARTUP_CYCLES + 1, STARTUP_CYCLES + 1 + MEASURED_CYCLES
    measure = (f"span TRIG v({{node_{ring.loop_node}}}) VAL={{half}} RISE={first} "
               f"TARG v({{node_{ring.loop_node}}}) VAL={{half}} RISE={last}")
    stop = START_NS + RELEASE_NS + (last + 0.5) * estimate_ns * WINDOW_MARGIN
    for attempt in (1, 2):
        deck, _ = _deck(ring, shifts_mv, Path(folder), label, True, stop, [measure])
        job = spice.Job(f"{ring.name}_{label}", deck, {POINT: []}, {POINT: ["span"]})
        result = spice.run_job(job, Path(folder), cache)
        values = result.points[POINT].values
        if "span" in values:
            return Simulated(values["span"] / MEASURED_CYCLES * 1e9, result.deck_path, result.log_path)
        if attempt == 2:
            raise RingError(f"{result.deck_path} (log {result.log_path}): the loop node of {ring.name} did not rise "
                            f"{last} times in {stop:.4g} ns; the ring did not oscillate as expected")
        stop *= 2
    raise AssertionError("unreachable")


# the calculator's ring

def converge(lap, start: tuple[float, ...], tolerance: float = SLEW_REPEAT_NS, count: int = SLEW_LAPS
             ) -> tuple[tuple[float, ...], int]:
    """Values carried round the loop by lap() until one lap repeats them within the tolerance: the values
    that went into that lap, and the count of laps run."""
    current = tuple(start)
    change = math.inf
    for laps in range(1, count + 1):
        following = tuple(lap(current))
        if len(following) != len(current) or not all(math.isfinite(value) for value in following):
            raise RingError(f"a lap gave {following} from {current}")
        change = max(abs(after - before) for after, before in zip(following, current))
        if change <= tolerance:
            return current, laps
        current = following
    raise RingError(f"the loop slew did not repeat within {tolerance * 1e3:g} ps in {count} laps "
                    f"(last change {change * 1e3:.4g} ps)")


@dataclass
class StageDelay:
    instance: str
    cell: str
    rise: float
    fall: float


@dataclass
class Calculated:
    ring: Ring
    stress: Stress
    loop_slews: tuple[float, float]
    laps: int
    stages: list[StageDelay]
    timing: dcalc.Timing = field(repr=False)

    @property
    def period_ns(self) -> float:
        return sum(stage.rise + stage.fall for stage in self.stages)

    @property
    def frequency_hz(self) -> float:
        return 1.0 / (self.period_ns * 1e-9)


def chain_ports(ring: Ring, library: dict[str, dcalc.CellTiming], slews: tuple[float, float]) -> dcalc.Ports:
    """The chain's ports: the loop slews on loop_in, the first stage's pin capacitance on loop_out."""
    first = library[ring.enable.arc.cell]
    load = {edge: first.capacitance(ring.enable.arc.pin, edge) for edge in dcalc.EDGES}
    return dcalc.Ports({LOOP_IN: dict(zip(dcalc.EDGES, slews))}, {LOOP_IN: RUNNING_DUTY}, {LOOP_OUT: load},
                       ring.wires())


def stage_delays(ring: Ring, timing: dcalc.Timing) -> list[StageDelay]:
    """The delay of each stage's loop arc for its input rising and falling."""
    found = []
    by_arc: dict[tuple[str, str, str], list[dcalc.ArcDelay]] = {}
    for item in timing.arcs:
        by_arc.setdefault((item.instance, item.pin, item.output), []).append(item)
    for instance, arc in ring.stage_arcs():
        delays = {}
        for item in by_arc.get((instance, arc.pin, arc.output), []):
            if item.in_edge in delays:
                raise RingError(f"{instance} {arc.pin} to {arc.output} has two delays for the input "
                                f"{item.in_edge}; a ring stage must be unate")
            delays[item.in_edge] = item.delay
        if set(delays) != set(dcalc.EDGES):
            raise RingError(f"{instance} {arc.pin} to {arc.output} was timed for input edges {sorted(delays)}")
        found.append(StageDelay(instance, arc.cell, delays["rise"], delays["fall"]))
    return found


def calculate(ring: Ring, library: dict[str, dcalc.CellTiming], stress: Stress,
              shifts_mv: dict[str, dict[str, float]] | None = None) -> Calculated:
    """The calculator's ring: the loop slews iterated to repeat within 0.01 ps, the period the sum of
    every stage's rise and fall delay. Aged, the shifts are each instance's own for the stress."""
    chain = ring.chain(ring.enable.run_level)
    if stress.stress.aged and shifts_mv is None:
        raise RingError(f"{ring.name} at {stress.label}: an aged ring needs its instances' shifts")
    given = shifts_mv if stress.stress.aged else None
    # stages of one cell at equal shifts read the same table points, lap after lap
    lookups: dict = {}

    def time(slews):
        return dcalc.time_design(chain, library, chain_ports(ring, library, slews), ring.wires(), stress.stress,
                                 shifts=given, lookups=lookups)

    timings = {}

    def lap(slews):
        timings[slews] = time(slews)
        # the loads are the same on every lap, so the first one tells
        loaded = [item for item in dcalc.past_tables(timings[slews], library)
                  if item.quantity == "load"] if len(timings) == 1 else []
        if loaded:
            raise RingError(f"{ring.name} is refused: a wire of {ring.wire_pf:g} pF on each node loads a stage past "
                            f"its table, {loaded[0].message()}")
        return tuple(timings[slews].slews[(LOOP_OUT, edge)] for edge in dcalc.EDGES)

    slews, laps = converge(lap, (START_SLEW_NS, START_SLEW_NS))
    timing = timings[slews]
    return Calculated(ring, stress, (slews[0], slews[1]), laps, stage_delays(ring, timing), timing)



# frequency against stress time

@dataclass
class CurvePoint:
    """The calculator's ring at one stress, with the fresh period it changed from."""

    mode: str
    statistic: str
    time: str
    calculated: Calculated
    fresh_period_ns: float

    @property
    def seconds(self) -> float:
        return self.calculated.stress.stress.seconds

    @property
    def change_ns(self) -> float:
        return self.calculated.period_ns - self.fresh_period_ns


def curve(ring: Ring, library: dict[str, dcalc.CellTiming], fresh: Calculated, modes, statistics, times,
          levels: dict[str, int] | None) -> list[CurvePoint]:
    """The calculator's period at every mode, statistic and stress time, in that order of loops."""
    points = []
    for mode in modes:
        for statistic in statistics:
            if statistic not in AGED_STATISTICS:
                raise RingError(f"unknown statistic {statistic!r} of an aged ring (known: {', '.join(AGED_STATISTICS)})")
            for time in times:
                stress = stress_of(mode, time, statistic)
                calculated = calculate(ring, library, stress, shifts(ring, library, stress, levels))
                points.append(CurvePoint(mode, statistic, time, calculated, fresh.period_ns))
    return points


# the gates

@dataclass
class GateResult(ChangeGate):
    """The calculator's period against the transistor-level ring, fresh and at one stress, in ns."""

    cell: str
    stress: str
    calculator_fresh: float
    calculator_aged: float
    simulated_fresh: float
    simulated_aged: float

    @property
    def period_share(self) -> float:
        return self.delay_share

    def record(self) -> dict:
        return {
            "cell": self.cell,
            "stress": self.stress,
            "calculator_fresh_ps": round(self.calculator_fresh * 1e3, 3),
            "calculator_aged_ps": round(self.calculator_aged * 1e3, 3),
            "simulated_fresh_ps": round(self.simulated_fresh * 1e3, 3),
            "simulated_aged_ps": round(self.simulated_aged * 1e3, 3),
            "fresh_share": round(self.fresh_share, 4),
            "period_share": round(self.period_share, 4),
            "change_share": round(self.change_share, 4),
            "passed": self.passed,
        }


# OpenSTA

def folder_of(ring: Ring) -> Path:
    return paths.build() / "rings" / ring.name


def write_chain(ring: Ring, library: dict[str, dcalc.CellTiming], folder: Path, command: str) -> tuple[Path, Path]:
    """The chain's gate-level Verilog and its SPEF of the ring's wire capacitance."""
    chain = ring.chain(ring.enable.run_level)
    verilog_path = folder / f"{chain.name}.v"
    files.write_text(verilog_path, verilog.write(chain, f"{ring.name} cut open at its loop node, written by {command}"))
    spef_path = folder / f"{chain.name}.spef"
    files.write_text(spef_path, spef.write(chain, dcalc.directions(library), ring.wires(), command))
    return verilog_path, spef_path


def write_ring(ring: Ring, folder: Path, command: str) -> Path:
    """The closed ring's gate-level Verilog, with its enable port."""
    path = folder / f"{ring.name}.v"
    files.write_text(path, verilog.write(ring.closed(), f"{ring.name}, parked while {ENABLE} is "
                                                         f"{ring.enable.park_level}, written by {command}"))
    return path


def sta_settings(liberty: Path, verilog_path: Path, design: str, spef_path: Path, sdf_path: Path | None,
                 calculated: Calculated, library: dict[str, dcalc.CellTiming]) -> str:
    ports = chain_ports(calculated.ring, library, calculated.loop_slews)
    slews = " ".join(f"{LOOP_IN} {edge} {value!r}" for edge, value in ports.slews[LOOP_IN].items())
    loads = " ".join(f"{LOOP_OUT} {edge} {value!r}" for edge, value in ports.loads[LOOP_OUT].items())
    return "\n".join([
        f"set liberty {{{liberty.resolve()}}}",
        f"set verilog {{{verilog_path.resolve()}}}",
        f"set design {design}",
        f"set spef {{{spef_path.resolve()}}}",
        f"set sdf {{{sdf_path.resolve() if sdf_path else ''}}}",
        f"set input_slews {{{slews}}}",
        f"set output_loads {{{loads}}}",
    ]) + "\n"


def annotated_differences(timing: dcalc.Timing, report: sta.StaReport) -> list[sta.Difference]:
    """Every arc delay of the calculator against the value OpenSTA annotated from the SDF."""
    theirs = {(item.source, item.target, item.source_edge, item.target_edge): item
              for item in report.arcs if item.mode == "max" and item.arc_type not in sta.CHECK_TYPES}
    ours = {(f"{arc.instance}/{arc.pin}", f"{arc.instance}/{arc.output}", arc.in_edge, arc.out_edge): arc
            for arc in timing.arcs}
    if set(ours) != set(theirs):
        raise RingError(f"arcs only in report_dcalc: {sorted(set(theirs) - set(ours))}; "
                        f"only in the calculator: {sorted(set(ours) - set(theirs))}")
    found = []
    for key, arc in ours.items():
        if theirs[key].annotated is None:
            raise RingError(f"OpenSTA annotated no delay from the SDF on {' '.join(key)}")
        found.append(sta.Difference(f"{' '.join(key)} SDF delay", arc.delay, theirs[key].annotated))
    return found


def opensta(ring: Ring, library: dict[str, dcalc.CellTiming], calculated: Calculated, folder: Path,
            command: str) -> list[sta.Difference]:
    """report_dcalc of the chain against the calculator: from the fresh Liberty for a fresh ring, with the
    calculator's SDF of the stress for an aged one."""
    verilog_path, spef_path = write_chain(ring, library, folder, command)
    chain = ring.chain(ring.enable.run_level)
    sdf_path = None
    if calculated.stress.stress.aged:
        sdf_path = folder / f"{chain.name}_{calculated.stress.label}.sdf"
        delays, checks = dcalc.sdf_entries(calculated.timing, library)
        files.write_text(sdf_path, sdf.write(chain.name, delays, checks, command))
    variables = sta_settings(liberty.library_path(kit_module.FRESH_CORNER), verilog_path, chain.name, spef_path,
                             sdf_path, calculated, library)
    report = sta.run(paths.project_root() / "sta" / "ring.tcl", variables, folder / "sta" / calculated.stress.label)
    if report.unannotated != 0 or report.partial != 0 or report.not_annotated:
        raise RingError(f"OpenSTA found {report.unannotated} unannotated and {report.partial} partially annotated "
                        f"drivers in {spef_path}: {report.not_annotated}")
    # arcs from a pin tied to a constant never switch; the calculator leaves them out, and so does the comparison
    tied = {f"{instance.name}/{pin}" for instance in chain.instances for pin, net in instance.pins.items()
            if net in dcalc.TIES}
    report = replace(report, arcs=[item for item in report.arcs if item.source not in tied])
    if sdf_path is None:
        return sta.arc_differences(calculated.timing, report)
    return annotated_differences(calculated.timing, report)


# a ring's gates at one stress time

@dataclass
class Prepared:
    """A ring with what its gates need before ngspice runs: parked levels, the calculator fresh and aged,
    and each aged stress's shifts."""

    ring: Ring
    library: dict[str, dcalc.CellTiming] = field(repr=False)
    levels: dict[str, int]
    fresh: Calculated
    aged: dict[str, tuple[Calculated, dict[str, dict[str, float]]]] = field(repr=False)


def prepare(cell: str, folder: Path, time: str = "10y", statistics=("mean", "summed"), modes=MODES,
            stages: int = STAGES, wire_pf: float = WIRE_PF) -> Prepared:
    ring = make(cell, stages, wire_pf)
    library = load_library(ring)
    levels = parked_levels(ring, folder)
    fresh = calculate(ring, library, stress_of("running", "", "fresh"))
    aged = {}
    for mode in modes:
        for statistic in statistics:
            stress = stress_of(mode, time, statistic)
            found = shifts(ring, library, stress, levels)
            aged[stress.label] = (calculate(ring, library, stress, found), found)
    return Prepared(ring, library, levels, fresh, aged)


def submit(prepared: Prepared, pool, folder: Path) -> dict:
    """The transistor-level rings, fresh and at each aged stress, as futures of Simulated by label."""
    futures = {"fresh": pool.submit(simulate, prepared.ring, {}, folder, "fresh", prepared.fresh.period_ns)}
    for label, (calculated, found) in prepared.aged.items():
        futures[label] = pool.submit(simulate, prepared.ring, found, folder, label, calculated.period_ns)
    return futures


def gate_results(prepared: Prepared, simulated: dict[str, Simulated]) -> list[GateResult]:
    fresh = simulated["fresh"].period_ns
    return [GateResult(prepared.ring.cell, label, prepared.fresh.period_ns, calculated.period_ns, fresh,
                       simulated[label].period_ns)
            for label, (calculated, _) in prepared.aged.items()]
