import ast
from pathlib import Path

from ignis import ROOT


def graph(top: Path, package: str) -> dict[str, set[str]]:
    """Modules of a package and the modules of the same package that each imports, at any depth of its body."""
    modules = {}
    for path in (top / package).rglob("*.py"):
        parts = path.relative_to(top).with_suffix("").parts
        modules[".".join(parts[:-1] if parts[-1] == "__init__" else parts)] = path
    edges = {name: set() for name in modules}
    for name, path in modules.items():
        for node in ast.walk(ast.parse(path.read_text(), str(path))):
            if isinstance(node, ast.ImportFrom) and node.module and node.level == 0:
                for alias in node.names:
                    full = f"{node.module}.{alias.name}"
                    edges[name].add(full if full in modules else node.module)
            elif isinstance(node, ast.Import):
                edges[name].update(alias.name for alias in node.names)
    # a package's own __init__ is not a step of a loop: importing a module runs it first anyway
    return {name: {other for other in found if other in modules and not name.startswith(other + ".")}
            for name, found in edges.items()}


def loops(edges: dict[str, set[str]]) -> list[list[str]]:
    found, state = [], {}

    def visit(name, path):
        state[name] = "open"
        for other in sorted(edges[name]):
            if state.get(other) == "open":
                found.append(path[path.index(other):] + [name, other])
            elif other not in state:
                visit(other, path + [name])
        state[name] = "done"

    for name in sorted(edges):
        if name not in state:
            visit(name, [])
    return found


def test_no_import_loop_in_the_package():
    assert loops(graph(ROOT, "ignis")) == []


def test_a_loop_through_a_function_body_is_found(tmp_path):
    package = tmp_path / "pkg"
    package.mkdir()
    (package / "__init__.py").write_text("")
    (package / "low.py").write_text("def f():\n    from pkg import high\n    return high\n")
    (package / "high.py").write_text("from pkg import low\n")
    (package / "side.py").write_text("from pkg import low\n")
    assert loops(graph(tmp_path, "pkg")) == [["pkg.high", "pkg.low", "pkg.high"]]
