"""Setup, hold and minimum pulse width of a latch by bisection, each probe judged by output voltages."""

from __future__ import annotations

import math
from collections.abc import Callable
from dataclasses import dataclass, field

from ..spice import spice
from ..spice.transient import CharacterisationError, START, Setup, key, window

SETUP = "setup_falling"
HOLD = "hold_falling"
PULSE = "min_pulse_width"

# (hard end, easy end) in library time units
BRACKETS = {SETUP: (-3.0, 3.0), HOLD: (-3.0, 3.0), PULSE: (0.0, 3.0)}
RESOLUTION_LIMIT = 0.001
LEVEL_SHARE = 0.1
PUSH_OUT = 1.1
SHORT_SHARE = 0.3
MAX_STEP = 0.002
PROBES_PER_DECK = 10
# pF on Q at every corner, as doc/constraints.rst gives it
OUTPUT_LOAD = 0.0084


# results

@dataclass
class Confirmation:
    """A probe short of a found value, which must fail."""

    constraint: str
    related_slew: float
    constrained_slew: float | None
    level: int
    value: float
    probe: float
    outcome: str


@dataclass
class Bisection:
    """How a table's values were found, for the report.

    A pulse width table also keeps the wider bisected width and the input's full ramp at each slew,
    and writes the greater of the two.
    """

    bracket: list[float]
    halvings: int
    rounds: int
    resolution: float
    confirmations: list[Confirmation] = field(default_factory=list)
    widths_by_level: dict[str, list[float]] = field(default_factory=dict)
    bisected: list[float] = field(default_factory=list)
    floors: list[float] = field(default_factory=list)


@dataclass
class ConstraintTable:
    """One Liberty constraint group, with index_1 the related pin's slew and index_2 the constrained pin's.

    load is the capacitance on the output, in library units, that every probe of the table had.
    """

    pin: str
    related_pin: str
    timing_type: str
    load: float
    related_slews: list[float]
    constrained_slews: list[float]
    rise_constraint: list | None
    fall_constraint: list | None
    bisection: Bisection



def kinds(tables: list[ConstraintTable]) -> list[tuple[str, str, str]]:
    """The timing type, pin and related pin of every table, in one order."""
    return sorted((table.timing_type, table.pin, table.related_pin) for table in tables)


def check_kinds(cell: str, fresh: list[ConstraintTable], tables: list[ConstraintTable], where: str) -> None:
    """Constraints of an aged netlist must be the fresh ones' groups, no more and no fewer."""
    if kinds(tables) != kinds(fresh):
        raise CharacterisationError(f"{cell}: the constraints from {where} are {kinds(tables)}, "
                                    f"the fresh ones {kinds(fresh)}")

def from_dict(data: dict) -> ConstraintTable:
    if not isinstance(data.get("load"), (int, float)) or not math.isfinite(data["load"]) or data["load"] <= 0:
        raise CharacterisationError(f"the {data.get('timing_type')} table records no output load it was bisected "
                                    f"at ({data.get('load')!r}); bisect it again")
    record = dict(data["bisection"])
    record["confirmations"] = [Confirmation(**item) for item in record["confirmations"]]
    return ConstraintTable(**{**data, "bisection": Bisection(**record)})


def common_load(by_corner: dict[str, list[ConstraintTable]]) -> float | None:
    """The one output load of every corner's constraint tables, None where no corner has any.

    Corners written or compared together must have been bisected at the same load, so any two that
    differ are refused.
    """
    found: dict[float, list[str]] = {}
    for corner, tables in by_corner.items():
        for table in tables:
            found.setdefault(table.load, []).append(f"{corner} {table.timing_type}")
    if len(found) > 1:
        listed = "; ".join(f"{load:.9g} pF at {', '.join(names)}" for load, names in found.items())
        raise CharacterisationError(f"constraint tables bisected at different output loads: {listed}")
    return next(iter(found), None)


# cases

