"""Cell area from the kit's LEF."""

from __future__ import annotations

import re

from .kit import Kit, KitError


def area(kit: Kit, cell: str) -> float:
    path = kit.lef(cell)
    if not path.is_file():
        raise KitError(f"LEF {path} not found")
    text = path.read_text()
    match = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise KitError(f"{path} has no MACRO {cell}")
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", match.group(1), re.MULTILINE)
    if not size:
        raise KitError(f"MACRO {cell} in {path} has no SIZE")
    return round(float(size.group(1)) * float(size.group(2)), 6)
