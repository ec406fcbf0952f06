import json
from dataclasses import replace
import os
import shutil
import stat
from pathlib import Path

import pytest

from madeup import made_up_model
from threshager import build, cli
from threshager.characterise import cellsetup, characterise, constraint
from threshager.formats import liberty
from threshager.kit import cellset, files, lef
from threshager.model import aged, agingmodel, committed, modelbuild, playback
from threshager.shifts import cornernets
from threshager.studies import agingreport, drift, report
from threshager.characterise.celldata import CellData

ROOT = Path(__file__).resolve().parents[1]
INVERTER = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
BUFFER = "sky130_fd_sc_hd__lpflow_clkbufkapwr_8"
ISOLATION = "sky130_fd_sc_hd__lpflow_inputiso0p_1"
FRESH = "tt_025C_1v80"
AGED = "tt_025C_1v80_10y_in50_summed"
CELL_COMMANDS = ["build", "characterise", "model", "netlists", "liberty", "report", "aging-report"]
JOBS_COMMANDS = ["build", "characterise", "model", "report", "aging-report", "trends", "dcalc"]
WORKERS_FAULT = "the number of workers must be a whole number of 1 or more"


@pytest.fixture
def checkout(tmp_path, monkeypatch):
    """An empty checkout with the library's cell list and no build."""
    (tmp_path / "decks").mkdir()
    (tmp_path / "pyproject.toml").write_text("")
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / cellset.SIGNOFF_LIMITS, tmp_path / cellset.SIGNOFF_LIMITS)
    monkeypatch.setenv("THRESHAGER_ROOT", str(tmp_path))
    monkeypatch.chdir(tmp_path)
    return tmp_path


@pytest.fixture
def nothing_runs(monkeypatch):
    def refuse(*args, **kwargs):
        raise AssertionError("a step ran before the input was checked")

    for module, name in ((cellset, "extract"), (cornernets, "write_corner_netlist"), (build, "build_library"),
                         (build, "characterise_cells")):
        monkeypatch.setattr(module, name, refuse)
    monkeypatch.setattr(drift, "table", refuse)


