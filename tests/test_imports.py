"""Import layers of the package"""

import ast
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(os.path.dirname(__file__), "cases", "imports_circle")


def modules(root, package):
    """Dotted name and path of every module of a package under root."""
    found = {}
    for folder, _, names in os.walk(os.path.join(root, package)):
        for name in names:
            if not name.endswith(".py"):
                continue
            parts = os.path.relpath(os.path.join(folder, name), root)[:-3].split(os.sep)
            if parts[-1] == "__init__":
                parts = parts[:-1]
            found[".".join(parts)] = os.path.join(folder, name)
    return found


def imports(name, path, known):
    """Modules of the package that one module imports anywhere in its text, local imports included."""
    with open(path) as handle:
        tree = ast.parse(handle.read(), filename=path)
    package = name if path.endswith("__init__.py") else name.rpartition(".")[0]
    targets = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            candidates = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                anchor = package.split(".")[:len(package.split(".")) - node.level + 1]
                base = ".".join(anchor + ([base] if base else []))
            candidates = [base] + [f"{base}.{alias.name}" for alias in node.names]
        else:
            continue
        for candidate in candidates:
            # Importing a.b.c also runs a and a.b
            parts = candidate.split(".")
            for end in range(1, len(parts) + 1):
                prefix = ".".join(parts[:end])
                if prefix in known and prefix != name:
                    targets.add(prefix)
    return targets


def graph(root, package):
    """Imports of every module of a package; a package with no module raises FileNotFoundError."""
    found = modules(root, package)
    if not found:
        raise FileNotFoundError(f"{os.path.join(root, package)} holds no Python module")
    return {name: imports(name, path, found) for name, path in found.items()}


def circles(edges):
    """Every set of two or more modules that reach each other, by Tarjan's strongly connected components."""
    index, low, stack, on_stack, result = {}, {}, [], set(), []

    def visit(node):
        index[node] = low[node] = len(index)
        stack.append(node)
        on_stack.add(node)
        for target in sorted(edges[node]):
            if target not in index:
                visit(target)
                low[node] = min(low[node], low[target])
            elif target in on_stack:
                low[node] = min(low[node], index[target])
        if low[node] == index[node]:
            members = []
            while True:
                member = stack.pop()
                on_stack.discard(member)
                members.append(member)
                if member == node:
                    break
            if len(members) > 1:
                result.append(sorted(members))

    for node in sorted(edges):
        if node not in index:
            visit(node)
    return result


def layers(edges):
    """Layer of every module: 0 for one that imports none of the package, else one above its highest import."""
    level = {}

    def depth(node):
        if node not in level:
            level[node] = 1 + max((depth(target) for target in edges[node]), default=-1)
        return level[node]

    for node in edges:
        depth(node)
    return level


def test_package_has_no_import_circle():
    edges = graph(ROOT, "javelin_bias")
    print(f"{len(edges)} modules, {sum(len(targets) for targets in edges.values())} imports")
    found = circles(edges)
    assert not found, f"import circles: {found}"
    for name, level in sorted(layers(edges).items(), key=lambda item: (item[1], item[0])):
        print(f"layer {level}: {name} imports {', '.join(sorted(edges[name])) or 'nothing of the package'}")


def test_planted_circle_through_a_local_import_is_found():
    edges = graph(CASES, "circle")
    print(edges)
    assert edges["circle.limits"] == {"circle", "circle.numbers"}
    assert circles(edges) == [["circle.limits", "circle.numbers"]]


def test_layered_package_passes_with_absolute_and_relative_imports():
    edges = graph(CASES, "layers")
    print(edges)
    assert edges["layers.top"] == {"layers", "layers.base", "layers.middle"}
    assert circles(edges) == []
    assert layers(edges) == {"layers": 0, "layers.base": 0, "layers.middle": 1, "layers.top": 2}


def test_garbled_module_is_refused(tmp_path):
    (tmp_path / "broken").mkdir()
    (tmp_path / "broken" / "__init__.py").write_text('"""Broken"""\n')
    (tmp_path / "broken" / "parts.py").write_text("from broken import (\n")
    with pytest.raises(SyntaxError):
        graph(str(tmp_path), "broken")


def test_missing_package_is_refused(tmp_path):
    with pytest.raises(FileNotFoundError):
        graph(str(tmp_path), "nokit")
