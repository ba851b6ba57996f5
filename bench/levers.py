"""Levers on the CPU of a characterisation transient, each measured against the engine as it stands.

Writes the section "Levers" of reports/bench.md and leaves the rest of the file as it is.
"""
import argparse
import datetime
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import ci  # noqa: E402
import spiceprofile as prof  # noqa: E402
import run as runbench  # noqa: E402
from iptherm import characterize, kit as kitmod, measure  # noqa: E402

HEADING = "## Levers"
CELLS = ("sg13g2_inv_1", "sg13g2_nand2_2", "sg13g2_o21ai_1", "sg13g2_a22oi_1", "sg13g2_xnor2_1", "sg13g2_mux2_1",
         "sg13g2_buf_8")
CORNERS = ("typ_1p20V_25C", "typ_0p90V_125C")
DECK_CELLS = ("sg13g2_inv_1", "sg13g2_o21ai_1")
DECK_SIZES = (96, 192, 384)
BANDS = (0.01, 0.001)     # of the supply
WINDOW_FACTOR = 4
LONG_QUIET = 10           # steps, the quiet start before this change
STEP_SPAN = 50            # ngspice's own maximum step, the window over this
BOUND_PCT = 5.0
BOUND_PS = 2.0


# FIRST ROUND ONLY
class FirstRound(prof.ProfiledRun):
    """The kit's grid and its probes, one round, with no refinement and no input-pin energy."""

    def refine(self, infos, arcs):
        self.measure(infos, arcs)

    def measure_hidden(self, infos, names):
        for name in names:
            infos[name]["pin_power"] = []


class LongWindow(FirstRound):
    def _edge(self, info, pin, state, point, several):
        x, y, edge, times, forced, vdd = point
        return super()._edge(info, pin, state, (x, y, edge, times * WINDOW_FACTOR, forced, vdd), several)


class LongQuiet(FirstRound):
    def _edge(self, info, pin, state, point, several):
        quiet = characterize.QUIET_STEPS
        characterize.QUIET_STEPS = LONG_QUIET
        try:
            return super()._edge(info, pin, state, point, several)
        finally:
            characterize.QUIET_STEPS = quiet


class OwnStep(FirstRound):
    def deck_text(self, deck):
        def widen(match):
            stop = float(match.group(2))
            return f"tran {match.group(1)} {match.group(2)} 0 {stop / STEP_SPAN:.4e}"
        return re.sub(r"^tran (\S+) (\S+)$", widen, deck, flags=re.M)


# END AT SETTLE
THRESHOLDS = {}


def settled_cut(wave, spec, band):
    """The wave up to the first sample after the ramp at which the output lies within band of its rail."""
    t = wave["time"]
    vin = wave[f"v({spec['input']})"]
    vout = wave[f"v({spec['output']})"]
    vdd = spec["vdd"]
    final_in = vdd if spec["edge"] == "rise" else 0.0
    final = vdd if float(vout[0]) < vdd / 2 else 0.0
    done = np.nonzero((np.abs(vin - final_in) <= 1e-4 * vdd) & (np.abs(vout - final) <= band * vdd))[0]
    if not done.size:
        return None
    end = int(done[0]) + 1
    return {name: values[:end] for name, values in wave.items()}


def truncations(wave, spec):
    if "sense" not in spec:
        return {}
    out = {}
    for band in BANDS:
        cut = settled_cut(wave, spec, band)
        result = measure.transition(cut, spec, THRESHOLDS) if cut else None
        out[f"band {band:g}"] = ({key: result[key] for key in prof.RESULT_KEYS} if result else None,
                                 len(cut["time"]) if cut else None)
    return out


# COMPARISON
def points_of(run):
    found = {}
    for record in run["points"]:
        if record["kind"] != "transition" or record["fate"] != "kept" or not record["result"]:
            continue
        found[(record["cell"], record["pin"], record["state"], record["x"], record["y"], record["edge"])] = record
    return found


