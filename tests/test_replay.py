import argparse
import copy
import re
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest

from iptherm import cells, replay, timing, timingreport
from iptherm.engine import Engine
from iptherm.kit import Kit
from iptherm.measure import MeasureError, path_delay

PROJECT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "replay"
TYPICAL = PROJECT / "lib" / "iptherm_sg13g2_typ_1p20V_25C.lib"
THRESHOLDS = {
    "input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
    "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
    "slew_lower_threshold_pct_rise": 20.0, "slew_lower_threshold_pct_fall": 20.0,
    "slew_upper_threshold_pct_rise": 80.0, "slew_upper_threshold_pct_fall": 80.0,
    "slew_derate_from_library": 1.0,
}


@pytest.fixture(scope="module")
def models():
    return replay.read_library(TYPICAL)


def timed(folder, design):
    """A case netlist timed at typ_1p20V_25C: its netlist and worst paths."""
    shutil.copy(CASES / f"{design}.v", folder / f"{design}.v")
    _, problems = timing.sta("paths.tcl", folder / "paths.log", LIBERTY=str(TYPICAL), FOLDER=str(folder),
                             DESIGNS=design)
    assert problems == []
    netlist = replay.read_netlist(folder / f"{design}.v")
    paths = {kind: replay.read_report((folder / f"{design}.{kind}.rpt").read_text(), design, kind)
             for kind in replay.KINDS}
    return netlist, paths


# SIDE STATES AGAINST THE KIT'S VERILOG
def kit_value(kit, cell, values):
    gates = cells.verilog_gates(kit.verilog, cell, cells.read_primitives(kit.udp))
    output = cells.module_ports(kit.verilog, cell)["output"][0]
    return cells.verilog_value(gates, output, values)


@pytest.mark.parametrize("cell", ["sg13g2_o21ai_1", "sg13g2_a22oi_1", "sg13g2_xnor2_1", "sg13g2_mux2_1"])
def test_every_side_state_sensitises_in_the_kit_verilog(kit, models, cell):
    model = models[cell]
    for pin in model.inputs:
        found = set()
        for sense in (1, -1):
            for state in model.states(pin, sense):
                low = kit_value(kit, cell, dict(state.values, **{pin: 0}))
                high = kit_value(kit, cell, dict(state.values, **{pin: 1}))
                assert (low, high) == ((0, 1) if sense > 0 else (1, 0)), (pin, state.when)
                found.add(state.values)

        # and no sensitising state is missed
        others = [name for name in model.inputs if name != pin]
        for vector in cells.vectors(others):
            toggles = kit_value(kit, cell, dict(vector, **{pin: 0})) != kit_value(kit, cell, dict(vector, **{pin: 1}))
            assert toggles == (tuple(vector.items()) in found), (pin, vector)


def chain_levels(kit, path, ties, start):
    """Levels of every net of the path in the kit's Verilog, with the side inputs at their ties."""
    levels = [start]
    for stage in path.stages:
        values = {pin: level for (instance, pin), level in ties.items() if instance == stage.instance}
        values[stage.pin] = levels[-1]
        levels.append(kit_value(kit, stage.cell, values))
    return levels


def test_path_vector_in_the_kit_verilog_for_each_side_state(kit, models, tmp_path):
    netlist, paths = timed(tmp_path, "sensitise")
    path = paths["max"]
    assert [stage.cell for stage in path.stages] == [
        "sg13g2_o21ai_1", "sg13g2_a22oi_1", "sg13g2_xnor2_1", "sg13g2_mux2_1"]
    plan = replay.plan_path(path, netlist, models, replay.port_load())
    assert plan.by_inputs

    # the plan's own ties, then each other state of every cell in turn
    trials = [plan.ties]
    for stage in path.stages:
        for state in models[stage.cell].states(stage.pin, 1 if stage.in_edge == stage.out_edge else -1):
            ties = {key: level for key, level in plan.ties.items() if key[0] != stage.instance}
            ties.update({(stage.instance, pin): level for pin, level in state.values})
            trials.append(ties)
    assert len(trials) > 5
    for ties in trials:
        start = 0 if path.start_edge == "rise" else 1
        before, after = chain_levels(kit, path, ties, start), chain_levels(kit, path, ties, 1 - start)
        edges = ["rise" if (a, b) == (0, 1) else "fall" if (a, b) == (1, 0) else "none"
                 for a, b in zip(before, after)]
        assert edges == plan.edges(path.start_edge)


