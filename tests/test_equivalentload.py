import pytest

from madeup import LOADS, SLEWS, TABLE, bilinear_by_hand, made_up_model
from threshager.model import equivalentload
from threshager.model.agingmodel import ModelError

ROW_LOADS = [1.0, 2.0, 4.0, 8.0]
ROW = [0.1, 0.2, 0.3, 0.5]


@pytest.mark.parametrize("load, target, expected", [
    (2.0, 0.25, 3.0),     # inside: halfway from 0.2 to 0.3 is halfway from 2 to 4
    (8.0, 0.6, 10.0),     # past the last load, on the last interval's slope
    (1.0, 0.05, 0.5),     # below the first load, on the first interval's slope
    (4.0, 0.3, 4.0),      # no change, the same load
])
def test_equivalent_load_by_hand(load, target, expected):
    assert equivalentload.equivalent_load(ROW_LOADS, ROW, load, target) == pytest.approx(expected)


@pytest.mark.parametrize("rise, found", [(0.0101, True), (0.0099, False)])
def test_a_row_that_hardly_follows_load_has_none_just_past_the_limit(rise, found):
    row = [0.1, 0.1 * (1 + rise), 0.3, 0.5]
    assert (equivalentload.equivalent_load(ROW_LOADS, row, 1.0, 0.105) is not None) is found


def test_the_last_load_is_judged_on_the_interval_before_it():
    assert equivalentload.equivalent_load(ROW_LOADS, [0.1, 0.2, 0.3, 0.302], 8.0, 0.31) is None
    assert equivalentload.equivalent_load(ROW_LOADS, [0.1, 0.2, 0.3, 0.302], 2.0, 0.31) is not None


def test_a_row_that_does_not_rise_has_none():
    assert equivalentload.equivalent_load(ROW_LOADS, [0.1, 0.3, 0.2, 0.5], 1.0, 0.15) is None


@pytest.mark.parametrize("loads, row, load, message", [
    (ROW_LOADS, ROW[:3], 1.0, "3 transitions for 4 loads"),
    (ROW_LOADS, ROW, 3.0, "not a load of the grid"),
])
def test_garbled_rows_are_refused(loads, row, load, message):
    with pytest.raises(ModelError, match=message):
        equivalentload.equivalent_load(loads, row, load, 0.2)


def _linear_model():
    # the fresh transitions rise by 0.01 a unit of load from their own start at each slew, the rise edge only
    model = made_up_model()
    arc = model.arcs[0]
    arc.fresh["rise_transition"] = [[0.1 + 0.02 * i + 0.01 * load for load in LOADS] for i in range(len(SLEWS))]
    return model, arc


@pytest.mark.parametrize("slew, load", [(0.15, 3.0), (0.7, 1.5), (0.8, 6.0)])
def test_transition_change_by_hand_off_the_grid_in_both_axes_and_the_last_interval(slew, load):
    model, arc = _linear_model()
    shifts = {"p": 40.0, "n": 0.0}
    # at 40 mV the made-up term's slew change is TABLE / 10 percent, so its share is TABLE / 1000
    extra = [[TABLE[i][j] / 1000.0 * (0.1 + 0.02 * i + 0.01 * LOADS[j]) / 0.01 for j in range(4)] for i in range(4)]
    expected = 0.01 * bilinear_by_hand(SLEWS, LOADS, extra, slew, load)
    change, form = equivalentload.transition_change(arc, "rise", slew, load, shifts, model.levels_mv)
    assert form == "equivalent load"
    assert change == pytest.approx(expected, rel=1e-9)


def test_a_neighbour_without_an_equivalent_load_keeps_the_relative_form():
    model, arc = _linear_model()
    shifts = {"p": 40.0, "n": 0.0}
    # the fall transitions of the made-up model do not follow load at all
    change, form = equivalentload.transition_change(arc, "fall", 0.15, 3.0, shifts, model.levels_mv)
    assert form == "relative"
    assert change == pytest.approx(arc.change("fall", 0.15, 3.0, shifts, model.levels_mv)[1] * 0.2)
