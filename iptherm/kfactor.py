import math
import shutil
from pathlib import Path

from . import kfit, klib, libread, nldm
from . import timing as flow
from .characterize import TIMING_TABLES, Arc, CornerRun
from .kit import MODEL_RANGE_C, Corner, corner_name, find_corner
from .liberty import library_name

NOMINALS = ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")
FIT_POSITIONS = (0, 2, 4, 6)       # the kit's odd index points, counted from one
UNSEEN_POSITIONS = (1, 3, 5)       # its even ones, which no fit sees
SUPPLY_DIGITS = 9
AXES = ("temp", "volt")


class KError(RuntimeError):
    pass


# LADDERS
def rungs(axis):
    return kfit.TEMP_RUNGS_C if axis == "temp" else kfit.SUPPLY_RUNGS_PCT


def axis_values(corner, axis, rung):
    """Temperatures or supplies of one rung, each side of nominal that lies inside the models' range."""
    if rung <= 0:
        raise KError(f"a rung of {rung:g} {'C' if axis == 'temp' else '%'} is no offset")
    if axis == "temp":
        low, high = MODEL_RANGE_C
        return [temp for temp in (corner.temp - rung, corner.temp + rung) if low <= temp <= high]
    return [round(corner.vdd * (1 + sign * rung / 100), SUPPLY_DIGITS) for sign in (-1, 1)]


def offsets(corner, axis, rung):
    """(supply, temperature) of each run of one rung."""
    if axis == "temp":
        return [(corner.vdd, temp) for temp in axis_values(corner, axis, rung)]
    return [(vdd, corner.temp) for vdd in axis_values(corner, axis, rung)]


def diagonals(corner, temp_rung, volt_rung):
    """Corners of the range: both supplies against each temperature inside the models' range."""
    return [(vdd, temp) for vdd in axis_values(corner, "volt", volt_rung)
            for temp in axis_values(corner, "temp", temp_rung)]


def delta(corner, axis, point):
    vdd, temp = point
    return temp - corner.temp if axis == "temp" else vdd - corner.vdd


# POINTS
def kit_points(kit, cell, positions):
    xs, ys = kit.header["index_1"], kit.load_index(cell)
    if len(xs) != 7 or len(ys) != 7:
        raise KError(f"{cell}: the kit's index is {len(xs)} by {len(ys)}, not 7 by 7")
    return [(xs[i], ys[j]) for i in positions for j in positions]


def pin_grids(library):
    """(transitions, loads) of every input pin of every cell, from its timing tables, which share one grid."""
    grids = {}
    for cell_group in library.find("cell"):
        cell = cell_group.args[0]
        for pin, _, group in timing_groups(cell_group):
            for table in TIMING_TABLES:
                xs, ys, _ = libread.table(group.one(table))
                grid = (tuple(xs), tuple(ys))
                if grids.setdefault((cell, pin), grid) != grid:
                    raise KError(f"{cell} {pin}: {table} has another grid than the pin's other tables")
    return grids


def gate_points(kit, cell, grid):
    """The kit's even index points, and centres of the library's own grid cells.

    The centres take the first and the last interval of each axis and the interval above each even
    index point, in every combination, so that the corners and the edges of the table are probed.
    """
    even = kit_points(kit, cell, UNSEEN_POSITIONS)
    xs, ys = grid
    chosen = []
    for axis, values in ((0, xs), (1, ys)):
        if len(values) < 2:
            raise KError(f"{cell}: a library axis of {len(values)} values has no interval")
        starts = set()
        for point in even:
            if point[axis] not in values[:-1]:
                raise KError(f"{cell}: the kit's index value {point[axis]:g} is no inner grid value of the library")
            starts.add(values.index(point[axis]))
        chosen.append(sorted(starts | {0, len(values) - 2}))
    centres = [(0.5 * (xs[i] + xs[i + 1]), 0.5 * (ys[j] + ys[j + 1])) for i in chosen[0] for j in chosen[1]]
    return even + centres


