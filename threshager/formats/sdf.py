"""SDF 3.0 of per-instance delays and timing checks."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

EDGES = ("posedge", "negedge")
CHECKS = ("SETUP", "HOLD", "WIDTH")
TIMESCALES_NS = {"1ns": 1.0, "1ps": 1e-3, "10ps": 1e-2, "100ps": 1e-1, "1us": 1e3}
HEADER = ("SDFVERSION", "DESIGN", "DATE", "VENDOR", "PROGRAM", "VERSION", "DIVIDER",
          "VOLTAGE", "PROCESS", "TEMPERATURE", "TIMESCALE")

_PLAIN = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class SdfError(ValueError):
    pass


@dataclass
class IoPath:
    instance: str
    cell: str
    from_pin: str
    to_pin: str
    rise: float
    fall: float
    edge: str = ""


@dataclass
class Check:
    instance: str
    cell: str
    kind: str
    pin: str
    pin_edge: str
    related: str
    related_edge: str
    value: float


def _value(number: float, what: str) -> str:
    if not math.isfinite(number):
        raise SdfError(f"{what} is {number}")
    text = f"{number:.6f}"
    if text == "-0.000000":
        text = "0.000000"
    return f"({text}:{text}:{text})"


# an instance name with other characters, as an escaped Verilog name has them, each escaped by a backslash
_ESCAPED = re.compile(r"(?:[A-Za-z_]|\\[!-~])(?:[A-Za-z0-9_]|\\[!-~])*")


def _instance(name: str) -> str:
    if _PLAIN.fullmatch(name):
        return name
    if not name or any(not "!" <= character <= "~" for character in name):
        raise SdfError(f"instance {name!r} cannot be written in SDF, even escaped")
    escaped = re.sub(r"([^A-Za-z0-9_])", r"\\\1", name)
    # a name may not begin with a digit unless the digit is escaped
    return "\\" + escaped if name[0].isdigit() else escaped


def _plain(name: str, what: str) -> str:
    if not _PLAIN.fullmatch(name):
        raise SdfError(f"{what} {name!r} is not a plain identifier")
    return name


def _port(pin: str, edge: str, what: str) -> str:
    _plain(pin, what)
    if edge == "":
        return pin
    if edge not in EDGES:
        raise SdfError(f"{what} {pin} has edge {edge!r}, expected posedge, negedge or none")
    return f"({edge} {pin})"


def _quoted(text: str, what: str) -> str:
    if '"' in text or "\n" in text or "\\" in text:
        raise SdfError(f"{what} {text!r} cannot be written as an SDF string")
    return f'"{text}"'


def write(design_name: str, paths: list[IoPath], checks: list[Check], program: str) -> str:
    cells: dict[str, str] = {}
    delays: dict[str, list[str]] = {}
    timing: dict[str, list[str]] = {}
    seen: set[tuple] = set()

    def place(instance: str, cell: str) -> None:
        _instance(instance)
        _plain(cell, f"cell of instance {instance}")
        if cells.setdefault(instance, cell) != cell:
            raise SdfError(f"instance {instance} is given as both {cells[instance]} and {cell}")
        delays.setdefault(instance, [])
        timing.setdefault(instance, [])

    for path in paths:
        place(path.instance, path.cell)
        key = ("IOPATH", path.instance, path.edge, path.from_pin, path.to_pin)
        if key in seen:
            raise SdfError(f"path {path.from_pin} to {path.to_pin} of instance {path.instance} is given twice")
        seen.add(key)
        what = f"path {path.from_pin} to {path.to_pin} of instance {path.instance}"
        source = _port(path.from_pin, path.edge, f"input of {what}")
        target = _plain(path.to_pin, f"output of {what}")
        delays[path.instance].append(
            f"(IOPATH {source} {target} {_value(path.rise, f'rise delay of {what}')} "
            f"{_value(path.fall, f'fall delay of {what}')})")

    for check in checks:
        place(check.instance, check.cell)
        key = (check.kind, check.instance, check.pin, check.pin_edge, check.related, check.related_edge)
        what = f"{check.kind} of pin {check.pin} of instance {check.instance}"
        if check.kind not in CHECKS:
            raise SdfError(f"{what}: kind must be SETUP, HOLD or WIDTH")
        if key in seen:
            raise SdfError(f"{what} is given twice")
        seen.add(key)
        ports = [_port(check.pin, check.pin_edge, what)]
        if check.kind == "WIDTH":
            if check.related or check.related_edge:
                raise SdfError(f"{what} has a related pin, which a WIDTH check does not take")
        else:
            ports.append(_port(check.related, check.related_edge, f"related pin of {what}"))
        timing[check.instance].append(f"({check.kind} {' '.join(ports)} {_value(check.value, what)})")

    lines = [
        "(DELAYFILE",
        '  (SDFVERSION "3.0")',
        f"  (DESIGN {_quoted(design_name, 'design name')})",
        '  (VENDOR "thresh-ager")',
        f"  (PROGRAM {_quoted(program, 'program')})",
        '  (VERSION "1")',
        "  (DIVIDER /)",
        "  (TIMESCALE 1ns)",
    ]
    for instance, cell in cells.items():
        lines += ["  (CELL", f'    (CELLTYPE "{cell}")', f"    (INSTANCE {_instance(instance)})"]
        if delays[instance]:
            lines += ["    (DELAY", "      (ABSOLUTE"]
            lines += [f"        {entry}" for entry in delays[instance]]
            lines += ["      )", "    )"]
        if timing[instance]:
            lines.append("    (TIMINGCHECK")
            lines += [f"      {entry}" for entry in timing[instance]]
            lines.append("    )")
        lines.append("  )")
    lines.append(")")
    return "\n".join(lines) + "\n"


def read(path: Path) -> tuple[list[IoPath], list[Check]]:
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SdfError(f"cannot read SDF {path}: {error.strerror}") from error
    return parse(text, str(path))


@dataclass
class _List:
    items: list
    line: int

    @property
    def head(self) -> str:
        return self.items[0].text if self.items and isinstance(self.items[0], _Atom) else ""


@dataclass
class _Atom:
    text: str
    line: int


_TOKEN = re.compile(
    r'(?P<space>\s+)|(?P<comment>//[^\n]*|/\*.*?\*/)|(?P<open_comment>/\*)'
    r'|(?P<open>\()|(?P<close>\))|(?P<string>"[^"\n]*")|(?P<atom>[^\s()"]+)',
    re.DOTALL,
)


def _tree(text: str, where: str) -> _List:
    stack: list[_List] = []
    top: list = []
    position = 0
    line = 1
    while position < len(text):
        match = _TOKEN.match(text, position)
        if match is None:
            raise SdfError(f"{where} line {line}: garbled text {text[position:].split(None, 1)[0]!r}")
        kind = match.lastgroup
        if kind == "open_comment":
            raise SdfError(f"{where} line {line}: comment is never closed")
        if kind == "open":
            stack.append(_List([], line))
        elif kind == "close":
            if not stack:
                raise SdfError(f"{where} line {line}: unbalanced parentheses, ')' closes nothing")
            done = stack.pop()
            (stack[-1].items if stack else top).append(done)
        elif kind in ("string", "atom"):
            if not stack:
                raise SdfError(f"{where} line {line}: {match.group()!r} outside the DELAYFILE")
            stack[-1].items.append(_Atom(match.group(), line))
        line += match.group().count("\n")
        position = match.end()
    if stack:
        raise SdfError(f"{where} line {stack[-1].line}: unbalanced parentheses, '(' is never closed")
    if len(top) != 1 or top[0].head != "DELAYFILE":
        raise SdfError(f"{where}: expected one DELAYFILE")
    return top[0]


class _Reader:
    def __init__(self, where: str) -> None:
        self.where = where
        self.scale_ns = 0.0

    def error(self, line: int, message: str) -> SdfError:
        return SdfError(f"{self.where} line {line}: {message}")

    def atom(self, item, what: str) -> str:
        if not isinstance(item, _Atom) or item.text.startswith('"'):
            raise self.error(item.line, f"expected {what}")
        return item.text

    def plain(self, item, what: str) -> str:
        text = self.atom(item, what)
        if not _PLAIN.fullmatch(text):
            raise self.error(item.line, f"{what} {text!r} is not a plain identifier")
        return text

    def port(self, item, what: str) -> tuple[str, str]:
        if isinstance(item, _Atom):
            return self.plain(item, what), ""
        if item.head == "COND":
            raise self.error(item.line, "COND is not supported")
        if item.head not in EDGES or len(item.items) != 2:
            raise self.error(item.line, f"expected {what}, plain or with posedge or negedge")
        return self.plain(item.items[1], what), item.head

    def value(self, item, what: str) -> float:
        if not isinstance(item, _List):
            raise self.error(item.line, f"expected a value in parentheses for {what}")
        if not item.items:
            raise self.error(item.line, f"{what} is empty")
        if len(item.items) != 1 or not isinstance(item.items[0], _Atom):
            raise self.error(item.line, f"{what} must be one value or a min:typ:max triple")
        text = item.items[0].text
        parts = text.split(":")
        if len(parts) not in (1, 3):
            raise self.error(item.line, f"{what} {text!r} is neither one value nor a min:typ:max triple")
        for part in parts:
            if part:
                self.number(item.line, part, what)
        typical = parts[0] if len(parts) == 1 else parts[1]
        if not typical:
            raise self.error(item.line, f"{what} {text!r} has no typical value")
        return self.number(item.line, typical, what) * self.scale_ns

    def number(self, line: int, text: str, what: str) -> float:
        try:
            number = float(text)
        except ValueError:
            raise self.error(line, f"{what} {text!r} is not a number") from None
        if not math.isfinite(number):
            raise self.error(line, f"{what} {text!r} is not finite")
        return number


def parse(text: str, where: str) -> tuple[list[IoPath], list[Check]]:
    reader = _Reader(where)
    top = _tree(text, where)
    paths: list[IoPath] = []
    checks: list[Check] = []

    # header
    seen: set[str] = set()
    cells: list[_List] = []
    for item in top.items[1:]:
        if not isinstance(item, _List):
            raise reader.error(item.line, f"unexpected {item.text!r} in the DELAYFILE")
        if item.head == "CELL":
            cells.append(item)
            continue
        if cells:
            raise reader.error(item.line, f"{item.head or 'list'} after the first CELL")
        if item.head not in HEADER:
            raise reader.error(item.line, f"unknown construct {item.head or '()'!r} in the header")
        if item.head in seen:
            raise reader.error(item.line, f"{item.head} is given twice")
        seen.add(item.head)
        if item.head == "TIMESCALE":
            scale = "".join(reader.atom(part, "a time scale") for part in item.items[1:])
            if scale not in TIMESCALES_NS:
                raise reader.error(item.line, f"TIMESCALE {scale!r} is not one of {', '.join(TIMESCALES_NS)}")
            reader.scale_ns = TIMESCALES_NS[scale]
    if "TIMESCALE" not in seen:
        raise SdfError(f"{where}: the header has no TIMESCALE")

    for cell_list in cells:
        cell = ""
        instance = ""
        for item in cell_list.items[1:]:
            if not isinstance(item, _List):
                raise reader.error(item.line, f"unexpected {item.text!r} in a CELL")
            if item.head == "CELLTYPE":
                if len(item.items) != 2 or not isinstance(item.items[1], _Atom):
                    raise reader.error(item.line, "CELLTYPE must hold one quoted name")
                cell = item.items[1].text.strip('"')
                if not _PLAIN.fullmatch(cell):
                    raise reader.error(item.line, f"cell {cell!r} is not a plain identifier")
            elif item.head == "INSTANCE":
                if len(item.items) != 2:
                    raise reader.error(item.line, "INSTANCE must hold one plain name")
                text = reader.atom(item.items[1], "instance")
                if not _ESCAPED.fullmatch(text):
                    raise reader.error(item.line, f"instance {text!r} is not an identifier")
                instance = re.sub(r"\\(.)", r"\1", text)
            elif not cell or not instance:
                raise reader.error(item.line, "CELL must begin with CELLTYPE and INSTANCE")
            elif item.head == "DELAY":
                for block in item.items[1:]:
                    if not isinstance(block, _List) or block.head != "ABSOLUTE":
                        raise reader.error(block.line, f"unknown construct {_name(block)} in DELAY, only ABSOLUTE is supported")
                    for entry in block.items[1:]:
                        paths.append(_path(reader, entry, instance, cell))
            elif item.head == "TIMINGCHECK":
                for entry in item.items[1:]:
                    checks.append(_check(reader, entry, instance, cell))
            else:
                raise reader.error(item.line, f"unknown construct {_name(item)} in a CELL")
        if not cell or not instance:
            raise reader.error(cell_list.line, "CELL has no CELLTYPE or INSTANCE")
    return paths, checks


def _name(item) -> str:
    if isinstance(item, _Atom):
        return repr(item.text)
    return item.head or "()"


def _path(reader: _Reader, entry, instance: str, cell: str) -> IoPath:
    if not isinstance(entry, _List) or entry.head != "IOPATH":
        raise reader.error(entry.line, f"unknown construct {_name(entry)} in ABSOLUTE, only IOPATH is supported")
    if len(entry.items) not in (4, 5):
        raise reader.error(entry.line, "IOPATH must hold two ports and one or two delays")
    source, edge = reader.port(entry.items[1], "IOPATH input")
    target = reader.plain(entry.items[2], "IOPATH output")
    what = f"IOPATH {source} {target} of {instance}"
    rise = reader.value(entry.items[3], what)
    fall = reader.value(entry.items[4], what) if len(entry.items) == 5 else rise
    return IoPath(instance, cell, source, target, rise, fall, edge)


def _check(reader: _Reader, entry, instance: str, cell: str) -> Check:
    if not isinstance(entry, _List) or entry.head not in CHECKS:
        raise reader.error(entry.line, f"unknown construct {_name(entry)} in TIMINGCHECK, "
                                       "only SETUP, HOLD and WIDTH are supported")
    size = 3 if entry.head == "WIDTH" else 4
    if len(entry.items) != size:
        raise reader.error(entry.line, f"{entry.head} must hold {size - 2} ports and one value")
    pin, pin_edge = reader.port(entry.items[1], f"{entry.head} pin")
    related, related_edge = "", ""
    if entry.head != "WIDTH":
        related, related_edge = reader.port(entry.items[2], f"{entry.head} related pin")
    value = reader.value(entry.items[-1], f"{entry.head} {pin} of {instance}")
    return Check(instance, cell, entry.head, pin, pin_edge, related, related_edge, value)
