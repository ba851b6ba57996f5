import math
import os
import re
import tomllib
from dataclasses import dataclass
from functools import cached_property, lru_cache
from pathlib import Path

import numpy as np

KIT_NAME = "ihp-sg13g2"
PROJECT = Path(__file__).resolve().parent.parent
LIMITS = PROJECT / "signoff" / "iptherm.limits.toml"
REFERENCE_CORNER = "typ_1p20V_25C"
MODEL_RANGE_C = (-40.0, 125.0)
PROCESS_PREFIX = {"tt": "typ", "ss": "slow", "ff": "fast", "sf": "sf", "fs": "fs"}    # the kit has no word for skew


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def extrapolated(self):
        return bool(self.extrapolation_reasons)

    @property
    def extrapolation_reasons(self):
        reasons = []
        low, high = MODEL_RANGE_C
        if not low <= self.temp <= high:
            reasons.append(f"{self.temp:g} C lies outside the models' {low:g} to {high:g} C")

        # Kit() is the kit under PDK_ROOT, the only kit that iptherm accepts, so the limit needs no kit argument
        highest = Kit().highest_supply
        if self.vdd > highest:
            reasons.append(f"{self.vdd:g} V lies above {highest:g} V, the highest supply of the kit's own corners")
        return reasons

    @property
    def extrapolation_flag(self):
        """The model extrapolation flag of a temperature or supply outside the kit's range, else empty."""
        if not self.extrapolated:
            return ""
        return (f"model extrapolation: {' and '.join(self.extrapolation_reasons)}, "
                "so every figure at this corner is extrapolated")


def exact_digits(value, decimals=0):
    """The value in positional notation with as many digits as it needs, and at least decimals."""
    text = np.format_float_positional(float(value) + 0.0, unique=True, trim="-")
    whole, _, fraction = text.partition(".")
    fraction = fraction.ljust(decimals, "0")
    return f"{whole}.{fraction}" if fraction else whole


def corner_name(process, vdd, temp):
    """Name of a corner; two corners that differ in any digit never share a name."""
    if process not in PROCESS_PREFIX:
        raise KitError(f"process {process!r} is not one of {sorted(PROCESS_PREFIX)}")
    volts = exact_digits(vdd, 2).replace(".", "p")
    degrees = exact_digits(temp).replace("-", "m").replace(".", "p")
    return f"{PROCESS_PREFIX[process]}_{volts}V_{degrees}C"


def release_corners(path=LIMITS):
    with open(path, "rb") as handle:
        spec = tomllib.load(handle)
    corners = [Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"]))
               for c in spec["corner"]]
    return {c.name: c for c in corners}


def release_cells(path=LIMITS):
    with open(path, "rb") as handle:
        return list(tomllib.load(handle)["library"]["cells"])


def find_corner(name=None, process=None, vdd=None, temp=None):
    corners = release_corners()
    if name:
        if name not in corners:
            raise KitError(f"corner {name} is not in {LIMITS.name}; give --process --vdd --temp")
        return corners[name]
    if process is None or vdd is None or temp is None:
        raise KitError("a corner needs a name, or all of process, vdd and temp")
    return Corner(corner_name(process, vdd, temp), process, float(vdd), float(temp))


