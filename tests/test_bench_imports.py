import ast
import importlib
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
sys.path.insert(0, str(BENCHES))

MODULES = sorted(path.stem for path in BENCHES.glob("*.py"))


def bench_names(tree):
    """Names by which a script refers to other bench modules: module.NAME and from module import NAME."""
    imported = {alias.asname or alias.name for node in ast.walk(tree) if isinstance(node, ast.Import)
                for alias in node.names if alias.name in MODULES}
    used = {(node.value.id, node.attr) for node in ast.walk(tree)
            if isinstance(node, ast.Attribute) and isinstance(node.value, ast.Name) and node.value.id in imported}
    used |= {(node.module, alias.name) for node in ast.walk(tree)
             if isinstance(node, ast.ImportFrom) and node.module in MODULES for alias in node.names}
    return used


@pytest.mark.parametrize("module", MODULES)
def test_every_name_taken_from_another_bench_exists(module):
    tree = ast.parse((BENCHES / f"{module}.py").read_text())
    for other, name in sorted(bench_names(tree)):
        assert hasattr(importlib.import_module(other), name), f"{module} uses {other}.{name}, which is gone"


def test_a_missing_name_is_found(tmp_path):
    tree = ast.parse("import twotone\nx = twotone.NO_SUCH_NAME\n")
    assert ("twotone", "NO_SUCH_NAME") in bench_names(tree)
    assert not hasattr(importlib.import_module("twotone"), "NO_SUCH_NAME")
