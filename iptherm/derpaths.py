import shutil
from pathlib import Path

from . import klib, libread, timing
from .kfactor import NOMINALS
from .kit import PROJECT, release_cells, release_corners

OUT = PROJECT / "build" / "derating" / "paths"
K_SUFFIX = "_k"
FULL_CELLS = release_cells()


class PathsError(timing.FlowError):
    pass


# CORNERS AND LIBRARIES
def targets(corners=None):
    """The locked corners that are no process nominal, in the order of the limits file."""
    corners = release_corners() if corners is None else corners
    return [corner for name, corner in corners.items() if name not in NOMINALS]


def k_library_path(nominal, folder=timing.COMMITTED):
    return Path(folder) / f"{timing.LIBRARY_PREFIX}{nominal}{K_SUFFIX}.lib"


def committed_k_libraries(folder=timing.COMMITTED):
    return [k_library_path(nominal, folder) for nominal in NOMINALS]


def target_library(target, folder=timing.COMMITTED):
    return Path(folder) / f"{timing.LIBRARY_PREFIX}{target.name}.lib"


def by_process(k_libraries):
    """(nominal, path) of each k library, keyed by the process of its nominal."""
    corners = release_corners()
    found = {}
    for path in map(Path, k_libraries):
        stem = path.stem
        nominal = stem[len(timing.LIBRARY_PREFIX):-len(K_SUFFIX)]
        if not stem.startswith(timing.LIBRARY_PREFIX) or not stem.endswith(K_SUFFIX) or nominal not in NOMINALS:
            raise PathsError(f"{path.name}: not the k library of a nominal ({', '.join(NOMINALS)})")
        process = corners[nominal].process
        if process in found:
            raise PathsError(f"{path.name} and {found[process][1].name} are both k libraries of process {process}")
        found[process] = (nominal, path.resolve())
    return found


def library_cells(path):
    """Cell names of a library that exists and has an arc on every input."""
    path = Path(path)
    if not path.is_file():
        raise PathsError(f"{path.name}: no such file in {path.parent}")
    try:
        cells, problems = timing.read_cells(path)
    except libread.LibertyError as error:
        raise PathsError(f"{path.name}: {error}") from None
    if problems:
        raise PathsError(f"{path.name}: {'; '.join(problems)}")
    return set(cells)


def k_cells(path):
    """Cells of a k library, each of which must name its k factors, or set_pvt would leave it as it is."""
    cells = library_cells(path)
    try:
        klib.read_k_factors(path)
    except klib.KLibraryError as error:
        raise PathsError(str(error)) from None
    return cells


# TOOL RUNS
def map_design(k_library, design, folder):
    source = timing.DESIGN_FOLDER / f"{design}.v"
    if not source.is_file():
        raise PathsError(f"{source.name}: no such design in {source.parent}")
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{design}.v"
    netlist.unlink(missing_ok=True)
    _, problems = timing.yosys_map(k_library, design, netlist, folder / f"{design}.yosys.log")
    if problems:
        raise PathsError("; ".join(problems))
    if not netlist.is_file():
        raise PathsError(f"Yosys wrote no netlist of {design}")
    return netlist


def session(liberty, netlist, top, prefix, pvt=None):
    """The worst max path of a netlist on one library, derated to pvt (supply in V, temperature in C) when given."""
    liberty, netlist, prefix = Path(liberty), Path(netlist), Path(prefix)
    for needed in (liberty, netlist):
        if not needed.is_file():
            raise PathsError(f"{needed.name}: no such file in {needed.parent}")
    report = prefix.parent / f"{prefix.name}.max.rpt"
    report.unlink(missing_ok=True)
    voltage, temperature = ("", "") if pvt is None else (repr(float(pvt[0])), repr(float(pvt[1])))

    _, problems = timing.sta("derate.tcl", prefix.parent / f"{prefix.name}.sta.log", LIBERTY=str(liberty),
                             NETLIST=str(netlist), TOP=top, VOLTAGE=voltage, TEMPERATURE=temperature,
                             PREFIX=str(prefix))
    if problems:
        raise PathsError("; ".join(problems))

    path = timing.read_path(report.read_text()) if report.is_file() else None
    if path is None or path["kind"] != "max" or not path["start"] or not path["end"]:
        raise PathsError(f"{report.name}: no max path could be read")
    if path["delay"] <= 0:
        raise PathsError(f"{report.name}: the max path takes {path['delay']} ns")
    return {"delay_ns": path["delay"], "start": path["start"], "end": path["end"]}


