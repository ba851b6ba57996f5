import pytest

from iptherm import nldm
from iptherm.cells import SideState
from iptherm.characterize import (ACCEPT_ENERGY_PCT, ACCEPT_PCT, ACCEPT_PS, MARGIN_ENERGY_PCT, MARGIN_PCT,
                                  MARGIN_PS, Arc, grow_grid, probe_ratios)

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


# REVIEW FINDING: THE SQUARE-LAW BET
KIT_X = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
KIT_Y = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]


def base(x, y):
    return 0.015 + 0.03 * x + 0.01 * y


def allowed_margin(value):
    return max(value * MARGIN_PCT / 100, MARGIN_PS / 1000)


def kinked_arc(fraction=0.5, kink_ratio=13.0, mild_ratio=3.0):
    """Four fast intervals bowed to a margin ratio of 3, and a kink inside the slowest interval."""
    bows = {}
    for k in range(4):
        low, high = KIT_X[k], KIT_X[k + 1]
        bows[k] = mild_ratio * allowed_margin(base(0.5 * (low + high), KIT_Y[0])) / ((high - low) / 2) ** 2
    low, high = KIT_X[5], KIT_X[6]
    bend = low + fraction * (high - low)
    slope = kink_ratio * allowed_margin(base(0.5 * (low + high), KIT_Y[0])) / (min(bend - low, high - bend) / 2)

    def delay(x, y):
        value = base(x, y) + slope * max(x - bend, 0.0)
        for k, bow in bows.items():
            if KIT_X[k] < x < KIT_X[k + 1]:
                value += bow * (x - KIT_X[k]) * (KIT_X[k + 1] - x)
        return value
    return delay


def refine_synthetic(delay):
    arc = Arc("sg13g2_inv_1", "A", "Y", [STATE], list(KIT_X), list(KIT_Y))

    def measure():
        for state, x, y, edge in arc.needed():
            slew = 0.02 + 0.1 * x + 1.0 * y + 0.5 * x * y
            arc.measured[(state.label, x, y, edge)] = {"delay": delay(x, y) * 1e-9, "slew": slew * 1e-9,
                                                       "energy": 2e-15, "rising_out": edge == "fall"}
    measure()
    while grow_grid(arc):
        measure()
    _, ratios, _ = probe_ratios(arc, ACCEPT_PCT, ACCEPT_PS, ACCEPT_ENERGY_PCT)
    return max(ratios)


def test_kink_does_not_starve_the_other_intervals():
    # the normal rounds leave two bowed intervals at acceptance 1.295; past the cap they get their lines
    assert refine_synthetic(kinked_arc()) <= 1


# ONE ROUND
def test_round_grows_a_bent_arc():
    arc = synthetic(bent(0.05))
    assert grow_grid(arc)
    assert arc.xs == sorted(XS + [0.5 * (XS[1] + XS[2])]) and arc.rounds == 1
    assert 1 < arc.worst["ratio"] <= 4


def test_round_leaves_a_passing_arc():
    arc = synthetic(plane)
    assert not grow_grid(arc)
    assert (arc.xs, arc.ys, arc.rounds) == (XS, YS, 0)


def test_round_stops_at_the_round_limit():
    arc = synthetic(bent(0.05))
    arc.rounds = nldm.MAX_ROUNDS
    assert not grow_grid(arc)
    assert arc.xs == XS


# PAST THE CAP
CAPPED_X = sorted(KIT_X + [0.0576, 0.13530000000000003, 0.2517, 0.4851, 0.9519])
assert len(CAPPED_X) == nldm.MAX_VALUES


def measured_arc(delay, xs, ys, rounds=nldm.MAX_ROUNDS):
    arc = Arc("sg13g2_inv_1", "A", "Y", [STATE], list(xs), list(ys), rounds=rounds)
    measure_synthetic(arc, delay)
    return arc


def measure_synthetic(arc, delay):
    for state, x, y, edge in arc.needed():
        arc.measured[(state.label, x, y, edge)] = {"delay": delay(x, y) * 1e-9, "slew": base(x, y) * 1e-9,
                                                   "energy": 2e-15, "rising_out": edge == "fall"}


def bowed_last_interval(acceptance):
    """base() with a bow in the slowest slew interval, its midpoint at the given acceptance ratio."""
    low, high = CAPPED_X[-2], CAPPED_X[-1]
    middle = 0.5 * (low + high)
    error = acceptance * max(base(middle, KIT_Y[0]) * ACCEPT_PCT / 100, ACCEPT_PS / 1000)
    bow = error / ((high - low) / 2) ** 2

    def delay(x, y):
        return base(x, y) + (bow * (x - low) * (high - x) if low < x < high else 0.0)
    return delay


def test_arc_missing_at_the_cap_goes_past_it_where_it_misses():
    arc = measured_arc(bowed_last_interval(1.2), CAPPED_X, KIT_Y)
    assert grow_grid(arc)
    assert arc.past_cap == 1 and arc.rounds == nldm.MAX_ROUNDS
    assert arc.xs == sorted(CAPPED_X + [0.5 * (CAPPED_X[-2] + CAPPED_X[-1])])
    assert arc.ys == KIT_Y
    measure_synthetic(arc, bowed_last_interval(1.2))
    assert not grow_grid(arc)


def test_arc_passing_acceptance_at_the_cap_stays():
    # the margin misses, so the normal rounds would split, but the acceptance holds
    arc = measured_arc(bowed_last_interval(0.9), CAPPED_X, KIT_Y)
    _, margins, _ = probe_ratios(arc, MARGIN_PCT, MARGIN_PS, MARGIN_ENERGY_PCT)
    assert max(margins) > 1
    assert not grow_grid(arc)
    assert (arc.xs, arc.past_cap) == (CAPPED_X, 0)


def test_rounds_past_the_cap_are_limited_by_count():
    arc = measured_arc(bowed_last_interval(1.2), CAPPED_X, KIT_Y)
    arc.past_cap = nldm.PAST_CAP_ROUNDS
    assert not grow_grid(arc)
    assert arc.xs == CAPPED_X


@pytest.mark.parametrize("extra, added", [(nldm.PAST_CAP_VALUES - nldm.MAX_VALUES - 1, 1),
                                          (nldm.PAST_CAP_VALUES - nldm.MAX_VALUES, 0)],
                         ids=["one-short", "at-the-limit"])
def test_values_past_the_cap_are_limited(extra, added):
    # fast intervals filled by extra lines, so that only the slowest interval can still take one
    xs = list(CAPPED_X)
    while len(xs) < nldm.MAX_VALUES + extra:
        xs = sorted(xs + [0.5 * (xs[0] + xs[1])])
    arc = measured_arc(bowed_last_interval(1.2), xs, KIT_Y)
    grew = grow_grid(arc)
    assert grew == bool(added)
    assert len(arc.xs) == len(xs) + added <= nldm.PAST_CAP_VALUES
