import tomllib
from pathlib import Path

import pytest

from threshager.kit import cellset, netlist
from threshager.shifts import bti

CASES = Path(__file__).parent / "cases"
HAND = tomllib.loads((CASES / "bti_hand.toml").read_text())
INVERTER = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
ISOLATION = "sky130_fd_sc_hd__lpflow_inputiso0p_1"


def small():
    return netlist.read(CASES / "netlist_small.spice", "case_inv")


def test_sizes_become_nm_once():
    cell = small()
    assert [d.width_nm for d in cell.devices] == [420.0, 1000.0]
    assert [d.length_nm for d in cell.devices] == [150.0, 150.0]
    assert [d.kind for d in cell.devices] == ["nmos", "pmos"]
    assert cell.capacitors == [("Cw0", "A", "Y", "2.3e-16")]


def test_kit_device_sigma_by_hand():
    # the extracted NMOS of clkinvkapwr_2 is 0.42 um by 0.15 um; a width left in um is refused
    cellset.extract([INVERTER])
    cell = netlist.read(cellset.extracted_path(INVERTER), INVERTER)
    device = cell.device("X0")
    assert (device.width_nm, device.length_nm) == (420.0, 150.0)
    case = HAND["nmos_ten_years"]
    _, sigma = bti.moments(device.width_nm, device.length_nm, case["duty"], bti.parse_stress_time(case["time"]))
    assert sigma == pytest.approx(case["sigma_mv"], abs=1e-3), "sigma of the kit NMOS differs from the hand calculation"


def test_size_just_under_100_nm_is_refused():
    text = (CASES / "netlist_small.spice").read_text()
    with pytest.raises(ValueError, match="um where nm"):
        netlist.parse(text.replace("w=0.42", "w=0.0999"))
    assert netlist.parse(text.replace("w=0.42", "w=0.1")).devices[0].width_nm == 100.0


@pytest.mark.parametrize("old, new", [
    ("w=0.42 l=0.15", "l=0.15"),
    ("w=0.42", "w=wide"),
    ("w=0.42", "w=-0.42"),
    ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__res_generic_po"),
    (".ends case_inv", ""),
    ("Cw0 A Y 2.3e-16", "R0 A Y 100"),
    ("X0 Y A VGND VNB", "X0 Y A VGND"),
])
def test_garbled_netlist_is_refused(old, new):
    text = (CASES / "netlist_small.spice").read_text().replace(old, new)
    with pytest.raises(netlist.NetlistError):
        netlist.parse(text, "case_inv")


def test_missing_netlist_and_cell(tmp_path):
    with pytest.raises(netlist.NetlistError, match="not found"):
        netlist.read(tmp_path / "nokit.spice")
    with pytest.raises(netlist.NetlistError, match="no .subckt"):
        netlist.read(CASES / "netlist_small.spice", "nokit_inv")


def test_gate_sources_move_each_type_its_own_way():
    cell = small()
    text = netlist.write(cell, {"X0": 30.0, "X1": 20.0})
    # a slower NMOS sees its gate lower, a slower PMOS sees its gate higher
    assert "Vbti_X0 bti_X0_g A DC -0.03" in text
    assert "Vbti_X1 bti_X1_g A DC 0.02" in text
    assert "X0 Y bti_X0_g VGND VNB" in text
    back = netlist.parse(text)
    assert back.device("X0").gate == "A"
    assert netlist.read_gate_sources(text) == pytest.approx({"X0": 30.0, "X1": 20.0})
    assert netlist.write(back, netlist.read_gate_sources(text)) == text


def test_aged_netlist_faults_are_refused():
    cell = small()
    with pytest.raises(netlist.NetlistError, match="unknown devices"):
        netlist.write(cell, {"X9": 1.0})
    with pytest.raises(netlist.NetlistError, match="not finite"):
        netlist.write(cell, {"X0": float("nan")})
    text = netlist.write(cell, {"X0": 30.0})
    with pytest.raises(netlist.NetlistError, match="names no device"):
        netlist.parse(text.replace("Vbti_X0 ", "Vbti_X7 "))
    with pytest.raises(netlist.NetlistError, match="no gate source"):
        netlist.parse(text.replace("Vbti_X0 bti_X0_g A DC -0.03\n", ""))


def test_device_groups_of_the_kit_cells():
    # parallel fingers share their type, gate and channel nets
    cellset.extract([INVERTER, ISOLATION])
    inverter = netlist.read(cellset.extracted_path(INVERTER), INVERTER)
    isolation = netlist.read(cellset.extracted_path(ISOLATION), ISOLATION)
    assert len(netlist.device_groups(inverter)) == 2
    assert len(netlist.device_groups(isolation)) == 8
    sizes = sorted(len(group.devices) for group in netlist.device_groups(inverter))
    assert sizes == [2, 3]
