import itertools
import re
from dataclasses import dataclass
from pathlib import Path

SUPPLIES = ("VDD", "VSS")


class CellError(RuntimeError):
    pass


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple
    devices: tuple     # (name, drain, gate, source, bulk, model)


@dataclass(frozen=True)
class SideState:
    pin: str
    values: tuple      # ((other pin, 0 or 1), ...) in port order
    sense: int         # +1 output follows the pin, -1 output inverts it, 0 output holds

    @property
    def label(self):
        return "_".join(f"{name}{value}" for name, value in self.values) or "none"

    @property
    def when(self):
        return "&".join(name if value else f"!{name}" for name, value in self.values)

    @property
    def sdf_cond(self):
        return " && ".join(f"{name} == 1'b{value}" for name, value in self.values)


def subckt_ports(netlist, cell):
    """Ports of the cell's .subckt line, without reading its devices."""
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return tuple(words[2:])
    raise CellError(f"{netlist}: no .subckt {cell}")


def subckt_lines(netlist, cell):
    """Ports of the cell's .subckt and its device lines, with continuation lines joined."""
    lines = []
    inside = False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
            ports = tuple(words[2:])
            continue
        if inside:
            if words[0].lower() == ".ends":
                break
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif not line.startswith("*"):
                lines.append(line)
    if not inside:
        raise CellError(f"{netlist}: no .subckt {cell}")
    return ports, lines


def read_subckt(netlist, cell):
    ports, lines = subckt_lines(netlist, cell)
    devices = []
    for line in lines:
        words = line.split()
        nodes = [w for w in words[1:] if "=" not in w]
        if words[0][0].lower() != "x" or len(nodes) != 5:
            raise CellError(f"{cell}: unexpected netlist line: {line}")
        devices.append((words[0], *nodes))
    return Subckt(cell, ports, tuple(devices))


def classify_ports(subckt):
    """Inputs reach only gates; supplies are VDD and VSS; every other port is an output."""
    for supply in SUPPLIES:
        if supply not in subckt.ports:
            raise CellError(f"{subckt.name}: no {supply} port")
    inputs, outputs = [], []
    for port in subckt.ports:
        if port in SUPPLIES:
            continue
        gates = sum(1 for device in subckt.devices if device[2] == port)
        channel = sum(1 for device in subckt.devices if port in (device[1], device[3], device[4]))
        if gates and not channel:
            inputs.append(port)
        elif channel:
            outputs.append(port)
        else:
            raise CellError(f"{subckt.name}: port {port} is connected to nothing")
    return inputs, outputs


def vectors(inputs):
    """Every input vector, first input as the most significant bit."""
    return [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]


def side_states(inputs, table):
    """Side states of each input: other-input values under which the output follows it.

    table maps a tuple of input values (port order) to the output value.
    """
    arcs = {}
    for pin in inputs:
        arcs[pin] = [SideState(pin, values, 1 if table[high] else -1)
                     for values, low, high in toggles(inputs, pin) if table[low] != table[high]]
    return arcs


def toggles(inputs, pin):
    """Each assignment of the other inputs, with the input vectors of pin low and high under it."""
    position = inputs.index(pin)
    others = [name for name in inputs if name != pin]
    for bits in itertools.product((0, 1), repeat=len(others)):
        low = list(bits)
        low.insert(position, 0)
        high = list(bits)
        high.insert(position, 1)
        yield tuple(zip(others, bits)), tuple(low), tuple(high)


def stage_nets(subckt):
    """Internal nets that both a PMOS and an NMOS channel reach: the outputs of the inner stages.

    Nets inside a series stack touch one channel type only, and are left out.
    """
    kinds = {}
    for name, drain, gate, source, bulk, model in subckt.devices:
        kind = re.search(r"[np]mos", model.lower())
        if not kind:
            raise CellError(f"{subckt.name}: device {name} has model {model}, neither NMOS nor PMOS")
        for net in (drain, source):
            kinds.setdefault(net, set()).add(kind.group(0))
    return sorted(net for net, found in kinds.items()
                  if net not in subckt.ports and found == {"nmos", "pmos"})


def hidden_states(inputs, table, stages):
    """States of the other inputs under which a pin toggles an inner stage and the output holds.

    table maps an input vector (port order) to the output value, stages maps it to the levels of
    the inner stage nets.
    """
    hidden = {}
    for pin in inputs:
        hidden[pin] = [SideState(pin, values, 0) for values, low, high in toggles(inputs, pin)
                       if table[low] == table[high] and stages[low] != stages[high]]
    return hidden


