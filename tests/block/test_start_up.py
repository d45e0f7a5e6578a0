import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASE = ROOT / "tests" / "cases" / "block" / "start_up.sp"
EXTRACTED = ROOT / "build" / "extracted" / "udm_monitor.spice"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"

HALF_SUPPLY = 0.8
WINDOWS = {"settled": (4e-9, 12e-9), "ramped": (4e-9, 12e-9), "pulsed": (4e-9, 12e-9), "rested": (10e-9, 18e-9)}
RINGS = ["inv_ring", "nand2_ring"]

# a ring that runs one edge keeps the frequency of a start from rest; several edges give a multiple
SHARE = 0.1


class WaveformError(ValueError):
    pass


def crossings(times, values, start, stop):
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - HALF_SUPPLY, values[index] - HALF_SUPPLY
        if before * after < 0 or (after == 0 and before != 0):
            time = times[index - 1] + (times[index] - times[index - 1]) * before / (before - after)
            if start <= time <= stop:
                found.append(time)
    return found


def frequency(times, values, start, stop):
    """Frequency in MHz from the mean spacing of the half-supply crossings, both edges, in a window."""
    found = crossings(times, values, start, stop)
    if len(found) < 2:
        raise WaveformError(f"{len(found)} crossings between {start * 1e9:g} and {stop * 1e9:g} ns")
    half_period = (found[-1] - found[0]) / (len(found) - 1)
    return 1e-6 / (2 * half_period)


def read_waveforms(path):
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    if names[:1] != ["time"] or len(names) != 1 + len(RINGS):
        raise WaveformError(f"{path}: unexpected columns {names}")
    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(names):
            raise WaveformError(f"{path}: line {number} has {len(words)} columns")
        for column, word in zip(columns, words):
            column.append(float(word))
    return columns


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    assert EXTRACTED.exists(), f"{EXTRACTED} is missing: run the block flow and its extraction first"
    folder = tmp_path_factory.mktemp("start_up")
    shutil.copy(EXTRACTED, folder / "udm_monitor.spice")
    shutil.copy(CASE, folder / "start_up.sp")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "top.sp").write_text(f"start-up of the monitor block at ss\n.lib {MODELS} ss\n.temp 100\n"
                                   ".include udm_monitor.spice\n.include start_up.sp\n.end\n")
    result = subprocess.run(["ngspice", "-b", "top.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    out = {}
    for case, (start, stop) in WINDOWS.items():
        times, *rings = read_waveforms(folder / f"{case}.txt")
        out[case] = {ring: frequency(times, values, start, stop) for ring, values in zip(RINGS, rings)}
    print(out)
    return out


def one_edge(measured, case, ring):
    return abs(measured[case][ring] / measured["settled"][ring] - 1) <= SHARE


@pytest.mark.parametrize("ring", RINGS)
def test_a_ring_rested_one_nand2_period_restarts_with_one_edge(measured, ring):
    assert one_edge(measured, "rested", ring), measured


# listed misses: en must be low while the supply ramps, and a low pulse on en must rest the rings
@pytest.mark.xfail(strict=True, reason="R22: en high while the supply ramps starts several edges")
def test_a_ring_powered_up_with_en_high_runs_one_edge(measured):
    assert all(one_edge(measured, "ramped", ring) for ring in RINGS), measured


@pytest.mark.xfail(strict=True, reason="R23: a 600 ps low pulse on en stays in the ring as two more edges")
def test_a_short_low_pulse_on_en_leaves_one_edge(measured):
    assert all(one_edge(measured, "pulsed", ring) for ring in RINGS), measured


def test_frequency_is_taken_from_both_edges():
    times = [index * 1e-10 for index in range(101)]
    square = [1.6 if (index // 10) % 2 else 0.0 for index in range(101)]
    assert frequency(times, square, 0, 1e-8) == pytest.approx(500.0, rel=0.02)
    with pytest.raises(WaveformError, match="1 crossings"):
        frequency(times, square, 0, 1.5e-9)


def test_a_garbled_waveform_file_fails(tmp_path):
    (tmp_path / "bad.txt").write_text("time v(a) v(b)\n0 0 0\n1e-9 0.5\n")
    with pytest.raises(WaveformError, match="line 3 has 2 columns"):
        read_waveforms(tmp_path / "bad.txt")
