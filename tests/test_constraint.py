import json
import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict
from pathlib import Path

import pytest

import setups
from benchdeck import points_deck
from threshager.characterise import cellsetup, constraint, power
from threshager.kit import cellset, kit
from threshager.spice import spice, transient
from threshager.characterise.celldata import CellData
from threshager.characterise.constraint import Case, HOLD, PULSE, SETUP
from threshager.spice.transient import CharacterisationError

LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
FRESH = "tt_025C_1v80"
VDD = 1.8
HELD = {0: {"xdut.a_476_47": 1.8, "xdut.a_629_21": 0.0}, 1: {"xdut.a_476_47": 0.0, "xdut.a_629_21": 1.8}}


def threshold_probe(boundaries, log=None):
    """A stand-in for ngspice: a probe passes at or past its case's boundary."""
    def probe(requests, stage):
        if log is not None:
            log.append((stage, len(requests)))
        return [offset >= boundaries[case] for case, offset in requests]
    return probe


# bisection

@pytest.mark.parametrize("timing_type, boundary", [
    (SETUP, 3.0001),
    (SETUP, -3.0001),
    (PULSE, 3.0001),
    (PULSE, -0.0001),
])
def test_boundary_past_either_end_of_the_bracket_stops(timing_type, boundary):
    case = Case(timing_type, 1, 0.01, None if timing_type == PULSE else 0.01)
    with pytest.raises(CharacterisationError, match=rf"{timing_type} .*bracket"):
        constraint.search([case], threshold_probe({case: boundary}))


def test_halving_count_meets_the_resolution():
    for timing_type in (SETUP, HOLD, PULSE):
        hard, easy = constraint.BRACKETS[timing_type]
        count = constraint.halvings(easy - hard)
        assert (easy - hard) / 2**count <= constraint.RESOLUTION_LIMIT
        assert (easy - hard) / 2**(count - 1) > constraint.RESOLUTION_LIMIT
    assert constraint.halvings(6.0) == 13
    assert constraint.halvings(3.0) == 12


def test_bisection_runs_in_lockstep_and_reports_the_passing_end():
    setup_case = Case(SETUP, 1, 0.01, 0.01)
    hold_case = Case(HOLD, 0, 0.01, 1.5)
    pulse_case = Case(PULSE, 1, 0.01, None)
    boundaries = {setup_case: 0.2631, hold_case: -0.1948, pulse_case: 0.1106}
    log = []
    found = constraint.search(list(boundaries), threshold_probe(boundaries, log))
    for case, boundary in boundaries.items():
        item = found[case]
        assert boundary <= item.value <= boundary + item.resolution
        assert item.resolution < constraint.RESOLUTION_LIMIT
        assert item.confirmation.outcome == "failed"
    assert log[0] == ("ends", 6)
    assert log[1:13] == [(f"halving{index}", 3) for index in range(1, 13)]
    assert log[13] == ("halving13", 2)
    assert log[14] == ("confirm", 3)


def test_confirmation_that_passes_stops():
    case = Case(SETUP, 0, 0.01, 0.01)

    def probe(requests, stage):
        # a boundary at 0.2 ns, but the short probe passes as well
        return [offset >= 0.2 or stage == "confirm" for _, offset in requests]

    with pytest.raises(CharacterisationError, match="30% short"):
        constraint.search([case], probe)


@pytest.mark.parametrize("boundary", [0.0004, -0.0009])
def test_confirmation_within_the_resolution_is_not_judged(boundary):
    case = Case(HOLD, 1, 0.01, 0.122474)
    log = []
    found = constraint.search([case], threshold_probe({case: boundary}, log))
    assert found[case].confirmation.outcome.startswith("not judged")
    assert ("confirm", 1) not in log


# judgement

RISE = Case(SETUP, 1, 0.01, 0.01)
HOLD_LOW = Case(HOLD, 1, 0.01, 0.01)
REFERENCE = 200e-12
PASSING = {"q0": 0.0, "qend": VDD, "delay": REFERENCE}


