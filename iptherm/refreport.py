import argparse
import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import matplotlib
import numpy as np
from matplotlib.figure import Figure

from .kit import LIMITS, PROJECT, Kit, KitError, release_corners
from .reporting import DPI, FIGURE_SIZE, ReportError, default_run, describe, png, publish, table, write_files

matplotlib.use("Agg")

# CLASSES
HEADER = ["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"]
CLASS_OF = {"cell_rise": "delay rise", "cell_fall": "delay fall",
            "rise_transition": "slew rise", "fall_transition": "slew fall"}
CLASSES = ("delay rise", "delay fall", "slew rise", "slew fall")
EVERY = "all"
PLAIN_BOUND_PCT = 25.0
BINS = 40
COLOUR = {"delay rise": "tab:red", "delay fall": "tab:blue", "slew rise": "tab:orange",
          "slew fall": "tab:cyan", EVERY: "0.35"}

# EXIT STATUS
EXIT_WRITTEN = 0
EXIT_ERROR = 1
EXIT_NOT_JUDGED = 3


@dataclass(frozen=True)
class Entry:
    cell: str
    arc: str
    table: str
    index: str
    error: float


@dataclass
class Corner:
    name: str
    path: Path
    entries: list
    constraints: int


# READING SIGNOFF'S COMPARISON
def shipped_corners():
    """The corners of the specification for which the kit ships a Liberty file, in its order."""
    try:
        kit = Kit()
        names = list(release_corners())
    except KitError as error:
        raise ReportError(str(error)) from None
    except (OSError, ValueError, KeyError) as error:
        raise ReportError(f"cannot read the corners of {LIMITS} ({describe(error)})") from None
    return [name for name in names if kit.ships(name)]


def csv_path(folder, corner):
    return Path(folder) / "models" / f"reference.{corner}.csv"


def number(path, line, name, text):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{path}:{line}: {name} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{path}:{line}: {name} {text!r} is not a finite number")
    return value


def parse_row(path, line, row):
    if len(row) != len(HEADER):
        raise ReportError(f"{path}:{line}: {len(row)} fields, not {len(HEADER)}")
    cell, arc, _, name, index, own_text, kit_text = row
    if not cell or not arc:
        raise ReportError(f"{path}:{line}: no cell or arc")
    if name not in CLASS_OF and not name.endswith("_constraint"):
        raise ReportError(f"{path}:{line}: table {name!r} is not one of {', '.join(CLASS_OF)}")
    if not index.split() or not all(word.isascii() and word.isdigit() for word in index.split()):
        raise ReportError(f"{path}:{line}: index {index!r} is not a list of grid positions")
    own = number(path, line, "own_ps", own_text)
    kit = number(path, line, "kit_ps", kit_text)
    # constraints are only counted, and 0 ps is an ordinary kit value for them
    if name not in CLASS_OF:
        return None
    if kit == 0:
        raise ReportError(f"{path}:{line}: kit_ps is 0, so the entry has no relative error")

    # signoff divides by the magnitude of the kit's value; only a negative delay makes that matter
    return Entry(cell, arc, name, " ".join(index.split()), 100 * (own - kit) / abs(kit))


def read_corner(folder, corner):
    path = csv_path(folder, corner)
    entries = []
    constraints = 0
    try:
        with open(path, newline="") as stream:
            reader = csv.reader(stream)
            header = next(reader, None)
            if header != HEADER:
                raise ReportError(f"{path}:1: header is {','.join(header or [])!r}, not {','.join(HEADER)!r}")
            for row in reader:
                if not row:
                    continue
                entry = parse_row(path, reader.line_num, row)
                if entry is None:
                    constraints += 1
                else:
                    entries.append(entry)
    except FileNotFoundError:
        return None
    except csv.Error as error:
        raise ReportError(f"{path}:{reader.line_num}: not CSV ({describe(error)})") from None
    except UnicodeDecodeError:
        raise ReportError(f"{path}: not UTF-8 text") from None
    except OSError as error:
        raise ReportError(f"cannot read {path} ({describe(error)})") from None
    return Corner(corner, path, entries, constraints)


# STATISTICS
def summary(entries):
    if not entries:
        return {"count": 0, "median": None, "bias": None, "worst": None}
    errors = np.array([entry.error for entry in entries])
    worst = max(entries, key=lambda entry: abs(entry.error))
    return {"count": len(entries), "median": float(np.median(np.abs(errors))),
            "bias": float(np.median(errors)), "worst": worst}


def by_class(entries):
    groups = {name: [] for name in CLASSES}
    for entry in entries:
        groups[CLASS_OF[entry.table]].append(entry)
    groups[EVERY] = list(entries)
    return groups


def by_cell(entries):
    groups = {}
    for entry in entries:
        groups.setdefault(entry.cell, []).append(entry)
    return dict(sorted(groups.items()))