class Kit:
    def __init__(self, name=KIT_NAME, pdk_root=None):
        root = pdk_root or os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2")
        self.name = name
        self.pdk_root = Path(root)
        self.path = self.pdk_root / name
        if name != KIT_NAME:
            raise KitError(f"kit {name} is not supported; iptherm reads {KIT_NAME}")
        if not self.path.is_dir():
            raise KitError(f"kit {name} not found under PDK_ROOT={root}")
        self.stdcell = self.path / "libs.ref" / "sg13g2_stdcell"
        self.models = self.path / "libs.tech" / "ngspice" / "models"
        self.spiceinit = self.path / "libs.tech" / "ngspice" / ".spiceinit"
        self.netlist = self.stdcell / "spice" / "sg13g2_stdcell.spice"
        self.verilog = self.stdcell / "verilog" / "sg13g2_stdcell.v"
        self.udp = self.stdcell / "verilog" / "sg13g2_udp.v"
        self.lef = self.stdcell / "lef" / "sg13g2_stdcell.lef"
        if not self.models.is_dir():
            raise KitError(f"kit folder missing: {self.models}")
        for path in (self.liberty(REFERENCE_CORNER), self.verilog, self.udp, self.lef, self.netlist, self.spiceinit):
            if not path.is_file():
                raise KitError(f"kit file missing: {path}")

        # read now, to refuse a kit copy without a model or OSDI file before a build folder is made
        self.model_files
        self.osdi_files

    def environment(self):
        env = dict(os.environ)
        env["PDK_ROOT"] = str(self.pdk_root)
        env["PDK"] = self.name
        env["OMP_NUM_THREADS"] = "1"
        return env

    def liberty(self, corner_name):
        return self.stdcell / "lib" / f"sg13g2_stdcell_{corner_name}.lib"

    def ships(self, corner_name):
        return self.liberty(corner_name).exists()

    @property
    def highest_supply(self):
        return highest_shipped_supply(self.stdcell / "lib")

    # MODEL FILES
    @cached_property
    def model_files(self):
        seen = []
        pending = [self.models / "cornerMOSlv.lib"]
        pattern = re.compile(r"^[ \t]*\.(?:include[ \t]+['\"]?([^\s'\"]+)|lib[ \t]+['\"]?([^\s'\"]+)['\"]?[ \t]+\S+)", re.I | re.M)
        while pending:
            path = pending.pop()
            if path in seen:
                continue
            if not path.is_file():
                raise KitError(f"kit file missing: {path}")
            seen.append(path)
            for included, library in pattern.findall(path.read_text(errors="replace")):
                pending.append(self.models / (included or library))
        return sorted(seen)

    @cached_property
    def osdi_files(self):
        paths = []
        for line in self.spiceinit.read_text().splitlines():
            match = re.match(r"^\s*osdi\s+'?([^'\s]+)'?", line)
            if match:
                text = match.group(1).replace("$PDK_ROOT", str(self.pdk_root)).replace("$PDK", self.name)
                paths.append(Path(text))
        if not paths:
            raise KitError(f"no osdi line in {self.spiceinit}")
        for path in paths:
            if not path.is_file():
                raise KitError(f"kit file missing: {path}, which {self.spiceinit} loads")
        return paths

    # LIBERTY CONVENTIONS
    @cached_property
    def header(self):
        return read_header(self.liberty(REFERENCE_CORNER))

    def load_index(self, cell):
        return read_load_index(self.liberty(REFERENCE_CORNER), cell)

    # LEF
    @cached_property
    def areas(self):
        areas = {}
        macro = None
        for line in self.lef.read_text().splitlines():
            words = line.split()
            if len(words) >= 2 and words[0] == "MACRO":
                macro = words[1]
            elif macro and len(words) >= 4 and words[0] == "SIZE" and words[2] == "BY":
                areas[macro] = float(words[1]) * float(words[3].rstrip(";"))
        return areas

    def area(self, cell):
        if cell not in self.areas:
            raise KitError(f"{cell} has no SIZE in {self.lef}")
        return self.areas[cell]


# SHIPPED CORNERS
@lru_cache
def highest_shipped_supply(folder):
    """Highest nom_voltage over the kit's shipped Liberty files in folder, V."""
    supplies = []
    for path in sorted(Path(folder).glob("sg13g2_stdcell_*.lib")):
        supplies.append(read_nom_voltage(path))
    if not supplies:
        raise KitError(f"no shipped Liberty sg13g2_stdcell_*.lib in {folder}")
    return max(supplies)


def read_nom_voltage(path):
    with open(path, errors="replace") as handle:
        for line in handle:
            if line.lstrip().startswith("cell ("):
                break
            match = re.match(r"^\s*nom_voltage\s*:\s*([^;]*);", line)
            if not match:
                continue
            text = match.group(1).strip()
            try:
                value = float(text)
            except ValueError:
                value = math.nan
            if not math.isfinite(value) or value <= 0:
                raise KitError(f"{path}: nom_voltage {text!r} is no supply")
            return value
    raise KitError(f"{path}: header has no nom_voltage")


