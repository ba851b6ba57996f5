import re
from dataclasses import dataclass, field

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

from .engine import EngineError, Job, render

# DEVICES AND SWEEPS
DEVICES = {"nmos": ("sg13_lv_nmos", 1), "pmos": ("sg13_lv_pmos", -1)}    # model, polarity
EQUATION_SIGN = {"nmos": 1, "pmos": -1}    # equation 2, equation 3
WIDTH_UM = 5.0
LENGTHS_UM = (0.13, 0.18, 0.25, 0.35, 0.5, 1.0, 2.0, 5.0, 10.0)
FIT_TEMPS_C = (-40, 0, 25, 50, 75, 100, 125)
CHECK_TEMPS_C = (-20, 60, 110)
ZTC_TEMPS_C = (25, 125)
VDS_LINEAR = 0.05
VDS_SATURATION = 1.2
GATE_STOP = 1.5
GATE_STEP = 0.005
KELVIN = 273.15
T0_K = 298.15
T0_C = T0_K - KELVIN
OVERDRIVE = 0.3              # V above threshold for the mobility
CONSTANT_CURRENT = 100e-9    # A per square (times W/L)
CAP_SIZE_UM = 10.0
CAP_GATE = 1.2               # |Vgs| of the gate capacitance, strong inversion
CAP_FREQUENCY = 1e6
EPS0 = 8.8541878128e-12
MIN_ZTC_CURRENT = 1e-9       # A; below this the difference is leakage, not ZTC
HAND_MOBILITY_LENGTH_UM = 10.0
HAND_KT_LENGTH_UM = 0.13

# PSP 103.6 CONSTANTS
PSP_CHARGE = 1.6021918e-19
PSP_BOLTZMANN = 1.3806505e-23
PSP_EPSR_SILICON = 11.8
PSP_QM_ELECTRONS = 5.951993    # QMN
PSP_QM_HOLES = 7.448711        # QMP
PSP_LENGTH_UNIT_M = 1e-6       # LEN

# BOUNDS
VT_CHECK_MV = 5.0
MOBILITY_CHECK_PCT = 5.0
ZTC_CURRENT_PCT = 1.0
KT_HAND_PCT = 10.0
MOBILITY_HAND_PCT = 30.0
MOBILITY_OP_PCT = 1.0


class ExtractionError(RuntimeError):
    pass


def x_of(temp_c):
    """The paper's temperature variable T/T0 - 1."""
    return (np.asarray(temp_c, dtype=float) + KELVIN) / T0_K - 1


# THRESHOLD
def max_gm_threshold(gate, current, vds, sign):
    """Threshold by linear extrapolation at the maximum of gm, Vgs_m - Id_m/gm_m - Vds/2.

    gate, current and vds are taken as magnitudes, so the PMOS gives its negative threshold.
    """
    vg = np.abs(np.asarray(gate, dtype=float))
    magnitude = np.abs(np.asarray(current, dtype=float))
    if vg.size < 5 or vg.size != magnitude.size:
        raise ExtractionError(f"sweep of {vg.size} gate and {magnitude.size} current points")
    if np.any(np.diff(vg) <= 0):
        raise ExtractionError("gate sweep is not rising in magnitude")
    gm = np.gradient(magnitude, vg)
    peak = int(np.argmax(gm))
    if peak < 2 or peak > vg.size - 3:
        raise ExtractionError(f"gm has no maximum inside the sweep (largest at {vg[peak]:.3g} V, an end)")
    if gm[peak] <= 0:
        raise ExtractionError("gm is nowhere positive")
    vt = vg[peak] - magnitude[peak] / gm[peak] - abs(vds) / 2
    return sign * float(vt), float(vg[peak])