def timing_sense(states):
    senses = {state.sense for state in states}
    if senses == {1}:
        return "positive_unate"
    if senses == {-1}:
        return "negative_unate"
    return "non_unate"


# FUNCTION STRINGS
def _order(term):
    return [-1 if v is None else v for v in term]


def _prime_implicants(minterms, width):
    terms = {tuple((m >> (width - 1 - i)) & 1 for i in range(width)) for m in minterms}
    primes = set()
    while terms:
        merged = set()
        used = set()
        for a, b in itertools.combinations(sorted(terms, key=_order), 2):
            diff = [i for i in range(width) if a[i] != b[i]]
            if len(diff) == 1 and None not in (a[diff[0]], b[diff[0]]):
                term = list(a)
                term[diff[0]] = None
                merged.add(tuple(term))
                used.update((a, b))
        primes |= terms - used
        terms = merged
    return primes


def _covers(term, minterm, width):
    return all(v is None or v == (minterm >> (width - 1 - i)) & 1 for i, v in enumerate(term))


def minimal_cover(minterms, width):
    """Fewest literals, then fewest terms; exact search, fine for the few inputs of a cell."""
    if not minterms:
        return None
    primes = sorted(_prime_implicants(minterms, width), key=_order)
    best = None
    for count in range(1, len(primes) + 1):
        for choice in itertools.combinations(primes, count):
            if all(any(_covers(t, m, width) for t in choice) for m in minterms):
                cost = (sum(v is not None for t in choice for v in t), count)
                if best is None or cost < best[0]:
                    best = (cost, choice)
        if best is not None:
            break
    return best


def _sop(cover, names):
    products = []
    for term in cover:
        literals = [name if v else f"!{name}" for name, v in zip(names, term) if v is not None]
        products.append("&".join(literals) if literals else "1")
    if len(products) == 1:
        return products[0]
    return "|".join(f"({p})" if "&" in p else p for p in products)


def function_string(inputs, table):
    """A Liberty function for the output, in the shorter of its direct and complemented sums."""
    width = len(inputs)
    ones = [m for m in range(2 ** width) if table[tuple((m >> (width - 1 - i)) & 1 for i in range(width))]]
    zeros = [m for m in range(2 ** width) if m not in ones]
    if not ones:
        return "0"
    if not zeros:
        return "1"
    direct = minimal_cover(ones, width)
    inverse = minimal_cover(zeros, width)
    if inverse[0] < direct[0]:
        body = _sop(inverse[1], inputs)
        return f"!({body})" if ("&" in body or "|" in body) else f"!{body}"
    return _sop(direct[1], inputs)


def evaluate(function, values):
    """Value of a Liberty function string (! & | and parentheses) at one input vector."""
    def value(match):
        if match.group(0) not in values:
            raise CellError(f"function {function!r} names {match.group(0)}, which is no input")
        return str(values[match.group(0)])
    expression = re.sub(r"[A-Za-z_][A-Za-z0-9_]*", value, function)
    if re.search(r"[^01!&|() ]", expression):
        raise CellError(f"function {function!r} holds an unknown operator")
    expression = expression.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return int(bool(eval(expression, {"__builtins__": {}})))


# VERILOG MODEL
GATES = {
    "and": lambda values: int(all(values)),
    "nand": lambda values: int(not all(values)),
    "or": lambda values: int(any(values)),
    "nor": lambda values: int(not any(values)),
    "xor": lambda values: sum(values) % 2,
    "xnor": lambda values: 1 - sum(values) % 2,
    "buf": lambda values: values[0],
    "not": lambda values: 1 - values[0],
}
THREE_STATE_GATES = ("bufif0", "bufif1", "notif0", "notif1")
UDP_FILE = "sg13g2_udp.v"
INPUT_SYMBOLS = {"0": {0}, "1": {1}, "x": {None}, "?": {0, 1, None}, "b": {0, 1}}
OUTPUT_SYMBOLS = {"0": 0, "1": 1, "x": None}


