import pytest

from threshager.characterise import cellsetup
from threshager.model import leftout
from threshager.characterise.celldata import CellData, CellDataError, worst_table

INVERTER = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
FRESH = "tt_025C_1v80"


@pytest.fixture
def data():
    return CellData.from_json(cellsetup.cell_data_path(FRESH, INVERTER).read_text())


def with_worst(data, rise, fall):
    data.arcs[0].between_points_worst = {"cell_rise": rise, "cell_fall": fall}
    data.between_points_worst = {"cell_rise": rise, "cell_fall": fall}
    return data


@pytest.mark.parametrize("share, missed", [(1.0, False), (1.0001, True), (0.4, False)])
def test_left_out_just_past_the_bound(data, share, missed):
    assert leftout.misses(with_worst(data, share, 0.1)) is missed


@pytest.mark.parametrize("rise, fall, table", [(1.3, 0.2, "cell_rise"), (0.2, 1.3, "cell_fall")])
def test_worst_table_in_both_orders(data, rise, fall, table):
    assert worst_table(with_worst(data, rise, fall)) == ("A to Y", table, 1.3)
    data.arcs[0].between_points_worst = {}
    with pytest.raises(CellDataError):
        worst_table(data)


def test_entry_names_cell_corner_and_error(data):
    item = leftout.entry(with_worst(data, 1.25, 0.2))
    assert item["key"] == f"thresh-ager:left-out:{INVERTER}/{FRESH}"
    assert (item["table"], item["share_of_bound"]) == ("cell_rise", 1.25)


def test_unlisted_item_is_found(data, tmp_path):
    item = leftout.entry(with_worst(data, 1.25, 0.2))
    pending = tmp_path / "pending"
    pending.write_text("# rows\nthresh-ager:trends   not built yet\n")
    assert leftout.unlisted([item], leftout.pending_keys(pending)) == [item]
    pending.write_text(f"{item['key']}   cell_rise misses by 1.25 times the bound\n")
    assert leftout.unlisted([item], leftout.pending_keys(pending)) == []
    pending.write_text("thresh-ager:left-out:*   every left-out cell\n")
    assert leftout.unlisted([item], leftout.pending_keys(pending)) == []


def test_garbled_or_missing_files_fail(tmp_path):
    with pytest.raises(leftout.LeftOutError, match="not found"):
        leftout.read(tmp_path / "left_out.json")
    (tmp_path / "left_out.json").write_text("[{\"cell\": ")
    with pytest.raises(leftout.LeftOutError, match="not JSON"):
        leftout.read(tmp_path / "left_out.json")
    (tmp_path / "left_out.json").write_text("[{\"cell\": \"x\"}]")
    with pytest.raises(leftout.LeftOutError, match="with keys"):
        leftout.read(tmp_path / "left_out.json")
    (tmp_path / "pending").write_text("thresh-ager:left-out:x\n")
    with pytest.raises(leftout.LeftOutError, match="no reason"):
        leftout.pending_keys(tmp_path / "pending")
    with pytest.raises(leftout.LeftOutError, match="not found"):
        leftout.pending_keys(tmp_path / "none")


def test_written_list_reads_back(tmp_path):
    items = [{"key": "thresh-ager:left-out:a/b", "cell": "a", "corner": "b"}]
    assert leftout.read(leftout.write(items, tmp_path / "left_out.json")) == items


def test_an_arc_left_out_needs_its_own_row(tmp_path):
    item = leftout.arc_entry(INVERTER, "A to Y", {"quantity": "delay", "edge": "fall", "error_share": 0.4,
                                                  "change_share": 1.3})
    assert item["key"] == f"thresh-ager:left-out:{INVERTER}/A-Y"
    assert item["share_of_bound"] == 1.3
    pending = tmp_path / "pending"
    pending.write_text(f"thresh-ager:left-out:{INVERTER}/SLEEP-X   another arc\n")
    assert leftout.unlisted([item], leftout.pending_keys(pending)) == [item]
    pending.write_text(f"{item['key']}   delay fall change 1.3 times the bound\n")
    assert leftout.unlisted([item], leftout.pending_keys(pending)) == []


def test_a_pending_row_that_stands_twice_is_refused(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# a comment\nthresh-ager:a   unmet: first\nthresh-ager:b   not built yet\n")
    assert leftout.pending_rows(pending) == {"thresh-ager:a": "unmet: first", "thresh-ager:b": "not built yet"}
    pending.write_text("thresh-ager:a   unmet: first\nthresh-ager:a   unmet: again\n")
    with pytest.raises(leftout.LeftOutError, match="stands twice"):
        leftout.pending_rows(pending)
