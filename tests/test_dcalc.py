from pathlib import Path

import pytest

from threshager import cli
from threshager.formats import verilog
from threshager.shifts import bti, cornernets, variation
from threshager.timing import dcalc
from threshager.characterise.celldata import ArcTables

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "sta" / "allcells.v"
PORTS = ROOT / "sta" / "allcells.toml"
CASES = ROOT / "tests" / "cases"
INVERTER = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"


@pytest.fixture(scope="module")
def design():
    return verilog.read(DESIGN)


@pytest.fixture(scope="module")
def library(design):
    return dcalc.load_library(design)


@pytest.fixture(scope="module")
def ports(design):
    return dcalc.read_ports(PORTS, design)


# the lookup, on a table whose corners all differ

SLEWS = [0.1, 0.2, 0.4]
LOADS = [0.01, 0.02, 0.05]
RISE = [[1.0, 2.0, 4.0],
        [1.5, 3.0, 6.5],
        [2.5, 5.0, 10.0]]


def lookup():
    tables = {"cell_rise": RISE, "rise_transition": [[value / 2 for value in row] for row in RISE],
              "cell_fall": RISE, "fall_transition": RISE}
    arc = ArcTables("A", "Y", "positive_unate", SLEWS, LOADS, tables, {}, {})
    return dcalc.ArcLookup(None, arc, None)


@pytest.mark.parametrize("slew, load, expected", [
    # on the grid
    (0.2, 0.02, 3.0),
    # first intervals, sx = sy = 0.5: low 1.5, high 2.25
    (0.15, 0.015, 1.875),
    # last intervals, sx = 0.5, sy = 0.5: low 4.75, high 7.5
    (0.3, 0.035, 6.125),
    # beyond the last index in both axes, sx = sy = 2: low 3 + 2 * 3.5 = 10, high 5 + 2 * 5 = 15
    (0.6, 0.08, 20.0),
    # beyond in the load only, on the last slew: 5 + 2 * 5 = 15
    (0.4, 0.08, 15.0),
    # below the first slew, sx = -0.5, on the first load: 1 - 0.5 * 0.5 = 0.75
    (0.05, 0.01, 0.75),
])
def test_lookup_by_hand(slew, load, expected):
    delay, transition = lookup().values("rise", slew, load)
    assert delay == pytest.approx(expected, abs=1e-12)
    assert transition == pytest.approx(expected / 2, abs=1e-12)


def test_aged_lookup_is_bilinear_on_the_aged_grid(library):
    # R10-2: the made-up model at 40 mV, a level, adds its fall table in ps to a fresh fall delay of 2.0 at
    # every point, so the aged corners are known by hand without the model's own aged_point
    from types import SimpleNamespace

    from madeup import FALL_TABLE, LOADS as MADE_UP_LOADS, SLEWS as MADE_UP_SLEWS, TABLE, made_up_model

    model = made_up_model()
    arc = SimpleNamespace(pin="A", output="Y", slews=MADE_UP_SLEWS, loads=MADE_UP_LOADS, tables=model.arcs[0].fresh)
    aged = dcalc.ArcLookup(SimpleNamespace(model=model), arc, {"p": 40.0, "n": 0.0})

    # off the grid in both axes, in the last interval
    i, j = 2, 2
    slew = MADE_UP_SLEWS[i] + 0.3 * (MADE_UP_SLEWS[i + 1] - MADE_UP_SLEWS[i])
    load = MADE_UP_LOADS[j] + 0.6 * (MADE_UP_LOADS[j + 1] - MADE_UP_LOADS[j])
    for edge, table, fresh in (("fall", FALL_TABLE, 2.0), ("rise", TABLE, 1.0)):
        corners = [fresh + table[a][b] / 1000.0 for a, b in ((i, j), (i, j + 1), (i + 1, j), (i + 1, j + 1))]
        expected = 0.7 * 0.4 * corners[0] + 0.7 * 0.6 * corners[1] + 0.3 * 0.4 * corners[2] + 0.3 * 0.6 * corners[3]
        assert aged.values(edge, slew, load)[0] == pytest.approx(expected, rel=1e-12), edge

    # the built inverter ages on every edge
    timing = library[INVERTER]
    built = timing.fresh.arcs[0]
    groups = {group.name: 40.0 + 10.0 * index for index, group in enumerate(timing.model.groups)}
    for edge in dcalc.EDGES:
        assert (dcalc.ArcLookup(timing, built, groups).values(edge, 0.3, 0.01)[0]
                > dcalc.ArcLookup(timing, built, None).values(edge, 0.3, 0.01)[0])


