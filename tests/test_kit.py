import os
import subprocess
import sys
from pathlib import Path

import pytest

from iptherm.kit import Kit, KitError, highest_shipped_supply, release_corners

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
