"""The project's folders."""

from __future__ import annotations

import os
from pathlib import Path


def project_root() -> Path:
    """The checkout that holds decks/ and signoff/, from THRESHAGER_ROOT or the working folder up."""
    given = os.environ.get("THRESHAGER_ROOT")
    candidates = [Path(given)] if given else [Path.cwd(), *Path.cwd().parents]
    for folder in candidates:
        if (folder / "decks").is_dir() and (folder / "pyproject.toml").is_file():
            return folder.resolve()
    raise FileNotFoundError("no thresh-ager checkout (decks/ and pyproject.toml) in the working folder or above")


def build() -> Path:
    return project_root() / "build"


def runs_folder(*parts: str) -> Path:
    return build().joinpath("runs", *parts)
