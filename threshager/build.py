"""The build: every cell characterised, its aging model built, played back and its aged corners written, or all of
that read from a cell's committed data."""

from __future__ import annotations

import json
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .characterise import cellsetup, characterise
from .kit import cellset, files, kit as kit_module, lef
from .model import aged, agingmodel, committed, modelbuild, playback
from .shifts import cornernets, corners
from .characterise.celldata import CellData
from .kit.paths import project_root
from .spice.progress import Progress

PARTIAL = "partial"


class BuildError(RuntimeError):
    pass


def output_folder(cell_names: list[str]) -> str:
    """The folder under build/ of a command's cell data, models, left-out list and libraries.

    A command of fewer cells than the library's list works in build/partial, so it never replaces the whole
    library's files, which make build, the tests and the sign-off read.
    """
    return "" if set(cell_names) >= set(cellset.library_cells()) else PARTIAL


def characterise_cells(cell_names: list[str], corner_names: list[str], workers: int,
                       progress: Progress | None = None, folder: str = "cells") -> list[CellData]:
    """Characterise every cell at every corner directly on its netlist, all sharing one pool of ngspice workers.

    Every aged netlist passes the Vth landing test before it is characterised.
    """
    cellset.extract(cell_names)
    parsed = [corners.parse(name) for name in corner_names]
    for cell in cell_names:
        cornernets.write_corner_netlist(cell, kit_module.FRESH_CORNER)
        for corner in parsed:
            cornernets.write_corner_netlist(cell, corner.name)
    with ThreadPoolExecutor(max_workers=workers) as ngspice_pool:
        checks = [ngspice_pool.submit(cornernets.check_landing, cell, corner.name)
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
    setup = cellsetup.setup_for(cell, corner_name, "characterise", executor, progress)
    data = characterise.characterise(setup, lef.area(kit_module.find(), cell))
    files.write_text(cellsetup.cell_data_path(corner_name, cell, folder), data.to_json())
    return data


# the library: fresh tables, the aging model, its playback and the aged corners written from it

@dataclass
class CellBuild:
    fresh: CellData
    model: agingmodel.Model
    model_path: Path
    playback: dict
    aged: list[CellData]
    # read from models/ rather than measured in this build
    committed: bool = False


def build_cell(cell: str, aged_corners: list[str], from_ngspice: bool, executor, command: str,
               progress: Progress | None = None, output: str = "") -> CellBuild:
    """Fresh characterisation, the model, its playback and the aged corners: measured in ngspice, or read from the
    cell's committed data under models/, which is refused when anything that made it has changed."""
    cellset.extract([cell])
    cornernets.write_corner_netlist(cell, kit_module.FRESH_CORNER)
    kept = None if from_ngspice else committed.read(cell, [kit_module.FRESH_CORNER, *aged_corners])
    if kept is None:
        fresh = characterise_one(cell, kit_module.FRESH_CORNER, executor, progress, cellsetup.cells_folder(output))
        # the model as its file holds it, to four digits, serves playback and every aged corner
        path = agingmodel.write(modelbuild.characterise(cell, fresh, executor, command, progress),
                                agingmodel.built_model_path(cell, output))
    else:
        fresh = kept["fresh"]
        files.write_text(cellsetup.cell_data_path(kit_module.FRESH_CORNER, cell, cellsetup.cells_folder(output)),
                         fresh.to_json())
        path = agingmodel.committed_model_path(cell)
    model = agingmodel.read(path, cell)
    agingmodel.check_fresh(model, fresh, str(path))
    if kept is None:
        played = playback.run(cell, model, executor, progress, output)
    else:
        played = kept["playback"]
        files.write_text(playback.result_path(cell, output), json.dumps(played, indent=1))
    left_out = set(played["missed"])

    def corner(name: str) -> CellData:
        cornernets.write_corner_netlist(cell, name)
        cornernets.check_landing(cell, name)
        measured = None if kept is None else committed.aged_parts(kept["corners"], name)
        data = aged.corner_data(cell, name, fresh, model, str(path.relative_to(project_root())), left_out,
                                executor, progress, measured)
        files.write_text(cellsetup.cell_data_path(name, cell, cellsetup.cells_folder(output)), data.to_json())
        return data

    with ThreadPoolExecutor(max_workers=max(1, len(aged_corners))) as drivers:
        written = list(drivers.map(corner, aged_corners))
    return CellBuild(fresh, model, path, played, written, kept is not None)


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
