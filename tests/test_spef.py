import math
import re
from pathlib import Path

import pytest

from threshager.formats import spef, verilog
from threshager.formats.spef import SpefError

CASES = Path(__file__).parent / "cases"

FAN = """\
module fan (a, en, y, z);
  input a;
  input en;
  output y;
  output z;
  wire n1;
  INV u1 (.A(a), .Y(n1));
  INV u2 (.A(n1), .Y(y));
  INV u3 (.A(n1), .Y(z));
endmodule
"""
DIRECTIONS = {"INV": {"A": "input", "Y": "output"}}
WIRES = {"a": 0.0005, "en": 0.00025, "y": 0.002, "z": 0.0, "n1": 0.00375}


def fan(old: str = "", new: str = "") -> verilog.Design:
    assert old in FAN
    return verilog.parse(FAN.replace(old, new, 1), "fan.v")


def written(old: str = "", new: str = "") -> str:
    text = spef.write(fan(), DIRECTIONS, WIRES, "thresh-ager test")
    assert old in text
    return text.replace(old, new, 1)


def block(text: str, net: str) -> str:
    return re.search(rf"\*D_NET {net} .*?\*END", text, re.DOTALL).group()


def test_hand_total_in_ff_with_a_name_map():
    # 1.5 + 0.75 + 0.5 fF on n1
    wires = spef.read(CASES / "dcalc_fanout.spef")
    assert wires["n1"] == pytest.approx(2.75e-3, rel=1e-12)
    assert wires == pytest.approx({"n1": 2.75e-3, "a": 0.5e-3, "y": 2e-3, "z": 0.0}, rel=1e-12)


def test_round_trip():
    assert spef.parse(written(), "fan.spef") == WIRES


def test_capacitance_on_the_driver_and_a_resistor_to_each_load():
    text = written()
    assert block(text, "n1") == "\n".join([
        "*D_NET n1 0.00375",
        "*CONN",
        "*I u1:Y O *D INV",
        "*I u2:A I *D INV",
        "*I u3:A I *D INV",
        "*CAP",
        "1 u1:Y 0.00375",
        "*RES",
        "1 u1:Y u2:A 0.001",
        "2 u1:Y u3:A 0.001",
        "*END",
    ])
    assert "*P a I\n*I u1:A I *D INV\n*CAP\n1 a 0.0005\n*RES\n1 a u1:A 0.001\n" in block(text, "a")
    assert "*RES\n1 u2:Y y 0.001\n" in block(text, "y")
    assert block(text, "en") == "*D_NET en 0.00025\n*CONN\n*P en I\n*CAP\n1 en 0.00025\n*END"
    assert '*DESIGN "fan"\n' in text and '*PROGRAM "thresh-ager test"\n' in text


def test_tied_pins_and_tied_outputs_get_no_net():
    design = verilog.read(CASES / "dcalc_yosys.v")
    directions = {cell: {"A": "input", "SLEEP": "input", "SLEEP_B": "input", "X": "output"}
                  for cell in {instance.cell for instance in design.instances}}
    text = spef.write(design, directions, {net: 0.001 for net in design.nets}, "test")
    assert re.findall(r"\*D_NET (\S+)", text) == ["a", "s", "en", "y", "n", "z"]
    assert "_3_:SLEEP" not in text
    assert "*RES\n1 _0_:X _3_:A 0.001\n2 _0_:X y 0.001\n*END" in block(text, "y")


def test_values_have_nine_digits():
    text = spef.write(fan(), DIRECTIONS, {**WIRES, "n1": 1 / 3000}, "test")
    assert "*D_NET n1 0.000333333333\n" in text


def test_escaped_names_round_trip():
    design = verilog.parse(FAN.replace("n1", "\\n1[0] "), "fan.v")
    text = spef.write(design, DIRECTIONS, {**{k: v for k, v in WIRES.items() if k != "n1"}, "n1[0]": 0.001}, "test")
    assert "*D_NET n1\\[0\\] 0.001\n" in text
    assert spef.parse(text, "fan.spef")["n1[0]"] == 0.001


@pytest.mark.parametrize("change, message", [
    ({"n1": None}, "no wire capacitance for net n1"),
    ({"n1": -1e-6}, "wire capacitance of net n1 is -1e-06 pF"),
    ({"n1": math.nan}, "wire capacitance of net n1 is nan pF"),
    ({"n1": math.inf}, "wire capacitance of net n1 is inf pF"),
    ({"n9": 0.001}, "wire capacitance given for n9, which design fan does not have"),
])
def test_write_refuses_wire_capacitance(change, message):
    wires = {**WIRES, **change}
    wires = {net: value for net, value in wires.items() if value is not None}
    with pytest.raises(SpefError, match=re.escape(message)):
        spef.write(fan(), DIRECTIONS, wires, "test")


def test_write_refuses_drivers():
    design = fan("wire n1;", "wire n1;\n  wire w;\n  INV u4 (.A(w), .Y());")
    with pytest.raises(SpefError, match="net w has no driver"):
        spef.write(design, DIRECTIONS, {**WIRES, "w": 0.001}, "test")
    with pytest.raises(SpefError, match="net n1 has two drivers, u4:Y and u1:Y"):
        spef.write(fan("wire n1;", "wire n1;\n  INV u4 (.A(a), .Y(n1));"), DIRECTIONS, WIRES, "test")
    with pytest.raises(SpefError, match="no pin directions for cell INV of instance u1"):
        spef.write(fan(), {}, WIRES, "test")


