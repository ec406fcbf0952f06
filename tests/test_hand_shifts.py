import itertools
import json
import math
import re
import tomllib
from pathlib import Path

import pytest

from handcalc import mean_occupancy
from threshager.kit import cellset, paths
from threshager.shifts import cornernets

HAND = tomllib.loads((Path(__file__).parent / "cases" / "hand_shifts.toml").read_text())
CELLS = {cell["name"]: cell for cell in HAND["cell"]}
OCCUPANCY = {(entry["duty"], entry["time"]): entry for entry in HAND["occupancy"]}
SUMMED = {(entry["area_nm2"], entry["duty"], entry["time"]): entry for entry in HAND["summed"]}

BUILT = "tt_025C_1v80_10y_in50_summed"
CORNERS = [f"tt_025C_1v80_{time}_in{duty}_summed" for time in ("1s", "10y") for duty in ("00", "50", "100")]
UNBUILT = [corner for corner in CORNERS if corner != BUILT]

# The netlist holds each gate source to 0.1 uV and the four-digit occupancy leaves at most
# 0.002 mV of rounding in a hand value. The closest pair of devices of different duty in one
# netlist is inputisolatch_1 X0 and X1 at ten years and input duty 0.5, only 0.022 mV apart
# because X1's smaller area widens its sigma by nearly as much as its lower duty takes off its
# mean. 1% of the smallest shift (30.19 mV) is 0.30 mV, so 0.01 mV separates both from rounding.
TOLERANCE_MV = 0.01

GATE_SOURCE = re.compile(r"Vbti_(\S+) bti_\1_g (\S+) DC (\S+)")


def corner_stress(corner: str) -> tuple[str, float]:
    match = re.fullmatch(r"tt_025C_1v80_(1s|10y)_in(\d+)_summed", corner)
    return match.group(1), int(match.group(2)) / 100.0


def column(input_duty: float) -> int:
    return HAND["input_duties"].index(input_duty)


def hand_shifts(cell: str, corner: str) -> dict[str, float]:
    time, input_duty = corner_stress(corner)
    return {device["name"]: device[f"summed_{time}_mv"][column(input_duty)] for device in CELLS[cell]["device"]}


def hand_duties(cell: str, corner: str) -> dict[str, float]:
    _, input_duty = corner_stress(corner)
    return {device["name"]: device["duty"][column(input_duty)] for device in CELLS[cell]["device"]}


# own readers, kept apart from threshager.netlist

def extracted_devices(cell: str) -> dict[str, dict]:
    devices = {}
    for line in cellset.extracted_path(cell).read_text().splitlines():
        words = line.split()
        if not words or not words[0].startswith("X"):
            continue
        params = dict(word.split("=", 1) for word in words[6:])
        devices[words[0]] = {
            "kind": "nmos" if "nfet" in words[5] else "pmos",
            "gate": words[2],
            "width_nm": round(float(params["w"]) * 1000.0, 6),
            "length_nm": round(float(params["l"]) * 1000.0, 6),
        }
    return devices


def gate_sources(text: str) -> dict[str, tuple[str, float]]:
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith("Vbti_")]
    sources = {}
    for line in lines:
        match = GATE_SOURCE.fullmatch(line)
        assert match, f"gate source line {line!r} is not 'Vbti_DEV bti_DEV_g GATE DC VOLTS'"
        sources[match.group(1)] = (match.group(2), float(match.group(3)))
    return sources


def misses(text: str, cell: str, corner: str) -> dict[str, str]:
    """Devices whose gate source disagrees with the hand table, with the reason."""
    expected = hand_shifts(cell, corner)
    sources = gate_sources(text)
    found = {name: "gate source names no device" for name in set(sources) - set(expected)}
    for device in CELLS[cell]["device"]:
        name = device["name"]
        if name not in sources:
            found[name] = "no gate source"
            continue
        gate, volts = sources[name]
        shift = (-volts if device["kind"] == "nmos" else volts) * 1000.0
        if gate != device["gate"]:
            found[name] = f"gate source drives {gate}, hand gate is {device['gate']}"
        elif not re.search(rf"^{name} \S+ bti_{name}_g ", text, re.MULTILINE):
            found[name] = "device gate is not on its gate source"
        elif abs(shift - expected[name]) > TOLERANCE_MV:
            found[name] = f"{shift:.4f} mV in the netlist, {expected[name]:.4f} mV by hand"
    return found