@dataclass(frozen=True)
class Case:
    """One bisection: the timing type, the data level the probe ends with, and the slews.

    The output starts at the opposite of level in every case. A setup or pulse-width probe passes when
    the output reaches level, a hold probe when the output keeps its start.
    """

    timing_type: str
    level: int
    related_slew: float
    constrained_slew: float | None

    @property
    def constraint(self) -> str:
        if self.timing_type == PULSE:
            return "rise"
        return "rise" if self.level == 1 else "fall"

    @property
    def target(self) -> int:
        return 1 - self.level if self.timing_type == HOLD else self.level

    def describe(self) -> str:
        if self.timing_type == PULSE:
            return (f"{PULSE} rise_constraint with the data pin at {self.level}, "
                    f"related_pin_transition {self.related_slew}")
        return (f"{self.timing_type} {self.constraint}_constraint at related_pin_transition {self.related_slew}, "
                f"constrained_pin_transition {self.constrained_slew}")

    def reference(self) -> Case:
        """The case whose wide-open probe gives this one its reference delay; setup and hold share it."""
        if self.timing_type == HOLD:
            return Case(SETUP, self.level, self.related_slew, self.constrained_slew)
        return self


# judgement

def required(values: dict[str, float], name: str) -> float:
    if name not in values:
        raise CharacterisationError(f"required measure {name} is missing")
    value = values[name]
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CharacterisationError(f"required measure {name} is {value!r}, not a number")
    return float(value)


def push_out_limit(reference: float) -> float:
    """The latest delay that passes: 10% past the reference, taken on its magnitude should it be negative."""
    return reference + (PUSH_OUT - 1.0) * abs(reference)


def judge(case: Case, values: dict[str, float], vdd: float, reference_delay: float) -> bool:
    """Whether a probe passes; delays in the same unit as the reference."""
    end = required(values, "qend")
    target = case.target * vdd
    if case.timing_type == HOLD:
        peak = required(values, "peak")
        return abs(end - target) <= LEVEL_SHARE * vdd and abs(peak - target) <= LEVEL_SHARE * vdd
    if abs(end - target) > LEVEL_SHARE * vdd:
        return False
    delay = values.get("delay")
    if delay is None:
        return False
    if not math.isfinite(delay):
        raise CharacterisationError(f"delay {delay!r} is not a number")
    return delay <= push_out_limit(reference_delay)


def pulse_widths(by_level: dict[int, list[float]]) -> list[float]:
    """The wider of the data-high and data-low pulse widths at each slew."""
    return [max(widths) for widths in zip(*by_level.values(), strict=True)]


def floored(widths: list[float], floors: list[float]) -> list[float]:
    """Each pulse width raised to its input's full ramp, so that a written pulse reaches the rail."""
    return [max(width, floor) for width, floor in zip(widths, floors, strict=True)]


# bisection

def halvings(width: float, limit: float = RESOLUTION_LIMIT) -> int:
    count = 0
    while width / 2**count > limit:
        count += 1
    return count


@dataclass
class Found:
    value: float
    resolution: float
    halvings: int
    confirmation: Confirmation


Probe = Callable[[list[tuple[Case, float]], str], list[bool]]


def search(cases: list[Case], probe: Probe) -> dict[Case, Found]:
    """Bisect every case at once, then probe each value 30% short of it."""
    brackets = {case: list(BRACKETS[case.timing_type]) for case in cases}
    counts = {case: halvings(brackets[case][1] - brackets[case][0]) for case in cases}

    # round 0: both ends
    ends = [(case, end) for case in cases for end in brackets[case]]
    outcomes = probe(ends, "ends")
    for index, case in enumerate(cases):
        hard_passes, easy_passes = outcomes[2 * index], outcomes[2 * index + 1]
        if hard_passes or not easy_passes:
            hard, easy = brackets[case]
            raise CharacterisationError(
                f"{case.describe()}: the bracket {hard} to {easy} does not hold the boundary "
                f"(the hard end {'passes' if hard_passes else 'fails'}, the easy end "
                f"{'passes' if easy_passes else 'fails'})"
            )

    # halvings
    for round_index in range(max(counts.values(), default=0)):
        middles = [(case, 0.5 * sum(brackets[case])) for case in cases if counts[case] > round_index]
        for (case, middle), passes in zip(middles, probe(middles, f"halving{round_index + 1}"), strict=True):
            brackets[case][1 if passes else 0] = middle

    # confirmation
    found: dict[Case, Found] = {}
    shorts = []
    for case in cases:
        hard, easy = brackets[case]
        resolution = easy - hard
        short = easy - SHORT_SHARE * abs(easy)
        judged = SHORT_SHARE * abs(easy) > 2 * resolution
        outcome = "failed" if judged else "not judged: 30% of the value lies within twice the resolution"
        confirmation = Confirmation(case.constraint, case.related_slew, case.constrained_slew, case.level,
                                    easy, short, outcome)
        found[case] = Found(easy, resolution, counts[case], confirmation)
        if judged:
            shorts.append((case, short))
    for (case, short), passes in zip(shorts, probe(shorts, "confirm"), strict=True):
        if passes:
            raise CharacterisationError(
                f"{case.describe()}: a probe at {short:.6g}, 30% short of the found {found[case].value:.6g}, passes"
            )
    return found


