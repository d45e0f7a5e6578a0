import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "block"
sys.path.insert(0, str(ROOT / "tools" / "block"))

import ring_frequency  # noqa: E402

NETLIST = CASES / "ring.v"
LIBERTY = CASES / "ring.lib"

# the case's parasitics, written for each test because SPEF files are not committed
SPEF_TEXT = """*SPEF "ieee 1481-1999"
*DESIGN "ring"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 en
*2 out
*3 r_0
*4 r_1
*5 r_2

*PORTS
en I
out O

*D_NET *3 0.001
*CONN
*I gate:Y O
*I first:A I
*END

*D_NET *4 0.002
*CONN
*I first:Y O
*I second:A I
*END

*D_NET *5 0.0005
*CONN
*I second:Y O
*I gate:B I
*I tap:A I
*END
"""

# by hand from the case's linear tables: the slews settle at 46.667 ps rising and 53.333 ps
# falling, and the three stages take 311.667, 286.667 and 309.167 ps for a rise and a fall
HAND_MHZ = 1e3 / 0.9075

# with each delay taken at the slew of its own edge instead, the lap is 10 ps shorter
SWAPPED_MHZ = 1e3 / 0.8975


@pytest.fixture
def spef(tmp_path):
    path = tmp_path / "ring.spef"
    path.write_text(SPEF_TEXT)
    return path


def predict(spef, netlist=NETLIST, liberty=LIBERTY):
    return ring_frequency.predict(netlist, [liberty], spef, ["r"])["r"]


def test_the_lap_is_the_hand_figure(spef):
    assert predict(spef) == pytest.approx(HAND_MHZ, rel=1e-5)
    assert predict(spef) != pytest.approx(SWAPPED_MHZ, rel=1e-3)


def test_femtofarads_scale(tmp_path):
    text = SPEF_TEXT.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF")
    for net, picofarads in (("*3", "0.001"), ("*4", "0.002"), ("*5", "0.0005")):
        text = text.replace(f"*D_NET {net} {picofarads}", f"*D_NET {net} {float(picofarads) * 1e3}")
    (tmp_path / "ff.spef").write_text(text)
    assert predict(tmp_path / "ff.spef") == pytest.approx(HAND_MHZ, rel=1e-5)


def test_more_wire_slows_the_ring(tmp_path):
    (tmp_path / "heavy.spef").write_text(SPEF_TEXT.replace("*D_NET *4 0.002", "*D_NET *4 0.004"))
    assert predict(tmp_path / "heavy.spef") < HAND_MHZ


@pytest.mark.parametrize("old, new, message", [
    ("*D_NET *4 0.002", "*D_NET *4 two", "unreadable capacitance"),
    ("*D_NET *4 0.002", "*D_NET *4", "unreadable net line"),
    ("*D_NET *4 0.002\n", "", "no net r_1"),
    ("*C_UNIT 1 PF\n", "", "no \\*C_UNIT"),
    ("*4 r_1\n", "*4 r_1 extra\n", "unreadable name map line"),
])
def test_a_garbled_spef_fails(tmp_path, old, new, message):
    assert old in SPEF_TEXT
    (tmp_path / "bad.spef").write_text(SPEF_TEXT.replace(old, new, 1))
    with pytest.raises(ring_frequency.RingError, match=message):
        predict(tmp_path / "bad.spef")


@pytest.mark.parametrize("old, new, message", [
    ("udm_inv_1 second (.A(r_1), .Y(r_2));", "udm_inv_1 second (.A(en), .Y(r_2));", "second has 0 inputs on ring r"),
    ("udm_inv_1 tap (.A(r_2), .Y(out));", "udm_inv_1 tap (.A(r_2), .Y(r_2));", "net r_2 has two drivers"),
    ("udm_nand2_1 gate (.A(en), .B(r_2), .Y(r_0));", "udm_nand2_1 gate (.A(en), .B(r_2), .Y(en));", "r_0 has no driver"),
    ("udm_inv_1 first", "udm_inv_9 first", "no cell udm_inv_9"),
    ("wire r_0, r_1, r_2;", "wire r_0, r_1;", "fewer than three"),
])
def test_a_broken_ring_fails(tmp_path, spef, old, new, message):
    text = NETLIST.read_text()
    assert old in text
    (tmp_path / "bad.v").write_text(text.replace(old, new, 1))
    with pytest.raises((ring_frequency.RingError, ring_frequency.schematic.NetlistError), match=message):
        predict(spef, netlist=tmp_path / "bad.v")


