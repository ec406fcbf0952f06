import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from threshager.kit import logic

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CHECK = ROOT / "synth" / "check_mapped.py"
INVERTER = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
ISOLATION = "sky130_fd_sc_hd__lpflow_inputiso0p_1"
LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
LATCH_GROUP = """    latch (IQ, IQ_N) {
      enable : "SLEEP_B";
      data_in : "D";
    }
"""

spec = importlib.util.spec_from_file_location("check_mapped", CHECK)
check_mapped = importlib.util.module_from_spec(spec)
spec.loader.exec_module(check_mapped)


def check(*libraries, environment=None):
    run = subprocess.run([sys.executable, str(CHECK), *map(str, libraries)], cwd=ROOT, env=environment,
                         capture_output=True, text=True)
    return run.returncode, run.stdout + run.stderr


def counts(output):
    return {name: int(count) for count, name in re.findall(r"^\s+(\d+)\s+(\w+)$", output, flags=re.M)}


# made-up libraries

def test_inverter_only_leaves_generic_cells():
    status, output = check(CASES / "synth_inv_only.lib")

    assert status == 1, output
    assert re.search(r"cells not in the library: \$_\w+_ \(\d+\)", output), output
    assert "Library with only 1 cell classes cannot be used" in output
    assert counts(output)["synth_case_latch"] > 0, output
    assert "$_DLATCH" not in output


def test_two_classes_map_through_gate_techmap():
    status, output = check(CASES / "synth_inv_andnot.lib")

    assert status == 0, output
    assert "Library with only 2 cell classes cannot be used" in output
    assert "mapping: abc -g ANDNOT, then techmap (2 function classes)" in output
    assert f"techmap: $_ANDNOT_ = {ISOLATION} (A, SLEEP)" in output


def test_inverter_isolation_gate_and_latch_map_fully():
    status, output = check(CASES / "synth_inv_andnot.lib")

    assert status == 0, output
    used = counts(output)
    assert used[INVERTER] > 0 and used[ISOLATION] > 0 and used[LATCH] > 0, output
    assert set(used) == {INVERTER, ISOLATION, LATCH}, output


def test_missing_inverter_leaves_not_gates():
    status, output = check(CASES / "synth_andnot_only.lib")

    assert status == 1, output
    assert "mapping: abc -g ANDNOT, then techmap (1 function class)" in output
    assert re.search(r"cells not in the library: \$_NOT_ \(\d+\)$", output, flags=re.M), output


def test_all_six_cells_map_with_the_latch_through_dfflibmap():
    status, output = check(CASES / "synth_all_cells.lib")

    assert status == 0, output
    assert "mapping: abc -liberty (4 function classes)" in output
    assert f'skipped sequential cell "{LATCH}"' in output
    assert f"dfflibmap: {LATCH}" in output
    assert counts(output)[LATCH] >= 1, output
    assert "$_DLATCH_" not in output


def without_latch():
    # the latch is the last cell of the case
    text = (CASES / "synth_inv_andnot.lib").read_text()
    start = text.index(f"  cell ({LATCH}) {{")
    text = text[:start].rstrip() + "\n}\n"
    assert "latch" not in text
    return text


def test_library_without_latch_fails_on_the_design_latch(tmp_path):
    liberty = tmp_path / "synth_no_latch.lib"
    liberty.write_text(without_latch())

    status, output = check(liberty)

    assert status == 1, output
    assert "dfflibmap: skipped, no flip-flop or latch cell" in output
    assert re.search(r"cells not in the library: \$_DLATCH_N_ \(\d+\)$", output, flags=re.M), output
    assert re.search(r"design latches not mapped: \$_DLATCH_N_ \(\d+\), the library has no latch cell$",
                     output, flags=re.M), output


def test_missing_liberty_fails(tmp_path):
    missing = tmp_path / "missing.lib"

    status, output = check(missing)

    assert status == 1
    assert f"no Liberty file at {missing}" in output


def test_garbled_function_fails(tmp_path):
    liberty = tmp_path / "synth_garbled.lib"
    liberty.write_text((CASES / "synth_inv_andnot.lib").read_text().replace('"(A&!SLEEP)"', '"(A&&)"'))

    status, output = check(liberty)

    assert status == 1, output
    assert f"{ISOLATION} pin X: function '(A&&)': unexpected '&'" in output


def test_one_bad_library_fails_the_run():
    status, output = check(CASES / "synth_inv_andnot.lib", CASES / "synth_inv_only.lib")

    assert status == 1
    assert "synth_inv_andnot.lib: mapped" in output and "synth_inv_only.lib: FAIL" in output