def check_netlist(path: Path, cell: str, corner: str) -> None:
    assert path.is_file(), f"{path} is missing"
    found = misses(path.read_text(), cell, corner)
    assert not found, f"{cell} at {corner}: " + "; ".join(f"{name} {why}" for name, why in sorted(found.items()))

    written = json.loads(path.with_suffix(".shifts.json").read_text())
    duties = {item["device"]: item["stress_duty"] for item in written}
    assert duties == pytest.approx(hand_duties(cell, corner), abs=1e-9)


# hand arithmetic, worked without threshager.bti

def test_stress_times():
    assert HAND["times"] == {"1s": 1.0, "10y": 10 * 3.156e7}


@pytest.mark.parametrize("key", sorted(OCCUPANCY), ids=lambda key: f"{key}")
def test_occupancy(key):
    entry = OCCUPANCY[key]
    duty = entry["duty"]
    assert entry["capture"] == pytest.approx(duty / 0.01 + (1.0 - duty) / 100.0, rel=1e-12)
    assert entry["emission"] == pytest.approx(duty / 100.0 + (1.0 - duty), rel=1e-12)

    # the table keeps four significant digits
    p_bar = mean_occupancy(duty, HAND["times"][entry["time"]])
    half_digit = 0.5 * 10.0 ** (math.floor(math.log10(entry["p_bar"])) - 3)
    assert abs(p_bar - entry["p_bar"]) <= half_digit * (1 + 1e-9)


@pytest.mark.parametrize("key", sorted(SUMMED), ids=lambda key: f"{key}")
def test_summed_arithmetic(key):
    entry = SUMMED[key]
    p_bar = OCCUPANCY[(entry["duty"], entry["time"])]["p_bar"]
    mean = 9000.0 * 4e-3 * p_bar
    sigma2 = 2.0 * 9000.0 / entry["area_nm2"] * mean
    assert entry["mean_mv"] == pytest.approx(mean, abs=1e-5)
    assert entry["sigma2_mv2"] == pytest.approx(sigma2, rel=1e-5)
    assert entry["summed_mv"] == pytest.approx(mean + 3.0 * math.sqrt(sigma2 + 10.0**2), abs=1e-4)


def level_weight(level: str, input_duty: float) -> float:
    return input_duty if level == "1" else 1.0 - input_duty


def vector_weight(vector: str, cell: dict, input_duty: float) -> float:
    """Weight of an input vector, or of a latch state that also gives the level of its output."""
    inputs = cell["inputs"]
    latch = cell.get("latch")
    pins = inputs + [latch["output"]] if latch else inputs
    levels = dict(item.split("=") for item in vector.split())
    assert sorted(levels) == sorted(pins), f"vector {vector!r} does not set exactly {pins}"
    weight = math.prod(level_weight(levels[pin], input_duty) for pin in inputs)
    if not latch:
        return weight

    # a held output is the data level at the last closing edge, so it is high with the data's own duty
    stored = levels[latch["output"]]
    if levels[latch["enable"]] == "1":
        assert stored == levels[latch["data"]], f"transparent state {vector!r} shows a level other than its data"
        return weight
    return weight * level_weight(stored, input_duty)


def latch_states(cell: dict) -> list[str]:
    latch = cell["latch"]
    states = []
    for levels in itertools.product("01", repeat=len(cell["inputs"])):
        vector = dict(zip(cell["inputs"], levels))
        stored_levels = ("0", "1") if vector[latch["enable"]] == "0" else (vector[latch["data"]],)
        for stored in stored_levels:
            states.append(" ".join(f"{pin}={level}" for pin, level in vector.items()) + f" {latch['output']}={stored}")
    return states


