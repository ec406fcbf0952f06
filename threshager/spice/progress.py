"""Runs done out of runs started so far, per cell and corner, one line on stderr per finished stage."""

from __future__ import annotations

import sys
import threading
import time
from typing import TextIO


class Progress:
    def __init__(self, stream: TextIO | None = None):
        self.stream = stream if stream is not None else sys.stderr
        self.started = time.monotonic()
        self.lock = threading.Lock()
        self.counts: dict[tuple[str, str], list[int]] = {}

    def submitted(self, cell: str, corner: str, runs: int) -> None:
        with self.lock:
            self.counts.setdefault((cell, corner), [0, 0])[1] += runs

    def finished(self, cell: str, corner: str, runs: int, stage: str) -> None:
        with self.lock:
            counts = self.counts.setdefault((cell, corner), [0, 0])
            counts[0] += runs
            done = sum(item[0] for item in self.counts.values())
            total = sum(item[1] for item in self.counts.values())
            name = cell.removeprefix("sky130_fd_sc_hd__")
            # Grid refinement and grown windows start runs as the build goes, so the line gives the runs started
            # so far and never a total for the build.
            self.stream.write(
                f"[{time.monotonic() - self.started:.0f} s] {name} {corner}: {stage} done; "
                f"{counts[0]} of the {counts[1]} runs started so far are done, all cells {done} of {total}\n"
            )
            self.stream.flush()
