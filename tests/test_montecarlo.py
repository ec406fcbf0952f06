import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from threshager import cli
from threshager.kit import cellset, netlist
from threshager.shifts import bti, variation
from threshager.spice import spice
from threshager.studies import montecarlo as mc, montecarloreport
from threshager.timing import dcalc

INVERTER = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
BUFFER = "sky130_fd_sc_hd__lpflow_isobufsrc_4"
LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"


# a run's count of samples and its seed

@pytest.mark.parametrize("samples, seed, message", [
    (49, 1, "a run holds 50 to 200 samples, not 49"),
    (201, 1, "a run holds 50 to 200 samples, not 201"),
    (100, None, "a run needs a seed"),
    (100, -1, "the seed -1 is not a whole number of 0 or more"),
    (100.0, 1, "is not a whole number"),
    (True, 1, "is not a whole number"),
])
def test_a_run_just_past_its_limits_or_without_a_seed_is_refused(samples, seed, message):
    with pytest.raises(mc.MonteCarloError, match=message):
        mc.Sampling(samples, seed)


@pytest.mark.parametrize("samples", [50, 200])
def test_the_ends_of_the_sample_range_are_taken(samples):
    assert mc.Sampling(samples, 0).samples == samples


def test_the_command_refuses_a_run_without_a_seed(capsys):
    assert cli.main(["montecarlo", "--ring", "clkinvkapwr_2", "--samples", "50"]) == 1
    assert "a run needs a seed" in capsys.readouterr().err


# the statistics

def test_spread_by_hand():
    found = mc.spread([1.0, 2.0, 3.0, 4.0])
    assert found.mean == pytest.approx(2.5)
    assert found.sigma == pytest.approx(math.sqrt(5.0 / 3.0))
    assert found.mean_plus_three_sigma == pytest.approx(2.5 + 3 * math.sqrt(5.0 / 3.0))
    assert found.sigma_low < found.sigma < found.sigma_high


@pytest.mark.parametrize("probability, freedom, table", [(0.975, 49, 70.222), (0.025, 49, 31.555),
                                                         (0.975, 199, 239.960), (0.025, 199, 161.826)])
def test_chi_square_quantiles_against_the_table(probability, freedom, table):
    assert mc.chi_square_quantile(probability, freedom) == pytest.approx(table, rel=1e-3)


def test_interval_on_sigma_by_hand():
    # 50 values of sigma s: s * sqrt(49 / 70.222) to s * sqrt(49 / 31.555)
    values = np.random.default_rng(1).normal(0.0, 1.0, 50)
    found = mc.spread(values)
    assert found.sigma_low == pytest.approx(found.sigma * math.sqrt(49 / 70.222), rel=1e-3)
    assert found.sigma_high == pytest.approx(found.sigma * math.sqrt(49 / 31.555), rel=1e-3)


@pytest.mark.parametrize("values, message", [([1.0], "at least two values"), ([1.0, math.nan], "not a number")])
def test_a_garbled_spread_is_refused(values, message):
    with pytest.raises(mc.MonteCarloError, match=message):
        mc.spread(values)


# the model's range

def sample(shift):
    return mc.Sample(3, {"X0": shift, "X1": 10.0}, {"X0": 0.0, "X1": 0.0})


@pytest.mark.parametrize("shift", [120.0, -80.0])
def test_the_ends_of_the_model_range_are_taken(shift):
    assert mc.checked_shifts(sample(shift), "cell")["X0"] == shift
    assert mc.outside([sample(shift)]) == 0


@pytest.mark.parametrize("shift", [120.01, -80.01, math.inf])
def test_a_shift_just_past_the_model_range_is_an_error_naming_sample_device_and_shift(shift):
    with pytest.raises(mc.MonteCarloError, match=r"cell sample 3: device X0 is shifted by .* mV, outside"):
        mc.checked_shifts(sample(shift), "cell")
    assert mc.outside([sample(10.0), sample(shift)]) == 1


