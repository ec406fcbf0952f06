"""A small Liberty reader: groups, simple and complex attributes."""

from __future__ import annotations

import re
from dataclasses import dataclass, field


class LibertyError(ValueError):
    pass


@dataclass
class Group:
    kind: str
    args: list[str]
    attributes: dict[str, object] = field(default_factory=dict)
    complex: dict[str, list[list[str]]] = field(default_factory=dict)
    groups: list["Group"] = field(default_factory=list)

    @property
    def name(self) -> str:
        return self.args[0] if self.args else ""

    def find(self, kind: str, name: str | None = None) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind and (name is None or g.name == name)]

    def one(self, kind: str, name: str | None = None) -> "Group":
        found = self.find(kind, name)
        if len(found) != 1:
            label = f"{kind} ({name})" if name else kind
            raise LibertyError(f"{self.kind} ({self.name}): expected one {label}, found {len(found)}")
        return found[0]

    def attribute(self, name: str) -> object:
        if name not in self.attributes:
            raise LibertyError(f"{self.kind} ({self.name}) has no {name}")
        return self.attributes[name]

    def number(self, name: str) -> float:
        value = self.attribute(name)
        try:
            return float(value)
        except (TypeError, ValueError) as error:
            raise LibertyError(f"{self.kind} ({self.name}): {name} = {value!r} is not a number") from error

    def first_complex(self, name: str) -> list[str]:
        if name not in self.complex:
            raise LibertyError(f"{self.kind} ({self.name}) has no {name}")
        return self.complex[name][0]


_TOKEN = re.compile(
    r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|(\\\n)|([{}();:,])|([^\s{}();:,"]+))',
    re.DOTALL,
)


def _tokens(text: str):
    position = 0
    line = 1
    while position < len(text):
        match = _TOKEN.match(text, position)
        if not match or match.end() == position:
            rest = text[position:].strip()
            if not rest:
                return
            raise LibertyError(f"line {line}: cannot read {rest[:30]!r}")
        line += text.count("\n", position, match.end())
        position = match.end()
        comment, string, continuation, punct, word = match.groups()
        if comment or continuation:
            continue
        if string is not None:
            yield ("str", string[1:-1], line)
        elif punct is not None:
            yield (punct, punct, line)
        elif word is not None:
            yield ("word", word, line)


def parse(text: str) -> Group:
    tokens = list(_tokens(text))
    index = 0

    def peek(offset: int = 0):
        if index + offset < len(tokens):
            return tokens[index + offset]
        return (None, None, tokens[-1][2] if tokens else 0)

    def expect(kind: str):
        nonlocal index
        token = peek()
        if token[0] != kind:
            raise LibertyError(f"line {token[2]}: expected {kind!r}, found {token[1]!r}")
        index += 1
        return token

    def value_list() -> list[str]:
        nonlocal index
        expect("(")
        values: list[str] = []
        while peek()[0] != ")":
            token = peek()
            if token[0] in ("str", "word"):
                values.append(token[1])
                index += 1
            elif token[0] == ",":
                index += 1
            else:
                raise LibertyError(f"line {token[2]}: unexpected {token[1]!r} in a list")
        expect(")")
        return values

    def body(group: Group) -> None:
        nonlocal index
        while True:
            token = peek()
            if token[0] == "}":
                index += 1
                return
            if token[0] is None:
                raise LibertyError(f"{group.kind} ({group.name}) is not closed")
            if token[0] != "word":
                raise LibertyError(f"line {token[2]}: unexpected {token[1]!r}")
            name = token[1]
            index += 1
            following = peek()
            if following[0] == ":":
                index += 1
                value = peek()
                if value[0] not in ("str", "word"):
                    raise LibertyError(f"line {value[2]}: {name} has no value")
                index += 1
                if peek()[0] == ";":
                    index += 1
                elif peek()[0] not in ("word", "}"):
                    raise LibertyError(f"line {peek()[2]}: expected ';' after {name}")
                group.attributes[name] = value[1]
            elif following[0] == "(":
                args = value_list()
                if peek()[0] == "{":
                    index += 1
                    child = Group(name, args)
                    group.groups.append(child)
                    body(child)
                else:
                    if peek()[0] == ";":
                        index += 1
                    group.complex.setdefault(name, []).append(args)
            else:
                raise LibertyError(f"line {following[2]}: {name} is followed by {following[1]!r}")

    if not tokens:
        raise LibertyError("empty Liberty text")
    kind = expect("word")[1]
    args = value_list()
    expect("{")
    top = Group(kind, args)
    body(top)
    if index != len(tokens):
        raise LibertyError(f"line {peek()[2]}: text after the library group")
    return top


def numbers(values: list[str]) -> list[float]:
    out: list[float] = []
    for value in values:
        for part in value.split(","):
            part = part.strip()
            if part:
                try:
                    out.append(float(part))
                except ValueError as error:
                    raise LibertyError(f"{part!r} is not a number") from error
    return out


def table(values: list[str]) -> list[list[float]]:
    return [numbers([row]) for row in values]
