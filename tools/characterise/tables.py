import numpy as np


def slowest(candidates):
    """Per table point, the candidate with the greatest delay, and its other tables with it.

    candidates: one dict per side state, each holding 7 by 7 arrays under 'delay', 'slew' and
    'energy'. Returns those three tables and the index of the chosen candidate at every point."""
    if not candidates:
        raise ValueError("no side state to choose from")
    delays = np.array([candidate["delay"] for candidate in candidates], dtype=float)
    which = np.argmax(delays, axis=0)
    rows, columns = np.indices(which.shape)
    out = {}
    for name in ("delay", "slew", "energy"):
        stack = np.array([candidate[name] for candidate in candidates], dtype=float)
        out[name] = stack[which, rows, columns]
    return out, which


def greatest(values):
    """The greatest of several values and its index."""
    if len(values) == 0:
        raise ValueError("no value to choose from")
    index = int(np.argmax(values))
    return float(values[index]), index


def bilinear(xs, ys, table, x, y):
    """Table value at (x, y) by linear interpolation in each index, inside the grid only."""
    xs = np.asarray(xs, dtype=float)
    ys = np.asarray(ys, dtype=float)
    table = np.asarray(table, dtype=float)
    if not (xs[0] <= x <= xs[-1] and ys[0] <= y <= ys[-1]):
        raise ValueError(f"({x}, {y}) lies outside the table")
    i = min(int(np.searchsorted(xs, x, side="right")) - 1, len(xs) - 2)
    j = min(int(np.searchsorted(ys, y, side="right")) - 1, len(ys) - 2)
    u = (x - xs[i]) / (xs[i + 1] - xs[i])
    v = (y - ys[j]) / (ys[j + 1] - ys[j])
    return float(
        (1 - u) * (1 - v) * table[i, j]
        + u * (1 - v) * table[i + 1, j]
        + (1 - u) * v * table[i, j + 1]
        + u * v * table[i + 1, j + 1]
    )
