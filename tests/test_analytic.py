import json
import math
import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from iptherm import analytic, cli
from iptherm.analytic import (AnalyticError, Equations, Transistor, fall_delay, fall_shape, fit_factor,
                              inverter_sizes, mean_delay, rise_delay, rise_shape)

PROJECT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
FAKE = CASES / "fake_python.sh"

# one point of equations 7 and 8
VDD, VTN, VTP = 1.2, 0.5, -0.45
LOAD = 50e-15                 # F
KN, KP = 1.8e-3, 0.84e-3      # A/V^2
BOUND = 1e-6                  # relative

# laws near those of mos_tt at L = 0.13 um
LAWS = {"nmos": dict(u0=0.0250, ute=-0.82, cox=0.01268, vt0=0.518, kt=-0.215),
        "pmos": dict(u0=0.0079, ute=-0.59, cox=0.01222, vt0=-0.460, kt=-0.202)}
SIZES = {"nmos": 0.74, "pmos": 1.12}
FACTORS = {"fall": 48.0, "rise": 66.5}     # ps V


def equations(factors=None):
    transistors = {kind: Transistor(kind, f"sg13_lv_{kind}", SIZES[kind], 0.13, **law)
                   for kind, law in LAWS.items()}
    return Equations(transistors, dict(factors or {}))


def relative(value, reference):
    return abs(value - reference) / abs(reference)


# EQUATIONS WORKED OUT IN THE TEST
def test_equation_7_by_hand():
    # overdrive 1.2 - 0.5 = 0.7 V
    first = 2 * 50e-15 * 0.5 / (1.8e-3 * 0.7 ** 2)                      # 5.6689e-11 s
    second = 50e-15 / (1.8e-3 * 0.7) * math.log((1.5 * 1.2 - 2 * 0.5) / (0.5 * 1.2))   # 3.9683e-11 x ln(4/3)
    hand = first + second                                                # 6.8105e-11 s
    assert hand == pytest.approx(6.8105e-11, rel=1e-4)
    assert relative(fall_delay(VDD, VTN, LOAD, KN), hand) < BOUND

    # a factor of 2 and kp in place of kn both miss
    for wrong in (2 * hand, hand * 1.8e-3 / 0.84e-3):
        assert relative(wrong, hand) > BOUND
        assert relative(fall_delay(VDD, VTN, LOAD, KN), wrong) > BOUND


def test_equation_8_by_hand():
    # overdrive 1.2 - 0.45 = 0.75 V
    first = -2 * 50e-15 * -0.45 / (0.84e-3 * 0.75 ** 2)                  # 9.5238e-11 s
    second = 50e-15 / (0.84e-3 * 0.75) * math.log((1.5 * 1.2 + 2 * -0.45) / (0.5 * 1.2))   # 7.9365e-11 x ln(1.5)
    hand = first + second                                                # 1.27418e-10 s
    assert hand == pytest.approx(1.27418e-10, rel=1e-4)
    assert relative(rise_delay(VDD, VTP, LOAD, KP), hand) < BOUND

    # kn as the paper's text writes it, a factor of 2, and Vtp taken positive
    with_kn = hand * 0.84e-3 / 1.8e-3
    doubled = 2 * hand
    positive = (-2 * 50e-15 * 0.45 / (0.84e-3 * 1.65 ** 2)
                + 50e-15 / (0.84e-3 * 1.65) * math.log((1.5 * 1.2 + 2 * 0.45) / (0.5 * 1.2)))
    for wrong in (with_kn, doubled, positive):
        assert relative(wrong, hand) > BOUND
        assert relative(rise_delay(VDD, VTP, LOAD, KP), wrong) > BOUND


def test_equation_9_is_the_mean():
    fall, rise = fall_delay(VDD, VTN, LOAD, KN), rise_delay(VDD, VTP, LOAD, KP)
    assert mean_delay(fall, rise) == pytest.approx((6.8105e-11 + 1.27418e-10) / 2, rel=1e-4)


