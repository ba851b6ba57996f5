import json
import math
import statistics
from dataclasses import dataclass
from pathlib import Path

from . import klib, libread, nldm
from .characterize import BOUND_PCT, BOUND_PS
from .crossover import COLD, HOT, SLOPES, slope_values
from .kfactor import NOMINALS
from .kit import PROJECT, Kit, KitError, corner_name, release_corners
from .liberty import library_name

LIB = PROJECT / "lib"
STUDY = LIB / "study"
RECORD = PROJECT / "build" / "crossover" / "tt.json"
TABLES = klib.TABLES
SHIPPED = ("typ_1p20V_25C", "typ_1p50V_25C")    # the kit's own typ supplies
STUDY_VDD = 1.35
STUDY_TEMP = 25.0
STUDY_CORNER = corner_name("tt", STUDY_VDD, STUDY_TEMP)
DIRECTION_SUPPLIES = (0.9, 1.2, 1.5)
SUPPLY_MATCH = 1e-9     # V
GRID_MATCH = 1e-9       # relative


class DeratingError(RuntimeError):
    pass


# LIBRARIES
@dataclass
class Library:
    path: Path
    name: str
    vdd: float
    temp: float
    group: libread.Group
    cells: dict     # cell -> (related pin, when) -> table -> (index_1, index_2, values)


def library_path(corner, folder=LIB, suffix=""):
    return Path(folder) / f"{library_name(corner)}{suffix}.lib"


def load(path):
    path = Path(path)
    if not path.is_file():
        raise DeratingError(f"{path}: no such library")
    try:
        group = libread.read(path)
        vdd, temp = group.number("nom_voltage"), group.number("nom_temperature")
    except (libread.LibertyError, ValueError) as error:
        raise DeratingError(f"{path}: {error}") from None
    name = group.args[0] if group.args else path.stem
    return Library(path, name, vdd, temp, group, timing_tables(group, path))


def group_name(cell, key):
    pin, when = key
    return f"{cell} {pin} {'when ' + when if when is not None else 'default group'}"


def timing_tables(library, path):
    cells = {}
    for cell_group in library.find("cell"):
        cell = cell_group.args[0]
        if cell in cells:
            raise DeratingError(f"{path}: cell {cell} stands twice")
        groups = cells[cell] = {}
        for pin in cell_group.find("pin"):
            if pin.attributes.get("direction") != "output":
                continue
            for timing in pin.find("timing"):
                try:
                    key = (timing.value("related_pin"), timing.attributes.get("when"))
                    if key in groups:
                        raise DeratingError(f"{path}: {group_name(cell, key)} stands twice")
                    groups[key] = {table: libread.table(timing.one(table)) for table in TABLES}
                except libread.LibertyError as error:
                    raise DeratingError(f"{path}: {cell}: {error}") from None
        if not groups:
            raise DeratingError(f"{path}: {cell} has no timing group")
    if not cells:
        raise DeratingError(f"{path}: holds no cell")
    return cells


# POINTS
def kit_grid(kit=None):
    """The kit's index points of a cell as (index_1, index_2), looked up once per cell."""
    kit = kit or Kit()
    transitions = list(kit.header["index_1"])
    found = {}

    def grid(cell):
        if cell not in found:
            try:
                found[cell] = (transitions, kit.load_index(cell))
            except KitError as error:
                raise DeratingError(str(error)) from None
        return found[cell]
    return grid


def on_axis(value, axis):
    return any(math.isclose(value, point, rel_tol=GRID_MATCH) for point in axis)


def lookup(table, x, y):
    """Bilinear value on the table's own grid, and whether (x, y) is one of its grid points."""
    xs, ys, rows = table
    return nldm.bilinear(xs, ys, rows, x, y), on_axis(x, xs) and on_axis(y, ys)


