"""What characterisation found for one cell at one corner, as kept in build/cells."""

from __future__ import annotations

import json
from dataclasses import asdict, dataclass, field

from .constraint import ConstraintTable, from_dict

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class CellDataError(ValueError):
    pass


@dataclass
class ArcTables:
    pin: str
    output: str
    sense: str
    slews: list[float]
    loads: list[float]
    tables: dict[str, list[list[float]]]
    power: dict[str, list[list[float]]]
    worst_states: dict[str, list[list[str]]]
    between_points_worst: dict[str, float] = field(default_factory=dict)
    timing_type: str = "combinational"


@dataclass
class PinData:
    pin: str
    rail: str
    rise_capacitance: float
    fall_capacitance: float
    hidden_power: list[dict] = field(default_factory=list)
    clock: bool = False
    isolation: str | None = None


@dataclass
class OutputData:
    pin: str
    rail: str
    function: str
    max_capacitance: float


@dataclass
class Refinement:
    """How the grid refinement ended: the rounds run and the tables still over half the bound."""

    rounds: int
    met: bool
    unmet: list[dict] = field(default_factory=list)


@dataclass
class CellData:
    cell: str
    corner: str
    netlist: str
    area: float
    slews: list[float]
    loads: list[float]
    supplies: list[tuple[str, str, str]]
    inputs: list[PinData]
    outputs: list[OutputData]
    arcs: list[ArcTables]
    leakage: list[tuple[str, float]]
    between_points_worst: dict[str, float]
    runs: int
    transients: int
    seconds: float
    refinement: Refinement = field(default_factory=lambda: Refinement(0, True))
    grown_windows: list[dict] = field(default_factory=list)
    latch: dict | None = None
    constraints: list[ConstraintTable] = field(default_factory=list)
    # the aging model whose changes the delay and slew tables carry; empty where they were characterised
    model: str = ""

    @property
    def is_isolation_cell(self) -> bool:
        return any(pin.isolation for pin in self.inputs)

    def to_json(self) -> str:
        return json.dumps(asdict(self), indent=1)

    @staticmethod
    def from_json(text: str) -> "CellData":
        data = json.loads(text)
        data["inputs"] = [PinData(**pin) for pin in data["inputs"]]
        data["outputs"] = [OutputData(**pin) for pin in data["outputs"]]
        data["arcs"] = [ArcTables(**arc) for arc in data["arcs"]]
        data["supplies"] = [tuple(item) for item in data["supplies"]]
        data["leakage"] = [tuple(item) for item in data["leakage"]]
        if "refinement" in data:
            data["refinement"] = Refinement(**data["refinement"])
        data["constraints"] = [from_dict(item) for item in data.get("constraints", [])]
        return CellData(**data)


def worst_share(data: CellData) -> float:
    """The largest between-points error of a cell's tables, as a share of the bound."""
    if not data.between_points_worst:
        raise CellDataError(f"{data.cell} at {data.corner} has no between-points figures")
    return max(data.between_points_worst.values())


def worst_table(data: CellData) -> tuple[str, str, float]:
    """The arc and table with the largest between-points error, and that error as a share of the bound."""
    found = None
    for arc in data.arcs:
        for table, share in arc.between_points_worst.items():
            if found is None or share > found[2]:
                found = (f"{arc.pin} to {arc.output}", table, share)
    if found is None:
        raise CellDataError(f"{data.cell} at {data.corner} has no between-points figures per arc")
    return found
