import math
from types import SimpleNamespace

import pytest

from threshager.studies import ringreport
from threshager.timing import ring

CLKINV = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"


def point(mode, statistic, time, period_ns, fresh_ns=1.0):
    seconds = {"1s": 1.0, "1e4s": 1e4, "10y": 3.156e8}[time]
    calculated = SimpleNamespace(period_ns=period_ns, frequency_hz=1e9 / period_ns, loop_slews=(0.02, 0.03), laps=2,
                                 stress=SimpleNamespace(stress=SimpleNamespace(seconds=seconds)))
    return ring.CurvePoint(mode, statistic, time, calculated, fresh_ns)


def test_share_at_one_second_by_hand():
    # 30 ps of a 40 ps change at 1 s is 0.75; the other mode's points are not read
    points = [point("running", "mean", "1s", 1.030), point("running", "mean", "10y", 1.040),
              point("parked", "mean", "1s", 1.001), point("parked", "mean", "10y", 1.080)]
    assert ringreport.share_at_one_second(points, "running", "mean") == pytest.approx(0.75)
    assert ringreport.share_at_one_second(points, "parked", "mean") == pytest.approx(1 / 80)
    with pytest.raises(ValueError, match="no point at 1s or at 10y"):
        ringreport.share_at_one_second(points[1:], "running", "mean")
    with pytest.raises(ValueError, match="does not slow"):
        ringreport.share_at_one_second([point("running", "mean", "1s", 1.0), point("running", "mean", "10y", 1.0)],
                                       "running", "mean")


def gate(change_ns):
    return ring.GateResult(CLKINV, f"change {change_ns}", 1.0, 1.0 + change_ns, 1.0, 1.1)


def test_closest_change_in_both_orders():
    near, far = gate(0.108), gate(0.101)
    assert ringreport.closest_change([near, far]) is near
    assert ringreport.closest_change([far, near]) is near
    # a change short of the ring's counts as much as one past it
    short = gate(0.091)
    assert ringreport.closest_change([far, short]) is short
    with pytest.raises(ValueError, match="no change share"):
        ringreport.closest_change([])
    with pytest.raises(ValueError, match="no change share"):
        ringreport.closest_change([far, gate(math.nan)])


def test_curve_rows_by_hand():
    item = ring.make(CLKINV, 3)
    fresh = SimpleNamespace(period_ns=1.25, frequency_hz=0.8e9, loop_slews=(0.0204, 0.0196), laps=2)
    rows = ringreport.csv_rows(item, fresh, [point("running", "summed", "10y", 1.375, 1.25)])
    assert rows[0][2:10] == ["", "fresh", "", 0.0, 1250.0, 800.0, 0.0, 0.0]
    # 125 ps on 1250 ps is 10%, and 1.375 ns is 727.27 MHz
    assert rows[1][2:5] == ["running", "summed", "10y"]
    assert rows[1][6:10] == pytest.approx([1375.0, 1000 / 1.375, 125.0, 10.0])
    assert len(rows[1]) == len(ringreport.CSV_HEADER)
