"""The fresh and aged netlists of a cell at a corner, the shifts they carry, and the landing test on them."""

from __future__ import annotations

import json
import threading
from dataclasses import asdict
from pathlib import Path

from . import corners, landing, stress
from ..kit import cells, cellset, files, kit as kit_module, netlist, paths


def corner_netlist_path(corner: str, cell: str) -> Path:
    return paths.build() / "netlists" / corner / f"{cell}.sp"


_op_lock = threading.Lock()
_op_cache: dict[str, stress.OperatingPoints] = {}


def operating_points(cell: str) -> stress.OperatingPoints:
    """DC operating points of the fresh extracted netlist over every input vector."""
    with _op_lock:
        if cell not in _op_cache:
            kit = kit_module.find()
            header = kit_module.read_header(kit.liberty())
            path = cellset.extracted_path(cell)
            fresh = netlist.read(path, cell)
            _op_cache[cell] = stress.operating_points(
                fresh, path, cells.describe(fresh), kit, header, paths.runs_folder("stress", cell)
            )
        return _op_cache[cell]


def corner_shifts(cell: str, corner_name: str) -> list[corners.DeviceShift]:
    corner = corners.parse(corner_name)
    fresh = netlist.read(cellset.extracted_path(cell), cell)
    if not corner.aged:
        return corners.device_shifts(fresh, corner, {})
    points = operating_points(cell)
    description = cells.describe(fresh)
    duties = stress.device_duties(fresh, points, {pin: corner.input_duty for pin in description.inputs}, description)
    return corners.device_shifts(fresh, corner, duties)


def write_corner_netlist(cell: str, corner_name: str) -> Path:
    fresh = netlist.read(cellset.extracted_path(cell), cell)
    shifts = corner_shifts(cell, corner_name)
    corner = corners.parse(corner_name)
    if corner.aged:
        header = (
            f"{cell} at {corner_name}, written by thresh-ager netlists\n"
            f"Each Vbti_ source moves its device's gate by the corner's threshold shift."
        )
        text = netlist.write(fresh, {item.device: item.shift_mv for item in shifts}, header)
    else:
        text = netlist.write(fresh, {}, f"{cell} at {corner_name}, written by thresh-ager netlists")
    path = corner_netlist_path(corner_name, cell)
    files.write_text(path, text)
    files.write_text(path.with_suffix(".shifts.json"), json.dumps([asdict(item) for item in shifts], indent=1))
    return path


def check_landing(cell: str, corner_name: str) -> list[landing.Row]:
    """Landing rows of a written aged netlist, kept in build/landing; fails above 1 mV."""
    rows = landing.landing(
        corner_netlist_path(kit_module.FRESH_CORNER, cell),
        corner_netlist_path(corner_name, cell),
        cell,
        {item.device: item.shift_mv for item in corner_shifts(cell, corner_name)},
        paths.runs_folder("landing", corner_name, cell),
    )
    landing.write_rows(landing.result_path(corner_name, cell), rows)
    landing.check(rows)
    return rows


def landing_corner(cell: str, corner_name: str) -> list[landing.Row]:
    """Write the fresh and aged netlists of a cell and run the landing test on them."""
    cellset.extract([cell])
    write_corner_netlist(cell, kit_module.FRESH_CORNER)
    write_corner_netlist(cell, corner_name)
    return check_landing(cell, corner_name)
