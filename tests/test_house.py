import ast
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ("detector", "window", "ring", "regulator", "divider", "edges", "outbuf", "modes")
THIRD_PARTY = {"numpy", "scipy", "matplotlib"}
LOADERS = {"importlib", "import_module", "__import__"}


def sources(folder):
    return sorted((ROOT / folder).glob("*.py"))


def imported(path):
    """Every module that a file imports, at its top or inside a function, by its full dotted name."""
    names = []
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            names += [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                names.append("." * node.level + (node.module or ""))
            elif node.module == "aitra":
                names += [f"aitra.{alias.name}" for alias in node.names]
            else:
                names.append(node.module)
    return names


def loads_by_name(path):
    """Names in a file that load a module from a string."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Name) and node.id in LOADERS:
            found.add(node.id)
        elif isinstance(node, ast.Attribute) and node.attr in LOADERS:
            found.add(node.attr)
    return found | {name for name in imported(path) if name.split(".")[0] in LOADERS}


def test_nothing_is_loaded_by_name():
    found = {path.relative_to(ROOT).as_posix(): sorted(loads_by_name(path))
             for path in sources("benches") + sources("aitra")}
    assert {path: names for path, names in found.items() if names} == {}


def test_a_bench_imports_aitra_and_the_standard_library_only():
    allowed = set(sys.stdlib_module_names) | THIRD_PARTY | {"aitra"}
    found = {path.name: [name for name in imported(path) if name.split(".")[0] not in allowed]
             for path in sources("benches")}
    assert {path: names for path, names in found.items() if names} == {}


def test_aitra_imports_no_bench():
    found = {path.name: [name for name in imported(path) if name.split(".")[0] == "benches" or name.startswith(".")]
             for path in sources("aitra")}
    assert {path: names for path, names in found.items() if names} == {}


def test_a_block_imports_no_other_block():
    assert [block for block in BLOCKS if not (ROOT / "aitra" / f"{block}.py").is_file()] == []
    found = {}
    for block in BLOCKS:
        others = {f"aitra.{name}" for name in BLOCKS if name != block}
        found[block] = [name for name in imported(ROOT / "aitra" / f"{block}.py")
                        if any(name == other or name.startswith(other + ".") for other in others)]
    assert {block: names for block, names in found.items() if names} == {}
