import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools" / "block"))
sys.path.insert(0, str(ROOT / "block"))

import ff_frequency  # noqa: E402
import netlist  # noqa: E402
import schematic  # noqa: E402

TOOL = ROOT / "tools" / "block" / "ff_frequency.py"
EXTRACTED = ROOT / "build" / "extracted"
REPORT = ROOT / "build" / "block" / "ff_frequency.txt"
SUPPLIES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}
DIVISOR = 2 ** netlist.DIVIDER_STAGES

# the block's inverter ring over a ring of the separately extracted cells was 473.0 over 572.6 MHz
# (0.826) at ff, slowed by the wire of the route (1.7 fF on a ring net against 0.84 fF in the bare ring)
# and by the first divider stage's CLK, and load can only slow it. the block gave 0.613 when run at tt
# (1.80 V, 25 C) and 0.714 with only the tt models at 1.95 V and -40 C, the cells at tt would give 1.11,
# and a factor of 2 gives 0.41 or 1.65
AGREEMENT = (0.75, 1.0)

# far above every source in the cases that test something other than the limit
HIGH_LIMIT = 100.0


def figures(ring_mhz, ratio=0.5):
    return ff_frequency.Figures(ring_mhz, ring_mhz * ratio, netlist.DIVIDER_STAGES)


def limit():
    return ff_frequency.read_limit(ff_frequency.LIMITS)


# verdict

@pytest.mark.parametrize("offset, passed", [(1, False), (-1, True)])
def test_a_source_over_the_limit_fails(offset, passed):
    source_mhz = limit() + offset
    text, verdict = ff_frequency.judge({"inv_ring": figures(source_mhz * DIVISOR)}, limit())
    assert verdict is passed
    assert f"fastest_source_mhz = {source_mhz:.3f}" in text
    assert text.rstrip().endswith("pass" if passed else "fail")


@pytest.mark.parametrize("order", [("inv_ring", "nand2_ring"), ("nand2_ring", "inv_ring")])
@pytest.mark.parametrize("fast", ["inv_ring", "nand2_ring"])
def test_the_fastest_source_is_found_in_either_order(order, fast):
    found = {name: figures((45 if name == fast else 30) * DIVISOR) for name in order}
    assert ff_frequency.fastest(found) == (fast, pytest.approx(45))
    text, verdict = ff_frequency.judge(found, HIGH_LIMIT)
    assert verdict and f"fastest source {fast} at 45.000 MHz" in text


@pytest.mark.parametrize("ratio, passed", [(0.488, False), (0.492, True), (0.508, True), (0.512, False)])
def test_a_first_stage_off_half_the_ring_fails(ratio, passed):
    text, verdict = ff_frequency.judge({"inv_ring": figures(500, ratio), "nand2_ring": figures(400)}, HIGH_LIMIT)
    assert verdict is passed
    assert ("first stage of inv_ring" in text) is not passed


@pytest.mark.parametrize("value", [float("nan"), float("inf"), 0.0])
def test_a_frequency_that_is_not_finite_and_positive_fails(value):
    with pytest.raises(ff_frequency.FrequencyError, match="has a frequency of"):
        ff_frequency.judge({"inv_ring": figures(500), "nand2_ring": figures(value)}, HIGH_LIMIT)


LIMIT_ROW = """[[spec]]
name = "mon_out_max_frequency_ff"
figure = "ff_frequency.fastest_source_mhz"
max = 42
unit = "MHz"
"""


def test_the_limit_is_the_rows_max(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMIT_ROW)
    assert ff_frequency.read_limit(tmp_path / "limits.toml") == 42


@pytest.mark.parametrize("old, new, message", [
    ('name = "mon_out_max_frequency_ff"', 'name = "mon_out_max_frequency"', "0 rows"),
    ("max = 42\n", "", "no finite max"),
    ("max = 42\n", 'max = "42"\n', "no finite max"),
    ('unit = "MHz"', 'unit = "kHz"', "not MHz"),
    ("max = 42\n", "max = 42\n[", "limits.toml"),
])
def test_a_missing_or_garbled_limit_fails(tmp_path, old, new, message):
    assert old in LIMIT_ROW
    (tmp_path / "limits.toml").write_text(LIMIT_ROW.replace(old, new, 1))
    with pytest.raises(ff_frequency.FrequencyError, match=message):
        ff_frequency.read_limit(tmp_path / "limits.toml")


