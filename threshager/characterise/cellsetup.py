"""A cell's characterised data under build/cells, and its netlist at a corner set up for transients."""

from __future__ import annotations

from pathlib import Path

from ..kit import cells, kit as kit_module, modelheader, netlist, paths
from ..shifts import cornernets
from ..spice.progress import Progress
from ..spice.transient import Setup


def cell_data_path(corner: str, cell: str, folder: str = "cells") -> Path:
    return paths.build() / folder / corner / f"{cell}.json"


def cells_folder(output: str) -> str:
    return str(Path(output, "cells"))


def setup_for(cell: str, corner_name: str, stage: str, executor, progress: Progress | None = None) -> Setup:
    """A cell's written netlist at a corner, ready for transients in the given pool."""
    return setup_at(cell, cornernets.corner_netlist_path(corner_name, cell), corner_name, stage, executor, progress)


def setup_at(cell: str, path: Path, label: str, stage: str, executor, progress: Progress | None = None) -> Setup:
    """A cell netlist written anywhere, ready for transients in the given pool, its runs under the label."""
    kit = kit_module.find()
    body = netlist.read(path, cell)
    return Setup(kit, kit_module.read_header(kit.liberty()), body, path, cells.describe(body), label,
                 paths.runs_folder(stage, label, cell), executor, modelheader.header(kit), progress)
