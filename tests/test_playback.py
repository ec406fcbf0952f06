import tomllib

import pytest

from madeup import bent_model, made_up_model
from threshager.formats import liberty
from threshager.kit import cellset, libparse, paths
from threshager.model import leftout, playback
from threshager.shifts import bti, corners
from threshager.model.playback import Row

AGED = ["tt_025C_1v80_10y_in50_summed", "tt_025C_1v80_10y_in00_summed", "tt_025C_1v80_10y_in100_summed",
        "tt_025C_1v80_10y_in50_stacked"]


def row(arc="A to Y", quantity="delay", error=0.5, change=0.5, edge="rise"):
    return Row(arc, edge, quantity, 0.1, 0.01, "made up", "d1", 100.0, 100.0, 1.0, 1.0, error, change)


# the bounds

@pytest.mark.parametrize("model_ps, direct_ps, share", [
    (105.0, 100.0, 1.0), (105.01, 100.0, 1.002), (94.99, 100.0, 1.002),
    (12.0, 10.0, 1.0), (12.01, 10.0, 1.005), (-2.01, 0.0, 1.005),
])
def test_error_share_at_and_just_past_5_percent_or_2_ps(model_ps, direct_ps, share):
    assert playback.error_share(model_ps, direct_ps) == pytest.approx(share, abs=1e-3)


@pytest.mark.parametrize("model_change, direct_change, share", [
    (11.2, 10.0, 1.0), (11.21, 10.0, 1.0083), (8.79, 10.0, 1.0083), (0.2, 0.0, 1.0), (0.21, 0.0, 1.05),
    (-1.0, 1.0, 2.0 / 0.3),
])
def test_change_share_at_and_just_past_10_percent_plus_0_2_ps(model_change, direct_change, share):
    assert playback.change_share(model_change, direct_change) == pytest.approx(share, abs=1e-3)


@pytest.mark.parametrize("quantity, error, change, misses", [
    ("delay", 1.0, 1.0, False), ("delay", 1.001, 0.2, True), ("delay", 0.2, 1.001, True),
    ("transition", 1.001, 0.2, True), ("transition", 0.2, 3.0, False), ("delay", float("nan"), 0.2, True),
])
def test_which_rows_miss(quantity, error, change, misses):
    assert row(quantity=quantity, error=error, change=change).misses is misses


# worst picks

@pytest.mark.parametrize("share", ["error_share", "change_share"])
def test_worst_row_in_both_orders(share):
    small, large = row(error=0.3, change=0.3), row(error=0.9, change=0.9)
    assert playback.worst([small, large], share) is large
    assert playback.worst([large, small], share) is large
    with pytest.raises(playback.PlaybackError):
        playback.worst([], share)


@pytest.mark.parametrize("share", ["error_share", "change_share"])
def test_worst_refuses_a_row_that_is_not_a_number_in_both_orders(share):
    # R10-4: a NaN row that came first used to be returned as the worst
    good, broken = row(error=0.3, change=0.3), row(error=float("nan"), change=float("nan"))
    for rows in ([broken, good], [good, broken], [broken]):
        with pytest.raises(playback.PlaybackError, match=f"{share} is nan"):
            playback.worst(rows, share)


def test_missed_arcs_keep_the_worst_row_in_both_orders():
    first, second = row(error=1.2), row(error=1.0, change=1.7)
    other = row(arc="SLEEP to X", error=2.0, edge="fall")
    for rows in ([first, second, other, row()], [row(), other, second, first]):
        found = playback.missed_arcs(rows)
        assert set(found) == {"A to Y", "SLEEP to X"}
        assert found["A to Y"] is second
    assert playback.missed_arcs([row(), row(quantity="transition", change=4.0)]) == {}


def test_least_fresh_delay_in_both_orders():
    model = made_up_model()
    arc = model.arcs[0]
    arc.fresh["cell_rise"][2][1] = 0.004
    arc.fresh["cell_fall"][3][3] = 0.005
    assert playback.least_fresh_delay(model)[1:4] == ("rise", 2, 1)
    arc.fresh["cell_rise"][2][1] = 0.006
    assert playback.least_fresh_delay(model)[1:4] == ("fall", 3, 3)


