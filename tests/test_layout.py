# ----------------------------------------------------------------------------
# test_layout.py  The package laid out by stage: imports run one way
# ----------------------------------------------------------------------------
# Stages in the order of the data flow; a module may import its own stage and
# the stages below it. timing and drift both stand on liberty, and neither
# imports the other. cli.py and __main__.py stand above every stage.

import ast
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

RANKS = {"core": 0, "ring": 1, "liberty": 2, "timing": 3, "drift": 3}
TOP = ("judro", "judro.cli", "judro.__main__")


def module_name(package, path):
    parts = path.relative_to(package.parent).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def imports(package):
    """Every judro module that each module of the package imports, at any
    depth of its code: {module: {imported module, ...}}."""
    modules = {module_name(package, path): path for path in sorted(package.rglob("*.py"))}
    packages = {name for name, path in modules.items() if path.name == "__init__.py"}
    found = {}
    for name, path in modules.items():
        targets = set()
        for node in ast.walk(ast.parse(path.read_text(), str(path))):
            if isinstance(node, ast.ImportFrom) and node.level:
                raise AssertionError(f"{name}: relative import, which the walk cannot place")
            if isinstance(node, ast.ImportFrom) and node.module and node.module.split(".")[0] == "judro":
                for alias in node.names:
                    # A name taken from a package is one of its modules: no
                    # __init__.py defines a name that another module imports.
                    whole = f"{node.module}.{alias.name}"
                    targets.add(whole if whole in modules or node.module in packages else node.module)
            elif isinstance(node, ast.Import):
                targets.update(alias.name for alias in node.names if alias.name.split(".")[0] == "judro")
        unknown = sorted(target for target in targets if target not in modules)
        if unknown:
            raise AssertionError(f"{name}: imports {', '.join(unknown)}, which the package does not hold")
        found[name] = targets - {name}
    return found


def stage(module):
    if module in TOP:
        return None
    parts = module.split(".")
    if len(parts) < 2 or parts[1] not in RANKS:
        raise AssertionError(f"{module} lies in no stage of {', '.join(RANKS)}")
    return parts[1]


def upward(graph):
    """Imports of a higher stage or of the peer stage, and imports of the
    command line from a stage, as "module -> module"."""
    found = []
    for module, targets in sorted(graph.items()):
        own = stage(module)
        for target in sorted(targets):
            other = stage(target)
            if own is None or other == own or target == "judro":
                continue
            if other is None or RANKS[other] >= RANKS[own]:
                found.append(f"{module} -> {target}")
    return found


def circles(graph):
    """Each circle of modules that import each other, as a list of names
    that starts and ends on the same module."""
    found, state = [], {}

    def visit(module, trail):
        state[module] = "open"
        for target in sorted(graph[module]):
            if state.get(target) == "open":
                found.append(trail[trail.index(target):] + [target] if target in trail else [module, target])
            elif target not in state:
                visit(target, trail + [target])
        state[module] = "done"

    for module in sorted(graph):
        if module not in state:
            visit(module, [module])
    return found


def test_every_stage_imports_only_the_stages_below_it():
    graph = imports(ROOT / "judro")
    assert {stage(module) for module in graph} - {None} == set(RANKS)
    assert upward(graph) == []
    assert circles(graph) == []


# ----------------------------------------------------------------------------
# Planted imports in a copy
# ----------------------------------------------------------------------------

def copy(tmp_path):
    package = tmp_path / "judro"
    shutil.copytree(ROOT / "judro", package, ignore=shutil.ignore_patterns("__pycache__"))
    return package


def plant(path, line, inside=None):
    """Add an import at the top of a module, or as the first line of the
    body of function inside."""
    text = path.read_text()
    if inside is None:
        path.write_text(f"{line}\n{text}")
        return
    head = f"def {inside}("
    start = text.index(head)
    end = text.index(":\n", start) + 2
    path.write_text(text[:end] + f"    {line}\n" + text[end:])


def test_an_upward_import_in_a_copy_fails(tmp_path):
    package = copy(tmp_path)
    plant(package / "core" / "kit.py", "from judro.drift import signature")
    assert upward(imports(package)) == ["judro.core.kit -> judro.drift.signature"]


def test_an_upward_import_inside_a_function_fails(tmp_path):
    package = copy(tmp_path)
    plant(package / "ring" / "rings.py", "from judro.liberty import writer", inside="ring_figures")
    assert upward(imports(package)) == ["judro.ring.rings -> judro.liberty.writer"]


def test_an_import_between_peer_stages_fails(tmp_path):
    package = copy(tmp_path)
    plant(package / "drift" / "drift.py", "from judro.timing import sta")
    plant(package / "timing" / "sdf.py", "from judro.drift.signature import KINDS")
    assert upward(imports(package)) == ["judro.drift.drift -> judro.timing.sta",
                                        "judro.timing.sdf -> judro.drift.signature"]


def test_a_stage_that_imports_the_command_line_fails(tmp_path):
    package = copy(tmp_path)
    plant(package / "core" / "files.py", "from judro import cli")
    assert upward(imports(package)) == ["judro.core.files -> judro.cli"]


def test_two_modules_of_one_stage_that_import_each_other_fail(tmp_path):
    package = copy(tmp_path)
    plant(package / "core" / "kit.py", "from judro.core import config")
    graph = imports(package)
    assert upward(graph) == []
    assert circles(graph) == [["judro.core.config", "judro.core.kit", "judro.core.config"]]


def test_a_module_outside_every_stage_fails(tmp_path):
    package = copy(tmp_path)
    (package / "loose.py").write_text("from judro.core import kit\n")
    with pytest.raises(AssertionError, match="judro.loose lies in no stage"):
        upward(imports(package))


def test_an_import_of_a_missing_module_fails(tmp_path):
    package = copy(tmp_path)
    plant(package / "core" / "kit.py", "from judro.core import nomodule")
    with pytest.raises(AssertionError, match="judro.core.kit: imports judro.core.nomodule"):
        imports(package)


def test_a_garbled_module_fails(tmp_path):
    package = copy(tmp_path)
    (package / "core" / "kit.py").write_text("def broken(:\n")
    with pytest.raises(SyntaxError):
        imports(package)
