import re
from pathlib import Path

import pytest

from threshager.formats import verilog
from threshager.formats.verilog import TIE_HIGH, TIE_LOW, VerilogError

CASES = Path(__file__).parent / "cases"
ISOLATION = "sky130_fd_sc_hd__lpflow_inputiso0p_1"

SMALL = """\
module top (a, y);
  input a;
  output y;
  wire n1;
  INV u1 (.A(a), .Y(n1));
  INV u2 (.A(n1), .Y(y));
endmodule
"""
INV = {"INV": {"A", "Y"}}
INV_DIRECTIONS = {"INV": {"A": "input", "Y": "output"}}


def small(old: str = "", new: str = "") -> verilog.Design:
    assert old in SMALL
    return verilog.parse(SMALL.replace(old, new, 1), "case.v")


def test_yosys_netlist_folds_assigns_and_constants():
    design = verilog.read(CASES / "dcalc_yosys.v")
    assert design.name == "dcalc_yosys"
    assert design.inputs == ["a", "s", "en"]
    assert design.outputs == ["y", "n", "k0", "k1", "z"]
    assert design.nets == ["a", "s", "en", "y", "n", "z"]
    assert design.instance("_0_").pins == {"A": "a", "SLEEP": "s", "X": "y"}
    assert design.instance("_3_").pins == {"A": "y", "SLEEP": TIE_LOW, "X": "z"}


def test_constant_spellings():
    design = small(".A(n1)", ".A(1'h1)")
    assert design.instance("u2").pins["A"] == TIE_HIGH
    assert "n1" in design.nets
    design = small("wire n1;", "wire n1;\n  assign n1 = 1'b0;")
    assert design.instance("u2").pins["A"] == TIE_LOW
    assert design.nets == ["a", "y"]


def test_wire_alias_takes_the_port_name_either_way_round():
    forward = small("INV u2 (.A(n1), .Y(y));", "wire w;\n  assign y = w;\n  INV u2 (.A(n1), .Y(w));")
    loop = small("INV u2 (.A(n1), .Y(y));", "wire w;\n  assign y = w;\n  assign w = y;\n  INV u2 (.A(n1), .Y(w));")
    for design in (forward, loop):
        assert design.instance("u2").pins["Y"] == "y"
        assert design.nets == ["a", "y", "n1"]


def test_escaped_names_and_comments():
    text = SMALL.replace("n1", "\\n1[0] ").replace("wire", "/* inner\n  note */ wire // tail\n ")
    design = verilog.parse(text, "case.v")
    assert design.instance("u1").pins["Y"] == "n1[0]"
    assert design.nets == ["a", "y", "n1[0]"]


def test_empty_output_connection_is_left_out():
    design = small(".Y(n1)", ".Y()")
    assert design.instance("u1").pins == {"A": "a"}


