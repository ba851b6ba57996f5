import json
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from iptherm import klib, libread, timing

PROJECT = Path(__file__).resolve().parent.parent
FAULTS = Path(__file__).resolve().parent / "faults"
NOMINAL = PROJECT / "lib" / "iptherm_sg13g2_typ_1p20V_25C.lib"
K_NAME = "iptherm_sg13g2_typ_1p20V_25C_k"
RANGE_NOTE = "k factors hold within 5 C and 1.25% of 1.2 V, 25 C"
RUN_NOTE = "test_klib"

# made-up factors, every value its own and each swap far past the 0.1% bound at 0.9 V, 125 C
FACTORS = {
    "sg13g2_inv_1": {
        "k_volt_cell_rise": -0.91, "k_volt_cell_fall": -0.62,
        "k_volt_rise_transition": -1.13, "k_volt_fall_transition": -0.47,
        "k_temp_cell_rise": 0.0011, "k_temp_cell_fall": 0.0023,
        "k_temp_rise_transition": 0.0031, "k_temp_fall_transition": 0.0017,
    },
    "sg13g2_nand2_2": {
        "k_volt_cell_rise": -0.83, "k_volt_cell_fall": -0.55,
        "k_volt_rise_transition": -1.07, "k_volt_fall_transition": -0.39,
        "k_temp_cell_rise": 0.0013, "k_temp_cell_fall": 0.0027,
        "k_temp_rise_transition": 0.0035, "k_temp_fall_transition": 0.0019,
    },
}
CONDITIONS = [
    {"name": "typ_1p185V_20C", "process": 1, "voltage": 1.185, "temperature": 20},
    {"name": "typ_1p215V_30C", "process": 1, "voltage": 1.215, "temperature": 30},
]
HOT_VOLTAGE = 0.9
HOT_TEMPERATURE = 125


def write(out, factors=FACTORS, nominal=NOMINAL, conditions=CONDITIONS):
    return klib.write_k_library(nominal, out / f"{K_NAME}.lib", factors, conditions, RANGE_NOTE, RUN_NOTE)


def cell_blocks(text):
    """Lines of every cell group at depth 1, by cell."""
    blocks = {}
    for match in re.finditer(r"^  cell \((\w+)\) \{\n.*?^  \}\n", text, re.M | re.S):
        blocks[match.group(1)] = match.group(0)
    return blocks


@pytest.fixture(scope="module")
def k_library(tmp_path_factory):
    return write(tmp_path_factory.mktemp("klib"))


# WRITTEN LIBRARY
def test_every_k_reads_back_exactly(k_library):
    assert klib.read_k_factors(k_library) == FACTORS
    assert all(len(values) == 8 and len(set(values.values())) == 8 for values in FACTORS.values())


def test_holds_exactly_the_cells_given(k_library):
    library = libread.read(k_library)
    assert library.args == [K_NAME]
    assert [cell.args[0] for cell in library.find("cell")] == list(FACTORS)
    assert library.value("comment").endswith("; cells sg13g2_inv_1 sg13g2_nand2_2")
    assert RANGE_NOTE in library.value("comment")
    assert "power, capacitance and leakage carry no k factors" in library.value("comment")
    assert k_library.read_text().startswith(f"/* run: {RUN_NOTE} */\nlibrary ({K_NAME}) {{\n")


def test_nominal_tables_kept_byte_for_byte(k_library):
    nominal = cell_blocks(NOMINAL.read_text())
    written = cell_blocks(k_library.read_text())
    assert set(written) == set(FACTORS)
    for cell, block in written.items():
        line = f"    scaling_factors : {cell};\n"
        assert block.count(line) == 1
        assert block.replace(line, "") == nominal[cell]


def test_operating_conditions(k_library):
    library = libread.read(k_library)
    assert library.value("default_operating_conditions") == "typ_1p20V_25C"
    found = {group.args[0]: (group.number("process"), group.number("voltage"), group.number("temperature"))
             for group in library.find("operating_conditions")}
    assert found == {"typ_1p20V_25C": (1, 1.2, 25), "typ_1p185V_20C": (1, 1.185, 20),
                     "typ_1p215V_30C": (1, 1.215, 30)}
    assert (library.number("nom_voltage"), library.number("nom_temperature")) == (1.2, 25)


