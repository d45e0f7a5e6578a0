import os
import subprocess
import sys

import numpy as np
import pytest
from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))

import release_udm_tffpc_1 as bench  # noqa: E402

SCRIPT = ROOT / "benches" / "release_udm_tffpc_1.py"
VDD = 1.8

# made up, each table with other values at the middle point than at its corners
TIMINGS = {
    "PRE_B": """\
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.1224745, 1.5");
                    index_2 ("0.01, 0.1224745, 1.5");
                    values ("0.1, 0.2, 0.3", \\
                            "0.11, 0.137, 0.31", \\
                            "0.12, 0.22, 0.32");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.1224745, 1.5");
                    index_2 ("0.01, 0.1224745, 1.5");
                    values ("-0.01, -0.02, -0.03", \\
                            "-0.011, -0.036, -0.031", \\
                            "-0.012, -0.022, -0.032");
                }
            }
            timing () {
                related_pin : "PRE_B";
                timing_type : "min_pulse_width";
                fall_constraint ("width_3") {
                    index_1 ("0.01, 0.1224745, 1.5");
                    values ("0.3, 0.327, 1.2");
                }
            }
""",
    "CLR_B": """\
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.1224745, 1.5");
                    index_2 ("0.01, 0.1224745, 1.5");
                    values ("0.1, 0.2, 0.3", \\
                            "0.11, -0.1417, 0.31", \\
                            "0.12, 0.22, 0.32");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.1224745, 1.5");
                    index_2 ("0.01, 0.1224745, 1.5");
                    values ("0.1, 0.2, 0.3", \\
                            "0.11, 0.155, 0.31", \\
                            "0.12, 0.22, 0.32");
                }
            }
            timing () {
                related_pin : "CLR_B";
                timing_type : "min_pulse_width";
                fall_constraint ("width_3") {
                    index_1 ("0.01, 0.1224745, 1.5");
                    values ("0.4, 0.504, 1.8");
                }
            }
""",
}


def library(timings=None):
    timings = timings or TIMINGS
    pins = "".join(f'        pin ("{pin}") {{\n            direction : "input";\n{text}        }}\n'
                   for pin, text in timings.items())
    return f"""\
library ("test_tt") {{
    time_unit : "1ns";
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    cell ("udm_tffpc_1") {{
{pins}    }}
}}
"""


def limits(text=None, slew=bench.SLEW_NS):
    return bench.release_limits(bench.history.without_comments(text or library()), slew)


# liberty

def test_the_middle_point_of_every_table():
    found = limits()
    assert found[("PRE_B", "width")] == pytest.approx(0.327)
    assert found[("PRE_B", "recovery")] == pytest.approx(0.137)
    assert found[("PRE_B", "removal")] == pytest.approx(-0.036)
    assert found[("CLR_B", "width")] == pytest.approx(0.504)
    assert found[("CLR_B", "recovery")] == pytest.approx(-0.1417)
    assert found[("CLR_B", "removal")] == pytest.approx(0.155)


def test_a_table_is_read_along_both_indices():
    index, rows = [0.0, 1.0], [[0.0, 1.0], [10.0, 30.0]]
    # the first index runs down the rows and the second along them
    assert bench.bilinear(index, index, rows, 1.0, 0.0, "t") == pytest.approx(10.0)
    assert bench.bilinear(index, index, rows, 0.0, 1.0, "t") == pytest.approx(1.0)
    assert bench.bilinear(index, index, rows, 0.5, 0.5, "t") == pytest.approx(10.25)


@pytest.mark.parametrize("slew", [0.0099999, 1.5000001])
def test_a_slew_just_outside_the_index_fails(slew):
    with pytest.raises(bench.BenchError, match="outside the index"):
        limits(slew=slew)


def test_a_missing_removal_fails():
    timings = dict(TIMINGS, CLR_B=TIMINGS["CLR_B"].replace('"removal_rising"', '"hold_rising"'))
    with pytest.raises(bench.BenchError, match="pin CLR_B of udm_tffpc_1 has 0 removal_rising groups"):
        limits(library(timings))


def test_a_recovery_against_another_pin_is_not_taken():
    timings = dict(TIMINGS, PRE_B=TIMINGS["PRE_B"].replace('related_pin : "CLK";\n                timing_type : '
                                                           '"recovery_rising"', 'related_pin : "CLR_B";\n'
                                                           '                timing_type : "recovery_rising"'))
    with pytest.raises(bench.BenchError, match="has 0 recovery_rising groups"):
        limits(library(timings))


def test_a_ragged_table_fails():
    timings = dict(TIMINGS, PRE_B=TIMINGS["PRE_B"].replace('"0.11, 0.137, 0.31"', '"0.11, 0.137"'))
    with pytest.raises(bench.BenchError, match="recovery_rising is not 3 by 3"):
        limits(library(timings))


def test_a_garbled_number_fails():
    timings = dict(TIMINGS, PRE_B=TIMINGS["PRE_B"].replace("-0.036", "-0.0x36"))
    with pytest.raises(bench.BenchError, match="not a number"):
        limits(library(timings))


def test_a_missing_pin_fails():
    with pytest.raises(bench.BenchError, match="has 0 pins CLR_B"):
        limits(library({"PRE_B": TIMINGS["PRE_B"]}))


