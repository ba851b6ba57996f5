import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import load_script
from iptherm import characterize
from iptherm.cells import SideState

BENCH = Path(__file__).resolve().parent.parent / "bench"
STATE = SideState("A", (), -1)


@pytest.fixture(scope="module")
def profile():
    sys.path.insert(0, str(BENCH))
    return load_script(BENCH / "spiceprofile.py", "spiceprofile")


@pytest.fixture(scope="module")
def levers(profile):
    sys.modules.setdefault("spiceprofile", profile)
    return load_script(BENCH / "levers.py", "levers_bench")


def block(timepoints, iterations):
    lines = [f"Total elapsed time (seconds) = {0.01 * timepoints}", f"Transient timepoints = {timepoints}",
             f"Accepted timepoints = {timepoints}", "Rejected timepoints = 0",
             f"Total iterations = {iterations + 6}", f"Transient iterations = {iterations}",
             "Total analysis time (seconds) = 0.02", "Transient analysis time = 0.019",
             "Transient load time = 0.015", "Transient factor time = 0.001", "Transient solve time = 0.0005",
             "Transient trunc time = 0.0001"]
    return "\n".join(lines) + "\n"


# RUSAGE COUNTERS
def test_counters_in_order(profile):
    values = profile.counters("noise\n" + block(100, 240) + "more\n" + block(230, 560))
    assert [entry["timepoints"] for entry in values] == [100, 230]
    assert [entry["tran_iterations"] for entry in values] == [240, 560]


def test_counter_missing_fails(profile):
    garbled = block(100, 240).replace("Transient load time", "Transient lode time")
    with pytest.raises(profile.ProfileError, match="load"):
        profile.counters(garbled)


# PHASES
def wave(settle_index, band):
    """Output rising from 0 to 1 V over samples 10 to settle_index, where it comes within band of the rail."""
    t = np.arange(40) * 1e-12
    v = np.zeros(40)
    v[10:settle_index] = np.linspace(0.05, 0.9, settle_index - 10)
    v[settle_index:] = 1.0 - band
    return {"time": t, "v(y)": v}


@pytest.mark.parametrize("band, after", [(0.0099, 20), (0.0101, 0)])
def test_settled_phase_just_inside_and_past_the_band(profile, band, after):
    counts = profile.phases(wave(20, band), {"output": "y", "vdd": 1.0, "t0": 5e-12 - 1e-15})
    assert counts["quiet"] == 5
    assert counts["before"] == 5
    assert counts["after"] == after
    assert sum(counts.values()) == 40


# STEP RULE
def step_info(current):
    at = {"drive": {(0,): current, (1,): current}}
    return {"inputs": ["A"], "at": {1.2: at}}


@pytest.mark.parametrize("current, slew, rule", [
    (2.9e-4, 0.01, "tau"),            # tau 25 ps over a 1.7 ps tenth of the ramp, tau/20 under its sixth
    (1e-2, 0.1, "ramp/10"),           # tau 0.7 ps under a 17 ps tenth of the ramp
    (1e-6, 0.05, "ramp/6"),           # tau 7.2 ns: tau/20 beyond a 14 ps sixth of the ramp
    (1e-7, 2.5, "20 ps cap"),         # a sixth of a 4.2 ns ramp, past the cap
    (1e-1, 0.0001, "0.1 ps floor"),   # tau 0.07 ps
])
def test_step_rule_names_the_term_that_set_the_step(profile, current, slew, rule):
    point = (slew, 0.001, "rise", 1, None, 1.2)
    assert profile.step_rule(step_info(current), "A", STATE, point, 1 / 0.6)[0] == rule


@pytest.mark.parametrize("factor, rule", [(0.999, "tau"), (1.001, "ramp/10")])
def test_step_rule_just_either_side_of_tau_against_the_ramp(profile, factor, rule):
    current = 2.9e-4
    tau = (0.001e-12 + characterize.SELF_LOAD) * 1.2 / current
    slew = 10 * tau * factor * 0.6 * 1e9      # a tenth of the ramp at factor times tau
    point = (slew, 0.001, "rise", 1, None, 1.2)
    assert profile.step_rule(step_info(current), "A", STATE, point, 1 / 0.6)[0] == rule


def test_forced_step_is_a_rerun(profile):
    point = (0.1, 0.001, "rise", 1, 1e-13, 1.2)
    assert profile.step_rule(step_info(1e-4), "A", STATE, point, 1 / 0.6) == ("rerun", 1e-13)
    capped = (0.1, 0.001, "rise", 1, 3e-11, 1.2)
    assert profile.step_rule(step_info(1e-4), "A", STATE, capped, 1 / 0.6) == ("rerun", characterize.MAX_STEP)


