import ast
from pathlib import Path

import pytest

ANALYSIS = Path(__file__).resolve().parents[1] / "analysis"


def _target(dotted, package, modules):
    if dotted == package:
        return "__init__"
    if dotted.startswith(package + "."):
        name = dotted[len(package) + 1:].split(".")[0]
        return name if name in modules else None
    return None


def imports(folder, package):
    """Each module of a flat package with the package's modules that it imports, anywhere in its file.

    Imports inside functions count, and so does importlib.import_module or __import__ of a
    literal name. A name imported from the package itself that is not one of its modules is
    taken from __init__.
    """
    paths = sorted(Path(folder).glob("*.py"))
    if not paths:
        raise FileNotFoundError(f"{folder}: no modules of package {package}")
    modules = {path.stem for path in paths}
    graph = {}
    for path in paths:
        tree = ast.parse(path.read_text(), filename=str(path))
        found = set()
        for node in ast.walk(tree):
            if isinstance(node, ast.Import):
                found |= {_target(alias.name, package, modules) for alias in node.names}
            elif isinstance(node, ast.ImportFrom):
                if node.level > 1:
                    continue
                base = package if node.level == 1 else node.module
                if node.level == 1 and node.module:
                    base = f"{package}.{node.module}"
                if base == package:
                    found |= {alias.name if alias.name in modules else "__init__" for alias in node.names}
                else:
                    found.add(_target(base, package, modules))
            elif isinstance(node, ast.Call) and node.args and isinstance(node.args[0], ast.Constant) \
                    and isinstance(node.args[0].value, str):
                function = node.func.attr if isinstance(node.func, ast.Attribute) else getattr(node.func, "id", None)
                if function in ("import_module", "__import__"):
                    found.add(_target(node.args[0].value, package, modules))
        graph[path.stem] = found - {None}
    return graph


def circle(graph):
    """One circle of the graph, as the modules along it with the first repeated at the end, or None."""
    state = {}
    path = []

    def visit(module):
        state[module] = "open"
        path.append(module)
        for other in sorted(graph.get(module, ())):
            if state.get(other) == "open":
                return path[path.index(other):] + [other]
            if other not in state:
                found = visit(other)
                if found:
                    return found
        path.pop()
        state[module] = "done"
        return None

    for module in sorted(graph):
        if module not in state:
            found = visit(module)
            if found:
                return found
    return None


def package(tmp_path, files):
    folder = tmp_path / "pkg"
    folder.mkdir()
    (folder / "__init__.py").write_text("")
    for name, text in files.items():
        (folder / f"{name}.py").write_text(text)
    return folder


# the analysis package

def test_the_analysis_package_has_no_import_circle():
    graph = imports(ANALYSIS, "analysis")

    # an edge that every version of the package has, so that a reader that finds nothing fails here
    assert "decks" in graph["record"]
    found = circle(graph)
    assert found is None, "import circle in analysis: " + " -> ".join(found)


# the graph on small packages

FORMS = {
    "from package": "from pkg import {name}\n",
    "from module": "from pkg.{name} import value\n",
    "import module": "import pkg.{name}\n",
    "import module as": "import pkg.{name} as other\n",
    "relative package": "from . import {name}\n",
    "relative module": "from .{name} import value\n",
    "import_module": "import importlib\nimportlib.import_module('pkg.{name}')\n",
    "inside a function": "def late():\n    from pkg import {name}\n    return {name}\n",
}


@pytest.mark.parametrize("form", list(FORMS))
def test_each_form_of_import_is_an_edge(tmp_path, form):
    graph = imports(package(tmp_path, {"alpha": FORMS[form].format(name="beta"), "beta": ""}), "pkg")
    assert graph == {"__init__": set(), "alpha": {"beta"}, "beta": set()}


@pytest.mark.parametrize("first, second", [("alpha", "beta"), ("beta", "alpha")])
def test_circle_of_two(tmp_path, first, second):
    # one edge at module level and the other inside a function, in both orders
    folder = package(tmp_path, {first: FORMS["from module"].format(name=second) + "import pkg.gamma\n",
                                second: FORMS["inside a function"].format(name=first), "gamma": ""})
    assert circle(imports(folder, "pkg")) == ["alpha", "beta", "alpha"]


@pytest.mark.parametrize("order", [("alpha", "beta", "gamma"), ("alpha", "gamma", "beta")])
def test_circle_of_three(tmp_path, order):
    files = {name: FORMS["from package"].format(name=order[(k + 1) % 3]) for k, name in enumerate(order)}
    files["delta"] = "from pkg import alpha\n"
    assert circle(imports(package(tmp_path, files), "pkg")) == [*order, order[0]]


def test_acyclic_package_passes(tmp_path):
    # two paths to one module, and a name taken from __init__, are no circle
    folder = package(tmp_path, {"alpha": "from pkg import beta, gamma\n", "beta": "from pkg.delta import value\n",
                                "gamma": "def late():\n    import pkg.delta\n", "delta": "from pkg import VERSION\n",
                                "outside": "import os\nfrom pathlib import Path\n"})
    graph = imports(folder, "pkg")
    assert graph == {"__init__": set(), "alpha": {"beta", "gamma"}, "beta": {"delta"}, "gamma": {"delta"},
                     "delta": {"__init__"}, "outside": set()}
    assert circle(graph) is None


def test_module_importing_itself_is_a_circle(tmp_path):
    assert circle(imports(package(tmp_path, {"alpha": "from pkg import alpha\n"}), "pkg")) == ["alpha", "alpha"]


def test_a_file_that_does_not_parse_fails(tmp_path):
    folder = package(tmp_path, {"alpha": "from pkg import beta\n", "beta": "def broken(:\n"})
    with pytest.raises(SyntaxError):
        imports(folder, "pkg")


def test_a_folder_without_modules_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="no modules"):
        imports(tmp_path / "none", "pkg")


@pytest.mark.xfail(strict=True, reason="known miss: a module name built at run time is not read from the source")
def test_computed_module_name_is_an_edge(tmp_path):
    folder = package(tmp_path, {"alpha": "import importlib\nimportlib.import_module('pkg.' + 'beta')\n",
                                "beta": "from pkg import alpha\n"})
    assert circle(imports(folder, "pkg")) == ["alpha", "beta", "alpha"]
