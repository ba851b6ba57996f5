import pytest

from iptherm import nldm
from iptherm.nldm import bilinear, midpoints, probe_points, split_intervals

XS = [0.0, 1.0, 4.0]
YS = [0.5, 2.0, 3.0]


def f(x, y):
    return x * y + 2 * x + 3 * y * y


TABLE = [[f(x, y) for y in YS] for x in XS]


# BILINEAR
def test_bilinear_inside_first_cell():
    # corners 0.75, 3.25, 12, 16 at u = 1/4, v = 1/3
    assert bilinear(XS, YS, TABLE, 0.25, 1.0) == pytest.approx(5.25, rel=1e-12, abs=0)


def test_bilinear_inside_last_cell():
    # corners 16, 28, 32, 47 at u = 2/3, v = 1/2
    assert bilinear(XS, YS, TABLE, 3.0, 2.5) == pytest.approx(33.0, rel=1e-12, abs=0)


def test_bilinear_on_the_grid():
    for i, x in enumerate(XS):
        for j, y in enumerate(YS):
            assert bilinear(XS, YS, TABLE, x, y) == pytest.approx(TABLE[i][j], rel=1e-12, abs=0)


def test_bilinear_past_the_ends():
    assert bilinear(XS, YS, TABLE, 5.0, 3.0) == pytest.approx(52.0, rel=1e-12, abs=0)
    assert bilinear(XS, YS, TABLE, -1.0, 0.5) == pytest.approx(-1.75, rel=1e-12, abs=0)


def test_bilinear_shape_mismatch():
    transposed = [list(row) for row in zip(*TABLE[:2])]
    with pytest.raises(ValueError, match="axes are 2 by 3"):
        bilinear(XS[:2], YS, transposed, 0.5, 1.0)
    with pytest.raises(ValueError, match="axes are 3 by 2"):
        bilinear(XS, YS[:2], [row[:2] for row in TABLE[:2]], 0.5, 1.0)


# INTERVAL SPLITS
def centre_miss(along_x, along_y):
    """Ratios with only the centre of cell (0, 0) missed and its edges erring as given."""
    xs, ys = [0.0, 1.0, 2.0], [0.0, 10.0, 20.0]
    probes = probe_points(xs, ys)
    ratios = []
    for x, y, i, j in probes:
        if i == 0 and j == 0:
            ratios.append(2.0)
        elif i == 0 and j is None and y in (0.0, 10.0):
            ratios.append(along_x[int(y > 0)])
        elif j == 0 and i is None and x in (0.0, 1.0):
            ratios.append(along_y[int(x > 0)])
        else:
            ratios.append(0.5)
    return split_intervals(xs, ys, probes, ratios)


def test_centre_miss_splits_the_worse_axis():
    assert centre_miss((0.3, 0.9), (0.6, 0.4)) == ([0.0, 0.5, 1.0, 2.0], [0.0, 10.0, 20.0])
    assert centre_miss((0.6, 0.4), (0.3, 0.9)) == ([0.0, 1.0, 2.0], [0.0, 5.0, 10.0, 20.0])


def edge_misses(worst_at):
    """x axis one value short of full; edge misses of ratio 3 at worst_at and 2 elsewhere."""
    xs = [float(k) for k in range(nldm.MAX_VALUES - 1)]
    ys = [0.0, 1.0]
    probes = probe_points(xs, ys)
    other = 7 if worst_at == 2 else 2
    ratios = []
    for x, y, i, j in probes:
        if j is None and y == 0.0 and i == worst_at:
            ratios.append(3.0)
        elif j is None and y == 0.0 and i == other:
            ratios.append(2.0)
        else:
            ratios.append(0.5)
    return split_intervals(xs, ys, probes, ratios)


@pytest.mark.parametrize("worst_at", [2, 7])
def test_full_axis_takes_the_worst_split(worst_at):
    xs, ys = edge_misses(worst_at)
    assert len(xs) == nldm.MAX_VALUES
    assert [x for x in xs if x % 1] == [worst_at + 0.5]
    assert ys == [0.0, 1.0]


# HALVINGS BY EXPECTED ERROR
def one_row_misses(ratios_by_interval, values):
    """An x axis of `values` points with edge misses of the given ratio per interval, at y = 0 only."""
    xs = [float(k) for k in range(values)]
    ys = [0.0, 1.0]
    probes = probe_points(xs, ys)
    ratios = [ratios_by_interval.get(i, 0.5) if (j is None and y == 0.0) else 0.5 for x, y, i, j in probes]
    return split_intervals(xs, ys, probes, ratios)[0]


def added(xs, values):
    return [x for x in xs if x not in [float(k) for k in range(values)]]


@pytest.mark.parametrize("ratio, points", [(3.9, [0.5]), (4.1, [0.25, 0.5, 0.75]), (16.1, [k / 8 for k in range(1, 8)])])
def test_halvings_follow_the_square_of_the_spacing(ratio, points):
    assert added(one_row_misses({0: ratio}, 3), 3) == pytest.approx(points)


@pytest.mark.parametrize("order", ["sharp-first", "sharp-last"])
def test_short_room_goes_to_the_sharper_interval(order):
    # 8 values leave room for 4: the sharp interval takes 3, the mild one the last
    sharp, mild = (0, 5) if order == "sharp-first" else (5, 0)
    xs = one_row_misses({sharp: 10.0, mild: 2.0}, 8)
    assert len(xs) == nldm.MAX_VALUES
    assert sorted(added(xs, 8)) == sorted([sharp + 0.25, sharp + 0.5, sharp + 0.75, mild + 0.5])


def test_added_midpoint_equals_its_probe():
    xs = [0.0186, 0.0966, 0.174]
    ys = [0.001, 0.0234]
    probes = probe_points(xs, ys)
    ratios = [2.0 if (i == 0 and j is None) else 0.5 for x, y, i, j in probes]
    grown, _ = split_intervals(xs, ys, probes, ratios)
    assert midpoints(xs)[0] in grown
    assert grown == sorted(xs + [midpoints(xs)[0]])


def test_quarter_lines_are_midpoints_of_midpoints():
    xs = [0.0186, 0.0966]
    probes = probe_points(xs, [0.0, 1.0])
    ratios = [5.0 if j is None else 0.5 for x, y, i, j in probes]
    grown, _ = split_intervals(xs, [0.0, 1.0], probes, ratios)
    half = midpoints(xs)[0]
    assert grown == [xs[0], midpoints([xs[0], half])[0], half, midpoints([half, xs[1]])[0], xs[1]]
