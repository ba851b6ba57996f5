import argparse
import math
import sys
from pathlib import Path

import matplotlib
from matplotlib.figure import Figure

from . import kfit
from .characterize import BOUND_PCT, BOUND_PS, TIMING_TABLES
from .kit import MODEL_RANGE_C, PROJECT, KitError, find_corner
from .reporting import (DPI, ReportError, default_run, describe, mapping, number, numbers, optional, png, publish,
                        read_json, table, text, write_files)

matplotlib.use("Agg")

# REPORT
NOMINALS = ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")
AXES = ("temp", "volt")
AXIS_WORDS = {"temp": "temperature", "volt": "supply"}
FACTOR_KEYS = [f"k_{axis}_{table}" for axis in ("volt", "temp") for table in TIMING_TABLES]
GATE_FIELDS = ("vdd", "temp", "transition_ns", "load_pf", "nominal_ns", "derated_ns", "direct_ns", "error")
FIGURE_SIZE = (8.0, 3.5)
SAME_SUM = 1e-9
EXIT_ERROR = 1


# READING A RECORD
def rung_key(rung):
    return f"{rung:g}"


def parse_fit(entry, where):
    fit = {name: number(entry[name], f"{where} {name}") for name in ("k", "fit_error", "unseen_error")}
    if fit["fit_error"] < 0 or fit["unseen_error"] < 0:
        raise ValueError(f"{where} holds a negative error")
    return fit


def parse_fits(data, cells, rungs):
    fits = {}
    for axis in AXES:
        found = mapping(data["fits"][axis], f"fits {axis}")
        if sorted(found) != sorted(rungs[axis]):
            raise ValueError(f"fits {axis} hold the rungs {sorted(found)}, not {sorted(rungs[axis])}")
        fits[axis] = {}
        for key in rungs[axis]:
            by_cell = mapping(found[key], f"fits {axis} {key}")
            if sorted(by_cell) != sorted(cells):
                raise ValueError(f"fits {axis} {key} hold the cells {sorted(by_cell)}, not {sorted(cells)}")
            fits[axis][key] = {cell: {table: parse_fit(by_cell[cell][table], f"fit {axis} {key} {cell} {table}")
                                      for table in TIMING_TABLES} for cell in cells}
    return fits


def parse_offsets(data, rungs, vdd, temp):
    offsets = {}
    for axis in AXES:
        offsets[axis] = {}
        for key in rungs[axis]:
            where = f"offsets {axis} {key}"
            pairs = [tuple(numbers(pair, where, 2)) for pair in data["offsets"][axis][key]]
            if len(pairs) not in (1, 2):
                raise ValueError(f"{where} holds {len(pairs)} offsets, not one or two")
            if axis == "temp":
                alone = all(pair[0] == vdd and pair[1] != temp for pair in pairs)
            else:
                alone = all(pair[1] == temp and pair[0] != vdd for pair in pairs)
            if not alone:
                raise ValueError(f"{where} {pairs} are not offsets of the {AXIS_WORDS[axis]} alone")
            offsets[axis][key] = pairs
    return offsets


def parse_stop(value, where):
    if value is None:
        return None
    if not isinstance(value, list) or len(value) != 2:
        raise ValueError(f"{where} is not a cell and its sum")
    return text(value[0], where), number(value[1], where)


def parse_between(entry, cells):
    found = mapping(entry, "range between")
    if sorted(found) != sorted(cells):
        raise ValueError(f"range between holds the cells {sorted(found)}, not {sorted(cells)}")
    between = {}
    for cell in cells:
        tables = mapping(found[cell], f"range between {cell}")
        between[cell] = {table: number(tables[table], f"range between {cell} {table}") for table in TIMING_TABLES}
        if any(value < 0 for value in between[cell].values()):
            raise ValueError(f"range between {cell} holds a negative error")
    return between