def test_groups_stand_before_the_cells(k_library):
    kinds = [group.kind for group in libread.read(k_library).groups]
    assert kinds.index("cell") > max(index for index, kind in enumerate(kinds) if kind == "scaling_factors")
    assert libread.cell_scaling_factors(libread.read(k_library)) == {cell: cell for cell in FACTORS}


def test_reads_clean_in_opensta(k_library, tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {k_library}\nputs \"cells [llength [get_lib_cells */*]]\"\n")
    run = subprocess.run([timing.tool("sta"), "-no_init", "-no_splash", "-exit", str(script)],
                         capture_output=True, text=True)
    assert run.returncode == 0
    assert (run.stdout + run.stderr).strip() == "cells 2"


def test_reads_clean_in_yosys(k_library):
    run = subprocess.run([timing.tool("yosys"), "-p", f"read_liberty -lib {k_library}"],
                         capture_output=True, text=True)
    assert run.returncode == 0
    assert timing.unknown_lines(run.stdout + run.stderr) == []
    assert "Imported 2 cell types" in run.stdout


# OPENSTA DERATING
@pytest.mark.parametrize("cell, pin", [("sg13g2_inv_1", "A"), ("sg13g2_nand2_2", "A")])
def test_dcalc_check_passes(k_library, cell, pin):
    result = klib.dcalc_check(k_library, cell, pin, HOT_VOLTAGE, HOT_TEMPERATURE)
    assert result["problems"] == []
    assert sorted(row["edge"] for row in result["arcs"]) == ["fall", "rise"]
    assert result["worst_pct"] < klib.TOLERANCE_PCT
    assert math.isclose(result["d_volt"], -0.3) and result["d_temp"] == 100
    for row in result["arcs"]:
        assert row["delay_derated"] > 1.2 * row["delay"]


def test_derate_rule():
    assert klib.derate(2.0, -1.0, 0.001, -0.3, 100) == pytest.approx(2.0 * 1.3 * 1.1)


@pytest.mark.parametrize("shift_pct, passes", [(0.05, True), (0.15, False)])
def test_dcalc_bound(k_library, shift_pct, passes):
    # k_temp of cell_rise moved so that the expected rise delay moves by shift_pct
    factors = dict(FACTORS["sg13g2_inv_1"])
    k_temp = factors["k_temp_cell_rise"]
    factors["k_temp_cell_rise"] = k_temp + shift_pct / 100 * (1 + k_temp * 100) / 100
    result = klib.dcalc_check(k_library, "sg13g2_inv_1", "A", HOT_VOLTAGE, HOT_TEMPERATURE, factors=factors)
    assert (result["problems"] == []) == passes
    if not passes:
        assert len(result["problems"]) == 1
        assert result["problems"][0].startswith("A fall -> Y rise: delay")


def fake_sta(tmp_path, monkeypatch, body):
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "sta").write_text("#!/bin/sh\n" + body)
    (folder / "sta").chmod(0o755)
    monkeypatch.setenv("PATH", str(folder))


