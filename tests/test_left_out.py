import json

import pytest

from iptherm import characterize, cli
from iptherm.cells import SideState
from iptherm.characterize import ACCEPT_PCT, CornerRun, worst_arc
from iptherm.kit import find_corner
from iptherm.liberty import write_library
from test_cli import characterize as run_cli
from test_header import CORNER, inverter

STATE = SideState("A", (), -1)
XS = [0.0186, 0.3294, 1.263]
YS = [0.001, 0.05, 0.3]


# WORST ARC
def arc_entry(pin, ratio):
    return {"pin": pin, "worst_probe": {"ratio": ratio}}


@pytest.mark.parametrize("order", [(1.2, 1.5), (1.5, 1.2)], ids=["worst-last", "worst-first"])
def test_worst_arc_in_both_orders(order):
    arcs = [arc_entry("A", order[0]), arc_entry("B", order[1])]
    assert worst_arc(arcs)["worst_probe"]["ratio"] == 1.5


# A CELL GOES WHOLE
class Kit:
    header = {"index_1": XS, "slew_upper_threshold_pct_rise": 80.0, "slew_lower_threshold_pct_rise": 20.0,
              "slew_derate_from_library": 1.0}

    def load_index(self, cell):
        return YS

    def area(self, cell):
        return 7.2576


def plane(x, y):
    return 0.02 + 0.3 * x + 2.0 * y


def bowed(x, y):
    """A bow in slew whose centre misses the acceptance by far, on every grid the refinement can reach."""
    return plane(x, y) + (0.5 * x * (1.263 - x) * 1.0 if 0.3294 < x < 1.263 else 0.0)


def two_input_run(tmp_path, monkeypatch, delay_of_pin):
    """A two-input cell whose arcs are measured from functions of slew and load, one per pin."""
    info = {"subckt": type("Subckt", (), {"name": "sg13g2_nand2_2"})(), "inputs": ["A", "B"], "outputs": ["Y"],
            "arcs": {"A": [STATE], "B": [STATE]}, "hidden": {"A": [], "B": []}, "function": "!(A&B)",
            "leakage": {(0, 0): 1e-12, (0, 1): 1e-12, (1, 0): 1e-12, (1, 1): 2e-12}}
    monkeypatch.setattr(CornerRun, "analyse", lambda self, names: {"sg13g2_nand2_2": info})

    def refine(self, infos, arcs):
        for arc in arcs:
            delay = delay_of_pin[arc.pin]
            for state, x, y, edge in arc.needed():
                arc.measured[(state.label, x, y, edge)] = {
                    "delay": delay(x, y) * 1e-9, "slew": plane(x, y) * 1e-9, "energy": 2e-15,
                    "capacitance": 2e-15, "rising_out": edge == "fall"}
    monkeypatch.setattr(CornerRun, "refine", refine)
    engine = type("Engine", (), {"kit_digest": "test"})()
    run = CornerRun(engine, Kit(), find_corner(CORNER), ["sg13g2_nand2_2"], tmp_path)
    return run.run(), tmp_path / CORNER / "sg13g2_nand2_2.json"


def test_cell_with_a_missed_arc_is_left_out_whole(tmp_path, monkeypatch):
    misses, path = two_input_run(tmp_path, monkeypatch, {"A": plane, "B": bowed})
    assert not path.exists()
    aside = json.loads(path.with_name("sg13g2_nand2_2.left_out.json").read_text())
    assert [arc.get("left_out", False) for arc in aside["arcs"]] == [False, True]
    assert len(misses) == 1
    miss = misses[0]
    assert (miss["kind"], miss["cell"], miss["corner"], miss["pin"]) == ("cell", "sg13g2_nand2_2", CORNER, "B")
    assert miss["error"]["ratio"] > 1 and miss["error"]["table"] == "cell_rise"


def test_cell_with_every_arc_inside_is_kept(tmp_path, monkeypatch):
    misses, path = two_input_run(tmp_path, monkeypatch, {"A": plane, "B": plane})
    assert misses == []
    assert not path.with_name("sg13g2_nand2_2.left_out.json").exists()
    result = json.loads(path.read_text())
    assert [arc["pin"] for arc in result["arcs"]] == ["A", "B"]
    assert not any(arc.get("left_out") for arc in result["arcs"])


def test_writer_refuses_a_cell_with_an_arc_left_out(tmp_path):
    result = inverter()
    result["arcs"][0]["left_out"] = True
    with pytest.raises(ValueError, match="must go whole"):
        write_library(tmp_path / "x.lib", {}, find_corner(CORNER), [result], "run: test")


# PENDING ROW AND LIBRARY COMMENT
ERROR = {"ratio": 1.29, "group": "B1", "table": "cell_rise", "transition_ns": 1.5741, "load_pf": 0.0038624999999999996,
         "table_value": 0.00941716962233002, "ngspice_value": 0.011687855726279308}


def test_row_names_the_cell_and_its_error():
    row = cli.miss_row({"kind": "cell", "cell": "sg13g2_nand2_2", "corner": "fast_1p32V_125C", "pin": "A",
                        "error": ERROR})
    key, reason = row.split(None, 1)
    assert key == "iptherm:liberty:sg13g2_nand2_2/fast_1p32V_125C/present"
    assert reason == ("left out whole: A B1 cell_rise 19.4% off ngspice (9.417 against 11.69 ps) "
                      "at 1.574 ns, 0.003862 pF")


def test_library_comment_names_every_cell_left_out(tmp_path, monkeypatch, fake_run):
    fake_run.misses = [{"kind": "cell", "cell": "sg13g2_nand2_2", "pin": "A", "error": ERROR}]
    folder = tmp_path / "build" / "results" / "typ_1p20V_25C"
    folder.mkdir(parents=True)
    earlier = [{"kind": "cell", "cell": "sg13g2_xnor2_1", "corner": "typ_1p20V_25C", "reason": "old"}]
    (folder / "misses.json").write_text(json.dumps(earlier))
    status = run_cli(tmp_path, "--corner", "typ_1p20V_25C", "--cells", "sg13g2_inv_1", "sg13g2_nand2_2")
    assert status == cli.EXIT_LEFT_OUT
    text = (tmp_path / "build" / "lib" / "iptherm_sg13g2_typ_1p20V_25C.lib").read_text()
    comment = next(line for line in text.splitlines() if line.strip().startswith("comment"))
    assert "cells sg13g2_inv_1;" in comment
    assert "left out: sg13g2_nand2_2 sg13g2_xnor2_1" in comment


@pytest.fixture
def fake_run(monkeypatch):
    from test_cli import FakeRun
    monkeypatch.setattr(cli, "CornerRun", FakeRun)
    monkeypatch.setattr(FakeRun, "misses", [])
    return FakeRun


def test_acceptance_is_the_bound_less_the_offset():
    assert characterize.ACCEPT_PCT == pytest.approx(characterize.BOUND_PCT - characterize.OFFSET_PCT)
    assert ACCEPT_PCT < characterize.BOUND_PCT
