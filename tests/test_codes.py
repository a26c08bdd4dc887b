import ast
from pathlib import Path

from lonknob import codes

PACKAGE = Path(__file__).resolve().parents[1] / "lonknob"


def imports(path):
    """lonknob modules that a module imports, at any depth of its code."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom) and node.module and node.module.startswith("lonknob"):
            parts = node.module.split(".")
            found |= {parts[1]} if len(parts) > 1 else {alias.name for alias in node.names}
        elif isinstance(node, ast.Import):
            found |= {alias.name.split(".")[1] for alias in node.names if alias.name.startswith("lonknob.")}
    return found - {path.stem}


def test_no_two_modules_import_each_other():
    graph = {path.stem: imports(path) for path in PACKAGE.glob("*.py")}
    pairs = [(a, b) for a, targets in graph.items() for b in targets if a in graph.get(b, ())]
    assert pairs == []


def test_limits_live_with_the_codes():
    assert (codes.DELAY_LIMIT_NS, codes.CURRENT_LIMIT_UA) == (25.0, 60.0)
    for path in PACKAGE.glob("*.py"):
        if path.stem != "codes":
            assert "LIMIT_NS = " not in path.read_text() and "LIMIT_UA = " not in path.read_text(), path.name
