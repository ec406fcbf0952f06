"""thresh-ager spef and dcalc as a new user runs them: buses and escaped names, fresh and aged side by side, a
path picked by its ends, output folders, the checkout from outside it, and bad input just past each limit."""

import csv
import io
from pathlib import Path

import pytest

from threshager import cli
from threshager.formats import verilog
from threshager.spice import runcache
from threshager.timing import dcalc

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BUS = CASES / "bus_yosys.v"
BUS_PORTS = CASES / "bus_yosys.toml"
ALLCELLS = ROOT / "sta" / "allcells.v"
ALLCELLS_PORTS = ROOT / "sta" / "allcells.toml"
INVERTER = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
ISOLATION = "sky130_fd_sc_hd__lpflow_inputiso0p_1"


@pytest.fixture(scope="module")
def bus_spef(tmp_path_factory):
    out = tmp_path_factory.mktemp("bus")
    assert cli.main(["spef", str(BUS), "--ports", str(BUS_PORTS), "--wire-cap", "0.001", "--out", str(out)]) == 0
    return out / "spef" / "bus_yosys.spef"


def run(capsys, *words):
    code = cli.main([str(word) for word in words])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


# the SPEF's default wire capacitance

def test_every_net_without_a_wires_entry_takes_the_default(bus_spef, capsys, tmp_path):
    design = verilog.read(BUS)
    code, out, _ = run(capsys, "spef", BUS, "--ports", BUS_PORTS, "--wire-cap", "0.002", "--out", tmp_path)
    assert code == 0
    assert f"{len(design.nets)} of the {len(design.nets)} nets of bus_yosys took the default wire capacitance of " \
           "0.002 pF, and 0 their [wires] entry" in out
    assert "*D_NET data[2] 0.002\n" in (tmp_path / "spef" / "bus_yosys.spef").read_text()
    assert bus_spef.is_file()


def spef_with_ports(capsys, tmp_path, extra: str):
    """thresh-ager spef of the bus case with its ports and extra TOML, every other net at 1 fF."""
    ports = tmp_path / "ports.toml"
    ports.write_text(BUS_PORTS.read_text() + extra)
    return run(capsys, "spef", BUS, "--ports", ports, "--wire-cap", "0.001", "--out", tmp_path)


def test_a_wires_entry_keeps_its_own_value(capsys, tmp_path):
    code, out, _ = spef_with_ports(capsys, tmp_path, "\n[wires]\ndata = 0.003\n\"flag.out\" = 0.0\n")
    assert code == 0
    assert "took the default wire capacitance of 0.001 pF, and 5 their [wires] entry" in out
    text = (tmp_path / "spef" / "bus_yosys.spef").read_text()
    assert "*D_NET data[0] 0.003\n" in text and "*D_NET flag\\.out 0\n" in text and "*D_NET _00_ 0.001\n" in text


@pytest.mark.parametrize("value, message", [("-0.000001", "not a finite value of zero or more"),
                                            ("inf", "not a finite value of zero or more"),
                                            ("1pF", "is not a capacitance in pF")])
def test_a_bad_default_wire_capacitance_is_refused(capsys, value, message):
    with pytest.raises(SystemExit) as stop:
        cli.main(["spef", str(BUS), "--ports", str(BUS_PORTS), "--wire-cap", value])
    assert stop.value.code == 2
    assert message in capsys.readouterr().err


def test_without_a_default_a_net_with_no_wires_entry_is_refused(capsys, tmp_path):
    code, _, err = run(capsys, "spef", BUS, "--ports", BUS_PORTS, "--out", tmp_path)
    assert code == 1
    assert "no wire capacitance for net data[3]" in err


def test_a_bus_and_its_bit_given_twice_are_refused(capsys, tmp_path):
    code, _, err = spef_with_ports(capsys, tmp_path, '\n[ports."data[1]"]\nslew = 0.04\nduty = 0.5\n')
    assert code == 1
    assert "port data[1] is given by data and by data[1]" in err