def refused(arguments, capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(arguments)
    assert stop.value.code == 2
    return capsys.readouterr().err


def listing(folder):
    """Every file under the folder with its bytes."""
    return {path: path.read_bytes() for path in sorted(folder.rglob("*")) if path.is_file()}


def failed(arguments, capsys):
    """The one error line of a command refused after its arguments were read."""
    assert cli.main(arguments) == 1
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("thresh-ager: ")
    return lines[0].removeprefix("thresh-ager: ")


# unknown cells

@pytest.mark.parametrize("command", CELL_COMMANDS)
def test_unknown_cell_lists_the_library(command, checkout, nothing_runs, capsys):
    message = refused([command, "--cells", INVERTER, "foo"], capsys)

    assert "argument --cells: unknown cell 'foo'" in message
    for cell in cellset.library_cells():
        short = cell.removeprefix("sky130_fd_sc_hd__")
        assert f"{cell} ({short} or {short.removeprefix('lpflow_')})" in message
    assert not (checkout / "build").exists()


@pytest.mark.parametrize("arguments", [
    ["build", "--model-cells", "foo"],
    ["aging-report", "--scan-cells", INVERTER, "foo"],
])
def test_unknown_model_or_scan_cell_is_refused(arguments, checkout, nothing_runs, capsys):
    assert "unknown cell 'foo'" in refused(arguments, capsys)


@pytest.mark.parametrize("name", [INVERTER + "x", INVERTER[:-1], INVERTER.upper(), "clkinvkapwr", "clkinvkapwr_2x",
                                  "lpflow_clkinvkapwr", "sky130_fd_sc_hd__clkinvkapwr_2", "CLKINVKAPWR_2"])
def test_near_cell_names_are_refused(name, checkout, nothing_runs, capsys):
    assert f"unknown cell {name!r}" in refused(["netlists", "--cells", name], capsys)


def test_short_names_become_the_full_name(checkout, monkeypatch):
    written = []
    monkeypatch.setattr(cellset, "extract", lambda cells: written.append(("extract", tuple(cells))))
    monkeypatch.setattr(cornernets, "write_corner_netlist", lambda cell, corner: written.append((cell, corner)) or cell)

    # a cell named twice is written once
    arguments = ["netlists", "--cells", "clkinvkapwr_2", "lpflow_clkbufkapwr_8", ISOLATION, INVERTER, "--corners", FRESH]
    assert cli.main(arguments) == 0
    assert written == [("extract", (INVERTER, BUFFER, ISOLATION)), (INVERTER, FRESH), (BUFFER, FRESH),
                       (ISOLATION, FRESH)]


def test_short_model_cells_become_the_full_name(checkout, monkeypatch):
    called = []
    monkeypatch.setattr(build, "build_library", lambda cells, aged, model_cells, *rest: called.append(model_cells) or [])
    monkeypatch.setattr(cli, "_library", lambda *arguments: None)

    assert cli.main(["build", "--cells", "clkinvkapwr_2", "inputiso0p_1", "--model-cells", "lpflow_inputiso0p_1",
                     "--corners", FRESH, "-j", "1"]) == 0
    assert called == [[ISOLATION]]


def test_short_scan_cells_become_the_full_name(checkout, monkeypatch):
    called = []
    monkeypatch.setattr(agingreport, "write", lambda cells, scan, workers, command: called.append((cells, scan)) or "x")

    assert cli.main(["aging-report", "--cells", "inputiso0p_1", "--scan-cells", "clkinvkapwr_2", "-j", "1"]) == 0
    assert called == [([ISOLATION], [INVERTER])]


def test_known_cells_reach_the_command(checkout, monkeypatch):
    written = []
    monkeypatch.setattr(cellset, "extract", lambda cells: written.append(("extract", tuple(cells))))
    monkeypatch.setattr(cornernets, "write_corner_netlist", lambda cell, corner: written.append((cell, corner)) or cell)

    assert cli.main(["netlists", "--cells", INVERTER, BUFFER, "--corners", FRESH]) == 0
    assert written == [("extract", (INVERTER, BUFFER)), (INVERTER, FRESH), (BUFFER, FRESH)]


def test_missing_cell_list_fails(checkout, nothing_runs, capsys):
    (checkout / cellset.SIGNOFF_LIMITS).unlink()

    message = refused(["netlists", "--cells", INVERTER], capsys)

    assert "bti.limits.toml: no [library] cells list" in message


# corners

@pytest.mark.parametrize("corner, problem", [
    ("tt_025C_1v80_1e-5_in50_summed", "stress time '1e-5' is not a number followed by s or y"),
    ("tt_025C_1v80_-1s_in50_summed", "stress time '-1s' is not a number followed by s or y"),
    ("tt_025C_1v80_0s_in50_summed", "stress time '0s' must be finite and above zero"),
    ("ss_100C_1v60_10y_in50_summed", f"only {FRESH} is characterised"),
])
def test_bad_corner_fails_before_anything_runs(corner, problem, checkout, nothing_runs, capsys):
    message = refused(["netlists", "--cells", INVERTER, "--corners", FRESH, corner], capsys)

    assert f"argument --corners: corner {corner!r}" in message and problem in message


def test_negative_exponent_corner_is_taken(checkout, monkeypatch):
    corner = "tt_025C_1v80_1e-5s_in50_summed"
    written = []
    monkeypatch.setattr(cellset, "extract", lambda cells: None)
    monkeypatch.setattr(cornernets, "write_corner_netlist", lambda cell, name: written.append(name) or cell)

    assert cli.main(["netlists", "--cells", INVERTER, "--corners", corner]) == 0
    assert written == [corner]


# liberty before a build

def made_up_data(cell, corner):
    return CellData(cell, corner, "", 1.0, [0.1], [0.001], [], [], [], [], [], {"cell_rise": 0.1}, 0, 0, 0.0)


def write_cell_data(checkout, cells, corners, folder="cells"):
    for corner in corners:
        for cell in cells:
            path = checkout / "build" / folder / corner / f"{cell}.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(made_up_data(cell, corner).to_json())


def library_cells_in(path):
    return [line.removeprefix("cell (").removesuffix(")") for line in path.read_text().splitlines()]


@pytest.fixture
def whole_library(checkout, monkeypatch):
    """Made-up files of a build of the whole library at two corners, and a Liberty writer that lists the cells."""
    cells = cellset.library_cells()
    write_cell_data(checkout, cells, [FRESH, AGED])
    for corner in (FRESH, AGED):
        path = checkout / "build" / "lib" / f"bti_{corner}.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("".join(f"cell ({cell})\n" for cell in cells))
    (checkout / "build" / "left_out.json").write_text("[]")
    (checkout / "build" / "cells" / "summary.json").write_text(json.dumps({"model_cells": cells}))
    (checkout / "build" / "aging").mkdir()
    (checkout / "build" / "aging" / f"{INVERTER}.json").write_text("{}")
    (checkout / "build" / "playback").mkdir()
    (checkout / "build" / "playback" / f"{INVERTER}.json").write_text("{}")
    monkeypatch.setattr(liberty, "write", lambda data, header, corner, command:
                        "".join(f"cell ({item.cell})\n" for item in data))
    return listing(checkout / "build")


def test_liberty_before_a_build_names_the_build(checkout, capsys):
    assert cli.main(["liberty", "--corners", FRESH]) == 1

    message = capsys.readouterr().err
    assert f"build/cells/{FRESH}/{cellset.library_cells()[0]}.json not found and 5 more cell files;" in message
    assert "run thresh-ager build (or make build) first, which characterises the cells into build/cells" in message
    assert "Errno" not in message
    assert not (checkout / "build" / "lib").exists()


def test_model_before_a_build_names_the_build(checkout, nothing_runs, monkeypatch, capsys):
    monkeypatch.setattr(modelbuild, "characterise", lambda *rest: pytest.fail("a model was built without fresh data"))

    message = failed(["model", "--cells", INVERTER, "-j", "1"], capsys)

    assert message.endswith(f"build/cells/{FRESH}/{INVERTER}.json not found; run thresh-ager build (or make build) "
                            "first, which characterises the cells into build/cells")
    assert not (checkout / "build").exists()


def test_liberty_of_fewer_cells_names_the_partial_build(checkout, whole_library, capsys):
    assert cli.main(["liberty", "--cells", INVERTER, "--corners", FRESH]) == 1

    message = capsys.readouterr().err
    assert f"build/partial/cells/{FRESH}/{INVERTER}.json not found;" in message
    assert f"run thresh-ager build --cells {INVERTER} first, which characterises the cells into build/partial/cells" \
        in message
    assert listing(checkout / "build") == whole_library


def test_liberty_names_the_one_missing_cell(checkout, capsys):
    write_cell_data(checkout, [INVERTER], [FRESH], "partial/cells")

    assert cli.main(["liberty", "--cells", INVERTER, BUFFER, "--corners", FRESH]) == 1

    message = capsys.readouterr().err
    assert f"partial/cells/{FRESH}/{BUFFER}.json not found;" in message and "more cell files" not in message


def test_liberty_counts_the_other_missing_files(checkout, capsys):
    assert cli.main(["liberty", "--cells", INVERTER, BUFFER, "--corners", FRESH, AGED]) == 1

    assert f"{FRESH}/{INVERTER}.json not found and 3 more cell files;" in capsys.readouterr().err


def test_liberty_of_the_whole_list_writes_build_lib(checkout, whole_library, capsys):
    assert cli.main(["liberty", "--corners", FRESH]) == 0

    assert library_cells_in(checkout / "build" / "lib" / f"bti_{FRESH}.lib") == cellset.library_cells()
    assert not (checkout / "build" / "partial").exists()
    assert "partial" not in capsys.readouterr().out


@pytest.mark.parametrize("count", [1, 5])
def test_liberty_of_fewer_cells_leaves_the_whole_library(count, checkout, whole_library, capsys):
    cells = cellset.library_cells()[:count]
    write_cell_data(checkout, cells, [FRESH], "partial/cells")
    before = listing(checkout / "build")

    assert cli.main(["liberty", "--cells", *cells, "--corners", FRESH]) == 0

    after = listing(checkout / "build")
    assert {path: after[path] for path in before} == before
    assert library_cells_in(checkout / "build" / "partial" / "lib" / f"bti_{FRESH}.lib") == cells
    assert set(after) - set(before) == {checkout / "build" / "partial" / "lib" / f"bti_{FRESH}.lib"}
    out = capsys.readouterr().out
    assert f"Liberty of {count} of the library's 6 cells goes from build/partial/cells to build/partial/lib, " \
           "and build/lib is left as it is" in out



@pytest.mark.parametrize("fresh_load, aged_load", [(0.0084, 0.00841), (0.00841, 0.0084)])
def test_liberty_of_corners_whose_constraint_loads_differ_is_refused(checkout, whole_library, fresh_load, aged_load,
                                                                     capsys):
    latch = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
    for corner, load in ((FRESH, fresh_load), (AGED, aged_load)):
        table = constraint.ConstraintTable("D", "SLEEP_B", "setup_falling", load, [0.01], [0.01], [[0.1]], [[0.1]],
                                           constraint.Bisection([-3.0, 3.0], 13, 15, 0.0007))
        path = checkout / "build" / "cells" / corner / f"{latch}.json"
        path.write_text(replace(made_up_data(latch, corner), constraints=[table]).to_json())
    before = listing(checkout / "build")

    assert cli.main(["liberty", "--corners", FRESH, AGED]) == 1
    assert "constraint tables bisected at different output loads" in capsys.readouterr().err
    assert listing(checkout / "build") == before

# a build of fewer cells

@pytest.fixture
def made_up_build(monkeypatch):
    """build_cell on made-up data: every step that would run ngspice or signoff gives made-up results."""
    monkeypatch.setattr(cellset, "extract", lambda cells: None)
    monkeypatch.setattr(cornernets, "write_corner_netlist", lambda cell, corner: None)
    monkeypatch.setattr(cornernets, "check_landing", lambda cell, corner: [])
    monkeypatch.setattr(cellsetup, "setup_for", lambda cell, *rest: cell)
    monkeypatch.setattr(characterise, "characterise", lambda cell, area: made_up_data(cell, FRESH))
    monkeypatch.setattr(lef, "area", lambda kit, cell: 1.0)
    monkeypatch.setattr(modelbuild, "characterise", lambda *rest: made_up_model())
    monkeypatch.setattr(agingmodel, "read", lambda path, cell: made_up_model())
    monkeypatch.setattr(agingmodel, "check_fresh", lambda *rest: None)

    def made_up_playback(cell, model, executor, progress=None, build_folder=""):
        files.write_text(playback.result_path(cell, build_folder), "{}")
        return {"missed": {}, "runs": 0, "transients": 0}

    monkeypatch.setattr(playback, "run", made_up_playback)
    monkeypatch.setattr(aged, "corner_data", lambda cell, corner, *rest: made_up_data(cell, corner))
    # a cell outside --model-cells reads made-up committed data
    monkeypatch.setattr(committed, "read", lambda cell, corners: {
        "fresh": made_up_data(cell, FRESH), "corners": {corner: {} for corner in corners},
        "playback": {"missed": {}, "runs": 0, "transients": 0}})
    monkeypatch.setattr(committed, "aged_parts", lambda measured, corner: ([], []))


@pytest.mark.parametrize("names", [["clkinvkapwr_2"], cellset.library_cells()[:5]])
def test_build_of_fewer_cells_leaves_the_whole_library(names, checkout, whole_library, made_up_build, capsys):
    cells = [cellset.full_cell_name(name) for name in names]

    assert cli.main(["build", "--cells", *names, "--corners", FRESH, AGED, "-j", "1"]) == 0

    after = listing(checkout / "build")
    assert {path: after[path] for path in whole_library} == whole_library
    partial = checkout / "build" / "partial"
    expected = {partial / "left_out.json", partial / "cells" / "summary.json"}
    for corner in (FRESH, AGED):
        expected |= {partial / "lib" / f"bti_{corner}.lib"}
        expected |= {partial / "cells" / corner / f"{cell}.json" for cell in cells}
        assert library_cells_in(partial / "lib" / f"bti_{corner}.lib") == cells
    expected |= {partial / "aging" / f"{cell}.json" for cell in cells}
    expected |= {partial / "playback" / f"{cell}.json" for cell in cells}
    assert set(after) - set(whole_library) == expected
    assert json.loads((partial / "cells" / "summary.json").read_text())["cells"] == cells
    out = capsys.readouterr().out
    assert f"building {len(cells)} of the library's 6 cells: the cell data, models, left-out list, summary and " \
           "libraries go to build/partial" in out
    assert f"wrote {partial / 'lib' / f'bti_{FRESH}.lib'}" in out


def test_build_of_the_whole_list_writes_build_lib(checkout, whole_library, made_up_build, capsys):
    assert cli.main(["build", "--model-cells", "--corners", FRESH, AGED, "-j", "1"]) == 0

    for corner in (FRESH, AGED):
        assert library_cells_in(checkout / "build" / "lib" / f"bti_{corner}.lib") == cellset.library_cells()
    assert not (checkout / "build" / "partial").exists()
    assert "partial" not in capsys.readouterr().out


# workers, kit and tools

def jobs_arguments(command):
    extra = {"dcalc": ["design.v", "--ports", "ports.toml", "--spef", "design.spef"]}
    return [command, *extra.get(command, [])]


def one_worker(command):
    return [command, "-j", "1"] if command in JOBS_COMMANDS else [command]


@pytest.fixture
def characterised(monkeypatch):
    """The workers that reach characterise_cells, which stands in for the runs."""
    workers = []
    monkeypatch.setattr(build, "characterise_cells", lambda cells, corners, count, *rest: workers.append(count) or [])
    return workers


@pytest.mark.parametrize("jobs, environment", [(["-j", "1"], None), (["-j", "1"], "0"), ([], "1")])
def test_one_worker_is_taken_by_either_route(jobs, environment, checkout, characterised, monkeypatch):
    monkeypatch.delenv("THRESHAGER_WORKERS", raising=False)
    if environment is not None:
        monkeypatch.setenv("THRESHAGER_WORKERS", environment)

    assert cli.main(["characterise", "--cells", INVERTER, "--corners", FRESH, *jobs]) == 0
    assert characterised == [1]


@pytest.mark.parametrize("command", JOBS_COMMANDS)
@pytest.mark.parametrize("value", ["0", "-1", "two", "1.5", ""])
def test_no_workers_is_refused_before_anything_runs(command, value, checkout, nothing_runs, monkeypatch, capsys):
    monkeypatch.delenv("THRESHAGER_WORKERS", raising=False)
    before = listing(checkout)

    assert failed([*jobs_arguments(command), "-j", value], capsys) == f"-j {value}: {WORKERS_FAULT}"
    assert listing(checkout) == before


@pytest.mark.parametrize("command", JOBS_COMMANDS)
@pytest.mark.parametrize("value", ["0", "-1", "two"])
def test_no_workers_from_the_environment_is_refused_alike(command, value, checkout, nothing_runs, monkeypatch, capsys):
    monkeypatch.setenv("THRESHAGER_WORKERS", value)
    before = listing(checkout)

    assert failed(jobs_arguments(command), capsys) == f"THRESHAGER_WORKERS={value}: {WORKERS_FAULT}"
    assert listing(checkout) == before


def fake_tool(folder, name, record):
    """An executable that notes its arguments in record and does nothing else."""
    folder.mkdir(exist_ok=True)
    path = folder / name
    path.write_text(f"#!/bin/sh\necho \"$@\" >> {record}\n")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)


