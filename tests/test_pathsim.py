import pytest

from threshager.kit import cellset, kit, netlist
from threshager.spice import spice
from threshager.studies import delvto
from threshager.timing import pathsim
from threshager.formats.verilog import Design, Instance, TIE_LOW

INVERTER = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
ISOLATION = "sky130_fd_sc_hd__lpflow_inputiso0p_1"
SLEW_NS = 0.05
WIRE_PF = 0.005
LOAD_PF = 0.001
WINDOW_NS = 1.0
SHIFT_MV = 50.0


def ramp_ns() -> float:
    header = kit.read_header(kit.find().liberty())
    return header.edge_points(spice.library_slew(header, SLEW_NS))[-1][0] * header.time_unit_s * 1e9


def inverter_design() -> Design:
    return Design("one_inverter", ["a"], ["y"], [Instance("u1", INVERTER, {"A": "a", "Y": "y"})])


def run_inverter(folder, name, shifts=None, window_ns=WINDOW_NS) -> pathsim.PathTimes:
    return pathsim.simulate(inverter_design(), {"a": 0.0, "y": WIRE_PF}, {"y": LOAD_PF}, "a", {}, ["y"], SLEW_NS,
                            shifts or {}, folder, name, window_ns)


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    folder = tmp_path_factory.mktemp("fresh")
    # an empty entry leaves the instance fresh
    times = run_inverter(folder, "fresh", {"u1": {}})
    assert not list(folder.glob("*.sp"))
    return times


def test_one_stage_matches_the_stage_delay_deck(fresh, tmp_path):
    stage = delvto.stage_delays(cellset.extracted_path(INVERTER), INVERTER, SLEW_NS, WIRE_PF + LOAD_PF, tmp_path)

    # the start rising makes the inverter's output fall
    assert fresh.rise["y"] * 1000 == pytest.approx(stage.fall_ps, abs=0.2)
    assert fresh.fall["y"] * 1000 == pytest.approx(stage.rise_ps, abs=0.2)
    assert abs(stage.rise_ps - stage.fall_ps) > 0.4


def test_aged_copy_slows_both_edges(fresh, tmp_path):
    body = netlist.read(cellset.extracted_path(INVERTER), INVERTER)
    shifts = {"u1": {device.name: SHIFT_MV for device in body.devices}}
    aged = run_inverter(tmp_path, "aged", shifts)
    assert (aged.rise["y"] - fresh.rise["y"]) * 1000 > 0.5
    assert (aged.fall["y"] - fresh.fall["y"]) * 1000 > 0.5

    text = (tmp_path / "aged_u1.sp").read_text()
    assert f".subckt {INVERTER}_u1 " in text
    assert text.count("Vbti_") == len(body.devices)


def test_a_copy_that_misses_its_shift_is_not_simulated(tmp_path, monkeypatch):
    # the copy is written with each gate source at 1.1 times its shift, so it lands 5 mV off at 50 mV
    body = netlist.read(cellset.extracted_path(INVERTER), INVERTER)
    shifts = {"u1": {device.name: SHIFT_MV for device in body.devices}}
    written = netlist.write
    monkeypatch.setattr(netlist, "write", lambda cell, given, header: written(
        cell, {device: 1.1 * value for device, value in given.items()}, header))
    run_job, simulated = spice.run_job, []

    def recorded(job, *arguments, **options):
        simulated.append(job.name)
        return run_job(job, *arguments, **options)

    monkeypatch.setattr(spice, "run_job", recorded)
    with pytest.raises(pathsim.PathSimError, match=r"aged_u1\.sp of instance u1: threshold shift misses its target"):
        run_inverter(tmp_path, "aged", shifts)
    # the landing deck ran and the path deck did not
    assert simulated and all(name.startswith("vth_") for name in simulated)


def test_a_copy_checked_with_a_partial_shift_list_expects_zero_on_the_rest(fresh, tmp_path):
    body = netlist.read(cellset.extracted_path(INVERTER), INVERTER)
    first = body.devices[0].name
    aged = run_inverter(tmp_path, "partial", {"u1": {first: SHIFT_MV}})
    assert aged.rise["y"] != fresh.rise["y"] or aged.fall["y"] != fresh.fall["y"]
    text = (tmp_path / "partial_u1.sp").read_text()
    assert text.count("Vbti_") >= 1


