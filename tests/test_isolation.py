import pytest

from threshager.kit import cells, cellset, logic, netlist

LIBRARY = {
    "sky130_fd_sc_hd__lpflow_clkinvkapwr_2": None,
    "sky130_fd_sc_hd__lpflow_clkbufkapwr_8": None,
    "sky130_fd_sc_hd__lpflow_inputiso0p_1": ("SLEEP", ("A",)),
    "sky130_fd_sc_hd__lpflow_inputiso1n_1": ("SLEEP_B", ("A",)),
    "sky130_fd_sc_hd__lpflow_isobufsrc_4": ("SLEEP", ("A",)),
    "sky130_fd_sc_hd__lpflow_inputisolatch_1": ("SLEEP_B", ("D",)),
}


@pytest.mark.parametrize("name", sorted(LIBRARY))
def test_isolation_pins_of_the_library(name):
    cellset.extract([name])
    found = cells.isolation(cells.describe(netlist.read(cellset.extracted_path(name), name)))

    assert (None if found is None else (found.enable, found.data)) == LIBRARY[name]


def made_up(function):
    parsed = logic.parse(function)
    return cells.Cell("nokit_cell", tuple(sorted(parsed.inputs)), ("X",), (), {"X": parsed})


@pytest.mark.parametrize("function, pins", [
    ("A&!S", ("S", ("A",))),
    ("!S&A", ("S", ("A",))),
    ("A|!S", ("S", ("A",))),
    ("A|S", None),
    # either pin clamps, and either passes the other, so there is no one enable
    ("A&B", None),
    # the data would pass inverted
    ("!A&!S", None),
    ("A", None),
    ("A&B&!S", None),
])
def test_isolation_from_the_function(function, pins):
    found = cells.isolation(made_up(function))

    assert (None if found is None else (found.enable, found.data)) == pins