def parse_range(entry, cells, rungs):
    chosen = {"temp_rung": optional(entry["temp_rung"], "range temp_rung"),
              "volt_rung": optional(entry["volt_rung"], "range volt_rung"),
              "between": parse_between(entry["between"], cells),
              "left_out": {text(cell, "left_out"): number(value, f"left_out {cell}")
                           for cell, value in mapping(entry["left_out"], "left_out").items()},
              "sums": {text(cell, "sums"): number(value, f"sums {cell}")
                       for cell, value in mapping(entry["sums"], "sums").items()},
              "temp_stop": parse_stop(entry["temp_stop"], "temp_stop"),
              "volt_stop": parse_stop(entry["volt_stop"], "volt_stop")}
    if (chosen["temp_rung"] is None) != (chosen["volt_rung"] is None):
        raise ValueError("range has one rung without the other")
    for axis in AXES:
        rung = chosen[f"{axis}_rung"]
        if rung is not None and rung_key(rung) not in rungs[axis]:
            raise ValueError(f"range {axis}_rung {rung:g} is not a rung of the record")
    strays = [cell for cell in [*chosen["left_out"], *chosen["sums"]] if cell not in cells]
    if strays:
        raise ValueError(f"range names {strays[0]}, which is not a cell of the record")
    return chosen


def parse_item(entry, cell):
    where = f"gate worst {cell}"
    item = {"cell": text(entry["cell"], where), "pin": text(entry["pin"], f"{where} pin"),
            "when": None if entry["when"] is None else text(entry["when"], f"{where} when"),
            "table": text(entry["table"], f"{where} table")}
    item.update({name: number(entry[name], f"{where} {name}") for name in GATE_FIELDS})
    if item["cell"] != cell or item["table"] not in TIMING_TABLES:
        raise ValueError(f"{where} is an item of {item['cell']} {item['table']}")

    # the error must be the derated value's distance from the direct one
    error = abs(item["derated_ns"] - item["direct_ns"]) / kfit.allowance(item["direct_ns"])
    if not math.isclose(error, item["error"], rel_tol=1e-6, abs_tol=1e-9):
        raise ValueError(f"{where} gives an error of {item['error']:g}, where its values give {error:g}")
    return item


def parse_gate(entry, corner):
    items = entry["items"]
    if isinstance(items, bool) or not isinstance(items, int) or items < 1:
        raise ValueError(f"gate items {items!r} is not a count of one or more")
    if entry["corner"] != corner:
        raise ValueError(f"gate corner {entry['corner']!r} in the record of {corner}")
    worst = {cell: parse_item(item, cell) for cell, item in mapping(entry["worst"], "gate worst").items()}
    missed = [text(cell, "gate missed") for cell in entry["missed"]]
    if sorted(missed) != sorted(cell for cell, item in worst.items() if item["error"] > 1):
        raise ValueError(f"gate missed {missed} are not the cells whose worst item is over the bound")
    return {"library": text(entry["library"], "gate library"), "items": items, "worst": worst, "missed": missed}


