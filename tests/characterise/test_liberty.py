import pytest

import cells
import liberty
import tables
import verilog

TT = cells.Corner("tt", "tt", 1.8, 25.0)


@pytest.fixture
def written(tmp_path, result):
    figures = {"udm_inv_1": result(), "udm_inv_4": result(cell="udm_inv_4", drive=4)}
    path = tmp_path / "udmon_tt.lib"
    path.write_text(liberty.library("udmon", TT, list(figures.values())))
    return figures, liberty.read(path)


def timing(library, cell):
    [group] = library.find("cell", cell)
    [output] = group.find("pin", "Y")
    [arc] = output.find("timing")
    return arc


def lookup(library, cell, key):
    [table] = timing(library, cell).find(key)
    return liberty.lookup_table(table)


# liberty round trip

def test_library_header(written):
    _, library = written
    assert library.names == ["udmon__tt_025C_1v80"]
    assert float(library.attributes["nom_voltage"]) == 1.8
    assert float(library.attributes["nom_temperature"]) == 25.0


def test_table_index(written):
    figures, library = written
    slews, loads, _ = lookup(library, "udm_inv_4", "cell_rise")
    assert slews == cells.SLEWS_NS
    assert loads == figures["udm_inv_4"]["loads"]
    assert loads == pytest.approx([4 * load for load in cells.UNIT_LOADS_PF], rel=1e-6)


@pytest.mark.parametrize("key", ["cell_rise", "cell_fall", "rise_transition", "fall_transition"])
def test_table_values(written, key):
    figures, library = written
    _, _, values = lookup(library, "udm_inv_4", key)
    assert values == figures["udm_inv_4"]["arcs"][0][key]
    assert values[2][5] == figures["udm_inv_4"]["arcs"][0][key][2][5]


def test_timing_group(written):
    _, library = written
    arc = timing(library, "udm_inv_1")
    assert arc.attributes["related_pin"] == "A"
    assert arc.attributes["timing_sense"] == "negative_unate"


def test_pin_capacitance(written):
    _, library = written
    [group] = library.find("cell", "udm_inv_4")
    [pin] = group.find("pin", "A")
    assert float(pin.attributes["rise_capacitance"]) == pytest.approx(0.0084)
    assert float(pin.attributes["fall_capacitance"]) == pytest.approx(0.0076)
    assert float(pin.attributes["capacitance"]) == pytest.approx(0.008)


# specify delays

@pytest.mark.parametrize("cell, drive", [("udm_inv_1", 1), ("udm_inv_4", 4)])
def test_specify_delays(written, cell, drive):
    figures, library = written
    arc = figures[cell]["arcs"][0]
    load = 0.01 * drive
    rise = tables.bilinear(cells.SLEWS_NS, figures[cell]["loads"], arc["cell_rise"], 0.08, load)
    fall = tables.bilinear(cells.SLEWS_NS, figures[cell]["loads"], arc["cell_fall"], 0.08, load)
    assert rise - fall > 0.01

    text = verilog.model(library, cell, "lib/udmon_tt.lib", drive)
    assert f"        (A -=> Y) = ({rise:.3f}, {fall:.3f});" in text.splitlines()
    assert "    assign Y = ~A;" in text.splitlines()


def test_model_of_absent_cell(written):
    _, library = written
    with pytest.raises(verilog.VerilogError, match="udm_nand2_1"):
        verilog.model(library, "udm_nand2_1", "lib/udmon_tt.lib", 1)