# the draws

def body(cell):
    return netlist.read(cellset.extracted_path(cell), cell)


def test_draws_repeat_with_their_seed_and_differ_with_another():
    cell = body(INVERTER)
    duties = {device.name: 0.5 for device in cell.devices}
    first = mc.draw(cell, duties, mc.Sampling(50, 4), mc.generator(mc.Sampling(50, 4), 0)).at(1e5)
    again = mc.draw(cell, duties, mc.Sampling(50, 4), mc.generator(mc.Sampling(50, 4), 0)).at(1e5)
    other = mc.draw(cell, duties, mc.Sampling(50, 5), mc.generator(mc.Sampling(50, 5), 0)).at(1e5)
    assert [item.shifts_mv for item in first] == [item.shifts_mv for item in again]
    assert [item.shifts_mv for item in first] != [item.shifts_mv for item in other]
    with pytest.raises(mc.MonteCarloError, match="no stress duty for devices"):
        mc.draw(cell, {}, mc.Sampling(50, 4), mc.generator(mc.Sampling(50, 4), 0))


def test_process_shifts_at_the_point_of_use():
    # R2-2: 10^5 process shifts read back from the gate sources of the written sample netlists, less each
    # sample's BTI part, against 0 mV mean and 10 mV sigma within 3 standard errors
    cell = body(LATCH)
    duties = {device.name: 0.5 for device in cell.devices}
    sampling = mc.Sampling(200, 2026)
    values = []
    stream = 0
    while len(values) < 100_000:
        for item in mc.draw(cell, duties, sampling, mc.generator(sampling, stream)).at(1e5):
            written = netlist.read_gate_sources(mc.sample_text(cell, item, "the point-of-use test"))
            values += [written[name] - item.bti_mv[name] for name in written]
        stream += 1
    values = np.array(values[:100_000])
    standard_error = variation.SIGMA_PV_MV / math.sqrt(values.size)
    assert abs(values.mean() - variation.MEAN_PV_MV) <= 3 * standard_error
    assert abs(values.std(ddof=1) - variation.SIGMA_PV_MV) <= 3 * variation.SIGMA_PV_MV / math.sqrt(2 * values.size)


def test_bti_shifts_of_a_drawn_instance_against_the_exact_moments():
    # each device's BTI part over 200 samples of 50 streams against the BTI code's exact mean and sigma at its
    # own size and duty, within 3 standard errors (tests/test_bti.py holds the 10^5 draws of one device)
    cell = body(INVERTER)
    duties = {device.name: 0.3 if device.kind == "nmos" else 0.7 for device in cell.devices}
    sampling = mc.Sampling(200, 77)
    found = {device.name: [] for device in cell.devices}
    for stream in range(50):
        for item in mc.draw(cell, duties, sampling, mc.generator(sampling, stream)).at(bti.YEAR_S):
            for name, value in item.bti_mv.items():
                found[name].append(value)
    for device in cell.devices:
        values = np.array(found[device.name])
        mean, sigma = bti.moments(device.width_nm, device.length_nm, duties[device.name], bti.YEAR_S)
        assert abs(values.mean() - mean) <= 3 * sigma / math.sqrt(values.size)
        fourth = float(np.mean((values - values.mean()) ** 4))
        assert abs(values.std(ddof=1) - sigma) <= 3 * math.sqrt(max(fourth - sigma ** 4, 0.0) / values.size) / (2 * sigma)


# the sigma gate

def gate(calculated, direct, tight=False):
    spread = lambda sigma: mc.Spread(50, 10.0, sigma, sigma * 0.8, sigma * 1.2)  # noqa: E731
    return mc.SigmaGate("here", spread(calculated), spread(direct), tight)


