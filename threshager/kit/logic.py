"""Liberty-style Boolean functions: parsing, evaluation, arcs and their side states."""

from __future__ import annotations

import itertools
import re
from dataclasses import dataclass

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&|^()*+'])|(\S))")


class FunctionError(ValueError):
    pass


@dataclass(frozen=True)
class Function:
    text: str
    inputs: tuple[str, ...]
    tree: tuple

    def __call__(self, values: dict[str, int]) -> int:
        return _evaluate(self.tree, values)


def parse(text: str) -> Function:
    tokens: list[str] = []
    for name, operator, bad in _TOKEN.findall(text):
        if bad:
            raise FunctionError(f"function {text!r}: cannot read {bad!r}")
        tokens.append(name or operator)
    if not tokens:
        raise FunctionError("empty function")
    position = 0

    def peek() -> str | None:
        return tokens[position] if position < len(tokens) else None

    def take() -> str:
        nonlocal position
        if position >= len(tokens):
            raise FunctionError(f"function {text!r} ends early")
        position += 1
        return tokens[position - 1]

    def expression():
        node = term()
        while peek() in ("|", "+"):
            take()
            node = ("or", node, term())
        return node

    def term():
        node = xor()
        while peek() in ("&", "*") or (peek() not in (None, ")", "|", "+", "^", "'")):
            if peek() in ("&", "*"):
                take()
            node = ("and", node, xor())
        return node

    def xor():
        node = unary()
        while peek() == "^":
            take()
            node = ("xor", node, unary())
        return node

    def unary():
        token = take()
        if token == "!":
            node = ("not", unary())
        elif token == "(":
            node = expression()
            if take() != ")":
                raise FunctionError(f"function {text!r}: unbalanced parentheses")
        elif re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", token):
            node = ("pin", token)
        else:
            raise FunctionError(f"function {text!r}: unexpected {token!r}")
        while peek() == "'":
            take()
            node = ("not", node)
        return node

    tree = expression()
    if position != len(tokens):
        raise FunctionError(f"function {text!r}: unexpected {tokens[position]!r}")
    names: list[str] = []
    _collect(tree, names)
    return Function(text, tuple(names), tree)


def _collect(node: tuple, names: list[str]) -> None:
    if node[0] == "pin":
        if node[1] not in names:
            names.append(node[1])
    else:
        for child in node[1:]:
            _collect(child, names)


def _evaluate(node: tuple, values: dict[str, int]) -> int:
    kind = node[0]
    if kind == "pin":
        if node[1] not in values:
            raise FunctionError(f"no value for pin {node[1]}")
        return 1 if values[node[1]] else 0
    if kind == "not":
        return 1 - _evaluate(node[1], values)
    left = _evaluate(node[1], values)
    right = _evaluate(node[2], values)
    if kind == "and":
        return left & right
    if kind == "or":
        return left | right
    return left ^ right


def vectors(pins: list[str]) -> list[dict[str, int]]:
    return [dict(zip(pins, bits)) for bits in itertools.product((0, 1), repeat=len(pins))]


@dataclass(frozen=True)
class SideState:
    """Levels of the other inputs while an arc's pin switches."""

    levels: tuple[tuple[str, int], ...]

    def when(self) -> str:
        return "&".join(name if level else f"!{name}" for name, level in self.levels)

    def as_dict(self) -> dict[str, int]:
        return dict(self.levels)


@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    sense: str
    states: tuple[SideState, ...]
    timing_type: str = "combinational"

    @property
    def opening(self) -> bool:
        """An enable edge that opens a latch: the output moves on the first edge and holds on the second."""
        return self.timing_type in ("rising_edge", "falling_edge")


def arcs(function: Function, output: str, inputs: list[str]) -> list[Arc]:
    """Every input that can switch the output, its sense and the side states that let it."""
    found: list[Arc] = []
    for pin in inputs:
        others = [name for name in inputs if name != pin]
        states: list[SideState] = []
        positive = negative = False
        for side in vectors(others):
            low = function({**side, pin: 0})
            high = function({**side, pin: 1})
            if low == high:
                continue
            states.append(SideState(tuple(sorted(side.items()))))
            positive |= high > low
            negative |= high < low
        if not states:
            continue
        sense = "non_unate" if positive and negative else ("positive_unate" if positive else "negative_unate")
        found.append(Arc(pin, output, sense, tuple(states)))
    return found


def quiet_states(function: Function, pin: str, inputs: list[str]) -> list[SideState]:
    """Side states in which the pin switches and the output does not."""
    others = [name for name in inputs if name != pin]
    states = []
    for side in vectors(others):
        if function({**side, pin: 0}) == function({**side, pin: 1}):
            states.append(SideState(tuple(sorted(side.items()))))
    return states


def when_text(vector: dict[str, int]) -> str:
    return "&".join(name if level else f"!{name}" for name, level in vector.items())
