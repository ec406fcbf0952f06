import pytest

from threshager import build, kit, spice
from threshager.celldata import CellData

CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
FRESH = "tt_025C_1v80"

# one inverter, a ramp up at 0.1 ns and down at 5.1 ns, supply charge over each 5 ns window
DECK = """* energy of {cell} per output edge, apart from the characterisation decks
.lib "{models}" tt
.include "{netlist}"
.option temp=25 reltol=1e-5
Vkapwr kapwr 0 1.8
Vvpwr vpwr 0 1.8
Vvpb vpb 0 1.8
Vvgnd vgnd 0 0
Vin a 0 PWL(0 0 0.1n 0 {up} 1.8 5.1n 1.8 {down} 0)
Xdut a kapwr vgnd vgnd vpb vpwr y {cell}
Cload y 0 {load}
.control
set num_threads=1
tran 0.5p 10.1n 0 0.5p
echo @@point energy
{measures}
echo @@end energy
.endc
.end
"""


def test_energy_per_edge_against_a_second_simulation(tmp_path):
    data = CellData.from_json(build.cell_data_path(FRESH, CELL).read_text())
    arc = data.arcs[0]
    i, j = 4, 4
    slew, load = arc.slews[i], arc.loads[j]
    ramp = slew / 0.6
    measures = []
    for supply in ("vkapwr", "vvpwr", "vvpb"):
        measures.append(f"meas tran up_{supply} INTEG i({supply}) FROM=0.1n TO=5.1n")
        measures.append(f"meas tran down_{supply} INTEG i({supply}) FROM=5.1n TO=10.1n")
    deck = DECK.format(cell=CELL, models=kit.find().models, netlist=build.corner_netlist_path(FRESH, CELL).resolve(),
                       up=f"{0.1 + ramp}n", down=f"{5.1 + ramp}n", load=f"{load}p", measures="\n".join(measures))
    names = [line.split()[2] for line in measures]
    values = spice.run_job(spice.Job("energy", deck, {"energy": names}), tmp_path).points["energy"].values

    # input up means output down; pJ from coulombs at 1.8 V
    falling = sum(-1.8 * values[f"up_{supply}"] for supply in ("vkapwr", "vvpwr", "vvpb")) * 1e12
    rising = sum(-1.8 * values[f"down_{supply}"] for supply in ("vkapwr", "vvpwr", "vvpb")) * 1e12
    rising -= load * 1.8**2
    table_rise = arc.power["rise_power"][i][j]
    table_fall = arc.power["fall_power"][i][j]
    assert table_rise == pytest.approx(rising, rel=0.05, abs=3e-4)
    assert table_fall == pytest.approx(falling, rel=0.05, abs=3e-4)
    # the edges differ by far more than the tolerance, so a swap fails
    assert abs(table_rise - table_fall) > 10 * (0.05 * abs(rising) + 3e-4)


# inputiso0p_1 with A held low: SLEEP switches and X stays low, so the supplies see hidden power only
HIDDEN_DECK = """* hidden power of {cell} on SLEEP with A low, apart from the characterisation decks
.lib "{models}" tt
.include "{netlist}"
.option temp=25 reltol=1e-5
Vvpwr vpwr 0 1.8
Vvpb vpb 0 1.8
Vvgnd vgnd 0 0
Va a 0 0
Vsleep sleep 0 PWL(0 0 0.1n 0 {up} 1.8 5.1n 1.8 {down} 0)
Xdut a sleep vgnd vgnd vpb vpwr x {cell}
Cload x 0 0.5f
.control
set num_threads=1
tran 0.5p 10.1n 0 0.5p
echo @@point energy
{measures}
echo @@end energy
.endc
.end
"""


def test_hidden_power_against_a_second_simulation(tmp_path):
    cell = "sky130_fd_sc_hd__lpflow_inputiso0p_1"
    data = CellData.from_json(build.cell_data_path(FRESH, cell).read_text())
    rows = [row for pin in data.inputs if pin.pin == "SLEEP" for row in pin.hidden_power if row["when"] == "!A"]
    assert len(rows) == 1
    index = 3
    slew = rows[0]["slews"][index]
    ramp = slew / 0.6
    measures = []
    for supply in ("vvpwr", "vvpb"):
        measures.append(f"meas tran up_{supply} INTEG i({supply}) FROM=0.1n TO=5.1n")
        measures.append(f"meas tran down_{supply} INTEG i({supply}) FROM=5.1n TO=10.1n")
    deck = HIDDEN_DECK.format(cell=cell, models=kit.find().models,
                              netlist=build.corner_netlist_path(FRESH, cell).resolve(),
                              up=f"{0.1 + ramp}n", down=f"{5.1 + ramp}n", measures="\n".join(measures))
    names = [line.split()[2] for line in measures]
    values = spice.run_job(spice.Job("hidden", deck, {"energy": names}), tmp_path).points["energy"].values

    # pJ from coulombs at 1.8 V; leakage over 5 ns is below 1e-7 pJ and left in
    rising = sum(-1.8 * values[f"up_{supply}"] for supply in ("vvpwr", "vvpb")) * 1e12
    falling = sum(-1.8 * values[f"down_{supply}"] for supply in ("vvpwr", "vvpb")) * 1e12
    assert rows[0]["rise_power"][index] == pytest.approx(rising, rel=0.05, abs=3e-5)
    assert rows[0]["fall_power"][index] == pytest.approx(falling, rel=0.05, abs=3e-5)
    # the two edges differ by more than twice the tolerance, so a swap fails
    assert abs(rising - falling) > 2 * (0.05 * abs(rising) + 3e-5)
