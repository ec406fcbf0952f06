import math

import pytest

from threshager.kit import kit, lef


@pytest.fixture(scope="module")
def header():
    found = kit.find("sky130")
    return kit.read_header(found.liberty())


def test_header_of_the_fresh_corner(header):
    assert header.vdd == 1.8 and header.temperature == 25.0
    assert header.time_unit_s == 1e-9 and header.cap_unit_f == 1e-12
    assert header.leakage_unit_w == 1e-9
    assert (header.slew_lower_pct, header.slew_upper_pct) == (20.0, 80.0)
    assert header.delay_rise_pct == header.delay_fall_pct == 50.0
    assert header.default_max_transition == 1.5
    assert header.voltage_map["KAPWR"] == 1.8 and header.voltage_map["VGND"] == 0.0


def test_driver_waveform_is_a_ramp_of_slew_over_0_6(header):
    # 20% to 80% of the swing in one slew, so the whole swing takes slew / 0.6
    for slew in (0.01, 0.1, 0.2823, 1.5):
        times = [time for time, _ in header.edge_points(slew)]
        assert times[-1] == pytest.approx(slew / 0.6, rel=1e-6)
        assert times[1] == pytest.approx(slew / 1.2, rel=1e-6)


def test_driver_waveform_between_and_beyond_its_points(header):
    # between the last two waveform slews, and off them
    assert header.edge_points(1.0)[-1][0] == pytest.approx(1.0 / 0.6, rel=1e-6)
    with pytest.raises(kit.KitError):
        header.edge_points(1.6)
    with pytest.raises(kit.KitError):
        header.edge_points(0.005)
    with pytest.raises(kit.KitError):
        header.edge_points(0.0)


def test_unknown_kit_is_refused():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.find("nokit")


def test_missing_pdk_root_is_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.find("sky130")


GOOD = """library (case) {
  time_unit : "1ns"; voltage_unit : "1V"; leakage_power_unit : "1nW"; current_unit : "1mA";
  capacitive_load_unit (1, "pf");
  default_max_transition : 1.5;
  default_operating_conditions : "tt";
  operating_conditions ("tt") { voltage : 1.8; temperature : 25; process : 1; }
  input_threshold_pct_rise : 50; input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50; output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20; slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80; slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  voltage_map ("VPWR", 1.8);
  normalized_driver_waveform ("w") {
    index_1 ("0.01, 1.5");
    index_2 ("0, 0.5, 1");
    values ("0, 0.00833, 0.01667", "0, 1.25, 2.5");
  }
}
"""


def test_small_header_reads():
    header = kit.parse_header(GOOD)
    assert header.vdd == 1.8 and header.waveform_slews == [0.01, 1.5]


@pytest.mark.parametrize("old, new", [
    ('time_unit : "1ns";', 'time_unit : "1 parsec";'),
    ('time_unit : "1ns";', ""),
    ("voltage : 1.8;", "voltage : high;"),
    ('values ("0, 0.00833, 0.01667", "0, 1.25, 2.5");', 'values ("0, 0.00833", "0, 1.25, 2.5");'),
    ('index_2 ("0, 0.5, 1");', 'index_2 ("0.1, 0.5, 1");'),
    ("slew_upper_threshold_pct_fall : 80;", "slew_upper_threshold_pct_fall : 70;"),
    ('default_operating_conditions : "tt";', 'default_operating_conditions : "ss";'),
    ("}\n", ""),
])
def test_garbled_header_is_refused(old, new):
    text = GOOD.replace(old, new, 1)
    assert text != GOOD
    with pytest.raises(ValueError):
        kit.parse_header(text)


def test_missing_liberty_file(tmp_path):
    with pytest.raises(kit.KitError, match="not found"):
        kit.read_header(tmp_path / "nokit.lib")


def test_area_from_lef():
    found = kit.find("sky130")
    # 1.84 um by 2.72 um in the LEF's SIZE line
    assert lef.area(found, "sky130_fd_sc_hd__lpflow_clkinvkapwr_2") == pytest.approx(5.0048)
    with pytest.raises(kit.KitError):
        lef.area(found, "nokit_inv_1")


# driver waveform whose rows differ in shape, so no one row scaled gives the others
UNEVEN = GOOD.replace('index_1 ("0.01, 1.5");', 'index_1 ("0.1, 0.3, 0.9");').replace(
    'index_2 ("0, 0.5, 1");', 'index_2 ("0, 0.2, 0.8, 1");').replace(
    'values ("0, 0.00833, 0.01667", "0, 1.25, 2.5");',
    'values ("0, 0.01, 0.15, 0.2", "0, 0.1, 0.4, 0.6", "0, 0.05, 1.6, 1.8");')


@pytest.fixture
def uneven():
    header = kit.parse_header(UNEVEN)
    assert header.waveform_slews == [0.1, 0.3, 0.9]
    return header


def test_edge_on_a_row_is_that_row(uneven):
    assert uneven.edge_points(0.1) == [(0.0, 0.0), (0.01, 0.2), (0.15, 0.8), (0.2, 1.0)]
    assert uneven.edge_points(0.3) == [(0.0, 0.0), (0.1, 0.2), (0.4, 0.8), (0.6, 1.0)]
    assert uneven.edge_points(0.9) == [(0.0, 0.0), (0.05, 0.2), (1.6, 0.8), (1.8, 1.0)]


@pytest.mark.parametrize("slew, times", [
    # a quarter of the way from 0.1 to 0.3, where either row scaled misses the inner points
    (0.15, [0.0, 0.0325, 0.2125, 0.3]),
    # a third of the way from 0.3 to 0.9, where the time at 20% falls as the slew grows
    (0.5, [0.0, 0.1 - 0.05 / 3, 0.8, 1.0]),
])
def test_edge_between_rows_of_unequal_shape(uneven, slew, times):
    points = uneven.edge_points(slew)
    assert [level for _, level in points] == [0.0, 0.2, 0.8, 1.0]
    assert [time for time, _ in points] == pytest.approx(times, abs=1e-12)


@pytest.mark.parametrize("slew", [0.0999, 0.9001, math.nan, math.inf, -0.3])
def test_edge_off_the_table_is_refused(uneven, slew):
    with pytest.raises(kit.KitError):
        uneven.edge_points(slew)


def test_edge_of_a_one_row_waveform():
    text = GOOD.replace('index_1 ("0.01, 1.5");', 'index_1 ("0.3");').replace(
        'values ("0, 0.00833, 0.01667", "0, 1.25, 2.5");', 'values ("0, 0.25, 0.5");')
    header = kit.parse_header(text)
    assert header.edge_points(0.3) == [(0.0, 0.0), (0.25, 0.5), (0.5, 1.0)]
    with pytest.raises(kit.KitError):
        header.edge_points(0.3001)
