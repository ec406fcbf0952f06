"""Where the kit's files lie, and what its Liberty header declares."""

from __future__ import annotations

import os
import re
from dataclasses import dataclass
from pathlib import Path

from . import libparse
from .libparse import LibertyError

KITS = {"sky130": "sky130A"}
FRESH_CORNER = "tt_025C_1v80"


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path

    @property
    def models(self) -> Path:
        return self.root / "libs.tech" / "combined" / "sky130.lib.spice"

    def liberty(self, corner: str = FRESH_CORNER) -> Path:
        return self.root / "libs.ref" / "sky130_fd_sc_hd" / "lib" / f"sky130_fd_sc_hd__{corner}.lib"

    def lef(self, cell: str) -> Path:
        return self.root / "libs.ref" / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef"


def find(name: str = "sky130") -> Kit:
    if name not in KITS:
        raise KitError(f"kit {name!r} is not on this machine (known: {', '.join(sorted(KITS))})")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError(f"PDK_ROOT is not set; it must name the folder that holds {KITS[name]}")
    root = Path(pdk_root) / KITS[name]
    if not root.is_dir():
        raise KitError(f"kit {name!r} not found at {root}")
    kit = Kit(name, root)
    for what, path in (("device models", kit.models), ("Liberty", kit.liberty()), ("LEF", kit.lef(""))):
        if not path.is_file():
            raise KitError(f"{what} {path} not found")
    return kit


@dataclass(frozen=True)
class Header:
    """Units, thresholds, conditions and driver waveform of a kit corner."""

    library: str
    time_unit_s: float
    cap_unit_f: float
    voltage_unit_v: float
    leakage_unit_w: float
    current_unit_a: float
    vdd: float
    temperature: float
    process: float
    corner: str
    delay_rise_pct: float
    delay_fall_pct: float
    input_rise_pct: float
    input_fall_pct: float
    slew_lower_pct: float
    slew_upper_pct: float
    slew_derate: float
    default_max_transition: float
    voltage_map: dict[str, float]
    waveform_slews: list[float]
    waveform_levels: list[float]
    waveform_times: list[list[float]]
    text: str

    def edge_points(self, slew: float) -> list[tuple[float, float]]:
        """(time in library units, share of swing) of the driver waveform at a slew."""
        slews = self.waveform_slews
        if not slew > 0:
            raise KitError(f"slew {slew} must be positive")
        if not slews[0] <= slew <= slews[-1]:
            raise KitError(f"slew {slew} lies outside the driver waveform's {slews[0]} to {slews[-1]}")

        # a slew on a row takes that row as it stands, which also serves a one-row table
        lower = max(index for index, point in enumerate(slews) if point <= slew)
        if slews[lower] == slew:
            return list(zip(self.waveform_times[lower], self.waveform_levels))

        upper = lower + 1
        share = (slew - slews[lower]) / (slews[upper] - slews[lower])
        times = [
            low + share * (high - low)
            for low, high in zip(self.waveform_times[lower], self.waveform_times[upper])
        ]
        return list(zip(times, self.waveform_levels))


_UNIT = re.compile(r"^\s*([0-9.eE+-]*)\s*([a-zA-Z]+)\s*$")
_PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


def _unit(text: str, base: str) -> float:
    match = _UNIT.match(str(text))
    if not match:
        raise LibertyError(f"unit {text!r} is not a number and a unit")
    count, unit = match.groups()
    unit_lower = unit.lower()
    if not unit_lower.endswith(base.lower()):
        raise LibertyError(f"unit {text!r} is not in {base}")
    prefix = unit_lower[: -len(base)]
    if prefix not in _PREFIX:
        raise LibertyError(f"unit {text!r} has an unknown prefix")
    return float(count or 1) * _PREFIX[prefix]


def header_text(path: Path) -> str:
    """The library group up to its first cell, closed."""
    if not path.is_file():
        raise KitError(f"Liberty file {path} not found")
    with open(path) as handle:
        lines: list[str] = []
        for line in handle:
            if re.match(r"\s*cell\s*\(", line):
                break
            lines.append(line)
    return "".join(lines) + "\n}\n"


def read_header(path: Path | str) -> Header:
    path = Path(path)
    text = header_text(path)
    try:
        return parse_header(text)
    except LibertyError as error:
        raise KitError(f"{path}: {error}") from error


def parse_header(text: str) -> Header:
    library = libparse.parse(text)
    if library.kind != "library":
        raise LibertyError(f"top group is {library.kind}, not library")
    conditions_name = str(library.attribute("default_operating_conditions"))
    conditions = library.one("operating_conditions", conditions_name)
    cap_values = library.first_complex("capacitive_load_unit")
    if len(cap_values) != 2:
        raise LibertyError("capacitive_load_unit needs a number and a unit")
    cap_unit = float(cap_values[0]) * _unit(cap_values[1], "f")
    voltage_map: dict[str, float] = {}
    for args in library.complex.get("voltage_map", []):
        if len(args) != 2:
            raise LibertyError(f"voltage_map {args} needs a name and a value")
        voltage_map[args[0]] = float(args[1])
    if not voltage_map:
        raise LibertyError("no voltage_map")
    waveform = library.one("normalized_driver_waveform")
    slews = libparse.numbers(waveform.first_complex("index_1"))
    levels = libparse.numbers(waveform.first_complex("index_2"))
    times = libparse.table(waveform.first_complex("values"))
    if len(times) != len(slews) or any(len(row) != len(levels) for row in times):
        raise LibertyError("normalized_driver_waveform values do not fit its indices")
    if levels[0] != 0.0 or levels[-1] != 1.0 or sorted(levels) != levels:
        raise LibertyError("normalized_driver_waveform levels must rise from 0 to 1")
    if sorted(slews) != slews or len(set(slews)) != len(slews):
        raise LibertyError("normalized_driver_waveform slews must rise")
    header = Header(
        library=library.name,
        time_unit_s=_unit(library.attribute("time_unit"), "s"),
        cap_unit_f=cap_unit,
        voltage_unit_v=_unit(library.attribute("voltage_unit"), "v"),
        leakage_unit_w=_unit(library.attribute("leakage_power_unit"), "w"),
        current_unit_a=_unit(library.attribute("current_unit"), "a"),
        vdd=conditions.number("voltage"),
        temperature=conditions.number("temperature"),
        process=conditions.number("process"),
        corner=conditions_name,
        delay_rise_pct=library.number("output_threshold_pct_rise"),
        delay_fall_pct=library.number("output_threshold_pct_fall"),
        input_rise_pct=library.number("input_threshold_pct_rise"),
        input_fall_pct=library.number("input_threshold_pct_fall"),
        slew_lower_pct=library.number("slew_lower_threshold_pct_rise"),
        slew_upper_pct=library.number("slew_upper_threshold_pct_rise"),
        slew_derate=library.number("slew_derate_from_library"),
        default_max_transition=library.number("default_max_transition"),
        voltage_map=voltage_map,
        waveform_slews=slews,
        waveform_levels=levels,
        waveform_times=times,
        text=text,
    )
    for name in ("slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall"):
        rise_name = name.replace("_fall", "_rise")
        if library.number(name) != library.number(rise_name):
            raise LibertyError(f"{name} differs from {rise_name}, which this characteriser does not model")
    if not 0 < header.slew_lower_pct < header.slew_upper_pct < 100:
        raise LibertyError("slew thresholds must satisfy 0 < lower < upper < 100")
    if header.vdd <= 0:
        raise LibertyError(f"operating voltage {header.vdd} is not positive")
    return header
