import shutil
from pathlib import Path

import pytest

from threshager import build, cli, drift, report

ROOT = Path(__file__).resolve().parents[1]
INVERTER = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
BUFFER = "sky130_fd_sc_hd__lpflow_clkbufkapwr_8"
FRESH = "tt_025C_1v80"
CELL_COMMANDS = ["build", "characterise", "model", "netlists", "liberty", "report", "aging-report"]
JOBS_COMMANDS = ["build", "characterise", "model", "report", "aging-report", "trends", "dcalc"]


@pytest.fixture
def checkout(tmp_path, monkeypatch):
    """An empty checkout with the library's cell list and no build."""
    (tmp_path / "decks").mkdir()
    (tmp_path / "pyproject.toml").write_text("")
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / build.SIGNOFF_LIMITS, tmp_path / build.SIGNOFF_LIMITS)
    monkeypatch.setenv("THRESHAGER_ROOT", str(tmp_path))
    monkeypatch.chdir(tmp_path)
    return tmp_path


@pytest.fixture
def nothing_runs(monkeypatch):
    def refuse(*args, **kwargs):
        raise AssertionError("a step ran before the input was checked")

    for name in ("extract", "write_corner_netlist", "build_library", "characterise_cells"):
        monkeypatch.setattr(build, name, refuse)
    monkeypatch.setattr(drift, "table", refuse)


def refused(arguments, capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(arguments)
    assert stop.value.code == 2
    return capsys.readouterr().err


# unknown cells

@pytest.mark.parametrize("command", CELL_COMMANDS)
def test_unknown_cell_lists_the_library(command, checkout, nothing_runs, capsys):
    message = refused([command, "--cells", INVERTER, "foo"], capsys)

    assert "argument --cells: unknown cell 'foo'" in message
    assert all(cell in message for cell in build.library_cells())
    assert not (checkout / "build").exists()


@pytest.mark.parametrize("arguments", [
    ["build", "--model-cells", "foo"],
    ["aging-report", "--scan-cells", INVERTER, "foo"],
])
def test_unknown_model_or_scan_cell_is_refused(arguments, checkout, nothing_runs, capsys):
    assert "unknown cell 'foo'" in refused(arguments, capsys)


@pytest.mark.parametrize("name", [INVERTER + "x", INVERTER[:-1], INVERTER.upper()])
def test_near_cell_names_are_refused(name, checkout, nothing_runs, capsys):
    assert f"unknown cell {name!r}" in refused(["netlists", "--cells", name], capsys)


def test_known_cells_reach_the_command(checkout, monkeypatch):
    written = []
    monkeypatch.setattr(build, "extract", lambda cells: written.append(("extract", tuple(cells))))
    monkeypatch.setattr(build, "write_corner_netlist", lambda cell, corner: written.append((cell, corner)) or cell)

    assert cli.main(["netlists", "--cells", INVERTER, BUFFER, "--corners", FRESH]) == 0
    assert written == [("extract", (INVERTER, BUFFER)), (INVERTER, FRESH), (BUFFER, FRESH)]


def test_missing_cell_list_fails(checkout, nothing_runs, capsys):
    (checkout / build.SIGNOFF_LIMITS).unlink()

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
    monkeypatch.setattr(build, "extract", lambda cells: None)
    monkeypatch.setattr(build, "write_corner_netlist", lambda cell, name: written.append(name) or cell)

    assert cli.main(["netlists", "--cells", INVERTER, "--corners", corner]) == 0
    assert written == [corner]


# liberty before a build

def test_liberty_before_a_build_names_the_build(checkout, capsys):
    assert cli.main(["liberty", "--cells", INVERTER, "--corners", FRESH]) == 1

    message = capsys.readouterr().err
    assert f"build/cells/{FRESH}/{INVERTER}.json not found;" in message
    assert "run thresh-ager build (or make build) first" in message
    assert "Errno" not in message
    assert not (checkout / "build" / "lib").exists()


def copy_cell_data(checkout, cell):
    path = checkout / "build" / "cells" / FRESH / f"{cell}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / "build" / "cells" / FRESH / f"{cell}.json", path)


def test_liberty_names_the_one_missing_cell(checkout, capsys):
    copy_cell_data(checkout, INVERTER)

    assert cli.main(["liberty", "--cells", INVERTER, BUFFER, "--corners", FRESH]) == 1

    message = capsys.readouterr().err
    assert f"{FRESH}/{BUFFER}.json not found;" in message and "more cell files" not in message


def test_liberty_counts_the_other_missing_files(checkout, capsys):
    aged = "tt_025C_1v80_10y_in50_summed"

    assert cli.main(["liberty", "--cells", INVERTER, BUFFER, "--corners", FRESH, aged]) == 1

    assert f"{FRESH}/{INVERTER}.json not found and 3 more cell files;" in capsys.readouterr().err


def test_liberty_after_a_build_writes(checkout, monkeypatch):
    copy_cell_data(checkout, INVERTER)
    written = []
    monkeypatch.setattr(cli, "_library", lambda corner, cells, command: written.append((corner, len(cells))))

    assert cli.main(["liberty", "--cells", INVERTER, "--corners", FRESH]) == 0
    assert written == [(FRESH, 1)]


# report before sign-off

def test_report_without_signoff_names_make_signoff(checkout, nothing_runs, monkeypatch, capsys):
    from threshager import deviceleakage

    def refuse(*args):
        raise AssertionError("the leakage ran before the sign-off report was checked")

    monkeypatch.setattr(deviceleakage, "fresh_and_aged", refuse)
    assert cli.main(["report", "--cells", INVERTER]) == 1

    message = capsys.readouterr().err
    assert "build/signoff/bti/report.json not found; run make signoff first" in message


def test_report_with_signoff_goes_on(checkout, monkeypatch):
    from threshager import deviceleakage, landing

    aged = "tt_025C_1v80_10y_in50_summed"
    path = checkout / "build" / "signoff" / "bti" / "report.json"
    path.parent.mkdir(parents=True)
    path.write_text("{}")
    called = []
    monkeypatch.setattr(landing, "worst_at", lambda corner, cells: called.append(("landing", corner)) or "worst")
    monkeypatch.setattr(drift, "table", lambda cells, corner, workers: called.append(("drift", corner, workers)) or "rows")
    monkeypatch.setattr(deviceleakage, "fresh_and_aged",
                        lambda cell, state, fresh, corner: called.append(("leakage", cell, state)) or "pair")
    monkeypatch.setattr(report, "write", lambda *args: called.append(("write", *args)) or "first")

    assert cli.main(["report", "--cells", INVERTER, "-j", "1"]) == 0
    # the runs come before the formatting, which gets their results
    assert called == [("landing", aged), ("drift", aged, 1), ("leakage", report.LEAKAGE_CELL, report.LEAKAGE_STATE),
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
