import re

import pytest

from iptherm import characterize
from iptherm.cells import SideState
from iptherm.characterize import MAX_DOUBLINGS, MAX_STEP_CUTS, MIN_EDGE_SAMPLES, Arc, CornerRun
from iptherm.engine import EngineError
from iptherm.kit import find_corner

STATE = SideState("A", (), -1)
EDGE_TIME = 24e-12     # the output's 20 to 80% time, set by an internal stage
HEADER = {"slew_upper_threshold_pct_rise": 80.0, "slew_lower_threshold_pct_rise": 20.0,
          "slew_derate_from_library": 1.0}


class Kit:
    header = HEADER


class Engine:
    """Answers each transient from the step in its deck: the edge holds EDGE_TIME / step samples."""

    def __init__(self, settle_after=0):
        self.steps = []
        self.settle_after = settle_after
        self.calls = 0

    def run(self, jobs, return_errors=False):
        self.calls += 1
        answers = []
        for job in jobs:
            points = []
            starts = re.findall(r"^alter @vin\[pwl\] = \[ 0 (\S+) ", job.deck, re.M)
            for start, step in zip(starts, re.findall(r"^tran (\S+) ", job.deck, re.M)):
                step = float(step)
                self.steps.append(step)
                if self.calls <= self.settle_after:
                    points.append(None)
                    continue
                # an inverting arc: the output rises when the input starts high
                points.append({"delay": 1e-10, "slew": EDGE_TIME, "energy": 1e-15, "capacitance": 1e-15,
                               "rising_out": float(start) > 0, "edge_time": EDGE_TIME,
                               "edge_samples": int(EDGE_TIME / step)})
            answers.append(points)
        return answers


def run_one(engine, slew=2.5074):
    run = CornerRun(engine, Kit(), find_corner("typ_1p20V_25C"), ["sg13g2_buf_8"], "/nonexistent")
    at = {"drive": {(0,): 1e-3, (1,): 1e-3}, "supply_leakage": {(0,): 1e-12, (1,): 1e-12}}
    info = {"inputs": ["A"], "nodes": "x a vdd vss", "at": {run.corner.vdd: at}, **at}
    arc = Arc("sg13g2_buf_8", "A", "X", [STATE], [slew], [0.001])
    arc.needed = lambda: [(STATE, slew, 0.001, "rise")]
    run.measure({"sg13g2_buf_8": info}, [arc])
    return arc


def test_coarse_edge_runs_again_with_a_step_from_the_edge():
    engine = Engine()
    arc = run_one(engine)
    assert len(engine.steps) == 2
    assert engine.steps[0] > EDGE_TIME / MIN_EDGE_SAMPLES
    assert engine.steps[1] == pytest.approx(EDGE_TIME / MIN_EDGE_SAMPLES, rel=1e-3)
    assert arc.measured[(STATE.label, 2.5074, 0.001, "rise")]["edge_samples"] >= MIN_EDGE_SAMPLES


def test_fine_enough_edge_runs_once():
    engine = Engine()
    run_one(engine, slew=0.0186)
    assert len(engine.steps) == 1
    assert EDGE_TIME / engine.steps[0] >= MIN_EDGE_SAMPLES


def test_cuts_are_limited_by_count(monkeypatch):
    # a floor above the wanted step keeps the edge coarse, so the point is taken after the last cut
    monkeypatch.setattr(characterize, "MIN_STEP", 2 * EDGE_TIME / MIN_EDGE_SAMPLES)
    engine = Engine()
    arc = run_one(engine)
    assert len(engine.steps) == 1 + MAX_STEP_CUTS
    assert (STATE.label, 2.5074, 0.001, "rise") in arc.measured


def test_unsettled_point_still_fails_after_its_doublings():
    engine = Engine(settle_after=MAX_DOUBLINGS + MAX_STEP_CUTS + 1)
    with pytest.raises(EngineError, match=f"did not settle after {MAX_DOUBLINGS} doublings"):
        run_one(engine)
    assert len(engine.steps) == MAX_DOUBLINGS + 1


# PROGRESS
def test_a_line_per_finished_arc():
    lines = []
    run = CornerRun(Engine(), Kit(), find_corner("typ_1p20V_25C"), ["sg13g2_buf_8"], "/nonexistent",
                    progress=lines.append)
    at = {"drive": {(0,): 1e-3, (1,): 1e-3}, "supply_leakage": {(0,): 1e-12, (1,): 1e-12}}
    info = {"inputs": ["A"], "nodes": "x a vdd vss", "at": {run.corner.vdd: at}, **at}
    arcs = []
    for slew in (0.0186, 0.0576):
        arc = Arc("sg13g2_buf_8", "A", "X", [STATE], [slew, 2 * slew], [0.001, 0.002])
        arcs.append(arc)
    run.refine({"sg13g2_buf_8": info}, arcs)
    assert len(lines) == 2
    assert lines[0].endswith("1 of 2 arcs done, 1 left") and lines[1].endswith("2 of 2 arcs done, 0 left")
    assert "sg13g2_buf_8 A 2x2 after 0 rounds" in lines[0]
