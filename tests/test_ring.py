import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import ringdeck
from threshager.formats import verilog
from threshager.kit import cellset, paths
from threshager.spice import spice
from threshager.timing import dcalc, ring, sta

CLKINV = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
CLKBUF = "sky130_fd_sc_hd__lpflow_clkbufkapwr_8"
ISO0P = "sky130_fd_sc_hd__lpflow_inputiso0p_1"
ISO1N = "sky130_fd_sc_hd__lpflow_inputiso1n_1"
ISOBUF = "sky130_fd_sc_hd__lpflow_isobufsrc_4"
LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
# the accuracy gates CI runs: these two cells' rings, both modes, mean and summed at ten years
GATE_CELLS = (CLKINV, ISOBUF)


def runs() -> Path:
    return paths.build() / "rings" / "runs"


# the ring's structure

def test_each_cell_is_looped_through_the_arc_the_design_names():
    # clkinvkapwr_2 inverts from A; clkbufkapwr_8 and the latch do not, so u1 is the ring's one inverting stage;
    # the isolation cells run through their inverting enable arc, SLEEP with A high and SLEEP_B with A low
    expected = {
        CLKINV: ("A", (), True, ISO0P),
        CLKBUF: ("A", (), False, ISO0P),
        LATCH: ("D", (("SLEEP_B", 1),), False, ISO0P),
        ISO0P: ("SLEEP", (("A", 1),), True, ISO0P),
        ISOBUF: ("SLEEP", (("A", 1),), True, ISOBUF),
        ISO1N: ("SLEEP_B", (("A", 0),), True, ISO1N),
    }
    for cell, (pin, sides, inverting, enable_cell) in expected.items():
        item = ring.make(cell)
        assert (item.arc.pin, item.arc.sides, item.arc.inverting) == (pin, sides, inverting), cell
        assert item.enable.arc.cell == enable_cell and item.enable.arc.inverting, cell
        # the enable stage's side pin takes the enable port; its other level holds the output
        assert item.enable.pin == "A" and item.enable.park_level == 1 - item.enable.run_level, cell
        inversions = sum(arc.inverting for _, arc in item.stage_arcs())
        assert inversions % 2 == 1, f"{cell}: {inversions} inverting stages cannot oscillate"
    iso1n = ring.make(ISO1N).enable
    assert (iso1n.run_level, iso1n.park_level, iso1n.parked_output) == (0, 1, 1)


def test_ring_and_chain_netlists_read_back():
    item = ring.make("clkinvkapwr_2", 5)
    closed = item.closed()
    text = verilog.write(closed, "test")
    assert verilog.parse(text, "written") == closed
    assert closed.inputs == [ring.ENABLE] and [instance.cell for instance in closed.instances] == [ISO0P] + [CLKINV] * 4
    first, last = closed.instances[0], closed.instances[-1]
    assert first.pins == {"A": ring.ENABLE, "SLEEP": "n5", "X": "n1"}
    assert last.pins == {"A": "n4", "Y": "n5"}

    chain = item.chain(item.enable.run_level)
    assert verilog.parse(verilog.write(chain, "test"), "written") == chain
    assert chain.instances[0].pins == {"A": verilog.TIE_HIGH, "SLEEP": ring.LOOP_IN, "X": "n1"}
    assert chain.instances[-1].pins == {"A": "n4", "Y": ring.LOOP_OUT}
    assert item.wires() == {ring.LOOP_IN: 0.0, "n1": 0.001, "n2": 0.001, "n3": 0.001, "n4": 0.001, ring.LOOP_OUT: 0.001}
    assert item.chain(item.enable.park_level).instances[0].pins["A"] == verilog.TIE_LOW


@pytest.mark.parametrize("stages", [10, 2, 1, 0, -3, 11.0, True, "11"])
def test_an_even_or_short_stage_count_is_refused(stages):
    with pytest.raises(ring.RingError, match="odd count of stages"):
        ring.make(CLKINV, stages)


def test_an_unknown_cell_is_refused():
    with pytest.raises(ring.RingError, match="unknown cell 'nokit_inv_1'"):
        ring.make("nokit_inv_1")


@pytest.mark.parametrize("wire", [-0.001, math.nan, math.inf, "1f"])
def test_a_bad_wire_capacitance_is_refused(wire):
    with pytest.raises(ring.RingError, match="wire capacitance"):
        ring.make(CLKINV, 11, wire)