def test_missing_yosys_fails(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path))

    status, output = check(CASES / "synth_inv_andnot.lib", environment=environment)

    assert status == 1
    assert "yosys, yosys-abc not found on PATH" in output


@pytest.mark.parametrize("case, cell", [("synth_inv_andnot.lib", INVERTER), ("synth_all_cells.lib", ISOLATION)])
def test_library_rewritten_with_old_mtime_is_read_afresh(tmp_path, case, cell):
    liberty = tmp_path / "synth_case.lib"
    original = (CASES / case).read_text()
    liberty.write_text(original)
    assert check(liberty)[0] == 0

    # Yosys serves its cached conversion of a library older than the cache
    liberty.write_text(original.replace(cell, "synth_case_renamed"))
    os.utime(liberty, (1_000_000_000, 1_000_000_000))
    status, output = check(liberty)

    assert status == 0, output
    assert "synth_case_renamed" in counts(output)


# latch groups

def latch_case(tmp_path, old, new):
    text = (CASES / "synth_all_cells.lib").read_text()
    assert text.count(old) == 1
    liberty = tmp_path / "synth_latch.lib"
    liberty.write_text(text.replace(old, new))
    return liberty


def test_latch_without_enable_fails(tmp_path):
    liberty = latch_case(tmp_path, '      enable : "SLEEP_B";\n', "")

    status, output = check(liberty)

    assert status == 1, output
    assert f"cannot read synth_latch.lib: cell {LATCH} latch (IQ, IQ_N) has data_in but no enable" in output


def test_latch_clear_on_a_missing_pin_fails(tmp_path):
    # Yosys drops the clear and maps the cell as a plain latch, so this would pass unseen
    liberty = latch_case(tmp_path, '      data_in : "D";\n', '      data_in : "D";\n      clear : "RESET_B";\n')

    status, output = check(liberty)

    assert status == 1, output
    assert 'latch (IQ, IQ_N) clear: "RESET_B" uses RESET_B, which is not an input pin' in output


@pytest.mark.parametrize("old, new, message", [
    ('      data_in : "D";\n', "", "latch (IQ, IQ_N) has enable but no data_in"),
    (LATCH_GROUP, LATCH_GROUP.replace('      enable : "SLEEP_B";\n      data_in : "D";\n', ""),
     "latch (IQ, IQ_N) has no enable, data_in, clear or preset"),
    ('enable : "SLEEP_B";', 'enable : "SLEEP";', 'enable: "SLEEP" uses SLEEP, which is not an input pin'),
    ('enable : "SLEEP_B";', 'enable : "VPWR";', 'enable: "VPWR" uses VPWR, which is not an input pin'),
    ('data_in : "D";', 'data_in : "D&&";', "latch (IQ, IQ_N) data_in: function 'D&&': unexpected '&'"),
    ("latch (IQ, IQ_N)", "latch (IQ)", "latch (IQ): needs two state names, found 1"),
    (LATCH_GROUP, LATCH_GROUP * 2, f"cell {LATCH} has 2 storage groups (latch, latch), Liberty allows one"),
    ('function : "IQ";', 'function : "IQX";', 'function "IQX" uses IQX, which is neither an input pin nor a latch'),
    ('function : "IQ";', 'function : "D";', f"cell {LATCH}: no output pin reads latch state IQ or IQ_N"),
])
def test_garbled_latch_is_refused(tmp_path, old, new, message):
    liberty = latch_case(tmp_path, old, new)
    with pytest.raises(check_mapped.CheckError, match=re.escape(message)):
        check_mapped.read_cells(liberty)


def test_written_latch_form_maps(tmp_path):
    # quoted state names and a clock flag on the enable, as the library writer puts them
    liberty = latch_case(tmp_path, "latch (IQ, IQ_N)", 'latch ("IQ","IQ_N")')
    text = liberty.read_text()
    start = text.index(f"cell ({LATCH})")
    pin = "    pin (SLEEP_B) {\n      direction : input;\n"
    assert text.count(pin, start) == 1
    liberty.write_text(text[:start] + text[start:].replace(pin, pin + "      clock : true;\n"))

    status, output = check(liberty)

    assert status == 0, output
    assert counts(output)[LATCH] >= 1, output


