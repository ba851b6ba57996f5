import math
import re

import pytest

from iptherm import crossover
from iptherm.cells import SideState
from iptherm.crossover import (COLD, HIGH_MV, HOT, LOW_MV, MAX_STEPS, TOLERANCE, Bisection, Point, Study,
                               StudyError)
from iptherm.engine import EngineError

LOW, HIGH = LOW_MV / 1000, HIGH_MV / 1000
INVERTER = "sg13g2_inv_1"
INVERTER_STATE = SideState("A", (), -1)


def bisect(f, low=LOW, high=HIGH):
    """A Bisection driven the way Study.bisect drives it."""
    search = Bisection(low, high)
    search.ends(f(low), f(high))
    for _ in range(MAX_STEPS + 2):
        supply = search.next_supply()
        if supply is None:
            return search
        search.take(f(supply))
    raise AssertionError("the bisection asked for more supplies than its step limit")


def sweep(f):
    supplies = crossover.sweep_supplies()
    return crossover.sign_changes(supplies, [f(vdd) for vdd in supplies])


def curved(root):
    """A smooth, lopsided f in ns with one root; it rises through the root."""
    return lambda vdd: 0.04 * (vdd - root) * (1 + 2 * vdd) + 0.01 * (vdd - root) ** 2


# SWEEP SUPPLIES
def test_sweep_supplies_span_the_range_in_10_mV():
    supplies = crossover.sweep_supplies()
    assert supplies[0] == 0.6 and supplies[-1] == 1.65
    assert len(supplies) == 106
    assert supplies.count(0.9) == 1


# ONE ROOT
@pytest.mark.parametrize("root", [0.873, 1.4417])
@pytest.mark.parametrize("sign", [1, -1], ids=["rising", "falling"])
def test_one_root_by_both_methods(root, sign):
    f = lambda vdd: sign * curved(root)(vdd)
    search = bisect(f)
    assert search.status == "root"
    assert search.root == pytest.approx(root, abs=1e-3)
    roots = sweep(f)
    assert len(roots) == 1
    assert roots[0] == pytest.approx(root, abs=0.5e-3)
    assert crossover.classify(roots) == "one"


def test_bisection_stops_once_the_bracket_is_under_a_millivolt():
    search = bisect(curved(0.873))
    bracket = (HIGH - LOW) / 2 ** search.steps
    assert bracket <= TOLERANCE < 2 * bracket
    assert search.steps <= MAX_STEPS
    assert len(search.points) == search.steps + 2


def test_bisection_never_takes_more_than_its_step_limit(monkeypatch):
    monkeypatch.setattr(crossover, "TOLERANCE", 1e-9)
    search = bisect(curved(0.873))
    assert search.steps == MAX_STEPS
    assert search.status == "root"
    assert search.root == pytest.approx(0.873, abs=(HIGH - LOW) / 2 ** MAX_STEPS)


# TWO ROOTS AND NONE
def test_two_roots():
    f = lambda vdd: (vdd - 0.81) * (vdd - 1.37)
    roots = sweep(f)
    assert roots == [pytest.approx(0.81, abs=0.5e-3), pytest.approx(1.37, abs=0.5e-3)]
    assert crossover.classify(roots) == "2 sign changes"
    search = bisect(f)
    assert search.status == "no sign change at the ends"
    assert search.root is None
    assert search.steps == 0


@pytest.mark.parametrize("sign", [1, -1], ids=["hot slower", "cold slower"])
def test_no_root(sign):
    f = lambda vdd: sign * (0.002 + 0.01 * vdd)
    roots = sweep(f)
    assert roots == []
    assert crossover.classify(roots) == "none in range"
    search = bisect(f)
    assert search.status == "no sign change at the ends"
    assert search.root is None


# ROOTS AT THE ENDS
@pytest.mark.parametrize("root", [0.6, 1.65])
def test_root_exactly_at_an_end(root):
    f = lambda vdd: 0.03 * (vdd - root)
    assert sweep(f) == [root]
    search = bisect(f)
    assert (search.status, search.root, search.steps) == ("root", root, 0)


@pytest.mark.parametrize("root", [0.6004, 1.6496])
def test_root_just_inside_an_end(root):
    f = curved(root)
    roots = sweep(f)
    assert roots == [pytest.approx(root, abs=0.5e-3)]
    assert LOW < roots[0] < HIGH
    search = bisect(f)
    assert search.root == pytest.approx(root, abs=1e-3)


# ROOT AT A SAMPLE
def test_root_exactly_at_a_sweep_point():
    f = lambda vdd: 0.03 * (vdd - 0.9) * (1 + vdd)
    assert sweep(f) == [0.9]


