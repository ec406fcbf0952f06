import json
import math

import pytest

from madeup import (FALL_TABLE, FULL_LOADS, FULL_SLEWS, LEVELS, LOADS, SLEWS, TABLE, bent_model, bilinear_by_hand,
                    curved_transition, hand_bilinear, made_up_model, scaled)
from threshager.kit import cellset, netlist, paths
from threshager.model import agingmodel
from threshager.model.agingmodel import ModelError

GROUP_COUNTS = {
    "sky130_fd_sc_hd__lpflow_clkinvkapwr_2": 2,
    "sky130_fd_sc_hd__lpflow_clkbufkapwr_8": 4,
    "sky130_fd_sc_hd__lpflow_inputiso0p_1": 8,
    "sky130_fd_sc_hd__lpflow_inputiso1n_1": 8,
    "sky130_fd_sc_hd__lpflow_isobufsrc_4": 6,
    "sky130_fd_sc_hd__lpflow_inputisolatch_1": 16,
}


# device groups

@pytest.mark.parametrize("cell, count", sorted(GROUP_COUNTS.items()))
def test_group_counts_match_the_architecture(cell, count):
    cellset.extract([cell])
    assert len(netlist.device_groups(netlist.read(cellset.extracted_path(cell), cell))) == count


def test_group_shift_is_the_mean_of_its_devices():
    model = made_up_model()
    assert model.group_shifts({"X1": 30.0, "X2": 50.0, "X0": -10.0}) == {"p": 40.0, "n": -10.0}
    with pytest.raises(ModelError, match="missing"):
        model.group_shifts({"X1": 30.0, "X0": -10.0})


# the range of shifts

@pytest.mark.parametrize("shift", [-80.001, 120.001, math.nan, math.inf])
def test_a_shift_past_the_level_range_is_refused(shift):
    with pytest.raises(ModelError, match="does not extrapolate"):
        agingmodel.check_shift("p", shift)
    model = made_up_model()
    with pytest.raises(ModelError, match="does not extrapolate"):
        model.group_shifts({"X1": shift, "X2": shift, "X0": 0.0})


@pytest.mark.parametrize("shift", [-80.0, 120.0])
def test_the_ends_of_the_level_range_are_taken(shift):
    model = made_up_model()
    arc = model.arcs[0]
    shifts = model.group_shifts({"X1": shift, "X2": shift, "X0": 0.0})
    delay, _ = model.value(arc, "rise", 0.2, 2.0, shifts)
    # at a level the change is that level's table: 5.0 * shift / 40 ps
    assert delay == pytest.approx(1.0 + 5.0 * shift / 40.0 / 1000.0)


# dropping

@pytest.mark.parametrize("delay_ps, slew_pct, dropped", [
    (0.0499, 0.0, True), (0.05, 0.0, False), (0.0501, 0.0, False), (-0.0501, 0.0, False),
    (0.0, 0.0999, True), (0.0, 0.1, False), (0.0, 0.1001, False), (0.0, -0.1001, False),
])
def test_drop_threshold_at_and_just_past_its_value(delay_ps, slew_pct, dropped):
    assert agingmodel.negligible([0.001, delay_ps, -0.002], [0.0, slew_pct]) is dropped


# between levels

def test_levels_of_a_straight_line_are_reproduced():
    values = [2.0 * level for level in LEVELS]
    for shift in (-60.0, 10.0, 100.0, 117.0):
        assert agingmodel.single_change(LEVELS, values, shift) == pytest.approx(2.0 * shift)


def test_monotone_cubic_in_the_last_interval_by_hand():
    values = [-8.0, -3.0, 2.0, 5.0, 9.0]
    # levels -80 -40 0 40 80 120 with values -8 -3 0 2 5 9; every interval is 40 mV wide
    # secants 0.125 0.075 0.05 0.075 0.1; at 80 mV the slope is the harmonic mean of 0.075 and 0.1
    # and at 120 mV the end slope is (3 * 0.1 - 0.075) / 2 = 0.1125
    slope_80 = 2.0 / (1 / 0.075 + 1 / 0.1)
    slope_120 = 0.1125
    # at 100 mV, t = 0.5: 0.5 * 5 + 0.125 * 40 * slope_80 + 0.5 * 9 - 0.125 * 40 * slope_120
    hand = 0.5 * 5.0 + 0.125 * 40.0 * slope_80 + 0.5 * 9.0 - 0.125 * 40.0 * slope_120
    assert agingmodel.single_change(LEVELS, values, 100.0) == pytest.approx(hand, rel=1e-12)
    assert agingmodel.single_change(LEVELS, values, 120.0) == pytest.approx(9.0)


