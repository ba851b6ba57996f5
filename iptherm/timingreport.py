import argparse
import json
import sys
from pathlib import Path

from .kit import PROJECT


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def worst(entry, kind="max"):
    """(design, path) of the library's longest path of that kind over the designs."""
    paths = [(design, found[kind]) for design, found in entry["designs"].items() if kind in found]
    return max(paths, key=lambda pair: pair[1]["delay"]) if paths else (None, None)


def library_rows(summary):
    rows = []
    for entry in summary["libraries"]:
        design, path = worst(entry)
        trips = [found["round_trip"] for found in entry["designs"].values() if "round_trip" in found]
        hands = [found[f"hand_{kind}"] for found in entry["designs"].values() for kind in ("max", "min")
                 if f"hand_{kind}" in found]
        rows.append([
            entry["corner"], entry["source"],
            f"{design}: {path['start']} to {path['end']}" if path else "none",
            f"{1000 * path['delay']:.1f}" if path else "",
            f"{max(max(t['worst_path_ps'], t['every_pair_ps']) for t in trips):.3f}" if trips else "",
            f"{max(max(h['error_pct'], h['worst_stage_pct']) for h in hands):.4f}" if hands else "",
            "pass" if not entry["problems"] else "fail"])
    return rows


def kit_rows(summary):
    rows = []
    for entry in summary["libraries"]:
        for design, found in entry["designs"].items():
            if "kit_max" not in found or "max" not in found:
                continue
            ours, kit = 1000 * found["max"]["delay"], 1000 * found["kit_max"]["delay"]
            rows.append([entry["corner"], entry["source"], design, f"{ours:.1f}", f"{kit:.1f}",
                         f"{100 * (ours - kit) / kit:+.1f}"])
    return rows


def replay_rows(replay):
    rows = []
    for entry in replay["libraries"]:
        for record in entry["paths"]:
            if "fanout_error_pct" not in record:
                continue
            start, end = record["edges"]
            rows.append([
                record["design"], record["corner"], record["source"],
                f"{record['kind']}: {record['start']} {start} to {record['end']} {end}",
                f"{1000 * record['sta_ns']['reported']:.1f}",
                f"{1000 * record['ngspice_ns']['capacitors']['reported']:.1f}", f"{record['error_pct']:+.2f}",
                f"{1000 * record['ngspice_ns']['fanout']['reported']:.1f}", f"{record['fanout_error_pct']:+.2f}"])
    return rows


def replay_text(replay):
    figures = replay["figures"]
    parts = [
        "## Paths replayed in ngspice",
        "",
        f"The replay comes from {replay['run']}. The longest and the shortest path of each design were rebuilt from "
        "the kit's transistor netlists, with every side input tied to a level that sensitises its cell and a ramp "
        "at the input transition on the start input. OpenSTA timed the same path again with those side inputs held "
        "by `set_case_analysis`, so both take the timing group of the same state. The other fanout pins of every "
        "net on the path are capacitances at the library's value for the net's edge, as OpenSTA sums them, and "
        f"that replay is held to {replay['bound_pct']:g}%. The real fanout columns put the cells themselves "
        "there instead, in the states that the design gives them, and gate nothing. A pin held in a blocking "
        "state takes less charge than the library's switching value.",
        "",
    ]
    if "worst_error_pct" in figures:
        parts += [f"The worst error over the {figures['paths']} paths is {figures['worst_error_pct']:.2f}%, "
                  f"and with the real fanout {figures['worst_fanout_error_pct']:.2f}%.", ""]
    loose = sorted({f"{record['design']} {record['kind']}" for entry in replay["libraries"]
                    for record in entry["paths"] if not record.get("by_inputs", True)})
    if loose:
        parts += [f"No single input vector holds every side input of the {', '.join(loose)} path at its level, so "
                  "the cells that it leaves take their own slowest or fastest state, tied at their pins.", ""]
    parts.append(table(["design", "corner", "library", "path", "OpenSTA (ps)", "ngspice (ps)", "error (%)",
                        "real fanout (ps)", "error (%)"], replay_rows(replay)))
    problems = [f"{entry['corner']} ({entry['source']}): {problem}"
                for entry in replay["libraries"] for problem in entry["problems"]]
    if problems:
        parts += ["", "These paths could not be replayed:", ""] + [f"- {problem}" for problem in problems]
    return parts + [""]


def text(summary, run, replay=None):
    corners = summary["corners"]
    figures = summary["figures"]
    parts = [
        "# Timing through the tools",
        "",
        f"This report comes from {run}. Yosys mapped each design of `designs/` with every library written, "
        "OpenSTA timed the netlists at the library's own corner and wrote their SDF with six digits, and a second "
        "session read that SDF back. The read-back column is the largest change of any input to output pair, "
        "rise and fall, longest and shortest, and the hand check is the worst stage or path delay recomputed "
        "from the Liberty tables at the slews and loads that the report prints.",
        "",
        f"{figures['libraries_clean']} of {figures['libraries_written']} libraries map and time with no warning, "
        f"and the SDF of {figures['sdf_within_1ps']} reads back within 1 ps.",
        "",
        "## Worst path per library",
        "",
        table(["corner", "library", "longest path", "delay (ps)", "read-back (ps)", "hand check (%)", "flow"],
              library_rows(summary)),
        "",
        "## Beside the kit",
        "",
        "At the corners that the kit ships, the same netlists were timed with the kit's own library.",
        "",
        table(["corner", "library", "design", "ours (ps)", "kit (ps)", "ours against kit (%)"], kit_rows(summary)),
        "",
        "## All corners in one session",
        "",
    ]
    excluded = corners["excluded"]
    if excluded:
        parts.append("The session left out " + ", ".join(
            f"{cell} (missing at {', '.join(where)})" for cell, where in excluded.items()) + ".")
    else:
        parts.append(f"Every one of the {len(corners['corners'])} libraries holds every cell, so no cell was "
                     "excluded from the `define_corners` session.")
    for design, why in corners["left_out"].items():
        parts.append(f"{design} was left out: {why}.")
    designs = list(corners["designs"])
    rows = [[corner] + [f"{1000 * corners['designs'][design][corner]['max']:.1f}"
                        if corner in corners["designs"][design] else "" for design in designs]
            for corner in corners["corners"]]
    parts += ["", table(["corner"] + [f"{design} (ps)" for design in designs], rows), ""]
    if replay is not None:
        parts += replay_text(replay)
    parts += ["## Known lines", "", "These lines from the tools pass the flow's log check:", ""]
    parts += [f"- `{known['line']}`: {known['reason']}." for known in summary["known_lines"]]
    return "\n".join(parts) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m iptherm.timingreport")
    parser.add_argument("--summary", type=Path, default=PROJECT / "build" / "timing" / "summary.json")
    parser.add_argument("--out", type=Path, default=PROJECT / "reports" / "timing.md")
    parser.add_argument("--replay", type=Path, default=PROJECT / "build" / "replay" / "summary.json")
    parser.add_argument("--run", required=True, help="the run that the report names")
    args = parser.parse_args(argv)
    if not args.summary.exists():
        print(f"timingreport: {args.summary} is missing; run make timing first", file=sys.stderr)
        return 1
    if not args.replay.exists():
        print(f"timingreport: {args.replay} is missing; run make replay first", file=sys.stderr)
        return 1
    summary = json.loads(args.summary.read_text())
    args.out.write_text(text(summary, args.run, json.loads(args.replay.read_text())))
    return 0


if __name__ == "__main__":
    sys.exit(main())
