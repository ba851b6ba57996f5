import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import libread, nldm
from .kit import PROJECT, Kit, KitError, release_corners

FLOW = PROJECT / "flow"
DESIGN_FOLDER = PROJECT / "designs"
DESIGNS = ("adder", "comparator", "select")
LIBRARY_PREFIX = "iptherm_sg13g2_"
COMMITTED = PROJECT / "lib"
FRESH = PROJECT / "build" / "lib"
ROUND_TRIP_PS = 1.0
HAND_CHECK_PCT = 1.0

# KNOWN HARMLESS LINES
KNOWN = {
    'ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").':
        "abc's script looks for latches to sweep, and every design here is combinational",
}
ALARM = re.compile(r"warning|error", re.I)


class FlowError(RuntimeError):
    pass


# LOGS AND TOOLS
def unknown_lines(text):
    """Lines that name a warning or an error and are not on the known list."""
    found = []
    for line in text.splitlines():
        line = line.strip()
        if ALARM.search(line) and line not in KNOWN:
            found.append(line)
    return found


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise FlowError(f"{name} is not on PATH; the timing flow runs Yosys (yosys) and OpenSTA (sta)")
    return path


def run(command, log, **variables):
    """Runs a tool with its output in log; the problems are a non-zero exit and every unknown warning."""
    env = dict(os.environ, **variables)
    with open(log, "w") as out:
        status = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                env=env, cwd=PROJECT).returncode
    text = Path(log).read_text(errors="replace")
    problems = [f"{log.name}: {line}" for line in unknown_lines(text)]
    if status != 0:
        problems.append(f"{log.name}: {Path(command[0]).name} exited with status {status}")
    return text, problems


def tcl_list(words):
    return " ".join("{" + str(word) + "}" for word in words)


def yosys_map(liberty, design, netlist, log, dont_use=()):
    return run([tool("yosys"), "-c", str(FLOW / "map.tcl")], log, LIBERTY=str(liberty),
               DESIGN=str(DESIGN_FOLDER / f"{design}.v"), TOP=design, NETLIST=str(netlist),
               DONT_USE=tcl_list(dont_use))


def sta(script, log, **variables):
    return run([tool("sta"), "-no_init", "-no_splash", "-exit", str(FLOW / script)], log, **variables)


def map_designs(liberty, folder, designs=DESIGNS):
    """Each design mapped with the library alone: the netlists written, by design, and the problems."""
    netlists, problems = {}, []
    for design in designs:
        netlist = folder / f"{design}.v"
        _, found = yosys_map(liberty, design, netlist, folder / f"{design}.yosys.log")
        problems += found
        if netlist.exists():
            netlists[design] = netlist
        else:
            problems.append(f"{design}: Yosys wrote no netlist")
    return netlists, problems


INSTANCE = re.compile(r"^\s*(sg13g2_\w+)\s+\S+\s*\(", re.M)


def netlist_cells(netlist):
    return set(INSTANCE.findall(Path(netlist).read_text()))


# LIBRARIES
@dataclass(frozen=True)
class Library:
    path: Path
    corner: str
    source: str

    @property
    def tag(self):
        return f"{self.corner}_{self.source}"


def library(path):
    path = Path(path).resolve()
    if not path.name.startswith(LIBRARY_PREFIX) or path.suffix != ".lib":
        raise FlowError(f"{path}: not a library of ours ({LIBRARY_PREFIX}CORNER.lib)")
    corner = path.stem[len(LIBRARY_PREFIX):]
    if path.parent == COMMITTED:
        source = "committed"
    elif path.parent == FRESH:
        source = "fresh"
    else:
        source = re.sub(r"\W", "_", path.parent.name)
    return Library(path, corner, source)


def corner_libraries(folder):
    """The libraries of one corner each in folder; a k library at its nominal holds its nominal library's tables."""
    return [path for path in sorted(Path(folder).glob(f"{LIBRARY_PREFIX}*.lib")) if not path.stem.endswith("_k")]


def written_libraries():
    """Every library written, k libraries included: the committed release, then the fresh ones in build/lib."""
    return [library(path) for folder in (COMMITTED, FRESH) for path in sorted(folder.glob(f"{LIBRARY_PREFIX}*.lib"))]


def release_libraries():
    return [library(COMMITTED / f"{LIBRARY_PREFIX}{corner}.lib") for corner in release_corners()]


