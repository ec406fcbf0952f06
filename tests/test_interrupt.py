import json
import os
import shutil
import signal
import subprocess
import sys
from pathlib import Path

import pytest

from threshager.characterise import cellsetup
from threshager.kit import cellset

ROOT = Path(__file__).resolve().parents[1]
CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
COMMAND = ["characterise", "--cells", CELL, "--corners", "tt_025C_1v80", "-j", "2"]
# fields of the cell data that name the run rather than the cell
RUN_FIELDS = {"netlist", "seconds"}


@pytest.fixture
def root(tmp_path):
    """A checkout of its own with the cell already extracted, so the runs and the kept results go under tmp_path."""
    for name in ("decks", "signoff"):
        shutil.copytree(ROOT / name, tmp_path / name)
    shutil.copy(ROOT / "pyproject.toml", tmp_path)
    cellset.extract([CELL])
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    shutil.copy(cellset.extracted_path(CELL), tmp_path / "build" / "extracted")
    return tmp_path


def start(root: Path) -> subprocess.Popen:
    environment = dict(os.environ, THRESHAGER_ROOT=str(root), PYTHONPATH=str(ROOT))
    # a session of its own, so a signal to its group is what Ctrl-C at a terminal sends
    return subprocess.Popen([sys.executable, "-m", "threshager.cli", *COMMAND], cwd=root, env=environment,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, start_new_session=True)


def kept(root: Path) -> int:
    return len(list((root / "build" / "cache").glob("*/*.json")))


def ngspice_in(root: Path) -> list[int]:
    """ngspice processes whose working folder lies under root."""
    found = []
    for entry in Path("/proc").iterdir():
        try:
            if (entry / "comm").read_text().strip() == "ngspice" and os.readlink(entry / "cwd").startswith(str(root)):
                found.append(int(entry.name))
        except (OSError, ValueError):
            continue
    return found


def wait_for(process: subprocess.Popen, ready) -> None:
    while process.poll() is None and not ready():
        try:
            process.wait(0.02)
        except subprocess.TimeoutExpired:
            pass
    assert process.poll() is None, f"the run ended before it could be stopped:\n{process.stderr.read()}"


def stopped_line(stderr: str, name: str) -> str:
    lines = [line for line in stderr.splitlines() if line.strip()]
    assert "Traceback" not in stderr
    assert lines[-1].startswith(f"thresh-ager: stopped by {name}, no ngspice run of ours is left running"), stderr
    assert sum(line.startswith("thresh-ager:") for line in lines) == 1
    return lines[-1]


def cell_data(path: Path) -> dict:
    return {key: value for key, value in json.loads(path.read_text()).items() if key not in RUN_FIELDS}


def test_sigint_after_four_runs_keeps_them_and_the_rerun_does_the_rest(root):
    process = start(root)
    wait_for(process, lambda: kept(root) >= 4)
    os.killpg(process.pid, signal.SIGINT)
    _, stderr = process.communicate()
    assert process.returncode == 130
    line = stopped_line(stderr, "SIGINT")
    assert ngspice_in(root) == []
    stopped_with = kept(root)
    assert f" {stopped_with} finished ngspice results are kept in " in line
    assert not (root / "build" / "direct" / "tt_025C_1v80" / f"{CELL}.json").exists()
    assert not list(root.rglob("*.part"))

    again = start(root)
    _, stderr = again.communicate()
    assert again.returncode == 0, stderr
    summary = json.loads((root / "build" / "direct" / "summary.json").read_text())
    assert summary["reused"] == stopped_with
    assert summary["simulated"] == summary["runs"] - stopped_with > 0
    assert summary["refused"] == 0

    # the same tables as the build's own characterisation, which ran without a stop
    uninterrupted = cellsetup.cell_data_path("tt_025C_1v80", CELL)
    assert uninterrupted.is_file(), f"{uninterrupted} is missing; run make build first"
    assert cell_data(root / "build" / "direct" / "tt_025C_1v80" / f"{CELL}.json") == cell_data(uninterrupted)


def test_sigterm_during_the_first_run_ends_it(root):
    process = start(root)
    wait_for(process, lambda: ngspice_in(root))
    process.send_signal(signal.SIGTERM)
    _, stderr = process.communicate()
    assert process.returncode == 143
    stopped_line(stderr, "SIGTERM")
    assert ngspice_in(root) == []
