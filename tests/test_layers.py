import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "src" / "tats"
PARENTS = ("tats", "tats.bound", "tats.sizing", "tats.layout")


def module_name(path: Path) -> str:
    parts = path.with_suffix("").relative_to(PACKAGE.parent).parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def imports(source: str) -> set[str]:
    """Every tats module that a source imports, at the top or inside a function."""
    found = set()
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, ast.ImportFrom) and node.module and node.module.split(".")[0] == "tats":
            if node.module in PARENTS:
                found |= {f"{node.module}.{alias.name}" for alias in node.names}
            else:
                found.add(node.module)
        elif isinstance(node, ast.Import):
            found |= {alias.name for alias in node.names if alias.name.split(".")[0] == "tats"}
    return found


def cycles(graph: dict[str, set[str]]) -> list[list[str]]:
    """Every circle of imports that a depth-first walk meets, each from its first module back to it."""
    state: dict[str, int] = {}
    found = []

    def visit(module: str, stack: list[str]) -> None:
        state[module] = 1
        stack.append(module)
        for other in sorted(graph.get(module, ())):
            if other not in graph:
                continue
            if state.get(other) == 1:
                found.append(stack[stack.index(other):] + [other])
            elif other not in state:
                visit(other, stack)
        stack.pop()
        state[module] = 2

    for module in sorted(graph):
        if module not in state:
            visit(module, [])
    return found


def package_graph() -> dict[str, set[str]]:
    return {module_name(path): imports(path.read_text()) for path in PACKAGE.rglob("*.py")}


def test_no_module_of_the_package_imports_in_a_circle():
    assert cycles(package_graph()) == []


def test_waveform_reading_and_stimulus_import_no_bench_code():
    graph = package_graph()
    assert graph["tats.waves"] == set() and graph["tats.stimulus"] == set()
    for figures in ("tats.eye", "tats.measure", "tats.laser"):
        assert "tats.benches" not in graph[figures]


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_a_circle_is_found_from_either_end(order):
    first, second = order
    graph = {first: {second}, second: {"c"}, "c": {first}, "d": {first}}
    assert [set(circle) for circle in cycles(graph)] == [{"a", "b", "c"}]


def test_an_import_inside_a_function_counts():
    assert imports("def f():\n    from tats import eye\n") == {"tats.eye"}
    assert imports("import numpy\n") == set()