# duties and shifts

def test_duties_by_hand(design, library, ports):
    duties = dcalc.net_duties(design, library, ports.duties)
    # a 0.5, s 0.1, en 0.9: n3 = A & !SLEEP, n4 = A | !SLEEP_B, n5 = A & !SLEEP, n6 = !n5
    assert duties["n1"] == pytest.approx(0.5)
    assert duties["n3"] == pytest.approx(0.5 * 0.9)
    assert duties["n4"] == pytest.approx(1 - (1 - 0.45) * 0.9)
    assert duties["n5"] == pytest.approx(0.505 * 0.9)
    assert duties["n6"] == pytest.approx(1 - 0.4545)
    # the latch passes D while open and holds a sample of D while closed, so Q is high as often as D
    assert duties["q"] == pytest.approx(0.5455)


def test_shifts_of_one_instance_by_hand(design, library, ports):
    stress = dcalc.Stress("10y", "summed")
    duties = dcalc.net_duties(design, library, ports.duties)
    shifts = dcalc.instance_shifts(design, library, stress, duties)
    body = library[INVERTER].netlist
    # u6 is an inverter whose input is high 45.45% of the time: its NMOS is stressed that long, its PMOS the rest
    for device in body.devices:
        duty = 0.4545 if device.kind == "nmos" else 0.5455
        mean, sigma = bti.moments(device.width_nm, device.length_nm, duty, 3.156e8)
        assert shifts["u6"][device.name] == pytest.approx(variation.corner_shift(mean, sigma, "summed"), rel=1e-3)
    assert dcalc.instance_shifts(design, library, dcalc.Stress(), duties)["u6"] == {
        device.name: 0.0 for device in body.devices}

    # mean is the BTI mean alone, with no process shift
    means = dcalc.instance_shifts(design, library, dcalc.Stress("10y", "mean"), duties)["u6"]
    for device in body.devices:
        duty = 0.4545 if device.kind == "nmos" else 0.5455
        assert means[device.name] == pytest.approx(bti.moments(device.width_nm, device.length_nm, duty, 3.156e8)[0],
                                                   rel=1e-3)
        assert means[device.name] < shifts["u6"][device.name]


def test_a_corner_stress_gives_the_corner_shifts(design, library, ports):
    stress = dcalc.corner_stress("tt_025C_1v80_10y_in50_summed")
    shifts = dcalc.instance_shifts(design, library, stress, {})
    built = {item.device: item.shift_mv for item in cornernets.corner_shifts(INVERTER, "tt_025C_1v80_10y_in50_summed")}
    assert shifts["u1"] == pytest.approx(built, rel=1e-12)


def test_stress_labels_and_refusals():
    assert dcalc.Stress().label == "fresh"
    assert dcalc.Stress("10y", "mean").label == "10y_mean"
    assert dcalc.Stress("1e-5s", "summed", 0.5).label == "1e-5s_in50_summed"
    assert dcalc.Stress("10y", "summed", 1.0).label == "10y_in100_summed"
    with pytest.raises(dcalc.DcalcError, match="unknown statistic"):
        dcalc.Stress("10y", "median")
    with pytest.raises(dcalc.DcalcError, match="needs both"):
        dcalc.Stress("10y", "fresh")
    with pytest.raises(dcalc.DcalcError, match="needs both"):
        dcalc.Stress("", "summed")
    with pytest.raises(dcalc.DcalcError, match="outside 0 to 1"):
        dcalc.Stress("10y", "summed", 1.001)
    with pytest.raises(dcalc.DcalcError):
        dcalc.Stress("10 years", "summed")
    # R10-5: a duty alone would time the design fresh and label it so
    with pytest.raises(dcalc.DcalcError, match="without a stress time"):
        dcalc.Stress("", "fresh", 0.5)
    assert dcalc.Stress("", "fresh", None).label == "fresh"


# the ports file