def test_cell_without_a_state_for_the_edges_fails(models, tmp_path):
    netlist, paths = timed(tmp_path, "two_stage")
    path = copy.deepcopy(paths["max"])
    path.stages[0].out_edge = path.stages[0].in_edge     # inv_1 following its input
    with pytest.raises(replay.ReplayError, match="no state"):
        replay.sensitise(path, netlist, models)


# THE TWO-STAGE CASE OF DESIGN REVIEW 14
@pytest.fixture(scope="module")
def two_stage(tmp_path_factory):
    folder = tmp_path_factory.mktemp("two_stage")
    kit = Kit()
    with Engine(kit, build=folder / "build", workers=2) as engine:
        summary = replay.replay([timing.library(TYPICAL)], folder / "out", kit, engine, designs=["two_stage"],
                                netlists=CASES)
    return folder, summary


def test_two_stage_in_both_replays(two_stage, models):
    folder, summary = two_stage
    entry = summary["libraries"][0]
    assert entry["problems"] == []
    record = next(record for record in entry["paths"] if record["kind"] == "max")
    assert record["cells"] == ["sg13g2_inv_1", "sg13g2_nand2_2"]

    # capacitors at the library's rise capacitance of A, since inverted rises
    deck = Path(record["decks"]["capacitors"]).read_text()
    three = 3 * models["sg13g2_nand2_2"].caps["A"][("rise", "max")]
    assert f"cp1 p1 0 {three * 1e-12:.6e}" in deck
    assert abs(record["error_pct"]) <= replay.BOUND_PCT

    # the real fanout holds B low and takes less charge, so OpenSTA reads slow against it
    deck = Path(record["decks"]["fanout"]).read_text()
    held = [line.split() for line in deck.splitlines() if line.startswith("xf")]
    assert [words[2:] for words in held] == [["p1", "vss", "vdd", "vss", "sg13g2_nand2_2"]] * 3
    assert record["fanout_error_pct"] > replay.BOUND_PCT
    assert summary["figures"]["paths"] == 2


# THE ROW
def record(sta, spice, opposite_sta=None, opposite_spice=None):
    opposite_sta = sta if opposite_sta is None else opposite_sta
    opposite_spice = spice if opposite_spice is None else opposite_spice
    delays = {"reported": spice, "opposite": opposite_spice}
    return {"sta_ns": {"reported": sta, "opposite": opposite_sta},
            "ngspice_ns": {"capacitors": dict(delays), "fanout": dict(delays)}}


def worst(*records):
    return replay.figures([{"paths": list(records)}])["worst_error_pct"]


