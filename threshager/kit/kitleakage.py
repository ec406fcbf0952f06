"""The kit's leakage states of a cell, and ours set against them for a report."""

from __future__ import annotations

import itertools
import math
import re
from dataclasses import dataclass
from pathlib import Path
from typing import Iterable, NamedTuple

from . import kit as kit_module, libparse, logic


class LeakageError(ValueError):
    pass


@dataclass(frozen=True)
class KitLeakage:
    """Leakage by when text, and the cell_leakage_power, in the kit's leakage unit."""

    cell: str
    states: dict[str, float]
    cell_leakage: float


class Row(NamedTuple):
    when: str
    ours: float
    kit: float
    ratio: float


def cell_text(path: Path, cell: str) -> str:
    """One cell group of a Liberty file, so the whole library need not be parsed."""
    start = re.compile(rf'\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)')
    lines: list[str] = []
    depth = 0
    opened = False
    with open(path) as handle:
        for line in handle:
            if not lines and not start.match(line):
                continue
            lines.append(line)
            depth += line.count("{") - line.count("}")
            opened = opened or "{" in line
            if opened and depth <= 0:
                return "".join(lines)
    if lines:
        raise LeakageError(f"{path}: cell {cell} is not closed")
    raise LeakageError(f"{path}: no cell {cell}")


def read(cell: str, path: Path | None = None) -> KitLeakage:
    path = path or kit_module.find().liberty()
    group = libparse.parse(cell_text(path, cell))
    states: dict[str, float] = {}
    for item in group.find("leakage_power"):
        if "when" not in item.attributes:
            raise LeakageError(f"{path}: {cell} has a leakage_power without a when")
        states[str(item.attributes["when"])] = item.number("value")
    return KitLeakage(cell, states, group.number("cell_leakage_power"))


def levels(when: str) -> frozenset[tuple[str, int]]:
    """The pin levels a when names, whatever the order of its terms."""
    try:
        function = logic.parse(when)
    except logic.FunctionError as error:
        raise LeakageError(f"when {when!r}: {error}") from error
    pins = function.inputs
    found = [bits for bits in itertools.product((0, 1), repeat=len(pins)) if function(dict(zip(pins, bits)))]
    if len(found) != 1:
        raise LeakageError(f"when {when!r} is not a single state of its pins")
    return frozenset(zip(pins, found[0]))


def _by_state(rows: Iterable[tuple[str, float]], side: str) -> dict[frozenset, tuple[str, float]]:
    found: dict[frozenset, tuple[str, float]] = {}
    for when, value in rows:
        state = levels(when)
        if state in found:
            raise LeakageError(f"state {when} appears twice in {side} rows, also as {found[state][0]}")
        found[state] = (when, float(value))
    return found


def match(ours: Iterable[tuple[str, float]], kit: dict[str, float]) -> list[Row]:
    """Our leakage rows against the kit's states, matched by pin levels, in our order."""
    mine = _by_state(ours, "our")
    theirs = _by_state(kit.items(), "the kit's")
    unmatched = [f"{mine[state][0]} (ours only)" for state in mine if state not in theirs]
    unmatched += [f"{theirs[state][0]} (kit only)" for state in theirs if state not in mine]
    if unmatched:
        raise LeakageError(f"leakage states on one side only: {', '.join(unmatched)}")
    rows = []
    for state, (when, value) in mine.items():
        reference = theirs[state][1]
        rows.append(Row(when, value, reference, value / reference if reference else math.inf))
    return rows
