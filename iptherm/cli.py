import argparse
import concurrent.futures
import contextlib
import datetime
import hashlib
import json
import logging
import math
import signal
import subprocess
import sys
import tempfile
from pathlib import Path

from . import analytic as analyticmod
from . import cells as cellmod
from . import crossover as crossmod
from . import derating as deratingmod
from . import derpaths as derpathsmod
from . import device as devicemod
from . import kfactor as kmod
from . import kit as kitmod
from . import klib as klibmod
from . import replay as replaymod
from .characterize import POINTS_PER_DECK, CornerRun
from .engine import Engine, EngineError, ngspice_version, worker_facts, worker_folder, write_atomic
from .liberty import library_name, write_library

# EXIT STATUS
EXIT_BUILT = 0
EXIT_ERROR = 1          # refused input, or a run that could not finish
EXIT_LEFT_OUT = 3       # library written, but a cell or arc asked for is left out
ABSOLUTE_ZERO_C = -273.15


class UsageError(RuntimeError):
    pass


class Stopped(BaseException):
    """SIGTERM, raised in the main process as Ctrl-C raises KeyboardInterrupt."""

    def __init__(self, signum):
        super().__init__(signum)
        self.signum = signum


def raise_stopped(signum, frame):
    raise Stopped(signum)


def cache_count(build):
    return sum(1 for _ in (Path(build) / "cache").glob("*/*.json"))


# CORNER FROM THE OPTIONS
def parse_number(option, text):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise UsageError(f"{option} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise UsageError(f"{option} {text!r} is not a finite number")
    return value


def corner_from(args):
    given = [name for name in ("process", "vdd", "temp") if getattr(args, name) is not None]
    if args.corner and given:
        raise UsageError(f"--corner names a corner already; drop --{' --'.join(given)}")
    if args.corner:
        return kitmod.find_corner(args.corner)
    if len(given) != 3:
        raise UsageError("a corner needs --corner, or all of --process, --vdd and --temp")
    vdd = parse_number("--vdd", args.vdd)
    if vdd <= 0:
        raise UsageError(f"--vdd {args.vdd} is no supply; give a positive number of volts")
    temp = parse_number("--temp", args.temp)
    if temp <= ABSOLUTE_ZERO_C:
        raise UsageError(f"--temp {args.temp} is at or below absolute zero")
    return kitmod.find_corner(None, args.process, vdd, temp)


def check_cells(kit, names):
    """Every cell must be a one-output combinational cell of the kit before anything runs."""
    primitives = cellmod.read_primitives(kit.udp)
    for name in names:
        # Verilog ports before the netlist devices, because read_subckt refuses the diodes of an antenna cell
        cellmod.subckt_ports(kit.netlist, name)
        ports = cellmod.module_ports(kit.verilog, name)
        if not ports["output"] and not ports["inout"]:
            declared = ", ".join(f"{direction} {port}" for direction, found in ports.items() for port in found)
            raise UsageError(f"{name} is a cell with no output, such as an antenna diode, fill or decap cell "
                             f"({declared or 'no port'} in the kit's Verilog model); "
                             "iptherm characterises one-output combinational cells")
        if not ports["input"] and not ports["inout"]:
            raise UsageError(f"{name} is a tie cell whose output {' '.join(ports['output'])} is a constant "
                             "(no input in the kit's Verilog model); "
                             "iptherm characterises one-output combinational cells")

        subckt = cellmod.read_subckt(kit.netlist, name)
        _, outputs = cellmod.classify_ports(subckt)
        if len(outputs) != 1:
            raise UsageError(f"{name} has {len(outputs)} outputs ({' '.join(outputs)}); "
                             "iptherm characterises one-output combinational cells")

        kind, shown_by = cellmod.model_kind(kit.verilog, name, primitives)
        if kind != "combinational":
            raise UsageError(f"{name} is a {kind} cell ({shown_by} in the kit's Verilog model); "
                             "iptherm characterises one-output combinational cells")


def check_writable(option, folder, name=None):
    """Make the folder and write into it, so that a bad path is refused before the run and not after it."""
    folder = Path(folder)
    if folder.exists() and not folder.is_dir():
        raise UsageError(f"{option} {folder} is a file, not a folder")
    target = folder / name if name else None
    try:
        folder.mkdir(parents=True, exist_ok=True)
        if target is not None and target.exists():
            # appending nothing leaves the file and its time as they are
            with open(target, "a"):
                pass
        else:
            with tempfile.NamedTemporaryFile(dir=folder, prefix=".iptherm."):
                pass
    except OSError as error:
        raise UsageError(f"{option} {folder} cannot be written ({error.filename}: {error.strerror})") from None


def run_line(command, commit=None):
    """The command, commit and date of this run, for the library's run line."""
    if commit:
        return f"{command} at commit {commit} on {datetime.date.today().isoformat()}"
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=kitmod.PROJECT,
                          capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=kitmod.PROJECT,
                           capture_output=True, text=True)
    commit = head.stdout.strip() if head.returncode == 0 and head.stdout.strip() else "no commit"
    if commit != "no commit" and dirty.stdout.strip():
        commit += " with uncommitted changes"
    return f"{command} at commit {commit} on {datetime.date.today().isoformat()}"


