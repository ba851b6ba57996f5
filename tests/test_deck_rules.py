import re

import pytest

from iptherm import characterize
from iptherm import kit as kitmod
from iptherm.cells import SideState
from iptherm.characterize import POINTS_PER_DECK, QUIET_STEPS, Arc, CornerRun
from iptherm.engine import Engine

STATE = SideState("A", (), -1)
HEADER = {"slew_upper_threshold_pct_rise": 80.0, "slew_lower_threshold_pct_rise": 20.0,
          "slew_derate_from_library": 1.0}


class Kit:
    header = HEADER


class Counting:
    """Answers every transient as settled, and keeps the number of transients of each deck."""

    def __init__(self):
        self.decks = []

    def run(self, jobs, return_errors=False):
        answers = []
        for job in jobs:
            count = len(re.findall(r"^tran ", job.deck, re.M))
            self.decks.append(count)
            answers.append([{"delay": 1e-10, "slew": 1e-10, "energy": 1e-15, "capacitance": 1e-15,
                             "rising_out": True, "edge_time": 1e-10, "edge_samples": 100}] * count)
        return answers


def decks_for(points):
    engine = Counting()
    run = CornerRun(engine, Kit(), kitmod.find_corner("typ_1p20V_25C"), ["sg13g2_inv_1"], "/nonexistent")
    at = {"drive": {(0,): 1e-4, (1,): 1e-4}, "supply_leakage": {(0,): 1e-12, (1,): 1e-12}}
    info = {"inputs": ["A"], "nodes": "y a vdd vss", "at": {run.corner.vdd: at}, **at}
    loads = [0.001 + 0.0001 * k for k in range(points)]
    arc = Arc("sg13g2_inv_1", "A", "Y", [STATE], [0.0966], loads)
    arc.needed = lambda: [(STATE, 0.0966, load, "rise") for load in loads]
    run.measure({"sg13g2_inv_1": info}, [arc])
    assert len(arc.measured) == points
    return engine.decks


@pytest.mark.parametrize("points, decks", [(POINTS_PER_DECK, [POINTS_PER_DECK]),
                                           (POINTS_PER_DECK + 1, [POINTS_PER_DECK, 1])])
def test_a_side_state_fills_a_deck_before_it_takes_another(points, decks):
    assert POINTS_PER_DECK == 192
    assert decks_for(points) == decks


def test_ramp_starts_after_the_quiet_steps(tmp_path):
    engine = Counting()
    run = CornerRun(engine, Kit(), kitmod.find_corner("typ_1p20V_25C"), ["sg13g2_inv_1"], "/nonexistent")
    at = {"drive": {(0,): 1e-4, (1,): 1e-4}, "supply_leakage": {(0,): 1e-12, (1,): 1e-12}}
    info = {"inputs": ["A"], "nodes": "y a vdd vss", "at": {run.corner.vdd: at}, **at}
    lines, start, _, _ = run._edge(info, "A", STATE, (0.0966, 0.001, "rise", 1, None, 1.2), False)
    step = float(re.search(r"^tran (\S+) ", "\n".join(lines), re.M).group(1))
    assert QUIET_STEPS == 2
    assert start == pytest.approx(QUIET_STEPS * step, rel=1e-3)
    ramp = re.search(r"pwl\] = \[ 0 0 (\S+) 0 (\S+) 1.2 \]", "\n".join(lines))
    assert float(ramp.group(1)) == pytest.approx(start, rel=1e-6)


# ngspice reaches its full step within about two steps of the start, so the samples from the ramp on
# are those of a longer quiet start
@pytest.mark.parametrize("cell", ["sg13g2_inv_1", "sg13g2_a22oi_1"])
def test_short_quiet_start_measures_as_the_long_one(tmp_path, monkeypatch, cell):
    kit = kitmod.Kit()
    corner = kitmod.find_corner("typ_1p20V_25C")
    xs = [kit.header["index_1"][0], kit.header["index_1"][-1]]
    ys = [kit.load_index(cell)[0], kit.load_index(cell)[-1]]
    measured = {}
    for quiet in (QUIET_STEPS, 10):
        monkeypatch.setattr(characterize, "QUIET_STEPS", quiet)
        with Engine(kit, build=tmp_path / f"quiet-{quiet}", workers=2) as engine:
            run = CornerRun(engine, kit, corner, [cell], None)
            infos = run.analyse([cell])
            info = infos[cell]
            arc = Arc(cell, info["inputs"][0], info["outputs"][0], info["arcs"][info["inputs"][0]][:1], xs, ys)
            arc.needed = lambda arc=arc: [(arc.states[0], x, y, edge) for x in xs for y in ys
                                          for edge in ("rise", "fall")]
            run.measure(infos, [arc])
            assert not arc.failed
            measured[quiet] = arc.measured
    short, long = measured[QUIET_STEPS], measured[10]
    assert short.keys() == long.keys()
    for key, result in long.items():
        other = long[key[:3] + ("fall" if key[3] == "rise" else "rise",)]
        cycle = abs(result["energy"]) + abs(other["energy"])
        for name in ("delay", "slew", "capacitance"):
            assert short[key][name] == pytest.approx(result[name], rel=1e-5), (key, name)
        assert abs(short[key]["energy"] - result["energy"]) <= 1e-5 * cycle, key
