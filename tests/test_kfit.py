import math
from fractions import Fraction

import pytest

from iptherm.kfit import (SUPPLY_RUNGS_PCT, TEMP_RUNGS_C, FitError, allowance, choose_range, error, fit,
                          worst)

DELAYS = (0.0302, 0.0966, 0.4127, 1.7350)    # ns
INVERTER = "sg13g2_inv_1"
O21AI = "sg13g2_o21ai_1"


def table(k, offsets):
    return [(d0, delta, d0 * (1 + k * delta)) for d0 in DELAYS for delta in offsets]


def errors(temp, volt):
    """One table of a cell: its error at the four widest rungs of both ladders."""
    rungs = {("temp", rung): value for rung, value in zip(TEMP_RUNGS_C[-4:], temp)}
    rungs.update({("volt", rung): value for rung, value in zip(SUPPLY_RUNGS_PCT[-4:], volt)})
    return rungs


def between(cells, value=0.0):
    """The same error between grid points for every table."""
    return {cell: {table: value for table in tables} for cell, tables in cells.items()}


# FIT
@pytest.mark.parametrize("k, offsets", [
    (2.3e-3, (-10.0, 10.0)),       # per C
    (-0.85, (-0.03, 0.03)),        # per V
    (-1.7e-3, (-40.0, -20.0)),     # one-sided ladder
])
def test_fit_recovers_a_known_k(k, offsets):
    result = fit(table(k, offsets))
    assert result.k == pytest.approx(k, rel=1e-12)
    assert result.error < 1e-9


def test_optimum_at_the_crossing_of_two_points():
    first, second = (0.2, 10.0, 0.205), (0.5, 10.0, 0.508)
    exact = [(Fraction(d0) * Fraction(delta) / Fraction(allowance(d)), Fraction(d0 - d) / Fraction(allowance(d)))
             for d0, delta, d in (first, second)]
    (s1, c1), (s2, c2) = exact
    expected = float(-(c1 + c2) / (s1 + s2))

    for samples in ([first, second], [second, first]):
        result = fit(samples)
        assert result.k == pytest.approx(expected, rel=1e-12)
        low, high = (error(*sample, result.k) for sample in samples)
        assert low == pytest.approx(high, rel=1e-12)
        assert result.error == pytest.approx(max(low, high), rel=1e-15)
        assert worst(samples, result.k * 0.99).index != worst(samples, result.k * 1.01).index


@pytest.mark.parametrize("samples, message", [
    ([(0.1, 0.0, 0.1)], "rung of 0 V or 0 C"),
    ([(0.1, 10.0, 0.101), (0.2, 0.0, 0.2)], "sample 1 has an offset of 0"),
    ([], "no samples"),
    ([(0.1, 10.0, math.nan)], "not a finite number"),
    ([(0.1, math.inf, 0.1)], "not a finite number"),
    ([(0.0, 10.0, 0.1)], "d0 = 0"),
])
def test_fit_refuses(samples, message):
    with pytest.raises(FitError, match=message):
        fit(samples)


def test_worst_in_both_orders():
    small, large = (0.03, 10.0, 0.031), (0.03, 10.0, 0.036)
    assert worst([small, large], 0.0) == (pytest.approx(3.0), 1)
    assert worst([large, small], 0.0) == (pytest.approx(3.0), 0)
    with pytest.raises(FitError, match="k = nan"):
        worst([small], math.nan)


# RANGE
def two_cells():
    """o21ai_1 passes each axis alone at (10 C, 2.5%) and misses their sum there; inv_1 passes wider."""
    return {
        O21AI: {
            "cell_fall": errors((0.3, 0.5, 0.9, 1.5), (0.3, 0.55, 1.2, 2.0)),
            "cell_rise": errors((0.6, 0.6, 0.6, 0.6), (0.1, 0.1, 0.1, 0.1)),
        },
        INVERTER: {
            "cell_fall": errors((0.1, 0.2, 0.3, 0.6), (0.1, 0.2, 0.3, 0.5)),
            "cell_rise": errors((0.1, 0.1, 0.1, 0.1), (0.1, 0.1, 0.1, 0.1)),
        },
    }


def test_range_on_two_cells_in_either_order():
    cells = two_cells()
    result = choose_range(cells, between(cells))
    assert result.rungs == (10.0, 1.25)
    assert result.left_out == {}
    assert result.sums == {O21AI: pytest.approx(0.8), INVERTER: pytest.approx(0.3)}
    assert result.temp_stop == (O21AI, pytest.approx(1.2))
    assert result.volt_stop == (O21AI, pytest.approx(1.05))
    assert choose_range(dict(reversed(cells.items())), between(cells)) == result

    # the inverter alone reaches 40 C, where no wider rung exists
    alone = choose_range({INVERTER: cells[INVERTER]}, between({INVERTER: cells[INVERTER]}))
    assert alone.rungs == (40.0, 5.0)
    assert alone.temp_stop is None
    assert alone.volt_stop == (INVERTER, pytest.approx(1.1))


