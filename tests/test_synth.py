import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from threshager import logic

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CHECK = ROOT / "synth" / "check_mapped.py"
INVERTER = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
ISOLATION = "sky130_fd_sc_hd__lpflow_inputiso0p_1"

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


def test_two_classes_map_through_gate_techmap():
    status, output = check(CASES / "synth_inv_andnot.lib")

    assert status == 0, output
    assert "Library with only 2 cell classes cannot be used" in output
    assert "mapping: abc -g ANDNOT, then techmap (2 function classes)" in output
    assert f"techmap: $_ANDNOT_ = {ISOLATION} (A, SLEEP)" in output


def test_inverter_and_isolation_gate_map_fully():
    status, output = check(CASES / "synth_inv_andnot.lib")

    assert status == 0, output
    used = counts(output)
    assert used[INVERTER] > 0 and used[ISOLATION] > 0, output
    assert set(used) == {INVERTER, ISOLATION}, output


def test_missing_inverter_leaves_not_gates():
    status, output = check(CASES / "synth_andnot_only.lib")

    assert status == 1, output
    assert "mapping: abc -g ANDNOT, then techmap (1 function class)" in output
    assert re.search(r"cells not in the library: \$_NOT_ \(\d+\)$", output, flags=re.M), output


def test_all_six_cells_map_and_the_latch_is_left_to_dfflibmap():
    status, output = check(CASES / "synth_all_cells.lib")

    assert status == 0, output
    assert "mapping: abc -liberty (4 function classes)" in output
    assert 'skipped sequential cell "sky130_fd_sc_hd__lpflow_inputisolatch_1"' in output
    assert "sky130_fd_sc_hd__lpflow_inputisolatch_1" not in counts(output)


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
    assert areas == {INVERTER: 6.0, ISOLATION: 8.5}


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
