"""Map a design (synth/design.v unless --design names another) onto each Liberty file and fail on any cell that
is not in it; with --write, keep the mapped netlist as Yosys wrote it."""

import itertools
import json
import math
import os
import shutil
import subprocess
import sys
import tempfile
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from threshager.kit import libparse, logic  # noqa: E402

SCRIPT = Path(__file__).resolve().parent / "map.tcl"

# Yosys internal gates and what each computes
GATES = {
    "$_NOT_": (1, lambda a: 1 - a),
    "$_BUF_": (1, lambda a: a),
    "$_AND_": (2, lambda a, b: a & b),
    "$_NAND_": (2, lambda a, b: 1 - (a & b)),
    "$_OR_": (2, lambda a, b: a | b),
    "$_NOR_": (2, lambda a, b: 1 - (a | b)),
    "$_XOR_": (2, lambda a, b: a ^ b),
    "$_XNOR_": (2, lambda a, b: 1 - (a ^ b)),
    "$_ANDNOT_": (2, lambda a, b: a & (1 - b)),
    "$_ORNOT_": (2, lambda a, b: a | (1 - b)),
}

# abc -liberty refuses a library with fewer classes than this
LIBERTY_CLASSES = 3
SEQUENTIAL_GROUPS = {"ff", "latch", "ff_bank", "latch_bank", "statetable"}
# the groups dfflibmap maps onto
STORAGE_GROUPS = {"ff", "latch"}


class CheckError(Exception):
    pass


@dataclass
class Cell:
    name: str
    area: float
    inputs: list
    functions: dict
    sequential: bool
    storage: str = ""

    @property
    def combinational(self):
        return not self.sequential and len(self.functions) == 1

    def table(self, order=None):
        function = next(iter(self.functions.values()))
        order = order or self.inputs
        return tuple(function(dict(zip(order, values))) for values in itertools.product((0, 1), repeat=len(order)))


def check_inputs(label, text, inputs):
    try:
        function = logic.parse(text)
    except logic.FunctionError as error:
        raise CheckError(f"{label}: {error}") from None
    outside = [name for name in function.inputs if name not in inputs]
    if outside:
        raise CheckError(f'{label}: "{text}" uses {", ".join(outside)}, which is not an input pin')


def latch_states(cell, latch, inputs):
    """State names of a latch group, once its pin expressions are checked."""
    label = f"cell {cell} latch ({', '.join(latch.args)})"
    if len(latch.args) != 2 or not all(latch.args):
        raise CheckError(f"{label}: needs two state names, found {len(latch.args)}")

    # Liberty asks for enable and data_in as a pair. A latch with neither is an SR latch.
    present = [name for name in ("enable", "data_in") if name in latch.attributes]
    if len(present) == 1:
        missing = "data_in" if present == ["enable"] else "enable"
        raise CheckError(f"{label} has {present[0]} but no {missing}")
    if not present and not any(name in latch.attributes for name in ("clear", "preset")):
        raise CheckError(f"{label} has no enable, data_in, clear or preset")

    # Yosys ignores a clear or preset on a pin the cell lacks and maps the cell as a plain latch
    for name in ("enable", "data_in", "clear", "preset"):
        if name in latch.attributes:
            check_inputs(f"{label} {name}", str(latch.attributes[name]), inputs)
    return list(latch.args)


def read_cells(liberty):
    try:
        library = libparse.parse(liberty.read_text(errors="replace"))
    except libparse.LibertyError as error:
        raise CheckError(str(error)) from None
    cells = []
    for group in library.find("cell"):
        inputs = [pin.name for pin in group.find("pin") if pin.attributes.get("direction") == "input"]
        sequential = any(child.kind in SEQUENTIAL_GROUPS for child in group.groups)
        storage = [child for child in group.groups if child.kind in STORAGE_GROUPS]
        if len(storage) > 1:
            kinds = ", ".join(child.kind for child in storage)
            raise CheckError(f"cell {group.name} has {len(storage)} storage groups ({kinds}), Liberty allows one")
        states = []
        for latch in group.find("latch"):
            states = latch_states(group.name, latch, inputs)

        functions = {}
        for pin in group.find("pin"):
            if pin.attributes.get("direction") != "output" or "function" not in pin.attributes:
                continue
            text = str(pin.attributes["function"])
            try:
                function = logic.parse(text)
            except logic.FunctionError as error:
                raise CheckError(f"cell {group.name} pin {pin.name}: {error}") from None
            outside = [name for name in function.inputs if name not in inputs + states]
            if outside and (states or not sequential):
                kind = "neither an input pin nor a latch state" if states else "not an input pin"
                raise CheckError(f'cell {group.name} pin {pin.name}: function "{text}" uses '
                                 f"{', '.join(outside)}, which is {kind}")
            functions[pin.name] = function
        if states and not any(set(states) & set(function.inputs) for function in functions.values()):
            raise CheckError(f"cell {group.name}: no output pin reads latch state {' or '.join(states)}")
        # a cell without an area would win every smallest-cell pick, so it is refused
        if "area" not in group.attributes:
            raise CheckError(f"cell {group.name} has no area")
        try:
            area = float(group.attributes["area"])
        except ValueError:
            raise CheckError(f"cell {group.name}: area {group.attributes['area']!r} is not a number") from None
        if not (math.isfinite(area) and area >= 0):
            raise CheckError(f"cell {group.name}: area {group.attributes['area']!r} is not a non-negative number")
        cells.append(Cell(group.name, area, inputs, functions, sequential, storage[0].kind if storage else ""))
    return cells


