"""Map synth/design.v onto each Liberty file and fail on any cell that is not in it."""

import itertools
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent / "map.tcl"

# Yosys internal gates and what each computes
GATES = {
    "$_NOT_": (1, lambda a: not a),
    "$_BUF_": (1, lambda a: a),
    "$_AND_": (2, lambda a, b: a and b),
    "$_NAND_": (2, lambda a, b: not (a and b)),
    "$_OR_": (2, lambda a, b: a or b),
    "$_NOR_": (2, lambda a, b: not (a or b)),
    "$_XOR_": (2, lambda a, b: a != b),
    "$_XNOR_": (2, lambda a, b: a == b),
    "$_ANDNOT_": (2, lambda a, b: a and not b),
    "$_ORNOT_": (2, lambda a, b: a or not b),
}

# abc -liberty refuses a library with fewer classes than this
LIBERTY_CLASSES = 3

SEQUENTIAL_GROUPS = {"ff", "latch", "ff_bank", "latch_bank", "statetable"}


class LibertyError(Exception):
    pass


# Liberty groups

@dataclass
class Group:
    kind: str
    names: list
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


LIBERTY_TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+')


def unquote(token):
    return token[1:-1] if len(token) >= 2 and token[0] == token[-1] == '"' else token


def parse_body(tokens, position, group):
    while position < len(tokens):
        token = tokens[position]
        if token == "}":
            return position + 1
        if token in "{}();:,":
            raise LibertyError(f'unexpected "{token}" in {group.kind} group')
        following = tokens[position + 1] if position + 1 < len(tokens) else ""

        if following == ":":
            end = position + 2
            while end < len(tokens) and tokens[end] not in ";{}":
                end += 1
            if end >= len(tokens) or tokens[end] != ";":
                raise LibertyError(f'attribute {token} in {group.kind} group has no closing ";"')
            group.attributes[token] = " ".join(unquote(value) for value in tokens[position + 2:end])
            position = end + 1

        elif following == "(":
            try:
                close = tokens.index(")", position + 2)
            except ValueError:
                raise LibertyError(f'{token} in {group.kind} group has no closing ")"') from None
            names = [unquote(name) for name in tokens[position + 2:close] if name != ","]
            position = close + 1
            if position < len(tokens) and tokens[position] == "{":
                child = Group(token, names)
                position = parse_body(tokens, position + 1, child)
                group.groups.append(child)
            elif position < len(tokens) and tokens[position] == ";":
                position += 1

        else:
            raise LibertyError(f'"{token}" in {group.kind} group is neither an attribute nor a group')

    if group.kind != "file":
        raise LibertyError(f"{group.kind} group is not closed")
    return position


def read_liberty(path):
    text = re.sub(r"/\*.*?\*/", " ", path.read_text(errors="replace"), flags=re.S)
    text = re.sub(r"\\\r?\n", " ", text)
    top = Group("file", [])
    parse_body(LIBERTY_TOKEN.findall(text), 0, top)
    libraries = top.children("library")
    if not libraries:
        raise LibertyError("no library group")
    return libraries[0]


# output functions

FUNCTION_TOKEN = re.compile(r"\s*(?:([A-Za-z_][\w\[\].]*)|(\S))")


class Function:
    def __init__(self, text):
        self.text = text
        self.tokens = []
        for match in FUNCTION_TOKEN.finditer(text.rstrip()):
            name, symbol = match.groups()
            self.tokens.append((name or symbol, match.start(1 if name else 2)))
        self.position = 0
        self.tree = self.either()
        if self.position < len(self.tokens):
            self.fail()
        self.names = sorted(self.collect(self.tree))

    def peek(self):
        return self.tokens[self.position][0] if self.position < len(self.tokens) else None

    def fail(self):
        if self.position >= len(self.tokens):
            raise LibertyError(f'function "{self.text}" ends too early')
        token, column = self.tokens[self.position]
        raise LibertyError(f'function "{self.text}" has an unexpected "{token}" at character {column + 1}')

    def either(self):
        tree = self.both()
        while self.peek() in ("|", "+"):
            self.position += 1
            tree = ("or", tree, self.both())
        return tree

    def both(self):
        tree = self.parity()
        while True:
            token = self.peek()
            if token in ("&", "*"):
                self.position += 1
            elif token is None or token in ("|", "+", ")", "^", "'"):
                return tree
            tree = ("and", tree, self.parity())

    def parity(self):
        tree = self.unary()
        while self.peek() == "^":
            self.position += 1
            tree = ("xor", tree, self.unary())
        return tree

    def unary(self):
        token = self.peek()
        if token == "!":
            self.position += 1
            return ("not", self.unary())
        if token == "(":
            self.position += 1
            tree = self.either()
            if self.peek() != ")":
                self.fail()
            self.position += 1
        elif token in ("0", "1"):
            self.position += 1
            tree = ("constant", token == "1")
        elif token is not None and (token[0].isalpha() or token[0] == "_"):
            self.position += 1
            tree = ("pin", token)
        else:
            self.fail()
        while self.peek() == "'":
            self.position += 1
            tree = ("not", tree)
        return tree

    def collect(self, tree):
        if tree[0] == "pin":
            return {tree[1]}
        if tree[0] == "constant":
            return set()
        return set().union(*(self.collect(branch) for branch in tree[1:]))

    def evaluate(self, values, tree=None):
        tree = self.tree if tree is None else tree
        kind = tree[0]
        if kind == "pin":
            return values[tree[1]]
        if kind == "constant":
            return tree[1]
        if kind == "not":
            return not self.evaluate(values, tree[1])
        left, right = self.evaluate(values, tree[1]), self.evaluate(values, tree[2])
        return {"and": left and right, "or": left or right, "xor": left != right}[kind]


