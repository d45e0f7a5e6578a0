import json

import pytest

from conftest import SIGNOFF, edit


def set_figure(project, name, value):
    path = project / SIGNOFF / "report.json"
    report = json.loads(path.read_text())
    if value is None:
        del report["figures"][name]
    else:
        report["figures"][name] = value
    path.write_text(json.dumps(report, indent=1))


def test_rows(project, area_check):
    finished = area_check(project)
    assert finished.returncode == 0, finished.stderr
    assert finished.stdout.splitlines() == [
        "area_udm_inv_1: 3.7536 um2, at most 4.87968: met",
        "area_udm_inv_4: 7.5072 um2, at most 8.1328: met",
        "area_udm_nand2_1: 3.7536 um2, at most 4.87968: met",
        "area_udm_nor2_1: udm_nor2_1 is not in the library, not judged",
        "area_check: 3 met, 0 missed, 0 failed, 1 not judged",
    ]


def test_just_past_the_limit(project, area_check):
    set_figure(project, "udm_nand2_1.area_um2", 4.87969)
    finished = area_check(project)
    assert finished.returncode == 1
    assert "area_udm_nand2_1: 4.87969 um2, at most 4.87968: missed" in finished.stdout
    assert finished.stdout.splitlines()[-1] == "area_check: 2 met, 1 missed, 0 failed, 1 not judged"


def test_equal_to_the_limit(project, area_check):
    set_figure(project, "udm_nand2_1.area_um2", 4.87968)
    finished = area_check(project)
    assert finished.returncode == 0, finished.stdout
    assert "area_udm_nand2_1: 4.87968 um2, at most 4.87968: met" in finished.stdout


@pytest.mark.parametrize("value", [None, "3.7536", True])
def test_library_cell_without_figure(project, area_check, value):
    set_figure(project, "udm_inv_4.area_um2", value)
    finished = area_check(project)
    assert finished.returncode == 1
    line = next(line for line in finished.stdout.splitlines() if line.startswith("area_udm_inv_4:"))
    assert "udm_inv_4.area_um2" in line and "build/signoff/udmon/report.json" in line
    assert line.endswith("failed")
    assert finished.stdout.splitlines()[-1] == "area_check: 2 met, 0 missed, 1 failed, 1 not judged"


def test_cell_outside_the_library_is_not_judged(project, area_check):
    # a figure of a cell that is not in the library is left alone, however large
    set_figure(project, "udm_nor2_1.area_um2", 100.0)
    finished = area_check(project)
    assert finished.returncode == 0
    assert "area_udm_nor2_1: udm_nor2_1 is not in the library, not judged" in finished.stdout


def test_row_without_max(project, area_check):
    edit(project / "signoff" / "udmon.limits.toml", "max = 8.1328\n", "")
    finished = area_check(project)
    assert finished.returncode == 1
    assert "area_udm_inv_4: signoff/udmon.limits.toml gives no max for this row, failed" in finished.stdout


def test_missing_config(project, area_check):
    finished = area_check(project, "--config", "signoff/other.toml")
    assert finished.returncode == 1
    assert "signoff/other.toml" in finished.stderr


def test_missing_include(project, area_check):
    (project / "signoff" / "udmon.limits.toml").unlink()
    finished = area_check(project)
    assert finished.returncode == 1
    assert "signoff/udmon.limits.toml" in finished.stderr


def test_missing_report(project, area_check):
    (project / SIGNOFF / "report.json").unlink()
    finished = area_check(project)
    assert finished.returncode == 1
    assert "build/signoff/udmon/report.json" in finished.stderr


def test_no_area_row(project, area_check):
    (project / "signoff" / "udmon.limits.toml").write_text('kind = "cells"\n')
    finished = area_check(project)
    assert finished.returncode == 1
    assert "no [[spec]] row has a figure CELL.area_um2" in finished.stderr