@pytest.mark.parametrize("cell", sorted(name for name, cell in CELLS.items() if "latch" in cell))
def test_latch_weights(cell):
    table = CELLS[cell]
    states = latch_states(table)
    assert len(states) == 6
    for input_duty in HAND["input_duties"]:
        assert sum(vector_weight(state, table, input_duty) for state in states) == pytest.approx(1.0, abs=1e-12)

    for device in table["device"]:
        assert set(device["stressed"]) <= set(states), device["name"]

    # a transparent state whose output differs from its data is refused
    latch = table["latch"]
    wrong = f"{latch['data']}=0 {latch['enable']}=1 {latch['output']}=1"
    with pytest.raises(AssertionError, match="transparent state"):
        vector_weight(wrong, table, 0.5)


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_device_table(cell):
    extracted = extracted_devices(cell)
    table = CELLS[cell]
    assert sorted(device["name"] for device in table["device"]) == sorted(extracted)

    for device in table["device"]:
        found = extracted[device["name"]]
        assert {key: device[key] for key in found} == found, device["name"]

        # duty from the listed stressing vectors, and shifts from the summed entries
        area = device["width_nm"] * device["length_nm"]
        for index, input_duty in enumerate(HAND["input_duties"]):
            duty = sum(vector_weight(vector, table, input_duty) for vector in device["stressed"])
            assert device["duty"][index] == pytest.approx(duty, abs=1e-12), device["name"]
            for time in HAND["times"]:
                entry = SUMMED[(area, device["duty"][index], time)]
                assert device[f"summed_{time}_mv"][index] == entry["summed_mv"], (device["name"], time)


# product netlists against the hand table

@pytest.mark.parametrize("cell", sorted(CELLS))
def test_built_netlist(cell):
    check_netlist(cornernets.corner_netlist_path(BUILT, cell), cell, BUILT)


@pytest.mark.parametrize("corner", UNBUILT)
@pytest.mark.parametrize("cell", sorted(CELLS))
def test_written_netlist(cell, corner, tmp_path, monkeypatch):
    # write_corner_netlist has no output folder of its own, so its build paths are pointed at tmp_path
    monkeypatch.setattr(cornernets, "corner_netlist_path", lambda corner, cell: tmp_path / corner / f"{cell}.sp")
    monkeypatch.setattr(paths, "runs_folder", lambda *parts: tmp_path.joinpath("runs", *parts))
    path = cornernets.write_corner_netlist(cell, corner)
    assert path.is_relative_to(tmp_path)
    check_netlist(path, cell, corner)


# power of the comparison

def with_gate_volts(text: str, volts: dict[str, float]) -> str:
    for name, value in volts.items():
        text, count = re.subn(rf"^(Vbti_{name} \S+ \S+ DC) \S+$", rf"\g<1> {value:.6g}", text, flags=re.MULTILINE)
        assert count == 1
    return text


def swapped(sources: dict, first: str, second: str) -> dict[str, float]:
    return {first: sources[second][1], second: sources[first][1]}


def raised(sources: dict, name: str, factor: float) -> dict[str, float]:
    return {name: sources[name][1] * factor}


MUTATIONS = {
    "swap X3 and X6": ("sky130_fd_sc_hd__lpflow_inputiso0p_1", lambda s: swapped(s, "X3", "X6")),
    "swap X2 and X6, X1 up 1.2%": (
        "sky130_fd_sc_hd__lpflow_inputiso0p_1",
        lambda s: swapped(s, "X2", "X6") | raised(s, "X1", 1.012),
    ),
    "X1 up 1%": ("sky130_fd_sc_hd__lpflow_inputiso0p_1", lambda s: raised(s, "X1", 1.01)),
    "clkinv X0 up 1%": ("sky130_fd_sc_hd__lpflow_clkinvkapwr_2", lambda s: raised(s, "X0", 1.01)),
    "swap X0 and X1": ("sky130_fd_sc_hd__lpflow_inputisolatch_1", lambda s: swapped(s, "X0", "X1")),
}


@pytest.mark.parametrize("mutation", sorted(MUTATIONS))
def test_comparison_catches(mutation):
    cell, change = MUTATIONS[mutation]
    text = cornernets.corner_netlist_path(BUILT, cell).read_text()
    assert not misses(text, cell, BUILT)

    volts = change(gate_sources(text))
    if mutation.startswith("swap"):
        duties = hand_duties(cell, BUILT)
        first, second = mutation.split()[1], mutation.split()[3].rstrip(",")
        assert duties[first] != duties[second]
    assert set(misses(with_gate_volts(text, volts), cell, BUILT)) == set(volts)


# the shifts that reach each transistor-level ring (R2-2), from the stress time as a user gives it