@pytest.mark.parametrize("end, passes", [(VDD - 0.1799, True), (VDD - 0.1801, False)])
def test_end_level_just_past_ten_percent(end, passes):
    assert constraint.judge(RISE, {**PASSING, "qend": end}, VDD, REFERENCE) is passes


@pytest.mark.parametrize("delay, passes", [(1.0999 * REFERENCE, True), (1.1001 * REFERENCE, False)])
def test_delay_just_past_the_push_out(delay, passes):
    assert constraint.judge(RISE, {**PASSING, "delay": delay}, VDD, REFERENCE) is passes


def test_push_out_of_a_negative_reference_is_later_than_the_reference():
    assert constraint.push_out_limit(-100e-12) == pytest.approx(-90e-12)


@pytest.mark.parametrize("end, peak, passes", [
    (0.1799, 0.1799, True),
    (0.1801, 0.1801, False),
    (0.0, 0.1801, False),
])
def test_hold_level_and_excursion_just_past_ten_percent(end, peak, passes):
    assert constraint.judge(HOLD_LOW, {"q0": 0.0, "qend": end, "peak": peak}, VDD, REFERENCE) is passes


def test_hold_excursion_of_a_kept_high():
    kept_high = Case(HOLD, 0, 0.01, 0.01)
    assert constraint.judge(kept_high, {"qend": VDD, "peak": VDD - 0.1799}, VDD, REFERENCE)
    assert not constraint.judge(kept_high, {"qend": VDD, "peak": VDD - 0.1801}, VDD, REFERENCE)


def test_missing_crossing_fails_without_stopping():
    values = {"q0": 0.0, "qend": VDD}
    assert constraint.judge(RISE, values, VDD, REFERENCE) is False
    assert constraint.judge(Case(PULSE, 1, 0.01, None), values, VDD, REFERENCE) is False


@pytest.mark.parametrize("case, values", [
    (RISE, {"delay": REFERENCE}),
    (RISE, {"qend": "1.79X", "delay": REFERENCE}),
    (RISE, {"qend": math.nan, "delay": REFERENCE}),
    (HOLD_LOW, {"qend": 0.0}),
    (HOLD_LOW, {"qend": 0.0, "peak": math.inf}),
])
def test_missing_or_garbled_required_value_stops(case, values):
    with pytest.raises(CharacterisationError, match="required measure"):
        constraint.judge(case, values, VDD, REFERENCE)


@pytest.mark.parametrize("by_level", [
    {1: [0.11, 0.13, 0.40], 0: [0.26, 0.12, 0.35]},
    {0: [0.26, 0.12, 0.35], 1: [0.11, 0.13, 0.40]},
])
def test_wider_pulse_width_in_both_orders(by_level):
    assert constraint.pulse_widths(by_level) == [0.26, 0.13, 0.40]


def test_tables_by_edge_and_index():
    slews = [0.01, 1.5]
    found = {}
    for timing_type in (SETUP, HOLD):
        for level in (1, 0):
            for row, related in enumerate(slews):
                for column, constrained in enumerate(slews):
                    value = level + 0.1 * row + 0.01 * column
                    confirmation = constraint.Confirmation("", related, constrained, level, value, 0.0, "failed")
                    found[Case(timing_type, level, related, constrained)] = constraint.Found(value, 0.0007, 13,
                                                                                             confirmation)
    for level, widths in ((1, [0.11, 0.40]), (0, [0.26, 0.35])):
        for related, width in zip(slews, widths):
            confirmation = constraint.Confirmation("rise", related, None, level, width, 0.0, "failed")
            found[Case(PULSE, level, related, None)] = constraint.Found(width, 0.0007, 12, confirmation)
    bench = constraint.Bench(None, "D", "SLEEP_B", "Q", 0.0084, HELD)
    setup_table, hold_table, pulse_table = constraint.tables(bench, slews, found, [0.0166667, 0.25])
    assert (setup_table.pin, setup_table.related_pin, setup_table.timing_type) == ("D", "SLEEP_B", SETUP)
    assert setup_table.load == hold_table.load == pulse_table.load == 0.0084
    assert setup_table.rise_constraint == [[1.0, 1.01], [1.1, 1.11]]
    assert hold_table.fall_constraint == [[0.0, 0.01], [0.1, 0.11]]
    assert (pulse_table.pin, pulse_table.related_pin, pulse_table.constrained_slews) == ("SLEEP_B", "SLEEP_B", [])
    assert pulse_table.rise_constraint == [0.26, 0.40] and pulse_table.fall_constraint is None
    assert pulse_table.bisection.widths_by_level == {"high": [0.11, 0.40], "low": [0.26, 0.35]}
    assert pulse_table.bisection.bisected == [0.26, 0.40] and pulse_table.bisection.floors == [0.0166667, 0.25]


