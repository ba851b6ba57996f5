import json
import os
import subprocess
from pathlib import Path

import pytest

from iptherm import crossover, crossreport

from conftest import row

PROJECT = Path(__file__).resolve().parent.parent
FAKE = PROJECT / "tests" / "cases" / "fake_python.sh"
SUPPLIES = crossover.sweep_supplies()
TRANSITIONS = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
LOADS = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]


# SYNTHETIC STUDY
def arc(cell, pin, state, cold, hot, reference):
    """An arc record whose delays in ns are cold[edge](V) and hot[edge](V)."""
    delays = {side: {edge: [law[edge](vdd) for vdd in SUPPLIES] for edge in ("rise", "fall")}
              for side, law in (("cold", cold), ("hot", hot))}
    f = {edge: [1e3 * (h - c) for h, c in zip(delays["hot"][edge], delays["cold"][edge])] for edge in ("rise", "fall")}
    f["mean"] = [0.5 * (r + fa) for r, fa in zip(f["rise"], f["fall"])]
    slopes = {}
    for slope in crossover.SLOPES:
        roots = crossover.sign_changes(SUPPLIES, f[slope])
        one = len(roots) == 1
        slopes[slope] = {"sweep_roots_v": roots, "sweep": crossover.classify(roots),
                         "bisection_v": roots[0] + 1e-4 if one else None,
                         "bisection": "root" if one else "no sign change at the ends",
                         "bisection_steps": 11, "bisection_points": [], "f_ps": f[slope]}
        if one:
            slopes[slope].update(crossover_v=roots[0] + 1e-4, difference_mv=0.1)
    return {"cell": cell, "pin": pin, "output": "Y", "state": state, "when": "", "transition_ns": 0.0966,
            "load_pf": 0.039, "reference_delay_ns": reference, "states_at_reference_ns": {state: reference},
            "delay_ns": delays, "slopes": slopes}


def constant(value):
    return lambda vdd: value


def study(process):
    arcs = [
        # f rise = 50 (V - 1.1) ps, f fall = 40 (V - 1.0) ps
        arc("sg13g2_inv_1", "A", "none",
            {"rise": constant(0.1), "fall": constant(0.08)},
            {"rise": lambda vdd: 0.1 + 0.05 * (vdd - 1.1), "fall": lambda vdd: 0.08 + 0.04 * (vdd - 1.0)},
            [0.16, 0.14]),
        arc("sg13g2_o21ai_1", "A1", "A20_B11",
            {"rise": constant(0.3), "fall": constant(0.2)},
            {"rise": lambda vdd: 0.3 + 0.03 * (vdd - 0.95), "fall": lambda vdd: 0.2 + 0.03 * (vdd - 0.95)},
            [0.36, 0.23]),
        # f never changes sign
        arc("sg13g2_o21ai_1", "A2", "A10_B11",
            {"rise": constant(0.3), "fall": constant(0.2)},
            {"rise": constant(0.31), "fall": constant(0.21)},
            [0.35, 0.22]),
        # f = 200 (V - 0.8) (V - 1.4) ps on both edges, two sign changes
        arc("sg13g2_o21ai_1", "B1", "A11_A20",
            {"rise": constant(0.3), "fall": constant(0.2)},
            {"rise": lambda vdd: 0.3 + 0.2 * (vdd - 0.8) * (vdd - 1.4),
             "fall": lambda vdd: 0.2 + 0.2 * (vdd - 0.8) * (vdd - 1.4)},
            [0.4, 0.3]),
    ]
    inverter = arcs[0]["slopes"]["mean"]["crossover_v"]
    cells = [{"cell": "sg13g2_inv_1", "slowest_arc": "A", "crossover_v": inverter, "found_by_both": True,
              "why_none": ""},
             {"cell": "sg13g2_o21ai_1", "slowest_arc": "B1", "crossover_v": None, "found_by_both": False,
              "why_none": "sweep: 2 sign changes; bisection: no sign change at the ends"}]
    data = {"process": process, "reference_corner": "typ_1p20V_25C", "supplies_v": SUPPLIES,
            "temperatures_c": [-40.0, 125.0], "arcs": arcs, "cells": cells,
            "figures": {"worst_difference_mv": 0.1, "cells_found": 1, "cells": 2}}
    if process == "tt":
        grid = [[1.0 + 0.001 * (i + j) for j in range(7)] for i in range(7)]
        grid[6][6] = None
        flat = [[1.05] * 7 for _ in range(7)]
        data["map"] = {"cell": "sg13g2_inv_1", "pin": "A", "state": "none", "index_1": TRANSITIONS,
                       "index_2": LOADS, "crossover_v": {"rise": flat, "fall": flat, "mean": grid},
                       "notes": ["mean at 2.5074 ns, 0.3 pF: none in range"]}
    return data


