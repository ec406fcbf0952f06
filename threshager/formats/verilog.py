"""Gate-level Verilog of library cells, as Yosys writes it."""

from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

# constant nets a pin may be tied to
TIE_LOW = "1'b0"
TIE_HIGH = "1'b1"


class VerilogError(ValueError):
    pass


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict[str, str]


@dataclass
class Design:
    """One flat module; every net name is canonical, with assign aliases folded into the port's name."""

    name: str
    inputs: list[str]
    outputs: list[str]
    instances: list[Instance]
    nets: list[str] = field(default_factory=list)
    # each bus, vector port or wire, by name, with its bits' net names from the left index to the right
    buses: dict[str, list[str]] = field(default_factory=dict)

    def bit(self, net: str) -> tuple[str, int] | None:
        """The bus and index of a net that is a bit of a bus, else None."""
        for bus, bits in self.buses.items():
            if net in bits:
                return bus, int(net[len(bus) + 1:-1])
        return None

    def instance(self, name: str) -> Instance:
        for instance in self.instances:
            if instance.name == name:
                return instance
        raise VerilogError(f"design {self.name} has no instance {name}")


CONSTANTS = {"1'b0": TIE_LOW, "1'h0": TIE_LOW, "1'b1": TIE_HIGH, "1'h1": TIE_HIGH}

DECLARATIONS = ("input", "output", "wire")

KEYWORDS = {
    "always", "and", "assign", "begin", "buf", "case", "defparam", "else", "end", "endcase",
    "endfunction", "endgenerate", "endmodule", "endspecify", "endtask", "for", "function",
    "generate", "genvar", "if", "initial", "inout", "input", "integer", "localparam", "module",
    "nand", "nor", "not", "or", "output", "parameter", "real", "reg", "specify", "supply0",
    "supply1", "task", "tri", "wand", "wire", "wor", "xnor", "xor",
}

_TOKEN = re.compile(
    r"(?P<space>\s+)"
    r"|(?P<line_comment>//[^\n]*)"
    r"|(?P<block_comment>/\*.*?\*/)"
    r"|(?P<open_comment>/\*)"
    r"|\\(?P<escaped>\S+)"
    r"|(?P<constant>\d+\s*'[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ_?]+)"
    r"|(?P<word>[A-Za-z_][A-Za-z0-9_$]*)"
    r"|(?P<number>\d+)"
    r"|(?P<punct>[()\[\]{},;.=:#])",
    re.DOTALL,
)


@dataclass
class _Token:
    kind: str
    text: str
    line: int

    def show(self) -> str:
        return "the end of the file" if self.kind == "end" else repr(self.text)


def _tokens(text: str, where: str):
    position = 0
    line = 1
    while position < len(text):
        match = _TOKEN.match(text, position)
        if match is None:
            garbled = text[position:].split(None, 1)[0]
            raise VerilogError(f"{where} line {line}: garbled token {garbled!r}")
        kind = match.lastgroup
        if kind == "open_comment":
            raise VerilogError(f"{where} line {line}: comment is never closed")
        if kind == "escaped":
            yield _Token("name", match.group("escaped"), line)
        elif kind == "word":
            word = match.group()
            yield _Token("keyword" if word in KEYWORDS else "name", word, line)
        elif kind not in ("space", "line_comment", "block_comment"):
            yield _Token(kind, re.sub(r"\s", "", match.group()), line)
        line += match.group().count("\n")
        position = match.end()
    yield _Token("end", "", line)


@dataclass
class _Assign:
    target: str
    source: str
    line: int