@pytest.mark.parametrize("factor, holds", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_row_limit(factor, holds):
    assert (worst(record(0.5 * factor, 0.5)) <= replay.BOUND_PCT) is holds


def test_doubled_path_fails_the_row(two_stage):
    found = two_stage[1]["libraries"][0]["paths"]
    assert worst(*found) <= replay.BOUND_PCT
    doubled = copy.deepcopy(found)
    doubled[0]["sta_ns"]["reported"] *= 2
    assert worst(*doubled) > replay.BOUND_PCT


def test_swapped_edges_fail_the_row(two_stage):
    found = copy.deepcopy(two_stage[1]["libraries"][0]["paths"])
    path = next(record for record in found if record["kind"] == "max")
    sta = path["sta_ns"]
    sta["reported"], sta["opposite"] = sta["opposite"], sta["reported"]
    assert worst(*found) > replay.BOUND_PCT


def test_row_bound_matches_the_configuration():
    config = tomllib.loads((PROJECT / "signoff" / "iptherm.toml").read_text())
    rows = {row["name"]: row for row in config["spec"]}
    assert rows["path_replay_error"]["max"] == replay.BOUND_PCT
    assert rows["path_replay_error"]["figure"] == "path_replay.worst_error_pct"
    assert rows["path_replay_fanout"].get("stretch") is True


# FAILED RUNS
def args_for(tmp_path, design="two_stage"):
    return argparse.Namespace(libs=[TYPICAL], new_corners=False, out=tmp_path / "out", kit="ihp-sg13g2",
                              build=str(tmp_path / "build"), workers=2, jobs=1, bench=True, designs=[design],
                              netlists=CASES)


def broken(monkeypatch, change):
    original = replay.deck

    def deck(*args, **kwargs):
        text, specs = original(*args, **kwargs)
        return change(text), specs
    monkeypatch.setattr(replay, "deck", deck)


def test_failed_ngspice_run_fails_the_bench_with_the_deck(tmp_path, monkeypatch, capsys):
    broken(monkeypatch, lambda text: text.replace("sg13g2_nand2_2\n", "sg13g2_nand2_9\n"))
    assert replay.command(args_for(tmp_path), "test") == 1
    err = capsys.readouterr().err
    assert "ngspice" in err and re.search(r"deck: \S+/deck\.sp", err)


def test_output_that_never_crosses_fails_the_bench_with_the_deck(tmp_path, monkeypatch, capsys):
    # a microfarad on the output of the path
    broken(monkeypatch, lambda text: re.sub(r"^(c|alter c)p2( p2 0 | = )\S+$", r"\1p2\g<2>1e-6", text, flags=re.M))
    assert replay.command(args_for(tmp_path), "test") == 1
    err = capsys.readouterr().err
    assert "path output p2 never crosses" in err and re.search(r"deck: \S+/deck\.sp", err)


# PATH DELAY FROM THE RAW FILE
def ramp(t, start, width, rising):
    rise = np.clip((t - start) / width, 0, 1)
    return 1.2 * (rise if rising else 1 - rise)


def wave(out_start=300e-12, out_rising=False):
    t = np.arange(0, 2e-9, 1e-12)
    return {"time": t, "v(p0)": ramp(t, 100e-12, 100e-12, True), "v(p1)": ramp(t, out_start, 50e-12, out_rising)}


SPEC = {"input": "p0", "output": "p1", "vdd": 1.2, "input_edge": "rise", "output_edge": "fall", "t0": 50e-12,
        "nets": [["p1", "fall"]]}


def test_path_delay_between_thresholds():
    result = path_delay(wave(), SPEC, THRESHOLDS)
    assert result["delay"] == pytest.approx(325e-12 - 150e-12, abs=1e-15)
    assert result["slew"] == pytest.approx(30e-12, abs=1e-14)


def test_output_that_never_crosses_fails():
    with pytest.raises(MeasureError, match="path output p1 never crosses"):
        path_delay(wave(out_start=3e-9), SPEC, THRESHOLDS)


def test_output_that_starts_on_the_wrong_rail_fails():
    with pytest.raises(MeasureError, match="starts at 0 V"):
        path_delay(wave(out_rising=True), SPEC, THRESHOLDS)


# NETLIST AND REPORT
NETLIST = """
module top(a, y);
  input [1:0] a;
  output y;
  wire \\odd[0].name ;
  wire joined;
  sg13g2_nand2_2 \\cell[0].pick  (.A(a[1]), .B(1'h1), .Y(\\odd[0].name ));
  assign joined = \\odd[0].name ;
  sg13g2_inv_1 last (.A(joined), .Y(y));
endmodule
"""


def test_netlist_with_escaped_names_assigns_and_constants(tmp_path):
    path = tmp_path / "top.v"
    path.write_text(NETLIST)
    netlist = replay.read_netlist(path)
    assert netlist.inputs == ["a[1]", "a[0]"] and netlist.outputs == ["y"]
    cell, pins = netlist.instances["cell[0].pick"]
    assert cell == "sg13g2_nand2_2" and pins["B"] == "1'b1" and pins["A"] == "a[1]"
    assert netlist.instances["last"][1]["A"] == pins["Y"]


@pytest.mark.parametrize("change, words", [
    (("assign joined", "assign {joined, y}"), "no net or bit"),
    ((".A(a[1])", ".A(a)"), "whole bus a"),
    (("wire joined;", "always @(a) joined = 1;"), "statement not read here"),
    (("  input [1:0] a;\n", ""), "port a has no direction"),
])
def test_garbled_netlist_fails(tmp_path, change, words):
    path = tmp_path / "top.v"
    path.write_text(NETLIST.replace(*change))
    with pytest.raises(replay.ReplayError, match=re.escape(words)):
        replay.read_netlist(path)


@pytest.mark.parametrize("offset, holds", [(0.9e-6, True), (1.1e-6, False)])
def test_reported_load_limit(models, tmp_path, offset, holds):
    netlist, paths = timed(tmp_path, "two_stage")
    path = copy.deepcopy(paths["max"])
    assert path.stages[0].out_edge == "rise"
    path.caps[1] = 4 * models["sg13g2_nand2_2"].caps["A"][("rise", "max")] + offset
    if holds:
        replay.lay(path, netlist, models, replay.port_load())
    else:
        with pytest.raises(replay.ReplayError, match="on net inverted sum to 0.026566 pF"):
            replay.lay(path, netlist, models, replay.port_load())


def test_report_without_path_fails():
    with pytest.raises(replay.ReplayError, match="no max path"):
        replay.read_report("No paths found.\n", "top", "max")


def test_held_library_keeps_the_when_groups(tmp_path):
    held = replay.read_library(replay.held_library(TYPICAL, tmp_path / "held.lib"))["sg13g2_o21ai_1"]
    related = [(group.attributes["related_pin"], "when" in group.attributes) for group in held.timings]
    assert related.count(("A1", False)) == 1
    assert ("B1", False) not in related and related.count(("B1", True)) == 3


# COMMAND
def test_workers_zero_refused(tmp_path, capsys):
    arguments = args_for(tmp_path)
    arguments.workers = 0
    assert replay.command(arguments, "test") == 1
    assert "--workers 0" in capsys.readouterr().err


def test_unknown_kit_refused(tmp_path, capsys):
    arguments = args_for(tmp_path)
    arguments.kit = "nokit"
    assert replay.command(arguments, "test") == 1
    assert "kit nokit is not supported" in capsys.readouterr().err


def test_missing_netlist_fails_before_any_run(tmp_path, capsys):
    assert replay.command(args_for(tmp_path, design="nothing"), "test") == 1
    assert "nothing: no netlist" in capsys.readouterr().err
    assert not list((tmp_path / "build").rglob("*.json"))


# REPORT
def replayed(paths):
    return {"run": "iptherm replay at commit abc1234 on 2026-12-23", "bound_pct": 10.0,
            "libraries": [{"corner": "typ_1p20V_25C", "source": "fresh", "problems": [], "paths": paths}],
            "figures": replay.figures([{"paths": paths}])}


def test_report_table_names_the_run():
    path = dict(record(0.105, 0.1, 0.2, 0.2), design="chain", corner="typ_1p20V_25C", source="fresh", kind="max",
                start="a", end="y", edges=["rise", "fall"], error_pct=5.0, fanout_error_pct=5.0)
    lines = timingreport.replay_text(replayed([path]))
    text = "\n".join(lines)
    assert "iptherm replay at commit abc1234" in text
    assert "| chain | typ_1p20V_25C | fresh | max: a rise to y fall | 105.0 | 100.0 | +5.00 | 100.0 | +5.00 |" in text
    assert "worst error over the 1 paths is 5.00%" in text


def test_report_needs_the_replay(tmp_path, capsys):
    summary = tmp_path / "summary.json"
    summary.write_text("{}")
    assert timingreport.main(["--summary", str(summary), "--replay", str(tmp_path / "none.json"),
                              "--out", str(tmp_path / "t.md"), "--run", "test"]) == 1
    assert "run make replay first" in capsys.readouterr().err


def test_design_review_row_14_names_its_test():
    text = (PROJECT / "doc" / "design_review.rst").read_text()
    match = re.search(r"^   \* - 14\n(.*?)(?=^   \* - )", text, re.M | re.S)
    assert match and "tests/test_replay.py" in match.group(1) and "two_stage" in match.group(1)