def test_a_flat_stretch_stays_flat():
    values = [-2.0, -1.0, 0.0, 0.0, 5.0]
    for shift in (10.0, 20.0, 39.0):
        assert agingmodel.single_change(LEVELS, values, shift) == pytest.approx(0.0, abs=1e-12)
    found = [agingmodel.single_change(LEVELS, values, shift) for shift in range(-80, 121, 5)]
    assert all(b >= a - 1e-12 for a, b in zip(found, found[1:]))


def test_levels_must_rise_and_be_complete():
    with pytest.raises(ModelError, match="do not rise"):
        agingmodel.monotone([0.0, 1.0, 1.0], [0.0, 1.0, 2.0], 0.5)
    with pytest.raises(ModelError, match="values for"):
        agingmodel.monotone([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)


# a pair of groups

def test_pair_interaction_by_hand():
    # c(s1 + s2) = 1e-4 * (3 - (s1 + s2) / 160), a straight line the cubic reproduces
    values = [1e-4 * (3 - 2 * level / 160) * level * level for level in LEVELS]
    # at 30 and 70 mV: c(100) = 1e-4 * 2.375, times 30 * 70
    assert agingmodel.pair_change(LEVELS, values, 30.0, 70.0) == pytest.approx(2.375e-4 * 2100)
    assert agingmodel.pair_change(LEVELS, values, -50.0, 60.0) == pytest.approx(1e-4 * (3 - 10 / 160) * -3000)


# every group at once (R15-1)

def every_group_model():
    """The made-up model with a third group and, beside the single term of p, an every-group term of its own
    tables, linear in the mean shift."""
    model = made_up_model()
    model.groups.append(agingmodel.Group("q", "nmos", ["X3"]))
    arc = model.arcs[0]
    every = ["p", "n", "q"]
    arc.terms["rise"].append(agingmodel.Term(every, [scaled(level / 20.0, FALL_TABLE) for level in LEVELS],
                                             [scaled(level / 200.0, FALL_TABLE) for level in LEVELS]))
    arc.terms["fall"].append(agingmodel.Term(every, [scaled(-level / 80.0) for level in LEVELS],
                                             [scaled(-level / 800.0) for level in LEVELS]))
    return model


@pytest.mark.parametrize("slew, load", [(0.13, 1.7), (0.8, 6.5), (0.7, 2.0)])
def test_every_group_term_by_hand_at_the_mean_shift(slew, load):
    arc = every_group_model().arcs[0]
    # p alone at 30 mV gives 30/40 of TABLE; the groups' mean, (30 + 60 + 120) / 3 = 70 mV, gives 70/20 of
    # FALL_TABLE on the rise edge and -70/80 of TABLE on the fall edge
    shifts = {"p": 30.0, "n": 60.0, "q": 120.0}
    rise = 0.75 * hand_bilinear(slew, load) + 3.5 * bilinear_by_hand(SLEWS, LOADS, FALL_TABLE, slew, load)
    fall = 0.75 * bilinear_by_hand(SLEWS, LOADS, FALL_TABLE, slew, load) - 0.875 * hand_bilinear(slew, load)
    for edge, expected in (("rise", rise), ("fall", fall)):
        delay_ps, share = arc.change(edge, slew, load, shifts, LEVELS)
        assert delay_ps == pytest.approx(expected)
        assert share == pytest.approx(expected / 1000.0)
    assert agingmodel.every_change(LEVELS, [level / 20.0 for level in LEVELS], ["p", "n", "q"], shifts) == \
        pytest.approx(3.5)


@pytest.mark.parametrize("order", [0, 1])
def test_kept_bases_serve_a_group_and_the_every_group_term_at_one_shift(order):
    # p at the groups' mean shift: one basis serves its curve and the every-group term's, each with its own values
    arc = every_group_model().arcs[0]
    sets = [{"p": 50.0, "n": 20.0, "q": 80.0}, {"p": -20.0, "n": -60.0, "q": 20.0}]
    if order:
        sets.reverse()
    for shifts in sets:
        bases: dict = {}
        for slew in SLEWS:
            for load in LOADS:
                for edge in ("rise", "fall"):
                    alone = arc.change(edge, slew, load, shifts, LEVELS)
                    assert arc.change(edge, slew, load, shifts, LEVELS, bases=bases) == alone
        assert len(bases) == 1


def test_an_every_group_term_is_read_back_and_must_hold_every_group_in_order():
    model = every_group_model()
    back = agingmodel.from_json(agingmodel.to_json(model), "made_up")
    assert back.arcs[0].terms["rise"][-1].groups == ["p", "n", "q"]
    for groups in (["p", "q", "n"], ["p", "n", "n"], ["p", "n", "q", "q"], ["p", "p"]):
        data = json.loads(agingmodel.to_json(model))
        data["arcs"][0]["terms"]["rise"][-1]["groups"] = groups
        with pytest.raises(ModelError, match="names neither"):
            agingmodel.from_json(json.dumps(data), "made_up")


# on the sub-grid

@pytest.mark.parametrize("slew, load", [(0.13, 1.7), (0.35, 3.1), (0.8, 6.5), (0.2, 5.0), (0.7, 2.0)])
def test_change_off_the_sub_grid_in_both_axes_and_the_last_interval(slew, load):
    model = made_up_model()
    arc = model.arcs[0]
    # at a level the cubic returns the level itself, so the change is the table, bilinear by hand
    delay_ps, share = arc.change("rise", slew, load, {"p": 40.0}, LEVELS)
    assert delay_ps == pytest.approx(hand_bilinear(slew, load))
    assert share == pytest.approx(hand_bilinear(slew, load) / 1000.0)


@pytest.mark.parametrize("slew, load", [(0.13, 1.7), (0.8, 6.5)])
def test_the_fall_edge_reads_its_own_terms(slew, load):
    # R10-2: the fall terms are FALL_TABLE, so a change that read the rise terms would give TABLE's values
    arc = made_up_model().arcs[0]
    delay_ps, share = arc.change("fall", slew, load, {"p": 40.0}, LEVELS)
    assert delay_ps == pytest.approx(bilinear_by_hand(SLEWS, LOADS, FALL_TABLE, slew, load))
    assert share == pytest.approx(bilinear_by_hand(SLEWS, LOADS, FALL_TABLE, slew, load) / 1000.0)
    assert abs(delay_ps - hand_bilinear(slew, load)) > 0.5


def test_axes_of_the_sub_grid_are_not_swapped():
    arc = made_up_model().arcs[0]
    assert arc.change("rise", 0.2, 8.0, {"p": 40.0}, LEVELS)[0] == pytest.approx(17.0)
    assert arc.change("rise", 1.0, 2.0, {"p": 40.0}, LEVELS)[0] == pytest.approx(12.0)
    assert arc.change("fall", 0.2, 8.0, {"p": 40.0}, LEVELS)[0] == pytest.approx(20.0)
    assert arc.change("fall", 1.0, 2.0, {"p": 40.0}, LEVELS)[0] == pytest.approx(15.0)


@pytest.mark.parametrize("edge", ["fall", "rise"])
def test_the_bend_of_each_edge_by_hand(edge):
    # off the sub-grid in both axes: the straight change plus the change over the fresh transition, times the
    # full grid's departure from the sub-grid's transition there, each edge with its own transition
    arc = bent_model().arcs[0]
    slew, load = 0.3, 2.5
    table = FALL_TABLE if edge == "fall" else TABLE
    sub_transition = [[curved_transition(s, l, edge) for l in LOADS] for s in SLEWS]
    full_transition = [[curved_transition(s, l, edge) for l in FULL_LOADS] for s in FULL_SLEWS]
    miss = (bilinear_by_hand(FULL_SLEWS, FULL_LOADS, full_transition, slew, load)
            - bilinear_by_hand(SLEWS, LOADS, sub_transition, slew, load))
    ratio = [[table[i][j] / sub_transition[i][j] for j in range(4)] for i in range(4)]
    hand = bilinear_by_hand(SLEWS, LOADS, table, slew, load) + bilinear_by_hand(SLEWS, LOADS, ratio, slew, load) * miss
    assert abs(miss) > 1e-3
    assert arc.change(edge, slew, load, {"p": 40.0}, LEVELS)[0] == pytest.approx(hand, rel=1e-12)
    # the other edge's transition would bend the change by another amount
    other = "rise" if edge == "fall" else "fall"
    other_sub = [[curved_transition(s, l, other) for l in LOADS] for s in SLEWS]
    other_full = [[curved_transition(s, l, other) for l in FULL_LOADS] for s in FULL_SLEWS]
    other_miss = (bilinear_by_hand(FULL_SLEWS, FULL_LOADS, other_full, slew, load)
                  - bilinear_by_hand(SLEWS, LOADS, other_sub, slew, load))
    assert abs(other_miss - miss) > 1e-3


def test_a_point_outside_the_axes_is_refused():
    arc = made_up_model().arcs[0]
    for slew, load in ((1.01, 2.0), (0.2, 0.99)):
        with pytest.raises(ModelError, match="outside"):
            arc.change("rise", slew, load, {"p": 40.0}, LEVELS)


def test_the_change_of_a_zero_fresh_delay_is_kept():
    # a fresh delay of zero would lose a relative change; the change is added in ps
    model = made_up_model(fresh_delay=0.0)
    delay, transition = model.value(model.arcs[0], "rise", 0.1, 1.0, {"p": 40.0, "n": 0.0})
    assert delay == pytest.approx(1.0 / 1000.0)
    assert transition == pytest.approx(0.1 * (1 + 1.0 / 1000.0))


def test_aged_tables_on_the_full_grid():
    # at 80 mV each change is twice its table; the fall edge's fresh values are 2.0 and 0.2
    model = made_up_model()
    tables = model.aged_tables(model.arcs[0], {"p": 80.0, "n": 0.0})
    assert tables["cell_fall"][2][3] == pytest.approx(2.0 + 2 * 33.0 / 1000.0)
    assert tables["fall_transition"][1][0] == pytest.approx(0.2 * (1 + 2 * 3.0 / 1000.0))
    assert tables["cell_rise"][2][3] == pytest.approx(1.0 + 2 * 30.0 / 1000.0)
    assert tables["rise_transition"][1][0] == pytest.approx(0.1 * (1 + 2 * 2.0 / 1000.0))


# the file

def test_file_round_trip_with_four_digits():
    model = made_up_model()
    model.arcs[0].terms["rise"][0].delay_ps[0][0][0] = 12.3456
    model.arcs[0].terms["rise"][0].delay_ps[0][0][1] = 0.004
    model.arcs[0].terms["rise"][0].slew_pct[0][0][0] = 1.23456
    model.arcs[0].terms["rise"][0].slew_pct[0][0][1] = 0.0004
    text = agingmodel.to_json(model)
    assert next(iter(json.loads(text))) == "generated"
    back = agingmodel.from_json(text, "made_up")
    term = back.arcs[0].terms["rise"][0]
    assert term.delay_ps[0][0][:2] == [12.35, 0.0]
    assert term.slew_pct[0][0][:2] == [1.235, 0.0]
    assert back.arcs[0].slews == SLEWS


def _broken(change):
    data = json.loads(agingmodel.to_json(made_up_model()))
    change(data)
    return json.dumps(data)


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("arcs"), "'arcs' is missing"),
    (lambda data: data.pop("levels_mv"), "'levels_mv' is missing"),
    (lambda data: data["arcs"][0]["terms"]["rise"][0].pop("delay_ps"), "'delay_ps' is missing"),
    (lambda data: data["arcs"][0]["fresh"].pop("cell_fall"), "'cell_fall' is missing"),
    (lambda data: data["arcs"][0]["terms"]["rise"][0]["delay_ps"][1][2].__setitem__(1, "fast"), "not a number"),
    (lambda data: data["arcs"][0]["terms"]["fall"][0]["slew_pct"].pop(), "expected 5 entries"),
    (lambda data: data["arcs"][0]["sub_loads"].__setitem__(1, 1.5), "not part of the arc's axes"),
    (lambda data: data["arcs"][0]["sub_loads"].pop(1), "smaller than 4 by 4"),
    (lambda data: data.pop("subgrid_checks"), "'subgrid_checks' is missing"),
    (lambda data: data.__setitem__("subgrid_checks", [{"round": 1, "points": 33, "worst_share": 2.0}]),
     "'added' is missing"),
    (lambda data: data.__setitem__("subgrid_checks", [{"round": 1, "points": 33, "worst_share": 2.0,
                                                       "added": [{"axis": "slew", "value": 0.2}]}]),
     "last round added points"),
    (lambda data: data["arcs"][0]["terms"]["rise"][0].__setitem__("groups", ["q"]), "names neither"),
    (lambda data: data.__setitem__("levels_mv", [-80, -40, 40, 80, 100]), "levels"),
    (lambda data: data.__setitem__("generated", "hand-made"), "generator"),
])
def test_a_missing_or_garbled_field_is_refused(change, message):
    with pytest.raises(ModelError, match=message):
        agingmodel.from_json(_broken(change), "made_up")


