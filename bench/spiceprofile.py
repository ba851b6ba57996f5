"""Where the CPU of a characterisation transient goes, by cell and corner.

Writes the section "Profile" of reports/bench.md and leaves the rest of the file as it is.
"""
import argparse
import datetime
import json
import os
import re
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import ci  # noqa: E402
from iptherm import characterize, engine as enginemod, kit as kitmod, measure, raw  # noqa: E402
from iptherm.characterize import CornerRun  # noqa: E402
from iptherm.engine import Engine  # noqa: E402

HEADING = "## Profile"
CELLS = ("sg13g2_inv_1", "sg13g2_o21ai_1", "sg13g2_a22oi_1", "sg13g2_mux2_1")
CORNERS = ("typ_1p20V_25C", "typ_0p90V_125C")

# ngspice's rusage counters, all summed over the deck so far
COUNTERS = {
    "timepoints": r"Transient timepoints = (\S+)",
    "accepted": r"Accepted timepoints = (\S+)",
    "rejected": r"Rejected timepoints = (\S+)",
    "iterations": r"Total iterations = (\S+)",
    "tran_iterations": r"Transient iterations = (\S+)",
    "analysis": r"Total analysis time \(seconds\) = (\S+)",
    "transient": r"Transient analysis time = (\S+)",
    "load": r"Transient load time = (\S+)",
    "factor": r"Transient factor time = (\S+)",
    "solve": r"Transient solve time = (\S+)",
    "trunc": r"Transient trunc time = (\S+)",
    "elapsed": r"Total elapsed time \(seconds\) = (\S+)",
}
NETLIST = re.compile(r"Netlist loading time = (\S+)")
PWL = re.compile(r"^alter @vin\[pwl\] = \[ 0 \S+ (\S+) \S+ (\S+) \S+ \]", re.M)
TRAN = re.compile(r"^tran (\S+) (\S+)", re.M)


class ProfileError(RuntimeError):
    pass


# DECKS
def with_rusage(deck):
    """The deck with ngspice's counters printed after every transient."""
    return re.sub(r"^(tran .*)$", r"\1\nrusage all", deck, flags=re.M)


def step_rule(info, pin, state, point, ramp_per_slew):
    """Which term of the step rule set a point's step, and that step, as CornerRun._edge chooses them."""
    x, y, edge, _, forced, vdd = point
    if forced:
        return "rerun", min(max(forced, characterize.MIN_STEP), characterize.MAX_STEP)
    ramp = x * 1e-9 * ramp_per_slew
    final = dict(state.values)
    final[pin] = 1 if edge == "rise" else 0
    after = tuple(final[name] for name in info["inputs"])
    tau = (y * 1e-12 + characterize.SELF_LOAD) * vdd / info["at"][vdd]["drive"][after]
    edge_step = max(tau, ramp / 10) / characterize.STEPS_PER_EDGE
    rule = "tau" if tau >= ramp / 10 else "ramp/10"
    if ramp / characterize.STEPS_PER_RAMP < edge_step:
        edge_step, rule = ramp / characterize.STEPS_PER_RAMP, "ramp/6"
    if edge_step > characterize.MAX_STEP:
        rule = "20 ps cap"
    elif edge_step < characterize.MIN_STEP:
        rule = "0.1 ps floor"
    return rule, min(max(edge_step, characterize.MIN_STEP), characterize.MAX_STEP)


class ProfiledRun(CornerRun):
    def _profiled(self, job, info, owner, state, batch):
        # the rule is worked out again here, so a step that differs from the deck's stops the bench
        points = []
        for spec, point, (written, _) in zip(job.points, batch, TRAN.findall(job.deck)):
            rule, step = step_rule(info, owner.pin, state, point, self.ramp_per_slew)
            if abs(step - float(written)) > 1e-3 * step:
                raise ProfileError(f"{job.label}: the step rule gives {step:.4e} s, the deck {written} s")
            points.append({**spec, "profile": {"rule": rule,
                                               "cell": owner.cell, "kind": job.kind, "state": state.label,
                                               "pin": owner.pin, "x": point[0], "y": point[1],
                                               "edge": point[2]}})
        return replace(job, deck=with_rusage(self.deck_text(job.deck)), points=points)

    def deck_text(self, deck):
        return deck

    def _transition_job(self, info, arc, state, batch):
        return self._profiled(super()._transition_job(info, arc, state, batch), info, arc, state, batch)

    def _hidden_job(self, info, item, state, batch):
        return self._profiled(super()._hidden_job(info, item, state, batch), info, item, state, batch)


