import json
from concurrent.futures import ThreadPoolExecutor

import pytest

from benchdeck import deck
from threshager.characterise import cellsetup, maxcap
from threshager.kit import cells, cellset, kit, modelheader, netlist
from threshager.shifts import cornernets
from threshager.spice import spice, transient
from threshager.spice.transient import CharacterisationError

INVERTER = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
FRESH = "tt_025C_1v80"


@pytest.mark.parametrize("cell, output", [(INVERTER, "y"), ("sky130_fd_sc_hd__lpflow_clkbufkapwr_8", "x")])
def test_max_capacitance_by_a_second_simulation(tmp_path, cell, output):
    # the slower output edge at the written load takes the header's default_max_transition
    # of 1.5 ns from 20% to 80% (slew_derate_from_library is 1); the buffer's load came from the doubled sweep
    data = json.loads(cellsetup.cell_data_path(FRESH, cell).read_text())
    load = data["outputs"][0]["max_capacitance"]
    # a 1.5 ns slew is a 2.5 ns linear ramp, rising at 0.1 ns and falling at 15.1 ns
    measures = [f"meas tran fall TRIG v({output}) VAL=1.44 FALL=1 TARG v({output}) VAL=0.36 FALL=1",
                f"meas tran rise TRIG v({output}) VAL=0.36 RISE=1 TARG v({output}) VAL=1.44 RISE=1"]
    text = deck(f"output transitions of {cell} at max_capacitance", cell,
                cornernets.corner_netlist_path(FRESH, cell), {"A": "PWL(0 0 0.1n 0 2.6n 1.8 15.1n 1.8 17.6n 0)"},
                f"{load}p", "tran 1p 30n 0 1p", measures)
    values = spice.run_job(spice.Job("maxcap", text, {"bench": ["fall", "rise"]}), tmp_path).points["bench"].values
    slowest = max(values["fall"], values["rise"]) * 1e9
    assert slowest == pytest.approx(1.5, rel=0.01)


@pytest.mark.parametrize("found, converged", [(1.50749, True), (1.50751, False), (1.49251, True), (1.49249, False)])
def test_convergence_just_past_half_a_percent(found, converged):
    assert maxcap.converged(found, 1.5) is converged


@pytest.mark.parametrize("worst, inside", [(1.50749, True), (1.50751, False), (1.0, True)])
def test_other_edges_just_past_half_a_percent(worst, inside):
    assert maxcap.within_target(worst, 1.5) is inside


def test_crossing_between_points():
    points = [(0.1, 0.4), (0.2, 0.8), (0.4, 1.6)]
    assert maxcap.crossing(points, 1.5) == pytest.approx(0.375)
    assert maxcap.crossing(list(reversed(points)), 1.5) == pytest.approx(0.375)
    assert maxcap.crossing(points, 1.7) is None


def test_crossing_on_points_that_are_not_collinear():
    # slopes 2, 5 and 1 ns/pF: the target falls in the second interval only
    points = [(0.0, 0.2), (0.1, 0.4), (0.2, 0.9), (0.4, 1.1)]
    assert maxcap.crossing(points, 0.5) == pytest.approx(0.12)
    assert maxcap.crossing(points, 1.0) == pytest.approx(0.3)
    assert maxcap.crossing(points, 0.3) == pytest.approx(0.05)


@pytest.mark.parametrize("crossings, expected", [
    ([(0.42, "rise"), (0.39, "fall")], (0.39, "fall")),
    ([(0.39, "fall"), (0.42, "rise")], (0.39, "fall")),
])
def test_smallest_max_capacitance_in_both_orders(crossings, expected):
    assert maxcap.smallest(crossings) == expected


def test_smallest_of_nothing_stops():
    with pytest.raises(CharacterisationError):
        maxcap.smallest([])


@pytest.fixture(scope="module")
def setup(tmp_path_factory):
    found = kit.find()
    path = cellset.extracted_path(INVERTER)
    body = netlist.read(path, INVERTER)
    with ThreadPoolExecutor(1) as pool:
        yield transient.Setup(found, kit.read_header(found.liberty()), body, path, cells.describe(body), FRESH,
                              tmp_path_factory.mktemp("runs"), pool, modelheader.header(found))


def fake_runs(transition_of):
    """A stand-in for the simulator whose 20% to 80% time follows transition_of(load, run)."""
    calls = []

    def simulate(setup, stimuli, stage):
        calls.append(stage)
        found = {}
        for stimulus in stimuli:
            seconds = transition_of(stimulus.load, len(calls)) * 0.6 * 1e-9
            found[stimulus.tag()] = {"t1": seconds, "t2": seconds, "half": stimulus.half}
        return found
    return simulate


def test_edge_that_never_reaches_the_target_stops(setup, monkeypatch):
    monkeypatch.setattr(maxcap, "simulate", fake_runs(lambda load, run: 0.5))
    with pytest.raises(CharacterisationError, match="does not reach 1.5 ns"):
        maxcap.max_capacitance(setup)


def test_search_that_does_not_converge_stops(setup, monkeypatch):
    # the sweep brackets 1.5 ns at 0.15 pF, then every run there and after misses by far
    monkeypatch.setattr(maxcap, "simulate", fake_runs(lambda load, run: 10.0 * load if run == 1 else 0.1))
    with pytest.raises(CharacterisationError, match="did not converge in 4 runs"):
        maxcap.max_capacitance(setup)


@pytest.mark.parametrize("values", [{}, {"t2": 1e-9}])
def test_absent_crossing_is_a_clear_error(setup, values):
    with pytest.raises(CharacterisationError, match="did not cross both slew thresholds on edge 1"):
        transient.transition(setup, values, 1)


