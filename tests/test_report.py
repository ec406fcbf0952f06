import ast
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from threshager.characterise import cellsetup
from threshager.shifts import cornernets, corners
from threshager.studies import delvto, drift, report
from threshager.studies.deviceleakage import Breakdown, DeviceCurrents
from threshager.shifts.landing import Row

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
    direct_fresh = delvto.stage_delays(cornernets.corner_netlist_path(FRESH, CELL), CELL, slew, load, tmp_path / "fresh")
    direct_mean = delvto.stage_delays(cornernets.corner_netlist_path(MEAN, CELL), CELL, slew, load, tmp_path / "mean")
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
        report.first_cells([CELL], FRESH, AGED, [], Row("X1 of case", "pmos", 40.0, 40.1, 0.1), leakage_pair())
    with pytest.raises(report.ReportError, match="report.json not found; run make signoff first"):
        report.check_signoff()


def test_a_drift_row_without_a_column_stops_the_report():
    row = {"cell": CELL, "arc": "A to Y", "table": "cell_rise", "slew": 0.1, "load": 0.01, "fresh_ps": 100.0,
           "mean_ps": 4.0, "summed_ps": 9.0}
    with pytest.raises(KeyError, match="process_ps"):
        report.aging_lines([row])


SUBPACKAGES = {"kit", "spice", "shifts", "characterise", "model", "formats", "timing", "studies"}


def imports(path: Path) -> set[str]:
    """Modules a file imports when it runs: the package's own by name, others as written, none for types only."""
    found = set()
    for node in ast.parse(path.read_text()).body:
        if isinstance(node, ast.ImportFrom) and node.level >= 1:
            if node.module is None or node.module in SUBPACKAGES:
                found.update(alias.name for alias in node.names)
            else:
                found.add(node.module.split(".")[-1])
        elif isinstance(node, ast.ImportFrom):
            found.add(node.module)
        elif isinstance(node, ast.Import):
            found.update(alias.name for alias in node.names)
    return found


def test_report_imports_no_module_that_runs_ngspice():
    # ngspice is run through spice.run_job or a subprocess of its own
    modules = {path.stem: path for path in Path(report.__file__).parents[1].rglob("*.py")}
    imported = imports(Path(report.__file__)) & set(modules)

    assert imported == {"files", "kit", "kitleakage", "leftout", "celldata", "paths"}
    for name in imported:
        assert not imports(modules[name]) & {"spice", "subprocess"}, name
    # the modules the command runs are caught by the same test
    assert imports(modules["deviceleakage"]) & {"spice"} and imports(modules["landing"]) & {"spice"}


def test_unmet_refinement_and_grown_windows_are_named():
    from threshager.characterise.celldata import CellData, Refinement
    data = CellData.from_json(cellsetup.cell_data_path(FRESH, CELL).read_text())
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
    from threshager.characterise.celldata import CellData
    data = CellData.from_json(cellsetup.cell_data_path(FRESH, CELL).read_text())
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
    from threshager.characterise.celldata import CellData
    latch = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
    data = [CellData.from_json(cellsetup.cell_data_path(corner, latch).read_text()) for corner in (FRESH, AGED)]
    lines = report.constraint_lines(data, FRESH, AGED)

    rows = [line for line in lines if line.startswith("| setup") or line.startswith("| hold")
            or line.startswith("| min_pulse")]
    assert len(rows) == 2 * 2 * 3 + 3
    setup = next(table for table in data[0].constraints if table.timing_type == "setup_falling")
    aged = next(table for table in data[1].constraints if table.timing_type == "setup_falling")
    first = next(line for line in rows if line.startswith("| setup_falling | rise | 0.01 |"))
    assert f"{setup.rise_constraint[0][0]:.4f} / {aged.rise_constraint[0][0]:.4f}" in first
    assert sum("were probed again 30% short" in line for line in lines) == 2

    # at 1.5 ns the full ramp of SLEEP_B, 2.5 ns, is above the bisected width at both corners
    floored = [line for line in lines if "is the full ramp of SLEEP_B" in line]
    assert len(floored) == 2
    assert all(line.startswith("  - min_pulse_width at 1.5 ns is the full ramp of SLEEP_B (2.5000 ns), above the "
                               "bisected 0.") for line in floored)

    with pytest.raises(report.ReportError, match="not at both"):
        report.constraint_lines(data[:1], FRESH, AGED)


