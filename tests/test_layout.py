import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPICE_MAY_IMPORT = {"wisp_rail.rules", "wisp_rail.library", "wisp_rail.kit"}


def modules(package):
    """{dotted name: (path, is a package)} of every module under a package folder."""
    found = {}
    for path in sorted(Path(package).rglob("*.py")):
        parts = list(path.relative_to(Path(package).parent).with_suffix("").parts)
        is_package = parts[-1] == "__init__"
        if is_package:
            parts.pop()
        found[".".join(parts)] = (path, is_package)
    return found


def imports(package):
    """{module: set of modules of the same package that it imports}, lazy imports included."""
    every = modules(package)
    top = Path(package).name
    graph = {}
    for name, (path, is_package) in every.items():
        here = name if is_package else name.rpartition(".")[0]
        targets = set()
        for node in ast.walk(ast.parse(path.read_text(), str(path))):
            if isinstance(node, ast.Import):
                targets |= {alias.name for alias in node.names}
            elif isinstance(node, ast.ImportFrom):
                base = here.split(".")
                if node.level:
                    base = base[:len(base) - node.level + 1]
                base = ".".join(base + ([node.module] if node.module else [])) if node.level else node.module
                for alias in node.names:
                    targets.add(f"{base}.{alias.name}" if f"{base}.{alias.name}" in every else base)
        graph[name] = {target for target in targets if target == top or target.startswith(top + ".")} - {name}
        unknown = graph[name] - set(every)
        if unknown:
            raise ValueError(f"{path}: imports {sorted(unknown)[0]}, which is no module of {top}")
    return graph


def cycle(graph):
    """One import cycle as a list of modules, or None."""
    state = {}

    def visit(name, trail):
        state[name] = "open"
        for target in sorted(graph[name]):
            if state.get(target) == "open":
                return trail[trail.index(target):] + [target]
            if target not in state:
                found = visit(target, trail + [target])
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


def tree(root, files):
    for relative, text in files.items():
        path = root / "pkg" / relative
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return root / "pkg"


# the package itself

def test_spice_layer_imports_only_the_ground_floor():
    graph = imports(ROOT / "wisp_rail")
    spice = [name for name in graph if name == "wisp_rail.spice" or name.startswith("wisp_rail.spice.")]
    assert len(spice) >= 5
    for name in spice:
        outside = {target for target in graph[name] if not target.startswith("wisp_rail.spice")}
        assert outside <= SPICE_MAY_IMPORT, f"{name} imports {sorted(outside - SPICE_MAY_IMPORT)}"


def test_no_module_imports_one_that_imports_it():
    assert cycle(imports(ROOT / "wisp_rail")) is None


def test_characteriser_holds_no_study():
    graph = imports(ROOT / "wisp_rail")
    for name, targets in graph.items():
        if name.startswith("wisp_rail.characterise"):
            assert not {target for target in targets if target.split(".")[1] in ("studies", "benches", "views")}, name


# the checks on made-up packages

def test_lazy_import_cycle_is_found(tmp_path):
    package = tree(tmp_path, {"__init__.py": "", "a.py": "from . import b\n",
                              "b.py": "def late():\n    from .a import thing\n"})
    assert cycle(imports(package)) == ["pkg.a", "pkg.b", "pkg.a"]


def test_cycle_through_three_modules_is_found(tmp_path):
    package = tree(tmp_path, {"__init__.py": "", "low/__init__.py": "", "low/x.py": "from ..mid import y\n",
                              "mid.py": "from .top import z\n", "top.py": "import pkg.low.x\n"})
    found = cycle(imports(package))
    assert found and found[0] == found[-1] and set(found) == {"pkg.low.x", "pkg.mid", "pkg.top"}


def test_name_of_a_package_is_not_its_submodule(tmp_path):
    package = tree(tmp_path, {"__init__.py": "from .a import helper\n", "a.py": "from . import helper\n"})
    graph = imports(package)
    assert graph["pkg.a"] == {"pkg"} and graph["pkg"] == {"pkg.a"}
    assert cycle(graph) == ["pkg", "pkg.a", "pkg"]


def test_tree_without_a_cycle_passes(tmp_path):
    package = tree(tmp_path, {"__init__.py": "", "a.py": "import os\nfrom . import b\n", "b.py": "import re\n"})
    assert cycle(imports(package)) is None


def test_garbled_or_unknown_import_fails(tmp_path):
    broken = tree(tmp_path / "one", {"__init__.py": "", "a.py": "from . import (b\n"})
    with pytest.raises(SyntaxError):
        imports(broken)
    missing = tree(tmp_path / "two", {"__init__.py": "", "a.py": "from .gone import b\n"})
    with pytest.raises(ValueError, match="pkg.gone"):
        imports(missing)
