from concurrent.futures import ThreadPoolExecutor

import pytest

from threshager.characterise import cellsetup
from threshager.kit import cells, cellset, kit, latch, logic, netlist
from threshager.shifts import cornernets, stress
from threshager.spice import transient
from threshager.kit.latch import Latch, LatchError

LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
INVERTER = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"


def plain_latch():
    return Latch("IQ", "IQ_N", logic.parse("D"), logic.parse("SLEEP_B"), "Q")


@pytest.fixture(scope="module")
def latch_points():
    cellset.extract([LATCH])
    return cornernets.operating_points(LATCH)


def fresh(cell):
    cellset.extract([cell])
    return netlist.read(cellset.extracted_path(cell), cell)


# states, arcs and quiet edges from the latch group

def test_held_states_carry_both_levels():
    states = plain_latch().states(["D", "SLEEP_B"])

    assert [logic.when_text(state) for state in states] == [
        "!D&!SLEEP_B&!Q", "!D&!SLEEP_B&Q", "!D&SLEEP_B&!Q", "D&!SLEEP_B&!Q", "D&!SLEEP_B&Q", "D&SLEEP_B&Q",
    ]


def test_state_probability_by_hand():
    # D high 30% of the time, SLEEP_B 60%: while holding, Q is high with D's own duty
    found = {logic.when_text(state): stress.state_probability(plain_latch(), state, {"D": 0.3, "SLEEP_B": 0.6})
             for state in plain_latch().states(["D", "SLEEP_B"])}

    assert found == pytest.approx({
        "!D&SLEEP_B&!Q": 0.7 * 0.6, "D&SLEEP_B&Q": 0.3 * 0.6,
        "!D&!SLEEP_B&!Q": 0.7 * 0.4 * 0.7, "!D&!SLEEP_B&Q": 0.7 * 0.4 * 0.3,
        "D&!SLEEP_B&!Q": 0.3 * 0.4 * 0.7, "D&!SLEEP_B&Q": 0.3 * 0.4 * 0.3,
    })


def test_arcs_of_the_latch():
    arcs = plain_latch().arcs(["D", "SLEEP_B"])

    assert [(arc.pin, arc.sense, arc.timing_type, [state.when() for state in arc.states]) for arc in arcs] == [
        ("D", "positive_unate", "combinational", ["SLEEP_B"]),
        ("SLEEP_B", "non_unate", "rising_edge", ["!D", "D"]),
    ]
    assert arcs[1].opening and not arcs[0].opening


def test_inverted_data_makes_a_negative_unate_data_arc():
    inverting = Latch("IQ", "IQ_N", logic.parse("!D"), logic.parse("SLEEP_B"), "Q")

    assert inverting.arcs(["D", "SLEEP_B"])[0].sense == "negative_unate"


def test_a_latch_that_opens_on_a_falling_edge_is_refused():
    low_enable = Latch("IQ", "IQ_N", logic.parse("D"), logic.parse("!G"), "Q")

    with pytest.raises(LatchError, match="no arc here describes"):
        low_enable.arcs(["D", "G"])


def test_quiet_edges_of_the_latch():
    quiet = plain_latch().quiet

    assert [(state.when(), stored) for state, stored in quiet("D", ["D", "SLEEP_B"])] == [
        ("!SLEEP_B", 0), ("!SLEEP_B", 1),
    ]
    assert [(state.when(), stored) for state, stored in quiet("SLEEP_B", ["D", "SLEEP_B"])] == [
        ("!D", 0), ("D", 1),
    ]


def test_opening_stimulus_starts_from_the_other_level_and_holds():
    arc = plain_latch().arcs(["D", "SLEEP_B"])[1]

    rising = transient.case_stimulus(arc, (("D", 1),), True, 0.1, 0.01, 2.0)
    falling = transient.case_stimulus(arc, (("D", 0),), False, 0.1, 0.01, 2.0)

    assert (rising.stored, rising.levels(), rising.output_edges()) == (0, (0, 1, 1), [(1, True)])
    assert (falling.stored, falling.levels(), falling.output_edges()) == (1, (1, 0, 0), [(1, False)])


# cells.toml

def entry(**changes):
    group = {"state": "IQ", "inverted": "IQ_N", "data_in": "D", "enable": "SLEEP_B", **changes}
    return {"function": {"Q": "IQ"}, "latch": {key: value for key, value in group.items() if value is not None}}


@pytest.mark.parametrize("changes, message", [
    ({"enable": None}, "latch needs exactly"),
    ({"state": "IQX"}, "0 outputs show the latch state IQX"),
    ({"data_in": "D&&"}, "latch function"),
])
def test_garbled_latch_entry_is_refused(changes, message):
    table = entry(**changes)
    functions = {pin: logic.parse(text) for pin, text in table["function"].items()}

    with pytest.raises(cells.CellError, match=message):
        cells.read_latch(LATCH, table, functions)


