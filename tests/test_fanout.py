import pytest

from threshager.kit import modelcards
from threshager.shifts import corners
from threshager.studies import delvto, fanout

STACKED = "tt_025C_1v80_10y_in50_stacked"
SUMMED = "tt_025C_1v80_10y_in50_summed"
FRESH = "tt_025C_1v80"
PMOS_STRESSED = "tt_025C_1v80_10y_in00_stacked"
EDGES = ("rise_ps", "fall_ps")


@pytest.fixture(scope="module")
def check():
    return fanout.alter_check(STACKED, cards=modelcards.KIT)


@pytest.fixture(scope="module")
def zeroed_check():
    return fanout.alter_check(STACKED, cards=modelcards.ZEROED)


@pytest.fixture(scope="module", params=[modelcards.KIT, modelcards.ZEROED])
def pmos_check(request):
    return fanout.alter_check(PMOS_STRESSED, cards=request.param)


@pytest.fixture(scope="module")
def summed():
    return fanout.delays(SUMMED)


def _apart(check: dict, edge: str) -> float:
    return abs(check["alter"][edge] - check["gate_source"][edge]) / check["gate_source"][edge]


@pytest.mark.xfail(strict=True, reason="listed in signoff/pending as thresh-ager:fanout-alter-delvto: on the kit's "
                   "cards delvto also lowers the mobility (mobMod 0), and the fall delays lie 2.67% apart against "
                   "the 2% bound")
def test_alter_agrees_with_the_gate_sources_at_the_report_point(check):
    for edge in EDGES:
        assert check["change"]["gate_source"][edge] > 0
        assert check["change"]["alter"][edge] > 0
        assert _apart(check, edge) < delvto.AGREEMENT


def test_alter_agrees_with_the_gate_sources_on_zeroed_cards(zeroed_check):
    # Each change is more than 2% of its delay, so alter at twice the shift or at minus the shift
    # misses the bound.
    for edge in EDGES:
        assert zeroed_check["change"]["gate_source"][edge] > delvto.AGREEMENT * zeroed_check["gate_source"][edge]
        assert zeroed_check["change"]["alter"][edge] > 0
        assert _apart(zeroed_check, edge) < delvto.AGREEMENT


def test_alter_slows_more_on_the_kit_cards_only(check, zeroed_check):
    # delvto lowers the mobility on the kit's cards, which adds a fifth or more to each change
    for edge in EDGES:
        kit_extra = check["change"]["alter"][edge] / check["change"]["gate_source"][edge] - 1
        zeroed_extra = zeroed_check["change"]["alter"][edge] / zeroed_check["change"]["gate_source"][edge] - 1
        assert kit_extra > 0.15
        assert abs(zeroed_extra) < 0.01


def test_alter_agrees_with_the_gate_sources_edge_by_edge(pmos_check):
    # With every input low the PMOS devices carry the BTI shift, so the rise slows about twice as
    # much as the fall. The changes differ by more than 2% of either delay, so a swapped edge or
    # a change off by a factor of 2 fails the bound.
    slowest = max(pmos_check["gate_source"].values())
    for method in ("gate_source", "alter"):
        change = pmos_check["change"][method]
        assert change["rise_ps"] > change["fall_ps"] > 0
        assert change["rise_ps"] - change["fall_ps"] > delvto.AGREEMENT * slowest
    for edge in EDGES:
        assert _apart(pmos_check, edge) < delvto.AGREEMENT


@pytest.mark.parametrize("cards", ["check", "zeroed_check"])
def test_alter_moves_the_kit_value(request, cards):
    check = request.getfixturevalue(cards)
    kit = check["kit_delvto_v"]
    altered = check["alter_delvto_v"]
    assert set(altered) == {"driver", "dut", "side1", "side2", "side3", "load1", "load2", "load3", "load4"}
    for stage, devices in altered.items():
        for device, value in devices.items():
            shift = check["shifts"][device]
            sign = -1.0 if shift["kind"] == "pmos" else 1.0
            assert value == pytest.approx(kit[stage][device] + sign * shift["shift_mv"] / 1000.0, abs=1e-9)


def test_stacked_beyond_summed(check, summed):
    fresh = check["fresh"]
    for edge in EDGES:
        assert 0 < fresh[edge] < 1000
        assert check["change"]["gate_source"][edge] > getattr(summed, edge) - fresh[edge]


def test_bad_inputs_raise():
    with pytest.raises(corners.CornerError):
        fanout.delays("tt_025C_1v80_10y_in50_nokit")
    with pytest.raises(fanout.FanoutError):
        fanout.delays(STACKED, slew_ns=0.0)
    with pytest.raises(fanout.FanoutError):
        fanout.delays(STACKED, cell="sky130_fd_sc_hd__lpflow_inputiso0p_1")
    with pytest.raises(modelcards.ModelCardError, match="unknown card set 'nokit'"):
        fanout.alter_check(STACKED, cards="nokit")


RAMP_BOUND = 0.10


def test_fresh_delay_against_a_ramp_driven_copy():
    # The header's ramp, at the 20-80 time the driver gives, stands in for the driver. Fresh rise
    # and fall lie about 20% apart here, so 10% fails a swapped edge as well as a factor of 2.
    fresh = fanout.timing(FRESH)
    ramp = fanout.ramp_delays(FRESH, fresh.transition)
    for edge, other in (("rise_ps", "fall_ps"), ("fall_ps", "rise_ps")):
        assert abs(getattr(ramp, edge) / getattr(fresh.delay, edge) - 1) < RAMP_BOUND
        assert abs(getattr(ramp, edge) / getattr(fresh.delay, other) - 1) > RAMP_BOUND
    with pytest.raises(fanout.FanoutError):
        fanout.ramp_delays(FRESH, delvto.Delays(0.0, 100.0))
