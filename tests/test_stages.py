import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "stages"
# lowest first; the modules at the package root (the command line) sit above every stage
STAGES = ["layout", "models", "block", "study"]
TOP = len(STAGES)


class StageError(RuntimeError):
    pass


def modules(package):
    """{dotted name: path} of every module under a package folder."""
    found = {}
    for path in sorted(package.rglob("*.py")):
        parts = path.relative_to(package.parent).with_suffix("").parts
        if parts[-1] == "__init__":
            parts = parts[:-1]
        found[".".join(parts)] = path
    return found


def stage(name):
    parts = name.split(".")
    if len(parts) > 1 and parts[1] in STAGES:
        return STAGES.index(parts[1])
    if len(parts) <= 2:
        return TOP
    raise StageError(f"{name} lies in no stage ({', '.join(STAGES)})")


def defined(path):
    """The names that a module binds at its top level."""
    names = set()
    for node in ast.parse(path.read_text(), str(path)).body:
        if isinstance(node, (ast.FunctionDef, ast.ClassDef)):
            names.add(node.name)
        elif isinstance(node, ast.Assign):
            names.update(target.id for target in node.targets if isinstance(target, ast.Name))
        elif isinstance(node, (ast.Import, ast.ImportFrom)):
            names.update((alias.asname or alias.name).split(".")[0] for alias in node.names)
    return names


def imported(name, path, known):
    """The package's modules that one module imports, at any depth of its code."""
    package = name if path.name == "__init__.py" else name.rsplit(".", 1)[0]
    try:
        tree = ast.parse(path.read_text(), str(path))
    except SyntaxError as error:
        raise StageError(f"{path}: {error}") from None
    root = name.split(".")[0]
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            targets = [alias.name for alias in node.names if alias.name.split(".")[0] == root]
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                base = package.split(".")
                base = base[:len(base) - node.level + 1]
                source = ".".join(base + ([node.module] if node.module else []))
            else:
                source = node.module or ""
            if source.split(".")[0] != root:
                continue
            targets = []
            for alias in node.names:
                if f"{source}.{alias.name}" in known:
                    targets.append(f"{source}.{alias.name}")
                elif source in known and alias.name in defined(known[source]):
                    targets.append(source)
                else:
                    raise StageError(f"{name} imports {alias.name} from {source}, which is not a module of "
                                     "the package or a name it defines")
        else:
            continue
        for target in targets:
            if target not in known:
                raise StageError(f"{name} imports {target}, which is not a module of the package")
            found.add(target)
    found.discard(name)
    return found


def graph(package):
    known = modules(package)
    return {name: imported(name, path, known) for name, path in known.items()}


def upward(edges):
    """Every import of a module from a stage above its own, as (importer, imported)."""
    return sorted((name, target) for name, targets in edges.items() for target in targets
                  if stage(target) > stage(name))


def cycle(edges):
    """One import cycle as a list of modules, or None."""
    state = {}

    def visit(name, trail):
        state[name] = "open"
        for target in sorted(edges[name]):
            if state.get(target) == "open":
                return trail[trail.index(target):] + [target]
            if target not in state:
                found = visit(target, trail + [target])
                if found:
                    return found
        state[name] = "done"
        return None

    for name in sorted(edges):
        if name not in state:
            found = visit(name, [name])
            if found:
                return found
    return None


def test_the_package_imports_only_its_own_stage_and_the_stages_below():
    edges = graph(ROOT / "quflat")
    assert {name.split(".")[1] for name in edges if name.count(".") == 2} == set(STAGES)
    assert upward(edges) == []
    assert cycle(edges) is None


def test_an_import_from_a_higher_stage_fails():
    edges = graph(CASES / "upward" / "quflat")
    assert upward(edges) == [("quflat.models.clock", "quflat.study.spread")]
    assert cycle(edges) is None


def test_an_import_cycle_within_a_stage_fails():
    edges = graph(CASES / "cycle" / "quflat")
    assert upward(edges) == []
    assert cycle(edges) == ["quflat.block.dualrail", "quflat.block.gf16", "quflat.block.dualrail"]


def test_a_function_level_import_counts():
    edges = graph(CASES / "cycle" / "quflat")
    assert "quflat.block.dualrail" in edges["quflat.block.gf16"]


@pytest.mark.parametrize("case, message", [("garbled", "invalid syntax|was never closed"),
                                           ("unknown", "not a module of the package"),
                                           ("outside", "lies in no stage")])
def test_an_unreadable_tree_fails(case, message):
    with pytest.raises(StageError, match=message):
        upward(graph(CASES / case / "quflat"))
