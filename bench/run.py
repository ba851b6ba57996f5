import argparse
import datetime
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from iptherm import nldm  # noqa: E402
sys.path.insert(0, str(Path(__file__).resolve().parent))
import ci  # noqa: E402
from iptherm.cli import EXIT_BUILT, EXIT_LEFT_OUT, miss_row  # noqa: E402

RELEASE_CELLS = ("sg13g2_inv_1", "sg13g2_nand2_2", "sg13g2_o21ai_1", "sg13g2_a22oi_1", "sg13g2_xnor2_1",
                 "sg13g2_mux2_1", "sg13g2_buf_8")
BUILT_CORNERS = ("typ_1p20V_25C", "typ_0p90V_125C")
COMPARED_CELLS = ("sg13g2_nand2_2", "sg13g2_o21ai_1")
PER_POINT_CELL = "sg13g2_o21ai_1"
PER_POINT_CORNER = "typ_1p20V_25C"
CI_CORNERS = ("typ_1p20V_25C", "typ_0p90V_125C", "slow_1p08V_m40C")
CI_CORES = 2
CI_CPUS = "0,1"
ARC_KEYS = ("pin", "index_1", "index_2", "rounds", "transients", "worst_probe", "states")
STAT_KEYS = ("jobs", "points", "spice_seconds")
PAST_CAP_HEADING = "## Past the cap"     # bench/past_cap.py
CROSSOVER_HEADING = "## Crossover study"     # bench/crossover.py
PROFILE_HEADING = "## Profile"     # bench/spiceprofile.py
LEVERS_HEADING = "## Levers"     # bench/levers.py
RELEASE_HEADING = "## Release cells, new code"


class BenchError(RuntimeError):
    pass


@dataclass
class Run:
    wall: float = 0.0
    cpu: float = 0.0
    stats: dict = field(default_factory=lambda: dict.fromkeys(STAT_KEYS, 0))
    results: dict = field(default_factory=dict)
    misses: list = field(default_factory=list)
    points: int = 0     # table points, summed over corners where a cell's results overwrite each other


# RESULT FILES
def load_json(path, what):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise BenchError(f"{what} {path} is missing") from None
    except (OSError, ValueError) as error:
        raise BenchError(f"{what} {path} cannot be read ({error})") from None


def load_result(path):
    result = load_json(path, "results file")
    arcs = result.get("arcs") if isinstance(result, dict) else None
    if not isinstance(arcs, list) or not all(isinstance(arc, dict) and all(key in arc for key in ARC_KEYS)
                                             for arc in arcs):
        raise BenchError(f"results file {path} is garbled: each arc needs {', '.join(ARC_KEYS)}")
    return result


def load_stats(path):
    stats = load_json(path, "stats file")
    if not isinstance(stats, dict) or any(key not in stats for key in STAT_KEYS):
        raise BenchError(f"stats file {path} is garbled: it needs {', '.join(STAT_KEYS)}")
    return stats


def load_misses(path):
    misses = load_json(path, "misses file")
    if not isinstance(misses, list) or not all(isinstance(miss, dict) and "cell" in miss for miss in misses):
        raise BenchError(f"misses file {path} is garbled: it must be a list of misses")
    return misses


# FIGURES OF A RESULT
def grid(arc):
    return f"{len(arc['index_1'])}x{len(arc['index_2'])}"


def table_points(result):
    return sum(len(arc["index_1"]) * len(arc["index_2"]) * len(arc["states"]) for arc in result["arcs"])


def side_states(result):
    return sum(len(arc["states"]) for arc in result["arcs"])


def capped(arcs, limit=nldm.MAX_VALUES):
    return sum(1 for arc in arcs if max(len(arc["index_1"]), len(arc["index_2"])) >= limit)


def full_rounds(arcs, limit=nldm.MAX_ROUNDS):
    return sum(1 for arc in arcs if arc["rounds"] >= limit)


def same_axes(first, second, tolerance=1e-12):
    def same(a, b):
        return len(a) == len(b) and all(abs(x - y) <= tolerance * max(abs(x), abs(y), 1.0) for x, y in zip(a, b))
    return same(first["index_1"], second["index_1"]) and same(first["index_2"], second["index_2"])


def arc_row(corner, cell, arc):
    states = len(arc["states"])
    points = len(arc["index_1"]) * len(arc["index_2"])
    probes = arc["transients"] - 2 * points * states
    return (corner, cell, arc["pin"], states, grid(arc), arc["rounds"], arc["transients"] / states,
            probes / states, 100 * arc["worst_probe"]["ratio"])