def test_ports_file_refusals(tmp_path, design):
    good = PORTS.read_text()
    cases = {
        "missing": good.replace("[ports.z]\nload = 0.01\n", ""),
        "duty above 1": good.replace("duty = 0.9", "duty = 1.0001"),
        "zero slew": good.replace("slew = 0.03", "slew = 0.0"),
        "unknown wire": good + "nokit = 0.001\n",
        "garbled": good.replace("[wires]", "[wires"),
        "output with a slew": good.replace("[ports.y]\nload = 0.002", "[ports.y]\nload = 0.002\nslew = 0.1"),
    }
    for name, text in cases.items():
        path = tmp_path / f"{name.replace(' ', '_')}.toml"
        path.write_text(text)
        with pytest.raises(dcalc.DcalcError):
            dcalc.read_ports(path, design)
    edge = tmp_path / "edge.toml"
    edge.write_text(good.replace("duty = 0.9", "duty = 1.0"))
    assert dcalc.read_ports(edge, design).duties["en"] == 1.0


# paths

def point(pin, arrival, previous=None):
    return dcalc.PathPoint(pin, pin, "rise", arrival, None, previous)


def test_latest_step_in_both_orders():
    early, late = point("u1/Y", 0.1, point("a", 0.0)), point("u1/Y", 0.2, point("b", 0.0))
    assert dcalc.latest([early, late]) is late
    assert dcalc.latest([late, early]) is late
    tie_a, tie_b = point("u1/Y", 0.2, point("a", 0.0)), point("u1/Y", 0.2, point("b", 0.0))
    assert dcalc.latest([tie_b, tie_a]) is tie_a
    assert dcalc.latest([tie_a, tie_b]) is tie_a


def test_worst_endpoint_in_both_orders():
    short, long = point("y", 0.3), point("q", 0.4)
    assert dcalc.ordered_endpoints([short, long])[0] is long
    assert dcalc.ordered_endpoints([long, short])[0] is long


def test_worst_path_of_the_design(design, library, ports):
    timing = dcalc.time_design(design, library, ports, ports.wires, dcalc.Stress())
    worst = timing.worst
    assert [item.pin for item in worst] == ["a", "u1/Y", "u2/X", "u3/X", "u4/X", "u5/X", "u6/Y", "u7/D"]
    assert worst[-1].arrival == pytest.approx(sum(item.arc.delay for item in worst if item.arc), rel=1e-12)
    assert all(worst[-1].arrival >= path[-1].arrival for path in timing.paths)
    # each load by hand: u1 drives n1, whose wire is 2 fF, and u2's input A
    u2 = library["sky130_fd_sc_hd__lpflow_clkbufkapwr_8"]
    assert timing.loads[("n1", "rise")] == pytest.approx(0.002 + u2.capacitance("A", "rise"))
    assert timing.loads[("n1", "fall")] == pytest.approx(0.002 + u2.capacitance("A", "fall"))


def test_wires_must_be_the_designs_nets(design, library, ports):
    missing = {net: value for net, value in ports.wires.items() if net != "n3"}
    with pytest.raises(dcalc.DcalcError, match=r"missing for \['n3'\]"):
        dcalc.time_design(design, library, ports, missing, dcalc.Stress())
    with pytest.raises(dcalc.DcalcError, match=r"\['nokit'\], which are not nets"):
        dcalc.time_design(design, library, ports, {**ports.wires, "nokit": 0.001}, dcalc.Stress())


def test_unknown_cell_lists_the_library(tmp_path, capsys):
    text = DESIGN.read_text().replace("sky130_fd_sc_hd__lpflow_clkinvkapwr_2 u8", "nokit_inv_1 u8")
    path = tmp_path / "unknown.v"
    path.write_text(text)
    assert cli.main(["dcalc", str(path), "--ports", str(PORTS), "--spef", str(tmp_path / "none.spef")]) == 1
    message = capsys.readouterr().err
    assert "nokit_inv_1" in message and INVERTER in message


def test_a_loop_is_refused(design, library):
    looped = verilog.Design("loop", ["a"], ["y"], [
        verilog.Instance("u1", INVERTER, {"A": "n2", "Y": "n1"}),
        verilog.Instance("u2", INVERTER, {"A": "n1", "Y": "n2"}),
        verilog.Instance("u3", INVERTER, {"A": "a", "Y": "y"}),
    ], ["a", "y", "n1", "n2"])
    with pytest.raises(dcalc.DcalcError, match="combinational loop"):
        dcalc.net_duties(looped, {INVERTER: library[INVERTER]}, {"a": 0.5})