# the pulse width floor

def pulse_found(slews, widths):
    """Made-up bisection results: every setup and hold value 0.1 ns, the pulse widths as given by level."""
    found = {}
    for timing_type in (SETUP, HOLD):
        for level in (1, 0):
            for related in slews:
                for constrained in slews:
                    confirmation = constraint.Confirmation("", related, constrained, level, 0.1, 0.07, "failed")
                    found[Case(timing_type, level, related, constrained)] = constraint.Found(0.1, 0.0007, 13,
                                                                                             confirmation)
    for level, by_slew in widths.items():
        for related, width in zip(slews, by_slew):
            confirmation = constraint.Confirmation("rise", related, None, level, width, 0.7 * width, "failed")
            found[Case(PULSE, level, related, None)] = constraint.Found(width, 0.0007, 12, confirmation)
    return found


@pytest.mark.parametrize("bisected, written", [(2.4999, 2.5), (2.5001, 2.5001)], ids=["floor_holds", "bisection_holds"])
def test_pulse_width_just_inside_and_past_the_floor(bisected, written):
    bench = constraint.Bench(None, "D", "SLEEP_B", "Q", 0.0084, HELD)
    pulse = constraint.tables(bench, [1.5], pulse_found([1.5], {1: [0.2], 0: [bisected]}), [2.5])[2]
    assert pulse.rise_constraint == [written]
    assert pulse.bisection.bisected == [bisected] and pulse.bisection.floors == [2.5]


def test_floor_is_the_full_ramp_from_the_slew_thresholds():
    found = kit.find()
    header = kit.read_header(found.liberty())
    setup = transient.Setup(found, header, None, None, None, "tt_025C_1v80", None, None, None)
    # rail to rail is the slew over the 20% to 80% share of the swing, times the derate
    share = (header.slew_upper_pct - header.slew_lower_pct) / 100
    assert (header.slew_lower_pct, header.slew_upper_pct, header.slew_derate) == (20.0, 80.0, 1.0)
    for slew in (0.01, 0.122474, 1.5):
        assert setup.ramp_length(slew) == pytest.approx(slew * header.slew_derate / share, rel=1e-7)
    assert setup.ramp_length(1.5) == pytest.approx(2.5, rel=1e-9)


def test_confirmation_where_the_floor_holds_probes_short_of_the_bisected_width():
    # R6-4's point: 0.352 ns bisected at a 1.5 ns slew, under the 2.5 ns ramp
    case = Case(PULSE, 0, 1.5, None)
    log = []
    found = constraint.search([case], threshold_probe({case: 0.352}, log))[case]
    assert 0.352 <= found.value < 0.352 + found.resolution
    assert found.confirmation.probe == pytest.approx(0.7 * found.value)
    assert found.confirmation.outcome == "failed" and ("confirm", 1) in log
    bench = constraint.Bench(None, "D", "SLEEP_B", "Q", 0.0084, HELD)
    every = {**pulse_found([1.5], {1: [0.245], 0: [found.value]}), case: found}
    pulse = constraint.tables(bench, [1.5], every, [2.5])[2]
    assert pulse.rise_constraint == [2.5]
    assert pulse.bisection.confirmations[1] == found.confirmation


