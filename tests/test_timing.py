import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from iptherm import timing, timingreport

PROJECT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "timing"
TYPICAL = PROJECT / "lib" / "iptherm_sg13g2_typ_1p20V_25C.lib"
HOT = PROJECT / "lib" / "iptherm_sg13g2_typ_1p20V_125C.lib"
ABC_LINE = 'ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").'


def copy_without(source, folder, pattern):
    """A copy of a library, under its own name in folder, with the first match of pattern removed."""
    text = source.read_text()
    changed, count = re.subn(pattern, "", text, count=1, flags=re.S)
    assert count == 1
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / source.name
    path.write_text(changed)
    return path


def as_written_now(source, folder):
    """A copy of a library without non_unate timing groups, which the writer no longer gives a binate pin."""
    text = re.sub(r"\n      timing \(\) \{\n(?:(?!\n      \}).)*?timing_sense : non_unate;.*?\n      \}(?=\n)", "",
                  source.read_text(), flags=re.S)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / source.name
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def chain(tmp_path_factory):
    """chain.v timed at typ_1p20V_25C, with its SDF read back."""
    folder = tmp_path_factory.mktemp("chain")
    liberty = as_written_now(TYPICAL, folder / "lib")
    shutil.copy(CASES / "chain.v", folder / "chain.v")
    for script in ("corner.tcl", "readback.tcl"):
        _, problems = timing.sta(script, folder / f"{script}.log", LIBERTY=str(liberty), FOLDER=str(folder),
                                 DESIGNS="chain")
        assert problems == []
    cells, problems = timing.read_cells(liberty)
    assert problems == []
    return folder, cells


# LOG SCAN
def test_known_line_passes_and_others_fail():
    assert timing.unknown_lines(ABC_LINE + "\nFound and reported 0 problems.\n") == []
    text = "\n".join([ABC_LINE, "Warning: 1142 lib.lib line 12, library has no default_wire_load.",
                      "ERROR: ABC failed with status 6"])
    assert timing.unknown_lines(text) == ["Warning: 1142 lib.lib line 12, library has no default_wire_load.",
                                          "ERROR: ABC failed with status 6"]


def test_every_known_line_has_a_reason():
    assert all(line and len(reason.split()) > 4 for line, reason in timing.KNOWN.items())


# TOOLS
def run_flow(tmp_path, path):
    env = dict(os.environ, PATH=path)
    return subprocess.run([sys.executable, "-m", "iptherm.timing", "--libs", str(TYPICAL), "--multi", str(TYPICAL),
                           "--out", str(tmp_path / "out")], cwd=PROJECT, env=env, capture_output=True, text=True)


def only(tmp_path, *names):
    folder = tmp_path / "bin"
    folder.mkdir()
    for name in names:
        (folder / name).symlink_to(shutil.which(name))
    return str(folder)


@pytest.mark.parametrize("missing, present", [("yosys", "sta"), ("sta", "yosys")])
def test_missing_tool_fails(tmp_path, missing, present):
    run = run_flow(tmp_path, only(tmp_path, present))
    assert run.returncode == 1
    assert f"{missing} is not on PATH" in run.stderr


@pytest.mark.parametrize("name", ["yosys", "sta"])
def test_tool_exiting_non_zero_fails(tmp_path, name):
    folder = Path(only(tmp_path, *({"yosys", "sta"} - {name})))
    (folder / name).write_text("#!/bin/sh\nexit 3\n")
    (folder / name).chmod(0o755)
    run = run_flow(tmp_path, f"{folder}:{os.environ['PATH']}")
    assert run.returncode == 1
    assert f"{name} exited with status 3" in run.stderr


# LIBRARY CHECK
def test_input_without_arc_fails_before_any_path(tmp_path):
    # every timing group of nand2_2 B goes, as a cell with one arc left out would look
    text = TYPICAL.read_text()
    start = text.index("cell (sg13g2_nand2_2)")
    end = text.index("\n  cell (", start)
    cell = re.sub(r'\n      timing \(\) \{\n        related_pin : "B";.*?\n      \}(?=\n)', "", text[start:end],
                  flags=re.S)
    assert cell.count("timing ()") == text[start:end].count("timing ()") - 1
    broken = tmp_path / "lib" / TYPICAL.name
    broken.parent.mkdir()
    broken.write_text(text[:start] + cell + text[end:])

    result = timing.time_library(timing.library(broken), tmp_path / "out")
    assert result["problems"] == ["sg13g2_nand2_2 input B has no timing arc, so OpenSTA would drop every path "
                                  "through it"]
    assert list((tmp_path / "out").rglob("*.rpt")) == []
    assert list((tmp_path / "out").rglob("*.log")) == []


