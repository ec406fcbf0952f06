"""Stopping on SIGINT or SIGTERM: no new runs, every child process ended by its id."""

from __future__ import annotations

import os
import signal
import subprocess
import threading

_stop = threading.Event()
_signal: list[int] = []
# the handler runs in the main thread, which may hold the lock already
_lock = threading.RLock()
_children: dict[int, subprocess.Popen] = {}


class Stopped(BaseException):
    """A run refused or cut short by a stop; a BaseException, so no handler of run errors takes it for one."""

    def __init__(self, number: int):
        super().__init__(f"stopped by {signal.Signals(number).name}")
        self.number = number


def requested() -> int | None:
    """The signal that asked for the stop, or None."""
    return _signal[0] if _stop.is_set() else None


def check() -> None:
    if _stop.is_set():
        raise Stopped(_signal[0])


def stop(number: int) -> None:
    """Refuse every new run and end the running ones."""
    with _lock:
        if not _stop.is_set():
            _signal.append(number)
            _stop.set()
        for pid in list(_children):
            _end(pid)


def _end(pid: int) -> None:
    # each child leads a session of its own, so the whole group goes (signoff's own tools too)
    try:
        os.killpg(pid, signal.SIGKILL)
    except ProcessLookupError:
        pass


def _handler(number: int, frame) -> None:
    stop(number)


def install() -> dict:
    """Stop on SIGINT and SIGTERM instead of raising in the main thread alone; gives the handlers replaced."""
    if threading.current_thread() is not threading.main_thread():
        return {}
    return {number: signal.signal(number, _handler) for number in (signal.SIGINT, signal.SIGTERM)}


def restore(previous: dict) -> None:
    for number, handler in previous.items():
        signal.signal(number, handler)


def reset() -> None:
    """Forget a stop, for tests that stop and go on in one process."""
    with _lock:
        _stop.clear()
        _signal.clear()


def run(command: list[str], cwd=None, env=None, merge: bool = False) -> subprocess.CompletedProcess:
    """Run a command in a session of its own and wait; a stop ends it and raises Stopped.

    A terminal's Ctrl-C reaches only our process group, so the children never see it and
    stop ends them itself. With merge, stderr goes into stdout.
    """
    with _lock:
        check()
        process = subprocess.Popen(command, cwd=cwd, env=env, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT if merge else subprocess.PIPE,
                                   stdin=subprocess.DEVNULL, text=True, start_new_session=True)
        _children[process.pid] = process
    try:
        stdout, stderr = process.communicate()
    finally:
        with _lock:
            _children.pop(process.pid, None)
    check()
    return subprocess.CompletedProcess(command, process.returncode, stdout, "" if merge else stderr)


def running() -> list[int]:
    with _lock:
        return sorted(_children)