# one constraint load

def test_constraint_load_is_the_documents():
    text = (Path(__file__).parents[1] / "doc" / "constraints.rst").read_text()
    stated = re.findall(r"([0-9.]+) fF on Q\b", text)
    assert len(stated) == 1, f"doc/constraints.rst states the load on Q {len(stated)} times, not once: {stated}"
    assert float(stated[0]) * 1e-15 == pytest.approx(constraint.OUTPUT_LOAD * 1e-12, rel=1e-12)


def loaded(load, timing_type=SETUP):
    return constraint.ConstraintTable("D", "SLEEP_B", timing_type, load, [0.01], [0.01], [[0.1]], [[0.1]],
                                      constraint.Bisection([-3.0, 3.0], 13, 15, 0.0007))


@pytest.mark.parametrize("first, second", [
    (0.0084, math.nextafter(0.0084, 1.0)),
    (math.nextafter(0.0084, 1.0), 0.0084),
    (0.0084, 0.00805),
    (0.00805, 0.0084),
])
def test_corners_of_different_constraint_loads_are_refused(first, second):
    with pytest.raises(CharacterisationError, match="different output loads"):
        constraint.common_load({"tt_025C_1v80": [loaded(first)],
                                "tt_025C_1v80_10y_in50_summed": [loaded(second, HOLD)]})


def test_corners_of_one_constraint_load_pass():
    assert constraint.common_load({"tt_025C_1v80": [loaded(0.0084), loaded(0.0084, PULSE)],
                                   "tt_025C_1v80_10y_in50_summed": [loaded(0.0084)]}) == 0.0084
    assert constraint.common_load({"tt_025C_1v80": [], "tt_025C_1v80_10y_in50_summed": []}) is None


@pytest.mark.parametrize("load", [None, "8.4f", math.nan, 0.0, -0.0084])
def test_table_without_a_load_is_refused(load):
    record = asdict(loaded(0.0084))
    if load is None:
        del record["load"]
    else:
        record["load"] = load
    with pytest.raises(CharacterisationError, match="records no output load"):
        constraint.from_dict(record)


def test_table_round_trips_through_json():
    record = constraint.Bisection([-3.0, 3.0], 13, 15, 0.000732421875, [
        constraint.Confirmation("rise", 0.01, 0.01, 1, 0.25, 0.175, "failed"),
        constraint.Confirmation("fall", 0.01, 1.5, 0, -0.001, -0.0013, "not judged"),
    ])
    table = constraint.ConstraintTable("D", "SLEEP_B", SETUP, 0.0084, [0.01, 1.5], [0.01, 1.5],
                                       [[0.25, 0.1], [0.2, 0.3]], [[-0.001, 0.0], [0.1, 0.2]], record)
    assert constraint.from_dict(json.loads(json.dumps(asdict(table)))) == table
    pulse = constraint.ConstraintTable("SLEEP_B", "SLEEP_B", PULSE, 0.0084, [0.01], [], [0.26], None,
                                       constraint.Bisection([0.0, 3.0], 12, 14, 0.0007, [],
                                                            {"high": [0.11], "low": [0.26]}, [0.26], [0.0166667]))
    assert constraint.from_dict(json.loads(json.dumps(asdict(pulse)))) == pulse


# the latch in ngspice

@pytest.fixture(scope="module")
def setup(tmp_path_factory):
    yield from setups.extracted(LATCH, tmp_path_factory.mktemp("runs"), workers=2)


@pytest.fixture(scope="module")
def bench(setup):
    found = constraint.Bench(setup, "D", "SLEEP_B", "Q", constraint.OUTPUT_LOAD, HELD)
    constraint.measure_references(found, [Case(SETUP, 0, 0.01, 0.01)])
    return found