def points_by_pin(kit, library, path):
    """The gate's points of each cell input, on the library's own grids."""
    grids = pin_grids(library)

    def points_of(cell, pin):
        if (cell, pin) not in grids:
            raise KError(f"{path}: {cell} input {pin} has no timing group")
        return gate_points(kit, cell, grids[cell, pin])

    return points_of


def fit_points(kit, cell):
    return kit_points(kit, cell, FIT_POSITIONS) + kit_points(kit, cell, UNSEEN_POSITIONS)


# RUNS
def measure(engine, kit, process, vdd, temp, cells, points_of):
    """Delay and transition in ns of every side state of every cell at its points, at one supply and temperature.

    Returns the values by cell, table and (pin, side state, transition, load), and the cell analyses.
    """
    corner = Corner(f"kfactor_{corner_name(process, vdd, temp)}", process, vdd, temp)
    run = CornerRun(engine, kit, corner, list(cells), None)
    infos = run.analyse(list(cells))
    for name, info in infos.items():
        if "failed" in info:
            raise KError(f"{name} at {corner.name}: {info['failed']}")
    wanted = []
    for name in cells:
        info = infos[name]
        for pin in info["inputs"]:
            states = info["arcs"][pin]
            owner = Arc(name, pin, info["outputs"][0], states, [], [])
            wanted += [(owner, state, x, y, edge, vdd) for state in states for x, y in points_of(name, pin)
                       for edge in ("rise", "fall")]
    results, failed = run.measure_points(infos, wanted)
    if failed:
        raise KError(f"{corner.name}: {next(iter(failed.values()))}")
    values = {name: {table: {} for table in TIMING_TABLES} for name in cells}
    for index, (owner, state, x, y, edge, _) in enumerate(wanted):
        if index not in results:
            raise KError(f"{owner.cell} {owner.pin} {state.label} at {x:g} ns, {y:g} pF, {corner.name}: no result")
        result = results[index]
        word = "rise" if result["rising_out"] else "fall"
        key = (owner.pin, state.label, x, y)
        tables = values[owner.cell]
        if key in tables[f"cell_{word}"]:
            raise KError(f"{owner.cell} {owner.pin} {state.label} at {x:g} ns, {y:g} pF, {corner.name}: "
                         f"both input edges gave an output {word}")
        tables[f"cell_{word}"][key] = result["delay"] * 1e9
        tables[f"{word}_transition"][key] = result["slew"] * 1e9
    return values, infos


# FIT
def samples(nominal, runs, corner, axis, points, cell, table):
    """(d0, offset, d) of one cell and table at the given points, over the runs of one rung."""
    chosen = set(points)
    out = []
    for point, values in runs:
        offset = delta(corner, axis, point)
        for key, value in values[cell][table].items():
            if (key[2], key[3]) in chosen:
                out.append((nominal[cell][table][key], offset, value))
    if not out:
        raise KError(f"{cell} {table}: no point to fit at {corner.name}")
    return out


def fit_rung(nominal, runs, corner, axis, cells, kit):
    """k, the fit's worst error and the error at the unseen points, by cell and table, for one rung."""
    out = {}
    for cell in cells:
        seen = kit_points(kit, cell, FIT_POSITIONS)
        unseen = kit_points(kit, cell, UNSEEN_POSITIONS)
        out[cell] = {}
        for table in TIMING_TABLES:
            fitted = kfit.fit(samples(nominal, runs, corner, axis, seen, cell, table))
            error, _ = kfit.worst(samples(nominal, runs, corner, axis, unseen, cell, table), fitted.k)
            out[cell][table] = {"k": fitted.k, "fit_error": fitted.error, "unseen_error": error}
    return out


def factors_at(fits, cells, temp_rung, volt_rung):
    """The eight k values of each cell from the fits of the chosen rungs."""
    out = {}
    for cell in cells:
        out[cell] = {}
        for axis, rung in (("volt", volt_rung), ("temp", temp_rung)):
            for table in TIMING_TABLES:
                out[cell][f"k_{axis}_{table}"] = fits[axis][rung_key(rung)][cell][table]["k"]
    return out


