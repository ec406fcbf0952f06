import math
import re

import pytest

from threshager.kit import paths
from threshager.shifts import cornernets
from threshager.spice import spice
from threshager.studies import deviceleakage
from threshager.studies.deviceleakage import Breakdown, BreakdownError, DeviceCurrents

INVERTER = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
SOURCE = "sky130_fd_sc_hd__lpflow_isobufsrc_4"
LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
FRESH = "tt_025C_1v80"
AGED = "tt_025C_1v80_10y_in50_summed"

# BSIM4 GIDL parameters of the kit's pfet_01v8_hvt card as ngspice's showmod gives them for X1 of the
# inverter (w=1, l=0.15); none of the three is binned
BGIDL_V_PER_M = 1e9
EGIDL_V = 0.1
TOXE_M = 4.23e-9


@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    folder = tmp_path_factory.mktemp("runs")
    return {corner: deviceleakage.run(INVERTER, corner, {"A": 1}, folder) for corner in (FRESH, AGED)}


@pytest.fixture(scope="module")
def fresh_run(tmp_path_factory):
    """The inverter's deck with A high, its job, nets and ngspice output."""
    found = deviceleakage.case(INVERTER, FRESH, {"A": 1})
    job, nets = deviceleakage.job(found)
    result = spice.run_job(job, tmp_path_factory.mktemp("runs"))
    return found, job, nets, result.log_path.read_text()


@pytest.mark.parametrize("cell, state", [
    (INVERTER, {"A": 1}),
    (INVERTER, {"A": 0}),
    # the state of the design review's finding R6-3
    (SOURCE, {"A": 0, "SLEEP": 1}),
    # a held state, forced by .nodeset as the leakage's own operating point is
    (LATCH, {"D": 1, "SLEEP_B": 0, "Q": 0}),
])
@pytest.mark.parametrize("corner", [FRESH, AGED])
def test_devices_add_up_to_the_written_leakage(cell, state, corner, tmp_path):
    found = deviceleakage.run(cell, corner, state, tmp_path)
    written = deviceleakage.written_leakage_w(cell, corner, found.when)

    assert found.device_sum_w() == pytest.approx(found.supply_w, rel=1e-6)
    # 0.1% or 0.001 pW: the build's deck prints its supply currents to six digits
    assert abs(found.device_sum_w() - written) <= 1e-3 * written + 1e-15
    deviceleakage.check_written(found, written)


def gidl_by_hand(gate_to_drain_v):
    """BSIM4's GIDL over AGIDL, the width and the bulk term, none of which the gate source moves."""
    field = (gate_to_drain_v - EGIDL_V) / (3 * TOXE_M)
    return field * math.exp(-BGIDL_V_PER_M / field)


def test_aged_gidl_rise_by_hand(inverter):
    # X1's drain is Y at 0 V and its gate A; the aged gate source lifts the gate by the PMOS shift
    fresh, aged = (next(device for device in inverter[corner].devices if device.name == "X1")
                   for corner in (FRESH, AGED))
    across = [device.volts[1] - device.volts[0] for device in (fresh, aged)]
    assert across[0] == pytest.approx(1.8, abs=1e-6)
    assert across[1] == pytest.approx(1.8 + 0.0662749, abs=1e-6)

    assert aged.gidl_a / fresh.gidl_a == pytest.approx(gidl_by_hand(across[1]) / gidl_by_hand(across[0]), rel=1e-6)
    assert aged.gidl_a / fresh.gidl_a > 1.3


def test_source_end_leakage_is_counted(inverter):
    # X2 and X4 have Y as their source, so their GIDL is BSIM4's igisl; each equals X1's
    devices = {device.name: device for device in inverter[FRESH].devices}
    for name in ("X2", "X4"):
        assert devices[name].gidl_a == pytest.approx(devices["X1"].gidl_a, rel=1e-6)
    for name in ("X1", "X2", "X4"):
        # into the bulk from VPB, out at Y
        assert devices[name].amps[3] == pytest.approx(devices[name].gidl_a, rel=0.01)