def ring():
    supplies = [mv / 1000 for mv in range(600, 1651, 50)]
    return {"stages": 9, "supplies_v": supplies, "period_ns": {"cold": [1.0] * len(supplies),
                                                               "hot": [1.0 + 0.5 * (v - 1.07) for v in supplies]},
            "sweep_roots_v": [1.0701], "bisection_v": 1.07, "crossover_v": 1.07, "difference_mv": 0.1}


def write_studies(build, change=None):
    folder = build / "crossover"
    folder.mkdir(parents=True, exist_ok=True)
    for process in crossreport.PROCESSES:
        data = study(process)
        if change:
            change(process, data)
        (folder / f"{process}.json").write_text(json.dumps(data))
    return build


def delays():
    """Rise and fall delays in ns against temperature, the fall delay growing by 0.1 ps per C."""
    out = {}
    for pin in ("A", "A1", "A2", "B1"):
        cell = "sg13g2_inv_1" if pin == "A" else "sg13g2_o21ai_1"
        out[(cell, pin)] = {vdd: {temp: (0.1, 0.2 + 1e-4 * temp) for temp in crossreport.PLOT_TEMPS}
                            for vdd in crossreport.PLOT_SUPPLIES}
    return out


def written(tmp_path, kit, change=None):
    build = write_studies(tmp_path / "build", change)
    studies = {process: crossreport.read_result(build, process) for process in crossreport.PROCESSES}
    corners = crossreport.shipped_corners(kit)
    out = tmp_path / "reports"
    path = crossreport.write_report(studies, corners, delays(), kit, out, "test run at commit abc1234")
    return path.read_text(), out


def section(text, heading):
    """Text under heading, up to the next heading of its level or above."""
    part = text.split(f"\n{heading}\n", 1)[1]
    level = heading.split()[0]
    for mark in {"##", level}:
        part = part.split(f"\n{mark} ", 1)[0]
    return part


# TABLES COMPUTED IN THE TEST
def test_arc_row(tmp_path, kit):
    text, out = written(tmp_path, kit)
    cells = row(section(text, "### tt"), "| sg13g2_inv_1 | A |")
    # mean f = (50 (V - 1.1) + 40 (V - 1.0)) / 2 ps
    assert cells[7:] == ["-7", "6.5", "20"]
    assert cells[4] == "1.1001 (0.1 mV)"
    assert cells[5] == "1.0001 (0.1 mV)"
    # mean f = 45 V - 47.5 ps
    assert cells[6] == f"{47.5 / 45 + 1e-4:.4f} (0.1 mV)"
    assert "test run at commit abc1234" in text
    before, rest = text.split("Each edge starts from the DC state of its input vector. After a recent opposite edge")
    assert "in 10 mV steps" in before and rest.startswith(", the rise crossovers of sg13g2_a22oi_1 A1 and A2")
    for name in ("slopes_tt", "slopes_ss", "slopes_ff", "temperature_inv_1", "temperature_o21ai_1"):
        assert f"](crossover/{name}.png)" in text
        assert 0 < (out / "crossover" / f"{name}.png").stat().st_size < 150_000


def test_no_crossover_claimed(tmp_path, kit):
    text, _ = written(tmp_path, kit)
    cells = row(section(text, "### ss"), "| sg13g2_o21ai_1 | B1 |")
    assert cells[4:7] == ["none (2 sign changes)"] * 3
    cells = row(section(text, "### ss"), "| sg13g2_o21ai_1 | A2 |")
    assert cells[4:7] == ["none (no sign change)"] * 3
    assert row(section(text, "## Crossover by cell"), "| sg13g2_o21ai_1 |")[1:] == ["none (B1, 2 sign changes)"] * 3


