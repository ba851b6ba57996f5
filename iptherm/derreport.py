import argparse
import hashlib
import json
import math
import re
import sys
from pathlib import Path, PurePosixPath

import matplotlib
import numpy as np
from matplotlib.colors import ListedColormap
from matplotlib.figure import Figure
from matplotlib.patches import Patch
from matplotlib.ticker import FuncFormatter

from . import derating, derpaths
from .characterize import BOUND_PCT, BOUND_PS
from .crossover import COLD, HOT, SLOPES
from .kfactor import NOMINALS
from .kit import PROJECT, KitError, find_corner
from .reporting import (DPI, ReportError, default_run, describe, mapping, number, optional, png, publish, read_json,
                        table, text, write_files)

matplotlib.use("Agg")

# REPORT
NAME = "derating"
PREFIX = "iptherm_sg13g2_"
TABLES = derating.TABLES
DIGEST = re.compile(r"^[0-9a-f]{64}$")
SAME = 1e-9             # relative, a figure recomputed from the pairs
SYMLOG_PCT = 1.0        # error axis is linear within this of zero
EXIT_ERROR = 1


# READING THE STUDY
def entries(value, where):
    return mapping(value, where, least=1)


def items(value, where):
    if not isinstance(value, list) or not value:
        raise ValueError(f"{where} is not a list of one or more entries")
    return value


def count(value, where):
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ValueError(f"{where} is {value!r}, not a count")
    return value


def share(value, where):
    value = number(value, where)
    if not 0 <= value <= 1:
        raise ValueError(f"{where} is {value!r}, not a share from 0 to 1")
    return value


def same(first, second):
    return math.isclose(first, second, rel_tol=SAME, abs_tol=SAME)


def parse_point(entry, where, named=False):
    point = {"pin": text(entry["pin"], f"{where} pin"),
             "when": None if entry["when"] is None else text(entry["when"], f"{where} when"),
             "transition_ns": number(entry["transition_ns"], f"{where} transition_ns"),
             "load_pf": number(entry["load_pf"], f"{where} load_pf"),
             "error_pct": number(entry["error_pct"], f"{where} error_pct")}
    if named:
        point.update(cell=text(entry["cell"], f"{where} cell"), table=text(entry["table"], f"{where} table"))
    return point


def parse_table(entry, where):
    figures = {"worst_pct": number(entry["worst_pct"], f"{where} worst_pct"),
               "median_pct": number(entry["median_pct"], f"{where} median_pct"),
               "within_share": share(entry["within_share"], f"{where} within_share"),
               "points": count(entry["points"], f"{where} points"),
               "off_grid": count(entry["off_grid"], f"{where} off_grid")}
    figures["worst_point"] = parse_point(entry["worst_point"], f"{where} worst_point")
    if figures["points"] == 0 or figures["off_grid"] > figures["points"]:
        raise ValueError(f"{where} counts {figures['points']} points, {figures['off_grid']} of them off the grid")
    if not 0 <= figures["median_pct"] <= figures["worst_pct"] \
            or not same(figures["worst_point"]["error_pct"], figures["worst_pct"]):
        raise ValueError(f"{where} has a median or worst point that does not fit its worst error")
    return figures


