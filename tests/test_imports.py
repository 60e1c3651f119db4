import ast
import shutil
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parent.parent / "ibdel"


class ParseFailure(Exception):
    pass


def imports(folder):
    """The package modules that each module of the folder imports, at any depth of its code."""
    modules = {path.stem for path in folder.glob("*.py")}
    graph = {}
    for path in sorted(folder.glob("*.py")):
        try:
            tree = ast.parse(path.read_text(), str(path))
        except SyntaxError as error:
            raise ParseFailure(f"{path}: does not parse ({error.msg}, line {error.lineno})") from None
        found = set()
        for node in ast.walk(tree):
            if isinstance(node, ast.ImportFrom) and node.level == 1:
                if node.module:
                    found.add(node.module.split(".")[0])
                else:
                    found.update(alias.name for alias in node.names)
            elif isinstance(node, ast.ImportFrom) and node.module and node.module.split(".")[0] == folder.name:
                parts = node.module.split(".")
                found.update(parts[1:2] or [alias.name for alias in node.names])
            elif isinstance(node, ast.Import):
                found.update(alias.name.split(".")[1] for alias in node.names if alias.name.startswith(folder.name + "."))
        graph[path.stem] = sorted(found & modules - {path.stem})
    return graph


def circle(graph):
    """One import circle as a list of modules that starts and ends on the same module, or None."""
    state = {}

    def visit(module, trail):
        state[module] = "open"
        for other in graph[module]:
            if state.get(other) == "open":
                return trail[trail.index(other):] + [other]
            if other not in state:
                found = visit(other, trail + [other])
                if found:
                    return found
        state[module] = "done"
        return None

    for module in sorted(graph):
        if module not in state:
            found = visit(module, [module])
            if found:
                return found
    return None


def test_package_has_no_import_circle():
    graph = imports(PACKAGE)
    assert {"pipeline", "review", "readback", "libreader"} <= set(graph)
    found = circle(graph)
    assert found is None, "import circle: " + " -> ".join(found)


def test_reader_imports_no_stage():
    assert imports(PACKAGE)["libreader"] == []


def copy_package(tmp_path):
    folder = tmp_path / "ibdel"
    shutil.copytree(PACKAGE, folder, ignore=shutil.ignore_patterns("__pycache__"))
    return folder


def test_planted_circle_is_caught(tmp_path):
    folder = copy_package(tmp_path)
    # the reader imports the review, which imports the reader through the pipeline and the read-back
    reader = folder / "libreader.py"
    reader.write_text("from .review import ROLE\n" + reader.read_text())
    found = circle(imports(folder))
    assert found is not None and found[0] == found[-1] and "libreader" in found


def test_circle_of_a_function_level_import_is_caught(tmp_path):
    folder = copy_package(tmp_path)
    reports = folder / "reports.py"
    reports.write_text(reports.read_text() + "\n\ndef late():\n    from . import pipeline\n    return pipeline\n")
    found = circle(imports(folder))
    assert found is not None and {"pipeline", "reports"} <= set(found)


def test_circle_of_two_modules_in_either_order():
    assert circle({"a": ["b"], "b": ["a"]}) in (["a", "b", "a"], ["b", "a", "b"])
    assert circle({"b": ["a"], "a": ["b"]}) in (["a", "b", "a"], ["b", "a", "b"])
    assert circle({"a": ["b"], "b": []}) is None


def test_module_that_does_not_parse_fails(tmp_path):
    folder = copy_package(tmp_path)
    (folder / "views.py").write_text("def broken(:\n")
    with pytest.raises(ParseFailure, match="views.py: does not parse"):
        imports(folder)
