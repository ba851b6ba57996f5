import argparse
import sys
from pathlib import Path

import matplotlib
from matplotlib.figure import Figure

from . import analytic as analyticmod
from .kit import PROJECT
from .reporting import DPI, default_run, number, numbers, optional, png, publish, read_json, table, write_files

matplotlib.use("Agg")

# REPORT
PAPER = "Performance variations in digital CMOS circuit technologies due to temperature"
EDGES = analyticmod.EDGES
DRIVER_LABEL = {"fall": "NMOS", "rise": "PMOS"}
COLOUR = {"-40": "tab:blue", "25": "tab:green", "125": "tab:red"}
FIGURE_SIZE = (8.0, 3.5)
EXIT_ERROR = 1
ROWS = (
    ("analytic_points", "grid points compared, both edges", "exactly 90"),
    ("analytic_rms_fall, analytic_rms_rise, analytic_rms_mean", "RMS error of equations 7, 8 and 9", "none"),
    ("analytic_worst_fall, analytic_worst_rise, analytic_worst_mean", "worst error of equations 7, 8 and 9", "none"),
    ("analytic_factor_fall, analytic_factor_rise", "fitted C_L/k at 25 C", "none"),
    ("implied_load_fall, implied_load_rise", "C_L implied at the device study's k", "none"),
    ("analytic_crossover, simulated_crossover", "crossover of the mean delay", "none"),
)


# READING THE RESULT
def summary(entry, where):
    return {"rms": number(entry["rms_pct"], f"{where} rms_pct"),
            "worst": number(entry["worst_pct"], f"{where} worst_pct"),
            "worst_vdd": number(entry["worst_at"]["vdd"], where),
            "worst_temp": number(entry["worst_at"]["temp_c"], where)}


def parse(data, process):
    if data["process"] != process:
        raise ValueError(f"process {data['process']!r} in the file of {process}")
    supplies = [number(vdd, "supplies_v") for vdd in data["supplies_v"]]
    temps = [f"{number(temp, 'temperatures_c'):g}" for temp in data["temperatures_c"]]
    if len(supplies) < 2 or sorted(temps) != sorted(COLOUR):
        raise ValueError(f"supplies {supplies} or temperatures {temps} are not those of the comparison")
    study = {"process": process, "cell": str(data["cell"]), "run": str(data["run"]), "supplies": supplies,
             "temps": temps, "transition": number(data["transition_ns"], "transition_ns"),
             "load": number(data["load_pf"], "load_pf"), "t0": number(data["t0_c"], "t0_c"),
             "reference_corner": str(data["reference_corner"]), "transistors": {}, "edges": {},
             "simulated": {}, "analytic": {}, "by_temp": {}}
    for kind in analyticmod.KINDS:
        entry = data["transistors"][kind]
        study["transistors"][kind] = {
            "model": str(entry["model"]),
            **{name: number(entry[name], f"{kind} {name}")
               for name in ("width_um", "length_um", "u0_cm2", "ute", "cox_f_per_m2", "gain_a_per_v2")},
            "threshold": {temp: number(entry["threshold_v"][temp], f"{kind} threshold") for temp in temps}}
    for edge in EDGES:
        entry = data["edges"][edge]
        study["edges"][edge] = {
            "equation": int(number(entry["equation"], f"{edge} equation")),
            **{name: number(entry[name], f"{edge} {name}")
               for name in ("factor_ps_v", "implied_load_ff", "library_load_ff", "self_load_ff")},
            **summary(entry, edge)}
        for name in ("simulated", "analytic"):
            study[name][edge] = {temp: numbers(data[f"{name}_ns"][edge][temp], f"{name} {edge}", len(supplies))
                                 for temp in temps}
    study["mean"] = summary(data["mean"], "mean")
    for temp in temps:
        study["by_temp"][temp] = {name: summary(data["by_temperature"][temp][name], f"{name} at {temp} C")
                                  for name in (*EDGES, "mean")}
    loads = data["self_load"]
    study["self_load"] = {"corner": str(loads["corner"]),
                          "transition": number(loads["transition_ns"], "self_load"),
                          "loads": [number(load, "self_load") for load in loads["loads_pf"]]}
    found = data["crossover"]
    study["crossover"] = {
        "analytic": optional(found["analytic"]["crossover_v"], "analytic crossover"),
        "analytic_roots": [number(root, "analytic roots") for root in found["analytic"]["roots_v"]],
        "search_from": number(found["analytic"]["search_from_v"], "search_from_v"),
        "search_to": number(found["analytic"]["search_to_v"], "search_to_v"),
        "simulated": optional(found["simulated"]["crossover_v"], "simulated crossover"),
        "simulated_roots": [number(root, "simulated roots") for root in found["simulated"]["roots_v"]],
        "sweep": [number(vdd, "sweep_v") for vdd in found["sweep_v"]]}
    if len(study["crossover"]["sweep"]) < 2:
        raise ValueError("the crossover sweep holds fewer than two supplies")
    return study


