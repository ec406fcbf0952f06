import pytest

from threshager.characterise import refine
from threshager.characterise.celldata import TABLES

@pytest.mark.parametrize("model, reference, inside", [
    (105.0 - 1e-6, 100.0, True),
    (105.0 + 1e-6, 100.0, False),
    (95.0 - 1e-6, 100.0, False),
    (0.022 - 1e-9, 0.020, True),
    (0.022 + 1e-9, 0.020, False),
    (0.018 - 1e-9, 0.020, False),
])
def test_bound_is_5_percent_or_2_ps(model, reference, inside):
    assert refine.within_bound(model, reference) is inside


def test_half_bound_just_past_the_limit():
    # the refinement trigger is half of the bound: 2.5% or 1 ps
    assert refine.within_bound(102.499, 100.0, 0.5)
    assert not refine.within_bound(102.501, 100.0, 0.5)
    assert refine.within_bound(0.0109, 0.010, 0.5)
    assert not refine.within_bound(0.0111, 0.010, 0.5)


def grid_function(bend):
    """Tables that are linear in both axes but for a bump of `bend` ns at one slew midpoint."""
    def at(slew, load):
        value = 0.005 + 0.02 * slew + 0.3 * load
        if abs(slew - 0.3) < 1e-9 and abs(load - 0.01) < 1e-9:
            value += bend
        return {name: value for name in TABLES}
    return at


@pytest.mark.parametrize("bend, split", [(0.00099, False), (0.00101, True)])
def test_refinement_trigger_just_past_half_the_bound(bend, split):
    # at the midpoint the value is near 14 ps, so half the bound is the 1 ps floor
    slews = [0.1, 0.5, 1.0]
    loads = [0.001, 0.01, 0.1]
    at = grid_function(bend)
    slew_splits, load_splits, worst = refine.refine_axes(slews, loads, at, at)
    assert (slew_splits == [0]) is split
    assert load_splits == []
    assert worst["cell_rise"] == pytest.approx(bend / 0.002, rel=1e-3)


def test_refinement_finds_a_bend_in_the_load_axis():
    def at(slew, load):
        value = 0.1 + (0.5 * load if load < 0.05 else 0.025 + 5.0 * (load - 0.05))
        return {name: value for name in TABLES}
    slew_splits, load_splits, _ = refine.refine_axes([0.1, 1.0], [0.01, 0.1, 0.2], at, at)
    assert slew_splits == [] and load_splits == [0]


def test_log_axis():
    axis = refine.log_axis(0.01, 1.5, 7)
    assert axis[0] == 0.01 and axis[-1] == 1.5 and len(axis) == 7
    # equal ratios: 150 ** (1/6) = 2.3052
    assert axis[1] / axis[0] == pytest.approx(2.3052, rel=1e-4)
    with pytest.raises(ValueError):
        refine.log_axis(1.5, 0.01, 7)
