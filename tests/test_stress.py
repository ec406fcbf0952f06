import math

import pytest

from threshager.kit import cellset, netlist
from threshager.shifts import cornernets, stress
from threshager.kit.netlist import Device

INVERTER = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
ISOLATION = "sky130_fd_sc_hd__lpflow_inputiso0p_1"


def device(kind):
    model = "sky130_fd_pr__nfet_01v8" if kind == "nmos" else "sky130_fd_pr__pfet_01v8_hvt"
    return Device("X0", "d", "g", "s", "b", model, 420.0, 150.0)


@pytest.mark.parametrize("kind, gate, drain, source, stressed", [
    ("nmos", 1.8, 0.0, 0.0, True),
    ("nmos", 0.901, 0.0, 0.0, True),
    ("nmos", 0.899, 0.0, 0.0, False),
    ("nmos", 1.8, 1.3, 1.1, False),
    ("nmos", 1.8, 1.8, 0.0, True),
    ("nmos", 1.8, 0.0, 1.8, True),
    ("pmos", 0.0, 1.8, 1.8, True),
    ("pmos", 0.899, 1.8, 1.8, True),
    ("pmos", 0.901, 1.8, 1.8, False),
    ("pmos", 0.0, 0.5, 0.7, False),
    ("pmos", 1.8, 1.8, 1.8, False),
])
def test_stressed_by_gate_to_source_bias(kind, gate, drain, source, stressed):
    voltages = {"g": gate, "d": drain, "s": source, "b": 0.0}
    assert stress.is_stressed(device(kind), voltages, 1.8) is stressed


@pytest.mark.parametrize("kind, gate, low, high, stressed", [
    # the NMOS source is the lower channel end, 0.9 V margin at 1.8 V
    ("nmos", 1.5, 0.599, 0.8, True),
    ("nmos", 1.5, 0.601, 0.8, False),
    ("nmos", 0.9, 0.0, 0.0, False),
    # the PMOS source is the higher channel end
    ("pmos", 0.3, 0.5, 1.201, True),
    ("pmos", 0.3, 0.5, 1.199, False),
    ("pmos", 0.9, 1.8, 1.8, False),
])
def test_channel_end_taken_as_source_in_both_orders(kind, gate, low, high, stressed):
    for drain, source in ((low, high), (high, low)):
        voltages = {"g": gate, "d": drain, "s": source, "b": 0.0}
        assert stress.is_stressed(device(kind), voltages, 1.8) is stressed


def test_margin_follows_the_supply():
    nmos = {"g": 0.601, "d": 0.0, "s": 0.0, "b": 0.0}
    pmos = {"g": 0.599, "d": 1.2, "s": 1.2, "b": 1.2}
    assert stress.is_stressed(device("nmos"), nmos, 1.2)
    assert not stress.is_stressed(device("nmos"), nmos, 1.8)
    assert stress.is_stressed(device("pmos"), pmos, 1.2)
    assert not stress.is_stressed(device("pmos"), {**pmos, "g": 0.601}, 1.2)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_missing_node_voltage_fails(kind):
    with pytest.raises(KeyError):
        stress.is_stressed(device(kind), {"g": 1.8, "d": 0.0, "b": 0.0}, 1.8)


@pytest.mark.parametrize("kind, node", [("nmos", "g"), ("nmos", "s"), ("pmos", "g"), ("pmos", "d")])
def test_voltage_that_is_not_a_number_fails(kind, node):
    voltages = {"g": 0.9, "d": 0.9, "s": 0.9, "b": 0.0, node: math.nan}
    with pytest.raises(stress.StressError):
        stress.is_stressed(device(kind), voltages, 1.8)


@pytest.fixture(scope="module")
def inverter_points():
    cellset.extract([INVERTER])
    return cornernets.operating_points(INVERTER)


@pytest.fixture(scope="module")
def isolation_points():
    cellset.extract([ISOLATION])
    return cornernets.operating_points(ISOLATION)