# WORKER SIDE
_records = None
RESULT_KEYS = ("delay", "slew", "energy", "capacitance", "edge_samples")
run_job = enginemod.run_job


def counters(log):
    """Counter values after each transient, in order."""
    blocks = log.split("Total elapsed time")[1:]
    values = []
    for block in blocks:
        block = "Total elapsed time" + block
        entry = {}
        for name, pattern in COUNTERS.items():
            found = re.search(pattern, block)
            if not found:
                raise ProfileError(f"rusage block without {name}")
            entry[name] = float(found.group(1))
        values.append(entry)
    return values


def phases(wave, spec):
    """Time points before the output leaves its rail, while it moves, and after it settles."""
    t = wave["time"]
    vout = wave[f"v({spec['output']})"]
    vdd = spec["vdd"]
    start = float(vout[0])
    final = vdd if start < vdd / 2 else 0.0
    moved = np.nonzero(np.abs(vout - start) > measure.SETTLE_FRACTION * vdd)[0]
    away = np.nonzero(np.abs(vout - final) > measure.SETTLE_FRACTION * vdd)[0]
    first = int(moved[0]) if moved.size else len(t)
    last = int(away[-1]) + 1 if away.size else 0
    return {"quiet": int(np.count_nonzero(t < spec["t0"])),
            "before": max(first - int(np.count_nonzero(t < spec["t0"])), 0),
            "moving": max(last - first, 0),
            "after": len(t) - max(last, first)}


POINT_FIGURES = [phases]


def profiled_run_job(job, spiceinit, env, failed_root, keep_raw=False, folder=None, runs=None):
    folder = Path(folder or enginemod._run_root)
    if job.kind not in ("transition", "hidden"):
        outcome = run_job(job, spiceinit, env, failed_root, keep_raw=keep_raw, folder=folder)
        deck = {"label": job.label, "kind": "deck", "cell": job.label.split("/")[0], "spice": outcome["spice_seconds"],
                "worker_python": outcome["python_seconds"], "netlist": None, "analysis": 0.0, "transients": 0}
        with open(Path(_records) / f"{os.getpid()}.jsonl", "a") as handle:
            handle.write(json.dumps(deck) + "\n")
        return outcome
    outcome = run_job(job, spiceinit, env, failed_root, keep_raw=True, folder=folder)
    log = (folder / "run.log").read_text(errors="replace")
    found = NETLIST.search(log)
    if not found:
        raise ProfileError(f"{job.label}: the log gives no netlist loading time")
    steps = TRAN.findall(job.deck)
    ramps = PWL.findall(job.deck)
    values = counters(log)
    if len(values) != len(job.points) or len(steps) != len(job.points):
        raise ProfileError(f"{job.label}: {len(values)} rusage blocks for {len(job.points)} points")
    records = []
    previous = dict.fromkeys(COUNTERS, 0.0)
    for number, (spec, result, now) in enumerate(zip(job.points, outcome["points"], values)):
        path = folder / f"p{number}.raw"
        wave = raw.read_raw(path)
        path.unlink()
        delta = {name: now[name] - previous[name] for name in COUNTERS}
        previous = now
        start, end = (float(value) for value in ramps[number])
        step, stop = (float(value) for value in steps[number])
        if result is None:
            fate = "window doubled"
        elif result.get("edge_samples", characterize.MIN_EDGE_SAMPLES) < characterize.MIN_EDGE_SAMPLES:
            fate = "step cut"
        else:
            fate = "kept"
        figures = {}
        for analyse in POINT_FIGURES:
            figures.update(analyse(wave, spec))
        kept = {key: result[key] for key in RESULT_KEYS if key in result} if result else None
        records.append({**spec["profile"], **delta, "step": step, "stop": stop, "ramp": end - start,
                        "samples": len(wave["time"]), "fate": fate, "result": kept, **figures})
    deck = {"label": job.label, "kind": "deck", "cell": job.points[0]["profile"]["cell"],
            "spice": outcome["spice_seconds"], "worker_python": outcome["python_seconds"],
            "netlist": float(found.group(1)), "analysis": values[-1]["analysis"], "transients": len(job.points)}
    with open(Path(_records) / f"{os.getpid()}.jsonl", "a") as handle:
        for record in records + [deck]:
            handle.write(json.dumps(record) + "\n")
    return outcome


