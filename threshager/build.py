"""Corner netlists and characterised cells under build/."""

from __future__ import annotations

import json
import tomllib
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

from . import (aged, agingmodel, cells, characterise, corners, files, interrupt, kit as kit_module, landing, lef,
               modelbuild, modelheader, netlist, playback, stress)
from .celldata import CellData
from .progress import Progress
from .transient import Setup
from .paths import build, project_root

SIGNOFF_CONFIG = "signoff/bti.toml"
SIGNOFF_LIMITS = "signoff/bti.limits.toml"
KIT_PREFIX = "sky130_fd_sc_hd__"
PARTIAL = "partial"


class BuildError(RuntimeError):
    pass


def library_cells() -> list[str]:
    """The library's cells as the specification lists them."""
    path = project_root() / SIGNOFF_LIMITS
    try:
        cells_listed = tomllib.loads(path.read_text())["library"]["cells"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise BuildError(f"{path}: no [library] cells list ({error})") from error
    if not cells_listed or not all(isinstance(name, str) for name in cells_listed):
        raise BuildError(f"{path}: [library] cells is not a list of cell names")
    return list(cells_listed)


def cell_names() -> dict[str, str]:
    """Every name a library cell goes by, the kit's full name and the two short ones, to the full name."""
    names = {}
    for cell in library_cells():
        for name in (cell, cell.removeprefix(KIT_PREFIX), cell.removeprefix(KIT_PREFIX + "lpflow_")):
            names.setdefault(name, cell)
    return names


def full_cell_name(text: str) -> str:
    names = cell_names()
    if text not in names:
        known = [f"{cell} ({' or '.join(name for name, full in names.items() if full == cell and name != cell)})"
                 for cell in library_cells()]
        raise BuildError(f"unknown cell {text!r}; the library's cells (signoff/bti.limits.toml) are {', '.join(known)}")
    return names[text]


def output_folder(cell_names: list[str]) -> str:
    """The folder under build/ of a command's cell data, models, left-out list and libraries.

    A command of fewer cells than the library's list works in build/partial, so it never replaces the whole
    library's files, which make build, the tests and the sign-off read.
    """
    return "" if set(cell_names) >= set(library_cells()) else PARTIAL


def extracted_path(cell: str) -> Path:
    return build() / "extracted" / f"{cell}.spice"


def extract(cell_names: list[str]) -> None:
    """The kit's layouts extracted by signoff into build/extracted."""
    missing = [name for name in cell_names if not extracted_path(name).is_file()]
    if not missing:
        return
    command = ["signoff", "extract", SIGNOFF_CONFIG, *missing]
    try:
        completed = interrupt.run(command, cwd=project_root())
    except interrupt.Stopped:
        # an extraction cut short may have left part of a netlist
        for name in missing:
            extracted_path(name).unlink(missing_ok=True)
        raise
    if completed.returncode != 0:
        raise BuildError(f"{' '.join(command)} failed:\n{completed.stdout}{completed.stderr}")
    for name in missing:
        if not extracted_path(name).is_file():
            raise BuildError(f"signoff extract wrote no {extracted_path(name)}")


def corner_netlist_path(corner: str, cell: str) -> Path:
    return build() / "netlists" / corner / f"{cell}.sp"


def runs_folder(*parts: str) -> Path:
    return build().joinpath("runs", *parts)


_op_lock = threading.Lock()
_op_cache: dict[str, stress.OperatingPoints] = {}


def operating_points(cell: str) -> stress.OperatingPoints:
    """DC operating points of the fresh extracted netlist over every input vector."""
    with _op_lock:
        if cell not in _op_cache:
            kit = kit_module.find()
            header = kit_module.read_header(kit.liberty())
            path = extracted_path(cell)
            fresh = netlist.read(path, cell)
            _op_cache[cell] = stress.operating_points(
                fresh, path, cells.describe(fresh), kit, header, runs_folder("stress", cell)
            )
        return _op_cache[cell]


def corner_shifts(cell: str, corner_name: str) -> list[corners.DeviceShift]:
    corner = corners.parse(corner_name)
    fresh = netlist.read(extracted_path(cell), cell)
    if not corner.aged:
        return corners.device_shifts(fresh, corner, {})
    points = operating_points(cell)
    description = cells.describe(fresh)
    duties = stress.device_duties(fresh, points, {pin: corner.input_duty for pin in description.inputs}, description)
    return corners.device_shifts(fresh, corner, duties)


def write_corner_netlist(cell: str, corner_name: str) -> Path:
    fresh = netlist.read(extracted_path(cell), cell)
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


def cell_data_path(corner: str, cell: str, folder: str = "cells") -> Path:
    return build() / folder / corner / f"{cell}.json"


def cells_folder(output: str) -> str:
    return str(Path(output, "cells"))


def check_landing(cell: str, corner_name: str) -> list[landing.Row]:
    """Landing rows of a written aged netlist, kept in build/landing; fails above 1 mV."""
    rows = landing.landing(
        corner_netlist_path(kit_module.FRESH_CORNER, cell),
        corner_netlist_path(corner_name, cell),
        cell,
        {item.device: item.shift_mv for item in corner_shifts(cell, corner_name)},
        runs_folder("landing", corner_name, cell),
    )
    landing.write_rows(landing.result_path(corner_name, cell), rows)
    landing.check(rows)
    return rows


def landing_corner(cell: str, corner_name: str) -> list[landing.Row]:
    """Write the fresh and aged netlists of a cell and run the landing test on them."""
    extract([cell])
    write_corner_netlist(cell, kit_module.FRESH_CORNER)
    write_corner_netlist(cell, corner_name)
    return check_landing(cell, corner_name)


def setup_for(cell: str, corner_name: str, stage: str, executor, progress: Progress | None = None) -> Setup:
    """A cell's written netlist at a corner, ready for transients in the given pool."""
    return setup_at(cell, corner_netlist_path(corner_name, cell), corner_name, stage, executor, progress)


def setup_at(cell: str, path: Path, label: str, stage: str, executor, progress: Progress | None = None) -> Setup:
    """A cell netlist written anywhere, ready for transients in the given pool, its runs under the label."""
    kit = kit_module.find()
    body = netlist.read(path, cell)
    return Setup(kit, kit_module.read_header(kit.liberty()), body, path, cells.describe(body), label,
                 runs_folder(stage, label, cell), executor, modelheader.header(kit), progress)


def characterise_cells(cell_names: list[str], corner_names: list[str], workers: int,
                       progress: Progress | None = None, folder: str = "cells") -> list[CellData]:
    """Characterise every cell at every corner directly on its netlist, all sharing one pool of ngspice workers.

    Every aged netlist passes the Vth landing test before it is characterised.
    """
    extract(cell_names)
    parsed = [corners.parse(name) for name in corner_names]
    for cell in cell_names:
        write_corner_netlist(cell, kit_module.FRESH_CORNER)
        for corner in parsed:
            write_corner_netlist(cell, corner.name)
    with ThreadPoolExecutor(max_workers=workers) as ngspice_pool:
        checks = [ngspice_pool.submit(check_landing, cell, corner.name)
                  for corner in parsed if corner.aged for cell in cell_names]
        for future in checks:
            future.result()
        if progress is not None and checks:
            progress.stream.write(f"landing test passed on {len(checks)} aged netlists\n")

        pairs = [(cell, corner_name) for corner_name in corner_names for cell in cell_names]
        with ThreadPoolExecutor(max_workers=len(pairs)) as drivers:
            futures = [drivers.submit(characterise_one, cell, corner_name, ngspice_pool, progress, folder)
                       for cell, corner_name in pairs]
            return [future.result() for future in futures]


def characterise_one(cell: str, corner_name: str, executor, progress: Progress | None = None,
                     folder: str = "cells") -> CellData:
    setup = setup_for(cell, corner_name, "characterise", executor, progress)
    data = characterise.characterise(setup, lef.area(kit_module.find(), cell))
    files.write_text(cell_data_path(corner_name, cell, folder), data.to_json())
    return data


# the library: fresh tables, the aging model, its playback and the aged corners written from it

def committed_model_path(cell: str) -> Path:
    return project_root() / "models" / f"{cell}.json"


def built_model_path(cell: str, output: str = "") -> Path:
    return build() / output / "aging" / f"{cell}.json"


@dataclass
class CellBuild:
    fresh: CellData
    model: agingmodel.Model
    model_path: Path
    playback: dict
    aged: list[CellData]


def build_cell(cell: str, aged_corners: list[str], model_from_ngspice: bool, executor, command: str,
               progress: Progress | None = None, output: str = "") -> CellBuild:
    """Fresh characterisation, the model (built, or read from models/ and checked), playback and aged corners."""
    extract([cell])
    write_corner_netlist(cell, kit_module.FRESH_CORNER)
    fresh = characterise_one(cell, kit_module.FRESH_CORNER, executor, progress, cells_folder(output))
    # the model as its file holds it, to four digits, serves playback and every aged corner
    if model_from_ngspice:
        path = agingmodel.write(modelbuild.characterise(cell, fresh, executor, command, progress),
                                built_model_path(cell, output))
    else:
        path = committed_model_path(cell)
    model = agingmodel.read(path, cell)
    agingmodel.check_fresh(model, fresh, str(path))
    played = playback.run(cell, model, executor, progress, output)
    left_out = set(played["missed"])

    def corner(name: str) -> CellData:
        write_corner_netlist(cell, name)
        check_landing(cell, name)
        data = aged.corner_data(cell, name, fresh, model, str(path.relative_to(project_root())), left_out,
                                executor, progress)
        files.write_text(cell_data_path(name, cell, cells_folder(output)), data.to_json())
        return data

    with ThreadPoolExecutor(max_workers=max(1, len(aged_corners))) as drivers:
        written = list(drivers.map(corner, aged_corners))
    return CellBuild(fresh, model, path, played, written)


def build_library(cell_names: list[str], aged_corners: list[str], model_cells: list[str], workers: int,
                  command: str, progress: Progress | None = None, output: str = "") -> list[CellBuild]:
    for name in aged_corners:
        if not corners.parse(name).aged:
            raise BuildError(f"{name} is not an aged corner")
    unknown = sorted(set(model_cells) - set(cell_names))
    if unknown:
        raise BuildError(f"models asked for cells {unknown}, which are not being built")
    with ThreadPoolExecutor(max_workers=workers) as ngspice_pool, \
            ThreadPoolExecutor(max_workers=len(cell_names)) as drivers:
        futures = [drivers.submit(build_cell, cell, aged_corners, cell in model_cells, ngspice_pool, command, progress,
                                  output)
                   for cell in cell_names]
        return [future.result() for future in futures]