def test_floor_lines_just_inside_and_past_the_floor():
    from dataclasses import replace
    from threshager.characterise.celldata import CellData
    latch = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
    item = CellData.from_json(cellsetup.cell_data_path(FRESH, latch).read_text())
    pulse = next(table for table in item.constraints if table.timing_type == "min_pulse_width")

    def with_record(bisected, floors):
        record = replace(pulse.bisection, bisected=bisected, floors=floors)
        return replace(item, constraints=[replace(pulse, bisection=record)])

    assert report.floor_lines(FRESH, with_record([0.3, 0.3, 0.3], [0.1, 0.3, 0.2])) == []
    lines = report.floor_lines(FRESH, with_record([0.3, 0.3, 0.3], [0.1, 0.30001, 0.2]))
    assert lines == ["  - min_pulse_width at 0.122474 ns is the full ramp of SLEEP_B (0.3000 ns), above the bisected "
                     "0.3000 ns, so that the pulse reaches the rail."]
    with pytest.raises(report.ReportError, match="does not hold a bisected width and a floor"):
        report.floor_lines(FRESH, with_record([0.3, 0.3], [0.1, 0.3, 0.2]))


@pytest.mark.parametrize("seconds, verdict", [(720.0, "within"), (720.1, "over")])
def test_budget_just_past_its_limit(seconds, verdict):
    lines = report.budget_lines([record(2, seconds)])

    assert lines[0].startswith(f"- `thresh-ager build -j 2` took {seconds / 60:.1f} min for 6143 transients, {verdict} "
                               "the 12 min")
    assert len(lines) == 1


def test_unjudged_confirmation_names_its_constraint():
    from threshager.characterise.celldata import CellData
    latch = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
    data = [CellData.from_json(cellsetup.cell_data_path(corner, latch).read_text()) for corner in (FRESH, AGED)]
    hold = next(table for table in data[0].constraints if table.timing_type == "hold_falling")
    hold.bisection.confirmations[0].outcome = "not judged: a case"
    first = hold.bisection.confirmations[0]

    lines = report.constraint_lines(data, FRESH, AGED)

    assert (f"  - hold_falling {first.constraint} at {first.related_slew:g} / {first.constrained_slew:g} ns "
            f"({first.value * 1000:+.1f} ps): not judged: a case.") in lines


# the leakage section

def device(name, kind, nets, volts, amps, channel_pa, gidl_pa):
    """A made-up transistor on 1 V rails: its supply power in pW is the current it draws there in pA."""
    supply_w = sum(current for net, current in zip(nets, amps) if net in ("VPWR", "VPB")) * 1e-12
    return DeviceCurrents(name, kind, nets, volts, tuple(value * 1e-12 for value in amps), channel_pa * 1e-12,
                          gidl_pa * 1e-12, supply_w)


def leakage_pair(order=1):
    """P1 carries the leakage, P2 draws a little through its channel, N1 returns P1's current to VGND."""
    supplies = {"VPWR": 1.0, "VPB": 1.0, "VGND": 0.0, "VNB": 0.0}
    fresh = [device("P1", "pmos", ("Y", "A", "VPWR", "VPB"), (0.0, 1.0, 1.0, 1.0), (-4.6, 0.0, 1.1, 3.5), 1.1, 3.0),
             device("P2", "pmos", ("VPWR", "B", "Z", "VPB"), (1.0, 0.0, 1.0, 1.0), (0.4, 0.0, -0.4, 0.0), 0.4, 0.0),
             device("N1", "nmos", ("Y", "A", "VGND", "VNB"), (0.0, 1.0, 0.0, 0.0), (4.6, 0.0, -4.6, 0.0), 4.6, 0.0)]
    aged = [device("P1", "pmos", ("Y", "g1", "VPWR", "VPB"), (0.0, 1.05, 1.0, 1.0), (-6.3, 0.0, 0.3, 6.0), 0.3, 6.0),
            device("P2", "pmos", ("VPWR", "g2", "Z", "VPB"), (1.0, 0.05, 1.0, 1.0), (0.6, 0.0, -0.6, 0.0), 0.6, 0.0),
            device("N1", "nmos", ("Y", "g3", "VGND", "VNB"), (0.0, 0.95, 0.0, 0.0), (6.3, 0.0, -6.3, 0.0), 6.3, 0.0)]
    return tuple(Breakdown("sky130_fd_sc_hd__lpflow_case_1", corner, "A&!B", supplies, devices[::order], total,
                           total * 1.0001)
                 for corner, devices, total in ((FRESH, fresh, 5.0e-12), (AGED, aged, 6.9e-12)))