# fresh and aged side by side

@pytest.fixture(scope="module")
def side_by_side(bus_spef, tmp_path_factory):
    out = tmp_path_factory.mktemp("aged")
    buffer = io.StringIO()
    import contextlib
    with contextlib.redirect_stdout(buffer):
        assert cli.main(["dcalc", str(BUS), "--ports", str(BUS_PORTS), "--spef", str(bus_spef), "--stress", "10y",
                         "--out", str(out)]) == 0
    return buffer.getvalue(), out


def test_a_stress_alone_takes_the_mean_and_says_so_first(side_by_side):
    out, folder = side_by_side
    assert out.splitlines()[0] == cli.MEAN_NOTE
    assert (folder / "dcalc" / "bus_yosys_10y_mean.csv").is_file()
    assert (folder / "sdf" / "bus_yosys_10y_mean.sdf").is_file()


def test_the_csv_holds_fresh_aged_and_the_change_of_every_arc(side_by_side, bus_spef, capsys, tmp_path):
    # a second run of each stress on its own: the change is the aged run's delay less the fresh run's
    _, folder = side_by_side
    rows = list(csv.DictReader((folder / "dcalc" / "bus_yosys_10y_mean.csv").read_text().splitlines()))
    assert rows and set(dcalc.CSV_COMPARED) <= set(rows[0])
    for stress in ([], ["--stress", "10y", "--statistic", "mean"]):
        assert run(capsys, "dcalc", BUS, "--ports", BUS_PORTS, "--spef", bus_spef, *stress,
                   "--csv", tmp_path / f"{len(stress)}.csv", "--out", tmp_path)[0] == 0
    fresh = {tuple(row[name] for name in ("instance", "pin", "output", "in_edge", "out_edge")): row
             for row in csv.DictReader((tmp_path / "0.csv").read_text().splitlines())}
    aged = {tuple(row[name] for name in ("instance", "pin", "output", "in_edge", "out_edge")): row
            for row in csv.DictReader((tmp_path / "4.csv").read_text().splitlines())}
    assert "fresh_delay_ns" not in next(iter(fresh.values()))
    for row in rows:
        key = tuple(row[name] for name in ("instance", "pin", "output", "in_edge", "out_edge"))
        assert float(row["fresh_delay_ns"]) == pytest.approx(float(fresh[key]["delay_ns"]), rel=1e-8)
        assert float(row["delay_ns"]) == pytest.approx(float(aged[key]["delay_ns"]), rel=1e-8)
        change = float(aged[key]["delay_ns"]) - float(fresh[key]["delay_ns"])
        assert float(row["delay_change_ps"]) == pytest.approx(1e3 * change, abs=1e-5)
        assert float(row["delay_change_pct"]) == pytest.approx(100 * change / float(fresh[key]["delay_ns"]), rel=1e-4)
        # ten years slow every arc of these cells
        assert change > 0


def test_the_printed_path_adds_up_and_names_the_fresh_worst(side_by_side):
    out, _ = side_by_side
    lines = out.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("bus_yosys: worst path at 10y_mean"))
    table = lines[start + 3:]
    arcs = [line for line in table[:table.index("")] if not line.startswith("path ")]
    total = next(line for line in table if line.startswith("path "))
    fresh_sum = sum(float(line.split()[-4]) for line in arcs)
    aged_sum = sum(float(line.split()[-3]) for line in arcs)
    fields = total.split()
    assert float(fields[-4]) == pytest.approx(fresh_sum, abs=0.01 * len(arcs))
    assert float(fields[-3]) == pytest.approx(aged_sum, abs=0.01 * len(arcs))
    assert float(fields[-2]) == pytest.approx(aged_sum - fresh_sum, abs=0.01 * len(arcs))
    assert any(line.startswith("fresh, ") for line in lines)