@pytest.mark.parametrize("call, words", [
    (lambda: rise_shape(VDD, 0.45), "PMOS threshold is negative"),
    (lambda: fall_shape(VDD, -0.5), "NMOS threshold is positive"),
])
def test_threshold_of_the_wrong_sign_fails(call, words):
    with pytest.raises(AnalyticError, match=words):
        call()


def test_each_edge_takes_its_own_laws_at_125_C():
    # T/T0 = 398.15 / 298.15, x = T/T0 - 1 = 0.335402
    x = 398.15 / 298.15 - 1
    vtn = 0.518 + -0.215 * x                   # equation 2, 0.445889 V
    vtp = -0.460 - -0.202 * x                  # equation 3, -0.392249 V
    slower_n = (398.15 / 298.15) ** 0.82       # k(T0) / k(T) = (T/T0)^-Ute
    slower_p = (398.15 / 298.15) ** 0.59
    fall = 48.0 * (2 * vtn / (1.2 - vtn) ** 2 + math.log((1.8 - 2 * vtn) / 0.6) / (1.2 - vtn)) * slower_n
    rise = 66.5 * (-2 * vtp / (1.2 + vtp) ** 2 + math.log((1.8 + 2 * vtp) / 0.6) / (1.2 + vtp)) * slower_p
    found = equations(FACTORS)
    assert relative(found.delay("fall", 1.2, 125.0), fall) < BOUND
    assert relative(found.delay("rise", 1.2, 125.0), rise) < BOUND
    assert relative(found.mean(1.2, 125.0), (fall + rise) / 2) < BOUND

    # the edges' drivers swapped
    swapped = Equations({"nmos": found.transistors["pmos"], "pmos": found.transistors["nmos"]}, dict(FACTORS))
    with pytest.raises(AnalyticError):
        swapped.delay("fall", 1.2, 125.0)


# SUPPLY AT THE THRESHOLD
@pytest.mark.parametrize("call, words", [
    (lambda: fall_shape(0.5, 0.5), "at or below the threshold"),
    (lambda: fall_shape(0.3, 0.5), "at or below the threshold"),
    (lambda: rise_shape(0.45, -0.45), "at or below the threshold"),
    (lambda: fall_shape(0.6, 0.5), r"at or below 4\|Vt\|/3 = 0.6667 V"),
    (lambda: rise_shape(0.6, -0.45), r"at or below 4\|Vt\|/3 = 0.6 V"),
    (lambda: fall_shape(0.0, 0.5), "no supply"),
    (lambda: fall_shape(float("nan"), 0.5), "no supply"),
])
def test_supply_without_a_value_fails(call, words):
    with pytest.raises(AnalyticError, match=words):
        call()


def test_supply_just_past_the_limits():
    with pytest.raises(AnalyticError, match=r"4\|Vt\|/3"):
        fall_shape(0.5 + 1e-6, 0.5)
    assert math.isfinite(fall_shape(4 * 0.5 / 3 + 1e-6, 0.5))
    assert math.isfinite(rise_shape(0.6 + 1e-6, -0.45))


def test_supply_below_the_threshold_fails_inside_the_comparison():
    found = equations(FACTORS)
    cold = found.transistors["nmos"].threshold(-40)
    with pytest.raises(AnalyticError, match="equation 7"):
        found.delay("fall", cold, -40)


# FIT
def grid():
    return [(vdd, temp) for temp in analytic.TEMPERATURES_C for vdd in analytic.grid_supplies()]


@pytest.mark.parametrize("edge", analytic.EDGES)
def test_fit_returns_the_factor_from_any_start(edge):
    made = equations(FACTORS)
    shapes = [made.shape(edge, vdd, temp) for vdd, temp in grid()]
    delays = [made.delay(edge, vdd, temp) for vdd, temp in grid()]
    found = [fit_factor(shapes, delays, start) for start in (1e-3, 1.0, 1e4)]
    for factor in found:
        assert factor == pytest.approx(FACTORS[edge], rel=1e-9)


