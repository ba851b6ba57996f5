"""Wall time of .ci/run, by phase, on a fresh clone of HEAD with an empty HOME and two cores.

Writes the section "CI time, measured" of reports/bench.md and leaves the rest of the file as it is.
"""
import argparse
import datetime
import os
import re
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
HEADING = "## CI time, measured"
CPUS = "0,1"
LIMIT_MINUTES = 60

# PHASE ENDS
TESTS_DONE = re.compile(r"^\d+ passed\b")
CORNER_DONE = re.compile(r"^(\S+): \d+ cells? in \S+$")
DEVICE_DONE = re.compile(r"^mos_tt: \S+$")
CROSSOVER_DONE = re.compile(r"^crossover tt: \S+$")
KFACTOR_DONE = re.compile(r"^kfactor typ_1p20V_25C: ")
TIMING_DONE = re.compile(r"^(pass|fail)  define_corners over \d+ corners$")
REPLAY_DONE = re.compile(r"^replay: \d+ paths, ")
VERDICT = re.compile(r"^SIGNOFF (PASS|OPEN|FAIL)\b")


class CiError(RuntimeError):
    pass


def phases(timeline, corners):
    """Phases of one .ci/run from its (seconds, line) pairs: name, the line that ends it, seconds."""
    if not timeline:
        raise CiError("no output from .ci/run")
    marks = []
    for seconds, line in timeline:
        line = line.rstrip("\n")
        if TESTS_DONE.match(line) and not marks:
            marks.append(("setup and unit tests", line, seconds))
            continue
        corner = CORNER_DONE.match(line)
        if corner and corner.group(1) in corners:
            marks.append((f"characterisation at {corner.group(1)}", line, seconds))
            continue
        for name, pattern in (("device study", DEVICE_DONE), ("crossover study", CROSSOVER_DONE),
                              ("k factor fit", KFACTOR_DONE), ("timing flow", TIMING_DONE),
                              ("path replay", REPLAY_DONE), ("signoff run", VERDICT)):
            if pattern.match(line):
                if name == "signoff run" and name in [mark[0] for mark in marks]:
                    name = "k signoff run"
                marks.append((name, line, seconds))
    names = [mark[0] for mark in marks]
    wanted = ["setup and unit tests"] + [f"characterisation at {corner}" for corner in corners] \
        + ["device study", "crossover study", "k factor fit", "timing flow", "path replay", "signoff run",
           "k signoff run"]
    if names != wanted:
        missing = [name for name in wanted if name not in names]
        if missing:
            raise CiError(f"no line ends the phase '{missing[0]}'")
        raise CiError(f"phases out of order: {', '.join(names)}")
    rows, last = [], 0.0
    for name, line, seconds in marks:
        rows.append((name, line, seconds - last))
        last = seconds
    end = timeline[-1][0]
    rows.append(("pending list", timeline[-1][1].rstrip("\n"), end - last))
    verdicts = [line.rstrip("\n") for name, line, _ in marks if name.endswith("signoff run")]
    return rows, end, " and ".join(verdicts)


def section(rows, total, verdict, commit, cpus, date):
    lines = [HEADING, "",
             f"Run: `python bench/ci.py` on commit {commit}, {date}: `bash .ci/run` on a fresh clone of that "
             f"commit, with HOME set to an empty folder and `taskset -c {cpus}`.", "",
             "| phase | last line | wall s | minutes |", "|---|---|---|---|"]
    for name, line, seconds in rows:
        lines.append(f"| {name} | `{line.replace('|', '/')}` | {seconds:.0f} | {seconds / 60:.1f} |")
    lines.append(f"| all | exit status 0 | {total:.0f} | {total / 60:.1f} |")
    state = "within" if total <= LIMIT_MINUTES * 60 else "over"
    lines += ["", f"The run took {total / 60:.1f} minutes, {state} CI's {LIMIT_MINUTES} minutes. "
              f"The last lines of the two signoff runs were: {verdict}", ""]
    return lines


def span(lines, heading):
    """First and past-last line of the section under heading, or None."""
    if heading not in lines:
        return None
    start = lines.index(heading)
    end = next((k for k in range(start + 1, len(lines)) if lines[k].startswith("## ")), len(lines))
    return start, end


def replace_section(text, heading, lines):
    """text with the section under heading replaced by lines, or lines appended where it has none."""
    kept = text.rstrip("\n").split("\n") if text.strip() else []
    found = span(kept, heading)
    if found:
        kept = kept[:found[0]] + lines + kept[found[1]:]
    else:
        kept = kept + ([""] if kept and kept[-1] else []) + lines
    return "\n".join(kept).rstrip("\n") + "\n"


def section_of(text, heading):
    """The lines of the section under heading, or an empty list."""
    lines = text.rstrip("\n").split("\n")
    found = span(lines, heading)
    if not found:
        return []
    section_lines = lines[found[0]:found[1]]
    return section_lines + ([""] if section_lines[-1] else [])


def run_ci(clone, home, cpus, log):
    env = {key: value for key, value in os.environ.items() if key not in ("VIRTUAL_ENV", "PYTHONPATH")}
    env["HOME"] = str(home)
    started = time.monotonic()
    timeline = []
    with open(log, "w") as handle:
        process = subprocess.Popen(["taskset", "-c", cpus, "bash", ".ci/run"], cwd=clone, env=env,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            timeline.append((time.monotonic() - started, line))
            handle.write(line)
        status = process.wait()
    return status, timeline


def git(*words):
    return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bench/ci.py")
    parser.add_argument("--cpus", default=CPUS)
    parser.add_argument("--out", default=str(ROOT / "reports" / "bench.md"))
    parser.add_argument("--corners", nargs="+", default=["typ_1p20V_25C", "typ_0p90V_125C", "slow_1p08V_m40C"])
    args = parser.parse_args(argv)
    commit = git("rev-parse", "--short", "HEAD")
    work = Path(tempfile.mkdtemp(prefix="iptherm-ci-"))
    clone, home, log = work / "clone", work / "home", work / "ci.log"
    home.mkdir()
    subprocess.run(["git", "clone", "-q", str(ROOT), str(clone)], check=True)
    subprocess.run(["git", "checkout", "-q", commit], cwd=clone, check=True)
    date = datetime.date.today().isoformat()
    status, timeline = run_ci(clone, home, args.cpus, log)
    try:
        if status != 0:
            raise CiError(f".ci/run exited with {status}; log {log}")
        rows, total, verdict = phases(timeline, args.corners)
    except CiError as error:
        sys.exit(f"bench/ci.py: {error}")
    out = Path(args.out)
    text = out.read_text() if out.exists() else ""
    lines = section(rows, total, verdict, commit, args.cpus, date)
    out.write_text(replace_section(text, HEADING, lines))
    print("\n".join(lines))
    print(f"log: {log}")


if __name__ == "__main__":
    main()