def constant_current_threshold(gate, current, width_um, length_um, sign):
    """Gate voltage where |Id| reaches 100 nA times W/L, interpolated in log current."""
    vg = np.abs(np.asarray(gate, dtype=float))
    magnitude = np.abs(np.asarray(current, dtype=float))
    level = CONSTANT_CURRENT * width_um / length_um
    above = np.nonzero(magnitude >= level)[0]
    if above.size == 0 or above[0] == 0:
        raise ExtractionError(f"|Id| does not cross {level:.3g} A inside the sweep")
    k = above[0]
    if magnitude[k - 1] <= 0:
        raise ExtractionError(f"|Id| is zero at {vg[k - 1]:.3g} V, next to the crossing, so log interpolation cannot run")
    low, high = np.log(magnitude[k - 1]), np.log(magnitude[k])
    vt = vg[k - 1] + (np.log(level) - low) * (vg[k] - vg[k - 1]) / (high - low)
    return sign * float(vt)


# MOBILITY
def effective_mobility(gate, current, vds, vt, cox, width_um, length_um):
    """Id / (Vds Cox W/L (Vgs - Vt - Vds/2)) at |Vgs| = |Vt| + 0.3 V, all in magnitudes; m^2/Vs."""
    vg = np.abs(np.asarray(gate, dtype=float))
    magnitude = np.abs(np.asarray(current, dtype=float))
    point = abs(vt) + OVERDRIVE
    if not vg[0] <= point <= vg[-1]:
        raise ExtractionError(f"|Vgs| = {point:.3g} V lies outside the sweep")
    if cox <= 0:
        raise ExtractionError(f"Cox {cox:.3g} F/m^2 is not positive")
    drain = float(CubicSpline(vg, magnitude)(point))
    return drain / (abs(vds) * cox * (width_um / length_um) * (OVERDRIVE - abs(vds) / 2))


def point_mobility(current, gate, vt, vds, cox, width_um, length_um):
    """Mobility from one operating point, |Id| L / (|Vds| Cox W (|Vgs| - |Vt| - |Vds|/2)); m^2/Vs."""
    overdrive = abs(gate) - abs(vt) - abs(vds) / 2
    if vds == 0:
        raise ExtractionError("no drain voltage at the operating point")
    if overdrive <= 0:
        raise ExtractionError(f"|Vgs| = {abs(gate):.4g} V and |Vds| = {abs(vds):.4g} V leave no overdrive "
                              f"above |Vt| = {abs(vt):.4g} V")
    if cox <= 0:
        raise ExtractionError(f"Cox {cox:.3g} F/m^2 is not positive")
    width, length = width_um * 1e-6, length_um * 1e-6
    return abs(current) * length / (abs(vds) * cox * width * overdrive)


# FITS
def fit_threshold(temps_c, vts, sign):
    """Equation 2 (NMOS, sign +1) or 3 (PMOS, sign -1): Vt(T) = Vt(T0) + sign KT (T/T0 - 1)."""
    x = x_of(temps_c)
    slope, vt0 = np.polyfit(x, np.asarray(vts, dtype=float), 1)
    return float(vt0), float(sign * slope)


def threshold_law(vt0, kt, temp_c, sign):
    return vt0 + sign * kt * x_of(temp_c)


def fit_threshold_joint(lengths_um, temps_c, vts, sign):
    """Vt0 per length with KT = KT1 + KT1L/L shared, by least squares over every length and temperature.

    vts[i][j] is the threshold at lengths_um[i] and temps_c[j]. Returns (vt0 list, KT1, KT1L in V um).
    """
    lengths = list(lengths_um)
    x = x_of(temps_c)
    rows, values = [], []
    for i, length in enumerate(lengths):
        for j, xj in enumerate(x):
            row = np.zeros(len(lengths) + 2)
            row[i] = 1.0
            row[-2] = sign * xj
            row[-1] = sign * xj / length
            rows.append(row)
            values.append(vts[i][j])
    solution, *_ = np.linalg.lstsq(np.array(rows), np.array(values), rcond=None)
    return [float(v) for v in solution[:-2]], float(solution[-2]), float(solution[-1])


