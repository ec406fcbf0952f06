from concurrent.futures import ThreadPoolExecutor

import pytest

from benchdeck import deck
from threshager.characterise import cellsetup, constraint, interpolate, refine
from threshager.formats import liberty
from threshager.kit import libparse, paths
from threshager.model import aged, agingmodel, modelbuild
from threshager.shifts import cornernets
from threshager.spice import spice
from threshager.model.agingmodel import ModelError
from threshager.characterise.celldata import ArcTables, CellData

INVERTER = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
FRESH = "tt_025C_1v80"
AGED = "tt_025C_1v80_10y_in50_summed"
LOADS = [0.01, 0.1, 0.2, 0.4]


def data(corner, cell):
    return CellData.from_json(cellsetup.cell_data_path(corner, cell).read_text())


def transitions(last_row_rise, last_row_fall, output="Y", pin="A"):
    tables = {"rise_transition": [[0.1] * 4, last_row_rise], "fall_transition": [[0.1] * 4, last_row_fall],
              "cell_rise": [[0.1] * 4] * 2, "cell_fall": [[0.1] * 4] * 2}
    return ArcTables(pin, output, "negative_unate", [0.01, 1.5], LOADS, tables, {}, {})


# max_capacitance from the aged tables

def test_max_capacitance_is_the_least_crossing_in_both_orders():
    # rise reaches 1.5 ns at 0.15 pF, fall at 0.3 pF
    rise_first = transitions([0.5, 1.0, 2.0, 3.0], [0.3, 0.6, 1.2, 1.8])
    assert aged.max_capacitance([rise_first], "Y", 1.5, 0.4) == pytest.approx(0.15)
    fall_first = transitions([0.3, 0.6, 1.2, 1.8], [0.5, 1.0, 2.0, 3.0])
    assert aged.max_capacitance([fall_first], "Y", 1.5, 0.4) == pytest.approx(0.15)
    other = transitions([0.2, 0.4, 0.8, 1.6], [0.2, 0.4, 0.8, 1.6], pin="B")
    assert aged.max_capacitance([other, rise_first], "Y", 1.5, 0.4) == pytest.approx(0.15)
    assert aged.max_capacitance([rise_first, other], "Y", 1.5, 0.4) == pytest.approx(0.15)


def test_max_capacitance_stays_fresh_where_no_edge_reaches_the_target():
    faster = transitions([0.2, 0.4, 0.8, 1.49], [0.2, 0.4, 0.8, 1.49])
    assert aged.max_capacitance([faster], "Y", 1.5, 0.4) == 0.4


def test_max_capacitance_refuses_a_table_slower_than_the_target_at_its_least_load():
    with pytest.raises(ModelError, match="already at the least load"):
        aged.max_capacitance([transitions([1.6, 2.0, 2.5, 3.0], [0.2, 0.4, 0.8, 1.6])], "Y", 1.5, 0.4)


def test_aged_max_capacitance_by_a_second_simulation(tmp_path):
    # the slower edge of the aged inverter at its written load takes 1.5 ns, to the model's 5%
    load = data(AGED, INVERTER).outputs[0].max_capacitance
    assert load < data(FRESH, INVERTER).outputs[0].max_capacitance
    measures = ["meas tran fall TRIG v(y) VAL=1.44 FALL=1 TARG v(y) VAL=0.36 FALL=1",
                "meas tran rise TRIG v(y) VAL=0.36 RISE=1 TARG v(y) VAL=1.44 RISE=1"]
    text = deck(f"output transitions of {INVERTER} at {AGED} and its max_capacitance", INVERTER,
                cornernets.corner_netlist_path(AGED, INVERTER), {"A": "PWL(0 0 0.1n 0 2.6n 1.8 15.1n 1.8 17.6n 0)"},
                f"{load}p", "tran 1p 30n 0 1p", measures)
    values = spice.run_job(spice.Job("aged_maxcap", text, {"bench": ["fall", "rise"]}), tmp_path).points["bench"].values
    assert max(values["fall"], values["rise"]) * 1e9 == pytest.approx(1.5, rel=0.05)


# what the aged corners hold

