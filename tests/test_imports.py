import ast
from pathlib import Path

import pytest

from osh.study import STUDIES

PACKAGE = Path(__file__).parent.parent / "osh"
CASES = Path(__file__).parent / "cases" / "imports"
CASE_STUDIES = ("alpha", "beta")


def imported(path: Path, package: str = "osh") -> set:
    """The modules of package that the module at path imports, at its top or inside a function. A module that
    can't be parsed raises."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.Import):
            names = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom) and node.module in (None, package):
            names = [f"{package}.{alias.name}" for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            names = [f"{package}.{node.module}" if node.level else node.module]
        else:
            continue
        found.update(name.split(".")[1] for name in names if name.startswith(f"{package}."))
    return found


def violations(folder: Path, studies, package: str = "osh") -> list:
    """Each import of a study by another study among the modules in folder, and each study that is not there."""
    modules = {path.stem: imported(path, package) for path in sorted(Path(folder).glob("*.py"))}
    found = [f"there is no study module {name}" for name in studies if name not in modules]
    for name in studies:
        found += [f"{name} imports {other}" for other in sorted(modules.get(name, set()) & set(studies) - {name})]
    return found


def test_no_study_imports_another():
    assert STUDIES
    assert violations(PACKAGE, STUDIES) == []


@pytest.mark.parametrize("case, found", [
    ("layered", []),
    ("top_level", ["alpha imports beta"]),
    ("inside_function", ["alpha imports beta"]),
    ("package_form", ["alpha imports beta"]),
    ("module_form", ["alpha imports beta"]),
    ("relative", ["alpha imports beta"]),
])
def test_each_form_of_import_is_read(case, found):
    assert violations(CASES / case, CASE_STUDIES) == found


def test_a_study_that_is_not_there_fails():
    assert violations(CASES / "layered", CASE_STUDIES + ("gamma",)) == ["there is no study module gamma"]


def test_a_module_that_does_not_parse_fails():
    with pytest.raises(SyntaxError):
        violations(CASES / "syntax_error", CASE_STUDIES)
