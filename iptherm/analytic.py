import json
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares

from . import cells, crossover, libread
from . import device as devicemod
from .kit import REFERENCE_CORNER

CELL = "sg13g2_inv_1"
GRID_MV = (800, 1500, 50)          # first, last, step of the compared supplies
TEMPERATURES_C = (-40.0, 25.0, 125.0)
EDGES = ("fall", "rise")
DRIVER = {"fall": "nmos", "rise": "pmos"}
EQUATION = {"fall": 7, "rise": 8}
KINDS = ("nmos", "pmos")
SAME_LENGTH_UM = 1e-6
PEAK_STEP = 1e-3                   # V, scan for the peak of an analytic delay
ROOT_TOLERANCE = 1e-9              # V, brentq
SELF_LOAD_POINTS = 3               # kit loads up to the reference load
SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
               "f": 1e-15}


class AnalyticError(RuntimeError):
    pass


def grid_supplies():
    first, last, step = GRID_MV
    return [mv / 1000 for mv in range(first, last + 1, step)]


# EQUATIONS 7 TO 9
def check_supply(vdd, threshold, equation):
    """A supply at which the equation has a value, else a clear error."""
    if not math.isfinite(vdd) or vdd <= 0:
        raise AnalyticError(f"equation {equation}: {vdd!r} V is no supply")
    if vdd <= threshold:
        raise AnalyticError(f"equation {equation}: the supply {vdd:g} V is at or below the threshold "
                            f"|Vt| = {threshold:.4g} V, where the transistor never turns on and the square "
                            "(Vdd - |Vt|)^2 and the logarithm have no meaning")
    if 1.5 * vdd - 2 * threshold <= 0:
        raise AnalyticError(f"equation {equation}: the supply {vdd:g} V is at or below 4|Vt|/3 = "
                            f"{4 * threshold / 3:.4g} V, where the logarithm's argument "
                            "(1.5 Vdd - 2|Vt|) / (0.5 Vdd) is not positive")


def fall_shape(vdd, vtn):
    """t_phl kn / C_L of equation 7, in 1/V."""
    if not vtn > 0:
        raise AnalyticError(f"equation 7: Vtn = {vtn:.4g} V, where an NMOS threshold is positive")
    check_supply(vdd, vtn, 7)
    overdrive = vdd - vtn
    return 2 * vtn / overdrive ** 2 + math.log((1.5 * vdd - 2 * vtn) / (0.5 * vdd)) / overdrive


def rise_shape(vdd, vtp):
    """t_plh kp / C_L of equation 8, in 1/V."""
    if not vtp < 0:
        raise AnalyticError(f"equation 8: Vtp = {vtp:.4g} V, where a PMOS threshold is negative")
    check_supply(vdd, -vtp, 8)
    overdrive = vdd + vtp
    return -2 * vtp / overdrive ** 2 + math.log((1.5 * vdd + 2 * vtp) / (0.5 * vdd)) / overdrive


def fall_delay(vdd, vtn, load, kn):
    """Equation 7; load in F and kn in A/V^2 give seconds."""
    return load / kn * fall_shape(vdd, vtn)


def rise_delay(vdd, vtp, load, kp):
    """Equation 8 with kp, which the paper's text writes as kn."""
    return load / kp * rise_shape(vdd, vtp)


def mean_delay(fall, rise):
    """Equation 9."""
    return 0.5 * (fall + rise)


# INVERTER FROM THE KIT'S NETLIST
def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip(), re.I)
    if not match:
        raise AnalyticError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SPICE_SCALE.get((match.group(2) or "").lower(), 1.0)


def device_parameters(netlist, cell):
    """name = value parameters of each device line of the cell's subcircuit."""
    _, lines = cells.subckt_lines(netlist, cell)
    parameters = {}
    for line in lines:
        words = line.split()
        pairs = [word.split("=", 1) for word in words[1:] if "=" in word]
        parameters[words[0]] = {key.lower(): value for key, value in pairs}
    return parameters


