# ============================================================================
# test_characterise_imports.py   imports among the characteriser modules
# ============================================================================

import ast
import subprocess
import sys

import pytest

from conftest import ROOT

PACKAGE = "udtally.characterise"
FOLDER  = ROOT / "udtally" / "characterise"


def module_name(path, package=PACKAGE):
    return package if path.stem == "__init__" else f"{package}.{path.stem}"


def package_modules(folder=FOLDER, package=PACKAGE):
    return {module_name(path, package): path for path in sorted(folder.glob("*.py"))}


def imported(path, modules, package=PACKAGE):
    """Modules of the package that a file imports anywhere, in a function as well as at the top."""
    found = set()
    for statement in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(statement, ast.Import):
            names = [alias.name for alias in statement.names]
        elif isinstance(statement, ast.ImportFrom):
            if statement.level:
                base = package.rsplit(".", statement.level - 1)[0] if statement.level > 1 else package
                source = f"{base}.{statement.module}" if statement.module else base
            else:
                source = statement.module
            submodules = [f"{source}.{alias.name}" for alias in statement.names]
            names = [name for name in submodules if name in modules] or [source]
        else:
            continue
        found.update(name for name in names if name in modules)
    found.discard(module_name(path, package))
    return found


def import_graph(folder=FOLDER, package=PACKAGE):
    modules = package_modules(folder, package)
    return {name: imported(path, modules, package) for name, path in modules.items()}


def find_cycle(graph):
    """One import circle as a list of modules that starts and ends on the same one, or None."""
    state = {}

    def visit(name, trail):
        state[name] = "open"
        for other in sorted(graph[name]):
            if state.get(other) == "open":
                return trail[trail.index(other):] + [other]
            if other not in state:
                found = visit(other, trail + [other])
                if found:
                    return found
        state[name] = "done"
        return None

    for name in sorted(graph):
        if name not in state:
            found = visit(name, [name])
            if found:
                return found
    return None


# ----------------------------------------------------------------------------
# Package
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("module", sorted(package_modules()))
def test_module_imports_alone(module):
    done = subprocess.run([sys.executable, "-c", f"import {module}"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


def test_no_import_circle():
    graph = import_graph()
    assert any(graph.values())
    cycle = find_cycle(graph)
    assert cycle is None, " imports ".join(cycle)


# ----------------------------------------------------------------------------
# Checker
# ----------------------------------------------------------------------------

def write_package(folder, files):
    folder.mkdir()
    (folder / "__init__.py").write_text("")
    for name, text in files.items():
        (folder / f"{name}.py").write_text(text)
    return folder


def test_circle_through_a_function_import_is_found(tmp_path):
    folder = write_package(tmp_path / "pack", {
        "first":  "from pack.second import value\n",
        "second": "value = 1\n\n\ndef later():\n    from pack import first\n    return first\n",
        "third":  "import pack.first\nfrom . import second\n",
    })
    graph = import_graph(folder, "pack")
    assert graph == {"pack": set(), "pack.first": {"pack.second"}, "pack.second": {"pack.first"},
                     "pack.third": {"pack.first", "pack.second"}}
    assert find_cycle(graph) == ["pack.first", "pack.second", "pack.first"]


def test_relative_imports_are_resolved(tmp_path):
    folder = write_package(tmp_path / "pack", {
        "first":  "from .second import value\n",
        "second": "value = 1\n",
    })
    assert import_graph(folder, "pack")["pack.first"] == {"pack.second"}
    assert find_cycle(import_graph(folder, "pack")) is None