class _Parser:
    def __init__(self, text: str, where: str) -> None:
        self.where = where
        # Tokens are read as the parser asks for them, so a statement outside the subset is
        # named as such before its unusual characters are taken for garbage.
        self.source = _tokens(text, where)
        self.tokens: list[_Token] = []
        self.index = 0
        self.statement_line = 1

    def error(self, line: int, message: str) -> VerilogError:
        return VerilogError(f"{self.where} line {line}: {message}")

    def peek(self) -> _Token:
        while len(self.tokens) <= self.index:
            self.tokens.append(next(self.source))
        return self.tokens[self.index]

    def take(self) -> _Token:
        token = self.peek()
        if token.kind != "end":
            self.index += 1
        return token

    def unterminated(self, token: _Token) -> bool:
        return token.kind == "end" or token.kind in ("name", "keyword") and token.line > self.statement_line

    def expect(self, text: str, purpose: str) -> _Token:
        token = self.peek()
        if token.text == text and token.kind in ("punct", "keyword"):
            return self.take()
        message = f"expected {text!r} {purpose}, found {token.show()}"
        if self.unterminated(token):
            message = f"unterminated statement begun on line {self.statement_line}, {message}"
        raise self.error(token.line, message)

    def name(self, purpose: str) -> _Token:
        token = self.peek()
        if token.kind == "name":
            return self.take()
        message = f"expected {purpose}, found {token.show()}"
        if self.unterminated(token):
            message = f"unterminated statement begun on line {self.statement_line}, {message}"
        raise self.error(token.line, message)

    def number(self, purpose: str) -> int:
        token = self.peek()
        if token.kind != "number":
            raise self.error(token.line, f"expected a number {purpose}, found {token.show()}")
        self.take()
        return int(token.text)

    def range(self, purpose: str) -> tuple[int, int]:
        """[left:right] of a declaration."""
        self.expect("[", purpose)
        left = self.number(f"for the left index {purpose}")
        self.expect(":", f"in the range {purpose}")
        right = self.number(f"for the right index {purpose}")
        self.expect("]", f"to close the range {purpose}")
        return left, right


def _indices(left: int, right: int) -> list[int]:
    step = -1 if left > right else 1
    return list(range(left, right + step, step))


def bit_name(bus: str, index: int) -> str:
    return f"{bus}[{index}]"


_SIZED = re.compile(r"(\d+)'[sS]?([bBoOdDhH])([0-9a-fA-FxXzZ_?]+)")
_BASES = {"b": 2, "o": 8, "d": 10, "h": 16}


def constant_bits(text: str, line: int, parser: "_Parser") -> list[_Token]:
    """The bits of a sized constant, the most significant first."""
    match = _SIZED.fullmatch(text)
    if match is None:
        raise parser.error(line, f"constant {text} is not a sized constant such as 4'b0101")
    width, base, digits = int(match[1]), _BASES[match[2].lower()], match[3].replace("_", "")
    if re.search(r"[xXzZ?]", digits):
        raise parser.error(line, f"constant {text} has unknown or floating bits, which cannot be timed")
    try:
        value = int(digits, base)
    except ValueError as error:
        raise parser.error(line, f"constant {text} is garbled") from error
    if width < 1 or value >= 1 << width:
        raise parser.error(line, f"constant {text} does not fit in {width} bits")
    return [_Token("constant", TIE_HIGH if value >> index & 1 else TIE_LOW, line) for index in range(width - 1, -1, -1)]


@dataclass
class _Module:
    name: str
    line: int
    header: list[str] = field(default_factory=list)
    directions: dict[str, str] = field(default_factory=dict)
    declared: dict[str, int] = field(default_factory=dict)
    wired: set[str] = field(default_factory=set)
    instances: list[Instance] = field(default_factory=list)
    instance_lines: dict[str, int] = field(default_factory=dict)
    assigns: list[_Assign] = field(default_factory=list)
    uses: list[tuple[str, int]] = field(default_factory=list)
    ranges: dict[str, tuple[int, int]] = field(default_factory=dict)

    def bits(self, name: str) -> list[str]:
        """The net names of a declared name: its bits for a bus, else the name itself."""
        if name in self.ranges:
            return [bit_name(name, index) for index in _indices(*self.ranges[name])]
        return [name]


def _bits(parser: _Parser, module: _Module, purpose: str) -> list[_Token]:
    """A net expression as its bits, the most significant first: a name, a bit or part select, a constant, or
    a concatenation of those."""
    token = parser.peek()
    if token.text == "{" and token.kind == "punct":
        parser.take()
        found: list[_Token] = []
        while True:
            if parser.peek().kind == "number":
                raise parser.error(parser.peek().line, "a repeated concatenation is not supported")
            found += _bits(parser, module, purpose)
            if parser.peek().text == ",":
                parser.take()
                continue
            parser.expect("}", f"to close the concatenation in {purpose}")
            return found
    if token.kind == "constant":
        parser.take()
        if token.text in CONSTANTS:
            return [_Token("constant", CONSTANTS[token.text], token.line)]
        return constant_bits(token.text, token.line, parser)
    found_name = parser.name(purpose)
    module.uses.append((found_name.text, found_name.line))
    if parser.peek().text != "[":
        if found_name.text in module.ranges:
            return [_Token("name", bit, found_name.line) for bit in module.bits(found_name.text)]
        return [found_name]
    parser.take()
    left = parser.number(f"for the index of {found_name.text}")
    right = left
    if parser.peek().text == ":":
        parser.take()
        right = parser.number(f"for the right index of {found_name.text}")
    parser.expect("]", f"to close the select of {found_name.text}")
    if found_name.text not in module.ranges:
        if found_name.text in module.declared:
            raise parser.error(found_name.line, f"{found_name.text} is a scalar net, so it has no bit {left}")
        raise parser.error(found_name.line, f"net {found_name.text} is not declared")
    declared = _indices(*module.ranges[found_name.text])
    for index in (left, right):
        if index not in declared:
            raise parser.error(found_name.line, f"bit {index} of {found_name.text} lies outside its range "
                                                f"[{module.ranges[found_name.text][0]}:"
                                                f"{module.ranges[found_name.text][1]}]")
    return [_Token("name", bit_name(found_name.text, index), found_name.line) for index in _indices(left, right)]


