import math
import numbers
from dataclasses import dataclass
from typing import NamedTuple

from .characterize import BOUND_PCT, BOUND_PS

# LADDERS
TEMP_RUNGS_C = (1.25, 2.5, 5.0, 10.0, 20.0, 40.0)
SUPPLY_RUNGS_PCT = (0.3125, 0.625, 1.25, 2.5, 5.0, 10.0)
LADDERS = {"temp": TEMP_RUNGS_C, "volt": SUPPLY_RUNGS_PCT}
UNITS = {"temp": " C", "volt": "%"}


class FitError(RuntimeError):
    pass


class Fit(NamedTuple):
    k: float            # per C on the temp axis, per V on the volt axis
    error: float        # worst error over the samples, 1.0 is the bound
    index: int          # sample that holds it


class Worst(NamedTuple):
    error: float
    index: int


@dataclass(frozen=True)
class Range:
    """The rungs at which every remaining cell holds, and what stops them widening.

    rungs is (temp rung in C, supply rung in %), or None when every cell left. left_out and sums
    map a cell to its sum at the smallest pair and at the chosen one. temp_stop and volt_stop are
    (cell, sum) at the next wider temperature rung with the smallest supply rung, and at the next
    wider supply rung with the chosen temperature rung, or None where no wider rung exists.
    """
    rungs: tuple
    left_out: dict
    sums: dict
    temp_stop: tuple
    volt_stop: tuple


# ERROR
def allowance(d):
    """5% or 2 ps of the direct value, whichever is larger, in ns."""
    return max(BOUND_PCT / 100 * abs(d), BOUND_PS * 1e-3)


def error(d0, delta, d, k):
    return abs(d0 * (1 + k * delta) - d) / allowance(d)


def worst(samples, k):
    _check_samples(samples)
    if not _finite(k):
        raise FitError(f"k = {k!r} is not a finite number")
    errors = [error(d0, delta, d, k) for d0, delta, d in samples]
    index = max(range(len(errors)), key=errors.__getitem__)
    return Worst(errors[index], index)


# FIT
def fit(samples):
    """The k that minimises the worst error over samples of (d0, delta, d).

    Each sample gives |s k + c| with s = d0 delta / a and c = (d0 - d) / a, a the allowance. The
    envelope of the rising lines minus that of the falling ones grows with k, so its sign change
    is found by bisection and k is taken at the exact crossing of the two lines active there.
    """
    _check_samples(samples)
    rising, falling = [], []
    for d0, delta, d in samples:
        scale = allowance(d)
        slope, offset = d0 * delta / scale, (d0 - d) / scale
        if slope:
            sign = 1 if slope > 0 else -1
            rising.append((sign * slope, sign * offset))
            falling.append((-sign * slope, -sign * offset))
    if not rising:
        raise FitError("every sample has d0 = 0, so no k moves the error")

    zeros = [-offset / slope for slope, offset in rising]
    low, high = min(zeros), max(zeros)
    while True:
        middle = 0.5 * (low + high)
        if middle in (low, high):
            break
        gap = _top(rising, middle)[1] - _top(falling, middle)[1]
        if gap < 0:
            low = middle
        elif gap > 0:
            high = middle
        else:
            low = high = middle

    # Both envelopes are read at both ends of the last bracket, because a tie at a crossing can
    # leave either line active within one ulp of it.
    candidates = []
    for up in {_top(rising, low)[0], _top(rising, high)[0]}:
        for down in {_top(falling, low)[0], _top(falling, high)[0]}:
            (up_slope, up_offset), (down_slope, down_offset) = rising[up], falling[down]
            candidates.append((down_offset - up_offset) / (up_slope - down_slope))
    k = min(candidates, key=lambda value: (_envelope(rising + falling, value), value))
    return Fit(k, *worst(samples, k))


def _top(lines, k):
    values = [slope * k + offset for slope, offset in lines]
    index = max(range(len(values)), key=values.__getitem__)
    return index, values[index]


def _envelope(lines, k):
    return max(slope * k + offset for slope, offset in lines)