def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except (ValueError, OSError) as error:
        raise UsageError(f"damaged result {path} ({error}); run its cell again with --cells") from None


# DASK CLUSTER
def first_line(error):
    lines = str(error).strip().splitlines()
    return lines[0] if lines else type(error).__name__


def reason(error):
    """Type and first line of an error that a Dask node sent back, which may name its type already."""
    line = first_line(error)
    return line if type(error) is Exception or type(error).__name__ in line else f"{type(error).__name__}: {line}"


def connect(address, kit, build):
    """A client of the Dask scheduler at address, once every worker is shown to run this kit and build."""
    try:
        import distributed
    except ImportError as error:
        raise UsageError(f"--scheduler needs the distributed package ({error}); make setup installs it") from None
    try:
        client = distributed.Client(address, set_as_default=False)
    except (OSError, ValueError) as error:
        raise UsageError(f"--scheduler {address}: no Dask scheduler answers ({first_line(error)})") from None
    try:
        check_workers(client, address, kit, build)
    except BaseException:
        client.close()
        raise
    return client


def check_workers(client, address, kit, build):
    threads = client.nthreads()
    if not threads:
        raise UsageError(f"--scheduler {address}: the scheduler has no worker")
    for worker, count in sorted(threads.items()):
        if count != 1:
            raise UsageError(f"--scheduler {address}: worker {worker} has {count} threads; "
                             "start every worker with --nthreads 1")

    # the scheduler unpickles every job, so it must import iptherm as well as the workers
    try:
        client.run_on_scheduler(worker_folder, str(build / "run"))
    except Exception as error:
        raise UsageError(f"--scheduler {address}: the scheduler cannot run iptherm ({reason(error)})") from None

    # the marker's random name shows that a worker sees this build folder and not one of its own
    ours = ngspice_version()
    files = [kit.spiceinit, kit.netlist] + list(kit.model_files) + list(kit.osdi_files)
    with tempfile.NamedTemporaryFile(dir=build, prefix=".iptherm.scheduler.") as marker:
        facts = client.run(worker_facts, kit.environment(), [str(path) for path in files] + [marker.name],
                           on_error="return")
    for worker, found in sorted(facts.items()):
        if isinstance(found, BaseException):
            raise UsageError(f"--scheduler {address}: worker {worker} cannot run iptherm ({reason(found)})")
        if found["ngspice"] is None:
            raise UsageError(f"--scheduler {address}: worker {worker} finds no ngspice on PATH")
        if found["ngspice"] != ours:
            raise UsageError(f"--scheduler {address}: worker {worker} runs {version_line(found['ngspice'])}, "
                             f"not {version_line(ours)}")
        if marker.name in found["missing"]:
            raise UsageError(f"--scheduler {address}: worker {worker} does not share the build folder {build}")
        if found["missing"]:
            raise UsageError(f"--scheduler {address}: worker {worker} cannot read {found['missing'][0]}; "
                             f"every worker needs the kit under PDK_ROOT={kit.pdk_root}")


def version_line(text):
    return next((line.strip("* ") for line in text.splitlines() if "ngspice-" in line), first_line(text))


def disconnect(client):
    # a client that closes while it reconnects to a lost scheduler logs a traceback of the cancelled attempt,
    # so its logger is held quiet for the close and the run's own line says what happened
    logger = logging.getLogger("distributed.client")
    level = logger.level
    logger.setLevel(logging.CRITICAL + 1)
    try:
        client.close()
    finally:
        logger.setLevel(level)


def cluster_errors():
    """Errors of a Dask cluster that loses a job, as against a job that fails."""
    import distributed
    return distributed.KilledWorker, concurrent.futures.CancelledError


# CHARACTERIZE
def corner_words(corner):
    """Supply and temperature of the corner, and why it is flagged where it lies outside the models' range."""
    words = f"the corner is process {corner.process} at {corner.vdd:g} V and {corner.temp:g} C"
    if corner.extrapolated:
        words += f", outside the models' range because {' and '.join(corner.extrapolation_reasons)}"
    return words