def fit_mobility(temps_c, mobilities):
    """Power-law term of equation 1, mu(T) = U0 (T/T0)^Ute, by least squares in log-log."""
    values = np.asarray(mobilities, dtype=float)
    if np.any(values <= 0):
        raise ExtractionError("a mobility is not positive, so the log-log fit cannot run")
    ratio = (np.asarray(temps_c, dtype=float) + KELVIN) / T0_K
    exponent, log_u0 = np.polyfit(np.log(ratio), np.log(values), 1)
    return float(np.exp(log_u0)), float(exponent)


def mobility_law(u0, exponent, temp_c):
    return u0 * ((np.asarray(temp_c, dtype=float) + KELVIN) / T0_K) ** exponent


def two_point_kt(kind, vt_cold, vt_hot, cold_c, hot_c):
    """Hand value of KT from two thresholds: (Vt(hot) - Vt(cold)) over the change in T/T0, negated for PMOS."""
    change = (vt_hot - vt_cold) / ((hot_c - cold_c) / T0_K)
    return -change if kind == "pmos" else change


# ZTC
def ztc_gate(gate, current_cool, current_hot):
    """Gate voltage where the drain currents at two temperatures are equal (brentq on splines)."""
    vg = np.abs(np.asarray(gate, dtype=float))
    cool = np.abs(np.asarray(current_cool, dtype=float))
    hot = np.abs(np.asarray(current_hot, dtype=float))
    difference = CubicSpline(vg, hot - cool)
    signs = np.sign(hot - cool)
    live = np.minimum(cool, hot) >= MIN_ZTC_CURRENT

    # a sample exactly on the crossing is skipped, so it is counted once and a touch not at all
    changes = []
    previous = None
    for k in range(vg.size):
        if not live[k]:
            previous = None
            continue
        if signs[k] == 0:
            continue
        if previous is not None and signs[previous] != signs[k]:
            changes.append((previous, k))
        previous = k
    if not changes:
        raise ExtractionError("the drain currents at the two temperatures do not cross in the sweep")
    if len(changes) > 1:
        where = ", ".join(f"{vg[low]:.3f}" for low, _ in changes)
        raise ExtractionError(f"the drain currents cross {len(changes)} times (near {where} V)")
    low, high = changes[0]
    return float(brentq(difference, vg[low], vg[high], xtol=1e-9))


def percent(value, reference):
    return float(100.0 * abs(value - reference) / abs(reference))


# MODEL CARD
def model_card(model_files, device, process):
    """Gate parameters of a device's PSP card: toxo (m, with the corner's factor), epsroxo, qmc,
    npo (m^-3), npl and type."""
    card = f"sg13g2_lv_{device}_psp"
    factor_name = f"sg13g2_lv_{device}_toxo"
    names = ("toxo", "epsroxo", "qmc", "npo", "npl", "type")
    values, factor = dict.fromkeys(names), None
    for path in model_files:
        text = path.read_text(errors="replace")
        if path.name == "cornerMOSlv.lib":
            section = re.search(rf"^\.LIB\s+mos_{process}\s*$(.*?)^\.ENDL", text, re.M | re.S | re.I)
            if section:
                match = re.search(rf"\.param\s+{factor_name}\s*=\s*([-+0-9.eE]+)", section.group(1))
                factor = float(match.group(1)) if match else None
        model = re.search(rf"^\.model\s+{card}\s+\S+(.*?)(?=^\.model|\Z)", text, re.M | re.S | re.I)
        if model:
            for name in names:
                match = re.search(rf"\b{name}\s*=\s*'?([-+0-9.eE]+)", model.group(1))
                values[name] = float(match.group(1)) if match else None
    missing = [name for name, value in values.items() if value is None]
    if factor is None:
        missing.append(f"{factor_name} at mos_{process}")
    if missing:
        raise ExtractionError(f"{card}: no {', '.join(missing)} in the model files")
    values["toxo"] *= factor
    return values


