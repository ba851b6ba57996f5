import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np
from matplotlib.figure import Figure

from . import device as devicemod
from .kit import MODEL_RANGE_C, PROJECT
from .reporting import DPI, FIGURE_SIZE, default_run, png, publish, read_json, table, write_files

matplotlib.use("Agg")

# REPORT
PROCESSES = ("tt", "ss", "ff")
KINDS = ("nmos", "pmos")
LABEL = {"nmos": "NMOS", "pmos": "PMOS"}
PAPER = "Performance variations in digital CMOS circuit technologies due to temperature"
PLOT_PROCESS = "tt"
PAPER_LENGTH_UM = 0.18
PLOT_LENGTHS_UM = (0.13, 0.18, 1.0, 10.0)
TREND_OFFSET = 0.1           # V either side of the ZTC gate voltage
STYLE = {"tt": ("-", "o"), "ss": ("--", "s"), "ff": (":", "^")}
COLOUR = {"nmos": "tab:blue", "pmos": "tab:red"}
FIGURE_NAMES = ("nmos_vt_check_mv", "pmos_vt_check_mv", "nmos_mobility_check_pct", "pmos_mobility_check_pct",
                "nmos_ztc_current_pct", "pmos_ztc_current_pct", "nmos_mobility_hand_pct",
                "pmos_mobility_hand_pct", "nmos_mobility_op_pct", "pmos_mobility_op_pct", "pmos_kt_hand_pct",
                "pmos_kt_same_sign")
CARD_TERMS = ("overdrive_v", "oxide", "qq", "centroid", "doping", "charge", "depletion", "total")
OP_NUMBERS = ("length_um", "width_um", "gate_v", "vt_v", "vds_v", "current_a", "cox_f_per_m2", "extracted_cm2",
              "hand_cm2", "error_pct")
EXIT_ERROR = 1