def made_here(result, corner, digest):
    """Where an earlier result was made at other settings or from other kit files, else empty."""
    settings = [("process", corner.process), ("vdd", corner.vdd), ("temp", corner.temp)]
    other = [f"{key} {result.get(key)!r}" for key, value in settings if result.get(key) != value]
    if result.get("kit_digest") != digest:
        other.append("other kit files" if result.get("kit_digest") else "no kit digest")
    return ", ".join(other)


def earlier_results(folder, names, corner, digest):
    """Earlier results in folder of the cells named, and the cells whose result must be run again."""
    found, again = {}, {}
    for name in names:
        path = folder / f"{name}.json"
        if not path.exists():
            continue
        result = read_json(path)
        other = made_here(result, corner, digest)
        if other:
            again[name] = other
        else:
            found[name] = result
    return found, again


def characterize(args):
    corner = corner_from(args)
    args.where = corner.name
    if args.workers is not None and args.workers < 1:
        raise UsageError(f"--workers {args.workers}: give one or more")
    if args.workers is not None and args.scheduler:
        raise UsageError("--workers sizes the local pool; drop it with --scheduler, whose workers run the jobs")
    if args.points_per_deck < 1:
        raise UsageError(f"--points-per-deck {args.points_per_deck}: give one or more")
    kit = kitmod.Kit(args.kit)
    release = kitmod.release_cells()
    wanted = list(dict.fromkeys(args.cells or release))
    check_cells(kit, wanted)

    build = Path(args.build)
    library = Path(args.lib or build / "lib") / f"{library_name(corner.name)}.lib"
    check_writable("--build", build)
    check_writable("--lib", library.parent, library.name)
    if corner.extrapolated:
        print(f"iptherm: {corner.name}: {corner.extrapolation_flag}", file=sys.stderr)

    results = build / "results"
    folder = results / corner.name
    miss_file = folder / "misses.json"
    earlier = read_json(miss_file) if miss_file.exists() else []
    candidates = release + [name for name in wanted if name not in release]
    cluster = contextlib.ExitStack()
    executor, lost = None, ()
    if args.scheduler:
        client = connect(args.scheduler, kit, build)
        cluster.callback(disconnect, client)
        executor, lost = client.get_executor(pure=False), cluster_errors()
    try:
        with cluster, Engine(kit, build=build, workers=args.workers, keep_raw=args.keep_raw,
                             executor=executor) as engine:
            # an earlier result made elsewhere is run again, never merged
            _, again = earlier_results(folder, [n for n in candidates if n not in wanted], corner, engine.kit_digest)
            for name, other in again.items():
                print(f"iptherm: {corner.name}: the earlier result of {name} was made with {other}; "
                      "running it again", file=sys.stderr)
            check_cells(kit, list(again))
            wanted += list(again)
            misses = CornerRun(engine, kit, corner, wanted, results, points_per_deck=args.points_per_deck).run()
            stats = dict(engine.stats)
            digest = engine.kit_digest
    except EngineError as error:
        print(f"iptherm: {error}", file=sys.stderr)
        print(f"iptherm: {corner.name}: the run could not finish; {corner_words(corner)}", file=sys.stderr)
        return EXIT_ERROR
    except lost as error:
        print(f"iptherm: --scheduler {args.scheduler}: the cluster lost a job ({reason(error)})", file=sys.stderr)
        print(f"iptherm: {corner.name}: the run could not finish; {corner_words(corner)}", file=sys.stderr)
        return EXIT_ERROR

    # keep earlier results of cells not asked for this time
    folder.mkdir(parents=True, exist_ok=True)
    kept = misses + [m for m in earlier if m["cell"] not in wanted]
    write_atomic(miss_file, json.dumps(kept, indent=1))
    write_atomic(folder / "corner.json", json.dumps({
        "name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp,
        "model_extrapolation": corner.extrapolation_flag}, indent=1))
    write_atomic(folder / "stats.json", json.dumps(stats, indent=1))

    left_out = sorted({miss["cell"] for miss in kept})
    found, again = earlier_results(folder, [n for n in candidates if n not in left_out], corner, digest)
    if again:
        name, other = next(iter(again.items()))
        raise UsageError(f"{corner.name}: the result of {name} was made with {other}")
    results_in = list(found.values())
    if not results_in:
        for miss in kept:
            print(f"  left out: {miss_row(miss)}", flush=True)
        removed = ""
        if library.exists():
            library.unlink()
            removed = f", and the earlier {library} is removed"
        print(f"iptherm: {corner.name}: no cell is left, so no library is written{removed}; "
              f"{corner_words(corner)}", file=sys.stderr)
        return EXIT_ERROR

    names = " ".join(cell["cell"] for cell in results_in)
    note = (f"generated from ngspice runs by iptherm characterize at corner {corner.name} "
            f"(process {corner.process}, {corner.vdd:g} V, {corner.temp:g} C); cells {names}")
    if left_out:
        note += f"; left out: {' '.join(left_out)}"
    command = args.command or " ".join(["iptherm"] + args.argv)
    write_library(library, kit.header, corner, results_in, note, run_line(command, args.commit))

    print(f"{corner.name}: {len(results_in)} cells in {library}")
    for miss in kept:
        print(f"  left out: {miss_row(miss)}", flush=True)
    if misses:
        print(f"iptherm: {corner.name}: {len(misses)} of the cells asked for are left out, and each must "
              f"stand in signoff/pending; {corner_words(corner)}", file=sys.stderr)
        return EXIT_LEFT_OUT
    return EXIT_BUILT


