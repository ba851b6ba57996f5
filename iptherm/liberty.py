from . import __version__
from .characterize import POWER_TABLES, TIMING_TABLES
from .engine import write_atomic
from .kit import KitError

HEADER_ORDER = (
    "time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit",
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "default_max_transition",
)
QUOTED = {"time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit"}


def library_name(corner_name):
    return f"iptherm_sg13g2_{corner_name}"


def number(value):
    return f"{value:.6g}"


def numbers(values):
    return ", ".join(number(v) for v in values)


class Writer:
    def __init__(self, header, corner, run_note, run=None):
        self.header = header
        self.corner = corner
        self.run_note = run_note
        self.run = run
        self.lines = []
        self.templates = {}

    def put(self, depth, text):
        self.lines.append("  " * depth + text)

    def template_name(self, kind, xs, ys):
        name = f"{kind}_{len(xs)}x{len(ys) if ys else 1}"
        self.templates.setdefault(name, (kind, xs, ys))
        return name

    def table(self, depth, name, kind, xs, ys, values):
        template = self.template_name(kind, xs, ys)
        self.put(depth, f"{name} ({template}) {{")
        self.put(depth + 1, f'index_1 ("{numbers(xs)}");')
        self.put(depth + 1, f'index_2 ("{numbers(ys)}");')
        self.put(depth + 1, "values ( \\")
        rows = [f'"{numbers(row)}"' for row in values]
        for position, row in enumerate(rows):
            self.put(depth + 2, row + (", \\" if position < len(rows) - 1 else " \\"))
        self.put(depth + 1, ");")
        self.put(depth, "}")

    def row_table(self, depth, name, kind, xs, values):
        template = self.template_name(kind, xs, None)
        self.put(depth, f"{name} ({template}) {{")
        self.put(depth + 1, f'index_1 ("{numbers(xs)}");')
        self.put(depth + 1, f'values ("{numbers(values)}");')
        self.put(depth, "}")

    def footprint(self, cell):
        footprints = self.header["footprints"]
        if cell not in footprints:
            raise KitError(f"{cell} has no cell_footprint in the kit's {len(footprints)} cells")
        return footprints[cell]

    # INPUT-PIN ENERGY
    def pin_power(self, depth, entry):
        groups = [(state["when"], state) for state in entry["states"]] + [(None, entry["default"])]
        for when, source in groups:
            self.put(depth, "internal_power () {")
            if when is not None:
                self.put(depth + 1, f'when : "{when}";')
            self.put(depth + 1, 'related_pg_pin : "VDD";')
            for table in POWER_TABLES:
                self.row_table(depth + 1, table, "passive", entry["index_1"], source[table])
            self.put(depth, "}")

    # CELL
    def cell(self, result):
        name = result["cell"]
        corner = self.corner
        made = (result.get("process"), result.get("vdd"), result.get("temp"))
        if made != (corner.process, corner.vdd, corner.temp):
            raise ValueError(f"{name}: result made at process {made[0]}, {made[1]} V, {made[2]} C, "
                             f"not at the library's {corner.process}, {corner.vdd:g} V, {corner.temp:g} C")
        for arc in result["arcs"]:
            if arc.get("left_out"):
                raise ValueError(f"{name}: arc from {arc['pin']} is left out; the cell must go whole")
        states = len(result["leakage"])
        self.put(1, f"cell ({name}) {{")
        self.put(2, f"area : {number(result['area'])};")
        self.put(2, f'cell_footprint : "{self.footprint(name)}";')
        mean = sum(entry["value"] for entry in result["leakage"]) / states
        self.put(2, f"cell_leakage_power : {number(mean)};")
        for entry in result["leakage"]:
            self.put(2, "leakage_power () {")
            self.put(3, f"value : {number(entry['value'])};")
            self.put(3, f'when : "{entry["when"]}";')
            self.put(3, 'related_pg_pin : "VDD";')
            self.put(2, "}")
        self.put(2, "pg_pin (VDD) {")
        self.put(3, "pg_type : primary_power;")
        self.put(3, 'voltage_name : "VDD";')
        self.put(2, "}")
        self.put(2, "pg_pin (VSS) {")
        self.put(3, "pg_type : primary_ground;")
        self.put(3, 'voltage_name : "VSS";')
        self.put(2, "}")

        for arc in result["arcs"]:
            self.put(2, f"pin ({arc['pin']}) {{")
            self.put(3, "direction : input;")
            self.put(3, 'related_power_pin : "VDD";')
            self.put(3, 'related_ground_pin : "VSS";')
            rise, fall = arc["rise_capacitance"], arc["fall_capacitance"]
            self.put(3, f"capacitance : {number(0.5 * (rise[0] + fall[0]))};")
            self.put(3, f"rise_capacitance : {number(rise[0])};")
            self.put(3, f"rise_capacitance_range ({number(rise[1])}, {number(rise[2])});")
            self.put(3, f"fall_capacitance : {number(fall[0])};")
            self.put(3, f"fall_capacitance_range ({number(fall[1])}, {number(fall[2])});")
            self.put(3, f"max_transition : {number(self.header['default_max_transition'])};")
            for entry in result["pin_power"]:
                if entry["pin"] == arc["pin"]:
                    self.pin_power(3, entry)
            self.put(2, "}")

        self.put(2, f"pin ({result['output']}) {{")
        self.put(3, "direction : output;")
        self.put(3, 'related_power_pin : "VDD";')
        self.put(3, 'related_ground_pin : "VSS";')
        self.put(3, f'function : "{result["function"]}";')
        self.put(3, f"max_capacitance : {number(result['max_capacitance'])};")
        for arc in result["arcs"]:
            xs, ys = arc["index_1"], arc["index_2"]
            groups = []
            if len(arc["states"]) > 1:
                groups += [(state, state["sense"]) for state in arc["states"]]

            # A binate pin gets no default group. write_sdf gives an arc set one IOPATH per output edge, so a
            # non_unate group reads back with one input edge's delay on both, and the default, at the maximum
            # over the states, sets every path through the pin. The default goes last, because write_sdf lists
            # a pin's groups in reverse and an IOPATH without COND sets every group of the pin on read_sdf.
            if arc["timing_sense"] != "non_unate":
                groups.append((None, None))
            for state, sense in groups:
                self.put(3, "timing () {")
                self.put(4, f'related_pin : "{arc["pin"]}";')
                if state is None:
                    self.put(4, f"timing_sense : {arc['timing_sense']};")
                else:
                    word = "positive_unate" if sense > 0 else "negative_unate"
                    self.put(4, f"timing_sense : {word};")
                self.put(4, "timing_type : combinational;")
                if state is not None:
                    self.put(4, f'when : "{state["when"]}";')
                    self.put(4, f'sdf_cond : "{state["sdf_cond"]}";')
                source = state if state is not None else arc["default"]
                for table in TIMING_TABLES:
                    self.table(4, table, "delay", xs, ys, source[table])
                self.put(3, "}")
            if len(arc["states"]) > 1:
                groups = [(state["when"], state) for state in arc["states"]] + [(None, arc["default_power"])]
            else:
                groups = [(None, arc["states"][0])]
            for when, source in groups:
                self.put(3, "internal_power () {")
                self.put(4, f'related_pin : "{arc["pin"]}";')
                if when is not None:
                    self.put(4, f'when : "{when}";')
                self.put(4, 'related_pg_pin : "VDD";')
                for table in POWER_TABLES:
                    self.table(4, table, "energy", xs, ys, source[table])
                self.put(3, "}")
        self.put(2, "}")
        self.put(1, "}")

    # LIBRARY
    def text(self, results):
        self.lines = []
        for result in results:
            self.cell(result)
        cells = self.lines
        self.lines = []
        corner = self.corner
        name = library_name(corner.name)
        if self.run:
            self.put(0, f"/* run: {self.run} */")
        if corner.extrapolated:
            self.put(0, f"/* {name}: {corner.extrapolation_flag}. */")
        self.put(0, f"library ({name}) {{")
        flag = f"; {corner.extrapolation_flag}" if corner.extrapolated else ""
        self.put(1, f'comment : "iptherm {__version__}; {self.run_note}{flag}";')
        self.put(1, "delay_model : table_lookup;")
        self.put(1, "capacitive_load_unit (" + self.header["capacitive_load_unit"] + ");")
        for key in HEADER_ORDER:
            value = self.header[key]
            self.put(1, f'{key} : "{value}";' if key in QUOTED else f"{key} : {number(value)};")
        for key, value in self.header["defaults"].items():
            self.put(1, f"{key} : {number(value)};")
        self.put(1, "nom_process : 1;")
        self.put(1, f"nom_voltage : {number(corner.vdd)};")
        self.put(1, f"nom_temperature : {number(corner.temp)};")
        self.put(1, f"voltage_map (VDD, {number(corner.vdd)});")
        self.put(1, "voltage_map (VSS, 0);")
        self.put(1, f"operating_conditions ({corner.name}) {{")
        self.put(2, "process : 1;")
        self.put(2, f"temperature : {number(corner.temp)};")
        self.put(2, f"voltage : {number(corner.vdd)};")
        self.put(1, "}")
        self.put(1, f"default_operating_conditions : {corner.name};")
        for template, (kind, xs, ys) in sorted(self.templates.items()):
            keyword = "lu_table_template" if kind == "delay" else "power_lut_template"
            variable_1 = "input_net_transition" if kind == "delay" else "input_transition_time"
            self.put(1, f"{keyword} ({template}) {{")
            self.put(2, f"variable_1 : {variable_1};")
            if ys:
                self.put(2, "variable_2 : total_output_net_capacitance;")
            self.put(2, f'index_1 ("{numbers(xs)}");')
            if ys:
                self.put(2, f'index_2 ("{numbers(ys)}");')
            self.put(1, "}")
        self.lines.extend(cells)
        self.put(0, "}")
        return "\n".join(self.lines) + "\n"


def write_library(path, header, corner, results, run_note, run=None):
    writer = Writer(header, corner, run_note, run)
    write_atomic(path, writer.text(results))
    return path
