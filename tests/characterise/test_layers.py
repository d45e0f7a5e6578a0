import ast
import shutil
from pathlib import Path

import pytest

FOLDER = Path(__file__).resolve().parents[2] / "tools" / "characterise"

# lowest first, and a module imports only from layers below its own
LAYERS = [
    # cells and corners
    {"boolean", "search", "tables", "waveform"},
    {"cells"},
    # circuits
    {"circuit"},
    {"session"},
    # figures
    {"combinational", "sequential"},
    # Liberty and above
    {"liberty"},
    {"verilog"},
    {"characterise"},
]


def imports(tree):
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            for alias in node.names:
                yield alias.name.split(".")[0], node.lineno
        elif isinstance(node, ast.ImportFrom) and node.level == 0:
            yield node.module.split(".")[0], node.lineno


def breaches(folder):
    rank = {name: level for level, names in enumerate(LAYERS) for name in names}
    paths = sorted(Path(folder).glob("*.py"))
    out = [f"the table names {name}, which has no file" for name in sorted(set(rank) - {path.stem for path in paths})]
    for path in paths:
        if path.stem not in rank:
            out.append(f"{path.name} is in no layer")
            continue
        try:
            tree = ast.parse(path.read_text(), path.name)
        except SyntaxError as error:
            out.append(f"{path.name} does not parse: {error.msg}, line {error.lineno}")
            continue
        for name, line in imports(tree):
            if name in rank and rank[name] >= rank[path.stem]:
                out.append(f"{path.name}, line {line}: imports {name}, which is not in a lower layer")
    return out


@pytest.fixture
def copy(tmp_path):
    folder = tmp_path / "characterise"
    folder.mkdir()
    for path in FOLDER.glob("*.py"):
        shutil.copy(path, folder)
    return folder


def append(path, text):
    path.write_text(path.read_text() + text)


def test_characteriser_keeps_its_layers():
    assert breaches(FOLDER) == []


def test_copy_keeps_its_layers(copy):
    assert breaches(copy) == []


def test_cells_importing_sequential(copy):
    append(copy / "cells.py", "\n\ndef group(name, table):\n    import sequential\n\n    return sequential.deck\n")
    [found] = breaches(copy)
    assert found.startswith("cells.py, line ") and found.endswith("imports sequential, which is not in a lower layer")


def test_combinational_importing_sequential(copy):
    append(copy / "combinational.py", "\nfrom sequential import Runner\n")
    [found] = breaches(copy)
    assert "combinational.py" in found and "imports sequential" in found


def test_module_missing_from_the_table(copy):
    (copy / "corners.py").write_text("import cells\n")
    assert breaches(copy) == ["corners.py is in no layer"]


def test_file_that_does_not_parse(copy):
    append(copy / "session.py", "\ndef broken(:\n")
    [found] = breaches(copy)
    assert found.startswith("session.py does not parse")