def rung_key(rung):
    return f"{rung:g}"


def unseen_errors(fits, cells):
    """Errors at the unseen points as the range rule takes them."""
    return {cell: {table: {(axis, float(rung)): fits[axis][rung][cell][table]["unseen_error"]
                           for axis in AXES for rung in fits[axis]}
                   for table in TIMING_TABLES} for cell in cells}


def conditions(corner, temp_rung, volt_rung):
    return [{"name": corner_name(corner.process, vdd, temp), "process": 1, "voltage": vdd, "temperature": temp}
            for vdd, temp in diagonals(corner, temp_rung, volt_rung)]


def range_note(corner, temp_rung, volt_rung):
    supplies = axis_values(corner, "volt", volt_rung)
    temps = axis_values(corner, "temp", temp_rung) + [corner.temp]
    return (f"k_volt fitted at {volt_rung:g}% and k_temp at {temp_rung:g} C from nominal, and held within 5% or 2 ps "
            f"of direct ngspice runs from {min(supplies):.10g} to {max(supplies):.10g} V and from {min(temps):g} to "
            f"{max(temps):g} C")


def between_errors(library, corner, cells, values, states, points_of):
    """Each nominal table's worst error at the gate's points against the runs at nominal, by cell and table."""
    held = {group.args[0] for group in library.find("cell")}
    absent = [cell for cell in cells if cell not in held]
    if absent:
        raise KError(f"{library.args[0]} holds no {absent[0]}")
    unit = {cell: {f"k_{axis}_{table}": 0.0 for axis in AXES for table in TIMING_TABLES} for cell in cells}
    out = {cell: {table: 0.0 for table in TIMING_TABLES} for cell in cells}
    for item in compare(library, unit, corner, corner.vdd, corner.temp, values, states, points_of):
        tables = out[item["cell"]]
        tables[item["table"]] = max(tables[item["table"]], item["error"])
    return out


def fit_corner(engine, kit, corner, cells, temp_rungs, volt_rungs, library_path, progress=None):
    """Runs at nominal and at every rung asked for, the fits, and the range among those rungs.

    The nominal library gives the gate's points, at which the runs at nominal measure each table's own
    error between grid points for the range rule.
    """
    progress = progress or (lambda text: None)
    library = libread.read(library_path)
    gate_at = points_by_pin(kit, library, library_path)
    nominal, infos = measure(engine, kit, corner.process, corner.vdd, corner.temp, cells,
                             lambda cell, pin: list(dict.fromkeys(fit_points(kit, cell) + gate_at(cell, pin))))
    states = {cell: info["arcs"] for cell, info in infos.items()}
    between = between_errors(library, corner, cells, nominal, states, gate_at)
    progress(f"iptherm: kfactor {corner.name}: nominal runs done")
    fits = {"temp": {}, "volt": {}}
    for axis, chosen in (("temp", temp_rungs), ("volt", volt_rungs)):
        for rung in chosen:
            runs = []
            for point in offsets(corner, axis, rung):
                values, _ = measure(engine, kit, corner.process, *point, cells,
                                    lambda cell, pin: fit_points(kit, cell))
                runs.append((point, values))
            fits[axis][rung] = fit_rung(nominal, runs, corner, axis, cells, kit)
            progress(f"iptherm: kfactor {corner.name}: {axis} rung {rung:g} fitted")
    chosen = kfit.choose_range(unseen_errors(fits, cells), between)
    temp_rung, volt_rung = chosen.rungs or (None, None)
    record = {"corner": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp,
              "cells": list(cells), "temp_rungs": list(temp_rungs), "volt_rungs": list(volt_rungs),
              "offsets": {axis: {rung_key(rung): offsets(corner, axis, rung) for rung in fits[axis]}
                          for axis in AXES},
              "fits": {axis: {rung_key(rung): fits[axis][rung] for rung in fits[axis]} for axis in AXES},
              "range": {"temp_rung": temp_rung, "volt_rung": volt_rung, "between": between,
                        "left_out": chosen.left_out,
                        "sums": chosen.sums, "temp_stop": chosen.temp_stop, "volt_stop": chosen.volt_stop}}
    if chosen.rungs is not None:
        kept = [cell for cell in cells if cell not in chosen.left_out]
        record["factors"] = factors_at(record["fits"], kept, temp_rung, volt_rung)
        record["conditions"] = conditions(corner, temp_rung, volt_rung)
        record["range_note"] = range_note(corner, temp_rung, volt_rung)
    return record