def test_setup_and_hold_of_the_fresh_latch(bench):
    cases = [Case(SETUP, 0, 0.01, 0.01), Case(HOLD, 0, 0.01, 0.01)]
    found = constraint.search(cases, lambda requests, stage: constraint.probe(bench, requests, stage))
    setup_time, hold_time = (found[case].value for case in cases)
    assert -1.0 < setup_time < 1.0 and -1.0 < hold_time < 1.0
    assert setup_time + hold_time > 0
    probes = [(case, offset) for case in cases for offset in (found[case].value, found[case].confirmation.probe)]
    assert all(found[case].confirmation.outcome == "failed" for case in cases)
    assert constraint.probe(bench, probes, "check") == [True, False, True, False]


def test_failed_required_measure_stops(bench, monkeypatch):
    original = constraint.point

    def cut_short(*args):
        # the run stops before the judge time, so FIND ... AT= has nothing to find
        found = original(*args)
        found["stop"] = spice.number(bench.setup.seconds(transient.START))
        return found

    monkeypatch.setattr(constraint, "point", cut_short)
    with pytest.raises(CharacterisationError, match=r"qend of point p0") as error:
        constraint.probe(bench, [(Case(SETUP, 0, 0.01, 0.01), 1.0)], "cut")
    assert ".sp" in str(error.value) and ".log" in str(error.value)


@pytest.mark.parametrize("nodesets", [
    {0: HELD[1], 1: HELD[0]},
    {0: {"xdut.missing_node": 1.8}, 1: {"xdut.missing_node": 0.0}},
], ids=["swapped", "unknown_nodes"])
def test_state_the_operating_point_does_not_hold_stops(setup, nodesets):
    wrong = constraint.Bench(setup, "D", "SLEEP_B", "Q", constraint.OUTPUT_LOAD, nodesets)
    with pytest.raises(CharacterisationError, match=r"does not hold stored Q=0 with D=1 and SLEEP_B low"):
        constraint.measure_references(wrong, [Case(PULSE, 1, 0.01, None)])


def test_missing_nodeset_stops_before_any_run(setup):
    runs = setup.runs
    with pytest.raises(CharacterisationError, match="no nodeset is given to hold Q=1"):
        constraint.latch_constraints(setup, "D", "SLEEP_B", "Q", constraint.OUTPUT_LOAD, [0.01], {0: HELD[0]})
    assert setup.runs == runs


# the fresh tables against a bench of the test's own

RELATED, CONSTRAINED, FLOORED = 0.122474, 0.122474, 1.5
# the kit header's slew thresholds are 20% and 80% with no derate, so an edge runs rail to rail in slew / 0.6
RAMP_PER_SLEW = 1 / 0.6
MARGIN = 0.002
FIRST_EDGE = 2.0


@pytest.fixture(scope="module")
def written(setup):
    """The fresh latch's tables at one slew of both pins, bisected by the product at the constraint load.

    One slew costs six bisections against the build's 42, and the build's own tables hold the same grid point.
    """
    held = transient.deck_nodesets(power.operating_points(setup).nodesets)
    tables = constraint.latch_constraints(setup, "D", "SLEEP_B", "Q", constraint.OUTPUT_LOAD, [RELATED],
                                          {level: dict(nodes) for level, nodes in held.items()})
    return {table.timing_type: table for table in tables}


@pytest.fixture(scope="module")
def built():
    """The fresh latch's tables as the build wrote them, with the floored pulse width at 1.5 ns."""
    data = CellData.from_json(cellsetup.cell_data_path(FRESH, LATCH).read_text())
    return {table.timing_type: table for table in data.constraints}


def test_one_slew_bisects_as_the_build(written, built):
    # the same probes at the same point, whatever else shares their decks
    for timing_type, table in written.items():
        other = built[timing_type]
        row = other.related_slews.index(RELATED)
        for name in ("rise_constraint", "fall_constraint"):
            values, others = getattr(table, name), getattr(other, name)
            if values is None:
                assert others is None
            elif table.constrained_slews:
                column = other.constrained_slews.index(CONSTRAINED)
                assert values[0][0] == pytest.approx(others[row][column], abs=table.bisection.resolution)
            else:
                assert values[0] == pytest.approx(others[row], abs=table.bisection.resolution)


