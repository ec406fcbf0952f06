"""Cells left out of a library because their tables miss the bound, and the pending rows that must name them."""

from __future__ import annotations

import fnmatch
import json
from pathlib import Path

from ..kit import files
from ..characterise.celldata import CellData, worst_share, worst_table
from ..kit.paths import build, project_root

BOUND_SHARE = 1.0


class LeftOutError(ValueError):
    pass


# the corner of an arc left out of the aged libraries only
EVERY_AGED_CORNER = "every aged corner"


def path() -> Path:
    return build() / "left_out.json"


def misses(data: CellData) -> bool:
    """A cell whose worst table misses linear interpolation between grid points by more than the bound."""
    return worst_share(data) > BOUND_SHARE


def entry(data: CellData) -> dict:
    arc, table, share = worst_table(data)
    return {
        "key": f"thresh-ager:left-out:{data.cell}/{data.corner}",
        "cell": data.cell,
        "corner": data.corner,
        "arc": arc,
        "table": table,
        "share_of_bound": round(share, 3),
    }


def arc_entry(cell: str, arc: str, row: dict) -> dict:
    """An arc left out of the libraries written from the aging model, with its worst playback row."""
    return {
        "key": f"thresh-ager:left-out:{cell}/{arc.replace(' to ', '-')}",
        "cell": cell,
        "corner": EVERY_AGED_CORNER,
        "arc": arc,
        "table": f"{row['quantity']} {row['edge']}",
        "edge": row["edge"],
        "quantity": row["quantity"],
        "error_share": round(row["error_share"], 3),
        "change_share": round(row["change_share"], 3),
        "share_of_bound": round(max(row["error_share"], row["change_share"]), 3),
    }


TRANSITION_PREFIX = "thresh-ager:transition-change:"


def transition_key(cell: str, arc: str) -> str:
    return f"{TRANSITION_PREFIX}{cell}/{arc.replace(' to ', '-')}"


def transition_problems(misses: dict[str, dict[str, float]], rows: dict[str, str]) -> list[str]:
    """What signoff/pending lacks or holds too many of, against each arc's worst transition-change share.

    misses maps a cell to its arcs' worst shares; rows maps each pending key to its reason. Every miss needs its
    row, whose reason gives the share to two decimals, and a row whose arc no longer misses must go.
    """
    problems = []
    wanted = {transition_key(cell, arc): share for cell, arcs in misses.items() for arc, share in arcs.items()}
    for key, share in sorted(wanted.items()):
        if key not in rows:
            problems.append(f"signoff/pending has no row {key} (worst share {share:.2f})")
        elif f"{share:.2f}" not in rows[key]:
            problems.append(f"the row {key} does not give the measured worst share {share:.2f}: {rows[key]!r}")
    for key in sorted(rows):
        if key.startswith(TRANSITION_PREFIX) and key not in wanted:
            problems.append(f"the row {key} names an arc whose transition change no longer misses; remove it")
    return problems


def write(items: list[dict], where: Path | None = None) -> Path:
    where = where or path()
    return files.write_text(where, json.dumps(items, indent=1))


def read(where: Path | None = None) -> list[dict]:
    where = where or path()
    if not where.is_file():
        raise LeftOutError(f"{where} not found; run thresh-ager build first")
    try:
        items = json.loads(where.read_text())
    except json.JSONDecodeError as error:
        raise LeftOutError(f"{where} is not JSON: {error}") from error
    if not isinstance(items, list) or any(not isinstance(item, dict) or "key" not in item for item in items):
        raise LeftOutError(f"{where} is not a list of left-out items with keys")
    return items


def pending_rows(where: Path | None = None) -> dict[str, str]:
    """Each row of signoff/pending: its key and its reason."""
    where = where or project_root() / "signoff" / "pending"
    if not where.is_file():
        raise LeftOutError(f"{where} not found")
    rows = {}
    for line in where.read_text().splitlines():
        words = line.split(maxsplit=1)
        if words and not words[0].startswith("#"):
            if len(words) < 2:
                raise LeftOutError(f"{where}: row {line.strip()!r} has no reason")
            if words[0] in rows:
                raise LeftOutError(f"{where}: row {words[0]} stands twice")
            rows[words[0]] = words[1].strip()
    return rows


def pending_keys(where: Path | None = None) -> list[str]:
    return list(pending_rows(where))


def unlisted(items: list[dict], keys: list[str]) -> list[dict]:
    """Left-out items that no pending row names."""
    return [item for item in items if not any(fnmatch.fnmatchcase(item["key"], key) for key in keys)]