# CI ESTIMATE
def state_seconds(measured):
    """Mean over corners of CPU seconds per side state, by cell, from (cell, corner, cpu, states)."""
    shares = {}
    for cell, _, cpu, states in measured:
        shares.setdefault(cell, []).append(cpu / states)
    return {cell: sum(values) / len(values) for cell, values in shares.items()}


def state_counts(measured):
    counts = {}
    for cell, _, _, states in measured:
        counts[cell] = max(counts.get(cell, 0), states)
    return counts


def ci_estimate(per_state, counts, corners, cores):
    cpu = corners * sum(per_state[cell] * counts[cell] for cell in per_state)
    return cpu, cpu / cores


# COMMANDS
def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(command, cwd=ROOT, env=None, accept=(0,)):
    started, cpu = time.monotonic(), child_seconds()
    result = subprocess.run([str(part) for part in command], cwd=cwd, env=env, capture_output=True, text=True)
    if result.returncode not in accept:
        raise BenchError(f"{' '.join(str(part) for part in command)} exited with {result.returncode}\n"
                         f"{result.stdout}{result.stderr}")
    return time.monotonic() - started, child_seconds() - cpu, result.returncode


def characterize(code, build, corner, cells, workers, points_per_deck=None, cpus=None):
    command = [sys.executable, "-m", "iptherm.cli", "characterize", "--corner", corner, "--workers", workers,
               "--build", build, "--cells", *cells]
    if points_per_deck:
        command += ["--points-per-deck", points_per_deck]
    if cpus:
        command = ["taskset", "-c", cpus, *command]
    # the old code must not pick up the work tree's package
    env = dict(os.environ, PYTHONPATH=str(code))
    wall, cpu, _ = run(command, cwd=code, env=env, accept=(EXIT_BUILT, EXIT_LEFT_OUT))

    folder = Path(build) / "results" / corner
    misses = [miss for miss in load_misses(folder / "misses.json") if miss["cell"] in cells]
    dropped = {miss["cell"] for miss in misses if miss.get("kind") == "cell"}
    results = {cell: load_result(folder / f"{cell}.json") for cell in cells if cell not in dropped}
    points = sum(table_points(result) for result in results.values())
    return Run(wall, cpu, load_stats(folder / "stats.json"), results, misses, points)


def combine(runs):
    total = Run()
    for part in runs:
        total.wall += part.wall
        total.cpu += part.cpu
        for key in STAT_KEYS:
            total.stats[key] += part.stats[key]
        total.results.update(part.results)
        total.misses += part.misses
        total.points += part.points
    return total


def points_of(part):
    return part.points


def clear(build, folders):
    for name in folders:
        shutil.rmtree(Path(build) / name, ignore_errors=True)


def export(commit, folder):
    folder.mkdir(parents=True)
    archive = subprocess.Popen(["git", "archive", commit], cwd=ROOT, stdout=subprocess.PIPE)
    unpack = subprocess.run(["tar", "-x", "-C", str(folder)], stdin=archive.stdout)
    archive.stdout.close()
    if archive.wait() != 0 or unpack.returncode != 0:
        raise BenchError(f"git archive {commit} could not be unpacked into {folder}")


def deck_size(code):
    match = re.search(r"^POINTS_PER_DECK = (\d+)", (code / "iptherm" / "characterize.py").read_text(), re.M)
    return int(match.group(1)) if match else None


def git(*words):
    return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True).stdout.strip()


def commit_name():
    dirty = git("status", "--porcelain", "--untracked-files=no")
    return (git("rev-parse", "--short", "HEAD") or "no commit") + (" with uncommitted changes" if dirty else "")


# REPORT PIECES
TOTALS_HEAD = ["| corner | wall s | CPU s | ngspice share | decks | transients | table points "
               "| CPU s per table point |",
               "|---|---|---|---|---|---|---|---|"]


def count(number, word):
    return f"{number} {word}" if number == 1 else f"{number} {word}s"


def per(value, number, digits=3):
    return f"{value / number:.{digits}f}" if number else "n/a"


def totals_row(first, part):
    points = points_of(part)
    share = f"{100 * part.stats['spice_seconds'] / part.cpu:.0f}%" if part.cpu else "n/a"
    return (f"| {first} | {part.wall:.1f} | {part.cpu:.1f} | {share} | {part.stats['jobs']} "
            f"| {part.stats['points']} | {points} | {per(part.cpu, points)} |")


