import json
import os
import sys
import threading

import pytest

from threshager.kit import files, interrupt
from threshager.spice import runcache, spice

DECK = """* divider kept between runs
.include "divider.sp"
Vin in 0 1
X1 in out divider
.control
op
echo @@point p
let vout = v(out)
print vout
echo @@end p
.endc
.end
"""


def divider(lower: str) -> str:
    return f".subckt divider in out\nR1 in out 1k\nR2 out 0 {lower}\n.ends\n"


@pytest.fixture
def root(tmp_path, monkeypatch):
    """A checkout of its own, so the kept runs go under tmp_path/build/cache."""
    (tmp_path / "decks").mkdir()
    (tmp_path / "pyproject.toml").write_text("")
    monkeypatch.setenv("THRESHAGER_ROOT", str(tmp_path))
    (tmp_path / "divider.sp").write_text(divider("1k"))
    return tmp_path


def run(root, deck=DECK):
    before = (runcache.tally.simulated, runcache.tally.reused, runcache.tally.refused)
    result = spice.run_job(spice.Job("divider", deck.replace("divider.sp", str(root / "divider.sp")),
                                     {"p": ["vout"]}), root / "runs")
    after = (runcache.tally.simulated, runcache.tally.reused, runcache.tally.refused)
    counts = dict(zip(("simulated", "reused", "refused"), (a - b for a, b in zip(after, before))))
    return result.points["p"].values["vout"], counts


def test_an_unchanged_deck_is_reused(root):
    assert run(root) == (pytest.approx(0.5), {"simulated": 1, "reused": 0, "refused": 0})
    assert run(root) == (pytest.approx(0.5), {"simulated": 0, "reused": 1, "refused": 0})
    assert runcache.kept(root / "build") == 1


def test_a_changed_netlist_is_simulated_again(root):
    run(root)
    (root / "divider.sp").write_text(divider("3k"))
    assert run(root) == (pytest.approx(0.75), {"simulated": 1, "reused": 0, "refused": 0})
    assert runcache.kept(root / "build") == 2


def test_a_changed_deck_is_simulated_again(root):
    run(root)
    assert run(root, DECK.replace("Vin in 0 1", "Vin in 0 2")) == (pytest.approx(1.0),
                                                                  {"simulated": 1, "reused": 0, "refused": 0})


def test_a_changed_file_two_includes_down_is_simulated_again(root):
    (root / "resistor.sp").write_text(".param lower=1k\n")
    (root / "divider.sp").write_text(f'.include "resistor.sp"\n{divider("lower")}')
    run(root)
    (root / "resistor.sp").write_text(".param lower=3k\n")
    assert run(root) == (pytest.approx(0.75), {"simulated": 1, "reused": 0, "refused": 0})


@pytest.mark.parametrize("garble", [
    lambda record: "{not json",
    lambda record: json.dumps({**record, "key": "0" * 64}),
    lambda record: json.dumps({**record, "format": runcache.FORMAT + 1}),
    lambda record: json.dumps({**record, "output": record["output"].replace("@@end p", "")}),
    lambda record: json.dumps({**record, "output": record["output"].replace("vout", "other")}),
])
def test_a_garbled_kept_result_is_refused_and_simulated_again(root, garble):
    run(root)
    [kept] = (root / "build" / "cache").glob("*/*.json")
    kept.write_text(garble(json.loads(kept.read_text())))
    assert run(root) == (pytest.approx(0.5), {"simulated": 1, "reused": 0, "refused": 1})
    assert run(root) == (pytest.approx(0.5), {"simulated": 0, "reused": 1, "refused": 0})


def test_a_failed_run_is_not_kept(root):
    with pytest.raises(spice.SpiceError):
        run(root, DECK.replace("print vout", "print nothing_here"))
    assert runcache.kept(root / "build") == 0


def test_a_missing_include_runs_without_a_key_and_fails(root):
    (root / "divider.sp").unlink()
    with pytest.raises(spice.SpiceError):
        run(root)
    assert runcache.kept(root / "build") == 0
    with pytest.raises(runcache.CacheError, match="divider.sp"):
        runcache.key(DECK.replace("divider.sp", str(root / "divider.sp")), root, spice.ngspice())


def test_a_one_word_lib_opens_a_section_and_a_two_word_lib_reads_a_file(tmp_path):
    (tmp_path / "models.sp").write_text(".lib tt\n.param x=1\n.endl tt\n")
    first = runcache.key(f'.lib "{tmp_path / "models.sp"}" tt\n', tmp_path, spice.ngspice())
    (tmp_path / "models.sp").write_text(".lib tt\n.param x=2\n.endl tt\n")
    assert runcache.key(f'.lib "{tmp_path / "models.sp"}" tt\n', tmp_path, spice.ngspice()) != first


def test_a_file_is_written_whole_or_not_at_all(tmp_path, monkeypatch):
    path = tmp_path / "kept" / "table.json"
    files.write_text(path, "old")

    def broken(self, target):
        raise OSError("disk full")

    monkeypatch.setattr(type(path), "replace", broken)
    with pytest.raises(OSError):
        files.write_text(path, "new")
    assert path.read_text() == "old"
    assert sorted(item.name for item in path.parent.iterdir()) == ["table.json"]


def test_a_stop_ends_a_running_child_and_refuses_the_next(tmp_path):
    raised = []

    finished = tmp_path / "finished"

    def sleeper():
        try:
            # one process, so that it is our own child and reaped when the run returns
            interrupt.run([sys.executable, "-c", f"import time; time.sleep(20); open({str(finished)!r}, 'w')"])
        except interrupt.Stopped as stop:
            raised.append(stop.number)

    worker = threading.Thread(target=sleeper)
    try:
        worker.start()
        while worker.is_alive() and not interrupt.running():
            worker.join(0.01)
        [pid] = interrupt.running()
        interrupt.stop(2)
        worker.join()
        assert raised == [2]
        assert interrupt.running() == []
        with pytest.raises(ProcessLookupError):
            os.kill(pid, 0)
        assert not finished.exists()
        marker = tmp_path / "started"
        with pytest.raises(interrupt.Stopped):
            interrupt.run(["touch", str(marker)])
        assert not marker.exists()
        with pytest.raises(interrupt.Stopped):
            spice.run_job(spice.Job("never", DECK, {"p": ["vout"]}), tmp_path)
        assert not (tmp_path / "worker1").exists() and not any(tmp_path.rglob("never.sp"))
    finally:
        interrupt.reset()