def edge_params(prefix, first, last, at, slew, count):
    """PWL corners of a source that sits at first and moves to last with its 50% point at `at` (ns).

    A source with count corners repeats its last one, so every point sets the same parameters.
    """
    half = slew * RAMP_PER_SLEW / 2
    corners = [(at - half, first), (at + half, last)]
    corners += [(at + half + index + 1.0, last) for index in range(count - 2)]
    found = {f"{prefix}v": first}
    for index, (time, volts) in enumerate(corners):
        found[f"{prefix}t{index}"], found[f"{prefix}v{index}"] = f"{time}n", volts
    return found


def pulse_params(rise_at, width, slew):
    """SLEEP_B from low, rising at rise_at and falling width later (ns), a triangle where the ramps meet."""
    ramp = slew * RAMP_PER_SLEW
    start, end = rise_at - ramp / 2, rise_at + width + ramp / 2
    if width >= ramp:
        corners = [(start, 0.0), (start + ramp, VDD), (end - ramp, VDD), (end, 0.0)]
    else:
        apex = (start + end) / 2
        peak = VDD * (apex - start) / ramp
        corners = [(start, 0.0), (apex, peak), ((apex + end) / 2, peak / 2), (end, 0.0)]
    found = {"sv": 0.0}
    for index, (time, volts) in enumerate(corners):
        found[f"st{index}"], found[f"sv{index}"] = f"{time}n", volts
    return found


def sources():
    return {"D": "PWL(0 {dv} {dt0} {dv0} {dt1} {dv1})",
            "SLEEP_B": "PWL(0 {sv} {st0} {sv0} {st1} {sv1} {st2} {sv2} {st3} {sv3})"}


def bench_points(requests):
    """(label, parameters, tran, measures) of each request, with every measure named as the definitions say.

    A request is (label, kind, level, parameters, judge, trigger, earliest): kind is setup, hold, pulse or
    reference, level is where D ends, judge the judge time in ns (None for a reference), trigger the input
    whose edge starts the delay, and earliest the start of the earlier edge of a hold probe (ns).
    """
    found = []
    for label, kind, level, parameters, judge, trigger, earliest in requests:
        out = "RISE" if level == 1 else "FALL"
        direction = "RISE" if trigger == "sleep_b" or level == 1 else "FALL"
        delay = f"delay TRIG v({trigger}) VAL=0.9 {direction}=1 TARG v(q) VAL=0.9 {out}=1"
        measures = ["meas tran q0 FIND v(q) AT=0.5n"]
        if judge is None:
            low, high = (0.36, 1.44) if level == 1 else (1.44, 0.36)
            measures += [f"meas tran {delay}",
                         f"meas tran slope TRIG v(q) VAL={low} {out}=1 TARG v(q) VAL={high} {out}=1"]
            stop = 10.0
        else:
            measures.append(f"meas tran qend FIND v(q) AT={judge}n")
            measures.append(f"meas tran top MAX v(sleep_b) FROM=0.5n TO={judge}n")
            if kind == "hold":
                assert level == 1, "the bench judges the hold of D rising only"
                measures.append(f"meas tran peak MAX v(q) FROM={earliest}n TO={judge}n")
            else:
                measures.append(f"meas tran {delay}")
            stop = judge + 0.1
        found.append((label, parameters, f"tran 0.5p {stop}n 0 0.5p", measures))
    return found


