import json
from concurrent.futures import ThreadPoolExecutor

import pytest

from threshager import build, cells, characterise, kit, netlist
from threshager.characterise import Stimulus

INVERTER = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
ISOLATION = "sky130_fd_sc_hd__lpflow_inputiso0p_1"


@pytest.mark.parametrize("model, reference, inside", [
    (105.0 - 1e-6, 100.0, True),
    (105.0 + 1e-6, 100.0, False),
    (95.0 - 1e-6, 100.0, False),
    (0.022 - 1e-9, 0.020, True),
    (0.022 + 1e-9, 0.020, False),
    (0.018 - 1e-9, 0.020, False),
])
def test_bound_is_5_percent_or_2_ps(model, reference, inside):
    assert characterise.within_bound(model, reference) is inside


def test_half_bound_just_past_the_limit():
    # the refinement trigger is half of the bound: 2.5% or 1 ps
    assert characterise.within_bound(102.499, 100.0, 0.5)
    assert not characterise.within_bound(102.501, 100.0, 0.5)
    assert characterise.within_bound(0.0109, 0.010, 0.5)
    assert not characterise.within_bound(0.0111, 0.010, 0.5)


def grid_function(bend):
    """Tables that are linear in both axes but for a bump of `bend` ns at one slew midpoint."""
    def at(slew, load):
        value = 0.005 + 0.02 * slew + 0.3 * load
        if abs(slew - 0.3) < 1e-9 and abs(load - 0.01) < 1e-9:
            value += bend
        return {name: value for name in characterise.TABLES}
    return at


@pytest.mark.parametrize("bend, split", [(0.00099, False), (0.00101, True)])
def test_refinement_trigger_just_past_half_the_bound(bend, split):
    # at the midpoint the value is near 14 ps, so half the bound is the 1 ps floor
    slews = [0.1, 0.5, 1.0]
    loads = [0.001, 0.01, 0.1]
    at = grid_function(bend)
    slew_splits, load_splits, worst = characterise.refine_axes(slews, loads, at, at)
    assert (slew_splits == [0]) is split
    assert load_splits == []
    assert worst["cell_rise"] == pytest.approx(bend / 0.002, rel=1e-3)


def test_refinement_finds_a_bend_in_the_load_axis():
    def at(slew, load):
        value = 0.1 + (0.5 * load if load < 0.05 else 0.025 + 5.0 * (load - 0.05))
        return {name: value for name in characterise.TABLES}
    slew_splits, load_splits, _ = characterise.refine_axes([0.1, 1.0], [0.01, 0.1, 0.2], at, at)
    assert slew_splits == [] and load_splits == [0]


@pytest.mark.parametrize("delays, expected", [
    ({("first",): 0.10, ("second",): 0.12}, ("second",)),
    ({("second",): 0.12, ("first",): 0.10}, ("second",)),
    ({("first",): 0.12, ("second",): 0.10}, ("first",)),
])
def test_slowest_side_state_in_both_orders(delays, expected):
    assert characterise.worst_state(delays) == expected


def test_slowest_side_state_refuses_bad_input():
    with pytest.raises(characterise.CharacterisationError):
        characterise.worst_state({})
    with pytest.raises(characterise.CharacterisationError):
        characterise.worst_state({("a",): float("nan")})


def test_log_axis():
    axis = characterise.log_axis(0.01, 1.5, 7)
    assert axis[0] == 0.01 and axis[-1] == 1.5 and len(axis) == 7
    # equal ratios: 150 ** (1/6) = 2.3052
    assert axis[1] / axis[0] == pytest.approx(2.3052, rel=1e-4)
    with pytest.raises(ValueError):
        characterise.log_axis(1.5, 0.01, 7)


def test_crossing_between_points():
    points = [(0.1, 0.4), (0.2, 0.8), (0.4, 1.6)]
    assert characterise._crossing(points, 1.5) == pytest.approx(0.375)
    assert characterise._crossing(list(reversed(points)), 1.5) == pytest.approx(0.375)
    assert characterise._crossing(points, 1.7) is None


@pytest.fixture(scope="module")
def context(tmp_path_factory):
    build.extract([INVERTER])
    found = kit.find()
    header = kit.read_header(found.liberty())
    path = build.extracted_path(INVERTER)
    body = netlist.read(path, INVERTER)
    pool = ThreadPoolExecutor(1)
    yield characterise.Context(found, header, body, path, cells.describe(body), "tt_025C_1v80",
                               tmp_path_factory.mktemp("runs"), pool)
    pool.shutdown()


CROSSED = {"d1": 1e-10, "t1": 1e-10, "d2": 1e-10, "t2": 1e-10}


def test_window_grows_once(context, monkeypatch):
    stim = Stimulus("A", "Y", (), 0.1, 0.01, 1.0, False)
    calls = []

    def fake(ctx, stimuli, tag):
        calls.append([s.half for s in stimuli])
        settled = len(calls) > 1
        values = {"v0": 1.8, "v1": 0.0 if settled else 0.5, "v2": 1.8, **CROSSED}
        return {s.tag(): dict(values, half=s.half) for s in stimuli}

    monkeypatch.setattr(characterise, "_simulate_once", fake)
    characterise.simulate(context, [stim], "case")
    assert calls == [[1.0], [2.0]]


