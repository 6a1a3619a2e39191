import ast
from pathlib import Path

import numpy as np

from rotsar import plots

PACKAGE = Path(__file__).resolve().parents[1] / "rotsar"


def write(path, values):
    path.write_text("".join(f"{value}\n" for value in values))
    return str(path)


def test_offset_histogram(tmp_path):
    before = write(tmp_path / "before.txt", [-1.5, 0.25, 2.0, -0.75])
    after = write(tmp_path / "after.txt", [0.25, 0.5, 0.0625, 0.125])
    picture = tmp_path / "offsets.png"
    assert plots.main([before, after, "--title", "test", "--out", str(picture)]) == 0
    assert picture.read_bytes().startswith(b"\x89PNG")


def test_garbled_offsets_fail(tmp_path, capsys):
    before = write(tmp_path / "before.txt", [-1.5, "x", 2.0])
    after = write(tmp_path / "after.txt", [0.25, 0.5])
    assert plots.main([before, after, "--title", "test", "--out", str(tmp_path / "offsets.png")]) == 1
    assert "plots:" in capsys.readouterr().err


def test_spectrum_of_a_sine(tmp_path):
    points, cycles = 1024, 31
    codes = np.round(511.5 + 400 * np.sin(2 * np.pi * cycles * np.arange(points) / points)).astype(int)
    picture = tmp_path / "spectrum.png"
    plots.spectrum(codes, cycles, picture, "test")
    assert picture.read_bytes().startswith(b"\x89PNG")


# IMPORTS

def imported_modules(path):
    """The package's modules that one module imports, at the top or inside a function."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom) and node.module == "rotsar":
            found.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and (node.module or "").startswith("rotsar."):
            found.add(node.module.split(".")[1])
        elif isinstance(node, ast.Import):
            found.update(alias.name.split(".")[1] for alias in node.names if alias.name.startswith("rotsar."))
    return found


def test_no_import_circle():
    graph = {path.stem: imported_modules(path) for path in PACKAGE.glob("*.py")}
    for start in graph:
        seen, pending = set(), list(graph[start])
        while pending:
            module = pending.pop()
            assert module != start, f"{start} imports itself in a circle"
            if module not in seen:
                seen.add(module)
                pending.extend(graph.get(module, ()))