# DEVICE STUDY
def device(args):
    if args.workers is not None and args.workers < 1:
        raise UsageError(f"--workers {args.workers}: give one or more")
    kit = kitmod.Kit(args.kit)
    build = Path(args.build)
    args.where = f"device study of {' '.join(dict.fromkeys(args.process))}"
    check_writable("--build", build)
    check_writable("--build", build / "device")
    found = []
    with Engine(kit, build=build, workers=args.workers) as engine:
        for process in dict.fromkeys(args.process):
            study = devicemod.run_study(engine, process, kit.model_files)
            data = devicemod.result(study)
            write_atomic(build / "device" / f"{process}.json", json.dumps(data, indent=1))
            found += data["misses"]
            if args.bench:
                for name, value in data["figures"].items():
                    print(f"{name} = {value:.6g}")
                continue
            print(f"mos_{process}: {build / 'device' / f'{process}.json'}")
            for name, value in data["figures"].items():
                print(f"  {name} = {value:.6g}")
    if args.bench:
        return EXIT_BUILT
    for miss in found:
        print(f"  left out: {device_row(miss)}")
    return EXIT_LEFT_OUT if found else EXIT_BUILT


# CROSSOVER STUDY
def crossover(args):
    if args.workers is not None and args.workers < 1:
        raise UsageError(f"--workers {args.workers}: give one or more")
    kit = kitmod.Kit(args.kit)
    wanted = list(dict.fromkeys(args.cells or kitmod.release_cells()))
    check_cells(kit, wanted)
    build = Path(args.build)
    args.where = f"crossover study of {' '.join(dict.fromkeys(args.process))}"
    check_writable("--build", build)
    check_writable("--build", build / "crossover")
    unmet = []
    progress = None if args.bench else (lambda text: print(text, file=sys.stderr, flush=True))
    with Engine(kit, build=build, workers=args.workers) as engine:
        for process in dict.fromkeys(args.process):
            before = dict(engine.stats)
            try:
                data = crossmod.run_study(engine, kit, process, wanted, progress)
                if args.map:
                    data["map"] = crossmod.crossover_map(engine, kit, process, crossmod.MAP_CELL, progress)
            except crossmod.StudyError as error:
                raise UsageError(f"crossover study of {process}: {error}") from None
            data["stats"] = {key: engine.stats[key] - before[key] for key in engine.stats}
            data["run"] = run_line(" ".join(["iptherm"] + args.argv))
            path = build / "crossover" / f"{process}.json"
            write_atomic(path, json.dumps(data, indent=1))
            figures = data["figures"]
            if args.bench:
                for name, value in figures.items():
                    print(f"{name} = {value:.6g}")
                continue
            print(f"crossover {process}: {path}")
            for cell in data["cells"]:
                where = f"{cell['crossover_v']:.4f} V" if cell["found_by_both"] else f"none ({cell['why_none']})"
                print(f"  {cell['cell']}: {where}, from its slowest arc {cell['slowest_arc']}")
            oscillator = data["ring"]
            where = f"{oscillator['crossover_v']:.4f} V" if oscillator["crossover_v"] is not None else \
                f"none (sweep: {oscillator['sweep']}; bisection: {oscillator['bisection']})"
            print(f"  ring of {oscillator['stages']} {oscillator['cell']}: {where}")
            if "worst_difference_mv" in figures:
                print(f"  worst difference of bisection and sweep {figures['worst_difference_mv']:.3f} mV")
            else:
                print("  no arc and no ring has one crossover by both methods, so their agreement is not measured")
            unmet += [f"{cell['cell']} at {process}" for cell in data["cells"] if not cell["found_by_both"]]
    if args.bench:
        return EXIT_BUILT
    if unmet:
        print(f"  left out: iptherm:spec:crossover_cells  unmet: no crossover found by both methods for "
              f"{', '.join(unmet)}")
        return EXIT_LEFT_OUT
    return EXIT_BUILT