def parse_pair(entry, kind):
    where = f"{kind} pair to {entry.get('target')}"
    if entry["kind"] != kind:
        raise ValueError(f"{where} is of kind {entry['kind']!r}")
    pair = {"kind": kind, "sources": [text(name, f"{where} sources") for name in items(entry["sources"], where)],
            "target": text(entry["target"], f"{where} target"),
            "target_vdd": number(entry["target_vdd"], f"{where} target_vdd"),
            "target_temp": number(entry["target_temp"], f"{where} target_temp"),
            "compared": count(entry["compared"], f"{where} compared"),
            "off_grid": count(entry["off_grid"], f"{where} off_grid"),
            "worst_pct": number(entry["worst_pct"], f"{where} worst_pct"),
            "worst": parse_point(entry["worst"], f"{where} worst", named=True),
            "least_within_share": share(entry["least_within_share"], f"{where} least_within_share"),
            "least_within": {name: text(entry["least_within"][name], f"{where} least_within {name}")
                             for name in ("cell", "table")},
            "cells": {}}
    if len(pair["sources"]) != (1 if kind == "k" else 2):
        raise ValueError(f"{where} has {len(pair['sources'])} sources")
    if kind == "k":
        pair.update(d_volt=number(entry["d_volt"], f"{where} d_volt"),
                    d_temp=number(entry["d_temp"], f"{where} d_temp"),
                    process=find_corner(nominal(pair["sources"][0])).process)
    else:
        pair.update(vdd=number(entry["vdd"], f"{where} vdd"), weight=number(entry["weight"], f"{where} weight"))
    for cell, tables in entries(entry["cells"], f"{where} cells").items():
        pair["cells"][cell] = {name: parse_table(tables[name], f"{where} {cell} {name}") for name in TABLES}

    # the pair's own figures must be those of its cells
    figures = [value for tables in pair["cells"].values() for value in tables.values()]
    if pair["compared"] != sum(value["points"] for value in figures) \
            or pair["off_grid"] != sum(value["off_grid"] for value in figures):
        raise ValueError(f"{where} counts other points than its cells")
    if not same(pair["worst_pct"], max(value["worst_pct"] for value in figures)) \
            or not same(pair["worst"]["error_pct"], pair["worst_pct"]):
        raise ValueError(f"{where} worst_pct is not the worst of its cells")
    least = pair["least_within"]
    if not same(pair["least_within_share"], min(value["within_share"] for value in figures)) \
            or not same(pair["cells"][least["cell"]][least["table"]]["within_share"], pair["least_within_share"]):
        raise ValueError(f"{where} least_within_share is not the least of its cells")
    return pair


def parse_direction(entry, place):
    where = f"direction entry {place}"
    direction = {"cell": text(entry["cell"], f"{where} cell"), "pin": text(entry["pin"], f"{where} pin"),
                 "state": text(entry["state"], f"{where} state"),
                 "when": None if entry["when"] is None else text(entry["when"], f"{where} when"),
                 "supply_v": number(entry["supply_v"], f"{where} supply_v"),
                 "slope": text(entry["slope"], f"{where} slope"),
                 "recharacterised_ps": number(entry["recharacterised_ps"], f"{where} recharacterised_ps"),
                 "derated_ps": number(entry["derated_ps"], f"{where} derated_ps"),
                 "recharacterised_sign": entry["recharacterised_sign"], "derated_sign": entry["derated_sign"],
                 "agree": entry["agree"], "crossover_v": optional(entry["crossover_v"], f"{where} crossover_v")}
    if direction["slope"] not in SLOPES:
        raise ValueError(f"{where} slope {direction['slope']!r} is not one of {', '.join(SLOPES)}")
    for side in ("recharacterised", "derated"):
        if direction[f"{side}_sign"] != derating.sign(direction[f"{side}_ps"]):
            raise ValueError(f"{where} {side}_sign is not the sign of {side}_ps")
    if direction["agree"] is not (direction["recharacterised_sign"] == direction["derated_sign"]):
        raise ValueError(f"{where} agree is not whether its signs are equal")
    return direction


def parse_run(entry, where):
    run = {"delay_ns": number(entry["delay_ns"], f"{where} delay_ns"),
           "start": text(entry["start"], f"{where} start"), "end": text(entry["end"], f"{where} end")}
    if run["delay_ns"] <= 0:
        raise ValueError(f"{where} takes {run['delay_ns']!r} ns")
    return run


