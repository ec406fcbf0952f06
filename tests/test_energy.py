import pytest

from benchdeck import RAILS, VDD, deck
from threshager.characterise import cellsetup
from threshager.kit import netlist
from threshager.shifts import cornernets
from threshager.spice import spice
from threshager.characterise.celldata import CellData

CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
ISOLATION = "sky130_fd_sc_hd__lpflow_inputiso0p_1"
FRESH = "tt_025C_1v80"


def supply_energy(cell, pin, held, slew, load, folder):
    """Supply energy in pJ of a rising and then a falling edge on pin, each in a window of 5 ns."""
    ramp = slew / 0.6
    path = cornernets.corner_netlist_path(FRESH, cell)
    inputs = {name: f"{VDD * level}" for name, level in held.items()}
    inputs[pin] = f"PWL(0 0 0.1n 0 {0.1 + ramp}n {VDD} 5.1n {VDD} {5.1 + ramp}n 0)"
    supplies = [f"v{port.lower()}" for port in netlist.read(path, cell).ports if RAILS.get(port)]
    measures = []
    for supply in supplies:
        measures.append(f"meas tran up_{supply} INTEG i({supply}) FROM=0.1n TO=5.1n")
        measures.append(f"meas tran down_{supply} INTEG i({supply}) FROM=5.1n TO=10.1n")
    text = deck(f"supply energy of {cell} per edge of {pin}", cell, path, inputs, f"{load}p",
                "tran 0.5p 10.1n 0 0.5p", measures)
    names = [line.split()[2] for line in measures]
    values = spice.run_job(spice.Job("energy", text, {"bench": names}), folder).points["bench"].values

    # pJ from coulombs at the supply voltage
    rising = sum(-VDD * values[f"up_{supply}"] for supply in supplies) * 1e12
    falling = sum(-VDD * values[f"down_{supply}"] for supply in supplies) * 1e12
    return rising, falling


def test_energy_per_edge_against_a_second_simulation(tmp_path):
    data = CellData.from_json(cellsetup.cell_data_path(FRESH, CELL).read_text())
    arc = data.arcs[0]
    i, j = 4, 4
    slew, load = arc.slews[i], arc.loads[j]

    # input up means output down, and the rising output's energy leaves the load's share out
    falling, rising = supply_energy(CELL, "A", {}, slew, load, tmp_path)
    rising -= load * VDD**2
    table_rise = arc.power["rise_power"][i][j]
    table_fall = arc.power["fall_power"][i][j]
    assert table_rise == pytest.approx(rising, rel=0.05, abs=3e-4)
    assert table_fall == pytest.approx(falling, rel=0.05, abs=3e-4)
    # the edges differ by far more than the tolerance, so a swap fails
    assert abs(table_rise - table_fall) > 10 * (0.05 * abs(rising) + 3e-4)


def test_hidden_power_against_a_second_simulation(tmp_path):
    # inputiso0p_1 with A held low: SLEEP switches and X stays low, so the supplies see hidden power only
    data = CellData.from_json(cellsetup.cell_data_path(FRESH, ISOLATION).read_text())
    rows = [row for pin in data.inputs if pin.pin == "SLEEP" for row in pin.hidden_power if row["when"] == "!A"]
    assert len(rows) == 1
    index = 3
    slew = rows[0]["slews"][index]

    # leakage over 5 ns is below 1e-7 pJ and left in
    rising, falling = supply_energy(ISOLATION, "SLEEP", {"A": 0}, slew, 0.0005, tmp_path)
    assert rows[0]["rise_power"][index] == pytest.approx(rising, rel=0.05, abs=3e-5)
    assert rows[0]["fall_power"][index] == pytest.approx(falling, rel=0.05, abs=3e-5)
    # the two edges differ by more than twice the tolerance, so a swap fails
    assert abs(rising - falling) > 2 * (0.05 * abs(rising) + 3e-5)
