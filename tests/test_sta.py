from pathlib import Path

import pytest

from threshager import cli
from threshager.formats import sdf
from threshager.kit import paths
from threshager.studies import dcalcreport
from threshager.timing import dcalc, sta

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "sta" / "allcells.v"
PORTS = ROOT / "sta" / "allcells.toml"
AGED = "tt_025C_1v80_10y_in50_summed"


def timed(corner, tmp_path):
    return dcalcreport.opensta(corner, tmp_path, "pytest tests/test_sta.py")


@pytest.mark.parametrize("corner", ["tt_025C_1v80", AGED])
def test_report_dcalc_and_sdf_paths_agree_with_the_calculator(corner, tmp_path):
    timing, report = timed(corner, tmp_path)

    # the SPEF annotates every driver in full, and the SDF every cell arc and check
    assert (report.unannotated, report.partial) == (0, 0)
    assert report.annotated == {"cell arcs": (13, 13, 0), "cell setup arcs": (1, 1, 0), "cell hold arcs": (1, 1, 0),
                                "cell width arcs": (1, 1, 0)}

    arcs = sta.arc_differences(timing, report)
    assert len(arcs) >= 2 * 2 * 13 + 5
    assert sta.misses(arcs) == []
    paths_found = sta.path_differences(timing, report)
    assert len(paths_found) >= len(timing.worst) - 1
    assert sta.misses(paths_found) == []


def test_sdf_of_every_instance_at_its_own_stress(monkeypatch, tmp_path):
    # the ports' duties carried through the design give each instance its own shifts, so the SDF's delays
    # differ from any corner's and OpenSTA's paths follow the SDF alone; the latch's checks, which a build
    # bisects on its own netlist, are the fresh ones here, to keep the test short
    fresh = {}

    def direct(cell, shifts):
        fresh[cell] = shifts
        return dcalcreport.setup()[1][cell].fresh.constraints

    stress = dcalc.Stress("10y", "summed")
    timing, report = dcalcreport.opensta("tt_025C_1v80", tmp_path, "pytest tests/test_sta.py", stress, direct)
    assert list(fresh) == ["sky130_fd_sc_hd__lpflow_inputisolatch_1"]
    assert report.annotated["cell arcs"] == (13, 13, 0)
    assert timing.shifts["u1"] != timing.shifts["u6"]
    routes = sta.path_differences(timing, report)
    assert len(routes) >= len(timing.worst) - 1
    assert sta.misses(routes) == []


def test_commands_write_what_opensta_reads(tmp_path):
    # the spef and dcalc commands, at the aged corner's stress, give the files the comparison above reads
    assert cli.main(["spef", str(DESIGN), "--ports", str(PORTS)]) == 0
    spef_path = paths.build() / "spef" / "allcells.spef"
    assert cli.main(["dcalc", str(DESIGN), "--ports", str(PORTS), "--spef", str(spef_path), "--corner", AGED,
                     "--csv", str(tmp_path / "arcs.csv")]) == 0
    timing, _ = timed(AGED, tmp_path)
    delays, checks = sdf.read(paths.build() / "sdf" / f"allcells_{timing.stress.label}.sdf")
    by_arc = {(item.instance, item.from_pin, item.to_pin): item for item in delays}
    for arc in timing.arcs:
        written = getattr(by_arc[(arc.instance, arc.pin, arc.output)], arc.out_edge)
        assert written == pytest.approx(arc.delay, abs=1e-6)
    assert {(check.kind, check.pin_edge) for check in checks} == {
        ("SETUP", "posedge"), ("SETUP", "negedge"), ("HOLD", "posedge"), ("HOLD", "negedge"), ("WIDTH", "posedge")}
    # the enable's arc to Q is written with its edge
    assert by_arc[("u7", "SLEEP_B", "Q")].edge == "posedge"
    rows = (tmp_path / "arcs.csv").read_text().splitlines()
    assert rows[0].startswith("instance,cell,pin") and len(rows) == len(timing.arcs) + 1


def test_bound_just_inside_and_just_past():
    inside = sta.Difference("inside", 0.1000, 0.1000 + 0.99e-4)
    past = sta.Difference("past", 0.1000, 0.1000 + 1.01e-4)
    assert sta.misses([inside]) == []
    assert sta.misses([past, inside]) == [past]
    assert sta.misses([inside, past]) == [past]


GOOD = """@@annotation
Found 0 unannotated drivers.
Found 0 partially unannotated drivers.
@@end
@@arc u1/A u1/Y max
Arc type: combinational
A ^ -> Y v
Delay = 0.048122
Slew = 0.030000
@@end
"""


def test_report_parsing():
    report = sta.parse(GOOD, "good")
    assert report.arcs == [sta.StaArc("u1/A", "u1/Y", "rise", "fall", "combinational", "max", 0.048122, 0.03, None)]


def test_an_annotated_delay_is_read_beside_the_calculated_one():
    report = sta.parse(GOOD.replace("Slew = 0.030000\n", "Slew = 0.030000\nAnnotated value = 0.051809\n"), "sdf")
    assert report.arcs[0].delay == 0.048122 and report.arcs[0].annotated == 0.051809
    with pytest.raises(sta.StaError, match="a second Annotated value"):
        sta.parse(GOOD.replace("Slew = 0.030000\n", "Annotated value = 0.05\nAnnotated value = 0.06\n"
                                                       "Slew = 0.030000\n"), "sdf")


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("Slew = 0.030000\n", ""), "lacks a Delay or a Slew"),
    (GOOD.replace("@@arc u1/A u1/Y max", "@@arc u1/A u1/Y"), "garbled arc mark"),
    (GOOD.replace("A ^ -> Y v", "A ^ -> X v"), "under the mark"),
    (GOOD.replace("Found 0 partially unannotated drivers.\n", ""), "no parasitic annotation"),
    (GOOD[:GOOD.rindex("@@end")], "stops inside"),
    (GOOD.replace("Delay = 0.048122", "Delay = 0.048122\nDelay = 0.05"), "a second Delay"),
    ("", "no parasitic annotation"),
])
def test_garbled_reports_fail(text, message):
    with pytest.raises(sta.StaError, match=message):
        sta.parse(text, "garbled")


def test_a_missing_script_fails(tmp_path):
    with pytest.raises(sta.StaError, match="no script"):
        sta.run(tmp_path / "none.tcl", "", tmp_path)