def read_cells(liberty):
    """Cells of a library by name, after its own check that every input pin has an arc."""
    parsed = libread.read(liberty)
    problems = [f"{cell} input {pin} has no timing arc, so OpenSTA would drop every path through it"
                for cell, pin in libread.inputs_without_arcs(parsed)]
    return {cell.args[0]: cell for cell in parsed.find("cell")}, problems


# REPORTS
POINT = re.compile(r"^\s*(?:(?P<cap>-?\d+\.\d+)\s+)?(?P<slew>-?\d+\.\d+)\s+(?P<delay>-?\d+\.\d+)\s+"
                   r"(?P<time>-?\d+\.\d+)\s+(?P<edge>[\^v])\s+(?P<pin>\S+)\s+\((?P<cell>[^)]+)\)\s*$")
ARRIVAL = re.compile(r"^\s*(-?\d+\.\d+)\s+data arrival time\s*$")


def read_path(text):
    """The first path of a report_checks -fields {slew cap input_pins} report, or None."""
    head, _, body = text.partition("Startpoint:")
    if not body:
        return None
    fields = dict(re.findall(r"^(Startpoint|Endpoint|Path Type|Corner): (\S+)", "Startpoint:" + body, re.M))
    points = []
    for line in body.splitlines():
        if ARRIVAL.match(line):
            break
        match = POINT.match(line)
        if match:
            point = match.groupdict()
            for key in ("cap", "slew", "delay", "time"):
                point[key] = float(point[key]) if point[key] is not None else None
            points.append(point)
    if len(points) < 2:
        raise FlowError("a path report holds fewer than two points")
    return {"start": fields.get("Startpoint"), "end": fields.get("Endpoint"), "kind": fields.get("Path Type"),
            "corner": fields.get("Corner"), "points": points,
            "delay": points[-1]["time"] - points[0]["time"]}


def path_type(text):
    match = re.search(r"^Path Type: (max|min)", text, re.M)
    return match.group(1) if match else None


def stages(path):
    """(input point, output point) of every cell on a path."""
    found = []
    for first, second in zip(path["points"], path["points"][1:]):
        if first["cell"] in ("in", "out") or second["cell"] != first["cell"]:
            continue
        instance, output = second["pin"].rsplit("/", 1)
        if first["pin"].rsplit("/", 1)[0] == instance:
            found.append((first, second))
    return found


# HAND CHECK
def arc_delay(cells, cell, from_pin, to_pin, in_edge, out_edge, slew, load, kind):
    """Delay of one cell from its Liberty tables, as STA takes it: every group whose sense allows the edges."""
    if cell not in cells:
        raise FlowError(f"{cell} is not in the library")
    output = cells[cell].one("pin", to_pin)
    table = "cell_rise" if out_edge == "^" else "cell_fall"
    values = []
    for timing in output.find("timing"):
        if timing.attributes.get("related_pin") != from_pin:
            continue
        sense = timing.attributes.get("timing_sense", "non_unate")
        if sense == "positive_unate" and in_edge != out_edge or sense == "negative_unate" and in_edge == out_edge:
            continue
        values.append(nldm.bilinear(*libread.table(timing.one(table)), slew, load))
    if not values:
        raise FlowError(f"{cell} has no arc from {from_pin} {in_edge} to {to_pin} {out_edge}")
    return max(values) if kind == "max" else min(values)


def hand_check(path, cells):
    """Each stage's delay and the path's, recomputed from the tables at the printed slews and loads."""
    rows = []
    for into, out in stages(path):
        delay = arc_delay(cells, out["cell"], into["pin"].rsplit("/", 1)[1], out["pin"].rsplit("/", 1)[1],
                          into["edge"], out["edge"], into["slew"], out["cap"], path["kind"])
        rows.append({"pin": out["pin"], "cell": out["cell"], "slew": into["slew"], "load": out["cap"],
                     "reported": out["delay"], "tables": delay,
                     "error_pct": 100 * abs(delay - out["delay"]) / abs(out["delay"])})
    if not rows:
        raise FlowError(f"the path from {path['start']} to {path['end']} goes through no cell")
    total = sum(row["tables"] for row in rows)
    return {"start": path["start"], "end": path["end"], "kind": path["kind"], "reported": path["delay"],
            "tables": total, "error_pct": 100 * abs(total - path["delay"]) / abs(path["delay"]),
            "worst_stage_pct": max(row["error_pct"] for row in rows), "stages": rows}