@pytest.mark.parametrize("current, slew", [(2.9e-4, 0.01), (1e-2, 0.1), (1e-6, 0.05), (1e-7, 2.5), (1e-1, 0.0001)])
def test_step_rule_gives_the_step_of_the_deck(profile, current, slew):
    class Kit:
        header = {"slew_upper_threshold_pct_rise": 80.0, "slew_lower_threshold_pct_rise": 20.0,
                  "slew_derate_from_library": 1.0}
    from iptherm import kit as kitmod
    run = characterize.CornerRun(None, Kit(), kitmod.find_corner("typ_1p20V_25C"), ["sg13g2_inv_1"], "/nonexistent")
    info = step_info(current)
    point = (slew, 0.001, "rise", 1, None, 1.2)
    lines, _, _, _ = run._edge(info, "A", STATE, point, False)
    written = float(next(line for line in lines if line.startswith("tran ")).split()[1])
    assert profile.step_rule(info, "A", STATE, point, run.ramp_per_slew)[1] == pytest.approx(written, rel=1e-3)


# END AT SETTLE
def edge(band, ramp_done=True):
    t = np.arange(30) * 1e-12
    vin = np.clip(np.arange(30) / 10.0, 0, 1.0) if ramp_done else np.clip(np.arange(30) / 40.0, 0, 1.0)
    vout = np.zeros(30)
    vout[12:20] = np.linspace(0.1, 0.9, 8)
    vout[20:] = 1.0 - band
    return {"time": t, "v(a)": vin, "v(y)": vout}


SPEC = {"input": "a", "output": "y", "vdd": 1.0, "edge": "rise"}


@pytest.mark.parametrize("band, length", [(0.0099, 21), (0.0101, None)])
def test_cut_just_inside_and_past_the_band(levers, band, length):
    cut = levers.settled_cut(edge(band), SPEC, 0.01)
    assert (cut is None) if length is None else len(cut["time"]) == length


def test_cut_waits_for_the_ramp(levers):
    assert levers.settled_cut(edge(0.0, ramp_done=False), SPEC, 0.01) is None


# WORST AND PARALLEL
def result(delay, slew, energy, capacitance):
    return {"delay": delay, "slew": slew, "energy": energy, "capacitance": capacitance}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_each_figure_over_points(levers, order):
    pairs = {
        "a": (result(100e-12, 50e-12, 1e-15, 2e-15), result(101e-12, 50e-12, 1.02e-15, 2e-15)),
        "b": (result(10e-12, 50e-12, 1e-15, 2e-15), result(10e-12, 51e-12, 1e-15, 2.1e-15)),
    }
    pairs = dict(list(pairs.items())[::order])
    figures = levers.worst(pairs, {"a": 2e-15, "b": 2e-15})
    assert figures["timing"] == pytest.approx(40.0)      # 1 ps over 5% of 50 ps
    assert figures["energy"] == pytest.approx(1.0)       # 0.02 fJ over a 2 fJ cycle
    assert figures["capacitance"] == pytest.approx(5.0)


def record(y, step, stop):
    return {"step": step, "stop": stop, "y": y}


@pytest.mark.parametrize("order", [1, -1])
def test_parallel_ratio_by_hand(levers, order):
    # one run each: 10 + 20 = 30 steps; together: two instances over 40 at the step of 1
    points = {("c", "A", "s", 0.1, 0.001, "rise"): record(0.001, 1.0, 10.0),
              ("c", "A", "s", 0.1, 0.1, "rise"): record(0.1, 2.0, 40.0)}
    points = dict(list(points.items())[::order])
    assert levers.parallel_ratio(points) == pytest.approx(80 / 30)


def test_parallel_ratio_of_single_loads_is_none(levers):
    assert levers.parallel_ratio({("c", "A", "s", 0.1, 0.001, "rise"): record(0.001, 1.0, 10.0)}) is None


def test_quiet_steps_restored_after_the_long_start(levers):
    quiet = characterize.QUIET_STEPS

    class Stub(levers.LongQuiet):
        def __init__(self):
            pass

    seen = []
    original = characterize.CornerRun._edge
    characterize.CornerRun._edge = lambda self, *args: seen.append(characterize.QUIET_STEPS)
    try:
        Stub()._edge(None, "A", STATE, None, False)
    finally:
        characterize.CornerRun._edge = original
    assert seen == [levers.LONG_QUIET]
    assert characterize.QUIET_STEPS == quiet