def parse(data, corner):
    """The parts of one nominal's k factor record that the report uses."""
    nominal = find_corner(corner)
    if data["corner"] != corner:
        raise ValueError(f"corner {data['corner']!r} in the record of {corner}")
    record = {"corner": corner, "process": text(data["process"], "process"), "vdd": number(data["vdd"], "vdd"),
              "temp": number(data["temp"], "temp"), "run": text(data["run"], "run"),
              "cells": [text(cell, "cells") for cell in data["cells"]],
              "temp_rungs": numbers(data["temp_rungs"], "temp_rungs"),
              "volt_rungs": numbers(data["volt_rungs"], "volt_rungs")}
    if (record["process"], record["vdd"], record["temp"]) != (nominal.process, nominal.vdd, nominal.temp):
        raise ValueError(f"{record['process']} at {record['vdd']:g} V and {record['temp']:g} C is not {corner}")
    if not record["cells"] or len(set(record["cells"])) != len(record["cells"]):
        raise ValueError("cells is empty or names a cell twice")
    rungs = {axis: [rung_key(rung) for rung in record[f"{axis}_rungs"]] for axis in AXES}
    for axis in AXES:
        if not rungs[axis] or len(set(rungs[axis])) != len(rungs[axis]):
            raise ValueError(f"{axis}_rungs is empty or names a rung twice")
    record["offsets"] = parse_offsets(data, rungs, record["vdd"], record["temp"])
    record["fits"] = parse_fits(data, record["cells"], rungs)
    record["range"] = parse_range(data["range"], record["cells"], rungs)

    # factors, conditions and the gate exist exactly when a range does
    chosen = record["range"]
    if chosen["temp_rung"] is None:
        if "factors" in data or "gate" in data:
            raise ValueError("factors or a gate without a range")
        record.update(factors={}, conditions=[], range_note="", gate=None)
    else:
        record["factors"] = {text(cell, "factors"): {key: number(values[key], f"factors {cell} {key}")
                                                     for key in FACTOR_KEYS}
                             for cell, values in mapping(data["factors"], "factors").items()}
        record["conditions"] = [{"name": text(entry["name"], "conditions name"),
                                 "voltage": number(entry["voltage"], "conditions voltage"),
                                 "temperature": number(entry["temperature"], "conditions temperature")}
                                for entry in data["conditions"]]
        if not record["conditions"]:
            raise ValueError("a range without operating conditions")
        record["range_note"] = text(data["range_note"], "range_note")
        record["gate"] = parse_gate(data["gate"], corner)
    record["misses"] = [{"cell": text(entry["cell"], "misses cell"), "row": text(entry["row"], "misses row")}
                        for entry in data["misses"] if entry.get("kind") != "k_library"]
    record["unmapped"] = [text(line, "unmapped") for line in data.get("unmapped", [])]
    libraries = [text(entry["row"], "misses row") for entry in data["misses"] if entry.get("kind") == "k_library"]
    if len(libraries) != bool(record["unmapped"]):
        raise ValueError("a library miss stands without the mapping problems, or they without it")
    record["library_row"] = libraries[0] if libraries else None
    return record


def command(build, corner):
    return f"python -m iptherm.cli kfactor --corner {corner} --build {build}"


def read_record(build, corner):
    path = Path(build) / "kfactor" / f"{corner}.json"
    run = command(build, corner)
    try:
        record = read_json(path, lambda data: parse(data, corner), "kfactor", run, f"run {run} again")
    except KitError as error:
        raise ReportError(f"{path}: {describe(error)}") from None
    for axis, ladder in (("temp", kfit.TEMP_RUNGS_C), ("volt", kfit.SUPPLY_RUNGS_PCT)):
        if tuple(record[f"{axis}_rungs"]) != tuple(ladder):
            found = ", ".join(rung_key(rung) for rung in record[f"{axis}_rungs"])
            raise ReportError(f"{path} holds the {AXIS_WORDS[axis]} rungs {found}{kfit.UNITS[axis]}, not the whole "
                              "ladder; run `make kfactors` for the report")
    try:
        check_range(record)
    except (ValueError, kfit.FitError) as error:
        raise ReportError(f"{path} does not agree with itself ({describe(error)}); run {run} again") from None
    return record


# CONSISTENCY
def same(first, second):
    return math.isclose(first, second, rel_tol=SAME_SUM, abs_tol=SAME_SUM)