RING_TIMES = ("1s", "10y")
# each instance's cell and input duties, worked by hand from the ring's stages: running, every ring node at
# 0.5 and the side pins at their tied levels; parked, u1's enable pin A at 0 holds n1 at 0, each inverting stage
# flips the level and ten of them bring the loop node n11 back to 0
CLKINV = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
ISO0P = "sky130_fd_sc_hd__lpflow_inputiso0p_1"
ISOBUF = "sky130_fd_sc_hd__lpflow_isobufsrc_4"
RING_DUTIES = {
    (CLKINV, "running"): {"u1": (ISO0P, {"A": 1.0, "SLEEP": 0.5}),
                          **{f"u{k}": (CLKINV, {"A": 0.5}) for k in range(2, 12)}},
    (CLKINV, "parked"): {"u1": (ISO0P, {"A": 0.0, "SLEEP": 0.0}),
                         **{f"u{k}": (CLKINV, {"A": float(k % 2)}) for k in range(2, 12)}},
    (ISOBUF, "running"): {f"u{k}": (ISOBUF, {"A": 1.0, "SLEEP": 0.5}) for k in range(1, 12)},
    (ISOBUF, "parked"): {"u1": (ISOBUF, {"A": 0.0, "SLEEP": 0.0}),
                         **{f"u{k}": (ISOBUF, {"A": 1.0, "SLEEP": float(k % 2)}) for k in range(2, 12)}},
}
_OCCUPANCY_CACHE = {}


def pin_weight(vector: str, duties: dict[str, float]) -> float:
    levels = dict(item.split("=") for item in vector.split())
    assert sorted(levels) == sorted(duties), f"vector {vector!r} does not set exactly {sorted(duties)}"
    return math.prod(duties[pin] if level == "1" else 1.0 - duties[pin] for pin, level in levels.items())


def hand_ring_shift(device: dict, duties: dict[str, float], time: str, statistic: str) -> float:
    duty = sum(pin_weight(vector, duties) for vector in device["stressed"])
    key = (round(duty, 12), time)
    if key not in _OCCUPANCY_CACHE:
        _OCCUPANCY_CACHE[key] = mean_occupancy(duty, HAND["times"][time])
    mean = 9000.0 * 4e-3 * _OCCUPANCY_CACHE[key]
    if statistic == "mean":
        return mean
    sigma2 = 2.0 * 9000.0 / (device["width_nm"] * device["length_nm"]) * mean
    return mean + 3.0 * math.sqrt(sigma2 + 10.0**2)


@pytest.mark.parametrize("statistic", ["mean", "summed"])
@pytest.mark.parametrize("time", RING_TIMES)
@pytest.mark.parametrize("cell, mode", sorted(RING_DUTIES))
def test_ring_netlist_shifts(cell, mode, time, statistic, tmp_path):
    from threshager.timing import ring

    item = ring.make(cell)
    library = ring.load_library(item)
    levels = ring.parked_levels(item, paths.build() / "rings" / "runs") if mode == "parked" else None
    stress = ring.stress_of(mode, time, statistic)
    written = ring.aged_netlists(item, ring.shifts(item, library, stress, levels), tmp_path, stress.label)
    expected = RING_DUTIES[(cell, mode)]
    assert sorted(written) == sorted(expected)
    for instance, (instance_cell, duties) in expected.items():
        sources = gate_sources(written[instance][1].read_text())
        devices = CELLS[instance_cell]["device"]
        assert sorted(sources) == sorted(device["name"] for device in devices), instance
        for device in devices:
            gate, volts = sources[device["name"]]
            shift = (-volts if device["kind"] == "nmos" else volts) * 1000.0
            hand = hand_ring_shift(device, duties, time, statistic)
            assert gate == device["gate"], (instance, device["name"])
            assert shift == pytest.approx(hand, abs=TOLERANCE_MV), (instance, device["name"], duties)


def test_ring_hand_values_tell_the_times_apart():
    # the R2-2 time-unit error (seconds read as hours) moves a 1 s shift well past the tolerance
    device = next(device for device in CELLS[CLKINV]["device"] if device["name"] == "X0")
    at_one_second = hand_ring_shift(device, {"A": 0.5}, "1s", "mean")
    assert abs(mean_occupancy(0.5, 1.0 / 3600.0) * 36.0 - at_one_second) > 100 * TOLERANCE_MV