def test_a_row_given_twice_fails(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMIT_ROW + "\n" + LIMIT_ROW)
    with pytest.raises(ff_frequency.FrequencyError, match="2 rows"):
        ff_frequency.read_limit(tmp_path / "limits.toml")


# waveforms as ngspice's wrdata writes them

HEADER = " time            v(xdut.inv_ring_30) v(xdut.inv_div1) v(xdut.nand2_ring_30) v(xdut.nand2_div1)"
RINGS = [ff_frequency.Ring("inv_ring", "inv_ring_30", "inv_div1", 5),
         ff_frequency.Ring("nand2_ring", "nand2_ring_30", "nand2_div1", 5)]


def waveforms(stop=20e-9, step=10e-12):
    """Square waves of 500 and 400 MHz, each with a first stage at half its rate, in steps of 10 ps."""
    lines = [HEADER]
    for index in range(round(stop / step) + 1):
        values = [ff_frequency.VDD if index % steps >= steps // 2 else 0.0 for steps in (200, 400, 250, 500)]
        lines.append(f" {index * step:.8e} " + " ".join(f"{value:.8e}" for value in values) + " ")
    return "\n".join(lines) + "\n"


GOOD = waveforms()


def figures_of(text, folder):
    path = folder / "waves.txt"
    path.write_text(text)
    return ff_frequency.figures(path, RINGS)


def test_square_waves_give_their_frequencies(tmp_path):
    found = figures_of(GOOD, tmp_path)
    assert found["inv_ring"].ring_mhz == pytest.approx(500, rel=1e-6)
    assert found["nand2_ring"].ring_mhz == pytest.approx(400, rel=1e-6)
    assert found["inv_ring"].ratio == pytest.approx(0.5, rel=1e-6)
    assert found["inv_ring"].source_mhz == pytest.approx(500 / 32, rel=1e-6)


def garble(line_index, column, word):
    lines = GOOD.split("\n")
    words = lines[line_index].split()
    words[column] = word
    lines[line_index] = " ".join(words)
    return "\n".join(lines)


@pytest.mark.parametrize("text, message", [
    (GOOD.replace(" v(xdut.nand2_div1)", "", 1), "expected time .* v\\(xdut.nand2_div1\\)"),
    (garble(899, 2, "1.9x5"), "a value is not a number"),
    (garble(899, 3, "nan"), "a value is not finite"),
    (garble(899, 4, ""), "line 900: 4 fields, expected 5"),
    (GOOD.replace("time", "index", 1), "header 'index"),
    ("", "header ''"),
    (waveforms(stop=15e-9), "ends at 15 ns"),
])
def test_a_missing_or_garbled_ngspice_figure_fails(tmp_path, text, message):
    with pytest.raises(ff_frequency.FrequencyError, match=message):
        figures_of(text, tmp_path)


def test_a_missing_waveform_file_fails(tmp_path):
    with pytest.raises(ff_frequency.FrequencyError, match="no waveform"):
        ff_frequency.figures(tmp_path / "waves.txt", RINGS)


def test_a_first_stage_that_never_toggles_fails(tmp_path):
    lines = GOOD.split("\n")
    flat = [lines[0]] + [" ".join(line.split()[:2] + ["0"] + line.split()[3:]) for line in lines[1:] if line.strip()]
    with pytest.raises(ff_frequency.FrequencyError, match="inv_div1 has 0 rising edges"):
        figures_of("\n".join(flat) + "\n", tmp_path)


def test_one_period_is_the_least_that_gives_a_frequency():
    times = [index * 1e-10 for index in range(201)]
    one_edge = [ff_frequency.VDD if index >= 50 else 0.0 for index in range(201)]
    two_edges = [ff_frequency.VDD if 50 <= index < 80 or index >= 110 else 0.0 for index in range(201)]
    with pytest.raises(ff_frequency.FrequencyError, match="q has 1 rising edges"):
        ff_frequency.frequency_mhz(times, one_edge, "q")
    assert ff_frequency.frequency_mhz(times, two_edges, "q") == pytest.approx(1e3 / 6, rel=1e-6)


# the netlists

def test_the_rings_and_dividers_come_from_the_block_netlist():
    rings = ff_frequency.find_rings(ff_frequency.read_module(ff_frequency.NETLIST))
    assert [(ring.name, ring.last, ring.first_stage) for ring in rings] == [
        ("inv_ring", "inv_ring_30", "inv_div1"), ("nand2_ring", "nand2_ring_30", "nand2_div1")]
    assert all(ring.divider_stages == netlist.DIVIDER_STAGES for ring in rings)


def test_a_ring_named_but_absent_fails():
    with pytest.raises(ff_frequency.FrequencyError, match="ring nor2_ring is not in the netlist"):
        ff_frequency.measure(names=["inv_ring", "nor2_ring"])


def test_a_ring_without_a_divider_fails(tmp_path):
    text = ff_frequency.NETLIST.read_text()
    old = ".CLK(inv_ring_30)"
    assert old in text
    (tmp_path / "bad.v").write_text(text.replace(old, ".CLK(tie_lo)", 1))
    with pytest.raises(ff_frequency.FrequencyError, match="ring inv_ring clocks no divider"):
        ff_frequency.measure(netlist=tmp_path / "bad.v")


@pytest.mark.parametrize("argument, message", [
    ("netlist", "cannot read .*none"),
    ("extracted", "extracted netlist .*none.* is missing"),
    ("models", "model library .*none.* is missing"),
])
def test_a_missing_input_fails(tmp_path, argument, message):
    with pytest.raises(ff_frequency.FrequencyError, match=message):
        ff_frequency.measure(**{argument: tmp_path / "none"})


def test_an_extracted_block_without_rst_b_fails(tmp_path):
    (tmp_path / "old.spice").write_text(".subckt udm_monitor en sel[0] mon_out VPWR VGND\n.ends udm_monitor\n")
    with pytest.raises(ff_frequency.FrequencyError, match="has ports en sel\\[0\\] mon_out VPWR VGND"):
        ff_frequency.measure(extracted=tmp_path / "old.spice")


def test_the_tool_fails_on_a_missing_limit_and_writes_nothing(tmp_path):
    (tmp_path / "limits.toml").write_text("")
    result = subprocess.run([sys.executable, str(TOOL), "--limits", str(tmp_path / "limits.toml"),
                             "--out", str(tmp_path / "report.txt")], capture_output=True, text=True)
    assert result.returncode == 1 and "0 rows mon_out_max_frequency_ff" in result.stderr
    assert result.stdout == "" and not (tmp_path / "report.txt").exists()


# ngspice

def test_a_failed_ngspice_run_fails(tmp_path):
    with pytest.raises(ff_frequency.FrequencyError, match="ngspice failed"):
        ff_frequency.run_ngspice(tmp_path, "deck with a missing include\n.include none.spice\n.end\n")


def test_an_ngspice_killed_by_a_signal_fails(tmp_path, monkeypatch):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\nkill -9 $$\n")
    fake.chmod(0o755)
    monkeypatch.setattr(ff_frequency.shutil, "which", lambda name: str(fake))
    with pytest.raises(ff_frequency.FrequencyError, match=r"ngspice failed \(exit -9\)"):
        ff_frequency.run_ngspice(tmp_path, "empty deck\n.end\n")


def test_a_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ff_frequency.shutil, "which", lambda name: None)
    with pytest.raises(ff_frequency.FrequencyError, match="ngspice is not on PATH"):
        ff_frequency.run_ngspice(tmp_path, "empty deck\n.end\n")