@pytest.mark.parametrize("cell", [INVERTER, LATCH])
def test_aged_tables_are_the_model_at_the_corner_shifts(cell):
    written = data(AGED, cell)
    model = agingmodel.read(paths.project_root() / written.model, cell)
    shifts = model.group_shifts({item.device: item.shift_mv for item in cornernets.corner_shifts(cell, AGED)})
    arc = written.arcs[0]
    fresh = data(FRESH, cell).arcs[0].tables
    modelled_arc = model.arc(arc.pin, arc.output)
    every = [term for edge in ("rise", "fall") for term in modelled_arc.terms[edge] if len(term.groups) > 2]
    assert bool(every) == (cell == LATCH)
    # R10-2: at sub-grid points, where the fresh transition has no bend, the change is the terms' own values at
    # the point, each taken through its levels and summed here, for both edges
    for i_sub, j_sub in ((0, 0), (1, 2), (len(modelled_arc.sub_slews) - 1, len(modelled_arc.sub_loads) - 1)):
        i, j = arc.slews.index(modelled_arc.sub_slews[i_sub]), arc.loads.index(modelled_arc.sub_loads[j_sub])
        for edge in ("rise", "fall"):
            delay_ps = share = 0.0
            for term in modelled_arc.terms[edge]:
                delays = [grid[i_sub][j_sub] for grid in term.delay_ps]
                shares = [grid[i_sub][j_sub] / 100.0 for grid in term.slew_pct]
                if len(term.groups) == 1:
                    delay_ps += agingmodel.single_change(model.levels_mv, delays, shifts[term.groups[0]])
                    share += agingmodel.single_change(model.levels_mv, shares, shifts[term.groups[0]])
                elif len(term.groups) == 2:
                    first, second = (shifts[name] for name in term.groups)
                    delay_ps += agingmodel.pair_change(model.levels_mv, delays, first, second)
                    share += agingmodel.pair_change(model.levels_mv, shares, first, second)
                else:
                    # R15-1: the latch's every-group term, at the mean of the groups' shifts
                    assert cell == LATCH
                    delay_ps += agingmodel.every_change(model.levels_mv, delays, term.groups, shifts)
                    share += agingmodel.every_change(model.levels_mv, shares, term.groups, shifts)
            delay = fresh[f"cell_{edge}"][i][j] + delay_ps / model.time_unit_ps
            transition = fresh[f"{edge}_transition"][i][j] * (1.0 + share)
            assert arc.tables[f"cell_{edge}"][i][j] == pytest.approx(delay, rel=1e-12), (edge, i, j)
            assert arc.tables[f"{edge}_transition"][i][j] == pytest.approx(transition, rel=1e-12), (edge, i, j)
            assert delay > fresh[f"cell_{edge}"][i][j]

            # the model's own fresh tables agree with the characterisation to their four digits
            modelled = model.value(modelled_arc, edge, arc.slews[i], arc.loads[j], shifts)[0]
            assert delay == pytest.approx(modelled, rel=agingmodel.FRESH_AGREEMENT)


def test_aged_leakage_by_a_second_simulation(tmp_path):
    # the operating point of the aged inverter on a deck of the test's own, at the leakage gmin of 1e-15 S
    written = dict(data(AGED, INVERTER).leakage)
    fresh = dict(data(FRESH, INVERTER).leakage)
    measures = ["let leak = -1.8 * (i(vkapwr) + i(vvpwr) + i(vvpb))", "print leak"]
    for state, volts in (("!A", 0.0), ("A", 1.8)):
        text = deck(f"leakage of {INVERTER} at {AGED}, {state}", INVERTER, cornernets.corner_netlist_path(AGED, INVERTER),
                    {"A": f"DC {volts}"}, "1f", "op", measures)
        text = text.replace(".option temp=25 reltol=1e-5", ".option temp=25 reltol=1e-5 gmin=1e-15")
        values = spice.run_job(spice.Job(f"aged_leakage_{volts:g}", text, {"bench": ["leak"]}), tmp_path)
        assert written[state] == pytest.approx(values.points["bench"].values["leak"] * 1e9, rel=0.02)

    # with A low the NMOS leaks below threshold, and its higher threshold cuts that by more than half;
    # with A high the PMOS's drain leakage at its gate rises instead (R6-3)
    assert written["!A"] < 0.5 * fresh["!A"]
    assert written["A"] > fresh["A"]


