"""SPEF of lumped wire capacitance, written for OpenSTA and read back for the delay calculator."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from .verilog import Design, TIE_HIGH, TIE_LOW

LARGEST_RESISTANCE_OHM = 1e-3

# share of the total by which the *CAP entries may differ from it, and the floor of that margin
TOTAL_TOLERANCE = 1e-3
TOTAL_FLOOR_PF = 1e-9

CAPACITANCE_UNITS_PF = {"PF": 1.0, "FF": 1e-3}
RESISTANCE_UNITS_OHM = {"OHM": 1.0, "KOHM": 1e3}
TIME_UNITS = {"NS", "PS", "US", "MS"}
INDUCTANCE_UNITS = {"HENRY", "MH", "UH"}

HEADER = ("*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW",
          "*DIVIDER", "*DELIMITER", "*BUS_DELIMITER", "*T_UNIT", "*C_UNIT", "*R_UNIT", "*L_UNIT")


class SpefError(ValueError):
    pass


def _escape(name: str) -> str:
    return re.sub(r"([^A-Za-z0-9_])", r"\\\1", name)


def _unescape(name: str) -> str:
    return re.sub(r"\\(.)", r"\1", name)


def _value(number: float) -> str:
    return f"{number:.9g}"


@dataclass
class _Net:
    drivers: list[tuple[str, str]] = field(default_factory=list)
    loads: list[tuple[str, str]] = field(default_factory=list)
    connections: list[str] = field(default_factory=list)


def write(design: Design, directions: dict[str, dict[str, str]], wires_pf: dict[str, float], program: str) -> str:
    for what, text in (("design name", design.name), ("program", program)):
        if '"' in text or "\n" in text:
            raise SpefError(f"{what} {text!r} cannot be written as a SPEF string")
    unknown = sorted(set(wires_pf) - set(design.nets))
    if unknown:
        raise SpefError(f"wire capacitance given for {', '.join(unknown)}, which design {design.name} does not have")

    # a bit of a bus keeps its brackets as the bus delimiter; every other character that is not a letter, digit or
    # underscore is escaped, brackets of an escaped Verilog name among them
    bits = {bit: (bus, index) for bus, names in design.buses.items() for bit in names
            for index in [int(bit[len(bus) + 1:-1])]}

    def _name(net: str) -> str:
        if net in bits:
            return f"{_escape(bits[net][0])}[{bits[net][1]}]"
        return _escape(net)

    # connections of every net, the driver's node first
    nets = {net: _Net() for net in design.nets}
    for port in design.inputs:
        nets[port].drivers.append((_name(port), f"*P {_name(port)} I"))
    for instance in design.instances:
        if instance.cell not in directions:
            raise SpefError(f"no pin directions for cell {instance.cell} of instance {instance.name}")
        for pin, net in instance.pins.items():
            if net in (TIE_LOW, TIE_HIGH):
                continue
            direction = directions[instance.cell].get(pin)
            if direction not in ("input", "output"):
                raise SpefError(f"pin {pin} of cell {instance.cell} (instance {instance.name}) has no input or output direction")
            node = f"{_escape(instance.name)}:{_escape(pin)}"
            entry = f"*I {node} {'O' if direction == 'output' else 'I'} *D {instance.cell}"
            (nets[net].drivers if direction == "output" else nets[net].loads).append((node, entry))
    # an output tied to a constant has no net and nothing to annotate
    for port in design.outputs:
        if port in nets:
            nets[port].loads.append((_name(port), f"*P {_name(port)} O"))

    lines = [
        '*SPEF "IEEE 1481-1998"',
        f'*DESIGN "{design.name}"',
        '*DATE "none"',
        '*VENDOR "thresh-ager"',
        f'*PROGRAM "{program}"',
        '*VERSION "1"',
        '*DESIGN_FLOW "PIN_CAP NONE"',
        "*DIVIDER /",
        "*DELIMITER :",
        "*BUS_DELIMITER [ ]",
        "*T_UNIT 1 NS",
        "*C_UNIT 1 PF",
        "*R_UNIT 1 OHM",
        "*L_UNIT 1 HENRY",
        "",
        "*PORTS",
    ]
    lines += [f"{_name(port)} I" for port in design.inputs]
    lines += [f"{_name(port)} O" for port in design.outputs]

    for name, net in nets.items():
        if name not in wires_pf:
            raise SpefError(f"no wire capacitance for net {name}")
        wire_pf = wires_pf[name]
        if not math.isfinite(wire_pf) or wire_pf < 0:
            raise SpefError(f"wire capacitance of net {name} is {wire_pf} pF")
        if not net.drivers:
            raise SpefError(f"net {name} has no driver")
        if len(net.drivers) > 1:
            raise SpefError(f"net {name} has two drivers, {net.drivers[0][0]} and {net.drivers[1][0]}")

        # OpenSTA 3.1.0 drops a total with no *CAP section, and with the capacitance on the driver's
        # node alone it loses the fanout pins. A negligible resistor to every load keeps them.
        driver = net.drivers[0][0]
        lines += ["", f"*D_NET {_name(name)} {_value(wire_pf)}", "*CONN"]
        lines += [entry for _, entry in net.drivers + net.loads]
        lines += ["*CAP", f"1 {driver} {_value(wire_pf)}"]
        if net.loads:
            lines.append("*RES")
            lines += [f"{index} {driver} {node} {_value(LARGEST_RESISTANCE_OHM)}"
                      for index, (node, _) in enumerate(net.loads, 1)]
        lines.append("*END")
    return "\n".join(lines) + "\n"


def read(path: Path, design: str | None = None) -> dict[str, float]:
    """The wire capacitance of each net; with a design name, a SPEF of another design is refused."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SpefError(f"cannot read SPEF {path}: {error.strerror}") from error
    return parse(text, str(path), design)


