import io
import re

from threshager.spice.progress import Progress

INVERTER = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
BUFFER = "sky130_fd_sc_hd__lpflow_clkbufkapwr_8"
LINE = re.compile(r"^\[\d+ s\] (\S+) (\S+): (.+) done; (\d+) of the (\d+) runs started so far are done, "
                  r"all cells (\d+) of (\d+)$")


def lines(stream):
    found = []
    for line in stream.getvalue().splitlines():
        match = LINE.match(line)
        assert match, line
        cell, corner, stage, *numbers = match.groups()
        found.append((cell, corner, stage, *(int(number) for number in numbers)))
    return found


def test_counts_are_of_the_runs_started_so_far():
    stream = io.StringIO()
    progress = Progress(stream)

    progress.submitted(INVERTER, "tt_025C_1v80", 4)
    progress.submitted(BUFFER, "tt_025C_1v80", 2)
    progress.finished(INVERTER, "tt_025C_1v80", 3, "delay")
    # a refinement round starts runs after the first line, so the count started grows
    progress.submitted(INVERTER, "tt_025C_1v80", 5)
    progress.finished(BUFFER, "tt_025C_1v80", 2, "delay")
    progress.finished(INVERTER, "tt_025C_1v80", 6, "refinement 1")

    assert lines(stream) == [
        ("lpflow_clkinvkapwr_2", "tt_025C_1v80", "delay", 3, 4, 3, 6),
        ("lpflow_clkbufkapwr_8", "tt_025C_1v80", "delay", 2, 2, 5, 11),
        ("lpflow_clkinvkapwr_2", "tt_025C_1v80", "refinement 1", 9, 9, 11, 11),
    ]


def test_a_cell_at_two_corners_is_counted_apart():
    stream = io.StringIO()
    progress = Progress(stream)

    progress.submitted(INVERTER, "tt_025C_1v80", 2)
    progress.submitted(INVERTER, "tt_025C_1v80_10y_in50_summed", 7)
    progress.finished(INVERTER, "tt_025C_1v80_10y_in50_summed", 7, "leakage")

    assert lines(stream) == [("lpflow_clkinvkapwr_2", "tt_025C_1v80_10y_in50_summed", "leakage", 7, 7, 7, 9)]
