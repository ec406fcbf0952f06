import dataclasses
import re
import shutil
import subprocess

import pytest

from threshager.formats import liberty
from threshager.kit import kit, paths
from threshager.shifts import corners
from threshager.characterise.celldata import CellData
from threshager.kit.kit import FRESH_CORNER


def test_fresh_and_aged_names():
    fresh = corners.parse("tt_025C_1v80")
    assert not fresh.aged
    aged = corners.parse("tt_025C_1v80_10y_in50_summed")
    assert aged.aged and aged.input_duty == 0.5 and aged.statistic == "summed"
    assert aged.stress_s == pytest.approx(3.156e8)
    assert corners.parse("tt_025C_1v80_1s_in00_stacked").input_duty == 0.0
    assert corners.parse("tt_025C_1v80_1e5s_in100_process").input_duty == 1.0
    assert corners.parse("tt_025C_1v80_10y_in50_mean").statistic == "mean"


@pytest.mark.parametrize("name", [
    "tt_025C_1v80_10y_in101_summed",
    "tt_025C_1v80_10y_in150_summed",
    "tt_025C_1v80_10y_df50_summed",
    "tt_025C_1v80_10y_in50_worst",
    "tt_025C_1v80_10h_in50_summed",
    "tt_025C_1v80_1e-5 s_in50_summed",
    "ss_100C_1v60_10y_in50_summed",
    "nokit_025C_1v80",
    "",
])
def test_garbled_names_are_refused(name):
    with pytest.raises(corners.CornerError):
        corners.parse(name)


@pytest.mark.parametrize("time, seconds", [("1e-5s", 1e-5), ("2.5e-3y", 2.5e-3 * 3.156e7), ("1E5s", 1e5)])
def test_negative_exponent_and_capital_e_are_taken(time, seconds):
    corner = corners.parse(f"tt_025C_1v80_{time}_in50_summed")
    assert corner.stress_time == time and corner.stress_s == pytest.approx(seconds)


@pytest.mark.parametrize("time", ["1e-5", "-1s", "1e-s", "0s", "1e-5h"])
def test_stress_times_just_past_the_limits_are_refused(time):
    with pytest.raises(corners.CornerError, match=re.escape(f"stress time {time!r}")):
        corners.parse(f"tt_025C_1v80_{time}_in50_summed")


def test_library_of_a_corner_with_a_dash_reads_in_opensta(tmp_path):
    sta = shutil.which("sta")
    if sta is None:
        pytest.fail("OpenSTA (sta) is not on PATH")
    fresh = sorted((paths.build() / "cells" / FRESH_CORNER).glob("*.json"))
    if not fresh:
        pytest.fail(f"no {paths.build() / 'cells' / FRESH_CORNER}/*.json: the library has not been built")

    # the fresh tables stand in for the aged ones, since only the names are read here
    name = "tt_025C_1v80_1e-5s_in50_summed"
    cells = [dataclasses.replace(CellData.from_json(path.read_text()), corner=name) for path in fresh]
    library = tmp_path / f"bti_{name}.lib"
    library.write_text(liberty.write(cells, kit.read_header(kit.find().liberty()), name, "pytest"))
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {library}\n"
                      "set library [get_name [lindex [get_libs *] 0]]\n"
                      'puts "@@library $library [llength [get_lib_cells $library/*]]"\n')

    run = subprocess.run([sta, "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=120)

    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert f"@@library bti_{name} {len(cells)}" in output.splitlines()
    assert "Error" not in output and "Warning" not in output, output