@pytest.mark.parametrize("old, new, message", [
    ("wire n1;", "wire [3:0] n1;", "line 5: pin Y of instance u1 is connected to 4 bits"),
    ("wire n1;", "wire [3:] n1;", "line 4: expected a number for the right index"),
    ("wire n1;", "wire [3:0] n1;\n  wire [3:0] n2 = n1;", "line 5: expected ';'"),
    ("wire n1;", "wire n1;\n  wire [3:0] b;\n  assign b[4] = a;", "line 6: bit 4 of b lies outside its range [3:0]"),
    ("wire n1;", "wire n1;\n  wire [1:0] w;\n  assign w = n1;", "line 6: the assign sets 2 bits from 1"),
    ("wire n1;", "wire n1;\n  wire [3:0] w;\n  assign w = 4'b10x1;", "line 6: constant 4'b10x1 has unknown"),
    ("wire n1;", "wire n1;\n  wire [2:0] w;\n  assign w = 3'b1111;", "line 6: constant 3'b1111 does not fit"),
    ("wire n1;", "wire n1;\n  wire [3:0] w;\n  assign w = {4{n1}};", "line 6: a repeated concatenation"),
    ("wire n1;", "wire n1;\n  wire [1:0] w;\n  assign w = {n1, a;", "line 6: expected '}'"),
    ("output y;", "output y;\n  wire [1:0] y;", "line 4: y is declared again with another range"),
    ("wire n1;", "wire n1;\n  wire [1:0] m;\n  wire \\m[0] ;", "line 6: net m[0] has the name of bit m[0] of bus m"),
    ("output y;", "output y;\n  inout b;", "line 4: inout ports are not supported"),
    ("endmodule\n", "endmodule\nmodule other;\nendmodule\n", "line 8: a second module"),
    ("wire n1;", "wire n1;\n  always @(a) n1 = a;", "line 5: 'always' is outside the gate-level subset"),
    ("wire n1;", "wire n1\n  wire n2;", "line 5: unterminated statement begun on line 4"),
    (".Y(n1));", ".Y(n1))", "line 6: unterminated statement begun on line 5"),
    ("endmodule\n", "", "line 7: module top has no endmodule"),
    ("wire n1;", "wire n2;", "line 5: net n1 is not declared"),
    (".Y(n1)", ".A(n1)", "line 5: pin A of instance u1 is connected twice"),
    ("u2 (", "u1 (", "line 6: instance u1 is also used on line 5"),
    ("wire n1;", "wire n1;\n  wire w;\n  assign w = a;\n  assign w = n1;", "line 7: net w is driven by two assigns"),
    ("(.A(a), .Y(n1))", "(a, n1)", "line 5: instance u1 has a positional connection"),
    (".A(a)", ".A(a@)", "line 5: garbled token '@),'"),
    (".A(a)", ".A(2'b00)", "line 5: pin A of instance u1 is connected to 2 bits"),
    (".A(a)", ".A(a[0])", "line 5: a is a scalar net, so it has no bit 0"),
    (".A(a)", ".A(b[0])", "line 5: net b is not declared"),
    ("wire n1;", "wire n1; /* open", "line 4: comment is never closed"),
    ("output y;", "wire y;", "line 1: port y of module top is not declared"),
    ("wire n1;", "wire n1;\n  wire n1;", "line 5: n1 is already declared on line 4"),
    ("wire n1;", "wire n1;\n  assign a = n1;", "line 5: input port a is driven by an assign"),
    ("module top (a, y);", "module top (input a, output y);", "line 1: port declarations in the module header"),
    ("INV u1", "INV #(1) u1", "line 5: parameters of INV are not supported"),
])
def test_outside_the_subset_is_refused(old, new, message):
    with pytest.raises(VerilogError, match="^" + re.escape("case.v " + message)):
        small(old, new)


def test_ambiguous_aliases_are_refused():
    two_outputs = SMALL.replace("(a, y)", "(a, y, z)").replace(
        "output y;", "output y;\n  output z;\n  wire w;\n  assign y = w;\n  assign z = w;")
    with pytest.raises(VerilogError, match="line 6: ports y and z are joined by assigns into one net"):
        verilog.parse(two_outputs, "case.v")
    for feedthrough in ("assign z = a;", "assign z = y;"):
        text = SMALL.replace("(a, y)", "(a, y, z)").replace("output y;", f"output y;\n  output z;\n  {feedthrough}")
        with pytest.raises(VerilogError, match="line 5: ports .* are joined by assigns into one net"):
            verilog.parse(text, "case.v")
    with pytest.raises(VerilogError, match="line 6: assigns of p, r form a loop with no port"):
        small("wire n1;", "wire n1;\n  wire p, r;\n  assign p = r;\n  assign r = p;")


def test_yosys_buses_selects_concatenations_and_escaped_names():
    design = verilog.read(CASES / "bus_yosys.v")
    assert design.inputs == ["data[3]", "data[2]", "data[1]", "data[0]", "sleep"]
    assert design.outputs == ["clamped[3]", "clamped[2]", "clamped[1]", "clamped[0]", "held[1]", "held[0]",
                              "flag.out"]
    assert design.buses["data"] == ["data[3]", "data[2]", "data[1]", "data[0]"]
    assert design.bit("data[2]") == ("data", 2) and design.bit("flag.out") is None
    # the concatenation names the escaped net clamped[3] and _01_[2] clamped[2], and ties the two low bits;
    # held[1:0] takes the names of _01_[1:0]
    assert design.instance("u1.g").pins == {"A": "data[3]", "SLEEP": "sleep", "X": "clamped[3]"}
    assert design.instance("_03_").pins["X"] == "clamped[2]"
    assert design.instance("_04_").pins == {"A": "clamped[2]", "SLEEP_B": "_00_", "X": "flag.out"}
    assert design.instance("_05_").pins == {"A": "data[1]", "Y": "held[1]"}
    assert "_01_[2]" not in design.nets and "u1.n" not in design.nets
    assert design.nets == ["data[3]", "data[2]", "data[1]", "data[0]", "sleep", "clamped[3]", "clamped[2]",
                           "held[1]", "held[0]", "flag.out", "_00_"]


