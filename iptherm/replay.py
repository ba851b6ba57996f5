import json
import os
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import cells, libread, nldm, timing
from .characterize import MAX_STEP, MIN_EDGE_SAMPLES, MIN_STEP, QUIET_STEPS, STEPS_PER_RAMP, TAIL_TIME, CornerRun
from .engine import Engine, EngineError, Job, render, write_atomic
from .kit import KIT_NAME, PROJECT, Kit, KitError, find_corner, release_corners

BOUND_PCT = 10.0
KINDS = ("max", "min")
MODES = {"capacitors": "library capacitances", "fanout": "transistors held in their states"}    # other fanout pins
EDGES = {"^": "rise", "v": "fall"}
OPPOSITE = {"rise": "fall", "fall": "rise"}
CAP_TOLERANCE = 1e-6        # pF, twice the rounding of the six digits that the report prints
WINDOW_PATHS = 3            # window after the ramp, in STA path delays
SEARCH_VECTORS = 1 << 16    # random input vectors where the inputs are too many to try all
SEARCH_SEED = 18


class ReplayError(RuntimeError):
    pass


# NETLIST
IDENTIFIER = r"(?:\\\S+|[A-Za-z_][\w$]*)"
REFERENCE = re.compile(rf"^({IDENTIFIER})\s*(?:\[\s*(\d+)\s*\])?$")
CONSTANT = re.compile(r"^1'[bh]([01])$")
DECLARATION = re.compile(r"^(input|output|inout|wire)\s*(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*(.*)$", re.S)
INSTANCE = re.compile(rf"^({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)$", re.S)
CONNECTION = re.compile(r"\.(\w+)\s*\(([^()]*)\)")
ASSIGN = re.compile(r"^assign\s+(.+?)\s*=\s*(.+)$", re.S)


@dataclass
class Netlist:
    name: str
    inputs: list            # port bits, in declaration order
    outputs: list
    instances: dict         # name -> (cell, {pin: net})
    constants: dict         # net -> 0 or 1
    aliases: dict           # net -> the net that an assign joins it to

    def net(self, name):
        return self.aliases.get(name, name)


def bare(name):
    return name[1:] if name.startswith("\\") else name