def test_a_model_of_another_cell_or_no_json_is_refused(tmp_path):
    with pytest.raises(ModelError, match="written for made_up, not sky130"):
        agingmodel.from_json(agingmodel.to_json(made_up_model()), "sky130_fd_sc_hd__lpflow_clkinvkapwr_2")
    with pytest.raises(ModelError, match="not JSON"):
        agingmodel.from_json("{\"generated\": ", "made_up")
    with pytest.raises(ModelError, match="not found"):
        agingmodel.read(tmp_path / "missing.json", "made_up")


def test_fresh_tables_of_another_build_are_refused():
    from threshager.characterise.celldata import ArcTables, CellData

    model = made_up_model()
    tables = {name: [row[:] for row in values] for name, values in model.arcs[0].fresh.items()}
    arc = ArcTables("A", "Y", "negative_unate", SLEWS, LOADS, tables, {}, {})
    data = CellData("made_up", "tt_025C_1v80", "", 1.0, SLEWS, LOADS, [], [], [], [arc], [], {}, 0, 0, 0.0)
    agingmodel.check_fresh(model, data, "made_up.json")
    # within the rounding of the fourth digit, then just past it
    tables["cell_rise"][1][1] = 1.0 * (1 + 4.9e-4)
    agingmodel.check_fresh(model, data, "made_up.json")
    tables["cell_rise"][1][1] = 1.0 * (1 + 5.1e-4)
    with pytest.raises(ModelError, match="run make models"):
        agingmodel.check_fresh(model, data, "made_up.json")