def test_the_command_refuses_a_duty_without_a_stress(tmp_path, capsys):
    from threshager import cli

    code = cli.main(["dcalc", str(DESIGN), "--ports", str(PORTS), "--spef", str(tmp_path / "none.spef"),
                     "--input-duty", "0.5"])
    assert code == 1
    assert "without a stress time" in capsys.readouterr().err


@pytest.mark.parametrize("order", [0, 1])
def test_a_net_with_two_drivers_is_refused(library, order):
    # R10-1: the later driver used to overwrite the earlier one without a word, in either order
    drivers = [verilog.Instance("u1", INVERTER, {"A": "a", "Y": "n1"}), verilog.Instance("u2", INVERTER, {"A": "b", "Y": "n1"})]
    if order:
        drivers.reverse()
    design = verilog.Design("two_drivers", ["a", "b"], ["y"], drivers + [verilog.Instance("u3", INVERTER, {"A": "n1", "Y": "y"})],
                            ["a", "b", "y", "n1"])
    first, second = (drivers[0].name, drivers[1].name)
    with pytest.raises(dcalc.DcalcError, match=f"net n1 has two drivers, {first} and {second}"):
        dcalc.net_duties(design, {INVERTER: library[INVERTER]}, {"a": 0.5, "b": 0.5})


def test_an_input_port_driven_by_a_cell_is_refused(library):
    design = verilog.Design("driven_input", ["a"], ["y"], [
        verilog.Instance("u1", INVERTER, {"A": "y", "Y": "a"}),
        verilog.Instance("u2", INVERTER, {"A": "a", "Y": "y"}),
    ], ["a", "y"])
    with pytest.raises(dcalc.DcalcError, match="input port a is also driven by u1"):
        dcalc.net_duties(design, {INVERTER: library[INVERTER]}, {"a": 0.5})


def test_latch_checks_at_a_stress_of_its_own(design, library, ports, monkeypatch, tmp_path):
    import json
    import math
    from concurrent.futures import ThreadPoolExecutor
    from dataclasses import replace

    from threshager.characterise import characterise
    from threshager.model import aged
    from threshager.spice.transient import CharacterisationError

    latch = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
    stress = dcalc.Stress("10y", "summed")
    timing = dcalc.time_design(design, library, ports, ports.wires, stress)
    assert "u7" in timing.unchecked and not timing.checks

    # the bisection itself is the aged corners' own; here it hands back the fresh tables and counts its calls
    calls = []

    def bisect(setup, nodesets):
        calls.append(setup.netlist_path)
        assert "Vbti_" in setup.netlist_path.read_text()
        return library[latch].fresh.constraints

    monkeypatch.setattr(characterise, "latch_constraints", bisect)
    shifts = timing.shifts["u7"]
    with ThreadPoolExecutor(max_workers=1) as pool:
        def direct(cell, instance_shifts):
            return aged.instance_constraints(cell, instance_shifts, library[cell].fresh, stress.label, pool, tmp_path)

        timing = dcalc.time_design(design, library, ports, ports.wires, stress, direct)
        assert not timing.unchecked and {check.kind for check in timing.checks} == {"setup", "hold", "width"}
        assert len(calls) == 1

        # kept by the netlist's text: the same shifts run nothing, other shifts run again
        aged.instance_constraints(latch, shifts, library[latch].fresh, stress.label, pool, tmp_path)
        assert len(calls) == 1
        other = {name: value + 1.0 for name, value in shifts.items()}
        aged.instance_constraints(latch, other, library[latch].fresh, stress.label, pool, tmp_path)
        assert len(calls) == 2

        # a garbled kept result is simulated again, never used
        kept = next(tmp_path.glob(f"{latch}_*.json"))
        for record in tmp_path.glob(f"{latch}_*.json"):
            record.write_text(record.read_text()[:-20])
        aged.instance_constraints(latch, shifts, library[latch].fresh, stress.label, pool, tmp_path)
        assert len(calls) == 3 and kept.is_file()

        # a kept result at another load is bisected again, and an instance's load must be the fresh corner's
        written = max(tmp_path.glob(f"{latch}_*.json"), key=lambda path: path.stat().st_mtime_ns)
        record = json.loads(written.read_text())
        for table in record["constraints"]:
            table["load"] = math.nextafter(table["load"], 1.0)
        written.write_text(json.dumps(record))
        aged.instance_constraints(latch, shifts, library[latch].fresh, stress.label, pool, tmp_path)
        assert len(calls) == 4
        other_load = [replace(table, load=math.nextafter(table.load, 1.0))
                      for table in library[latch].fresh.constraints]
        monkeypatch.setattr(characterise, "latch_constraints", lambda setup, nodesets: other_load)
        with pytest.raises(CharacterisationError, match="different output loads"):
            aged.instance_constraints(latch, other, library[latch].fresh, "elsewhere", pool, tmp_path / "other")

        # R10-3: a kept record with an empty list or a group missing is bisected again
        monkeypatch.setattr(characterise, "latch_constraints", bisect)
        for kept_list in ([], record["constraints"][1:]):
            record["constraints"] = kept_list
            written.write_text(json.dumps(record))
            before = len(calls)
            aged.instance_constraints(latch, shifts, library[latch].fresh, stress.label, pool, tmp_path)
            assert len(calls) == before + 1
            written = max(tmp_path.glob(f"{latch}_*.json"), key=lambda path: path.stat().st_mtime_ns)
            record = json.loads(written.read_text())
        # and a bisection whose groups differ from the fresh ones stops, as does a timing given such a list
        monkeypatch.setattr(characterise, "latch_constraints", lambda setup, nodesets: library[latch].fresh.constraints[1:])
        with pytest.raises(CharacterisationError, match="the constraints from the netlist of elsewhere"):
            aged.instance_constraints(latch, other, library[latch].fresh, "elsewhere", pool, tmp_path / "third")
    with pytest.raises(dcalc.DcalcError, match="u7 at 10y_summed are"):
        dcalc.time_design(design, library, ports, ports.wires, stress,
                          lambda cell, found: library[latch].fresh.constraints[1:])