# ANALYTIC COMPARISON
def analytic(args):
    if args.workers is not None and args.workers < 1:
        raise UsageError(f"--workers {args.workers}: give one or more")
    kit = kitmod.Kit(args.kit)
    build = Path(args.build)
    args.where = f"analytic comparison of {args.process}"
    check_writable("--build", build / "analytic")
    device = analyticmod.read_device(build, args.process)
    progress = None if args.bench else (lambda text: print(text, file=sys.stderr, flush=True))
    with Engine(kit, build=build, workers=args.workers) as engine:
        data = analyticmod.compare(engine, kit, args.process, device, progress)
    data["run"] = run_line(" ".join(["iptherm"] + args.argv))
    path = build / "analytic" / f"{args.process}.json"
    write_atomic(path, json.dumps(data, indent=1))
    for line in analyticmod.lines(data, path, args.bench):
        print(line)
    return EXIT_BUILT


# K FACTORS
K_DCALC_AT = (0.9, 125.0)   # far from every nominal, where rise and fall factors differ most


def k_rungs(path):
    """Cells and rungs of a committed k library, from its factors and its operating_conditions."""
    library = klibmod.libread.read(path)
    corner = kmod.library_corner(library)
    found = kmod.range_conditions(library, corner)
    temp_rung = max(abs(temp - corner.temp) for _, temp in found)
    volt_rung = round(max(abs(vdd - corner.vdd) for vdd, _ in found) / corner.vdd * 100, 6)
    if temp_rung not in kmod.rungs("temp") or volt_rung not in kmod.rungs("volt"):
        raise UsageError(f"{path}: range of {temp_rung:g} C and {volt_rung:g}% is no pair of rungs of the ladders")
    return corner, sorted(klibmod.read_k_factors(path)), temp_rung, volt_rung


def k_gate(engine, kit, paths, progress):
    gates = []
    for path in paths:
        try:
            gates.append(kmod.gate_library(engine, kit, path, progress))
        except (kmod.KError, klibmod.KLibraryError, klibmod.libread.LibertyError) as error:
            raise UsageError(f"gate of {path}: {error}") from None
    return gates


def k_written(path, factors):
    """The k factors read back from the library, which must equal the fit exactly, and OpenSTA's derating of one
    arc of the first cell far from nominal."""
    try:
        written = klibmod.read_k_factors(path)
    except (klibmod.KLibraryError, klibmod.libread.LibertyError) as error:
        raise UsageError(f"{path}: {error}") from None
    for cell, values in factors.items():
        for key, value in values.items():
            if written.get(cell, {}).get(key) != value:
                raise UsageError(f"{path}: {cell} {key} reads back as {written.get(cell, {}).get(key)!r}, "
                                 f"not the fitted {value!r}")
    if sorted(written) != sorted(factors):
        raise UsageError(f"{path}: holds k factors of {sorted(written)}, not of {sorted(factors)}")
    cell = next(iter(factors))
    pins = klibmod.libread.read(path).one("cell", cell).find("pin")
    pin = next(group.args[0] for group in pins if group.attributes.get("direction") == "input")
    check = klibmod.dcalc_check(path, cell, pin, *K_DCALC_AT, factors=factors[cell])
    if check["problems"]:
        raise UsageError(f"{path}: OpenSTA derates {cell} {pin} otherwise: {check['problems'][0]}")
    return {"cell": cell, "pin": pin, "voltage": K_DCALC_AT[0], "temperature": K_DCALC_AT[1],
            "worst_pct": check["worst_pct"]}