@pytest.mark.parametrize("time", ["10 years", "1x", "s", "-1s", "0s", "", "1e400s"])
def test_a_garbled_stress_time_is_refused(time):
    with pytest.raises(ring.RingError):
        ring.stress_of("running", time, "summed")


def test_a_stress_needs_a_known_mode_and_statistic():
    with pytest.raises(ring.RingError, match="unknown mode 'idle'"):
        ring.stress_of("idle", "10y", "summed")
    with pytest.raises(ring.RingError, match="unknown statistic"):
        ring.stress_of("running", "10y", "median")
    assert ring.stress_of("parked", "10y", "mean").label == "parked_10y_mean"


# parked levels

@pytest.mark.parametrize("volts, level", [(0.0, 0), (0.18, 0), (1.62, 1), (1.8, 1)])
def test_a_level_within_a_tenth_of_the_supply_of_a_rail(volts, level):
    assert ring.level_of(volts, 1.8, "n1") == level


@pytest.mark.parametrize("volts", [0.181, 0.9, 1.619, math.nan])
def test_a_node_away_from_both_rails_is_refused(volts):
    with pytest.raises(ring.RingError, match="parked node n1"):
        ring.level_of(volts, 1.8, "n1")


def test_a_parked_buffer_ring_holds_every_node_at_one_level():
    # DR4: u1 parks at 0 and every buffer passes it on, so no node alternates
    item = ring.make(CLKBUF)
    levels = ring.parked_levels(item, runs())
    assert levels == {node: 0 for node in item.nodes}
    library = ring.load_library(item)
    found = ring.shifts(item, library, ring.stress_of("parked", "10y", "summed"), levels)
    assert len({tuple(sorted(found[f"u{index}"].items())) for index in range(2, item.stages + 1)}) == 1


def test_a_parked_inverter_ring_alternates_from_the_enable_stage():
    item = ring.make(CLKINV)
    levels = ring.parked_levels(item, runs())
    # u1 parks at 0; each inverter flips it, and ten of them bring the loop node back to 0
    assert levels == {f"n{index}": (index + 1) % 2 for index in range(1, 12)}


def test_a_parked_ring_needs_every_level():
    item = ring.make(CLKINV)
    library = ring.load_library(item)
    stress = ring.stress_of("parked", "10y", "summed")
    with pytest.raises(ring.RingError, match="needs the level of every node"):
        ring.shifts(item, library, stress, None)
    levels = {node: 0 for node in item.nodes[:-1]}
    with pytest.raises(ring.RingError, match="needs the level of every node"):
        ring.shifts(item, library, stress, levels)


# the calculator's loop

def test_converge_stops_once_a_lap_repeats_within_the_tolerance():
    # x -> x / 2 + 1 halves the distance to 2 each lap; from 0 the changes are 1, 0.5, 0.25, ...
    values, laps = ring.converge(lambda x: (x[0] / 2 + 1, x[1] / 2 + 1), (0.0, 0.0), tolerance=0.3, count=10)
    assert laps == 3 and values == (1.5, 1.5)
    # a change just past the tolerance takes one more lap
    values, laps = ring.converge(lambda x: (x[0] / 2 + 1, x[1] / 2 + 1), (0.0, 0.0), tolerance=0.2499, count=10)
    assert laps == 4 and values == (1.75, 1.75)


@pytest.mark.parametrize("settled", [0, 1])
def test_converge_waits_for_both_edges(settled):
    # one edge repeats at once and the other moves by 0.5 each lap: never converged, in both orders
    def lap(values):
        moved = list(values)
        moved[1 - settled] += 0.5
        return tuple(moved)

    with pytest.raises(ring.RingError, match="did not repeat within 0.01 ps in 5 laps"):
        ring.converge(lap, (1.0, 1.0), tolerance=1e-5, count=5)


def test_converge_fails_when_the_count_runs_out():
    # x -> x / 2 + 1 from 0 changes by 1/128 at lap 8, the first within 0.01; 7 laps are not enough
    with pytest.raises(ring.RingError, match="in 7 laps"):
        ring.converge(lambda x: (x[0] / 2 + 1,), (0.0,), tolerance=0.01, count=7)
    assert ring.converge(lambda x: (x[0] / 2 + 1,), (0.0,), tolerance=0.01, count=8)[1] == 8
    with pytest.raises(ring.RingError, match="a lap gave"):
        ring.converge(lambda x: (math.nan,), (0.0,))