def gate_cells(cells):
    """Smallest library cell for each gate type, with its pins in gate order."""
    chosen = {}
    for cell in sorted(cells, key=lambda cell: (cell.area, cell.name)):
        if not cell.combinational:
            continue
        for gate, (arity, truth) in GATES.items():
            if gate in chosen or arity != len(cell.inputs):
                continue
            reference = tuple(truth(*values) for values in itertools.product((0, 1), repeat=arity))
            for order in itertools.permutations(cell.inputs):
                if cell.table(list(order)) == reference:
                    chosen[gate] = (cell, order)
                    break
    return chosen


def techmap_text(chosen):
    lines = []
    for gate, (cell, order) in chosen.items():
        ports = ["A", "B"][:len(order)]
        connections = [f".{pin}({port})" for pin, port in zip(order, ports)]
        connections.append(f".{next(iter(cell.functions))}(Y)")
        lines += [f"module \\{gate} ({', '.join(ports)}, Y);",
                  f"    input {', '.join(ports)};",
                  "    output Y;",
                  f"    {cell.name} _TECHMAP_REPLACE_ ({', '.join(connections)});",
                  "endmodule",
                  ""]
    return "\n".join(lines)


def choose_route(cells, folder):
    """Yosys settings and a line saying which mapping path runs."""
    classes = len({(len(cell.inputs), cell.table()) for cell in cells if cell.combinational})
    counted = f"{classes} function class" + ("" if classes == 1 else "es")
    if classes >= LIBERTY_CLASSES:
        return {}, [f"mapping: abc -liberty ({counted})"]

    # abc -liberty would refuse the library, so abc maps onto plain gates and
    # techmap swaps each gate for the library cell with the same function
    chosen = gate_cells(cells)
    gates = ",".join(gate.strip("$_") for gate in chosen if GATES[gate][0] == 2)
    techmap = folder / "gates.v"
    techmap.write_text(techmap_text(chosen))
    if gates:
        lines = [f"mapping: abc -g {gates}, then techmap ({counted})"]
    else:
        lines = [f"mapping: techmap only, no two-input cell for abc -g ({counted})"]
    lines += [f"techmap: {gate} = {cell.name} ({', '.join(order)})" for gate, (cell, order) in chosen.items()]
    return {"THRESHAGER_TECHMAP": str(techmap), "THRESHAGER_GATES": gates}, lines


def design_cells(netlist_json):
    counts = Counter()
    for module in json.loads(netlist_json.read_text())["modules"].values():
        if "blackbox" not in module.get("attributes", {}):
            counts.update(cell["type"] for cell in module["cells"].values())
    return counts


def abc_notes(liberty, folder, abc):
    run = subprocess.run([abc, "-c", f'read_lib -w "{liberty}"'], env=dict(os.environ, TMPDIR=str(folder)),
                         capture_output=True, text=True)
    return [line.split("Time =")[0].strip() for line in (run.stdout + run.stderr).splitlines()
            if "skipped" in line or "cannot be used" in line]


DESIGN = Path(__file__).resolve().parent / "design.v"


def run_yosys(liberty, folder, yosys, extra):
    # Each run gets its own short TMPDIR. abc hangs where TERM is unset or dumb and
    # TMPDIR is long, and Yosys caches the converted library under TMPDIR keyed by
    # path and whole-second file time, so a library rewritten within a second maps stale.
    environment = dict(os.environ, THRESHAGER_LIB=str(liberty), THRESHAGER_NETLIST=str(folder / "design.v"),
                       TMPDIR=str(folder), **extra)
    log = folder / "yosys.log"
    run = subprocess.run([yosys, "-q", "-l", str(log), "-c", str(SCRIPT)], env=environment,
                         capture_output=True, text=True)
    text = log.read_text(errors="replace") if log.exists() else ""
    return run, text + run.stdout + run.stderr