def matched_groups(cell, libraries):
    for library in libraries:
        if cell not in library.cells:
            raise DeratingError(f"{library.path.name} has no cell {cell}")
    for library in libraries:
        for other in libraries:
            missing = [key for key in library.cells[cell] if key not in other.cells[cell]]
            if missing:
                raise DeratingError(f"{group_name(cell, missing[0])} is in {library.path.name} "
                                    f"and not in {other.path.name}")
    return list(libraries[0].cells[cell])


# ERRORS
def allowance_ns(target):
    return max(BOUND_PCT / 100 * abs(target), BOUND_PS / 1000)


def point_error(predicted, target, where):
    """Error in % of the target, and whether it lies within 5% or 2 ps."""
    if not (math.isfinite(predicted) and math.isfinite(target)) or target == 0:
        raise DeratingError(f"{where}: predicted {predicted!r} ns against {target!r} ns gives no error")
    difference = abs(predicted - target)
    return 100 * difference / abs(target), difference <= allowance_ns(target)


def worst_point(points):
    """The point of largest error; of equal errors the first is kept."""
    if not points:
        raise DeratingError("no point to take figures of")
    worst = points[0]
    for point in points[1:]:
        if point["error_pct"] > worst["error_pct"]:
            worst = point
    return worst


def figures(points):
    """Worst error with its point, median error and share within the bound."""
    worst = worst_point(points)
    return {"worst_pct": worst["error_pct"], "worst_point": worst,
            "median_pct": statistics.median(point["error_pct"] for point in points),
            "within_share": sum(point["within"] for point in points) / len(points),
            "points": len(points), "off_grid": sum(not point["on_grid"] for point in points)}


# COMPARISON
def compare(sources, target, predict, grid):
    """Every cell of the first source, predicted from the sources, against the target at the kit's index points.

    predict(cell, table, values) takes the sources' values at one point, each looked up on its own grid.
    """
    libraries = list(sources) + [target]
    cells = {}
    for cell in sources[0].cells:
        keys = matched_groups(cell, libraries)
        xs, ys = grid(cell)
        points = {table: [] for table in TABLES}
        for key in keys:
            for table in TABLES:
                for x in xs:
                    for y in ys:
                        looked = [lookup(library.cells[cell][key][table], x, y) for library in libraries]
                        values = [value for value, _ in looked]
                        predicted = predict(cell, table, values[:-1])
                        where = f"{group_name(cell, key)} {table} at {x:g} ns, {y:g} pF"
                        error, within = point_error(predicted, values[-1], where)
                        points[table].append({"pin": key[0], "when": key[1], "transition_ns": x, "load_pf": y,
                                              "predicted_ns": predicted, "target_ns": values[-1],
                                              "error_pct": error, "within": within,
                                              "on_grid": all(exact for _, exact in looked)})
        cells[cell] = {table: figures(points[table]) for table in TABLES}

    entries = [(cell, table, entry) for cell, tables in cells.items() for table, entry in tables.items()]
    worst = worst_point([dict(entry["worst_point"], cell=cell, table=table) for cell, table, entry in entries])
    least = min(entries, key=lambda item: item[2]["within_share"])
    off_grid = sum(entry["off_grid"] for _, _, entry in entries)
    return {"sources": [library.name for library in sources], "target": target.name,
            "target_path": str(target.path), "target_vdd": target.vdd, "target_temp": target.temp,
            "cells": cells, "compared": sum(entry["points"] for _, _, entry in entries),
            "off_grid": off_grid, "on_grid": off_grid == 0,
            "worst_pct": worst["error_pct"], "worst": worst,
            "least_within_share": least[2]["within_share"], "least_within": {"cell": least[0], "table": least[1]}}


# K FACTORS
def k_targets(nominal, corners=None):
    """The locked corners of the nominal's process other than the nominal itself."""
    corners = corners or release_corners()
    process = corners[nominal].process
    return [name for name, corner in corners.items() if corner.process == process and name != nominal]