def own_bilinear(xs, ys, table, x, y):
    """Bilinear inside, linear beyond the last index, as OpenSTA reads a table; written apart from interpolate."""
    i = max(0, min(len(xs) - 2, sum(1 for value in xs if value <= x) - 1))
    j = max(0, min(len(ys) - 2, sum(1 for value in ys if value <= y) - 1))
    u = (x - xs[i]) / (xs[i + 1] - xs[i])
    v = (y - ys[j]) / (ys[j + 1] - ys[j])
    return ((1 - u) * (1 - v) * table[i][j] + u * (1 - v) * table[i + 1][j]
            + (1 - u) * v * table[i][j + 1] + u * v * table[i + 1][j + 1])


def test_period_of_a_three_stage_ring_by_hand_from_the_tables():
    item = ring.make(CLKINV, 3)
    library = ring.load_library(item)
    calculated = ring.calculate(item, library, ring.stress_of("running", "", "fresh"))

    def tables(cell, pin):
        return next(arc for arc in library[cell].fresh.arcs if arc.pin == pin)

    def pin_cap(cell, pin, edge):
        data = next(entry for entry in library[cell].fresh.inputs if entry.pin == pin)
        return data.rise_capacitance if edge == "rise" else data.fall_capacitance

    # stage k drives stage k+1's loop pin, the last drives u1's SLEEP; every node has 1 fF of wire
    stages = [(ISO0P, "SLEEP"), (CLKINV, "A"), (CLKINV, "A")]
    slews = {"rise": calculated.loop_slews[0], "fall": calculated.loop_slews[1]}
    period = 0.0
    for index, (cell, pin) in enumerate(stages):
        arc = tables(cell, pin)
        next_cell, next_pin = stages[(index + 1) % 3]
        following = {}
        for in_edge in ("rise", "fall"):
            out_edge = "fall" if in_edge == "rise" else "rise"  # every stage of this ring inverts
            load = 0.001 + pin_cap(next_cell, next_pin, out_edge)
            delay = own_bilinear(arc.slews, arc.loads, arc.tables[f"cell_{out_edge}"], slews[in_edge], load)
            following[out_edge] = own_bilinear(arc.slews, arc.loads, arc.tables[f"{out_edge}_transition"],
                                               slews[in_edge], load)
            period += delay
            stage = calculated.stages[index]
            assert getattr(stage, in_edge) == pytest.approx(delay, rel=1e-9, abs=1e-12), (index, in_edge)
        slews = following
    assert calculated.period_ns == pytest.approx(period, rel=1e-9)
    # one more lap gives back the loop slews within 0.01 ps
    assert slews["rise"] == pytest.approx(calculated.loop_slews[0], abs=1e-5)
    assert slews["fall"] == pytest.approx(calculated.loop_slews[1], abs=1e-5)
    assert calculated.frequency_hz == pytest.approx(1e9 / period)


def test_an_aged_ring_needs_shifts():
    item = ring.make(CLKINV, 3)
    with pytest.raises(ring.RingError, match="needs its instances' shifts"):
        ring.calculate(item, ring.load_library(item), ring.stress_of("running", "10y", "summed"))


def test_a_curve_refuses_an_unknown_statistic():
    item = ring.make(CLKINV, 3)
    library = ring.load_library(item)
    fresh = ring.calculate(item, library, ring.stress_of("running", "", "fresh"))
    with pytest.raises(ring.RingError, match="unknown statistic 'fresh'"):
        ring.curve(item, library, fresh, ["running"], ["fresh"], ["1s"], None)


def test_the_period_grows_with_stress_time_and_statistic():
    item = ring.make(CLKINV)
    library = ring.load_library(item)
    fresh = ring.calculate(item, library, ring.stress_of("running", "", "fresh"))
    points = ring.curve(item, library, fresh, ["running"], ["mean", "summed"], ring.STRESS_TIMES, None)
    for statistic in ("mean", "summed"):
        periods = [point.calculated.period_ns for point in points if point.statistic == statistic]
        assert periods[0] > fresh.period_ns
        assert all(later >= earlier for earlier, later in zip(periods, periods[1:]))
    mean = {point.time: point.change_ns for point in points if point.statistic == "mean"}
    summed = {point.time: point.change_ns for point in points if point.statistic == "summed"}
    assert all(summed[time] > mean[time] for time in ring.STRESS_TIMES)


