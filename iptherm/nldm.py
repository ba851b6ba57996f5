import numpy as np

MAX_VALUES = 12
MAX_ROUNDS = 3
PAST_CAP_VALUES = 20    # for an arc that still misses at the cap
PAST_CAP_ROUNDS = 3


def _interval(axis, value):
    index = int(np.searchsorted(axis, value, side="right")) - 1
    return min(max(index, 0), len(axis) - 2)


def bilinear(xs, ys, table, x, y):
    """Bilinear value of table[i][j] (xs[i], ys[j]) at (x, y); the end intervals extend outward."""
    xs = np.asarray(xs, dtype=float)
    ys = np.asarray(ys, dtype=float)
    table = np.asarray(table, dtype=float)
    if table.shape != (len(xs), len(ys)):
        raise ValueError(f"table is {table.shape}, axes are {len(xs)} by {len(ys)}")
    if len(xs) < 2 or len(ys) < 2:
        raise ValueError("each axis needs two values")
    i = _interval(xs, x)
    j = _interval(ys, y)
    u = (x - xs[i]) / (xs[i + 1] - xs[i])
    v = (y - ys[j]) / (ys[j + 1] - ys[j])
    return float((1 - u) * (1 - v) * table[i, j] + u * (1 - v) * table[i + 1, j]
                 + (1 - u) * v * table[i, j + 1] + u * v * table[i + 1, j + 1])


def midpoints(axis):
    return [0.5 * (a + b) for a, b in zip(axis[:-1], axis[1:])]


def probe_points(xs, ys):
    """Edge midpoints along both axes and cell centres, each with the intervals it tests."""
    probes = []
    for i, x in enumerate(midpoints(xs)):
        for y in ys:
            probes.append((x, y, i, None))
    for j, y in enumerate(midpoints(ys)):
        for x in xs:
            probes.append((x, y, None, j))
    for i, x in enumerate(midpoints(xs)):
        for j, y in enumerate(midpoints(ys)):
            probes.append((x, y, i, j))
    return probes


def allowed(value, percent, floor):
    return max(abs(value) * percent / 100.0, floor)


def split_intervals(xs, ys, probes, ratios, max_values=MAX_VALUES, chosen=None):
    """Axes with failed intervals split, worst first, at most max_values each.

    ratios[k] is probe k's worst error over its allowed error; above 1 it missed. Where chosen is
    given, only the missed probes that it marks split an interval. A missed edge
    probe splits its own interval. A missed centre splits the axis whose edges around it erred
    more, unless an edge probe already splits one of its intervals. The bilinear error falls with
    the square of the spacing, so an interval that missed by r is halved until r over the square of
    its parts is 1 or less (once where r is at most 4), while the axis has room.
    """
    x_edges, y_edges = {}, {}
    for (x, y, i, j), ratio in zip(probes, ratios):
        if i is not None and j is None:
            x_edges[(i, y)] = ratio
        elif j is not None and i is None:
            y_edges[(x, j)] = ratio

    if chosen is None:
        chosen = [True] * len(probes)
    worst_x, worst_y = {}, {}
    for (x, y, i, j), ratio, splits in zip(probes, ratios, chosen):
        if ratio <= 1 or not splits:
            continue
        if j is None:
            worst_x[i] = max(worst_x.get(i, 0.0), ratio)
        elif i is None:
            worst_y[j] = max(worst_y.get(j, 0.0), ratio)
    for (x, y, i, j), ratio, splits in zip(probes, ratios, chosen):
        if ratio <= 1 or not splits or i is None or j is None or i in worst_x or j in worst_y:
            continue
        along_x = max(x_edges.get((i, ys[j]), 0.0), x_edges.get((i, ys[j + 1]), 0.0))
        along_y = max(y_edges.get((xs[i], j), 0.0), y_edges.get((xs[i + 1], j), 0.0))
        if along_x >= along_y:
            worst_x[i] = max(worst_x.get(i, 0.0), ratio)
        else:
            worst_y[j] = max(worst_y.get(j, 0.0), ratio)

    def grow(axis, worst):
        # halve the worst expected interval again and again, so every old midpoint stays a line
        parts = dict.fromkeys(worst, 1)
        room = max_values - len(axis)
        while True:
            expected = [(worst[k] / parts[k] ** 2, -k) for k in worst
                        if worst[k] / parts[k] ** 2 > 1 and parts[k] <= room]
            if not expected:
                break
            k = -max(expected)[1]
            room -= parts[k]
            parts[k] *= 2
        added = []
        for k, count in parts.items():
            # lines by repeated midpoints, so each equals the probe it replaces to the last bit
            lines = [axis[k], axis[k + 1]]
            while len(lines) <= count:
                lines = sorted(lines + midpoints(lines))
            added += lines[1:-1]
        return sorted(list(axis) + added)

    return grow(xs, worst_x), grow(ys, worst_y)
