import numpy as np


class MeasureError(ValueError):
    pass


def read(path, columns, scale="time"):
    """A wrdata file with one scale column (wr_singlescale) and the named columns. After an
    operating point ngspice takes some vector as the scale, so scale=None accepts any."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"no waveform {path}: {error.strerror}") from None
    if len(header) < 1 or (scale is not None and header[0] != scale) or header[1:] != list(columns):
        raise MeasureError(f"{path}: header {' '.join(header)!r}, expected {scale or 'a scale'} {' '.join(columns)}")
    width = len(columns) + 1
    for number, row in enumerate(rows, start=2):
        if len(row) != width:
            raise MeasureError(f"{path}, line {number}: {len(row)} fields, expected {width}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    if len(data) < (2 if scale else 1):
        raise MeasureError(f"{path}: too few rows")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return data[:, 0], {name: data[:, k + 1] for k, name in enumerate(columns)}


def crossing(time, value, level, direction, after=0.0, before=None):
    """First time at or after 'after' where value passes level going 'rise' or 'fall',
    linearly interpolated between samples."""
    if direction == "rise":
        hits = np.nonzero((value[:-1] < level) & (value[1:] >= level))[0]
    elif direction == "fall":
        hits = np.nonzero((value[:-1] > level) & (value[1:] <= level))[0]
    else:
        raise ValueError(f"direction {direction!r}")
    for k in hits:
        t0, t1 = time[k], time[k + 1]
        v0, v1 = value[k], value[k + 1]
        t = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if before is not None and t > before:
            break
        if t >= after:
            return float(t)
    raise MeasureError(f"no {direction} through {level:.4g} V after {after:.4g} s")


def edge(time, value, vdd, direction, after, before=None, lower=0.2, middle=0.5, upper=0.8):
    """Times of the lower, middle and upper thresholds of one edge, in the order they are passed."""
    if direction == "rise":
        levels = (lower, middle, upper)
    else:
        levels = (upper, middle, lower)
    times = []
    start = after
    for share in levels:
        start = crossing(time, value, share * vdd, direction, start, before)
        times.append(start)
    return times


def slew(time, value, vdd, direction, after, before=None, lower=0.2, upper=0.8):
    first, _, last = edge(time, value, vdd, direction, after, before, lower, 0.5, upper)
    return last - first


def settled(time, value, level, tolerance, at):
    """Value at time 'at' lies within tolerance of level."""
    reached = float(np.interp(at, time, value))
    if abs(reached - level) > tolerance:
        raise MeasureError(f"not settled at {at:.4g} s: {reached:.4g} V against {level:.4g} V")
    return reached


def integral(time, value, start, stop):
    """Trapezoidal integral of value from start to stop, with both ends interpolated."""
    # a femtosecond of slack for times that went through the deck's text
    slack = 1e-15
    if not (time[0] - slack <= start < stop <= time[-1] + slack):
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    start, stop = max(start, time[0]), min(stop, time[-1])
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.sum((t[1:] - t[:-1]) * (v[1:] + v[:-1]) / 2))
