import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PACKAGES = ("model", "benches")


def local_modules():
    return {f"{package}.{path.stem}" for package in PACKAGES for path in (ROOT / package).glob("*.py")}


def imported(source, package, known):
    """Project modules that a source imports anywhere in it, functions included."""
    found = set()
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, ast.Import):
            names = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            base = package if node.level else node.module or ""
            if node.level and node.module:
                base = f"{package}.{node.module}"
            names = [base] + [f"{base}.{alias.name}" for alias in node.names]
        else:
            continue
        for name in names:
            # benches put their own folder on the path, so a bare name may be a bench
            candidates = [name] + [f"{other}.{name}" for other in PACKAGES]
            found |= {candidate for candidate in candidates if candidate in known or candidate == "benches"}
    return found


def model_graph():
    known = local_modules()
    return {f"model.{path.stem}": imported(path.read_text(), "model", known) - {f"model.{path.stem}"}
            for path in sorted((ROOT / "model").glob("*.py"))}


def cycle(graph):
    """One import circle of the graph as a list of modules, first one repeated at the end, or None."""
    done, path = set(), []

    def visit(node):
        if node in path:
            return path[path.index(node):] + [node]
        if node in done:
            return None
        path.append(node)
        for target in sorted(graph.get(node, ())):
            found = visit(target)
            if found:
                return found
        path.pop()
        done.add(node)
        return None

    for node in sorted(graph):
        found = visit(node)
        if found:
            return found
    return None


# CHECKER

def test_imports_are_found_inside_functions_and_from_benches():
    source = ("from model import link, run\nimport numpy\n\n"
              "def main():\n    from benches import lane as lane_bench\n    import model.plots\n"
              "    from . import cosim\n    import lane\n")
    known = {"model.link", "model.run", "model.plots", "model.cosim", "benches.lane"}
    assert imported(source, "model", known) == known | {"benches"}


def test_a_garbled_module_fails():
    with pytest.raises(SyntaxError):
        imported("def broken(:\n    import model.run\n", "model", {"model.run"})


def test_the_cycle_finder_on_known_graphs():
    planted = {"a": {"b"}, "b": {"c"}, "c": {"a", "d"}, "d": set(), "e": {"a"}}
    assert cycle(planted) == ["a", "b", "c", "a"]
    assert cycle({"a": {"a"}}) == ["a", "a"]
    assert cycle({"top": {"left", "right"}, "left": {"bottom"}, "right": {"bottom"}, "bottom": set()}) is None


# MODEL

def test_the_model_imports_no_bench():
    graph = model_graph()
    assert {"model.blocks", "model.channel", "model.link", "model.run"} <= set(graph)
    assert "model.channel" in graph["model.blocks"]
    offenders = {module: sorted(name for name in targets if name.startswith("benches"))
                 for module, targets in graph.items()}
    assert not {module: names for module, names in offenders.items() if names}


def test_the_model_has_no_import_circle():
    assert cycle(model_graph()) is None