def parse(text: str, where: str) -> Design:
    parser = _Parser(text, where)
    module = _header(parser)

    while True:
        token = parser.peek()
        parser.statement_line = token.line
        if token.kind == "end":
            raise parser.error(token.line, f"module {module.name} has no endmodule")
        if token.text == "endmodule":
            parser.take()
            break
        if token.kind == "keyword" and token.text in DECLARATIONS:
            _declaration(parser, module)
        elif token.text == "assign":
            _assign(parser, module)
        elif token.text == "inout":
            raise parser.error(token.line, "inout ports are not supported")
        elif token.text == "module":
            raise parser.error(token.line, f"module {module.name} is not closed before the next module")
        elif token.kind == "keyword":
            raise parser.error(token.line, f"{token.text!r} is outside the gate-level subset "
                                           "of declarations, assigns and cell instances")
        elif token.kind == "name":
            _instance(parser, module)
        else:
            raise parser.error(token.line, f"expected a declaration, assign or instance, found {token.show()}")

    trailing = parser.peek()
    if trailing.text == "module":
        raise parser.error(trailing.line, "a second module is not supported, the netlist must be one flat module")
    if trailing.kind != "end":
        raise parser.error(trailing.line, f"text after endmodule: {trailing.show()}")

    # ports and declarations
    for port in module.header:
        if port not in module.directions:
            raise parser.error(module.line, f"port {port} of module {module.name} is not declared input or output")
    for name, direction in module.directions.items():
        if name not in module.header:
            raise parser.error(module.declared[name], f"{direction} {name} is not in the port list of module {module.name}")
    for name, line in module.uses:
        if name not in module.declared:
            raise parser.error(line, f"net {name} is not declared")

    # a bus's bits and the nets of escaped names share one space of names
    bits = {bit: name for name in module.ranges for bit in module.bits(name)}
    for name in module.declared:
        if name in bits:
            raise parser.error(module.declared[name], f"net {name} has the name of bit {name} of bus {bits[name]}")

    canonical = _fold(parser, module)
    for instance in module.instances:
        instance.pins = {pin: canonical.get(net, net) for pin, net in instance.pins.items()}

    # nets in first-seen order
    connected = {net for instance in module.instances for net in instance.pins.values()}
    nets: dict[str, None] = {}
    for name in module.header + list(module.declared):
        for bit in module.bits(name):
            net = canonical.get(bit, bit)
            if net not in (TIE_LOW, TIE_HIGH) and (name in module.directions or net in connected):
                nets.setdefault(net)

    inputs = [bit for port in module.header if module.directions[port] == "input" for bit in module.bits(port)]
    outputs = [bit for port in module.header if module.directions[port] == "output" for bit in module.bits(port)]
    buses = {name: module.bits(name) for name in module.ranges}
    return Design(module.name, inputs, outputs, module.instances, list(nets), buses)


def read(path: Path) -> Design:
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise VerilogError(f"cannot read Verilog {path}: {error.strerror}") from error
    return parse(text, str(path))



_PLAIN_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*")