@dataclass(frozen=True)
class Primitive:
    name: str
    inputs: tuple      # header order, which the table columns follow
    rows: tuple        # ((input symbols), output level or None for x)
    sequential: bool = False

    def value(self, levels):
        """Output for binary levels given in header order."""
        if self.sequential:
            raise CellError(f"{self.name} is a sequential primitive (its rows carry a state column), "
                            "which is not read here")
        vector = tuple(levels)
        if len(vector) != len(self.inputs):
            raise CellError(f"{self.name} takes {len(self.inputs)} inputs, not {len(vector)}")
        outputs = {out for symbols, out in self.rows
                   if all(level in INPUT_SYMBOLS[s] for s, level in zip(symbols, vector))}
        if len(outputs) > 1:
            raise CellError(f"{self.name}: rows disagree at {self._label(vector)}")
        if outputs in (set(), {None}):
            raise CellError(f"{self.name} gives x at {self._label(vector)}")
        return outputs.pop()

    def _label(self, vector):
        return " ".join(f"{name}={level}" for name, level in zip(self.inputs, vector))


def _declared(body, keyword):
    names = []
    for match in re.finditer(rf"\b{keyword}\b([^;]*);", body):
        names.extend(name.strip() for name in match.group(1).split(",") if name.strip())
    return names


def _read_primitive(path, name, ports, body):
    where = f"{path}: primitive {name}"
    if len(ports) < 2:
        raise CellError(f"{where} needs an output and at least one input")
    output, inputs = ports[0], tuple(ports[1:])
    if not re.search(r"\bendtable\b", body):
        raise CellError(f"{where} has no endtable")
    match = re.search(r"\btable\b(.*?)\bendtable\b", body, re.S)
    if not match:
        raise CellError(f"{where} has no table")
    head = body[:match.start()]
    lines = [line.strip() for line in match.group(1).split(";") if line.strip()]
    if any(line.count(":") == 2 for line in lines) or _declared(head, "reg"):
        return Primitive(name, inputs, (), sequential=True)

    # declarations against the header
    if _declared(head, "output") != [output]:
        raise CellError(f"{where}: output declaration does not name {output} alone")
    if sorted(_declared(head, "input")) != sorted(inputs):
        raise CellError(f"{where}: input declaration does not match the header ports {', '.join(inputs)}")

    rows = []
    for line in lines:
        if line.count(":") != 1:
            raise CellError(f"{where}: row {line!r} is not 'inputs : output'")
        left, right = (part.split() for part in line.split(":"))
        symbols = [symbol.lower() for word in left for symbol in word]
        unknown = [s for s in symbols if s not in INPUT_SYMBOLS]
        if unknown:
            raise CellError(f"{where}: row {line!r} holds the unknown input symbol {unknown[0]!r}")
        if len(right) != 1:
            raise CellError(f"{where}: row {line!r} does not give one output symbol")
        if right[0].lower() not in OUTPUT_SYMBOLS:
            raise CellError(f"{where}: row {line!r} holds the unknown output symbol {right[0]!r}")
        if len(symbols) != len(inputs):
            raise CellError(f"{where}: row {line!r} has {len(symbols)} input columns, "
                            f"the header has {len(inputs)} inputs")
        rows.append((tuple(symbols), OUTPUT_SYMBOLS[right[0].lower()]))
    if not rows:
        raise CellError(f"{where} has an empty table")
    return Primitive(name, inputs, tuple(rows))


def read_primitives(path):
    """User-defined primitives of a Verilog file, by name; sequential ones are kept only to refuse them."""
    if not Path(path).is_file():
        raise CellError(f"primitives file {path} not found")
    text = Path(path).read_text()
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    # the kit guards each primitive with `ifdef/`define; every branch is read
    text = re.sub(r"^\s*`[^\n]*", "", text, flags=re.M)
    primitives = {}
    marks = list(re.finditer(r"\b(endprimitive|primitive)\b", text))
    for opening, closing in zip(marks[::2], marks[1::2] + [None]):
        if opening.group(1) != "primitive" or closing is None or closing.group(1) != "endprimitive":
            raise CellError(f"{path}: primitive and endprimitive do not pair up")
        block = text[opening.end():closing.start()]
        header = re.match(r"\s*(\w+)\s*\(([^)]*)\)\s*;", block)
        if not header:
            raise CellError(f"{path}: unreadable primitive header {block.strip()[:40]!r}")
        name = header.group(1)
        ports = [port.strip() for port in header.group(2).split(",")]
        primitives[name] = _read_primitive(path, name, ports, block[header.end():])
    return primitives


