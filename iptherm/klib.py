import math
import re
import tempfile
from pathlib import Path

from . import __version__, libread, timing
from .engine import write_atomic

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
KEYS = tuple(f"k_{axis}_{table}" for axis in ("volt", "temp") for table in TABLES)
CONDITION_KEYS = ("name", "process", "voltage", "temperature")
TOLERANCE_PCT = 0.1
INSTANCE = "cell0"
TOP = "dcalc"

LIBRARY_LINE = re.compile(r"^library \((iptherm_sg13g2_\w+)\) \{$")
CELL_LINE = re.compile(r'^  cell \("?(\w+)"?\) \{$')
CONDITIONS_LINE = re.compile(r'^  operating_conditions \("?(\w+)"?\) \{$')
IDENTIFIER = re.compile(r"^[A-Za-z_]\w*$")


class KLibraryError(RuntimeError):
    pass


def exact(value):
    """A float as Liberty text that reads back to the same float."""
    return repr(float(value))


def derate(value, k_volt, k_temp, d_volt, d_temp):
    return value * (1 + k_volt * d_volt) * (1 + k_temp * d_temp)


# INPUTS
def checked_factors(cell, values):
    if not isinstance(values, dict):
        raise KLibraryError(f"{cell}: k factors must be a mapping of {len(KEYS)} values")
    missing = [key for key in KEYS if key not in values]
    extra = sorted(set(values) - set(KEYS))
    if missing or extra:
        raise KLibraryError(f"{cell}: k factors missing {missing or 'none'}, not known {extra or 'none'}")
    for key in KEYS:
        value = values[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise KLibraryError(f"{cell}: {key} = {value!r} is not a finite number")
    return {key: float(values[key]) for key in KEYS}


def checked_condition(condition):
    if not isinstance(condition, dict) or set(condition) != set(CONDITION_KEYS):
        raise KLibraryError(f"operating condition {condition!r}: needs exactly {', '.join(CONDITION_KEYS)}")
    name = condition["name"]
    if not isinstance(name, str) or not IDENTIFIER.match(name):
        raise KLibraryError(f"operating condition name {name!r} is no Liberty name")
    for key in CONDITION_KEYS[1:]:
        value = condition[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise KLibraryError(f"operating condition {name}: {key} = {value!r} is not a finite number")
    return condition


def checked_note(what, text, forbidden):
    if not isinstance(text, str) or not text.strip():
        raise KLibraryError(f"the {what} is empty")
    for mark in forbidden:
        if mark in text:
            raise KLibraryError(f"the {what} holds {mark!r}: {text!r}")
    return text.strip()


# NOMINAL LIBRARY
def split_nominal(path):
    """Name, header lines and cell blocks (name, lines) of a nominal library in the layout of iptherm's writer."""
    path = Path(path)
    if not path.exists():
        raise KLibraryError(f"{path}: no such file")
    text = path.read_text()
    try:
        parsed = libread.parse(text)
    except libread.LibertyError as error:
        raise KLibraryError(f"{path}: {error}") from None
    if not str(parsed.attributes.get("comment", "")).startswith("iptherm "):
        raise KLibraryError(f"{path}: not a library of iptherm (its comment does not start with 'iptherm')")
    if parsed.find("scaling_factors") or any(key.startswith("k_") for key in parsed.attributes):
        raise KLibraryError(f"{path}: already holds k factors, so it is no nominal library")

    lines = text.splitlines()
    if lines and lines[0].startswith("/* run: "):
        lines = lines[1:]
    match = LIBRARY_LINE.match(lines[0]) if len(lines) > 2 else None
    if not match or not lines[1].startswith('  comment : "iptherm ') or lines[-1] != "}":
        raise KLibraryError(f"{path}: not in the layout of iptherm's writer (run line, library, comment)")
    name = match.group(1)
    if name.endswith("_k"):
        raise KLibraryError(f"{path}: {name} is a k library, not a nominal one")

    header = []
    cells = []
    body = lines[2:-1]
    position = 0
    while position < len(body) and not CELL_LINE.match(body[position]):
        header.append(body[position])
        position += 1
    while position < len(body):
        match = CELL_LINE.match(body[position])
        if not match:
            raise KLibraryError(f"{path}: line {body[position]!r} stands between cells")
        end = body.index("  }", position)
        cells.append((match.group(1), body[position:end + 1]))
        position = end + 1
    if not cells:
        raise KLibraryError(f"{path}: holds no cell")
    return name, header, cells


def with_conditions(path, header, conditions, nominal_name):
    """Header lines with the range's operating_conditions after the nominal one, which stays the default."""
    opened = [index for index, line in enumerate(header) if line.startswith("  operating_conditions (")]
    defaults = [line for line in header if line.startswith("  default_operating_conditions : ")]
    if len(opened) != 1 or len(defaults) != 1:
        raise KLibraryError(f"{path}: needs one operating_conditions group and its default, "
                            f"holds {len(opened)} and {len(defaults)}")
    match = CONDITIONS_LINE.match(header[opened[0]])
    if not match or defaults[0] != f"  default_operating_conditions : {match.group(1)};":
        raise KLibraryError(f"{path}: the default operating conditions are not those of its one group")
    nominal = match.group(1)
    if not conditions:
        raise KLibraryError("no operating conditions are given for the range")
    names = [condition["name"] for condition in conditions]
    taken = sorted({name for name in names if names.count(name) > 1 or name in (nominal, nominal_name)})
    if taken:
        raise KLibraryError(f"operating condition names used twice: {', '.join(taken)}")

    added = []
    for condition in conditions:
        added += [f"  operating_conditions ({condition['name']}) {{",
                  f"    process : {exact(condition['process'])};",
                  f"    temperature : {exact(condition['temperature'])};",
                  f"    voltage : {exact(condition['voltage'])};",
                  "  }"]
    end = header.index("  }", opened[0])
    return header[:end + 1] + added + header[end + 1:]


# K LIBRARY
def scaling_group(cell, values):
    lines = [f"  scaling_factors ({cell}) {{"]
    for key in KEYS:
        lines.append(f"    {key} : {exact(values[key])};")
    lines.append("  }")
    return lines


def k_library_text(nominal, factors, conditions, range_note, run_note):
    if not isinstance(factors, dict):
        raise KLibraryError("k factors must be a mapping by cell")
    factors = {cell: checked_factors(cell, values) for cell, values in factors.items()}
    conditions = [checked_condition(condition) for condition in conditions]
    range_note = checked_note("range note", range_note, ('"', "\\", "\n"))
    run_note = checked_note("run note", run_note, ("*/", "\n"))

    name, header, cells = split_nominal(nominal)
    present = [cell for cell, _ in cells]
    unknown = sorted(set(factors) - set(present))
    if unknown:
        raise KLibraryError(f"{Path(nominal).name} has no cell {', '.join(unknown)}, which k factors were given for")
    kept = [(cell, lines) for cell, lines in cells if cell in factors]
    if not kept:
        raise KLibraryError(f"no cell of {Path(nominal).name} has k factors, so no k library is written")

    k_name = f"{name}_k"
    cell_list = " ".join(cell for cell, _ in kept)
    comment = (f"iptherm {__version__}; nominal tables of {name} with k_volt and k_temp per cell; {range_note}; "
               f"power, capacitance and leakage carry no k factors; cells {cell_list}")
    lines = [f"/* run: {run_note} */", f"library ({k_name}) {{", f'  comment : "{comment}";']
    lines += with_conditions(nominal, header, conditions, k_name)

    # OpenSTA finds a cell's group only when the group comes before the cell
    for cell, _ in kept:
        lines += scaling_group(cell, factors[cell])
    for cell, block in kept:
        lines += [block[0], f"    scaling_factors : {cell};"] + block[1:]
    lines.append("}")
    return k_name, "\n".join(lines) + "\n"


def write_k_library(nominal, out, factors, conditions, range_note, run_note):
    """Writes the k library of one nominal library and returns its path."""
    k_name, text = k_library_text(nominal, factors, conditions, range_note, run_note)
    out = Path(out)
    if out.name != f"{k_name}.lib":
        raise KLibraryError(f"{out}: the k library of {Path(nominal).name} is named {k_name}.lib")
    write_atomic(out, text)
    return out


# READ BACK
def read_k_factors(path):
    """Every cell's k factors as written, by cell."""
    try:
        library = libread.read(path)
    except libread.LibertyError as error:
        raise KLibraryError(f"{path}: {error}") from None
    return k_factors(library, path)


def k_factors(library, path):
    try:
        groups = libread.scaling_factors(library)
        named = libread.cell_scaling_factors(library)
    except libread.LibertyError as error:
        raise KLibraryError(f"{path}: {error}") from None
    found = {}
    for cell, group in named.items():
        if group is None:
            raise KLibraryError(f"{path}: {cell} names no scaling_factors group, so OpenSTA would not derate it")
        values = groups[group]
        missing = [key for key in KEYS if key not in values]
        if missing:
            raise KLibraryError(f"{path}: scaling_factors {group} of {cell} lacks {', '.join(missing)}")
        found[cell] = {key: values[key] for key in KEYS}
    if not found:
        raise KLibraryError(f"{path}: holds no cell")
    return found


# OPENSTA DERATING
NUMBER = r"-?\d+(?:\.\d+)?(?:e[-+]?\d+)?"
MARKER = re.compile(r"^iptherm dcalc: (nominal|derated)$")
HEAD = re.compile(r"^(Library|Cell|Arc sense|Arc type): (\S+)$")
ARC = re.compile(r"^(\S+) ([\^v]) -> (\S+) ([\^v])$")
PVT = re.compile(rf"^P = ({NUMBER}) V = ({NUMBER}) T = ({NUMBER})$")
FIGURE = re.compile(rf"^(Table value|PVT scale factor|Delay|Slew|Driver waveform slew) = ({NUMBER})$")
TABLE_LINES = (
    re.compile(rf"^-+ \w+ = {NUMBER}$"),
    re.compile(rf"^\| +\w+ = {NUMBER}$"),
    re.compile(rf"^\|( +{NUMBER})+$"),
    re.compile(r"^v +-+$"),
    re.compile(rf"^{NUMBER} \|( +{NUMBER})+$"),
)
SEPARATOR = re.compile(r"^\.{10,}$")
EDGES = {"^": "rise", "v": "fall"}


def read_dcalc(text):
    """Arcs of the nominal and the derated report_dcalc, with the lines that could not be read."""
    sections = {}
    problems = []
    arcs = None
    arc = None
    head = {}
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        match = MARKER.match(line)
        if match:
            arcs = sections.setdefault(match.group(1), [])
            arc = None
            continue
        if arcs is None:
            problems.append(f"line {number} before any report: {line}")
            continue

        if match := HEAD.match(line):
            if match.group(1) == "Library":
                head = {"set": len({arc["head"].get("set") for arc in arcs}) + 1}
            head[match.group(1)] = match.group(2)
            arc = None
        elif match := ARC.match(line):
            arc = {"head": dict(head), "from": match.group(1), "from_edge": EDGES[match.group(2)],
                   "to": match.group(3), "edge": EDGES[match.group(4)], "pvt": None, "figures": {}}
            arcs.append(arc)
        elif SEPARATOR.match(line):
            arc = None
        elif arc is None:
            problems.append(f"line {number} outside an arc: {line}")
        elif match := PVT.match(line):
            arc["pvt"] = tuple(float(value) for value in match.groups())
        elif match := FIGURE.match(line):
            name = match.group(1)
            if name in ("Delay", "Slew", "Driver waveform slew") and name in arc["figures"]:
                problems.append(f"line {number}: a second {name} for {arc['from']} {arc['from_edge']}")
            arc["figures"][name] = float(match.group(2))
        elif not any(pattern.match(line) for pattern in TABLE_LINES):
            problems.append(f"line {number} not read: {line}")
    return sections, problems


def interpolated_point(index, value, what):
    """value, or the middle of the index's middle interval, checked to lie between two grid points."""
    if value is None:
        middle = len(index) // 2 - 1
        value = round(0.5 * (index[middle] + index[middle + 1]), 6)
    if not index[0] < value < index[-1] or any(math.isclose(value, point, rel_tol=1e-9) for point in index):
        raise KLibraryError(f"{what} {value} is no point between grid points of {index[0]} to {index[-1]}")
    return value


def arc_tables(cell_group, pin):
    outputs = [group for group in cell_group.find("pin") if group.attributes.get("direction") == "output"]
    if len(outputs) != 1:
        raise KLibraryError(f"{cell_group.args[0]}: has {len(outputs)} output pins, not one")
    output = outputs[0]
    inputs = [group for group in cell_group.find("pin") if group.attributes.get("direction") == "input"]
    if pin not in [group.args[0] for group in inputs]:
        raise KLibraryError(f"{cell_group.args[0]}: has no input pin {pin}")
    groups = [group for group in output.find("timing") if group.attributes.get("related_pin") == pin]
    if not groups:
        raise KLibraryError(f"{cell_group.args[0]}: no timing arc from {pin} to {output.args[0]}")
    tables = [libread.table(group.one(table)) for group in groups for table in TABLES]
    return output.args[0], [group.args[0] for group in inputs], tables


def netlist(cell, inputs, output):
    ports = inputs + [output]
    lines = [f"module {TOP} ({', '.join(ports)});"]
    lines += [f"  input {name};" for name in inputs]
    lines.append(f"  output {output};")
    connections = ", ".join(f".{name}({name})" for name in ports)
    lines.append(f"  {cell} {INSTANCE} ({connections});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def compare(nominal, derated, factors, d_volt, d_temp):
    """Rows of nominal and derated figures per arc and edge, and the problems between them."""
    problems = []
    rows = []
    for position, (before, after) in enumerate(zip(nominal, derated)):
        edge = before["edge"]
        label = f"{before['from']} {before['from_edge']} -> {before['to']} {edge}"
        if (after["from"], after["from_edge"], after["to"], edge) != (
                before["from"], before["from_edge"], before["to"], after["edge"]):
            problems.append(f"arc {position + 1} is {label} before set_pvt and not after it")
            continue
        row = {"set": before["head"].get("set"), "arc": label, "edge": edge}
        for figure, table in (("Delay", f"cell_{edge}"), ("Slew", f"{edge}_transition")):
            key = figure.lower()
            if figure not in before["figures"] or figure not in after["figures"]:
                problems.append(f"{label}: report_dcalc printed no {key} "
                                f"{'before' if figure not in before['figures'] else 'after'} set_pvt")
                break
            value = before["figures"][figure]
            expected = derate(value, factors[f"k_volt_{table}"], factors[f"k_temp_{table}"], d_volt, d_temp)
            if expected == 0:
                problems.append(f"{label}: the derated {key} would be 0")
                break
            error = 100 * abs(after["figures"][figure] - expected) / abs(expected)
            row.update({key: value, f"{key}_derated": after["figures"][figure], f"{key}_expected": expected,
                        f"{key}_factor": expected / value if value else None, f"{key}_error_pct": error})
            if error > TOLERANCE_PCT:
                problems.append(f"{label}: {key} {after['figures'][figure]:.6f} ns under set_pvt, "
                                f"{expected:.6f} ns from {value:.6f} ns by the {table} k factors "
                                f"({error:.3f}% apart, bound {TOLERANCE_PCT}%)")
        else:
            rows.append(row)
    return rows, problems


def dcalc_check(library, cell, pin, voltage, temperature, factors=None, slew=None, load=None, folder=None):
    """OpenSTA's report_dcalc from pin to the output of cell, before and after set_pvt on its instance.

    Each derated delay and slew must equal the nominal one times (1 + k_volt dV)(1 + k_temp dT). The k
    factors are those the library names, unless factors gives the cell's own. Pass the fitted factors to
    catch a writer that files a value under the wrong name, because OpenSTA and the read-back then agree.
    Slew and load default to the middle of the table, away from every grid point.
    """
    sta = timing.tool("sta")
    library = Path(library).resolve()
    try:
        parsed = libread.read(library)
    except libread.LibertyError as error:
        raise KLibraryError(f"{library}: {error}") from None
    written = k_factors(parsed, library)
    if cell not in written:
        raise KLibraryError(f"{library.name}: holds no cell {cell}")
    factors = checked_factors(cell, factors if factors is not None else written[cell])
    d_volt = voltage - parsed.number("nom_voltage")
    d_temp = temperature - parsed.number("nom_temperature")
    output, inputs, tables = arc_tables(parsed.one("cell", cell), pin)
    for index_1, index_2, _ in tables:
        slew = interpolated_point(index_1, slew, "input transition")
        load = interpolated_point(index_2, load, "load")

    with tempfile.TemporaryDirectory(prefix="iptherm-dcalc-") as scratch:
        folder = Path(folder or scratch)
        folder.mkdir(parents=True, exist_ok=True)
        design = folder / f"{cell}.v"
        design.write_text(netlist(cell, inputs, output))
        log = folder / f"{cell}.{pin}.dcalc.log"
        text, problems = timing.run([sta, "-no_init", "-no_splash", "-exit", str(timing.FLOW / "dcalc.tcl")], log,
                                    LIBERTY=str(library), NETLIST=str(design), TOP=TOP, INSTANCE=INSTANCE,
                                    FROM=pin, TO=output, SLEW=repr(slew), LOAD=repr(load),
                                    VOLTAGE=repr(float(voltage)), TEMPERATURE=repr(float(temperature)))

    # warnings stand in problems already
    sections, unread = read_dcalc(text)
    problems += [line for line in unread if not timing.ALARM.search(line)]
    nominal, derated = sections.get("nominal", []), sections.get("derated", [])
    if not nominal or not derated:
        problems.append(f"report_dcalc printed {len(nominal)} arcs from {pin} to {output} before set_pvt "
                        f"and {len(derated)} after it")
    elif len(nominal) != len(derated):
        problems.append(f"report_dcalc printed {len(nominal)} arcs before set_pvt and {len(derated)} after it")

    expected_pvt = {"nominal": (1.0, parsed.number("nom_voltage"), parsed.number("nom_temperature")),
                    "derated": (1.0, float(voltage), float(temperature))}
    for name, arcs in sections.items():
        for arc in arcs:
            if arc["head"].get("Library") != parsed.args[0] or arc["head"].get("Cell") != cell:
                problems.append(f"{name} report names library {arc['head'].get('Library')} "
                                f"cell {arc['head'].get('Cell')}")
            pvt = arc["pvt"]
            if pvt is None or any(abs(a - b) > 1e-6 for a, b in zip(pvt, expected_pvt[name])):
                problems.append(f"{name} report of {arc['from']} {arc['from_edge']} is at P V T {pvt}, "
                                f"not {expected_pvt[name]}")
    rows, mismatches = compare(nominal, derated, factors, d_volt, d_temp)
    problems += mismatches
    edges = {row["edge"] for row in rows}
    if not problems and edges != {"rise", "fall"}:
        problems.append(f"{cell} {pin}: report_dcalc printed output edges {sorted(edges)}, not both")
    worst = max([row[f"{key}_error_pct"] for row in rows for key in ("delay", "slew")], default=None)
    return {"library": str(library), "cell": cell, "pin": pin, "output": output, "voltage": voltage,
            "temperature": temperature, "d_volt": d_volt, "d_temp": d_temp, "slew": slew, "load": load,
            "factors": factors, "arcs": rows, "worst_pct": worst, "problems": problems}
