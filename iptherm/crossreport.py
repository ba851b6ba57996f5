import argparse
import math
import sys
from pathlib import Path

import matplotlib
import numpy as np
from matplotlib.figure import Figure

from . import crossover as crossmod
from .cells import CellError
from .characterize import CornerRun
from .engine import Engine, EngineError
from .kit import PROJECT, REFERENCE_CORNER, Kit, KitError, find_corner, release_corners
from .reporting import (DPI, ReportError, default_run, describe, number, numbers, optional, png, publish, read_json,
                        table, write_files)

matplotlib.use("Agg")

# REPORT
PROCESSES = ("tt", "ss", "ff")
EDGES = ("rise", "fall")
F_SUPPLIES = (0.9, 1.2, 1.5)                                   # V, columns of f in the arc tables
PLOT_PROCESS = "tt"
PLOT_CELLS = ("sg13g2_inv_1", "sg13g2_o21ai_1")
PLOT_TEMPS = (-40.0, -20.0, 0.0, 25.0, 50.0, 75.0, 100.0, 125.0)
PLOT_SUPPLIES = (0.7, 0.9, 1.2, 1.5)
MAP_PROCESS = "tt"
RING_CELL = "sg13g2_inv_1"
PAPER = "Performance variations in digital CMOS circuit technologies due to temperature"
SAME_SUPPLY = 1e-6                                             # V, a supply of the sweep matches within this
SAME_VALUE_PS = 1e-6
SYMLOG_PS = 10.0                                               # f axis is linear within this of zero
EXIT_ERROR = 1


# READING THE RESULTS
def array(values, where, size=None):
    return np.array(numbers(values, where, size))


def rising(values, where):
    found = array(values, where)
    if found.size < 2 or np.any(np.diff(found) <= 0):
        raise ValueError(f"{where} is not a rising list of two or more supplies")
    return found


def parse_slope(entry, where, size):
    slope = {"roots": list(array(entry["sweep_roots_v"], f"{where} sweep_roots_v")),
             "sweep": str(entry["sweep"]), "bisection": str(entry["bisection"]),
             "bisection_v": optional(entry["bisection_v"], f"{where} bisection_v"),
             "steps": int(entry["bisection_steps"]),
             "f_ps": array(entry["f_ps"], f"{where} f_ps", size),
             "crossover": optional(entry.get("crossover_v"), f"{where} crossover_v"),
             "difference": optional(entry.get("difference_mv"), f"{where} difference_mv")}
    if slope["crossover"] is not None:
        if len(slope["roots"]) != 1:
            raise ValueError(f"{where} claims a crossover where the sweep finds {len(slope['roots'])} sign changes")
        if slope["difference"] is None:
            raise ValueError(f"{where} has a crossover without the difference of the two methods")
    return slope


def parse_arc(entry, size):
    where = f"{entry['cell']} {entry['pin']}"
    arc = {"cell": str(entry["cell"]), "pin": str(entry["pin"]), "output": str(entry["output"]),
           "state": str(entry["state"]), "when": str(entry["when"]),
           "transition": number(entry["transition_ns"], f"{where} transition_ns"),
           "load": number(entry["load_pf"], f"{where} load_pf"),
           "reference": tuple(array(entry["reference_delay_ns"], f"{where} reference_delay_ns", 2)),
           "states": {str(label): tuple(array(pair, f"{where} state {label}", 2))
                      for label, pair in entry["states_at_reference_ns"].items()},
           "delay": {side: {edge: array(entry["delay_ns"][side][edge], f"{where} {side} {edge} delay", size)
                            for edge in EDGES} for side in ("cold", "hot")},
           "slopes": {slope: parse_slope(entry["slopes"][slope], f"{where} {slope}", size)
                      for slope in crossmod.SLOPES}}
    if arc["state"] not in arc["states"]:
        raise ValueError(f"{where}: reference state {arc['state']} is not among its states")

    # f must be the difference of the delays that stand beside it
    cold, hot = arc["delay"]["cold"], arc["delay"]["hot"]
    expected = {edge: 1e3 * (hot[edge] - cold[edge]) for edge in EDGES}
    expected["mean"] = 0.5 * (expected["rise"] + expected["fall"])
    for slope, values in expected.items():
        if not np.allclose(arc["slopes"][slope]["f_ps"], values, rtol=1e-9, atol=SAME_VALUE_PS):
            raise ValueError(f"{where}: f of {slope} is not the difference of its hot and cold delays")
    return arc