def _start_worker(run_root, records):
    global _records
    enginemod._start_worker(run_root)
    _records = records


# ONE CELL AT ONE CORNER
def profile(kit, corner, cell, build, workers, run_class=ProfiledRun, strict=True):
    global _records
    shutil.rmtree(build, ignore_errors=True)
    records = build / "records"
    records.mkdir(parents=True)
    _records = str(records)
    parent = resource.getrusage(resource.RUSAGE_SELF)
    pool = ProcessPoolExecutor(max_workers=workers, initializer=_start_worker,
                               initargs=(str(build / "run"), str(records)))
    enginemod.run_job = profiled_run_job
    try:
        with Engine(kit, build=build, workers=workers, executor=pool) as engine:
            misses = run_class(engine, kit, corner, [cell], build / "results",
                                 progress=lambda text: None).run()
            stats = dict(engine.stats)
    finally:
        enginemod.run_job = run_job
    own = resource.getrusage(resource.RUSAGE_SELF)
    if misses and strict:
        raise ProfileError(f"{cell} at {corner.name}: {misses[0]['reason']}")
    lines = [json.loads(line) for path in sorted(records.glob("*.jsonl")) for line in path.read_text().splitlines()]
    if not lines:
        raise ProfileError(f"{cell} at {corner.name}: no records")
    return {"cell": cell, "corner": corner.name, "stats": stats,
            "parent_python": (own.ru_utime - parent.ru_utime) + (own.ru_stime - parent.ru_stime),
            "points": [line for line in lines if line.get("kind") != "deck"],
            "decks": [line for line in lines if line.get("kind") == "deck"]}


# FIGURES
def figures(run):
    points = [point for point in run["points"] if point["kind"] == "transition"]
    decks = run["decks"]
    spice = sum(deck["spice"] for deck in decks)
    analysis = sum(deck["analysis"] for deck in decks)
    netlist = sum(deck["netlist"] or 0.0 for deck in decks)
    every = run["points"]
    sums = {name: sum(point[name] for point in every) for name in COUNTERS}
    cpu = spice + run["stats"]["python_seconds"] + run["parent_python"]
    op = analysis - sums["transient"]
    load, factor, solve = sums["load"], sums["factor"], sums["solve"]
    samples = sum(point["samples"] for point in points)
    phase = {name: sum(point[name] for point in points) for name in ("quiet", "before", "moving", "after")}
    rules = {}
    for point in points:
        rules[point["rule"]] = rules.get(point["rule"], 0) + 1
    fates = {}
    for point in every:
        fates[point["fate"]] = fates.get(point["fate"], 0) + 1
    return {
        "cell": run["cell"], "corner": run["corner"], "transients": len(every), "decks": len(decks),
        "cpu": cpu, "per_transient_ms": 1000 * cpu / len(every),
        "share": {"device load": load / cpu, "matrix factor and solve": (factor + solve) / cpu,
                  "other time stepping": (sums["transient"] - load - factor - solve) / cpu,
                  "setup and operating point": op / cpu, "model load": netlist / cpu,
                  "rest of ngspice (alter, write, destroy, start)": (spice - analysis - netlist) / cpu,
                  "reading and measuring": run["stats"]["python_seconds"] / cpu,
                  "planning and refinement": run["parent_python"] / cpu},
        "timepoints": sums["timepoints"] / len(every),
        "rejected": sums["rejected"] / max(sums["timepoints"], 1),
        "iterations": sums["tran_iterations"] / max(sums["timepoints"], 1),
        "op_iterations": (sums["iterations"] - sums["tran_iterations"]) / len(every),
        "load_us": 1e6 * load / max(sums["tran_iterations"], 1),
        "phase": {name: value / samples for name, value in phase.items()},
        "rules": {name: value / len(points) for name, value in rules.items()},
        "fates": {name: value / len(every) for name, value in fates.items()},
        "cap": rules.get("20 ps cap", 0) / len(points),
        "per_deck": spice / len(decks), "netlist_per_deck": netlist / len(decks),
    }


def pct(value):
    return f"{100 * value:.1f}%"


