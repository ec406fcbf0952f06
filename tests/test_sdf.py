import math
import re

import pytest

from threshager.formats import sdf
from threshager.formats.sdf import Check, IoPath, SdfError

LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
INVERTER = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"

PATHS = [
    IoPath("u7", LATCH, "D", "Q", 0.2, 0.21),
    IoPath("u7", LATCH, "SLEEP_B", "Q", 0.22, 0.23, "posedge"),
    IoPath("u1", INVERTER, "A", "Y", 0.031, 0.027),
]
CHECKS = [
    Check("u7", LATCH, "SETUP", "D", "posedge", "SLEEP_B", "negedge", 0.05),
    Check("u7", LATCH, "HOLD", "D", "negedge", "SLEEP_B", "negedge", -0.03),
    Check("u7", LATCH, "WIDTH", "SLEEP_B", "posedge", "", "", 0.3),
]

SMALL = """\
(DELAYFILE
  (SDFVERSION "3.0")
  (DESIGN "allcells")
  (TIMESCALE 1ns)
  (CELL
    (CELLTYPE "INV")
    (INSTANCE u1)
    (DELAY
      (ABSOLUTE
        (IOPATH A Y (0.1:0.2:0.3) (0.4))
      )
    )
    (TIMINGCHECK
      (SETUP D (negedge SLEEP_B) (0.05))
    )
  )
)
"""


def small(old: str = "", new: str = ""):
    assert old in SMALL
    return sdf.parse(SMALL.replace(old, new, 1), "case.sdf")


def test_round_trip():
    text = sdf.write("allcells", PATHS, CHECKS, "thresh-ager test")
    assert sdf.parse(text, "case.sdf") == (PATHS, CHECKS)


def test_written_layout():
    text = sdf.write("allcells", PATHS, CHECKS, "thresh-ager test")
    assert text.startswith('(DELAYFILE\n  (SDFVERSION "3.0")\n  (DESIGN "allcells")\n  (VENDOR "thresh-ager")\n'
                           '  (PROGRAM "thresh-ager test")\n  (VERSION "1")\n  (DIVIDER /)\n  (TIMESCALE 1ns)\n')
    assert "(IOPATH (posedge SLEEP_B) Q (0.220000:0.220000:0.220000) (0.230000:0.230000:0.230000))" in text
    assert "(SETUP (posedge D) (negedge SLEEP_B) (0.050000:0.050000:0.050000))" in text
    assert "(HOLD (negedge D) (negedge SLEEP_B) (-0.030000:-0.030000:-0.030000))" in text
    assert "(WIDTH (posedge SLEEP_B) (0.300000:0.300000:0.300000))" in text
    assert text.index("(INSTANCE u7)") < text.index("(INSTANCE u1)")
    assert text.count("(CELL\n") == 2


def test_six_decimals():
    text = sdf.write("d", [IoPath("u1", INVERTER, "A", "Y", 0.0123456789, -0.00000001)], [], "test")
    assert "(IOPATH A Y (0.012346:0.012346:0.012346) (0.000000:0.000000:0.000000))" in text


def test_reader_takes_typical_and_single_values():
    paths, checks = small()
    assert paths == [IoPath("u1", "INV", "A", "Y", 0.2, 0.4)]
    assert checks == [Check("u1", "INV", "SETUP", "D", "", "SLEEP_B", "negedge", 0.05)]
    paths, _ = small("(0.1:0.2:0.3) (0.4)", "(0.5)")
    assert (paths[0].rise, paths[0].fall) == (0.5, 0.5)


@pytest.mark.parametrize("scale, rise_ns", [
    ("1ps", 0.0002), ("10ps", 0.002), ("100ps", 0.02), ("1us", 200.0), ("1 ns", 0.2),
])
def test_timescale_is_converted_to_ns(scale, rise_ns):
    paths, checks = small("1ns", scale)
    assert paths[0].rise == pytest.approx(rise_ns, rel=1e-12)
    assert checks[0].value == pytest.approx(rise_ns / 4, rel=1e-12)