def test_missing_sta_fails(k_library, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(timing.FlowError, match="sta is not on PATH"):
        klib.dcalc_check(k_library, "sg13g2_inv_1", "A", HOT_VOLTAGE, HOT_TEMPERATURE)


@pytest.mark.parametrize("body, message", [
    ("echo 'iptherm dcalc: nominal'\necho 'Warning: odd'\n", "Warning: odd"),
    ("echo 'iptherm dcalc: nominal'\necho 'A ^ -> Y v'\necho 'Delay 0.2'\n", "not read: Delay 0.2"),
    ("echo 'iptherm dcalc: nominal'\necho 'Delay = 0.2'\n", "outside an arc: Delay = 0.2"),
    ("exit 139\n", "exited with status 139"),
    ("echo 'iptherm dcalc: nominal'\necho 'iptherm dcalc: derated'\n", "printed 0 arcs"),
])
def test_garbled_sta_fails(k_library, tmp_path, monkeypatch, body, message):
    fake_sta(tmp_path, monkeypatch, body)
    result = klib.dcalc_check(k_library, "sg13g2_inv_1", "A", HOT_VOLTAGE, HOT_TEMPERATURE)
    assert any(message in line for line in result["problems"])


def test_missing_figure_fails():
    text = "\n".join(["iptherm dcalc: nominal", "A ^ -> Y v", "Delay = 0.2", "Slew = 0.1",
                      "iptherm dcalc: derated", "A ^ -> Y v", "Delay = 0.291756"])
    sections, problems = klib.read_dcalc(text)
    assert problems == []
    rows, mismatches = klib.compare(sections["nominal"], sections["derated"], FACTORS["sg13g2_inv_1"], -0.3, 100)
    assert rows == [] and mismatches == ["A rise -> Y fall: report_dcalc printed no slew after set_pvt"]


@pytest.mark.parametrize("value", [0.0966, 0.0186, 3.0])
def test_grid_point_refused(k_library, value):
    with pytest.raises(klib.KLibraryError, match="no point between grid points"):
        klib.dcalc_check(k_library, "sg13g2_inv_1", "A", HOT_VOLTAGE, HOT_TEMPERATURE, slew=value)


# PLANTED FAULTS
WRITE_COPY = """
import json, sys
from pathlib import Path
sys.path.insert(0, sys.argv[1])
from iptherm import klib
assert Path(klib.__file__).is_relative_to(sys.argv[1])
factors, conditions = json.loads(sys.stdin.read())
klib.write_k_library(sys.argv[2], sys.argv[3], factors, conditions, sys.argv[4], sys.argv[5])
"""


@pytest.mark.parametrize("patch, table", [
    ("swap_k_volt_temp.patch", None),
    ("swap_k_cell_edges.patch", "delay"),
    ("swap_k_transition_edges.patch", "slew"),
])
def test_planted_swap_is_caught(tmp_path, patch, table):
    assert (FAULTS / patch).read_text().lower().startswith("deliberate test bug")
    copy = tmp_path / "copy"
    for folder in ("iptherm", "flow"):
        shutil.copytree(PROJECT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    applied = subprocess.run(["patch", "-p1", "--batch", "--no-backup-if-mismatch", "-i", str(FAULTS / patch)],
                             cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    out = tmp_path / "lib" / f"{K_NAME}.lib"
    written = subprocess.run([sys.executable, "-c", WRITE_COPY, str(copy), str(NOMINAL), str(out), RANGE_NOTE,
                              RUN_NOTE], input=json.dumps([FACTORS, CONDITIONS]), capture_output=True, text=True)
    assert written.returncode == 0, written.stderr
    assert klib.read_k_factors(out) != FACTORS

    result = klib.dcalc_check(out, "sg13g2_inv_1", "A", HOT_VOLTAGE, HOT_TEMPERATURE,
                              factors=FACTORS["sg13g2_inv_1"])
    # the swapped k_temp of about -1 per C drives OpenSTA's slews below 0, which it reports beside the figures
    mismatches = [line for line in result["problems"] if line.endswith("% apart, bound 0.1%)")]
    assert {line.split(": ")[1].split()[0] for line in mismatches} == ({"delay", "slew"} if table is None else {table})
    assert {line.split(":")[0] for line in mismatches} == {"A rise -> Y fall", "A fall -> Y rise"}


# REFUSALS
def test_cell_without_factors_is_left_out(tmp_path):
    path = write(tmp_path, {"sg13g2_nand2_2": FACTORS["sg13g2_nand2_2"]})
    assert [cell.args[0] for cell in libread.read(path).find("cell")] == ["sg13g2_nand2_2"]
    assert "sg13g2_inv_1" not in path.read_text()


def test_no_cell_kept_is_refused(tmp_path):
    with pytest.raises(klib.KLibraryError, match="no cell of .* has k factors"):
        write(tmp_path, {})
    assert not (tmp_path / f"{K_NAME}.lib").exists()


def test_foreign_nominal_is_refused(tmp_path):
    foreign = tmp_path / "foreign" / NOMINAL.name
    foreign.parent.mkdir()
    foreign.write_text(NOMINAL.read_text().replace('comment : "iptherm 0.1.0;', 'comment : "nokit 0.1.0;', 1))
    with pytest.raises(klib.KLibraryError, match="not a library of iptherm"):
        write(tmp_path, nominal=foreign)


def test_k_library_as_nominal_is_refused(k_library, tmp_path):
    with pytest.raises(klib.KLibraryError, match="already holds k factors"):
        write(tmp_path, nominal=k_library)


@pytest.mark.parametrize("change, message", [
    (lambda values: values.pop("k_temp_fall_transition"), r"missing \['k_temp_fall_transition'\]"),
    (lambda values: values.update(k_volt_cell_rise=math.nan), "k_volt_cell_rise = nan is not a finite number"),
    (lambda values: values.update(k_temp_cell_fall=math.inf), "k_temp_cell_fall = inf is not a finite number"),
    (lambda values: values.update(k_volt_internal_power=0.1), r"not known \['k_volt_internal_power'\]"),
])
def test_bad_factors_are_refused(tmp_path, change, message):
    values = dict(FACTORS["sg13g2_inv_1"])
    change(values)
    with pytest.raises(klib.KLibraryError, match=message):
        write(tmp_path, {"sg13g2_inv_1": values})


def test_factor_for_unknown_cell_is_refused(tmp_path):
    with pytest.raises(klib.KLibraryError, match="has no cell sg13g2_nor2_1"):
        write(tmp_path, dict(FACTORS, sg13g2_nor2_1=FACTORS["sg13g2_inv_1"]))


@pytest.mark.parametrize("conditions, message", [
    ([dict(CONDITIONS[0], name="typ_1p20V_25C")], "used twice: typ_1p20V_25C"),
    ([CONDITIONS[0], CONDITIONS[0]], "used twice: typ_1p185V_20C"),
    ([dict(CONDITIONS[0], voltage=math.nan)], "voltage = nan"),
    ([{"name": "typ_1p185V_20C", "voltage": 1.185, "temperature": 20}], "needs exactly"),
])
def test_bad_conditions_are_refused(tmp_path, conditions, message):
    with pytest.raises(klib.KLibraryError, match=message):
        write(tmp_path, conditions=conditions)


def test_wrong_output_name_is_refused(tmp_path):
    with pytest.raises(klib.KLibraryError, match=f"is named {K_NAME}.lib"):
        klib.write_k_library(NOMINAL, tmp_path / "other.lib", FACTORS, CONDITIONS, RANGE_NOTE, RUN_NOTE)


# READ BACK
def edited_copy(k_library, tmp_path, old, new):
    text = k_library.read_text()
    assert text.count(old) == 1
    path = tmp_path / k_library.name
    path.write_text(text.replace(old, new))
    return path


def test_missing_group_fails(k_library, tmp_path):
    path = edited_copy(k_library, tmp_path, "    scaling_factors : sg13g2_inv_1;", "    scaling_factors : sg13g2_inv_2;")
    with pytest.raises(klib.KLibraryError, match="scaling_factors sg13g2_inv_2 is not defined before the cell"):
        klib.read_k_factors(path)


def test_group_missing_a_value_fails(k_library, tmp_path):
    path = edited_copy(k_library, tmp_path, "    k_temp_rise_transition : 0.0031;\n", "")
    with pytest.raises(klib.KLibraryError, match="sg13g2_inv_1 lacks k_temp_rise_transition"):
        klib.read_k_factors(path)


def test_cell_naming_no_group_fails(k_library, tmp_path):
    path = edited_copy(k_library, tmp_path, "    scaling_factors : sg13g2_nand2_2;\n", "")
    with pytest.raises(klib.KLibraryError, match="sg13g2_nand2_2 names no scaling_factors group"):
        klib.read_k_factors(path)
