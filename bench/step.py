import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from iptherm import kit as kitmod  # noqa: E402
from iptherm.characterize import Arc, CornerRun  # noqa: E402
from iptherm.engine import Engine, Job  # noqa: E402

CELLS = ("sg13g2_nand2_2", "sg13g2_buf_8", "sg13g2_a22oi_1")
CORNER = "typ_1p20V_25C"
FINER = 10
BOUND_PCT = 5.0
BOUND_PS = 2.0


def finer(deck):
    """The same deck with every transient's step divided by FINER."""
    return re.sub(r"^tran (\S+) (\S+)", lambda m: f"tran {float(m.group(1)) / FINER:.4e} {m.group(2)}",
                  deck, flags=re.M)


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True)
    return (head.stdout.strip() or "no commit") + (" with uncommitted changes" if dirty.stdout.strip() else "")


def main():
    kit = kitmod.Kit()
    corner = kitmod.find_corner(CORNER)
    slews = [kit.header["index_1"][0], kit.header["index_1"][3], kit.header["index_1"][-1]]
    rows = []
    with Engine(kit, build=ROOT / "build" / "bench" / "step", workers=2) as engine:
        run = CornerRun(engine, kit, corner, list(CELLS), ROOT / "build" / "bench" / "step" / "results")
        infos = run.analyse(list(CELLS))
        for cell in CELLS:
            info = infos[cell]
            if "failed" in info:
                raise SystemExit(f"step: {cell}: {info['failed']}")
            pin = info["inputs"][0]
            state = info["arcs"][pin][0]
            loads = kit.load_index(cell)
            arc = Arc(cell, pin, info["outputs"][0], [state], slews, [loads[0], loads[-1]])
            batch = [(x, y, edge, 1) for x in slews for y in arc.ys for edge in ("rise", "fall")]
            job = run._transition_job(info, arc, state, batch)
            fine = Job(job.kind, job.label + "/finer", finer(job.deck), job.points, job.thresholds)
            ours, reference = engine.run([job, fine])

            # DELAY, SLEW AND ENERGY AGAINST THE FINER DECK
            worst_bound, worst_energy, unsettled = 0.0, 0.0, 0
            for k in range(0, len(batch), 2):
                pair = [ours[k], ours[k + 1], reference[k], reference[k + 1]]
                if any(result is None for result in pair):
                    unsettled += 1
                    continue
                cycle = abs(reference[k]["energy"]) + abs(reference[k + 1]["energy"])
                for mine, theirs in zip(pair[:2], pair[2:]):
                    for name in ("delay", "slew"):
                        allowed = max(abs(theirs[name]) * BOUND_PCT / 100, BOUND_PS * 1e-12)
                        worst_bound = max(worst_bound, abs(mine[name] - theirs[name]) / allowed)
                    worst_energy = max(worst_energy, abs(mine["energy"] - theirs["energy"]) / cycle)
            rows.append((cell, pin, state.label, len(batch), 100 * worst_bound, 100 * worst_energy, unsettled))

    print(f"Run: `python bench/step.py` on commit {commit()}, {CORNER}, the transition deck against the same "
          f"deck with a step {FINER} times finer.\n")
    print("| cell | pin | side state | transients | worst delay or slew, % of the bound | "
          "worst energy, % of the cycle | points not settled |")
    print("|---|---|---|---|---|---|---|")
    for cell, pin, label, count, bound, energy, unsettled in rows:
        print(f"| {cell} | {pin} | {label} | {count} | {bound:.2f} | {energy:.3f} | {unsettled} |")


if __name__ == "__main__":
    main()
