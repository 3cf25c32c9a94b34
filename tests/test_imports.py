import ast
import io
import tokenize
from collections import deque
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "ulv_netdelay"


def module_files(root, package="ulv_netdelay"):
    root = Path(root)
    if not root.is_dir():
        raise FileNotFoundError(f"no package folder {root}")
    files = {}
    for path in sorted([*root.glob("*.py"), *root.glob("checks/*.py")]):
        parts = [package, *path.relative_to(root).with_suffix("").parts]
        if parts[-1] == "__init__":
            parts.pop()
        files[".".join(parts)] = path
    if not files:
        raise FileNotFoundError(f"no modules in {root}")
    return files


def type_checking(test):
    name = test.id if isinstance(test, ast.Name) else getattr(test, "attr", None)
    return name == "TYPE_CHECKING"


def placed_imports(tree):
    found = []

    def visit(node, at_head):
        if isinstance(node, (ast.Import, ast.ImportFrom)):
            found.append((node, at_head))
        elif isinstance(node, ast.If) and type_checking(node.test):
            # type-only imports never run, so they count as head imports
            for child in node.body:
                visit(child, True)
            for child in node.orelse:
                visit(child, at_head)
        else:
            nested = (ast.FunctionDef, ast.AsyncFunctionDef, ast.Lambda, ast.ClassDef)
            for child in ast.iter_child_nodes(node):
                visit(child, at_head and not isinstance(node, nested))

    visit(tree, True)
    return found


def imported_names(node, module, is_package, modules):
    if isinstance(node, ast.Import):
        return [alias.name for alias in node.names]
    base = node.module.split(".") if node.module else []
    if node.level:
        parts = module.split(".") if is_package else module.split(".")[:-1]
        base = parts[: max(0, len(parts) - node.level + 1)] + base
    source = ".".join(base)
    names = [f"{source}.{alias.name}" for alias in node.names]
    return [name if name in modules else source for name in names]


def module_imports(root, package="ulv_netdelay"):
    files = module_files(root, package)
    imports = {}
    for module, path in files.items():
        text = path.read_text()
        tree = ast.parse(text, filename=str(path))
        tokens = tokenize.generate_tokens(io.StringIO(text).readline)
        comments = {token.start[0] for token in tokens if token.type == tokenize.COMMENT}
        rows = []
        for node, at_head in placed_imports(tree):
            lines = range(node.lineno - 1, node.end_lineno + 1)
            has_reason = any(line in comments for line in lines)
            for name in dict.fromkeys(imported_names(node, module, path.name == "__init__.py", files)):
                rows.append((name, node.lineno, at_head, has_reason))
        imports[module] = rows
    return imports


def import_circles(graph):
    circles = {}
    for start in sorted(graph):
        for following in sorted(graph[start]):
            # shortest way back to start along this edge
            previous = {following: None}
            queue = deque([following])
            while queue and start not in previous:
                node = queue.popleft()
                for target in sorted(graph[node]):
                    if target not in previous:
                        previous[target] = node
                        queue.append(target)
            if start not in previous:
                continue
            path, node = [], start
            while node is not None:
                path.insert(0, node)
                node = previous[node]
            path = path[-1:] + path[:-1]
            first = path.index(min(path))
            circle = path[first:] + path[:first]
            circles[tuple(circle)] = circle + circle[:1]
    return list(circles.values())


def import_problems(root, package="ulv_netdelay"):
    files = module_files(root, package)
    imports = module_imports(root, package)
    checks = f"{package}.checks"
    cli = f"{package}.cli"
    graph = {module: set() for module in files}
    problems = []
    for module, rows in imports.items():
        is_check = module.startswith(f"{checks}.")
        is_step = not is_check and module not in (package, checks, cli)
        where = files[module].relative_to(Path(root).parent)
        for name, line, at_head, has_reason in rows:
            if not at_head and not has_reason:
                problems.append(f"{where}:{line}: {module} imports {name} below module level without a reason")
            if name not in files or name == module:
                continue
            graph[module].add(name)
            if is_step and (name == checks or name.startswith(f"{checks}.")):
                problems.append(f"{where}:{line}: step {module} imports {name}")
            if is_step and name == cli:
                problems.append(f"{where}:{line}: step {module} imports the command line {name}")
            if is_check and name.startswith(f"{checks}."):
                problems.append(f"{where}:{line}: check {module} imports check {name}")
    for circle in import_circles(graph):
        problems.append(f"import circle: {circle}")
    return problems