def miss_lines(misses):
    return [f"- `{miss_row(miss)}`" for miss in misses]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bench/run.py")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--baseline", default="3e2e7aa", help="commit of the old code")
    parser.add_argument("--build", default=str(ROOT / "build"))
    parser.add_argument("--out", default=str(ROOT / "reports" / "bench.md"))
    parser.add_argument("--cells", nargs="+", default=list(RELEASE_CELLS))
    parser.add_argument("--corners", nargs="+", default=list(BUILT_CORNERS))
    parser.add_argument("--sample", action="store_true",
                        help=f"also run the CI sample of {len(CI_CORNERS)} corners on cores {CI_CPUS}")
    args = parser.parse_args(argv)
    out = Path(args.out)
    before = earlier_costs(out.read_text()) if out.exists() else None
    try:
        text = bench(args, argv if argv is not None else sys.argv[1:], before)
    except BenchError as error:
        sys.exit(f"bench: {error}")
    out.parent.mkdir(parents=True, exist_ok=True)
    # sections written by bench/ci.py and bench/past_cap.py
    for heading in (ci.HEADING, PAST_CAP_HEADING, CROSSOVER_HEADING, PROFILE_HEADING, LEVERS_HEADING):
        kept = ci.section_of(out.read_text(), heading) if out.exists() else []
        if kept:
            text = ci.replace_section(text, heading, kept)
    out.write_text(text)
    print(text)


def earlier_costs(text):
    """Run line and CPU seconds per table point by corner of the report that this run replaces."""
    run_line = next((line for line in text.splitlines() if line.startswith("Run: `python bench/run.py")), None)
    section = ci.section_of(text, RELEASE_HEADING)
    costs = {}
    for line in section:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) == 8 and re.fullmatch(r"\d+\.\d+", cells[-1]):
            costs[cells[0]] = (float(cells[2]), int(cells[6]))
    return (run_line, costs) if run_line and costs else None


def bench(args, argv, before=None):
    build = Path(args.build).resolve()
    own = build / "bench"
    workers = args.workers
    compared = [cell for cell in COMPARED_CELLS if cell in args.cells]
    point_cell = PER_POINT_CELL if PER_POINT_CELL in args.cells else args.cells[0]
    point_corner = PER_POINT_CORNER if PER_POINT_CORNER in args.corners else args.corners[0]
    baseline = git("rev-parse", "--short", f"{args.baseline}^{{commit}}")
    if not baseline:
        raise BenchError(f"--baseline {args.baseline} names no commit")
    started = datetime.date.today().isoformat()
    commit = commit_name()

    clear(build, ("cache", "results", "lib", "device"))
    clear(own, ("baseline", "old", "new", "per-point", "per-deck", "sample"))
    export(baseline, own / "baseline")

    # OLD AND NEW CODE
    side = {}
    if compared:
        for label, code in (("old", own / "baseline"), ("new", ROOT)):
            for corner in args.corners:
                side[label, corner] = characterize(code, own / label, corner, compared, workers)

    # RELEASE CELLS, ONE COMMAND PER CELL
    release = {}
    for corner in args.corners:
        for cell in args.cells:
            release[corner, cell] = characterize(ROOT, build, corner, [cell], workers)

    # ONE POINT PER DECK
    per_point = characterize(ROOT, own / "per-point", point_corner, [point_cell], workers, points_per_deck=1)
    per_deck = characterize(ROOT, own / "per-deck", point_corner, [point_cell], workers)

    # CI SAMPLE
    sample = {}
    if args.sample:
        for corner in CI_CORNERS:
            sample[corner] = characterize(ROOT, own / "sample", corner, args.cells, CI_CORES, cpus=CI_CPUS)

    # DEVICE STUDY
    study = [sys.executable, "-m", "iptherm.cli", "device", "--process", "tt", "--workers", workers,
             "--build", build]
    device_runs = [run(study, accept=(EXIT_BUILT, EXIT_LEFT_OUT)), run(study, accept=(EXIT_BUILT, EXIT_LEFT_OUT))]

    # SIGNOFF
    signoff = None
    if build == (ROOT / "build").resolve():
        started_signoff = time.monotonic()
        status = subprocess.run(["signoff", "run", "signoff/iptherm.toml"], cwd=ROOT,
                                capture_output=True, text=True).returncode
        signoff = (time.monotonic() - started_signoff, status, build / "signoff" / "iptherm" / "report.json")

    lines = ["# Characterisation benchmark", "",
             f"Run: `{' '.join([Path(sys.executable).name, 'bench/run.py', *argv])}` on commit {commit}, "
             f"{len(os.sched_getaffinity(0))} cores with {workers} workers, {started}, from empty caches.", ""]
    if commit_name() != commit:
        lines += [f"The tree changed during the run (at its end: {commit_name()}).", ""]
    lines += side_by_side(args, side, compared, baseline, own)
    lines += release_section(args, release, build, before)
    lines += per_point_section(point_cell, point_corner, per_point, per_deck)
    lines += ci_section(args, release, sample)
    lines += device_section(device_runs)
    lines += signoff_section(signoff, build)
    return "\n".join(lines) + "\n"


