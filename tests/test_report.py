from concurrent.futures import ThreadPoolExecutor

import pytest

from threshager import build, corners, delvto, drift, report

CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
FRESH = "tt_025C_1v80"
AGED = "tt_025C_1v80_10y_in50_summed"
MEAN = "tt_025C_1v80_10y_in50_mean"


def test_mean_change_at_one_point_against_a_second_simulation(tmp_path):
    # the middle report point, run by the report's own decks and by the stage-delay deck
    slew, load = drift.POINTS[1]
    with ThreadPoolExecutor(2) as pool:
        fresh = drift.delays(CELL, FRESH, [(slew, load)], pool)
        mean = drift.delays(CELL, MEAN, [(slew, load)], pool)
    direct_fresh = delvto.stage_delays(build.corner_netlist_path(FRESH, CELL), CELL, slew, load, tmp_path / "fresh")
    direct_mean = delvto.stage_delays(build.corner_netlist_path(MEAN, CELL), CELL, slew, load, tmp_path / "mean")
    for table, before, after in (("cell_rise", direct_fresh.rise_ps, direct_mean.rise_ps),
                                 ("cell_fall", direct_fresh.fall_ps, direct_mean.fall_ps)):
        point = ("A to Y", table, slew, load)
        assert fresh[point] * 1000 == pytest.approx(before, rel=0.02)
        change = (mean[point] - fresh[point]) * 1000
        assert abs(change - (after - before)) <= 0.1 * abs(after - before) + 0.2
        # ten years at input duty 0.5 slows the stage by a few ps, well clear of a sign error
        assert after - before > 2.0


def test_corner_of_another_statistic():
    assert drift.corner_with(AGED, "mean") == MEAN
    assert drift.corner_with("tt_025C_1v80_1s_in00_stacked", "process") == "tt_025C_1v80_1s_in00_process"
    with pytest.raises(corners.CornerError):
        drift.corner_with(FRESH, "mean")
    with pytest.raises(corners.CornerError):
        drift.corner_with(AGED, "median")


def test_aging_rows_give_change_and_share():
    row = {"cell": CELL, "arc": "A to Y", "table": "cell_rise", "slew": 0.1, "load": 0.01, "fresh_ps": 100.0,
           "mean_ps": 4.0, "process_ps": 8.0, "summed_ps": 9.0}
    line = report.aging_lines([row])[-1]
    assert "+4.00 ps (+4.0%) | +8.00 ps (+8.0%) | +9.00 ps (+9.0%)" in line


def test_missing_inputs_stop_the_report(tmp_path, monkeypatch):
    monkeypatch.setattr(report, "build", lambda: tmp_path)
    with pytest.raises(report.ReportError, match="not found"):
        report.first_cells([CELL], FRESH, AGED, [])


def test_unmet_refinement_and_grown_windows_are_named():
    from threshager.celldata import CellData, Refinement
    data = CellData.from_json(build.cell_data_path(FRESH, CELL).read_text())
    data.refinement = Refinement(3, False, [{"arc": "A to Y", "table": "cell_fall", "share": 0.62}])
    data.grown_windows = [{"stage": "grid", "grown": 2, "of": 98, "points": []}]
    lines = report.refinement_lines([data])
    assert "after 3 rounds these tables still exceed half the bound" in lines[0]
    assert "cell_fall of A to Y at 0.62 times the bound" in lines[0]
    assert lines[1] == "  - 2 of 98 transients of stage grid were run again in a window twice as long."
    data.refinement = Refinement(1, True, [])
    data.grown_windows = []
    assert report.refinement_lines([data])[1] == "  - No window was grown."


def test_leakage_rows_in_picowatts():
    from threshager.celldata import CellData
    data = CellData.from_json(build.cell_data_path(FRESH, CELL).read_text())
    kit_states = report.kitleakage.read(CELL).states
    ours = dict(data.leakage)
    lines = report.leakage_lines([data], 1e-9)
    assert len(lines) == 2 + len(kit_states)
    for line in lines[2:]:
        words = [word.strip() for word in line.split("|")[1:-1]]
        # nW in the data, pW in the table, ratio of the two sides
        assert float(words[2]) == pytest.approx(ours[words[1]] * 1000, abs=1e-3)
        assert float(words[4]) == pytest.approx(float(words[2]) / float(words[3]), rel=0.02, abs=0.01)


