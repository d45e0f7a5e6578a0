import json

import pytest

from conftest import SIGNOFF, edit
from figures import ReportError, read_config, read_lef_sizes, read_log, read_report


# bench logs

def test_measures_are_read(cases):
    values = read_log(cases / "compare_udm_nand2_1.ss.txt")
    assert values["rise_a_ps"] == pytest.approx(169.606)
    assert values["kit_mean_b_ps"] == pytest.approx(167.807)
    assert values["t_fall_a_own"] == pytest.approx(1.906961e-10)
    assert values["q_supply_a_own"] == pytest.approx(-1.97232e-14)


def test_chatter_is_not_read(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Circuit: * run at tt, 1.8 v, 25 c\n"
                    "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n"
                    "No. of Data Rows : 10838\n"
                    "vdd_own#branch                    -1.85926e-12\n"
                    "rise_a_ps           =  8.48933e+01\n"
                    "Total analysis time (seconds) = 0.30539\n"
                    "Total elapsed time (seconds) = 0.829\n"
                    "Total DRAM available = 24103.859 MB.\n"
                    "Maximum ngspice program size =   30.277 MB.\n"
                    "Stack = 0 bytes.\n")
    assert read_log(path) == {"rise_a_ps": pytest.approx(84.8933)}


def test_chatter_of_a_whole_log(cases):
    values = read_log(cases / "compare_udm_inv_1.tt.txt")
    assert not {"Stack", "TEMP", "TNOM", "Total", "Doing"} & set(values)
    assert len(values) == 24


@pytest.mark.parametrize("line", ["energy_a_fj = failed", "rise_a_ps = 1.2.3", "rise_a_ps =",
                                  "rise_a_ps = nan", "rise_a_ps = 8.4e+01 ps"])
def test_garbled_figure(tmp_path, line):
    path = tmp_path / "run.log"
    path.write_text(f"Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n{line}\n")
    with pytest.raises(ReportError) as error:
        read_log(path)
    assert str(path) in str(error.value)
    assert "line 2" in str(error.value)
    assert line.split()[0] in str(error.value)


def test_figure_printed_twice(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("mean_a_ps = 82.7\nmean_a_ps = 83.1\n")
    with pytest.raises(ReportError, match="mean_a_ps is printed again"):
        read_log(path)


def test_missing_log(tmp_path):
    with pytest.raises(ReportError, match="run.log"):
        read_log(tmp_path / "run.log")


# signoff report

def test_report(project):
    report = read_report(project / SIGNOFF / "report.json")
    assert report["figures"]["udm_inv_4.area_um2"] == 7.5072


@pytest.mark.parametrize("key", ["version", "verdict", "figures", "inputs"])
def test_report_without_a_key(project, key):
    path = project / SIGNOFF / "report.json"
    report = json.loads(path.read_text())
    del report[key]
    path.write_text(json.dumps(report))
    with pytest.raises(ReportError, match=f"no {key}"):
        read_report(path)


def test_report_not_json(project):
    path = project / SIGNOFF / "report.json"
    path.write_text('{"version": "1.6c",')
    with pytest.raises(ReportError, match="not JSON"):
        read_report(path)


# configuration

def test_config(project):
    config = read_config("signoff/udmon.toml", project)
    assert config.cells == ["udm_inv_1", "udm_inv_4", "udm_nand2_1"]
    assert config.benches["compare_udm_nand2_1"] == "benches/compare_udm_nand2_1.sp"
    assert [row["name"] for row in config.specs][:2] == ["area_udm_inv_1", "delay_udm_inv_1"]
    assert all(row["file"] == "signoff/udmon.limits.toml" for row in config.specs)
    assert [(corner.name, corner.vdd, corner.temp) for corner in config.corners] == [("tt", 1.8, 25), ("ss", 1.6, 100)]


def test_missing_config(project):
    with pytest.raises(ReportError, match="signoff/other.toml"):
        read_config("signoff/other.toml", project)


def test_missing_include(project):
    (project / "signoff" / "udmon.limits.toml").unlink()
    with pytest.raises(ReportError) as error:
        read_config("signoff/udmon.toml", project)
    assert "signoff/udmon.toml" in str(error.value)
    assert "include signoff/udmon.limits.toml" in str(error.value)


def test_spec_row_without_figure(project):
    edit(project / "signoff" / "udmon.limits.toml", 'figure = "udm_inv_4.area_um2"\n', "")
    with pytest.raises(ReportError, match="spec row area_udm_inv_4 has no figure"):
        read_config("signoff/udmon.toml", project)


# kit abstracts

def test_lef_sizes(cases):
    assert read_lef_sizes(cases / "kit.lef") == {"sky130_fd_sc_hd__inv_1": (1.38, 2.72),
                                                 "sky130_fd_sc_hd__nand2_1": (1.38, 2.72)}