def side_by_side(args, side, compared, baseline, own):
    lines = ["## Old and new code", ""]
    if not compared:
        return lines + [f"Not run: none of {', '.join(COMPARED_CELLS)} was among the cells asked for.", ""]
    old_size, new_size = deck_size(own / "baseline"), deck_size(ROOT)
    lines += [f"The old code is commit {baseline} ({old_size} transients per deck) and the new code is the work "
              f"tree ({new_size} per deck). Both characterised {' and '.join(compared)} from an empty cache, "
              "one command per corner.", "",
              "| code | " + TOTALS_HEAD[0][2:], "|---" + TOTALS_HEAD[1]]
    for label in ("old", "new"):
        for corner in args.corners:
            lines.append(f"| {label} " + totals_row(corner, side[label, corner]))
    lines += ["", "| corner | old CPU s per table point | new CPU s per table point | new over old |",
              "|---|---|---|---|"]
    groups = [(corner, side["old", corner], side["new", corner]) for corner in args.corners]
    if len(args.corners) > 1:
        groups.append(("all", combine(side["old", c] for c in args.corners),
                       combine(side["new", c] for c in args.corners)))
    for name, old, new in groups:
        old_cost = old.cpu / points_of(old) if points_of(old) else None
        new_cost = new.cpu / points_of(new) if points_of(new) else None
        ratio = f"{new_cost / old_cost:.2f}" if old_cost and new_cost else "n/a"
        lines.append(f"| {name} | {per(old.cpu, points_of(old))} | {per(new.cpu, points_of(new))} | {ratio} |")

    rows, differ = [], 0
    for corner in args.corners:
        old, new = side["old", corner].results, side["new", corner].results
        for cell in compared:
            old_arcs = {arc["pin"]: arc for arc in old.get(cell, {"arcs": []})["arcs"]}
            new_arcs = {arc["pin"]: arc for arc in new.get(cell, {"arcs": []})["arcs"]}
            for pin in dict.fromkeys([*old_arcs, *new_arcs]):
                first, second = old_arcs.get(pin), new_arcs.get(pin)
                same = bool(first and second and same_axes(first, second))
                differ += not same
                rows.append(f"| {corner} | {cell} | {pin} | {grid(first) if first else 'none'} "
                            f"| {grid(second) if second else 'none'} | {'yes' if same else 'no'} |")
    verdict = (f"Old and new code end on the same grid for every arc ({count(len(rows), 'arc')})." if not differ
               else f"{differ} of {count(len(rows), 'arc')} end on a different grid (other axis values, or another "
               "size).")
    lines += ["", verdict, "", "| corner | cell | pin | old grid | new grid | same axes |", "|---|---|---|---|---|---|",
              *rows]
    old_misses = [miss for corner in args.corners for miss in side["old", corner].misses]
    new_misses = [miss for corner in args.corners for miss in side["new", corner].misses]
    for label, misses in (("old", old_misses), ("new", new_misses)):
        if misses:
            lines += ["", f"The {label} code left out:", "", *miss_lines(misses)]
    return lines + [""]