def test_supply_power_lands_on_the_pmos(inverter):
    for found in inverter.values():
        shares = {device.name: device.supply_w / found.device_sum_w() for device in found.devices}
        assert shares["X0"] == shares["X3"] == 0.0
        assert shares["X1"] + shares["X2"] + shares["X4"] == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("change, message", [
    (lambda text: re.sub(r"^a_2_b = .*\n", "", text, flags=re.MULTILINE), "measure a_2_b of point state"),
    (lambda text: re.sub(r"^g_1 = .*$", "g_1 = nan", text, flags=re.MULTILINE), "'g_1 = nan' is not a number"),
    (lambda text: re.sub(r"^s_3 = .*$", "s_3 = -", text, flags=re.MULTILINE), "'s_3 = -' is not a number"),
])
def test_missing_or_garbled_measure_fails(fresh_run, change, message):
    _, job, _, text = fresh_run
    spice.parse_output(text, job)
    changed = change(text)
    assert changed != text

    with pytest.raises(spice.SpiceError, match=message):
        spice.parse_output(changed, job)


def test_terminal_left_out_of_the_sum_fails(fresh_run):
    found, job, nets, text = fresh_run
    values = spice.parse_output(text, job)[deviceleakage.LABEL].values
    deviceleakage.read(values, found, nets)

    with pytest.raises(BreakdownError, match="the transistors draw .* W from the supplies"):
        deviceleakage.read({**values, "a_1_b": 0.0}, found, nets)


def test_output_off_its_level_fails(fresh_run):
    found, job, nets, text = fresh_run
    values = spice.parse_output(text, job)[deviceleakage.LABEL].values

    with pytest.raises(BreakdownError, match=r"Y = 0\.900 V at A"):
        deviceleakage.read({**values, "o_0": 0.9}, found, nets)


def test_unknown_cell_or_missing_netlist_fails(tmp_path, monkeypatch):
    with pytest.raises(BreakdownError, match="sky130_fd_sc_hd__nokit_1 is not a cell of the library"):
        deviceleakage.run("sky130_fd_sc_hd__nokit_1", FRESH, {"A": 1}, tmp_path)

    # other tests write netlists of further corners, so this one looks in an empty folder
    monkeypatch.setattr(cornernets, "corner_netlist_path", lambda corner, cell: tmp_path / corner / f"{cell}.sp")
    with pytest.raises(BreakdownError, match=f"{AGED}/{INVERTER}.sp not found; run thresh-ager build"):
        deviceleakage.run(INVERTER, AGED, {"A": 1}, tmp_path)


@pytest.mark.parametrize("cell, state", [
    (INVERTER, {"A": 1, "B": 0}),
    (INVERTER, {"B": 1}),
    (INVERTER, {}),
    (INVERTER, {"A": 2}),
    # transparent with D low cannot show Q high
    (LATCH, {"D": 0, "SLEEP_B": 1, "Q": 1}),
    (LATCH, {"D": 0, "SLEEP_B": 0}),
])
def test_unknown_state_fails(cell, state, tmp_path):
    with pytest.raises(BreakdownError, match=f"{cell} has no state .*; its states are"):
        deviceleakage.run(cell, FRESH, state, tmp_path)


def test_state_missing_from_the_written_cell_fails():
    with pytest.raises(BreakdownError, match="holds 0 leakage values for B"):
        deviceleakage.written_leakage_w(INVERTER, FRESH, "B")


