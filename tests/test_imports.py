"""The import graph (design review R45): no bench or model file imports a bench.

A bench is a script that a configuration in signoff/ names as a [[bench]] command, or any .py under benches/ or
model/ with an `if __name__ == "__main__":` entry (plot scripts, table and row writers, command-line wrappers).
Every .py under benches/ and model/ is parsed with ast; `import X`, `from X import ...` and
importlib.import_module("X") with a literal name are resolved against the modules those folders hold (by file name,
as the scripts put their folders on sys.path). The shared code lives in modules: benches/spice.py, benches/netlist.py,
benches/loopdeck.py, model/lib/*.py.
"""

import ast
import shlex
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FOLDERS = ("benches", "model")


def python_files():
    return sorted(p for folder in FOLDERS for p in (ROOT / folder).rglob("*.py") if "__pycache__" not in p.parts)


def has_main(tree):
    """True when the module has a top-level `if __name__ == "__main__":`."""
    for node in tree.body:
        if isinstance(node, ast.If) and isinstance(node.test, ast.Compare):
            names = [n for n in ast.walk(node.test) if isinstance(n, ast.Name) and n.id == "__name__"]
            texts = [n.value for n in ast.walk(node.test) if isinstance(n, ast.Constant)]
            if names and "__main__" in texts:
                return True
    return False


def command_scripts():
    """The .py files that signoff/*.toml name as [[bench]] commands."""
    found = set()
    for config in sorted((ROOT / "signoff").glob("*.toml")):
        data = tomllib.loads(config.read_text())
        for bench in data.get("bench", []):
            command = bench.get("command")
            if not command:
                continue
            for word in shlex.split(command):
                if word.endswith(".py"):
                    path = (ROOT / word).resolve()
                    assert path.is_file(), f"{config.name}: bench {bench.get('name')} names {word}, which is missing"
                    found.add(path)
    return found


def imported_names(tree):
    """(line, top-level module name) of every import in the tree, importlib.import_module("X") included."""
    out = []
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            out += [(node.lineno, alias.name.split(".")[0]) for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            if node.level == 0 and node.module:
                out.append((node.lineno, node.module.split(".")[0]))
        elif isinstance(node, ast.Call):
            func = node.func
            name = func.attr if isinstance(func, ast.Attribute) else func.id if isinstance(func, ast.Name) else None
            if name in ("import_module", "__import__") and node.args:
                arg = node.args[0]
                if isinstance(arg, ast.Constant) and isinstance(arg.value, str):
                    out.append((node.lineno, arg.value.split(".")[0]))
    return out


def benches():
    """{module name: path} of every bench under benches/ and model/."""
    found = {}
    commands = command_scripts()
    for path in sorted(set(python_files()) | commands):
        if path.resolve() in commands or has_main(ast.parse(path.read_text(), str(path))):
            found.setdefault(path.stem, []).append(path)
    return found


def test_the_configurations_name_benches():
    scripts = command_scripts()
    assert ROOT / "benches" / "lock.py" in scripts and ROOT / "model" / "fit.py" in scripts


def test_main_entries_are_found():
    names = benches()
    for name in ("lock", "loop", "fit", "harness", "plot_lock", "make_table", "datasheet_rows", "build"):
        assert name in names, f"{name} is not taken for a bench"
    for name in ("spice", "netlist", "loopdeck", "measure", "loopfit", "noisecalc", "cosimharness", "cosimbuild"):
        assert name not in names, f"{name} has a main entry or is a command: it is a bench, not a module"


def test_no_file_imports_a_bench():
    names = benches()
    bad = []
    for path in python_files():
        tree = ast.parse(path.read_text(), str(path))
        for line, name in imported_names(tree):
            if name in names:
                bad.append(f"{path.relative_to(ROOT)}:{line} imports the bench {name} "
                           f"({', '.join(str(p.relative_to(ROOT)) for p in names[name])})")
    assert not bad, "\n".join(bad)


def test_the_checker_sees_every_kind_of_import(tmp_path):
    text = 'import lock\nfrom fit import Bench\nimport importlib\nh = importlib.import_module("harness")\n'
    names = [n for _, n in imported_names(ast.parse(text))]
    assert sorted(names) == ["fit", "harness", "importlib", "lock"]
    assert has_main(ast.parse('import sys\nif __name__ == "__main__":\n    sys.exit(0)\n'))
    assert not has_main(ast.parse('def main():\n    pass\n'))


@pytest.mark.parametrize("path", python_files(), ids=lambda p: str(p.relative_to(ROOT)))
def test_every_file_parses(path):
    ast.parse(path.read_text(), str(path))