# ROUND TRIP
def read_arrivals(file):
    arrivals = {}
    for line in Path(file).read_text().splitlines():
        words = line.split()
        if len(words) != 5:
            raise FlowError(f"{file}: unreadable line {line!r}")
        arrivals[tuple(words[:4])] = float(words[4])
    if not arrivals:
        raise FlowError(f"{file}: no arrival")
    return arrivals


ANNOTATION = re.compile(r"^\s*([a-z][a-z ]*?)\s+(\d+)\s+(\d+)\s+(\d+)\s*$", re.M)


def not_annotated(report):
    rows = {name: int(missing) for name, _, _, missing in ANNOTATION.findall(report)}
    if "cell arcs" not in rows:
        raise FlowError("report_annotated_delay gave no count of cell arcs")
    return sum(rows.values())


def round_trip(folder, design):
    first = read_arrivals(folder / f"{design}.arrivals")
    second = read_arrivals(folder / f"{design}.readback.arrivals")
    if set(first) != set(second):
        raise FlowError(f"{design}: the read-back session timed {len(second)} pairs, the first {len(first)}")
    worst = {}
    for kind in ("max", "min"):
        before = read_path((folder / f"{design}.{kind}.rpt").read_text())
        after = read_path((folder / f"{design}.readback.{kind}.rpt").read_text())
        worst[kind] = 1000 * abs(after["delay"] - before["delay"])
    every = max(abs(second[key] - first[key]) for key in first) * 1000
    missing = not_annotated((folder / f"{design}.annotated.rpt").read_text())
    return {"worst_path_ps": max(worst.values()), "every_pair_ps": every, "pairs": len(first),
            "not_annotated": missing}


def trip_holds(trip):
    return max(trip["worst_path_ps"], trip["every_pair_ps"]) <= ROUND_TRIP_PS and not trip["not_annotated"]


def hand_holds(check):
    return max(check["error_pct"], check["worst_stage_pct"]) <= HAND_CHECK_PCT


# ONE LIBRARY
def time_library(lib, out, designs=DESIGNS, kit=None):
    """Maps every design with one library, times it, reads its SDF back and recomputes the worst paths from the tables."""
    folder = out / lib.tag
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    result = {"library": str(lib.path), "corner": lib.corner, "source": lib.source, "problems": [],
              "designs": {}}
    problems = result["problems"]
    try:
        cells, found = read_cells(lib.path)
        problems += found
    except libread.LibertyError as error:
        problems.append(f"{lib.path.name}: {error}")
    if problems:
        return result

    # MAPPING
    used = set()
    netlists, found = map_designs(lib.path, folder, designs)
    problems += found
    for design, netlist in netlists.items():
        result["designs"][design] = {"cells": sorted(netlist_cells(netlist))}
        used |= netlist_cells(netlist)
    unused = sorted(set(cells) - used)
    if unused:
        problems.append(f"no design uses {', '.join(unused)}")
    if problems:
        return result

    # PATHS, SDF AND READ-BACK
    _, found = sta("corner.tcl", folder / "sta.log", LIBERTY=str(lib.path), FOLDER=str(folder),
                   DESIGNS=tcl_list(designs))
    problems += found
    if not problems:
        _, found = sta("readback.tcl", folder / "readback.log", LIBERTY=str(lib.path), FOLDER=str(folder),
                       DESIGNS=tcl_list(designs))
        problems += found
    if problems:
        return result
    for design in designs:
        entry = result["designs"][design]
        try:
            for kind in ("max", "min"):
                path = read_path((folder / f"{design}.{kind}.rpt").read_text())
                if path is None:
                    raise FlowError(f"no {kind} path reported")
                entry[kind] = {key: path[key] for key in ("start", "end", "delay")}
                entry[kind]["edges"] = path["points"][0]["edge"] + path["points"][-1]["edge"]
                entry[f"hand_{kind}"] = hand_check(path, cells)
            entry["round_trip"] = round_trip(folder, design)
        except (FlowError, OSError, libread.LibertyError) as error:
            problems.append(f"{design}: {error}")
            continue
        for kind in ("max", "min"):
            check = entry[f"hand_{kind}"]
            if not hand_holds(check):
                problems.append(f"{design}: the {kind} path from {check['start']} to {check['end']} is "
                                f"{check['reported']:.6f} ns, its tables give {check['tables']:.6f} ns")
        trip = entry["round_trip"]
        if not trip_holds(trip):
            problems.append(f"{design}: SDF read back moves the worst path by {trip['worst_path_ps']:.3f} ps and "
                            f"a pair by {trip['every_pair_ps']:.3f} ps; {trip['not_annotated']} arcs not annotated")

    # THE KIT'S OWN LIBRARY ON THE SAME NETLISTS
    if kit is not None and kit.ships(lib.corner):
        beside = folder / "kit"
        beside.mkdir()
        for design in designs:
            shutil.copy(folder / f"{design}.v", beside / f"{design}.v")
        _, found = sta("corner.tcl", beside / "sta.log", LIBERTY=str(kit.liberty(lib.corner)), FOLDER=str(beside),
                       DESIGNS=tcl_list(designs))
        problems += [f"kit: {line}" for line in found]
        for design in designs:
            report = beside / f"{design}.max.rpt"
            path = read_path(report.read_text()) if report.exists() else None
            if path is None:
                problems.append(f"kit: no max path reported for {design}")
                continue
            result["designs"][design]["kit_max"] = {key: path[key] for key in ("start", "end", "delay")}
    return result