# GATE
def library_corner(library):
    name = library.args[0] if library.args else ""
    prefix = library_name("")
    if not name.startswith(prefix) or not name.endswith("_k"):
        raise KError(f"library {name!r} is no iptherm k library")
    corner = find_corner(name[len(prefix):-2])
    if (library.number("nom_voltage"), library.number("nom_temperature")) != (corner.vdd, corner.temp):
        raise KError(f"{name}: nominal {library.number('nom_voltage'):g} V, {library.number('nom_temperature'):g} C "
                     f"is not that of {corner.name}")
    return corner


def range_conditions(library, corner):
    default = library.value("default_operating_conditions")
    found = []
    for group in library.find("operating_conditions"):
        if group.args[:1] == [default]:
            continue
        found.append((group.number("voltage"), group.number("temperature")))
    if not found:
        raise KError(f"{library.args[0]}: no operating_conditions beside the nominal {default}")
    low, high = MODEL_RANGE_C
    for vdd, temp in found:
        if not low <= temp <= high:
            raise KError(f"{library.args[0]}: operating_conditions at {temp:g} C lie outside the models' range")
    return found


def timing_groups(cell_group):
    """(pin, when or None, group) of every timing group of the cell's output."""
    out = []
    for pin in cell_group.find("pin"):
        if pin.attributes.get("direction") != "output":
            continue
        for timing in pin.find("timing"):
            related = timing.value("related_pin").strip('"')
            when = timing.attributes.get("when")
            out.append((related, when.strip('"') if isinstance(when, str) else None, timing))
    if not out:
        raise KError(f"{cell_group.args[0]}: no timing group")
    return out


def direct_value(values, states, cell, pin, when, table, x, y):
    """The direct run for a group: its side state, or the slowest side state for a group without when."""
    states = states[cell][pin]
    if when is not None:
        states = [state for state in states if state.when == when]
        if len(states) != 1:
            raise KError(f"{cell} {pin}: when {when!r} matches {len(states)} side states")
    try:
        return max(values[cell][table][(pin, state.label, x, y)] for state in states)
    except KeyError:
        raise KError(f"{cell} {pin} {table} at {x:g} ns, {y:g} pF: no direct run") from None


def compare(library, factors, corner, vdd, temp, values, states, points_of):
    """Items of every timing table of every cell with factors, derated to (vdd, temp) as OpenSTA derates it, against
    direct runs."""
    items = []
    for cell_group in library.find("cell"):
        cell = cell_group.args[0]
        if cell not in factors:
            continue
        k = factors[cell]
        for pin, when, timing in timing_groups(cell_group):
            for table in TIMING_TABLES:
                xs, ys, rows = libread.table(timing.one(table))
                for x, y in points_of(cell, pin):
                    nominal = nldm.bilinear(xs, ys, rows, x, y)
                    derated = klib.derate(nominal, k[f"k_volt_{table}"], k[f"k_temp_{table}"],
                                          vdd - corner.vdd, temp - corner.temp)
                    direct = direct_value(values, states, cell, pin, when, table, x, y)
                    if not (math.isfinite(derated) and math.isfinite(direct)):
                        raise KError(f"{cell} {pin} {table} at {x:g} ns, {y:g} pF: not a finite number")
                    items.append({"cell": cell, "pin": pin, "when": when, "table": table, "vdd": vdd,
                                  "temp": temp, "transition_ns": x, "load_pf": y, "nominal_ns": nominal,
                                  "derated_ns": derated, "direct_ns": direct,
                                  "error": abs(derated - direct) / kfit.allowance(direct)})
    return items


