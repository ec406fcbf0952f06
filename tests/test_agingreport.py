import pytest

from threshager.studies import agingreport
from threshager.model.playback import Row


def row(change, where="next to the least fresh delay, A to Y cell_rise 16.89 ps", quantity="delay"):
    return Row("A to Y", "rise", quantity, 0.0159, 0.00097, where, "d1", 17.0, 17.0, change, change, 0.1, 0.1)


def test_least_delay_line_takes_the_largest_direct_change_in_both_orders():
    small, large, other = row(0.4), row(-1.2), row(5.0, where="last interval of both axes")
    for rows in ([small, large, other], [other, large, small]):
        line = agingreport.least_delay_lines({"sky130_fd_sc_hd__lpflow_clkinvkapwr_2": {"rows": rows}})[-1]
        assert "| -1.20 | -1.20 |" in line


def test_a_playback_without_the_least_delay_point_is_refused():
    with pytest.raises(agingreport.AgingReportError, match="no point next to the least fresh delay"):
        agingreport.least_delay_lines({"cell": {"rows": [row(1.0, where="last interval of both axes")]}})


def test_records_with_a_missing_field_are_refused():
    with pytest.raises(agingreport.AgingReportError, match="lacks \\['stages'\\]"):
        agingreport.build_lines({"command": "thresh-ager build", "runs": 1, "transients": 1, "seconds": 1.0,
                                 "workers": 2, "cores": 2})
    with pytest.raises(agingreport.AgingReportError, match="cpu_ratio_median"):
        agingreport.timing_lines({"model": {}, "direct": {}, "pairs": 3, "cores": 2, "wall_ratio_median": 1.2,
                                  "run": "made up"})


def test_ci_build_against_the_sample_budget():
    record = {"command": "thresh-ager build", "runs": 3, "transients": 30, "workers": 2, "cores": 2,
              "stages": {"fresh": {"runs": 2, "transients": 20}, "model": {"runs": 1, "transients": 10}}}
    assert "within the 12 min" in agingreport.build_lines({**record, "seconds": 720.0})[-1]
    assert "over the 12 min" in agingreport.build_lines({**record, "seconds": 720.1})[-1]