def test_left_out_cells_and_arcs_are_refused(design, ports, monkeypatch):
    from threshager.model import leftout

    arc = {"key": "k", "cell": INVERTER, "corner": leftout.EVERY_AGED_CORNER, "arc": "A to Y"}
    monkeypatch.setattr(leftout, "read", lambda: [arc])
    library = dcalc.load_library(design)
    dcalc.time_design(design, library, ports, ports.wires, dcalc.Stress())
    with pytest.raises(dcalc.DcalcError, match="arc A to Y is left out of the aged libraries"):
        dcalc.time_design(design, library, ports, ports.wires, dcalc.Stress("10y", "mean"))

    cell = {"key": "k", "cell": INVERTER, "corner": "tt_025C_1v80", "arc": "A to Y"}
    monkeypatch.setattr(leftout, "read", lambda: [cell])
    with pytest.raises(dcalc.DcalcError, match="left out of every library"):
        dcalc.load_cell(INVERTER)


# what a dict of lookups keeps from one call to the next

@pytest.mark.parametrize("order", [0, 1])
def test_kept_lookups_follow_changed_port_loads_and_wires(order):
    # a second call with other port loads or wires takes them, not the first call's net loads
    design, library = dcalc.read_design(DESIGN)
    ports = dcalc.read_ports(PORTS, design)
    heavier = dcalc.Ports(ports.slews, ports.duties, {port: 0.02 for port in ports.loads}, ports.wires)
    wider = {net: value + 0.003 for net, value in ports.wires.items()}
    cases = [(ports, ports.wires), (heavier, ports.wires), (ports, wider)]
    if order:
        cases.reverse()
    stress = dcalc.Stress("10y", "mean")
    lookups: dict = {}
    for given, wires in cases:
        kept = dcalc.time_design(design, library, given, wires, stress, lookups=lookups)
        alone = dcalc.time_design(design, library, given, wires, stress)
        assert kept.loads == alone.loads
        assert [(arc.delay, arc.transition) for arc in kept.arcs] == [(arc.delay, arc.transition) for arc in alone.arcs]
    assert dcalc.time_design(design, library, heavier, ports.wires, stress).arcs != \
        dcalc.time_design(design, library, ports, ports.wires, stress).arcs