def record(workers, seconds=600.0):
    return {"command": f"thresh-ager build -j {workers}", "workers": workers, "cores": workers, "runs": 390,
            "transients": 6143, "seconds": seconds}


def test_timing_rows_name_their_budgets():
    lines = report.timing_lines([record(8, 228.0), record(2, 900.0)])

    assert lines[2] == ("| `thresh-ager build -j 8` | 8 | 8 | 390 | 6143 | 3.8 min | characterisation runs of the full "
                        "build, about 14,400 transients: 15 min |")
    assert "15.0 min" in lines[3] and lines[3].endswith("CI sample, about 3,300 transients: 12 min |")
    assert report.timing_lines([record(4)])[2].endswith("| none set |")


@pytest.mark.parametrize("records, message", [
    ([], "no timing record"),
    ([{"command": "thresh-ager build -j 2", "workers": 2}], "lacks"),
])
def test_missing_or_short_timing_records_stop_the_report(tmp_path, monkeypatch, records, message):
    import json

    folder = tmp_path / "reports" / "timing"
    folder.mkdir(parents=True)
    for index, item in enumerate(records):
        (folder / f"build_{index}.json").write_text(json.dumps(item))
    monkeypatch.setattr(report, "project_root", lambda: tmp_path)
    with pytest.raises(report.ReportError, match=message):
        report.timing_records()


def test_timing_records_widest_first(tmp_path, monkeypatch):
    import json

    folder = tmp_path / "reports" / "timing"
    folder.mkdir(parents=True)
    for name, workers in (("a", 2), ("b", 8)):
        (folder / f"{name}.json").write_text(json.dumps(record(workers)))
    monkeypatch.setattr(report, "project_root", lambda: tmp_path)

    assert [item["workers"] for item in report.timing_records()] == [8, 2]


def test_latch_constraints_at_both_corners():
    from threshager.celldata import CellData
    latch = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
    data = [CellData.from_json(build.cell_data_path(corner, latch).read_text()) for corner in (FRESH, AGED)]
    lines = report.constraint_lines(data, FRESH, AGED)

    rows = [line for line in lines if line.startswith("| setup") or line.startswith("| hold")
            or line.startswith("| min_pulse")]
    assert len(rows) == 2 * 2 * 3 + 3
    setup = next(table for table in data[0].constraints if table.timing_type == "setup_falling")
    aged = next(table for table in data[1].constraints if table.timing_type == "setup_falling")
    first = next(line for line in rows if line.startswith("| setup_falling | rise | 0.01 |"))
    assert f"{setup.rise_constraint[0][0]:.4f} / {aged.rise_constraint[0][0]:.4f}" in first
    assert sum("were probed again 30% short" in line for line in lines) == 2

    with pytest.raises(report.ReportError, match="not at both"):
        report.constraint_lines(data[:1], FRESH, AGED)


@pytest.mark.parametrize("seconds, verdict", [(720.0, "within"), (720.1, "over")])
def test_budget_just_past_its_limit(seconds, verdict):
    lines = report.budget_lines([record(2, seconds)])

    assert lines[0].startswith(f"- `thresh-ager build -j 2` took {seconds / 60:.1f} min for 6143 transients, {verdict} "
                               "the 12 min")
    assert len(lines) == 1


def test_unjudged_confirmation_names_its_constraint():
    from threshager.celldata import CellData
    latch = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
    data = [CellData.from_json(build.cell_data_path(corner, latch).read_text()) for corner in (FRESH, AGED)]
    hold = next(table for table in data[0].constraints if table.timing_type == "hold_falling")
    hold.bisection.confirmations[0].outcome = "not judged: a case"
    first = hold.bisection.confirmations[0]

    lines = report.constraint_lines(data, FRESH, AGED)

    assert (f"  - hold_falling {first.constraint} at {first.related_slew:g} / {first.constrained_slew:g} ns "
            f"({first.value * 1000:+.1f} ps): not judged: a case.") in lines
