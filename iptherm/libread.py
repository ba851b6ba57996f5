import re
from dataclasses import dataclass, field
from pathlib import Path

TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\n|"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+', re.S)


class LibertyError(RuntimeError):
    pass


@dataclass
class Group:
    kind: str
    args: list
    attributes: dict = field(default_factory=dict)    # name -> value or list of args
    groups: list = field(default_factory=list)

    def find(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or g.args[:1] == [name])]

    def one(self, kind, name=None):
        found = self.find(kind, name)
        if len(found) != 1:
            raise LibertyError(f"{self.kind} {self.args}: {len(found)} {kind} {name or ''} groups")
        return found[0]

    def value(self, name):
        if name not in self.attributes:
            raise LibertyError(f"{self.kind} {self.args}: no {name}")
        return self.attributes[name]

    def number(self, name):
        return float(self.value(name))


def _tokens(text):
    position = 0
    out = []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LibertyError(f"unreadable text at character {position}")
        token = match.group(0)
        position = match.end()
        if token.isspace() or token.startswith("/*") or token == "\\\n":
            continue
        out.append(token[1:-1] if token.startswith('"') else token)
    return out


def parse(text):
    tokens = _tokens(text)
    position = 0

    def expect(token):
        nonlocal position
        if position >= len(tokens) or tokens[position] != token:
            found = tokens[position] if position < len(tokens) else "end of file"
            raise LibertyError(f"expected {token!r}, found {found!r}")
        position += 1

    def statement(parent):
        nonlocal position
        name = tokens[position]
        position += 1
        if position >= len(tokens):
            raise LibertyError(f"{name}: file ends")
        if tokens[position] == ":":
            position += 1
            parent.attributes[name] = tokens[position]
            position += 1
            expect(";")
            return
        expect("(")
        args = []
        while tokens[position] != ")":
            if tokens[position] != ",":
                args.append(tokens[position])
            position += 1
        position += 1
        if position < len(tokens) and tokens[position] == "{":
            position += 1
            group = Group(name, args)
            while tokens[position] != "}":
                statement(group)
            position += 1
            parent.groups.append(group)
        else:
            expect(";")
            parent.attributes[name] = args

    top = Group("file", [])
    try:
        while position < len(tokens):
            statement(top)
    except IndexError:
        raise LibertyError("file ends inside a group") from None
    return top.one("library")


def read(path):
    path = Path(path)
    if not path.exists():
        raise LibertyError(f"{path}: no such file")
    return parse(path.read_text())


def floats(entry):
    return [float(v) for v in ",".join(entry).replace(" ", ",").split(",") if v]


def row_table(group):
    """index_1 and values of a one-axis table group (an input pin's internal_power) as float lists."""
    if "index_2" in group.attributes:
        raise LibertyError(f"{group.kind}: has index_2, so it is no one-axis table")
    xs = floats(group.value("index_1"))
    rows = group.value("values")
    values = floats(rows)
    if len(rows) != 1 or len(values) != len(xs):
        raise LibertyError(f"{group.kind}: values are not one row of {len(xs)}")
    return xs, values


def table(group):
    """index_1, index_2 and values of a table group as float lists."""
    xs = floats(group.value("index_1"))
    ys = floats(group.value("index_2"))
    rows = [floats([row]) for row in group.value("values")]
    if len(rows) != len(xs) or any(len(row) != len(ys) for row in rows):
        raise LibertyError(f"{group.kind}: values are not {len(xs)} by {len(ys)}")
    return xs, ys, rows


def inputs_without_arcs(library):
    """(cell, pin) of every input pin that no timing group of the cell names as its related_pin."""
    found = []
    for cell in library.find("cell"):
        pins = cell.find("pin")
        related = {timing.attributes.get("related_pin") for pin in pins for timing in pin.find("timing")}
        found += [(cell.args[0], pin.args[0]) for pin in pins
                  if pin.attributes.get("direction") == "input" and pin.args[0] not in related]
    return found


# SCALING FACTORS
def scaling_factors(library):
    """Every scaling_factors group of the library by name, each with its attributes as floats."""
    found = {}
    for group in library.find("scaling_factors"):
        if len(group.args) != 1:
            raise LibertyError(f"scaling_factors {group.args}: takes one name")
        name = group.args[0]
        if name in found:
            raise LibertyError(f"scaling_factors {name}: defined twice")
        if group.groups:
            raise LibertyError(f"scaling_factors {name}: holds a {group.groups[0].kind} group")
        values = {}
        for key, value in group.attributes.items():
            try:
                values[key] = float(value)
            except (TypeError, ValueError):
                raise LibertyError(f"scaling_factors {name}: {key} is no number ({value!r})") from None
        found[name] = values
    return found


def cell_scaling_factors(library):
    """The scaling_factors group that each cell names, or None, by cell.

    OpenSTA looks the group up when it reads the cell's attribute, so a group written after the cell
    is missing for it, and the cell is derated by 1 with one warning.
    """
    seen = set()
    found = {}
    for group in library.groups:
        if group.kind == "scaling_factors":
            seen.update(group.args[:1])
        elif group.kind == "cell":
            name = group.attributes.get("scaling_factors")
            if name is not None and not isinstance(name, str):
                raise LibertyError(f"cell {group.args[0]}: scaling_factors {name} is no group name")
            if name is not None and name not in seen:
                raise LibertyError(f"cell {group.args[0]}: scaling_factors {name} is not defined before the cell")
            found[group.args[0]] = name
    return found