# the transistor-level ring

def test_fresh_period_against_a_ring_of_the_tests_own():
    # the same 11 stages in a deck written apart from the product's: started from a .ic that no parked
    # state gives, measured at n5's falling crossings 6 to 11 instead of the loop node's rising ones
    item = ring.make(CLKINV)
    simulated = ring.simulate(item, {}, runs(), "fresh", 1.3)
    cells = {CLKINV: cellset.extracted_path(CLKINV), ISO0P: cellset.extracted_path(ISO0P)}
    stages = [(ISO0P, {"A": 1, "SLEEP": "n11", "X": "n1"})]
    stages += [(CLKINV, {"A": f"n{index - 1}", "Y": f"n{index}"}) for index in range(2, 12)]
    initial = ".ic " + " ".join(f"v(n{index})={ringdeck.VDD * (index % 2)}" for index in range(1, 12))
    text = ringdeck.deck(stages, cells, "1f", "tran 1p 20n 0 1p",
                         ["meas tran first WHEN v(n5)=0.9 FALL=6", "meas tran last WHEN v(n5)=0.9 FALL=11"])
    text = text.replace(".control", initial + "\n.control", 1)
    result = spice.run_job(spice.Job("ring_own_deck", text, {"bench": ["first", "last"]}), runs())
    own = (result.points["bench"].values["last"] - result.points["bench"].values["first"]) / 5 * 1e9
    assert 1.0 < own < 1.6
    assert simulated.period_ns == pytest.approx(own, rel=0.005)


def test_a_window_far_too_short_fails_with_the_deck():
    # an estimate of a tenth of the period leaves the loop node short of its crossings even when grown once
    item = ring.make(CLKINV)
    with pytest.raises(ring.RingError, match=r"did not rise 9 times .* \(log .*\)|\.sp \(log .*did not rise 9 times"):
        ring.simulate(item, {}, runs(), "short_window", 0.13)
    with pytest.raises(ring.RingError, match="estimated period"):
        ring.simulate(item, {}, runs(), "no_window", 0.0)


# the gates

@pytest.fixture(scope="module")
def gates():
    with ThreadPoolExecutor(max_workers=spice.worker_count()) as pool:
        prepared = [ring.prepare(cell, runs()) for cell in GATE_CELLS]
        futures = [ring.submit(item, pool, runs()) for item in prepared]
        simulated = [{label: future.result() for label, future in found.items()} for found in futures]
    return {item.ring.cell: (item, ring.gate_results(item, found)) for item, found in zip(prepared, simulated)}


@pytest.mark.parametrize("cell", GATE_CELLS)
@pytest.mark.parametrize("label", ["running_10y_mean", "running_10y_summed", "parked_10y_mean", "parked_10y_summed"])
def test_ring_gate(gates, cell, label):
    # the accuracy gates: period within 10% of the transistor-level ring, change within 10% plus 0.5 ps
    _, results = gates[cell]
    result = next(item for item in results if item.stress == label)
    record = paths.build() / "rings" / "gates" / f"{cellset.full_cell_name(cell)}_{label}.txt"
    record.parent.mkdir(parents=True, exist_ok=True)
    record.write_text(repr(result.record()) + "\n")
    # ten years move every ring by tens of ps, well above the 0.5 ps floor
    assert result.simulated_aged - result.simulated_fresh > 0.01
    assert result.passed, result.record()


def gate(calculator_fresh, calculator_aged, simulated_fresh=1.0, simulated_aged=1.1):
    return ring.GateResult(CLKINV, "test", calculator_fresh, calculator_aged, simulated_fresh, simulated_aged)


def test_period_bound_just_inside_and_just_past():
    # the aged ring is 1.1 ns, so 10% is 110 ps; both ends move alike to hold the change
    assert gate(1.0 + 0.1099, 1.1 + 0.1099).period_share < 1.0
    assert not gate(1.0 + 0.1101, 1.1 + 0.1101).passed
    assert not gate(1.0 - 0.1101, 1.1 - 0.1101).passed