def kfactor(args):
    if args.workers is not None and args.workers < 1:
        raise UsageError(f"--workers {args.workers}: give one or more")
    kit = kitmod.Kit(args.kit)
    build = Path(args.build)
    check_writable("--build", build / "kfactor")
    progress = None if args.bench else (lambda text: print(text, file=sys.stderr, flush=True))
    line = run_line(" ".join(["iptherm"] + args.argv))
    if args.gate:
        args.where = "k factor gate"
        with Engine(kit, build=build, workers=args.workers) as engine:
            gates = k_gate(engine, kit, args.gate, progress)
        for gate in gates:
            gate["run"] = line
            write_atomic(build / "kfactor" / f"gate_{gate['corner']}.json", json.dumps(gate, indent=1))
        worst = max((item for gate in gates for item in gate["worst"].values()), key=lambda item: item["error"])
        figures = {"k_libraries": len(gates), "k_gate_items": sum(gate["items"] for gate in gates),
                   "k_gate_worst_bound": worst["error"],
                   "k_gate_cells_missed": sum(len(gate["missed"]) for gate in gates)}
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        if not args.bench:
            print(f"worst: {worst['cell']} {worst['pin']} {worst['table']} at {worst['vdd']:.10g} V, "
                  f"{worst['temp']:g} C, {worst['transition_ns']:g} ns, {worst['load_pf']:g} pF: "
                  f"{worst['error']:.3f} of the bound")
        return EXIT_BUILT if not figures["k_gate_cells_missed"] else EXIT_ERROR

    if args.corner not in kmod.NOMINALS:
        raise UsageError(f"--corner {args.corner}: k factors are fitted at {', '.join(kmod.NOMINALS)}")
    corner = kitmod.find_corner(args.corner)
    args.where = f"k factors at {corner.name}"
    folder = Path(args.lib) if args.lib else build / "lib"
    nominal = folder / f"{library_name(corner.name)}.lib"
    if not nominal.exists():
        raise UsageError(f"{nominal}: no nominal library; characterise {corner.name} first")
    cells = list(dict.fromkeys(args.cells or kitmod.release_cells()))
    temp_rungs, volt_rungs = kmod.rungs("temp"), kmod.rungs("volt")
    if args.rungs_from:
        committed, cells, temp_rung, volt_rung = k_rungs(args.rungs_from)
        if committed.name != corner.name:
            raise UsageError(f"--rungs-from {args.rungs_from} is a k library of {committed.name}, not {corner.name}")
        temp_rungs, volt_rungs = (temp_rung,), (volt_rung,)
    check_cells(kit, cells)
    out = folder / f"{library_name(corner.name)}_k.lib"
    check_writable("--lib", folder)
    with Engine(kit, build=build, workers=args.workers) as engine:
        try:
            record = kmod.fit_corner(engine, kit, corner, cells, temp_rungs, volt_rungs, nominal, progress)
        except (kmod.KError, kmod.kfit.FitError, klibmod.libread.LibertyError) as error:
            raise UsageError(f"k factors at {corner.name}: {error}") from None
        record["run"] = line
        left_out = sorted(record["range"]["left_out"])
        missed = []
        if "factors" in record:
            note = args.command or " ".join(["iptherm"] + args.argv)
            klibmod.write_k_library(nominal, out, record["factors"], record["conditions"], record["range_note"],
                                    run_line(note, args.commit))
            record["dcalc"] = k_written(out, record["factors"])
            gate, = k_gate(engine, kit, [out], progress)
            record["gate"] = gate
            missed = gate["missed"]
            if missed:
                kept = {cell: k for cell, k in record["factors"].items() if cell not in missed}
                if kept:
                    klibmod.write_k_library(nominal, out, kept, record["conditions"], record["range_note"],
                                            run_line(note, args.commit))
                    record["dcalc"] = k_written(out, kept)
                else:
                    out.unlink()
        elif out.exists():
            out.unlink()
        rows = [(cell, kmod.left_out_row(record, cell)) for cell in left_out]
        rows += [(cell, kmod.miss_row(corner.name, record["gate"]["worst"][cell])) for cell in missed]
        record["misses"] = [{"kind": "k", "cell": cell, "corner": corner.name, "row": row} for cell, row in rows]

        # a library that lost cells may be one that ABC cannot map
        if out.exists():
            try:
                problems = kmod.mapping_problems(out, build / "kfactor" / "map" / corner.name)
            except kmod.flow.FlowError as error:
                raise UsageError(f"mapping {out}: {error}") from None
            if problems:
                out.unlink()
                kept = [cell for cell in record["factors"] if cell not in missed]
                row = kmod.unmapped_row(corner.name, kept, problems)
                record["unmapped"] = problems
                record["misses"].append({"kind": "k_library", "corner": corner.name, "row": row})
                rows.append((None, row))
        write_atomic(build / "kfactor" / f"{corner.name}.json", json.dumps(record, indent=1))
    chosen = record["range"]
    if chosen["temp_rung"] is None:
        print(f"kfactor {corner.name}: no cell holds at the smallest rungs, so no k library is written")
    elif "unmapped" in record:
        print(f"kfactor {corner.name}: no k library is written, because Yosys cannot map with the cells that hold")
    else:
        print(f"kfactor {corner.name}: {out}, range {chosen['temp_rung']:g} C and {chosen['volt_rung']:g}%")
    for _, row in rows:
        print(f"  left out: {row}")
    return EXIT_LEFT_OUT if rows else EXIT_BUILT


