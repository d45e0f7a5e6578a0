import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools" / "block"))

import pin_metal  # noqa: E402

MET3_PIN, MET3 = (70, 16), (70, 20)
MET2_PIN, MET2 = (69, 16), (69, 20)


def write_block(path, top_pins=((MET3_PIN, (0, 28750, 800, 29050)),), child_pins=()):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("block")
    child = layout.create_cell("cell")
    for (layer, datatype), box in child_pins:
        child.shapes(layout.layer(layer, datatype)).insert(db.Box(*box))
    top.insert(db.CellInstArray(child.cell_index(), db.Trans()))
    # the router's wire stops short of the pin's label
    top.shapes(layout.layer(*MET3)).insert(db.Box(460, 28750, 1300, 29050))
    for (layer, datatype), box in top_pins:
        top.shapes(layout.layer(layer, datatype)).insert(db.Box(*box))
        top.shapes(layout.layer(layer, 5)).insert(db.Text("rst_b", db.Trans(db.Point((box[0] + box[2]) // 2, (box[1] + box[3]) // 2))))
    layout.write(str(path))


def drawn(path, layer, cell="block"):
    layout = db.Layout()
    layout.read(str(path))
    index = layout.find_layer(*layer)
    return db.Region(layout.cell(cell).shapes(index)).merged() if index is not None else db.Region()


def test_the_label_lands_on_drawn_metal(tmp_path):
    path = tmp_path / "block.gds"
    write_block(path)
    assert pin_metal.draw_pins(path, path) == 1
    metal = drawn(path, MET3)
    assert metal.count() == 1 and metal.bbox() == db.Box(0, 28750, 1300, 29050)
    assert not metal.interacting(db.Region(db.Box(399, 28899, 401, 28901))).is_empty()


def test_each_layer_keeps_its_own_pins(tmp_path):
    path = tmp_path / "block.gds"
    write_block(path, top_pins=((MET3_PIN, (0, 28750, 800, 29050)), (MET2_PIN, (47000, 100, 47815, 240))))
    assert pin_metal.draw_pins(path, path) == 2
    assert drawn(path, MET2).bbox() == db.Box(47000, 100, 47815, 240)


def test_a_cell_pin_is_left_alone(tmp_path):
    path = tmp_path / "block.gds"
    write_block(path, child_pins=((MET2_PIN, (100, 100, 300, 300)),))
    pin_metal.draw_pins(path, path)
    assert drawn(path, MET2, cell="cell").is_empty()
    assert drawn(path, MET2).is_empty()


def test_a_block_without_pins_fails(tmp_path):
    path = tmp_path / "block.gds"
    write_block(path, top_pins=())
    with pytest.raises(pin_metal.PinError, match="no pin shape"):
        pin_metal.draw_pins(path, path)


@pytest.mark.parametrize("content", [None, b"not a stream file"])
def test_a_missing_or_garbled_file_fails_and_writes_nothing(tmp_path, content):
    path, out = tmp_path / "block.gds", tmp_path / "out.gds"
    if content is not None:
        path.write_bytes(content)
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "block" / "pin_metal.py"), str(path), "--out", str(out)],
                            capture_output=True, text=True)
    assert result.returncode == 1 and "cannot read" in result.stderr
    assert not out.exists()