def worst(pairs, cycles):
    """Worst delay or slew over the bound, energy over the cycle and capacitance, in percent."""
    figures = {"timing": 0.0, "energy": 0.0, "capacitance": 0.0}
    for key, (ours, other) in pairs.items():
        if other is None:
            continue
        for name in ("delay", "slew"):
            allowed = max(abs(ours[name]) * BOUND_PCT / 100, BOUND_PS * 1e-12)
            figures["timing"] = max(figures["timing"], 100 * abs(other[name] - ours[name]) / allowed)
        figures["energy"] = max(figures["energy"], 100 * abs(other["energy"] - ours["energy"]) / cycles[key])
        figures["capacitance"] = max(figures["capacitance"],
                                     100 * abs(other["capacitance"] - ours["capacitance"]) / abs(ours["capacitance"]))
    return figures


def cycles_of(points):
    """|rise| + |fall| energy at every point, for both of its edges."""
    cycles = {}
    for key, record in points.items():
        other = points.get(key[:5] + ("fall" if key[5] == "rise" else "rise",))
        cycles[key] = abs(record["result"]["energy"]) + (abs(other["result"]["energy"]) if other else 0.0)
    return cycles


def pct(value):
    return f"{value:.2f}"


# PARALLEL INSTANCES
def parallel_ratio(points):
    """Device evaluations of the kit's loads of one slew as parallel instances, over those of one run each.

    A deck of parallel instances must take the finest step and the longest window of its loads, and every
    instance is evaluated at every time point.
    """
    groups = {}
    for key, record in points.items():
        groups.setdefault(key[:4] + key[5:], []).append(record)
    alone = together = 0.0
    for records in groups.values():
        if len(records) < 2:
            continue
        steps = [record["step"] for record in records]
        stops = [record["stop"] for record in records]
        alone += sum(stop / step for stop, step in zip(stops, steps))
        together += len(records) * max(stops) / min(steps)
    return together / alone if alone else None


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="bench/levers.py")
    parser.add_argument("--cells", nargs="+", default=list(CELLS))
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--deck-cells", nargs="+", default=list(DECK_CELLS))
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--build", default=str(ROOT / "build" / "bench" / "levers"))
    parser.add_argument("--out", default=str(ROOT / "reports" / "bench.md"))
    args = parser.parse_args(argv)
    kit = kitmod.Kit()
    THRESHOLDS.update({key: kit.header[key] for key in kit.header
                       if "threshold" in key or key == "slew_derate_from_library"})
    prof.POINT_FIGURES.append(truncations)
    build = Path(args.build)
    commit = prof.commit_name()

    # FIRST ROUND, FOUR WAYS
    rows = []
    for name in args.corners:
        corner = kitmod.find_corner(name)
        for cell in args.cells:
            runs = {}
            for label, kind in (("now", FirstRound), ("long", LongWindow), ("own", OwnStep), ("quiet", LongQuiet)):
                try:
                    runs[label] = prof.profile(kit, corner, cell, build / label / name / cell, args.workers,
                                               run_class=kind, strict=False)
                except (prof.ProfileError, characterize.EngineError) as error:
                    sys.exit(f"levers: {label} {cell} at {name}: {error}")
            now, long, own, quiet = (points_of(runs[label]) for label in ("now", "long", "own", "quiet"))
            cycles = cycles_of(now)
            samples = sum(record["samples"] for record in now.values())
            row = {"corner": name, "cell": cell, "points": len(now), "samples": samples / len(now),
                   "long": worst({key: (record["result"], long[key]["result"] if key in long else None)
                                  for key, record in now.items()}, cycles),
                   "own": worst({key: (record["result"], own[key]["result"] if key in own else None)
                                 for key, record in now.items()}, cycles),
                   "own_samples": sum(own[key]["samples"] for key in now if key in own)
                   / max(sum(1 for key in now if key in own), 1),
                   "missing": {label: sum(1 for key in now if key not in points)
                               for label, points in (("long", long), ("own", own))},
                   "quiet": worst({key: (record["result"], quiet[key]["result"] if key in quiet else None)
                                   for key, record in now.items()}, cycles),
                   "quiet_samples": sum(quiet[key]["samples"] for key in now if key in quiet)
                   / max(sum(1 for key in now if key in quiet), 1),
                   "parallel": parallel_ratio(now)}
            for band in BANDS:
                label = f"band {band:g}"
                pairs = {key: (record["result"], record[label][0]) for key, record in now.items()}
                kept = [record[label][1] for record in now.values() if record[label][1]]
                row[label] = worst(pairs, cycles)
                row[label]["share"] = sum(kept) / sum(record["samples"] for record in now.values()
                                                      if record[label][1])
                row[label]["unsettled"] = sum(1 for record in now.values() if record[label][0] is None)
            rows.append(row)
            print(f"levers: {name} {cell} done", file=sys.stderr)

    # DECK SIZE
    decks = []
    deck_corner = args.corners[0]
    for size in DECK_SIZES:
        for cell in args.deck_cells:
            part = runbench.characterize(ROOT, build / f"deck-{size}" / cell, deck_corner, [cell], args.workers,
                                         points_per_deck=size)
            decks.append((size, cell, part))

    lines = report(rows, decks, deck_corner, argv, commit, datetime.date.today().isoformat(), args.workers)
    out = Path(args.out)
    text = out.read_text() if out.exists() else ""
    out.write_text(ci.replace_section(text, HEADING, lines))
    print("\n".join(lines))