def test_garbled_library_fails(tmp_path):
    broken = copy_without(TYPICAL, tmp_path / "lib", r"\n\}\s*$")
    result = timing.time_library(timing.library(broken), tmp_path / "out")
    assert len(result["problems"]) == 1 and "file ends" in result["problems"][0]


def test_library_of_another_name_is_refused(tmp_path):
    path = tmp_path / "typical.lib"
    path.write_text("")
    with pytest.raises(timing.FlowError, match="not a library of ours"):
        timing.library(path)


# HAND CHECK
def path_of(chain, kind="max"):
    folder, _ = chain
    return timing.read_path((folder / f"chain.{kind}.rpt").read_text())


@pytest.mark.parametrize("kind", ["max", "min"])
def test_hand_check_meets_the_report(chain, kind):
    check = timing.hand_check(path_of(chain, kind), chain[1])
    assert timing.hand_holds(check)
    assert check["error_pct"] < 0.01


def test_hand_check_covers_five_cells(chain):
    check = timing.hand_check(path_of(chain), chain[1])
    assert [row["cell"] for row in check["stages"]] == [
        "sg13g2_inv_1", "sg13g2_nand2_2", "sg13g2_xnor2_1", "sg13g2_o21ai_1", "sg13g2_mux2_1"]


def scaled_last_stage(path, factor):
    last = path["points"][-2]
    grown = last["delay"] * (factor - 1)
    last["delay"] += grown
    for point in path["points"][-2:]:
        point["time"] += grown
    path["delay"] += grown
    return path


@pytest.mark.parametrize("factor, holds", [(1.0098, True), (1.0104, False)])
def test_hand_check_limit_on_one_stage(chain, factor, holds):
    check = timing.hand_check(scaled_last_stage(path_of(chain), factor), chain[1])
    assert timing.hand_holds(check) is holds


def test_doubled_path_fails(chain):
    path = path_of(chain)
    for point in path["points"]:
        point["delay"] *= 2
        point["time"] *= 2
    path["delay"] *= 2
    check = timing.hand_check(path, chain[1])
    assert check["error_pct"] == pytest.approx(50, abs=0.01)
    assert not timing.hand_holds(check)


def test_swapped_edges_fail(chain):
    folder, cells = chain
    text = (folder / "chain.max.rpt").read_text()
    swapped = re.sub(r" ([\^v]) ", lambda match: " v " if match.group(1) == "^" else " ^ ", text)
    try:
        check = timing.hand_check(timing.read_path(swapped), cells)
    except timing.FlowError:
        return
    assert not timing.hand_holds(check)


def test_report_without_path():
    assert timing.read_path("No paths found.\n") is None


# SDF ROUND TRIP
def test_chain_reads_back(chain):
    trip = timing.round_trip(chain[0], "chain")
    assert trip["not_annotated"] == 0 and trip["pairs"] > 10
    assert timing.trip_holds(trip)


@pytest.mark.parametrize("worst, every, missing, holds", [
    (1.0, 1.0, 0, True), (1.001, 0.5, 0, False), (0.5, 1.001, 0, False), (0.0, 0.0, 1, False)])
def test_round_trip_limit(worst, every, missing, holds):
    trip = {"worst_path_ps": worst, "every_pair_ps": every, "not_annotated": missing}
    assert timing.trip_holds(trip) is holds


def test_moved_pair_is_measured(chain, tmp_path):
    folder = tmp_path / "chain"
    shutil.copytree(chain[0], folder)
    file = folder / "chain.readback.arrivals"
    lines = file.read_text().splitlines()
    words = lines[0].split()
    lines[0] = " ".join(words[:4] + [f"{float(words[4]) + 0.0012:.6f}"])
    file.write_text("\n".join(lines) + "\n")
    trip = timing.round_trip(folder, "chain")
    assert trip["every_pair_ps"] == pytest.approx(1.2, abs=0.002)
    assert not timing.trip_holds(trip)


@pytest.mark.parametrize("name, text", [("chain.readback.arrivals", "a y rise max\n"),
                                        ("chain.readback.arrivals", ""),
                                        ("chain.annotated.rpt", "nothing here\n")])
def test_garbled_round_trip_input_fails(chain, tmp_path, name, text):
    folder = tmp_path / "chain"
    shutil.copytree(chain[0], folder)
    (folder / name).write_text(text)
    with pytest.raises(timing.FlowError):
        timing.round_trip(folder, "chain")


