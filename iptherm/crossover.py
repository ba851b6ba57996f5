import math
from dataclasses import dataclass, field

from . import ring
from .characterize import Arc, CornerRun
from .kit import REFERENCE_CORNER, Corner, corner_name, find_corner

COLD, HOT = -40.0, 125.0
LOW_MV, HIGH_MV, SWEEP_MV = 600, 1650, 10
TOLERANCE = 1e-3        # V, bisection stops below this bracket
MAX_STEPS = 12          # bisection steps after the two ends
SLOPES = ("rise", "fall", "mean")
TEMPERATURES = (COLD, HOT)
MAP_CELL = "sg13g2_inv_1"


class StudyError(RuntimeError):
    pass


def sweep_supplies():
    return [mv / 1000 for mv in range(LOW_MV, HIGH_MV + 1, SWEEP_MV)]


# ROOTS
def sign_changes(supplies, values):
    """Every sign change of a sampled f, by linear interpolation between neighbours of opposite sign.

    A sample that is exactly zero between samples of opposite sign is the root itself (a run of
    zeros gives its middle), and a zero at either end of the range counts as a root there.
    A zero between samples of one sign is a touch, not a sign change.
    """
    if len(supplies) != len(values) or len(supplies) < 2:
        raise StudyError(f"{len(supplies)} supplies and {len(values)} values: a sweep needs two or more of each")
    if not all(math.isfinite(value) for value in values):
        raise StudyError("the sweep holds a value that is not a finite number")
    roots = []
    nonzero = [index for index, value in enumerate(values) if value != 0]
    if not nonzero:
        raise StudyError("f is zero at every supply of the sweep")
    if nonzero[0] > 0:
        roots.append(supplies[0])
    for left, right in zip(nonzero[:-1], nonzero[1:]):
        a, b = values[left], values[right]
        if (a > 0) == (b > 0):
            continue
        if right == left + 1:
            roots.append(supplies[left] + (supplies[right] - supplies[left]) * a / (a - b))
        else:
            roots.append(0.5 * (supplies[left + 1] + supplies[right - 1]))
    if nonzero[-1] < len(values) - 1:
        roots.append(supplies[-1])
    return roots


@dataclass
class Bisection:
    """Bisection on the sign of f between low and high, fed one value at a time."""
    low: float
    high: float
    f_low: float = None
    f_high: float = None
    steps: int = 0
    root: float = None
    status: str = "open"
    points: list = field(default_factory=list)

    def ends(self, f_low, f_high):
        for value in (f_low, f_high):
            if value is None or not math.isfinite(value):
                raise StudyError(f"bisection end value {value!r} is not a finite number")
        self.f_low, self.f_high = f_low, f_high
        self.points += [(self.low, f_low), (self.high, f_high)]
        if f_low == 0 or f_high == 0:
            self.root = self.low if f_low == 0 else self.high
            self.status = "root"
        elif (f_low > 0) == (f_high > 0):
            self.status = "no sign change at the ends"

    def next_supply(self):
        """The supply to run next, or None when the bisection is over."""
        if self.status != "open":
            return None
        if self.high - self.low <= TOLERANCE or self.steps >= MAX_STEPS:
            a, b = self.f_low, self.f_high
            self.root = self.low + (self.high - self.low) * a / (a - b)
            self.status = "root"
            return None
        return 0.5 * (self.low + self.high)

    def take(self, value):
        if value is None or not math.isfinite(value):
            raise StudyError(f"bisection value {value!r} is not a finite number")
        middle = 0.5 * (self.low + self.high)
        self.steps += 1
        self.points.append((middle, value))
        if value == 0:
            self.root, self.status = middle, "root"
        elif (value > 0) == (self.f_low > 0):
            self.low, self.f_low = middle, value
        else:
            self.high, self.f_high = middle, value


def slope_values(hot, cold):
    """f = d(125 C) - d(-40 C) of each slope, from delays keyed by output edge."""
    values = {edge: hot[edge] - cold[edge] for edge in ("rise", "fall")}
    values["mean"] = 0.5 * (hot["rise"] + hot["fall"]) - 0.5 * (cold["rise"] + cold["fall"])
    return values