def run_bench(groups, folder, title):
    """Values of every point, one deck per start state, two at a time."""
    path = cellset.extracted_path(LATCH)
    jobs = []
    for stored, requests in groups.items():
        points = bench_points(requests)
        text = points_deck(f"{title}, {'transparent' if stored is None else f'stored Q={stored}'}", LATCH, path,
                           sources(), "8.4f", points, None if stored is None else HELD[stored])
        required = {label: ["q0"] for label, *_ in points}
        optional = {label: ["delay", "slope", "qend", "top", "peak"] for label, *_ in points}
        jobs.append(spice.Job(f"bench_{title.replace(' ', '_')}_{stored}", text, required, optional))
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda job: spice.run_job(job, folder), jobs))
    values = {}
    for (stored, requests), result in zip(groups.items(), results):
        for label, kind, level, *_ in requests:
            found = dict(result.points[label].values)
            start = 1 - level
            assert abs(found["q0"] - start * VDD) <= 0.1 * VDD, f"{label} does not start from Q={start}"
            values[label] = found
    return values


def bench_passes(kind, level, values, reference):
    """The definitions' judgement, written for this test: 10% level checks and 1.1 times the reference delay."""
    if kind == "hold":
        # D rising, so Q keeps 0 and its excursion is the MAX from the earlier edge on
        return abs(values["qend"]) <= 0.1 * VDD and values["peak"] <= 0.1 * VDD
    if abs(values["qend"] - level * VDD) > 0.1 * VDD or "delay" not in values:
        return False
    return values["delay"] <= reference + 0.1 * abs(reference)


@pytest.fixture(scope="module")
def bench_results(written, built, tmp_path_factory):
    """The bench's judgement 2 ps on the easy and the hard side of each written value at one grid point."""
    folder = tmp_path_factory.mktemp("bench")
    setup_table, hold_table, pulse_table = written[SETUP], written[HOLD], written[PULSE]
    floored_table = built[PULSE]
    row, column = setup_table.related_slews.index(RELATED), setup_table.constrained_slews.index(CONSTRAINED)
    ramp = {slew: slew * RAMP_PER_SLEW for slew in (RELATED, CONSTRAINED, FLOORED)}
    parked = edge_params("s", VDD, VDD, 50.0, RELATED, 4)

    # references: D with SLEEP_B held high, and a SLEEP_B pulse that never falls
    references = {None: [(f"ref_d{level}", "reference", level, {**edge_params("d", (1 - level) * VDD, level * VDD,
                                                                              FIRST_EDGE, CONSTRAINED, 2), **parked},
                          None, "d", None) for level in (1, 0)]}
    for stored in (0, 1):
        level = 1 - stored
        references[stored] = [(f"ref_pulse{level}_{slew}", "reference", level,
                               {**edge_params("d", level * VDD, level * VDD, 1.0, CONSTRAINED, 2),
                                **pulse_params(FIRST_EDGE, 20.0, slew)}, None, "sleep_b", None)
                              for slew in (RELATED, FLOORED)]
    measured = run_bench(references, folder, "latch references")
    reference = {label: (values["delay"] * 1e9, values["slope"] * 1e9) for label, values in measured.items()}

    def judge(late, ramps, label):
        delay, transition = reference[label]
        return late + ramps + 2 * (delay + transition)

    # probes
    cases = {"setup_rise": ("setup", 1, setup_table.rise_constraint[row][column]),
             "setup_fall": ("setup", 0, setup_table.fall_constraint[row][column]),
             "hold_rise": ("hold", 1, hold_table.rise_constraint[row][column])}
    probes = {None: [], 0: [], 1: []}
    expected = {}
    for name, (kind, level, value) in cases.items():
        for side, offset in (("easy", MARGIN), ("hard", -MARGIN)):
            label = f"{name}_{side}"
            if kind == "setup":
                data_at, close_at = FIRST_EDGE, FIRST_EDGE + value + offset
                data = edge_params("d", (1 - level) * VDD, level * VDD, data_at, CONSTRAINED, 2)
            else:
                close_at, data_at = FIRST_EDGE, FIRST_EDGE + value + offset
                data = edge_params("d", 0.0, VDD, data_at, CONSTRAINED, 2)
            close = edge_params("s", VDD, 0.0, close_at, RELATED, 4)
            earliest = min(data_at - ramp[CONSTRAINED] / 2, close_at - ramp[RELATED] / 2)
            at = judge(max(data_at, close_at), ramp[RELATED] + ramp[CONSTRAINED], f"ref_d{level}")
            probes[None].append((label, kind, level, {**data, **close}, at, "d", earliest))
            expected[label] = (kind, level, f"ref_d{level}", value + offset)

    bisected = floored_table.bisection.bisected[floored_table.related_slews.index(FLOORED)]
    widths = {"pulse_easy": (RELATED, pulse_table.rise_constraint[pulse_table.related_slews.index(RELATED)] + MARGIN),
              "pulse_hard": (RELATED, pulse_table.rise_constraint[pulse_table.related_slews.index(RELATED)] - MARGIN),
              "floor": (FLOORED, floored_table.rise_constraint[floored_table.related_slews.index(FLOORED)]),
              "floored_easy": (FLOORED, bisected + MARGIN),
              "floored_hard": (FLOORED, bisected - MARGIN)}
    for stored in (0, 1):
        level = 1 - stored
        for name, (slew, width) in widths.items():
            label = f"{name}_d{level}"
            at = judge(FIRST_EDGE + width, 2 * ramp[slew], f"ref_pulse{level}_{slew}")
            probes[stored].append((label, "pulse", level, {**edge_params("d", level * VDD, level * VDD, 1.0,
                                                                         CONSTRAINED, 2),
                                                            **pulse_params(FIRST_EDGE, width, slew)},
                                   at, "sleep_b", None))
            expected[label] = ("pulse", level, f"ref_pulse{level}_{slew}", width)
    values = run_bench(probes, folder, "latch probes")
    return {label: (bench_passes(kind, level, values[label], reference[name][0] * 1e-9), value, values[label])
            for label, (kind, level, name, value) in expected.items()}