# EVERY CORNER IN ONE SESSION
def test_session_with_a_cell_missing_links_and_names_it(tmp_path):
    lacking = copy_without(HOT, tmp_path / "lib", r"\n  cell \(sg13g2_nand2_2\) \{.*?\n  \}(?=\n)")
    libs = [timing.library(TYPICAL), timing.library(lacking)]
    result = timing.time_corners(libs, tmp_path / "out")
    assert result["problems"] == []
    assert result["excluded"] == {"sg13g2_nand2_2": ["typ_1p20V_125C"]}
    assert set(result["designs"]["select"]) == {"typ_1p20V_25C", "typ_1p20V_125C"}
    log = (tmp_path / "out" / "corners" / "sta.log").read_text()
    assert "excluded cells: sg13g2_nand2_2 (not at typ_1p20V_125C)" in log

    # abc needs a two-input gate, so the designs that abc maps are left out, each named
    assert set(result["left_out"]) == {"adder", "comparator"}


# DESIGN REVIEW
@pytest.mark.parametrize("row", ["15", "17"])
def test_design_review_row_names_its_test(row):
    text = (PROJECT / "doc" / "design_review.rst").read_text()
    match = re.search(rf"^   \* - {row}\n(.*?)(?=^   \* - )", text, re.M | re.S)
    assert match, f"row {row} is missing"
    named = re.findall(r"tests/\w+\.py", match.group(1))
    assert named and all((PROJECT / name).exists() for name in named)


# REPORT
def test_report_needs_its_summary(tmp_path, capsys):
    assert timingreport.main(["--summary", str(tmp_path / "none.json"), "--out", str(tmp_path / "t.md"),
                              "--run", "test"]) == 1
    assert "run make timing first" in capsys.readouterr().err


def test_report_names_the_run_and_the_kit(tmp_path):
    path = {"start": "a", "end": "y", "delay": 0.45}
    summary = {
        "libraries": [{"corner": "typ_1p20V_25C", "source": "fresh", "problems": [], "designs": {"chain": {
            "max": path, "kit_max": dict(path, delay=0.5),
            "round_trip": {"worst_path_ps": 0.001, "every_pair_ps": 0.002, "not_annotated": 0},
            "hand_max": {"error_pct": 0.001, "worst_stage_pct": 0.002}}}}],
        "corners": {"corners": ["typ_1p20V_25C"], "excluded": {"sg13g2_nand2_2": ["typ_1p20V_25C"]},
                    "left_out": {}, "designs": {"chain": {"typ_1p20V_25C": {"max": 0.45, "min": 0.1}}}},
        "figures": {"libraries_clean": 1, "libraries_written": 1, "sdf_within_1ps": 1},
        "known_lines": [{"line": ABC_LINE, "reason": "a reason"}]}
    text = timingreport.text(summary, "make timing-report at commit abc1234")
    assert "make timing-report at commit abc1234" in text
    assert "| typ_1p20V_25C | fresh | chain | 450.0 | 500.0 | -10.0 |" in text
    assert "sg13g2_nand2_2 (missing at typ_1p20V_25C)" in text


def test_k_library_is_no_corner_of_its_own(tmp_path):
    for name in ("typ_1p20V_25C", "typ_1p20V_25C_k", "slow_1p08V_125C"):
        (tmp_path / f"{timing.LIBRARY_PREFIX}{name}.lib").write_text("")
    found = [path.stem for path in timing.corner_libraries(tmp_path)]
    assert found == [f"{timing.LIBRARY_PREFIX}slow_1p08V_125C", f"{timing.LIBRARY_PREFIX}typ_1p20V_25C"]


def test_k_libraries_are_written_libraries(tmp_path, monkeypatch):
    committed, fresh = tmp_path / "lib", tmp_path / "build"
    for folder, names in ((committed, ("typ_1p20V_25C", "fast_1p32V_m40C_k")), (fresh, ("typ_1p20V_25C_k",))):
        folder.mkdir()
        for name in names:
            (folder / f"{timing.LIBRARY_PREFIX}{name}.lib").write_text("")
    monkeypatch.setattr(timing, "COMMITTED", committed)
    monkeypatch.setattr(timing, "FRESH", fresh)
    found = [(lib.corner, lib.source) for lib in timing.written_libraries()]
    assert found == [("fast_1p32V_m40C_k", "committed"), ("typ_1p20V_25C", "committed"), ("typ_1p20V_25C_k", "fresh")]