# PICKS
def slowest_state(delays):
    """Label of the side state whose mean of rise and fall delay is largest; delays maps label to (rise, fall)."""
    if not delays:
        raise StudyError("no side state to pick from")
    return max(delays, key=lambda label: 0.5 * (delays[label][0] + delays[label][1]))


def slowest_arc(arcs):
    """The arc whose reference state has the largest mean delay at the reference corner."""
    if not arcs:
        raise StudyError("no arc to pick from")
    return max(arcs, key=lambda arc: 0.5 * sum(arc["reference_delay_ns"]))


# MEASUREMENT
@dataclass(frozen=True)
class Point:
    """One arc of the study at its reference point."""
    cell: str
    pin: str
    output: str
    state: object
    transition: float     # ns
    load: float           # pF


class Study:
    def __init__(self, engine, kit, process, cells, progress=None):
        self.engine = engine
        self.kit = kit
        self.process = process
        self.cells = list(cells)
        self.progress = progress or (lambda text: None)
        self.transition = kit.header["index_1"][1]

    def delays(self, temp, requests, base, process=None):
        """Delays in ns by output edge of each request (key, Point, supply), at one temperature.

        Requests that share a key share decks, whose own supply is base. Any failed deck fails the study.
        """
        process = process or self.process
        corner = Corner(f"crossover_{corner_name(process, base, temp)}", process, base, temp)
        run = CornerRun(self.engine, self.kit, corner, self.cells, None, points_per_deck=10 ** 6)
        supplies = {}
        for _, point, vdd in requests:
            supplies.setdefault(point.cell, [])
            if vdd not in supplies[point.cell]:
                supplies[point.cell].append(vdd)
        infos = run.analyse(list(supplies), supplies)
        for name, info in infos.items():
            if "failed" in info:
                raise StudyError(f"{name} at {process}, {temp:g} C: {info['failed']}")
        owners, wanted = {}, []
        for key, point, vdd in requests:
            owner = owners.setdefault(key, Arc(point.cell, point.pin, point.output, [point.state],
                                               [point.transition], [point.load]))
            for edge in ("rise", "fall"):
                wanted.append((owner, point.state, point.transition, point.load, edge, vdd))
        results, failed = run.measure_points(infos, wanted)
        if failed:
            raise StudyError(f"{process}, {temp:g} C: {next(iter(failed.values()))}")
        out = {}
        for index, (owner, _, _, _, _, vdd) in enumerate(wanted):
            if index not in results:
                raise StudyError(f"{owner.cell} {owner.pin} at {vdd:g} V, {temp:g} C: no result")
            result = results[index]
            word = "rise" if result["rising_out"] else "fall"
            out.setdefault((requests[index // 2][0], vdd), {})[word] = result["delay"] * 1e9
        for (key, vdd), value in out.items():
            if sorted(value) != ["fall", "rise"]:
                raise StudyError(f"{key} at {vdd:g} V, {temp:g} C: both input edges gave an output {list(value)[0]}")
        return out

    # REFERENCE STATES
    def reference_points(self):
        """Every arc of the cells, with the side state that is slowest at the reference corner."""
        corner = find_corner(REFERENCE_CORNER)
        run = CornerRun(self.engine, self.kit, corner, self.cells, None)
        infos = run.analyse(self.cells)
        requests = []
        for name in self.cells:
            info = infos[name]
            if "failed" in info:
                raise StudyError(f"{name} at {REFERENCE_CORNER}: {info['failed']}")
            load = self.kit.load_index(name)[2]
            for pin in info["inputs"]:
                for state in info["arcs"][pin]:
                    point = Point(name, pin, info["outputs"][0], state, self.transition, load)
                    requests.append(((name, pin, state.label), point, corner.vdd))
        measured = self.delays(corner.temp, requests, corner.vdd, corner.process)
        points = []
        for name in self.cells:
            for pin in infos[name]["inputs"]:
                delays = {}
                for state in infos[name]["arcs"][pin]:
                    value = measured[((name, pin, state.label), corner.vdd)]
                    delays[state.label] = (value["rise"], value["fall"])
                label = slowest_state(delays)
                point = next(p for key, p, _ in requests if key == (name, pin, label))
                points.append((point, delays))
        return points

    # SWEEP
    def sweep(self, points, supplies=None):
        """Delays of every point at every supply, and f of every slope; one deck per point and temperature."""
        supplies = supplies or sweep_supplies()
        requests = [(number, point, vdd) for number, point in enumerate(points) for vdd in supplies]
        delays = {}
        for temp in TEMPERATURES:
            for (number, vdd), value in self.delays(temp, requests, supplies[0]).items():
                delays.setdefault(number, {}).setdefault(vdd, {})[temp] = value
            self.progress(f"iptherm: crossover {self.process}: sweep at {temp:g} C done")
        slopes = {number: [slope_values(by_vdd[vdd][HOT], by_vdd[vdd][COLD]) for vdd in supplies]
                  for number, by_vdd in delays.items()}
        return slopes, delays

    # BISECTION
    def bisect(self, points):
        """Bisection of every slope of every point, all in step; one deck per slope and temperature a step."""
        low, high = LOW_MV / 1000, HIGH_MV / 1000
        searches = {(number, slope): Bisection(low, high) for number in range(len(points)) for slope in SLOPES}

        # the ends are shared by the three slopes of a point
        ends = self.evaluate([((number, "ends"), point, vdd) for number, point in enumerate(points)
                              for vdd in (low, high)])
        for (number, slope), search in searches.items():
            search.ends(ends[((number, "ends"), low)][slope], ends[((number, "ends"), high)][slope])
        for step in range(MAX_STEPS + 1):
            asked = [(key, points[key[0]], search.next_supply()) for key, search in searches.items()]
            asked = [request for request in asked if request[2] is not None]
            if not asked:
                break
            values = self.evaluate(asked)
            for key, _, vdd in asked:
                searches[key].take(values[(key, vdd)][key[1]])
            self.progress(f"iptherm: crossover {self.process}: bisection step {step + 1}, "
                          f"{len(asked)} searches run")
        return searches

    def evaluate(self, requests):
        """f of every slope at each request (key, Point, supply), keyed by (key, supply)."""
        base = LOW_MV / 1000
        by_temp = {temp: self.delays(temp, requests, base) for temp in TEMPERATURES}
        return {(key, vdd): slope_values(by_temp[HOT][(key, vdd)], by_temp[COLD][(key, vdd)])
                for key, _, vdd in requests}


# WHOLE STUDY
def classify(roots):
    if len(roots) == 1:
        return "one"
    return "none in range" if not roots else f"{len(roots)} sign changes"


def arc_record(point, delays, sweep_slopes, sweep_delays, searches, number, supplies):
    slopes = {}
    for slope in SLOPES:
        values = [entry[slope] for entry in sweep_slopes]
        roots = sign_changes(supplies, values)
        search = searches[(number, slope)]
        record = {"sweep_roots_v": roots, "sweep": classify(roots), "bisection_v": search.root,
                  "bisection": search.status, "bisection_steps": search.steps,
                  "bisection_points": [list(p) for p in search.points], "f_ps": [1e3 * v for v in values]}
        if len(roots) == 1 and search.root is not None:
            record["crossover_v"] = search.root
            record["difference_mv"] = 1e3 * abs(search.root - roots[0])
        slopes[slope] = record
    rise, fall = delays[point.state.label]
    return {"cell": point.cell, "pin": point.pin, "output": point.output, "state": point.state.label,
            "when": point.state.when, "transition_ns": point.transition, "load_pf": point.load,
            "reference_delay_ns": [rise, fall], "states_at_reference_ns": delays,
            "delay_ns": {label: {edge: [sweep_delays[vdd][temp][edge] for vdd in supplies]
                                 for edge in ("rise", "fall")} for label, temp in (("cold", COLD), ("hot", HOT))},
            "slopes": slopes}


def cell_records(arcs, cells):
    out = []
    for name in cells:
        mine = [arc for arc in arcs if arc["cell"] == name]
        slowest = slowest_arc(mine)
        mean = slowest["slopes"]["mean"]
        out.append({"cell": name, "slowest_arc": slowest["pin"], "crossover_v": mean.get("crossover_v"),
                    "found_by_both": "crossover_v" in mean,
                    "why_none": "" if "crossover_v" in mean else f"sweep: {mean['sweep']}; bisection: {mean['bisection']}"})
    return out


def ring_record(engine, kit, process, supplies, progress=None):
    """The ring oscillator's period against supply at both temperatures, and its crossover by both methods."""
    progress = progress or (lambda text: None)
    periods = ring.ring_sweep(engine, kit, process, TEMPERATURES, supplies)
    values = [hot - cold for hot, cold in zip(periods[HOT], periods[COLD])]
    roots = sign_changes(supplies, values)
    progress(f"iptherm: crossover {process}: ring sweep done")

    low, high = LOW_MV / 1000, HIGH_MV / 1000
    search = Bisection(low, high)
    ends = ring.ring_sweep(engine, kit, process, TEMPERATURES, [low, high])
    search.ends(ends[HOT][0] - ends[COLD][0], ends[HOT][1] - ends[COLD][1])
    while (vdd := search.next_supply()) is not None:
        at = ring.ring_sweep(engine, kit, process, TEMPERATURES, [vdd])
        search.take(at[HOT][0] - at[COLD][0])
    record = {"cell": ring.CELL, "stages": ring.STAGES, "supplies_v": supplies,
              "period_ns": {"cold": [1e9 * p for p in periods[COLD]], "hot": [1e9 * p for p in periods[HOT]]},
              "f_ps": [1e12 * value for value in values], "sweep_roots_v": roots, "sweep": classify(roots),
              "bisection_v": search.root, "bisection": search.status, "bisection_steps": search.steps,
              "bisection_points": [[vdd, 1e12 * value] for vdd, value in search.points],
              "crossover_v": None, "difference_mv": None}
    if len(roots) == 1 and search.root is not None:
        record["crossover_v"] = search.root
        record["difference_mv"] = 1e3 * abs(search.root - roots[0])
    return record


def run_study(engine, kit, process, cells, progress=None):
    study = Study(engine, kit, process, cells, progress)
    chosen = study.reference_points()
    points = [point for point, _ in chosen]
    supplies = sweep_supplies()
    sweep_slopes, sweep_delays = study.sweep(points, supplies)
    searches = study.bisect(points)
    arcs = [arc_record(point, delays, sweep_slopes[number], sweep_delays[number], searches, number, supplies)
            for number, (point, delays) in enumerate(chosen)]
    found = cell_records(arcs, cells)
    oscillator = ring_record(engine, kit, process, supplies, progress)
    differences = [slope["difference_mv"] for arc in arcs for slope in arc["slopes"].values()
                   if "difference_mv" in slope]
    if oscillator["difference_mv"] is not None:
        differences.append(oscillator["difference_mv"])

    # with no difference at all the agreement figure is left out, so its row cannot pass
    figures = {"cells_found": sum(1 for cell in found if cell["found_by_both"]), "cells": len(cells)}
    if differences:
        figures["worst_difference_mv"] = max(differences)
    if oscillator["crossover_v"] is not None:
        figures["ring_crossover_v"] = oscillator["crossover_v"]
    return {"process": process, "reference_corner": REFERENCE_CORNER, "supplies_v": supplies,
            "temperatures_c": [COLD, HOT], "arcs": arcs, "cells": found, "ring": oscillator, "figures": figures}


# CROSSOVER MAP
def crossover_map(engine, kit, process, cell, progress=None):
    """Crossover of each slope of a one-input cell by sweep at every point of the kit's grid."""
    study = Study(engine, kit, process, [cell], progress)
    (reference, _), = study.reference_points()
    xs, ys = list(kit.header["index_1"]), kit.load_index(cell)
    points = [Point(cell, reference.pin, reference.output, reference.state, x, y) for x in xs for y in ys]
    supplies = sweep_supplies()
    slopes, _ = study.sweep(points, supplies)
    grid = {slope: [[None] * len(ys) for _ in xs] for slope in SLOPES}
    notes = []
    for number, point in enumerate(points):
        i, j = divmod(number, len(ys))
        for slope in SLOPES:
            roots = sign_changes(supplies, [entry[slope] for entry in slopes[number]])
            if len(roots) == 1:
                grid[slope][i][j] = roots[0]
            else:
                notes.append(f"{slope} at {point.transition:g} ns, {point.load:g} pF: {classify(roots)}")
    return {"cell": cell, "pin": reference.pin, "state": reference.state.label, "index_1": xs, "index_2": ys,
            "crossover_v": grid, "notes": notes}
