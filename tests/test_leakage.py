import os
import re
import subprocess

import pytest

from threshager.kit import cells, cellset, kit, kitleakage, logic, netlist
from threshager.shifts import cornernets, stress
from threshager.spice import spice

INVERTER = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
ISOLATION = "sky130_fd_sc_hd__lpflow_inputiso0p_1"
VDD = 1.8

# our own testbench: ports in subcircuit order, supplies at their rails, inputs held for 1 us
BUFFER = "sky130_fd_sc_hd__lpflow_clkbufkapwr_8"
SOURCE = "sky130_fd_sc_hd__lpflow_isobufsrc_4"
PORTS = {
    INVERTER: ["A", "KAPWR", "VGND", "VNB", "VPB", "VPWR", "Y"],
    ISOLATION: ["A", "SLEEP", "VGND", "VNB", "VPB", "VPWR", "X"],
    BUFFER: ["A", "KAPWR", "VGND", "VNB", "VPB", "VPWR", "X"],
    SOURCE: ["A", "SLEEP", "VGND", "VNB", "VPB", "VPWR", "X"],
}
RAILS = {"KAPWR": VDD, "VPWR": VDD, "VPB": VDD, "VGND": 0.0, "VNB": 0.0}
HELD = """\
* {cell} with its inputs held, for the mean supply current
.lib "{models}" tt
.include "{netlist}"
.option temp=25 gmin=1e-15
{sources}
Xcell {ports} {cell}
.tran 1n 1u
{measures}
.control
set num_threads=1
run
.endc
.end
"""


@pytest.fixture(scope="module")
def points():
    def get(cell):
        cellset.extract([cell])
        return cornernets.operating_points(cell)

    return get


def held_leakage(cell, levels, folder):
    sources = [f"V{port} {port} 0 {volts}" for port, volts in RAILS.items() if port in PORTS[cell]]
    sources += [f"V{pin} {pin} 0 {VDD * level}" for pin, level in levels.items()]
    powered = [port for port in PORTS[cell] if RAILS.get(port)]
    measures = [f".meas tran mean_{port} avg i(V{port}) from=0 to=1u" for port in powered]
    deck = HELD.format(cell=cell, models=kit.find().models, netlist=cellset.extracted_path(cell),
                       sources="\n".join(sources), ports=" ".join(PORTS[cell]), measures="\n".join(measures))
    (folder / "held.sp").write_text(deck)
    completed = subprocess.run(["ngspice", "-b", "held.sp"], cwd=folder, capture_output=True, text=True,
                               env=dict(os.environ, OMP_NUM_THREADS="1"))
    means = dict(re.findall(r"^mean_(\w+)\s*=\s*(\S+)", completed.stdout, re.MULTILINE))
    assert completed.returncode == 0 and len(means) == len(powered), completed.stdout + completed.stderr
    return -sum(VDD * float(value) for value in means.values())


@pytest.mark.parametrize("cell", [INVERTER, ISOLATION])
def test_leakage_is_positive(points, cell):
    assert all(watts > 0 for watts in points(cell).leakage_w)


@pytest.mark.parametrize("cell, levels", [
    (INVERTER, {"A": 0}),
    (INVERTER, {"A": 1}),
    (ISOLATION, {"A": 1, "SLEEP": 0}),
    (BUFFER, {"A": 0}),
    # 23 times the kit's figure for this state, so it gets a second simulation of its own
    (SOURCE, {"A": 0, "SLEEP": 1}),
])
def test_held_transient_gives_the_operating_point_leakage(points, cell, levels, tmp_path):
    # The transient starts from the same DC solution and nothing moves, so only the solver's
    # tolerances separate the two. 1% also catches a supply left out or counted twice.
    found = points(cell)
    expected = found.leakage_w[found.vectors.index(levels)]
    assert held_leakage(cell, levels, tmp_path) == pytest.approx(expected, rel=0.01)


def test_unsolved_operating_point_stops(monkeypatch, tmp_path):
    product_deck = stress.deck

    def with_rootless_node(*args):
        # v = 1 + v^2 has no root, and a transient op would return wherever the node had drifted
        text, nets = product_deck(*args)
        extra = "Rbad bad 0 1e15\nBbad 0 bad I=1e-15*(1+v(bad)*v(bad))\nCbad bad 0 1p\n"
        return text.replace(".control", extra + ".control", 1), nets

    monkeypatch.setattr(stress, "deck", with_rootless_node)
    cellset.extract([INVERTER])
    path = cellset.extracted_path(INVERTER)
    fresh = netlist.read(path, INVERTER)
    found = kit.find()
    with pytest.raises(stress.StressError, match="gmin 1e-15"):
        stress.operating_points(fresh, path, cells.describe(fresh), found, kit.read_header(found.liberty()), tmp_path)


@pytest.mark.parametrize("current, message", [("", "measure i2 of point v0"), ("i2 = -nan\n", "not a number")])
def test_missing_or_garbled_current_fails(current, message):
    job = spice.Job("op", "", {"v0": ["n1", "i1", "i2"]})
    text = f"@@point v0\nn1 = 1.800000e+00\ni1 = -3.29989e-12\n{current}@@end v0\n"
    with pytest.raises(spice.SpiceError, match=message):
        spice.parse_output(text, job)


@pytest.mark.parametrize("cell, inputs", [(INVERTER, ["A"]), (ISOLATION, ["A", "SLEEP"])])
def test_kit_states_and_their_mean(cell, inputs):
    found = kitleakage.read(cell)
    states = {kitleakage.levels(when) for when in found.states}
    assert states == {frozenset(vector.items()) for vector in logic.vectors(inputs)}
    assert found.cell_leakage == pytest.approx(sum(found.states.values()) / len(found.states), rel=1e-4)


def test_reordered_when_matches():
    ours = [("!A&!SLEEP", 2.0), ("A&!SLEEP", 8.0), ("!A&SLEEP", 6.0), ("A&SLEEP", 7.0)]
    kit_states = {"!SLEEP&A": 4.0, "!SLEEP&!A": 1.0, "SLEEP&!A": 6.0, "SLEEP&A": 14.0}
    rows = kitleakage.match(ours, kit_states)
    assert [row.when for row in rows] == [when for when, _ in ours]
    assert [row.ratio for row in rows] == [2.0, 2.0, 1.0, 0.5]
    assert rows[1] == ("A&!SLEEP", 8.0, 4.0, 2.0)


def test_state_on_one_side_fails():
    with pytest.raises(kitleakage.LeakageError, match=r": A&SLEEP \(ours only\)"):
        kitleakage.match([("!A&SLEEP", 1.0), ("A&SLEEP", 1.0)], {"SLEEP&!A": 1.0})
    with pytest.raises(kitleakage.LeakageError, match=r"!SLEEP&!A \(kit only\)"):
        kitleakage.match([("!A&SLEEP", 1.0)], {"SLEEP&!A": 1.0, "!SLEEP&!A": 1.0})


@pytest.mark.parametrize("when", ["A&&SLEEP", "A|SLEEP", "A&!A", "A&%SLEEP", ""])
def test_garbled_when_fails(when):
    with pytest.raises(kitleakage.LeakageError):
        kitleakage.match([(when, 1.0)], {"A&SLEEP": 1.0})