def parse_map(entry):
    grid = {"cell": str(entry["cell"]), "pin": str(entry["pin"]), "state": str(entry["state"]),
            "index_1": list(rising(entry["index_1"], "map index_1")),
            "index_2": list(rising(entry["index_2"], "map index_2")),
            "notes": [str(note) for note in entry["notes"]], "crossover": {}}
    for slope in crossmod.SLOPES:
        rows = entry["crossover_v"][slope]
        if len(rows) != len(grid["index_1"]) or any(len(row) != len(grid["index_2"]) for row in rows):
            raise ValueError(f"map {slope} is not {len(grid['index_1'])} by {len(grid['index_2'])}")
        grid["crossover"][slope] = [[optional(value, f"map {slope}") for value in row] for row in rows]
    empty = sum(1 for rows in grid["crossover"].values() for row in rows for value in row if value is None)
    if empty != len(grid["notes"]):
        raise ValueError(f"map has {empty} points without a crossover and {len(grid['notes'])} notes")
    return grid


def parse_ring(entry):
    stages = entry["stages"]
    if isinstance(stages, bool) or not isinstance(stages, int) or stages < 3 or stages % 2 == 0:
        raise ValueError(f"ring stages {stages!r} is not an odd count of three or more")
    supplies = rising(entry["supplies_v"], "ring supplies_v")
    periods = {side: array(entry["period_ns"][side], f"ring {side} period", supplies.size)
               for side in ("cold", "hot")}
    if any(np.any(values <= 0) for values in periods.values()):
        raise ValueError("ring period holds a value that is not positive")
    ring = {"stages": stages, "supplies": supplies, "period": periods,
            "roots": list(array(entry["sweep_roots_v"], "ring sweep_roots_v")),
            "bisection_v": optional(entry["bisection_v"], "ring bisection_v"),
            "crossover": optional(entry["crossover_v"], "ring crossover_v"),
            "difference": optional(entry["difference_mv"], "ring difference_mv")}
    if ring["crossover"] is not None and len(ring["roots"]) != 1:
        raise ValueError(f"ring claims a crossover where the sweep finds {len(ring['roots'])} sign changes")
    return ring


def parse(data, process):
    """The parts of one process's study that the report uses, as floats and arrays."""
    if data["process"] != process:
        raise ValueError(f"process {data['process']!r} in the file of {process}")
    supplies = rising(data["supplies_v"], "supplies_v")
    temperatures = list(array(data["temperatures_c"], "temperatures_c", 2))
    if temperatures != [crossmod.COLD, crossmod.HOT]:
        raise ValueError(f"temperatures_c {temperatures} are not {crossmod.COLD:g} and {crossmod.HOT:g} C")
    study = {"process": process, "reference_corner": str(data["reference_corner"]), "supplies": supplies,
             "arcs": [parse_arc(entry, supplies.size) for entry in data["arcs"]], "cells": []}
    if not study["arcs"]:
        raise ValueError("no arcs")
    for entry in data["cells"]:
        cell = {"cell": str(entry["cell"]), "slowest_arc": str(entry["slowest_arc"]),
                "crossover": optional(entry["crossover_v"], f"{entry['cell']} crossover_v"),
                "found": bool(entry["found_by_both"]), "why": str(entry["why_none"])}
        slowest = [arc for arc in study["arcs"] if (arc["cell"], arc["pin"]) == (cell["cell"], cell["slowest_arc"])]
        if not slowest:
            raise ValueError(f"{cell['cell']}: slowest arc {cell['slowest_arc']} is not among its arcs")
        if cell["found"] != (cell["crossover"] is not None):
            raise ValueError(f"{cell['cell']}: found_by_both and crossover_v disagree")
        if cell["crossover"] != slowest[0]["slopes"]["mean"]["crossover"]:
            raise ValueError(f"{cell['cell']}: crossover_v is not the mean crossover of its slowest arc")
        study["cells"].append(cell)
    if not study["cells"]:
        raise ValueError("no cells")
    figures = data["figures"]
    study["figures"] = {"worst_difference_mv": number(figures["worst_difference_mv"], "worst_difference_mv"),
                        "cells_found": int(figures["cells_found"]), "cells": int(figures["cells"])}
    study["map"] = parse_map(data["map"]) if "map" in data else None
    study["ring"] = parse_ring(data["ring"]) if "ring" in data else None
    return study


def read_result(build, process):
    path = Path(build) / "crossover" / f"{process}.json"
    command = f"python -m iptherm.cli crossover --process {process} --build {build}"
    study = read_json(path, lambda data: parse(data, process), "crossover", command, f"run {command} again")
    if process == MAP_PROCESS and study["map"] is None:
        raise ReportError(f"{path} holds no crossover map; run python -m iptherm.cli crossover --process "
                          f"{process} --map --build {build}")
    return study