def test_unseen_points_lie_off_the_grid_and_in_the_last_interval():
    model = made_up_model()
    points = playback.unseen_points(model)
    arc = model.arcs[0]
    for point in points:
        assert point.slew not in arc.slews and point.load not in arc.loads
    last = points[2]
    assert arc.slews[-2] < last.slew < arc.slews[-1] and arc.loads[-2] < last.load < arc.loads[-1]


def test_unseen_points_of_a_sub_grid_refined_in_one_axis():
    # five sub-grid slews and four loads: each axis takes its own middle and last interval
    model = bent_model()
    arc = model.arcs[0]
    arc.sub_slews = [0.1, 0.2, 0.35, 0.5, 1.0]
    first, middle, last = playback.unseen_points(model)[:3]
    assert 0.1 < first.slew < 0.2 and 2.0 < first.load < 4.0
    assert 0.35 < middle.slew < 0.5 and 1.0 < middle.load < 2.0
    assert 0.5 < last.slew < 1.0 and 4.0 < last.load < 8.0


# the draws

def test_draws_use_stresses_that_no_corner_uses():
    config = tomllib.loads((paths.project_root() / "signoff" / "bti.toml").read_text())
    used = [corners.parse(item["name"]) for item in config["corner"]]
    for draw in playback.DRAWS:
        assert 0.0 < draw.input_duty < 1.0
        for corner in used:
            assert bti.parse_stress_time(draw.stress_time) != pytest.approx(corner.stress_s)
            assert draw.input_duty != pytest.approx(corner.input_duty)
    assert len({draw.seed for draw in playback.DRAWS}) == len(playback.DRAWS)


def test_the_gate_holds_a_draw_no_choice_of_form_has_seen():
    # R10-13: d2 informed the bend form, so it is named, and d5 came after every choice
    history = {draw.name: draw.history for draw in playback.DRAWS}
    assert "bend form" in history["d2"]
    assert history["d5"].startswith("added after every choice of form")


def test_the_score_cases_are_kept_as_found():
    # R10-7: the three rows of the fourth review's new-seed score, at their cells, points and draws
    found = {(case.cell.removeprefix("sky130_fd_sc_hd__lpflow_"), case.arc, case.edge, case.slew, case.load,
              case.draw.stress_time, case.draw.input_duty, case.draw.seed) for case in playback.SCORE_CASES}
    assert found == {("clkinvkapwr_2", "A to Y", "rise", 1.24163, 0.00232314, "4e7s", 0.6, 424244),
                     ("clkinvkapwr_2", "A to Y", "rise", 1.24163, 0.00232314, "3e8s", 0.4, 424249),
                     ("isobufsrc_4", "SLEEP to X", "rise", 1.24163, 0.0027614, "3e8s", 0.95, 424245)}
    names = [draw.name for cell in cellset.library_cells() for draw in playback.draws_of(cell)]
    assert len(set(names)) == len(playback.DRAWS) + len(playback.SCORE_CASES)


def test_a_cell_without_score_cases_keeps_the_fixed_draws_and_points():
    model = made_up_model()
    assert playback.draws_of("made_up") == list(playback.DRAWS)
    assert playback.points_of(model) == playback.unseen_points(model)


def test_a_score_case_on_the_grid_is_refused(monkeypatch):
    model = made_up_model()
    case = playback.ScoreCase("made_up", "A to Y", "rise", model.arcs[0].slews[1], 1.5,
                              playback.Draw("s9", "1e5s", 0.5, 1))
    monkeypatch.setattr(playback, "SCORE_CASES", (case,))
    with pytest.raises(playback.PlaybackError, match="s9 lies on the grid"):
        playback.points_of(model)
    monkeypatch.setattr(playback, "SCORE_CASES", (playback.ScoreCase("made_up", "A to Y", "rise", 0.15, 1.5,
                                                                     case.draw),))
    assert playback.points_of(model)[-1] == playback.Point(0.15, 1.5, "the score case of draw s9 (R10-7)")