def test_inverter_device_duty_is_not_its_input_duty(inverter_points):
    # input duty 0.2: the NMOS is stressed while A is high, the PMOS while A is low
    cell = netlist.read(cellset.extracted_path(INVERTER), INVERTER)
    duties = stress.device_duties(cell, inverter_points, {"A": 0.2})
    for item in cell.devices:
        assert duties[item.name] == pytest.approx(0.2 if item.kind == "nmos" else 0.8)


def test_isolation_gate_with_sleep_held_low(isolation_points):
    # SLEEP at 0: the PMOS on SLEEP is stressed all the time and the NMOS on SLEEP never
    cell = netlist.read(cellset.extracted_path(ISOLATION), ISOLATION)
    duties = stress.device_duties(cell, isolation_points, {"A": 0.5, "SLEEP": 0.0})
    on_sleep = {item.kind: duties[item.name] for item in cell.devices if item.gate == "SLEEP"}
    assert on_sleep == {"pmos": 1.0, "nmos": 0.0}
    # A drives one NMOS of the stack and one PMOS, each stressed half the time
    on_a = sorted(duties[item.name] for item in cell.devices if item.gate == "A")
    assert on_a == pytest.approx([0.5, 0.5])


def test_weights_of_unequal_duties_in_both_orders(isolation_points):
    cell = netlist.read(cellset.extracted_path(ISOLATION), ISOLATION)
    first = stress.device_duties(cell, isolation_points, {"A": 0.9, "SLEEP": 0.1})
    second = stress.device_duties(cell, isolation_points, {"A": 0.1, "SLEEP": 0.9})
    nmos_on_sleep = next(item.name for item in cell.devices if item.gate == "SLEEP" and item.kind == "nmos")
    assert first[nmos_on_sleep] == pytest.approx(0.1)
    assert second[nmos_on_sleep] == pytest.approx(0.9)


@pytest.mark.parametrize("duties", [{"A": 1.0001}, {"A": -0.0001}, {}, {"A": 0.5, "B": 0.5}])
def test_bad_input_duties_are_refused(inverter_points, duties):
    cell = netlist.read(cellset.extracted_path(INVERTER), INVERTER)
    with pytest.raises(stress.StressError):
        stress.device_duties(cell, inverter_points, duties)


def test_output_against_its_function(inverter_points):
    cell = netlist.read(cellset.extracted_path(INVERTER), INVERTER)
    from threshager.kit import cells

    description = cells.describe(cell)
    stress.check_function(inverter_points, description)
    wrong = stress.OperatingPoints(
        INVERTER, 1.8, inverter_points.vectors,
        [dict(v, Y=1.8 - v["Y"]) for v in inverter_points.voltages], inverter_points.leakage_w,
    )
    with pytest.raises(stress.StressError, match="function"):
        stress.check_function(wrong, description)
    # an output at 85% of the rail is just past the 10% margin
    weak = stress.OperatingPoints(
        INVERTER, 1.8, inverter_points.vectors,
        [dict(v, Y=0.85 * v["Y"]) for v in inverter_points.voltages], inverter_points.leakage_w,
    )
    with pytest.raises(stress.StressError):
        stress.check_function(weak, description)


@pytest.mark.parametrize("duties, expected", [({"A": 0.3, "SLEEP": 0.8}, 0.3 * 0.2), ({"A": 0.8, "SLEEP": 0.3}, 0.8 * 0.7)])
def test_vector_probability_by_hand_in_both_orders(duties, expected):
    assert stress.vector_probability({"A": 1, "SLEEP": 0}, duties) == pytest.approx(expected)


def test_vector_probability_without_a_duty_fails():
    with pytest.raises(stress.StressError, match=r"no input duty for SLEEP; duties are given for \['A'\]"):
        stress.vector_probability({"A": 1, "SLEEP": 0}, {"A": 0.5})