# probes in ngspice

@dataclass
class Reference:
    """Delay and output transition in seconds with the other edge out of the way."""

    delay: float
    transition: float


@dataclass
class Bench:
    """The latch's pins, load and stored states on a setup, with the reference of each case once measured."""

    setup: Setup
    data: str
    enable: str
    output: str
    load: float
    nodesets: dict[int, dict[str, float]]
    references: dict[Case, Reference] = field(default_factory=dict)

    def where(self) -> str:
        return f"{self.setup.netlist.cell} {self.setup.corner}"

    def nodeset(self, stored: int) -> list[tuple[str, float]]:
        if stored not in self.nodesets or not self.nodesets[stored]:
            raise CharacterisationError(f"{self.where()}: no nodeset is given to hold {self.output}={stored}")
        return sorted(self.nodesets[stored].items())

    def state(self, case: Case) -> str:
        start = 1 - case.level
        if case.timing_type == PULSE:
            nodes = " ".join(f"v({node})={volts}" for node, volts in self.nodeset(start))
            return (f"stored {self.output}={start} with {self.data}={case.level} and {self.enable} low "
                    f"(.nodeset {nodes})")
        return f"{self.enable} high with {self.data}={start}"


def driver_edge(setup: Setup, slew: float, rising: bool) -> tuple[list[tuple[float, float]], float]:
    """The driver edge at a slew and the time from its start to its input threshold."""
    edge = setup.header.edge_points(slew)
    header = setup.header
    share = header.input_rise_pct / 100.0 if rising else 1.0 - header.input_fall_pct / 100.0
    for (early, low), (late, high) in zip(edge, edge[1:]):
        if low <= share <= high and high > low:
            return edge, early + (share - low) / (high - low) * (late - early)
    raise CharacterisationError(f"the driver waveform at slew {slew} never crosses {share:.0%} of the swing")


def judge_time(latest: float, ramps: float, reference: Reference, setup: Setup) -> float:
    """Library time at which a probe is judged, from its later edge's threshold time."""
    settle = (reference.delay + reference.transition) / setup.header.time_unit_s
    return latest + ramps + 2.0 * settle


def edges(case: Case, offset: float | None) -> dict[str, tuple[float, float]]:
    """Slew and threshold time of each moving edge ("data", "rise" or "fall" of the enable), relative."""
    if case.timing_type == PULSE:
        found = {"rise": (case.related_slew, 0.0)}
        if offset is not None:
            found["fall"] = (case.related_slew, offset)
        return found
    if offset is None:
        return {"data": (case.constrained_slew, 0.0)}
    if case.timing_type == SETUP:
        return {"data": (case.constrained_slew, 0.0), "fall": (case.related_slew, offset)}
    return {"fall": (case.related_slew, 0.0), "data": (case.constrained_slew, offset)}


@dataclass
class Placed:
    """An edge's driver waveform and its start and threshold times in library units."""

    shape: list[tuple[float, float]]
    start: float
    centre: float

    @property
    def ramp(self) -> float:
        return self.shape[-1][0]