def test_shipped_corners(tmp_path, kit):
    text, _ = written(tmp_path, kit)
    part = section(text, "## Slow temperature at the shipped corners")
    header = row(part, "| cell | pin |")
    cells = row(part, "| sg13g2_inv_1 | A |")
    slow = header.index("slow_1p08V_125C (kit 125 C)")
    # mean f at 1.08 V = (50 (-0.02) + 40 (0.08)) / 2 = 1.1 ps
    assert cells[slow] == "125 C by 1.1"
    # 200 (0.28) (-0.32) = -17.92 ps
    assert row(part, "| sg13g2_o21ai_1 | B1 |")[slow] == "-40 C by 17.9"
    assert ("- At slow_1p08V_125C, shipped at 125 C, -40 C is slower for 1 of 4 arcs, so the kit's slow corner is "
            "not the slowest temperature there (by up to 17.9 ps, at sg13g2_o21ai_1 B1).") in part
    assert "- At typ_1p50V_25C, shipped at 25 C, 125 C is slower for all 4 arcs." in part


def test_temperature_table(tmp_path, kit):
    text, _ = written(tmp_path, kit)
    cells = row(section(text, "## Delay against temperature"), "| sg13g2_inv_1 | A | 0.9 |")
    # 500 (0.1 + 0.2 + 1e-4 T) ps
    assert cells[3] == "148" and cells[-2] == "156"
    assert cells[-1] == "125"


def test_map(tmp_path, kit):
    part = section(written(tmp_path, kit)[0], "## Crossover map of sg13g2_inv_1")
    assert row(part, "| mean |")[1:] == ["48 of 49 points", "1.0000", "1.0110", "11"]
    assert row(part, "| rise |")[4] == "0"
    assert row(part, "| 0.0966 |")[3] == "1.0030"
    assert "the map gives 1.0030 V" in part and "between -3 and +8 mV of it" in part
    assert "Of the 1 slope and point pairs without a crossover, all have no sign change in range." in part
    assert "At 0 of the 48 points with a mean crossover it lies above 1.08 V" in part


def test_ring(tmp_path, kit):
    text, _ = written(tmp_path, kit)
    assert "No process holds a ring oscillator result" in section(text, "## Ring oscillator")
    assert "- the ring oscillator at tt, ss and ff" in section(text, "## Not run")

    def add_ring(process, data):
        if process == "tt":
            data["ring"] = ring()
    text, out = written(tmp_path, kit, add_ring)
    cells = row(section(text, "## Ring oscillator"), "| tt | 9 |")
    inverter = 47.5 / 45 + 1e-4
    assert cells[2] == "1.0700"
    assert cells[-1] == f"{1e3 * (1.07 - inverter):.3g}"
    assert "The ring was not run at ss and ff." in text
    assert (out / "crossover" / "ring_frequency.png").stat().st_size < 150_000


# REFUSED INPUT
def refuse(process, damage):
    def change(name, data):
        if name != process:
            return
        if damage == "incomplete":
            del data["arcs"][1]["slopes"]["fall"]["f_ps"]
        elif damage == "f-not-delays":
            data["arcs"][0]["slopes"]["rise"]["f_ps"][40] += 0.01
        elif damage == "short-curve":
            data["arcs"][0]["delay_ns"]["hot"]["fall"].pop()
        elif damage == "claim-two-roots":
            data["arcs"][3]["slopes"]["mean"]["crossover_v"] = 1.1
            data["arcs"][3]["slopes"]["mean"]["difference_mv"] = 0.0
        elif damage == "cell-not-slowest":
            data["cells"][0]["crossover_v"] = 1.2
        elif damage == "no-map":
            del data["map"]
        elif damage == "map-note-lost":
            data["map"]["notes"] = []
        elif damage == "bad-ring":
            data["ring"] = ring()
            data["ring"]["stages"] = 8
        elif damage == "wrong-process":
            data["process"] = "ff"
        elif damage == "not-a-number":
            data["arcs"][2]["load_pf"] = "0.039"
        elif damage == "no-shipped-supply":
            data["supplies_v"] = [vdd + 0.005 for vdd in data["supplies_v"]]
    return change