def linear_driver(monkeypatch, ns_per_pf):
    """A made-up cell whose output transition grows linearly with its load, simulated by arithmetic."""
    def simulate(setup, stimuli, stage):
        seconds = setup.header.time_unit_s * setup.header.slew_derate
        return {s.tag(): {"t1": ns_per_pf * s.load * seconds, "t2": ns_per_pf * s.load * seconds} for s in stimuli}

    monkeypatch.setattr(maxcap, "simulate", simulate)
    body = netlist.read(cellset.extracted_path(INVERTER), INVERTER)
    found = kit.find()
    return transient.Setup(found, kit.read_header(found.liberty()), body, None, cells.describe(body), FRESH, None,
                           None, None)


def test_strong_driver_gets_its_last_load_doubled(monkeypatch):
    # 0.4 ns/pF reaches 1.5 ns at 3.75 pF, past 1.6 pF and 3.2 pF, within 6.4 pF
    load, _ = maxcap.max_capacitance(linear_driver(monkeypatch, 0.4))

    assert load == pytest.approx(3.75, rel=0.005)


def test_driver_past_the_last_doubling_fails(monkeypatch):
    # 1.5 ns at 12.9 pF lies just past 1.6 pF doubled three times
    with pytest.raises(CharacterisationError, match="within 12.8 pF"):
        maxcap.max_capacitance(linear_driver(monkeypatch, 1.5 / 12.9))


def test_driver_at_the_last_doubling_passes(monkeypatch):
    load, _ = maxcap.max_capacitance(linear_driver(monkeypatch, 1.5 / 12.7))

    assert load == pytest.approx(12.7, rel=0.005)


# rise and fall edges of their own

def edge_driver(monkeypatch, rise, fall):
    """A made-up inverter whose rise and fall transitions (ns) follow their own functions of the load (pF).

    Every window asked for is kept by stage, so a test can see which edge it was sized from.
    """
    windows: dict[str, list[float]] = {}

    def simulate(setup, stimuli, stage):
        seconds = setup.header.time_unit_s * setup.header.slew_derate
        windows.setdefault(stage, []).extend(s.half for s in stimuli)
        return {s.tag(): {f"t{edge}": (rise if output_rises else fall)(s.load) * seconds
                          for edge, output_rises in s.output_edges()} for s in stimuli}

    setup = linear_driver(monkeypatch, 1.0)
    monkeypatch.setattr(maxcap, "simulate", simulate)
    return setup, windows


def straight(ns_per_pf):
    return lambda load: ns_per_pf * load


def bent(at_1p2, at_1p6):
    """0.5 ns at 0.8 pF, then steeply to at_1p2 and on to at_1p6: the sweep's chord crosses 1.5 ns late."""
    points = [(0.0, 0.0), (0.8, 0.5), (1.2, at_1p2), (1.6, at_1p6)]

    def transition(load):
        for (load0, slew0), (load1, slew1) in zip(points, points[1:]):
            if load <= load1:
                return slew0 + (load - load0) * (slew1 - slew0) / (load1 - load0)
        (load0, slew0), (load1, slew1) = points[-2:]
        return slew1 + (load - load1) * (slew1 - slew0) / (load1 - load0)
    return transition


@pytest.mark.parametrize("slower", ["rise", "fall"])
def test_slower_edge_sets_the_load_in_either_order(monkeypatch, slower):
    # The slower edge (1 ns/pF) reaches 1.5 ns at 1.5 pF, inside the sweep. The faster one (0.4 ns/pF)
    # gets there only at 3.75 pF, so the sweep is doubled until it does. The inverter's output falls
    # on the first input edge, so the slower edge is the second edge in one order and the first in the other.
    edges = {"rise": straight(0.4), "fall": straight(0.4), slower: straight(1.0)}
    setup, windows = edge_driver(monkeypatch, edges["rise"], edges["fall"])

    load, estimates = maxcap.max_capacitance(setup)

    assert load == pytest.approx(1.5, rel=1e-6)
    assert "maxcap_double1" in windows
    # every window of the last check fits the slower edge at that load
    needed = transient.window_for(setup, maxcap.SLEW, 1.5)
    assert windows["maxcap_all"] and min(windows["maxcap_all"]) >= needed - 1e-9
    edge = 1 if slower == "fall" else 2
    assert estimates[("A", "Y", (), edge)].transition(1.5) == pytest.approx(1.5, rel=1e-6)
    assert estimates[("A", "Y", (), 3 - edge)].transition(1.5) == pytest.approx(0.6, rel=1e-6)


@pytest.mark.parametrize("bending", ["rise", "fall"])
@pytest.mark.parametrize("at_1p2, at_1p6, reached", [(1.49, 1.52, 1.5125), (1.4845, 1.5145, 1.507)])
def test_other_edge_past_the_target_at_the_found_load(monkeypatch, bending, at_1p2, at_1p6, reached):
    # The straight edge crosses 1.5 ns at 1.5 pF. The bent one crosses first (near 1.33 pF), but the
    # sweep's chord puts it at 1.58 pF, so the straight edge sets the load and the final check must
    # find the bent edge at 1.5 pF: 1.5125 ns is past 1.5 ns plus 0.5%, 1.507 ns is inside it.
    edges = {"rise": straight(1.0), "fall": straight(1.0), bending: bent(at_1p2, at_1p6)}
    setup, _ = edge_driver(monkeypatch, edges["rise"], edges["fall"])
    assert edges[bending](1.5) == pytest.approx(reached)

    if reached > 1.5 * 1.005:
        with pytest.raises(CharacterisationError, match=r"at 1\.5\d* pF an edge reaches 1\.512"):
            maxcap.max_capacitance(setup)
    else:
        load, _ = maxcap.max_capacitance(setup)
        assert load == pytest.approx(1.5, rel=1e-6)