# DERATING STUDY
def derating(args):
    build = Path(args.build)
    args.where = "derating study"
    check_writable("--build", build / "derating")
    try:
        study = deratingmod.run_study(record=Path(args.record))
        study["paths"] = derpathsmod.paths(derpathsmod.committed_k_libraries(), derpathsmod.targets(),
                                           build / "derating" / "paths")
    except (deratingmod.DeratingError, derpathsmod.PathsError, kitmod.KitError) as error:
        raise UsageError(f"derating study: {error}") from None
    read = {pair["target_path"] for pair in study["k_pairs"] + study["interpolation"]}
    read |= {str(deratingmod.library_path(name, suffix="_k")) for name in kmod.NOMINALS}
    read |= {str(deratingmod.library_path(name)) for name in deratingmod.SHIPPED}
    study["digests"] = {str(Path(path).resolve().relative_to(kitmod.PROJECT)): file_digest(path)
                        for path in sorted(read)}
    study["run"] = run_line(" ".join(["iptherm"] + args.argv))
    path = build / "derating" / "study.json"
    write_atomic(path, json.dumps(study, indent=1))
    figures, paths = study["figures"], study["paths"]["summary"]
    print(f"derating: {path}")
    print(f"  {figures['pairs_k']} k pairs, worst {figures['worst_k_pct']:.1f}% ({figures['worst_k_pair']}); "
          f"interpolation at 1.35 V, worst {figures['worst_interpolation_pct']:.1f}%")
    print(f"  direction of temperature wrong in {figures['direction_wrong']} of {figures['direction_entries']} "
          f"arc, supply and slope entries")
    print(f"  {paths['pairs']} paths, worst {paths['worst_error_pct']:+.2f}% ({paths['worst_design']} at "
          f"{paths['worst_target']})")
    return EXIT_BUILT


def file_digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


# PATH REPLAY
def replay(args):
    args.where = "path replay"
    return replaymod.command(args, run_line(" ".join(["iptherm"] + args.argv)))


def device_row(miss):
    """A device miss as a row of signoff/pending, with its measured error."""
    return (f"plan:device:{miss['device']}/L{miss['length_um']:g}/{miss['process']}  "
            f"{miss['law']} law {miss['error']} off the extraction at the check temperatures")


