import os
import subprocess
import sys

import numpy as np
import pytest
from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))

import history_udm_tffpc_1 as bench  # noqa: E402

SCRIPT = ROOT / "benches" / "history_udm_tffpc_1.py"
VDD = 1.6

LIBRARY = """\
/* made up, with the CLK widths of udmon_ss */
library ("test_ss") {
    time_unit : "1ns";
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    cell ("udm_tffpc_1") {
        pin ("CLK") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("width_3") {
                    index_1 ("0.01, 0.1224745, 1.5");
                    values ("0.425, 0.4283509, 0.690625");
                }
                fall_constraint ("width_3") {
                    index_1 ("0.01, 0.1224745, \\
                              1.5");
                    values ("0.50625, 0.5546397, 1.196875");
                }
            }
        }
    }
}
"""

FALL_TABLE = """                fall_constraint ("width_3") {
                    index_1 ("0.01, 0.1224745, \\
                              1.5");
                    values ("0.50625, 0.5546397, 1.196875");
                }
"""

NETLIST = """\
.subckt udm_tffpc_1 CLK PRE_B CLR_B VGND VNB VPB VPWR Q Q_N
.ends
.subckt sky130_fd_sc_hd__dfbbp_1 CLK D RESET_B SET_B VGND VNB VPB VPWR Q Q_N
.ends
"""

# answers every .meas of the deck with a number, except the one named in STANDIN_FAILS, and
# writes the waves that the test made for the deck
STANDIN = """\
#!{python}
import os, re, shutil, sys
deck = open(sys.argv[-1]).read()
shutil.copy(os.environ["STANDIN_WAVES"], "delays.txt")
for name in re.findall(r"(?m)^\\.meas tran (\\w+)", deck):
    if name == os.environ["STANDIN_FAILS"]:
        print(f"Error: measure  {{name}}  trig(TARG) : out of interval")
        print(f" .meas tran {{name}} failed!")
    else:
        print(f"{{name}} = -1.0e-14")
"""


def widths(text=LIBRARY, slew=bench.SLEW_NS):
    return bench.pulse_widths(bench.without_comments(text), "udm_tffpc_1", "CLK", slew)


def configuration(folder, corner="ss", text=LIBRARY):
    (folder / "test.lib").write_text(text)
    (folder / "limits.toml").write_text(f'[[corner]]\nname = "{corner}"\nlib = ["{folder}/*.lib"]\n')
    (folder / "test.toml").write_text(f'include = "{folder}/limits.toml"\n')
    return str(folder / "test.toml")


# liberty

def test_the_widths_are_interpolated_at_the_slew():
    found = widths()
    assert found["low"] == pytest.approx(0.50625 + 0.07 / 0.1124745 * 0.0483897)
    assert found["high"] == pytest.approx(0.425 + 0.07 / 0.1124745 * 0.0033509)


@pytest.mark.parametrize("slew, low", [(0.01, 0.50625), (0.1224745, 0.5546397), (1.5, 1.196875)])
def test_an_index_point_gives_its_own_value(slew, low):
    assert widths(slew=slew)["low"] == pytest.approx(low)


@pytest.mark.parametrize("slew", [0.0099999, 1.5000001])
def test_a_slew_just_outside_the_index_fails(slew):
    with pytest.raises(bench.BenchError, match="outside the index"):
        widths(slew=slew)


def test_a_missing_table_fails():
    with pytest.raises(bench.BenchError, match="fall_constraint: 0 tables"):
        widths(LIBRARY.replace(FALL_TABLE, ""))


def test_a_missing_pulse_width_group_fails():
    with pytest.raises(bench.BenchError, match="0 min_pulse_width groups"):
        widths(LIBRARY.replace('"min_pulse_width"', '"setup_rising"'))


def test_a_missing_cell_fails():
    with pytest.raises(bench.BenchError, match="0 cells udm_tffpc_1"):
        widths(LIBRARY.replace('cell ("udm_tffpc_1")', 'cell ("udm_inv_1")'))


def test_a_garbled_number_fails():
    with pytest.raises(bench.BenchError, match="not a number"):
        widths(LIBRARY.replace("0.5546397", "0.55a46397"))


def test_other_slew_thresholds_fail():
    with pytest.raises(bench.BenchError, match="slew_lower_threshold_pct_fall"):
        widths(LIBRARY.replace("slew_lower_threshold_pct_fall : 20", "slew_lower_threshold_pct_fall : 10"))


def test_the_corner_is_found_through_the_include(tmp_path):
    assert bench.shortest_phases(configuration(tmp_path), "ss") == pytest.approx(widths())


def test_a_missing_corner_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="0 corners named 'ss'"):
        bench.shortest_phases(configuration(tmp_path, corner="tt"), "ss")


def test_a_corner_without_the_cell_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="0 lib files of corner ss hold udm_tffpc_1"):
        bench.shortest_phases(configuration(tmp_path, text=LIBRARY.replace("udm_tffpc_1", "udm_inv_1")), "ss")


# worst move

def delays(moves):
    """Settled delays of 100 ps, and each short case moved by the given ps on the named edge."""
    found = {case: {edge: 100.0 for edge in ("q_rise", "q_fall", "q_n_rise", "q_n_fall")} for case in bench.CASES}
    for (case, edge), move in moves.items():
        found[case][edge] += move
    return found