def test_window_just_long_enough_and_just_too_short(fresh, tmp_path):
    ramp = ramp_ns()
    slowest = max(fresh.rise["y"], fresh.fall["y"])
    inside = run_inverter(tmp_path, "inside", window_ns=slowest + 1.05 * ramp)
    assert inside.rise["y"] == pytest.approx(fresh.rise["y"], abs=1e-4)
    with pytest.raises(pathsim.PathSimError, match="too late for a window"):
        run_inverter(tmp_path, "outside", window_ns=slowest + 0.95 * ramp)


def test_net_that_never_crosses_names_the_deck(tmp_path):
    design = Design("tied", ["a"], ["y", "z"], [Instance("u1", INVERTER, {"A": "a", "Y": "y"}),
                                                Instance("u2", INVERTER, {"A": TIE_LOW, "Y": "z"})])
    with pytest.raises(spice.SpiceError) as error:
        pathsim.simulate(design, {"a": 0.0, "y": WIRE_PF, "z": WIRE_PF}, {"y": 0.0, "z": 0.0}, "a", {}, ["y", "z"],
                         SLEW_NS, {}, tmp_path, "tied", WINDOW_NS)
    message = str(error.value)
    assert "tied.sp" in message and "tied.log" in message and "net_z" in message


def isolation_design() -> Design:
    return Design("isolated", ["a", "s"], ["x"], [Instance("u1", ISOLATION, {"A": "a", "SLEEP": "s", "X": "x"})])


GOOD = {"wires": {"a": 0.0, "s": 0.0, "x": WIRE_PF}, "loads": {"x": LOAD_PF}, "start": "a", "levels": {"s": 0},
        "nets": ["x"], "shifts": {}, "window": WINDOW_NS}


@pytest.mark.parametrize("change, message", [
    ({"levels": {}}, r"levels .* missing \['s'\]"),
    ({"levels": {"s": 0, "a": 1}}, r"levels .* unknown \['a'\]"),
    ({"levels": {"s": 2}}, "level of s is 2"),
    ({"shifts": {"u9": {"X0": 10.0}}}, "no instance u9"),
    ({"shifts": {"u1": {"X99": 10.0}}}, r"no devices \['X99'\]"),
    ({"nets": ["x", "n9"]}, r"has no nets \['n9'\]"),
    ({"nets": ["x", "x"]}, "measured twice"),
    ({"start": "x"}, "not an input port"),
    ({"wires": {"a": 0.0, "x": WIRE_PF}}, r"wires .* missing \['s'\]"),
    ({"wires": {"a": 0.0, "s": -1e-6, "x": WIRE_PF}}, "wire of s"),
    ({"loads": {}}, r"loads .* missing \['x'\]"),
])
def test_refusals(tmp_path, change, message):
    given = {**GOOD, **change}
    with pytest.raises(pathsim.PathSimError, match=message):
        pathsim.simulate(isolation_design(), given["wires"], given["loads"], given["start"], given["levels"],
                         given["nets"], SLEW_NS, given["shifts"], tmp_path, "refused", given["window"])
    assert not list(tmp_path.rglob("*.sp"))


def test_window_no_longer_than_the_ramp_is_refused(tmp_path):
    with pytest.raises(pathsim.PathSimError, match="longer than the"):
        run_inverter(tmp_path, "short", window_ns=ramp_ns())


def test_design_with_a_floating_pin_or_net_is_refused(tmp_path):
    unconnected = Design("open", ["a"], ["x"], [Instance("u1", ISOLATION, {"A": "a", "X": "x"})])
    with pytest.raises(pathsim.PathSimError, match=r"leaves pins \['SLEEP'\] unconnected"):
        pathsim.simulate(unconnected, {"a": 0.0, "x": 0.0}, {"x": 0.0}, "a", {}, ["x"], SLEW_NS, {}, tmp_path,
                         "open", WINDOW_NS)
    undriven = Design("undriven", ["a"], ["y", "w"], [Instance("u1", INVERTER, {"A": "a", "Y": "y"})])
    with pytest.raises(pathsim.PathSimError, match="net w has 0 drivers"):
        pathsim.simulate(undriven, {"a": 0.0, "y": 0.0, "w": 0.0}, {"y": 0.0, "w": 0.0}, "a", {}, ["y"], SLEW_NS,
                         {}, tmp_path, "undriven", WINDOW_NS)
