import json
import shutil
from dataclasses import replace

import pytest

from threshager.kit import cellset, kit, paths
from threshager.model import agingmodel, committed
from threshager.shifts import cornernets

CELL = "sky130_fd_sc_hd__lpflow_isobufsrc_4"
CORNERS = [kit.FRESH_CORNER, "tt_025C_1v80_10y_in50_summed", "tt_025C_1v80_10y_in50_stacked"]


@pytest.mark.parametrize("cell", cellset.library_cells())
def test_the_committed_data_is_current(cell):
    # every committed cell, the CI sample's included, which the build itself does not read
    kept = committed.read(cell, CORNERS)
    assert kept["fresh"].cell == cell and kept["fresh"].corner == kit.FRESH_CORNER
    assert set(CORNERS[1:]) <= set(kept["corners"])
    assert kept["playback"]["cell"] == cell


@pytest.fixture
def checkout(tmp_path, monkeypatch):
    """A checkout of its own: decks, the package source and the committed data copied, the build linked."""
    root = paths.project_root()
    for name in ("decks", "threshager", "models", "signoff"):
        shutil.copytree(root / name, tmp_path / name, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(root / "pyproject.toml", tmp_path / "pyproject.toml")
    (tmp_path / "build").symlink_to(root / "build")
    monkeypatch.setattr(paths, "project_root", lambda: tmp_path)
    return tmp_path


def test_a_changed_deck_is_refused(checkout):
    committed.read(CELL, CORNERS)
    deck = checkout / "decks" / "arc.sp.j2"
    deck.write_text(deck.read_text() + "* one more line\n")
    with pytest.raises(committed.CommittedError, match=r"decks/arc\.sp\.j2 changed since; run make models"):
        committed.read(CELL, CORNERS)


def test_a_changed_stage_source_and_a_new_deck_are_refused(checkout):
    source = checkout / "threshager" / "shifts" / "bti.py"
    source.write_text(source.read_text() + "\n# a comment is a change\n")
    (checkout / "decks" / "extra.sp.j2").write_text("* a deck the data was not made with\n")
    with pytest.raises(committed.CommittedError, match=r"decks/extra\.sp\.j2, threshager/shifts/bti\.py changed"):
        committed.read(CELL, CORNERS)


def test_a_changed_corner_shift_is_refused(checkout, monkeypatch):
    shifts = cornernets.corner_shifts

    def moved(cell, corner):
        found = shifts(cell, corner)
        if corner == "tt_025C_1v80_10y_in50_stacked":
            found[0] = replace(found[0], shift_mv=found[0].shift_mv + 0.001)
        return found

    monkeypatch.setattr(cornernets, "corner_shifts", moved)
    with pytest.raises(committed.CommittedError, match="shifts at tt_025C_1v80_10y_in50_stacked changed since"):
        committed.read(CELL, CORNERS)
    # a corner the build does not ask for is not compared
    committed.read(CELL, CORNERS[:2])


def test_a_model_other_than_the_one_written_with_is_refused(checkout):
    path = agingmodel.committed_model_path(CELL)
    path.write_text(path.read_text().replace('"cell"', '"cell" ', 1))
    with pytest.raises(committed.CommittedError, match="is not the model"):
        committed.read(CELL, CORNERS)


def test_missing_garbled_or_short_data_is_refused(checkout):
    path = committed.data_path(CELL)
    record = json.loads(path.read_text())
    with pytest.raises(committed.CommittedError, match="holds no data at"):
        committed.read(CELL, [*CORNERS, "tt_025C_1v80_1s_in50_summed"])
    del record["playback"]
    path.write_text(json.dumps(record))
    with pytest.raises(committed.CommittedError, match="no committed data"):
        committed.read(CELL, CORNERS)
    path.write_text(path.read_text()[:-40])
    with pytest.raises(committed.CommittedError, match="no committed data"):
        committed.read(CELL, CORNERS)
    path.unlink()
    with pytest.raises(committed.CommittedError, match="run make models"):
        committed.read(CELL, CORNERS)