# the block against a ring of the separately extracted cells

def cell_ring_deck():
    cells = [EXTRACTED / "udm_inv_1.spice", EXTRACTED / "udm_nand2_1.spice"]
    for path in cells:
        assert path.exists(), f"{path} is missing: run the extraction of the cells first"
    ports = schematic.subcircuit_ports(cells)

    def instance(name, cell, pins):
        return f"x{name} {' '.join(pins[port] if port in pins else SUPPLIES[port] for port in ports[cell])} {cell}"

    last = f"ring_{netlist.STAGES - 1}"
    lines = ["ring of the extracted udm_nand2_1 and udm_inv_1 at ff",
             f".lib {ff_frequency.MODELS} {ff_frequency.CORNER}",
             f".temp {ff_frequency.TEMP}"]
    lines += [f".include {path}" for path in cells]
    lines += [f"vdd vpwr 0 {ff_frequency.VDD}", "vss vgnd 0 0",
              f"ven en 0 pwl(0 0 {ff_frequency.START:g} 0 {ff_frequency.START + ff_frequency.RAMP:g} {ff_frequency.VDD})",
              instance("gate", "udm_nand2_1", {"A": "en", "B": last, "Y": "ring_0"})]
    lines += [instance(f"stage_{stage}", "udm_inv_1", {"A": f"ring_{stage - 1}", "Y": f"ring_{stage}"})
              for stage in range(1, netlist.STAGES)]
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {ff_frequency.STEP:g} {ff_frequency.STOP:g} 0 {ff_frequency.STEP:g}",
              f"wrdata waves.txt v({last})", "quit", ".endc", ".end", ""]
    return "\n".join(lines), last


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    found = ff_frequency.read_report(REPORT)

    folder = tmp_path_factory.mktemp("cells")
    deck, last = cell_ring_deck()
    ff_frequency.run_ngspice(folder, deck)
    columns = ff_frequency.read_waveforms(folder / "waves.txt", [f"v({last})"])
    cells_mhz = ff_frequency.frequency_mhz(columns["time"], columns[f"v({last})"], last)
    print(found, cells_mhz)
    return found, cells_mhz


