import json
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import cells, nldm
from .engine import EngineError, Job, render, write_atomic

# BOUNDS
BOUND_PCT = 5.0        # the specification's arc bound against ngspice
BOUND_PS = 2.0
OFFSET_PCT = 0.95      # our deck against signoff's, see doc/method.rst
OFFSET_PS = 0.24
ENERGY_OFFSET_PCT = 1.0  # our deck against the power bench's at a grid point
MARGIN_PCT = BOUND_PCT / 2 - OFFSET_PCT
MARGIN_PS = BOUND_PS / 2 - OFFSET_PS
MARGIN_ENERGY_PCT = BOUND_PCT / 2 - ENERGY_OFFSET_PCT
ACCEPT_PCT = BOUND_PCT - OFFSET_PCT
ACCEPT_PS = BOUND_PS - OFFSET_PS
ACCEPT_ENERGY_PCT = BOUND_PCT - ENERGY_OFFSET_PCT

TIMING_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")

# STIMULUS
QUIET_STEPS = 2         # steps of quiet input before the edge
STEPS_PER_EDGE = 20     # time steps per output time constant, or per tenth of the ramp
STEPS_PER_RAMP = 6      # at least, so that a fast edge into a heavy load is resolved
MIN_STEP = 1e-13
MAX_STEP = 2e-11
MIN_EDGE_SAMPLES = 8    # samples inside the output's slew thresholds, else the point runs again finer
MAX_STEP_CUTS = 2
TAIL_TAUS = 4           # window after the ramp, in output time constants
TAIL_TIME = 100e-12
SELF_LOAD = 0.005e-12   # output's own capacitance, for the first window only
POINTS_PER_DECK = 192
MAX_DOUBLINGS = 5


@dataclass
class Arc:
    cell: str
    pin: str
    output: str
    states: list
    xs: list            # input transition, ns
    ys: list            # load, pF
    measured: dict = field(default_factory=dict)   # (state label, x, y, edge) -> result
    rounds: int = 0
    past_cap: int = 0   # rounds run past the cap
    transients_at_cap: int = 0
    done: bool = False
    worst: dict = field(default_factory=dict)
    failed: str = ""

    def grid_points(self):
        return [(x, y) for x in self.xs for y in self.ys]

    def needed(self):
        points = self.grid_points() + [(x, y) for x, y, _, _ in nldm.probe_points(self.xs, self.ys)]
        missing = []
        for state in self.states:
            for x, y in points:
                for edge in ("rise", "fall"):
                    if (state.label, x, y, edge) not in self.measured:
                        missing.append((state, x, y, edge))
        return sorted(set(missing), key=lambda p: (p[0].label, p[3], p[1], p[2]))

    # TABLES AT A POINT
    def values(self, state, x, y):
        out = {}
        for edge in ("rise", "fall"):
            result = self.measured[(state.label, x, y, edge)]
            word = "rise" if result["rising_out"] else "fall"
            out[f"cell_{word}"] = result["delay"] * 1e9
            out[f"{word}_transition"] = result["slew"] * 1e9
            out[f"{word}_power"] = result["energy"] * 1e12
        return out

    def default_values(self, x, y):
        per_state = [self.values(state, x, y) for state in self.states]
        return {name: max(v[name] for v in per_state) for name in TIMING_TABLES}

    def table(self, name, state=None):
        source = (lambda x, y: self.values(state, x, y)) if state else self.default_values
        return [[source(x, y)[name] for y in self.ys] for x in self.xs]

    def mean_table(self, name):
        """Mean over the side states at every point, for the default internal_power group."""
        return [[float(np.mean([self.values(state, x, y)[name] for state in self.states])) for y in self.ys]
                for x in self.xs]