def check_range(record):
    """The record's range, factors and misses must be those its own fits give."""
    fits, chosen = record["fits"], record["range"]
    errors = {cell: {table: {(axis, float(key)): fits[axis][key][cell][table]["unseen_error"]
                             for axis in AXES for key in fits[axis]}
                     for table in TIMING_TABLES} for cell in record["cells"]}
    again = kfit.choose_range(errors, chosen["between"])
    rungs = None if chosen["temp_rung"] is None else (chosen["temp_rung"], chosen["volt_rung"])
    if again.rungs != rungs:
        raise ValueError(f"the range rule gives the rungs {again.rungs}, not {rungs}")
    for name in ("left_out", "sums"):
        found, expected = chosen[name], getattr(again, name)
        if sorted(found) != sorted(expected) or not all(same(found[cell], expected[cell]) for cell in found):
            raise ValueError(f"range {name} is not what the range rule gives")
    for name in ("temp_stop", "volt_stop"):
        found, expected = chosen[name], getattr(again, name)
        agree = found == expected or (found is not None and expected is not None and found[0] == expected[0]
                                      and same(found[1], expected[1]))
        if not agree:
            raise ValueError(f"range {name} {found} is not {expected}")
    if rungs is None:
        missed = []
    else:
        kept = [cell for cell in record["cells"] if cell not in chosen["left_out"]]
        if sorted(record["factors"]) != sorted(kept):
            raise ValueError(f"factors hold {sorted(record['factors'])}, not the cells kept {sorted(kept)}")
        for cell, values in record["factors"].items():
            for axis in AXES:
                key = rung_key(chosen[f"{axis}_rung"])
                for table in TIMING_TABLES:
                    if values[f"k_{axis}_{table}"] != fits[axis][key][cell][table]["k"]:
                        raise ValueError(f"factors {cell} k_{axis}_{table} is not the fit at {key}")
        if sorted(record["gate"]["worst"]) != sorted(kept):
            raise ValueError(f"the gate judged {sorted(record['gate']['worst'])}, not {sorted(kept)}")
        corners = {(entry["voltage"], entry["temperature"]) for entry in record["conditions"]}
        for cell, item in record["gate"]["worst"].items():
            if (item["vdd"], item["temp"]) not in corners:
                raise ValueError(f"gate worst {cell} lies at {item['vdd']:.10g} V, {item['temp']:g} C, which is no "
                                 "corner of the range")
        missed = record["gate"]["missed"]
    standing = sorted(miss["cell"] for miss in record["misses"])
    if standing != sorted([*chosen["left_out"], *missed]):
        raise ValueError(f"misses stand for {standing}, not for the cells left out")


# FORMATTING
def listed(words):
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def worst_error(record, axis, key, cell):
    return max(record["fits"][axis][key][cell][table]["unseen_error"] for table in TIMING_TABLES)


def rung_text(axis, rung):
    return f"{rung:g}{kfit.UNITS[axis]}"


def chosen_key(record, axis):
    rung = record["range"][f"{axis}_rung"]
    return None if rung is None else rung_key(rung)


def temperature_sides(record):
    """Which side of nominal the temperature ladder was run on."""
    temps = [temp for pairs in record["offsets"]["temp"].values() for _, temp in pairs]
    below = any(temp < record["temp"] for temp in temps)
    above = any(temp > record["temp"] for temp in temps)
    if below and above:
        return ""
    side = "below" if below else "above"
    low, high = MODEL_RANGE_C
    return (f"The temperature ladder was run {side} {record['temp']:g} C only, because the models hold from "
            f"{low:g} to {high:g} C.")


def ps(value_ns):
    return f"{1e3 * value_ns:.4g}"


