"""ngspice decks from templates, run one thread each, and their measures."""

from __future__ import annotations

import os
import re
import shutil
import threading
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from . import runcache
from ..kit import interrupt, kit as kit_module
from ..kit.paths import build, project_root

POINT_MARK = "@@point"
END_MARK = "@@end"
_ASSIGNMENT = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")
_NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
_MARK = re.compile(r"^\s*(@@point|@@end)\s+(\S+)\s*$")
_FAILED_MEASURE = re.compile(r"^\s*(?:Error: measure\s+(\S+)|\.meas\S*\s+\S+\s+(\S+)\s.*failed!)", re.IGNORECASE)
_FATAL = re.compile(
    r"(timestep too small|singular matrix|could not find a valid modelname|unknown subckt|"
    r"^\s*error\b(?!: measure)|no such vector|fatal)",
    re.IGNORECASE,
)


# stage, path and ring decks: the first edge at START_NS, time steps of STEP_NS at most
START_NS = 0.05
STEP_NS = 0.001
OPTIONS = "reltol=1e-4"

class SpiceError(RuntimeError):
    pass


def environment() -> jinja2.Environment:
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(project_root() / "decks")),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        trim_blocks=True,
        lstrip_blocks=True,
    )


def render(template: str, **context) -> str:
    return environment().get_template(template).render(**context)


def number(value: float) -> str:
    """A SPICE number with enough digits for picosecond and attofarad steps."""
    return f"{value:.9g}"


def library_slew(header: kit_module.Header, slew_ns: float) -> float:
    """A slew in ns in the header's own time unit."""
    return slew_ns * 1e-9 / header.time_unit_s


@dataclass
class Point:
    """The measures of one point of a deck, by name."""

    label: str
    values: dict[str, float] = field(default_factory=dict)
    failed: set[str] = field(default_factory=set)


@dataclass
class Job:
    """One ngspice run: a deck and the measures each point must give."""

    name: str
    deck: str
    required: dict[str, list[str]]
    optional: dict[str, list[str]] = field(default_factory=dict)


@dataclass
class Result:
    job: Job
    points: dict[str, Point]
    deck_path: Path
    log_path: Path


def parse_output(text: str, job: Job, where: str = "") -> dict[str, Point]:
    points: dict[str, Point] = {}
    current: Point | None = None
    expected = {label: {name.lower() for name in names + job.optional.get(label, [])}
                for label, names in job.required.items()}
    for line in text.splitlines():
        mark = _MARK.match(line)
        if mark:
            kind, label = mark.groups()
            if kind == POINT_MARK:
                if current is not None:
                    raise SpiceError(f"{where}point {current.label} has no end mark")
                current = Point(label)
            else:
                if current is None or current.label != label:
                    raise SpiceError(f"{where}end mark {label} without its point mark")
                points[label] = current
                current = None
            continue
        failed = _FAILED_MEASURE.match(line)
        if failed:
            if current is None:
                raise SpiceError(f"{where}a measure failed outside any point: {line.strip()}")
            current.failed.add((failed.group(1) or failed.group(2)).lower())
            continue
        if _FATAL.search(line):
            raise SpiceError(f"{where}ngspice: {line.strip()}")
        assignment = _ASSIGNMENT.match(line)
        if assignment and current is not None:
            name, value = assignment.group(1).lower(), assignment.group(2)
            if _NUMBER.fullmatch(value):
                current.values[name] = float(value)
            elif name in expected.get(current.label, set()):
                raise SpiceError(f"{where}point {current.label}: {line.strip()!r} is not a number")
    if current is not None:
        raise SpiceError(f"{where}point {current.label} has no end mark; the run stopped early")
    for label, names in job.required.items():
        if label not in points:
            raise SpiceError(f"{where}point {label} is missing from the output")
        point = points[label]
        allowed = {name.lower() for name in job.optional.get(label, [])}
        for name in names:
            if name.lower() not in point.values:
                raise SpiceError(f"{where}measure {name} of point {label} failed or is missing")
        unexpected = point.failed - allowed - {name.lower() for name in names}
        if unexpected:
            raise SpiceError(f"{where}measures {sorted(unexpected)} of point {label} failed")
    return points


_local = threading.local()
_folder_lock = threading.Lock()
_folder_count = 0


def _worker_folder(base: Path) -> Path:
    """This thread's own folder under base, so no two ngspice runs share one."""
    global _folder_count
    folders = getattr(_local, "folders", None)
    if folders is None:
        folders = _local.folders = {}
    if base not in folders:
        with _folder_lock:
            _folder_count += 1
            folders[base] = base / f"worker{_folder_count}"
        folders[base].mkdir(parents=True, exist_ok=True)
    return folders[base]


def ngspice() -> str:
    path = shutil.which("ngspice")
    if path is None:
        raise SpiceError("ngspice is not on PATH")
    return path


def run_job(job: Job, base: Path, cache: bool = True) -> Result:
    """Run one deck in this worker's folder; a failed run raises with its deck and log.

    A finished run's output is kept under build/cache and used again for a deck whose key matches,
    unless cache is false: then the deck is simulated, as a run that is timed must be, and nothing is kept.
    """
    interrupt.check()
    folder = _worker_folder(base)
    deck_path = folder / f"{job.name}.sp"
    log_path = folder / f"{job.name}.log"
    deck_path.write_text(job.deck)
    where = f"{deck_path} (log {log_path}): "
    program = ngspice()
    try:
        key = runcache.key(job.deck, folder, program) if cache else None
    except runcache.CacheError:
        # ngspice itself names a missing include; such a run is never kept
        key = None

    if key is not None:
        try:
            output = runcache.read(build(), key)
        except runcache.CacheError:
            output = None
            runcache.drop(build(), key)
            runcache.count("refused")
        if output is not None:
            try:
                points = parse_output(output, job, where)
            except SpiceError:
                # a kept output that no longer parses is run again, never used
                runcache.drop(build(), key)
                runcache.count("refused")
            else:
                log_path.write_text(output)
                runcache.count("reused")
                return Result(job, points, deck_path, log_path)

    env = dict(os.environ, OMP_NUM_THREADS="1")
    completed = interrupt.run([program, "-b", deck_path.name], cwd=folder, env=env, merge=True)
    log_path.write_text(completed.stdout)
    if completed.returncode != 0:
        raise SpiceError(f"{where}ngspice exited with {completed.returncode}")
    points = parse_output(completed.stdout, job, where)
    runcache.count("simulated")
    if key is not None:
        runcache.write(build(), key, job.name, completed.stdout)
    return Result(job, points, deck_path, log_path)


def worker_count(jobs: str | None = None) -> int:
    """Workers from -j, else from THRESHAGER_WORKERS, else one per core; either route refuses the same values."""
    if jobs is not None:
        return _count(f"-j {jobs}", jobs)
    value = os.environ.get("THRESHAGER_WORKERS")
    if value:
        return _count(f"THRESHAGER_WORKERS={value}", value)
    return max(1, len(os.sched_getaffinity(0)))


def _count(given: str, value: str) -> int:
    if not (value.isascii() and value.isdigit()) or int(value) < 1:
        raise ValueError(f"{given}: the number of workers must be a whole number of 1 or more")
    return int(value)