def read_result(build, process):
    return read_json(Path(build) / "analytic" / f"{process}.json", lambda data: parse(data, process), "comparison",
                     f"python -m iptherm.cli analytic --process {process} --build {build}", "run the comparison again")


# FORMATTING
def signed(value):
    return f"{value:+.3g}"


def at(entry):
    return f"{entry['worst_vdd']:g} V, {entry['worst_temp']:g} C"


def volts(value):
    return "none" if value is None else f"{value:.4f}"


def span(values):
    low, high = min(values), max(values)
    return f"{low:.3g}%" if f"{low:.3g}" == f"{high:.3g}" else f"{low:.3g} to {high:.3g}%"


# PLOT
def plot_delays(study):
    figure = Figure(figsize=FIGURE_SIZE, dpi=DPI)
    for number_of_axes, edge in enumerate(EDGES, start=1):
        axes = figure.add_subplot(1, 2, number_of_axes)
        axes.grid(True, alpha=0.3)
        for temp in study["temps"]:
            simulated = [1e3 * value for value in study["simulated"][edge][temp]]
            analytic = [1e3 * value for value in study["analytic"][edge][temp]]
            axes.plot(study["supplies"], simulated, "o", color=COLOUR[temp], markersize=4,
                      label=f"{temp} C simulated")
            axes.plot(study["supplies"], analytic, "-", color=COLOUR[temp], label=f"{temp} C equation "
                      f"{study['edges'][edge]['equation']}")
        axes.set_xlabel("supply (V)")
        axes.set_ylabel(f"{edge} delay (ps)")
        axes.set_title(f"{study['cell']} {edge}, mos_{study['process']}, {study['transition']:g} ns, "
                       f"{1e3 * study['load']:g} fF", fontsize=9)
        axes.legend(fontsize=7)
    return png(figure)


# SECTIONS
def opening(study, run):
    low, high = study["supplies"][0], study["supplies"][-1]
    step_mv = 1e3 * (study["supplies"][1] - study["supplies"][0])
    nmos, pmos = study["transistors"]["nmos"], study["transistors"]["pmos"]
    points = len(study["supplies"]) * len(study["temps"])
    return "\n\n".join([
        f"We test how much of the temperature behaviour of {study['cell']} the closed-form inverter delay of "
        f"\"{PAPER}\" explains on this kit (equations 7 to 9, section II). Equation 7 gives the falling delay "
        "from kn and Vtn, and equation 8 the rising delay from kp and Vtp, where the paper's text writes kn. "
        "Equation 9 is their mean. Temperature enters only through the threshold and the mobility.",
        f"Every input comes from our own runs. The widths and length are those of the devices of {study['cell']} "
        f"in the kit's netlist ({nmos['model']} {nmos['width_um']:g} um by {nmos['length_um']:g} um, "
        f"{pmos['model']} {pmos['width_um']:g} um by {pmos['length_um']:g} um). k = mu(T) Cox W/L takes the "
        "mobility law U0 (T/T0)^Ute of the device study at that length and the study's Cox, and Vtn(T) and "
        "Vtp(T) are its joint threshold laws at that length. The simulated delays are taken at the crossover "
        f"study's reference point ({study['transition']:g} ns input transition, {1e3 * study['load']:g} fF "
        f"load) with its measurement, from {low:g} to {high:g} V in {step_mv:.3g} mV steps and at "
        f"{', '.join(study['temps'][:-1])} and {study['temps'][-1]} C.",
        "Every term of equations 7 and 8 is proportional to C_L/k, so C_L and a scale on k cannot be fitted "
        f"apart (design review, row 18). We fit one factor C_L/k(T0) per edge, with T0 = {study['t0']:g} C, "
        f"by least squares on the relative error over the {points} points of that edge, and nothing else. "
        "An error is (analytic - simulated) / simulated.",
        f"This note and its plot were generated by iptherm.anreport from the run {run}, on the comparison "
        f"made by {study['run']}.",
    ])