# PLOT
def plot_errors(record):
    figure = Figure(figsize=FIGURE_SIZE, dpi=DPI)
    for place, axis in enumerate(AXES, start=1):
        axes = figure.add_subplot(1, 2, place)
        axes.grid(True, alpha=0.3)
        rungs = record[f"{axis}_rungs"]
        for cell in record["cells"]:
            errors = [worst_error(record, axis, rung_key(rung), cell) for rung in rungs]
            axes.plot(rungs, errors, "o-", markersize=4, label=cell.removeprefix("sg13g2_"))
        axes.axhline(1.0, color="black", linestyle="--", linewidth=1, label="bound")
        key = chosen_key(record, axis)
        if key is not None:
            axes.axvline(float(key), color="grey", linestyle=":", linewidth=1, label="range")
        axes.set_xscale("log", base=2)
        axes.set_xticks(rungs)
        axes.set_xticklabels([f"{rung:g}" for rung in rungs])
        axes.set_xlabel(f"{AXIS_WORDS[axis]} rung ({kfit.UNITS[axis].strip()})")
        axes.set_ylabel("worst unseen error (share of bound)")
        axes.set_title(f"{record['corner']}, {AXIS_WORDS[axis]} ladder", fontsize=9)
        axes.legend(fontsize=7)
    return png(figure)


# SECTIONS
def opening():
    temps = listed([f"{rung:g}" for rung in kfit.TEMP_RUNGS_C])
    supplies = listed([f"{rung:g}" for rung in kfit.SUPPLY_RUNGS_PCT])
    low, high = MODEL_RANGE_C
    return "\n\n".join([
        "OpenSTA derates every timing table of a cell by (1 + k_volt dV)(1 + k_temp dT) when the cell names a "
        "`scaling_factors` group and the operating conditions differ from the library's nominal supply and "
        "temperature (`set_operating_conditions`, `set_pvt`). We fit k_volt (per V) and k_temp (per C) for every "
        f"cell and each of {listed(TIMING_TABLES)}, and write them into a separate library per process nominal "
        f"({listed(NOMINALS)}), named iptherm_sg13g2_CORNER_k. Power, capacitance and leakage carry no k factors.",
        "Every side state of every cell is run at the nominal and at the offsets of two ladders, temperature "
        f"{temps} C and supply {supplies}% either side of nominal. At the nominals on the edge of the models' "
        f"{low:g} to {high:g} C the temperature ladder runs towards the inside only. At each rung the k of a cell "
        "and table minimises the worst error over the kit's odd index points (1, 3, 5 and 7 of both axes), every "
        "timing group of the cell and the offsets of the rung. It is then judged at the kit's even index points, "
        f"which the fit never saw. An error is |d0 (1 + k d) - d| over {BOUND_PCT:g}% of d or {BOUND_PS:g} ps, "
        "whichever is larger, so 1.00 is the bound.",
        "A derated value also carries the nominal table's own error between its grid points. The runs at "
        "nominal therefore take the gate's points as well, and give each table's worst error there against the "
        "nominal library. A cell's sum at a pair of rungs is the largest, over its four tables, of that error plus "
        "the temperature error plus the supply error at the even index points. A cell whose sum exceeds 1 at the "
        "smallest pair leaves the `_k` library first, so that one cell cannot shrink the range of the others to "
        "nothing. The range is then the widest temperature rung, and at it the widest supply rung, at which every "
        "remaining cell sums to at most 1.",
        "The gate sets every cell of a `_k` library, derated as OpenSTA derates it, against fresh direct ngspice "
        "runs at the diagonal corners of the range (two corners where the temperature ladder is one-sided). It "
        "compares them at the kit's even index points and at the centres of the library's own grid cells in the "
        "first and the last interval of each axis and in the interval above each even index point, in every "
        f"combination, within {BOUND_PCT:g}% or {BOUND_PS:g} ps. A cell that misses leaves that library and stands "
        "in signoff/pending with its measured error. A library that has lost cells must still map the designs of "
        "the timing flow in Yosys, or it is not written and stands in signoff/pending itself.",
    ])