def place(setup: Setup, case: Case, offset: float | None) -> dict[str, Placed]:
    """The probe's edges, shifted so that the earliest starts at START."""
    found = {}
    for name, (slew, centre) in edges(case, offset).items():
        rising = name == "rise" or (name == "data" and case.level == 1)
        shape, half = driver_edge(setup, slew, rising)
        found[name] = Placed(shape, centre - half, centre)
    shift = START - min(edge.start for edge in found.values())
    return {name: Placed(edge.shape, edge.start + shift, edge.centre + shift) for name, edge in found.items()}


def source(setup: Setup, prefix: str, edge: Placed | None, idle: Placed, first: float, last: float,
           levels: bool = True) -> list[tuple[str, str]]:
    """PWL parameters of one source; without an edge it holds its first level over the idle times."""
    if edge is None:
        edge, last = idle, first
    params = [(f"{prefix}init", spice.number(first))] if levels else []
    for index, (at, share) in enumerate(edge.shape):
        params.append((f"{prefix}t{index}", spice.number(setup.seconds(edge.start + at))))
        if levels:
            params.append((f"{prefix}v{index}", spice.number(first + share * (last - first))))
    return params


def wave(prefix: str, first: dict) -> str:
    """PWL words of a source whose times and levels are parameters."""
    count = sum(1 for name, _ in first["params"] if name.startswith(f"{prefix}t"))
    words = ["0", f"{{{prefix}init}}"]
    for index in range(count):
        words += [f"{{{prefix}t{index}}}", f"{{{prefix}v{index}}}"]
    return " ".join(words)


def fall_wave(setup: Setup) -> str:
    words = ["0", spice.number(setup.vdd)]
    for index, share in enumerate(setup.header.waveform_levels):
        words += [f"{{ft{index}}}", spice.number((1.0 - share) * setup.vdd)]
    return " ".join(words)


def point(bench: Bench, case: Case, offset: float | None, label: str) -> dict:
    """Parameters and measures of one probe, or of the reference probe where offset is None."""
    setup = bench.setup
    vdd = setup.vdd
    header = setup.header
    pulse = case.timing_type == PULSE
    output_rises = case.level == 1
    placed = place(setup, case, offset)

    if offset is None:
        moving = placed["rise" if pulse else "data"]
        stop = moving.start + window(setup, case.related_slew if pulse else case.constrained_slew, bench.load, None)
        judged_at = None
    else:
        reference = bench.references[case.reference()]
        judged_at = judge_time(max(edge.centre for edge in placed.values()),
                               sum(edge.ramp for edge in placed.values()), reference, setup)
        stop = judged_at + START

    # sources: the data from the start level to case.level, the enable held high unless it rises,
    # and a falling edge that is not probed parked past the stop
    shape = driver_edge(setup, case.related_slew, True)[0]
    idle, parked = Placed(shape, START, START), Placed(shape, stop + START, stop + START)
    data_first = (1 - case.level) * vdd if "data" in placed else case.level * vdd
    params = source(setup, "d", placed.get("data"), idle, data_first, case.level * vdd)
    params += source(setup, "r", placed.get("rise"), idle, 0.0 if pulse else vdd, vdd)
    params += source(setup, "f", placed.get("fall"), parked, vdd, 0.0, levels=False)

    # measures
    out = f"v({bench.output.lower()})"
    output_direction = "RISE" if output_rises else "FALL"
    output_pct = header.delay_rise_pct if output_rises else header.delay_fall_pct
    if pulse:
        trigger, trigger_direction, trigger_pct = bench.enable, "RISE", header.input_rise_pct
    else:
        trigger, trigger_direction = bench.data, output_direction
        trigger_pct = header.input_rise_pct if output_rises else header.input_fall_pct
    delay = (f"delay TRIG v({trigger.lower()}) VAL={spice.number(vdd * trigger_pct / 100)} {trigger_direction}=1 "
             f"TARG {out} VAL={spice.number(vdd * output_pct / 100)} {output_direction}=1")
    measures = [f"q0 FIND {out} AT={spice.number(setup.seconds(START / 2))}"]
    required_names = ["q0"]
    optional_names: list[str] = []
    if judged_at is None:
        lower = vdd * header.slew_lower_pct / 100
        upper = vdd * header.slew_upper_pct / 100
        first, second = (lower, upper) if output_rises else (upper, lower)
        measures += [delay, f"slope TRIG {out} VAL={spice.number(first)} {output_direction}=1 "
                            f"TARG {out} VAL={spice.number(second)} {output_direction}=1"]
        # Both are demanded after the state check, so a state the operating point lost is named as such.
        optional_names += ["delay", "slope"]
    else:
        at = spice.number(setup.seconds(judged_at))
        measures.append(f"qend FIND {out} AT={at}")
        required_names.append("qend")
        if case.timing_type == HOLD:
            extreme = "MAX" if case.target == 0 else "MIN"
            measures.append(f"peak {extreme} {out} FROM={spice.number(setup.seconds(START))} TO={at}")
            required_names.append("peak")
        else:
            measures.append(delay)
            optional_names.append("delay")

    return {
        "label": label,
        "params": params,
        "step": spice.number(setup.seconds(MAX_STEP)),
        "stop": spice.number(setup.seconds(stop)),
        "measures": measures,
        "required": required_names,
        "optional": optional_names,
    }


