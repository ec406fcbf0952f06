import pytest

from threshager.spice import spice

OUTPUT = """\
Circuit: * deck
@@point p0
d1                  =  2.939299e-10 targ=  1.593930e-09 trig=  1.300000e-09
t1                  =  3.084383e-10 targ=  1.727174e-09 trig=  1.418736e-09
@@end p0
@@point p1
Error: measure  t1  trig(TRIG) : out of interval
 .meas tran t1 trig v(y) val=0.36 rise=1 failed!
d1                  =  -1.5e-12 targ=  1.593930e-09 trig=  1.300000e-09
@@end p1
"""


def job(optional=None):
    return spice.Job("case", "", {"p0": ["d1", "t1"], "p1": ["d1"]}, {"p1": ["t1"]} if optional is None else optional)


def test_measures_by_point():
    points = spice.parse_output(OUTPUT, job())
    assert points["p0"].values == {"d1": 2.939299e-10, "t1": 3.084383e-10}
    assert points["p1"].values["d1"] == -1.5e-12
    assert points["p1"].failed == {"t1"}


def test_failed_measure_outside_the_optional_list_stops():
    with pytest.raises(spice.SpiceError, match="t1"):
        spice.parse_output(OUTPUT, job(optional={}))


def test_missing_required_measure_stops():
    text = OUTPUT.replace("d1                  =  2.939299e-10 targ=  1.593930e-09 trig=  1.300000e-09\n", "")
    with pytest.raises(spice.SpiceError, match="measure d1 of point p0"):
        spice.parse_output(text, job())


def test_missing_point_stops():
    text = OUTPUT.split("@@point p1")[0]
    with pytest.raises(spice.SpiceError, match="p1"):
        spice.parse_output(text, job())


def test_cut_off_output_stops():
    text = OUTPUT.rsplit("@@end p1", 1)[0]
    with pytest.raises(spice.SpiceError, match="no end mark"):
        spice.parse_output(text, job())


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1e-21: trouble with node y",
    "Error: unknown subckt: x1 a y nokit_inv",
    "Error on line 12 : no such vector d3",
])
def test_simulator_error_stops(line):
    text = OUTPUT.replace("@@end p1", line + "\n@@end p1")
    with pytest.raises(spice.SpiceError):
        spice.parse_output(text, job())


def test_failed_run_names_its_deck_and_log(tmp_path):
    deck = "* broken deck\nV1 a 0 1\nX1 a nokit_cell\n.control\necho @@point p0\nop\necho @@end p0\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError) as error:
        spice.run_job(spice.Job("broken", deck, {"p0": ["x"]}), tmp_path)
    assert "broken.sp" in str(error.value) and "broken.log" in str(error.value)
    assert any(path.name == "broken.log" for path in tmp_path.rglob("*"))


def test_worker_count_from_environment(monkeypatch):
    monkeypatch.setenv("THRESHAGER_WORKERS", "3")
    assert spice.worker_count() == 3
    monkeypatch.setenv("THRESHAGER_WORKERS", "0")
    with pytest.raises(ValueError):
        spice.worker_count()
    monkeypatch.setenv("THRESHAGER_WORKERS", "two")
    with pytest.raises(ValueError):
        spice.worker_count()


@pytest.mark.parametrize("value", ["-3.29989e-1X", "1.2.3e-12", "nan"])
def test_garbled_number_stops(value):
    text = OUTPUT.replace("d1                  =  2.939299e-10", f"d1                  =  {value}")
    with pytest.raises(spice.SpiceError, match="is not a number"):
        spice.parse_output(text, job())
