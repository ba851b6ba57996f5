import json
from pathlib import Path

import pytest

from conftest import load_script

PROJECT = Path(__file__).resolve().parent.parent
SCRIPT = PROJECT / "bench" / "run.py"


@pytest.fixture(scope="module")
def bench():
    return load_script(SCRIPT, "bench_run")


def arc(pin, xs, ys, states=1, rounds=1, transients=0, ratio=0.5):
    return {"pin": pin, "index_1": [0.1 * k for k in range(xs)], "index_2": [0.01 * k for k in range(ys)],
            "rounds": rounds, "transients": transients, "worst_probe": {"ratio": ratio},
            "states": [{"label": f"s{k}"} for k in range(states)]}


# TABLE POINTS
def test_table_points_are_grid_times_states(bench):
    result = {"arcs": [arc("A", 12, 10, states=1), arc("B", 7, 8, states=3)]}
    assert bench.table_points(result) == 12 * 10 + 7 * 8 * 3
    assert bench.side_states(result) == 4


def test_row_splits_transients_per_state(bench):
    row = bench.arc_row("typ_1p20V_25C", "sg13g2_o21ai_1", arc("B1", 3, 2, states=2, transients=40, ratio=0.86))
    assert row[3:8] == (2, "3x2", 1, 20, 8)
    assert row[8] == pytest.approx(86)


@pytest.mark.parametrize("first, second", [((12, 10), (7, 7)), ((7, 7), (12, 10))])
def test_points_over_corners_count_each_corner(bench, first, second):
    # the same cell at two corners, keyed alike in the results
    parts = []
    for xs, ys in (first, second):
        result = {"arcs": [arc("A", xs, ys)]}
        parts.append(bench.Run(cpu=1.0, results={"sg13g2_inv_1": result}, points=bench.table_points(result)))
    total = bench.combine(parts)
    assert bench.points_of(total) == 12 * 10 + 7 * 7
    assert bench.per(total.cpu, bench.points_of(total)) == f"{2 / 169:.3f}"


def test_earlier_costs_read_from_the_release_table(bench):
    text = "\n".join(["Run: `python bench/run.py --workers 2` on commit abc1234.", "", "## Release cells, new code", "",
                      "| corner | wall s | CPU s | ngspice share | decks | transients | table points | CPU s per table point |",
                      "|---|---|---|---|---|---|---|---|",
                      "| typ_1p20V_25C | 534.2 | 1026.2 | 95% | 440 | 31938 | 4006 | 0.256 |", ""])
    run_line, costs = bench.earlier_costs(text)
    assert run_line.startswith("Run: `python bench/run.py")
    assert costs == {"typ_1p20V_25C": (1026.2, 4006)}
    assert bench.earlier_costs("## Release cells, new code\n") is None


# CAP AND ROUNDS
@pytest.mark.parametrize("xs, ys", [(12, 10), (10, 12)])
def test_cap_on_either_axis(bench, xs, ys):
    assert bench.capped([arc("A", xs, ys), arc("B", 11, 11)]) == 1


def test_all_rounds(bench):
    assert bench.full_rounds([arc("A", 5, 5, rounds=3), arc("B", 5, 5, rounds=2)]) == 1


def test_same_axes(bench):
    assert bench.same_axes(arc("A", 5, 6), arc("A", 5, 6))
    assert not bench.same_axes(arc("A", 5, 6), arc("A", 6, 5))


# RESULT FILES
def test_missing_result_is_named(bench, tmp_path):
    path = tmp_path / "sg13g2_nand2_2.json"
    with pytest.raises(bench.BenchError, match=f"results file {path} is missing"):
        bench.load_result(path)


def test_garbled_result_is_named(bench, tmp_path):
    path = tmp_path / "sg13g2_nand2_2.json"
    path.write_text('{"arcs": [')
    with pytest.raises(bench.BenchError, match="cannot be read"):
        bench.load_result(path)
    path.write_text(json.dumps({"arcs": [{"pin": "A"}]}))
    with pytest.raises(bench.BenchError, match="garbled"):
        bench.load_result(path)


# CI ESTIMATE
def test_state_count_is_the_greatest(bench):
    forward = [("x", "c1", 10.0, 3), ("x", "c2", 10.0, 5)]
    assert bench.state_counts(forward) == {"x": 5}
    assert bench.state_counts(forward[::-1]) == {"x": 5}


def test_ci_estimate_by_hand(bench):
    # a: 12 s over 3 states and 24 s over 3 states, mean 6 s per state
    # b: 2 s over 4 states and 6 s over 4 states, mean 1 s per state
    measured = [("a", "c1", 12.0, 3), ("a", "c2", 24.0, 3), ("b", "c1", 2.0, 4), ("b", "c2", 6.0, 4)]
    per_state = bench.state_seconds(measured)
    assert per_state == pytest.approx({"a": 6.0, "b": 1.0})
    cpu, wall = bench.ci_estimate(per_state, bench.state_counts(measured), corners=3, cores=2)
    assert cpu == pytest.approx(3 * (6.0 * 3 + 1.0 * 4))
    assert wall == pytest.approx(33.0)