def inverter_sizes(netlist, cell=CELL):
    """Model, width and length in um of the NMOS and the PMOS of a one-stage inverter."""
    subckt = cells.read_subckt(netlist, cell)
    parameters = device_parameters(netlist, cell)
    found = {}
    for name, _, gate, _, _, model in subckt.devices:
        kind = next((kind for kind in KINDS if kind in model.lower()), None)
        if kind is None:
            raise AnalyticError(f"{cell}: device {name} has model {model}, neither NMOS nor PMOS")
        if kind in found:
            raise AnalyticError(f"{cell}: two {kind.upper()} devices, so it is no one-stage inverter")
        values = parameters[name]
        missing = [key for key in ("w", "l") if key not in values]
        if missing:
            raise AnalyticError(f"{cell}: device {name} gives no {' or '.join(missing)}= in {netlist}")
        multiplier = spice_number(values.get("m", "1"))
        found[kind] = {"device": name, "model": model, "gate": gate,
                       "width_um": 1e6 * spice_number(values["w"]) * multiplier,
                       "length_um": 1e6 * spice_number(values["l"])}
    if sorted(found) != sorted(KINDS) or found["nmos"]["gate"] != found["pmos"]["gate"]:
        raise AnalyticError(f"{cell} is no one-stage inverter: it needs one NMOS and one PMOS on one input")
    return found


# LAWS OF THE DEVICE STUDY
@dataclass(frozen=True)
class Transistor:
    kind: str
    model: str
    width_um: float
    length_um: float
    u0: float           # m^2/Vs
    ute: float
    cox: float          # F/m^2
    vt0: float          # V at T0
    kt: float           # KT1 + KT1L/L, V

    def threshold(self, temp_c):
        return float(devicemod.threshold_law(self.vt0, self.kt, temp_c, devicemod.EQUATION_SIGN[self.kind]))

    def gain(self, temp_c):
        """mu(T) Cox W/L, A/V^2."""
        mobility = float(devicemod.mobility_law(self.u0, self.ute, temp_c))
        return mobility * self.cox * self.width_um / self.length_um