@pytest.mark.parametrize("name", ["setup_rise", "setup_fall", "hold_rise"])
def test_setup_and_hold_against_the_bench(bench_results, name):
    easy, hard = bench_results[f"{name}_easy"], bench_results[f"{name}_hard"]
    assert easy[0], f"{name}: the bench fails a probe 2 ps on the easy side, at {easy[1]:.5f} ns ({easy[2]})"
    assert not hard[0], f"{name}: the bench passes a probe 2 ps on the hard side, at {hard[1]:.5f} ns ({hard[2]})"


def test_bisected_pulse_width_against_the_bench(written, bench_results):
    pulse = written[PULSE]
    index = pulse.related_slews.index(RELATED)
    assert pulse.rise_constraint[index] == pulse.bisection.bisected[index] > pulse.bisection.floors[index]
    assert bench_results["pulse_easy_d1"][0] and bench_results["pulse_easy_d0"][0]
    assert not (bench_results["pulse_hard_d1"][0] and bench_results["pulse_hard_d0"][0])


def test_floored_pulse_width_reaches_the_rail(built, bench_results):
    pulse = built[PULSE]
    index = pulse.related_slews.index(FLOORED)
    ramp = FLOORED * RAMP_PER_SLEW
    assert pulse.rise_constraint[index] == pulse.bisection.floors[index] == pytest.approx(ramp, rel=1e-7)
    assert pulse.bisection.bisected[index] < ramp
    for level in (1, 0):
        passes, _, values = bench_results[f"floor_d{level}"]
        assert passes and values["top"] == pytest.approx(VDD, abs=1e-3)

    # the bisected width is a triangle short of the rail, which the bench also puts on either side
    bisected = pulse.bisection.bisected[index]
    assert bench_results["floored_easy_d0"][2]["top"] == pytest.approx(VDD * (0.5 + (bisected + MARGIN) / (2 * ramp)),
                                                                      abs=2e-3)
    assert bench_results["floored_easy_d1"][0] and bench_results["floored_easy_d0"][0]
    assert not (bench_results["floored_hard_d1"][0] and bench_results["floored_hard_d0"][0])