def release_section(args, release, build, before=None):
    lines = ["## Release cells, new code", "",
             f"The new code characterised {count(len(args.cells), 'cell')} ({', '.join(args.cells)}) into {build}, "
             "each cell as its own command, one after the other, so that each cell's CPU time is its own. "
             "A corner's figures are the sums over its cells.", "", *TOTALS_HEAD]
    corners = {corner: combine(release[corner, cell] for cell in args.cells) for corner in args.corners}
    for corner, part in corners.items():
        lines.append(totals_row(corner, part))
    total = combine(corners.values())
    lines += ["", f"Over the {count(len(corners), 'corner')}: {per(total.cpu, points_of(total))} CPU s per table "
              "point."]
    if before:
        run_line, costs = before
        lines += ["", f"The report that this run replaced gave these figures ({run_line[5:].rstrip('.')}):", "",
                  "| corner | CPU s per table point before | now | now over before |", "|---|---|---|---|"]
        for corner, part in corners.items():
            if corner in costs:
                old = costs[corner][0] / costs[corner][1]
                new = part.cpu / points_of(part) if points_of(part) else None
                lines.append(f"| {corner} | {old:.3f} | {per(part.cpu, points_of(part))} | "
                             f"{f'{new / old:.2f}' if new else 'n/a'} |")
        shared = [corner for corner in corners if corner in costs]
        if shared:
            old_cpu = sum(costs[corner][0] for corner in shared)
            old_points = sum(costs[corner][1] for corner in shared)
            new_part = combine(corners[corner] for corner in shared)
            new = new_part.cpu / points_of(new_part)
            lines.append(f"| all | {old_cpu / old_points:.3f} | {new:.3f} | {new / (old_cpu / old_points):.2f} |")
    lines += ["", "A table point is one slew and load of one side state, both edges. CPU seconds are those of "
              "the command and every process under it. The ngspice share is the CPU time of the ngspice "
              "runs over that total.", "",
              "A probe is a transient off the final grid. The worst probe is the largest interpolation error "
              "over every table and group of the arc, in percent of the bound less the deck offset.", "",
              "| corner | cell | pin | side states | grid | rounds | transients per state | probes per state "
              "| worst probe |",
              "|---|---|---|---|---|---|---|---|---|"]
    arcs = []
    for corner in args.corners:
        for cell in args.cells:
            result = corners[corner].results.get(cell)
            for arc in result["arcs"] if result else []:
                arcs.append(arc)
                row = arc_row(corner, cell, arc)
                lines.append("| {} | {} | {} | {} | {} | {} | {:.0f} | {:.0f} | {:.0f}% |".format(*row))
    lines += ["", f"Of the {len(arcs)} arcs, {capped(arcs)} reached the cap of {nldm.MAX_VALUES} values on an "
              f"axis and {full_rounds(arcs)} used all {nldm.MAX_ROUNDS} rounds.", ""]
    misses = [miss for part in corners.values() for miss in part.misses]
    if misses:
        lines += [f"{len(misses)} cells or arcs were left out, as misses.json lists them:", "", *miss_lines(misses), ""]
    else:
        lines += ["No cell or arc was left out.", ""]
    return lines


def per_point_section(cell, corner, per_point, per_deck):
    size = deck_size(ROOT)
    lines = ["## One ngspice run per point", "",
             "CharLib starts one ngspice process, with its own model load, for each point. The new code ran "
             f"{cell} at {corner} that way (`--points-per-deck 1`) and with its default of {size} points per "
             "deck, each from an empty cache.", "",
             "| transients per deck | wall s | CPU s | decks | transients | CPU s per transient |",
             "|---|---|---|---|---|---|"]
    for label, part in (("1", per_point), (str(size), per_deck)):
        lines.append(f"| {label} | {part.wall:.1f} | {part.cpu:.1f} | {part.stats['jobs']} "
                     f"| {part.stats['points']} | {per(part.cpu, part.stats['points'], 4)} |")
    one = per_point.cpu / per_point.stats["points"] if per_point.stats["points"] else 0
    many = per_deck.cpu / per_deck.stats["points"] if per_deck.stats["points"] else 0
    if many:
        lines += ["", f"Run alone, a transient takes {one / many:.1f} times the CPU time it takes in a deck of "
                  f"{size}."]
    lines.append("")
    measured = [sum(arc["transients"] for result in part.results.values() for arc in result["arcs"])
                for part in (per_point, per_deck)]
    if per_point.stats["points"] == per_deck.stats["points"] and measured[0] == measured[1]:
        lines.append(f"Both runs measured the same {measured[0]} transients on their final grids and probes.")
    else:
        lines.append(f"The transient counts differ: {per_point.stats['points']} run and {measured[0]} kept "
                     f"with one point per deck, {per_deck.stats['points']} run and {measured[1]} kept with "
                     f"{size}.")
    return lines + [""]


