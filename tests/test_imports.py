"""Imports of the package"""

import ast
import importlib
from pathlib import Path

PACKAGE = Path(__file__).resolve().parents[1] / "wakeref"


def imported(path, modules):
    """Modules of the package that a source file imports, at the top or inside a function."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.ImportFrom) and node.level == 0 and node.module:
            if node.module == "wakeref":
                found.update(alias.name for alias in node.names if alias.name in modules)
            elif node.module.startswith("wakeref."):
                found.add(node.module.split(".")[1])
        elif isinstance(node, ast.Import):
            found.update(alias.name.split(".")[1] for alias in node.names if alias.name.startswith("wakeref."))
    return found & modules


def graph():
    modules = {path.stem for path in PACKAGE.glob("*.py") if path.stem != "__init__"}
    return {name: imported(PACKAGE / f"{name}.py", modules) for name in sorted(modules)}


def circle(edges):
    """One import circle as a list of modules that ends where it starts, or None."""
    state = {}

    def visit(name, trail):
        state[name] = "open"
        for other in sorted(edges.get(name, ())):
            if state.get(other) == "open":
                return trail[trail.index(other):] + [other]
            if other not in state:
                found = visit(other, trail + [other])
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


def test_finder_sees_a_planted_circle():
    planted = {"bench": {"macro", "model"}, "model": {"macro"}, "macro": {"bench"}}
    found = circle(planted)
    print(f"imports: planted graph gives the circle {found}")
    assert found is not None and found[0] == found[-1] and len(found) == 3
    assert circle({"bench": {"macro", "model"}, "model": {"macro"}, "macro": set()}) is None


def test_package_has_no_import_circle():
    edges = graph()
    for name, others in edges.items():
        print(f"imports: {name} -> {', '.join(sorted(others)) or 'nothing of the package'}")
    assert {"bench", "macro", "model"} <= set(edges)
    assert {"macro", "model"} <= edges["bench"] and "bench" not in edges["model"]
    found = circle(edges)
    assert found is None, f"import circle {' -> '.join(found)}"

    # Import each module on its own as well, which fails on a circle that reaches a missing name
    for name in edges:
        importlib.import_module(f"wakeref.{name}")
    print(f"imports: {len(edges)} modules import without a circle")
