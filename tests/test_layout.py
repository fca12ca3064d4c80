import ast
import subprocess
import sys

import pytest

from vaspread.__main__ import STAGES
from vaspread.spec import ROOT

PACKAGE = ROOT / "vaspread"
LONGEST = 400                        # lines of one file of the package


def module_name(path):
    parts = path.relative_to(ROOT).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def imports(path):
    """Modules of the package that one file imports, with relative imports resolved."""
    name = module_name(path)
    package = name if path.name == "__init__.py" else name.rpartition(".")[0]
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            found |= {alias.name for alias in node.names}
        elif isinstance(node, ast.ImportFrom):
            base = package
            for _ in range(node.level - 1):
                base = base.rpartition(".")[0]
            base = f"{base}.{node.module}" if node.level and node.module else base if node.level else node.module
            found.add(base)
            found |= {f"{base}.{alias.name}" for alias in node.names}
    return found


def graph():
    files = {module_name(path): path for path in PACKAGE.rglob("*.py")}
    return {name: sorted(imports(path) & set(files) - {name}) for name, path in files.items()}


def cycle(edges):
    """One import cycle as a list of modules, or None."""
    state, stack = {}, []

    def visit(node):
        state[node] = "open"
        stack.append(node)
        for other in edges.get(node, []):
            if state.get(other) == "open":
                return stack[stack.index(other):] + [other]
            if other not in state:
                found = visit(other)
                if found:
                    return found
        stack.pop()
        state[node] = "done"
        return None

    for node in sorted(edges):
        if node not in state:
            found = visit(node)
            if found:
                return found
    return None


# IMPORTS

def test_no_module_of_the_package_imports_itself_back():
    assert cycle(graph()) is None


@pytest.mark.parametrize("edges, expected", [
    ({"a": ["b"], "b": ["a"]}, ["a", "b", "a"]),
    ({"a": ["b"], "b": ["c"], "c": ["a"]}, ["a", "b", "c", "a"]),
    ({"a": ["b", "c"], "b": ["c"], "c": []}, None),
])
def test_cycle_search(edges, expected):
    assert cycle(edges) == expected


@pytest.mark.parametrize("stage", list(STAGES))
def test_a_stage_imports_alone_and_loads_no_other_stage(stage):
    code = (f"import sys, vaspread.stages.{stage}\n"
            f"print(' '.join(sorted(name for name in sys.modules if name.startswith('vaspread.stages.'))))")
    completed = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert completed.returncode == 0, completed.stderr
    assert completed.stdout.split() == [f"vaspread.stages.{stage}"]


def test_every_stage_module_is_a_stage_of_the_command_line():
    modules = {path.stem for path in (PACKAGE / "stages").glob("*.py") if path.stem != "__init__"}
    assert modules == set(STAGES)
    assert list(STAGES) == ["prepare", "maxload", "nominal", "capacitance", "sample", "lvf", "independent",
                            "globalset", "reduce", "kfactor", "write", "verilog", "datasheet"]


# SIZE AND NGSPICE

def test_no_file_of_the_package_is_longer_than_the_limit():
    lengths = {module_name(path): len(path.read_text().splitlines()) for path in PACKAGE.rglob("*.py")}
    assert {name: count for name, count in lengths.items() if count > LONGEST} == {}


def starts_ngspice(path):
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Call) and node.args and isinstance(node.args[0], (ast.List, ast.Tuple)):
            first = node.args[0].elts[0] if node.args[0].elts else None
            if isinstance(first, ast.Constant) and first.value == "ngspice":
                return True
    return False


def test_only_the_runner_starts_ngspice():
    assert [module_name(path) for path in PACKAGE.rglob("*.py") if starts_ngspice(path)] == ["vaspread.simulate"]
