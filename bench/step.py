import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from iptherm import kit as kitmod  # noqa: E402
from iptherm.characterize import Arc, CornerRun  # noqa: E402
from iptherm.engine import Engine, Job  # noqa: E402

CELLS = ("sg13g2_inv_1", "sg13g2_nand2_2", "sg13g2_o21ai_1", "sg13g2_a22oi_1", "sg13g2_xnor2_1",
         "sg13g2_mux2_1", "sg13g2_buf_8")
CORNERS = ("typ_1p20V_25C", "fast_1p65V_m40C")
FINER = 10
BOUND_PCT = 5.0
BOUND_PS = 2.0


def finer(deck, results):
    """The deck with each transient's step ten times finer than ours, and finer than its own output edge needs."""
    steps = iter(results)

    def replace(match):
        ours = float(match.group(1))
        result = next(steps)
        edge = result["edge_time"] / 8 if result else ours
        return f"tran {min(ours, edge) / FINER:.4e} {match.group(2)}"

    return re.sub(r"^tran (\S+) (\S+)", replace, deck, flags=re.M)


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True)
    return (head.stdout.strip() or "no commit") + (" with uncommitted changes" if dirty.stdout.strip() else "")


def compare(ours, reference):
    """Worst delay or slew error over the bound, and worst energy error over the cycle's energy."""
    worst_bound, worst_energy, where = 0.0, 0.0, None
    for key, mine in ours.items():
        theirs = reference[key]
        other = reference[key[:3] + ("fall" if key[3] == "rise" else "rise",)]
        for name in ("delay", "slew"):
            allowed = max(abs(theirs[name]) * BOUND_PCT / 100, BOUND_PS * 1e-12)
            ratio = abs(mine[name] - theirs[name]) / allowed
            if ratio > worst_bound:
                worst_bound, where = ratio, (name, key[1], key[2], key[3])
        cycle = abs(theirs["energy"]) + abs(other["energy"])
        worst_energy = max(worst_energy, abs(mine["energy"] - theirs["energy"]) / cycle)
    return worst_bound, worst_energy, where


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bench/step.py")
    parser.add_argument("--cells", nargs="+", default=list(CELLS))
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)

    kit = kitmod.Kit()
    index = kit.header["index_1"]
    rows = []
    for corner_name in args.corners:
        corner = kitmod.find_corner(corner_name)
        build = ROOT / "build" / "bench" / "step"
        with Engine(kit, build=build, workers=args.workers) as engine:
            run = CornerRun(engine, kit, corner, args.cells, build / "results")
            infos = run.analyse(args.cells)
            for cell in args.cells:
                info = infos[cell]
                if "failed" in info:
                    raise SystemExit(f"step: {cell} at {corner_name}: {info['failed']}")
                loads = kit.load_index(cell)

                # slow edges into light loads, and fast edges into both ends of the load range
                arcs = []
                for pin in info["inputs"]:
                    for xs, ys in (([index[-2], index[-1]], loads[:2]), ([index[0], index[3]], [loads[0], loads[-1]])):
                        arcs.append(Arc(cell, pin, info["outputs"][0], info["arcs"][pin], list(xs), list(ys)))
                run.measure(infos, arcs)

                for arc in arcs:
                    for state in arc.states:
                        keys = sorted(k for k in arc.measured if k[0] == state.label)
                        batch = [(k[1], k[2], k[3], 1, None, corner.vdd) for k in keys]
                        job = run._transition_job(info, arc, state, batch)
                        ours = [arc.measured[k] for k in keys]
                        reference = Job(job.kind, job.label + "/finer", finer(job.deck, ours), job.points,
                                        job.thresholds)
                        measured = engine.run([reference])[0]
                        if any(result is None for result in measured):
                            raise SystemExit(f"step: the finer deck of {reference.label} did not settle")
                        bound, energy, where = compare(dict(zip(keys, ours)), dict(zip(keys, measured)))
                        rows.append((corner_name, cell, arc.pin, state.label, len(keys), 100 * bound,
                                     100 * energy, where))

    print(f"Run: `python bench/step.py` on commit {commit()}: every arc and side state, each at the kit's two "
          "slowest slews with the two lightest loads and at its first and fourth slews with the lightest and "
          "heaviest loads, with their probes, as characterised (reruns included), against the same points "
          f"with a step {FINER} times finer.\n")
    print("| corner | cell | pin | side state | transients | worst delay or slew, % of the bound | "
          "where | worst energy, % of the cycle |")
    print("|---|---|---|---|---|---|---|---|")
    best = {}
    for corner, cell, pin, label, count, bound, energy, where in rows:
        key = (corner, cell, pin, label)
        old = best.get(key)
        if old is None or bound > old[1]:
            best[key] = (count + (old[0] if old else 0), bound, max(energy, old[2] if old else 0), where)
        else:
            best[key] = (count + old[0], old[1], max(energy, old[2]), old[3])
    for (corner, cell, pin, label), (count, bound, energy, where) in best.items():
        name, x, y, edge = where
        print(f"| {corner} | {cell} | {pin} | {label} | {count} | {bound:.1f} | {name}, input {edge}, "
              f"{x * 1000:g} ps, {y * 1000:g} fF | {energy:.3f} |")
    worst = max(rows, key=lambda row: row[5])
    print(f"\nWorst delay or slew: {worst[5]:.1f}% of the bound ({worst[1]} {worst[2]} {worst[3]} at {worst[0]}). "
          f"Worst energy: {max(row[6] for row in rows):.3f}% of the cycle.")


if __name__ == "__main__":
    main()