@dataclass
class PinPower:
    cell: str
    pin: str
    output: str
    states: list        # side states under which the output holds
    xs: list            # input transition, ns
    load: float         # pF, the output's lightest load
    measured: dict = field(default_factory=dict)
    rounds: int = 0
    done: bool = False
    worst: dict = field(default_factory=dict)
    failed: str = ""

    def needed(self):
        points = list(self.xs) + nldm.midpoints(self.xs)
        missing = [(state, x, self.load, edge) for state in self.states for x in points for edge in ("rise", "fall")
                   if (state.label, x, self.load, edge) not in self.measured]
        return sorted(set(missing), key=lambda p: (p[0].label, p[3], p[1]))

    def energy(self, state, x, edge):
        return self.measured[(state.label, x, self.load, edge)]["energy"] * 1e12

    def table(self, name, state=None):
        edge = "rise" if name == "rise_power" else "fall"
        states = [state] if state else self.states
        return [float(np.mean([self.energy(each, x, edge) for each in states])) for x in self.xs]


def probe_ratios(arc, percent, floor_ps, energy_percent):
    """Worst error over allowed error at each probe, over every table of every group.

    An edge's energy is judged against the energy of the whole cycle (rise plus fall magnitudes),
    because the fall energy of a gate can sit near zero or below it.
    """
    probes = nldm.probe_points(arc.xs, arc.ys)
    groups = [(state, TIMING_TABLES + POWER_TABLES) for state in arc.states]
    groups.append((None, TIMING_TABLES))
    tables = {(state.label if state else "default", name): arc.table(name, state)
              for state, names in groups for name in names}
    ratios, worst = [], {"ratio": 0.0}
    for x, y, _, _ in probes:
        ratio = 0.0
        for state, names in groups:
            measured = arc.values(state, x, y) if state else arc.default_values(x, y)
            for name in names:
                key = (state.label if state else "default", name)
                guess = nldm.bilinear(arc.xs, arc.ys, tables[key], x, y)
                error = abs(guess - measured[name])
                if name in POWER_TABLES:
                    cycle = abs(measured["rise_power"]) + abs(measured["fall_power"])
                    limit = energy_percent / 100 * cycle
                else:
                    limit = nldm.allowed(measured[name], percent, floor_ps / 1000.0)
                ratio = max(ratio, error / limit)
                if error / limit > worst["ratio"]:
                    worst = {"ratio": error / limit, "group": key[0], "table": name,
                             "transition_ns": x, "load_pf": y, "table_value": guess,
                             "ngspice_value": measured[name]}
        ratios.append(ratio)
    return probes, ratios, worst


def grow_grid(arc):
    """One refinement round on a measured arc; True where its grid grew and needs measuring again.

    The first MAX_ROUNDS rounds split every interval that misses the margin, within MAX_VALUES
    per axis. An arc that would still be left out then goes past the cap, for PAST_CAP_ROUNDS
    more rounds and PAST_CAP_VALUES per axis, and there only the probes that miss the acceptance
    split their intervals, so the extra values go where the arc fails and nowhere else.
    """
    probes, ratios, worst = probe_ratios(arc, MARGIN_PCT, MARGIN_PS, MARGIN_ENERGY_PCT)
    arc.worst = worst
    if max(ratios) <= 1:
        return False
    grid = (arc.xs, arc.ys)
    if arc.rounds < nldm.MAX_ROUNDS:
        grid = nldm.split_intervals(arc.xs, arc.ys, probes, ratios)
        arc.rounds += 1
    if grid == (arc.xs, arc.ys) and arc.past_cap < nldm.PAST_CAP_ROUNDS:
        _, accepted, _ = probe_ratios(arc, ACCEPT_PCT, ACCEPT_PS, ACCEPT_ENERGY_PCT)
        if max(accepted) > 1:
            if not arc.past_cap:
                arc.transients_at_cap = len(arc.measured)
            chosen = [ratio > 1 for ratio in accepted]
            grid = nldm.split_intervals(arc.xs, arc.ys, probes, ratios, nldm.PAST_CAP_VALUES, chosen)
            arc.past_cap += 1
    if grid == (arc.xs, arc.ys):
        return False
    arc.xs, arc.ys = grid
    return True