def test_change_bound_just_inside_and_just_past():
    # a ring change of 100 ps allows 10 ps plus 0.5 ps, either way
    assert gate(1.0, 1.1 + 0.0104).passed
    assert not gate(1.0, 1.1 + 0.0106).passed
    assert not gate(1.0, 1.1 - 0.0106).passed
    assert gate(1.0, 1.0004, 1.0, 1.0).passed
    assert not gate(1.0, 1.0006, 1.0, 1.0).passed


# OpenSTA on the open chain

@pytest.mark.parametrize("cell", GATE_CELLS)
def test_report_dcalc_agrees_with_the_calculator(gates, cell, tmp_path):
    prepared, _ = gates[cell]
    fresh = ring.opensta(prepared.ring, prepared.library, prepared.fresh, tmp_path, "test")
    # every stage's loop arc, both edges, delay and slew; the first stage's tied arc is left out
    assert len(fresh) == 2 * 2 * prepared.ring.stages
    assert not sta.misses(fresh), [(item.what, item.error) for item in sta.misses(fresh)]
    for label in ("running_10y_summed", "parked_10y_summed"):
        aged = ring.opensta(prepared.ring, prepared.library, prepared.aged[label][0], tmp_path, "test")
        assert len(aged) == 2 * prepared.ring.stages
        assert not sta.misses(aged), [(item.what, item.error) for item in sta.misses(aged)]


def test_the_chain_ports_carry_the_loop_slews_and_the_first_stage(gates):
    prepared, _ = gates[CLKINV]
    ports = ring.chain_ports(prepared.ring, prepared.library, (0.021, 0.019))
    first = prepared.library[ISO0P]
    assert ports.slews == {ring.LOOP_IN: {"rise": 0.021, "fall": 0.019}}
    assert ports.loads == {ring.LOOP_OUT: {"rise": first.capacitance("SLEEP", "rise"),
                                           "fall": first.capacitance("SLEEP", "fall")}}
    assert first.capacitance("SLEEP", "rise") != first.capacitance("SLEEP", "fall")


def test_a_per_edge_port_value_needs_both_edges():
    assert dcalc.by_edge({"rise": 1.0, "fall": 2.0}, "fall", "load of y") == 2.0
    assert dcalc.by_edge(3.0, "rise", "load of y") == 3.0
    with pytest.raises(dcalc.DcalcError, match="not exactly rise and fall"):
        dcalc.by_edge({"rise": 1.0}, "rise", "load of y")
    with pytest.raises(dcalc.DcalcError, match="slew of a"):
        dcalc.by_edge({"rise": 0.0, "fall": 1.0}, "rise", "slew of a", allow_zero=False)


# the command

def test_ring_command_prints_the_curve_and_writes_its_files(tmp_path, capsys):
    from threshager import cli

    csv_path, plot_path = tmp_path / "ring.csv", tmp_path / "ring.png"
    code = cli.main(["ring", "clkinvkapwr_2", "--modes", "running", "--statistics", "mean", "summed",
                     "--times", "1s", "10y", "--csv", str(csv_path), "--plot", str(plot_path)])
    out = capsys.readouterr().out
    assert code == 0
    assert "fresh: period" in out and "running  summed" in out
    rows = [line.split(",") for line in csv_path.read_text().splitlines()[2:]]
    assert [(row[2], row[3], row[4]) for row in rows] == [
        ("", "fresh", ""), ("running", "mean", "1s"), ("running", "mean", "10y"),
        ("running", "summed", "1s"), ("running", "summed", "10y")]
    # the change column is the period less the fresh one, both kept to six digits (0.01 ps here)
    fresh = float(rows[0][6])
    assert all(float(row[8]) == pytest.approx(float(row[6]) - fresh, abs=0.011) for row in rows[1:])
    assert plot_path.read_bytes()[:4] == b"\x89PNG"


@pytest.mark.parametrize("words, message", [
    (["--stages", "10"], "odd count of stages"),
    (["--times", "10 years"], "stress time '10 years'"),
    (["--times", "1s", "1x"], "stress time '1x'"),
])
def test_ring_command_refuses_bad_input(words, message, capsys):
    from threshager import cli

    assert cli.main(["ring", "clkinvkapwr_2", *words]) == 1
    assert message in capsys.readouterr().err