def parse_paths(entry):
    designs = [text(design, "paths designs") for design in items(entry["designs"], "paths designs")]
    targets = {}
    for target, found in entries(entry["targets"], "paths targets").items():
        record = {"process": text(found["process"], f"paths {target} process"),
                  "vdd": number(found["vdd"], f"paths {target} vdd"),
                  "temp": number(found["temp"], f"paths {target} temp"),
                  "nominal": text(found["nominal"], f"paths {target} nominal"), "designs": {},
                  "not_compared": {design: text(reason, f"paths {target} {design} not compared")
                                   for design, reason in mapping(found["not_compared"],
                                                                 f"paths {target} not_compared").items()}}
        held = sorted(list(found["designs"]) + list(record["not_compared"]))
        if held != sorted(designs):
            raise ValueError(f"paths {target} holds the designs {held}, not {sorted(designs)}")
        for design in found["designs"]:
            where = f"paths {target} {design}"
            result = found["designs"][design]
            pair = derpaths.compare(parse_run(result["derated"], f"{where} derated"),
                                    parse_run(result["committed"], f"{where} committed"))
            if not same(pair["error_pct"], number(result["error_pct"], f"{where} error_pct")) \
                    or pair["same_ends"] is not result["same_ends"]:
                raise ValueError(f"{where} error_pct or same_ends is not that of its delays and ends")
            record["designs"][design] = pair
        targets[target] = record

    summary = derpaths.summary(targets)
    found = entry["summary"]
    if "worst_error_pct" not in summary:
        raise ValueError("paths compared no path")
    for name, value in summary.items():
        if name.endswith("_pct"):
            agree = same(value, number(found[name], f"paths summary {name}"))
        else:
            agree = value == found[name]
        if not agree:
            raise ValueError(f"paths summary {name} is {found[name]!r}, where its targets give {value!r}")
    return {"designs": designs, "targets": targets, "summary": summary}


def parse_digests(entry, where="digests"):
    digests = {}
    for path, digest in entries(entry, where).items():
        if PurePosixPath(path).is_absolute() or ".." in PurePosixPath(path).parts:
            raise ValueError(f"{where} name {path}, which is not a path inside the project")
        if not isinstance(digest, str) or not DIGEST.match(digest):
            raise ValueError(f"{where} give {path} the digest {digest!r}, not sha256 hex")
        digests[path] = digest
    return digests


def parse(data):
    """Every part of the study that the report uses, checked against the figures the study gives of itself."""
    study = {"k_pairs": [parse_pair(entry, "k") for entry in items(data["k_pairs"], "k_pairs")],
             "interpolation": [parse_pair(entry, "interpolation")
                               for entry in items(data["interpolation"], "interpolation")],
             "directions": [parse_direction(entry, place)
                            for place, entry in enumerate(items(data["directions"], "directions"), start=1)],
             "paths": parse_paths(data["paths"]), "digests": parse_digests(data["digests"]),
             "run": text(data["run"], "run")}
    expected = derating.summary(study["k_pairs"], study["interpolation"], study["directions"])
    found = data["figures"]
    for name, value in expected.items():
        agree = value == found[name] if isinstance(value, (int, str)) else same(value, number(found[name], name))
        if not agree:
            raise ValueError(f"figures {name} is {found[name]!r}, where the pairs give {value!r}")
    study["figures"] = expected
    return study


def command(build):
    return f"python -m iptherm.cli derating --build {build}"


def read_study(build):
    path = Path(build) / NAME / "study.json"
    run = command(build)
    try:
        return read_json(path, parse, "derating", run, f"run {run} again")
    except KitError as error:
        raise ReportError(f"{path}: {describe(error)}") from None


# FORMATTING
def short(name):
    return name.removeprefix(PREFIX)


def nominal(k_library):
    return short(k_library).removesuffix("_k")


def pair_name(pair):
    return " and ".join(short(source) for source in pair["sources"]) + " to " + short(pair["target"])


def pct(value):
    return f"{value:.3g}" if abs(value) < 1000 else f"{value:.0f}"


def signed(value):
    return f"{value:+.4g}" if value else "0"


def within(value):
    # one point outside the bound must never print as 100
    return "100" if value == 1 else f"{min(100 * value, 99.9):.1f}"


def listed(words):
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def point_text(point):
    when = f" when {point['when']}" if point["when"] else ""
    return (f"{point['cell']} {point['pin']}{when} {point['table']} at {point['transition_ns']:g} ns, "
            f"{point['load_pf']:g} pF")


def cell_share(tables):
    """Share of a cell's points within the bound, over its four tables."""
    points = sum(entry["points"] for entry in tables.values())
    return sum(entry["within_share"] * entry["points"] for entry in tables.values()) / points


def arc_name(entry):
    return f"{short_cell(entry['cell'])} {entry['pin']}"


def short_cell(cell):
    return cell.removeprefix("sg13g2_")


def volts(value):
    return "none" if value is None else f"{value:.4f}"


