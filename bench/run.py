import datetime
import json
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("typ_1p20V_25C", "typ_0p90V_125C")
CELLS = ("sg13g2_nand2_2", "sg13g2_o21ai_1")
REPORT = ROOT / "reports" / "bench.md"


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(command):
    started, cpu = time.monotonic(), child_seconds()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"bench: {' '.join(command)} failed\n{result.stdout}{result.stderr}")
    return time.monotonic() - started, child_seconds() - cpu, result.stdout


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True)
    name = head.stdout.strip() or "no commit"
    return name + (" with uncommitted changes" if dirty.stdout.strip() else "")


def main():
    workers = int(sys.argv[1]) if len(sys.argv) > 1 else len(os.sched_getaffinity(0))
    for folder in ("cache", "results", "lib", "device"):
        shutil.rmtree(ROOT / "build" / folder, ignore_errors=True)

    # CHARACTERISATION
    rows, totals = [], []
    for corner in CORNERS:
        command = [sys.executable, "-m", "iptherm.cli", "characterize", "--corner", corner,
                   "--workers", str(workers), "--cells", *CELLS]
        wall, cpu, _ = run(command)
        folder = ROOT / "build" / "results" / corner
        stats = json.loads((folder / "stats.json").read_text())
        points = 0
        for cell in CELLS:
            result = json.loads((folder / f"{cell}.json").read_text())
            for arc in result["arcs"]:
                states = len(arc["states"])
                grid = len(arc["index_1"]) * len(arc["index_2"])
                points += grid * states
                probes = arc["transients"] - 2 * grid * states
                rows.append((corner, cell, arc["pin"], states, f"{len(arc['index_1'])}x{len(arc['index_2'])}",
                             arc["rounds"], arc["transients"] / states, probes / states,
                             100 * arc["worst_probe"]["ratio"]))
        totals.append((corner, wall, cpu, stats, points))

    # DEVICE STUDY
    study = [sys.executable, "-m", "iptherm.cli", "device", "--process", "tt", "--workers", str(workers)]
    device_runs = [run(study)[:2], run(study)[:2]]

    # SIGNOFF
    wall_signoff, _, _ = run(["signoff", "run", "signoff/iptherm.toml"])
    report = json.loads((ROOT / "build" / "signoff" / "iptherm" / "report.json").read_text())
    check_seconds = {name: check.get("seconds") for name, check in report["checks"].items()}

    # REPORT
    lines = ["# Characterisation benchmark", "",
             f"Run: `{Path(sys.executable).name} bench/run.py {workers}` on commit {commit()}, "
             f"{len(os.sched_getaffinity(0))} cores with {workers} workers, "
             f"{datetime.date.today().isoformat()}, from an empty cache.", "",
             "| corner | wall s | CPU s | ngspice share | decks | transients | table points | CPU s per table point |",
             "|---|---|---|---|---|---|---|---|"]
    for corner, wall, cpu, stats, points in totals:
        lines.append(f"| {corner} | {wall:.1f} | {cpu:.1f} | {100 * stats['spice_seconds'] / cpu:.0f}% | "
                     f"{stats['jobs']} | {stats['points']} | {points} | {cpu / points:.3f} |")
    lines += ["", "A table point is one slew and load of one side state, both edges. CPU seconds are those of "
              "the command and every process under it. The ngspice share is the CPU time of the ngspice "
              "runs over that total.", "",
              "A probe is a transient off the final grid. The worst probe is the largest interpolation error "
              "over every table and group of the arc, in percent of the bound less the deck offset.", "",
              "| corner | cell | pin | side states | grid | rounds | transients per state | probes per state "
              "| worst probe |",
              "|---|---|---|---|---|---|---|---|---|"]
    for corner, cell, pin, states, grid, rounds, transients, probes, worst in rows:
        lines.append(f"| {corner} | {cell} | {pin} | {states} | {grid} | {rounds} | {transients:.0f} "
                     f"| {probes:.0f} | {worst:.0f}% |")
    lines += ["", "The device study at tt (`iptherm.cli device --process tt`), as `make all` runs it in CI, "
              "first from an empty cache and then again from the cache, as the signoff bench and its fault see it:",
              "", "| run | wall s | CPU s |", "|---|---|---|"]
    for label, (wall, cpu) in zip(("empty cache", "cached"), device_runs):
        lines.append(f"| {label} | {wall:.1f} | {cpu:.1f} |")
    lines += ["", f"`signoff run signoff/iptherm.toml` took {wall_signoff:.1f} s of wall time. "
              "Its checks took (seconds, as report.json gives them):", "",
              "| check | seconds |", "|---|---|"]
    for name, seconds in check_seconds.items():
        lines.append(f"| {name} | {seconds if seconds is not None else 'not given'} |")
    lines.append(f"\nThe verdict line was: {report['verdict']}.")
    REPORT.parent.mkdir(exist_ok=True)
    REPORT.write_text("\n".join(lines) + "\n")
    print(REPORT.read_text())


if __name__ == "__main__":
    main()