def test_ring_command_refuses_an_unknown_cell(capsys):
    from threshager import cli

    with pytest.raises(SystemExit):
        cli.main(["ring", "nokit_inv_1"])
    assert "unknown cell 'nokit_inv_1'" in capsys.readouterr().err


@pytest.mark.xfail(strict=True, reason="listed in signoff/pending as thresh-ager:ring-latch-opensta: OpenSTA carries no "
                   "slew through a latch's D to Q arc, so with SLEEP_B tied high every D after the first sees 0 ps and "
                   "report_dcalc gives D to Q up to 27.2 ps shorter than the calculator")
def test_report_dcalc_of_the_latch_ring_agrees_with_the_calculator(tmp_path):
    item = ring.make(LATCH)
    library = ring.load_library(item)
    fresh = ring.calculate(item, library, ring.stress_of("running", "", "fresh"))
    found = ring.opensta(item, library, fresh, tmp_path, "test")
    assert len(found) == 2 * 2 * item.stages
    assert not sta.misses(found), max(item.error for item in found)


def test_every_calculator_arc_needs_its_annotated_delay():
    from dataclasses import replace as copied
    from types import SimpleNamespace

    arc = dcalc.ArcDelay("u2", CLKINV, "A", "Y", "rise", "fall", 0.02, 0.003, 0.05, 0.03)
    timing = SimpleNamespace(arcs=[arc])
    theirs = sta.StaArc("u2/A", "u2/Y", "rise", "fall", "combinational", "max", 0.049, 0.03, None, 0.0500999)
    found = ring.annotated_differences(timing, sta.StaReport("", arcs=[theirs]))
    assert len(found) == 1 and not sta.misses(found)
    past = copied(theirs, annotated=0.0501001)
    assert sta.misses(ring.annotated_differences(timing, sta.StaReport("", arcs=[past])))
    with pytest.raises(ring.RingError, match="annotated no delay"):
        ring.annotated_differences(timing, sta.StaReport("", arcs=[copied(theirs, annotated=None)]))
    other = copied(theirs, source_edge="fall", target_edge="rise")
    with pytest.raises(ring.RingError, match="only in report_dcalc"):
        ring.annotated_differences(timing, sta.StaReport("", arcs=[theirs, other]))
    with pytest.raises(ring.RingError, match="only in the calculator"):
        ring.annotated_differences(timing, sta.StaReport("", arcs=[]))


def test_given_shifts_must_name_every_instance_of_an_aged_timing():
    item = ring.make(CLKINV, 3)
    library = ring.load_library(item)
    chain = item.chain(item.enable.run_level)
    ports = ring.chain_ports(item, library, (0.02, 0.02))
    stress = ring.stress_of("running", "10y", "summed")
    found = ring.shifts(item, library, stress)
    with pytest.raises(dcalc.DcalcError, match="shifts were given for a fresh timing"):
        dcalc.time_design(chain, library, ports, item.wires(), dcalc.Stress(), shifts=found)
    fewer = {name: value for name, value in found.items() if name != "u3"}
    with pytest.raises(dcalc.DcalcError, match="shifts name instances"):
        dcalc.time_design(chain, library, ports, item.wires(), stress.stress, shifts=fewer)
    # given shifts equal to the duties' own time the chain as the duties would
    own = dcalc.time_design(chain, library, ports, item.wires(), stress.stress)
    given = dcalc.time_design(chain, library, ports, item.wires(), stress.stress, shifts=found)
    assert [arc.delay for arc in given.arcs] == [arc.delay for arc in own.arcs]


def test_a_wire_that_loads_a_stage_past_its_table_is_refused():
    # 0.3 pF on each node lies past the 0.141 pF end of the enable stage's inputiso0p_1 table
    item = ring.make(CLKINV, 3, 0.3)
    with pytest.raises(ring.RingError, match=r"ring_clkinvkapwr_2_3 is refused: a wire of 0.3 pF on each node loads a "
                                             r"stage past its table, u1/X .* load 0.30\d* pF lies past"):
        ring.calculate(item, ring.load_library(item), ring.stress_of("running", "", "fresh"))
