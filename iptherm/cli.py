import argparse
import json
import sys
from pathlib import Path

from . import kit as kitmod
from .characterize import CornerRun
from .engine import Engine, EngineError
from .liberty import library_name, write_library


def characterize(args):
    kit = kitmod.Kit(args.kit)
    corner = kitmod.find_corner(args.corner, args.process, args.vdd, args.temp)
    release = kitmod.release_cells()
    wanted = args.cells or release
    build = Path(args.build)
    results = build / "results"
    with Engine(kit, build=build, workers=args.workers, keep_raw=args.keep_raw) as engine:
        misses = CornerRun(engine, kit, corner, wanted, results).run()
        stats = dict(engine.stats)

    # keep earlier results of cells not asked for this time
    folder = results / corner.name
    miss_file = folder / "misses.json"
    earlier = json.loads(miss_file.read_text()) if miss_file.exists() else []
    misses += [m for m in earlier if m["cell"] not in wanted]
    miss_file.write_text(json.dumps(misses, indent=1))

    cells = []
    for name in release + [c for c in wanted if c not in release]:
        path = folder / f"{name}.json"
        if path.exists():
            cells.append(json.loads(path.read_text()))
    names = " ".join(cell["cell"] for cell in cells)
    note = (f"generated from ngspice runs by iptherm characterize at corner {corner.name} "
            f"(process {corner.process}, {corner.vdd:g} V, {corner.temp:g} C); cells {names}")
    library = build / "lib" / f"{library_name(corner.name)}.lib"
    write_library(library, kit.header, corner, cells, note)
    (folder / "stats.json").write_text(json.dumps(stats, indent=1))

    print(f"{corner.name}: {len(cells)} cells in {library}")
    for miss in misses:
        print(f"  left out: {miss_row(miss)}")
    return 0


def miss_row(miss):
    """The miss as a row of signoff/pending, with its measured error."""
    if miss["kind"] == "cell":
        reason = miss.get("reason", "").splitlines()[0]
        return f"iptherm:liberty:{miss['cell']}/{miss['corner']}/present  failed: {reason}"
    error = miss["error"]
    table, simulated = error["table_value"], error["ngspice_value"]
    unit, scale = ("fJ", 1e3) if error["table"].endswith("_power") else ("ps", 1e3)
    return (f"plan:miss:{miss['cell']}/{miss['pin']}/{miss['corner']}  {error['group']} {error['table']} "
            f"{100 * abs(table - simulated) / abs(simulated):.1f}% off ngspice "
            f"({scale * table:.4g} against {scale * simulated:.4g} {unit}) "
            f"at {error['transition_ns']:.4g} ns, {error['load_pf']:.4g} pF")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="iptherm")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("characterize", help="characterise cells at one corner into build/lib")
    run.add_argument("--corner", help="a corner of the specification, by name")
    run.add_argument("--process", choices=sorted(kitmod.PROCESS_PREFIX))
    run.add_argument("--vdd", type=float)
    run.add_argument("--temp", type=float)
    run.add_argument("--cells", nargs="+")
    run.add_argument("--kit", default=kitmod.KIT_NAME)
    run.add_argument("--build", default=str(kitmod.PROJECT / "build"))
    run.add_argument("--workers", type=int)
    run.add_argument("--keep-raw", action="store_true")
    args = parser.parse_args(argv)
    try:
        return characterize(args)
    except (kitmod.KitError, EngineError) as error:
        print(f"iptherm: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