def test_latch_cell_from_the_netlist():
    cell = cells.describe(fresh(LATCH))

    assert (cell.inputs, cell.outputs, cell.latch.output) == (("D", "SLEEP_B"), ("Q",), "Q")
    assert [arc.timing_type for arc in cell.arcs()] == ["combinational", "rising_edge"]


# storage nodes

def test_storage_nets_of_the_latch():
    assert latch.storage_nets(fresh(LATCH)) == ["a_476_47", "a_629_21"]


def test_a_cell_without_feedback_has_no_storage():
    with pytest.raises(LatchError, match="no feedback loop"):
        latch.storage_nets(fresh(INVERTER))


@pytest.mark.parametrize("volts, rail", [(0.179, 0.0), (1.621, 1.8)])
def test_storage_level_just_inside_the_rail_share(volts, rail):
    assert latch.storage_levels(["n"], {"n": volts}, 1.8, "case") == {"n": rail}


@pytest.mark.parametrize("volts", [0.181, 1.619, 0.9])
def test_storage_level_just_past_the_rail_share_fails(volts):
    with pytest.raises(LatchError, match="off both rails"):
        latch.storage_levels(["n"], {"n": volts}, 1.8, "case")


# operating points of the held states (DR3)

def test_each_held_state_shows_its_level(latch_points):
    for state, voltages in zip(latch_points.vectors, latch_points.voltages):
        assert voltages["Q"] == pytest.approx(1.8 * state["Q"], abs=0.01), logic.when_text(state)


def test_leakage_follows_the_held_level_not_the_data(latch_points):
    # a plain operating point would follow D, so !D&!SLEEP_B&Q would leak as !D&!SLEEP_B&!Q
    leak = {logic.when_text(state): watts for state, watts in zip(latch_points.vectors, latch_points.leakage_w)}

    assert leak["!D&!SLEEP_B&Q"] == pytest.approx(leak["D&!SLEEP_B&Q"], rel=0.02)
    assert leak["D&!SLEEP_B&!Q"] == pytest.approx(leak["!D&!SLEEP_B&!Q"], rel=0.02)
    assert abs(leak["!D&!SLEEP_B&Q"] / leak["!D&!SLEEP_B&!Q"] - 1) > 0.05


def test_held_state_the_operating_point_does_not_hold_fails(monkeypatch, tmp_path):
    # the storage levels swapped, so each held state's .nodeset asks for the other level
    real = latch.storage_levels
    monkeypatch.setattr(latch, "storage_levels",
                        lambda nets, voltages, vdd, where: {net: vdd - volts
                                                            for net, volts in real(nets, voltages, vdd, where).items()})
    body = fresh(LATCH)
    found = kit.find()

    with pytest.raises(stress.StressError, match=r"the held state Q = [01] gives"):
        stress.operating_points(body, cellset.extracted_path(LATCH), cells.describe(body), found,
                                kit.read_header(found.liberty()), tmp_path)


def test_latch_device_duty_by_hand(latch_points):
    # X13 is the PMOS on SLEEP_B, stressed while it is low; X8 the PMOS on the stored level, stressed while Q is low
    body = fresh(LATCH)
    duties = stress.device_duties(body, latch_points, {"D": 0.3, "SLEEP_B": 0.2}, cells.describe(body))

    assert body.device("X13").gate == "SLEEP_B" and body.device("X8").gate == "a_629_21"
    assert duties["X13"] == pytest.approx(0.8)
    assert duties["X8"] == pytest.approx(0.7)


def test_latch_duties_need_the_cell(latch_points):
    with pytest.raises(stress.StressError, match="inputs are"):
        stress.device_duties(fresh(LATCH), latch_points, {"D": 0.5, "SLEEP_B": 0.5})


# a transient that starts from a held level

def test_transient_whose_latch_does_not_hold_its_level_fails(latch_points):
    cornernets.write_corner_netlist(LATCH, "tt_025C_1v80")
    with ThreadPoolExecutor(max_workers=1) as pool:
        setup = cellsetup.setup_for(LATCH, "tt_025C_1v80", "test_latch", pool)
        setup.nodesets = {level: latch_points.nodesets[1 - level] for level in (0, 1)}
        arc = setup.cell.arcs()[1]
        stimulus = transient.case_stimulus(arc, (("D", 1),), True, 0.1, 0.005, 2.0)

        with pytest.raises(transient.CharacterisationError, match="does not hold Q = 0"):
            transient.simulate(setup, [stimulus], "held")


def test_transient_without_storage_levels_fails():
    setup = transient.Setup(None, None, fresh(LATCH), None, cells.describe(fresh(LATCH)), "tt_025C_1v80", None, None,
                            None)

    with pytest.raises(transient.CharacterisationError, match="give the setup the nodesets of its operating points"):
        transient.nodeset(setup, 1)