@pytest.mark.parametrize("old, new, message", [
    ("(0.4)", "()", "line 10: IOPATH A Y of u1 is empty"),
    ("  (TIMESCALE 1ns)\n", "", "the header has no TIMESCALE"),
    ("1ns", "1fs", "line 4: TIMESCALE '1fs' is not one of"),
    ("1ns", "1ms", "line 4: TIMESCALE '1ms' is not one of"),
    ("1ns", "2ns", "line 4: TIMESCALE '2ns' is not one of"),
    ("(0.4))", "(0.4)", "line 1: unbalanced parentheses, '(' is never closed"),
    ("(0.4))", "(0.4)))", "line 17: unbalanced parentheses, ')' closes nothing"),
    ("ABSOLUTE", "INCREMENT", "line 9: unknown construct INCREMENT in DELAY"),
    ("(IOPATH A Y (0.1:0.2:0.3) (0.4))", "(COND A (IOPATH B Y (0.1) (0.4)))", "line 10: unknown construct COND in ABSOLUTE"),
    ("(IOPATH A Y (0.1:0.2:0.3) (0.4))", "(INTERCONNECT u0/Y u1/A (0.1) (0.4))", "line 10: unknown construct INTERCONNECT"),
    ("(IOPATH A Y (0.1:0.2:0.3) (0.4))", "(PORT A (0.1) (0.4))", "line 10: unknown construct PORT"),
    ("(SETUP D", "(SETUP (COND EN D)", "line 14: COND is not supported"),
    ("(SETUP D", "(RECOVERY D", "line 14: unknown construct RECOVERY in TIMINGCHECK"),
    ("(0.4)", "(0.4:fast:0.5)", "line 10: IOPATH A Y of u1 'fast' is not a number"),
    ("(0.1:0.2:0.3)", "(0.1::0.3)", "line 10: IOPATH A Y of u1 '0.1::0.3' has no typical value"),
    ("(0.1:0.2:0.3)", "(0.1:0.2)", "line 10: IOPATH A Y of u1 '0.1:0.2' is neither one value"),
    ("(0.4))", "(0.4) (0.5) (0.6))", "line 10: IOPATH must hold two ports and one or two delays"),
    ("(INSTANCE u1)", "(INSTANCE top/u1)", "line 7: instance 'top/u1' is not an identifier"),
    ("(INSTANCE u1)", "(INSTANCE *)", "line 7: instance '*' is not an identifier"),
    ("(INSTANCE u1)", "(INSTANCE 1u)", "line 7: instance '1u' is not an identifier"),
    ("(INSTANCE u1)", "(INSTANCE \\u1[0] )", "line 7: instance"),
    ("(IOPATH A Y", "(IOPATH (01 A) Y", "line 10: expected IOPATH input, plain or with posedge or negedge"),
    ("(DESIGN", "(DESIGNER", "line 3: unknown construct 'DESIGNER' in the header"),
    ("(SDFVERSION", "(TIMESCALE 1ns) (SDFVERSION", "line 4: TIMESCALE is given twice"),
    ('(DESIGN "allcells")', '(DESIGN "allcells)', "line 3: garbled text"),
])
def test_garbled_sdf_is_refused(old, new, message):
    with pytest.raises(SdfError, match="^case.sdf.*" + re.escape(message)):
        small(old, new)


@pytest.mark.parametrize("field, value, message", [
    ("instance", "u 1", "instance 'u 1' cannot be written in SDF, even escaped"),
    ("instance", "", "instance '' cannot be written in SDF, even escaped"),
    ("from_pin", "A B", "input of path A B to Y of instance u1 'A B' is not a plain identifier"),
    ("edge", "rising", "has edge 'rising', expected posedge, negedge or none"),
    ("rise", math.nan, "rise delay of path A to Y of instance u1 is nan"),
    ("fall", math.inf, "fall delay of path A to Y of instance u1 is inf"),
])
def test_write_refuses_paths(field, value, message):
    path = IoPath("u1", INVERTER, "A", "Y", 0.1, 0.1)
    setattr(path, field, value)
    with pytest.raises(SdfError, match=re.escape(message)):
        sdf.write("d", [path], [], "test")


def test_write_refuses_checks_and_repeats():
    width = Check("u7", LATCH, "WIDTH", "SLEEP_B", "posedge", "D", "", 0.3)
    with pytest.raises(SdfError, match="WIDTH of pin SLEEP_B of instance u7 has a related pin"):
        sdf.write("d", [], [width], "test")
    with pytest.raises(SdfError, match="kind must be SETUP, HOLD or WIDTH"):
        sdf.write("d", [], [Check("u7", LATCH, "RECOVERY", "D", "", "SLEEP_B", "negedge", 0.1)], "test")
    with pytest.raises(SdfError, match="path D to Q of instance u7 is given twice"):
        sdf.write("d", PATHS + PATHS[:1], [], "test")
    with pytest.raises(SdfError, match="SETUP of pin D of instance u7 is given twice"):
        sdf.write("d", [], CHECKS + CHECKS[:1], "test")
    with pytest.raises(SdfError, match=f"instance u7 is given as both {INVERTER} and {LATCH}"):
        sdf.write("d", [IoPath("u7", INVERTER, "A", "Y", 0.1, 0.1)] + PATHS, [], "test")
    with pytest.raises(SdfError, match="cannot be written as an SDF string"):
        sdf.write("d", PATHS, [], 'say "hi"')


def test_missing_file_is_named(tmp_path):
    with pytest.raises(SdfError, match="missing.sdf"):
        sdf.read(tmp_path / "missing.sdf")


@pytest.mark.parametrize("name, written", [("u1.g", "u1\\.g"), ("held_reg[0]", "held_reg\\[0\\]"),
                                           ("top/u1", "top\\/u1"), ("1u", "\\1u"), ("_04_", "_04_")])
def test_an_escaped_verilog_instance_name_is_escaped_and_read_back(name, written):
    text = sdf.write("d", [IoPath(name, INVERTER, "A", "Y", 0.1, 0.2)], [], "test")
    assert f"(INSTANCE {written})" in text
    assert sdf.parse(text, "escaped.sdf")[0][0].instance == name