def miss_row(miss):
    """The miss as a row of signoff/pending, with its measured error where a table missed."""
    key = f"iptherm:liberty:{miss['cell']}/{miss['corner']}/present"
    if "error" not in miss:
        return f"{key}  failed: {miss.get('reason', '').splitlines()[0]}"
    error = miss["error"]
    table, simulated = error["table_value"], error["ngspice_value"]
    unit = "fJ" if error["table"].endswith("_power") else "ps"
    return (f"{key}  left out whole: {miss['pin']} {error['group']} {error['table']} "
            f"{100 * abs(table - simulated) / abs(simulated):.1f}% off ngspice "
            f"({1e3 * table:.4g} against {1e3 * simulated:.4g} {unit}) "
            f"at {error['transition_ns']:.4g} ns, {error['load_pf']:.4g} pF")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="iptherm")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("characterize", help="characterise cells at one corner into build/lib")
    run.add_argument("--corner", help="a corner of the specification, by name")
    run.add_argument("--process", choices=sorted(kitmod.PROCESS_PREFIX))
    run.add_argument("--vdd", help="supply, V")
    run.add_argument("--temp", help="temperature, C")
    run.add_argument("--cells", nargs="+")
    run.add_argument("--kit", default=kitmod.KIT_NAME)
    run.add_argument("--build", default=str(kitmod.PROJECT / "build"))
    run.add_argument("--workers", type=int)
    run.add_argument("--scheduler", help="address of a Dask scheduler whose workers run the jobs, in place of "
                     "the local pool")
    run.add_argument("--keep-raw", action="store_true")
    run.add_argument("--points-per-deck", type=int, default=POINTS_PER_DECK,
                     help="transients that share one ngspice process and model load")
    run.add_argument("--lib", help="folder for the library; default BUILD/lib")
    run.add_argument("--command", help="command named on the library's run line; default this one")
    run.add_argument("--commit", help="commit named on the run line, where a caller took it before the run")
    run.set_defaults(action=characterize)

    study = commands.add_parser("device", help="threshold, mobility and ZTC of the LV MOSFETs")
    study.add_argument("--process", nargs="+", default=["tt"], choices=sorted(kitmod.PROCESS_PREFIX))
    study.add_argument("--kit", default=kitmod.KIT_NAME)
    study.add_argument("--build", default=str(kitmod.PROJECT / "build"))
    study.add_argument("--workers", type=int)
    study.add_argument("--bench", action="store_true", help="print only the figures, as name = value")
    study.set_defaults(action=device)

    cross = commands.add_parser("crossover", help="supply at which each cell's delay stops depending on temperature")
    cross.add_argument("--process", nargs="+", default=["tt"], choices=sorted(kitmod.PROCESS_PREFIX))
    cross.add_argument("--cells", nargs="+")
    cross.add_argument("--kit", default=kitmod.KIT_NAME)
    cross.add_argument("--build", default=str(kitmod.PROJECT / "build"))
    cross.add_argument("--workers", type=int)
    cross.add_argument("--map", action="store_true", help="also the crossover of inv_1 at every point of the kit's grid")
    cross.add_argument("--bench", action="store_true", help="print only the figures, as name = value")
    cross.set_defaults(action=crossover)

    compared = commands.add_parser("analytic", help="inverter delay equations 7 to 9 fitted to sg13g2_inv_1")
    compared.add_argument("--process", default="tt", choices=sorted(kitmod.PROCESS_PREFIX))
    compared.add_argument("--kit", default=kitmod.KIT_NAME)
    compared.add_argument("--build", default=str(kitmod.PROJECT / "build"),
                          help="folder of the device result, the cache and build/analytic")
    compared.add_argument("--workers", type=int)
    compared.add_argument("--bench", action="store_true", help="print only the figures, as name = value")
    compared.set_defaults(action=analytic)

    replayed = commands.add_parser("replay", help="worst paths of every design rebuilt in ngspice from the kit's cells")
    replaymod.add_arguments(replayed)
    replayed.set_defaults(action=replay)

    scaled = commands.add_parser("kfactor", help="k_volt and k_temp fitted at a process nominal into a _k library")
    scaled.add_argument("--corner", help="one of " + ", ".join(kmod.NOMINALS))
    scaled.add_argument("--cells", nargs="+")
    scaled.add_argument("--rungs-from", help="a committed k library whose cells and rungs the fit takes")
    scaled.add_argument("--gate", nargs="+", help="k libraries to gate against direct runs, in place of a fit")
    scaled.add_argument("--kit", default=kitmod.KIT_NAME)
    scaled.add_argument("--build", default=str(kitmod.PROJECT / "build"))
    scaled.add_argument("--workers", type=int)
    scaled.add_argument("--lib", help="folder of the nominal library and the k library; default BUILD/lib")
    scaled.add_argument("--command", help="command named on the library's run line; default this one")
    scaled.add_argument("--commit", help="commit named on the run line, where a caller took it before the run")
    scaled.add_argument("--bench", action="store_true", help="print only the figures, as name = value")
    scaled.set_defaults(action=kfactor)

    derated = commands.add_parser("derating", help="k derating and interpolation in supply against "
                                  "re-characterised libraries")
    derated.add_argument("--build", default=str(kitmod.PROJECT / "build"))
    derated.add_argument("--record", default=str(kitmod.PROJECT / "build" / "crossover" / "tt.json"),
                         help="the crossover study's record, for the direction of temperature")
    derated.set_defaults(action=derating)

    args = parser.parse_args(argv)
    args.argv = list(sys.argv[1:] if argv is None else argv)
    previous = signal.signal(signal.SIGTERM, raise_stopped)
    try:
        return args.action(args)
    except (UsageError, kitmod.KitError, cellmod.CellError, EngineError, devicemod.ExtractionError,
            analyticmod.AnalyticError) as error:
        print(f"iptherm: {error}", file=sys.stderr)
        return EXIT_ERROR
    except (KeyboardInterrupt, Stopped) as stop:
        signum = stop.signum if isinstance(stop, Stopped) else signal.SIGINT
        print(f"iptherm: {getattr(args, 'where', args.command)}: stopped by {signal.Signals(signum).name}; "
              f"{cache_count(args.build)} jobs are in the cache under {args.build}, and the next run resumes "
              "from them", file=sys.stderr)
        return 128 + signum
    finally:
        signal.signal(signal.SIGTERM, previous)


if __name__ == "__main__":
    sys.exit(main())
