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


def text(summary, run):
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
    parts += ["## Known lines", "", "These lines from the tools pass the flow's log check:", ""]
    parts += [f"- `{known['line']}`: {known['reason']}." for known in summary["known_lines"]]
    return "\n".join(parts) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m iptherm.timingreport")
    parser.add_argument("--summary", type=Path, default=PROJECT / "build" / "timing" / "summary.json")
    parser.add_argument("--out", type=Path, default=PROJECT / "reports" / "timing.md")
    parser.add_argument("--run", required=True, help="the run that the report names")
    args = parser.parse_args(argv)
    if not args.summary.exists():
        print(f"timingreport: {args.summary} is missing; run make timing first", file=sys.stderr)
        return 1
    summary = json.loads(args.summary.read_text())
    args.out.write_text(text(summary, args.run))
    return 0


if __name__ == "__main__":
    sys.exit(main())