def test_fit_of_scattered_delays_is_the_least_squares_one():
    made = equations(FACTORS)
    shapes = np.array([made.shape("fall", vdd, temp) for vdd, temp in grid()])
    scatter = 1 + 0.1 * np.sin(np.arange(shapes.size))
    delays = FACTORS["fall"] * shapes * scatter
    ratios = shapes / delays
    best = ratios.sum() / (ratios ** 2).sum()
    for start in (1e-3, 1e4):
        assert fit_factor(shapes, delays, start) == pytest.approx(best, rel=1e-9)


@pytest.mark.parametrize("shapes, delays", [
    ([], []),
    ([1.0, 2.0], [1.0]),
    ([1.0, 2.0], [1.0, 0.0]),
    ([1.0, float("nan")], [1.0, 2.0]),
])
def test_fit_of_bad_delays_fails(shapes, delays):
    with pytest.raises(AnalyticError):
        fit_factor(shapes, delays)


# CROSSOVER
def test_roots_found_between_samples_of_opposite_sign():
    supplies = [0.8, 0.9, 1.0, 1.1, 1.2]
    assert analytic.roots_of(lambda vdd: vdd - 0.95, supplies) == [pytest.approx(0.95, abs=1e-9)]
    assert analytic.roots_of(lambda vdd: (vdd - 0.85) * (vdd - 1.15), supplies) == [
        pytest.approx(0.85, abs=1e-9), pytest.approx(1.15, abs=1e-9)]
    assert analytic.roots_of(lambda vdd: vdd + 1, supplies) == []
    assert analytic.roots_of(lambda vdd: round(vdd - 1.0, 9), supplies) == [1.0]


def test_analytic_crossover_starts_past_the_peaks():
    found = equations(FACTORS)
    result = analytic.analytic_crossover(found)
    poles = [found.pole(edge, temp) for edge in analytic.EDGES for temp in (-40.0, 125.0)]
    assert result["search_from_v"] > max(poles)
    (root,) = result["roots_v"]
    assert result["crossover_v"] == root
    assert found.mean(root, 125.0) == pytest.approx(found.mean(root, -40.0), rel=1e-7)

    # just above the pole at -40 C the logarithm turns the cold fall delay down, so f changes sign there
    pole = found.pole("fall", -40.0)
    f = [found.mean(vdd, 125.0) - found.mean(vdd, -40.0) for vdd in (pole + 1e-4, result["search_from_v"])]
    assert f[0] > 0 > f[1]


# INVERTER SIZES
def test_sizes_of_inv_1_from_the_kit(kit):
    sizes = inverter_sizes(kit.netlist)
    assert sizes["nmos"]["model"] == "sg13_lv_nmos" and sizes["pmos"]["model"] == "sg13_lv_pmos"
    assert sizes["nmos"]["width_um"] == pytest.approx(0.74) and sizes["nmos"]["length_um"] == pytest.approx(0.13)
    assert sizes["pmos"]["width_um"] == pytest.approx(1.12) and sizes["pmos"]["length_um"] == pytest.approx(0.13)


def test_sizes_over_a_continued_line_and_a_multiplier():
    sizes = inverter_sizes(CASES / "analytic" / "inverters.spice", "wrapped_inv")
    assert sizes["nmos"]["width_um"] == pytest.approx(1.0) and sizes["nmos"]["length_um"] == pytest.approx(0.18)
    assert sizes["pmos"]["width_um"] == pytest.approx(0.8) and sizes["pmos"]["length_um"] == pytest.approx(0.18)


@pytest.mark.parametrize("cell, words", [
    ("no_length_inv", "gives no l="),
    ("two_nmos_inv", "two NMOS devices"),
    ("missing_inv", "no .subckt missing_inv"),
])
def test_netlist_that_is_no_inverter_fails(cell, words):
    with pytest.raises(Exception, match=words):
        inverter_sizes(CASES / "analytic" / "inverters.spice", cell)


@pytest.mark.parametrize("text, value", [("740.00n", 7.4e-7), ("1.12u", 1.12e-6), ("2", 2.0), ("1meg", 1e6),
                                         ("3.3e-6", 3.3e-6)])
def test_spice_numbers(text, value):
    assert analytic.spice_number(text) == pytest.approx(value)


