import json
from pathlib import Path

import pytest

from conftest import load_script

SCRIPT = Path(__file__).resolve().parent.parent / "bench" / "past_cap.py"


@pytest.fixture(scope="module")
def bench():
    return load_script(SCRIPT, "bench_past_cap")


def arc(pin, past_cap=0, at_cap=0, transients=1000, ratio=0.5):
    return {"pin": pin, "index_1": [0.1] * 12, "index_2": [0.01] * (12 + past_cap), "past_cap": past_cap,
            "transients_at_cap": at_cap, "transients": transients, "worst_probe": {"ratio": ratio}}


def corner(root, name, arcs, points=4000, seconds=800.0, left_out=()):
    folder = root / name
    folder.mkdir(parents=True)
    (folder / "stats.json").write_text(json.dumps({"points": points, "spice_seconds": seconds}))
    for cell, cell_arcs in arcs.items():
        suffix = ".left_out.json" if cell in left_out else ".json"
        (folder / f"{cell}{suffix}").write_text(json.dumps({"cell": cell, "arcs": cell_arcs}))
    return folder


def test_rows_and_cost(bench, tmp_path):
    corner(tmp_path, "fast_1p32V_125C", {"sg13g2_nand2_2": [arc("A", 1, 1058, 1150, 0.76), arc("B")]})
    corner(tmp_path, "typ_1p20V_25C", {"sg13g2_inv_1": [arc("A", transients=600)]})
    lines = bench.section(tmp_path, "make release at commit abc")
    rows = [line for line in lines if line.startswith("| fast")]
    assert rows == ["| fast_1p32V_125C | sg13g2_nand2_2 | A | 12x13 | 1 | 1058 | 1150 | 92 | 18.4 | 0.760 |"]
    summary = lines[-2]
    assert "1 arcs of 2 corners" in summary and "92 more transients" in summary
    assert "of the 2750 that" in summary


def test_left_out_cell_is_marked(bench, tmp_path):
    corner(tmp_path, "fast_1p32V_125C", {"sg13g2_nand2_2": [arc("A", 3, 1058, 1400, 1.1)]},
           left_out=("sg13g2_nand2_2",))
    assert any("| A (left out) |" in line for line in bench.section(tmp_path, "run"))


def test_no_arc_past_the_cap(bench, tmp_path):
    corner(tmp_path, "typ_1p20V_25C", {"sg13g2_inv_1": [arc("A")]})
    assert "No arc of the 1 corners went past the cap." in bench.section(tmp_path, "run")


@pytest.mark.parametrize("at_cap, transients", [(1150, 1150), (0, 1150), (1200, 1150)],
                         ids=["none-more", "none-before", "fewer-after"])
def test_impossible_counts_fail(bench, tmp_path, at_cap, transients):
    corner(tmp_path, "fast_1p32V_125C", {"sg13g2_nand2_2": [arc("A", 1, at_cap, transients)]})
    with pytest.raises(bench.PastCapError, match="more transients"):
        bench.section(tmp_path, "run")


def test_missing_and_garbled_inputs_fail(bench, tmp_path):
    with pytest.raises(bench.PastCapError, match="no corner"):
        bench.section(tmp_path, "run")
    folder = corner(tmp_path, "typ_1p20V_25C", {})
    with pytest.raises(bench.PastCapError, match="no cell results"):
        bench.section(tmp_path, "run")
    (folder / "sg13g2_inv_1.json").write_text('{"cell": "sg13g2_inv_1", "ar')
    with pytest.raises(bench.PastCapError, match="cannot be read"):
        bench.section(tmp_path, "run")
    (folder / "stats.json").write_text(json.dumps({"points": 0, "spice_seconds": 0}))
    with pytest.raises(bench.PastCapError, match="counts no transients"):
        bench.section(tmp_path, "run")
