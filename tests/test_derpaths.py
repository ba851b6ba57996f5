import math
import re
import shutil

import pytest

from iptherm import derpaths, klib, timing
from iptherm.kit import release_corners

NOMINAL = timing.COMMITTED / "iptherm_sg13g2_typ_1p20V_25C.lib"
TARGET = release_corners()["typ_0p90V_125C"]
DESIGN = "adder"

# made-up factors, all eight apart, slower at a lower supply and a higher temperature
FACTORS = {
    "k_volt_cell_rise": -0.91, "k_volt_cell_fall": -0.62,
    "k_volt_rise_transition": -1.13, "k_volt_fall_transition": -0.47,
    "k_temp_cell_rise": 0.0011, "k_temp_cell_fall": 0.0023,
    "k_temp_rise_transition": 0.0031, "k_temp_fall_transition": 0.0017,
}
CONDITIONS = [
    {"name": "typ_1p185V_20C", "process": 1, "voltage": 1.185, "temperature": 20},
    {"name": "typ_1p215V_30C", "process": 1, "voltage": 1.215, "temperature": 30},
]
CELLS = ("sg13g2_inv_1", "sg13g2_nand2_2", "sg13g2_o21ai_1", "sg13g2_a22oi_1", "sg13g2_xnor2_1",
         "sg13g2_mux2_1", "sg13g2_buf_8")


@pytest.fixture(scope="module")
def k_library(tmp_path_factory):
    folder = tmp_path_factory.mktemp("k")
    return klib.write_k_library(NOMINAL, derpaths.k_library_path("typ_1p20V_25C", folder),
                                {cell: FACTORS for cell in CELLS}, CONDITIONS, "made-up factors", "test_derpaths")


@pytest.fixture(scope="module")
def study(k_library, tmp_path_factory):
    out = tmp_path_factory.mktemp("paths")
    return out, derpaths.paths([k_library], [TARGET], out, designs=(DESIGN,))


def derated(k_library, study, name, pvt=None):
    out, _ = study
    netlist = out / "netlists" / "typ_1p20V_25C" / f"{DESIGN}.v"
    return derpaths.session(k_library, netlist, DESIGN, out / name, pvt)["delay_ns"]


def library_copy(folder, edit):
    folder.mkdir()
    source = timing.COMMITTED / f"iptherm_sg13g2_{TARGET.name}.lib"
    copy = folder / source.name
    copy.write_text(edit(source.read_text()))
    return folder


# TARGETS
def test_nine_targets_beside_the_nominals():
    found = derpaths.targets()
    assert [corner.process for corner in found].count("tt") == 5
    assert [corner.process for corner in found].count("ss") == 2
    assert [corner.process for corner in found].count("ff") == 2
    assert not {"typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"} & {corner.name for corner in found}


# RECORD
def test_record_holds_both_delays_and_the_error(study):
    _, result = study
    record = result["targets"][TARGET.name]["designs"][DESIGN]
    first, second = record["derated"], record["committed"]
    assert first["delay_ns"] > 0 and second["delay_ns"] > 0
    assert first["delay_ns"] != second["delay_ns"]
    assert record["error_pct"] == pytest.approx(100 * (first["delay_ns"] - second["delay_ns"]) / second["delay_ns"])
    assert all(isinstance(first[key], str) and isinstance(second[key], str) for key in ("start", "end"))
    assert record["same_ends"] == ((first["start"], first["end"]) == (second["start"], second["end"]))
    assert result["summary"]["pairs"] == 1
    assert (result["summary"]["worst_target"], result["summary"]["worst_design"]) == (TARGET.name, DESIGN)
    assert result["summary"]["worst_error_pct"] == record["error_pct"]


def test_set_pvt_at_the_nominal_changes_nothing(k_library, study):
    underated = derated(k_library, study, "plain")
    at_nominal = derated(k_library, study, "nominal", (1.2, 25))
    assert math.isclose(at_nominal, underated, rel_tol=1e-6)
    record = study[1]["targets"][TARGET.name]["designs"][DESIGN]
    assert not math.isclose(record["derated"]["delay_ns"], underated, rel_tol=1e-3)


def test_ten_degrees_hotter_is_slower(k_library, study):
    assert derated(k_library, study, "hotter", (1.2, 35)) > derated(k_library, study, "plain", None)