HEADER_KEYS = {
    "capacitive_load_unit": "raw",
    "current_unit": "str",
    "leakage_power_unit": "str",
    "pulling_resistance_unit": "str",
    "time_unit": "str",
    "voltage_unit": "str",
    "default_max_transition": "float",
    "input_threshold_pct_fall": "float",
    "input_threshold_pct_rise": "float",
    "output_threshold_pct_fall": "float",
    "output_threshold_pct_rise": "float",
    "slew_derate_from_library": "float",
    "slew_lower_threshold_pct_fall": "float",
    "slew_lower_threshold_pct_rise": "float",
    "slew_upper_threshold_pct_fall": "float",
    "slew_upper_threshold_pct_rise": "float",
}
DELAY_TEMPLATE = "TIMING_DELAY_7x7ds1"

DEFAULT_KEYS = (
    "default_cell_leakage_power", "default_fanout_load", "default_inout_pin_cap", "default_input_pin_cap",
    "default_leakage_power_density", "default_max_capacitance", "default_max_fanout", "default_output_pin_cap",
)

# Wire-load defaults are left out because they name kit groups that we do not write.
# default_operating_conditions is the corner's own, and default_max_transition is read above.
DEFAULT_SKIPPED = re.compile(r"default_(wire_load\w*|operating_conditions|max_transition)")


def read_header(path):
    text = Path(path).read_text()
    if "  cell (" not in text:
        raise KitError(f"{path}: no cell groups")
    head = text[:text.index("  cell (")]
    header = {}
    for key, kind in HEADER_KEYS.items():
        if kind == "raw":
            match = re.search(rf"^\s*{key}\s*\(([^)]*)\)\s*;", head, re.M)
        else:
            match = re.search(rf"^\s*{key}\s*:\s*\"?([^\";]+)\"?\s*;", head, re.M)
        if not match:
            raise KitError(f"{path}: header has no {key}")
        value = match.group(1).strip()
        header[key] = float(value) if kind == "float" else value
    match = re.search(rf"lu_table_template\s*\({DELAY_TEMPLATE}\)\s*{{(.*?)}}", head, re.S)
    if not match:
        raise KitError(f"{path}: no lu_table_template {DELAY_TEMPLATE}")
    index = re.search(r"index_1\s*\(\"([^\"]+)\"\)", match.group(1))
    try:
        header["index_1"] = [float(v) for v in index.group(1).split(",")]
    except (AttributeError, ValueError):
        raise KitError(f"{path}: lu_table_template {DELAY_TEMPLATE} has no index_1 of numbers") from None
    header["defaults"] = read_defaults(path, head)
    header["footprints"] = read_footprints(path, text)
    return header


def read_defaults(path, head):
    defaults = {}
    for key in DEFAULT_KEYS:
        match = re.search(rf"^\s*{key}\s*:\s*([^;\s]+)\s*;", head, re.M)
        if not match:
            raise KitError(f"{path}: header has no {key}")
        try:
            defaults[key] = float(match.group(1))
        except ValueError:
            raise KitError(f"{path}: {key} is {match.group(1)!r}, not a number") from None

    # unknown default_* attributes
    for key in re.findall(r"^\s*(default_\w+)\s*:", head, re.M):
        if key not in defaults and not DEFAULT_SKIPPED.fullmatch(key):
            raise KitError(f"{path}: header carries {key}, which iptherm neither writes nor skips")
    return defaults


def read_footprints(path, text):
    footprints = {}
    cells = list(re.finditer(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)\s*{", text, re.M))
    for number, cell in enumerate(cells):
        end = cells[number + 1].start() if number + 1 < len(cells) else len(text)
        match = re.search(r"^\s*cell_footprint\s*:\s*\"?([^\";]+?)\"?\s*;", text[cell.end():end], re.M)
        if not match:
            raise KitError(f"{path}: cell {cell.group(1)} has no cell_footprint")
        footprints[cell.group(1)] = match.group(1).strip()
    if not footprints:
        raise KitError(f"{path}: no cell groups")
    return footprints


def read_load_index(path, cell):
    text = Path(path).read_text()
    start = text.find(f"cell ({cell})")
    if start < 0:
        raise KitError(f"{path}: no cell {cell}")
    end = text.find("\n  cell (", start + 1)
    body = text[start:end if end > 0 else len(text)]
    match = re.search(r"cell_rise\s*\(\w+\)\s*{\s*index_1\s*\(\"[^\"]+\"\);\s*index_2\s*\(\"([^\"]+)\"\)", body)
    if not match:
        raise KitError(f"{path}: {cell} has no cell_rise index_2")
    return [float(v) for v in match.group(1).split(",")]