# PLOTS
def plot_errors(pairs):
    by_source = {}
    for pair in pairs:
        by_source.setdefault(pair["sources"][0], []).append(pair)
    figure = Figure(figsize=(3.4 * len(by_source) + 0.6, 3.8), dpi=DPI)
    first = None
    for place, (source, group) in enumerate(by_source.items(), start=1):
        axes = figure.add_subplot(1, len(by_source), place, sharey=first)
        first = first or axes
        axes.grid(True, alpha=0.3)
        positions = list(range(len(group)))
        cells = list(dict.fromkeys(cell for pair in group for cell in pair["cells"]))
        for cell in cells:
            errors = [max(entry["worst_pct"] for entry in pair["cells"][cell].values()) if cell in pair["cells"]
                      else math.nan for pair in group]
            axes.plot(positions, errors, "o-", markersize=4, label=short_cell(cell))
        axes.axhline(BOUND_PCT, color="black", linestyle="--", linewidth=1, label=f"{BOUND_PCT:g}%")
        axes.set_yscale("symlog", linthresh=SYMLOG_PCT)
        axes.yaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
        axes.set_xticks(positions)
        axes.set_xticklabels([short(pair["target"]) for pair in group], rotation=30, ha="right", fontsize=7)
        axes.set_xlim(-0.5, len(group) - 0.5)
        axes.tick_params(axis="y", labelsize=7)
        axes.set_title(f"{short(source)} ({group[0]['process']})", fontsize=8)
        if place == 1:
            axes.set_ylabel("worst error over the four tables (%)", fontsize=8)
        axes.legend(fontsize=6)
    highest = max(entry["worst_pct"] for pair in pairs for tables in pair["cells"].values()
                  for entry in tables.values())
    first.set_ylim(0, 1.5 * max(highest, BOUND_PCT))
    figure.suptitle(f"k derating against the committed library, linear within {SYMLOG_PCT:g}% of zero",
                    fontsize=9)
    return png(figure)


def plot_directions(entries):
    arcs = list(dict.fromkeys((entry["cell"], entry["pin"]) for entry in entries))
    supplies = sorted({entry["supply_v"] for entry in entries})
    columns = [(vdd, slope) for vdd in supplies for slope in SLOPES]
    grid = np.full((len(arcs), len(columns)), np.nan)
    for entry in entries:
        grid[arcs.index((entry["cell"], entry["pin"])), columns.index((entry["supply_v"], entry["slope"]))] = \
            1.0 if entry["agree"] else 0.0

    colours = ListedColormap(["tab:red", "tab:green"]).with_extremes(bad="lightgrey")
    figure = Figure(figsize=(1.2 + 0.45 * len(columns), 1.4 + 0.24 * len(arcs)), dpi=DPI)
    axes = figure.add_subplot()
    axes.imshow(np.ma.masked_invalid(grid), cmap=colours, vmin=0, vmax=1, aspect="auto")
    axes.set_xticks(range(len(columns)))
    axes.set_xticklabels([f"{vdd:g} V {slope}" for vdd, slope in columns], rotation=90, fontsize=7)
    axes.set_yticks(range(len(arcs)))
    axes.set_yticklabels([f"{short_cell(cell)} {pin}" for cell, pin in arcs], fontsize=7)
    for edge in range(1, len(supplies)):
        axes.axvline(edge * len(SLOPES) - 0.5, color="white", linewidth=2)
    axes.legend(handles=[Patch(color="tab:green", label="same direction"), Patch(color="tab:red", label="wrong")],
                fontsize=7, loc="upper left", bbox_to_anchor=(1.0, 1.0))
    axes.set_title(f"sign of d({HOT:g} C) - d({COLD:g} C), derated against re-characterised", fontsize=8)
    return png(figure)