def test_probed_netlist_keeps_every_other_line():
    found = deviceleakage.case(INVERTER, AGED, {"A": 1})
    text, nets = deviceleakage.probed(found.text, found.body)
    written = found.text.splitlines()
    lines = text.splitlines()
    devices = [line for line in written if line.split() and line.split()[0] in nets]

    assert len(devices) == 5
    assert [line for line in lines if not line.startswith(("X", "Vprobe_"))] == \
        [line for line in written if line not in devices]
    assert nets["X1"] == ("Y", "bti_X1_g", "KAPWR", "VPB")
    assert "X1 probe_X1_d probe_X1_g probe_X1_s probe_X1_b sky130_fd_pr__pfet_01v8_hvt" in text
    assert "Vprobe_X1_g bti_X1_g probe_X1_g 0" in text
    probes = [index for index, line in enumerate(lines) if line.startswith("Vprobe_")]
    assert len(probes) == 20 and lines[probes[-1] + 1].startswith(".ends")


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("X1 Y bti_X1_g KAPWR VPB sky130_fd_pr__pfet_01v8_hvt",
                              "X1 Y bti_X1_g KAPWR VPB\n+ sky130_fd_pr__pfet_01v8_hvt"),
    lambda text: text.replace(".ends", "X1 Y bti_X1_g KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n.ends"),
])
def test_transistor_line_not_whole_fails(damage):
    found = deviceleakage.case(INVERTER, AGED, {"A": 1})

    with pytest.raises(BreakdownError, match="is not one whole device"):
        deviceleakage.probed(damage(found.text), found.body)


def made_up(supply_w, device_w):
    """A one-device breakdown at 1.8 V whose device draws device_w against the sources' supply_w."""
    device = DeviceCurrents("X1", "pmos", ("Y", "A", "KAPWR", "VPB"), (0.0, 1.8, 1.8, 1.8),
                            (-device_w / 1.8, 0.0, 0.0, device_w / 1.8), 0.0, device_w / 1.8, device_w)
    return Breakdown("case", FRESH, "A", {"KAPWR": 1.8, "VPB": 1.8}, [device], supply_w)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("share, passes", [(0.99, True), (1.01, False)])
def test_sum_just_past_its_limit_in_both_directions(sign, share, passes):
    supply_w = 8e-12
    bound = deviceleakage.SUM_SHARE * supply_w + deviceleakage.SUM_FLOOR_W
    breakdown = made_up(supply_w, supply_w + sign * share * bound)

    if passes:
        deviceleakage.check_sum(breakdown)
    else:
        with pytest.raises(BreakdownError, match="the transistors draw"):
            deviceleakage.check_sum(breakdown)


@pytest.mark.parametrize("written_w", [8e-12, 1e-16])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("share, passes", [(0.99, True), (1.01, False)])
def test_written_just_past_its_limit_in_both_directions(written_w, sign, share, passes):
    # 8 pW is held to 0.1% plus 0.001 pW, 1e-4 pW mostly to the 0.001 pW
    bound = deviceleakage.WRITTEN_SHARE * written_w + deviceleakage.WRITTEN_FLOOR_W
    total = written_w + sign * share * bound
    breakdown = made_up(total, total)

    if passes:
        deviceleakage.check_written(breakdown, written_w)
    else:
        with pytest.raises(BreakdownError, match="the build wrote"):
            deviceleakage.check_written(breakdown, written_w)


def test_fresh_and_aged_hold_to_the_written_leakage(monkeypatch):
    found = deviceleakage.fresh_and_aged(INVERTER, {"A": 1}, FRESH, AGED)

    assert [item.corner for item in found] == [FRESH, AGED]
    for item in found:
        assert item.written_w == deviceleakage.written_leakage_w(INVERTER, item.corner, "A")
    assert paths.runs_folder("leakage", AGED, INVERTER).is_dir()

    # a build whose written leakage differs by 1% stops it
    written = deviceleakage.written_leakage_w
    monkeypatch.setattr(deviceleakage, "written_leakage_w", lambda *args: 1.01 * written(*args))
    with pytest.raises(BreakdownError, match="the build wrote"):
        deviceleakage.fresh_and_aged(INVERTER, {"A": 1}, FRESH, AGED)