# the gate on this build

@pytest.fixture(scope="module")
def played():
    return {cell: playback.read(cell) for cell in cellset.library_cells()}


def test_every_cell_was_played_back(played):
    for cell, data in played.items():
        assert data["rows"], cell
        assert {row.draw for row in data["rows"]} == {draw.name for draw in playback.draws_of(cell)}


def test_the_score_cases_pass_the_gate(played):
    # each case's row as found, on the arc and edge the score named, within the change bound
    for case in playback.SCORE_CASES:
        rows = [item for item in played[case.cell]["rows"] if item.draw == case.draw.name and item.slew == case.slew
                and item.load == case.load and item.quantity == "delay" and (item.arc, item.edge) == (case.arc,
                                                                                                     case.edge)]
        assert len(rows) == 1, case
        assert rows[0].change_share <= 1.0, rows[0]


def test_no_arc_of_an_aged_library_misses_at_unseen_points(played):
    left = {(item["cell"], item["arc"]) for item in leftout.read()}
    for corner in AGED:
        library = libparse.parse(liberty.library_path(corner).read_text())
        for cell in library.find("cell"):
            arcs = {f"{timing.attributes['related_pin']} to {pin.name}" for pin in cell.find("pin")
                    for timing in pin.find("timing") if timing.attributes.get("timing_type") in
                    ("combinational", "rising_edge")}
            for data_row in played[cell.name]["rows"]:
                if data_row.arc in arcs:
                    assert not data_row.misses, (corner, cell.name, data_row)
            for arc in played[cell.name]["missed"]:
                assert arc not in arcs and (cell.name, arc) in left


def test_the_model_keeps_the_change_next_to_the_least_fresh_delay(played):
    for cell, data in played.items():
        rows = [item for item in data["rows"] if item.where.startswith("next to the least fresh delay")
                and item.quantity == "delay"]
        assert rows, cell
        largest = max(rows, key=lambda item: abs(item.direct_change_ps))
        assert largest.direct_change_ps > 0.2, largest
        assert largest.change_share <= 1.0, largest


# the transition's change, listed by arc (R10-8)

def transition_row(arc="A to Y", edge="rise", change=0.5):
    return row(arc=arc, quantity="transition", edge=edge, change=change)


def test_transition_misses_keep_each_arcs_worst_in_both_orders():
    worse, better = transition_row(edge="fall", change=2.5), transition_row(change=1.2)
    other = transition_row(arc="SLEEP to X", change=1.001)
    delay = row(change=9.0)
    for rows in ([worse, better, other, delay, transition_row(change=1.0)], [delay, other, better, worse]):
        found = playback.transition_misses(rows)
        assert found == {"A to Y": worse, "SLEEP to X": other}
    # a share at the bound is held, and a delay row is never a transition miss
    assert playback.transition_misses([transition_row(change=1.0), delay]) == {}
    with pytest.raises(playback.PlaybackError, match="change_share is nan"):
        playback.transition_misses([transition_row(change=float("nan"))])


def test_pending_rows_for_transition_misses():
    from threshager.model import leftout

    key = leftout.transition_key("cellx", "A to Y")
    assert key == "thresh-ager:transition-change:cellx/A-Y"
    misses = {"cellx": {"A to Y": 2.345}}
    assert leftout.transition_problems(misses, {key: "unmet: worst share 2.35 at ..."}) == []
    assert "has no row" in leftout.transition_problems(misses, {})[0]
    assert "does not give the measured worst share 2.35" in leftout.transition_problems(misses, {key: "share 2.34"})[0]
    stale = leftout.transition_key("cellx", "SLEEP to X")
    assert "no longer misses" in leftout.transition_problems(misses, {key: "2.35", stale: "1.10"})[0]
