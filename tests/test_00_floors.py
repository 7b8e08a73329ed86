"""Level 0, sources: which package may import which.

generators/ (the cell generators) and signoff/ (the sign-off views and gates) stand side by side:
neither imports the other. What both need, the layer map (unleak/layers.py) and the reader of the
cells' CDL (unleak/cdl.py), lies one floor below them in the unleak package, which imports neither
of them (nor block/ or template/). The test walks every Python source of those packages and reads
its import statements (``import X``, ``from X import Y``, and ``importlib.import_module("X")`` with a
literal name); the checker itself is tried on planted sources, in both directions, first.
"""
from __future__ import annotations

import ast
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# package -> packages it must not import
FORBIDDEN = {
    "generators": ("signoff",),
    "signoff": ("generators",),
    "unleak": ("generators", "signoff", "block", "template"),
}


def imported_modules(source: str, module: str) -> list[tuple[int, str]]:
    """(line, absolute module name) of every import in ``source``, the text of module ``module``
    (dotted, e.g. ``signoff.charlib.config``); relative imports are resolved against it."""
    tree = ast.parse(source)
    package = module.split(".")[:-1]
    out = []
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            out += [(node.lineno, a.name) for a in node.names]
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                base = package[: len(package) - (node.level - 1)]
                name = ".".join(base + ([node.module] if node.module else []))
            else:
                name = node.module or ""
            out.append((node.lineno, name))
        elif (isinstance(node, ast.Call) and isinstance(node.func, (ast.Attribute, ast.Name))
              and (node.func.attr if isinstance(node.func, ast.Attribute) else node.func.id) == "import_module"
              and node.args and isinstance(node.args[0], ast.Constant) and isinstance(node.args[0].value, str)):
            out.append((node.lineno, node.args[0].value))
    return out


def findings(source: str, module: str) -> list[str]:
    top = module.split(".")[0]
    bad = []
    for line, name in imported_modules(source, module):
        root = name.split(".")[0]
        if root in FORBIDDEN.get(top, ()):
            bad.append(f"{module}:{line} imports {name}")
    return bad


def _module_name(path: Path) -> str:
    rel = path.relative_to(ROOT).with_suffix("")
    parts = list(rel.parts)
    if parts[-1] == "__init__":
        parts.pop()
    return ".".join(parts)


def _sources(package: str) -> list[Path]:
    return sorted((ROOT / package).rglob("*.py"))


@pytest.mark.parametrize("module,source", [
    ("generators.row", "import signoff.lvs\n"),
    ("generators.build", "from signoff.lvs import cell_cdl\n"),
    ("generators.build", "def f():\n    from signoff import lvs\n"),
    ("generators.build", "import importlib\nm = importlib.import_module('signoff.lef')\n"),
    ("signoff.lef", "from generators.layers import layer\n"),
    ("signoff.charlib.characterize", "def f():\n    import generators.row as r\n"),
    ("unleak.layers", "from signoff import lvs\n"),
    ("unleak.cdl", "from generators.row import nm\n"),
], ids=["gen_import", "gen_from", "gen_in_function", "gen_import_module", "signoff_from",
        "signoff_in_function", "unleak_signoff", "unleak_generators"])
def test_checker_finds_a_planted_cross_import(module, source):
    assert len(findings(source, module)) == 1, findings(source, module)


@pytest.mark.parametrize("module,source", [
    ("generators.build", "from unleak.cdl import cell_cdl\nfrom generators.row import row\n"),
    ("signoff.lef", "from unleak.layers import layer\nfrom signoff.proc import kit_script\n"),
    ("signoff.charlib.characterize", "from . import bench\nfrom .config import CharError\n"),
    ("unleak.cdl", "from .kit import rule\nimport re\n"),
], ids=["generators", "signoff", "signoff_relative", "unleak_relative"])
def test_checker_passes_allowed_imports(module, source):
    assert findings(source, module) == []


def test_relative_imports_resolve_against_the_module():
    assert imported_modules("from . import bench\n", "signoff.charlib.characterize") == [(1, "signoff.charlib")]
    assert imported_modules("from ..lvs import x\n", "signoff.charlib.characterize") == [(1, "signoff.lvs")]


@pytest.mark.parametrize("package", sorted(FORBIDDEN))
def test_no_package_imports_one_it_must_not(package):
    files = _sources(package)
    assert files, f"no Python source under {package}/"
    bad = []
    for p in files:
        bad += findings(p.read_text(), _module_name(p))
    assert bad == [], "\n".join(bad)


def test_shared_modules_are_below_both_packages():
    """The layer map and the CDL reader are the unleak package's; the old homes are gone."""
    from unleak import cdl, layers

    assert callable(layers.layer) and callable(layers.layer_map)
    assert callable(cdl.cell_cdl) and callable(cdl.port_order) and cdl.BODY_PORTS == ("VNW", "VSUB")
    assert not (ROOT / "generators" / "layers.py").exists()
    lvs = (ROOT / "signoff" / "lvs.py").read_text()
    for name in ("cell_cdl", "port_order", "parse_cdl", "BODY_PORTS", "Subckt"):
        assert not re.search(rf"^(def {name}\b|class {name}\b|{name}\s*=)", lvs, re.M), name