@pytest.mark.parametrize("old, new", [
    ('enable : "SLEEP_B";', 'enable : "!SLEEP_B";'),
    ('function : "IQ";', 'function : "IQ_N";'),
])
def test_inverted_latch_pins_still_map(tmp_path, old, new):
    status, output = check(latch_case(tmp_path, old, new))

    assert status == 0, output
    assert counts(output)[LATCH] >= 1, output
    assert "$_DLATCH_" not in output


# smallest cell per gate and the areas behind it

def inverter(name, area):
    return check_mapped.Cell(name, area, ["A"], {"Y": logic.parse("!A")}, False)


@pytest.mark.parametrize("areas", [(2.0, 3.0), (3.0, 2.0)])
def test_smallest_inverter_is_picked_in_either_order(areas):
    # the smaller cell comes first by name in one case and last in the other
    first, second = inverter("inv_a", areas[0]), inverter("inv_b", areas[1])
    smaller = first if areas[0] < areas[1] else second
    for cells in ([first, second], [second, first]):
        assert check_mapped.gate_cells(cells)["$_NOT_"] == (smaller, ("A",))


def test_equal_areas_pick_by_name():
    cells = [inverter("inv_b", 2.0), inverter("inv_a", 2.0)]
    assert check_mapped.gate_cells(cells)["$_NOT_"][0].name == "inv_a"


def without_inverter_area():
    text = (CASES / "synth_inv_andnot.lib").read_text()
    assert text.count("area : 6.0;") == 1
    return text.replace("area : 6.0;", "")


def test_areas_are_read():
    areas = {cell.name: cell.area for cell in check_mapped.read_cells(CASES / "synth_inv_andnot.lib")}
    assert areas == {INVERTER: 6.0, ISOLATION: 8.5, LATCH: 16.25}


@pytest.mark.parametrize("area, message", [
    (None, f"cell {INVERTER} has no area"),
    ("area : big;", "is not a number"),
    ("area : -0.5;", "is not a non-negative number"),
    ("area : nan;", "is not a non-negative number"),
])
def test_bad_area_is_refused(tmp_path, area, message):
    liberty = tmp_path / "synth_area.lib"
    text = without_inverter_area()
    if area:
        text = text.replace(f"cell ({INVERTER}) {{", f"cell ({INVERTER}) {{\n    {area}", 1)
    liberty.write_text(text)
    with pytest.raises(check_mapped.CheckError, match=message):
        check_mapped.read_cells(liberty)


def test_missing_area_fails_the_check(tmp_path):
    liberty = tmp_path / "synth_no_area.lib"
    liberty.write_text(without_inverter_area())

    status, output = check(liberty)

    assert status == 1, output
    assert f"cannot read synth_no_area.lib: cell {INVERTER} has no area" in output


# built libraries

def test_built_libraries_map():
    libraries = sorted((ROOT / "build" / "lib").glob("bti_*.lib"))
    if not libraries:
        pytest.fail("no build/lib/bti_*.lib: the library has not been built")

    status, output = check(*libraries)

    assert status == 0, output


# another design, and the mapped netlist kept

def test_a_design_given_on_the_command_line_is_mapped_and_written(tmp_path):
    design = tmp_path / "pair.v"
    design.write_text("module pair (input a, input s, output y, output z);\n"
                      "  assign y = a & ~s;\n  assign z = ~a;\nendmodule\n")
    written = tmp_path / "out" / "pair_mapped.v"
    status, output = check("--design", design, "--write", written, CASES / "synth_all_cells.lib")
    assert status == 0, output
    assert f"wrote {written}" in output
    text = written.read_text()
    assert text.startswith("/* Generated by Yosys") and "module pair(" in text


@pytest.mark.parametrize("arguments, message", [
    (["--write"], "--write needs a file"),
    (["--write", "x.v", "a.lib", "b.lib"], "--write keeps the netlist of one library, and 2 were given"),
    (["--design", "--write", "x.v", "a.lib"], "--design needs a file"),
])
def test_bad_arguments_are_refused_with_the_usage(arguments, message):
    status, output = check(*arguments)
    assert status == 2
    assert message in output and "usage: python3 synth/check_mapped.py" in output


def test_a_missing_design_fails_and_writes_nothing(tmp_path):
    written = tmp_path / "never.v"
    status, output = check("--design", tmp_path / "none.v", "--write", written, CASES / "synth_all_cells.lib")
    assert status == 1
    assert f"no design at {tmp_path / 'none.v'}" in output
    assert not written.exists()


def test_a_mapping_with_problems_writes_nothing(tmp_path):
    written = tmp_path / "never.v"
    status, output = check("--write", written, CASES / "synth_inv_only.lib")
    assert status == 1
    assert not written.exists()