def inputs_section(study):
    nmos, pmos = study["transistors"]["nmos"], study["transistors"]["pmos"]
    rows = [["model", nmos["model"], pmos["model"]],
            ["W (um)", f"{nmos['width_um']:g}", f"{pmos['width_um']:g}"],
            ["L (um)", f"{nmos['length_um']:g}", f"{pmos['length_um']:g}"],
            ["U0 (cm2/Vs)", f"{nmos['u0_cm2']:.4g}", f"{pmos['u0_cm2']:.4g}"],
            ["Ute", f"{nmos['ute']:.4g}", f"{pmos['ute']:.4g}"],
            ["Cox (fF/um2)", f"{1e3 * nmos['cox_f_per_m2']:.4g}", f"{1e3 * pmos['cox_f_per_m2']:.4g}"],
            [f"k at {study['t0']:g} C (mA/V2)", f"{1e3 * nmos['gain_a_per_v2']:.4g}",
             f"{1e3 * pmos['gain_a_per_v2']:.4g}"]]
    rows += [[f"Vt at {temp} C (V)", f"{nmos['threshold'][temp]:.4g}", f"{pmos['threshold'][temp]:.4g}"]
             for temp in study["temps"]]
    return "\n".join(["## Inputs", "", table(["", "NMOS, equation 7", "PMOS, equation 8"], rows)])


def fit_section(study):
    edges, mean = study["edges"], study["mean"]
    rows = [[edge, str(entry["equation"]), f"{entry['factor_ps_v']:.4g}", f"{entry['implied_load_ff']:.4g}",
             f"{entry['library_load_ff']:.4g}", f"{entry['self_load_ff']:.3g}", f"{entry['rms']:.3g}",
             signed(entry["worst"]), at(entry)] for edge, entry in edges.items()]
    rows.append(["mean", "9", "", "", "", "", f"{mean['rms']:.3g}", signed(mean["worst"]), at(mean)])
    loads = study["self_load"]
    ratios = [entry["implied_load_ff"] / (entry["library_load_ff"] + entry["self_load_ff"])
              for entry in edges.values()]

    # sign of the error at either end of the supply range
    ends = []
    for index, word in ((0, "lowest"), (-1, "highest")):
        errors = [100 * (study["analytic"][edge][temp][index] - study["simulated"][edge][temp][index])
                  / study["simulated"][edge][temp][index] for edge in EDGES for temp in study["temps"]]
        if all(error > 0 for error in errors):
            trend = f"slower than the simulation at every temperature and edge, by {span(errors)}"
        elif all(error < 0 for error in errors):
            trend = f"faster than the simulation at every temperature and edge, by {span([-e for e in errors])}"
        else:
            trend = f"off by {span(errors)}, with both signs"
        ends.append(f"At the {word} supply, {study['supplies'][index]:g} V, the fitted equations are {trend}.")

    # the equations' own range
    halves = {edge: [2 * abs(study["transistors"][analyticmod.DRIVER[edge]]["threshold"][temp])
                     for temp in study["temps"]] for edge in EDGES}
    below = [f"{min(values):.3g} to {max(values):.3g} V for the {edge} delay" for edge, values in halves.items()]
    return "\n".join([
        "## Fit",
        "",
        table(["edge", "equation", f"C_L/k at {study['t0']:g} C (ps V)", "implied C_L (fF)", "reference load (fF)",
               "self-load (fF)", "RMS error (%)", "worst error (%)", "worst at"], rows),
        "",
        f"The implied C_L is the fitted factor times k at {study['t0']:g} C from the device study. "
        "The reference load is the load of every simulated point, the third load index of the cell's table "
        "in the kit. Neither the kit's Liberty nor ours gives pin Y a capacitance, so the self-load is taken "
        f"from the kit's {loads['corner']} tables as the zero-load delay over the delay per load, on a line "
        "through the loads "
        f"{', '.join(f'{load:g}' for load in loads['loads'])} pF at {loads['transition']:g} ns. The implied C_L "
        f"is {ratios[0]:.3g} times the reference load and self-load for the fall delay and {ratios[1]:.3g} "
        "times for the rise delay.",
        "",
        " ".join(ends),
        "",
        "Equations 7 and 8 assume that the output passes Vdd/2 after the transistor has left saturation, that "
        f"is above 2|Vt|, which is {' and '.join(below)} over the three temperatures. Below it the logarithm "
        "is negative and the equations are used beyond their derivation.",
        "",
        "![simulated and analytic delay against supply](analytic/delay.png)",
    ])


