import ast
import sys
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "mazlay"

# the sizing and the blocks, from the bottom up
ORDER = [
    "mazlay.sizing.numeric",
    "mazlay.sizing.record",
    "mazlay.sizing.specification",
    "mazlay.sizing.gmid",
    "mazlay.sizing.rgc.models",
    "mazlay.sizing.rgc.bias",
    "mazlay.sizing.rgc.record",
    "mazlay.sizing.rgc.search",
    "mazlay.sizing.rgc.report",
    "mazlay.sizing.ota.record",
    "mazlay.sizing.ota.model",
    "mazlay.sizing.ota.mirror",
    "mazlay.sizing.ota.search",
    "mazlay.sizing.ota.report",
    "mazlay.blocks.base",
    "mazlay.blocks.tia",
    "mazlay.blocks.ota",
    "mazlay.blocks",
    "mazlay.comparison",
    "mazlay.__main__",
]

# what every layer may use
FOUNDATION = (
    "mazlay.units", "mazlay.sky130", "mazlay.draw", "mazlay.views", "mazlay.primitives", "mazlay.cells",
    "mazlay.ngspice", "mazlay.operating", "mazlay.transient", "mazlay.loop",
)


def module_name(path: Path) -> str:
    parts = list(path.relative_to(PACKAGE.parent).with_suffix("").parts)
    if parts[-1] == "__init__":
        parts.pop()
    return ".".join(parts)


def imported(path: Path) -> list[tuple[str, int]]:
    """Every mazlay module that a file imports, resolved from relative form, with its line."""
    tree = ast.parse(path.read_text(), str(path))
    package = module_name(path).split(".")
    if path.name != "__init__.py":
        package.pop()
    found = []
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            found += [(alias.name, node.lineno) for alias in node.names if alias.name.startswith("mazlay")]
        elif isinstance(node, ast.ImportFrom):
            base = package[: len(package) - node.level + 1] if node.level else []
            module = ".".join(base + ([node.module] if node.module else []))
            if not module.startswith("mazlay"):
                continue
            if node.module is None:
                found += [(f"{module}.{alias.name}", node.lineno) for alias in node.names]
            else:
                found.append((module, node.lineno))
    return found


def nested_imports(path: Path) -> list[int]:
    tree = ast.parse(path.read_text(), str(path))
    lines = []
    for node in ast.walk(tree):
        if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef, ast.ClassDef)):
            lines += [inner.lineno for inner in ast.walk(node) if isinstance(inner, (ast.Import, ast.ImportFrom))]
    return lines


def layer(module: str) -> int | None:
    """The position in ORDER of the module or of the package that holds it."""
    while module:
        if module in ORDER:
            return ORDER.index(module)
        module = module.rpartition(".")[0]
    return None


def layered_files() -> list[Path]:
    """Every file of the sizing and the blocks but the empty package markers."""
    files = [*(PACKAGE / "sizing").rglob("*.py"), *(PACKAGE / "blocks").rglob("*.py")]
    return sorted(path for path in files if path.name != "__init__.py" or path.read_text().strip())


def violations(path: Path) -> list[str]:
    own = ORDER.index(module_name(path))
    found = []
    for module, line in imported(path):
        position = layer(module)
        if position is None:
            if not module.startswith(FOUNDATION):
                found.append(f"{path.name}:{line} imports {module}, which is neither below it nor in the foundation")
        elif position >= own:
            found.append(f"{path.name}:{line} imports {module}, which is not below it")
    return found


def test_every_layered_module_has_its_place():
    assert sorted({module_name(path) for path in layered_files()} - set(ORDER)) == []


@pytest.mark.parametrize("path", layered_files(), ids=lambda path: str(path.relative_to(PACKAGE)))
def test_imports_run_one_way(path):
    assert violations(path) == []


@pytest.mark.parametrize("path", sorted(PACKAGE.rglob("*.py")), ids=lambda path: str(path.relative_to(PACKAGE)))
def test_no_import_inside_a_function(path):
    assert nested_imports(path) == []


# the check itself
def write(root: Path, name: str, text: str) -> Path:
    path = root / "mazlay" / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


@pytest.fixture
def package(tmp_path, monkeypatch):
    monkeypatch.setattr(sys.modules[__name__], "PACKAGE", tmp_path / "mazlay")
    return tmp_path


def test_import_from_above_is_caught(package):
    path = write(package, "sizing/rgc/models.py", "from .search import design\n")
    assert violations(path) == ["models.py:1 imports mazlay.sizing.rgc.search, which is not below it"]


def test_import_of_a_block_from_the_sizing_is_caught(package):
    path = write(package, "sizing/rgc/report.py", "import math\n\nfrom ...blocks import RgcTia\n")
    assert violations(path) == ["report.py:3 imports mazlay.blocks, which is not below it"]


def test_import_of_an_own_sibling_is_caught(package):
    path = write(package, "sizing/rgc/bias.py", "from . import bias\n")
    assert violations(path) == ["bias.py:1 imports mazlay.sizing.rgc.bias, which is not below it"]


def test_import_outside_the_foundation_is_caught(package):
    path = write(package, "sizing/numeric.py", "from ..layoutcheck import check_cell\n")
    assert violations(path) == ["numeric.py:1 imports mazlay.layoutcheck, which is neither below it nor in the foundation"]


def test_import_from_below_passes(package):
    path = write(package, "sizing/rgc/search.py", "from ...units import snap\nfrom ..gmid import Table\nfrom .record import RgcSizing\n")
    assert violations(path) == []


def test_import_inside_a_function_is_caught(package):
    path = write(package, "sizing/rgc/report.py", "def command():\n    from .search import search\n    return search\n")
    assert nested_imports(path) == [2]


def test_package_marker_with_code_needs_a_place(package):
    write(package, "sizing/__init__.py", "")
    write(package, "sizing/rgc/__init__.py", "from .search import search\n")
    assert [module_name(path) for path in layered_files()] == ["mazlay.sizing.rgc"]


def test_garbled_module_fails(package):
    path = write(package, "sizing/numeric.py", "def broken(:\n")
    with pytest.raises(SyntaxError):
        violations(path)
