"""Model card sets for decks: the kit's own, and copies with the mobility degradation terms zeroed."""

from __future__ import annotations

import os
import re
import threading
from dataclasses import dataclass
from pathlib import Path

from . import files, modelheader, paths
from .kit import KITS, Kit

KIT = "kit"
ZEROED = "zeroed_mobility"
CARD_SETS = (KIT, ZEROED)

BSIM4_LEVELS = (14.0, 54.0)

# The kit's cards have TNOM = 30 C and tempMod = 0, under which BSIM4 takes UA at the decks' 25 C as
# UA + UA1·(T/TNOM − 1). With UA1 kept, UA would be −0.0165·UA1 there (2.4e-11 m/V on the median card of
# models_fet.spice) and larger at any other temperature, so the temperature coefficients UA1 to UD1 and
# their binning terms are zeroed as well.
TERMS = frozenset(f"{prefix}{base}{suffix}" for prefix in ("", "l", "w", "p")
                  for base in ("ua", "ub", "uc", "ud") for suffix in ("", "1"))

_MODEL = re.compile(r"\s*\.model\s+(\S+)\s+([A-Za-z]\w*)", re.IGNORECASE)
_INCLUDE_ANY = re.compile(r"\s*\.inc", re.IGNORECASE)
_INCLUDE = re.compile(r"""(\s*\.inc(?:lude)?\s+)(?:"([^"]+)"|'([^']+)'|([^\s"']+))\s*$""", re.IGNORECASE)
_LIB = re.compile(r"\s*\.lib\b", re.IGNORECASE)
_NAME = re.compile(r"[A-Za-z_]\w*")
_BARE = re.compile(r"[^\s(){}'\",=]+")
_SPACE = re.compile(r"[\s()]*")
_HEADER_INCLUDE = re.compile(r'\.include "(.+)"')
_ENCODING = "latin-1"

# Threads of one process share the lock, and the rename keeps other processes safe.
_write_lock = threading.Lock()


class ModelCardError(ValueError):
    pass


@dataclass(frozen=True)
class Term:
    name: str
    value: str
    line: int
    start: int
    end: int


# one card

def _value_end(body: str, start: int, name: str, where: str) -> int:
    opening = body[start:start + 1]
    if opening == "{":
        depth = 0
        for index in range(start, len(body)):
            depth += {"{": 1, "}": -1}.get(body[index], 0)
            if depth == 0:
                return index + 1
        raise ModelCardError(f"{where}: the brace of {name} is not closed on its line")
    if opening in ("'", '"'):
        closing = body.find(opening, start + 1)
        if closing < 0:
            raise ModelCardError(f"{where}: the quote of {name} is not closed on its line")
        return closing + 1
    bare = _BARE.match(body, start)
    if not bare:
        raise ModelCardError(f"{where}: {name} has no value")
    return bare.end()


def scan(body: str, line: int, offset: int, where: str) -> list[Term]:
    """The name = value pairs of one line of a card, with the value's columns in the line."""
    terms = []
    position = _SPACE.match(body).end()
    while position < len(body):
        name = _NAME.match(body, position)
        if not name:
            raise ModelCardError(f"{where}: {body[position:].strip()!r} is not a name = value pair")
        position = _SPACE.match(body, name.end()).end()
        if body[position:position + 1] != "=":
            raise ModelCardError(f"{where}: {name.group()} has no '= value'")
        start = _SPACE.match(body, position + 1).end()
        if start >= len(body):
            raise ModelCardError(f"{where}: {name.group()} has no value")
        end = _value_end(body, start, name.group(), where)
        terms.append(Term(name.group().lower(), body[start:end], line, offset + start, offset + end))
        position = _SPACE.match(body, end).end()
    return terms


def _is_zero(value: str) -> bool:
    try:
        return float(value) == 0.0
    except ValueError:
        return False


def _bsim4(terms: list[Term], card: str) -> bool:
    levels = [term for term in terms if term.name == "level"]
    if not levels:
        return False
    try:
        level = float(levels[-1].value)
    except ValueError:
        raise ModelCardError(f"{card}: level {levels[-1].value!r} is not a number") from None
    return level in BSIM4_LEVELS


def zero_terms(text: str, where: str) -> tuple[str, list[str]]:
    """The text with every mobility degradation term of each BSIM4 card set to 0, and the cards changed.

    Only nmos and pmos cards are read, and every pair of those must parse, so a term is never missed.
    """
    lines = text.splitlines(keepends=True)
    changed = []
    index = 0
    while index < len(lines):
        model = _MODEL.match(lines[index])
        if not model:
            if lines[index].lstrip().lower().startswith(".model"):
                raise ModelCardError(f"{where}:{index + 1}: {lines[index].strip()!r} has no name and type")
            index += 1
            continue
        card = f"{where}:{index + 1} ({model.group(1)})"
        kind = model.group(2).lower()

        # the card's own lines, past comments and blank lines
        bodies = [(index, model.end())]
        following = index + 1
        while following < len(lines):
            stripped = lines[following].lstrip()
            if stripped.startswith("+"):
                bodies.append((following, len(lines[following]) - len(stripped) + 1))
            elif stripped and not stripped.startswith("*"):
                break
            following += 1
        if kind not in ("nmos", "pmos"):
            index = following
            continue

        terms = []
        for number, offset in bodies:
            terms += scan(lines[number][offset:], number, offset, f"{where}:{number + 1}")
        if _bsim4(terms, card):
            zeroed = [term for term in terms if term.name in TERMS and not _is_zero(term.value)]
            for term in sorted(zeroed, key=lambda term: (term.line, -term.start)):
                line = lines[term.line]
                lines[term.line] = line[:term.start] + "0" + line[term.end:]
            if zeroed:
                changed.append(model.group(1))
        index = following
    return "".join(lines), changed