# EVERY CORNER IN ONE SESSION
def time_corners(libs, out, designs=DESIGNS):
    """define_corners over the libraries, on netlists mapped with the cells that every library holds."""
    folder = out / "corners"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    result = {"corners": [lib.corner for lib in libs], "problems": [], "excluded": {}, "left_out": {},
              "designs": {}}
    problems = result["problems"]
    if not libs:
        problems.append("no library to load")
        return result
    held = {}
    for lib in libs:
        try:
            cells, found = read_cells(lib.path)
        except libread.LibertyError as error:
            cells, found = {}, [str(error)]
        held[lib.corner] = set(cells)
        problems += [f"{lib.tag}: {line}" for line in found]
    if problems:
        return result
    every = set.union(*held.values())
    common = set.intersection(*held.values())
    result["excluded"] = {cell: [corner for corner, cells in held.items() if cell not in cells]
                         for cell in sorted(every - common)}
    excluded = "; ".join(f"{cell} (not at {', '.join(corners)})" for cell, corners in result["excluded"].items())

    # MAPPING WITH THE COMMON CELLS
    mapped = []
    for design in designs:
        netlist = folder / f"{design}.v"
        _, found = yosys_map(libs[0].path, design, netlist, folder / f"{design}.yosys.log",
                             dont_use=sorted(result["excluded"]))
        outside = sorted(netlist_cells(netlist) - common) if netlist.exists() else []
        if result["excluded"] and (found or outside):
            # abc needs a two-input AND, NAND, OR or NOR, so a design can be left without a mapping at all
            why = f"instantiates {', '.join(outside)}" if outside else "Yosys cannot map it with the common cells"
            result["left_out"][design] = why
            continue
        problems += found
        if not netlist.exists():
            problems.append(f"{design}: Yosys wrote no netlist")
        mapped.append(design)
    if not mapped:
        problems.append("no design maps with the cells that every library holds")
    if problems:
        return result

    _, found = sta("corners.tcl", folder / "sta.log", FOLDER=str(folder), DESIGNS=tcl_list(mapped),
                   CORNERS=tcl_list(result["corners"]), LIBERTIES=tcl_list(lib.path for lib in libs),
                   EXCLUDED=excluded)
    problems += found
    if problems:
        return result
    for design in mapped:
        result["designs"][design] = {}
        for corner in result["corners"]:
            for kind in ("max", "min"):
                report = folder / f"{design}.{corner}.{kind}.rpt"
                path = read_path(report.read_text()) if report.exists() else None
                # report_checks names no corner where the session holds only one
                named = path and path["corner"] in ((corner,) if len(libs) > 1 else (corner, None))
                if not named or path["kind"] != kind:
                    problems.append(f"{design}: no {kind} path reported at {corner}")
                    continue
                result["designs"][design].setdefault(corner, {})[kind] = path["delay"]
    return result