def range_paragraph(record):
    chosen = record["range"]
    if chosen["temp_rung"] is None:
        return (f"No cell holds at the smallest pair of rungs, so no `_k` library is written at {record['corner']}. "
                + temperature_sides(record)).strip()
    temp_rung, volt_rung = chosen["temp_rung"], chosen["volt_rung"]
    voltages = [entry["voltage"] for entry in record["conditions"]]
    temps = [entry["temperature"] for entry in record["conditions"]] + [record["temp"]]
    sentences = [
        f"The range is {rung_text('temp', temp_rung)} and {rung_text('volt', volt_rung)}. It spans "
        f"{min(voltages):.10g} to {max(voltages):.10g} V and {min(temps):g} to {max(temps):g} C, and the `_k` library "
        f"holds operating_conditions at {listed([entry['name'] for entry in record['conditions']])} beside the "
        "nominal one."]
    temps_ladder, volts_ladder = record["temp_rungs"], record["volt_rungs"]
    if chosen["temp_stop"] is None:
        sentences.append(f"{rung_text('temp', temp_rung)} is the widest rung of the temperature ladder.")
    else:
        cell, total = chosen["temp_stop"]
        wider = temps_ladder[temps_ladder.index(temp_rung) + 1]
        sentences.append(f"{cell} sets the temperature rung, because at {rung_text('temp', wider)} with "
                         f"{rung_text('volt', volts_ladder[0])} its sum is {total:.2f} of the bound.")
    if chosen["volt_stop"] is None:
        sentences.append(f"{rung_text('volt', volt_rung)} is the widest rung of the supply ladder.")
    else:
        cell, total = chosen["volt_stop"]
        wider = volts_ladder[volts_ladder.index(volt_rung) + 1]
        sentences.append(f"{cell} sets the supply rung, because at {rung_text('volt', wider)} with "
                         f"{rung_text('temp', temp_rung)} its sum is {total:.2f} of the bound.")
    sides = temperature_sides(record)
    if sides:
        sentences.append(sides)
    return " ".join(sentences)


def left_out_part(record):
    chosen, gate = record["range"], record["gate"]
    rows = {miss["cell"]: miss["row"].split()[0] for miss in record["misses"]}
    items = [f"- {cell}, whose sum at the smallest pair is {total:.2f} (signoff/pending {rows[cell]})"
             for cell, total in sorted(chosen["left_out"].items())]
    if gate is not None:
        for cell in sorted(gate["missed"]):
            item = gate["worst"][cell]
            items.append(f"- {cell}, which misses the gate by {item['error']:.2f} of the bound on {item['pin']} "
                         f"{item['table']} at {item['vdd']:.10g} V and {item['temp']:g} C "
                         f"(signoff/pending {rows[cell]})")
    if record["library_row"] is not None:
        items.append(f"- the library itself, because Yosys cannot map with the cells that hold "
                     f"({record['unmapped'][0]}; signoff/pending {record['library_row'].split()[0]})")
    if not items:
        return "Every cell holds at the smallest pair and passes the gate, so the `_k` library holds all of them."
    kept = len(record["cells"]) - len(items)
    if record["library_row"] is not None:
        first = "No `_k` library is written:"
    elif kept:
        first = f"These cells are left out, so the `_k` library keeps {kept} of the {len(record['cells'])} cells:"
    else:
        first = "Every cell is left out:"
    return "\n".join([first, "", *items])


def factors_part(record):
    if not record["factors"]:
        return ""
    rows = [[cell] + [f"{record['factors'][cell][key]:.4g}" for key in FACTOR_KEYS]
            for cell in record["cells"] if cell in record["factors"]]
    header = ["cell"] + [f"{key} ({'1/V' if key.startswith('k_volt') else '1/C'})" for key in FACTOR_KEYS]
    missed = record["gate"]["missed"]
    note = (f" The factors of {listed(sorted(missed))} are given although the gate left "
            f"{'it' if len(missed) == 1 else 'them'} out." if missed else "")
    return "\n".join([
        "### Factors",
        "",
        f"The k factors at the chosen rungs, k_volt per V and k_temp per C.{note}",
        "",
        table(header, rows),
    ])