@pytest.fixture
def fake_signoff(tmp_path, monkeypatch):
    """signoff on PATH is a stand-in that notes each call outside build/, so a call would be seen."""
    record = tmp_path / "signoff_calls"
    fake_tool(tmp_path / "bin", "signoff", record)
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}{os.pathsep}{os.environ['PATH']}")
    return record


def test_fake_signoff_is_seen_when_the_kit_is_found(checkout, fake_signoff, capsys):
    message = failed(["netlists", "--cells", INVERTER, "--corners", FRESH], capsys)

    assert f"signoff extract wrote no {cellset.extracted_path(INVERTER)}" in message
    assert fake_signoff.read_text() == f"extract {cellset.SIGNOFF_CONFIG} {INVERTER}\n"


@pytest.mark.parametrize("command", ["build", "characterise", "netlists", "report", "trends"])
@pytest.mark.parametrize("pdk_root, problem", [
    (None, "PDK_ROOT is not set; it must name the folder that holds sky130A"),
    ("nokit", "kit 'sky130' not found at "),
])
def test_missing_kit_is_refused_before_signoff_extract(command, pdk_root, problem, checkout, fake_signoff,
                                                       monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    if pdk_root is not None:
        monkeypatch.setenv("PDK_ROOT", str(checkout / pdk_root))
    before = listing(checkout)

    assert failed(one_worker(command), capsys).startswith(problem)
    assert not fake_signoff.exists()
    assert listing(checkout) == before


@pytest.mark.parametrize("missing", ["libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib",
                                     "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef",
                                     "libs.tech/combined/sky130.lib.spice"])
def test_kit_without_one_of_its_files_is_refused(missing, checkout, fake_signoff, monkeypatch, capsys):
    kit_copy = checkout / "pdk" / "sky130A"
    for name in ["libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib",
                 "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef", "libs.tech/combined/sky130.lib.spice"]:
        if name != missing:
            (kit_copy / name).parent.mkdir(parents=True, exist_ok=True)
            (kit_copy / name).write_text("")
    monkeypatch.setenv("PDK_ROOT", str(checkout / "pdk"))

    assert failed(["build", "--cells", INVERTER, "-j", "1"], capsys).endswith(f"{kit_copy / missing} not found")
    assert not fake_signoff.exists()
    assert not (checkout / "build").exists()


@pytest.fixture
def bare_path(tmp_path, monkeypatch):
    """A PATH of one folder, holding only the tools a test puts there."""
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    return tmp_path / "bin"


@pytest.mark.parametrize("command", ["build", "characterise", "model", "netlists", "report", "aging-report", "trends"])
def test_missing_ngspice_is_refused_before_anything_runs(command, checkout, nothing_runs, bare_path, capsys):
    fake_tool(bare_path, "signoff", checkout / "signoff_calls")

    assert failed(one_worker(command), capsys) == "ngspice is not on PATH (ngspice runs every simulation)"
    assert not (checkout / "build").exists() and not (checkout / "signoff_calls").exists()


def test_missing_signoff_is_refused_when_a_cell_needs_extraction(checkout, nothing_runs, bare_path, capsys):
    fake_tool(bare_path, "ngspice", checkout / "ngspice_calls")

    message = failed(["build", "--cells", INVERTER, "-j", "1"], capsys)

    assert message == "signoff is not on PATH (signoff extract extracts the cells into build/extracted)"
    assert not (checkout / "build").exists()


def test_signoff_is_not_needed_once_the_cells_are_extracted(checkout, bare_path, monkeypatch):
    fake_tool(bare_path, "ngspice", checkout / "ngspice_calls")
    cellset.extracted_path(INVERTER).parent.mkdir(parents=True)
    cellset.extracted_path(INVERTER).write_text("")
    written = []
    monkeypatch.setattr(cornernets, "write_corner_netlist", lambda cell, corner: written.append(cell) or cell)

    assert cli.main(["netlists", "--cells", INVERTER, "--corners", FRESH]) == 0
    assert written == [INVERTER]


# report before sign-off

def test_report_without_signoff_names_make_signoff(checkout, nothing_runs, monkeypatch, capsys):
    from threshager.studies import deviceleakage

    def refuse(*args):
        raise AssertionError("the leakage ran before the sign-off report was checked")

    monkeypatch.setattr(deviceleakage, "fresh_and_aged", refuse)
    assert cli.main(["report", "--cells", INVERTER]) == 1

    message = capsys.readouterr().err
    assert "build/signoff/bti/report.json not found; run make signoff first" in message


def test_report_with_signoff_goes_on(checkout, monkeypatch):
    from threshager.shifts import landing
    from threshager.studies import deviceleakage

    aged = "tt_025C_1v80_10y_in50_summed"
    path = checkout / "build" / "signoff" / "bti" / "report.json"
    path.parent.mkdir(parents=True)
    path.write_text("{}")
    called = []
    monkeypatch.setattr(landing, "worst_at", lambda corner, cells: called.append(("landing", corner)) or "worst")
    monkeypatch.setattr(drift, "table", lambda cells, corner, statistics, workers:
                        called.append(("drift", corner, statistics, workers)) or "rows")
    monkeypatch.setattr(deviceleakage, "fresh_and_aged",
                        lambda cell, state, fresh, corner: called.append(("leakage", cell, state)) or "pair")
    monkeypatch.setattr(report, "write", lambda *args: called.append(("write", *args)) or "first")

    assert cli.main(["report", "--cells", INVERTER, "-j", "1"]) == 0
    # the runs come before the formatting, which gets their results
    assert called == [("landing", aged), ("drift", aged, report.STATISTICS, 1),
                      ("leakage", report.LEAKAGE_CELL, report.LEAKAGE_STATE),
                      ("write", [INVERTER], FRESH, aged, "rows", "worst", "pair")]


# help

def help_text(command, capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main([command, "--help"])
    assert stop.value.code == 0
    return " ".join(capsys.readouterr().out.split())


@pytest.mark.parametrize("command", CELL_COMMANDS)
def test_cells_help_names_the_default(command, capsys):
    assert "--cells CELL [CELL ...] cells (default: the library's list in signoff/bti.limits.toml)" \
        in help_text(command, capsys)


@pytest.mark.parametrize("command", ["build", "characterise", "netlists", "liberty", "report"])
def test_corners_help_lists_the_default(command, capsys):
    text = help_text(command, capsys)
    default = cli.CORNERS if command != "report" else [FRESH, "tt_025C_1v80_10y_in50_summed"]

    assert f"(default: {' '.join(default)})" in text


@pytest.mark.parametrize("command", JOBS_COMMANDS)
def test_jobs_help_names_the_environment(command, capsys):
    assert "(default: THRESHAGER_WORKERS, else the cores available)" in help_text(command, capsys)
