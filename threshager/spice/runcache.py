"""Finished ngspice output under build/cache, keyed by everything that decides it."""

from __future__ import annotations

import hashlib
import json
import os
import re
import subprocess
import threading
from dataclasses import dataclass
from pathlib import Path

from .. import __version__
from ..kit import files

FORMAT = 1
_INCLUDE = re.compile(r"""^\s*\.(include|inc|lib)\s+["']?([^"'\s]+)["']?(\s+\S+)?""", re.IGNORECASE)

_lock = threading.Lock()
_file_hashes: dict[tuple[str, int, int], tuple[str, tuple[str, ...]]] = {}
_simulator: list[str] = []


class CacheError(RuntimeError):
    pass


@dataclass
class Tally:
    simulated: int = 0
    reused: int = 0
    refused: int = 0


tally = Tally()
_tally_lock = threading.Lock()


def count(field: str) -> None:
    with _tally_lock:
        setattr(tally, field, getattr(tally, field) + 1)


def folder(build: Path) -> Path:
    return build / "cache"


def simulator(program: str) -> str:
    """ngspice's own version line, read once a process."""
    with _lock:
        if not _simulator:
            completed = subprocess.run([program, "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
            lines = [line.strip() for line in completed.stdout.splitlines() if "ngspice" in line.lower()]
            if completed.returncode != 0 or not lines:
                raise CacheError(f"{program} -v gave no version line (exit {completed.returncode})")
            _simulator.append(lines[0])
        return _simulator[0]


def _file_digest(name: str, stack: tuple[str, ...] = ()) -> list[str]:
    """The content hash of a file and of every file it includes, depth first.

    A file is read again only when its size or time has changed, but every included
    file is looked at each time.
    """
    if name in stack:
        raise CacheError(f"{name} includes itself through {' '.join(stack)}")
    try:
        status = os.stat(name)
    except OSError as error:
        raise CacheError(f"included file {name} can't be read ({error})") from error
    stamp = (name, status.st_mtime_ns, status.st_size)
    with _lock:
        known = _file_hashes.get(stamp)
    if known is None:
        try:
            data = Path(name).read_bytes()
        except OSError as error:
            raise CacheError(f"included file {name} can't be read ({error})") from error
        known = (hashlib.sha256(data).hexdigest(),
                 tuple(_includes(data.decode("utf-8", errors="replace"), Path(name).parent)))
        with _lock:
            _file_hashes[stamp] = known
    digest, children = known
    parts = [f"{name} {digest}"]
    for child in children:
        parts.extend(_file_digest(child, (*stack, name)))
    return parts


def _includes(text: str, base: Path) -> list[str]:
    found = []
    for line in text.splitlines():
        match = _INCLUDE.match(line)
        # a .lib of one word opens a section, a .lib of two reads a section of a file
        if match and (match.group(1).lower() != "lib" or match.group(3)):
            found.append(os.path.abspath(os.path.join(base, match.group(2))))
    return found


def key(deck: str, run_folder: Path, program: str) -> str:
    """The deck, every file it includes down to the kit's model files, ngspice's version and ours."""
    parts = [f"thresh-ager {__version__}", simulator(program), deck]
    for name in _includes(deck, run_folder):
        parts.extend(_file_digest(name))
    return hashlib.sha256("\n".join(parts).encode()).hexdigest()


def path(build: Path, digest: str) -> Path:
    return folder(build) / digest[:2] / f"{digest}.json"


def read(build: Path, digest: str) -> str | None:
    """The kept output of a key, None when there is none; a garbled record raises CacheError."""
    where = path(build, digest)
    try:
        text = where.read_text()
    except FileNotFoundError:
        return None
    try:
        record = json.loads(text)
    except json.JSONDecodeError as error:
        raise CacheError(f"{where}: not JSON ({error})") from error
    if not isinstance(record, dict) or record.get("format") != FORMAT or record.get("key") != digest \
            or not isinstance(record.get("output"), str):
        raise CacheError(f"{where}: not a cached run of this key")
    return record["output"]


def write(build: Path, digest: str, name: str, output: str) -> None:
    files.write_text(path(build, digest), json.dumps({"format": FORMAT, "key": digest, "job": name, "output": output}))


def drop(build: Path, digest: str) -> None:
    path(build, digest).unlink(missing_ok=True)


def kept(build: Path) -> int:
    return sum(1 for _ in folder(build).glob("*/*.json"))