def errors_part(record):
    chosen = record["range"]
    header = ["cell"]
    for axis in AXES:
        for rung in record[f"{axis}_rungs"]:
            mark = " (range)" if rung_key(rung) == chosen_key(record, axis) else ""
            header.append(rung_text(axis, rung) + mark)
    ranged = chosen["temp_rung"] is not None
    header.append("between grid points")
    if ranged:
        header.append("sum at range")
    rows = []
    for cell in record["cells"]:
        row = [cell] + [f"{worst_error(record, axis, rung_key(rung), cell):.2f}"
                        for axis in AXES for rung in record[f"{axis}_rungs"]]
        row.append(f"{max(chosen['between'][cell].values()):.2f}")
        if ranged:
            row.append(f"{chosen['sums'][cell]:.2f}")
        rows.append(row)
    corner = record["corner"]
    return "\n".join([
        "### Error at every rung",
        "",
        "Each entry is a cell's worst error at the even index points over its four tables, as a share of the "
        "bound, with the temperature rungs first and then the supply rungs. The column after them is the worst "
        "error of the nominal tables at the gate's points, against the runs at nominal."
        + (" The rungs of the range are marked, and the last column is the cell's sum there." if ranged else ""),
        "",
        table(header, rows),
        "",
        f"![Worst error against rung, {corner}](kfactors/{corner}.png)",
    ])


def gate_part(record):
    gate = record["gate"]
    if gate is None:
        return ""
    item = max(gate["worst"].values(), key=lambda entry: entry["error"])
    when = f"when {item['when']}" if item["when"] else "the group without a when"
    return "\n".join([
        "### Gate",
        "",
        f"The gate compared {gate['items']} derated values of {gate['library']} with direct runs at the "
        f"{len(record['conditions'])} corners of the range. Its worst item is {item['cell']} {item['pin']} "
        f"({when}) {item['table']} at {item['vdd']:.10g} V, {item['temp']:g} C, {item['transition_ns']:g} ns and "
        f"{item['load_pf']:g} pF. There the derated value is {ps(item['derated_ns'])} ps against "
        f"{ps(item['direct_ns'])} ps direct, {item['error']:.2f} of the bound.",
    ])


def nominal_section(record):
    parts = [f"## {record['corner']}", range_paragraph(record), left_out_part(record), factors_part(record),
             errors_part(record), gate_part(record)]
    return "\n\n".join(part for part in parts if part)


def run_section(records, run):
    return "\n".join([
        "## Run",
        "",
        f"This note and its plots were generated by iptherm.kreport from the run {run}. The records were made by "
        "these runs:",
        "",
        *[f"- {corner}: {records[corner]['run']}" for corner in NOMINALS],
    ])


def report(records, run):
    sections = ["# k factors of the SG13G2 cells", opening()]
    sections += [nominal_section(records[corner]) for corner in NOMINALS]
    sections.append(run_section(records, run))
    return "\n\n".join(sections) + "\n"


# OUTPUT
def read_records(build):
    return {corner: read_record(build, corner) for corner in NOMINALS}


def write_report(records, out, run):
    plots = {f"{corner}.png": plot_errors(records[corner]) for corner in NOMINALS}
    text = report(records, run)
    return write_files(out, "kfactors", plots, text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m iptherm.kreport",
                                     description="report of the k factors from BUILD/kfactor")
    parser.add_argument("--build", default=str(PROJECT / "build" / "release"),
                        help="folder that holds kfactor/CORNER.json of the release run")
    parser.add_argument("--out", default=str(PROJECT / "reports"))
    parser.add_argument("--run", help="command, commit and date of the run, for the last section")
    args = parser.parse_args(argv)

    def write():
        records = read_records(args.build)
        return write_report(records, Path(args.out), args.run or default_run(parser.prog, argv))

    return EXIT_ERROR if publish(write, args.out) is None else 0


if __name__ == "__main__":
    sys.exit(main())