def unmapped(k_library, cells, error):
    lacking = sorted(set(FULL_CELLS) - cells)
    return (f"{k_library.name} holds no {', '.join(lacking)}, and Yosys cannot map the design onto the "
            f"cells it holds: {error}")


# ONE TARGET AND DESIGN
def compare(derated, committed):
    return {"derated": derated, "committed": committed,
            "error_pct": 100 * (derated["delay_ns"] - committed["delay_ns"]) / committed["delay_ns"],
            "same_ends": (derated["start"], derated["end"]) == (committed["start"], committed["end"])}


def summary(records):
    rows = [(record["error_pct"], target, design)
            for target, entry in records.items() for design, record in entry["designs"].items()]
    out = {"pairs": len(rows), "ends_differ": sum(not record["same_ends"] for entry in records.values()
                                                  for record in entry["designs"].values()),
           "not_compared": sum(len(entry["not_compared"]) for entry in records.values())}
    if rows:
        error, target, design = max(rows, key=lambda row: abs(row[0]))
        out.update({"worst_error_pct": error, "worst_target": target, "worst_design": design})
    return out


# EVERY TARGET
def paths(k_libraries, targets, out, designs=timing.DESIGNS, libraries=timing.COMMITTED):
    """Worst max path of every design at every target, on the k library of its process under set_pvt and on
    the target's own library, with the error of the first against the second in %."""
    out = Path(out)
    k_of = by_process(k_libraries)
    checked = {}
    netlists = {}
    records = {}

    for target in targets:
        library = target_library(target, libraries)
        nominal, k_library = k_of.get(target.process, (None, None))
        entry = {"process": target.process, "vdd": target.vdd, "temp": target.temp, "nominal": nominal,
                 "k_library": str(k_library) if k_library else None, "library": str(library), "designs": {},
                 "not_compared": {}}
        folder = out / target.name
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)

        for design in designs:
            try:
                if k_library is None:
                    raise PathsError(f"no k library of process {target.process} is given")
                if k_library not in checked:
                    checked[k_library] = k_cells(k_library)
                if library not in checked:
                    checked[library] = library_cells(library)
                # A k library that left cells out may hold too few for Yosys to map a design at all. Such a
                # design is not compared at that process, and the record says why.
                if (nominal, design) not in netlists:
                    try:
                        netlists[nominal, design] = map_design(k_library, design, out / "netlists" / nominal)
                    except PathsError as error:
                        if checked[k_library] >= set(FULL_CELLS):
                            raise
                        netlists[nominal, design] = unmapped(k_library, checked[k_library], error)
                netlist = netlists[nominal, design]
                if isinstance(netlist, str):
                    entry["not_compared"][design] = netlist
                    continue
                lacking = sorted(timing.netlist_cells(netlist) - checked[library])
                if lacking:
                    raise PathsError(f"{library.name} lacks {', '.join(lacking)}")

                derated = session(k_library, netlist, design, folder / f"{design}.derated",
                                  (target.vdd, target.temp))
                committed = session(library, netlist, design, folder / f"{design}.committed")
            except (timing.FlowError, OSError) as error:
                derated_on = f" on {k_library.name}" if k_library else ""
                raise PathsError(f"{design} at {target.name}{derated_on} against {library.name}: {error}") from None
            entry["designs"][design] = compare(derated, committed)
        records[target.name] = entry

    return {"designs": list(designs), "targets": records, "summary": summary(records)}