def test_a_path_by_its_ends(bus_spef, capsys, tmp_path):
    code, out, _ = run(capsys, "dcalc", BUS, "--ports", BUS_PORTS, "--spef", bus_spef, "--stress", "10y",
                       "--from", "sleep", "--to", "flag.out", "--out", tmp_path)
    assert code == 0
    assert "bus_yosys: path sleep to flag.out" in out
    # sleep reaches flag.out only through _02_ or _03_ and then _04_
    table = out[out.index("bus_yosys: path sleep to flag.out"):].splitlines()
    rows = table[3:table.index("", 3)]
    assert rows[-1].startswith("path       sleep to flag.out")
    instances = [line.split()[0] for line in rows[:-1]]
    assert instances[-1] == "_04_" and instances[0] in ("_02_", "_03_")


def test_a_path_from_an_instance_output_pin(bus_spef, capsys, tmp_path):
    # _02_/Y drives _00_, which reaches flag.out only through _04_'s SLEEP_B
    code, out, err = run(capsys, "dcalc", BUS, "--ports", BUS_PORTS, "--spef", bus_spef, "--stress", "10y",
                         "--from", "_02_/Y", "--to", "flag.out", "--out", tmp_path)
    assert code == 0, err
    table = out[out.index("bus_yosys: path _02_/Y to flag.out"):].splitlines()
    rows = table[3:table.index("", 3)]
    assert [line.split()[:4] for line in rows[:-1]] == [["_04_", "SLEEP_B", "to", "X"]]
    assert rows[-1].startswith("path       _02_/Y to flag.out")


@pytest.mark.parametrize("ends, message", [
    (["--from", "nokit"], "--from nokit is neither a port nor an instance pin (INSTANCE/PIN) of bus_yosys"),
    (["--from", "_04_/Q"], "--from _04_/Q: instance _04_ (sky130_fd_sc_hd__lpflow_inputiso1n_1) has no connected pin Q"),
    (["--from", "flag.out"], "--from flag.out is an output port, where no path starts"),
    (["--to", "data[0]"], "--to data[0] is an input port, where no path ends"),
    (["--from", "data[1]", "--to", "flag.out"], "bus_yosys: no timed path from data[1] to flag.out"),
])
def test_ends_that_give_no_path_are_refused(bus_spef, capsys, tmp_path, ends, message):
    code, _, err = run(capsys, "dcalc", BUS, "--ports", BUS_PORTS, "--spef", bus_spef, "--stress", "10y", *ends,
                       "--out", tmp_path)
    assert code == 1
    assert message in err


# stresses by either spelling, and a SPEF of another design

@pytest.mark.parametrize("words, message", [
    (["--stress", "-1s"], "stress time '-1s' must be finite and above zero"),
    (["--stress=-1s"], "stress time '-1s' must be finite and above zero"),
    (["--stress", "0s"], "stress time '0s' must be finite and above zero"),
    (["--stress", "-1e-9y"], "stress time '-1e-9y' must be finite and above zero"),
    (["--stress", "10x"], "stress time '10x' is not a number followed by s or y"),
    (["--statistic", "mean"], "a stress needs both"),
])
def test_bad_stresses_get_the_projects_message(bus_spef, capsys, words, message):
    code, _, err = run(capsys, "dcalc", BUS, "--ports", BUS_PORTS, "--spef", bus_spef, *words)
    assert code == 1
    assert message in err


def test_a_spef_of_another_design_is_refused_with_both_names(capsys, tmp_path):
    assert run(capsys, "spef", ALLCELLS, "--ports", ALLCELLS_PORTS, "--out", tmp_path)[0] == 0
    code, _, err = run(capsys, "dcalc", BUS, "--ports", BUS_PORTS, "--spef", tmp_path / "spef" / "allcells.spef")
    assert code == 1
    assert "the SPEF is of design allcells, the Verilog's design is bus_yosys" in err


# the checkout from outside it

