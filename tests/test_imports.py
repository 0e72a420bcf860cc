"""Import cycles in hacklet"""

import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parent.parent / "hacklet"


def imports_of(text):
    """hacklet modules that a source imports anywhere, function bodies included."""
    found = set()
    for node in ast.walk(ast.parse(text)):
        if isinstance(node, ast.Import):
            found |= {alias.name.split(".")[1] for alias in node.names if alias.name.startswith("hacklet.")}
        elif isinstance(node, ast.ImportFrom) and node.module:
            if node.module == "hacklet":
                found |= {alias.name for alias in node.names}
            elif node.module.startswith("hacklet."):
                found.add(node.module.split(".")[1])
    return found


def package_graph():
    graph = {path.stem: imports_of(path.read_text()) for path in PACKAGE.glob("*.py")}
    return {name: {other for other in targets if other in graph} for name, targets in graph.items()}


def cycle(graph):
    """One import cycle as a list of modules, first one repeated at the end, or None."""
    state = {}

    def visit(name, trail):
        state[name] = "open"
        for other in sorted(graph.get(name, ())):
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


def test_imports_are_read_at_every_level():
    print("module, from and function-level imports of hacklet are all found")
    text = ("import os\nfrom hacklet import lane, spice as kit\nimport hacklet.model\n"
            "def run():\n    from hacklet.wire import LOADS\n    from numpy import pi\n")
    assert imports_of(text) == {"lane", "spice", "model", "wire"}


@pytest.mark.parametrize("graph, expected", [
    ({"lane": {"model"}, "model": {"pulses"}, "pulses": {"lane"}}, ["lane", "model", "pulses", "lane"]),
    ({"a": {"a"}}, ["a", "a"]),
    ({"lane": {"group", "model"}, "model": {"group"}, "group": set()}, None),
])
def test_cycle_finder(graph, expected):
    print(f"graph {graph}: cycle {expected}")
    assert cycle(graph) == expected


def test_hacklet_has_no_import_cycle():
    graph = package_graph()
    print(f"{len(graph)} modules of hacklet checked")
    assert {"group", "lane", "model"} <= set(graph)
    assert cycle(graph) is None, f"import cycle {' -> '.join(cycle(graph))}"