def temperature_section(study):
    rows = []
    for temp in study["temps"]:
        entry = study["by_temp"][temp]
        rows.append([temp] + [value for name in (*EDGES, "mean")
                              for value in (f"{entry[name]['rms']:.3g}", signed(entry[name]["worst"]))])
    header = ["temperature (C)"] + [f"{name} {word} (%)" for name in (*EDGES, "mean") for word in ("RMS", "worst")]
    return "\n".join(["## Error by temperature", "", table(header, rows)])


def crossover_section(study):
    found = study["crossover"]
    sweep = found["sweep"]
    step_mv = 1e3 * (sweep[1] - sweep[0])
    rows = [["fitted equation 9", volts(found["analytic"]), str(len(found["analytic_roots"]))],
            ["simulated", volts(found["simulated"]), str(len(found["simulated_roots"]))]]
    if found["analytic"] is not None and found["simulated"] is not None:
        difference = (f"The two lie {1e3 * abs(found['analytic'] - found['simulated']):.3g} mV apart.")
    else:
        difference = "A crossover is claimed only where there is exactly one root, so the two are not compared."
    return "\n".join([
        "## Crossover",
        "",
        "The crossover is the supply at which the mean delay is the same at -40 and 125 C. For the fitted "
        "equations it is the root of T(V, 125 C) - T(V, -40 C) by brentq, in brackets of the crossover study's "
        f"sweep from {found['search_from']:.3g} to {found['search_to']:g} V. The search starts at the highest "
        "supply at which an analytic delay peaks, because near 4|Vt|/3 the logarithm drives the delay to minus "
        "infinity, and below its peak a delay falls with the supply. The simulated crossover comes from the "
        f"crossover study's sweep from {sweep[0]:g} to {sweep[-1]:g} V in {step_mv:.3g} mV steps at the same "
        "point, by linear interpolation between neighbouring supplies.",
        "",
        table(["mean delay", "crossover (V)", "roots found"], rows),
        "",
        difference,
    ])


def rows_section():
    return "\n".join([
        "## Signoff rows",
        "",
        "The comparison gates nothing. Its figures reach `signoff run` through the bench analytic as stretch "
        "rows, which are printed and never bound. Only analytic_points is bound, so that a comparison that "
        "cannot run fails.",
        "",
        table(["rows", "figure", "bound"], [list(row) for row in ROWS]),
    ])


def report(study, run):
    sections = [
        "# Analytic inverter delay against simulation",
        opening(study, run),
        inputs_section(study),
        fit_section(study),
        temperature_section(study),
        crossover_section(study),
        rows_section(),
    ]
    return "\n\n".join(sections) + "\n"


# OUTPUT
def write_report(study, out, run):
    plot = plot_delays(study)
    text = report(study, run)
    return write_files(out, "analytic", {"delay.png": plot}, text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m iptherm.anreport",
                                     description="report of the analytic comparison from build/analytic")
    parser.add_argument("--process", default="tt")
    parser.add_argument("--build", default=str(PROJECT / "build"))
    parser.add_argument("--out", default=str(PROJECT / "reports"))
    parser.add_argument("--run", help="command, commit and date of the run, for the first section")
    args = parser.parse_args(argv)

    def write():
        study = read_result(args.build, args.process)
        return write_report(study, Path(args.out), args.run or default_run(parser.prog, argv))

    return EXIT_ERROR if publish(write, args.out) is None else 0


if __name__ == "__main__":
    sys.exit(main())
