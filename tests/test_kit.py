import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from iptherm.kit import KIT_NAME, Kit, KitError, highest_shipped_supply, release_corners

PROJECT = Path(__file__).resolve().parent.parent


def test_no_pdk_root_names_it():
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    run = subprocess.run([sys.executable, "-c", "from iptherm.kit import Kit; Kit()"],
                         cwd=PROJECT, env=env, capture_output=True, text=True)
    assert run.returncode != 0
    last = run.stderr.strip().splitlines()[-1]
    assert last.startswith("iptherm.kit.KitError:")
    assert "PDK_ROOT" in last


def test_unknown_kit():
    with pytest.raises(KitError, match="kit nokit is not supported"):
        Kit("nokit")


def test_empty_pdk_root(tmp_path):
    with pytest.raises(KitError, match="not found under PDK_ROOT="):
        Kit(pdk_root=tmp_path)


# HIGHEST SHIPPED SUPPLY
def shipped(folder, supplies):
    for name, line in supplies.items():
        (folder / f"sg13g2_stdcell_{name}.lib").write_text(
            f"library (sg13g2_stdcell_{name}) {{\n  nom_temperature : 25;\n{line}\n  cell (sg13g2_inv_1) {{\n")
    return folder


@pytest.mark.parametrize("supplies", [
    {"a": "  nom_voltage : 1.2;", "b": "  nom_voltage : 1.5;"},
    {"a": "  nom_voltage : 1.5;", "b": "  nom_voltage : 1.2;"},
])
def test_highest_supply_in_either_order(tmp_path, supplies):
    assert highest_shipped_supply(shipped(tmp_path, supplies)) == 1.5


@pytest.mark.parametrize("line, message", [
    ("", "header has no nom_voltage"),
    ("  nom_voltage : 1.2 V;", "'1.2 V' is no supply"),
    ("  nom_voltage : nan;", "'nan' is no supply"),
    ("  nom_voltage : 0;", "'0' is no supply"),
])
def test_highest_supply_from_a_bad_header(tmp_path, line, message):
    folder = shipped(tmp_path, {"a": "  nom_voltage : 1.2;", "b": line})
    with pytest.raises(KitError, match=message):
        highest_shipped_supply(folder)


def test_highest_supply_only_from_the_header(tmp_path):
    (tmp_path / "sg13g2_stdcell_a.lib").write_text("library (a) {\n  cell (x) {\n  nom_voltage : 1.2;\n")
    with pytest.raises(KitError, match="header has no nom_voltage"):
        highest_shipped_supply(tmp_path)


def test_highest_supply_without_files(tmp_path):
    with pytest.raises(KitError, match="no shipped Liberty"):
        highest_shipped_supply(tmp_path)


def test_highest_supply_of_the_kit(kit):
    shipped_corners = [corner for corner in release_corners().values() if kit.ships(corner.name)]
    assert len(shipped_corners) == 6
    assert kit.highest_supply == max(corner.vdd for corner in shipped_corners) == 1.65


# KIT COPIES WITH A FILE MISSING
def kit_copy(folder, *missing):
    """Hard links of the kit under folder/ihp-sg13g2, without the paths given relative to the kit."""
    source = Kit().path
    shutil.copytree(source, folder / source.name, copy_function=os.link)
    for path in missing:
        target = folder / source.name / path
        if target.is_dir():
            shutil.rmtree(target)
        else:
            target.unlink()
    return folder


STDCELL = "libs.ref/sg13g2_stdcell"
NGSPICE = "libs.tech/ngspice"
KIT_FILES = [f"{STDCELL}/lib/sg13g2_stdcell_typ_1p20V_25C.lib", f"{STDCELL}/verilog/sg13g2_stdcell.v",
             f"{STDCELL}/verilog/sg13g2_udp.v", f"{STDCELL}/lef/sg13g2_stdcell.lef",
             f"{STDCELL}/spice/sg13g2_stdcell.spice", f"{NGSPICE}/.spiceinit", f"{NGSPICE}/models/cornerMOSlv.lib",
             f"{NGSPICE}/models/sg13g2_moslv_mod.lib", f"{NGSPICE}/osdi/psp103.osdi", f"{NGSPICE}/osdi/mosvar.osdi"]


@pytest.mark.parametrize("missing", KIT_FILES, ids=[Path(path).name for path in KIT_FILES])
def test_kit_file_missing(tmp_path, missing):
    root = kit_copy(tmp_path, missing)
    with pytest.raises(KitError, match=re.escape(f"kit file missing: {root / KIT_NAME / missing}")):
        Kit(pdk_root=root)


def test_model_folder_missing(tmp_path):
    root = kit_copy(tmp_path, f"{NGSPICE}/models")
    with pytest.raises(KitError, match="kit folder missing: .*/models"):
        Kit(pdk_root=root)


def test_liberty_that_is_a_folder(tmp_path):
    liberty = f"{STDCELL}/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
    root = kit_copy(tmp_path, liberty)
    (root / KIT_NAME / liberty).mkdir()
    with pytest.raises(KitError, match="kit file missing: .*typ_1p20V_25C.lib"):
        Kit(pdk_root=root)


def test_whole_kit_copy_is_accepted(tmp_path):
    kit = Kit(pdk_root=kit_copy(tmp_path))
    assert len(kit.osdi_files) == 4 and all(path.is_relative_to(tmp_path) for path in kit.osdi_files)


@pytest.mark.parametrize("command", ["characterize", "device"])
@pytest.mark.parametrize("missing", [KIT_FILES[0], f"{NGSPICE}/osdi/psp103.osdi"], ids=["liberty", "osdi"])
def test_command_on_a_kit_copy_with_a_file_missing(tmp_path, command, missing):
    root = kit_copy(tmp_path / "pdk", missing)
    arguments = ["--corner", "typ_1p20V_25C", "--cells", "sg13g2_inv_1"] if command == "characterize" else []
    run = subprocess.run([sys.executable, "-m", "iptherm.cli", command, "--build", str(tmp_path / "build"),
                          "--workers", "1", *arguments],
                         cwd=PROJECT, env=dict(os.environ, PDK_ROOT=str(root)), capture_output=True, text=True)
    assert run.returncode == 1
    assert run.stderr.splitlines() == [f"iptherm: kit file missing: {root / KIT_NAME / missing}"
                                       + (f", which {root / KIT_NAME / NGSPICE / '.spiceinit'} loads"
                                          if missing.endswith(".osdi") else "")]
    assert not (tmp_path / "build").exists()