def read_netlist(path):
    """A flat structural Verilog netlist as Yosys writes it; any other construct is refused by its text."""
    text = Path(path).read_text()
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    match = re.search(rf"\bmodule\s+({IDENTIFIER})\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not match:
        raise ReplayError(f"{path}: no module")
    name, body = bare(match.group(1)), match.group(3)
    widths, directions = {}, {}
    instances, assigns = {}, []

    def reference(word, where):
        word = word.strip()
        constant = CONSTANT.match(word)
        if constant:
            return f"1'b{constant.group(1)}"
        found = REFERENCE.match(word)
        if not found:
            raise ReplayError(f"{path}: {where} connects {word!r}, which is no net or bit")
        base = bare(found.group(1))
        if found.group(2) is None and base in widths:
            raise ReplayError(f"{path}: {where} connects the whole bus {base}")
        return base if found.group(2) is None else f"{base}[{found.group(2)}]"

    # PORT BITS
    # a header item that names a direction declares its port, and the items after it until the next
    ports, names, current = {"input": [], "output": []}, [], None
    for item in (" ".join(item.split()) for item in match.group(2).split(",") if item.strip()):
        declared = DECLARATION.match(item)
        if declared and declared.group(1) != "wire":
            current = declared.groups()[:3]
            item = declared.group(4)
        word = bare(item.strip())
        if current is not None:
            if current[0] == "inout":
                raise ReplayError(f"{path}: inout port {word}")
            directions[word] = current[0]
            if current[1] is not None:
                widths[word] = (int(current[1]), int(current[2]))
        names.append(word)

    # BODY
    for statement in body.split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        declared = DECLARATION.match(statement)
        if declared:
            kind, high, low, listed = declared.groups()
            if kind == "inout":
                raise ReplayError(f"{path}: inout port {listed}")
            for word in listed.split(","):
                word = bare(word.strip())
                if high is not None:
                    widths[word] = (int(high), int(low))
                if kind != "wire":
                    directions[word] = kind
            continue
        assign = ASSIGN.match(statement)
        if assign:
            assigns.append((reference(assign.group(1), "an assign"), reference(assign.group(2), "an assign")))
            continue
        instance = INSTANCE.match(statement)
        if instance and not CONNECTION.sub("", instance.group(3)).replace(",", "").strip():
            cell, label = bare(instance.group(1)), bare(instance.group(2))
            pins = {pin: reference(net, f"{label}.{pin}") for pin, net in CONNECTION.findall(instance.group(3))}
            instances[label] = (cell, pins)
            continue
        raise ReplayError(f"{path}: statement not read here: {statement[:60]!r}")

    for word in names:
        if word not in directions:
            raise ReplayError(f"{path}: port {word} has no direction")
        if word in widths:
            high, low = widths[word]
            step = -1 if high >= low else 1
            ports[directions[word]] += [f"{word}[{bit}]" for bit in range(high, low + step, step)]
        else:
            ports[directions[word]].append(word)

    # ALIASES
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    rank = {net: 2 for net in ("1'b0", "1'b1")}
    rank.update({net: 1 for net in ports["input"] + ports["output"]})
    for left, right in assigns:
        left, right = root(left), root(right)
        if left == right:
            continue
        if {left, right} == {"1'b0", "1'b1"}:
            raise ReplayError(f"{path}: an assign joins 1'b0 and 1'b1")
        keep, other = (left, right) if rank.get(left, 0) >= rank.get(right, 0) else (right, left)
        parent[other] = keep
    nets = {net for _, pins in instances.values() for net in pins.values()}
    nets |= set(ports["input"]) | set(ports["output"]) | set(parent)
    aliases = {net: root(net) for net in nets if root(net) != net}
    instances = {label: (cell, {pin: aliases.get(net, net) for pin, net in pins.items()})
                 for label, (cell, pins) in instances.items()}
    constants = {net: int(net[-1]) for net in ("1'b0", "1'b1")}
    return Netlist(name, ports["input"], ports["output"], instances, constants, aliases)


# LIBRARY CELLS
@dataclass
class LibraryCell:
    name: str
    inputs: list
    output: str
    table: dict             # input levels in the order of inputs -> output level
    caps: dict              # pin -> {(edge, kind): pF}, as OpenSTA reads them
    timings: list           # timing groups of the output

    def states(self, pin, sense):
        return [state for state in cells.side_states(self.inputs, self.table)[pin] if state.sense == sense]


def pin_caps(pin):
    """Rise and fall capacitance of an input pin for the longest and the shortest paths, as OpenSTA reads them."""
    caps = {}
    if "capacitance" in pin.attributes:
        caps = {(edge, kind): pin.number("capacitance") for edge in ("rise", "fall") for kind in KINDS}
    for edge in ("rise", "fall"):
        if f"{edge}_capacitance" in pin.attributes:
            caps.update({(edge, kind): pin.number(f"{edge}_capacitance") for kind in KINDS})
        if f"{edge}_capacitance_range" in pin.attributes:
            low, high = libread.floats(pin.value(f"{edge}_capacitance_range"))
            caps.update({(edge, "min"): low, (edge, "max"): high})
    if len(caps) != 4:
        raise ReplayError(f"input {pin.args[0]} has no capacitance")
    return caps


def read_library(path):
    models = {}
    for cell in libread.read(path).find("cell"):
        name = cell.args[0]
        pins = cell.find("pin")
        inputs = [pin.args[0] for pin in pins if pin.attributes.get("direction") == "input"]
        outputs = [pin for pin in pins if pin.attributes.get("direction") == "output"]
        if len(outputs) != 1 or "function" not in outputs[0].attributes:
            raise ReplayError(f"{path}: {name} has no single output with a function")
        function = outputs[0].value("function")
        table = {tuple(vector.values()): cells.evaluate(function, vector) for vector in cells.vectors(inputs)}
        try:
            caps = {pin.args[0]: pin_caps(pin) for pin in pins if pin.args[0] in inputs}
        except ReplayError as error:
            raise ReplayError(f"{path}: {name} {error}") from None
        models[name] = LibraryCell(name, inputs, outputs[0].args[0], table, caps, outputs[0].find("timing"))
    return models


def read_when(text):
    levels = {}
    for term in text.split("&"):
        term = term.strip()
        name = term.lstrip("!")
        if not re.fullmatch(r"\w+", name) or term.count("!") > 1:
            raise ReplayError(f"when {text!r} is no product of pins")
        levels[name] = 0 if term.startswith("!") else 1
    return levels


def state_group(model, pin, state):
    """The timing group that OpenSTA takes for the state held: its when group, else the pin's only group."""
    groups = [group for group in model.timings if group.attributes.get("related_pin") == pin]
    conditional = [group for group in groups if "when" in group.attributes]
    if conditional:
        found = [group for group in conditional if read_when(group.value("when")) == dict(state.values)]
        if len(found) != 1:
            raise ReplayError(f"{model.name} {pin}: {len(found)} timing groups for when {state.when}")
        return found[0]
    sense = "positive_unate" if state.sense > 0 else "negative_unate"
    found = [group for group in groups if group.attributes.get("timing_sense", "non_unate") in (sense, "non_unate")]
    if len(found) != 1:
        raise ReplayError(f"{model.name} {pin}: {len(found)} timing groups for {state.when or 'its one state'}")
    return found[0]


def state_delay(model, stage, state):
    group = state_group(model, stage.pin, state)
    name = "cell_rise" if stage.out_edge == "rise" else "cell_fall"
    return nldm.bilinear(*libread.table(group.one(name)), stage.slew, stage.load)


# PATHS
@dataclass
class Stage:
    instance: str
    cell: str
    pin: str
    output: str
    in_edge: str
    out_edge: str
    slew: float             # ns at the input
    load: float             # pF at the output
    delay: float            # ns


@dataclass
class TimedPath:
    design: str
    kind: str
    start: str
    end: str
    start_edge: str
    end_edge: str
    transition: float       # ns at the start input
    delay: float            # ns
    stages: list
    caps: list              # pF on every net of the path, as reported
    slews: list             # ns on every net of the path, as reported

    @property
    def pins(self):
        return [self.start] + [f"{stage.instance}/{pin}" for stage in self.stages
                               for pin in (stage.pin, stage.output)] + [self.end]


def read_report(text, design, kind):
    found = timing.read_path(text)
    if found is None:
        raise ReplayError(f"{design}: no {kind} path reported")
    if found["kind"] != kind:
        raise ReplayError(f"{design}: the {kind} report holds a {found['kind']} path")
    first, last = found["points"][0], found["points"][-1]
    if first["cell"] != "in" or last["cell"] != "out":
        raise ReplayError(f"{design}: the {kind} path runs from {first['pin']} to {last['pin']}, "
                          "not from an input port to an output port")
    stages, slews = [], [first["slew"]]
    for into, out in timing.stages(found):
        instance, pin = into["pin"].rsplit("/", 1)
        stages.append(Stage(instance, out["cell"], pin, out["pin"].rsplit("/", 1)[1], EDGES[into["edge"]],
                            EDGES[out["edge"]], into["slew"], out["cap"], out["delay"]))
        slews.append(out["slew"])
    if not stages:
        raise ReplayError(f"{design}: the {kind} path goes through no cell")
    expected = 2 + 2 * len(stages)
    if len(found["points"]) != expected:
        raise ReplayError(f"{design}: the {kind} path holds {len(found['points'])} points, "
                          f"{len(stages)} cells need {expected}")
    caps = [first["cap"]] + [stage.load for stage in stages]
    if any(cap is None for cap in caps):
        raise ReplayError(f"{design}: the {kind} report gives no load on a net of the path")
    return TimedPath(design, kind, first["pin"], last["pin"], EDGES[first["edge"]], EDGES[last["edge"]],
                     first["slew"], found["delay"], stages, caps, slews)


def port_load():
    """The output load that the constraints set on every output port, pF."""
    text = (timing.FLOW / "constraints.tcl").read_text()
    match = re.search(r"^\s*set_load\s+(\S+)\s+\[all_outputs\]\s*$", text, re.M)
    if not match:
        raise ReplayError("flow/constraints.tcl sets no load on all outputs")
    return float(match.group(1))


@dataclass
class Plan:
    """A path laid onto the netlist: its nets, their loads and the levels that hold every side input."""
    path: TimedPath
    nets: list              # net of the start input, then of every cell output
    loads: list             # per net, the input pins and output ports that it reaches
    states: list            # side state of every cell
    ties: dict              # (instance, pin) -> level, for every side input of the path
    levels: dict            # net -> level after the reported edge, for the pins of other fanout cells
    by_inputs: bool         # True where one input vector holds every side input at its level

    def edges(self, edge):
        """Edges of every net for a start edge: the reported ones, or all swapped."""
        reported = [self.path.start_edge] + [stage.out_edge for stage in self.path.stages]
        return reported if edge == self.path.start_edge else [OPPOSITE[each] for each in reported]


def fanout_map(netlist, models):
    loads = {}
    for label, (cell, pins) in netlist.instances.items():
        for pin, net in pins.items():
            if pin in models[cell].inputs:
                loads.setdefault(net, []).append((label, pin))
    for port in netlist.outputs:
        loads.setdefault(netlist.net(port), []).append((port, None))
    return loads


def pin_cap(netlist, models, load, edge, kind, output_load):
    label, pin = load
    if pin is None:
        return output_load
    return models[netlist.instances[label][0]].caps[pin][(edge, kind)]


def check_cells(netlist, models):
    for label, (cell, pins) in netlist.instances.items():
        if cell not in models:
            raise ReplayError(f"{netlist.name}: {label} is a {cell}, which the library does not hold")
        model = models[cell]
        wanted = set(model.inputs) | {model.output}
        if set(pins) != wanted:
            raise ReplayError(f"{netlist.name}: {label} connects {', '.join(sorted(pins))}, "
                              f"its cell has {', '.join(sorted(wanted))}")


def lay(path, netlist, models, output_load):
    """The nets of a reported path and their loads, checked against the netlist and the reported loads."""
    nets = [netlist.net(path.start)]
    if path.start not in netlist.inputs:
        raise ReplayError(f"{path.design}: {path.start} is no input of the netlist")
    for stage in path.stages:
        if stage.instance not in netlist.instances:
            raise ReplayError(f"{path.design}: no instance {stage.instance} in the netlist")
        cell, pins = netlist.instances[stage.instance]
        if cell != stage.cell or pins.get(stage.pin) != nets[-1]:
            raise ReplayError(f"{path.design}: {stage.instance}/{stage.pin} is not on net {nets[-1]}")
        nets.append(pins[stage.output])
    if netlist.net(path.end) != nets[-1]:
        raise ReplayError(f"{path.design}: {path.end} is not on the net of the last cell")
    loads = fanout_map(netlist, models)
    edges = [path.start_edge] + [stage.out_edge for stage in path.stages]
    for net, edge, reported in zip(nets, edges, path.caps):
        total = sum(pin_cap(netlist, models, load, edge, path.kind, output_load) for load in loads.get(net, []))
        if abs(total - reported) > CAP_TOLERANCE:
            raise ReplayError(f"{path.design}: the pins on net {net} sum to {total:.6f} pF from the library "
                              f"for a {edge} edge, OpenSTA reports {reported:.6f} pF")
    return nets, [loads.get(net, []) for net in nets]


# LOGIC
def logic_order(netlist, models):
    """Instances in an order where every input is driven before it is read."""
    drivers = {}
    for label, (cell, pins) in netlist.instances.items():
        net = pins[models[cell].output]
        if net in drivers or net in netlist.inputs or net in netlist.constants:
            raise ReplayError(f"{netlist.name}: net {net} has more than one driver")
        drivers[net] = label
    for label, (cell, pins) in netlist.instances.items():
        for pin in models[cell].inputs:
            net = pins[pin]
            if net not in drivers and net not in netlist.inputs and net not in netlist.constants:
                raise ReplayError(f"{netlist.name}: {label}/{pin} is on net {net}, which nothing drives")
    order, done = [], set()
    pending = list(netlist.instances)
    while pending:
        ready = [label for label in pending
                 if all(drivers.get(netlist.instances[label][1][pin]) in done | {None}
                        for pin in models[netlist.instances[label][0]].inputs)]
        if not ready:
            raise ReplayError(f"{netlist.name}: the netlist holds a loop through {pending[0]}")
        order += ready
        done |= set(ready)
        pending = [label for label in pending if label not in done]
    return order


def simulate(netlist, models, order, inputs):
    """Levels of every net, one array entry per vector, from the levels of the input ports."""
    size = len(next(iter(inputs.values())))
    levels = {net: np.full(size, level, dtype=np.uint8) for net, level in netlist.constants.items()}
    levels.update({netlist.net(port): values for port, values in inputs.items()})
    for label in order:
        cell, pins = netlist.instances[label]
        model = models[cell]
        lookup = np.array([model.table[tuple(vector.values())] for vector in cells.vectors(model.inputs)],
                          dtype=np.uint8)
        index = np.zeros(size, dtype=np.int64)
        for pin in model.inputs:
            index = 2 * index + levels[pins[pin]]
        levels[pins[model.output]] = lookup[index]
    return levels


def input_vectors(count):
    if count <= 16:
        numbers = np.arange(1 << count)
        return ((numbers[:, None] >> np.arange(count - 1, -1, -1)) & 1).astype(np.uint8)
    return np.random.default_rng(SEARCH_SEED).integers(0, 2, (SEARCH_VECTORS, count), dtype=np.uint8)


def sensitise(path, netlist, models):
    """Side states of every cell, and the levels of the other nets after the reported edge.

    Input vectors are searched for one that holds the side inputs of as many cells as can be at
    sensitising levels with the start input at either level, so that the other fanout cells see the
    states that the design gives them. Among those the slowest states are taken for a longest path
    and the fastest for a shortest. A cell that no vector sensitises takes its slowest or fastest
    state alone, tied at its pins.
    """
    others = [port for port in netlist.inputs if port != path.start]
    bits = input_vectors(len(others))
    order = logic_order(netlist, models)
    runs = {}
    for start in (0, 1):
        inputs = {port: bits[:, column] for column, port in enumerate(others)}
        inputs[path.start] = np.full(len(bits), start, dtype=np.uint8)
        runs[start] = simulate(netlist, models, order, inputs)

    pick = max if path.kind == "max" else min
    chosen = np.full((len(bits), len(path.stages)), -1)
    candidates, delays, alone = [], [], []
    for number, stage in enumerate(path.stages):
        model = models[stage.cell]
        sense = 1 if stage.in_edge == stage.out_edge else -1
        states = model.states(stage.pin, sense)
        if not states:
            raise ReplayError(f"{path.design}: {stage.cell} {stage.pin} has no state in which "
                              f"{stage.out_edge} follows {stage.in_edge}")
        delay = [state_delay(model, stage, state) for state in states]
        candidates.append(states)
        delays.append(delay)
        alone.append(delay.index(pick(delay)))
        pins = netlist.instances[stage.instance][1]
        for index, state in enumerate(states):
            held = np.ones(len(bits), dtype=bool)
            for pin, level in state.values:
                net = pins[pin]
                held &= (runs[0][net] == level) & (runs[1][net] == level)
            chosen[held & (chosen[:, number] < 0), number] = index

    # BEST VECTOR
    score = (chosen >= 0).sum(axis=1)
    rows = np.flatnonzero(score == score.max())
    combos = {}
    for row in rows:
        key = tuple(int(index) for index in chosen[row])
        combos.setdefault(key, int(row))
    totals = {key: sum(delays[number][index if index >= 0 else alone[number]] for number, index in enumerate(key))
              for key in combos}
    sign = 1 if path.kind == "max" else -1
    key = max(totals, key=lambda combo: (sign * totals[combo], -combos[combo]))
    row = combos[key]
    states = [candidates[number][index if index >= 0 else alone[number]] for number, index in enumerate(key)]
    ties = {(stage.instance, pin): level for stage, state in zip(path.stages, states) for pin, level in state.values}
    final = 1 if path.start_edge == "rise" else 0
    levels = {net: int(values[row]) for net, values in runs[final].items()}
    return states, ties, levels, bool(min(key) >= 0)


def plan_path(path, netlist, models, output_load):
    nets, loads = lay(path, netlist, models, output_load)
    states, ties, levels, by_inputs = sensitise(path, netlist, models)
    return Plan(path, nets, loads, states, ties, levels, by_inputs)


# OPENSTA WITH THE SIDE INPUTS HELD
TIMING_GROUP = re.compile(r"\n      timing \(\) \{\n.*?\n      \}(?=\n)", re.S)
RELATED_PIN = re.compile(r'^        related_pin : "(\w+)";$', re.M)


def held_library(source, target):
    """A copy of a library whose pins with when groups keep only those.

    OpenSTA keeps a default timing group enabled beside the when group that the held side inputs
    select, and takes the slower of the two. Its sta_cond_default_arcs_enabled switch is no help,
    because it also drops the only group of a pin that has no when groups when another pin has them.
    """
    text = Path(source).read_text()
    parts = re.split(r"(?=\n  cell \()", text)
    for number, part in enumerate(parts[1:], 1):
        groups = TIMING_GROUP.findall(part)
        if not groups:
            raise ReplayError(f"{source}: a cell without timing groups in the layout that the writer gives")
        conditional = {RELATED_PIN.search(group).group(1) for group in groups
                       if "\n        when : " in group and RELATED_PIN.search(group)}
        for group in groups:
            related = RELATED_PIN.search(group)
            if related is None:
                raise ReplayError(f"{source}: a timing group without related_pin")
            if related.group(1) in conditional and "\n        when : " not in group:
                part = part.replace(group, "", 1)
        parts[number] = part
    Path(target).write_text("".join(parts))
    return Path(target)


def held_report(lib, folder, plan, edge, tag):
    path = plan.path
    report = folder / f"{tag}.rpt"
    end_edge = path.end_edge if edge == path.start_edge else OPPOSITE[path.end_edge]
    cases = [word for (instance, pin), level in sorted(plan.ties.items()) for word in (level, f"{instance}/{pin}")]
    through = [f"{stage.instance}/{stage.pin}" for stage in path.stages]
    _, problems = timing.sta("replay.tcl", folder / f"{tag}.log", LIBERTY=str(folder / "held.lib"), FOLDER=str(folder),
                             DESIGN=path.design, CASES=timing.tcl_list(cases), THROUGH=timing.tcl_list(through),
                             FROM=path.start, FROM_EDGE=edge, TO=path.end, TO_EDGE=end_edge, KIND=path.kind,
                             REPORT=str(report))
    if problems:
        raise ReplayError("; ".join(problems))
    if not report.exists():
        raise ReplayError(f"{report.name}: OpenSTA wrote no report")
    held = read_report(report.read_text(), path.design, path.kind)
    wanted = [(point, plan.edges(edge)[number]) for number, point in enumerate(path.pins[::2])]
    found = [(point, held_edge) for point, held_edge in
             zip(held.pins[::2], [held.start_edge] + [stage.out_edge for stage in held.stages])]
    if held.pins != path.pins or found != wanted:
        raise ReplayError(f"{report.name}: with the side inputs held OpenSTA reports another path or other edges")
    return held


# DECKS
def net_caps(plan, netlist, models, edge, capacitors, output_load):
    """Capacitance on each path node for one start edge, from the loads that stay capacitances."""
    edges = plan.edges(edge)
    nodes = {net: number for number, net in enumerate(plan.nets)}
    return {f"p{nodes[net]}": sum(pin_cap(netlist, models, load, edges[nodes[net]], plan.path.kind, output_load)
                                  for load in loads)
            for net, loads in capacitors.items()}


def own_load(netlist, models, net, output_load):
    """Load on a fanout cell's own output: the mean capacitance of every pin on its net, and any output port."""
    total = output_load * sum(1 for port in netlist.outputs if netlist.net(port) == net)
    for cell, pins in netlist.instances.values():
        total += sum(float(np.mean(list(models[cell].caps[pin].values())))
                     for pin, other in pins.items() if other == net and pin in models[cell].inputs)
    return total


def deck(plan, mode, netlist, models, subckts, output_load, run, corner, held, what):
    """Deck text and point specs of one path, its other fanout as library capacitances or as transistors.

    The first transient runs the reported start edge and the second the opposite one.
    """
    path = plan.path
    nodes = {net: f"p{number}" for number, net in enumerate(plan.nets)}
    on_path = {(stage.instance, stage.pin) for stage in path.stages}
    members = {stage.instance for stage in path.stages}

    def instance(name, cell, label, connect):
        return [f"* {name}: {label}", f"{name} {' '.join(connect(port) for port in subckts[cell])} {cell}"]

    # PATH CELLS
    lines = []
    for number, stage in enumerate(path.stages):
        def connect(port, stage=stage, number=number):
            if port in ("VDD", "VSS"):
                return port.lower()
            if port == stage.pin:
                return f"p{number}"
            if port == stage.output:
                return f"p{number + 1}"
            return "vdd" if plan.ties[(stage.instance, port)] else "vss"
        lines += instance(f"xp{number + 1}", stage.cell, stage.instance, connect)

    # OTHER FANOUT
    # A side input of a path cell that sits on a path net is tied in both decks, so it stays a capacitance.
    capacitors, fanout = {}, {}
    for net, loads in zip(plan.nets, plan.loads):
        for load in loads:
            label, pin = load
            if load in on_path:
                continue
            if mode == "fanout" and pin is not None and label not in members:
                fanout.setdefault(label, set()).add(pin)
            else:
                capacitors.setdefault(net, []).append(load)
    loads = []
    for number, label in enumerate(sorted(fanout)):
        cell, pins = netlist.instances[label]
        model = models[cell]
        output = f"f{number + 1}"

        # pins off the path are held at their levels after the reported edge
        def connect(port, pins=pins, model=model, output=output):
            if port in ("VDD", "VSS"):
                return port.lower()
            if port == model.output:
                return output
            if pins[port] in nodes:
                return nodes[pins[port]]
            return "vdd" if plan.levels[pins[port]] else "vss"
        lines += instance(f"xf{number + 1}", cell, label, connect)
        load = own_load(netlist, models, pins[model.output], output_load)
        loads.append(f"cf{number + 1} {output} 0 {load * 1e-12:.6e}")

    edges = (path.start_edge, OPPOSITE[path.start_edge])
    caps = {edge: net_caps(plan, netlist, models, edge, capacitors, output_load) for edge in edges}
    for net, members_here in capacitors.items():
        node = nodes[net]
        names = " ".join(label if pin is None else f"{label}/{pin}" for label, pin in members_here)
        loads += [f"* c{node}: {names}", f"c{node} {node} 0 {caps[edges[0]][node] * 1e-12:.6e}"]

    # STEP AND WINDOW
    ramp = path.transition * 1e-9 * run.ramp_per_slew
    fastest = min(slew for report in held for slew in report.slews if slew > 0)
    edge_time = fastest * 1e-9 * run.thresholds["slew_derate_from_library"]
    step = min(max(min(ramp / STEPS_PER_RAMP, edge_time / (2 * MIN_EDGE_SAMPLES)), MIN_STEP), MAX_STEP)
    start = QUIET_STEPS * step
    stop = start + ramp + WINDOW_PATHS * max(report.delay for report in held) * 1e-9 + TAIL_TIME
    vdd = corner.vdd

    blocks, specs = [], []
    saved = " ".join(f"v({node})" for node in nodes.values())
    last = f"p{len(plan.nets) - 1}"
    for number, edge in enumerate(edges):
        v0, v1 = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
        block = [f"alter @vin[pwl] = [ 0 {v0:g} {start:.6e} {v0:g} {start + ramp:.6e} {v1:g} ]"]
        block += [f"alter c{node} = {value * 1e-12:.6e}" for node, value in caps[edge].items()]
        block += [f"tran {step:.4e} {stop:.6e}", f"write p{number}.raw {saved}", "destroy all"]
        blocks.append("\n".join(block))
        net_edges = plan.edges(edge)
        specs.append({"input": "p0", "output": last, "vdd": vdd, "input_edge": edge, "output_edge": net_edges[-1],
                      "t0": start, "nets": [[f"p{k}", net_edges[k]] for k in range(1, len(plan.nets))]})
    text = render("path", what=what, corner=corner.name, process=corner.process, temp=f"{corner.temp:g}",
                  vdd=f"{vdd:g}", input="p0", instances="\n".join(lines), loads="\n".join(loads),
                  points="\n".join(blocks))
    return text, specs


# ONE LIBRARY
def error_pct(sta, spice):
    return 100 * (sta - spice) / spice


def path_error(record, mode="capacitors", edge="reported"):
    """Error of OpenSTA's delay for a path, with the side inputs held, against the replay in ngspice."""
    return error_pct(record["sta_ns"][edge], record["ngspice_ns"][mode][edge])


def library_jobs(lib, out, kit, subckts, designs=timing.DESIGNS, netlists=None):
    """Maps and times every design with one library, lays out its worst paths and builds their decks.

    netlists is a folder of netlists mapped already, which are timed as they are.
    """
    folder = out / lib.tag
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    result = {"library": str(lib.path), "corner": lib.corner, "source": lib.source, "problems": [], "paths": []}
    problems = result["problems"]
    jobs = []
    try:
        corner = find_corner(lib.corner)
        models = read_library(lib.path)
    except (KitError, ReplayError, libread.LibertyError) as error:
        problems.append(str(error))
        return result, jobs
    run = CornerRun(None, kit, corner, (), None)
    output_load = port_load()
    try:
        held_library(lib.path, folder / "held.lib")
    except ReplayError as error:
        problems.append(str(error))
        return result, jobs

    # MAPPING AND WORST PATHS
    for design in designs:
        if netlists is None:
            _, found = timing.yosys_map(lib.path, design, folder / f"{design}.v", folder / f"{design}.yosys.log")
            problems += found
        elif (Path(netlists) / f"{design}.v").exists():
            shutil.copy(Path(netlists) / f"{design}.v", folder / f"{design}.v")
        else:
            problems.append(f"{design}: no netlist {Path(netlists) / f'{design}.v'}")
    if not problems:
        _, found = timing.sta("paths.tcl", folder / "paths.log", LIBERTY=str(lib.path), FOLDER=str(folder),
                              DESIGNS=timing.tcl_list(designs))
        problems += found
    if problems:
        return result, jobs

    for design in designs:
        try:
            netlist = read_netlist(folder / f"{design}.v")
            check_cells(netlist, models)
        except (ReplayError, OSError) as error:
            problems.append(f"{design}: {error}")
            continue
        for kind in KINDS:
            try:
                path = read_report((folder / f"{design}.{kind}.rpt").read_text(), design, kind)
                plan = plan_path(path, netlist, models, output_load)
                held = [held_report(lib, folder, plan, edge, f"{design}.{kind}.{edge}")
                        for edge in (path.start_edge, OPPOSITE[path.start_edge])]
            except (ReplayError, OSError, libread.LibertyError, cells.CellError) as error:
                problems.append(f"{design} {kind}: {error}")
                continue
            record = {"design": design, "corner": lib.corner, "source": lib.source, "kind": kind,
                      "start": path.start, "end": path.end, "edges": [path.start_edge, path.end_edge],
                      "cells": [stage.cell for stage in path.stages],
                      "states": [{"instance": stage.instance, "pin": stage.pin, "when": state.when}
                                 for stage, state in zip(path.stages, plan.states)],
                      "by_inputs": plan.by_inputs, "worst_ns": path.delay,
                      "sta_ns": {"reported": held[0].delay, "opposite": held[1].delay},
                      "ngspice_ns": {}, "arrivals_ns": {}, "decks": {}}
            result["paths"].append(record)
            for mode in MODES:
                what = f"{design} {kind} path {path.start} to {path.end}, other fanout as {MODES[mode]}"
                text, specs = deck(plan, mode, netlist, models, subckts, output_load, run, corner, held, what)
                file = folder / f"{design}.{kind}.{mode}.sp"
                file.write_text(text)
                record["decks"][mode] = str(file)
                label = f"replay/{lib.tag}/{design}/{kind}/{mode}"
                jobs.append((record, mode, Job("path", label, text, specs, run.thresholds)))
    return result, jobs


# EVERY LIBRARY
def figures(libraries):
    records = [record for entry in libraries for record in entry["paths"]
               if all(mode in record["ngspice_ns"] for mode in MODES)]
    out = {"paths": len(records)}
    if records:
        out["worst_error_pct"] = max(abs(path_error(record)) for record in records)
        out["worst_fanout_error_pct"] = max(abs(path_error(record, "fanout")) for record in records)
    return out


def replay(libs, out, kit, engine, jobs=2, designs=timing.DESIGNS, netlists=None):
    out.mkdir(parents=True, exist_ok=True)
    subckts = {}
    for model in {cell for lib in libs for cell in cell_names(lib)}:
        subckts[model] = cells.subckt_ports(kit.netlist, model)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        prepared = list(pool.map(lambda lib: library_jobs(lib, out, kit, subckts, designs, netlists), libs))
    libraries = [result for result, _ in prepared]
    wanted = [job for _, found in prepared for job in found]
    outcomes = engine.run([job for _, _, job in wanted], return_errors=True)
    owners = {id(record): entry for entry in libraries for record in entry["paths"]}
    for (record, mode, job), outcome in zip(wanted, outcomes):
        entry = owners[id(record)]
        where = f"{record['design']} {record['kind']} ({mode})"
        if isinstance(outcome, EngineError):
            entry["problems"].append(f"{where}: {outcome}")
            continue
        samples = outcome[0]["edge_samples"]
        if samples < MIN_EDGE_SAMPLES:
            entry["problems"].append(f"{where}: the output edge holds {samples} samples, fewer than "
                                     f"{MIN_EDGE_SAMPLES}; deck: {record['decks'][mode]}")
            continue
        record["ngspice_ns"][mode] = {"reported": outcome[0]["delay"] * 1e9, "opposite": outcome[1]["delay"] * 1e9}
        record["arrivals_ns"][mode] = [time * 1e9 for time in outcome[0]["arrivals"]]
    for entry in libraries:
        for record in entry["paths"]:
            if "capacitors" in record["ngspice_ns"]:
                record["error_pct"] = path_error(record)
            if "fanout" in record["ngspice_ns"]:
                record["fanout_error_pct"] = path_error(record, "fanout")
    return {"bound_pct": BOUND_PCT, "libraries": libraries, "figures": figures(libraries)}


def cell_names(lib):
    try:
        return [cell.args[0] for cell in libread.read(lib.path).find("cell")]
    except libread.LibertyError:
        return []


def default_libraries(kit, new_corners):
    libs = [timing.library(path) for path in timing.corner_libraries(timing.FRESH)]
    if new_corners:
        libs += [timing.library(timing.COMMITTED / f"{timing.LIBRARY_PREFIX}{name}.lib")
                 for name in release_corners() if not kit.ships(name)]
    return libs


# COMMAND
def add_arguments(parser):
    parser.add_argument("--libs", nargs="+", type=Path, help="libraries to replay; default every one of build/lib")
    parser.add_argument("--new-corners", action="store_true",
                        help="also the committed library of every corner that the kit does not ship")
    parser.add_argument("--out", type=Path,
                        help="results folder; default $SIGNOFF_DIR/replay under signoff, else build/replay")
    parser.add_argument("--designs", nargs="+", default=list(timing.DESIGNS), help="designs of designs/ to map")
    parser.add_argument("--netlists", type=Path, help="folder of netlists mapped already, used in place of Yosys")
    parser.add_argument("--kit", default=KIT_NAME)
    parser.add_argument("--build", default=str(PROJECT / "build"), help="folder of the cache")
    parser.add_argument("--workers", type=int)
    parser.add_argument("--jobs", type=int, default=2, help="libraries mapped and timed side by side")
    parser.add_argument("--bench", action="store_true", help="print only the figures, as name = value")


def line(record):
    state = "pass" if abs(record["error_pct"]) <= BOUND_PCT else "fail"
    sta, spice = record["sta_ns"]["reported"], record["ngspice_ns"]["capacitors"]["reported"]
    fanout = record["ngspice_ns"]["fanout"]["reported"]
    return (f"{state}  {record['corner']} ({record['source']}) {record['design']} {record['kind']}: "
            f"{record['start']} to {record['end']}, OpenSTA {1000 * sta:.1f} ps, ngspice {1000 * spice:.1f} ps "
            f"({record['error_pct']:+.2f}%), real fanout {1000 * fanout:.1f} ps ({record['fanout_error_pct']:+.2f}%)")


def command(args, run):
    if args.workers is not None and args.workers < 1:
        print(f"iptherm: --workers {args.workers}: give one or more", file=sys.stderr)
        return 1
    if args.out is None:
        signoff_dir = os.environ.get("SIGNOFF_DIR")
        args.out = Path(signoff_dir) / "replay" if signoff_dir else PROJECT / "build" / "replay"
    try:
        timing.tool("yosys")
        timing.tool("sta")
        kit = Kit(args.kit)
        libs = [timing.library(path) for path in args.libs] if args.libs else default_libraries(kit, args.new_corners)
        if not libs:
            raise ReplayError(f"no library to replay on in {timing.FRESH}; run make libs first")
        with Engine(kit, build=args.build, workers=args.workers) as engine:
            summary = replay(libs, args.out, kit, engine, args.jobs, args.designs, args.netlists)
    except (ReplayError, timing.FlowError, KitError, cells.CellError, EngineError) as error:
        print(f"iptherm: replay: {error}", file=sys.stderr)
        return 1
    summary["run"] = run
    write_atomic(args.out / "summary.json", json.dumps(summary, indent=1) + "\n")

    problems = [f"{entry['corner']} ({entry['source']}): {problem}"
                for entry in summary["libraries"] for problem in entry["problems"]]
    for problem in problems:
        print(f"iptherm: replay: {problem}", file=sys.stderr)
    figures = summary["figures"]
    if args.bench:
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        return 1 if problems else 0
    records = [record for entry in summary["libraries"] for record in entry["paths"] if "fanout_error_pct" in record]
    for record in records:
        print(line(record))
    worst = f"worst error {figures['worst_error_pct']:.2f}%" if records else "no path replayed"
    print(f"replay: {figures['paths']} paths, {worst} against {BOUND_PCT:g}%")
    missed = [record for record in records if abs(record["error_pct"]) > BOUND_PCT]
    return 1 if problems or missed else 0
