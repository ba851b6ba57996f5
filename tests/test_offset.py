import json
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import load_script

PROJECT = Path(__file__).resolve().parent.parent
SCRIPT = PROJECT / "bench" / "offset.py"
PREFIX = "sg13g2_nand2_2/typ_1p20V_25C"


@pytest.fixture(scope="module")
def offset():
    return load_script(SCRIPT, "offset")


def grid(name, table, low, high=None):
    """An arcs item as signoff writes it; one state gives a range of one value."""
    return {"name": f"{PREFIX}/{name}", "status": "pass", "gate": True,
            "table_ps": table, "ngspice_ps": [low, low if high is None else high]}


def report(*items):
    return {"checks": {"liberty": {"status": "pass", "items": []},
                       "arcs": {"status": "pass", "items": list(items)}}}


LEAKAGE = {"name": f"{PREFIX}/leakage/mean", "status": "pass", "text": "152.7 pW"}
CAPACITANCE = {"name": f"{PREFIX}/capacitance/A", "status": "pass", "text": "6.642 fF"}


# REGIME BOUNDARY
def test_just_above_the_boundary_is_percent(offset):
    worst_pct, worst_ps, count = offset.offsets(report(grid("delay/A-Y/rise", 39.0, 40.1)))
    assert worst_pct == pytest.approx(100 * 1.1 / 40.1, rel=1e-9, abs=0)
    assert worst_ps == 0.0
    assert count == 1


def test_just_below_the_boundary_is_ps(offset):
    worst_pct, worst_ps, count = offset.offsets(report(grid("delay/A-Y/rise", 41.0, 39.9)))
    assert worst_pct == 0.0
    assert worst_ps == pytest.approx(1.1, rel=1e-9, abs=0)
    assert count == 1


# WORST PICK
# the worse percent has the smaller ps difference and the worse ps the smaller percent
UNEQUAL = [
    grid("delay/A-Y/rise", 96.0, 100.0),
    grid("delay/B-Y/rise", 408.0, 400.0),
    grid("slew/A-Y/fall", 38.0, 36.0),
    grid("slew/B-Y/fall", 11.5, 10.0),
]


@pytest.mark.parametrize("items", [UNEQUAL, UNEQUAL[::-1]], ids=["forward", "reversed"])
def test_worst_offset_picked(offset, items):
    worst_pct, worst_ps, count = offset.offsets(report(*items))
    assert worst_pct == pytest.approx(4.0, rel=1e-9, abs=0)
    assert worst_ps == pytest.approx(2.0, rel=1e-9, abs=0)
    assert count == 4


# DEFAULT GROUP RANGE
@pytest.mark.parametrize("flip", [False, True], ids=["low-high", "high-low"])
def test_nearest_value_of_a_range(offset, flip):
    slow = [258.5, 299.4]
    near_low = [28.0, 60.0]
    if flip:
        slow, near_low = slow[::-1], near_low[::-1]
    worst_pct, worst_ps, count = offset.offsets(report(
        grid("delay/B1-Y/fall", 299.6, *slow),
        grid("slew/B1-Y/fall", 30.0, *near_low)))

    # the regime follows the nearest value too: 28 ps is in ps, 60 ps would be in percent
    assert worst_pct == pytest.approx(100 * 0.2 / 299.4, rel=1e-9, abs=0)
    assert worst_ps == pytest.approx(2.0, rel=1e-9, abs=0)
    assert count == 2


# ITEMS LEFT OUT
def test_between_and_untimed_items_ignored(offset):
    worst_pct, worst_ps, count = offset.offsets(report(
        LEAKAGE,
        grid("delay/A-Y/rise/between", 150.0, 100.0),
        grid("delay/A-Y/rise", 101.0, 100.0),
        CAPACITANCE,
        grid("slew/A-Y/fall/between", 30.0, 20.0),
        grid("slew/A-Y/fall", 20.5, 20.0)))
    assert worst_pct == pytest.approx(1.0, rel=1e-9, abs=0)
    assert worst_ps == pytest.approx(0.5, rel=1e-9, abs=0)
    assert count == 2


@pytest.mark.parametrize("data, message", [
    ({}, "no arcs check"),
    ({"checks": {"liberty": {"status": "pass", "items": []}}}, "no arcs check"),
    (report(), "no grid point"),
    (report(LEAKAGE, CAPACITANCE, grid("delay/A-Y/rise/between", 101.0, 100.0)), "no grid point"),
], ids=["no-checks", "no-arcs", "no-items", "no-grid-items"])
def test_nothing_to_judge_fails(offset, data, message):
    with pytest.raises(SystemExit, match=message):
        offset.offsets(data)


# COMMAND
def test_printed_figures(offset, tmp_path, capsys):
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report(*UNEQUAL, LEAKAGE)))
    offset.main(["offset.py", str(path)])
    assert capsys.readouterr().out.splitlines() == [
        "grid_points = 4", "offset_pct = 4.000", "offset_ps = 2.000"]


def test_command_without_arcs_exits_non_zero(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": {}}))
    run = subprocess.run([sys.executable, str(SCRIPT), str(path)], cwd=PROJECT,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 1
    assert run.stdout == ""
    assert "offset: report has no arcs check" in run.stderr