def card_capacitance(card, overdrive, temp_c, length_um):
    """Gate capacitance per area in strong inversion, from the PSP card alone (F/m^2).

    The oxide is in series with the inversion-layer centroid and the gate depletion, both taken as
    PSP 103.6 defines them, at an inversion charge of the centroid-corrected Cox times the overdrive.
    """
    if overdrive <= 0:
        raise ExtractionError(f"no inversion at an overdrive of {overdrive:.3g} V")
    thermal = PSP_BOLTZMANN * (temp_c + KELVIN) / PSP_CHARGE
    oxide_cap = EPS0 * card["epsroxo"] / card["toxo"]

    # inversion-layer centroid
    carriers = PSP_QM_HOLES if card["type"] < 0 else PSP_QM_ELECTRONS
    qq = 0.4 * carriers * card["qmc"] * oxide_cap ** (2 / 3)
    share = qq * (overdrive ** 2 + 100 * thermal ** 2) ** (-1 / 6)
    centroid = oxide_cap / share if share > 0 else float("inf")

    # gate depletion, with PSP's own floor on the doping; npo = 0 turns it off
    charge = overdrive / (1 / oxide_cap + 1 / centroid)
    doping = card["npo"] * max(1e-6, 1 + card["npl"] * PSP_LENGTH_UNIT_M / (length_um * 1e-6))
    if card["npo"] > 0:
        doping = max(doping, 8e7 / card["toxo"] ** 2, 5e24)
        depletion = PSP_CHARGE * EPS0 * PSP_EPSR_SILICON * doping / charge
    else:
        depletion = float("inf")

    total = 1 / (1 / oxide_cap + 1 / centroid + 1 / depletion)
    return {"oxide": oxide_cap, "qq": qq, "centroid": centroid, "doping": doping, "charge": charge,
            "depletion": depletion, "total": total}


# DECKS
def device_name(kind, length_index, bias):
    return f"x{kind[0]}{length_index}{bias}"


def sweep_job(process, temp_c):
    lines, drains = [], {}
    for kind, (model, sign) in DEVICES.items():
        gate = "gn" if sign > 0 else "gp"
        for index, length in enumerate(LENGTHS_UM):
            for bias, vds in (("l", VDS_LINEAR), ("s", VDS_SATURATION)):
                name = device_name(kind, index, bias)
                drain = f"d{name[1:]}"
                lines.append(f"{name} {drain} {gate} 0 0 {model} w={WIDTH_UM:g}u l={length:g}u")
                lines.append(f"v{drain} {drain} 0 {sign * vds:g}")
                drains[name] = f"v{drain}"
    saved = " ".join(f"i({source})" for source in drains.values())
    deck = render("device_sweep", process=process, temp=f"{temp_c:g}", devices="\n".join(lines),
                  gate_stop=f"{GATE_STOP:g}", gate_step=f"{GATE_STEP:g}", saved=saved)
    spec = {"drains": drains, "sweep": "v(gn)"}
    return Job("currents", f"device/mos_{process}/{temp_c:g}C/sweep", deck, [spec])


def cap_job(process, temp_c):
    lines, gates = [], {}
    for kind, (model, sign) in DEVICES.items():
        source = f"vc{kind[0]}"
        lines.append(f"x{source} 0 g{kind[0]} 0 0 {model} w={CAP_SIZE_UM:g}u l={CAP_SIZE_UM:g}u")
        lines.append(f"{source} g{kind[0]} 0 dc {sign * CAP_GATE:g} ac 1")
        gates[kind] = source
    saved = " ".join(f"i({source})" for source in gates.values())
    deck = render("device_cap", process=process, temp=f"{temp_c:g}", devices="\n".join(lines),
                  frequency=f"{CAP_FREQUENCY:g}", saved=saved)
    return Job("capacitance", f"device/mos_{process}/{temp_c:g}C/cap", deck, [{"gates": gates}])


