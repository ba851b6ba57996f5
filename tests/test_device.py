import importlib
import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from iptherm import device as devicemod
from iptherm.device import (CHECK_TEMPS_C, CONSTANT_CURRENT, DEVICES, EQUATION_SIGN, FIT_TEMPS_C, LENGTHS_UM,
                            MIN_ZTC_CURRENT, MOBILITY_OP_PCT, OVERDRIVE, T0_C, VDS_LINEAR, WIDTH_UM,
                            ExtractionError, Study, card_capacitance, constant_current_threshold,
                            effective_mobility, figures, find_ztc, fit_laws, fit_mobility, fit_threshold,
                            fit_threshold_joint, hand_checks, max_gm_threshold, misses, mobility_point,
                            model_card, point_mobility, two_point_kt, ztc_gate)
from iptherm.engine import EngineError, Job, run_job
from iptherm.measure import MeasureError, drain_currents, gate_capacitance

PROJECT = Path(__file__).resolve().parent.parent
FAULTS = Path(__file__).resolve().parent / "faults"

GATE = np.arange(301) * 0.005
COX = 3.9 * 8.8541878128e-12 / 2.2404e-9
TAIL = 0.04      # V, slope of the exponential below threshold
ROLL = 0.2       # V, scale of the roll-off past the plateau
SQUARE_LAW = {"nmos": (0.42, 0.040), "pmos": (-0.38, 0.012)}    # Vt, mobility m^2/Vs

# Vt0 at long channel, KT1 (V), KT1L (V um); U0 (m^2/Vs), Ute
THRESHOLD_LAW = {"nmos": (0.38, -0.060, -0.004), "pmos": (-0.36, -0.050, -0.003)}
MOBILITY_LAW = {"nmos": (0.040, -1.5), "pmos": (0.012, -1.2)}
SIGN = {"nmos": 1, "pmos": -1}    # equation 2, equation 3


def reduced(temp_c):
    return (np.asarray(temp_c, dtype=float) + 273.15) / 298.15 - 1


# SYNTHETIC CURVES
def drain(gate, vt, mu, cox, length):
    """Linear-region square law, exponential below it, rolling off past 0.6 V of overdrive.

    The pieces join with equal current and slope, so gm is flat on the square law and lower on
    either side; its maximum extrapolates to Vt exactly.
    """
    slope = mu * cox * WIDTH_UM / length * VDS_LINEAR
    join = vt + VDS_LINEAR / 2 + TAIL
    knee = vt + 0.6
    line = slope * (gate - vt - VDS_LINEAR / 2)
    tail = slope * TAIL * np.exp((gate - join) / TAIL)
    rolled = slope * (knee - vt - VDS_LINEAR / 2) + slope * ROLL * np.log1p(np.maximum(gate - knee, 0) / ROLL)
    return np.where(gate < join, tail, np.where(gate <= knee, line, rolled))


def sweep(kind, vt, mu, cox, length):
    polarity = DEVICES[kind][1]
    return polarity * GATE, polarity * drain(GATE, abs(vt), mu, cox, length)


# MAXIMUM GM AND MOBILITY
@pytest.mark.parametrize("length", [0.13, 10.0])
@pytest.mark.parametrize("kind", DEVICES)
def test_square_law_threshold_and_mobility(kind, length):
    vt, mu = SQUARE_LAW[kind]
    polarity = DEVICES[kind][1]
    gate, current = sweep(kind, vt, mu, COX, length)

    found, peak = max_gm_threshold(gate, current, polarity * VDS_LINEAR, polarity)
    assert found == pytest.approx(vt, abs=1e-3)
    assert abs(vt) + VDS_LINEAR / 2 + TAIL < peak <= abs(vt) + 0.6

    mobility = effective_mobility(gate, current, polarity * VDS_LINEAR, found, COX, WIDTH_UM, length)
    assert mobility == pytest.approx(mu, rel=1e-2)


@pytest.mark.parametrize("length", [0.13, 10.0])
@pytest.mark.parametrize("kind", DEVICES)
def test_constant_current_crossing(kind, length):
    polarity = DEVICES[kind][1]
    level = CONSTANT_CURRENT * WIDTH_UM / length
    crossing = 0.3712
    current = level * np.exp((GATE - crossing) / 0.08)
    found = constant_current_threshold(polarity * GATE, polarity * current, WIDTH_UM, length, polarity)
    assert found == pytest.approx(polarity * crossing, abs=1e-6)


def test_constant_current_never_reached():
    current = 1e-9 * np.exp(GATE / 0.5)
    with pytest.raises(ExtractionError, match="does not cross"):
        constant_current_threshold(GATE, current, WIDTH_UM, 0.13, 1)


def test_constant_current_from_zero():
    current = np.where(GATE < 0.5, 0.0, 1e-3)
    with pytest.raises(ExtractionError, match="zero at 0.495 V"):
        constant_current_threshold(GATE, current, WIDTH_UM, 0.13, 1)