# stimulus

def crossing(points, rising):
    """50 % time of the one edge of a wave in the given sense."""
    times = [(a[0] + b[0]) / 2 for a, b in zip(points, points[1:]) if (b[1] > a[1]) == rising and b[1] != a[1]]
    assert len(times) == 1
    return times[0]


@pytest.mark.parametrize("case, pin, factor, lead", [
    ("preset_recovery", "PRE_B", 1.0, 0.137e-9), ("clear_recovery", "CLR_B", 1.0, -0.1417e-9),
    ("preset_removal", "PRE_B", 1.4, 0.036e-9)])
def test_each_case_releases_at_its_constraint(case, pin, factor, lead):
    found = limits()
    waves, read = bench.case_waves(case, found, VDD)
    pulse = waves[pin]
    width = crossing(pulse, True) - crossing(pulse, False)
    assert width == pytest.approx(factor * found[(pin, "width")] * 1e-9, abs=1e-15)
    clock = crossing(waves["CLK"], True)
    assert clock - crossing(pulse, True) == pytest.approx(lead, abs=1e-15)
    other = waves[bench.OTHER[pin]]
    assert other[0][1] == 0.0 and other[-1][1] == VDD and other[-1][0] < pulse[1][0]
    # Q is read after whichever edge is later
    assert read == pytest.approx(max(clock, crossing(pulse, True)) + bench.SETTLE)


def test_a_pulse_no_longer_than_its_ramp_fails():
    found = limits() | {("PRE_B", "width"): 0.99 * bench.RAMP * 1e9}
    with pytest.raises(bench.BenchError, match="shorter than the ramp"):
        bench.case_waves("preset_recovery", found, VDD)


def test_a_clock_edge_before_the_other_release_fails():
    found = limits() | {("CLR_B", "recovery"): -3.5}
    with pytest.raises(bench.BenchError, match="before the other pin's release"):
        bench.case_waves("clear_recovery", found, VDD)


def test_a_cell_with_other_ports_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt udm_tffpc_1 CLK PRE_B VGND VNB VPB VPWR Q Q_N\n.ends\n")
    with pytest.raises(bench.BenchError, match="has the ports"):
        bench.deck_lines(tmp_path / "header.spice", netlist, VDD, limits())


# the script with a stand-in ngspice

# writes the waves that the test made for the deck, and nothing else
STANDIN = """\
#!{python}
import os, shutil
shutil.copy(os.environ["STANDIN_WAVES"], "levels.txt")
"""


def run_script(tmp_path, waves):
    binaries = tmp_path / "bin"
    binaries.mkdir()
    standin = binaries / "ngspice"
    standin.write_text(STANDIN.format(python=sys.executable))
    standin.chmod(0o755)
    run = tmp_path / "run"
    run.mkdir()
    (tmp_path / "test.lib").write_text(library())
    (tmp_path / "limits.toml").write_text(f'[[corner]]\nname = "tt"\nlib = ["{tmp_path}/*.lib"]\n')
    (tmp_path / "test.toml").write_text(f'include = "{tmp_path}/limits.toml"\n')
    (tmp_path / "header.spice").write_text("* tt\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt udm_tffpc_1 CLK PRE_B CLR_B VGND VNB VPB VPWR Q Q_N\n.ends\n")
    (tmp_path / "waves.txt").write_text(waves)
    environment = dict(os.environ, PATH=f"{binaries}:{os.environ['PATH']}", SIGNOFF_CORNER="tt", SIGNOFF_VDD=str(VDD),
                       SIGNOFF_DIR=str(run), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(netlist), STANDIN_WAVES=str(tmp_path / "waves.txt"))
    environment.pop("SPICE_USERINIT_DIR", None)
    return subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "test.toml")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def wave_text(stop, levels):
    time = np.linspace(0, stop, 101)
    rows = [" ".join(["time", *bench.wave_names()])]
    rows += [" ".join(f"{value:.10g}" for value in [t, *levels]) for t in time]
    return "\n".join(rows) + "\n"


def test_the_script_prints_each_level_and_limit(tmp_path):
    done = run_script(tmp_path, wave_text(10e-9, [0.0, VDD, 0.9 * VDD]))
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["preset_recovery_q"]) == pytest.approx(0.0)
    assert float(printed["clear_recovery_q"]) == pytest.approx(1.0)
    assert float(printed["preset_removal_q"]) == pytest.approx(0.9)
    assert float(printed["preset_recovery_ps"]) == pytest.approx(137.0)
    assert float(printed["clear_width_ps"]) == pytest.approx(504.0)
    deck = (tmp_path / "run" / "release.sp").read_text()
    assert deck.startswith("* udm_tffpc_1") and deck.count(" udm_tffpc_1\n") == 3


def test_waves_that_end_early_fail(tmp_path):
    done = run_script(tmp_path, wave_text(4e-9, [0.0, VDD, VDD]))
    assert done.returncode == 1
    assert "before" in done.stderr and "Traceback" not in done.stderr


def test_garbled_waves_fail(tmp_path):
    done = run_script(tmp_path, wave_text(10e-9, [0.0, VDD, VDD]).replace("e-", "x-", 1))
    assert done.returncode == 1
    assert "cannot read the waves" in done.stderr and "Traceback" not in done.stderr
