import pytest

from threshager import delvto


@pytest.fixture(scope="module")
def result():
    return delvto.compare()


def test_change_signs():
    assert delvto.delvto_change_v("pmos", 50.0) == pytest.approx(-0.05)
    assert delvto.delvto_change_v("nmos", 50.0) == pytest.approx(0.05)
    with pytest.raises(delvto.DelvtoError):
        delvto.delvto_change_v("diode", 50.0)


def test_alter_reads_the_kit_value(result):
    kit = result["kit_delvto_v"]
    altered = result["alter_delvto_v"]
    for device in ("X1", "X2", "X4"):
        assert kit[device] < 0
        assert altered[device] == pytest.approx(kit[device] - 0.05, abs=1e-9)
    for device in ("X0", "X3"):
        assert altered[device] == pytest.approx(kit[device], abs=1e-9)


def test_alter_agrees_with_gate_sources(result):
    assert result["gate_source"]["rise_ps"] > result["fresh"]["rise_ps"]
    assert result["alter"]["rise_ps"] > result["fresh"]["rise_ps"]
    assert result["difference"] < delvto.AGREEMENT


def test_wrong_sign_is_told_apart(result):
    assert result["wrong_sign"]["rise_ps"] < result["fresh"]["rise_ps"]
    assert result["wrong_sign_difference"] > delvto.AGREEMENT