@pytest.mark.parametrize("heights", [(1.0, 0.6), (0.6, 1.0)], ids=["higher-first", "higher-second"])
def test_gm_with_two_peaks(heights):
    centres = (0.5, 0.9)
    gm = 1e-5 * (0.05 + sum(h * np.exp(-((GATE - c) / 0.06) ** 2) for h, c in zip(heights, centres)))
    current = np.concatenate([[0.0], np.cumsum(0.5 * (gm[1:] + gm[:-1]) * np.diff(GATE))])

    def extrapolated(centre):
        k = int(np.argmin(np.abs(GATE - centre)))
        return GATE[k] - current[k] / gm[k] - VDS_LINEAR / 2

    higher = centres[int(np.argmax(heights))]
    lower = centres[int(np.argmin(heights))]
    assert abs(extrapolated(higher) - extrapolated(lower)) > 0.05

    found, peak = max_gm_threshold(GATE, current, VDS_LINEAR, 1)
    assert peak == pytest.approx(higher, abs=0.006)
    assert found == pytest.approx(extrapolated(higher), abs=1e-3)


@pytest.mark.parametrize("current", [
    1e-3 * GATE ** 3,
    1e-4 * (1 - np.exp(-GATE / 0.3)),
], ids=["rising-to-the-end", "largest-at-the-start"])
def test_gm_maximum_at_an_end(current):
    with pytest.raises(ExtractionError, match="no maximum inside the sweep"):
        max_gm_threshold(GATE, current, VDS_LINEAR, 1)


# ZTC
def channel(gate):
    """Square of a softplus: pA at 0.2 V, tens of uA at the top."""
    return 2e-4 * (0.03 * np.log1p(np.exp((gate - 0.4) / 0.03))) ** 2


@pytest.mark.parametrize("kind", DEVICES)
@pytest.mark.parametrize("tilt", [0.5, -0.5], ids=["cool-larger-below", "hot-larger-below"])
def test_ztc_single_crossing(kind, tilt):
    polarity = DEVICES[kind][1]
    crossing = 0.6123
    cool = 2e-4 * GATE ** 2
    hot = cool * (1 + tilt * (GATE - crossing))
    found = ztc_gate(polarity * GATE, polarity * cool, polarity * hot)
    assert found == pytest.approx(crossing, abs=1e-3)


def test_ztc_crossing_on_a_sweep_point():
    cool = 2e-4 * GATE ** 2
    hot = cool * (1 + 0.5 * (GATE - GATE[120]))
    assert hot[120] == cool[120]
    assert ztc_gate(GATE, cool, hot) == pytest.approx(GATE[120], abs=1e-3)


def test_ztc_curves_apart():
    cool = 2e-4 * GATE ** 2
    with pytest.raises(ExtractionError, match="do not cross"):
        ztc_gate(GATE, cool, 1.05 * cool)


def test_ztc_touch_is_no_crossing():
    cool = 2e-4 * GATE ** 2
    hot = cool * (1 + 0.5 * (GATE - GATE[120]) ** 2)
    with pytest.raises(ExtractionError, match="do not cross"):
        ztc_gate(GATE, cool, hot)


def test_ztc_crossing_twice():
    cool = 2e-4 * GATE ** 2
    hot = cool * (1 + 0.5 * (GATE - 0.4013) * (GATE - 0.9037))
    with pytest.raises(ExtractionError, match="cross 2 times"):
        ztc_gate(GATE, cool, hot)


def test_ztc_leakage_crossing_ignored():
    crossing = 0.7013
    cool = channel(GATE)
    hot = cool * (1 + 0.5 * (GATE - 0.2013) * (GATE - crossing))
    below = np.abs(GATE - 0.2013) < 0.011
    assert np.all(cool[below] < MIN_ZTC_CURRENT) and np.all(hot[below] < MIN_ZTC_CURRENT)
    assert ztc_gate(GATE, cool, hot) == pytest.approx(crossing, abs=1e-3)

    # the same shape with the low crossing above the floor is a double crossing
    with pytest.raises(ExtractionError, match="cross 2 times"):
        ztc_gate(GATE, 1e4 * cool, 1e4 * hot)


# FITS
@pytest.mark.parametrize("kind", DEVICES)
def test_fit_threshold_exact(kind):
    sign = SIGN[kind]
    vt0, kt1, kt1l = THRESHOLD_LAW[kind]
    vts = vt0 + sign * kt1 * reduced(FIT_TEMPS_C)
    assert fit_threshold(FIT_TEMPS_C, vts, EQUATION_SIGN[kind]) == pytest.approx((vt0, kt1), rel=1e-9, abs=1e-12)

    table = [vt0 * (1 + 0.02 / length) + sign * (kt1 + kt1l / length) * reduced(FIT_TEMPS_C)
             for length in LENGTHS_UM]
    vt0s, found_kt1, found_kt1l = fit_threshold_joint(LENGTHS_UM, FIT_TEMPS_C, table, EQUATION_SIGN[kind])
    assert vt0s == pytest.approx([vt0 * (1 + 0.02 / length) for length in LENGTHS_UM], rel=1e-9)
    assert found_kt1 == pytest.approx(kt1, rel=1e-9)
    assert found_kt1l == pytest.approx(kt1l, rel=1e-9)