def op_job(process, temp_c, gates, vds=VDS_SATURATION, bias="z", purpose="ztc_op"):
    """One operating point per device at its own gate voltage and |Vds| (1.2 V unless given).

    gates maps (kind, length index) to |Vgs|.
    """
    lines, drains = [], {}
    for (kind, index), vgs in sorted(gates.items()):
        model, sign = DEVICES[kind]
        name = device_name(kind, index, bias)
        lines.append(f"{name} d{name[1:]} g{name[1:]} 0 0 {model} w={WIDTH_UM:g}u l={LENGTHS_UM[index]:g}u")
        lines.append(f"vg{name[1:]} g{name[1:]} 0 {sign * vgs:.9f}")
        lines.append(f"vd{name[1:]} d{name[1:]} 0 {sign * vds:g}")
        drains[name] = f"vd{name[1:]}"
    saved = " ".join(f"i({source})" for source in drains.values())
    deck = render("device_op", process=process, temp=f"{temp_c:g}", devices="\n".join(lines), saved=saved)
    return Job("currents", f"device/mos_{process}/{temp_c:g}C/{purpose}", deck, [{"drains": drains}])


# STUDY
@dataclass
class Study:
    process: str
    cox: dict = field(default_factory=dict)            # kind -> F/m^2
    cox_oxide: dict = field(default_factory=dict)      # kind -> F/m^2 from toxo
    cox_card: dict = field(default_factory=dict)       # kind -> F/m^2 from the card, with its terms
    card_terms: dict = field(default_factory=dict)
    vt: dict = field(default_factory=dict)             # (kind, L, T) -> V, max gm
    vt_cc: dict = field(default_factory=dict)          # (kind, L, T) -> V, constant current
    mobility: dict = field(default_factory=dict)       # (kind, L, T) -> m^2/Vs
    curves: dict = field(default_factory=dict)         # (kind, L, T, bias) -> (gate, current)
    fits: dict = field(default_factory=dict)
    ztc: dict = field(default_factory=dict)            # (kind, L) -> dict
    mobility_op: dict = field(default_factory=dict)    # kind -> the operating point of the mobility check
    misses: list = field(default_factory=list)


def run_study(engine, process, model_files):
    study = Study(process)
    temps = sorted(set(FIT_TEMPS_C) | set(CHECK_TEMPS_C))
    jobs = [sweep_job(process, t) for t in temps] + [cap_job(process, T0_C)]
    results = engine.run(jobs)

    # GATE CAPACITANCE
    area = (CAP_SIZE_UM * 1e-6) ** 2
    cards = {kind: model_card(model_files, kind, process) for kind in DEVICES}
    for kind in DEVICES:
        study.cox[kind] = results[-1][0]["capacitance"][kind] / area
        study.cox_oxide[kind] = cards[kind]["epsroxo"] * EPS0 / cards[kind]["toxo"]

    # EXTRACTION
    for temp, result in zip(temps, results[:-1]):
        point = result[0]
        gate = np.asarray(point["gate"])
        for kind, (_, sign) in DEVICES.items():
            for index, length in enumerate(LENGTHS_UM):
                linear = np.asarray(point["currents"][device_name(kind, index, "l")])
                saturated = np.asarray(point["currents"][device_name(kind, index, "s")])
                study.curves[(kind, length, temp, "l")] = (gate, linear)
                study.curves[(kind, length, temp, "s")] = (gate, saturated)
                where = f"{kind} L={length:g} um at {temp:g} C, mos_{process}"
                try:
                    vt, _ = max_gm_threshold(gate, linear, VDS_LINEAR, sign)
                    study.vt[(kind, length, temp)] = vt
                    study.vt_cc[(kind, length, temp)] = constant_current_threshold(
                        gate, linear, WIDTH_UM, length, sign)
                    study.mobility[(kind, length, temp)] = effective_mobility(
                        gate, linear, VDS_LINEAR, vt, study.cox[kind], WIDTH_UM, length)
                except ExtractionError as error:
                    raise ExtractionError(f"{where}: {error}") from None

    # GATE CAPACITANCE FROM THE CARD
    for kind in DEVICES:
        overdrive = CAP_GATE - abs(study.vt[(kind, CAP_SIZE_UM, T0_C)])
        terms = card_capacitance(cards[kind], overdrive, T0_C, CAP_SIZE_UM)
        study.card_terms[kind] = {"overdrive_v": overdrive, **terms}
        study.cox_card[kind] = terms["total"]

    fit_laws(study)
    find_ztc(engine, study)
    mobility_point(engine, study)
    return study


