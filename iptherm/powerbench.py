import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import cells, libread, nldm, pending
from .engine import EngineError, Job, render, run_job
from .kit import Kit, KitError
from .liberty import library_name
from .measure import MeasureError

T0 = 0.05e-9
MAX_DOUBLINGS = 5


class BenchError(RuntimeError):
    pass


def signoff_environment():
    names = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


class Bench:
    """Capacitance, leakage and internal energy of one cell's Liberty against direct ngspice runs."""

    def __init__(self, kit, cell, library, vdd, header, netlist, folder):
        self.kit = kit
        self.cell = cell
        self.vdd = vdd
        self.header_file = header
        self.netlist_file = netlist
        self.folder = Path(folder)
        self.thresholds = {key: kit.header[key] for key in kit.header
                           if "threshold" in key or key == "slew_derate_from_library"}
        share = (kit.header["slew_upper_threshold_pct_rise"] - kit.header["slew_lower_threshold_pct_rise"]) / 100
        self.ramp_per_slew = kit.header["slew_derate_from_library"] / share
        self.group = library.one("cell", cell)
        pins = self.group.find("pin")
        self.inputs = [p.args[0] for p in pins if p.value("direction") == "input"]
        outputs = [p for p in pins if p.value("direction") == "output"]
        if len(outputs) != 1:
            raise BenchError(f"{cell}: {len(outputs)} outputs in the Liberty")
        self.output = outputs[0]
        subckt = cells.read_subckt(kit.netlist, cell)
        self.nodes = " ".join({"VDD": "vdd", "VSS": "vss"}.get(port, port.lower()) for port in subckt.ports)
        self.stage_nets = [f"xdut.{net.lower()}" for net in cells.stage_nets(subckt)]
        function = self.output.value("function")
        self.table = {tuple(v.values()): int(cells.evaluate(function, v)) for v in cells.vectors(self.inputs)}
        self.states = cells.side_states(self.inputs, self.table)
        self.runs = 0

    # RUNNING
    def run(self, what, kind, sources, points, specs, load=""):
        deck = render("direct", what=what, cell=self.cell, corner=os.environ.get("SIGNOFF_CORNER", ""),
                      header=self.header_file, netlist=self.netlist_file, vdd=f"{self.vdd:g}",
                      sources=sources, nodes=self.nodes, load=load, points="\n".join(points))
        job = Job(kind, f"{self.cell}/{what}", deck, specs, self.thresholds)
        self.runs += 1
        return run_job(job, str(self.kit.spiceinit), self.kit.environment(), str(self.folder / "failed"),
                       folder=self.folder / "run")["points"]

    def static(self):
        vdd = self.vdd
        sources = "\n".join(f"v{n.lower()} {n.lower()} 0 0" for n in self.inputs)
        points, specs = [], []
        output = self.output.args[0]
        for number, vector in enumerate(cells.vectors(self.inputs)):
            lines = [f"alter v{n.lower()} dc = {vdd * value:g}" for n, value in vector.items()]
            saved = " ".join([f"v({output.lower()})"] + [f"v({net})" for net in self.stage_nets]
                             + [f"i(v{n.lower()})" for n in self.inputs])
            points.append("\n".join(lines + ["op", f"write p{number}.raw {saved} i(vdd)", "destroy all"]))
            specs.append({"vdd": vdd, "outputs": [output], "stages": self.stage_nets,
                          "inputs": {n.lower(): vdd * value for n, value in vector.items()}})
        results = self.run("leakage", "static", sources, points, specs)
        keys = [tuple(v.values()) for v in cells.vectors(self.inputs)]
        for key, result in zip(keys, results):
            if result["levels"][output] != self.table[key]:
                raise BenchError(f"{self.cell}: output at {key} disagrees with the Liberty function")
        return dict(zip(keys, results))

    def transitions(self, pin, state, points, static, estimate, kind="transition"):
        """Measured results at (slew ns, load pF, edge) points of one side state.

        kind "hidden" measures a state under which the output holds, by the energy of the inner stages.
        """
        vdd = self.vdd
        output = self.output.args[0].lower()
        sides = "\n".join(f"vside_{n.lower()} {n.lower()} 0 {vdd * v:g}" for n, v in state.values)
        sources = sides + f"\nvin {pin.lower()} 0 pwl(0 0 1n 0)"
        stages = " ".join(f"v({net})" for net in self.stage_nets)
        times = [1] * len(points)
        results = [None] * len(points)
        for _ in range(MAX_DOUBLINGS + 1):
            wanted = [k for k, r in enumerate(results) if r is None]
            if not wanted:
                return results
            blocks, specs = [], []
            for number, k in enumerate(wanted):
                x, y, edge = points[k]
                ramp = x * 1e-9 * self.ramp_per_slew
                v0, v1 = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
                final = dict(state.values)
                final[pin] = 1 if edge == "rise" else 0
                initial = dict(final)
                initial[pin] = 1 - final[pin]
                before = tuple(initial[n] for n in self.inputs)
                after = tuple(final[n] for n in self.inputs)
                settle = estimate(x, y, edge) * 1e-9
                step = min(max(min(settle, ramp) / 100, 2e-14), 1e-11)
                # a stop on a whole step; ngspice can fail on a last step of 1e-24 s otherwise
                stop = math.ceil((T0 + ramp + times[k] * (6 * settle + 2e-10)) / step) * step
                blocks.append("\n".join([
                    f"alter cload = {y * 1e-12:.6e}",
                    f"alter @vin[pwl] = [ 0 {v0:g} {T0:.6e} {v0:g} {T0 + ramp:.6e} {v1:g} ]",
                    f"tran {step:.4e} {stop:.6e}",
                    f"write p{number}.raw v({pin.lower()}) v({output}) {stages} i(vdd) i(vin)",
                    "destroy all"]))
                specs.append({"input": pin.lower(), "output": output, "vdd": vdd, "edge": edge,
                              "sense": state.sense, "t0": T0, "load": y * 1e-12,
                              "output_level": self.table[before],
                              "stages": {net: [static[before]["stages"][net], static[after]["stages"][net]]
                                         for net in self.stage_nets},
                              "leakage_before": static[before]["supply_leakage"],
                              "leakage_after": static[after]["supply_leakage"]})
            what = f"{pin} when {state.when or 'always'}" + (", output holding" if kind == "hidden" else "")
            measured = self.run(what, kind, sources, blocks, specs, load=f"cload {output} 0 1f")
            for k, result in zip(wanted, measured):
                if result is None:
                    times[k] *= 2
                else:
                    results[k] = result
        raise BenchError(f"{self.cell} {pin}: output did not settle after {MAX_DOUBLINGS} doublings")