def test_fit_mobility_exact():
    u0, ute = 0.035, -1.45
    mobilities = u0 * ((np.array(FIT_TEMPS_C) + 273.15) / 298.15) ** ute
    assert fit_mobility(FIT_TEMPS_C, mobilities) == pytest.approx((u0, ute), rel=1e-9)


@pytest.mark.parametrize("bad", [0.0, -0.01])
def test_fit_mobility_not_positive(bad):
    mobilities = [0.03] * len(FIT_TEMPS_C)
    mobilities[3] = bad
    with pytest.raises(ExtractionError, match="not positive"):
        fit_mobility(FIT_TEMPS_C, mobilities)


@pytest.mark.parametrize("kind, cold, hot", [("pmos", -0.50, -0.47), ("nmos", 0.50, 0.47)])
def test_two_point_kt_by_hand(kind, cold, hot):
    assert two_point_kt(kind, cold, hot, -40, 125) == pytest.approx(-0.03 / (165 / 298.15), rel=1e-12)
    assert two_point_kt(kind, cold, hot, -40, 125) == pytest.approx(-0.05421, abs=1e-5)


# SYNTHETIC STUDY
def exact_study():
    """Every threshold and mobility on its law, at fit and check temperatures alike."""
    study = Study("tt")
    for kind in DEVICES:
        sign = SIGN[kind]
        vt0, kt1, kt1l = THRESHOLD_LAW[kind]
        u0, ute = MOBILITY_LAW[kind]
        for length in LENGTHS_UM:
            for temp in FIT_TEMPS_C + CHECK_TEMPS_C:
                study.vt[(kind, length, temp)] = (vt0 * (1 + 0.02 / length)
                                                  + sign * (kt1 + kt1l / length) * reduced(temp))
                study.mobility[(kind, length, temp)] = (u0 * (1 - 0.01 / length)
                                                        * ((temp + 273.15) / 298.15) ** ute)
    return study


def fill_ztc(study, worst=None):
    for kind in DEVICES:
        for length in LENGTHS_UM:
            share = (worst or {}).get(length, 0.1)
            study.ztc[(kind, length)] = {"gate": 0.7, "current_cool": 1e-4, "current_hot": 1e-4 * (1 + share / 100),
                                         "difference_pct": share}


def quiet_checks():
    checks = {f"{kind}_mobility": {"error_pct": 0.0} for kind in DEVICES}
    checks.update({f"{kind}_mobility_op": {"error_pct": 0.0} for kind in DEVICES})
    checks["pmos_kt"] = {"error_pct": 0.0, "same_sign": True}
    return checks


def test_exact_study_keeps_everything():
    study = exact_study()
    fit_laws(study)
    for kind in DEVICES:
        fits = study.fits[kind]
        assert fits["lengths"] == list(LENGTHS_UM)
        assert fits["kt1"] == pytest.approx(THRESHOLD_LAW[kind][1], rel=1e-9)
        assert fits["kt1l"] == pytest.approx(THRESHOLD_LAW[kind][2], rel=1e-9)
        assert max(fits["vt_check_mv"].values()) < 1e-6
        for length in LENGTHS_UM:
            assert fits["per_length"][length]["ute"] == pytest.approx(MOBILITY_LAW[kind][1], rel=1e-9)
    assert misses(study) == []


@pytest.mark.parametrize("kind", DEVICES)
@pytest.mark.parametrize("offset_mv, left_out", [(5.2, True), (-5.2, True), (4.8, False), (-4.8, False)])
def test_threshold_check_bound(kind, offset_mv, left_out):
    clean = exact_study()
    fit_laws(clean)
    study = exact_study()
    length, temp = 0.25, 110
    study.vt[(kind, length, temp)] += offset_mv * 1e-3
    fit_laws(study)
    fits = study.fits[kind]

    # check temperatures stay out of the fit, so only this length moves
    assert fits["vt_check_mv"][length] == pytest.approx(abs(offset_mv), abs=1e-6)
    assert max(error for other, error in fits["vt_check_mv"].items() if other != length) < 1e-6
    assert fits["kt1"] == pytest.approx(clean.fits[kind]["kt1"], rel=1e-9)
    assert fits["kt1l"] == pytest.approx(clean.fits[kind]["kt1l"], rel=1e-9)

    assert (length not in fits["lengths"]) == left_out
    assert len(fits["lengths"]) == len(LENGTHS_UM) - left_out
    expected = [(DEVICES[kind][0], length, "threshold")] if left_out else []
    assert [(m["device"], m["length_um"], m["law"]) for m in misses(study)] == expected