_WORD = re.compile(r'"[^"]*"|(?:\\.|[^\s"\\])+')


def _lines(text: str, where: str):
    in_comment = 0
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw
        if in_comment:
            end = line.find("*/")
            if end < 0:
                continue
            line = line[end + 2:]
            in_comment = 0
        line = re.sub(r"/\*.*?\*/", " ", line)
        if "/*" in line:
            line = line[:line.index("/*")]
            in_comment = number
        line = re.sub(r"(^|\s)//.*", "", line)
        words = _WORD.findall(line)
        if re.sub(r"\s", "", "".join(words)) != re.sub(r"\s", "", line):
            raise SpefError(f"{where} line {number}: garbled line {raw.strip()!r}")
        if words:
            yield number, words
    if in_comment:
        raise SpefError(f"{where} line {in_comment}: comment is never closed")


class _Reader:
    def __init__(self, where: str) -> None:
        self.where = where
        self.header: dict[str, list[str]] = {}
        self.names: dict[str, str] = {}
        self.delimiter = ":"

    def error(self, line: int, message: str) -> SpefError:
        return SpefError(f"{self.where} line {line}: {message}")

    def number(self, line: int, word: str, what: str) -> float:
        try:
            value = float(word)
        except ValueError:
            raise self.error(line, f"{what} {word!r} is not a number") from None
        if not math.isfinite(value) or value < 0:
            raise self.error(line, f"{what} {word} is not a finite value of zero or more")
        return value

    def name(self, line: int, word: str) -> str:
        if word.startswith("*"):
            if word not in self.names:
                raise self.error(line, f"name map entry {word} is used but not defined")
            return self.names[word]
        return _unescape(word)

    def node(self, line: int, word: str) -> str:
        parts = re.split(rf"(?<!\\){re.escape(self.delimiter)}", word, maxsplit=1)
        return self.delimiter.join([self.name(line, parts[0])] + parts[1:])

    def unit(self, line: int, field_name: str, units) -> float:
        words = self.header[field_name]
        if len(words) != 2 or words[1] not in units:
            raise self.error(line, f"unknown unit {field_name} {' '.join(words)}, expected one of {', '.join(units)}")
        scale = self.number(line, words[0], field_name)
        if scale == 0:
            raise self.error(line, f"{field_name} is zero")
        return scale