def default_timing(bench):
    """Tables of each related pin's group without when, or of all its when groups where it has none (a binate
    pin), which set the windows of the direct runs."""
    groups = {}
    for group in bench.output.find("timing"):
        groups.setdefault(group.value("related_pin"), []).append(group)
    timing = {}
    for pin, found in groups.items():
        defaults = [group for group in found if "when" not in group.attributes]
        timing[pin] = [{name: libread.table(group.one(name))
                        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
                       for group in defaults or found]
    return timing


def window_estimator(bench, timing):
    """For a related pin, the longest of its delay and slew tables at a point, in ns."""
    def estimator(pin):
        if pin not in timing:
            raise BenchError(f"{bench.cell}: no timing group for {pin}")
        groups = timing[pin]

        def estimate(x, y, edge):
            return max(nldm.bilinear(*tables[name], x, y) for tables in groups for name in tables)
        return estimate
    return estimator


def relative(table_value, simulated):
    return 100 * abs(table_value - simulated) / abs(simulated)


def judge(bench):
    kit = bench.kit
    static = bench.static()
    figures = {}
    notes = []

    # LEAKAGE
    worst = (0.0, "")
    named = []
    for group in bench.group.find("leakage_power"):
        when = group.value("when")
        matches = [k for k in static if cells.evaluate(when, dict(zip(bench.inputs, k)))]
        if len(matches) != 1:
            raise BenchError(f"{bench.cell}: leakage when {when} names {len(matches)} vectors")
        simulated = static[matches[0]]["leakage"] * 1e12
        error = relative(group.number("value"), simulated)
        if error >= worst[0]:
            worst = (error, f"leakage when {when}: Liberty {group.number('value'):.4g} pW, "
                            f"ngspice {simulated:.4g} pW")
        named.append(matches[0])
    if sorted(named) != sorted(static):
        raise BenchError(f"{bench.cell}: the leakage states do not name each of the {len(static)} vectors once")
    figures["leakage_error_pct"] = worst[0]
    notes.append(worst[1])

    # INTERNAL POWER GROUPS
    power = {}
    for group in bench.output.find("internal_power"):
        power[(group.value("related_pin"), group.attributes.get("when", ""))] = group

    def energy_tables(pin, state):
        group = power.get((pin, state.when)) or (power.get((pin, "")) if len(bench.states[pin]) == 1 else None)
        if group is None:
            raise BenchError(f"{bench.cell}: no internal_power for {pin} when {state.when}")
        return {name: libread.table(group.one(name)) for name in ("rise_power", "fall_power")}

    timing = default_timing(bench)
    estimator = window_estimator(bench, timing)

    # POINTS
    x_cap, y_cap = kit.header["index_1"][1], kit.load_index(bench.cell)[0]
    worst_cap = (0.0, "")
    worst_energy = {"grid": (0.0, ""), "between": (0.0, "")}
    # a cell ships whole, because OpenSTA drops the paths through an input with no arc unwarned
    missing = [pin for pin in bench.inputs if pin not in timing]
    if missing:
        raise BenchError(f"{bench.cell}: no arc from {' '.join(missing)} in the library; the cell must ship whole")
    for pin in bench.inputs:
        pin_group = bench.group.one("pin", pin)
        captured = {"rise": [], "fall": []}
        measured_places = []
        for state in bench.states[pin]:
            points = [(x_cap, y_cap, "rise"), (x_cap, y_cap, "fall")]
            tables = energy_tables(pin, state)
            xs, ys, _ = tables["rise_power"]
            places = [("grid", xs[2], ys[2]),
                      ("between", 0.5 * (xs[3] + xs[4]), 0.5 * (ys[3] + ys[4])),
                      ("between", 0.5 * (xs[-2] + xs[-1]), 0.5 * (ys[-2] + ys[-1])),
                      ("between", 0.5 * (xs[0] + xs[1]), 0.5 * (ys[0] + ys[1]))]
            points += [(x, y, edge) for _, x, y in places for edge in ("rise", "fall")]
            results = bench.transitions(pin, state, points, static, estimator(pin))
            captured["rise"].append(results[0]["capacitance"] * 1e12)
            captured["fall"].append(results[1]["capacitance"] * 1e12)
            for number, (where, x, y) in enumerate(places):
                pair = results[2 + 2 * number: 4 + 2 * number]
                by_output = {("rise" if r["rising_out"] else "fall"): r["energy"] * 1e12 for r in pair}
                measured_places.append((where, x, y, by_output))
                worst_energy[where] = worse_energy(worst_energy[where], tables, x, y, by_output,
                                                   f"{where} energy {pin} when {state.when or 'always'}")

        # DEFAULT GROUP
        if len(bench.states[pin]) > 1:
            if (pin, "") not in power:
                raise BenchError(f"{bench.cell}: no internal_power without when for {pin} beside its when groups")
            tables = {name: libread.table(power[(pin, "")].one(name)) for name in ("rise_power", "fall_power")}
            count = len(places)
            for number, (where, x, y) in enumerate(places):
                runs = [entry[3] for entry in measured_places[number::count]]
                mean = {word: float(np.mean([run[word] for run in runs])) for word in ("rise", "fall")}
                worst_energy[where] = worse_energy(worst_energy[where], tables, x, y, mean,
                                                   f"{where} energy {pin} default group")

        # CAPACITANCE
        for word in ("rise", "fall"):
            values = captured[word]
            mean = sum(values) / len(values)
            declared = pin_group.number(f"{word}_capacitance")
            low, high = (float(v) for v in pin_group.value(f"{word}_capacitance_range"))
            for name, table_value, simulated in ((f"{word}_capacitance", declared, mean),
                                                 ("range low", low, min(values)),
                                                 ("range high", high, max(values))):
                error = relative(table_value, simulated)
                if error >= worst_cap[0]:
                    worst_cap = (error, f"{pin} {name}: Liberty {table_value * 1e3:.4g} fF, "
                                        f"ngspice {simulated * 1e3:.4g} fF")

    figures["capacitance_error_pct"] = worst_cap[0]
    figures["energy_grid_error_pct"] = worst_energy["grid"][0]
    figures["energy_between_error_pct"] = worst_energy["between"][0]
    notes += [worst_cap[1], worst_energy["grid"][1], worst_energy["between"][1]]

    worst_pin = pin_energy(bench, static, estimator)
    if worst_pin:
        figures["pin_energy_error_pct"] = worst_pin[0]
        notes.append(worst_pin[1])
    return figures, notes


def worse_energy(worst, tables, x, y, by_output, label):
    """The worse of worst and this point's error per edge, in percent of the point's cycle."""
    cycle = abs(by_output["rise"]) + abs(by_output["fall"])
    for word in ("rise", "fall"):
        table_value = nldm.bilinear(*tables[f"{word}_power"], x, y)
        error = 100 * abs(table_value - by_output[word]) / cycle
        if error >= worst[0]:
            worst = (error, f"{label} {word}_power at {x:.4g} ns, {y:.4g} pF: Liberty {table_value * 1e3:.4g} fJ, "
                            f"ngspice {by_output[word] * 1e3:.4g} fJ of a {cycle * 1e3:.4g} fJ cycle")
    return worst


def hidden_groups(bench, static, pin):
    """The input pin's internal_power groups by the states they name, and its default group.

    Each group must name exactly one state under which this run sees an inner stage switch with the
    output holding, and every such state needs its group.
    """
    stages = {key: point["stages"] for key, point in static.items()}
    states = cells.hidden_states(bench.inputs, bench.table, stages)[pin]
    groups = bench.group.one("pin", pin).find("internal_power")
    named, defaults = {}, [group for group in groups if "when" not in group.attributes]
    for group in groups:
        if "when" not in group.attributes:
            continue
        when = group.value("when")
        found = [state for state in states if cells.evaluate(when, {**dict(state.values), pin: 0})]
        if len(found) != 1 or found[0] in named:
            raise BenchError(f"{bench.cell} {pin}: input-pin internal_power when {when} names {len(found)} "
                             "state(s) under which an inner stage switches, or one already named")
        named[found[0]] = group
    expected = ", ".join(state.when for state in states) or "no state"
    if len(named) != len(states) or len(defaults) != (1 if states else 0):
        raise BenchError(f"{bench.cell} {pin}: {len(named)} input-pin internal_power groups with when and "
                         f"{len(defaults)} without, where an inner stage switches with the output holding "
                         f"under {expected}")
    return states, named, defaults[0] if defaults else None


def pin_energy(bench, static, estimator):
    """Worst input-pin energy error at one point between grid points, in percent of the state's cycle, or None.

    Every state's group and the default group (their mean) are judged against direct runs.
    """
    worst = None
    for pin in bench.inputs:
        states, named, default = hidden_groups(bench, static, pin)
        if not states:
            continue
        xs, _ = libread.row_table(default.one("rise_power"))
        if len(xs) < 5:
            raise BenchError(f"{bench.cell} {pin}: input-pin energy has {len(xs)} transitions, fewer than 5")
        x, y = 0.5 * (xs[3] + xs[4]), bench.kit.load_index(bench.cell)[0]
        runs = {}
        for state in states:
            results = bench.transitions(pin, state, [(x, y, "rise"), (x, y, "fall")], static, estimator(pin),
                                        kind="hidden")
            runs[state] = {"rise": results[0]["energy"] * 1e12, "fall": results[1]["energy"] * 1e12}
        mean = {word: float(np.mean([runs[state][word] for state in states])) for word in ("rise", "fall")}
        judged = [(f"when {state.when}", named[state], runs[state]) for state in states]
        for label, group, simulated in judged + [("default group", default, mean)]:
            cycle = abs(simulated["rise"]) + abs(simulated["fall"])
            for word in ("rise", "fall"):
                table_value = float(np.interp(x, *libread.row_table(group.one(f"{word}_power"))))
                error = 100 * abs(table_value - simulated[word]) / cycle
                if worst is None or error >= worst[0]:
                    worst = (error, f"pin energy {pin} {label} {word}_power at {x:.4g} ns: "
                                    f"Liberty {table_value * 1e3:.4g} fJ, ngspice {simulated[word] * 1e3:.4g} fJ "
                                    f"of a {cycle * 1e3:.4g} fJ cycle")
    return worst


def judged_library(config, corner):
    """The Liberty of the corner that the signoff configuration names, so the bench judges what signoff judges."""
    for entry in pending.read_config(config)["corner"]:
        if entry.get("name") == corner and entry.get("lib"):
            wanted = f"{library_name(corner)}.lib"
            paths = [Path(path) for path in entry["lib"] if Path(path).name == wanted]
            if len(paths) != 1:
                raise BenchError(f"{config}: corner {corner} names no single {wanted}")
            return paths[0]
    raise BenchError(f"{config}: corner {corner} has no lib")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m iptherm.powerbench")
    parser.add_argument("cell")
    parser.add_argument("--lib", help="Liberty to judge (default: the corner's lib in --config)")
    parser.add_argument("--config", default="signoff/iptherm.toml")
    args = parser.parse_args(argv)
    try:
        env = signoff_environment()
        kit = Kit()
        corner = env["SIGNOFF_CORNER"]
        path = Path(args.lib) if args.lib else judged_library(args.config, corner)
        library = libread.read(path)
        bench = Bench(kit, args.cell, library, float(env["SIGNOFF_VDD"]), env["SIGNOFF_HEADER"],
                      env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"])
        figures, notes = judge(bench)
    except (BenchError, KitError, EngineError, MeasureError, libread.LibertyError, cells.CellError,
            pending.PendingError) as error:
        print(f"powerbench: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"# {note}")
    print(f"# {bench.runs} ngspice decks")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
