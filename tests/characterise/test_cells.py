import re
import shutil

import pytest

import cells
from cells import SetupError

NAND2_PORTS = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]


@pytest.fixture
def inputs(tmp_path, cases):
    # neutral file names, so that a message names the cell only when it says so itself
    netlist = tmp_path / "extracted.spice"
    lef = tmp_path / "macro.lef"
    shutil.copy(cases / "udm_inv_1.spice", netlist)
    shutil.copy(cases / "udm_inv_1.lef", lef)
    return netlist, lef


# corners

def test_corner_found(config):
    corner = cells.corner(config, "ss")
    assert (corner.name, corner.process, corner.vdd, corner.temp) == ("ss", "ss", 1.6, 100.0)


def test_unknown_corner(config):
    with pytest.raises(SetupError) as error:
        cells.corner(config, "nokit")
    message = str(error.value)
    assert "nokit" in message
    assert re.search(r"\btt\b", message) and re.search(r"\bss\b", message)


def test_unknown_process(tmp_path, model_root):
    path = tmp_path / "udmon.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "nokit"\nvdd = 1.8\ntemp = 25\n')
    corner = cells.corner(path, "tt")
    with pytest.raises(SetupError, match="nokit"):
        cells.model_library(corner.process)


def test_known_process(model_root):
    assert cells.model_library("ss") == model_root / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


@pytest.mark.parametrize("name, process, vdd, temp, label", [
    ("tt", "tt", 1.8, 25, "tt_025C_1v80"),
    ("ss", "ss", 1.6, 100, "ss_100C_1v60"),
    ("cold", "ff", 1.95, -40, "ff_n40C_1v95"),
])
def test_corner_label(name, process, vdd, temp, label):
    assert cells.Corner(name, process, vdd, temp).label == label


# cell inputs

def test_load_cell(library, inputs):
    netlist, lef = inputs
    spec = cells.load_cell(library, "udm_inv_1", netlist, lef)
    assert spec.ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert spec.inputs == ["A"] and spec.outputs == ["Y"]
    assert spec.area == pytest.approx(1.38 * 2.72)


def test_missing_netlist(library, inputs, tmp_path):
    _, lef = inputs
    with pytest.raises(SetupError, match="udm_inv_1"):
        cells.load_cell(library, "udm_inv_1", tmp_path / "absent.spice", lef)


def test_netlist_without_subcircuit(library, inputs):
    netlist, lef = inputs
    netlist.write_text("* other cell\n.subckt udm_inv_10 A VGND VNB VPB VPWR Y\n.ends\n")
    with pytest.raises(SetupError, match="udm_inv_1$"):
        cells.load_cell(library, "udm_inv_1", netlist, lef)


def test_missing_lef(library, inputs, tmp_path):
    netlist, _ = inputs
    with pytest.raises(SetupError, match="udm_inv_1"):
        cells.load_cell(library, "udm_inv_1", netlist, tmp_path / "absent.lef")


def test_lef_without_size(library, inputs):
    netlist, lef = inputs
    lef.write_text(re.sub(r"\n\s*SIZE [^;]*;", "", lef.read_text()))
    with pytest.raises(SetupError, match="udm_inv_1"):
        cells.load_cell(library, "udm_inv_1", netlist, lef)


def test_cell_not_in_table(library):
    with pytest.raises(SetupError, match="udm_nor2_1"):
        cells.cell_spec(library, "udm_nor2_1")


# arcs

def test_nand2_arcs(library):
    spec = cells.cell_spec(library, "udm_nand2_1")
    spec.ports = NAND2_PORTS
    arcs = spec.arcs()
    assert [(arc.pin, arc.output, arc.sense) for arc in arcs] == [("A", "Y", "negative_unate"),
                                                                  ("B", "Y", "negative_unate")]
    assert arcs[0].sides == [{"B": 1}] and arcs[1].sides == [{"A": 1}]
    assert arcs[0].side_senses == ["negative"] and arcs[1].side_senses == ["negative"]


def test_loads_scale_with_drive(library):
    spec = cells.cell_spec(library, "udm_inv_4")
    assert spec.loads == pytest.approx([4 * load for load in cells.UNIT_LOADS_PF])
    assert len(cells.SLEWS_NS) == len(spec.loads) == 7
