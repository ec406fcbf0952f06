"""The library's cells as the specification lists them, their names, and their netlists extracted from the kit."""

from __future__ import annotations

import tomllib
from pathlib import Path

from . import interrupt, paths

SIGNOFF_CONFIG = "signoff/bti.toml"
SIGNOFF_LIMITS = "signoff/bti.limits.toml"
KIT_PREFIX = "sky130_fd_sc_hd__"


class CellSetError(RuntimeError):
    pass


def library_cells() -> list[str]:
    """The library's cells as the specification lists them."""
    path = paths.project_root() / SIGNOFF_LIMITS
    try:
        cells_listed = tomllib.loads(path.read_text())["library"]["cells"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise CellSetError(f"{path}: no [library] cells list ({error})") from error
    if not cells_listed or not all(isinstance(name, str) for name in cells_listed):
        raise CellSetError(f"{path}: [library] cells is not a list of cell names")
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
        raise CellSetError(f"unknown cell {text!r}; the library's cells (signoff/bti.limits.toml) are {', '.join(known)}")
    return names[text]


def extracted_path(cell: str) -> Path:
    return paths.build() / "extracted" / f"{cell}.spice"


def extract(cell_names: list[str]) -> None:
    """The kit's layouts extracted by signoff into build/extracted."""
    missing = [name for name in cell_names if not extracted_path(name).is_file()]
    if not missing:
        return
    command = ["signoff", "extract", SIGNOFF_CONFIG, *missing]
    try:
        completed = interrupt.run(command, cwd=paths.project_root())
    except interrupt.Stopped:
        # an extraction cut short may have left part of a netlist
        for name in missing:
            extracted_path(name).unlink(missing_ok=True)
        raise
    if completed.returncode != 0:
        raise CellSetError(f"{' '.join(command)} failed:\n{completed.stdout}{completed.stderr}")
    for name in missing:
        if not extracted_path(name).is_file():
            raise CellSetError(f"signoff extract wrote no {extracted_path(name)}")