# library cells

@dataclass
class Cell:
    name: str
    area: float
    inputs: list
    outputs: dict
    sequential: bool

    @property
    def combinational(self):
        return not self.sequential and len(self.outputs) == 1

    def table(self, order=None):
        function = next(iter(self.outputs.values()))
        order = order or self.inputs
        return tuple(function.evaluate(dict(zip(order, values)))
                     for values in itertools.product([False, True], repeat=len(order)))


def read_cells(liberty):
    cells = []
    for group in read_liberty(liberty).children("cell"):
        name = group.names[0] if group.names else "?"
        inputs, outputs = [], {}
        for pin in group.children("pin"):
            direction = pin.attributes.get("direction")
            for pin_name in pin.names:
                if direction == "input":
                    inputs.append(pin_name)
                elif direction == "output" and "function" in pin.attributes:
                    outputs[pin_name] = pin.attributes["function"]

        sequential = any(child.kind in SEQUENTIAL_GROUPS for child in group.groups)
        for pin_name, text in outputs.items():
            try:
                function = Function(text)
            except LibertyError as error:
                raise LibertyError(f"cell {name} pin {pin_name}: {error}") from None
            outside = [variable for variable in function.names if variable not in inputs]
            if outside and not sequential:
                raise LibertyError(f'cell {name} pin {pin_name}: function "{text}" uses '
                                   f"{', '.join(outside)}, which is not an input pin")
            outputs[pin_name] = function

        try:
            area = float(group.attributes.get("area", "0"))
        except ValueError:
            raise LibertyError(f'cell {name}: area "{group.attributes["area"]}" is not a number') from None
        cells.append(Cell(name, area, inputs, outputs, sequential))
    return cells


def function_classes(cells):
    return {(len(cell.inputs), cell.table()) for cell in cells if cell.combinational}


def gate_cells(cells):
    """Smallest library cell for each gate type, with its pins in gate order."""
    chosen = {}
    for cell in sorted(cells, key=lambda cell: (cell.area, cell.name)):
        if not cell.combinational:
            continue
        for gate, (arity, truth) in GATES.items():
            if gate in chosen or arity != len(cell.inputs):
                continue
            reference = tuple(truth(*values) for values in itertools.product([False, True], repeat=arity))
            for order in itertools.permutations(cell.inputs):
                if cell.table(list(order)) == reference:
                    chosen[gate] = (cell, order)
                    break
    return chosen


def verilog_name(name):
    return name if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", name) else f"\\{name} "


def techmap_text(chosen):
    lines = []
    for gate, (cell, order) in chosen.items():
        ports = ["A", "B"][:len(order)]
        output = next(iter(cell.outputs))
        connections = [f".{verilog_name(pin)}({port})" for pin, port in zip(order, ports)]
        connections.append(f".{verilog_name(output)}(Y)")
        lines += [f"module \\{gate} ({', '.join(ports)}, Y);",
                  f"    input {', '.join(ports)};",
                  "    output Y;",
                  f"    {verilog_name(cell.name)} _TECHMAP_REPLACE_ ({', '.join(connections)});",
                  "endmodule",
                  ""]
    return "\n".join(lines)


# netlists and tools

def design_cells(netlist_json):
    modules = json.loads(netlist_json.read_text())["modules"]
    counts = Counter()
    for module in modules.values():
        if "blackbox" in module.get("attributes", {}):
            continue
        counts.update(cell["type"] for cell in module["cells"].values())
    return counts


def abc_notes(liberty, folder, abc):
    environment = dict(os.environ, TMPDIR=str(folder))
    run = subprocess.run([abc, "-c", f'read_lib -w "{liberty}"'], env=environment,
                         capture_output=True, text=True)
    lines = (run.stdout + run.stderr).splitlines()
    return [line.split("Time =")[0].strip() for line in lines
            if "skipped" in line or "cannot be used" in line]