@pytest.mark.parametrize("slew, load", [(0.3, 3.0), (0.15, 1.5), (0.75, 6.0), (0.4, 2.0)])
def test_delay_change_takes_the_bend_of_the_fresh_transition(slew, load):
    model = made_up_model()
    arc = model.arcs[0]
    # the full grid has one more slew, 0.3 ns, between the sub-grid's 0.2 and 0.5 ns, where the transition bends
    full_slews = [0.1, 0.2, 0.3, 0.5, 1.0]
    transition = [[0.1 + 0.02 * i + 0.01 * j + 0.005 * i * j + (0.03 if i == 2 else 0.0) for j in range(4)]
                  for i in range(5)]
    arc.slews = full_slews
    for name in arc.fresh:
        arc.fresh[name].insert(2, list(arc.fresh[name][1]))
    arc.fresh["rise_transition"] = transition
    sub_transition = [transition[i] for i in (0, 1, 3, 4)]

    # bilinear change plus the full grid's miss of the sub-grid transition, times the bilinear change over transition
    change = TABLE
    ratio = [[c / t for c, t in zip(change_row, t_row)] for change_row, t_row in zip(change, sub_transition)]
    miss = (bilinear_by_hand(full_slews, LOADS, transition, slew, load)
            - bilinear_by_hand(SLEWS, LOADS, sub_transition, slew, load))
    hand = (bilinear_by_hand(SLEWS, LOADS, change, slew, load)
            + bilinear_by_hand(SLEWS, LOADS, ratio, slew, load) * miss)
    assert arc.change("rise", slew, load, {"p": 40.0}, LEVELS)[0] == pytest.approx(hand, rel=1e-12)
    assert arc.change("rise", slew, load, {"p": 40.0}, LEVELS, bend=False)[0] == pytest.approx(
        bilinear_by_hand(SLEWS, LOADS, change, slew, load), rel=1e-12)
    if slew == 0.3:
        assert miss > 0.02