def chunks(members: list, size: int) -> list[list]:
    """Members split into the fewest runs of at most size, as even as they go."""
    count = max(1, math.ceil(len(members) / size))
    return [members[index::count] for index in range(count) if members[index::count]]


def run(bench: Bench, requests: list[tuple[Case, float | None]], stage: str) -> list[dict[str, float]]:
    """Measures of every probe, each checked for the state it starts from."""
    setup = bench.setup
    groups: dict[int | None, list[int]] = {}
    for index, (case, _) in enumerate(requests):
        stored = 1 - case.level if case.timing_type == PULSE else None
        groups.setdefault(stored, []).append(index)

    pending = []
    for stored, members in groups.items():
        nodeset = bench.nodeset(stored) if stored is not None else []
        for part in chunks(members, PROBES_PER_DECK):
            points = [point(bench, *requests[index], f"p{number}") for number, index in enumerate(part)]
            deck = spice.render(
                "constraint.sp.j2",
                cell=setup.netlist.cell,
                data=bench.data,
                enable=bench.enable,
                output=bench.output,
                model_header=setup.model_header,
                netlist=setup.netlist_path.resolve(),
                temp=setup.header.temperature,
                options=setup.options,
                supplies=setup.supplies(),
                data_wave=wave("d", points[0]),
                rise_wave=wave("r", points[0]),
                fall_wave=fall_wave(setup),
                ports=setup.netlist.ports,
                load=spice.number(setup.farads(bench.load)),
                nodeset=nodeset,
                points=points,
            )
            name = f"constraint_{stage}_{'open' if stored is None else f'stored{stored}'}_{len(pending)}"
            job = spice.Job(name, deck, {item["label"]: item["required"] for item in points},
                            {item["label"]: item["optional"] for item in points})
            pending.append((job, part, points))

    if setup.progress is not None:
        setup.progress.submitted(setup.netlist.cell, setup.corner, len(pending))
    futures = [setup.executor.submit(spice.run_job, job, setup.folder) for job, _, _ in pending]
    found: list[dict[str, float] | None] = [None] * len(requests)
    for future, (job, part, points) in zip(futures, pending):
        try:
            result = future.result()
        except spice.SpiceError as error:
            states = sorted({bench.state(requests[index][0]) for index in part})
            raise CharacterisationError(f"{bench.where()}: constraint run {job.name} from "
                                        f"{'; '.join(states)}: {error}") from error
        setup.runs += 1
        setup.transients += len(part)
        for number, index in enumerate(part):
            values = dict(result.points[f"p{number}"].values)
            check_state(bench, requests[index][0], values, result)
            if requests[index][1] is None:
                for name in points[number]["optional"]:
                    if name not in values:
                        raise CharacterisationError(
                            f"{bench.where()}: reference of {requests[index][0].describe()}: measure {name} failed "
                            f"(deck {result.deck_path}, log {result.log_path})"
                        )
            found[index] = values
    if setup.progress is not None:
        setup.progress.finished(setup.netlist.cell, setup.corner, len(pending), f"constraint {stage}")
    return found