def supply_index(study, vdd):
    distances = np.abs(study["supplies"] - vdd)
    index = int(np.argmin(distances))
    if distances[index] > SAME_SUPPLY:
        raise ReportError(f"{vdd:g} V is not a supply of the {study['process']} sweep")
    return index


def check_supplies(studies, corners):
    """Every supply that a table or plot reads must be a point of its sweep, before any run starts."""
    for study in studies.values():
        for vdd in F_SUPPLIES:
            supply_index(study, vdd)
    for vdd in PLOT_SUPPLIES:
        supply_index(studies[PLOT_PROCESS], vdd)
    for _, process, vdd, _ in corners:
        supply_index(studies[process], vdd)


def shipped_corners(kit):
    """Shipped corners of the specification, as (name, process, supply, temperature)."""
    try:
        corners = release_corners()
    except (OSError, ValueError, KeyError) as error:
        raise ReportError(f"cannot read the corners of the specification ({describe(error)})") from None
    shipped = [(name, corner.process, corner.vdd, corner.temp) for name, corner in corners.items() if kit.ships(name)]
    for name, process, _, _ in shipped:
        if process not in PROCESSES:
            raise ReportError(f"the kit ships {name}, whose process {process} the report does not study")
    return shipped


# TEMPERATURE RUNS
def temperature_delays(engine, kit, study, cells=PLOT_CELLS, temps=PLOT_TEMPS, supplies=PLOT_SUPPLIES):
    """Rise and fall delays in ns of the arcs of cells at their reference points.

    Keyed by (cell, pin), then supply, then temperature.
    """
    arcs = [arc for arc in study["arcs"] if arc["cell"] in cells]
    missing = [cell for cell in cells if not any(arc["cell"] == cell for arc in arcs)]
    if missing:
        raise ReportError(f"the {study['process']} study holds no arc of {', '.join(missing)}")
    run = CornerRun(engine, kit, find_corner(REFERENCE_CORNER), list(cells), None)
    infos = run.analyse(list(cells))
    points = []
    for arc in arcs:
        info = infos[arc["cell"]]
        if "failed" in info:
            raise ReportError(f"{arc['cell']} at {REFERENCE_CORNER}: {info['failed']}")
        states = [state for state in info["arcs"].get(arc["pin"], []) if state.label == arc["state"]]
        if not states:
            raise ReportError(f"{arc['cell']} {arc['pin']} has no side state {arc['state']} in the kit's netlist")
        points.append(crossmod.Point(arc["cell"], arc["pin"], arc["output"], states[0], arc["transition"],
                                     arc["load"]))
    study_run = crossmod.Study(engine, kit, study["process"], cells)
    requests = [(number, point, vdd) for number, point in enumerate(points) for vdd in supplies]
    out = {}
    for temp in temps:
        measured = study_run.delays(temp, requests, supplies[0])
        for number, point in enumerate(points):
            for vdd in supplies:
                value = measured[(number, vdd)]
                out.setdefault((point.cell, point.pin), {}).setdefault(vdd, {})[temp] = (value["rise"],
                                                                                        value["fall"])
    return out


# FORMATTING
def volts(value):
    return "none" if value is None else f"{value:.4f}"


def ps(value):
    return f"{value:.3g}" if abs(value) < 1000 else f"{value:.0f}"


def short(cell):
    return cell.removeprefix("sg13g2_")


def listed(words):
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def crossover_cell(slope):
    if slope["crossover"] is not None:
        return f"{volts(slope['crossover'])} ({slope['difference']:.2g} mV)"
    return f"none ({slope_trouble(slope)})"


def slope_trouble(slope):
    count = len(slope["roots"])
    if count == 0:
        return "no sign change"
    if count > 1:
        return f"{count} sign changes"
    return f"one sign change, bisection {slope['bisection']}"


def troubles(arc):
    """The slopes of an arc without a crossover, as words; one item where all three fail alike."""
    words = {slope: slope_trouble(arc["slopes"][slope]) for slope in crossmod.SLOPES
             if arc["slopes"][slope]["crossover"] is None}
    name = f"{arc['cell']} {arc['pin']}"
    if len(words) == len(crossmod.SLOPES) and len(set(words.values())) == 1:
        return [f"{name} ({words['mean']})"]
    return [f"{name} {slope} ({word})" for slope, word in words.items()]


def mean_delay(arc, side, index):
    return 0.5 * (arc["delay"][side]["rise"][index] + arc["delay"][side]["fall"][index])