def test_project_from_outside_the_checkout(capsys, tmp_path, monkeypatch):
    monkeypatch.delenv("THRESHAGER_ROOT", raising=False)
    monkeypatch.chdir(tmp_path)
    code, _, err = run(capsys, "spef", BUS, "--ports", BUS_PORTS, "--wire-cap", "0.001", "--out", tmp_path)
    assert code == 1 and "no thresh-ager checkout" in err
    code, out, _ = run(capsys, "--project", ROOT, "spef", BUS, "--ports", BUS_PORTS, "--wire-cap", "0.001")
    assert code == 0 and f"wrote {ROOT / 'build' / 'spef' / 'bus_yosys.spef'}" in out
    import os
    assert "THRESHAGER_ROOT" not in os.environ
    code, _, err = run(capsys, "--project", tmp_path, "spef", BUS, "--ports", BUS_PORTS, "--wire-cap", "0.001")
    assert code == 1 and f"--project {tmp_path} is not a thresh-ager checkout" in err
    # a cell's short name is looked up in the checkout that --project names, before the arguments are read
    code, out, err = run(capsys, "--project", ROOT, "montecarlo", "--cell", "clkinvkapwr_2", "--arc", "A-Y",
                         "--slew", "0.05", "--load", "0.005", "--samples", "50", "--seed", "1", "--times", "10y",
                         "--out", tmp_path)
    assert code == 0, err
    assert "THRESHAGER_ROOT" not in os.environ


# the count of runs and the bisection's progress

def test_the_closing_line_counts_every_run_once(monkeypatch):
    monkeypatch.setattr(runcache, "tally", runcache.Tally(simulated=880, reused=7, refused=0))
    line = cli._cache_line()
    assert line.startswith("887 ngspice runs, 880 simulated and 7 reused from ")


def test_each_bisection_is_one_of_a_total_counted_first(monkeypatch):
    announced = []
    monkeypatch.setattr(dcalc.aged, "instance_constraints", lambda cell, *rest, **options: [])
    library = {"latch": type("Timing", (), {"fresh": None})()}
    direct = dcalc.bisecting(library, dcalc.Stress("10y", "mean"), None, announced.append, 2)
    direct("latch", {})
    direct("latch", {})
    assert [line.split(":")[0] for line in announced] == ["1 of 2", "2 of 2"]


# the route from a Verilog design through Yosys to dcalc at ten years, as the README gives it

@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    """synth/design.v mapped by Yosys onto the fresh library, as Yosys wrote it."""
    import subprocess
    import sys

    path = tmp_path_factory.mktemp("mapped") / "iso_clamp.v"
    run_map = subprocess.run([sys.executable, "synth/check_mapped.py", "--write", str(path), str(paths_lib())],
                             cwd=ROOT, capture_output=True, text=True)
    assert run_map.returncode == 0, run_map.stdout + run_map.stderr
    assert f"wrote {path}" in run_map.stdout
    return path


def test_the_route_from_synth_design_through_yosys_to_dcalc_at_ten_years(mapped, capsys, tmp_path):
    design = verilog.read(mapped)
    assert design.buses["data"] == ["data[3]", "data[2]", "data[1]", "data[0]"]

    ports = ROOT / "synth" / "design.toml"
    code, out, _ = run(capsys, "spef", mapped, "--ports", ports, "--wire-cap", "0.001", "--out", tmp_path)
    assert code == 0 and f"{len(design.nets)} of the {len(design.nets)} nets of iso_clamp took the default" in out
    code, out, err = run(capsys, "dcalc", mapped, "--ports", ports, "--spef", tmp_path / "spef" / "iso_clamp.spef",
                         "--stress", "10y", "--out", tmp_path)
    assert code == 0, err
    assert out.splitlines()[0] == cli.MEAN_NOTE
    assert "iso_clamp: worst path at 10y_mean" in out
    rows = (tmp_path / "dcalc" / "iso_clamp_10y_mean.csv").read_text().splitlines()
    assert len(rows) > len(design.instances)