# SECTIONS
def opening(study):
    figures = study["figures"]
    k_sources = listed(dict.fromkeys(short(pair["sources"][0]) for pair in study["k_pairs"]))
    interpolation = study["interpolation"][0]
    compared = sum(pair["compared"] for pair in study["k_pairs"] + study["interpolation"])
    if figures["off_grid_points"] == 0:
        grid = (f"All {compared} points compared lie on the grid of every library involved, so no table was "
                "interpolated.")
    else:
        grid = (f"{figures['off_grid_points']} of the {compared} points compared lie off the grid of at least one "
                "library, and there the value is bilinear on that library's own grid.")
    return "\n\n".join([
        "We measure the two ways in which tools reach a corner that has no library of its own against our own "
        "full re-characterisation at that corner. Neither practice is bounded here, and the study gates nothing.",
        "\n".join([
            f"- k derating. Each `_k` library ({k_sources}) is derated by OpenSTA's rule, "
            "d0 (1 + k_volt dV)(1 + k_temp dT), with the k factors of its widest rung, to every other locked corner "
            "of its process. It is compared with the committed library of that corner.",
            f"- Interpolation in supply. The tables of {listed(short(name) for name in interpolation['sources'])} "
            f"are interpolated linearly in supply at {interpolation['vdd']:g} V (weight "
            f"{interpolation['weight']:.3g} on the upper supply) and compared with {short(interpolation['target'])}, "
            "which is characterised as a study corner and locked by no signoff row."]),
        "Each cell is compared at the kit's 7 by 7 index points of its own delay table (the kit's transitions and "
        "the cell's own loads), for every timing group and for cell_rise, cell_fall, rise_transition and "
        f"fall_transition. These points are grid points of every library of ours. {grid} The error of a point is "
        f"|p - t| / |t| in %, with p the derated or interpolated value and t the re-characterised one. A point is "
        f"within when |p - t| is at most {BOUND_PCT:g}% of t or {BOUND_PS:g} ps, whichever is larger.",
        "Beside the tables, the direction of temperature is judged per arc of the crossover study, and the worst "
        "path of every design is timed by OpenSTA on the `_k` library under `set_pvt` and on the committed "
        "library.",
    ])


def pair_rows(pairs):
    return [[pair_name(pair), f"{pair['compared']}", pct(pair["worst_pct"]), point_text(pair["worst"]),
             f"{within(pair['least_within_share'])} ({short_cell(pair['least_within']['cell'])} "
             f"{pair['least_within']['table']})"] for pair in pairs]


def cell_rows(pairs):
    rows = []
    for pair in pairs:
        for cell, tables in pair["cells"].items():
            rows.append([pair_name(pair), cell] + [pct(tables[name]["worst_pct"]) for name in TABLES]
                        + [pct(max(entry["median_pct"] for entry in tables.values())), within(cell_share(tables))])
    return rows


CELL_HEADER = ["pair", "cell"] + [f"{name} worst (%)" for name in TABLES] + ["median (%)", "within (%)"]
PAIR_HEADER = ["pair", "points", "worst (%)", "worst at", "least within (%)"]
CELL_NOTE = ("The median column is the largest of the cell's four table medians. The within column is the share "
             "of all the cell's points, over its four tables, that lie within the bound.")


def k_section(study):
    figures = study["figures"]
    pairs = study["k_pairs"]
    shifts = [[pair_name(pair), signed(pair["d_volt"]), signed(pair["d_temp"])] for pair in pairs]
    return "\n".join([
        "## k derating",
        "",
        f"{len(pairs)} pairs were compared. The worst error is {pct(figures['worst_k_pct'])}% "
        f"({figures['worst_k_pair'].replace(PREFIX, '')}), "
        f"and the least share within the bound of any cell and table is {within(figures['least_within_k'])}%.",
        "",
        table(["pair", "dV (V)", "dT (C)"], shifts),
        "",
        table(PAIR_HEADER, pair_rows(pairs)),
        "",
        CELL_NOTE,
        "",
        table(CELL_HEADER, cell_rows(pairs)),
        "",
        "The plot gives each cell's worst error over its four tables against the target corner, one panel per "
        "process.",
        "",
        f"![k derating error against target corner]({NAME}/errors.png)",
    ])


def interpolation_section(study):
    figures = study["figures"]
    pairs = study["interpolation"]
    return "\n".join([
        "## Interpolation in supply",
        "",
        f"The worst error is {pct(figures['worst_interpolation_pct'])}%, and the least share within the bound of "
        f"any cell and table is {within(figures['least_within_interpolation'])}%.",
        "",
        table(PAIR_HEADER, pair_rows(pairs)),
        "",
        table(CELL_HEADER, cell_rows(pairs)),
    ])


