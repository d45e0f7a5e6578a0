import numpy as np
import pytest

import waveform
from waveform import MeasureError

VDD = 1.8
NS = 1e-9
NAMES = ["v(a)", "v(y)", "i(vsup_vpb)", "i(vsup_vpwr)", "i(vin_a)"]


def ramp(direction):
    """Flat until 1 ns, a straight ramp to the other rail by 2 ns, then flat. No sample lies on a threshold."""
    time = np.array([0.0, 1.0, 1.13, 1.37, 1.41, 1.66, 1.93, 2.0, 3.0]) * NS
    rising = VDD * np.clip(time / NS - 1.0, 0.0, 1.0)
    return time, rising if direction == "rise" else VDD - rising


def peak(direction, extreme):
    """A triangle from the rail to 'extreme' at 1 ns and back by 2 ns."""
    start = 0.0 if direction == "rise" else VDD
    return np.array([0.0, 1.0, 2.0]) * NS, np.array([start, extreme, start])


def pulses():
    """Rises from 1 to 2 ns and from 5 to 6 ns, with a fall between them."""
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0]) * NS
    return time, np.array([0.0, 0.0, VDD, VDD, 0.0, 0.0, VDD, VDD])


def wrdata(path, header, rows):
    # the layout of ngspice wrdata with wr_singlescale and wr_vecnames
    lines = ["".join(f" {name:<17}" for name in header)]
    lines += ["".join(f"{value: .10e} " for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


# straight ramp

@pytest.mark.parametrize("direction", ["rise", "fall"])
@pytest.mark.parametrize("share", [0.2, 0.5, 0.8])
def test_crossing_on_ramp(direction, share):
    time, value = ramp(direction)
    expected = (1.0 + share if direction == "rise" else 2.0 - share) * NS
    assert waveform.crossing(time, value, share * VDD, direction) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_edge_and_slew_on_ramp(direction):
    time, value = ramp(direction)
    times = waveform.edge(time, value, VDD, direction, after=0.0)
    assert times == pytest.approx([1.2 * NS, 1.5 * NS, 1.8 * NS], rel=1e-12)
    assert waveform.slew(time, value, VDD, direction, after=0.0) == pytest.approx(0.6 * NS, rel=1e-9)


# one millivolt either side of a threshold

@pytest.mark.parametrize("direction", ["rise", "fall"])
@pytest.mark.parametrize("share", [0.2, 0.5, 0.8])
def test_crossing_just_past_threshold(direction, share):
    level = share * VDD
    beyond = 0.001 if direction == "rise" else -0.001
    time, value = peak(direction, level + beyond)
    assert 0.0 < waveform.crossing(time, value, level, direction) < 1.0 * NS


@pytest.mark.parametrize("direction", ["rise", "fall"])
@pytest.mark.parametrize("share", [0.2, 0.5, 0.8])
def test_crossing_just_short_of_threshold(direction, share):
    level = share * VDD
    short = -0.001 if direction == "rise" else 0.001
    time, value = peak(direction, level + short)
    with pytest.raises(MeasureError):
        waveform.crossing(time, value, level, direction)


@pytest.mark.parametrize("direction, far", [("rise", 0.8), ("fall", 0.2)])
def test_slew_needs_far_threshold(direction, far):
    beyond = 0.001 if direction == "rise" else -0.001
    time, value = peak(direction, far * VDD + beyond)
    assert waveform.slew(time, value, VDD, direction, after=0.0) > 0.0
    time, value = peak(direction, far * VDD - beyond)
    with pytest.raises(MeasureError):
        waveform.slew(time, value, VDD, direction, after=0.0)


def test_flat_waveform_never_crosses():
    time = np.array([0.0, 1.0, 2.0]) * NS
    value = np.full(3, 0.3 * VDD)
    with pytest.raises(MeasureError):
        waveform.crossing(time, value, 0.5 * VDD, "rise")
    with pytest.raises(MeasureError):
        waveform.crossing(time, value, 0.5 * VDD, "fall")
    with pytest.raises(MeasureError):
        waveform.slew(time, value, VDD, "rise", after=0.0)


def test_falling_ramp_is_no_rise():
    time, value = ramp("fall")
    with pytest.raises(MeasureError):
        waveform.crossing(time, value, 0.5 * VDD, "rise")


# window bounds

def test_after_skips_earlier_crossing():
    time, value = pulses()
    first = waveform.crossing(time, value, 0.5 * VDD, "rise")
    second = waveform.crossing(time, value, 0.5 * VDD, "rise", after=2.0 * NS)
    assert first == pytest.approx(1.5 * NS, rel=1e-12)
    assert second == pytest.approx(5.5 * NS, rel=1e-12)
    assert waveform.crossing(time, value, 0.5 * VDD, "rise", after=first) == first
    assert waveform.crossing(time, value, 0.5 * VDD, "rise", after=first + 1e-15) == second


def test_before_bounds_the_search():
    time, value = pulses()
    second = waveform.crossing(time, value, 0.5 * VDD, "rise", after=2.0 * NS)
    assert waveform.crossing(time, value, 0.5 * VDD, "rise", after=2.0 * NS, before=second) == second
    with pytest.raises(MeasureError):
        waveform.crossing(time, value, 0.5 * VDD, "rise", after=2.0 * NS, before=second - 1e-15)


def test_slew_inside_window():
    time, value = pulses()
    assert waveform.slew(time, value, VDD, "rise", 2.0 * NS, 7.0 * NS) == pytest.approx(0.6 * NS, rel=1e-9)
    assert waveform.slew(time, value, VDD, "fall", 2.0 * NS, 5.0 * NS) == pytest.approx(0.6 * NS, rel=1e-9)
    with pytest.raises(MeasureError):
        waveform.slew(time, value, VDD, "rise", 2.0 * NS, 5.7 * NS)


# settled

def test_settled_inside_tolerance():
    time = np.array([0.0, 1.0]) * NS
    value = np.full(2, VDD - 0.017)
    assert waveform.settled(time, value, VDD, 0.018, 0.5 * NS) == pytest.approx(VDD - 0.017)


def test_settled_outside_tolerance():
    time = np.array([0.0, 1.0]) * NS
    value = np.full(2, VDD - 0.019)
    with pytest.raises(MeasureError):
        waveform.settled(time, value, VDD, 0.018, 0.5 * NS)


def test_settled_reads_between_samples():
    time, value = ramp("rise")
    assert waveform.settled(time, value, 0.45, 1e-9, 1.25 * NS) == pytest.approx(0.45)
    with pytest.raises(MeasureError):
        waveform.settled(time, value, 0.0, 0.018, 1.25 * NS)


# integral

def test_integral_whole_run():
    time, value = ramp("rise")
    assert waveform.integral(time, value, 0.0, 3.0 * NS) == pytest.approx(2.7 * NS, rel=1e-12)


def test_integral_interpolated_ends():
    time, value = ramp("rise")
    expected = (0.45 + VDD) / 2 * 0.75 * NS + VDD * 0.5 * NS
    assert waveform.integral(time, value, 1.25 * NS, 2.5 * NS) == pytest.approx(expected, rel=1e-12)


def test_integral_outside_run():
    time, value = ramp("rise")
    with pytest.raises(MeasureError):
        waveform.integral(time, value, 1.0 * NS, 4.0 * NS)


# wrdata files

def test_read_transient(tmp_path):
    rows = [[0.0, 0.0, 1.8, -1e-9, -2e-9, 0.0],
            [1e-12, 0.9, 1.2, -3e-5, -4e-5, 1e-6],
            [2e-12, 1.8, 0.0, -1e-9, -2e-9, 0.0]]
    path = wrdata(tmp_path / "p0000.txt", ["time"] + NAMES, rows)
    time, columns = waveform.read(path, NAMES)
    assert list(columns) == NAMES
    assert time.tolist() == [0.0, 1e-12, 2e-12]
    assert columns["v(a)"].tolist() == [0.0, 0.9, 1.8]
    assert columns["i(vsup_vpwr)"].tolist() == [-2e-9, -4e-5, -2e-9]


def test_read_operating_point(tmp_path):
    names = ["i(vsup_vpb)", "i(vsup_vpwr)"]
    path = wrdata(tmp_path / "l000.txt", ["vpwr"] + names, [[1.8, -1e-13, -2e-11]])
    _, columns = waveform.read(path, names, scale=None)
    assert columns["i(vsup_vpwr)"].tolist() == [-2e-11]


def test_read_missing_file(tmp_path):
    path = tmp_path / "p0000.txt"
    with pytest.raises(MeasureError) as error:
        waveform.read(path, NAMES)
    assert str(path) in str(error.value)


def test_read_field_not_a_number(tmp_path):
    path = wrdata(tmp_path / "p0000.txt", ["time"] + NAMES, [[0.0] * 6, [1e-12] * 6])
    lines = path.read_text().splitlines()
    fields = lines[2].split()
    fields[2] = "1.00000x0000e-12"
    lines[2] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError) as error:
        waveform.read(path, NAMES)
    assert str(path) in str(error.value)


def test_read_short_row(tmp_path):
    path = wrdata(tmp_path / "p0000.txt", ["time"] + NAMES, [[0.0] * 6, [1e-12] * 6, [2e-12] * 6])
    lines = path.read_text().splitlines()
    lines[2] = " ".join(lines[2].split()[:4])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError) as error:
        waveform.read(path, NAMES)
    assert str(path) in str(error.value)
    assert "line 3" in str(error.value)


@pytest.mark.parametrize("header", [
    ["time"] + NAMES[:-1],
    ["time"] + NAMES[1:] + NAMES[:1],
    ["v(a)"] + NAMES,
    [],
])
def test_read_wrong_header(tmp_path, header):
    path = tmp_path / "p0000.txt"
    rows = "".join(f"{value: .10e} " for value in [0.0] * 6)
    path.write_text("".join(f" {name:<17}" for name in header) + "\n" + rows + "\n" + rows + "\n")
    with pytest.raises(MeasureError) as error:
        waveform.read(path, NAMES)
    assert str(path) in str(error.value)
