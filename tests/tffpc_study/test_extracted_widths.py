import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "tffpc_study"))

import extracted_widths  # noqa: E402

NETLIST = """.subckt udm_tffpc_1 CLK Q
X0 VGND s Q VNB sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.1 ps=1 w=0.5 l=0.15
X1 VPWR s Q VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2 pd=2 as=0.1 ps=1 w=1 l=0.15
C0 Q VGND 1f
.ends
"""


def test_a_width_scales_areas_and_grows_perimeters():
    text = extracted_widths.variant(NETLIST, {"X0": 1.0})
    line = next(line for line in text.splitlines() if line.startswith("X0 "))
    assert " w=1 " in line and "ad=0.4 " in line and "as=0.2 " in line and "pd=3 " in line and "ps=2 " in line
    assert "X1 VPWR s Q VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2 pd=2 as=0.1 ps=1 w=1 l=0.15" in text


def test_a_regated_device_and_an_added_one():
    text = extracted_widths.variant(NETLIST, {"_regate": {"X1": "y"}, "_extra": ["X2 y s VGND VNB nfet w=0.42 l=0.15"]})
    assert "X1 VPWR y Q VPB" in text
    assert text.index("X2 y s") < text.index(".ends")


@pytest.mark.parametrize("change, message", [
    ({"X7": 0.5}, "no device X7"),
    ({"_regate": {"X9": "y"}}, "no device X9"),
    ({"X0": 0}, "width 0"),
    ({"_other": 1}, "unknown keys"),
])
def test_a_bad_change_fails(change, message):
    with pytest.raises(extracted_widths.WidthsError, match=message):
        extracted_widths.variant(NETLIST, change)


def test_a_missing_or_garbled_figure_fails():
    good = "\n".join(f"{tag}_{edge} = 4.0e-10" for tag in ("settled", "low") for edge in extracted_widths.EDGES)
    assert extracted_widths.figures(good)[("low", "nf")] == pytest.approx(400)
    with pytest.raises(extracted_widths.WidthsError, match="low nf was not measured"):
        extracted_widths.figures(good.replace("low_nf = 4.0e-10", ""))
    with pytest.raises(extracted_widths.WidthsError, match="garbled"):
        extracted_widths.figures(good.replace("low_nf = 4.0e-10", "low_nf = 4.0e-1O"))