def test_equal_sums_name_the_first_cell_in_either_order():
    cells = {name: {"cell_rise": errors((0.2, 0.4, 0.9, 0.9), (0.2, 0.7, 0.8, 0.9))} for name in (O21AI, INVERTER)}
    for order in (cells, dict(reversed(cells.items()))):
        result = choose_range(order, between(order))
        assert result.rungs == (10.0, 1.25)
        assert result.temp_stop == (INVERTER, pytest.approx(1.1))
        assert result.volt_stop == (INVERTER, pytest.approx(1.1))


@pytest.mark.parametrize("volt, rungs", [(0.5, (10.0, 1.25)), (0.5 + 1e-9, (5.0, 1.25))])
def test_sum_of_exactly_the_bound_passes(volt, rungs):
    cells = {INVERTER: {"cell_fall": errors((0.25, 0.5, 2.0, 2.0), (volt, 2.0, 2.0, 2.0))}}
    assert choose_range(cells, between(cells)).rungs == rungs


def test_cell_missing_the_smallest_pair_leaves_first():
    cells = two_cells()
    cells[O21AI]["cell_fall"][("temp", 5.0)] = 1.0
    result = choose_range(cells, between(cells))
    assert result.left_out == {O21AI: pytest.approx(1.3)}
    assert result.rungs == (40.0, 5.0)
    assert set(result.sums) == {O21AI, INVERTER}
    assert result.volt_stop == (INVERTER, pytest.approx(1.1))


def test_every_cell_missing_gives_no_range():
    cells = two_cells()
    for tables in cells.values():
        tables["cell_fall"][("volt", 1.25)] = 1.0
    result = choose_range(cells, between(cells))
    assert result.rungs is None
    assert set(result.left_out) == {O21AI, INVERTER}
    assert (result.sums, result.temp_stop, result.volt_stop) == ({}, None, None)


@pytest.mark.parametrize("damage, message", [
    (lambda cells: cells[INVERTER]["cell_rise"].pop(("volt", 5.0)), "sg13g2_inv_1 cell_rise lacks the volt 5% rung"),
    (lambda cells: cells[O21AI].pop("cell_rise"), "sg13g2_o21ai_1 lacks table cell_rise"),
    (lambda cells: cells[O21AI]["cell_fall"].update({("temp", 10.0): math.nan}),
     "sg13g2_o21ai_1 cell_fall at temp 10 C"),
    (lambda cells: cells[O21AI]["cell_fall"].update({("temp", 15.0): 0.1}), r"\('temp', 15.0\)"),
    (lambda cells: cells.clear(), "no cells"),
])
def test_range_refuses(damage, message):
    cells = two_cells()
    damage(cells)
    with pytest.raises(FitError, match=message):
        choose_range(cells, between(cells))


@pytest.mark.parametrize("share, rungs", [(0.2, (10.0, 1.25)), (0.2 + 1e-9, (5.0, 1.25))])
def test_error_between_grid_points_joins_the_sum(share, rungs):
    # o21ai_1 cell_fall sums to 0.8 at (10 C, 1.25%) and to 0.6 at (5 C, 1.25%)
    cells = two_cells()
    found = choose_range(cells, dict(between(cells), **{O21AI: {"cell_fall": share, "cell_rise": 0.0}}))
    assert found.rungs == rungs
    assert found.sums[O21AI] == pytest.approx(share + (0.8 if rungs[0] == 10.0 else 0.6))


@pytest.mark.parametrize("order", [("cell_fall", "cell_rise"), ("cell_rise", "cell_fall")])
def test_error_between_grid_points_of_each_table_in_either_order(order):
    # at (10 C, 1.25%) o21ai_1 cell_fall sums to 0.8 and cell_rise to 0.7, so 0.25 more takes only cell_fall past
    cells = two_cells()
    shares = {order[0]: 0.25, order[1]: 0.0}
    found = choose_range(cells, dict(between(cells), **{O21AI: shares}))
    if shares["cell_fall"]:
        assert found.rungs == (5.0, 1.25)
        assert found.sums[O21AI] == pytest.approx(0.85)
    else:
        assert found.rungs == (10.0, 1.25)
        assert found.sums[O21AI] == pytest.approx(0.95)


@pytest.mark.parametrize("damage, message", [
    (lambda shares: shares[O21AI].pop("cell_rise"), "sg13g2_o21ai_1 cell_rise has no error between grid points"),
    (lambda shares: shares.pop(INVERTER), "sg13g2_inv_1 cell_fall has no error between grid points"),
    (lambda shares: shares[O21AI].update(cell_fall=-0.1), "not a finite error of 0 or more"),
    (lambda shares: shares[O21AI].update(cell_fall="0.1"), "not a finite error of 0 or more"),
])
def test_error_between_grid_points_refused(damage, message):
    cells = two_cells()
    shares = between(cells)
    damage(shares)
    with pytest.raises(FitError, match=message):
        choose_range(cells, shares)