def ci_section(args, release, sample):
    measured = [(cell, corner, part.cpu, side_states(part.results[cell]))
                for (corner, cell), part in release.items() if cell in part.results]
    per_state = state_seconds(measured)
    counts = state_counts(measured)
    cpu, wall = ci_estimate(per_state, counts, len(CI_CORNERS), CI_CORES)
    missing = [corner for corner in CI_CORNERS if corner not in args.corners]
    lines = ["## CI time, estimated", "",
             f"The CI sample is {count(len(args.cells), 'cell')} at {', '.join(CI_CORNERS)} on {CI_CORES} cores. "
             "Its cost is estimated per cell: the CPU seconds per side state, averaged over the measured "
             "corners, times the cell's side states at each of the three corners. A side state is one state "
             "of one arc, and the count is the same at every corner since it follows the function.", "",
             "| cell | side states | " + " | ".join(f"CPU s per state at {c}" for c in args.corners)
             + " | mean | CPU s at three corners |",
             "|---|---|" + "---|" * len(args.corners) + "---|---|"]
    seconds = {(cell, corner): cpu_time / states for cell, corner, cpu_time, states in measured}
    for cell in args.cells:
        if cell not in per_state:
            continue
        values = " | ".join(f"{seconds[cell, c]:.2f}" if (cell, c) in seconds else "n/a" for c in args.corners)
        lines.append(f"| {cell} | {counts[cell]} | {values} | {per_state[cell]:.2f} "
                     f"| {len(CI_CORNERS) * per_state[cell] * counts[cell]:.0f} |")
    left = [cell for cell in args.cells if cell not in per_state]
    if left:
        lines += ["", f"{', '.join(left)} has no result at any measured corner and is not in the estimate."]
    lines += ["", f"Estimate: {cpu / 60:.1f} CPU-minutes, or {wall / 60:.1f} minutes of wall time on "
              f"{CI_CORES} cores kept busy."]
    if missing and not sample:
        lines.append(f"{' and '.join(missing)} {'was' if len(missing) == 1 else 'were'} not run; "
                     f"{'its' if len(missing) == 1 else 'their'} cost is taken as the mean of the measured "
                     "corners.")
    elif missing:
        lines.append(f"The estimate takes the cost of {' and '.join(missing)} as the mean of the measured "
                     f"corners; the sample below measured {'it' if len(missing) == 1 else 'them'}.")
    if sample:
        lines += ["", f"The sample was also run, one command per corner with all cells, on cores {CI_CPUS} with "
                  f"{CI_CORES} workers:", "", *TOTALS_HEAD]
        for corner, part in sample.items():
            lines.append(totals_row(corner, part))
        total = combine(sample.values())
        lines += ["", f"The three corners took {total.wall / 60:.1f} minutes of wall time and "
                  f"{total.cpu / 60:.1f} CPU-minutes."]
        misses = [miss for part in sample.values() for miss in part.misses]
        if misses:
            lines += ["", "The sample left out:", "", *miss_lines(misses)]
    else:
        lines.append("The sample itself was not run (`--sample` runs it).")
    return lines + [""]


def device_section(device_runs):
    lines = ["## Device study", "",
             "The device study at tt (`iptherm.cli device --process tt`), as `make all` runs it in CI, "
             "first from an empty cache and then again from the cache, as the signoff bench and its fault see it:",
             "", "| run | wall s | CPU s |", "|---|---|---|"]
    for label, (wall, cpu, _) in zip(("empty cache", "cached"), device_runs):
        lines.append(f"| {label} | {wall:.1f} | {cpu:.1f} |")
    if device_runs[0][2] == EXIT_LEFT_OUT:
        lines += ["", "The study left a device law out (exit status 3)."]
    return lines + [""]


def signoff_section(signoff, build):
    lines = ["## Signoff", ""]
    if signoff is None:
        return lines + [f"`signoff run signoff/iptherm.toml` was not run: it reads the libraries under build/, "
                        f"and this run built into {build}."]
    wall, status, path = signoff
    lines.append(f"`signoff run signoff/iptherm.toml` took {wall:.1f} s of wall time and exited with {status}.")
    try:
        report = load_json(path, "signoff report")
        checks = {name: check.get("seconds") for name, check in report["checks"].items()}
        verdict = report["verdict"]
    except (BenchError, KeyError, TypeError, AttributeError) as error:
        return lines + [f"Its report could not be read: {error}."]
    lines += ["Its checks took (seconds, as report.json gives them):", "", "| check | seconds |", "|---|---|"]
    for name, seconds in checks.items():
        lines.append(f"| {name} | {seconds if seconds is not None else 'not given'} |")
    return lines + ["", f"The verdict line was: {verdict}."]


if __name__ == "__main__":
    main()