def test_run_of_zeros_gives_its_middle():
    supplies = [0.6, 0.61, 0.62, 0.63, 0.64]
    assert crossover.sign_changes(supplies, [-2.0, 0.0, 0.0, 0.0, 1.0]) == [0.62]


def test_root_exactly_at_a_bisection_middle():
    middle = 0.5 * (LOW + HIGH)
    search = bisect(lambda vdd: 0.03 * (vdd - middle))
    assert (search.status, search.root, search.steps) == ("root", middle, 1)


def test_touch_is_no_root():
    assert sweep(lambda vdd: (vdd - 0.9) ** 2) == []
    assert crossover.sign_changes([0.6, 0.61, 0.62], [1.0, 0.0, 3.0]) == []


# GARBLED INPUT
@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
def test_non_finite_sample_fails_the_sweep(bad):
    with pytest.raises(StudyError, match="not a finite number"):
        crossover.sign_changes([0.6, 0.61, 0.62], [-1.0, bad, 1.0])


@pytest.mark.parametrize("supplies, values", [([0.6, 0.61, 0.62], [-1.0, 1.0]), ([0.6], [1.0]), ([], [])],
                         ids=["short values", "one sample", "empty"])
def test_mismatched_or_short_sweep_fails(supplies, values):
    with pytest.raises(StudyError):
        crossover.sign_changes(supplies, values)


def test_sweep_of_zeros_fails():
    with pytest.raises(StudyError, match="zero at every supply"):
        crossover.sign_changes([0.6, 0.61], [0.0, 0.0])


@pytest.mark.parametrize("ends", [(math.nan, 1.0), (-1.0, math.inf), (None, 1.0)])
def test_non_finite_end_fails_the_bisection(ends):
    with pytest.raises(StudyError, match="not a finite number"):
        Bisection(LOW, HIGH).ends(*ends)


@pytest.mark.parametrize("bad", [math.nan, -math.inf, None])
def test_non_finite_step_fails_the_bisection(bad):
    search = Bisection(LOW, HIGH)
    search.ends(-1.0, 1.0)
    search.next_supply()
    with pytest.raises(StudyError, match="not a finite number"):
        search.take(bad)


# SLOPES
def test_slope_values_keep_edge_and_sign():
    hot = {"rise": 0.3125, "fall": 0.2210}
    cold = {"rise": 0.2750, "fall": 0.2480}
    values = crossover.slope_values(hot, cold)
    assert values["rise"] == pytest.approx(0.0375)
    assert values["fall"] == pytest.approx(-0.0270)
    assert values["mean"] == pytest.approx(0.5 * (0.0375 - 0.0270))


# PICKS
ORDERS = pytest.mark.parametrize("order", [1, -1], ids=["as given", "reversed"])


@ORDERS
def test_slowest_state_by_mean_delay(order):
    # B1 has the slowest single edge, but A1 the slowest mean of rise and fall
    delays = {"A1": (0.140, 0.170), "B1": (0.180, 0.120), "none": (0.101, 0.099)}
    assert crossover.slowest_state(dict(list(delays.items())[::order])) == "A1"


@ORDERS
def test_slowest_arc_by_mean_delay(order):
    # B has the slowest single edge, but A the slowest mean
    arcs = [{"pin": "A", "reference_delay_ns": [0.080, 0.061]},
            {"pin": "B", "reference_delay_ns": [0.052, 0.086]}]
    assert crossover.slowest_arc(arcs[::order])["pin"] == "A"


def test_empty_picks_fail():
    with pytest.raises(StudyError):
        crossover.slowest_state({})
    with pytest.raises(StudyError):
        crossover.slowest_arc([])


def cell_arc(pin, delays, crossover_v=None):
    mean = {"sweep": "none in range", "bisection": "no sign change at the ends"}
    if crossover_v is not None:
        mean = {"sweep": "one", "bisection": "root", "crossover_v": crossover_v}
    return {"cell": "sg13g2_o21ai_1", "pin": pin, "reference_delay_ns": delays, "slopes": {"mean": mean}}


@ORDERS
def test_cell_without_crossover_on_its_slowest_arc_is_not_found(order):
    arcs = [cell_arc("A1", [0.071, 0.083], crossover_v=0.914), cell_arc("B1", [0.089, 0.077])]
    (record,) = crossover.cell_records(arcs[::order], ["sg13g2_o21ai_1"])
    assert record["slowest_arc"] == "B1"
    assert record["found_by_both"] is False
    assert record["crossover_v"] is None
    assert "none in range" in record["why_none"]