@pytest.mark.parametrize("process, damage", [
    ("ss", "missing"), ("ff", "garbled"), ("ss", "incomplete"), ("tt", "f-not-delays"), ("ff", "short-curve"),
    ("ss", "claim-two-roots"), ("tt", "cell-not-slowest"), ("tt", "no-map"), ("tt", "map-note-lost"),
    ("tt", "bad-ring"), ("ss", "wrong-process"), ("ff", "not-a-number")])
def test_bad_result(tmp_path, capsys, process, damage):
    build = write_studies(tmp_path / "build", refuse(process, damage))
    path = build / "crossover" / f"{process}.json"
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        path.write_text(path.read_text()[:200])
    out = tmp_path / "reports"
    status = crossreport.main(["--build", str(build), "--out", str(out), "--run", "test run"])
    assert status == crossreport.EXIT_ERROR
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 1 and f"{process}.json" in lines[0]
    assert not out.exists()


def test_supply_outside_sweep(tmp_path, capsys):
    build = write_studies(tmp_path / "build", refuse("ss", "no-shipped-supply"))
    out = tmp_path / "reports"
    assert crossreport.main(["--build", str(build), "--out", str(out), "--run", "test run"]) == crossreport.EXIT_ERROR
    assert "is not a supply of the ss sweep" in capsys.readouterr().err
    assert not out.exists()
    assert not (build / "cache").exists()


# TEMPERATURE RUNS
def test_temperature_runs(tmp_path, capsys):
    """The report end to end, with its own runs of inv_1 and o21ai_1 at every plotted temperature and supply."""
    build = write_studies(tmp_path / "build")
    out = tmp_path / "reports"
    status = crossreport.main(["--build", str(build), "--out", str(out), "--run", "test run", "--workers", "2"])
    assert status == 0, capsys.readouterr().err
    part = section((out / "crossover.md").read_text(), "## Delay against temperature")
    cells = row(part, "| sg13g2_inv_1 | A | 1.5 |")
    assert len(cells) == 3 + len(crossreport.PLOT_TEMPS) + 1
    means = [float(value) for value in cells[3:-1]]
    # far above the crossover an inverter slows at every step of temperature
    assert all(later > earlier for earlier, later in zip(means, means[1:]))
    cells = row(part, "| sg13g2_inv_1 | A | 0.7 |")
    means = [float(value) for value in cells[3:-1]]
    assert all(later < earlier for earlier, later in zip(means, means[1:]))


def test_unknown_state(tmp_path, capsys):
    def change(process, data):
        data["arcs"][1]["state"] = "A21_B11"
        data["arcs"][1]["states_at_reference_ns"] = {"A21_B11": [0.36, 0.23]}
    build = write_studies(tmp_path / "build", change)
    out = tmp_path / "reports"
    assert crossreport.main(["--build", str(build), "--out", str(out), "--run", "test run"]) == crossreport.EXIT_ERROR
    assert "sg13g2_o21ai_1 A1 has no side state A21_B11" in capsys.readouterr().err
    assert not out.exists()


# MAKE TARGET
@pytest.mark.parametrize("crossover_status, report_status, status, report_run", [
    (0, 0, 0, True),
    (3, 0, 0, True),
    (1, 0, 2, False),
    (2, 0, 2, False),
    (0, 1, 2, True),
])
def test_make_target(tmp_path, crossover_status, report_status, status, report_run):
    calls = tmp_path / "calls"
    calls.touch()
    env = dict(os.environ, FAKE_CALLS=str(calls), FAKE_CROSSOVER_STATUS=str(crossover_status),
               FAKE_REPORT_STATUS=str(report_status))
    run = subprocess.run(["make", "--no-print-directory", "-o", ".venv/ready", "crossover-report", f"PYTHON={FAKE}"],
                         cwd=PROJECT, env=env, capture_output=True, text=True)
    assert run.returncode == status
    lines = calls.read_text().splitlines()
    studies = [line for line in lines if "iptherm.cli crossover" in line]
    assert studies[0].endswith("--process tt --map")
    assert len(studies) == (1 if crossover_status in (1, 2) else 2)
    if len(studies) == 2:
        assert studies[1].endswith("--process ss ff")
    assert any("iptherm.crossreport" in line for line in lines) == report_run