def test_leakage_section_by_hand():
    lines = report.device_leakage_lines(*leakage_pair())

    assert lines[0].startswith("lpflow_case_1 in the leakage state A&!B, broken down by transistor")
    assert "a gmin of 1e-15 S" in lines[0]
    assert lines[4] == ("| P1 (pmos) | Y, A, VPWR, VPB | fresh | 0.0000, 1.0000, 1.0000, 1.0000 | -4.6000 | 0.0000 | "
                        "1.1000 | 3.5000 | 3.0000 | 4.6000 |")
    assert lines[5].startswith("| P1 (pmos) | Y, g1, VPWR, VPB | aged | 0.0000, 1.0500, 1.0000, 1.0000 | -6.3000 |")
    assert lines[-4:-1] == [f"| {FRESH} | 5.0000 | 5.0000 | 5.0005 |", f"| {AGED} | 6.9000 | 6.9000 | 6.9007 |", ""]
    # P1 draws 4.6 of 5.0 pW and 6.3 of 6.9 pW, 3.0 of its 4.6 pA and 6.0 of 6.3 pA are GIDL and 3.5 and
    # 6.0 pA come in at VPB; its gate moves 50 mV
    assert lines[-1] == (
        "The PMOS P1 draws 92.0% of the supply power fresh and 91.3% aged, and the state's leakage goes from "
        "5.000 pW to 6.901 pW (+38.0%). Of the current it draws, 65.2% fresh and 95.2% aged is gate-induced drain "
        "leakage, band-to-band tunnelling under the gate edge at the channel end held at 0.000 V, and 76.1% and "
        "95.2% of that current enters at its bulk (VPB). The aged netlist's gate source moves its gate by +50.0 mV, "
        "which widens the voltage from the gate to that end from 1.000 V to 1.050 V, so its GIDL goes from 3.000 pA "
        "to 6.000 pA (+100.0%) while its channel current goes from 1100.00 fA to 300.00 fA."
    )


def test_leakage_section_names_the_carriers_in_netlist_order():
    # with the devices listed backwards, P1 still carries the leakage alone
    assert report.device_leakage_lines(*leakage_pair(-1))[-1].startswith("The PMOS P1 draws 92.0%")


@pytest.mark.parametrize("shares, expected", [
    ((0.6, 0.35, 0.05), ["a", "b"]),
    ((0.05, 0.35, 0.6), ["c", "b"]),
    # just short of and just past 90% with two devices
    ((0.6, 0.299, 0.101), ["a", "b", "c"]),
    ((0.6, 0.301, 0.099), ["a", "b"]),
])
def test_carriers_largest_first_in_both_orders(shares, expected):
    devices = [DeviceCurrents(name, "pmos", ("Y", "A", "VPWR", "VPB"), (0.0,) * 4, (0.0,) * 4, 0.0, 0.0, share * 1e-12)
               for name, share in zip("abc", shares)]
    assert report.carriers(Breakdown("case", FRESH, "A", {}, devices, 1e-12)) == expected


def test_leakage_section_refuses_a_mismatched_or_unheld_pair():
    fresh, aged = leakage_pair()
    with pytest.raises(report.ReportError, match="the breakdowns are of"):
        report.device_leakage_lines(fresh, leakage_pair(-1)[1])
    with pytest.raises(report.ReportError, match="no leakage from build/cells"):
        report.device_leakage_lines(fresh, Breakdown(aged.cell, aged.corner, aged.when, aged.supplies, aged.devices,
                                                     aged.supply_w))
    with pytest.raises(report.ReportError, match="draws 0.000e\\+00 W"):
        report.carriers(Breakdown(aged.cell, aged.corner, aged.when, aged.supplies, [], 0.0))


def test_reuse_sentence_names_the_kept_runs():
    assert report.reuse_sentence({"simulated": 843, "reused": 0}) == ""
    assert report.reuse_sentence({"simulated": 484, "reused": 403}).startswith(
        "It took 403 ngspice results from build/cache, kept by an earlier build, and simulated 484 ")
    with pytest.raises(report.ReportError, match="reused"):
        report.reuse_sentence({"simulated": 843})


def test_committed_sentence_names_the_cells_read_from_models():
    summary = {"model_cells": ["cell_a", "cell_b"], "committed_cells": ["cell_c"]}
    sentence = report.committed_sentence(summary)
    assert sentence.startswith("It measured cell_a, cell_b and read cell_c from their committed data in models/")
    assert report.committed_sentence({"model_cells": ["cell_a"], "committed_cells": []}) == ""
    assert report.committed_sentence({"model_cells": ["cell_a"]}) == ""