def report(rows, argv, commit, date, workers):
    lines = [HEADING, "",
             f"Run: `python bench/spiceprofile.py {' '.join(argv)}` on commit {commit}, {date}, {workers} workers, "
             "each cell characterised alone from an empty cache with `rusage all` after every transient. "
             "The counters are ngspice's own CPU times and counts; the rest of ngspice is its CPU time "
             "outside its analyses and model load, with the whole of the static and drive decks, which print no counters. Reading and measuring is the workers' Python time in "
             "`run_job`, planning and refinement that of the main process.", "",
             "| corner | cell | transients | decks | CPU s | ms per transient | time points per transient "
             "| iterations per time point | device load per iteration, us |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['corner']} | {row['cell']} | {row['transients']} | {row['decks']} | {row['cpu']:.1f} "
                     f"| {row['per_transient_ms']:.1f} | {row['timepoints']:.0f} | {row['iterations']:.2f} "
                     f"| {row['load_us']:.1f} |")
    names = list(rows[0]["share"])
    lines += ["", "Share of the CPU time:", "",
              "| corner | cell | " + " | ".join(names) + " |", "|---|---|" + "---|" * len(names)]
    for row in rows:
        lines.append(f"| {row['corner']} | {row['cell']} | " + " | ".join(pct(row["share"][n]) for n in names) + " |")
    lines += ["", "Time points of the transition transients by what the output does: before the ramp starts "
              "(quiet), before the output leaves its rail by 1% of the supply, while it moves, and after it "
              "has settled within 1%. The step rule is the term that set each transient's step. A rerun "
              "is a transient whose result was thrown away, because the window was too short or the output "
              "edge had fewer than eight samples.", "",
              "| corner | cell | quiet | before | moving | after | step by tau | by ramp/10 | by ramp/6 "
              "| at the 20 ps cap | at the floor | rerun steps | window doubled | step cut |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        phase, rules, fates = row["phase"], row["rules"], row["fates"]
        lines.append(f"| {row['corner']} | {row['cell']} | {pct(phase['quiet'])} | {pct(phase['before'])} "
                     f"| {pct(phase['moving'])} | {pct(phase['after'])} | {pct(rules.get('tau', 0))} "
                     f"| {pct(rules.get('ramp/10', 0))} | {pct(rules.get('ramp/6', 0))} "
                     f"| {pct(rules.get('20 ps cap', 0))} | {pct(rules.get('0.1 ps floor', 0))} "
                     f"| {pct(rules.get('rerun', 0))} | {pct(fates.get('window doubled', 0))} "
                     f"| {pct(fates.get('step cut', 0))} |")
    lines += ["", "| corner | cell | ngspice CPU s per deck | model load per deck, s | rejected time points "
              "| operating point iterations per transient |", "|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['corner']} | {row['cell']} | {row['per_deck']:.3f} | {row['netlist_per_deck']:.3f} "
                     f"| {pct(row['rejected'])} | {row['op_iterations']:.1f} |")
    return lines + [""]


def commit_name():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True)
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="bench/spiceprofile.py")
    parser.add_argument("--cells", nargs="+", default=list(CELLS))
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--build", default=str(ROOT / "build" / "bench" / "profile"))
    parser.add_argument("--out", default=str(ROOT / "reports" / "bench.md"))
    parser.add_argument("--json", help="also write the figures here")
    args = parser.parse_args(argv)

    commit = commit_name()
    kit = kitmod.Kit()
    rows = []
    for name in args.corners:
        corner = kitmod.find_corner(name)
        for cell in args.cells:
            try:
                run = profile(kit, corner, cell, Path(args.build) / name / cell, args.workers)
            except (ProfileError, enginemod.EngineError) as error:
                sys.exit(f"profile: {error}")
            rows.append(figures(run))
            print(f"profile: {name} {cell}: {rows[-1]['per_transient_ms']:.1f} ms per transient", file=sys.stderr)
    lines = report(rows, argv, commit, datetime.date.today().isoformat(), args.workers)
    if args.json:
        Path(args.json).write_text(json.dumps(rows, indent=1))
    out = Path(args.out)
    text = out.read_text() if out.exists() else ""
    out.write_text(ci.replace_section(text, HEADING, lines))
    print("\n".join(lines))


if __name__ == "__main__":
    main()
