import pytest

from threshager import build, delvto, report
from threshager.characterise import CellData

CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
FRESH = "tt_025C_1v80"
AGED = "tt_025C_1v80_10y_in50_summed"


def cell_data(corner):
    return CellData.from_json(build.cell_data_path(corner, CELL).read_text())


def test_change_at_one_point_against_a_second_simulation(tmp_path):
    # the middle report point, off both grids, simulated directly on both netlists
    slew, load = report.POINTS[1]
    rows = {row["table"]: row for row in report.changes(cell_data(FRESH), cell_data(AGED))
            if row["slew"] == slew and row["load"] == load}
    fresh = delvto.stage_delays(build.corner_netlist_path(FRESH, CELL), CELL, slew, load, tmp_path / "fresh")
    aged = delvto.stage_delays(build.corner_netlist_path(AGED, CELL), CELL, slew, load, tmp_path / "aged")
    for table, direct_fresh, direct_aged in (("cell_rise", fresh.rise_ps, aged.rise_ps),
                                             ("cell_fall", fresh.fall_ps, aged.fall_ps)):
        row = rows[table]
        assert row["fresh_ps"] == pytest.approx(direct_fresh, rel=0.02)
        assert row["aged_ps"] == pytest.approx(direct_aged, rel=0.02)
        change = direct_aged - direct_fresh
        assert abs(row["change_ps"] - change) <= 0.1 * abs(change) + 0.2


def test_missing_inputs_stop_the_report(tmp_path, monkeypatch):
    monkeypatch.setattr(report, "build", lambda: tmp_path)
    with pytest.raises(report.ReportError, match="not found"):
        report.first_cells([CELL], FRESH, AGED)


def test_arc_missing_from_the_aged_cell():
    aged = cell_data(AGED)
    aged.arcs = []
    with pytest.raises(report.ReportError, match="no arc"):
        report.changes(cell_data(FRESH), aged)
