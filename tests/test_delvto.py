import pytest

from threshager.kit import modelcards
from threshager.studies import delvto

PMOS = ("X1", "X2", "X4")
NMOS = ("X0", "X3")


@pytest.fixture(scope="module")
def result():
    # on the kit's cards delvto also lowers the mobility, so the check runs on cards without that term
    return delvto.compare(cards=modelcards.ZEROED)


def test_change_signs():
    assert delvto.delvto_change_v("pmos", 50.0) == pytest.approx(-0.05)
    assert delvto.delvto_change_v("nmos", 50.0) == pytest.approx(0.05)
    with pytest.raises(delvto.DelvtoError):
        delvto.delvto_change_v("diode", 50.0)


def test_alter_reads_the_kit_value(result):
    kit = result["kit_delvto_v"]
    pmos_point = result["pmos"]["alter_delvto_v"]
    nmos_point = result["nmos"]["alter_delvto_v"]
    for device in PMOS:
        assert kit[device] < 0
        assert pmos_point[device] == pytest.approx(kit[device] - 0.05, abs=1e-9)
        assert nmos_point[device] == pytest.approx(kit[device], abs=1e-9)
    for device in NMOS:
        assert nmos_point[device] == pytest.approx(kit[device] + 0.05, abs=1e-9)
        assert pmos_point[device] == pytest.approx(kit[device], abs=1e-9)


def test_alter_agrees_with_gate_sources_on_pmos(result):
    fresh, point = result["fresh"], result["pmos"]
    assert point["gate_source"]["rise_ps"] > fresh["rise_ps"]
    assert point["alter"]["rise_ps"] > fresh["rise_ps"]
    assert point["difference"] < delvto.AGREEMENT


def test_alter_agrees_with_gate_sources_on_nmos(result):
    fresh, point = result["fresh"], result["nmos"]

    # the NMOS pulls Y down, so the fall slows more than the rise
    for method in ("gate_source", "alter"):
        slowed = {edge: point[method][edge] - fresh[edge] for edge in ("rise_ps", "fall_ps")}
        assert slowed["fall_ps"] > 0
        assert slowed["fall_ps"] > slowed["rise_ps"]
    assert point["difference"] < delvto.AGREEMENT


def test_unknown_card_set_fails():
    with pytest.raises(modelcards.ModelCardError, match="unknown card set 'nokit'"):
        delvto.compare(cards="nokit")