@pytest.mark.parametrize("kind", DEVICES)
@pytest.mark.parametrize("error_pct, left_out", [(5.2, True), (-5.2, True), (4.8, False), (-4.8, False)])
def test_mobility_check_bound(kind, error_pct, left_out):
    study = exact_study()
    length, temp = 0.5, -20

    # the law misses the extracted value by error_pct of the extracted value
    study.mobility[(kind, length, temp)] /= 1 + error_pct / 100
    fit_laws(study)
    per_length = study.fits[kind]["per_length"]

    assert per_length[length]["mobility_check_pct"] == pytest.approx(abs(error_pct), rel=1e-9)
    assert max(per_length[other]["mobility_check_pct"] for other in LENGTHS_UM if other != length) < 1e-9
    expected = [(DEVICES[kind][0], length, "mobility")] if left_out else []
    assert [(m["device"], m["length_um"], m["law"]) for m in misses(study)] == expected

    fill_ztc(study)
    figure = figures(study, quiet_checks())[f"{kind}_mobility_check_pct"]
    assert figure == pytest.approx(0.0 if left_out else abs(error_pct), abs=1e-9)


# WORST OVER LENGTHS
@pytest.mark.parametrize("first, last", [(3.0, 1.0), (1.0, 3.0)], ids=["largest-first", "largest-last"])
def test_figures_take_the_worst_length(first, last):
    study = exact_study()
    short, long = LENGTHS_UM[0], LENGTHS_UM[-1]
    for kind in DEVICES:
        study.vt[(kind, short, 60)] += first * 1e-3
        study.vt[(kind, long, 60)] -= last * 1e-3
        study.mobility[(kind, short, 110)] /= 1 + first / 100
        study.mobility[(kind, long, 110)] /= 1 - last / 100
    fit_laws(study)
    fill_ztc(study, {short: first / 4, long: last / 4})

    out = figures(study, quiet_checks())
    for kind in DEVICES:
        assert out[f"{kind}_vt_check_mv"] == pytest.approx(3.0, abs=1e-6)
        assert out[f"{kind}_mobility_check_pct"] == pytest.approx(3.0, rel=1e-9)
        assert out[f"{kind}_ztc_current_pct"] == pytest.approx(0.75, rel=1e-12)


# FIGURES THAT SIGNOFF JUDGES
class ZtcEngine:
    """Stands in for the engine: every operating point at the given cool and hot current."""

    def __init__(self, cool, hot):
        self.levels = (cool, hot)

    def run(self, jobs):
        points = []
        for job, level in zip(jobs, self.levels):
            currents = {name: [DEVICES["nmos" if name[1] == "n" else "pmos"][1] * level]
                        for name in job.points[0]["drains"]}
            points.append([{"currents": currents}])
        return points


@pytest.mark.parametrize("hot, share", [(1.0101e-3, 1.01), (1.0099e-3, 0.99)], ids=["past", "inside"])
def test_ztc_current_figure(hot, share):
    study = exact_study()
    fit_laws(study)
    crossing = 0.6123
    cool = 2e-4 * GATE ** 2
    for kind, (_, polarity) in DEVICES.items():
        for length in LENGTHS_UM:
            study.curves[(kind, length, 25, "s")] = (polarity * GATE, polarity * cool)
            study.curves[(kind, length, 125, "s")] = (polarity * GATE, polarity * cool * (1 - 0.5 * (GATE - crossing)))
    find_ztc(ZtcEngine(1.0e-3, hot), study)

    out = figures(study, quiet_checks())
    for kind in DEVICES:
        assert study.ztc[(kind, 0.13)]["gate"] == pytest.approx(crossing, abs=1e-3)
        assert out[f"{kind}_ztc_current_pct"] == pytest.approx(share, rel=1e-9)


def square_law_point(kind, vt, mu, cox):
    """The operating point of the mobility check on the square law: |Vgs| = |Vt| + 0.3 V at L = 10 um."""
    polarity = DEVICES[kind][1]
    current = mu * cox * (WIDTH_UM / 10.0) * VDS_LINEAR * (OVERDRIVE - VDS_LINEAR / 2)
    return {"length_um": 10.0, "gate_v": abs(vt) + OVERDRIVE, "vt_v": vt, "vds_v": VDS_LINEAR,
            "current_a": polarity * current}


def hand_study():
    study = exact_study()
    fit_laws(study)
    fill_ztc(study)
    for kind in DEVICES:
        vt = study.vt[(kind, 10.0, 25)]
        mu = study.mobility[(kind, 10.0, 25)]
        study.cox_card[kind] = COX
        study.cox_oxide[kind] = 0.8 * COX
        study.cox[kind] = 1.2 * COX
        study.curves[(kind, 10.0, 25, "l")] = sweep(kind, vt, mu, COX, 10.0)
        study.mobility_op[kind] = square_law_point(kind, vt, mu, study.cox[kind])
    return study