def k_pair(k_path, target_path, grid):
    """A k library derated as OpenSTA derates it to the target's nominal supply and temperature."""
    source, target = load(k_path), load(target_path)
    try:
        factors = klib.k_factors(source.group, source.path)
    except klib.KLibraryError as error:
        raise DeratingError(str(error)) from None
    d_volt, d_temp = target.vdd - source.vdd, target.temp - source.temp

    def predict(cell, table, values):
        k = factors[cell]
        return klib.derate(values[0], k[f"k_volt_{table}"], k[f"k_temp_{table}"], d_volt, d_temp)

    result = compare([source], target, predict, grid)
    result.update(kind="k", d_volt=d_volt, d_temp=d_temp, factors=factors)
    return result


def k_pairs(folder=LIB, grid=None, corners=None):
    """Every k library of lib against every other locked corner of its process."""
    grid = grid or kit_grid()
    corners = corners or release_corners()
    pairs = []
    for nominal in NOMINALS:
        for target in k_targets(nominal, corners):
            pair = k_pair(library_path(nominal, folder, "_k"), library_path(target, folder), grid)
            corner = corners[target]
            if (pair["target_vdd"], pair["target_temp"]) != (corner.vdd, corner.temp):
                raise DeratingError(f"{pair['target_path']}: nominal {pair['target_vdd']:g} V, "
                                    f"{pair['target_temp']:g} C is not that of {target}")
            pairs.append(pair)
    return pairs


# INTERPOLATION
def interpolation_pair(low_path, high_path, target_path, vdd, grid):
    """Two libraries at one temperature interpolated linearly in supply to vdd, against the target."""
    low, high, target = load(low_path), load(high_path), load(target_path)
    if low.temp != high.temp or low.vdd == high.vdd:
        raise DeratingError(f"{low.name} ({low.vdd:g} V, {low.temp:g} C) and {high.name} "
                            f"({high.vdd:g} V, {high.temp:g} C) give no interpolation in supply")
    weight = (vdd - low.vdd) / (high.vdd - low.vdd)

    def predict(cell, table, values):
        return values[0] + (values[1] - values[0]) * weight

    result = compare([low, high], target, predict, grid)
    result.update(kind="interpolation", vdd=vdd, weight=weight)
    return result


def study_interpolation(folder=LIB, study=STUDY, grid=None):
    grid = grid or kit_grid()
    pair = interpolation_pair(library_path(SHIPPED[0], folder), library_path(SHIPPED[1], folder),
                              library_path(STUDY_CORNER, study), STUDY_VDD, grid)
    if (pair["target_vdd"], pair["target_temp"]) != (STUDY_VDD, STUDY_TEMP):
        raise DeratingError(f"{pair['target_path']}: nominal {pair['target_vdd']:g} V, "
                            f"{pair['target_temp']:g} C is not that of {STUDY_CORNER}")
    return pair


# DIRECTION OF TEMPERATURE
def sign(value):
    return (value > 0) - (value < 0)


def read_record(path=RECORD):
    path = Path(path)
    if not path.is_file():
        raise DeratingError(f"{path}: no crossover record")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DeratingError(f"{path}: {error}") from None


def supply_column(supplies, vdd):
    columns = [index for index, value in enumerate(supplies) if abs(value - vdd) <= SUPPLY_MATCH]
    if not columns:
        raise DeratingError(f"the crossover record has no sweep supply {vdd:g} V")
    return columns[0]