# FORMATTING
def fmt(value, sign=""):
    """Four significant figures, trailing zeros kept; whole numbers from 1000 up."""
    if value is None or not np.isfinite(value):
        return "none"
    if abs(value) >= 1000:
        return f"{value:{sign}.0f}"
    return f"{value:{sign}#.4g}"


def signed(value):
    return fmt(value, "+")


def escaped(text):
    return text.replace("|", "\\|")


def worst_columns(found, with_cell=True):
    worst = found["worst"]
    if worst is None:
        return ["none"] + ["-"] * (4 if with_cell else 3)
    where = [escaped(worst.arc), worst.table, worst.index]
    return [fmt(abs(worst.error))] + ([worst.cell] if with_cell else []) + where


def class_table(entries):
    rows = []
    for name, group in by_class(entries).items():
        found = summary(group)
        rows.append([name, found["count"], fmt(found["median"]), signed(found["bias"])] + worst_columns(found))
    return table(["class", "entries", "median abs error (%)", "median error (%)", "worst abs error (%)",
                  "cell", "arc", "table", "index"], rows)


def cell_table(entries):
    rows = []
    for cell, group in by_cell(entries).items():
        found = summary(group)
        rows.append([cell, found["count"], fmt(found["median"]), signed(found["bias"])]
                    + worst_columns(found, with_cell=False))
    return table(["cell", "entries", "median abs error (%)", "median error (%)", "worst abs error (%)",
                  "arc", "table", "index"], rows)


# PLOTS
def plot_corner(corner):
    groups = by_class(corner.entries)
    errors = np.array([entry.error for entry in corner.entries]) if corner.entries else np.zeros(1)
    edges = np.histogram_bin_edges(errors, bins=BINS)
    figure = Figure(figsize=FIGURE_SIZE, dpi=DPI)
    axes_grid = figure.subplots(2, 2, sharex=True)
    for axes, name in zip(axes_grid.flat, CLASSES):
        values = [entry.error for entry in groups[name]]
        axes.hist(values, bins=edges, color=COLOUR[name])
        axes.axvline(0, color="k", linewidth=0.6)
        if values:
            axes.axvline(float(np.median(values)), color="k", linestyle="--", linewidth=0.8)
        axes.set_title(f"{name}, median {signed(summary(groups[name])['bias'])}%", fontsize=8)
        axes.tick_params(labelsize=7)
        axes.grid(True, alpha=0.3)
    for axes in axes_grid[1]:
        axes.set_xlabel("error (%)", fontsize=8)
    for axes in axes_grid[:, 0]:
        axes.set_ylabel("entries", fontsize=8)
    figure.suptitle(f"{corner.name}: own against kit", fontsize=9)
    return png(figure)


def plot_medians(corners, shipped):
    names = CLASSES + (EVERY,)
    width = 0.8 / len(names)
    judged = {corner.name: by_class(corner.entries) for corner in corners}
    positions = np.arange(len(shipped))
    figure = Figure(figsize=FIGURE_SIZE, dpi=DPI)
    axes = figure.add_subplot()
    highest = PLAIN_BOUND_PCT
    for k, name in enumerate(names):
        medians = [summary(judged[corner][name])["median"] if corner in judged else None for corner in shipped]
        heights = [np.nan if median is None else median for median in medians]
        highest = max([highest] + [height for height in heights if np.isfinite(height)])
        axes.bar(positions + (k - (len(names) - 1) / 2) * width, heights, width, color=COLOUR[name], label=name)
    for position, corner in zip(positions, shipped):
        if corner not in judged:
            axes.text(position, 0.02 * highest, "not judged", rotation=90, ha="center", va="bottom", fontsize=7)
    axes.axhline(PLAIN_BOUND_PCT, color="k", linestyle="--", linewidth=0.8, label=f"bound {PLAIN_BOUND_PCT:g}%")
    axes.set_xlim(-0.6, len(shipped) - 0.4)
    axes.set_ylim(0, 1.3 * highest)
    axes.set_xticks(positions, shipped, rotation=20, ha="right", fontsize=7)
    axes.set_ylabel("median abs error (%)", fontsize=8)
    axes.tick_params(axis="y", labelsize=7)
    axes.set_title("Median abs error against the kit's tables", fontsize=9)
    axes.grid(True, axis="y", alpha=0.3)
    axes.legend(fontsize=7, ncol=3, loc="upper left")
    return png(figure)


# SECTIONS
def shown(folder):
    folder = Path(folder).resolve()
    return folder.relative_to(PROJECT) if folder.is_relative_to(PROJECT) else folder