def direction_section(study):
    entries = study["directions"]
    wrong = [entry for entry in entries if not entry["agree"]]
    supplies = sorted({entry["supply_v"] for entry in entries})
    counts = [[f"{vdd:g}", str(sum(entry["supply_v"] == vdd for entry in entries)),
               str(sum(entry["supply_v"] == vdd for entry in wrong))] for vdd in supplies]
    parts = [
        "## Direction of temperature",
        "",
        f"Each arc of the crossover study is taken at its reference point at {listed(f'{vdd:g}' for vdd in supplies)} "
        f"V. The re-characterised slope f = d({HOT:g} C) - d({COLD:g} C) comes from the crossover sweep at tt, and "
        f"the derated one from the `_k` library of {NOMINALS[0]} derated to the same supply at "
        f"{COLD:g} and {HOT:g} C. Both are taken for the rise delay, the fall delay and their mean. Derating gets "
        "the direction right where the two signs are equal. Note that the rule moves a delay with temperature in "
        "the sign of k_temp at every supply where 1 + k_volt dV is positive, so one k_temp cannot follow an arc "
        "through its crossover.",
        "",
        "The grid below shows every arc, supply and slope, and the table lists the wrong ones beside the arc's "
        "crossover supply from the crossover study.",
        "",
        table(["supply (V)", "entries", "wrong"], counts + [["all", str(len(entries)), str(len(wrong))]]),
        "",
    ]
    if wrong:
        rows = [[entry["cell"], entry["pin"], entry["state"], f"{entry['supply_v']:g}", entry["slope"],
                 pct(entry["recharacterised_ps"]), pct(entry["derated_ps"]), volts(entry["crossover_v"])]
                for entry in wrong]
        parts += [table(["cell", "pin", "reference state", "supply (V)", "slope", "re-characterised f (ps)",
                         "derated f (ps)", "crossover (V)"], rows), ""]
    else:
        parts += ["Derating gets the direction right for every arc, supply and slope.", ""]
    parts.append(f"![Direction of temperature, derated against re-characterised]({NAME}/directions.png)")
    return "\n".join(parts)


def paths_section(study):
    paths = study["paths"]
    summary = paths["summary"]
    rows = []
    for target, record in paths["targets"].items():
        for design, pair in record["designs"].items():
            derated, committed = pair["derated"], pair["committed"]
            note = "" if pair["same_ends"] else (f"ends differ: derated {derated['start']} to {derated['end']}, "
                                                 f"committed {committed['start']} to {committed['end']}")
            rows.append([target, design, f"{1e3 * derated['delay_ns']:.1f}", f"{1e3 * committed['delay_ns']:.1f}",
                         f"{pair['error_pct']:+.2f}", note])
    skipped = [f"{design} at {target} ({reason})" for target, record in paths["targets"].items()
               for design, reason in record["not_compared"].items()]
    unmapped = (" These pairs are not compared, because the k library of their process left out cells and Yosys "
                f"cannot map the design onto the rest: {'; '.join(skipped)}." if skipped else "")
    ends = (f"The two sessions end the worst path at different pins in {summary['ends_differ']} of "
            f"{summary['pairs']} pairs." if summary["ends_differ"] else "Both sessions report the same start and "
            "end pins in every pair.")
    return "\n".join([
        "## Paths",
        "",
        f"Each design of designs/ ({listed(paths['designs'])}) is mapped by Yosys on the `_k` library of the "
        "target's process, and OpenSTA reports its worst max path twice: on the `_k` library under `set_pvt` at "
        "the target's supply and temperature, and on the committed library of the target. The error is "
        "(derated - committed) / committed.",
        "",
        f"The worst error is {summary['worst_error_pct']:+.2f}% ({summary['worst_design']} at "
        f"{summary['worst_target']}). {ends}{unmapped}",
        "",
        table(["target", "design", "derated (ps)", "committed (ps)", "error (%)", "note"], rows),
    ])


def run_section(study, run):
    return "\n".join([
        "## Run",
        "",
        f"This note and its plots were generated by iptherm.derreport from the run {run}. The study was made by "
        f"the run {study['run']}. It read {len(study['digests'])} libraries, whose sha256 digests stand in "
        f"{NAME}/figures.json beside the figures. The study runs in the release run and not in CI.",
        "",
        "`python -m iptherm.derreport --bench` prints the figures of that file as name = value for `signoff run`. "
        "It first recomputes the digest of every library listed there, and fails when one is missing or differs, "
        "because the figures would then belong to other libraries.",
    ])