def test_a_bus_declared_right_to_left_keeps_its_order():
    design = small("wire n1;", "wire n1;\n  wire [0:1] m;\n  assign m = {a, n1};")
    assert design.buses["m"] == ["m[0]", "m[1]"]


def test_missing_file_is_named(tmp_path):
    with pytest.raises(VerilogError, match="missing.v"):
        verilog.read(tmp_path / "missing.v")


def test_unknown_cell_lists_the_known_cells():
    known = {"INV": {"A", "Y"}, "BUF": {"A", "X"}, "AND2": {"A", "B", "X"}}
    with pytest.raises(VerilogError, match="instance u1 uses cell NAND, which is not known; "
                                           "known cells are AND2, BUF, INV$"):
        verilog.check_cells(small("INV u1", "NAND u1"), known)


def test_check_cells_pins():
    verilog.check_cells(small(), INV)
    with pytest.raises(VerilogError, match="instance u2 connects pin B, which cell INV does not have"):
        verilog.check_cells(small(".A(n1)", ".B(n1)"), INV)
    with pytest.raises(VerilogError, match="pin A of instance u2 .INV. is not connected; an unconnected input"):
        verilog.check_cells(small(".A(n1)", ".A()"), INV, INV_DIRECTIONS)
    with pytest.raises(VerilogError, match="output Y of instance u2 is tied to 1'b1"):
        verilog.check_cells(small(".Y(y)", ".Y(1'b1)"), INV, INV_DIRECTIONS)


def test_unconnected_output_needs_the_directions():
    design = small(".Y(n1)", ".Y()")
    verilog.check_cells(design, INV, INV_DIRECTIONS)
    with pytest.raises(VerilogError, match="pin Y of instance u1 .INV. is not connected.*no pin directions"):
        verilog.check_cells(design, INV)


def test_yosys_netlist_against_its_cells():
    known = {ISOLATION: {"A", "SLEEP", "X"}, "sky130_fd_sc_hd__lpflow_inputiso1n_1": {"A", "SLEEP_B", "X"},
             "sky130_fd_sc_hd__lpflow_isobufsrc_4": {"A", "SLEEP", "X"}}
    design = verilog.read(CASES / "dcalc_yosys.v")
    verilog.check_cells(design, known)
    del known[ISOLATION]
    with pytest.raises(VerilogError, match=f"instance _0_ uses cell {ISOLATION}"):
        verilog.check_cells(design, known)


def test_written_netlist_reads_back():
    design = verilog.Design("chain", ["a"], ["y"], [
        verilog.Instance("u1", "sky130_fd_sc_hd__lpflow_inputiso0p_1", {"A": verilog.TIE_HIGH, "SLEEP": "a", "X": "n1"}),
        verilog.Instance("u2", "sky130_fd_sc_hd__lpflow_clkinvkapwr_2", {"A": "n1", "Y": "y"}),
    ], ["a", "y", "n1"])
    text = verilog.write(design, "written by a test")
    assert text.startswith("// written by a test\nmodule chain (a, y);\n")
    assert verilog.parse(text, "written") == design


@pytest.mark.parametrize("name", ["n-1", "1n", "wire", "a b"])
def test_a_name_verilog_cannot_hold_plainly_is_refused(name):
    design = verilog.Design("chain", ["a"], ["y"], [
        verilog.Instance("u1", "sky130_fd_sc_hd__lpflow_clkinvkapwr_2", {"A": "a", "Y": name})], ["a", "y", name])
    with pytest.raises(verilog.VerilogError, match="plain Verilog names"):
        verilog.write(design, "test")
    with pytest.raises(verilog.VerilogError, match="one line"):
        verilog.write(verilog.Design("chain", ["a"], [], [], ["a"]), "two\nlines")