def worst_items(items):
    """The worst item of each cell; of equal errors the first is kept."""
    worst = {}
    for item in items:
        if item["cell"] not in worst or item["error"] > worst[item["cell"]]["error"]:
            worst[item["cell"]] = item
    return worst


def gate_library(engine, kit, path, progress=None):
    """Every cell of a k library, derated as OpenSTA derates it, against direct runs at the corners of its range."""
    progress = progress or (lambda text: None)
    library = libread.read(path)
    corner = library_corner(library)
    factors = klib.read_k_factors(path)
    cells = [group.args[0] for group in library.find("cell")]
    if sorted(cells) != sorted(factors):
        raise KError(f"{path}: cells {sorted(cells)} and k factors {sorted(factors)} differ")
    points_of = points_by_pin(kit, library, path)
    items = []
    for vdd, temp in range_conditions(library, corner):
        values, infos = measure(engine, kit, corner.process, vdd, temp, cells, points_of)
        states = {cell: info["arcs"] for cell, info in infos.items()}
        items += compare(library, factors, corner, vdd, temp, values, states, points_of)
        progress(f"iptherm: kfactor gate {corner.name}: {vdd:g} V, {temp:g} C done")
    worst = worst_items(items)
    return {"library": str(path), "corner": corner.name, "items": len(items), "worst": worst,
            "missed": sorted(cell for cell, item in worst.items() if item["error"] > 1)}


# MAPPING
def mapping_problems(path, folder):
    """Yosys and ABC on every design of the timing flow with the library alone; the problems, or none."""
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    _, problems = flow.map_designs(path, folder)
    return problems


def unmapped_row(corner, cells, problems):
    """A k library that Yosys cannot map, as a row of signoff/pending."""
    return (f"iptherm-k:liberty:{corner}/present  no k library: Yosys cannot map the designs with the "
            f"{len(cells)} cells that hold ({', '.join(sorted(cells))}): {problems[0]}")


def left_out_row(record, cell):
    """A cell that misses the range at the smallest rungs run, as a row of signoff/pending with its errors."""
    temp_rung, volt_rung = (min(record["fits"][axis], key=float) for axis in ("temp", "volt"))
    temp, volt = record["fits"]["temp"][temp_rung][cell], record["fits"]["volt"][volt_rung][cell]
    between = record["range"]["between"][cell]

    def parts(name):
        return between[name], temp[name]["unseen_error"], volt[name]["unseen_error"]

    table = max(TIMING_TABLES, key=lambda name: sum(parts(name)))
    errors = parts(table)
    return (f"iptherm-k:liberty:{cell}/{record['corner']}/present  left out of the k library: {table} misses by "
            f"{errors[0]:.2f} of the bound between the nominal table's grid points, {errors[1]:.2f} on the "
            f"{temp_rung} C fit and {errors[2]:.2f} on the {volt_rung}% fit at the kit's even index points, "
            f"{sum(errors):.2f} together, where 1 is 5% or 2 ps")


def miss_row(corner, item):
    """A gate miss as a row of signoff/pending, with its measured error."""
    return (f"iptherm-k:liberty:{item['cell']}/{corner}/present  left out of the k library: {item['pin']} "
            f"{item['table']} {100 * abs(item['derated_ns'] - item['direct_ns']) / abs(item['direct_ns']):.1f}% "
            f"off ngspice ({1e3 * item['derated_ns']:.4g} against {1e3 * item['direct_ns']:.4g} ps) at "
            f"{item['vdd']:.10g} V, {item['temp']:g} C, {item['transition_ns']:.4g} ns, {item['load_pf']:.4g} pF")