def fit_laws(study):
    for kind in DEVICES:
        sign = EQUATION_SIGN[kind]
        per_length = {}
        for length in LENGTHS_UM:
            vts = [study.vt[(kind, length, t)] for t in FIT_TEMPS_C]
            mus = [study.mobility[(kind, length, t)] for t in FIT_TEMPS_C]
            vt0, kt = fit_threshold(FIT_TEMPS_C, vts, sign)
            u0, exponent = fit_mobility(FIT_TEMPS_C, mus)
            per_length[length] = {"vt0": vt0, "kt": kt, "u0": u0, "ute": exponent}

        # joint law; the worst length that misses the check temperatures leaves it, one at a time
        kept, errors = list(LENGTHS_UM), {}
        while True:
            table = [[study.vt[(kind, length, t)] for t in FIT_TEMPS_C] for length in kept]
            vt0s, kt1, kt1l = fit_threshold_joint(kept, FIT_TEMPS_C, table, sign)
            for length, vt0 in zip(kept, vt0s):
                law = threshold_law(vt0, kt1 + kt1l / length, np.array(CHECK_TEMPS_C), sign)
                measured = np.array([study.vt[(kind, length, t)] for t in CHECK_TEMPS_C])
                errors[length] = float(np.max(np.abs(law - measured)) * 1e3)
            worst = max(kept, key=errors.get)
            if errors[worst] <= VT_CHECK_MV or len(kept) <= 2:
                break
            kept.remove(worst)
        vt0_of = dict(zip(kept, vt0s))
        kept = [length for length in kept if errors[length] <= VT_CHECK_MV]

        # a length outside the law is judged against the final KT1 and KT1L, with its own Vt(T0)
        for length in LENGTHS_UM:
            if length in kept:
                continue
            kt = kt1 + kt1l / length
            fitted = [study.vt[(kind, length, t)] - sign * kt * x_of(t) for t in FIT_TEMPS_C]
            law = threshold_law(float(np.mean(fitted)), kt, np.array(CHECK_TEMPS_C), sign)
            measured = np.array([study.vt[(kind, length, t)] for t in CHECK_TEMPS_C])
            errors[length] = float(np.max(np.abs(law - measured)) * 1e3)
        for length in LENGTHS_UM:
            law = per_length[length]
            law["mobility_check_pct"] = max(
                percent(mobility_law(law["u0"], law["ute"], t), study.mobility[(kind, length, t)])
                for t in CHECK_TEMPS_C)
        study.fits[kind] = {"per_length": per_length, "kt1": kt1, "kt1l": kt1l,
                            "vt0": {length: vt0_of[length] for length in kept},
                            "lengths": kept, "vt_check_mv": errors}


def find_ztc(engine, study):
    cool, hot = ZTC_TEMPS_C
    gates = {}
    for kind in DEVICES:
        for index, length in enumerate(LENGTHS_UM):
            gate, current_cool = study.curves[(kind, length, cool, "s")]
            _, current_hot = study.curves[(kind, length, hot, "s")]
            try:
                gates[(kind, index)] = ztc_gate(gate, current_cool, current_hot)
            except ExtractionError as error:
                raise ExtractionError(f"ZTC of {kind} L={length:g} um, mos_{study.process}: {error}") from None
    points = engine.run([op_job(study.process, cool, gates), op_job(study.process, hot, gates)])
    for (kind, index), vgs in gates.items():
        name = device_name(kind, index, "z")
        at_cool = points[0][0]["currents"][name][0]
        at_hot = points[1][0]["currents"][name][0]
        study.ztc[(kind, LENGTHS_UM[index])] = {"gate": vgs, "current_cool": at_cool, "current_hot": at_hot,
                                                 "difference_pct": percent(at_hot, at_cool)}