def test_package_imports():
    problems = import_problems(PACKAGE)
    assert not problems, "\n".join(["import problems:", *problems])


# fake packages
BASE = {"__init__.py": "", "cli.py": "import argparse\n", "checks/__init__.py": "class CheckError(Exception):\n    pass\n"}


def plant(tmp_path, files):
    root = tmp_path / "fakepkg"
    for name, text in {**BASE, **files}.items():
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return root


PLANTED = {
    "two circle": (
        {"a.py": "from . import b\n", "b.py": "import fakepkg.a\n"},
        "import circle: ['fakepkg.a', 'fakepkg.b', 'fakepkg.a']",
    ),
    "three circle": (
        {"a.py": "from .b import run\n", "b.py": "from fakepkg import c\n", "c.py": "def run():\n    from . import a  # late\n"},
        "import circle: ['fakepkg.a', 'fakepkg.b', 'fakepkg.c', 'fakepkg.a']",
    ),
    "step check": (
        {"a.py": "from .checks import stages\n", "checks/stages.py": "from . import CheckError\n"},
        "fakepkg/a.py:1: step fakepkg.a imports fakepkg.checks.stages",
    ),
    "step checks package": (
        {"a.py": "from .checks import CheckError\n"},
        "fakepkg/a.py:1: step fakepkg.a imports fakepkg.checks",
    ),
    "step cli": (
        {"a.py": "import os\nfrom . import cli\n"},
        "fakepkg/a.py:2: step fakepkg.a imports the command line fakepkg.cli",
    ),
    "check check": (
        {"checks/one.py": "from .two import CheckError\n", "checks/two.py": "from .. import a\n", "a.py": ""},
        "fakepkg/checks/one.py:1: check fakepkg.checks.one imports check fakepkg.checks.two",
    ),
    "function import": (
        {"a.py": "import os\n\n\ndef run():\n    import json\n"},
        "fakepkg/a.py:5: fakepkg.a imports json below module level without a reason",
    ),
}


@pytest.mark.parametrize("name", PLANTED)
def test_planted_problem(tmp_path, name):
    files, problem = PLANTED[name]
    assert import_problems(plant(tmp_path, files), "fakepkg") == [problem]


def test_clean_package(tmp_path):
    root = plant(tmp_path, {
        "kit.py": "import os\nfrom typing import TYPE_CHECKING\n\nif TYPE_CHECKING:\n    from . import table\n",
        "table.py": "",
        "a.py": "from . import kit\n\n\ndef plot():\n    # matplotlib is slow to load\n    import matplotlib\n",
        "checks/stages.py": "from . import CheckError\nfrom .. import kit\nfrom ..a import plot\n",
        "cli.py": "from . import a\nfrom .checks import stages\n\n\ndef main():\n    import json  # only the report needs it\n",
    })
    assert import_problems(root, "fakepkg") == []
    imports = module_imports(root, "fakepkg")
    assert ("fakepkg.checks", 1, True, False) in imports["fakepkg.checks.stages"]
    assert ("fakepkg.checks.stages", 2, True, False) in imports["fakepkg.cli"]
    assert ("json", 6, False, True) in imports["fakepkg.cli"]


def test_garbled_module(tmp_path):
    root = plant(tmp_path, {"a.py": "def run(:\n    return\n"})
    with pytest.raises(SyntaxError):
        import_problems(root, "fakepkg")


def test_missing_package(tmp_path):
    with pytest.raises(FileNotFoundError):
        import_problems(tmp_path / "fakepkg", "fakepkg")
