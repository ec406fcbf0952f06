import ast
import shutil
from pathlib import Path

import pytest

import threshager

STAGES = ("kit", "spice", "shifts", "characterise", "model", "formats", "timing", "studies")
TOP = ("cli", "build")
PACKAGE = Path(threshager.__file__).parent
PLANTED = Path(__file__).parent / "cases" / "layout" / "planted"


class LayoutError(ValueError):
    pass


def modules(root: Path) -> dict[str, Path]:
    """Every module of a package by its dotted name under the package."""
    if not root.is_dir():
        raise LayoutError(f"no package at {root}")
    found = {}
    for path in sorted(root.rglob("*.py")):
        parts = path.relative_to(root).with_suffix("").parts
        found[".".join(parts[:-1] if parts[-1] == "__init__" else parts)] = path
    return found


def imported(name: str, path: Path, known: dict[str, Path], package: str) -> set[str]:
    """The package's modules a module imports anywhere in it, relative imports resolved."""
    try:
        tree = ast.parse(path.read_text(), str(path))
    except SyntaxError as error:
        raise LayoutError(f"{path} does not parse: {error}") from error
    here = name.split(".") if name else []
    if path.name != "__init__.py":
        here = here[:-1]
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom):
            if node.level:
                if node.level - 1 > len(here):
                    raise LayoutError(f"{path}:{node.lineno} imports above the package")
                base = here[:len(here) - (node.level - 1)]
            elif node.module and (node.module == package or node.module.startswith(package + ".")):
                base = []
                node_module = node.module[len(package):].lstrip(".")
                node = ast.ImportFrom(module=node_module or None, names=node.names, level=0, lineno=node.lineno)
            else:
                continue
            target = ".".join(base + (node.module.split(".") if node.module else []))
            for alias in node.names:
                candidate = f"{target}.{alias.name}" if target else alias.name
                found.add(candidate if candidate in known else target)
        elif isinstance(node, ast.Import):
            for alias in node.names:
                if alias.name.startswith(package + "."):
                    found.add(alias.name[len(package) + 1:])
    found.discard(name)
    found.discard("")
    return found


def stage_of(name: str) -> str:
    return name.split(".")[0]


def violations(root: Path, package: str) -> list[str]:
    """Modules in the flat place, imports of a later stage or of the top, and every circle of imports."""
    known = modules(root)
    graph = {name: imported(name, path, known, package) for name, path in known.items()}
    rank = {stage: index for index, stage in enumerate(STAGES)}
    found = []
    for name in known:
        if name and "." not in name and name not in STAGES and name not in TOP:
            found.append(f"{name} lies in the flat place, outside the stages {', '.join(STAGES)}")
    for name, targets in sorted(graph.items()):
        stage = stage_of(name)
        if stage not in rank:
            continue
        for target in sorted(targets):
            other = stage_of(target)
            if other in TOP:
                found.append(f"{name} imports {target}, which only orders the stages")
            elif other in rank and rank[other] > rank[stage]:
                found.append(f"{name} ({stage}) imports {target} of the later stage {other}")

    # circles, each reported once from its first module by name
    reported = set()
    for start in sorted(graph):
        trail, stack = [], [(start, iter(sorted(graph[start])))]
        on_trail = {start}
        trail.append(start)
        while stack:
            node, children = stack[-1]
            child = next(children, None)
            if child is None:
                stack.pop()
                on_trail.discard(trail.pop())
                continue
            if child == start:
                circle = trail + [start]
                key = frozenset(circle)
                if key not in reported:
                    reported.add(key)
                    found.append("circle of imports: " + " -> ".join(circle))
            elif child not in on_trail and child > start and child in graph:
                on_trail.add(child)
                trail.append(child)
                stack.append((child, iter(sorted(graph[child]))))
    return found


def test_the_package_follows_the_stages():
    assert violations(PACKAGE, "threshager") == []


def test_every_stage_is_a_subpackage_with_modules():
    for stage in STAGES:
        assert (PACKAGE / stage / "__init__.py").is_file(), stage
        assert len(list((PACKAGE / stage).glob("*.py"))) > 1, stage
    assert sorted(path.stem for path in PACKAGE.glob("*.py")) == ["__init__", "build", "cli"]


def test_the_planted_package_is_refused():
    found = violations(PLANTED, "planted")
    assert "kit.early (kit) imports timing.late of the later stage timing" in found
    assert "circle of imports: kit.alpha -> kit.beta -> kit.alpha" in found
    # a later stage may import an earlier one, and a module of the same stage is no circle by itself
    assert not [item for item in found if "timing.late (timing)" in item or "kit.plain" in item]
    assert len(found) == 2, found


def test_a_module_in_the_flat_place_and_an_import_of_the_top_are_refused(tmp_path):
    root = tmp_path / "planted"
    shutil.copytree(PLANTED, root)
    (root / "kit" / "early.py").unlink()
    (root / "kit" / "alpha.py").write_text("VALUE = 1\n")
    (root / "stray.py").write_text("from .kit import plain\n")
    (root / "build.py").write_text("from .kit import plain\n")
    (root / "kit" / "orders.py").write_text("from .. import build\n")
    found = violations(root, "planted")
    assert found == ["stray lies in the flat place, outside the stages " + ", ".join(STAGES),
                     "kit.orders imports build, which only orders the stages"]


def test_absolute_imports_are_read_as_the_relative_ones(tmp_path):
    root = tmp_path / "planted"
    shutil.copytree(PLANTED, root)
    (root / "kit" / "early.py").write_text("import planted.timing.late\nfrom planted.timing import late\n")
    found = violations(root, "planted")
    assert "kit.early (kit) imports timing.late of the later stage timing" in found


def test_a_module_that_does_not_parse_or_a_missing_package_fails(tmp_path):
    root = tmp_path / "planted"
    shutil.copytree(PLANTED, root)
    (root / "kit" / "plain.py").write_text("from . import (beta\n")
    with pytest.raises(LayoutError, match="does not parse"):
        violations(root, "planted")
    with pytest.raises(LayoutError, match="no package"):
        violations(tmp_path / "none", "planted")