def test_kt_hand_on_the_exact_law():
    checks = hand_checks(hand_study())
    vt0, kt1, kt1l = THRESHOLD_LAW["pmos"]
    assert checks["pmos_kt"]["fit_v"] == pytest.approx(kt1 + kt1l / 0.13, rel=1e-9)
    assert checks["pmos_kt"]["error_pct"] < 1e-6
    assert checks["pmos_kt"]["same_sign"]


@pytest.mark.parametrize("error_pct", [10.2, 9.8], ids=["past", "inside"])
def test_kt_hand_figure(error_pct):
    study = hand_study()
    study.vt[("pmos", 0.13, -40)] = -0.50
    study.vt[("pmos", 0.13, 125)] = -0.47
    hand = -0.03 / (165 / 298.15)
    fitted = hand * (1 + error_pct / 100)
    study.fits["pmos"]["kt1"] = 0.4 * fitted
    study.fits["pmos"]["kt1l"] = 0.6 * fitted * 0.13

    checks = hand_checks(study)
    assert checks["pmos_kt"]["hand_v"] == pytest.approx(hand, rel=1e-12)
    assert checks["pmos_kt"]["fit_v"] == pytest.approx(fitted, rel=1e-12)
    out = figures(study, checks)
    assert out["pmos_kt_hand_pct"] == pytest.approx(error_pct, rel=1e-9)
    assert out["pmos_kt_same_sign"] == 1


def test_kt_hand_opposite_sign():
    study = hand_study()
    study.vt[("pmos", 0.13, -40)] = -0.50
    study.vt[("pmos", 0.13, 125)] = -0.47
    study.fits["pmos"]["kt1"] = 0.05421
    study.fits["pmos"]["kt1l"] = 0.0
    assert figures(study, hand_checks(study))["pmos_kt_same_sign"] == 0


@pytest.mark.parametrize("kind", DEVICES)
@pytest.mark.parametrize("error_pct", [30.2, 29.8], ids=["past", "inside"])
def test_mobility_hand_figure(kind, error_pct):
    study = hand_study()
    mu = study.mobility[(kind, 10.0, T0_C)]
    study.mobility[(kind, 10.0, T0_C)] = mu * (1 + error_pct / 100)

    checks = hand_checks(study)
    assert checks[f"{kind}_mobility"]["hand_cm2"] == pytest.approx(mu * 1e4, rel=1e-3)
    assert figures(study, checks)[f"{kind}_mobility_hand_pct"] == pytest.approx(error_pct, rel=1e-2)


# MOBILITY FROM ONE OPERATING POINT
@pytest.mark.parametrize("polarity", [1, -1], ids=["nmos-signs", "pmos-signs"])
def test_point_mobility_by_hand(polarity):
    # |Id| 2.9666 uA at |Vgs| 0.5172 V, |Vt| 0.2172 V, |Vds| 0.05 V, Cox 12.68 fF/um2, W 5 um, L 10 um:
    # 2.9666e-6 * 10e-6 / (0.05 * 12.68e-3 * 5e-6 * (0.5172 - 0.2172 - 0.025)) = 3.4031e-2 m2/Vs
    mobility = point_mobility(polarity * 2.9666e-6, polarity * 0.5172, polarity * 0.2172, polarity * 0.05,
                              12.68e-3, 5.0, 10.0)
    assert mobility == pytest.approx(3.4031e-2, rel=1e-4)


@pytest.mark.parametrize("gate, vds, cox, message", [
    (0.2422, 0.05, 12.68e-3, "no overdrive"),
    (0.2412, 0.05, 12.68e-3, "no overdrive"),
    (0.5172, 0.0, 12.68e-3, "no drain voltage"),
    (0.5172, 0.05, 0.0, "not positive"),
], ids=["at-the-edge", "below", "no-drain-voltage", "no-cox"])
def test_point_mobility_refused(gate, vds, cox, message):
    with pytest.raises(ExtractionError, match=message):
        point_mobility(1e-6, gate, 0.2172, vds, cox, 5.0, 10.0)


class PointEngine:
    """Stands in for the engine: keeps the job and gives every drain the same current."""

    def __init__(self, current):
        self.current = current
        self.jobs = []

    def run(self, jobs):
        self.jobs += jobs
        return [[{"currents": {name: [DEVICES["nmos" if name[1] == "n" else "pmos"][1] * self.current]
                               for name in job.points[0]["drains"]}}] for job in jobs]


