import json
from pathlib import Path

import pytest

from threshager.formats import verilog
from threshager.kit import paths
from threshager.timing import dcalc, pathgate

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "sta" / "allcells.v"
PORTS = ROOT / "sta" / "allcells.toml"
STRESS = dcalc.Stress("10y", "summed")


@pytest.fixture(scope="module")
def setup():
    design = verilog.read(DESIGN)
    library = dcalc.load_library(design)
    return design, library, dcalc.read_ports(PORTS, design)


def test_worst_path_against_transistor_level(setup, tmp_path):
    # the accuracy gate: the longest path simulated as one netlist, fresh and with every instance's own shifts
    design, library, ports = setup
    result = pathgate.run(design, library, ports, STRESS, tmp_path)
    record = paths.build() / "dcalc" / "path_gate.json"
    record.parent.mkdir(parents=True, exist_ok=True)
    record.write_text(json.dumps(pathgate.record(result), indent=1))
    for edge in result.edges:
        # the aging moves the path by tens of ps, so the change is measured well above the 0.5 ps floor
        assert edge.simulated_aged - edge.simulated_fresh > 0.02
        assert edge.passed, (f"start {edge.start_edge}: calculator {edge.calculator_fresh * 1e3:.2f} to "
                             f"{edge.calculator_aged * 1e3:.2f} ps, ngspice {edge.simulated_fresh * 1e3:.2f} to "
                             f"{edge.simulated_aged * 1e3:.2f} ps")


def test_sensitising_levels_by_hand(setup):
    design, library, _ = setup
    steps = [pathgate.Step("u3", "A", "X", "n3"), pathgate.Step("u4", "A", "X", "n4")]
    # u3 passes A while SLEEP (s) is low, u4 while SLEEP_B (en) is high
    assert pathgate.sensitising_levels(design, library, "a", steps) == {"s": 0, "en": 1}
    # z follows a alone, so no level of the others lets s toggle it
    with pytest.raises(pathgate.PathGateError, match="no levels"):
        pathgate.sensitising_levels(design, library, "s", [pathgate.Step("u9", "A", "X", "z")])


def edge(calculator_fresh, calculator_aged, simulated_fresh=1.0, simulated_aged=1.1):
    return pathgate.EdgeResult("rise", "rise", calculator_fresh, calculator_aged, simulated_fresh, simulated_aged)


def test_delay_bound_just_inside_and_just_past():
    # the aged path is 1.1 ns, so 10% is 110 ps; the change is held apart by moving both ends alike
    assert edge(1.0 + 0.1099, 1.1 + 0.1099).delay_share < 1.0
    assert not edge(1.0 + 0.1101, 1.1 + 0.1101).passed
    assert not edge(1.0 - 0.1101, 1.1 - 0.1101).passed


def test_change_bound_just_inside_and_just_past():
    # a simulated change of 100 ps allows 10 ps plus 0.5 ps
    assert edge(1.0, 1.1 + 0.0104).passed
    assert not edge(1.0, 1.1 + 0.0106).passed
    assert not edge(1.0, 1.1 - 0.0106).passed
    # no change at all leaves the 0.5 ps floor
    assert edge(1.0, 1.0004, 1.0, 1.0).passed
    assert not edge(1.0, 1.0006, 1.0, 1.0).passed


def test_a_path_from_a_latch_enable_is_not_simulated(setup):
    design, library, ports = setup
    timing = dcalc.time_design(design, library, ports, ports.wires, dcalc.Stress())
    from_latch = next(path for path in timing.paths if path[0].pin == "u7/SLEEP_B")
    timing.paths = [from_latch]
    with pytest.raises(pathgate.PathGateError, match="not at an input port"):
        pathgate.path_steps(timing)
