import ast
from pathlib import Path

PACKAGE = Path(__file__).parent.parent / "src" / "trawlib"
# rooms in import order
ORDER = ["reporting", "liberty", "spice", "characterize", "power", "checks", "study", "cli"]


def module_name(path):
    parts = path.relative_to(PACKAGE.parent).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def imports():
    """Every trawlib module each module imports, at the top or inside a function."""
    found = {}
    for path in sorted(PACKAGE.rglob("*.py")):
        name = module_name(path)
        package = name if path.name == "__init__.py" else name.rsplit(".", 1)[0]
        targets = set()
        for node in ast.walk(ast.parse(path.read_text())):
            if isinstance(node, ast.Import):
                targets.update(alias.name for alias in node.names)
            elif isinstance(node, ast.ImportFrom):
                if node.level:
                    base = package.split(".")
                    base = base[:len(base) - node.level + 1]
                    module = ".".join(base + ([node.module] if node.module else []))
                else:
                    module = node.module
                targets.add(module)
                targets.update(f"{module}.{alias.name}" for alias in node.names)
        found[name] = {target for target in targets if target.startswith("trawlib.")}
    modules = set(found)
    return {name: {target for target in targets if target in modules and target != name}
            for name, targets in found.items()}


def room(module):
    parts = module.split(".")
    return parts[1] if len(parts) > 1 else "cli"


def arrows_back(graph):
    return [
        f"{name} imports {target}"
        for name, targets in graph.items() if name not in ("trawlib", "trawlib.__main__")
        for target in sorted(targets)
        if ORDER.index(room(target)) > ORDER.index(room(name))
    ]


def circles(graph):
    state = {}
    found = []

    def visit(name, path):
        state[name] = "open"
        for target in sorted(graph[name]):
            if state.get(target) == "open":
                found.append(" -> ".join(path[path.index(target):] + [target]))
            elif target not in state:
                visit(target, path + [target])
        state[name] = "closed"

    for name in sorted(graph):
        if name not in state:
            visit(name, [name])
    return found


def test_each_room_imports_only_the_rooms_before_it():
    assert arrows_back(imports()) == []


def test_the_import_graph_has_no_circle():
    assert circles(imports()) == []


def test_a_circle_and_an_arrow_back_are_found(tmp_path, monkeypatch):
    package = tmp_path / "trawlib"
    (package / "liberty").mkdir(parents=True)
    (package / "study").mkdir()
    for folder in (package, package / "liberty", package / "study"):
        (folder / "__init__.py").write_text("")
    (package / "liberty" / "tree.py").write_text("def read():\n    from trawlib.study import rank\n")
    (package / "study" / "rank.py").write_text("from .commands import study_dir\n")
    (package / "study" / "commands.py").write_text("from trawlib.study.rank import order\n")
    monkeypatch.setattr(__import__(__name__), "PACKAGE", package)
    graph = imports()
    assert graph["trawlib.study.rank"] == {"trawlib.study.commands"}
    assert graph["trawlib.liberty.tree"] == {"trawlib.study", "trawlib.study.rank"}
    assert circles(graph) == ["trawlib.study.rank -> trawlib.study.commands -> trawlib.study.rank"]
    assert arrows_back(graph) == ["trawlib.liberty.tree imports trawlib.study",
                                  "trawlib.liberty.tree imports trawlib.study.rank"]