def check_state(bench: Bench, case: Case, values: dict[str, float], result: spice.Result) -> None:
    """The output before the first edge must be the level the probe starts from."""
    vdd = bench.setup.vdd
    start = 1 - case.level
    held = required(values, "q0")
    if abs(held - start * vdd) > LEVEL_SHARE * vdd:
        raise CharacterisationError(
            f"{bench.where()}: the operating point does not hold {bench.state(case)}: "
            f"v({bench.output}) is {held:.4g} V before the first edge (deck {result.deck_path}, log {result.log_path})"
        )


def measure_references(bench: Bench, cases: list[Case]) -> None:
    wanted = sorted({case.reference() for case in cases}, key=lambda case: (
        case.timing_type, case.level, case.related_slew, case.constrained_slew or 0.0))
    values = run(bench, [(case, None) for case in wanted], "reference")
    for case, measured in zip(wanted, values):
        transition = required(measured, "slope") / bench.setup.header.slew_derate
        bench.references[case] = Reference(required(measured, "delay"), transition)


def probe(bench: Bench, requests: list[tuple[Case, float]], stage: str) -> list[bool]:
    if not requests:
        return []
    values = run(bench, list(requests), stage)
    return [judge(case, measured, bench.setup.vdd, bench.references[case.reference()].delay)
            for (case, _), measured in zip(requests, values)]


# tables

def tables(bench: Bench, slews: list[float], found: dict[Case, Found], floors: list[float]) -> list[ConstraintTable]:
    """The setup, hold and pulse width tables; floors are the enable's full ramp at each slew."""
    slews = [key(slew) for slew in slews]
    found_tables = []
    for timing_type in (SETUP, HOLD):
        grids = {level: [[found[Case(timing_type, level, related, constrained)]
                          for constrained in slews] for related in slews] for level in (1, 0)}
        every = [item for grid in grids.values() for row in grid for item in row]
        found_tables.append(ConstraintTable(
            bench.data, bench.enable, timing_type, bench.load, list(slews), list(slews),
            [[item.value for item in row] for row in grids[1]],
            [[item.value for item in row] for row in grids[0]],
            record(timing_type, every),
        ))
    by_level = {level: [found[Case(PULSE, level, related, None)] for related in slews] for level in (1, 0)}
    every = by_level[1] + by_level[0]
    pulse_record = record(PULSE, every)
    pulse_record.widths_by_level = {"high": [item.value for item in by_level[1]],
                                    "low": [item.value for item in by_level[0]]}
    pulse_record.bisected = pulse_widths({level: [item.value for item in items] for level, items in by_level.items()})
    pulse_record.floors = list(floors)
    found_tables.append(ConstraintTable(
        bench.enable, bench.enable, PULSE, bench.load, list(slews), [],
        floored(pulse_record.bisected, pulse_record.floors), None, pulse_record,
    ))
    return found_tables


def record(timing_type: str, every: list[Found]) -> Bisection:
    hard, easy = BRACKETS[timing_type]
    count = every[0].halvings
    return Bisection([hard, easy], count, count + 2, max(item.resolution for item in every),
                     [item.confirmation for item in every])


def latch_constraints(setup: Setup, data_pin: str, enable_pin: str, output: str, load: float,
                      slews: list[float], nodesets: dict[int, dict[str, float]]) -> list[ConstraintTable]:
    """Setup and hold of data_pin against enable_pin falling, and the enable's high pulse width."""
    stored = {int(level): dict(nodes) for level, nodes in nodesets.items()}
    bench = Bench(setup, data_pin, enable_pin, output, load, stored)
    slews = [key(slew) for slew in slews]
    cases = [Case(timing_type, level, related, constrained)
             for timing_type in (SETUP, HOLD) for level in (1, 0) for related in slews for constrained in slews]
    cases += [Case(PULSE, level, related, None) for level in (1, 0) for related in slews]
    for level in (0, 1):
        bench.nodeset(level)
    measure_references(bench, cases)
    found = search(cases, lambda requests, stage: probe(bench, requests, stage))
    return tables(bench, slews, found, [setup.ramp_length(slew) for slew in slews])