# FAILURES
def test_missing_target_library_fails_with_its_name(k_library, tmp_path):
    (tmp_path / "lib").mkdir()
    with pytest.raises(derpaths.PathsError, match=rf"{DESIGN} at {TARGET.name} .*"
                                                  rf"iptherm_sg13g2_{TARGET.name}.lib: no such file"):
        derpaths.paths([k_library], [TARGET], tmp_path / "out", designs=(DESIGN,), libraries=tmp_path / "lib")


def test_target_library_without_a_used_cell_fails_with_its_name(k_library, tmp_path):
    def drop_xnor(text):
        return re.sub(r"^  cell \(sg13g2_xnor2_1\) \{\n.*?^  \}\n", "", text, flags=re.M | re.S)

    folder = library_copy(tmp_path / "lib", drop_xnor)
    with pytest.raises(derpaths.PathsError, match=rf"iptherm_sg13g2_{TARGET.name}.lib lacks sg13g2_xnor2_1"):
        derpaths.paths([k_library], [TARGET], tmp_path / "out", designs=(DESIGN,), libraries=folder)


def test_unknown_warning_fails_with_the_library(k_library, tmp_path):
    folder = library_copy(tmp_path / "lib", lambda text: text.replace("capacitive_load_unit (1,pf);",
                                                                      "capacitive_load_unit (1,pz);"))
    with pytest.raises(derpaths.PathsError) as raised:
        derpaths.paths([k_library], [TARGET], tmp_path / "out", designs=(DESIGN,), libraries=folder)
    message = str(raised.value)
    assert "\n" not in message
    assert f"{DESIGN} at {TARGET.name}" in message and f"iptherm_sg13g2_{TARGET.name}.lib" in message
    assert "capacitive_load_units are not ff or pf" in message


def test_library_without_k_factors_fails(tmp_path):
    plain = derpaths.k_library_path("typ_1p20V_25C", tmp_path)
    shutil.copy(NOMINAL, plain)
    with pytest.raises(derpaths.PathsError, match="names no scaling_factors group"):
        derpaths.paths([plain], [TARGET], tmp_path / "out", designs=(DESIGN,))


def test_target_of_a_process_without_k_library_fails(k_library, tmp_path):
    slow = release_corners()["slow_1p35V_125C"]
    with pytest.raises(derpaths.PathsError, match=f"{DESIGN} at {slow.name} .*no k library of process ss"):
        derpaths.paths([k_library], [slow], tmp_path / "out", designs=(DESIGN,))


def test_missing_tool_fails_with_the_names(k_library, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(derpaths.PathsError, match=rf"{DESIGN} at {TARGET.name} on .*_k.lib .*yosys is not on PATH"):
        derpaths.paths([k_library], [TARGET], tmp_path / "out", designs=(DESIGN,))


def test_unknown_nominal_refused(tmp_path):
    with pytest.raises(derpaths.PathsError, match="nokit_k.lib: not the k library of a nominal"):
        derpaths.paths([tmp_path / "iptherm_sg13g2_nokit_k.lib"], [TARGET], tmp_path / "out")


# A K LIBRARY THAT LEFT CELLS OUT
def test_design_that_no_longer_maps_is_not_compared(tmp_path):
    kept = {cell: FACTORS for cell in ("sg13g2_inv_1", "sg13g2_buf_8")}
    short = klib.write_k_library(NOMINAL, derpaths.k_library_path("typ_1p20V_25C", tmp_path), kept, CONDITIONS,
                                 "made-up factors", "test_derpaths")
    result = derpaths.paths([short], [TARGET], tmp_path / "paths", designs=(DESIGN,))
    reason = result["targets"][TARGET.name]["not_compared"][DESIGN]
    assert "holds no sg13g2_a22oi_1, sg13g2_mux2_1, sg13g2_nand2_2, sg13g2_o21ai_1, sg13g2_xnor2_1" in reason
    assert result["summary"]["pairs"] == 0 and result["summary"]["not_compared"] == 1
    assert "worst_error_pct" not in result["summary"]


def test_design_that_fails_to_map_on_a_whole_library_fails(k_library, tmp_path, monkeypatch):
    monkeypatch.setattr(derpaths.timing, "DESIGN_FOLDER", tmp_path)
    (tmp_path / f"{DESIGN}.v").write_text("module adder(input a, output y); assign y = a +; endmodule\n")
    with pytest.raises(derpaths.PathsError, match="adder at typ_0p90V_125C"):
        derpaths.paths([k_library], [TARGET], tmp_path / "paths", designs=(DESIGN,))
