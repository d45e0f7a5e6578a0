import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import cells

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = "tools/characterise/characterise.py"
VECTORS = ["time", "v(a)", "v(y)", "i(vsup_vpb)", "i(vsup_vpwr)", "i(vin_a)"]


def garbled_wrdata():
    rows = [[0.0, 0.0, 1.8, -1e-13, -2e-11, 0.0],
            [2.5e-11, 0.0, 1.8, -1e-13, -2e-11, 0.0],
            [5e-11, 0.0, 1.8, -1e-13, -2e-11, 0.0],
            [7.5e-11, 0.45, 1.79, -2e-6, -3e-5, 4e-6]]
    lines = ["".join(f" {name:<17}" for name in VECTORS)]
    lines += ["".join(f"{value: .10e} " for value in row) for row in rows]
    # the last row stops after two fields, as a file cut short
    lines[-1] = " ".join(lines[-1].split()[:2])
    return "\n".join(lines) + "\n"


FAKES = {
    "exit": "#!/bin/sh\nexit 1\n",
    "log": "#!/bin/sh\necho 'Error: circuit not parsed.'\nexit 0\n",
    "garbled": f"#!/bin/sh\ncat > p0000.txt <<'END'\n{garbled_wrdata()}END\nexit 0\n",
}


def refused(finished):
    """Exit 1 with the command's own message. A run killed by a signal or stopped by a traceback
    is not a refusal, however its output reads."""
    return (finished.returncode == 1 and finished.stderr.startswith("characterise: ")
            and "Traceback" not in finished.stderr)


def names_cell_and_corner(message):
    return "udm_inv_1" in message and re.search(r"\btt\b", message) is not None


@pytest.fixture
def run_cell(tmp_path, config, library, cases, model_root):
    def run(fake, *extra):
        folder = tmp_path / "bin"
        folder.mkdir()
        ngspice = folder / "ngspice"
        ngspice.write_text(FAKES[fake])
        ngspice.chmod(0o755)
        shutil.copy(cases / "udm_inv_1.spice", tmp_path / "extracted.spice")
        shutil.copy(cases / "udm_inv_1.lef", tmp_path / "macro.lef")
        out = tmp_path / "out" / "figures.json"
        command = [sys.executable, SCRIPT, "--config", str(config), "--library", str(library),
                   "cell", "udm_inv_1", "--corner", "tt",
                   "--netlist", str(tmp_path / "extracted.spice"), "--lef", str(tmp_path / "macro.lef"),
                   "--work", str(tmp_path / "run"), "--out", str(out), *extra]
        environment = dict(os.environ, PATH=f"{folder}{os.pathsep}{os.environ['PATH']}")
        finished = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
        assert not list(tmp_path.rglob("*.json"))
        return finished
    return run


# fake ngspice runs

@pytest.mark.parametrize("mode, says", [("exit", "exit 1"), ("log", "circuit not parsed")])
def test_failed_ngspice(run_cell, mode, says):
    finished = run_cell(mode)
    assert refused(finished), finished.stderr
    assert says in finished.stderr
    assert names_cell_and_corner(finished.stderr), finished.stderr


@pytest.mark.parametrize("points, slew, load", [((), 0, 0), (("--points", "4:5"), 4, 5)])
def test_garbled_row(run_cell, points, slew, load):
    finished = run_cell("garbled", *points)
    assert refused(finished), finished.stderr
    message = finished.stderr
    assert names_cell_and_corner(message), message
    assert f"slew {cells.SLEWS_NS[slew]} ns" in message
    assert f"load {cells.UNIT_LOADS_PF[load]} pF" in message
    assert "p0000.txt" in message


# liberty from figures

@pytest.fixture
def run_liberty(tmp_path, config):
    def run(figures):
        path = tmp_path / "figures" / "udm_inv_1.json"
        path.parent.mkdir(exist_ok=True)
        path.write_text(json.dumps(figures))
        out = tmp_path / "lib" / "udmon_tt.lib"
        command = [sys.executable, SCRIPT, "--config", str(config), "liberty", str(path),
                   "--corner", "tt", "--out", str(out)]
        finished = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        return finished, out
    return run


def test_liberty_from_figures(run_liberty, result):
    finished, out = run_liberty(result())
    assert finished.returncode == 0, finished.stderr
    assert 'library ("udmon__tt_025C_1v80")' in out.read_text()


def test_liberty_table_row_short(run_liberty, result, tmp_path):
    figures = result()
    figures["arcs"][0]["cell_rise"].pop()
    finished, _ = run_liberty(figures)
    assert refused(finished), finished.stderr
    assert "cell_rise" in finished.stderr and "udm_inv_1" in finished.stderr
    assert not list(tmp_path.rglob("*.lib"))


def test_liberty_other_corner(run_liberty, result, tmp_path):
    finished, _ = run_liberty(result(corner="ss"))
    assert refused(finished), finished.stderr
    assert "udm_inv_1" in finished.stderr and re.search(r"\bss\b", finished.stderr)
    assert not list(tmp_path.rglob("*.lib"))


@pytest.mark.parametrize("count, passes", [(2000, True), (2001, False)])
def test_liberty_transient_budget(run_liberty, result, tmp_path, count, passes):
    figures = result()
    figures["transients"] = count
    finished, out = run_liberty(figures)
    assert (finished.returncode == 0 if passes else refused(finished)), finished.stderr
    assert out.exists() == passes
    if not passes:
        assert "2001 transients at tt" in finished.stderr


def test_liberty_without_transient_count(run_liberty, result, tmp_path):
    figures = result()
    del figures["transients"]
    finished, out = run_liberty(figures)
    assert refused(finished), finished.stderr
    assert "transient count" in finished.stderr
    assert not out.exists()
