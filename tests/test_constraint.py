import json
import math
from dataclasses import asdict

import pytest

import setups
from threshager import constraint, spice, transient
from threshager.constraint import HOLD, PULSE, SETUP, Case
from threshager.transient import CharacterisationError

LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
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
    bench = constraint.Bench(None, "D", "SLEEP_B", "Q", 0.0091, HELD)
    setup_table, hold_table, pulse_table = constraint.tables(bench, slews, found)
    assert (setup_table.pin, setup_table.related_pin, setup_table.timing_type) == ("D", "SLEEP_B", SETUP)
    assert setup_table.rise_constraint == [[1.0, 1.01], [1.1, 1.11]]
    assert hold_table.fall_constraint == [[0.0, 0.01], [0.1, 0.11]]
    assert (pulse_table.pin, pulse_table.related_pin, pulse_table.constrained_slews) == ("SLEEP_B", "SLEEP_B", [])
    assert pulse_table.rise_constraint == [0.26, 0.40] and pulse_table.fall_constraint is None
    assert pulse_table.bisection.widths_by_level == {"high": [0.11, 0.40], "low": [0.26, 0.35]}


def test_table_round_trips_through_json():
    record = constraint.Bisection([-3.0, 3.0], 13, 15, 0.000732421875, [
        constraint.Confirmation("rise", 0.01, 0.01, 1, 0.25, 0.175, "failed"),
        constraint.Confirmation("fall", 0.01, 1.5, 0, -0.001, -0.0013, "not judged"),
    ])
    table = constraint.ConstraintTable("D", "SLEEP_B", SETUP, [0.01, 1.5], [0.01, 1.5],
                                       [[0.25, 0.1], [0.2, 0.3]], [[-0.001, 0.0], [0.1, 0.2]], record)
    assert constraint.from_dict(json.loads(json.dumps(asdict(table)))) == table
    pulse = constraint.ConstraintTable("SLEEP_B", "SLEEP_B", PULSE, [0.01], [], [0.26], None,
                                       constraint.Bisection([0.0, 3.0], 12, 14, 0.0007, [],
                                                            {"high": [0.11], "low": [0.26]}))
    assert constraint.from_dict(json.loads(json.dumps(asdict(pulse)))) == pulse


# the latch in ngspice

@pytest.fixture(scope="module")
def setup(tmp_path_factory):
    yield from setups.extracted(LATCH, tmp_path_factory.mktemp("runs"), workers=2)


@pytest.fixture(scope="module")
def bench(setup):
    found = constraint.Bench(setup, "D", "SLEEP_B", "Q", 0.0091, HELD)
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
    wrong = constraint.Bench(setup, "D", "SLEEP_B", "Q", 0.0091, nodesets)
    with pytest.raises(CharacterisationError, match=r"does not hold stored Q=0 with D=1 and SLEEP_B low"):
        constraint.measure_references(wrong, [Case(PULSE, 1, 0.01, None)])


def test_missing_nodeset_stops_before_any_run(setup):
    runs = setup.runs
    with pytest.raises(CharacterisationError, match="no nodeset is given to hold Q=1"):
        constraint.latch_constraints(setup, "D", "SLEEP_B", "Q", 0.0091, [0.01], {0: HELD[0]})
    assert setup.runs == runs