@pytest.mark.parametrize("axis, expected", [
    ([0.1 * k for k in range(1, 12)], [0.1, 0.4, 0.8, 1.1]),
    ([1, 2, 3, 4, 5, 6, 7, 8], [1, 3, 6, 8]),
    ([1, 2, 3, 4], [1, 2, 3, 4]),
])
def test_sub_grid_keeps_the_ends_and_spreads_by_index(axis, expected):
    assert agingmodel.subgrid(axis) == pytest.approx(expected)


def test_an_axis_shorter_than_the_sub_grid_is_refused():
    with pytest.raises(ModelError, match="no sub-grid of 4"):
        agingmodel.subgrid([1.0, 2.0, 3.0])


def test_a_refined_sub_grid_is_read_with_terms_of_its_own_shape():
    # the bent model's sub-grid gains the full grid's 0.35 ns slew; its terms then hold 5 slews by 4 loads
    model = bent_model()
    arc = model.arcs[0]
    arc.sub_slews = [0.1, 0.2, 0.35, 0.5, 1.0]
    for edge in agingmodel.EDGES:
        for term in arc.terms[edge]:
            for grid in (term.delay_ps, term.slew_pct):
                for level in grid:
                    level.insert(2, [(a + b) / 2 for a, b in zip(level[1], level[2])])
    back = agingmodel.from_json(agingmodel.to_json(model), "made_up")
    assert back.arcs[0].sub_slews == [0.1, 0.2, 0.35, 0.5, 1.0]
    assert len(back.arcs[0].terms["rise"][0].delay_ps[0]) == 5
    data = json.loads(agingmodel.to_json(model))
    data["arcs"][0]["terms"]["rise"][0]["delay_ps"][0].pop()
    with pytest.raises(ModelError, match="expected 5 entries"):
        agingmodel.from_dict(data, "made_up", "model")