def test_mobility_point_deck():
    study = hand_study()
    engine = PointEngine(1e-6)
    mobility_point(engine, study)
    deck = engine.jobs[0].deck
    assert ".temp 25" in deck and ".options num_threads=1" in deck
    for kind, (model, polarity) in DEVICES.items():
        vt = study.vt[(kind, 10.0, 25)]
        name = f"{kind[0]}8m"
        assert f"x{name} d{name} g{name} 0 0 {model} w=5u l=10u" in deck
        assert f"vg{name} g{name} 0 {polarity * (abs(vt) + 0.3):.9f}" in deck
        assert f"vd{name} d{name} 0 {polarity * 0.05:g}" in deck
        point = study.mobility_op[kind]
        assert point["current_a"] == polarity * 1e-6
        assert point["gate_v"] == pytest.approx(abs(vt) + 0.3, abs=1e-12)


@pytest.mark.parametrize("kind", DEVICES)
@pytest.mark.parametrize("error_pct", [1.01, 0.99], ids=["past", "inside"])
def test_mobility_op_figure(kind, error_pct):
    study = hand_study()
    point = study.mobility_op[kind]

    # the hand value from the operating point sits error_pct of itself below the study's value
    point["current_a"] /= 1 + error_pct / 100

    checks = hand_checks(study)
    figure = figures(study, checks)[f"{kind}_mobility_op_pct"]
    assert figure == pytest.approx(error_pct, rel=1e-6)
    assert (figure > MOBILITY_OP_PCT) == (error_pct > MOBILITY_OP_PCT)
    other = "pmos" if kind == "nmos" else "nmos"
    assert figures(study, checks)[f"{other}_mobility_op_pct"] < 1e-9


@pytest.mark.parametrize("kind", DEVICES)
def test_mobility_op_wrong_sign(kind):
    study = hand_study()
    study.mobility[(kind, 10.0, T0_C)] *= -1
    assert figures(study, hand_checks(study))[f"{kind}_mobility_op_pct"] == pytest.approx(200.0, rel=1e-9)


def test_mobility_op_every_number():
    study = hand_study()
    point = hand_checks(study)["pmos_mobility_op"]
    by_hand = abs(point["current_a"]) * 10e-6 / (point["vds_v"] * point["cox_f_per_m2"] * 5e-6
                                                 * (point["gate_v"] - abs(point["vt_v"]) - point["vds_v"] / 2))
    assert point["hand_cm2"] == pytest.approx(by_hand * 1e4, rel=1e-12)
    assert point["width_um"] == 5.0 and point["length_um"] == 10.0