def test_sigma_bound_just_inside_and_just_past():
    # 1 ps where the direct sigma is small; 10% plus 0.05 ps at a tight point and above 3 ps
    assert gate(1.49, 0.5).passed and not gate(1.51, 0.5).passed
    assert gate(0.599, 0.5, tight=True).passed and not gate(0.601, 0.5, tight=True).passed
    assert gate(4.449, 4.0).passed and not gate(4.451, 4.0).passed
    # the bound is the direct sigma's, so the calculator short by as much misses alike
    assert gate(3.551, 4.0).passed and not gate(3.549, 4.0).passed


# the stage comparison in CI: 50 samples at ten years, at a ring stage's point and at a slow, heavy point

@pytest.fixture(scope="module")
def pool():
    with ThreadPoolExecutor(spice.worker_count()) as executor:
        yield executor


@pytest.mark.parametrize("cell", [INVERTER, BUFFER])
@pytest.mark.parametrize("point", ["ring stage", "slow and heavy"])
def test_stage_sigma_against_direct_runs(cell, point, pool):
    timing = dcalc.load_cell(cell)
    if point == "ring stage":
        pin, output, slew, load = mc.ring_stage_point(cell, "rise")
    else:
        arc = timing.model.arcs[-1]
        pin, output, slew, load = arc.pin, arc.output, arc.slews[-1], arc.loads[-1]
    found = mc.stage_comparison(cell, pin, output, "rise", slew, load, mc.Sampling(50, 2027), "10y", point,
                                point == "ring stage", pool)
    assert found.direct.netlists == 50 and found.direct.landing_worst_mv < 1.0
    if point == "slow and heavy":
        assert found.gate.direct.sigma > mc.TIGHT_ABOVE_PS
    assert found.gate.passed, (found.gate.calculator, found.gate.direct, found.gate.bound_ps)
    # the means of the same samples agree as the playback's bound asks of a change
    change = found.gate.direct.mean - found.direct.fresh_ps
    assert abs(found.gate.calculator.mean - found.gate.direct.mean) <= 0.1 * abs(change) + 0.2


# a path and a ring through the calculator

def test_a_paths_sample_mean_lies_near_the_mean_statistic():
    # the samples' BTI parts average to the BTI mean and their process parts to zero, so the path delay's
    # sample mean lies near the calculator's at the mean statistic
    from pathlib import Path

    root = Path(__file__).resolve().parents[1]
    design, library = dcalc.read_design(root / "sta" / "allcells.v")
    ports = dcalc.read_ports(root / "sta" / "allcells.toml", design)
    run = mc.path_run(design, library, ports, ports.wires, mc.Sampling(50, 31), ["10y"])
    mean_path = dcalc.time_design(design, library, ports, ports.wires, dcalc.Stress("10y", "mean")).worst[-1].arrival
    found = run.points[0].spread
    assert abs(found.mean - 1e3 * mean_path) <= 3 * found.sigma / math.sqrt(50) + 1.0
    assert run.points[0].outside == 0 and found.sigma > 0


def test_a_ring_table_labels_mu_plus_three_sigma_and_gives_the_corners():
    from threshager.timing import ring

    item = ring.make(INVERTER)
    run = mc.ring_run(item, ring.load_library(item), mc.Sampling(50, 32), ["10y"])
    lines = mc.table_lines(run)
    assert "mu+3sigma of samples ps" in lines[2] and "summed corner ps" in lines[2]
    assert lines[-1].startswith("mu+3sigma is the sample mean plus three sample sigmas of 50 samples")
    corners = run.corners_ps["10y"]
    assert corners["stacked"] > corners["summed"] > run.points[0].spread.mean