def worst_arc(arcs):
    """The arc whose worst probe lies furthest past the acceptance."""
    return max(arcs, key=lambda arc: arc["worst_probe"]["ratio"])


def hidden_ratios(item, energy_percent):
    """Worst error over allowed error at each midpoint of the transition axis, over every state and edge."""
    ratios, worst = [], {"ratio": 0.0}
    for x in nldm.midpoints(item.xs):
        ratio = 0.0
        for state in item.states:
            cycle = abs(item.energy(state, x, "rise")) + abs(item.energy(state, x, "fall"))
            for name, edge in (("rise_power", "rise"), ("fall_power", "fall")):
                guess = float(np.interp(x, item.xs, item.table(name, state)))
                simulated = item.energy(state, x, edge)
                error = abs(guess - simulated) / (energy_percent / 100 * cycle)
                ratio = max(ratio, error)
                if error > worst["ratio"]:
                    worst = {"ratio": error, "group": state.label, "table": name, "transition_ns": x,
                             "load_pf": item.load, "table_value": guess, "ngspice_value": simulated}
        ratios.append(ratio)
    return ratios, worst


def grow_hidden(item):
    """Midpoints that missed join the axis, worst first; True where the axis grew."""
    ratios, item.worst = hidden_ratios(item, MARGIN_ENERGY_PCT)
    if max(ratios) <= 1 or item.rounds >= nldm.MAX_ROUNDS:
        return False
    missed = sorted(((ratio, x) for x, ratio in zip(nldm.midpoints(item.xs), ratios) if ratio > 1), reverse=True)
    added = [x for _, x in missed[:nldm.MAX_VALUES - len(item.xs)]]
    if not added:
        return False
    item.xs = sorted(item.xs + added)
    item.rounds += 1
    return True


def report_progress(text):
    print(text, file=sys.stderr, flush=True)