# PLANTED MOBILITY BUGS
def planted(tmp_path, monkeypatch, patch):
    """The device module of a copy of iptherm with a fault patch applied."""
    copy = tmp_path / "copy"
    shutil.copytree(PROJECT / "iptherm", copy / "iptherm", ignore=shutil.ignore_patterns("__pycache__"))
    run = subprocess.run(["patch", "-p1", "--batch", "--no-backup-if-mismatch", "-i", str(FAULTS / patch)],
                         cwd=copy, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    name = f"planted_{tmp_path.name}"
    spec = importlib.util.spec_from_file_location(name, copy / "iptherm" / "__init__.py",
                                                  submodule_search_locations=[str(copy / "iptherm")])
    monkeypatch.setitem(sys.modules, name, importlib.util.module_from_spec(spec))
    spec.loader.exec_module(sys.modules[name])
    module = importlib.import_module(f"{name}.device")

    # the copy's modules leave sys.modules with the test
    for key in [key for key in sys.modules if key.startswith(f"{name}.")]:
        monkeypatch.setitem(sys.modules, key, sys.modules.pop(key))
    return module


def swept_study(module):
    """A study of the square law at L = 10 um and 25 C, extracted by the module's own functions."""
    study = module.Study("tt")
    for kind, (_, polarity) in DEVICES.items():
        vt, mu = SQUARE_LAW[kind]
        gate, current = sweep(kind, vt, mu, COX, 10.0)
        found, _ = module.max_gm_threshold(gate, current, polarity * VDS_LINEAR, polarity)
        study.vt[(kind, 10.0, 25)] = found
        study.curves[(kind, 10.0, 25, "l")] = (gate, current)
        study.mobility[(kind, 10.0, 25)] = module.effective_mobility(gate, current, polarity * VDS_LINEAR, found,
                                                                     COX, WIDTH_UM, 10.0)
        study.cox[kind] = study.cox_card[kind] = study.cox_oxide[kind] = COX
        level = drain(np.array([abs(found) + OVERDRIVE]), abs(vt), mu, COX, 10.0)[0]
        study.mobility_op[kind] = {"length_um": 10.0, "gate_v": abs(found) + OVERDRIVE, "vt_v": found,
                                   "vds_v": VDS_LINEAR, "current_a": polarity * level}
    study.vt[("pmos", 0.13, -40)], study.vt[("pmos", 0.13, 125)] = -0.50, -0.47
    study.fits["pmos"] = {"kt1": -0.054, "kt1l": 0.0}
    return study


def test_square_law_passes_the_point_check():
    checks = devicemod.hand_checks(swept_study(devicemod))
    for kind in DEVICES:
        assert checks[f"{kind}_mobility_op"]["error_pct"] < MOBILITY_OP_PCT / 10


@pytest.mark.parametrize("patch, expected", [
    ("mobility_double_vds.patch", {"nmos": 50.0, "pmos": 50.0}),
    ("mobility_swap_width_length.patch", {"nmos": 75.0, "pmos": 75.0}),
    ("mobility_sign.patch", {"nmos": 0.0, "pmos": 200.0}),
], ids=["vds-doubled", "w-l-swapped", "wrong-sign"])
def test_planted_mobility_bug_is_caught(tmp_path, monkeypatch, patch, expected):
    assert (FAULTS / patch).read_text().lower().startswith("deliberate test bug")
    module = planted(tmp_path, monkeypatch, patch)
    study = swept_study(module)
    checks = module.hand_checks(study)
    for kind in DEVICES:
        figure = checks[f"{kind}_mobility_op"]["error_pct"]
        assert figure == pytest.approx(expected[kind], abs=0.1), kind
        assert (figure > MOBILITY_OP_PCT) == (expected[kind] > 0), kind


# GATE CAPACITANCE FROM THE CARD
PMOS_CARD = {"toxo": 1.9704e-9, "epsroxo": 3.9, "qmc": 1.0, "npo": 1.2699e26, "npl": -0.095923, "type": -1}


def test_card_capacitance_by_hand():
    terms = card_capacitance(PMOS_CARD, 0.8457, 25, 10.0)

    # oxide: 3.9 * 8.8541878128e-12 / 1.9704e-9
    assert terms["oxide"] == pytest.approx(17.5250e-3, rel=1e-5)

    # centroid: qq = 0.4 * 7.448711 * 1.0 * (17.5250e-3)^(2/3); phit = 25.6924 mV at 25 C;
    # share = qq * (0.8457^2 + 100 * 0.0256924^2)^(-1/6) = 0.20102 * 0.78122^(-1/6) = 0.20947
    assert terms["qq"] == pytest.approx(0.201024, rel=1e-5)
    assert terms["centroid"] == pytest.approx(17.5250e-3 / 0.209468, rel=1e-5)

    # gate depletion: NP = 1.2699e26 * (1 - 0.095923 * 1 um / 10 um) = 1.25772e26 m^-3;
    # charge = 0.8457 * 17.5250e-3 / 1.209468 = 12.2541 mC/m2;
    # Cd = 1.6021918e-19 * 11.8 * 8.8541878128e-12 * 1.25772e26 / 12.2541e-3 = 171.81 fF/um2
    assert terms["doping"] == pytest.approx(1.25772e26, rel=1e-5)
    assert terms["charge"] == pytest.approx(12.2541e-3, rel=1e-5)
    assert terms["depletion"] == pytest.approx(171.81e-3, rel=1e-4)

    # 1 / (1 / 17.5250 + 1 / 83.664 + 1 / 171.81) = 13.363 fF/um2
    assert terms["total"] == pytest.approx(13.363e-3, rel=1e-4)


def test_card_capacitance_without_corrections():
    card = dict(PMOS_CARD, qmc=0.0, npo=0.0)
    terms = card_capacitance(card, 0.8457, 25, 10.0)
    assert terms["total"] == terms["oxide"]


@pytest.mark.parametrize("first, second", [(-1, 1), (1, -1)], ids=["holes-first", "electrons-first"])
def test_card_centroid_by_carrier(first, second):
    one = card_capacitance(dict(PMOS_CARD, type=first), 0.8457, 25, 10.0)
    other = card_capacitance(dict(PMOS_CARD, type=second), 0.8457, 25, 10.0)
    holes, electrons = (one, other) if first < 0 else (other, one)
    assert holes["qq"] / electrons["qq"] == pytest.approx(7.448711 / 5.951993, rel=1e-12)
    assert holes["total"] < electrons["total"]


def test_card_doping_floor():
    terms = card_capacitance(dict(PMOS_CARD, npo=1e24), 0.8457, 25, 10.0)
    assert terms["doping"] == pytest.approx(8e7 / 1.9704e-9 ** 2, rel=1e-12)


@pytest.mark.parametrize("overdrive", [0.0, -0.1])
def test_card_capacitance_without_inversion(overdrive):
    with pytest.raises(ExtractionError, match="no inversion"):
        card_capacitance(PMOS_CARD, overdrive, 25, 10.0)


@pytest.mark.parametrize("device, npo, npl, polarity", [("nmos", 4.6457e26, 0.0, 1),
                                                        ("pmos", 1.2699e26, -0.095923, -1)])
def test_model_card_of_the_kit(kit, device, npo, npl, polarity):
    card = model_card(kit.model_files, device, "tt")
    assert (card["qmc"], card["npo"], card["npl"], card["type"]) == (1.0, npo, npl, polarity)


def test_model_card_missing_parameter(tmp_path):
    corner = tmp_path / "cornerMOSlv.lib"
    corner.write_text(".LIB mos_tt\n  .param sg13g2_lv_pmos_toxo = 1.0\n.ENDL mos_tt\n")
    card = tmp_path / "card.lib"
    card.write_text(".model sg13g2_lv_pmos_psp psp103va type = -1\n+ toxo = 2e-09 epsroxo = 3.9 qmc = 1.0 npl = 0.0\n")
    with pytest.raises(ExtractionError, match="no npo"):
        model_card([corner, card], "pmos", "tt")
    with pytest.raises(ExtractionError, match="mos_ss"):
        model_card([corner, card], "pmos", "ss")


# OXIDE
@pytest.mark.parametrize("device, toxo", [("nmos", 2.2404e-9), ("pmos", 1.9704e-9)])
@pytest.mark.parametrize("process, factor", [("tt", 1.0), ("ss", 1.04), ("ff", 0.96)])
def test_oxide_of_the_kit(kit, device, toxo, process, factor):
    card = model_card(kit.model_files, device, process)
    assert card["toxo"] == pytest.approx(toxo * factor, rel=1e-12)
    assert card["epsroxo"] == 3.9


@pytest.mark.parametrize("device, factor", [("nmos", 1.02), ("pmos", 0.98)])
def test_oxide_factor_per_device(kit, device, factor):
    skewed = model_card(kit.model_files, device, "sf")["toxo"]
    typical = model_card(kit.model_files, device, "tt")["toxo"]
    assert skewed / typical == pytest.approx(factor, rel=1e-12)


def test_oxide_unknown_process(kit):
    with pytest.raises(ExtractionError, match="mos_zz"):
        model_card(kit.model_files, "nmos", "zz")


# BAD INPUT
def test_drain_currents_missing_vector():
    wave = {"v(gn)": GATE, "i(vdn0l)": -1e-6 * GATE}
    spec = {"drains": {"xn0l": "vdn0l", "xn1l": "vdn1l"}, "sweep": "v(gn)"}
    with pytest.raises(MeasureError, match=r"no i\(vdn1l\)"):
        drain_currents(wave, spec)


def test_drain_currents_missing_sweep():
    wave = {"i(vdn0l)": -1e-6 * GATE}
    with pytest.raises(MeasureError, match=r"no v\(gn\)"):
        drain_currents(wave, {"drains": {"xn0l": "vdn0l"}, "sweep": "v(gn)"})


CAP_SPEC = {"gates": {"nmos": "vcn", "pmos": "vcp"}}
CAP_CURRENT = np.array([-2j * np.pi * 1e6 * 1e-13])


@pytest.mark.parametrize("wave, message", [
    ({"i(vcn)": CAP_CURRENT, "i(vcp)": CAP_CURRENT}, "one AC frequency"),
    ({"frequency": np.array([1e6, 2e6]), "i(vcn)": CAP_CURRENT, "i(vcp)": CAP_CURRENT}, "one AC frequency"),
    ({"frequency": np.array([1e6 + 0j]), "i(vcn)": CAP_CURRENT}, r"no i\(vcp\)"),
    ({"frequency": np.array([1e6 + 0j]), "i(vcn)": CAP_CURRENT, "i(vcp)": -CAP_CURRENT}, "pmos.*not positive"),
    ({"frequency": np.array([1e6 + 0j]), "i(vcn)": 0 * CAP_CURRENT, "i(vcp)": CAP_CURRENT}, "nmos.*not positive"),
], ids=["no-frequency", "two-frequencies", "missing-source", "negative", "zero"])
def test_gate_capacitance_bad_wave(wave, message):
    with pytest.raises(MeasureError, match=message):
        gate_capacitance(wave, CAP_SPEC)


def test_gate_capacitance_good_wave():
    wave = {"frequency": np.array([1e6 + 0j]), "i(vcn)": CAP_CURRENT, "i(vcp)": 2 * CAP_CURRENT}
    capacitance = gate_capacitance(wave, CAP_SPEC)["capacitance"]
    assert capacitance["nmos"] == pytest.approx(1e-13, rel=1e-12)
    assert capacitance["pmos"] == pytest.approx(2e-13, rel=1e-12)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_run_job_without_raw_file(tmp_path, cases):
    spiceinit = tmp_path / "spiceinit"
    spiceinit.write_text("")
    deck = (cases / "device" / "no_raw.sp").read_text()
    job = Job("currents", "device/mos_tt/25C/sweep", deck, [{"drains": {"xn0l": "vdn0l"}}])
    with pytest.raises(EngineError, match="point 0: .*no raw file"):
        run_job(job, spiceinit, dict(os.environ), tmp_path / "failed", folder=tmp_path / "run")
    assert (tmp_path / "failed" / "device_mos_tt_25C_sweep" / "deck.sp").exists()
