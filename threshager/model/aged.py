"""An aged corner of a cell: delay and slew from its aging model, the rest from the fresh data and the aged netlist."""

from __future__ import annotations

import hashlib
import json
import time
from concurrent.futures import Executor
from dataclasses import asdict, replace
from pathlib import Path

from ..characterise import cellsetup, characterise, constraint, maxcap, power
from ..kit import cellset, files, netlist, paths
from ..shifts import cornernets, landing
from ..kit.kit import FRESH_CORNER
from .agingmodel import Model, ModelError
from ..characterise.celldata import ArcTables, CellData
from ..spice.progress import Progress
from ..spice.transient import CharacterisationError


def max_capacitance(arcs: list[ArcTables], output: str, target: float, fresh: float) -> float:
    """The least load at which an aged transition at the slowest slew reaches the target.

    The fresh value stands where no aged edge reaches the target within the table, since the
    table ends at the fresh max_capacitance and says nothing beyond it.
    """
    crossings = []
    for arc in arcs:
        if arc.output != output:
            continue
        if arc.slews[-1] != maxcap.SLEW:
            raise ModelError(f"{arc.pin} to {arc.output}: the last slew {arc.slews[-1]} is not the "
                             f"max_capacitance slew {maxcap.SLEW}")
        for table in ("rise_transition", "fall_transition"):
            row = arc.tables[table][-1]
            if row[0] >= target:
                raise ModelError(f"{arc.pin} to {arc.output} {table} reaches {target} already at the least load")
            found = maxcap.crossing(list(zip(arc.loads, row)), target)
            if found is not None:
                crossings.append((found, arc.pin, table))
    if not crossings:
        return fresh
    return min(fresh, float(f"{maxcap.smallest(crossings)[0]:.5g}"))


def corner_data(cell: str, corner: str, fresh: CellData, model: Model, model_path: str, left_out: set[str],
                executor: Executor, progress: Progress | None = None, measured: tuple | None = None) -> CellData:
    """The aged CellData of one corner; arcs named in left_out are not written.

    The leakage and the latch's constraints are measured on the aged netlist, or given as measured, a pair of
    the leakage rows and the constraint tables that a full build measured (a committed cell).
    """
    started = time.monotonic()
    if fresh.cell != cell or model.cell != cell:
        raise ModelError(f"fresh data of {fresh.cell} and a model of {model.cell} given for {cell}")
    shifts = model.group_shifts({item.device: item.shift_mv for item in cornernets.corner_shifts(cell, corner)})

    arcs = []
    for arc in fresh.arcs:
        if f"{arc.pin} to {arc.output}" in left_out:
            continue
        modelled = model.arc(arc.pin, arc.output)
        if (modelled.slews, modelled.loads) != (arc.slews, arc.loads):
            raise ModelError(f"{cell} {arc.pin} to {arc.output}: the model's axes differ from the fresh tables'")
        arcs.append(replace(arc, tables=model.aged_tables(modelled, shifts, arc.tables), between_points_worst={}))

    # leakage, the latch's stored levels and its constraints, from the aged netlist itself
    setup = cellsetup.setup_for(cell, corner, "aged", executor, progress)
    target = setup.header.default_max_transition
    outputs = [replace(pin, max_capacitance=max_capacitance(arcs, pin.pin, target, pin.max_capacitance))
               for pin in fresh.outputs]
    if measured is None:
        points = power.operating_points(setup)
        leakage = power.leakage_rows(setup, points)
        constraints = characterise.latch_constraints(setup, points.nodesets)
    else:
        leakage, constraints = measured

    # at the one constraint load, with the fresh corner's groups
    constraint.check_kinds(cell, fresh.constraints, constraints, f"the aged netlist at {corner}")
    constraint.common_load({fresh.corner: fresh.constraints, corner: constraints})
    return replace(
        fresh,
        corner=corner,
        netlist=str(setup.netlist_path),
        arcs=arcs,
        outputs=outputs,
        leakage=leakage,
        between_points_worst={},
        runs=setup.runs,
        transients=setup.transients,
        seconds=round(time.monotonic() - started, 1),
        grown_windows=setup.grown_windows,
        constraints=constraints,
        model=model_path,
    )


def kept_constraints(path: Path, text: str, fresh: list) -> list | None:
    """Constraints kept for exactly this netlist text at the constraint load, with the fresh ones' groups, else None."""
    try:
        record = json.loads(path.read_text())
        if record["netlist"] != text:
            return None
        found = [constraint.from_dict(item) for item in record["constraints"]]
    except (ValueError, KeyError, TypeError, CharacterisationError):
        return None
    if constraint.kinds(found) != constraint.kinds(fresh):
        return None
    return found if all(table.load == constraint.OUTPUT_LOAD for table in found) else None


def instance_constraints(cell: str, shifts_mv: dict[str, float], fresh: CellData, label: str,
                         executor: Executor, folder: Path | None = None, progress=None) -> list:
    """A latch's constraints bisected on a netlist of its own shifts, kept under build/dcalc by the netlist's text.

    The netlist passes the landing test first, as every aged netlist does. A kept result whose netlist
    or load differs, or which does not read, is simulated again.
    """
    body = netlist.read(cellset.extracted_path(cell), cell)
    text = netlist.write(body, shifts_mv, f"{cell} at {label}, written by thresh-ager dcalc\n"
                                          "Each Vbti_ source moves its device's gate by the instance's threshold shift.")
    key = hashlib.sha256(text.encode()).hexdigest()[:16]
    folder = folder or paths.build() / "dcalc" / "constraints"
    path, kept = folder / f"{cell}_{key}.sp", folder / f"{cell}_{key}.json"
    found = kept_constraints(kept, text, fresh.constraints) if kept.is_file() else None
    if found is not None:
        constraint.common_load({fresh.corner: fresh.constraints, label: found})
        return found
    files.write_text(path, text)
    cornernets.write_corner_netlist(cell, FRESH_CORNER)
    landing.check(landing.landing(cornernets.corner_netlist_path(FRESH_CORNER, cell), path, cell, shifts_mv,
                                  paths.runs_folder("dcalc", "landing", key)))

    setup = cellsetup.setup_at(cell, path, label, "dcalc", executor, progress)
    found = characterise.latch_constraints(setup, power.operating_points(setup).nodesets)
    constraint.check_kinds(cell, fresh.constraints, found, f"the netlist of {label}")
    constraint.common_load({fresh.corner: fresh.constraints, label: found})
    files.write_text(kept, json.dumps({"netlist": text, "constraints": [asdict(item) for item in found]}))
    return found