def run_yosys(liberty, folder, yosys, extra):
    netlist = folder / "design.v"
    environment = dict(os.environ, THRESHAGER_LIB=str(liberty), THRESHAGER_NETLIST=str(netlist), **extra)

    # Own short TMPDIR per run. ABC hangs when TERM is unset or dumb and TMPDIR
    # is long, and Yosys caches the converted library under TMPDIR keyed by path
    # and whole-second mtime, so a library rewritten within a second is mapped stale.
    environment["TMPDIR"] = str(folder)

    log = folder / "yosys.log"
    run = subprocess.run([yosys, "-q", "-l", str(log), "-c", str(SCRIPT)], env=environment,
                         capture_output=True, text=True)
    text = log.read_text(errors="replace") if log.exists() else ""
    return run, text + run.stdout + run.stderr


def plural(count, noun):
    return f"{count} {noun}" if count == 1 else f"{count} {noun}es"


def choose_route(cells, folder):
    """Yosys settings and a description of the mapping path."""
    classes = len(function_classes(cells))
    if classes >= LIBERTY_CLASSES:
        return {}, [f"mapping: abc -liberty ({plural(classes, 'function class')})"]

    # abc -liberty would refuse the library, so abc maps onto plain gates and
    # techmap swaps each gate for the library cell with the same function
    chosen = gate_cells(cells)
    two_input = [gate for gate in chosen if GATES[gate][0] == 2]
    techmap = folder / "gates.v"
    techmap.write_text(techmap_text(chosen))
    gates = ",".join(gate.strip("$_") for gate in two_input)
    if gates:
        description = f"mapping: abc -g {gates}, then techmap ({plural(classes, 'function class')})"
    else:
        description = f"mapping: techmap only, no two-input cell for abc -g ({plural(classes, 'function class')})"
    lines = [description]
    for gate, (cell, order) in chosen.items():
        lines.append(f"techmap: {gate} = {cell.name} ({', '.join(order)})")
    return {"THRESHAGER_TECHMAP": str(techmap), "THRESHAGER_GATES": gates}, lines


def check(liberty, yosys, abc):
    liberty = Path(liberty).resolve()
    if not liberty.is_file():
        return [f"no Liberty file at {liberty}"], Counter(), [], []
    try:
        library = read_cells(liberty)
    except LibertyError as error:
        return [f"cannot read {liberty.name}: {error}"], Counter(), [], []
    cells = {cell.name for cell in library}
    if not cells:
        return [f"no cell in {liberty}"], Counter(), [], []

    problems = []
    folder = Path(tempfile.mkdtemp(prefix="synth", dir="/tmp"))
    try:
        notes = abc_notes(liberty, folder, abc)
        extra, route = choose_route(library, folder)
        run, output = run_yosys(liberty, folder, yosys, extra)
        if run.returncode != 0:
            problems.append(f"Yosys exited with {run.returncode}")

        # errors and warnings
        seen = set()
        for line in output.splitlines():
            line = line.strip()
            flagged = (line.startswith(("ERROR", "Warning:", "ABC: Error"))
                       or "cannot be used" in line or "library is not available" in line)
            if flagged and line not in seen:
                seen.add(line)
                problems.append(line)

        # cells left outside the library
        mapped = folder / "design.json"
        generic = folder / "design.premap.json"
        netlist = mapped if run.returncode == 0 else generic
        if not netlist.is_file():
            problems.append(f"Yosys wrote no netlist ({netlist.name})")
            return problems, Counter(), notes, route
        counts = design_cells(netlist)
        foreign = {name: count for name, count in counts.items() if name not in cells}
        if foreign:
            listed = ", ".join(f"{name} ({count})" for name, count in sorted(foreign.items()))
            problems.append(f"cells not in the library: {listed}")
        if not counts:
            problems.append("the mapped design has no cell")
        return problems, counts, notes, route
    finally:
        shutil.rmtree(folder, ignore_errors=True)


def main(arguments):
    if not arguments or arguments[0].startswith("-"):
        print("usage: python3 synth/check_mapped.py LIB [LIB ...]", file=sys.stderr)
        return 2

    tools = {name: shutil.which(name) for name in ("yosys", "yosys-abc")}
    missing = [name for name, path in tools.items() if path is None]
    if missing:
        print(f"FAIL: {', '.join(missing)} not found on PATH", file=sys.stderr)
        return 1

    failed = 0
    for liberty in arguments:
        problems, counts, notes, route = check(liberty, tools["yosys"], tools["yosys-abc"])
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
        failed += bool(problems)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