def mobility_point(engine, study):
    """A fresh operating point of each type at L = 10 um and 25 C, at the bias of the mobility."""
    length = HAND_MOBILITY_LENGTH_UM
    index = LENGTHS_UM.index(length)
    gates = {(kind, index): abs(study.vt[(kind, length, T0_C)]) + OVERDRIVE for kind in DEVICES}
    job = op_job(study.process, T0_C, gates, vds=VDS_LINEAR, bias="m", purpose="mobility_op")
    point = engine.run([job])[0][0]
    for kind in DEVICES:
        study.mobility_op[kind] = {"length_um": length, "gate_v": gates[(kind, index)],
                                   "vt_v": study.vt[(kind, length, T0_C)], "vds_v": VDS_LINEAR,
                                   "current_a": point["currents"][device_name(kind, index, "m")][0]}


# HAND VALUES
def hand_checks(study):
    """KT of the PMOS at 0.13 um against its two-point value; long-channel mobility against the model
    card's gate capacitance and against a fresh operating point."""
    checks = {}
    kind, length = "pmos", HAND_KT_LENGTH_UM
    cold, hot = FIT_TEMPS_C[0], FIT_TEMPS_C[-1]
    fit = study.fits[kind]["kt1"] + study.fits[kind]["kt1l"] / length
    hand = two_point_kt(kind, study.vt[(kind, length, cold)], study.vt[(kind, length, hot)], cold, hot)
    checks["pmos_kt"] = {"length_um": length, "fit_v": fit, "hand_v": hand, "error_pct": percent(fit, hand),
                         "same_sign": bool(np.sign(fit) == np.sign(hand))}

    # Cox from the card
    for kind in DEVICES:
        length = HAND_MOBILITY_LENGTH_UM
        gate, current = study.curves[(kind, length, T0_C, "l")]
        vt = study.vt[(kind, length, T0_C)]
        extracted = study.mobility[(kind, length, T0_C)]
        card = effective_mobility(gate, current, VDS_LINEAR, vt, study.cox_card[kind], WIDTH_UM, length)
        toxo = effective_mobility(gate, current, VDS_LINEAR, vt, study.cox_oxide[kind], WIDTH_UM, length)
        checks[f"{kind}_mobility"] = {"length_um": length, "extracted_cm2": extracted * 1e4,
                                      "hand_cm2": card * 1e4, "error_pct": percent(extracted, card),
                                      "toxo_cm2": toxo * 1e4, "toxo_error_pct": percent(extracted, toxo)}

    # mobility from the operating point
    for kind in DEVICES:
        point = study.mobility_op[kind]
        length = point["length_um"]
        cox = study.cox[kind]
        from_point = point_mobility(point["current_a"], point["gate_v"], point["vt_v"], point["vds_v"], cox,
                                 WIDTH_UM, length)
        extracted = study.mobility[(kind, length, T0_C)]
        checks[f"{kind}_mobility_op"] = {**point, "width_um": WIDTH_UM, "cox_f_per_m2": cox,
                                         "extracted_cm2": extracted * 1e4, "hand_cm2": from_point * 1e4,
                                         "error_pct": percent(extracted, from_point)}
    return checks


# FIGURES AND MISSES
def misses(study):
    """Lengths whose fitted law misses a check temperature, one entry per device, length and law."""
    found = []
    for kind in DEVICES:
        fits = study.fits[kind]
        for length in LENGTHS_UM:
            if length not in fits["lengths"]:
                found.append({"kind": "device", "device": DEVICES[kind][0], "length_um": length,
                              "process": study.process, "law": "threshold",
                              "error": f"{fits['vt_check_mv'][length]:.2f} mV"})
            error = fits["per_length"][length]["mobility_check_pct"]
            if error > MOBILITY_CHECK_PCT:
                found.append({"kind": "device", "device": DEVICES[kind][0], "length_um": length,
                              "process": study.process, "law": "mobility", "error": f"{error:.2f}%"})
    return found