def report(rows, decks, deck_corner, argv, commit, date, workers):
    lines = [HEADING, "",
             f"Run: `python bench/levers.py {' '.join(argv)}` on commit {commit}, {date}, {workers} workers. Each "
             "cell was run on the kit's grid and its probes for one round, as the engine stands (the reference), "
             f"with a window {WINDOW_FACTOR} times as long, and with ngspice's own step control (maximum step a "
             f"{STEP_SPAN}th of the window) and with a quiet start of {LONG_QUIET} steps before the ramp. Ending each transient where the output has settled was measured on "
             "the reference's own waveforms, cut at the first sample after the ramp where the output lies within "
             "the band of its rail, which is where a `stop when` would end it. Delay and slew are given in "
             "percent of the bound (5% or 2 ps), energy in percent of the cycle (rise plus fall) and capacitance "
             "in percent, each the worst over the points.", "",
             "| corner | cell | transients | time points per transient | longer window: timing, energy, "
             f"capacitance | own step control: time points, timing, energy | quiet start of {LONG_QUIET}: time "
             "points, timing, energy, capacitance |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        long, own = row["long"], row["own"]
        lines.append(f"| {row['corner']} | {row['cell']} | {row['points']} | {row['samples']:.0f} "
                     f"| {pct(long['timing'])}, {pct(long['energy'])}, {pct(long['capacitance'])} "
                     f"| {row['own_samples']:.0f}, {pct(own['timing'])}, {pct(own['energy'])} "
                     f"| {row['quiet_samples']:.0f}, {row['quiet']['timing']:.1e}, {row['quiet']['energy']:.1e}, "
                     f"{row['quiet']['capacitance']:.1e} |")
    lines += ["", "| corner | cell | " + " | ".join(f"end within {100 * band:g}%: time points kept, timing, energy, "
                                                       "capacitance" for band in BANDS)
              + " | parallel instances: device evaluations over one run each |",
              "|---|---|" + "---|" * len(BANDS) + "---|"]
    for row in rows:
        cells = []
        for band in BANDS:
            figures = row[f"band {band:g}"]
            cells.append(f"{100 * figures['share']:.0f}%, {pct(figures['timing'])}, {pct(figures['energy'])}, "
                         f"{pct(figures['capacitance'])}")
        ratio = f"{row['parallel']:.2f}" if row["parallel"] else "n/a"
        lines.append(f"| {row['corner']} | {row['cell']} | " + " | ".join(cells) + f" | {ratio} |")
    lines += ["", f"Deck size at {deck_corner}, each cell characterised in full from an empty cache:", "",
              "| transients per deck | cell | decks | transients | CPU s | CPU s per table point |",
              "|---|---|---|---|---|---|"]
    for size, cell, part in decks:
        points = runbench.points_of(part)
        lines.append(f"| {size} | {cell} | {part.stats['jobs']} | {part.stats['points']} | {part.cpu:.1f} "
                     f"| {runbench.per(part.cpu, points)} |")
    return lines + [""]


if __name__ == "__main__":
    main()
