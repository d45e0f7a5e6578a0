import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "report"
sys.path.insert(0, str(ROOT / "tools" / "report"))

SIGNOFF = Path("build/signoff/udmon")
BENCHES = ["compare_udm_inv_1", "compare_udm_nand2_1"]
CORNERS = ["tt", "ss"]


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def project(tmp_path):
    """A project root in the layout that signoff leaves, built from tests/cases/report.

    The logs are kept in the cases as BENCH.CORNER.txt because the repository ignores *.log and build/."""
    (tmp_path / "signoff").mkdir()
    shutil.copy(CASES / "udmon.toml", tmp_path / "signoff" / "udmon.toml")
    shutil.copy(CASES / "udmon.limits.toml", tmp_path / "signoff" / "udmon.limits.toml")
    (tmp_path / "benches").mkdir()
    for bench in BENCHES:
        shutil.copy(CASES / f"{bench}.sp", tmp_path / "benches" / f"{bench}.sp")
        for corner in CORNERS:
            folder = tmp_path / SIGNOFF / "spec" / bench / corner
            folder.mkdir(parents=True)
            shutil.copy(CASES / f"{bench}.{corner}.txt", folder / "run.log")
    shutil.copy(CASES / "report.json", tmp_path / SIGNOFF / "report.json")
    shutil.copy(CASES / "kit.lef", tmp_path / "kit.lef")
    return tmp_path


def run_tool(name, root, *arguments):
    command = [sys.executable, str(ROOT / "tools" / "report" / f"{name}.py"), "--root", str(root), *arguments]
    return subprocess.run(command, cwd=root, capture_output=True, text=True)


@pytest.fixture
def area_check():
    return lambda root, *arguments: run_tool("area_check", root, *arguments)


@pytest.fixture
def cells_doc():
    return lambda root, *arguments: run_tool("cells_doc", root, "--lef", "kit.lef", *arguments)


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{old!r} is not in {path}"
    path.write_text(text.replace(old, new))