# FIGURES
def figures(summary):
    libraries = summary["libraries"]
    clean = [entry for entry in libraries if not entry["problems"]]
    trips = [design["round_trip"] for entry in libraries for design in entry["designs"].values()
             if "round_trip" in design]
    within = [entry for entry in libraries if len(entry["designs"]) == len(summary["designs"]) and all(
        "round_trip" in design and trip_holds(design["round_trip"]) for design in entry["designs"].values())]
    hands = [design[f"hand_{kind}"] for entry in libraries for design in entry["designs"].values()
             for kind in ("max", "min") if f"hand_{kind}" in design]
    corners = summary["corners"]
    out = {"libraries_written": len(libraries), "libraries_clean": len(clean), "sdf_within_1ps": len(within)}
    if trips:
        out["sdf_worst_difference_ps"] = max(max(t["worst_path_ps"], t["every_pair_ps"]) for t in trips)
    if hands:
        out["hand_check_pct"] = max(max(h["error_pct"], h["worst_stage_pct"]) for h in hands)
    out["multi_corner_corners"] = 0 if corners["problems"] else len(corners["corners"])
    for entry in libraries:
        delays = [design["max"]["delay"] for design in entry["designs"].values() if "max" in design]
        if delays and not entry["problems"]:
            out[f"worst_path_ps_{entry['corner']}_{entry['source']}"] = 1000 * max(delays)
    return out


def flow(libs, multi, out, jobs=2):
    tool("yosys")
    tool("sta")
    if not libs:
        raise FlowError("no library to time")
    try:
        kit = Kit()
    except KitError as error:
        raise FlowError(str(error)) from None
    out.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda lib: time_library(lib, out, kit=kit), libs))
    corners = time_corners(multi, out)
    summary = {"designs": list(DESIGNS), "libraries": results, "corners": corners,
               "known_lines": [{"line": line, "reason": reason} for line, reason in KNOWN.items()]}
    summary["figures"] = figures(summary)
    (out / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    return summary


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m iptherm.timing",
                                     description="Yosys mapping, OpenSTA paths and SDF read-back on every library")
    parser.add_argument("--libs", nargs="*", type=Path,
                        help="libraries to time one by one; default lib/ and build/lib")
    parser.add_argument("--multi", nargs="*", type=Path,
                        help="libraries of the define_corners session; default the twelve of lib/")
    parser.add_argument("--out", type=Path,
                        help="results folder; default $SIGNOFF_DIR/timing under signoff, else build/timing")
    parser.add_argument("--jobs", type=int, default=2, help="libraries timed side by side")
    parser.add_argument("--bench", action="store_true", help="print only the figures, as name = value")
    args = parser.parse_args(argv)
    if args.out is None:
        # signoff may run a bench at several corners side by side, each in its own folder
        signoff_dir = os.environ.get("SIGNOFF_DIR")
        args.out = Path(signoff_dir) / "timing" if signoff_dir else PROJECT / "build" / "timing"

    try:
        libs = [library(path) for path in args.libs] if args.libs is not None else written_libraries()
        multi = [library(path) for path in args.multi] if args.multi is not None else release_libraries()
        summary = flow(libs, multi, args.out, args.jobs)
    except FlowError as error:
        print(f"timing: {error}", file=sys.stderr)
        return 1

    problems = [f"{entry['corner']} ({entry['source']}): {line}"
                for entry in summary["libraries"] for line in entry["problems"]]
    problems += [f"define_corners session: {line}" for line in summary["corners"]["problems"]]
    for cell, corners in summary["corners"]["excluded"].items():
        print(f"# define_corners session: {cell} excluded, not at {', '.join(corners)}", file=sys.stderr)
    for design, why in summary["corners"]["left_out"].items():
        print(f"# define_corners session: {design} left out, {why}", file=sys.stderr)
    for line in problems:
        print(f"timing: {line}", file=sys.stderr)
    if args.bench:
        for name, value in summary["figures"].items():
            print(f"{name} = {value:.9g}")
        return 0
    for entry in summary["libraries"]:
        worst = max((design["max"]["delay"] for design in entry["designs"].values() if "max" in design), default=None)
        state = "fail" if entry["problems"] else "pass"
        delay = f"worst path {1000 * worst:.3f} ps" if worst is not None else "no path"
        print(f"{state}  {entry['corner']} ({entry['source']}): {delay}")
    print(f"{'fail' if summary['corners']['problems'] else 'pass'}  define_corners over "
          f"{len(summary['corners']['corners'])} corners")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