def test_spice_number_garbled():
    with pytest.raises(AnalyticError, match="not a SPICE number"):
        analytic.spice_number("u740")


# SELF-LOAD FROM THE KIT'S LIBERTY
def test_self_load_from_the_kit_table(kit):
    found = analytic.self_load(kit)
    assert found["transition_ns"] == pytest.approx(0.0186)

    # cell_fall at 0.0186 ns and 0.001, 0.0234, 0.039 pF in the kit's typ_1p20V_25C
    slope, intercept = np.polyfit([0.001, 0.0234, 0.039], [0.0198838, 0.0721482, 0.106608], 1)
    assert found["fall"] == pytest.approx(intercept / slope, rel=1e-6)
    assert 0.005 < found["fall"] < 0.010


# DEVICE RESULT
def device_result(path, kind_entry=None):
    lengths = {"0.13": {"u0_cm2": 250.0, "ute": -0.82, "joint_vt0": 0.518, "in_threshold_law": True,
                        "in_mobility_law": True}}
    data = {"process": "tt", "devices": {
        kind: {"model": f"sg13_lv_{kind}", "cox_f_per_m2": 0.0127, "kt1_v": -0.2, "kt1l_v_um": 0.001,
               "lengths": json.loads(json.dumps(lengths))} for kind in analytic.KINDS}}
    if kind_entry:
        kind_entry(data)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data))
    return data


def run_command(build, capsys):
    status = cli.main(["analytic", "--build", str(build), "--workers", "1"])
    return status, capsys.readouterr().err.strip().splitlines()


@pytest.mark.parametrize("damage, words", [
    ("missing", "no device result"),
    ("garbled", "is not a readable device result"),
    ("no kt1", "no entry 'kt1_v'"),
    ("other process", "process 'ss' in the file of tt"),
    ("text cox", "not a finite number"),
])
def test_missing_or_garbled_device_result_fails(tmp_path, capsys, damage, words):
    path = tmp_path / "build" / "device" / "tt.json"
    if damage == "garbled":
        path.parent.mkdir(parents=True)
        path.write_text('{"process": "tt", "devi')
    elif damage == "no kt1":
        device_result(path, lambda data: data["devices"]["pmos"].pop("kt1_v"))
    elif damage == "other process":
        device_result(path, lambda data: data.update(process="ss"))
    elif damage == "text cox":
        device_result(path, lambda data: data["devices"]["nmos"].update(cox_f_per_m2="12.7m"))
    status, lines = run_command(tmp_path / "build", capsys)
    assert status == cli.EXIT_ERROR
    assert len(lines) == 1 and words in lines[0]
    assert not (tmp_path / "build" / "cache").exists()


@pytest.mark.parametrize("change, words", [
    (lambda law: law.update(in_threshold_law=False, joint_vt0=None), "left out of the joint threshold law"),
    (lambda law: law.update(in_mobility_law=False), "left out of the mobility law"),
    (lambda law: law.pop("ute"), "no entry 'ute'"),
])
def test_length_outside_a_law_fails(tmp_path, change, words):
    data = device_result(tmp_path / "device" / "tt.json",
                         lambda data: change(data["devices"]["nmos"]["lengths"]["0.13"]))
    data["path"] = "tt.json"
    size = {"model": "sg13_lv_nmos", "width_um": 0.74, "length_um": 0.13}
    with pytest.raises(AnalyticError, match=words):
        analytic.transistor(data, "nmos", size)


def test_length_that_the_study_did_not_run_fails(tmp_path):
    data = device_result(tmp_path / "device" / "tt.json")
    data["path"] = "tt.json"
    with pytest.raises(AnalyticError, match="has no length 0.15 um"):
        analytic.transistor(data, "nmos", {"model": "sg13_lv_nmos", "width_um": 0.74, "length_um": 0.15})
    with pytest.raises(AnalyticError, match="is not sg13_lv_pmos"):
        analytic.transistor(data, "nmos", {"model": "sg13_lv_pmos", "width_um": 0.74, "length_um": 0.13})