def parse(text: str, where: str, design: str | None = None) -> dict[str, float]:
    reader = _Reader(where)
    lines = list(_lines(text, where))
    totals: dict[str, float] = {}
    index = 0
    header_lines: dict[str, int] = {}

    # header, name map and ports
    section = ""
    while index < len(lines):
        number, words = lines[index]
        keyword = words[0]
        if keyword in HEADER:
            if keyword in reader.header:
                raise reader.error(number, f"{keyword} is given twice")
            if len(words) < 2:
                raise reader.error(number, f"{keyword} has no value")
            reader.header[keyword] = [word.strip('"') for word in words[1:]]
            header_lines[keyword] = number
            section = ""
        elif keyword in ("*NAME_MAP", "*PORTS", "*POWER_NETS", "*GROUND_NETS"):
            if len(words) != 1 and keyword in ("*NAME_MAP", "*PORTS"):
                raise reader.error(number, f"garbled line {' '.join(words)!r}")
            section = keyword
        elif keyword in ("*D_NET", "*R_NET"):
            break
        elif section == "*NAME_MAP" and len(words) == 2 and re.fullmatch(r"\*\d+", keyword):
            if keyword in reader.names:
                raise reader.error(number, f"name map entry {keyword} is defined twice")
            reader.names[keyword] = _unescape(words[1])
        elif section == "*PORTS" and len(words) >= 2 and words[1] in ("I", "O", "B"):
            reader.name(number, keyword)
        elif section in ("*POWER_NETS", "*GROUND_NETS") and not keyword.startswith("*"):
            pass
        else:
            raise reader.error(number, f"garbled line {' '.join(words)!r}")
        index += 1

    missing = [name for name in HEADER if name not in reader.header]
    if missing:
        raise SpefError(f"{where}: missing header field {', '.join(missing)}")
    if design is not None and reader.header["*DESIGN"] != [design]:
        raise reader.error(header_lines["*DESIGN"], f"the SPEF is of design {' '.join(reader.header['*DESIGN'])}, "
                                                    f"the Verilog's design is {design}")
    last = max(header_lines.values())
    capacitance_pf = reader.unit(header_lines["*C_UNIT"], "*C_UNIT", CAPACITANCE_UNITS_PF) * \
        CAPACITANCE_UNITS_PF[reader.header["*C_UNIT"][1]]
    resistance_ohm = reader.unit(header_lines["*R_UNIT"], "*R_UNIT", RESISTANCE_UNITS_OHM) * \
        RESISTANCE_UNITS_OHM[reader.header["*R_UNIT"][1]]
    reader.unit(header_lines["*T_UNIT"], "*T_UNIT", TIME_UNITS)
    reader.unit(header_lines["*L_UNIT"], "*L_UNIT", INDUCTANCE_UNITS)
    if len(reader.header["*DELIMITER"]) != 1:
        raise reader.error(last, "garbled *DELIMITER")
    reader.delimiter = reader.header["*DELIMITER"][0]

    # nets
    while index < len(lines):
        number, words = lines[index]
        if words[0] == "*R_NET":
            raise reader.error(number, "*R_NET blocks are not supported, only *D_NET with lumped capacitance")
        if words[0] != "*D_NET" or len(words) not in (3, 5) or len(words) == 5 and words[3] != "*V":
            raise reader.error(number, f"expected *D_NET NET TOTAL, found {' '.join(words)!r}")
        net = reader.name(number, words[1])
        if net in totals:
            raise reader.error(number, f"net {net} is given twice")
        total_pf = reader.number(number, words[2], "total capacitance") * capacitance_pf
        start = number
        index += 1

        section = ""
        sections: set[str] = set()
        sum_pf = 0.0
        while True:
            if index >= len(lines):
                raise reader.error(start, f"*D_NET {net} has no *END")
            number, words = lines[index]
            index += 1
            keyword = words[0]
            if keyword == "*END":
                break
            if keyword in ("*CONN", "*CAP", "*RES"):
                if len(words) != 1 or keyword in sections:
                    raise reader.error(number, f"garbled line {' '.join(words)!r}")
                section = keyword
                sections.add(keyword)
            elif section == "*CONN" and keyword in ("*P", "*I") and len(words) >= 3:
                _connection(reader, number, words)
            elif section == "*CAP" and not keyword.startswith("*"):
                if len(words) == 4:
                    raise reader.error(number, f"coupling capacitor between {words[1]} and {words[2]} "
                                               f"on net {net} is not supported")
                if len(words) != 3:
                    raise reader.error(number, f"garbled line {' '.join(words)!r}")
                reader.node(number, words[1])
                sum_pf += reader.number(number, words[2], "capacitance") * capacitance_pf
            elif section == "*RES" and not keyword.startswith("*"):
                if len(words) != 4:
                    raise reader.error(number, f"garbled line {' '.join(words)!r}")
                reader.node(number, words[1])
                reader.node(number, words[2])
                ohm = reader.number(number, words[3], "resistance") * resistance_ohm
                # A margin of 1e-9 of the limit absorbs the rounding of the unit conversion.
                if ohm > LARGEST_RESISTANCE_OHM * (1 + 1e-9):
                    raise reader.error(number, f"net {net} has a resistor of {ohm:g} ohm, so it has real resistance, "
                                               "which the calculator does not model; it times lumped nets only "
                                               f"(at most {LARGEST_RESISTANCE_OHM:g} ohm)")
            elif keyword == "*INDUC":
                raise reader.error(number, f"inductance on net {net} is not supported")
            else:
                raise reader.error(number, f"garbled line {' '.join(words)!r}")

        if "*CAP" not in sections:
            raise reader.error(start, f"*D_NET {net} has a total but no *CAP section, "
                                      "and OpenSTA would drop its capacitance")
        if abs(total_pf - sum_pf) > max(TOTAL_TOLERANCE * total_pf, TOTAL_FLOOR_PF):
            raise reader.error(start, f"*D_NET {net} gives a total of {total_pf:g} pF but its *CAP entries "
                                      f"sum to {sum_pf:g} pF")
        totals[net] = sum_pf
    return totals


def _connection(reader: _Reader, number: int, words: list[str]) -> None:
    if words[2] not in ("I", "O", "B"):
        raise reader.error(number, f"connection direction {words[2]!r} is not I, O or B")
    if words[0] == "*P":
        reader.name(number, words[1])
    else:
        reader.node(number, words[1])
    rest = words[3:]
    counts = {"*C": 2, "*L": 1, "*S": 2, "*D": 1}
    while rest:
        if rest[0] not in counts or len(rest) <= counts[rest[0]]:
            raise reader.error(number, f"garbled line {' '.join(words)!r}")
        rest = rest[counts[rest[0]] + 1:]