# PLOTS
def plot_slopes(study):
    cells = [cell["cell"] for cell in study["cells"]]
    columns = 4
    rows = -(-len(cells) // columns)
    figure = Figure(figsize=(9.0, 2.4 * rows), dpi=DPI)
    supplies = study["supplies"]
    for number, cell in enumerate(cells):
        axes = figure.add_subplot(rows, columns, number + 1)
        axes.grid(True, alpha=0.3)
        axes.axhline(0, color="0.4", linewidth=0.8)
        for arc in [arc for arc in study["arcs"] if arc["cell"] == cell]:
            line, = axes.plot(supplies, arc["slopes"]["mean"]["f_ps"], label=arc["pin"])
            for slope, style in (("rise", "--"), ("fall", ":")):
                axes.plot(supplies, arc["slopes"][slope]["f_ps"], style, color=line.get_color(), linewidth=0.8)
        axes.set_yscale("symlog", linthresh=SYMLOG_PS)
        axes.set_title(short(cell), fontsize=8)
        axes.tick_params(labelsize=7)
        axes.legend(fontsize=6)
        if number % columns == 0:
            axes.set_ylabel("f (ps)", fontsize=8)
        if number >= len(cells) - columns:
            axes.set_xlabel("supply (V)", fontsize=8)
    figure.suptitle(f"f(V) = d(125 C) - d(-40 C), {study['process']}, mean (solid), rise (dashed), fall (dotted), "
                    f"linear within {SYMLOG_PS:g} ps of zero", fontsize=9)
    return png(figure)


def plot_temperature(cell, delays):
    arcs = sorted(pin for name, pin in delays if name == cell)
    supplies = sorted(delays[(cell, arcs[0])])
    figure = Figure(figsize=(6.0, 4.4), dpi=DPI)
    for number, vdd in enumerate(supplies):
        axes = figure.add_subplot(2, 2, number + 1)
        axes.grid(True, alpha=0.3)
        for pin in arcs:
            by_temp = delays[(cell, pin)][vdd]
            temps = sorted(by_temp)
            axes.plot(temps, [500 * sum(by_temp[temp]) for temp in temps], marker="o", markersize=3, label=pin)
        axes.set_title(f"{vdd:g} V", fontsize=8)
        axes.tick_params(labelsize=7)
        axes.set_xlabel("T (C)", fontsize=8)
        axes.set_ylabel("mean delay (ps)", fontsize=8)
        axes.legend(fontsize=6)
    figure.suptitle(f"{cell}, {PLOT_PROCESS}, mean of rise and fall delay", fontsize=9)
    return png(figure)


def plot_ring(studies):
    figure = Figure(figsize=(5.0, 3.5), dpi=DPI)
    axes = figure.add_subplot()
    axes.grid(True, alpha=0.3)
    styles = {"tt": "-", "ss": "--", "ff": ":"}
    for process in PROCESSES:
        ring = studies[process]["ring"]
        if ring is None:
            continue
        for side, colour, temp in (("cold", "tab:blue", crossmod.COLD), ("hot", "tab:red", crossmod.HOT)):
            axes.plot(ring["supplies"], 1.0 / ring["period"][side], styles[process], color=colour,
                      label=f"{process}, {temp:g} C")
    axes.set_xlabel("supply (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("ring oscillator of sg13g2_inv_1", fontsize=9)
    axes.legend(fontsize=7)
    return png(figure)


# SECTIONS
def opening(studies, kit, run):
    study = studies[PLOT_PROCESS]
    header = kit.header
    transitions = sorted({arc["transition"] for process in PROCESSES for arc in studies[process]["arcs"]})
    supplies = study["supplies"]
    step_mv = 1e3 * float(np.median(np.diff(supplies)))
    arcs = len(study["arcs"])
    cells = len(study["cells"])
    loads = {}
    for cell in study["cells"]:
        load = next(arc["load"] for arc in study["arcs"] if arc["cell"] == cell["cell"])
        loads.setdefault(load, []).append(short(cell["cell"]))
    transition = (f"{transitions[0]:g} ns" if len(transitions) == 1
                  else f"{listed([f'{value:g}' for value in transitions])} ns")
    return "\n\n".join([
        f"We look for the supply at which the delay of each arc of the {cells} cells stops depending on "
        "temperature. Mobility and threshold voltage both fall as the temperature rises, and they push the "
        "delay in opposite directions. At a high supply the mobility wins and a hot cell is slow, while near "
        f"the threshold the lower threshold wins and a hot cell is fast (section II of \"{PAPER}\").",
        f"Each arc is taken at one reference point. Its side state is the one with the largest mean of rise "
        f"and fall delay at {study['reference_corner']}. Its input transition is {transition}, the second "
        "index_1 value of the kit's delay template, applied with the library's own thresholds "
        f"({header['slew_lower_threshold_pct_rise']:g}% to {header['slew_upper_threshold_pct_rise']:g}%) and "
        f"slew derate ({header['slew_derate_from_library']:g}). Its load is the third index_2 value of the "
        "cell's own table in the kit "
        f"({listed([f'{load:g} pF for {listed(names)}' for load, names in loads.items()])}). "
        f"This gives {arcs} arcs.",
        "The slope of an arc is f(V) = d(V, 125 C) - d(V, -40 C), taken for the rise delay, the fall delay and "
        "their mean, with the inputs swinging from 0 to V. Its crossover is found in two ways:",
        "\n".join([
            f"- bisection on the sign of f between {supplies[0]:g} and {supplies[-1]:g} V, stopped when the "
            f"bracket is below {crossmod.TOLERANCE * 1e3:g} mV or after {crossmod.MAX_STEPS} steps, and "
            "closed by linear interpolation in the last bracket",
            f"- a dense sweep from {supplies[0]:g} to {supplies[-1]:g} V in {step_mv:.3g} mV steps, with every "
            "sign change located by linear interpolation between neighbouring supplies"]),
        "Each edge starts from the DC state of its input vector. After a recent opposite edge, the rise "
        "crossovers of sg13g2_a22oi_1 A1 and A2 and the fall crossovers of sg13g2_mux2_1 A0 and A1 were seen to "
        "move by more than the specification's 20 mV.",
        "An arc has a crossover only where the sweep finds exactly one sign change and the bisection "
        "closes on a root. Where f changes sign more than once or never, no crossover is claimed. "
        "A cell's crossover is the mean slope of its slowest arc, the arc whose reference state has the "
        f"largest mean delay at {study['reference_corner']}.",
        f"This note and its plots were generated by iptherm.crossreport from the run {run}.",
    ])


def arcs_section(studies):
    parts = ["## Crossover by arc",
             "",
             "Each crossover is the bisection's, in V, with its distance to the sweep's in parentheses. "
             "f is the sweep's, in ps. A positive f means the arc is slower at 125 C."]
    for process in PROCESSES:
        study = studies[process]
        indices = [supply_index(study, vdd) for vdd in F_SUPPLIES]
        rows = []
        for arc in study["arcs"]:
            mean = arc["slopes"]["mean"]["f_ps"]
            rows.append([arc["cell"], arc["pin"], arc["state"], f"{arc['load']:g}"]
                        + [crossover_cell(arc["slopes"][slope]) for slope in crossmod.SLOPES]
                        + [ps(mean[index]) for index in indices])
        troubled = [item for arc in study["arcs"] for item in troubles(arc)]
        figures = study["figures"]
        parts += ["", f"### {process}", "",
                  table(["cell", "pin", "reference state", "load (pF)", "rise (V)", "fall (V)", "mean (V)"]
                        + [f"f mean at {vdd:g} V (ps)" for vdd in F_SUPPLIES], rows),
                  "",
                  f"The worst difference between bisection and sweep is {figures['worst_difference_mv']:.3g} mV. "
                  + (f"No crossover is claimed for {listed(troubled)}." if troubled
                     else "Every slope of every arc has one crossover."),
                  "",
                  f"![f(V) of every arc, {process}](crossover/slopes_{process}.png)"]
    return "\n".join(parts)


def cells_section(studies):
    rows = []
    for cell in studies[PLOT_PROCESS]["cells"]:
        row = [cell["cell"]]
        for process in PROCESSES:
            entry = next((item for item in studies[process]["cells"] if item["cell"] == cell["cell"]), None)
            if entry is None:
                row.append("not run")
            elif entry["found"]:
                row.append(f"{volts(entry['crossover'])} ({entry['slowest_arc']})")
            else:
                slowest = next(arc for arc in studies[process]["arcs"]
                               if (arc["cell"], arc["pin"]) == (entry["cell"], entry["slowest_arc"]))
                row.append(f"none ({entry['slowest_arc']}, {slope_trouble(slowest['slopes']['mean'])})")
        rows.append(row)
    found = [f"{studies[process]['figures']['cells_found']} of {studies[process]['figures']['cells']} cells "
             f"at {process}" for process in PROCESSES]
    return "\n".join([
        "## Crossover by cell",
        "",
        "The crossover of each cell is that of the mean slope of its slowest arc, whose pin is given in "
        f"parentheses. Both methods find a crossover for {listed(found)}.",
        "",
        table(["cell"] + [f"{process} (V)" for process in PROCESSES], rows),
    ])


def ring_section(studies):
    parts = ["## Ring oscillator", ""]
    present = [process for process in PROCESSES if studies[process]["ring"] is not None]
    if not present:
        parts.append("No process holds a ring oscillator result, so the ring's crossover cannot be set beside "
                     f"that of {RING_CELL} here.")
        return "\n".join(parts)
    rows = []
    for process in present:
        ring = studies[process]["ring"]
        inverter = next((arc for arc in studies[process]["arcs"] if arc["cell"] == RING_CELL), None)
        own = inverter["slopes"]["mean"]["crossover"] if inverter else None
        roots = ", ".join(volts(root) for root in ring["roots"]) or "none"
        offset = "none" if ring["crossover"] is None or own is None else f"{1e3 * (ring['crossover'] - own):.3g}"
        rows.append([process, str(ring["stages"]), volts(ring["crossover"]), volts(ring["bisection_v"]), roots,
                     "none" if ring["difference"] is None else f"{ring['difference']:.2g}", volts(own), offset])
    stages = sorted({studies[process]["ring"]["stages"] for process in present})
    parts += [f"A ring of {listed([str(count) for count in stages])} {RING_CELL} stages from the kit's netlist "
              "gets the same bisection and sweep on its frequency. Its crossover is set beside the mean crossover "
              f"of {RING_CELL} at its reference point.",
              "",
              table(["process", "stages", "ring crossover (V)", "bisection (V)", "sweep roots (V)",
                     "difference (mV)", f"{short(RING_CELL)} mean crossover (V)", "ring less inverter (mV)"], rows),
              "",
              "![Ring frequency against supply](crossover/ring_frequency.png)"]
    missing = [process for process in PROCESSES if process not in present]
    if missing:
        parts += ["", f"The ring was not run at {listed(missing)}."]
    return "\n".join(parts)


def corners_section(studies, corners):
    cold, hot = crossmod.COLD, crossmod.HOT
    rows = []
    for arc in studies[PLOT_PROCESS]["arcs"]:
        row = [arc["cell"], arc["pin"]]
        for _, process, vdd, _ in corners:
            study = studies[process]
            match = [item for item in study["arcs"] if (item["cell"], item["pin"]) == (arc["cell"], arc["pin"])]
            if not match:
                row.append("not run")
                continue
            index = supply_index(study, vdd)
            margin = 1e3 * (mean_delay(match[0], "hot", index) - mean_delay(match[0], "cold", index))
            if margin == 0:
                row.append("equal")
            else:
                row.append(f"{hot:g} C by {ps(margin)}" if margin > 0 else f"{cold:g} C by {ps(-margin)}")
        rows.append(row)

    summary = []
    for name, process, vdd, temp in corners:
        study = studies[process]
        index = supply_index(study, vdd)
        margins = [(1e3 * (mean_delay(arc, "hot", index) - mean_delay(arc, "cold", index)), arc)
                   for arc in study["arcs"]]
        cold_slow = [(margin, arc) for margin, arc in margins if margin < 0]
        count = len(margins)
        if temp == hot:
            verdict = (f"{hot:g} C is the slower end for all {count} arcs, as the kit's slow corner assumes"
                       if not cold_slow else f"{cold:g} C is slower for {len(cold_slow)} of {count} arcs, so the "
                                             "kit's slow corner is not the slowest temperature there")
        elif temp == cold:
            verdict = (f"{cold:g} C is the faster end for all {count} arcs, as the kit's fast corner assumes"
                       if not cold_slow else f"{cold:g} C is slower for {len(cold_slow)} of {count} arcs, so the "
                                             "kit's fast corner is not the fastest temperature there")
        else:
            verdict = (f"{hot:g} C is slower for all {count} arcs" if not cold_slow
                       else f"{hot:g} C is slower for {count - len(cold_slow)} and {cold:g} C for {len(cold_slow)} "
                            f"of {count} arcs")
        if cold_slow:
            worst, arc = min(cold_slow, key=lambda pair: pair[0])
            verdict += f" (by up to {ps(-worst)} ps, at {arc['cell']} {arc['pin']})"
        summary.append(f"- At {name}, shipped at {temp:g} C, {verdict}.")

    header = ["cell", "pin"] + [f"{name} (kit {temp:g} C)" for name, _, _, temp in corners]
    return "\n".join([
        "## Slow temperature at the shipped corners",
        "",
        "For each supply that the kit ships, the table gives which of -40 and 125 C makes each arc slower, "
        "and by how much in ps. The delay used is the mean of rise and fall at the reference point, taken "
        "from the sweep of the process that the kit names for that corner. The kit's own temperature stands "
        "in the column head. Only the two ends of the temperature range are compared here, while the plots "
        "below show the temperatures between them for two cells.",
        "",
        table(header, rows),
        "",
        *summary,
    ])


def temperature_section(studies, delays):
    temps = sorted({temp for by_vdd in delays.values() for by_temp in by_vdd.values() for temp in by_temp})
    rows, differences = [], []
    for (cell, pin), by_vdd in delays.items():
        arc = next(arc for arc in studies[PLOT_PROCESS]["arcs"] if (arc["cell"], arc["pin"]) == (cell, pin))
        for vdd, by_temp in sorted(by_vdd.items()):
            means = {temp: 500 * sum(by_temp[temp]) for temp in temps}
            slowest = max(means, key=means.get)
            rows.append([cell, pin, f"{vdd:g}"] + [ps(means[temp]) for temp in temps] + [f"{slowest:g}"])
            index = supply_index(studies[PLOT_PROCESS], vdd)
            for side, temp in (("cold", crossmod.COLD), ("hot", crossmod.HOT)):
                if temp in by_temp:
                    for position, edge in enumerate(EDGES):
                        differences.append(abs(by_temp[temp][position] - arc["delay"][side][edge][index]) * 1e3)
    agreement = ""
    if differences and max(differences) == 0:
        agreement = (f"At {crossmod.COLD:g} and {crossmod.HOT:g} C these runs give exactly the delays of the "
                     "study's sweep.")
    elif differences:
        agreement = (f"At {crossmod.COLD:g} and {crossmod.HOT:g} C these runs meet the delays of the study's sweep "
                     f"within {max(differences):.2g} ps.")
    cells = sorted({cell for cell, _ in delays})
    return "\n".join([
        "## Delay against temperature",
        "",
        f"The arcs of {listed(cells)} are run again at their reference points at {PLOT_PROCESS}, at "
        f"{listed([f'{temp:g}' for temp in temps])} C and {listed([f'{vdd:g}' for vdd in PLOT_SUPPLIES])} V. "
        "The table gives the mean of rise and fall delay in ps, and the temperature at which it is largest. "
        + agreement,
        "",
        table(["cell", "pin", "supply (V)"] + [f"{temp:g} C" for temp in temps] + ["slowest at (C)"], rows),
        "",
        *[f"![Delay against temperature, {cell}](crossover/temperature_{short(cell)}.png)" for cell in cells],
    ])


def map_section(studies, corners):
    parts = ["## Crossover map of sg13g2_inv_1"]
    for process in PROCESSES:
        grid = studies[process]["map"]
        if grid is None:
            continue
        xs, ys = grid["index_1"], grid["index_2"]
        mean = grid["crossover"]["mean"]
        found_mean = [value for row in mean for value in row if value is not None]
        rows = [[f"{x:g}"] + [volts(value) for value in row] for x, row in zip(xs, mean)]
        spread = []
        for slope in crossmod.SLOPES:
            values = [value for row in grid["crossover"][slope] for value in row if value is not None]
            found = f"{len(values)} of {len(xs) * len(ys)} points"
            if values:
                spread.append([slope, found, volts(min(values)), volts(max(values)),
                               f"{1e3 * (max(values) - min(values)):.3g}"])
            else:
                spread.append([slope, found, "none", "none", "none"])

        # the study's own reference point, if it is a point of the grid
        study_arc = next(arc for arc in studies[process]["arcs"] if arc["cell"] == grid["cell"]
                         and arc["pin"] == grid["pin"])
        place = [(i, j) for i, x in enumerate(xs) for j, y in enumerate(ys)
                 if math.isclose(x, study_arc["transition"], abs_tol=1e-9)
                 and math.isclose(y, study_arc["load"], abs_tol=1e-12)]
        reference = ""
        if place:
            i, j = place[0]
            here = mean[i][j]
            roots = study_arc["slopes"]["mean"]["roots"]
            if here is not None:
                reference = (f"At the reference point ({xs[i]:g} ns, {ys[j]:g} pF) the map gives {volts(here)} V"
                             + (f", against {volts(roots[0])} V from the study's own sweep" if len(roots) == 1
                                else "")
                             + f". Over the grid the mean crossover lies between {1e3 * (min(found_mean) - here):+.3g} "
                               f"and {1e3 * (max(found_mean) - here):+.3g} mV of it.")
        reasons = {}
        for note in grid["notes"]:
            reason = note.rsplit(": ", 1)[-1]
            reason = "no sign change in range" if reason == "none in range" else reason
            reasons[reason] = reasons.get(reason, 0) + 1
        counted = [f"{'all' if count == len(grid['notes']) else count} have {reason}"
                   for reason, count in reasons.items()]
        notes = (f"Of the {len(grid['notes'])} slope and point pairs without a crossover, {listed(counted)}."
                 if grid["notes"] else "Every point of the grid has one crossover of each slope.")
        lowest = min(vdd for _, _, vdd, _ in corners)
        above = sum(1 for value in found_mean if value > lowest)
        notes += (f" At {above} of the {len(found_mean)} points with a mean crossover it lies above {lowest:g} V, "
                  "the lowest supply that the kit ships.")
        parts += ["",
                  f"The crossover of {grid['cell']} {grid['pin']} at {process} is found by the dense sweep alone "
                  f"at every point of the kit's {len(xs)} by {len(ys)} grid. Rows are the input transition "
                  "in ns and columns the load in pF, and each cell is the mean crossover in V.",
                  "",
                  table(["transition (ns)"] + [f"{y:g}" for y in ys], rows),
                  "",
                  table(["slope", "found at", "lowest (V)", "highest (V)", "spread (mV)"], spread),
                  "",
                  " ".join(part for part in (reference, notes) if part)]
    return "\n".join(parts)


def not_run_section(studies):
    items = []
    unmapped = [process for process in PROCESSES if studies[process]["map"] is None]
    if unmapped:
        items.append(f"the crossover map at {listed(unmapped)}")
    items.append("bisection on the map, whose crossovers come from the sweep alone")
    rings = [process for process in PROCESSES if studies[process]["ring"] is None]
    if rings:
        items.append(f"the ring oscillator at {listed(rings)}")
    items.append(f"temperatures other than {crossmod.COLD:g} and {crossmod.HOT:g} C, apart from the delay "
                 f"plots of {listed(list(PLOT_CELLS))} at {PLOT_PROCESS}")
    return "\n".join(["## Not run", "", "This run leaves out:", "", *[f"- {item}" for item in items]])


def report(studies, corners, delays, kit, run):
    sections = [
        "# Temperature crossover of the SG13G2 cells",
        opening(studies, kit, run),
        arcs_section(studies),
        cells_section(studies),
        ring_section(studies),
        corners_section(studies, corners),
        temperature_section(studies, delays),
        map_section(studies, corners),
        not_run_section(studies),
    ]
    return "\n\n".join(sections) + "\n"


# OUTPUT
def write_report(studies, corners, delays, kit, out, run):
    # plots and text are made before anything is written
    plots = {f"slopes_{process}.png": plot_slopes(studies[process]) for process in PROCESSES}
    plots.update({f"temperature_{short(cell)}.png": plot_temperature(cell, delays)
                  for cell in sorted({cell for cell, _ in delays})})
    if any(studies[process]["ring"] is not None for process in PROCESSES):
        plots["ring_frequency.png"] = plot_ring(studies)
    text = report(studies, corners, delays, kit, run)
    return write_files(out, "crossover", plots, text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m iptherm.crossreport",
                                     description="report of the crossover study from build/crossover")
    parser.add_argument("--build", default=str(PROJECT / "build"),
                        help="folder of the study's results and of the cache for the temperature runs")
    parser.add_argument("--out", default=str(PROJECT / "reports"))
    parser.add_argument("--workers", type=int)
    parser.add_argument("--run", help="command, commit and date of the run, for the first section")
    args = parser.parse_args(argv)
    if args.workers is not None and args.workers < 1:
        print(f"iptherm: --workers {args.workers}: give one or more", file=sys.stderr)
        return EXIT_ERROR
    try:
        studies = {process: read_result(args.build, process) for process in PROCESSES}
        kit = Kit()
        corners = shipped_corners(kit)
        check_supplies(studies, corners)
        with Engine(kit, build=Path(args.build), workers=args.workers) as engine:
            delays = temperature_delays(engine, kit, studies[PLOT_PROCESS])
    except (ReportError, KitError, CellError, EngineError, crossmod.StudyError) as error:
        print(f"iptherm: {error}", file=sys.stderr)
        return EXIT_ERROR
    except OSError as error:
        print(f"iptherm: temperature runs in {args.build} ({describe(error)})", file=sys.stderr)
        return EXIT_ERROR
    run = args.run or default_run(parser.prog, argv)
    path = publish(lambda: write_report(studies, corners, delays, kit, Path(args.out), run), args.out)
    return EXIT_ERROR if path is None else 0


if __name__ == "__main__":
    sys.exit(main())