def test_a_sub_grid_short_of_the_axes_ends_is_refused():
    model = bent_model()
    model.arcs[0].sub_slews = [0.15, 0.2, 0.5, 1.0]
    with pytest.raises(ModelError, match="does not reach the ends"):
        agingmodel.from_json(agingmodel.to_json(model), "made_up")


def test_change_share_by_hand():
    # 10% of 20 ps plus 0.2 ps is 2.2 ps, and 19 ps misses 20 ps by 1 ps of it, either way round
    assert agingmodel.change_share(19.0, 20.0) == pytest.approx(1.0 / 2.2)
    assert agingmodel.change_share(21.0, 20.0) == pytest.approx(1.0 / 2.2)
    assert agingmodel.change_share(-1.0, 0.0) == pytest.approx(5.0)


# one basis a term for many points at the same shifts

BUFFER_MODEL = agingmodel.read(paths.project_root() / "models" / "sky130_fd_sc_hd__lpflow_clkbufkapwr_8.json",
                               "sky130_fd_sc_hd__lpflow_clkbufkapwr_8")


def test_a_basis_gives_the_curve_at_its_point():
    curve = agingmodel.Curve([-80.0, -40.0, 0.0, 40.0, 120.0], [-3.0, -1.0, 0.0, 2.0, 9.0])
    for x in (-80.0, -52.5, 0.0, 17.0, 119.0, 120.0):
        assert curve.at(curve.basis(x)) == curve(x)
    with pytest.raises(ModelError, match="does not extrapolate"):
        curve.basis(120.001)


@pytest.mark.parametrize("order", [0, 1])
def test_kept_bases_give_each_point_the_change_of_its_own_shifts(order):
    # a pair term's basis is keyed apart from a single term's at the same value, and each set of shifts has its own
    model = BUFFER_MODEL
    arc = model.arcs[0]
    assert any(len(term.groups) == 2 for term in arc.terms["rise"])
    names = [group.name for group in model.groups]
    sets = [{name: 10.0 * (k + 1) for k, name in enumerate(names)}, {name: -5.0 * (k + 1) for k, name in enumerate(names)}]
    if order:
        sets.reverse()
    for shifts in sets:
        bases: dict = {}
        for i in range(len(arc.slews)):
            for j in range(len(arc.loads)):
                for edge in ("rise", "fall"):
                    alone = arc.change(edge, arc.slews[i], arc.loads[j], shifts, model.levels_mv)
                    assert arc.change(edge, arc.slews[i], arc.loads[j], shifts, model.levels_mv, bases=bases) == alone
        assert {single for single, _ in bases} == {True, False}