# READING THE RESULTS
def number(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TypeError(f"{value!r} is not a number")
    return float(value)


def series(values):
    return {float(temp): number(value) for temp, value in values.items()}


def curve(values, size=None):
    array = np.array([number(value) for value in values])
    if not np.all(np.isfinite(array)):
        raise ValueError("a curve holds a value that is not finite")
    if size is not None and array.size != size:
        raise ValueError(f"a curve of {array.size} points against {size} gate voltages")
    return array


def parse(data, process):
    """The parts of one process's result that the report uses, as floats and arrays."""
    if data["process"] != process:
        raise ValueError(f"process {data['process']!r} in the file of {process}")
    gate = curve(data["gate_v"])
    if gate.size < 5 or np.any(np.diff(gate) <= 0):
        raise ValueError("gate_v is not a rising sweep")
    study = {"process": process, "width": number(data["width_um"]), "gate": gate,
             "lengths": [number(length) for length in data["lengths_um"]],
             "fit_temps": [number(temp) for temp in data["fit_temps_c"]],
             "check_temps": [number(temp) for temp in data["check_temps_c"]],
             "ztc_temps": [number(temp) for temp in data["ztc_temps_c"]],
             "vds_linear": number(data["vds_linear_v"]), "vds_saturation": number(data["vds_saturation_v"]),
             "figures": {name: number(data["figures"][name]) for name in FIGURE_NAMES},
             "devices": {}}
    if not study["lengths"] or len(study["fit_temps"]) < 2 or len(study["ztc_temps"]) != 2:
        raise ValueError("too few lengths or temperatures")
    cool, hot = study["ztc_temps"]

    hand = data["hand"]
    kt = hand["pmos_kt"]
    study["hand"] = {"pmos_kt": {"length": number(kt["length_um"]), "fit": number(kt["fit_v"]),
                                 "hand": number(kt["hand_v"]), "error_pct": number(kt["error_pct"]),
                                 "same_sign": bool(kt["same_sign"])}}
    for kind in KINDS:
        mobility = hand[f"{kind}_mobility"]
        study["hand"][kind] = {"length": number(mobility["length_um"]),
                               "extracted": number(mobility["extracted_cm2"]),
                               "hand": number(mobility["hand_cm2"]), "error_pct": number(mobility["error_pct"]),
                               "toxo": number(mobility["toxo_cm2"]),
                               "toxo_error_pct": number(mobility["toxo_error_pct"])}
        point = hand[f"{kind}_mobility_op"]
        study["hand"][f"{kind}_op"] = {name: number(point[name]) for name in OP_NUMBERS}
    study["misses"] = [{"device": str(miss["device"]), "length": number(miss["length_um"]),
                        "process": str(miss["process"]), "law": str(miss["law"]), "error": str(miss["error"])}
                       for miss in data["misses"]]

    needed = set(study["fit_temps"]) | set(study["check_temps"])
    for kind in KINDS:
        entry = data["devices"][kind]
        device = {"model": str(entry["model"]), "polarity": number(entry["polarity"]),
                  "cox": number(entry["cox_f_per_m2"]), "cox_oxide": number(entry["cox_oxide_f_per_m2"]),
                  "cox_card": number(entry["cox_card_f_per_m2"]),
                  "card": {name: number(entry["cox_card_terms"][name]) for name in CARD_TERMS},
                  "kt1": number(entry["kt1_v"]), "kt1l": number(entry["kt1l_v_um"]),
                  "law_lengths": [number(length) for length in entry["threshold_law_lengths"]],
                  "lengths": {}, "curves": {}}
        for length in study["lengths"]:
            key = f"{length:g}"
            item = entry["lengths"][key]
            ztc = item["ztc"]
            values = {"vt": series(item["vt"]), "vt_cc": series(item["vt_cc"]),
                      "mobility": series(item["mobility_cm2"]), "vt0": number(item["vt0"]),
                      "kt": number(item["kt"]), "u0": number(item["u0_cm2"]), "ute": number(item["ute"]),
                      "vt_check_mv": number(item["vt_check_mv"]),
                      "mobility_check_pct": number(item["mobility_check_pct"]),
                      "in_threshold_law": bool(item["in_threshold_law"]),
                      "in_mobility_law": bool(item["in_mobility_law"]),
                      "joint_vt0": None if item["joint_vt0"] is None else number(item["joint_vt0"]),
                      "ztc_gate": number(ztc["gate_v"]), "ztc_cool": number(ztc[f"current_{cool:g}C_a"]),
                      "ztc_hot": number(ztc[f"current_{hot:g}C_a"]), "ztc_pct": number(ztc["difference_pct"])}
            for name in ("vt", "vt_cc", "mobility"):
                if not needed <= set(values[name]):
                    raise ValueError(f"{kind} L={key} um: {name} lacks a fit or check temperature")
            device["lengths"][length] = values
            curves = entry["saturation_curves_a"][key]
            device["curves"][length] = {temp: curve(curves[f"{temp:g}"], gate.size) for temp in (cool, hot)}
        study["devices"][kind] = device
    return study


def read_result(build, process):
    return read_json(Path(build) / "device" / f"{process}.json", lambda data: parse(data, process), "device",
                     f"python -m iptherm.cli device --process {' '.join(PROCESSES)} --build {build}",
                     "run the device study again")


# FORMATTING
def fmt(value):
    if value is None or not np.isfinite(value):
        return "none"
    return f"{value:.4g}"


def listed(values):
    words = [value if isinstance(value, str) else f"{value:g}" for value in values]
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


# TRENDS
def tally(signs, rise="rises", fall="falls"):
    total = len(signs)
    if total == 0:
        return "no length inside the sweep"
    up = sum(1 for sign in signs if sign > 0)
    down = sum(1 for sign in signs if sign < 0)
    if up == total:
        return f"{rise} at {total} of {total} lengths"
    if down == total:
        return f"{fall} at {total} of {total} lengths"
    parts = [f"{rise} at {up}", f"{fall} at {down}"]
    if total - up - down:
        parts.append(f"neither at {total - up - down}")
    return ", ".join(parts) + f" of {total} lengths"


def steady(values):
    """+1 for a series that rises at every step, -1 for one that falls at every step, else 0."""
    steps = np.diff(np.asarray(values, dtype=float))
    if np.all(steps > 0):
        return 1
    if np.all(steps < 0):
        return -1
    return 0


def current_signs(study, kind, offset):
    """Per length, the sign of |Id(hot)| - |Id(cool)| at the ZTC gate voltage plus offset."""
    cool, hot = study["ztc_temps"]
    gate = study["gate"]
    device = study["devices"][kind]
    signs = []
    for length in study["lengths"]:
        point = device["lengths"][length]["ztc_gate"] + offset
        if not gate[0] <= point <= gate[-1]:
            continue
        curves = device["curves"][length]
        change = np.interp(point, gate, np.abs(curves[hot])) - np.interp(point, gate, np.abs(curves[cool]))
        signs.append(int(np.sign(change)))
    return signs


def temperature_signs(study, kind, name):
    signs = []
    for length in study["lengths"]:
        values = study["devices"][kind]["lengths"][length][name]
        signs.append(steady([abs(values[temp]) for temp in sorted(values)]))
    return signs


def ztc_length_trend(study, kind):
    device = study["devices"][kind]
    lengths = sorted(study["lengths"])
    gates = [device["lengths"][length]["ztc_gate"] for length in lengths]
    if len(gates) < 2:
        return "one length only"
    direction = "falls" if gates[-1] < gates[0] else "rises"
    return f"{direction}, monotonic" if steady(gates) else f"{direction}, not monotonic"


def trends(studies):
    columns = [(process, kind) for kind in KINDS for process in PROCESSES]
    rows = [
        (f"Drain current {TREND_OFFSET:g} V below the ZTC point, as T rises", "rises",
         lambda study, kind: tally(current_signs(study, kind, -TREND_OFFSET))),
        (f"Drain current {TREND_OFFSET:g} V above the ZTC point, as T rises", "falls",
         lambda study, kind: tally(current_signs(study, kind, TREND_OFFSET))),
        ("ZTC gate voltage, as L grows", "falls", ztc_length_trend),
        ("Threshold magnitude, as T rises", "falls",
         lambda study, kind: tally(temperature_signs(study, kind, "vt"))),
        ("Effective mobility, as T rises", "falls",
         lambda study, kind: tally(temperature_signs(study, kind, "mobility"))),
    ]
    header = ["trend", "paper"] + [f"{LABEL[kind]} {process}" for process, kind in columns]
    body = [[name, paper] + [measure(studies[process], kind) for process, kind in columns]
            for name, paper, measure in rows]
    return table(header, body)


# PLOTS
def new_axes():
    figure = Figure(figsize=FIGURE_SIZE, dpi=DPI)
    axes = figure.add_subplot()
    axes.grid(True, alpha=0.3)
    return figure, axes


def nearest(lengths, wanted):
    return min(lengths, key=lambda length: abs(length - wanted))


def plot_idvg(study, kind):
    device = study["devices"][kind]
    length = nearest(study["lengths"], PAPER_LENGTH_UM)
    entry = device["lengths"][length]
    figure, axes = new_axes()
    for temp, curve_a in device["curves"][length].items():
        axes.plot(study["gate"], np.abs(curve_a) * 1e3, label=f"{temp:g} C")
    axes.plot(entry["ztc_gate"], abs(entry["ztc_cool"]) * 1e3, "ko", fillstyle="none",
              label=f"ZTC {entry['ztc_gate']:.3f} V")
    axes.set_xlabel("|Vgs| (V)")
    axes.set_ylabel("|Id| (mA)")
    axes.set_title(f"{device['model']}, L = {length:g} um, |Vds| = {study['vds_saturation']:g} V, "
                   f"mos_{study['process']}", fontsize=9)
    axes.legend(fontsize=8)
    return png(figure)


def plot_threshold(study, kind):
    device = study["devices"][kind]
    sign = devicemod.EQUATION_SIGN[kind]
    low, high = MODEL_RANGE_C
    span = np.linspace(min(low, *study["fit_temps"]), max(high, *study["fit_temps"]), 50)
    figure, axes = new_axes()
    for length in sorted({nearest(study["lengths"], wanted) for wanted in PLOT_LENGTHS_UM}):
        entry = device["lengths"][length]
        if entry["joint_vt0"] is not None:
            kt = device["kt1"] + device["kt1l"] / length
            law = devicemod.threshold_law(entry["joint_vt0"], kt, span, sign)
        else:
            law = devicemod.threshold_law(entry["vt0"], entry["kt"], span, sign)
        line, = axes.plot(span, law, label=f"L = {length:g} um")
        fit = study["fit_temps"]
        check = study["check_temps"]
        axes.plot(fit, [entry["vt"][temp] for temp in fit], "o", color=line.get_color(), markersize=4)
        axes.plot(check, [entry["vt"][temp] for temp in check], "o", color=line.get_color(), markersize=5,
                  fillstyle="none")
    axes.set_xlabel("T (C)")
    axes.set_ylabel("Vt (V)")
    axes.set_title(f"{device['model']}, mos_{study['process']}: fit (filled), check (open)", fontsize=9)
    axes.legend(fontsize=8)
    return png(figure)


def plot_mobility(study, kind):
    device = study["devices"][kind]
    low, high = MODEL_RANGE_C
    span = np.linspace(min(low, *study["fit_temps"]), max(high, *study["fit_temps"]), 50)
    figure, axes = new_axes()
    for length in sorted({nearest(study["lengths"], wanted) for wanted in PLOT_LENGTHS_UM}):
        entry = device["lengths"][length]
        law = devicemod.mobility_law(entry["u0"], entry["ute"], span)
        line, = axes.plot(span, law, label=f"L = {length:g} um")
        fit = study["fit_temps"]
        check = study["check_temps"]
        axes.plot(fit, [entry["mobility"][temp] for temp in fit], "o", color=line.get_color(), markersize=4)
        axes.plot(check, [entry["mobility"][temp] for temp in check], "o", color=line.get_color(),
                  markersize=5, fillstyle="none")
    axes.set_xlabel("T (C)")
    axes.set_ylabel("effective mobility (cm2/Vs)")
    axes.set_title(f"{device['model']}, mos_{study['process']}: fit (filled), check (open)", fontsize=9)
    axes.legend(fontsize=8)
    return png(figure)


def plot_ztc(studies):
    cool, hot = studies[PLOT_PROCESS]["ztc_temps"]
    figure, axes = new_axes()
    for kind in KINDS:
        for process in PROCESSES:
            study = studies[process]
            lengths = sorted(study["lengths"])
            gates = [study["devices"][kind]["lengths"][length]["ztc_gate"] for length in lengths]
            linestyle, marker = STYLE[process]
            axes.plot(lengths, gates, linestyle=linestyle, marker=marker, markersize=4, color=COLOUR[kind],
                      label=f"{LABEL[kind]} {process}")
    axes.set_xscale("log")
    axes.set_xlabel("L (um)")
    axes.set_ylabel("ZTC |Vgs| (V)")
    axes.set_title(f"ZTC gate voltage, crossing of {cool:g} and {hot:g} C", fontsize=9)
    axes.legend(fontsize=7, ncol=2)
    return png(figure)


# SECTIONS
def study_temperatures(studies):
    temps = set()
    for study in studies.values():
        temps.update(study["fit_temps"] + study["check_temps"] + study["ztc_temps"])
        for device in study["devices"].values():
            for entry in device["lengths"].values():
                temps.update(entry["vt"])
    return sorted(temps)


def opening(studies, run):
    study = studies[PLOT_PROCESS]
    gate = study["gate"]
    step_mv = float(np.median(np.diff(gate))) * 1e3
    linear_mv = study["vds_linear"] * 1e3
    models = " and ".join(study["devices"][kind]["model"] for kind in KINDS)
    size = f"{devicemod.CAP_SIZE_UM:g} x {devicemod.CAP_SIZE_UM:g} um"
    low, high = MODEL_RANGE_C
    outside = [temp for temp in study_temperatures(studies) if not low <= temp <= high]
    if outside:
        subject = "Temperature" if len(outside) == 1 else "Temperatures"
        verb = "lies" if len(outside) == 1 else "lie"
        range_note = (f"{subject} {listed(outside)} C {verb} outside the models' {low:g} to {high:g} C, "
                      "so every figure there is model extrapolation.")
    else:
        range_note = (f"Every temperature of the study lies within the models' {low:g} to {high:g} C, "
                      "so none is extrapolated.")
    sentences = [
        f"We study how temperature moves the threshold voltage, the effective mobility and the zero temperature "
        f"coefficient (ZTC) point of {models}, and fit the laws of \"{PAPER}\" to the results.",
        f"Every device is W = {study['width']:g} um wide and is placed at {len(study['lengths'])} lengths "
        f"({listed(study['lengths'])} um).",
        f"It is biased at |Vds| = {linear_mv:g} mV and {study['vds_saturation']:g} V with Vbs = 0, while the gate "
        f"is swept from {gate[0]:g} to {gate[-1]:g} V in {step_mv:.3g} mV steps.",
        f"The laws are fitted at {listed(study['fit_temps'])} C and checked at {listed(study['check_temps'])} C, "
        "which never enter a fit.",
        f"The threshold is the linear extrapolation at the maximum of gm at {linear_mv:g} mV, and the "
        f"constant-current threshold ({devicemod.CONSTANT_CURRENT * 1e9:g} nA times W/L) is extracted beside it.",
        f"The effective mobility is taken at |Vgs| = |Vt| + {devicemod.OVERDRIVE:g} V, with Cox from the AC gate "
        f"capacitance of a {size} device in strong inversion (|Vgs| = {devicemod.CAP_GATE:g} V, "
        f"{devicemod.CAP_FREQUENCY / 1e6:g} MHz), and T0 = {devicemod.T0_K:g} K.",
        range_note,
        f"The models are those of {listed([f'mos_{process}' for process in PROCESSES])}. This note and its plots "
        f"were generated by iptherm.devreport from the run {run}.",
    ]
    return " ".join(sentences)


def laws_section(studies):
    t0 = devicemod.T0_C
    summary = []
    for process in PROCESSES:
        study = studies[process]
        for kind in KINDS:
            device = study["devices"][kind]
            figures = study["figures"]
            in_mobility = sum(1 for entry in device["lengths"].values() if entry["in_mobility_law"])
            summary.append([process, LABEL[kind], fmt(device["kt1"]), fmt(device["kt1l"]),
                            f"{len(device['law_lengths'])} of {len(study['lengths'])}",
                            fmt(figures[f"{kind}_vt_check_mv"]),
                            f"{in_mobility} of {len(study['lengths'])}",
                            fmt(figures[f"{kind}_mobility_check_pct"])])
    parts = [
        "## Threshold and mobility laws",
        "",
        "The NMOS threshold follows equation 2 of the paper, Vt(T) = Vt(T0) + KT (T/T0 - 1), and the PMOS "
        "threshold follows equation 3, which has the opposite sign. We fit KT per length, and we also fit "
        "KT = KT1 + KT1L/L jointly over the lengths in the law with a Vt(T0) of each length. The mobility "
        "follows the power-law term of equation 1, mu(T) = U0 (T/T0)^Ute, fitted per length in log-log.",
        "",
        "The threshold check is the worst difference at the check temperatures between the extraction and the "
        "joint law. The mobility check is the worst difference against the power law of the same length. "
        "The worst of each over the lengths in its law is the figure of nmos_vt_check, pmos_vt_check, "
        "nmos_mobility_check and pmos_mobility_check.",
        "",
        table(["process", "type", "KT1 (V)", "KT1L (V um)", "lengths in threshold law", "worst Vt check (mV)",
               "lengths in mobility law", "worst mobility check (%)"], summary),
    ]
    for process in PROCESSES:
        study = studies[process]
        rows = []
        for kind in KINDS:
            for length in study["lengths"]:
                entry = study["devices"][kind]["lengths"][length]
                rows.append([LABEL[kind], f"{length:g}", fmt(entry["kt"]), fmt(entry["vt0"]),
                             fmt(entry["vt_cc"].get(t0)), fmt(entry["u0"]), fmt(entry["ute"]),
                             fmt(entry["vt_check_mv"]), fmt(entry["mobility_check_pct"])])
        parts += ["", f"### mos_{process}", "",
                  table(["type", "L (um)", "KT (V)", "Vt(T0) (V)", f"Vt cc at {t0:g} C (V)", "U0 (cm2/Vs)", "Ute",
                         "Vt check (mV)", "mobility check (%)"], rows)]
    parts += ["", f"The plots show mos_{PLOT_PROCESS}. Filled points are fit temperatures and open points are "
              "check temperatures, and the threshold lines are the joint law.", ""]
    parts += [f"![Vt(T), {LABEL[kind]}](device/vt_{kind}.png)" for kind in KINDS]
    parts += [""]
    parts += [f"![Mobility(T), {LABEL[kind]}](device/mobility_{kind}.png)" for kind in KINDS]
    return "\n".join(parts)


def ztc_section(studies):
    cool, hot = studies[PLOT_PROCESS]["ztc_temps"]
    lengths = studies[PLOT_PROCESS]["lengths"]
    rows = []
    for length in lengths:
        row = [f"{length:g}"]
        for kind in KINDS:
            for process in PROCESSES:
                entry = studies[process]["devices"][kind]["lengths"].get(length)
                row.append(fmt(entry["ztc_gate"]) if entry else "none")
        rows.append(row)
    header = ["L (um)"] + [f"{LABEL[kind]} {process} (V)" for kind in KINDS for process in PROCESSES]
    differences = [[process] + [fmt(studies[process]["figures"][f"{kind}_ztc_current_pct"]) for kind in KINDS]
                   for process in PROCESSES]
    saturation = studies[PLOT_PROCESS]["vds_saturation"]
    return "\n".join([
        "## ZTC point",
        "",
        f"The ZTC gate voltage is where the {cool:g} C and {hot:g} C drain currents at |Vds| = {saturation:g} V "
        f"cross. It is found on splines of the swept curves and must be their only crossing where both "
        f"currents exceed {devicemod.MIN_ZTC_CURRENT * 1e9:g} nA.",
        "",
        table(header, rows),
        "",
        f"Fresh operating points at {cool:g} C and {hot:g} C are then run at each ZTC gate voltage. The worst "
        "difference between their drain currents over the lengths is the figure of nmos_ztc_current and "
        "pmos_ztc_current.",
        "",
        table(["process", "NMOS worst difference (%)", "PMOS worst difference (%)"], differences),
        "",
        *[f"![Id-Vg at {cool:g} and {hot:g} C, {LABEL[kind]}](device/idvg_{kind}.png)" for kind in KINDS],
        "",
        "![ZTC gate voltage against L](device/ztc_length.png)",
    ])


def hand_section(studies):
    study = studies[PLOT_PROCESS]
    cold, hot = study["fit_temps"][0], study["fit_temps"][-1]
    kt_length = study["hand"]["pmos_kt"]["length"]
    mobility_length = study["hand"]["nmos"]["length"]
    point = study["hand"]["nmos_op"]
    kt_rows, point_rows, term_rows, mobility_rows = [], [], [], []
    for process in PROCESSES:
        hand = studies[process]["hand"]
        kt = hand["pmos_kt"]
        kt_rows.append([process, fmt(kt["fit"]), fmt(kt["hand"]), fmt(kt["error_pct"]),
                        "yes" if kt["same_sign"] else "no"])
        for kind in KINDS:
            device = studies[process]["devices"][kind]
            op = hand[f"{kind}_op"]
            point_rows.append([process, LABEL[kind], fmt(op["gate_v"]), fmt(abs(op["vt_v"])), fmt(op["vds_v"]),
                               fmt(abs(op["current_a"])), fmt(op["cox_f_per_m2"] * 1e3), fmt(op["hand_cm2"]),
                               fmt(op["extracted_cm2"]), fmt(op["error_pct"])])
            card = device["card"]
            term_rows.append([process, LABEL[kind], fmt(card["overdrive_v"]), fmt(card["oxide"] * 1e3),
                              fmt(card["qq"]), fmt(card["centroid"] * 1e3), fmt(card["doping"]),
                              fmt(card["charge"] * 1e3), fmt(card["depletion"] * 1e3), fmt(card["total"] * 1e3),
                              fmt(device["cox"] * 1e3)])
            mobility_rows.append([process, LABEL[kind], fmt(device["cox"] * 1e3), fmt(device["cox_oxide"] * 1e3),
                                  fmt(device["cox_card"] * 1e3), fmt(hand[kind]["extracted"]),
                                  fmt(hand[kind]["toxo"]), fmt(hand[kind]["hand"]),
                                  fmt(hand[kind]["toxo_error_pct"]), fmt(hand[kind]["error_pct"])])
    size = f"{devicemod.CAP_SIZE_UM:g} x {devicemod.CAP_SIZE_UM:g} um"
    return "\n".join([
        "## Hand checks",
        "",
        f"The fitted PMOS KT at L = {kt_length:g} um (KT1 + KT1L/L) is set against the two-point value from the "
        f"thresholds at {cold:g} and {hot:g} C alone. The difference is the figure of pmos_kt_hand, and the "
        "sign comparison is the figure of pmos_kt_hand_sign.",
        "",
        table(["process", "fitted KT (V)", "two-point KT (V)", "difference (%)", "same sign"], kt_rows),
        "",
        "### Mobility from one operating point",
        "",
        f"A fresh operating point of each type (W = {point['width_um']:g} um, L = {point['length_um']:g} um, "
        f"{devicemod.T0_C:g} C) is run in a deck of its own at |Vgs| = |Vt| + {devicemod.OVERDRIVE:g} V and "
        f"|Vds| = {point['vds_v'] * 1e3:g} mV, with |Vt| the extracted threshold of that device. Its drain current "
        "gives the mobility as |Id| L / (|Vds| Cox W (|Vgs| - |Vt| - |Vds|/2)) with the AC Cox, and this is set "
        "against the study's value from the swept curve. The difference is the figure of nmos_mobility_op and "
        "pmos_mobility_op.",
        "",
        table(["process", "type", "abs Vgs (V)", "abs Vt (V)", "abs Vds (V)", "abs Id (A)", "Cox AC (fF/um2)",
               "mobility from the operating point (cm2/Vs)", "mobility of the study (cm2/Vs)", "difference (%)"], point_rows),
        "",
        "### Gate capacitance from the model card",
        "",
        f"The AC gate capacitance of the {size} device at |Vgs| = {devicemod.CAP_GATE:g} V holds more than the "
        "oxide. The hand value puts the oxide (toxo and epsroxo, at the corner's toxo factor) in series with the "
        "inversion-layer centroid and the gate depletion, as PSP 103.6 defines them from qmc, npo and npl. "
        "The overdrive is the AC bias less the threshold of the L = "
        f"{devicemod.CAP_SIZE_UM:g} um device, and the inversion charge is the centroid-corrected Cox times "
        "that overdrive. The method notes give each term.",
        "",
        table(["process", "type", "overdrive (V)", "Cox toxo (fF/um2)", "qq (V^1/3)", "centroid (fF/um2)",
               "gate doping (m^-3)", "inversion charge (mC/m2)", "gate depletion (fF/um2)", "Cox card (fF/um2)",
               "Cox AC (fF/um2)"], term_rows),
        "",
        f"The mobility at L = {mobility_length:g} um and {devicemod.T0_C:g} C is extracted again with each hand "
        "Cox. All use the same current and threshold, so each difference is exactly the hand Cox over the AC "
        "Cox, less one. The difference with the card's Cox is the figure of nmos_mobility_hand and "
        "pmos_mobility_hand. The difference with toxo alone is kept for comparison and gates nothing.",
        "",
        table(["process", "type", "Cox AC (fF/um2)", "Cox toxo (fF/um2)", "Cox card (fF/um2)",
               "mobility, Cox AC (cm2/Vs)", "mobility, Cox toxo (cm2/Vs)", "mobility, Cox card (cm2/Vs)",
               "difference, toxo (%)", "difference, card (%)"], mobility_rows),
    ])


def rows_section():
    rows = [
        ("nmos_vt_check, pmos_vt_check", "worst threshold check", f"{devicemod.VT_CHECK_MV:g} mV"),
        ("nmos_mobility_check, pmos_mobility_check", "worst mobility check",
         f"{devicemod.MOBILITY_CHECK_PCT:g}%"),
        ("nmos_ztc_current, pmos_ztc_current", "worst ZTC current difference", f"{devicemod.ZTC_CURRENT_PCT:g}%"),
        ("pmos_kt_hand", "PMOS KT against the two-point value", f"{devicemod.KT_HAND_PCT:g}%"),
        ("pmos_kt_hand_sign", "PMOS KT and the two-point value", "same sign"),
        ("nmos_mobility_hand, pmos_mobility_hand", "mobility with Cox AC against Cox from the card",
         f"{devicemod.MOBILITY_HAND_PCT:g}%"),
        ("nmos_mobility_op, pmos_mobility_op", "mobility of the study against one operating point",
         f"{devicemod.MOBILITY_OP_PCT:g}%"),
    ]
    return "\n".join([
        "## Signoff rows",
        "",
        "The signoff bench runs mos_tt only, so the rows judge the tt values above. The ss and ff values "
        "are given for comparison.",
        "",
        table(["rows", "figure", "bound"], rows),
    ])


def trends_section(studies):
    return "\n".join([
        "## Trends of the paper",
        "",
        "Each direction below is computed from the extracted data. The drain-current rows compare the "
        f"saturation curves {TREND_OFFSET:g} V below and above the ZTC gate voltage of each length. The "
        "threshold and mobility rows require a change in the same direction at every step of temperature.",
        "",
        trends(studies),
    ])


def misses_section(studies):
    misses = [miss for process in PROCESSES for miss in studies[process]["misses"]]
    if not misses:
        return "## Lengths left out\n\nNo length was left out of the threshold or mobility law at any process."
    rows = [[miss["device"], f"{miss['length']:g}", miss["process"], miss["law"], miss["error"]] for miss in misses]
    return "\n".join([
        "## Lengths left out",
        "",
        "These lengths miss their law at a check temperature and are left out of it. Each must stand in "
        "signoff/pending.",
        "",
        table(["device", "L (um)", "process", "law", "error at the check temperatures"], rows),
    ])


def report(studies, run):
    sections = [
        "# Temperature study of the SG13G2 LV MOSFETs",
        opening(studies, run),
        laws_section(studies),
        ztc_section(studies),
        hand_section(studies),
        trends_section(studies),
        misses_section(studies),
        rows_section(),
    ]
    return "\n\n".join(sections) + "\n"


# OUTPUT
def write_report(studies, out, run):
    # every plot and the text are made before anything is written
    plots = {f"idvg_{kind}.png": plot_idvg(studies[PLOT_PROCESS], kind) for kind in KINDS}
    plots.update({f"vt_{kind}.png": plot_threshold(studies[PLOT_PROCESS], kind) for kind in KINDS})
    plots.update({f"mobility_{kind}.png": plot_mobility(studies[PLOT_PROCESS], kind) for kind in KINDS})
    plots["ztc_length.png"] = plot_ztc(studies)
    text = report(studies, run)
    return write_files(out, "device", plots, text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m iptherm.devreport",
                                     description="report of the device study from build/device")
    parser.add_argument("--build", default=str(PROJECT / "build"))
    parser.add_argument("--out", default=str(PROJECT / "reports"))
    parser.add_argument("--run", help="command, commit and date of the run, for the first paragraph")
    args = parser.parse_args(argv)

    def write():
        studies = {process: read_result(args.build, process) for process in PROCESSES}
        return write_report(studies, Path(args.out), args.run or default_run(parser.prog, argv))

    return EXIT_ERROR if publish(write, args.out) is None else 0


if __name__ == "__main__":
    sys.exit(main())