class CornerRun:
    def __init__(self, engine, kit, corner, cells_wanted, results_root, points_per_deck=POINTS_PER_DECK,
                 progress=report_progress):
        self.progress = progress
        self.engine = engine
        self.points_per_deck = points_per_deck
        self.kit = kit
        self.corner = corner
        self.cells = cells_wanted
        self.results_root = Path(results_root) / corner.name if results_root is not None else None
        self.thresholds = {key: kit.header[key] for key in kit.header
                           if "threshold" in key or key == "slew_derate_from_library"}
        # full-swing ramp whose measured slew, derated, equals the table index
        share = (kit.header["slew_upper_threshold_pct_rise"] - kit.header["slew_lower_threshold_pct_rise"]) / 100
        self.ramp_per_slew = kit.header["slew_derate_from_library"] / share

    # DECK PIECES
    def _common(self, cell):
        return {"cell": cell, "corner": self.corner.name, "process": self.corner.process,
                "temp": f"{self.corner.temp:g}", "vdd": f"{self.corner.vdd:g}"}

    def _nodes(self, subckt):
        return " ".join({"VDD": "vdd", "VSS": "vss"}.get(port, port.lower()) for port in subckt.ports)

    def _supply_lines(self, supply, sides, always):
        """alter lines that set the supply and the side inputs of a deck that holds several supplies."""
        if not always:
            return []
        lines = [f"alter vdd dc = {supply:g}"]
        return lines + [f"alter vside_{name.lower()} dc = {supply * value:g}" for name, value in sides]

    def _static_jobs(self, subckt, inputs, outputs, stages=(), supplies=None):
        supplies = supplies or [self.corner.vdd]
        several = supplies != [self.corner.vdd]
        sources = "\n".join(f"v{name.lower()} {name.lower()} 0 0" for name in inputs)
        blocks, points, drive_points, drive_specs = [], [], [], []
        number = 0
        for vdd in supplies:
            for vector in cells.vectors(inputs):
                lines = self._supply_lines(vdd, (), several)
                lines += [f"alter v{name.lower()} dc = {vdd * value:g}" for name, value in vector.items()]
                saved = " ".join([f"v({name.lower()})" for name in outputs] + [f"v({net})" for net in stages]
                                 + [f"i(v{name.lower()})" for name in inputs])
                blocks.append("\n".join(lines + ["op", f"write p{number}.raw {saved} i(vdd)", "destroy all"]))
                clamp = [f"alter vclamp dc = {vdd / 2:g}"] if several else []
                drive = lines + clamp + ["op", f"write p{number}.raw i(vclamp)", "destroy all"]
                drive_points.append("\n".join(drive))
                levels = {name.lower(): vdd * value for name, value in vector.items()}
                points.append({"vdd": vdd, "outputs": outputs, "inputs": levels, "stages": list(stages)})
                drive_specs.append({"vdd": vdd})
                number += 1
        common = self._common(subckt.name)
        static = Job("static", f"{subckt.name}/{self.corner.name}/static",
                     render("static", **common, sources=sources, nodes=self._nodes(subckt),
                            points="\n".join(blocks)), points)
        drive = Job("drive", f"{subckt.name}/{self.corner.name}/drive",
                    render("drive", **common, sources=sources, nodes=self._nodes(subckt),
                           output=outputs[0].lower(), half=f"{self.corner.vdd / 2:g}",
                           points="\n".join(drive_points)), drive_specs)
        return static, drive

    def _edge(self, info, pin, state, point, several):
        """alter and tran lines of one input edge, its start, and the input vectors before and after it."""
        x, y, edge, times, forced, vdd = point
        ramp = x * 1e-9 * self.ramp_per_slew
        v0, v1 = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
        final = dict(state.values)
        final[pin] = 1 if edge == "rise" else 0
        initial = dict(final)
        initial[pin] = 1 - final[pin]
        before = tuple(initial[name] for name in info["inputs"])
        after = tuple(final[name] for name in info["inputs"])
        current = info["at"][vdd]["drive"][after]
        tau = (y * 1e-12 + SELF_LOAD) * vdd / current
        step = forced or min(max(tau, ramp / 10) / STEPS_PER_EDGE, ramp / STEPS_PER_RAMP)
        step = min(max(step, MIN_STEP), MAX_STEP)
        start = QUIET_STEPS * step
        stop = start + ramp + times * (TAIL_TAUS * tau + TAIL_TIME)
        lines = self._supply_lines(vdd, state.values, several)
        lines += [f"alter cload = {y * 1e-12:.6e}",
                  f"alter @vin[pwl] = [ 0 {v0:g} {start:.6e} {v0:g} {start + ramp:.6e} {v1:g} ]",
                  f"tran {step:.4e} {stop:.6e}"]
        return lines, start, before, after

    def _several(self, batch):
        return any(point[5] != self.corner.vdd for point in batch)

    def _transition_job(self, info, arc, state, batch):
        vdd = self.corner.vdd
        several = self._several(batch)
        sides = "\n".join(f"vside_{name.lower()} {name.lower()} 0 {vdd * value:g}"
                          for name, value in state.values)
        blocks, specs = [], []
        for number, point in enumerate(batch):
            lines, start, before, after = self._edge(info, arc.pin, state, point, several)
            blocks.append("\n".join(lines + [
                f"write p{number}.raw v({arc.pin.lower()}) v({arc.output.lower()}) i(vdd) i(vin)",
                "destroy all"]))
            at = info["at"][point[5]]
            specs.append({"input": arc.pin.lower(), "output": arc.output.lower(), "vdd": point[5],
                          "edge": point[2], "sense": state.sense, "t0": start, "load": point[1] * 1e-12,
                          "leakage_before": at["supply_leakage"][before],
                          "leakage_after": at["supply_leakage"][after]})
        deck = render("transition", **self._common(arc.cell), pin=arc.pin, state=state.label,
                      sides=sides, input=arc.pin.lower(), output=arc.output.lower(),
                      nodes=info["nodes"], points="\n".join(blocks))
        label = f"{arc.cell}/{self.corner.name}/{arc.pin}/{state.label}"
        return Job("transition", label, deck, specs, self.thresholds)

    def _hidden_job(self, info, item, state, batch):
        vdd = self.corner.vdd
        several = self._several(batch)
        sides = "\n".join(f"vside_{name.lower()} {name.lower()} 0 {vdd * value:g}"
                          for name, value in state.values)
        stages = info["stage_nets"]
        saved = " ".join([f"v({item.pin.lower()})", f"v({item.output.lower()})"]
                         + [f"v({net})" for net in stages] + ["i(vdd)", "i(vin)"])
        blocks, specs = [], []
        for number, point in enumerate(batch):
            lines, start, before, after = self._edge(info, item.pin, state, point, several)
            blocks.append("\n".join(lines + [f"write p{number}.raw {saved}", "destroy all"]))
            at = info["at"][point[5]]
            specs.append({"input": item.pin.lower(), "output": item.output.lower(), "vdd": point[5],
                          "edge": point[2], "t0": start, "output_level": at["table"][before],
                          "stages": {net: [at["stages"][before][net], at["stages"][after][net]]
                                     for net in stages},
                          "leakage_before": at["supply_leakage"][before],
                          "leakage_after": at["supply_leakage"][after]})
        deck = render("transition", **self._common(item.cell), pin=item.pin, state=f"{state.label} (output holds)",
                      sides=sides, input=item.pin.lower(), output=item.output.lower(),
                      nodes=info["nodes"], points="\n".join(blocks))
        label = f"{item.cell}/{self.corner.name}/{item.pin}/{state.label}/hidden"
        return Job("hidden", label, deck, specs, self.thresholds)

    # CELL ANALYSIS
    def analyse(self, names, supplies=None):
        """Truth table, leakage, stage levels and output drive of each cell at each supply.

        supplies is a list for every cell, or a list per cell by name. The figures at each supply
        stand in info["at"][supply], and those at the corner's own supply (else the first) also at
        the top of info.
        """
        by_cell = supplies if isinstance(supplies, dict) else {name: supplies for name in names}
        infos = {}
        jobs = []
        for name in names:
            by_cell[name] = list(by_cell.get(name) or [self.corner.vdd])
            subckt = cells.read_subckt(self.kit.netlist, name)
            inputs, outputs = cells.classify_ports(subckt)
            if len(outputs) != 1:
                raise cells.CellError(f"{name}: {len(outputs)} outputs; one is handled")
            stages = [f"xdut.{net.lower()}" for net in cells.stage_nets(subckt)]
            infos[name] = {"subckt": subckt, "inputs": inputs, "outputs": outputs,
                           "nodes": self._nodes(subckt), "stage_nets": stages}
            jobs.extend(self._static_jobs(subckt, inputs, outputs, stages, by_cell[name]))
        results = self.engine.run(jobs, return_errors=True)
        for number, name in enumerate(names):
            info = infos[name]
            static, drive = results[2 * number], results[2 * number + 1]
            for outcome in (static, drive):
                if isinstance(outcome, EngineError):
                    info["failed"] = str(outcome)
            if "failed" in info:
                continue
            keys = [tuple(v.values()) for v in cells.vectors(info["inputs"])]
            output = info["outputs"][0]
            info["at"] = {}
            supplies = by_cell[name]
            for position, vdd in enumerate(supplies):
                part = slice(position * len(keys), (position + 1) * len(keys))
                at_static, at_drive = static[part], drive[part]
                info["at"][vdd] = {
                    "table": {key: point["levels"][output] for key, point in zip(keys, at_static)},
                    "leakage": {key: point["leakage"] for key, point in zip(keys, at_static)},
                    "supply_leakage": {key: point["supply_leakage"] for key, point in zip(keys, at_static)},
                    "drive": {key: point["current"] for key, point in zip(keys, at_drive)},
                    "stages": {key: point["stages"] for key, point in zip(keys, at_static)}}
            own = info["at"].get(self.corner.vdd) or info["at"][supplies[0]]
            info.update(own)
            try:
                wrong = cells.compare_verilog(self.kit.verilog, name, info["inputs"], output, info["table"],
                                              primitives=self.kit.udp)
            except cells.CellError as error:
                info["failed"] = f"Verilog comparison could not run: {error}"
                continue
            if wrong:
                info["failed"] = f"truth table differs from the kit's Verilog model at {wrong}"
                continue
            other = [vdd for vdd, at in info["at"].items() if at["table"] != info["table"]]
            if other:
                info["failed"] = f"truth table at {other[0]:g} V differs from that at {supplies[0]:g} V"
                continue
            info["function"] = cells.function_string(info["inputs"], info["table"])
            info["arcs"] = cells.side_states(info["inputs"], info["table"])
            info["hidden"] = cells.hidden_states(info["inputs"], info["table"], info["stages"])
        return infos

    # MEASUREMENT ROUNDS
    def measure(self, infos, arcs):
        wanted = []
        for arc in arcs:
            if arc.done or arc.failed:
                continue
            by_state = {}
            for state, x, y, edge in arc.needed():
                by_state.setdefault(state, []).append((x, y, edge))
            for state, points in by_state.items():
                wanted.extend((arc, state, x, y, edge, self.corner.vdd) for x, y, edge in points)
        results, failed = self.measure_points(infos, wanted)
        for arc in arcs:
            if id(arc) in failed:
                arc.failed = str(failed[id(arc)])
                arc.done = True
        for index, (arc, state, x, y, edge, _) in enumerate(wanted):
            if index in results:
                arc.measured[(state.label, x, y, edge)] = results[index]

    def measure_points(self, infos, wanted):
        """Results of wanted points (owner, side state, transition, load, edge, supply), by position.

        The points of one owner and side state share decks, at the corner's temperature and any
        supply that infos were analysed at. A deck that fails fails its owner and drops the rest of
        its points; the error of each failed owner comes back beside the results, by id of the owner.
        """
        results, failed = {}, {}
        times = {index: 1 for index in range(len(wanted))}
        forced, cuts = {}, {}
        unsettled = []
        pending = list(range(len(wanted)))
        # an internal stage can switch the output far faster than tau and the ramp suggest, so a
        # point whose output edge holds too few samples runs again with a step set from that edge
        for _ in range(MAX_DOUBLINGS + MAX_STEP_CUTS + 1):
            if not pending:
                break
            jobs, members = [], []
            groups = {}
            for index in pending:
                owner, state = wanted[index][:2]
                groups.setdefault((id(owner), state.label), []).append(index)
            for indices in groups.values():
                for start in range(0, len(indices), self.points_per_deck):
                    chunk = indices[start:start + self.points_per_deck]
                    owner, state = wanted[chunk[0]][:2]
                    batch = [(*wanted[index][2:5], times[index], forced.get(index), wanted[index][5])
                             for index in chunk]
                    build = self._hidden_job if isinstance(owner, PinPower) else self._transition_job
                    jobs.append(build(infos[owner.cell], owner, state, batch))
                    members.append(chunk)
            outcomes = self.engine.run(jobs, return_errors=True)
            again = []
            for chunk, points in zip(members, outcomes):
                owner = wanted[chunk[0]][0]
                if isinstance(points, EngineError):
                    failed.setdefault(id(owner), points)
                    continue
                for index, result in zip(chunk, points):
                    if result is None:
                        if times[index] >= 2 ** MAX_DOUBLINGS:
                            unsettled.append(index)
                            continue
                        times[index] *= 2
                        again.append(index)
                    elif result["edge_samples"] < MIN_EDGE_SAMPLES and cuts.get(index, 0) < MAX_STEP_CUTS:
                        cuts[index] = cuts.get(index, 0) + 1
                        forced[index] = result["edge_time"] / MIN_EDGE_SAMPLES
                        again.append(index)
                    else:
                        results[index] = result
            pending = [index for index in again if id(wanted[index][0]) not in failed]
        unsettled = [index for index in unsettled + pending if id(wanted[index][0]) not in failed]
        if unsettled:
            owner, state = wanted[unsettled[0]][:2]
            raise EngineError(f"{len(unsettled)} points did not settle after {MAX_DOUBLINGS} doublings, "
                              f"first {owner.cell} {owner.pin} {state.label} at {wanted[unsettled[0]][5]:g} V "
                              f"in {self.corner.name}")
        for index in list(results):
            if id(wanted[index][0]) in failed:
                del results[index]
        return results, failed

    def refine(self, infos, arcs):
        reported = set()
        while True:
            self.measure(infos, arcs)
            open_arcs = 0
            for arc in arcs:
                if id(arc) in reported:
                    continue
                if not arc.failed and not arc.done and grow_grid(arc):
                    open_arcs += 1
                    continue
                arc.done = True
                reported.add(id(arc))
                how = "failed" if arc.failed else f"{len(arc.xs)}x{len(arc.ys)} after {arc.rounds} rounds"
                if arc.past_cap:
                    how += f" and {arc.past_cap} past the cap"
                self.progress(f"iptherm: {self.corner.name}: {arc.cell} {arc.pin} {how}; "
                              f"{len(reported)} of {len(arcs)} arcs done, {len(arcs) - len(reported)} left")
            if not open_arcs:
                return

    def measure_hidden(self, infos, names):
        """Input-pin energy of every state under which a pin toggles an inner stage and the output holds."""
        items = []
        for name in names:
            info = infos[name]
            load = self.kit.load_index(name)[0]
            info["pin_power"] = [PinPower(name, pin, info["outputs"][0], info["hidden"][pin],
                                          list(self.kit.header["index_1"]), load)
                                 for pin in info["inputs"] if info["hidden"][pin]]
            items += info["pin_power"]
        while items:
            self.measure(infos, items)
            grown = {id(item) for item in items if not item.failed and not item.done and grow_hidden(item)}
            for item in items:
                item.done = id(item) not in grown
            if not grown:
                break

        for item in items:
            if item.failed:
                continue
            ratios, item.worst = hidden_ratios(item, ACCEPT_ENERGY_PCT)
            if max(ratios) > 1:
                worst = item.worst
                item.failed = (f"input-pin energy of {item.pin} under {worst['group']}, {worst['table']}, is "
                               f"{worst['ratio'] * ACCEPT_ENERGY_PCT:.2f}% of the cycle off ngspice "
                               f"at {worst['transition_ns']:.4g} ns")
            how = "failed" if item.failed else f"{len(item.xs)} values after {item.rounds} rounds"
            self.progress(f"iptherm: {self.corner.name}: {item.cell} {item.pin} input-pin energy {how}")

    # WHOLE CORNER
    def run(self):
        misses = []
        infos = self.analyse(list(self.cells))
        for name, info in infos.items():
            if "failed" in info:
                misses.append({"kind": "cell", "cell": name, "corner": self.corner.name,
                               "reason": info["failed"]})
                self.drop_results(name)
        names = [name for name in self.cells if "failed" not in infos[name]]
        arcs = []
        for name in names:
            info = infos[name]
            xs = list(self.kit.header["index_1"])
            ys = self.kit.load_index(name)
            info["arcs_run"] = []
            for pin in info["inputs"]:
                arc = Arc(name, pin, info["outputs"][0], info["arcs"][pin], list(xs), list(ys))
                arcs.append(arc)
                info["arcs_run"].append(arc)
        self.refine(infos, arcs)
        self.measure_hidden(infos, names)

        self.results_root.mkdir(parents=True, exist_ok=True)
        for name in names:
            failed = [arc for arc in infos[name]["arcs_run"] + infos[name]["pin_power"] if arc.failed]
            path = self.results_root / f"{name}.json"
            if failed:
                misses.append({"kind": "cell", "cell": name, "corner": self.corner.name,
                               "reason": failed[0].failed})
                self.drop_results(name)
                continue
            result = self.cell_result(infos[name])
            missed = [arc for arc in result["arcs"] if arc.get("left_out")]
            kept_aside = self.results_root / f"{name}.left_out.json"
            if missed:
                # the whole cell goes, because OpenSTA drops paths through an input with no arc unwarned
                arc = worst_arc(missed)
                misses.append({"kind": "cell", "cell": name, "corner": self.corner.name, "pin": arc["pin"],
                               "error": arc["worst_probe"], "reason": f"arc from {arc['pin']} misses"})
                path.unlink(missing_ok=True)
                write_atomic(kept_aside, json.dumps(result, indent=1))
                continue
            kept_aside.unlink(missing_ok=True)
            write_atomic(path, json.dumps(result, indent=1))
        return misses

    def drop_results(self, name):
        """An earlier result of a cell that failed now must not reach the library."""
        for path in (self.results_root / f"{name}.json", self.results_root / f"{name}.left_out.json"):
            path.unlink(missing_ok=True)

    def cell_result(self, info):
        vdd = self.corner.vdd
        xs0 = self.kit.header["index_1"]
        ys0 = self.kit.load_index(info["subckt"].name)
        arcs_out = []
        for arc in info["arcs_run"]:
            _, ratios, worst = probe_ratios(arc, ACCEPT_PCT, ACCEPT_PS, ACCEPT_ENERGY_PCT)
            entry = {"pin": arc.pin, "index_1": arc.xs, "index_2": arc.ys, "rounds": arc.rounds,
                     "past_cap": arc.past_cap, "transients_at_cap": arc.transients_at_cap,
                     "transients": len(arc.measured),
                     "worst_probe": worst, "states": []}
            for state in arc.states:
                group = {"when": state.when, "sdf_cond": state.sdf_cond, "sense": state.sense,
                         "label": state.label}
                for name in TIMING_TABLES + POWER_TABLES:
                    group[name] = arc.table(name, state)
                entry["states"].append(group)
            entry["default"] = {name: arc.table(name) for name in TIMING_TABLES}
            entry["default_power"] = {name: arc.mean_table(name) for name in POWER_TABLES}
            entry["timing_sense"] = cells.timing_sense(arc.states)
            if max(ratios) > 1:
                entry["left_out"] = True
            # capacitance at the second transition and the lightest load
            x, y = xs0[1], ys0[0]
            rise = [arc.measured[(s.label, x, y, "rise")]["capacitance"] * 1e12 for s in arc.states]
            fall = [arc.measured[(s.label, x, y, "fall")]["capacitance"] * 1e12 for s in arc.states]
            entry["rise_capacitance"] = [float(np.mean(rise)), min(rise), max(rise)]
            entry["fall_capacitance"] = [float(np.mean(fall)), min(fall), max(fall)]
            arcs_out.append(entry)
        pin_power = []
        for item in info["pin_power"]:
            pin_power.append({
                "pin": item.pin, "index_1": item.xs, "rounds": item.rounds, "worst_probe": item.worst,
                "states": [{"when": state.when, "label": state.label,
                            **{name: item.table(name, state) for name in POWER_TABLES}} for state in item.states],
                "default": {name: item.table(name) for name in POWER_TABLES}})
        leakage = []
        for key, value in info["leakage"].items():
            when = "&".join(n if v else f"!{n}" for n, v in zip(info["inputs"], key))
            leakage.append({"when": when, "value": value * 1e12})
        return {"cell": info["subckt"].name, "corner": self.corner.name, "process": self.corner.process,
                "vdd": vdd, "temp": self.corner.temp, "kit_digest": self.engine.kit_digest, "model_extrapolation": self.corner.extrapolation_flag,
                "inputs": info["inputs"], "output": info["outputs"][0],
                "function": info["function"], "area": self.kit.area(info["subckt"].name),
                "max_capacitance": ys0[-1], "leakage": leakage, "arcs": arcs_out, "pin_power": pin_power}
