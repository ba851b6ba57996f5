"""Cost of the arcs that went past the grid cap in a release run.

Writes the section "Past the cap" of reports/bench.md from the results of `make release` and leaves
the rest of the file as it is.
"""
import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(Path(__file__).resolve().parent))
import ci  # noqa: E402

HEADING = "## Past the cap"


class PastCapError(RuntimeError):
    pass


def load(path):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise PastCapError(f"{path} is missing") from None
    except (OSError, ValueError) as error:
        raise PastCapError(f"{path} cannot be read ({error})") from None


def corner_rows(folder):
    """Arcs past the cap at one corner, and the corner's transients and ngspice seconds."""
    stats = load(folder / "stats.json")
    if not stats.get("points"):
        raise PastCapError(f"{folder / 'stats.json'} counts no transients")
    rows, transients = [], 0
    results = sorted(folder.glob("sg13g2_*.json"))
    if not results:
        raise PastCapError(f"{folder}: no cell results")
    for path in results:
        result = load(path)
        for arc in result["arcs"]:
            transients += arc["transients"]
            if arc.get("past_cap", 0) < 1:
                continue
            extra = arc["transients"] - arc["transients_at_cap"]
            if not 0 < extra < arc["transients"]:
                raise PastCapError(f"{path}: {arc['pin']} went past the cap with {extra} more transients")
            rows.append({"corner": folder.name, "cell": result["cell"], "pin": arc["pin"],
                         "left_out": path.name.endswith(".left_out.json"),
                         "grid": f"{len(arc['index_1'])}x{len(arc['index_2'])}", "rounds": arc["past_cap"],
                         "at_cap": arc["transients_at_cap"], "all": arc["transients"], "extra": extra,
                         "ratio": arc["worst_probe"]["ratio"]})
    seconds_per_point = stats["spice_seconds"] / stats["points"]
    for row in rows:
        row["seconds"] = row["extra"] * seconds_per_point
    return rows, transients, stats["spice_seconds"]


def section(results, run):
    corners = sorted(path for path in Path(results).iterdir() if (path / "stats.json").exists())
    if not corners:
        raise PastCapError(f"{results}: no corner with stats.json")
    rows, transients, seconds = [], 0, 0.0
    for folder in corners:
        found, count, spent = corner_rows(folder)
        rows += found
        transients += count
        seconds += spent
    extra = sum(row["extra"] for row in rows)
    extra_seconds = sum(row["seconds"] for row in rows)
    lines = [HEADING, "", f"Run: {run}, results read from `{results}` by `python bench/past_cap.py`.", ""]
    if not rows:
        lines += [f"No arc of the {len(corners)} corners went past the cap.", ""]
        return lines
    lines += ["| corner | cell | pin | grid | rounds past the cap | transients at the cap | transients | "
              "more | ngspice s, estimated | worst probe over acceptance |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        pin = row["pin"] + (" (left out)" if row["left_out"] else "")
        lines.append(f"| {row['corner']} | {row['cell']} | {pin} | {row['grid']} | {row['rounds']} | "
                     f"{row['at_cap']} | {row['all']} | {row['extra']} | {row['seconds']:.1f} | "
                     f"{row['ratio']:.3f} |")
    lines += ["", f"{len(rows)} arcs of {len(corners)} corners went past the cap. They ran {extra} more "
              f"transients, {100 * extra / transients:.2f}% of the {transients} that the corners' arcs ran, "
              f"and about {extra_seconds:.0f} of {seconds:.0f} ngspice seconds. A row's seconds are its extra "
              "transients times its corner's ngspice seconds per point.", ""]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bench/past_cap.py")
    parser.add_argument("--results", default=str(ROOT / "build" / "release" / "results"))
    parser.add_argument("--run", required=True, help="the command and commit that made the results")
    parser.add_argument("--out", default=str(ROOT / "reports" / "bench.md"))
    args = parser.parse_args(argv)
    try:
        lines = section(args.results, args.run)
    except (PastCapError, KeyError) as error:
        sys.exit(f"bench/past_cap.py: {error}")
    out = Path(args.out)
    text = out.read_text() if out.exists() else ""
    out.write_text(ci.replace_section(text, HEADING, lines))
    print("\n".join(lines))


if __name__ == "__main__":
    main()