def test_latch_constraints_were_bisected_on_the_aged_netlist():
    fresh, written = data(FRESH, LATCH), data(AGED, LATCH)
    assert written.netlist == str(cornernets.corner_netlist_path(AGED, LATCH))
    assert [table.timing_type for table in written.constraints] == [table.timing_type for table in fresh.constraints]
    pulse = [table for table in written.constraints if table.timing_type == "min_pulse_width"][0]
    fresh_pulse = [table for table in fresh.constraints if table.timing_type == "min_pulse_width"][0]
    # the aged latch needs a wider pulse at every slew, where the full ramp of SLEEP_B does not hold both
    for value, before in zip(pulse.bisection.bisected, fresh_pulse.bisection.bisected):
        assert value > before
    assert pulse.bisection.floors == fresh_pulse.bisection.floors
    assert pulse.rise_constraint == [max(value, floor) for value, floor in zip(pulse.bisection.bisected,
                                                                               pulse.bisection.floors)]

    # at the one constraint load of every corner
    assert {table.load for table in fresh.constraints + written.constraints} == {constraint.OUTPUT_LOAD}


# R15-1: the latch's D to Q edges between load points at its slowest D slew, where the aged fall transition of
# tt_025C_1v80_10y_in50_stacked missed 5% or 2 ps (5.03% at 4.8 fF), against a direct run at each aged corner

AGED_CORNERS = ("tt_025C_1v80_10y_in50_summed", "tt_025C_1v80_10y_in00_summed", "tt_025C_1v80_10y_in100_summed",
                "tt_025C_1v80_10y_in50_stacked")
SLOWEST_SLEW = 1.5
BETWEEN_LOADS = (0.0046, 0.0048, 0.005)


@pytest.fixture(scope="module")
def latch_direct(tmp_path_factory):
    """D to Q delay and transition of the fresh and every aged latch netlist, by corner, edge and load, in ns."""
    folder = tmp_path_factory.mktemp("latch_between_loads")
    with ThreadPoolExecutor(spice.worker_count()) as pool:
        fresh = modelbuild.fresh_setup(LATCH, "test", folder / "fresh", pool, None)
        every = {FRESH: fresh, **{corner: modelbuild.netlist_setup(
            cornernets.corner_netlist_path(corner, LATCH), LATCH, "test", folder / corner, pool, None, fresh.nodesets)
            for corner in AGED_CORNERS}}
        cases = {key: case for key, case in modelbuild.edge_cases(fresh).items() if key[:2] == ("D", "Q")}
        fresh_data = data(FRESH, LATCH)
        arc = next(arc for arc in fresh_data.arcs if (arc.pin, arc.output) == ("D", "Q"))

        def slowest(key, slew, load):
            return max(interpolate.bilinear(arc.slews, arc.loads, arc.tables[f"{edge}_transition"], slew, load)
                       for edge in ("rise", "fall"))

        measured = modelbuild.measure(every, cases, [(SLOWEST_SLEW, load) for load in BETWEEN_LOADS], slowest)
    return {corner: {(key[2], load): values for (key, _, load), values in found.items()}
            for corner, found in measured.items()}


def library_value(corner, cell, pin, output, table, slew, load):
    """A Liberty table of the built library read back and interpolated as OpenSTA does inside its grid."""
    library = libparse.parse(liberty.library_path(corner).read_text())
    timing = [timing for timing in library.one("cell", cell).one("pin", output).find("timing")
              if timing.attributes.get("related_pin") == pin]
    assert len(timing) == 1, (corner, cell, pin, output)
    found = timing[0].one(table)
    slews, loads = (libparse.numbers(found.first_complex(name)) for name in ("index_1", "index_2"))
    assert slews[0] <= slew <= slews[-1] and loads[0] <= load <= loads[-1] and load not in loads
    return interpolate.bilinear(slews, loads, libparse.table(found.first_complex("values")), slew, load)


@pytest.mark.parametrize("corner", (FRESH, *AGED_CORNERS))
@pytest.mark.parametrize("edge", ["fall", "rise"])
@pytest.mark.parametrize("load", BETWEEN_LOADS)
def test_latch_d_to_q_between_load_points_at_the_slowest_slew(latch_direct, corner, edge, load):
    for quantity, index in ((f"{edge}_transition", 1), (f"cell_{edge}", 0)):
        written = library_value(corner, LATCH, "D", "Q", quantity, SLOWEST_SLEW, load)
        direct = latch_direct[corner][(edge, load)][index]
        assert refine.excess(written, direct) <= 1.0, (quantity, written, direct)
