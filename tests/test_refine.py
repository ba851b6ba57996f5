import pytest

from iptherm import nldm
from iptherm.cells import SideState
from iptherm.characterize import MARGIN_ENERGY_PCT, MARGIN_PCT, MARGIN_PS, Arc, probe_ratios

STATE = SideState("A", (), -1)
XS = [0.0186, 0.0966, 0.3294, 1.263]
YS = [0.001, 0.0108, 0.0324, 0.1296]
BEND_AT = 0.2          # ns of input transition, inside the second interval


def plane(x, y):
    """Delay in ns, bilinear in slew and load, so the grid reproduces it between points."""
    return 0.02 + 0.3 * x + 2.0 * y + 4.0 * x * y


def bent(kink):
    """The same plane with a kink of `kink` ns per ns of slew past BEND_AT."""
    return lambda x, y: plane(x, y) + kink * max(x - BEND_AT, 0.0)


def synthetic(delay):
    arc = Arc("sg13g2_inv_1", "A", "Y", [STATE], list(XS), list(YS))
    points = arc.grid_points() + [(x, y) for x, y, _, _ in nldm.probe_points(XS, YS)]
    for x, y in points:
        value = delay(x, y)
        arc.measured[(STATE.label, x, y, "fall")] = {"delay": value * 1e-9, "slew": 1.5 * value * 1e-9,
                                                     "energy": 2e-15, "capacitance": 1e-15, "rising_out": True}
        arc.measured[(STATE.label, x, y, "rise")] = {"delay": 0.8 * value * 1e-9, "slew": value * 1e-9,
                                                     "energy": -1e-16, "capacitance": 1e-15, "rising_out": False}
    return arc


def refine_once(delay):
    arc = synthetic(delay)
    probes, ratios, worst = probe_ratios(arc, MARGIN_PCT, MARGIN_PS, MARGIN_ENERGY_PCT)
    return nldm.split_intervals(arc.xs, arc.ys, probes, ratios), max(ratios)


def test_mild_bend_adds_its_interval_midpoint():
    (xs, ys), worst = refine_once(bent(0.05))
    assert 1 < worst <= 4
    assert xs == sorted(XS + [0.5 * (XS[1] + XS[2])])
    assert ys == YS


def test_sharp_bend_adds_the_midpoint_and_the_quarters():
    (xs, ys), worst = refine_once(bent(0.2))
    assert 4 < worst <= 16
    low, high = XS[1], XS[2]
    assert xs == pytest.approx(sorted(XS + [low + (high - low) * m / 4 for m in (1, 2, 3)]))
    assert ys == YS


def test_passing_arc_adds_nothing():
    (xs, ys), worst = refine_once(plane)
    assert worst == pytest.approx(0.0, abs=1e-9)
    assert (xs, ys) == (XS, YS)