def figures(study, checks):
    """The bench's figures: each worst over the lengths kept in its law."""
    out = {}
    for kind in DEVICES:
        fits = study.fits[kind]
        kept = fits["lengths"]
        out[f"{kind}_vt_check_mv"] = max(fits["vt_check_mv"][length] for length in kept) if kept else float("nan")
        mobility = [fits["per_length"][length]["mobility_check_pct"] for length in LENGTHS_UM]
        passing = [error for error in mobility if error <= MOBILITY_CHECK_PCT]
        out[f"{kind}_mobility_check_pct"] = max(passing) if passing else float("nan")
        out[f"{kind}_ztc_current_pct"] = max(study.ztc[(kind, length)]["difference_pct"] for length in LENGTHS_UM)
        out[f"{kind}_mobility_hand_pct"] = checks[f"{kind}_mobility"]["error_pct"]
        out[f"{kind}_mobility_op_pct"] = checks[f"{kind}_mobility_op"]["error_pct"]
    out["pmos_kt_hand_pct"] = checks["pmos_kt"]["error_pct"]
    out["pmos_kt_same_sign"] = 1 if checks["pmos_kt"]["same_sign"] else 0
    return out


def result(study):
    """The study as plain data, for build/device and the report."""
    checks = hand_checks(study)
    devices = {}
    for kind, (model, polarity) in DEVICES.items():
        fits = study.fits[kind]
        lengths = {}
        for length in LENGTHS_UM:
            law = fits["per_length"][length]
            ztc = study.ztc[(kind, length)]
            temps = sorted({t for (k, l, t) in study.vt if k == kind and l == length})
            lengths[f"{length:g}"] = {
                "vt": {f"{t:g}": study.vt[(kind, length, t)] for t in temps},
                "vt_cc": {f"{t:g}": study.vt_cc[(kind, length, t)] for t in temps},
                "mobility_cm2": {f"{t:g}": study.mobility[(kind, length, t)] * 1e4 for t in temps},
                "vt0": law["vt0"], "kt": law["kt"], "u0_cm2": law["u0"] * 1e4, "ute": law["ute"],
                "vt_check_mv": fits["vt_check_mv"][length], "in_threshold_law": length in fits["lengths"],
                "joint_vt0": fits["vt0"].get(length),
                "mobility_check_pct": law["mobility_check_pct"],
                "in_mobility_law": bool(law["mobility_check_pct"] <= MOBILITY_CHECK_PCT),
                "ztc": {"gate_v": ztc["gate"], f"current_{ZTC_TEMPS_C[0]}C_a": ztc["current_cool"],
                        f"current_{ZTC_TEMPS_C[1]}C_a": ztc["current_hot"], "difference_pct": ztc["difference_pct"]},
            }
        cool, hot = ZTC_TEMPS_C
        curves = {f"{length:g}": {f"{t}": study.curves[(kind, length, t, "s")][1].tolist() for t in (cool, hot)}
                  for length in LENGTHS_UM}
        devices[kind] = {"model": model, "polarity": polarity, "cox_f_per_m2": study.cox[kind],
                         "cox_oxide_f_per_m2": study.cox_oxide[kind], "cox_card_f_per_m2": study.cox_card[kind],
                         "cox_card_terms": study.card_terms[kind], "kt1_v": fits["kt1"],
                         "kt1l_v_um": fits["kt1l"], "threshold_law_lengths": fits["lengths"],
                         "lengths": lengths, "saturation_curves_a": curves}
    gate = study.curves[("nmos", LENGTHS_UM[0], ZTC_TEMPS_C[0], "s")][0]
    return {"process": study.process, "width_um": WIDTH_UM, "lengths_um": list(LENGTHS_UM),
            "fit_temps_c": list(FIT_TEMPS_C), "check_temps_c": list(CHECK_TEMPS_C),
            "ztc_temps_c": list(ZTC_TEMPS_C), "vds_linear_v": VDS_LINEAR, "vds_saturation_v": VDS_SATURATION,
            "gate_v": np.abs(gate).tolist(), "devices": devices, "hand": checks,
            "figures": figures(study, checks), "misses": misses(study)}
