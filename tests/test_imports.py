# Package import circles
import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


class GraphError(Exception):
    pass


def modules(package):
    """Dotted name and path of every module of a package folder."""
    package = Path(package)
    if not (package / "__init__.py").is_file():
        raise GraphError(f"{package} is not a package folder")
    found = {}
    for path in sorted(package.rglob("*.py")):
        parts = path.relative_to(package.parent).with_suffix("").parts
        if parts[-1] == "__init__":
            parts = parts[:-1]
        found[".".join(parts)] = path
    return found


def targets(name, path, node, known):
    """Modules of the package that one import statement loads."""
    is_package = path.name == "__init__.py"
    if isinstance(node, ast.Import):
        return [alias.name for alias in node.names if alias.name in known]

    # resolve the relative base against the module's own package
    if node.level:
        base = name.split(".") if is_package else name.split(".")[:-1]
        if node.level - 1 >= len(base):
            raise GraphError(f"{path} line {node.lineno} imports beyond the top package")
        base = base[:len(base) - (node.level - 1)]
        source = ".".join(base + ([node.module] if node.module else []))
    else:
        source = node.module or ""

    # an imported name is a submodule when the package holds one, otherwise it comes from source
    found = []
    for alias in node.names:
        submodule = f"{source}.{alias.name}"
        if submodule in known:
            found.append(submodule)
        elif source in known:
            found.append(source)
    return found


def import_graph(package):
    """Imports between the modules of a package, at module and function level."""
    known = modules(package)
    graph = {}
    for name, path in known.items():
        try:
            tree = ast.parse(path.read_text(), filename=str(path))
        except SyntaxError as error:
            raise GraphError(f"{path} cannot be parsed: {error}") from None
        edges = set()
        for node in ast.walk(tree):
            if isinstance(node, (ast.Import, ast.ImportFrom)):
                edges.update(targets(name, path, node, known))
        edges.discard(name)
        graph[name] = sorted(edges)
    return graph


def circles(graph, order=None):
    """Every circle met by a depth-first walk, each as a tuple that starts at its least name."""
    state = {}
    found = set()

    def visit(name, trail):
        state[name] = "open"
        trail.append(name)
        for other in graph[name]:
            if state.get(other) == "open":
                loop = trail[trail.index(other):]
                start = loop.index(min(loop))
                found.add(tuple(loop[start:] + loop[:start]))
            elif other not in state:
                visit(other, trail)
        trail.pop()
        state[name] = "done"

    for name in order or sorted(graph):
        if name not in state:
            visit(name, [])
    return sorted(found)


def test_package_has_no_circle():
    graph = import_graph(ROOT / "ennet")
    print(f"imports: {len(graph)} modules, {sum(map(len, graph.values()))} imports", flush=True)
    assert "ennet.reports" in graph and "ennet.design.sizing" in graph
    assert circles(graph) == []


def test_reports_reads_no_sizing_study():
    graph = import_graph(ROOT / "ennet")
    print(f"imports: ennet.reports loads {graph['ennet.reports']}", flush=True)
    assert "ennet.design.sizing" not in graph["ennet.reports"]
    assert "ennet.design.sensitivity" not in graph["ennet.reports"]


def test_circle_case_is_found():
    graph = import_graph(CASES / "import_circle")
    print(f"imports: case graph {graph}", flush=True)
    loop = ("import_circle.first", "import_circle.second", "import_circle.third")
    assert circles(graph) == [loop]


def test_circle_found_in_both_orders():
    graph = import_graph(CASES / "import_circle")
    forward = circles(graph, sorted(graph))
    backward = circles(graph, sorted(graph, reverse=True))
    print(f"imports: forward {forward}, backward {backward}", flush=True)
    assert forward == backward and len(forward) == 1


def test_function_level_import_counts():
    graph = import_graph(CASES / "import_circle")
    assert "import_circle.third" in graph["import_circle.second"]
    graph["import_circle.second"] = []
    print("imports: without the function-level import", flush=True)
    assert circles(graph) == []


def test_missing_package_fails(tmp_path):
    with pytest.raises(GraphError, match="not a package"):
        import_graph(tmp_path / "absent")


def test_garbled_module_fails():
    with pytest.raises(GraphError, match="cannot be parsed"):
        import_graph(CASES / "import_garbled")


def test_import_beyond_top_fails():
    with pytest.raises(GraphError, match="beyond the top"):
        import_graph(CASES / "import_beyond")
