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


def _checked_model(rounds):
    from madeup import bent_model

    model = bent_model()
    model.arcs[0].sub_slews = [0.1, 0.2, 0.35, 0.5, 1.0]
    model.subgrid_checks = rounds
    return model


ADDED = {"axis": "slew", "value": 0.35, "arc": "A to Y", "edge": "rise", "quantity": "transition", "form": "",
         "corner": "tt_025C_1v80_10y_in00_summed", "share": 1.7}


def test_check_lines_count_the_points_each_round_adds():
    model = _checked_model([{"round": 1, "points": 33, "worst_share": 1.7, "added": [ADDED]},
                            {"round": 2, "points": 12, "worst_share": 0.8, "added": []}])
    lines = agingreport.check_lines({"made_up": ("models/made_up.json", model)})
    assert lines[2] == ("| made_up | 1 | 33 | 1.70 | slew 0.35 (A to Y rise transition at 10y_in00_summed, 1.70) | "
                        "5 by 4 |")
    assert lines[3] == "|  | 2 | 12 | 0.80 | none | 5 by 4 |"
    # a point that the model less its every-group term missed says so
    model = _checked_model([{"round": 1, "points": 33, "worst_share": 1.7,
                             "added": [{**ADDED, "quantity": "delay", "form": "without the every-group term"}]},
                            {"round": 2, "points": 12, "worst_share": 0.8, "added": []}])
    lines = agingreport.check_lines({"made_up": ("models/made_up.json", model)})
    assert "(A to Y rise delay without the every-group term at 10y_in00_summed, 1.70)" in lines[2]


def test_check_lines_refuse_a_model_without_checks_or_with_points_they_do_not_account_for():
    with pytest.raises(agingreport.AgingReportError, match="holds no sub-grid check"):
        agingreport.check_lines({"made_up": ("models/made_up.json", _checked_model([]))})
    model = _checked_model([{"round": 1, "points": 33, "worst_share": 0.8, "added": []}])
    with pytest.raises(agingreport.AgingReportError, match="adds up to 4 by 4 points, the model holds 5 by 4"):
        agingreport.check_lines({"made_up": ("models/made_up.json", model)})


def test_equivalent_load_lines_by_hand():
    from madeup import LOADS, SLEWS, made_up_model

    model = made_up_model()
    arc = model.arcs[0]
    arc.fresh["rise_transition"] = [[0.1 + 0.01 * load for load in LOADS] for _ in SLEWS]
    # at a sub-grid point with 40 mV on p the share is TABLE[1][1] / 1000 = 0.005 of 0.12, 0.6 ps at 1000 ps a
    # unit, in both forms; the direct run's 0.6 ps passes, its 2.0 ps misses 10% plus 0.2 ps
    base = Row("A to Y", "rise", "transition", SLEWS[1], LOADS[1], "w", "d1", 120.6, 120.6, 0.6, 0.6, 0.0, 0.0)
    missed = Row("A to Y", "rise", "transition", SLEWS[1], LOADS[1], "w", "d1", 120.6, 122.0, 0.6, 2.0, 0.0, 2.0)
    results = {"made_up": {"rows": [base, missed], "draws": {"d1": {"group_shifts_mv": {"p": 40.0, "n": 0.0}}}}}
    line = agingreport.equivalent_load_lines({"made_up": ("models/made_up.json", model)}, results)[-1]
    assert line == "| made_up | 2 | 1 | 2.00 | 1 | 3.50 | 2 |"


def test_equivalent_load_lines_refuse_a_playback_without_transition_rows():
    from madeup import made_up_model

    with pytest.raises(agingreport.AgingReportError, match="no transition rows"):
        agingreport.equivalent_load_lines({"made_up": ("m", made_up_model())},
                                          {"made_up": {"rows": [row(1.0)], "draws": {}}})


def test_every_group_term_kept_dropped_or_absent_by_edge():
    from madeup import made_up_model

    from threshager.model.agingmodel import Dropped, Term

    arc = made_up_model().arcs[0]
    assert agingreport.every_group(arc) == "none / none"
    every = ["p", "n", "q"]
    arc.terms["fall"].append(Term(every, arc.terms["fall"][0].delay_ps, arc.terms["fall"][0].slew_pct))
    arc.dropped.append(Dropped("rise", every, 0.01, 0.01))
    assert agingreport.every_group(arc) == "dropped / kept"
    # a dropped pair is not the every-group term
    arc.dropped = [Dropped("rise", ["p", "n"], 0.01, 0.01)]
    assert agingreport.every_group(arc) == "none / kept"