def paths_lib():
    from threshager.formats import liberty

    return liberty.library_path("tt_025C_1v80")


@pytest.mark.parametrize("which", ["mapped", "bus"])
def test_opensta_reads_the_netlist_and_the_spef_as_written(which, request, tmp_path):
    # report_dcalc of every arc from the fresh Liberty and the paths with the calculator's SDF, on Yosys's own
    # netlist with its buses, and on the case with escaped names
    from threshager.formats import liberty, spef
    from threshager.timing import sta

    path, ports_path = ((request.getfixturevalue("mapped"), ROOT / "synth" / "design.toml") if which == "mapped"
                        else (BUS, BUS_PORTS))
    design, library = dcalc.read_design(path)
    ports = dcalc.read_ports(ports_path, design)
    spef_path = dcalc.write_spef(design, library, {net: 0.001 for net in design.nets}, "pytest", tmp_path)
    timing = dcalc.time_design(design, library, ports, spef.read(spef_path, design.name), dcalc.Stress())
    sdf_path = dcalc.write_sdf(timing, library, "pytest", tmp_path)
    endpoints = [(points[-1].pin, points[-1].edge) for points in timing.paths]
    variables = sta.settings(liberty.library_path("tt_025C_1v80"), spef_path, sdf_path, ports.slews, ports.loads,
                             endpoints, path, design.name)
    report = sta.run(ROOT / "sta" / "allcells.tcl", variables, tmp_path)
    assert (report.unannotated, report.partial) == (0, 0)
    assert report.annotated["cell arcs"][2] == 0
    assert sta.misses(sta.arc_differences(timing, report)) == []
    assert sta.misses(sta.path_differences(timing, report)) == []


# the path search against the worst path, and its pick of the latest in both orders

def test_without_ends_the_path_is_the_worst_path():
    design, library = dcalc.read_design(ALLCELLS)
    ports = dcalc.read_ports(ALLCELLS_PORTS, design)
    timing = dcalc.time_design(design, library, ports, ports.wires, dcalc.Stress())
    found = dcalc.path_between(timing, library)
    assert [(point.pin, point.edge) for point in found] == [(point.pin, point.edge) for point in timing.worst]
    assert found[-1].arrival == pytest.approx(timing.worst[-1].arrival, abs=1e-12)


def two_routes(pins: dict[str, str], delays: tuple[float, float], order: int):
    """u1 drives y from two ports through its A and SLEEP arcs, with made-up delays, the arcs in either order."""
    design = verilog.Design("two_routes", ["a", "b"], ["y"], [verilog.Instance("u1", ISOLATION, {**pins, "X": "y"})],
                            ["a", "b", "y"])
    arcs = [dcalc.ArcDelay("u1", ISOLATION, "A", "X", "rise", "rise", 0.05, 0.001, delays[0], 0.02),
            dcalc.ArcDelay("u1", ISOLATION, "SLEEP", "X", "fall", "rise", 0.05, 0.001, delays[1], 0.02)]
    if order:
        arcs.reverse()
    return dcalc.Timing(design, dcalc.Stress(), {}, {}, arcs, {}, {}, [[]]), dcalc.load_library(design)


@pytest.mark.parametrize("order", [0, 1])
def test_the_latest_of_two_routes_is_taken_in_either_order(order):
    # with 30 ps from a and 50 ps from b the route from b is the later one
    timing, library = two_routes({"A": "a", "SLEEP": "b"}, (0.030, 0.050), order)
    found = dcalc.path_between(timing, library, end="y")
    assert [point.pin for point in found] == ["b", "u1/X", "y"]
    assert found[-1].arrival == pytest.approx(0.050)
    assert [point.pin for point in dcalc.path_between(timing, library, start="a")] == ["a", "u1/X", "y"]