def check(liberty, yosys, abc, design=DESIGN, write=None):
    """Problems, counts of the cells used, abc's notes and the mapping path; with write, a mapping without
    problems is copied there as Yosys wrote it."""
    liberty = Path(liberty).resolve()
    design = Path(design).resolve()
    if not design.is_file():
        return [f"no design at {design}"], Counter(), [], []
    if not liberty.is_file():
        return [f"no Liberty file at {liberty}"], Counter(), [], []
    try:
        library = read_cells(liberty)
    except CheckError as error:
        return [f"cannot read {liberty.name}: {error}"], Counter(), [], []
    names = {cell.name for cell in library}
    if not names:
        return [f"no cell in {liberty}"], Counter(), [], []

    folder = Path(tempfile.mkdtemp(prefix="synth", dir="/tmp"))
    try:
        notes = abc_notes(liberty, folder, abc)
        extra, route = choose_route(library, folder)

        # dfflibmap stops Yosys when the library has no flip-flop or latch at
        # all, so it is skipped and the latches it would map are reported below
        storage = sorted(cell.name for cell in library if cell.storage)
        latches = sorted(cell.name for cell in library if cell.storage == "latch")
        extra["THRESHAGER_DFFLIBMAP"] = "1" if storage else "0"
        extra["THRESHAGER_DESIGN"] = str(design)
        route.append(f"dfflibmap: {', '.join(storage)}" if storage
                     else "dfflibmap: skipped, no flip-flop or latch cell")
        run, output = run_yosys(liberty, folder, yosys, extra)
        problems = [f"Yosys exited with {run.returncode}"] if run.returncode else []

        # errors and warnings
        for line in dict.fromkeys(line.strip() for line in output.splitlines()):
            if (line.startswith(("ERROR", "Warning:", "ABC: Error"))
                    or "cannot be used" in line or "library is not available" in line):
                problems.append(line)

        # cells left outside the library; the generic netlist when abc stopped
        netlist = folder / ("design.json" if run.returncode == 0 else "design.premap.json")
        if not netlist.is_file():
            return problems + [f"Yosys wrote no netlist ({netlist.name})"], Counter(), notes, route
        counts = design_cells(netlist)
        foreign = {name: count for name, count in counts.items() if name not in names}
        if foreign:
            listed = ", ".join(f"{name} ({count})" for name, count in sorted(foreign.items()))
            problems.append(f"cells not in the library: {listed}")
        left = {name: count for name, count in foreign.items() if name.startswith("$_DLATCH")}
        if left:
            listed = ", ".join(f"{name} ({count})" for name, count in sorted(left.items()))
            reason = "" if latches else ", the library has no latch cell"
            problems.append(f"design latches not mapped: {listed}{reason}")
        if not counts:
            problems.append("the mapped design has no cell")
        if write is not None and not problems:
            Path(write).parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(folder / "design.v", write)
        return problems, counts, notes, route
    finally:
        shutil.rmtree(folder, ignore_errors=True)


USAGE = "usage: python3 synth/check_mapped.py [--design FILE.v] [--write FILE.v] LIB [LIB ...]"


def main(arguments):
    arguments = list(arguments)
    options = {"--design": DESIGN, "--write": None}
    while arguments and arguments[0] in options:
        if len(arguments) < 2 or arguments[1].startswith("-"):
            print(f"{arguments[0]} needs a file\n{USAGE}", file=sys.stderr)
            return 2
        options[arguments[0]] = Path(arguments[1])
        arguments = arguments[2:]
    if not arguments or arguments[0].startswith("-"):
        print(USAGE, file=sys.stderr)
        return 2
    if options["--write"] is not None and len(arguments) != 1:
        print(f"--write keeps the netlist of one library, and {len(arguments)} were given\n{USAGE}", file=sys.stderr)
        return 2
    tools = {name: shutil.which(name) for name in ("yosys", "yosys-abc")}
    missing = [name for name, path in tools.items() if path is None]
    if missing:
        print(f"FAIL: {', '.join(missing)} not found on PATH", file=sys.stderr)
        return 1

    failed = 0
    for liberty in arguments:
        problems, counts, notes, route = check(liberty, tools["yosys"], tools["yosys-abc"], options["--design"],
                                               options["--write"])
        cells = {name: count for name, count in counts.items() if not name.startswith("$")}
        print(f"{liberty}: FAIL" if problems else f"{liberty}: mapped, {sum(cells.values())} cells")
        for line in route:
            print(f"  {line}")
        for name, count in sorted(cells.items()):
            print(f"  {count:5d}  {name}")
        for note in notes:
            print(f"  ABC read_lib: {note}")
        for problem in problems:
            print(f"  {problem}")
        if options["--write"] is not None and not problems:
            print(f"wrote {options['--write']}")
        failed += bool(problems)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