# the include tree

@dataclass
class _Source:
    path: Path
    lines: list[str]
    includes: dict[int, Path]
    changed: list[str]


def _read(path: Path, known: dict[Path, _Source], stack: list[Path]) -> None:
    if path in stack:
        raise ModelCardError(f"{path} includes itself through {' '.join(map(str, stack))}")
    if path in known:
        return
    text = path.read_bytes().decode(_ENCODING)
    zeroed, changed = zero_terms(text, str(path))
    lines = zeroed.splitlines(keepends=True)
    includes = {}
    for number, line in enumerate(lines):
        if _LIB.match(line):
            raise ModelCardError(f"{path}:{number + 1}: a .lib inside an included file is not followed")
        if not _INCLUDE_ANY.match(line):
            continue
        included = _INCLUDE.match(line)
        if not included:
            raise ModelCardError(f"{path}:{number + 1}: {line.strip()!r} is not an include of one file")
        target = Path(os.path.abspath(path.parent / next(group for group in included.groups()[1:] if group)))
        if not target.is_file():
            raise ModelCardError(f"{path}:{number + 1}: included file {target} does not exist")
        includes[number] = target
    known[path] = _Source(path, lines, includes, changed)
    for target in includes.values():
        _read(target, known, [*stack, path])


def _copied(path: Path, known: dict[Path, _Source], memo: dict[Path, bool]) -> bool:
    if path not in memo:
        source = known[path]
        below = [_copied(target, known, memo) for target in source.includes.values()]
        memo[path] = bool(source.changed) or any(below)
    return memo[path]


def _write(path: Path, text: str) -> Path:
    data = text.encode(_ENCODING)
    if path.is_file() and path.read_bytes() == data:
        return path
    return files.write_bytes(path, data)


def zeroed_folder(kit: Kit, section: str = "tt") -> Path:
    return paths.build() / "models" / f"{kit.name}_{section}_{ZEROED}"


def zeroed_header(kit: Kit, section: str = "tt") -> Path:
    """A model header like the kit's own whose BSIM4 cards have no mobility degradation.

    Every file of the section that holds such a card, or includes one that does, is copied under
    build/models with its terms zeroed and its includes pointed at the copies or at the kit's files.
    """
    if kit.name not in KITS:
        raise ModelCardError(f"kit {kit.name!r} has no model cards to zero (known: {', '.join(sorted(KITS))})")
    lines = [(_HEADER_INCLUDE.fullmatch(line), line) for line in modelheader.section_lines(kit, section)]
    included = [Path(match.group(1)) for match, _ in lines if match]
    known: dict[Path, _Source] = {}
    for path in included:
        _read(path, known, [])
    memo: dict[Path, bool] = {}
    if not any([_copied(path, known, memo) for path in included]):
        raise ModelCardError(f"section {section} of {kit.models} holds no BSIM4 card with mobility degradation terms")

    folder = zeroed_folder(kit, section)
    root = Path(os.path.abspath(kit.root))

    def copy_path(path: Path) -> Path:
        relative = Path(os.path.relpath(path, root))
        if relative.parts[0] == "..":
            raise ModelCardError(f"{path} lies outside the kit at {root}, so it has no place under {folder}")
        return folder / relative

    with _write_lock:
        for path, source in known.items():
            if not memo[path]:
                continue
            text = list(source.lines)
            for number, target in source.includes.items():
                prefix = _INCLUDE.match(text[number]).group(1)
                ending = text[number][len(text[number].rstrip("\r\n")):]
                text[number] = f'{prefix}"{copy_path(target) if memo[target] else target}"{ending}'
            if source.changed:
                what = f"with the mobility degradation terms of {len(source.changed)} BSIM4 cards zeroed"
            else:
                what = "with its includes pointed at the zeroed copies"
            first = f"* Generated by thresh-ager (threshager.modelcards) from {path}, {what}; do not edit.\n"
            _write(copy_path(path), first + "".join(text))

        header_lines = [f'.include "{copy_path(Path(match.group(1)))}"' if match and memo[Path(match.group(1))]
                        else line for match, line in lines]
        text = "\n".join([
            f"* Generated by thresh-ager (threshager.modelcards) from section {section} of {kit.models}, "
            "with the mobility degradation terms zeroed; do not edit.",
            *header_lines,
            "",
        ])
        return _write(folder.with_suffix(".spice"), text)


# choosing a card set

def _known(cards: str) -> str:
    if cards not in CARD_SETS:
        raise ModelCardError(f"unknown card set {cards!r} (known: {', '.join(CARD_SETS)})")
    return cards


def header(kit: Kit, cards: str, section: str = "tt") -> Path:
    """The model header of a card set, for decks to .include."""
    if _known(cards) == KIT:
        return modelheader.header(kit, section)
    return zeroed_header(kit, section)


def suffix(cards: str) -> str:
    """The end of a run's name on a card set, empty on the kit's own cards so that their names stay."""
    return "" if _known(cards) == KIT else f"_{cards}"