def report(study, run):
    sections = ["# Derating against re-characterisation", opening(study), k_section(study),
                interpolation_section(study), direction_section(study), paths_section(study), run_section(study, run)]
    return "\n\n".join(sections) + "\n"


def figures_file(study, run):
    return {"figures": study["figures"], "paths": study["paths"]["summary"], "digests": study["digests"],
            "run": study["run"], "report_run": run}


# OUTPUT
def write_report(study, out, run):
    files = {"errors.png": plot_errors(study["k_pairs"]), "directions.png": plot_directions(study["directions"]),
             "figures.json": (json.dumps(figures_file(study, run), indent=1) + "\n").encode()}
    return write_files(Path(out), NAME, files, report(study, run))


# BENCH
BENCH_FIGURES = ("pairs_k", "pairs_interpolation", "worst_k_pct", "worst_interpolation_pct", "least_within_k",
                 "least_within_interpolation", "direction_entries", "direction_wrong")


def parse_figures(data):
    figures = {name: (count if name.startswith(("pairs_", "direction_")) else number)(data["figures"][name],
                                                                                      f"figures {name}")
               for name in BENCH_FIGURES}
    paths = {"pairs": count(data["paths"]["pairs"], "paths pairs"),
             "worst_error_pct": number(data["paths"]["worst_error_pct"], "paths worst_error_pct")}
    return {"figures": figures, "paths": paths, "digests": parse_digests(data["digests"])}


def digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


def bench_lines(path, root):
    """The figures as name = value, once every library they were measured on is found unchanged."""
    again = "write the derating report again"
    found = read_json(path, parse_figures, "derating", "make derating-report", again)
    moved = []
    for name, expected in found["digests"].items():
        library = Path(root) / name
        if not library.is_file():
            moved.append(f"{name} is missing")
        elif digest(library) != expected:
            moved.append(f"{name} differs")
    if moved:
        raise ReportError(f"{path}: {'; '.join(moved)} since the study, so the figures belong to other libraries; "
                          "run make derating-report again")
    figures, paths = found["figures"], found["paths"]
    values = [("k_pairs", figures["pairs_k"]), ("interpolation_pairs", figures["pairs_interpolation"]),
              ("path_pairs", paths["pairs"]), ("worst_k_pct", figures["worst_k_pct"]),
              ("worst_interpolation_pct", figures["worst_interpolation_pct"]),
              ("least_within_k_pct", 100 * figures["least_within_k"]),
              ("least_within_interpolation_pct", 100 * figures["least_within_interpolation"]),
              ("direction_entries", figures["direction_entries"]), ("direction_wrong", figures["direction_wrong"]),
              ("worst_path_pct", abs(paths["worst_error_pct"]))]
    return [f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}" for name, value in values]


def bench(path, root):
    try:
        lines = bench_lines(Path(path), root)
    except ReportError as error:
        print(f"iptherm: {error}", file=sys.stderr)
        return EXIT_ERROR
    except OSError as error:
        print(f"iptherm: cannot read a library of {path} ({describe(error)})", file=sys.stderr)
        return EXIT_ERROR
    print("\n".join(lines))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m iptherm.derreport",
                                     description="report of the derating study from BUILD/derating/study.json")
    parser.add_argument("--build", default=str(PROJECT / "build"), help="folder that holds derating/study.json")
    parser.add_argument("--out", default=str(PROJECT / "reports"))
    parser.add_argument("--run", help="command, commit and date of the run, for the last section")
    parser.add_argument("--bench", action="store_true",
                        help="print the figures of --figures as name = value, after checking the libraries' digests")
    parser.add_argument("--figures", default=str(PROJECT / "reports" / NAME / "figures.json"))
    parser.add_argument("--root", default=str(PROJECT), help="folder that the digests' paths are relative to")
    args = parser.parse_args(argv)

    if args.bench:
        return bench(args.figures, args.root)

    def write():
        study = read_study(args.build)
        return write_report(study, Path(args.out), args.run or default_run(parser.prog, argv))

    return EXIT_ERROR if publish(write, args.out) is None else 0


if __name__ == "__main__":
    sys.exit(main())