def opening(folder, run):
    classes = table(["class", "Liberty table"], [[CLASS_OF[name], f"`{name}`"] for name in CLASS_OF])
    return "\n".join([
        "We set our Liberty tables against the kit's own at the corners for which the kit ships a Liberty "
        "file. The comparison is signoff's, from its reference check, and this note only summarises it. At "
        "each point of our grid that lies within the kit's slews and loads, signoff interpolates the kit's "
        "table of the same arc and writes both values, in ps, to "
        f"`{shown(folder) / 'models'}/reference.CORNER.csv`. The `index` column is the position in our "
        "grid; transitions are first scaled to the kit's slew thresholds.",
        "",
        "The error of an entry is 100 (own - kit) / |kit|, in percent, so a positive error means our value "
        "is larger than the kit's. We group the entries into four classes, and into one group per cell.",
        "",
        classes,
        "",
        "- The median abs error gives the size of the difference, and the median error gives its bias.",
        "- The worst abs error is the single entry furthest from the kit, named by cell, arc, table and index.",
        "- Constraint tables, which signoff does not judge, are counted and left out.",
        "",
        f"The specification bounds the median abs error over a corner's delay and slew entries at "
        f"{PLAIN_BOUND_PCT:g}% for plain netlists, which are the netlists we characterise. That median is the "
        f"`{EVERY}` row of each corner below. The CSV holds values to six figures, so this median can differ "
        "slightly from the figure that signoff reports.",
        "",
        f"This note and its plots were generated by iptherm.refreport from the run {run}.",
    ])


def corners_section(corners, shipped):
    judged = {corner.name: corner for corner in corners}
    rows = []
    for name in shipped:
        corner = judged.get(name)
        if corner is None:
            rows.append([name, "not judged: no CSV", "-", "-", "-"])
            continue
        found = summary(corner.entries)
        rows.append([name, "judged", found["count"], fmt(found["median"]), signed(found["bias"])])
    parts = ["## Corners", "",
             table(["corner", "state", "entries", "median abs error (%)", "median error (%)"], rows)]
    missing = [name for name in shipped if name not in judged]
    if missing:
        parts += ["", f"Not judged: {', '.join(missing)}. Signoff wrote no reference CSV for "
                  f"{'this corner' if len(missing) == 1 else 'these corners'}, so nothing is known of "
                  f"{'its' if len(missing) == 1 else 'their'} error here."]
    else:
        parts += ["", "Every shipped corner is judged."]
    return "\n".join(parts)


def medians_section(corners):
    rows = []
    for corner in corners:
        groups = by_class(corner.entries)
        rows.append([corner.name] + [fmt(summary(groups[name])["median"]) for name in CLASSES + (EVERY,)])
    return "\n".join([
        "## Median abs error by class",
        "",
        table(["corner"] + [f"{name} (%)" for name in CLASSES + (EVERY,)], rows),
        "",
        "![Median abs error by class and corner](reference/medians.png)",
    ])


def corner_section(corner):
    parts = [f"## {corner.name}", ""]
    if corner.entries:
        parts += [f"From `{corner.path.name}`, {len(corner.entries)} delay and slew entries.", "",
                  class_table(corner.entries), "", cell_table(corner.entries)]
    else:
        parts += [f"`{corner.path.name}` holds no delay or slew entry."]
    if corner.constraints:
        entries = "entry is" if corner.constraints == 1 else "entries are"
        parts += ["", f"{corner.constraints} constraint {entries} left out."]
    parts += ["", f"![Signed error by class at {corner.name}](reference/{corner.name}.png)"]
    return "\n".join(parts)


def report(corners, shipped, folder, run):
    sections = ["# Error against the kit's timing tables", opening(folder, run),
                corners_section(corners, shipped), medians_section(corners)]
    sections += [corner_section(corner) for corner in corners]
    return "\n\n".join(sections) + "\n"


# OUTPUT
def write_report(corners, shipped, folder, out, run):
    # plots and text are made before anything is written
    plots = {f"{corner.name}.png": plot_corner(corner) for corner in corners}
    plots["medians.png"] = plot_medians(corners, shipped)
    text = report(corners, shipped, folder, run)
    return write_files(out, "reference", plots, text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m iptherm.refreport",
                                     description="error of our Liberty tables against the kit's, from signoff")
    parser.add_argument("--signoff", default=str(PROJECT / "build" / "signoff" / "iptherm"),
                        help="signoff's folder of this project")
    parser.add_argument("--out", default=str(PROJECT / "reports"))
    parser.add_argument("--run", help="command, commit and date of the run, for the first section")
    args = parser.parse_args(argv)
    found = {}

    def write():
        shipped = shipped_corners()
        found.update((name, read_corner(args.signoff, name)) for name in shipped)
        corners = [corner for corner in found.values() if corner is not None]
        if not corners:
            raise ReportError(f"no reference CSV under {Path(args.signoff) / 'models'} for any shipped corner; "
                              "run signoff run signoff/iptherm.toml first")
        return write_report(corners, shipped, args.signoff, Path(args.out), args.run or default_run(parser.prog, argv))

    if publish(write, args.out) is None:
        return EXIT_ERROR
    missing = [name for name, corner in found.items() if corner is None]
    if missing:
        print(f"iptherm: not judged, no reference CSV: {', '.join(missing)}", file=sys.stderr)
        return EXIT_NOT_JUDGED
    return EXIT_WRITTEN


if __name__ == "__main__":
    sys.exit(main())
