"""Cost of the crossover study at tt, as CI runs it on two cores.

Writes the section "Crossover study" of reports/bench.md and leaves the rest of the file as it is.
"""
import argparse
import datetime
import json
import resource
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(Path(__file__).resolve().parent))
import ci  # noqa: E402

HEADING = "## Crossover study"
CPUS = "0,1"
WORKERS = 2


class CrossoverBenchError(RuntimeError):
    pass


def run(build, cpus):
    """Wall and CPU seconds of one study at tt, and the engine's counts from its result."""
    command = ["taskset", "-c", cpus, sys.executable, "-m", "iptherm.cli", "crossover", "--process", "tt",
               "--build", str(build), "--workers", str(WORKERS)]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.monotonic()
    status = subprocess.run(command, cwd=ROOT, capture_output=True, text=True).returncode
    wall = time.monotonic() - started
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if status != 0:
        raise CrossoverBenchError(f"{' '.join(command)} exited with {status}")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return wall, cpu, stats_of(build / "crossover" / "tt.json")


def stats_of(path):
    try:
        stats = json.loads(Path(path).read_text())["stats"]
    except (OSError, ValueError, KeyError) as error:
        raise CrossoverBenchError(f"{path} holds no stats ({error})") from None
    for key in ("jobs", "cached", "shared", "points", "spice_seconds"):
        if not isinstance(stats.get(key), (int, float)):
            raise CrossoverBenchError(f"{path}: stats lack {key}")
    return stats


def section(runs, commit, cpus, date):
    lines = [HEADING, "",
             f"Run: `python bench/crossover.py` on commit {commit}, {date}: `iptherm.cli crossover --process tt` "
             f"with {WORKERS} workers under `taskset -c {cpus}`, as `make all` runs it in CI, first from an empty "
             "cache and then again from the cache, as the signoff bench sees it.", "",
             "| run | wall s | CPU s | ngspice runs | transients | from the cache | asked twice, run once | ngspice CPU s |",
             "|---|---|---|---|---|---|---|---|"]
    for label, (wall, cpu, stats) in zip(("empty cache", "cached"), runs):
        lines.append(f"| {label} | {wall:.1f} | {cpu:.1f} | {stats['jobs']} | {stats['points']} | "
                     f"{stats['cached']} | {stats['shared']} | {stats['spice_seconds']:.1f} |")
    wall, cpu, _ = runs[0]
    lines += ["", f"The study adds {wall / 60:.1f} minutes of wall time and {cpu / 60:.1f} CPU-minutes to CI.", ""]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bench/crossover.py")
    parser.add_argument("--cpus", default=CPUS)
    parser.add_argument("--out", default=str(ROOT / "reports" / "bench.md"))
    args = parser.parse_args(argv)
    commit = ci.git("rev-parse", "--short", "HEAD")
    if ci.git("status", "--porcelain", "--untracked-files=no"):
        commit += " with uncommitted changes"
    build = Path(tempfile.mkdtemp(prefix="iptherm-crossover-"))
    try:
        runs = [run(build, args.cpus), run(build, args.cpus)]
    except CrossoverBenchError as error:
        sys.exit(f"bench/crossover.py: {error}")
    out = Path(args.out)
    text = out.read_text() if out.exists() else ""
    lines = section(runs, commit, args.cpus, datetime.date.today().isoformat())
    out.write_text(ci.replace_section(text, HEADING, lines))
    print("\n".join(lines))


if __name__ == "__main__":
    main()
