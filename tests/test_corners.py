import pytest

from threshager import corners


def test_fresh_and_aged_names():
    fresh = corners.parse("tt_025C_1v80")
    assert not fresh.aged
    aged = corners.parse("tt_025C_1v80_10y_in50_summed")
    assert aged.aged and aged.input_duty == 0.5 and aged.statistic == "summed"
    assert aged.stress_s == pytest.approx(3.156e8)
    assert corners.parse("tt_025C_1v80_1s_in00_stacked").input_duty == 0.0
    assert corners.parse("tt_025C_1v80_1e5s_in100_process").input_duty == 1.0
    assert corners.parse("tt_025C_1v80_10y_in50_mean").statistic == "mean"


@pytest.mark.parametrize("name", [
    "tt_025C_1v80_10y_in101_summed",
    "tt_025C_1v80_10y_in150_summed",
    "tt_025C_1v80_10y_df50_summed",
    "tt_025C_1v80_10y_in50_worst",
    "tt_025C_1v80_10h_in50_summed",
    "ss_100C_1v60_10y_in50_summed",
    "nokit_025C_1v80",
    "",
])
def test_garbled_names_are_refused(name):
    with pytest.raises(corners.CornerError):
        corners.parse(name)