def test_resistance_just_inside_and_just_past_the_limit():
    assert spef.LARGEST_RESISTANCE_OHM == 1e-3
    assert spef.parse(written("1 u1:Y u2:A 0.001", "1 u1:Y u2:A 0.001"), "fan.spef") == WIRES
    assert spef.parse(written("*R_UNIT 1 OHM", "*R_UNIT 1 KOHM").replace(" 0.001\n", " 0.000001\n"), "fan.spef") == WIRES
    with pytest.raises(SpefError, match=r"fan.spef line \d+: net n1 has a resistor of 0.0010001 ohm, so it has "
                                        "real resistance, which the calculator does not model; it times lumped nets only"):
        spef.parse(written("1 u1:Y u2:A 0.001", "1 u1:Y u2:A 0.0010001"), "fan.spef")
    with pytest.raises(SpefError, match="real resistance"):
        spef.parse(written("*R_UNIT 1 OHM", "*R_UNIT 1 KOHM"), "fan.spef")


def test_total_just_inside_and_just_past_the_cap_sum():
    assert spef.parse(written("*D_NET n1 0.00375", "*D_NET n1 0.003753"), "fan.spef")["n1"] == 0.00375
    with pytest.raises(SpefError, match="n1 gives a total of 0.003754 pF but its .CAP entries sum to 0.00375 pF"):
        spef.parse(written("*D_NET n1 0.00375", "*D_NET n1 0.003754"), "fan.spef")
    assert spef.parse(written("*D_NET z 0", "*D_NET z 0.0000000009"), "fan.spef")["z"] == 0.0
    with pytest.raises(SpefError, match="z gives a total"):
        spef.parse(written("*D_NET z 0", "*D_NET z 0.0000000011"), "fan.spef")


@pytest.mark.parametrize("old, new, message", [
    ("*CAP\n1 u1:Y 0.00375\n", "", r"line 59: \*D_NET n1 has a total but no \*CAP section, and OpenSTA would drop"),
    ("1 u1:Y 0.00375", "1 u1:Y u2:Y 0.00375", "line 65: coupling capacitor between u1:Y and u2:Y on net n1"),
    ("*D_NET n1 0.00375", "*R_NET n1 0.00375", r"line 59: \*R_NET blocks are not supported"),
    ("*C_UNIT 1 PF", "*C_UNIT 1 NF", r"line 12: unknown unit \*C_UNIT 1 NF"),
    ("*R_UNIT 1 OHM", "*R_UNIT 1 MOHM", r"line 13: unknown unit \*R_UNIT 1 MOHM"),
    ("*T_UNIT 1 NS", "*T_UNIT 1 SECONDS", r"line 11: unknown unit \*T_UNIT"),
    ('*DATE "none"\n', "", r"missing header field \*DATE"),
    ("*L_UNIT 1 HENRY\n", "", r"missing header field \*L_UNIT"),
    ("1 u1:Y 0.00375", "1 u1:Y", "line 65: garbled line '1 u1:Y'"),
    ("1 u1:Y 0.00375", "1 u1:Y 3.75e-3f", "line 65: capacitance '3.75e-3f' is not a number"),
    ("*I u2:A I *D INV", "*I u2:A X *D INV", "line 62: connection direction 'X' is not I, O or B"),
    ("*I u2:A I *D INV", '*I u2:A I *D "INV', "line 62: garbled line"),
    ("*CONN\n*I u1:Y", "*CONN\n*I u1:Y O *D INV\n*FOO\n*I u1:Y", r"line 62: garbled line '\*FOO'"),
    ("2 u1:Y u3:A 0.001\n*END\n", "2 u1:Y u3:A 0.001\n", r"line 59: \*D_NET n1 has no \*END"),
    ("*D_NET y", "*D_NET n1", "line 59: net n1 is given twice"),
    ("*D_NET n1", "*D_NET *7", r"line 59: name map entry \*7 is used but not defined"),
    ("*PORTS\n", "*NAME_MAP\n*1 u1\n*1 u2\n\n*PORTS\n", r"line 18: name map entry \*1 is defined twice"),
])
def test_garbled_spef_is_refused(old, new, message):
    with pytest.raises(SpefError, match="^fan.spef.*" + message):
        spef.parse(written(old, new), "fan.spef")


def test_name_map_is_resolved():
    text = written("*PORTS\n", "*NAME_MAP\n*1 u1\n*2 n1\n\n*PORTS\n").replace("u1:", "*1:").replace("D_NET n1", "D_NET *2")
    assert spef.parse(text, "fan.spef") == WIRES


def test_missing_file_is_named(tmp_path):
    with pytest.raises(SpefError, match="missing.spef"):
        spef.read(tmp_path / "missing.spef")


def test_bus_bits_keep_their_brackets_and_escaped_names_are_escaped():
    design = verilog.read(CASES / "bus_yosys.v")
    directions = {"sky130_fd_sc_hd__lpflow_clkinvkapwr_2": {"A": "input", "Y": "output"},
                  "sky130_fd_sc_hd__lpflow_inputiso0p_1": {"A": "input", "SLEEP": "input", "X": "output"},
                  "sky130_fd_sc_hd__lpflow_inputiso1n_1": {"A": "input", "SLEEP_B": "input", "X": "output"}}
    wires = {net: (index + 1) / 1000 for index, net in enumerate(design.nets)}
    text = spef.write(design, directions, wires, "test")
    assert "*D_NET data[2] 0.002\n" in text
    assert "*D_NET flag\\.out 0.01\n" in text
    assert "*P clamped[3] O" in text and "*I u1\\.g:X O" in text
    assert spef.parse(text, "bus.spef") == wires


def test_a_spef_of_another_design_is_refused_with_both_names():
    text = written()
    assert spef.parse(text, "fan.spef", "fan") == WIRES
    with pytest.raises(SpefError, match="fan.spef line 2: the SPEF is of design fan, the Verilog's design is fan2"):
        spef.parse(text, "fan.spef", "fan2")