@pytest.mark.parametrize("order", [0, 1])
def test_of_two_equal_routes_the_first_pin_by_name_is_taken_in_either_order(order):
    timing, library = two_routes({"A": "b", "SLEEP": "a"}, (0.040, 0.040), order)
    assert [point.pin for point in dcalc.path_between(timing, library, end="y")] == ["a", "u1/X", "y"]


@pytest.mark.parametrize("ends, message", [
    (["--from", "u10/A"], "--from u10/A is neither a port nor an instance pin (INSTANCE/PIN) of allcells"),
    (["--to", "en"], "--to en is an input port, where no path ends"),
    (["--from", "q"], "--from q is an output port, where no path starts"),
])
def test_ends_are_refused_before_any_latch_is_bisected(capsys, tmp_path, ends, message):
    # allcells holds a latch whose constraints at 10y mean would be bisected in ngspice first
    code, out, err = run(capsys, "spef", ALLCELLS, "--ports", ALLCELLS_PORTS, "--out", tmp_path)
    assert code == 0
    code, out, err = run(capsys, "dcalc", ALLCELLS, "--ports", ALLCELLS_PORTS, "--spef", tmp_path / "spef" / "allcells.spef",
                         "--stress", "10y", *ends, "--out", tmp_path)
    assert code == 1
    assert message in err
    assert "bisect" not in out


# arcs timed past their tables

def one_arc(slew_share: float, load_share: float):
    """u1's A to X timed at its table's greatest slew and load, each times a share."""
    design = verilog.Design("one_arc", ["a", "b"], ["y"], [verilog.Instance("u1", ISOLATION, {"A": "a", "SLEEP": "b",
                                                                                               "X": "y"})], ["a", "b", "y"])
    library = dcalc.load_library(design)
    tables = next(arc for arc in library[ISOLATION].fresh.arcs if (arc.pin, arc.output) == ("A", "X"))
    arcs = [dcalc.ArcDelay("u1", ISOLATION, "A", "X", "rise", "rise", tables.slews[-1] * slew_share,
                           tables.loads[-1] * load_share, 0.05, 0.02)]
    return dcalc.Timing(design, dcalc.Stress(), {}, {}, arcs, {}, {}, [[]]), library, tables


@pytest.mark.parametrize("slew_share, load_share, past", [
    (1.0, 1.0, []), (1.000001, 1.0, ["slew"]), (1.0, 1.000001, ["load"]), (1.000001, 1.000001, ["slew", "load"]),
])
def test_an_arc_just_past_its_table_is_named(slew_share, load_share, past):
    timing, library, tables = one_arc(slew_share, load_share)
    found = dcalc.past_tables(timing, library)
    assert [item.quantity for item in found] == past
    for item in found:
        end = tables.slews[-1] if item.quantity == "slew" else tables.loads[-1]
        assert item.end == end and item.value > end
        assert f"u1/X ({ISOLATION}, A to X rise>rise): {item.quantity}" in item.message()


def test_dcalc_warns_of_a_load_past_the_table(capsys, tmp_path):
    # a port load of 0.5 pF on y lies past the greatest load of u8's clkinvkapwr_2 table
    ports = tmp_path / "heavy.toml"
    ports.write_text(ALLCELLS_PORTS.read_text().replace("[ports.y]\nload = 0.002", "[ports.y]\nload = 0.5"))
    assert "[ports.y]\nload = 0.5" in ports.read_text()
    code, _, _ = run(capsys, "spef", ALLCELLS, "--ports", ports, "--out", tmp_path)
    code, _, err = run(capsys, "dcalc", ALLCELLS, "--ports", ports, "--spef", tmp_path / "spef" / "allcells.spef",
                       "--out", tmp_path)
    assert code == 0
    assert "thresh-ager: u8/Y (sky130_fd_sc_hd__lpflow_clkinvkapwr_2, A to Y rise>fall): load 0.50" in err
    assert "lies past the table's greatest" in err