def test_the_block_divides_every_ring(simulated):
    found, _ = simulated
    assert sorted(found) == ["inv_ring", "nand2_ring"]
    for ring_mhz, source_mhz, ratio in found.values():
        assert ff_frequency.RATIO_RANGE[0] <= ratio <= ff_frequency.RATIO_RANGE[1]
        assert source_mhz == pytest.approx(ring_mhz / DIVISOR, abs=1e-3)


def test_the_inverter_ring_agrees_with_a_ring_of_the_cells(simulated):
    found, cells_mhz = simulated
    share = found["inv_ring"][0] / cells_mhz
    assert AGREEMENT[0] <= share <= AGREEMENT[1], (found["inv_ring"][0], cells_mhz)


# the report that the ff run of make leaves for the check above

def test_the_report_gives_back_what_was_judged(tmp_path):
    found = {"inv_ring": figures(472.98, 0.4999), "nand2_ring": figures(327.7)}
    text, _ = ff_frequency.judge(found, limit())
    (tmp_path / "report.txt").write_text(text)
    read = ff_frequency.read_report(tmp_path / "report.txt")
    assert read["inv_ring"] == pytest.approx((472.98, 472.98 / DIVISOR, 0.4999), abs=1e-3)
    assert read["nand2_ring"][0] == pytest.approx(327.7)


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[1:], "title"),
    (lambda lines: lines[:2] + ["inv_ring 472.98 14.781"] + lines[3:], "line 3: unreadable"),
    (lambda lines: lines[:2] + ["inv_ring 472.98 1x.781 0.4999"] + lines[3:], "line 3: unreadable"),
    (lambda lines: [line for line in lines if not line.startswith("fastest_source_mhz")], "unreadable ring row .fastest source"),
    (lambda lines: lines[:3], "no fastest_source_mhz"),
    (lambda lines: lines[:2] + [line for line in lines if line.startswith("fastest_source_mhz")], "holds no ring"),
])
def test_a_garbled_report_fails(tmp_path, change, message):
    text, _ = ff_frequency.judge({"inv_ring": figures(472.98)}, limit())
    (tmp_path / "report.txt").write_text("\n".join(change(text.splitlines())) + "\n")
    with pytest.raises(ff_frequency.FrequencyError, match=message):
        ff_frequency.read_report(tmp_path / "report.txt")


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(ff_frequency.FrequencyError, match="no ff report"):
        ff_frequency.read_report(tmp_path / "report.txt")