def arc_directions(arc, library, factors, columns):
    cell, pin = arc["cell"], arc["pin"]
    if cell not in library.cells:
        raise DeratingError(f"{library.path.name} has no cell {cell}, which the crossover arc {cell} {pin} needs")

    # a pin with one side state is written as the default group only
    when = None if len(arc["states_at_reference_ns"]) == 1 else arc["when"]
    key = (pin, when)
    if key not in library.cells[cell]:
        raise DeratingError(f"{library.path.name} has no {group_name(cell, key)} for the crossover arc")
    x, y = arc["transition_ns"], arc["load_pf"]
    nominal = {edge: lookup(library.cells[cell][key][f"cell_{edge}"], x, y)[0] for edge in ("rise", "fall")}
    k = factors[cell]

    entries = []
    for vdd, column in columns.items():
        measured = {label: {edge: arc["delay_ns"][label][edge][column] for edge in ("rise", "fall")}
                    for label in ("cold", "hot")}
        derated = {temp: {edge: klib.derate(nominal[edge], k[f"k_volt_cell_{edge}"], k[f"k_temp_cell_{edge}"],
                                            vdd - library.vdd, temp - library.temp) for edge in ("rise", "fall")}
                   for temp in (COLD, HOT)}
        recharacterised = slope_values(measured["hot"], measured["cold"])
        predicted = slope_values(derated[HOT], derated[COLD])
        for slope in SLOPES:
            entry = {"cell": cell, "pin": pin, "state": arc["state"], "when": when, "supply_v": vdd,
                     "slope": slope, "recharacterised_ps": 1e3 * recharacterised[slope],
                     "derated_ps": 1e3 * predicted[slope], "recharacterised_sign": sign(recharacterised[slope]),
                     "derated_sign": sign(predicted[slope]), "crossover_v": arc["slopes"][slope].get("crossover_v")}
            entry["agree"] = entry["recharacterised_sign"] == entry["derated_sign"]
            entries.append(entry)
    return entries


def directions(record, k_path, supplies=DIRECTION_SUPPLIES):
    """Sign of d(125 C) - d(-40 C) of every arc, supply and slope: re-characterised against derated."""
    library = load(k_path)
    try:
        factors = klib.k_factors(library.group, library.path)
    except klib.KLibraryError as error:
        raise DeratingError(str(error)) from None
    try:
        if [float(temp) for temp in record["temperatures_c"]] != [COLD, HOT]:
            raise DeratingError(f"the crossover record is at {record['temperatures_c']} C, not {COLD:g} and {HOT:g} C")
        columns = {vdd: supply_column(record["supplies_v"], vdd) for vdd in supplies}
        arcs = record["arcs"]
    except (KeyError, TypeError, ValueError) as error:
        raise DeratingError(f"the crossover record lacks {error}") from None
    if not arcs:
        raise DeratingError("the crossover record holds no arc")

    entries = []
    for arc in arcs:
        try:
            entries += arc_directions(arc, library, factors, columns)
        except (KeyError, IndexError, TypeError) as error:
            raise DeratingError(f"crossover arc {arc.get('cell')} {arc.get('pin')}: "
                                f"{type(error).__name__} {error}") from None
    return entries


# SUMMARY
def summary(k_results, interpolation_results, direction_entries):
    """Figures of the bench, counted from what was compared."""
    for what, items in (("k pair", k_results), ("interpolation pair", interpolation_results),
                        ("direction entry", direction_entries)):
        if not items:
            raise DeratingError(f"no {what} was compared")
    worst_k = max(k_results, key=lambda pair: pair["worst_pct"])
    worst_interpolation = max(interpolation_results, key=lambda pair: pair["worst_pct"])
    wrong = [entry for entry in direction_entries if not entry["agree"]]
    return {"pairs_k": len(k_results), "pairs_interpolation": len(interpolation_results),
            "worst_k_pct": worst_k["worst_pct"], "worst_k_pair": f"{worst_k['sources'][0]} to {worst_k['target']}",
            "worst_interpolation_pct": worst_interpolation["worst_pct"],
            "least_within_k": min(pair["least_within_share"] for pair in k_results),
            "least_within_interpolation": min(pair["least_within_share"] for pair in interpolation_results),
            "off_grid_points": sum(pair["off_grid"] for pair in k_results + interpolation_results),
            "direction_entries": len(direction_entries), "direction_wrong": len(wrong)}


def run_study(folder=LIB, study=STUDY, record=RECORD, kit=None):
    grid = kit_grid(kit)
    k_results = k_pairs(folder, grid)
    interpolation_results = [study_interpolation(folder, study, grid)]
    entries = directions(read_record(record), library_path(NOMINALS[0], folder, "_k"))
    return {"k_pairs": k_results, "interpolation": interpolation_results, "directions": entries,
            "figures": summary(k_results, interpolation_results, entries)}