@pytest.mark.parametrize("words, message", [
    (["--cell", "clkinvkapwr_2", "--seed", "1"], "needs --arc PIN-OUTPUT, --slew and --load"),
    (["--ring", "clkinvkapwr_2", "--seed", "1", "--direct", "--times", "10y"], "--direct runs the samples of a cell"),
    (["--ring", "clkinvkapwr_2", "--seed", "1", "--times", "10x"], "stress time '10x'"),
    (["--ring", "clkinvkapwr_2", "--seed", "1", "--samples", "201"], "50 to 200 samples, not 201"),
    (["--ring", "clkinvkapwr_2", "--seed", "1", "--from", "a"], "--from does not apply to the Monte Carlo of a ring"),
    (["--cell", "clkinvkapwr_2", "--arc", "A-Y", "--slew", "0.1", "--load", "0.01", "--seed", "1", "--spef", "x.spef",
      "--to", "y"], "--spef, --to do not apply to the Monte Carlo of a cell's arc"),
    (["--ring", "clkinvkapwr_2", "--seed", "1", "--arc", "A-Y", "--ports", "p.toml"],
     "--arc, --ports do not apply to the Monte Carlo of a ring"),
    (["--design", "sta/allcells.v", "--ports", "sta/allcells.toml", "--spef", "x.spef", "--seed", "1", "--slew", "0.1"],
     "--slew does not apply to the Monte Carlo of a design's path"),
])
def test_the_command_refuses_bad_input(capsys, words, message):
    assert cli.main(["montecarlo", *words]) == 1
    assert message in capsys.readouterr().err


def test_a_ring_shared_among_processes_gives_the_same_periods():
    from threshager.timing import ring

    item = ring.make(INVERTER)
    library = ring.load_library(item)
    alone = mc.ring_run(item, library, mc.Sampling(50, 33), ["1s", "10y"])
    shared = mc.ring_run(item, library, mc.Sampling(50, 33), ["1s", "10y"], workers=2)
    for first, second in zip(alone.points, shared.points):
        assert np.array_equal(first.values, second.values)
    assert (alone.workers, shared.workers) == (1, 2)


# the report's ring time: the median of its runs, held to 10 s

def ring_cost_record(seconds: list[float]) -> dict:
    points = [mc.Point(f"1e{k}s", 10.0 ** k, mc.spread([1.0, 2.0, 4.0]), np.array([1.0, 2.0, 4.0]), 0)
              for k in range(10)]
    curve = mc.Run("ring", "period", mc.Sampling(200, 2026), points, 1.0, {}, max(seconds))
    return {"stage_cost": {"calculator_s": 0.07, "samples": 200}, "ring_curve": curve,
            "ring_seconds": sorted(seconds),
            "ring_cost": {"calculator_s": 0.4, "samples": 50, "direct_s": 100.0, "workers": 6}}


@pytest.mark.parametrize("seconds, met", [([9.0, 10.0, 30.0], True), ([30.0, 10.01, 2.0], False),
                                          ([10.01, 9.99, 9.0], True)])
def test_the_ring_time_is_the_median_of_its_runs(seconds, met):
    line = montecarloreport.cost_lines(ring_cost_record(seconds))[0]
    middle = sorted(seconds)[1]
    verdict = "" if met else ", not met"
    assert f"{middle:.2f} s for the ring's 10 stress times with 200 samples each (bound 10 s{verdict})" in line
    runs = " s, ".join(f"{value:.2f}" for value in sorted(seconds))
    assert f"the median of 3 runs that took {runs} s." in line


@pytest.mark.parametrize("order", [0, 1])
def test_ring_runs_that_differ_in_one_period_are_refused_in_either_order(order):
    runs = [ring_cost_record([9.0, 9.0, 9.0])["ring_curve"] for _ in range(2)]
    assert montecarloreport.same_periods(runs) is runs[0]
    runs[1].points[-1] = mc.Point("1e9s", 1e9, mc.spread([1.0, 2.0, 4.5]), np.array([1.0, 2.0, 4.5]), 0)
    if order:
        runs.reverse()
    with pytest.raises(mc.MonteCarloError, match="gave different periods"):
        montecarloreport.same_periods(runs)