@ORDERS
def test_cell_takes_its_slowest_arc_crossover(order):
    arcs = [cell_arc("A1", [0.071, 0.083], crossover_v=0.914), cell_arc("B1", [0.089, 0.077], 0.958)]
    (record,) = crossover.cell_records(arcs[::order], ["sg13g2_o21ai_1"])
    assert (record["slowest_arc"], record["crossover_v"], record["found_by_both"]) == ("B1", 0.958, True)


def test_cell_without_arcs_fails():
    with pytest.raises(StudyError):
        crossover.cell_records([cell_arc("A1", [0.071, 0.083], 0.914)], ["sg13g2_o21ai_1", "sg13g2_inv_1"])


# ARC RECORD
def arc_record_for(f, number=0):
    supplies = crossover.sweep_supplies()
    values = [f(vdd) for vdd in supplies]
    slopes = [{"rise": value, "fall": value, "mean": value} for value in values]
    delays = {vdd: {COLD: {"rise": 0.1, "fall": 0.1}, HOT: {"rise": 0.1 + value, "fall": 0.1 + value}}
              for vdd, value in zip(supplies, values)}
    searches = {(number, slope): bisect(f) for slope in crossover.SLOPES}
    point = Point(INVERTER, "A", "Y", INVERTER_STATE, 0.0966, 0.0066)
    return crossover.arc_record(point, {"none": (0.1, 0.1)}, slopes, delays, searches, number, supplies)


def test_arc_record_claims_one_crossover_found_by_both():
    record = arc_record_for(curved(0.873))
    slope = record["slopes"]["mean"]
    assert slope["crossover_v"] == slope["bisection_v"]
    assert slope["difference_mv"] == pytest.approx(1e3 * abs(slope["bisection_v"] - slope["sweep_roots_v"][0]))
    assert slope["difference_mv"] < 1


def test_arc_record_claims_nothing_where_the_sweep_sees_three_roots():
    # the ends differ in sign, so the bisection finds one of the three
    record = arc_record_for(lambda vdd: (vdd - 0.7) * (vdd - 1.0) * (vdd - 1.4))
    slope = record["slopes"]["rise"]
    assert slope["bisection"] == "root"
    assert slope["sweep"] == "3 sign changes"
    assert "crossover_v" not in slope and "difference_mv" not in slope


# STUDY WITH A STUB ENGINE
ROOTS = {"rise": 0.83, "fall": 1.02}


def model_delay(edge, vdd, temp):
    """Output delay in s; hot is faster below the edge's root and slower above it."""
    return 1e-12 * (40 / vdd + 0.2 * (temp - 25) * (vdd - ROOTS[edge]) * (1 + vdd))


class Engine:
    """Answers sg13g2_inv_1's analysis and transients from model_delay; fails or stalls chosen decks."""
    kit_digest = "0" * 64

    def __init__(self, fail=None, stall=None):
        self.fail = fail        # (kind, temp, vdd) of decks that fail
        self.stall = stall      # (temp, vdd) of transients that never settle
        self.labels = []

    def run(self, jobs, return_errors=False):
        answers = []
        for job in jobs:
            temp = float(re.search(r"^\.temp (\S+)$", job.deck, re.M).group(1))
            supplies = {spec["vdd"] for spec in job.points}
            self.labels.append(job.label)
            if self.fail and self.fail[0] == job.kind and self.fail[1] == temp and self.fail[2] in supplies:
                error = EngineError(f"{job.label}: ngspice exited with 1\ndeck: /build/failed/{job.label}/deck.sp")
                if not return_errors:
                    raise error
                answers.append(error)
            elif job.kind == "static":
                answers.append([{"levels": {name: int(not any(spec["inputs"].values())) for name in spec["outputs"]},
                                 "stages": {net: 0 for net in spec["stages"]},
                                 "leakage": 1e-12, "supply_leakage": 1e-12} for spec in job.points])
            elif job.kind == "drive":
                answers.append([{"current": 2e-4 * spec["vdd"]} for spec in job.points])
            elif job.kind == "ring":
                # seven stages, each the mean of the two edges, on a fixed 1 ns that keeps it positive
                answers.append([{"period": 1e-9 + 7 * (model_delay("rise", spec["vdd"], temp)
                                                       + model_delay("fall", spec["vdd"], temp))}
                                for spec in job.points])
            else:
                answers.append([self.transition(spec, temp) for spec in job.points])
        return answers

    def transition(self, spec, temp):
        if self.stall == (temp, spec["vdd"]):
            return None
        rising_out = (spec["edge"] == "rise") == (spec["sense"] > 0)
        delay = model_delay("rise" if rising_out else "fall", spec["vdd"], temp)
        return {"delay": delay, "slew": 2 * delay, "energy": 1e-15, "capacitance": 1e-15,
                "rising_out": rising_out, "edge_time": 1e-11, "edge_samples": 100}


