import pytest

import setups
from threshager.characterise import celldata, cellsetup, delay, maxcap
from threshager.spice import transient
from threshager.spice.transient import CharacterisationError, Stimulus

INVERTER = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
ISOLATION = "sky130_fd_sc_hd__lpflow_inputiso0p_1"


@pytest.mark.parametrize("delays, expected", [
    ({("first",): 0.10, ("second",): 0.12}, ("second",)),
    ({("second",): 0.12, ("first",): 0.10}, ("second",)),
    ({("first",): 0.12, ("second",): 0.10}, ("first",)),
])
def test_slowest_side_state_in_both_orders(delays, expected):
    assert delay.worst_state(delays) == expected


def test_slowest_side_state_refuses_bad_input():
    with pytest.raises(CharacterisationError):
        delay.worst_state({})
    with pytest.raises(CharacterisationError):
        delay.worst_state({("a",): float("nan")})


@pytest.fixture(scope="module")
def setup(tmp_path_factory):
    yield from setups.extracted(INVERTER, tmp_path_factory.mktemp("runs"))


CROSSED = {"d1": 1e-10, "t1": 1e-10, "d2": 1e-10, "t2": 1e-10}


def test_window_grows_once(setup, monkeypatch):
    stimulus = Stimulus("A", "Y", (), 0.1, 0.01, 1.0, False)
    calls = []

    def fake(setup, stimuli, stage):
        calls.append([s.half for s in stimuli])
        settled = len(calls) > 1
        values = {"v0": 1.8, "v1": 0.0 if settled else 0.5, "v2": 1.8, **CROSSED}
        return {s.tag(): dict(values, half=s.half) for s in stimuli}

    monkeypatch.setattr(transient, "simulate_once", fake)
    transient.simulate(setup, [stimulus], "case")
    assert calls == [[1.0], [2.0]]


def test_window_that_stays_short_stops(setup, monkeypatch):
    stimulus = Stimulus("A", "Y", (), 0.1, 0.01, 1.0, False)

    def fake(setup, stimuli, stage):
        return {s.tag(): {"v0": 1.8, "v1": 0.5, "v2": 1.8, "half": s.half, **CROSSED} for s in stimuli}

    monkeypatch.setattr(transient, "simulate_once", fake)
    with pytest.raises(CharacterisationError, match="not settled"):
        transient.simulate(setup, [stimulus], "case")


def test_settling_just_past_the_margin(setup):
    stimulus = Stimulus("A", "Y", (), 0.1, 0.01, 1.0, False)
    # the output falls first and must lie within 2% of each rail at the window ends
    assert transient.settled(setup, stimulus, {"v1": 0.0359, "v2": 1.7641, **CROSSED})
    assert not transient.settled(setup, stimulus, {"v1": 0.0361, "v2": 1.8, **CROSSED})
    assert not transient.settled(setup, stimulus, {"v1": 0.0, "v2": 1.7639, **CROSSED})


@pytest.mark.parametrize("missing", sorted(CROSSED))
def test_missed_crossing_counts_as_unsettled(setup, missing):
    stimulus = Stimulus("A", "Y", (), 0.1, 0.01, 1.0, False)
    values = {"v1": 0.0, "v2": 1.8, **CROSSED}
    del values[missing]
    assert not transient.settled(setup, stimulus, values)


def test_window_too_short_to_cross_grows_in_ngspice(setup):
    # 20 ps after a 10 ps edge is too short for 0.2 pF; the window is grown once and still short
    stimulus = Stimulus("A", "Y", (), 0.01, 0.2, 0.04, False)
    with pytest.raises(CharacterisationError, match="not settled"):
        transient.simulate(setup, [stimulus], "short")


@pytest.fixture(scope="module")
def estimates(setup):
    return maxcap.max_capacitance(setup)[1]


def test_slow_edge_into_a_heavy_load_fits_its_window(setup, estimates):
    # a 1.5 ns edge into 0.15 pF reaches 80% after more than 3 ns; the product's own
    # estimate must size a window that holds both edges without growing it
    estimate = transient.larger_estimate(estimates[("A", "Y", (), 1)], estimates[("A", "Y", (), 2)])
    half = transient.window(setup, 1.5, 0.15, estimate)
    stimulus = Stimulus("A", "Y", (), 1.5, 0.15, half, False)
    grown = len(setup.grown_windows)
    values = transient.simulate(setup, [stimulus], "slow")[stimulus.tag()]
    assert len(setup.grown_windows) == grown
    assert values["half"] == half > 3.0
    assert values["t1"] > 0 and values["t2"] > 0


@pytest.mark.parametrize("first, second", [((0.1, 3.0), (0.2, 2.0)), ((0.2, 2.0), (0.1, 3.0))])
def test_window_estimate_takes_the_slower_of_both_edges(first, second):
    found = transient.larger_estimate(transient.Estimate(*first), transient.Estimate(*second))
    assert (found.intercept, found.slope) == (0.2, 3.0)


@pytest.mark.parametrize("worst, expected", [
    ({"cell_rise": 0.4, "cell_fall": 1.2, "rise_transition": 0.1, "fall_transition": 0.3}, 1.2),
    ({"cell_rise": 1.2, "cell_fall": 0.4, "rise_transition": 0.3, "fall_transition": 0.1}, 1.2),
])
def test_worst_share_in_both_orders(worst, expected):
    data = celldata.CellData.from_json(cellsetup.cell_data_path("tt_025C_1v80", INVERTER).read_text())
    data.between_points_worst = worst
    assert celldata.worst_share(data) == expected
    data.between_points_worst = {}
    with pytest.raises(celldata.CellDataError):
        celldata.worst_share(data)