@pytest.mark.parametrize("moves, worst", [
    ({("short_low", "q_rise"): 3.0, ("fastest", "q_n_fall"): 8.0}, 8.0),
    ({("short_low", "q_rise"): 8.0, ("fastest", "q_n_fall"): 3.0}, 8.0),
    ({("short_high", "q_fall"): -9.0, ("short_low", "q_n_rise"): 6.0}, -9.0),
    ({("short_low", "q_n_rise"): 6.0, ("short_high", "q_fall"): -9.0}, -9.0),
    ({}, 0.0),
])
def test_the_worst_move_is_the_largest_either_way(moves, worst):
    assert bench.worst_move(delays(moves)) == pytest.approx(worst)


def test_a_move_is_a_share_of_its_own_edge():
    found = delays({})
    for case in bench.CASES:
        found[case]["q_fall"] = 200.0
    found["fastest"]["q_fall"] = 206.0
    assert bench.worst_move(found) == pytest.approx(3.0)


# toggle judge

def toggling(period=1e-9, delay=0.3e-9, skip=None, edges=16):
    """A clock of the given period from 2 ns and a Q that changes 'delay' after each rising edge but
    the one numbered 'skip'."""
    middles = [2e-9 + k * period + half for k in range(edges) for half in (0, period / 2)]
    time = np.linspace(0, middles[-1] + 3e-9, 40001)
    clock = np.interp(time, *zip(*bench.clock_points(middles, VDD)))
    changes = [middle + delay for k, middle in enumerate(middles[::2]) if k + 1 != skip]
    q = np.interp(time, *zip(*bench.clock_points(changes, VDD)))
    return time, clock, q


def test_a_toggling_run_passes():
    time, clock, q = toggling()
    assert bench.toggle_fault(time, clock, q, VDD, False) == ""
    assert bench.toggle_fault(time, clock, VDD - q, VDD, True) == ""


def test_a_delay_of_more_than_a_period_passes():
    time, clock, q = toggling(delay=1.4e-9)
    assert bench.toggle_fault(time, clock, q, VDD, False) == ""


@pytest.mark.parametrize("skip", [1, 7, 16])
def test_a_run_that_misses_one_toggle_fails(skip):
    time, clock, q = toggling(skip=skip)
    assert "changes 15 times for 16 rising CLK edges" in bench.toggle_fault(time, clock, q, VDD, False)


def test_a_change_that_misses_its_rail_fails():
    time, clock, q = toggling()
    # Q rises 0.3 ns after the edge at 6 ns and falls after the one at 7 ns
    cycle = (time > 6e-9) & (time < 8e-9)
    q[cycle] = np.minimum(q[cycle], 0.6 * VDD)
    assert "reaches only" in bench.toggle_fault(time, clock, q, VDD, False)


def test_a_delay_of_two_periods_fails():
    time, clock, q = toggling(delay=2.1e-9)
    assert "not between rising CLK edges" in bench.toggle_fault(time, clock, q, VDD, False)


def test_an_output_that_starts_at_the_other_rail_fails():
    time, clock, q = toggling()
    assert "starts at" in bench.toggle_fault(time, clock, q, VDD, True)


def test_bisection_closes_on_the_edge_from_below():
    low, high = bench.LOWEST_GHZ, bench.HIGHEST_GHZ
    for _ in range(bench.STEPS):
        low, high = bench.bisect(low, high, (low + high) / 2 <= 1.234)
    assert low <= 1.234 < high
    assert high - low == pytest.approx((bench.HIGHEST_GHZ - bench.LOWEST_GHZ) / 2 ** bench.STEPS)


# the script with a stand-in ngspice

def ideal_waves(path):
    """The delay run's clocks, and outputs that change 0.3 ns after every rising edge."""
    middles, stop, _ = bench.history_clock(widths())
    time = np.linspace(0, stop, 200001)
    columns = [time]
    for side, clock in (("own", middles), ("kit", middles[:4])):
        columns.append(np.interp(time, *zip(*bench.clock_points(clock, VDD))))
        q = np.interp(time, *zip(*bench.clock_points([middle + 0.3e-9 for middle in clock[::2]], VDD)))
        columns += [q, VDD - q]
    np.savetxt(path, np.column_stack(columns), header=" ".join(["time", *bench.wave_names()]), comments="")


def test_a_failed_measure_stops_the_script(tmp_path):
    binaries = tmp_path / "bin"
    binaries.mkdir()
    standin = binaries / "ngspice"
    standin.write_text(STANDIN.format(python=sys.executable))
    standin.chmod(0o755)
    run = tmp_path / "run"
    run.mkdir()
    (tmp_path / "header.spice").write_text("* ss\n")
    (tmp_path / "cells.spice").write_text(NETLIST)
    ideal_waves(tmp_path / "waves.txt")
    environment = dict(os.environ, PATH=f"{binaries}:{os.environ['PATH']}", SIGNOFF_CORNER="ss", SIGNOFF_VDD=str(VDD),
                       SIGNOFF_DIR=str(run), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), STANDIN_WAVES=str(tmp_path / "waves.txt"),
                       STANDIN_FAILS="delay_short_high_q_n_rise")
    environment.pop("SPICE_USERINIT_DIR", None)
    done = subprocess.run([sys.executable, str(SCRIPT), configuration(tmp_path)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "the measures delay_short_high_q_n_rise found nothing" in done.stderr, done.stderr
    assert done.stdout == ""