@pytest.fixture
def inverter_point(kit):
    return Point(INVERTER, "A", "Y", INVERTER_STATE, kit.header["index_1"][1], kit.load_index(INVERTER)[2])


def test_study_sweep_keeps_edges_and_temperatures_apart(kit, inverter_point):
    study = Study(Engine(), kit, "tt", [INVERTER])
    supplies = crossover.sweep_supplies()
    slopes, delays = study.sweep([inverter_point], supplies)
    at = supplies.index(0.9)
    assert delays[0][0.9][HOT]["rise"] == pytest.approx(1e9 * model_delay("rise", 0.9, HOT))
    assert delays[0][0.9][COLD]["fall"] == pytest.approx(1e9 * model_delay("fall", 0.9, COLD))
    # below both roots the hot corner is the faster one
    assert slopes[0][0]["rise"] < 0 and slopes[0][0]["fall"] < 0
    assert slopes[0][at]["rise"] > 0 > slopes[0][at]["fall"]
    for edge, root in ROOTS.items():
        roots = crossover.sign_changes(supplies, [entry[edge] for entry in slopes[0]])
        assert roots == [pytest.approx(root, abs=0.5e-3)]


def test_study_bisection_finds_each_edge(kit, inverter_point):
    searches = Study(Engine(), kit, "tt", [INVERTER]).bisect([inverter_point])
    assert searches[(0, "rise")].root == pytest.approx(ROOTS["rise"], abs=1e-3)
    assert searches[(0, "fall")].root == pytest.approx(ROOTS["fall"], abs=1e-3)
    assert searches[(0, "mean")].root == pytest.approx(0.5 * sum(ROOTS.values()), abs=1e-3)
    assert all(search.steps <= MAX_STEPS for search in searches.values())


def test_whole_study_reports_the_mean_crossover(kit):
    result = crossover.run_study(Engine(), kit, "tt", [INVERTER])
    (arc,) = result["arcs"]
    for edge, root in ROOTS.items():
        assert arc["slopes"][edge]["crossover_v"] == pytest.approx(root, abs=1e-3)
    (cell,) = result["cells"]
    assert cell["found_by_both"] is True
    assert cell["crossover_v"] == pytest.approx(0.5 * sum(ROOTS.values()), abs=1e-3)
    assert result["figures"]["cells_found"] == result["figures"]["cells"] == 1
    assert result["figures"]["worst_difference_mv"] < 1
    assert result["ring"]["crossover_v"] == pytest.approx(0.5 * sum(ROOTS.values()), abs=1e-3)
    assert result["figures"]["ring_crossover_v"] == result["ring"]["crossover_v"]


def test_no_crossover_at_all_leaves_the_agreement_out(kit, monkeypatch):
    monkeypatch.setitem(ROOTS, "rise", 2.0)
    monkeypatch.setitem(ROOTS, "fall", 2.2)
    result = crossover.run_study(Engine(), kit, "tt", [INVERTER])
    assert "worst_difference_mv" not in result["figures"]
    assert result["figures"]["cells_found"] == 0 and result["ring"]["crossover_v"] is None


# FAILED RUNS
@pytest.mark.parametrize("kind", ["transition", "static", "drive"])
def test_failed_deck_at_one_supply_fails_the_sweep_and_names_it(kit, inverter_point, kind):
    engine = Engine(fail=(kind, HOT, 0.9))
    with pytest.raises(StudyError, match=re.escape("deck: /build/failed/sg13g2_inv_1/crossover_typ_0p60V_125C/")):
        Study(engine, kit, "tt", [INVERTER]).sweep([inverter_point], [0.6, 0.9, 1.2])


def test_failed_deck_at_one_bisection_step_fails_the_study(kit, inverter_point):
    middle = 0.5 * (LOW + HIGH)
    engine = Engine(fail=("transition", COLD, middle))
    with pytest.raises(StudyError, match=re.escape("deck: /build/failed/sg13g2_inv_1/crossover_typ_0p60V_m40C/A/")):
        Study(engine, kit, "tt", [INVERTER]).bisect([inverter_point])


def test_point_that_never_settles_fails_the_sweep(kit, inverter_point):
    # the study stops rather than interpolate between 0.6 and 1.2 V
    engine = Engine(stall=(HOT, 0.9))
    with pytest.raises((StudyError, EngineError), match="did not settle"):
        Study(engine, kit, "tt", [INVERTER]).sweep([inverter_point], [0.6, 0.9, 1.2])