# WHOLE COMMAND
@pytest.fixture(scope="module")
def compared(tmp_path_factory):
    build = tmp_path_factory.mktemp("analytic")
    assert cli.main(["device", "--process", "tt", "--build", str(build), "--workers", "2"]) == cli.EXIT_BUILT
    assert cli.main(["analytic", "--build", str(build), "--workers", "2"]) == cli.EXIT_BUILT
    return build, json.loads((build / "analytic" / "tt.json").read_text())


def test_command_writes_its_result(compared):
    _, data = compared
    assert data["transition_ns"] == pytest.approx(0.0966) and data["load_pf"] == pytest.approx(0.039)
    assert data["figures"]["analytic_points"] == 90
    assert sorted(data["simulated_ns"]["fall"]) == ["-40", "125", "25"]
    assert all(len(values) == 15 for values in data["simulated_ns"]["rise"].values())
    assert data["run"].startswith("iptherm analytic --build")
    for edge in analytic.EDGES:
        entry = data["edges"][edge]
        assert entry["implied_load_ff"] == pytest.approx(1e3 * entry["factor_ps_v"] * entry["gain_a_per_v2"])
        assert entry["library_load_ff"] == pytest.approx(39.0)


def test_command_errors_agree_with_its_delays(compared):
    _, data = compared
    errors = []
    for temp in ("-40", "25", "125"):
        simulated = np.array(data["simulated_ns"]["fall"][temp])
        model = np.array(data["analytic_ns"]["fall"][temp])
        errors += list(100 * (model - simulated) / simulated)
    assert data["figures"]["analytic_rms_fall_pct"] == pytest.approx(np.sqrt(np.mean(np.square(errors))))
    assert data["figures"]["analytic_worst_fall_pct"] == pytest.approx(max(abs(e) for e in errors))


def test_command_simulated_crossover_is_the_sweep_root(compared):
    _, data = compared
    found = data["crossover"]
    sweep, f = found["sweep_v"], found["simulated"]["f_ps"]
    (root,) = found["simulated"]["roots_v"]
    below = max(index for index, vdd in enumerate(sweep) if vdd <= root)
    assert f[below] * f[below + 1] <= 0
    assert data["figures"]["simulated_crossover_v"] == root


def test_bench_prints_figures_only(compared, capsys):
    build, data = compared
    assert cli.main(["analytic", "--build", str(build), "--workers", "2", "--bench"]) == cli.EXIT_BUILT
    streams = capsys.readouterr()
    lines = streams.out.strip().splitlines()
    assert [line.split(" = ")[0] for line in lines] == list(data["figures"])
    assert all(math.isfinite(float(line.split(" = ")[1])) for line in lines)
    assert streams.err == ""


# MAKE TARGET
def make(tmp_path, device=0, analytic_status=0, report=0):
    calls = tmp_path / "calls"
    calls.touch()
    env = dict(os.environ, FAKE_CALLS=str(calls), FAKE_DEVICE_STATUS=str(device),
               FAKE_ANALYTIC_STATUS=str(analytic_status), FAKE_REPORT_STATUS=str(report))
    run = subprocess.run(["make", "--no-print-directory", "-o", ".venv/ready", "analytic-report", f"PYTHON={FAKE}"],
                         cwd=PROJECT, env=env, capture_output=True, text=True)
    return run.returncode, calls.read_text().splitlines()


@pytest.mark.parametrize("device, analytic_status, report, status, steps", [
    (0, 0, 0, 0, ["cli device --process tt", "cli analytic --process tt", "iptherm.anreport"]),
    (1, 0, 0, 2, ["cli device --process tt"]),
    (0, 1, 0, 2, ["cli device --process tt", "cli analytic --process tt"]),
    (0, 0, 1, 2, ["cli device --process tt", "cli analytic --process tt", "iptherm.anreport"]),
])
def test_analytic_report_target(tmp_path, device, analytic_status, report, status, steps):
    returncode, calls = make(tmp_path, device, analytic_status, report)
    assert returncode == status
    assert len(calls) == len(steps)
    for call, step in zip(calls, steps):
        assert step in call