def module_body(path, cell):
    """Statements of the cell's module after its port list, without comments and specify block."""
    if not Path(path).is_file():
        raise CellError(f"Verilog model {path} not found")
    text = Path(path).read_text()
    match = re.search(rf"^module\s+{cell}\s*\((.*?)^endmodule", text, re.S | re.M)
    if not match:
        raise CellError(f"{path}: no module {cell}")
    body = match.group(1).split(";", 1)[1] if ";" in match.group(1) else ""
    body = re.sub(r"/\*.*?\*/", " ", body, flags=re.S)
    body = re.sub(r"specify.*?endspecify", "", body, flags=re.S)
    return re.sub(r"//[^\n]*", "", body)


def module_ports(path, cell):
    """Declared ports of the cell's module, by direction."""
    body = module_body(path, cell)
    return {direction: _declared(body, direction) for direction in ("input", "output", "inout")}


def verilog_gates(path, cell, primitives=None):
    """Gate instances (kind, output, inputs) of the cell's module, in order.

    kind is a gate name from GATES or a Primitive from primitives (name -> Primitive).
    """
    primitives = primitives or {}
    body = module_body(path, cell)
    gates = []
    for statement in body.split(";"):
        words = statement.split(None, 1)
        if not words or words[0] in ("output", "input", "wire"):
            continue
        kind = primitives.get(words[0], words[0])
        pins = re.fullmatch(r"\s*(?:\w+\s*)?\(([^)]*)\)\s*", words[1] if len(words) > 1 else "")
        if (kind not in GATES and not isinstance(kind, Primitive)) or not pins:
            raise CellError(f"{cell}: the Verilog model holds {statement.strip()!r}, which is not read here")
        names = [name.strip() for name in pins.group(1).split(",")]
        if isinstance(kind, Primitive):
            if kind.sequential:
                raise CellError(f"{cell}: {kind.name} is a sequential primitive, which is not read here")
            if len(names) != len(kind.inputs) + 1:
                raise CellError(f"{cell}: {kind.name} takes {len(kind.inputs) + 1} ports, "
                                f"the instance gives {len(names)}")
        gates.append((kind, names[0], names[1:]))
    if not gates:
        raise CellError(f"{cell}: the Verilog model has no gates")
    return gates


def model_kind(path, cell, primitives):
    """Kind of cell that the kit's Verilog model describes, and the statement that shows it.

    The kind is combinational, three-state, sequential or bidirectional. A model called
    combinational is one that verilog_gates reads, so the truth-table comparison can run on it.
    """
    body = module_body(path, cell)
    ports = _declared(body, "inout")
    if ports:
        return "bidirectional", f"inout {', '.join(ports)}"

    for statement in body.split(";"):
        words = statement.split(None, 1)
        if not words:
            continue
        if words[0] in THREE_STATE_GATES:
            return "three-state", words[0]
        primitive = primitives.get(words[0])
        if primitive is not None and primitive.sequential:
            return "sequential", f"primitive {primitive.name}"

    verilog_gates(path, cell, primitives)
    return "combinational", ""


def verilog_value(gates, output, values):
    nets = dict(values)
    pending = list(gates)
    while pending:
        ready = [gate for gate in pending if all(name in nets for name in gate[2])]
        if not ready:
            raise CellError("the Verilog model has a loop or an undriven net")
        for kind, out, inputs in ready:
            levels = [nets[name] for name in inputs]
            nets[out] = kind.value(levels) if isinstance(kind, Primitive) else GATES[kind](levels)
            pending.remove((kind, out, inputs))
    if output not in nets:
        raise CellError(f"the Verilog model does not drive {output}")
    return nets[output]


def compare_verilog(path, cell, inputs, output, table, primitives=None):
    """Input vectors at which the simulated truth table and the kit's Verilog model differ.

    primitives is the file of user-defined primitives; without it, the kit's sg13g2_udp.v beside
    path is read when it is there.
    """
    if primitives is None:
        beside = Path(path).with_name(UDP_FILE)
        known = read_primitives(beside) if beside.exists() else {}
    else:
        known = read_primitives(primitives)
    gates = verilog_gates(path, cell, known)
    return [key for key, level in table.items()
            if verilog_value(gates, output, dict(zip(inputs, key))) != level]
