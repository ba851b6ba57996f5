"""Offset between our transition deck and signoff's, read at the grid points of its arcs check."""
import json
import sys
from pathlib import Path

BOUND_PCT = 5.0
BOUND_PS = 2.0


def offsets(report):
    checks = report.get("checks", {})
    if "arcs" not in checks:
        raise SystemExit("offset: report has no arcs check")
    worst_pct, worst_ps, count = 0.0, 0.0, 0
    for item in checks["arcs"]["items"]:
        if "table_ps" not in item or item["name"].endswith("/between"):
            continue
        # a default group is judged against the range over its states; its table is the slowest
        table = item["table_ps"]
        nearest = min(item["ngspice_ps"], key=lambda value: abs(value - table))
        # each regime of the bound takes its own offset
        if nearest * BOUND_PCT / 100 > BOUND_PS:
            worst_pct = max(worst_pct, 100 * abs(table - nearest) / nearest)
        else:
            worst_ps = max(worst_ps, abs(table - nearest))
        count += 1
    if not count:
        raise SystemExit("offset: no grid point in the arcs check")
    return worst_pct, worst_ps, count


def main(argv):
    path = Path(argv[1] if len(argv) > 1 else "build/signoff/iptherm/report.json")
    worst_pct, worst_ps, count = offsets(json.loads(path.read_text()))
    print(f"grid_points = {count}")
    print(f"offset_pct = {worst_pct:.3f}")
    print(f"offset_ps = {worst_ps:.3f}")


if __name__ == "__main__":
    main(sys.argv)