def _finite(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def _check_samples(samples):
    if not samples:
        raise FitError("no samples to fit")
    for index, sample in enumerate(samples):
        if len(sample) != 3:
            raise FitError(f"sample {index} holds {len(sample)} values, not d0, delta and d")
        if not all(_finite(value) for value in sample):
            raise FitError(f"sample {index} holds a value that is not a finite number: {tuple(sample)!r}")
        if sample[1] == 0:
            raise FitError(f"sample {index} has an offset of 0, a rung of 0 V or 0 C")


# RANGE
def choose_range(errors, between):
    """The range rule on errors[cell][table][(axis, rung)] and between[cell][table], with 1.0 the bound.

    between is each nominal table's own error between its grid points, which every derated value
    carries. A cell's sum at (rt, rv) is the largest over its tables of that error plus the temp
    error at rt plus the volt error at rv. A cell over 1 at the smallest pair leaves first. The
    range is then the widest temperature rung at which some supply rung keeps every remaining cell
    at most 1, and the widest such supply rung there.
    """
    temps, volts = _check_errors(errors)
    _check_between(between, errors)
    cells = sorted(errors)

    def total(cell, temp, volt):
        return max(between[cell][name] + table[("temp", temp)] + table[("volt", volt)]
                   for name, table in errors[cell].items())

    smallest = {cell: total(cell, temps[0], volts[0]) for cell in cells}
    left_out = {cell: value for cell, value in smallest.items() if value > 1.0}
    kept = [cell for cell in cells if cell not in left_out]
    if not kept:
        return Range(None, left_out, {}, None, None)

    # A tie goes to the first name, because max() keeps the first of equal sums and kept is sorted.
    def stop(temp, volt):
        return max(((cell, total(cell, temp, volt)) for cell in kept), key=lambda item: item[1])

    for temp in reversed(temps):
        passing = [volt for volt in volts if all(total(cell, temp, volt) <= 1.0 for cell in kept)]
        if passing:
            volt = passing[-1]
            break

    wider_temp = temps[temps.index(temp) + 1] if temp != temps[-1] else None
    wider_volt = volts[volts.index(volt) + 1] if volt != volts[-1] else None
    return Range(
        (temp, volt),
        left_out,
        {cell: total(cell, temp, volt) for cell in cells},
        stop(wider_temp, volts[0]) if wider_temp is not None else None,
        stop(temp, wider_volt) if wider_volt is not None else None,
    )


def _check_errors(errors):
    if not errors:
        raise FitError("no cells to choose a range for")
    keys = {}
    for cell, tables in errors.items():
        if not tables:
            raise FitError(f"{cell} has no tables")
        for table, rungs in tables.items():
            for key, value in rungs.items():
                if not (isinstance(key, tuple) and len(key) == 2 and key[0] in LADDERS and key[1] in LADDERS[key[0]]):
                    raise FitError(f"{cell} {table} has {key!r}, which is no rung of the temp or volt ladder")
                if not _finite(value) or value < 0:
                    raise FitError(f"{cell} {table} at {_rung(key)} holds {value!r}, not a finite error of 0 or more")
                keys.setdefault(key, (cell, table))

    names = {table for tables in errors.values() for table in tables}
    for cell in sorted(errors):
        for table in sorted(names):
            if table not in errors[cell]:
                other = next(name for name in sorted(errors) if table in errors[name])
                raise FitError(f"{cell} lacks table {table}, which {other} has")
            for key in sorted(keys):
                if key not in errors[cell][table]:
                    other, other_table = keys[key]
                    raise FitError(f"{cell} {table} lacks the {_rung(key)} rung, which {other} {other_table} has")

    temps = sorted(rung for axis, rung in keys if axis == "temp")
    volts = sorted(rung for axis, rung in keys if axis == "volt")
    for axis, rungs in (("temp", temps), ("volt", volts)):
        if not rungs:
            raise FitError(f"no cell has an error on the {axis} axis")
    return temps, volts


def _check_between(between, errors):
    if not isinstance(between, dict):
        raise FitError("no errors between grid points")
    for cell in sorted(errors):
        for table in sorted(errors[cell]):
            value = between.get(cell, {}).get(table)
            if value is None:
                raise FitError(f"{cell} {table} has no error between grid points")
            if not _finite(value) or value < 0:
                raise FitError(f"{cell} {table} holds {value!r} between grid points, not a finite error of 0 or more")


def _rung(key):
    axis, rung = key
    return f"{axis} {rung:g}{UNITS[axis]}"