def finite(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{where} is {value!r}, not a finite number")
    return float(value)


def read_device(build, process):
    """The device study's result of one process, as written by iptherm device."""
    path = Path(build) / "device" / f"{process}.json"
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise AnalyticError(f"no device result {path}; run iptherm device --process {process} "
                            f"--build {build} first") from None
    except (OSError, ValueError) as error:
        raise AnalyticError(f"{path} is not a readable device result ({' '.join(str(error).split())}); "
                            "run the device study again") from None
    try:
        if data["process"] != process:
            raise ValueError(f"process {data['process']!r} in the file of {process}")
        for kind in KINDS:
            entry = data["devices"][kind]
            for name in ("cox_f_per_m2", "kt1_v", "kt1l_v_um"):
                finite(entry[name], f"{kind} {name}")
            if not isinstance(entry["model"], str) or not isinstance(entry["lengths"], dict):
                raise ValueError(f"{kind} has no model name or no lengths")
    except (KeyError, TypeError, ValueError) as error:
        words = f"no entry {error.args[0]!r}" if isinstance(error, KeyError) else " ".join(str(error).split())
        raise AnalyticError(f"{path} is not a whole device result ({words}); run the device study again") from None
    data["path"] = str(path)
    return data


def transistor(device, kind, size):
    """The laws of the device study at the inverter's width and length."""
    entry = device["devices"][kind]
    where = f"{device['path']}: {entry['model']}"
    if entry["model"] != size["model"]:
        raise AnalyticError(f"{where} is not {size['model']}, the model of the inverter's {kind.upper()}")
    length = size["length_um"]
    try:
        keys = [key for key in entry["lengths"] if abs(float(key) - length) <= SAME_LENGTH_UM]
        if not keys:
            raise AnalyticError(f"{where} has no length {length:g} um, the inverter's; "
                                f"its lengths are {', '.join(entry['lengths'])} um")
        law = entry["lengths"][keys[0]]
        if not law["in_threshold_law"] or law["joint_vt0"] is None:
            raise AnalyticError(f"{where} at L = {length:g} um is left out of the joint threshold law, "
                                "so Vt(T) has no law there")
        if not law["in_mobility_law"]:
            raise AnalyticError(f"{where} at L = {length:g} um is left out of the mobility law, "
                                "so mu(T) has no law there")
        return Transistor(kind, entry["model"], size["width_um"], length,
                          1e-4 * finite(law["u0_cm2"], "u0_cm2"), finite(law["ute"], "ute"),
                          finite(entry["cox_f_per_m2"], "cox_f_per_m2"), finite(law["joint_vt0"], "joint_vt0"),
                          finite(entry["kt1_v"], "kt1_v") + finite(entry["kt1l_v_um"], "kt1l_v_um") / length)
    except (KeyError, TypeError, ValueError) as error:
        words = f"no entry {error.args[0]!r}" if isinstance(error, KeyError) else " ".join(str(error).split())
        raise AnalyticError(f"{device['path']} is not a whole device result ({words}); "
                            "run the device study again") from None


# FIT
@dataclass
class Equations:
    """Equations 7 to 9 with the device study's laws, and one factor C_L/k(T0) per edge in ps V."""
    transistors: dict
    factors: dict = field(default_factory=dict)

    def shape(self, edge, vdd, temp):
        """Delay over C_L/k(T0) at the supply and temperature, 1/V."""
        device = self.transistors[DRIVER[edge]]
        threshold = device.threshold(temp)
        form = fall_shape(vdd, threshold) if edge == "fall" else rise_shape(vdd, threshold)
        return form * device.gain(devicemod.T0_C) / device.gain(temp)

    def delay(self, edge, vdd, temp):
        return self.factors[edge] * self.shape(edge, vdd, temp)

    def mean(self, vdd, temp):
        return mean_delay(self.delay("fall", vdd, temp), self.delay("rise", vdd, temp))

    def pole(self, edge, temp):
        """Supply below which the edge's logarithm has no value, V."""
        return 4 * abs(self.transistors[DRIVER[edge]].threshold(temp)) / 3


def fit_factor(shapes, delays, start=1.0):
    """C_L/k of one edge by least squares on the relative error of factor x shape against the delays.

    Every term of equations 7 and 8 is proportional to C_L/k, so this one factor is all that a fit can
    tell. Fitted together, C_L and a scale on k would split by their starting values alone.
    """
    shapes = np.asarray(shapes, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if shapes.size == 0 or shapes.shape != delays.shape:
        raise AnalyticError(f"{shapes.size} analytic and {delays.size} simulated delays: the fit needs pairs")
    if not (np.all(np.isfinite(shapes)) and np.all(np.isfinite(delays))) or np.any(delays <= 0):
        raise AnalyticError("a delay of the fit is not a positive finite number")
    answer = least_squares(lambda x: x[0] * shapes / delays - 1, [float(start)], method="lm", xtol=1e-15)
    if not answer.success or not math.isfinite(answer.x[0]):
        raise AnalyticError(f"the least-squares fit did not converge ({answer.message})")
    return float(answer.x[0])


def errors_pct(model, simulated):
    return [100 * (m - s) / s for m, s in zip(model, simulated)]


def summary_of(errors, where):
    worst = int(np.argmax(np.abs(errors)))
    return {"rms_pct": float(np.sqrt(np.mean(np.square(errors)))), "worst_pct": float(errors[worst]),
            "worst_at": {"vdd": where[worst][0], "temp_c": where[worst][1]}}


# CROSSOVER
def search_start(equations, low, high):
    """Lowest supply of the analytic crossover search, V.

    Near 4|Vt|/3 the logarithm drives every analytic delay to minus infinity, so below the peak of a delay
    the delay falls as the supply falls, which no inverter does. The search starts at the highest such peak.
    """
    start = low
    for edge in EDGES:
        for temp in crossover.TEMPERATURES:
            pole = equations.pole(edge, temp)
            supplies = np.arange(pole + PEAK_STEP, high, PEAK_STEP)
            if supplies.size == 0:
                raise AnalyticError(f"equation {EQUATION[edge]} has no value up to {high:g} V at {temp:g} C")
            values = [equations.delay(edge, vdd, temp) for vdd in supplies]
            start = max(start, float(supplies[int(np.argmax(values))]))
    return start


def roots_of(function, supplies):
    """Every root of a continuous function between samples of opposite sign, by brentq."""
    values = [function(vdd) for vdd in supplies]
    roots = []
    for (left, a), (right, b) in zip(zip(supplies, values), zip(supplies[1:], values[1:])):
        if a == 0:
            roots.append(left)
        elif (a > 0) != (b > 0) and b != 0:
            roots.append(float(brentq(function, left, right, xtol=ROOT_TOLERANCE)))
    if values[-1] == 0:
        roots.append(supplies[-1])
    return roots


def analytic_crossover(equations):
    low, high = crossover.LOW_MV / 1000, crossover.HIGH_MV / 1000
    start = search_start(equations, low, high)
    supplies = [start] + [vdd for vdd in crossover.sweep_supplies() if vdd > start]
    roots = roots_of(lambda vdd: equations.mean(vdd, crossover.HOT) - equations.mean(vdd, crossover.COLD), supplies)
    return {"search_from_v": start, "search_to_v": high, "roots_v": roots,
            "crossover_v": roots[0] if len(roots) == 1 else None}


def simulated_crossover(delays):
    supplies = crossover.sweep_supplies()
    values = [crossover.slope_values(delays[crossover.HOT][vdd], delays[crossover.COLD][vdd])["mean"]
              for vdd in supplies]
    roots = crossover.sign_changes(supplies, values)
    return {"roots_v": roots, "crossover_v": roots[0] if len(roots) == 1 else None,
            "f_ps": [1e3 * value for value in values]}


# LIBRARY
def cell_group(path, cell):
    """The cell's group of a Liberty file, parsed on its own."""
    text = Path(path).read_text()
    match = re.search(rf"^\s*cell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)\s*{{", text, re.M)
    if not match:
        raise AnalyticError(f"{path}: no cell {cell}")
    depth, end = 0, None
    for position in range(match.end() - 1, len(text)):
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        if depth == 0:
            end = position + 1
            break
    if end is None:
        raise AnalyticError(f"{path}: the group of {cell} is not closed")
    try:
        return libread.parse(f"library (one) {{ {text[match.start():end]} }}").one("cell", cell)
    except libread.LibertyError as error:
        raise AnalyticError(f"{path}: {cell}: {error}") from None


def self_load(kit, cell=CELL):
    """Load in pF that the cell's own output puts beside the external one, per edge.

    Neither the kit's Liberty nor ours gives an output pin a capacitance, so it is taken from the kit's
    delay tables at the reference corner: the zero-load delay over the delay per load, on a line through
    the first loads at the smallest input transition.
    """
    path = kit.liberty(REFERENCE_CORNER)
    group = cell_group(path, cell)
    timing = [pin.one("timing") for pin in group.find("pin") if pin.attributes.get("direction") == "output"]
    if len(timing) != 1:
        raise AnalyticError(f"{path}: {cell} has {len(timing)} timed outputs, not one")
    out = {"corner": REFERENCE_CORNER, "transition_ns": None, "loads_pf": None}
    for edge in EDGES:
        try:
            xs, ys, rows = libread.table(timing[0].one(f"cell_{edge}"))
        except libread.LibertyError as error:
            raise AnalyticError(f"{path}: {cell} cell_{edge}: {error}") from None
        loads = ys[:SELF_LOAD_POINTS]
        slope, intercept = np.polyfit(loads, rows[0][:SELF_LOAD_POINTS], 1)
        if slope <= 0:
            raise AnalyticError(f"{path}: {cell} cell_{edge} does not grow with the load")
        out[edge] = float(intercept / slope)
        out["transition_ns"], out["loads_pf"] = xs[0], loads
    return out


# SIMULATION
def simulate(engine, kit, process, progress=None):
    """The crossover study's reference point of the cell, and its delays in ns by temperature and supply.

    At -40 and 125 C the deck takes the crossover study's sweep too, so that the simulated crossover
    comes from the same runs.
    """
    study = crossover.Study(engine, kit, process, [CELL], progress)
    try:
        (point, _), = study.reference_points()
        delays = {}
        for temp in TEMPERATURES_C:
            sweep = crossover.sweep_supplies() if temp in crossover.TEMPERATURES else []
            supplies = sorted(set(grid_supplies()) | set(sweep))
            measured = study.delays(temp, [(CELL, point, vdd) for vdd in supplies], supplies[0])
            delays[temp] = {vdd: measured[(CELL, vdd)] for vdd in supplies}
            if progress:
                progress(f"iptherm: analytic {process}: {CELL} at {temp:g} C done")
    except crossover.StudyError as error:
        raise AnalyticError(f"{CELL} at {process}: {error}") from None
    return point, delays


# COMPARISON
def compare(engine, kit, process, device, progress=None):
    sizes = inverter_sizes(kit.netlist)
    transistors = {kind: transistor(device, kind, sizes[kind]) for kind in KINDS}
    equations = Equations(transistors)
    load = kit.load_index(CELL)[2]
    library = self_load(kit)
    point, delays = simulate(engine, kit, process, progress)
    supplies = grid_supplies()
    where = [(vdd, temp) for temp in TEMPERATURES_C for vdd in supplies]

    # one factor per edge
    simulated = {edge: [1e3 * delays[temp][vdd][edge] for vdd, temp in where] for edge in EDGES}
    edges = {}
    for edge in EDGES:
        shapes = [equations.shape(edge, vdd, temp) for vdd, temp in where]
        equations.factors[edge] = fit_factor(shapes, simulated[edge])
        device_gain = transistors[DRIVER[edge]].gain(devicemod.T0_C)
        model = [equations.delay(edge, vdd, temp) for vdd, temp in where]
        factor = equations.factors[edge]
        edges[edge] = {"equation": EQUATION[edge], "factor_ps_v": factor, "gain_a_per_v2": device_gain,
                       "implied_load_ff": 1e3 * factor * device_gain, "library_load_ff": 1e3 * load,
                       "self_load_ff": 1e3 * library[edge],
                       **summary_of(errors_pct(model, simulated[edge]), where)}
    simulated_mean = [mean_delay(fall, rise) for fall, rise in zip(simulated["fall"], simulated["rise"])]
    mean = summary_of(errors_pct([equations.mean(vdd, temp) for vdd, temp in where], simulated_mean), where)

    # by temperature
    by_temp = {}
    for temp in TEMPERATURES_C:
        chosen = [index for index, (_, at) in enumerate(where) if at == temp]
        row = {}
        for edge in EDGES:
            model = [equations.delay(edge, where[i][0], temp) for i in chosen]
            row[edge] = summary_of(errors_pct(model, [simulated[edge][i] for i in chosen]), [where[i] for i in chosen])
        model = [equations.mean(where[i][0], temp) for i in chosen]
        row["mean"] = summary_of(errors_pct(model, [simulated_mean[i] for i in chosen]), [where[i] for i in chosen])
        by_temp[f"{temp:g}"] = row

    theirs = analytic_crossover(equations)
    ours = simulated_crossover(delays)
    figures = {"analytic_points": len(where) * len(EDGES)}
    for edge in EDGES:
        figures[f"analytic_factor_{edge}_ps_v"] = edges[edge]["factor_ps_v"]
        figures[f"implied_load_{edge}_ff"] = edges[edge]["implied_load_ff"]
    for name, entry in (("fall", edges["fall"]), ("rise", edges["rise"]), ("mean", mean)):
        figures[f"analytic_rms_{name}_pct"] = entry["rms_pct"]
        figures[f"analytic_worst_{name}_pct"] = abs(entry["worst_pct"])
    if theirs["crossover_v"] is not None:
        figures["analytic_crossover_v"] = theirs["crossover_v"]
    if ours["crossover_v"] is not None:
        figures["simulated_crossover_v"] = ours["crossover_v"]

    return {
        "process": process, "cell": CELL, "pin": point.pin, "output": point.output,
        "transition_ns": point.transition, "load_pf": point.load, "reference_corner": REFERENCE_CORNER,
        "supplies_v": supplies, "temperatures_c": list(TEMPERATURES_C), "t0_c": devicemod.T0_C,
        "device_result": device["path"],
        "transistors": {kind: {"model": t.model, "width_um": t.width_um, "length_um": t.length_um,
                               "u0_cm2": 1e4 * t.u0, "ute": t.ute, "cox_f_per_m2": t.cox, "vt0_v": t.vt0,
                               "kt_v": t.kt, "gain_a_per_v2": t.gain(devicemod.T0_C),
                               "threshold_v": {f"{temp:g}": t.threshold(temp) for temp in TEMPERATURES_C}}
                        for kind, t in transistors.items()},
        "self_load": {"corner": library["corner"], "transition_ns": library["transition_ns"],
                      "loads_pf": library["loads_pf"]},
        "simulated_ns": {edge: {f"{temp:g}": [delays[temp][vdd][edge] for vdd in supplies]
                                for temp in TEMPERATURES_C} for edge in EDGES},
        "analytic_ns": {edge: {f"{temp:g}": [1e-3 * equations.delay(edge, vdd, temp) for vdd in supplies]
                               for temp in TEMPERATURES_C} for edge in EDGES},
        "edges": edges, "mean": mean, "by_temperature": by_temp,
        "crossover": {"analytic": theirs, "simulated": ours, "sweep_v": crossover.sweep_supplies()},
        "figures": figures,
    }


def lines(data, path, bench=False):
    """What the command prints: the figures alone as name = value, or a summary."""
    figures = data["figures"]
    if bench:
        return [f"{name} = {value:.6g}" for name, value in figures.items()]
    out = [f"analytic {data['process']}: {path}"]
    for edge in EDGES:
        entry = data["edges"][edge]
        out.append(f"  {edge} (equation {entry['equation']}): C_L/k {entry['factor_ps_v']:.4g} ps V, "
                   f"implied C_L {entry['implied_load_ff']:.4g} fF against a load of {entry['library_load_ff']:.4g} fF "
                   f"and a self-load of {entry['self_load_ff']:.3g} fF; RMS {entry['rms_pct']:.3g}%, "
                   f"worst {entry['worst_pct']:+.3g}%")
    mean = data["mean"]
    out.append(f"  mean (equation 9): RMS {mean['rms_pct']:.3g}%, worst {mean['worst_pct']:+.3g}%")
    for name in ("analytic", "simulated"):
        entry = data["crossover"][name]
        where = (f"{entry['crossover_v']:.4f} V" if entry["crossover_v"] is not None
                 else f"none ({len(entry['roots_v'])} sign changes)")
        out.append(f"  {name} crossover of the mean: {where}")
    return out