def write(design: Design, comment: str) -> str:
    """One flat module of cell instances, as Yosys writes it; every name must be a plain identifier."""
    names = [design.name, *design.inputs, *design.outputs, *design.nets]
    names += [name for instance in design.instances for name in (instance.name, instance.cell, *instance.pins)]
    names += [net for instance in design.instances for net in instance.pins.values() if net not in (TIE_LOW, TIE_HIGH)]
    bad = sorted({name for name in names if not _PLAIN_NAME.fullmatch(name) or name in KEYWORDS})
    if bad:
        raise VerilogError(f"design {design.name}: {bad} cannot be written as plain Verilog names")
    if "\n" in comment:
        raise VerilogError("the comment of a written netlist is one line")
    ports = [*design.inputs, *design.outputs]
    lines = [f"// {comment}", f"module {design.name} ({', '.join(ports)});"]
    lines += [f"  input {port};" for port in design.inputs]
    lines += [f"  output {port};" for port in design.outputs]
    lines += [f"  wire {net};" for net in design.nets if net not in ports]
    for instance in design.instances:
        pins = ", ".join(f".{pin}({net})" for pin, net in instance.pins.items())
        lines.append(f"  {instance.cell} {instance.name} ({pins});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"

def _header(parser: _Parser) -> _Module:
    token = parser.take()
    if token.text != "module":
        raise parser.error(token.line, f"expected 'module', found {token.show()}")
    parser.statement_line = token.line
    module = _Module(parser.name("a module name").text, token.line)
    if parser.peek().text == "(":
        parser.take()
        while parser.peek().text != ")":
            if parser.peek().text in DECLARATIONS + ("inout",):
                raise parser.error(parser.peek().line, "port declarations in the module header are not supported")
            port = parser.name("a port name")
            if port.text in module.header:
                raise parser.error(port.line, f"port {port.text} is listed twice")
            module.header.append(port.text)
            if parser.peek().text == ",":
                parser.take()
            elif parser.peek().text != ")":
                parser.expect(")", "to close the port list")
        parser.take()
    parser.expect(";", "after the module header")
    return module


def _declaration(parser: _Parser, module: _Module) -> None:
    kind = parser.take()
    declared_range = parser.range(f"of the {kind.text} declaration") if parser.peek().text == "[" else None
    while True:
        name = parser.name(f"a name in the {kind.text} declaration")
        if parser.peek().text == "[":
            raise parser.error(name.line, f"{kind.text} {name.text} is an array, only nets and buses are supported")
        if name.text in CONSTANTS.values():
            raise parser.error(name.line, f"net name {name.text} is taken by a constant")

        # Yosys declares every port a second time as a wire, with the same range
        again = name.text in module.declared
        if again and not (kind.text == "wire" and name.text in module.directions and name.text not in module.wired):
            raise parser.error(name.line, f"{name.text} is already declared on line {module.declared[name.text]}")
        if again and module.ranges.get(name.text) != declared_range:
            raise parser.error(name.line, f"{name.text} is declared again with another range")
        if not again:
            module.declared[name.text] = name.line
            if declared_range is not None:
                module.ranges[name.text] = declared_range
        if kind.text == "wire":
            module.wired.add(name.text)
        else:
            module.directions[name.text] = kind.text

        if parser.peek().text == ",":
            parser.take()
            continue
        parser.expect(";", f"after the {kind.text} declaration")
        return


def _assign(parser: _Parser, module: _Module) -> None:
    keyword = parser.take()
    targets = _bits(parser, module, "the net assigned to")
    if any(target.kind == "constant" for target in targets):
        raise parser.error(keyword.line, "a constant cannot be assigned to")
    parser.expect("=", "in the assign")
    sources = _bits(parser, module, "a net or constant")
    parser.expect(";", "after the assign")
    if len(targets) != len(sources):
        raise parser.error(keyword.line, f"the assign sets {len(targets)} bits from {len(sources)}")
    for target, source in zip(targets, sources):
        module.assigns.append(_Assign(target.text, source.text, keyword.line))


def _instance(parser: _Parser, module: _Module) -> None:
    cell = parser.take()
    if parser.peek().text == "#":
        raise parser.error(cell.line, f"parameters of {cell.text} are not supported")
    name = parser.name(f"an instance name after cell {cell.text}")
    if name.text in module.instance_lines:
        raise parser.error(name.line, f"instance {name.text} is also used on line {module.instance_lines[name.text]}")
    parser.expect("(", f"to open the connections of {name.text}")
    pins: dict[str, str] = {}
    seen: set[str] = set()
    while parser.peek().text != ")":
        dot = parser.peek()
        if dot.text != ".":
            raise parser.error(dot.line, f"instance {name.text} has a positional connection, only named ones (.PIN(net)) are supported")
        parser.take()
        pin = parser.name(f"a pin name of {name.text}")
        if pin.text in seen:
            raise parser.error(pin.line, f"pin {pin.text} of instance {name.text} is connected twice")
        seen.add(pin.text)
        parser.expect("(", f"after pin {pin.text}")
        # An empty connection stays out of pins and check_cells judges it by the pin's direction.
        if parser.peek().text != ")":
            bits = _bits(parser, module, f"the net on pin {pin.text}")
            if len(bits) != 1:
                raise parser.error(pin.line, f"pin {pin.text} of instance {name.text} is connected to {len(bits)} "
                                             "bits, and a cell pin takes one")
            pins[pin.text] = bits[0].text
        parser.expect(")", f"after the net on pin {pin.text}")
        if parser.peek().text == ",":
            parser.take()
        elif parser.peek().text != ")":
            parser.expect(")", f"to close the connections of {name.text}")
    parser.take()
    parser.expect(";", f"after instance {name.text}")
    module.instance_lines[name.text] = name.line
    module.instances.append(Instance(name.text, cell.text, pins))


def _fold(parser: _Parser, module: _Module) -> dict[str, str]:
    sources: dict[str, str] = {}
    lines: dict[str, int] = {}
    directions = {bit: direction for name, direction in module.directions.items() for bit in module.bits(name)}
    for assign in module.assigns:
        if assign.target in sources:
            raise parser.error(assign.line, f"net {assign.target} is driven by two assigns, "
                                            f"here and on line {lines[assign.target]}")
        if directions.get(assign.target) == "input":
            raise parser.error(assign.line, f"input port {assign.target} is driven by an assign")
        sources[assign.target] = assign.source
        lines[assign.target] = assign.line

    # alias groups
    parent: dict[str, str] = {}

    def find(name: str) -> str:
        parent.setdefault(name, name)
        while parent[name] != name:
            parent[name] = parent[parent[name]]
            name = parent[name]
        return name

    for target, source in sources.items():
        parent[find(target)] = find(source)
    groups: dict[str, list[str]] = {}
    rank = {bit: index for index, bit in enumerate(bit for name in module.declared for bit in module.bits(name))}
    for name in sorted(parent, key=lambda name: rank.get(name, len(rank))):
        groups.setdefault(find(name), []).append(name)

    # Every net has at most one assign driving it, so a group has one root or else one loop.
    # Two ports on one net are refused, because the design names a port's net by the port
    # alone and the second port would drop out of the timing and the SPEF unnoticed.
    canonical: dict[str, str] = {}
    for members in groups.values():
        line = min(lines[name] for name in members if name in lines)
        roots = [name for name in members if name not in sources]
        root = roots[0] if roots else None
        ports = [name for name in members if name in directions]
        if root in (TIE_LOW, TIE_HIGH):
            chosen = root
        elif len(ports) > 1:
            raise parser.error(line, f"ports {' and '.join(ports)} are joined by assigns into one net, "
                                     "which cannot carry both port names; buffer the feedthrough")
        elif ports:
            chosen = ports[0]
        elif root is None:
            raise parser.error(line, f"assigns of {', '.join(members)} form a loop with no port to name the net")
        else:
            chosen = root
        for name in members:
            canonical[name] = chosen
    return canonical


def check_cells(design: Design, known: dict[str, set[str]],
                directions: dict[str, dict[str, str]] | None = None) -> None:
    """Refuse cells and pins outside known; an unconnected output is allowed only where directions mark it."""
    for instance in design.instances:
        if instance.cell not in known:
            raise VerilogError(f"instance {instance.name} uses cell {instance.cell}, which is not known; "
                               f"known cells are {', '.join(sorted(known))}")
        pins = known[instance.cell]
        for pin, net in instance.pins.items():
            if pin not in pins:
                raise VerilogError(f"instance {instance.name} connects pin {pin}, which cell {instance.cell} "
                                   f"does not have; its pins are {', '.join(sorted(pins))}")
        outputs = set()
        if directions is not None:
            outputs = {pin for pin, direction in directions.get(instance.cell, {}).items() if direction == "output"}
        for pin in sorted(pins):
            if pin in instance.pins:
                if pin in outputs and instance.pins[pin] in (TIE_LOW, TIE_HIGH):
                    raise VerilogError(f"output {pin} of instance {instance.name} is tied to {instance.pins[pin]}")
            elif pin not in outputs:
                message = (f"pin {pin} of instance {instance.name} ({instance.cell}) is not connected; "
                           "an unconnected input cannot be timed")
                if directions is None:
                    message += ", and with no pin directions given an output cannot be told from an input"
                raise VerilogError(message)