def test_a_missing_arc_fails(tmp_path, spef):
    text = LIBERTY.read_text()
    assert 'related_pin : "B";' in text
    (tmp_path / "bad.lib").write_text(text.replace('related_pin : "B";', 'related_pin : "C";'))
    with pytest.raises(ring_frequency.RingError, match="no cell_rise of udm_nand2_1 from B"):
        predict(spef, liberty=tmp_path / "bad.lib")


def test_a_missing_file_fails_and_prints_nothing(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "block" / "ring_frequency.py"), str(NETLIST),
                             "--liberty", str(LIBERTY), "--spef", str(tmp_path / "none.spef"), "--ring", "r"],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "none.spef" in result.stderr and result.stdout == ""


# against a bench's log

def run_compare(spef, log):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "block" / "ring_frequency.py"), str(NETLIST),
                           "--liberty", str(LIBERTY), "--spef", str(spef), "--ring", "r", "--bench-log", str(log)],
                          capture_output=True, text=True)


@pytest.mark.parametrize("share, passes", [(1.19, True), (1.21, False), (0.81, True), (0.79, False)])
def test_a_bench_just_inside_or_past_the_share_passes_or_fails(tmp_path, spef, share, passes):
    log = tmp_path / "run.log"
    log.write_text(f"r_mhz        =  {HAND_MHZ * share:.6e}\nr_div_ratio = failed\n")
    result = run_compare(spef, log)
    assert (result.returncode == 0) == passes, result.stdout + result.stderr
    assert f"Liberty sum {HAND_MHZ:.2f} MHz" in result.stdout
    assert f"{100 * (share - 1):+.1f} %" in result.stdout


@pytest.mark.parametrize("text, message", [
    (None, "cannot read log"),
    ("en_share = 1\n", "prints no r_mhz"),
    ("r_mhz = failed\n", "line 1: r_mhz is not a frequency ('failed')"),
    ("r_mhz = 1101.9 MHz\n", "r_mhz is not a frequency ('1101.9 MHz')"),
    ("en_share = 1\nr_mhz = 0\n", "line 2: r_mhz is 0, not a frequency"),
    ("r_mhz = 1101.9\nr_mhz = 1101.9\n", "line 2: r_mhz is printed again"),
])
def test_a_missing_or_garbled_bench_log_fails(tmp_path, spef, text, message):
    log = tmp_path / "run.log"
    if text is not None:
        log.write_text(text)
    result = run_compare(spef, log)
    assert result.returncode == 1 and message in result.stderr, result.stderr
    assert result.stdout == ""


def test_a_ring_near_another_rings_sum_fails_in_either_order():
    predicted = {"inv": 380.0, "nand2": 265.0}
    assert ring_frequency.compare({"inv": 350.0, "nand2": 240.0}, predicted)[1]
    lines, good = ring_frequency.compare({"inv": 240.0, "nand2": 350.0}, predicted)
    assert not good and "sum of nand2" in lines[0] and "sum of inv" not in lines[0]
    lines, good = ring_frequency.compare({"inv": 350.0, "nand2": 310.0}, predicted)
    assert not good and "sum of inv" in lines[1] and "from its own sum" not in lines[1]


def test_the_share_catches_a_factor_of_two():
    assert ring_frequency.close(120.0, 100.0) and ring_frequency.close(80.0, 100.0)
    assert not ring_frequency.close(120.1, 100.0) and not ring_frequency.close(79.9, 100.0)
    assert not ring_frequency.close(200.0, 100.0) and not ring_frequency.close(50.0, 100.0)