def test_window_that_stays_short_stops(context, monkeypatch):
    stim = Stimulus("A", "Y", (), 0.1, 0.01, 1.0, False)

    def fake(ctx, stimuli, tag):
        return {s.tag(): {"v0": 1.8, "v1": 0.5, "v2": 1.8, "half": s.half, **CROSSED} for s in stimuli}

    monkeypatch.setattr(characterise, "_simulate_once", fake)
    with pytest.raises(characterise.CharacterisationError, match="not settled"):
        characterise.simulate(context, [stim], "case")


def test_settling_just_past_the_margin(context):
    stim = Stimulus("A", "Y", (), 0.1, 0.01, 1.0, False)
    # the output falls first and must lie within 2% of each rail at the window ends
    assert characterise._settled(context, stim, {"v1": 0.0359, "v2": 1.7641, **CROSSED})
    assert not characterise._settled(context, stim, {"v1": 0.0361, "v2": 1.8, **CROSSED})
    assert not characterise._settled(context, stim, {"v1": 0.0, "v2": 1.7639, **CROSSED})


@pytest.mark.parametrize("missing", sorted(CROSSED))
def test_missed_crossing_counts_as_unsettled(context, missing):
    stim = Stimulus("A", "Y", (), 0.1, 0.01, 1.0, False)
    values = {"v1": 0.0, "v2": 1.8, **CROSSED}
    del values[missing]
    assert not characterise._settled(context, stim, values)


def test_window_too_short_to_cross_grows_in_ngspice(context):
    # 20 ps after a 10 ps edge is too short for 0.2 pF; the window is grown once and still short
    stim = Stimulus("A", "Y", (), 0.01, 0.2, 0.04, False)
    with pytest.raises(characterise.CharacterisationError, match="not settled"):
        characterise.simulate(context, [stim], "short")


def test_slow_edge_into_a_heavy_load_fits_its_window(context):
    # a 1.5 ns edge into 0.15 pF reaches 80% after more than 3 ns
    estimate = characterise.Estimate(0.1, 3.5)
    half = characterise._window(context, 1.5, 0.15, estimate)
    stim = Stimulus("A", "Y", (), 1.5, 0.15, half, False)
    values = characterise.simulate(context, [stim], "slow")[stim.tag()]
    assert values["half"] == half
    assert values["t1"] > 0 and values["t2"] > 0


def test_max_capacitance_by_a_second_simulation(context):
    # the written max_capacitance gives the slowest edge 1.5 ns at the slowest input slew
    data = json.loads(build.cell_data_path("tt_025C_1v80", INVERTER).read_text())
    load = data["outputs"][0]["max_capacitance"]
    stimuli = [Stimulus("A", "Y", (), 1.5, share * load, 3.0 + 10.0 * share * load * 4, False)
               for share in (0.5, 1.0)]
    results = characterise.simulate(context, stimuli, "maxcap_check")
    worst = [max(results[s.tag()]["t1"], results[s.tag()]["t2"]) * 1e9 for s in stimuli]
    assert worst[1] == pytest.approx(1.5, rel=0.01)
    assert worst[0] < 0.9


@pytest.mark.parametrize("crossings, expected", [
    ([(0.42, "rise"), (0.39, "fall")], (0.39, "fall")),
    ([(0.39, "fall"), (0.42, "rise")], (0.39, "fall")),
])
def test_smallest_max_capacitance_in_both_orders(crossings, expected):
    assert characterise.smallest(crossings) == expected


def test_smallest_of_nothing_stops():
    with pytest.raises(characterise.CharacterisationError):
        characterise.smallest([])


@pytest.mark.parametrize("first, second", [((0.1, 3.0), (0.2, 2.0)), ((0.2, 2.0), (0.1, 3.0))])
def test_window_estimate_takes_the_slower_of_both_edges(first, second):
    found = characterise.larger_estimate(characterise.Estimate(*first), characterise.Estimate(*second))
    assert (found.intercept, found.slope) == (0.2, 3.0)


@pytest.mark.parametrize("worst, expected", [
    ({"cell_rise": 0.4, "cell_fall": 1.2, "rise_transition": 0.1, "fall_transition": 0.3}, 1.2),
    ({"cell_rise": 1.2, "cell_fall": 0.4, "rise_transition": 0.3, "fall_transition": 0.1}, 1.2),
])
def test_worst_share_in_both_orders(worst, expected):
    data = characterise.CellData.from_json(build.cell_data_path("tt_025C_1v80", INVERTER).read_text())
    data.between_points_worst = worst
    assert characterise.worst_share(data) == expected
    data.between_points_worst = {}
    with pytest.raises(characterise.CharacterisationError):
        characterise.worst_share(data)
