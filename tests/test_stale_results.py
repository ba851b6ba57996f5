import json
import os
import re
import subprocess
import sys
from pathlib import Path

from iptherm.kit import KIT_NAME
from test_kit import kit_copy

PROJECT = Path(__file__).resolve().parent.parent
CELL = "sg13g2_inv_1"
VERILOG = "libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v"


def kit_copy_with(root, replaced):
    """The kit as hard links under root, with each file of replaced written anew as its own file."""
    kit_copy(root, *replaced)
    for relative, text in replaced.items():
        # a new file, so the kit's own file behind the link is never written
        (root / KIT_NAME / relative).write_text(text)
    return root


def inverter_as_buffer():
    text = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_NAME / VERILOG).read_text()
    module = re.search(rf"^module {CELL} .*?^endmodule", text, re.S | re.M)
    changed = module.group(0).replace("not (Y, A);", "buf (Y, A);")
    assert changed != module.group(0)
    return text.replace(module.group(0), changed)


def characterize(build, pdk_root=None, *options):
    env = dict(os.environ)
    if pdk_root:
        env["PDK_ROOT"] = str(pdk_root)
    command = [sys.executable, "-m", "iptherm.cli", "characterize", "--cells", CELL, "--build", str(build),
               "--workers", "2", *options]
    return subprocess.run(command, cwd=PROJECT, env=env, capture_output=True, text=True, timeout=900)


def library(build, corner):
    return build / "lib" / f"iptherm_sg13g2_{corner}.lib"


def test_cell_that_fails_later_leaves_the_library(tmp_path):
    build = tmp_path / "build"
    corner = "typ_1p05V_25C"
    first = characterize(build, None, "--process", "tt", "--vdd", "1.05", "--temp", "25")
    assert first.returncode == 0, first.stderr
    assert f"cell ({CELL})" in library(build, corner).read_text()

    # the same cell again, from a kit whose Verilog model makes it a buffer
    pdk = kit_copy_with(tmp_path / "pdk", {VERILOG: inverter_as_buffer()})
    second = characterize(build, pdk, "--process", "tt", "--vdd", "1.05", "--temp", "25")
    assert second.returncode == 1, second.stderr
    assert f"iptherm:liberty:{CELL}/{corner}/present  failed: truth table differs" in second.stdout
    last = second.stderr.strip().splitlines()[-1]
    assert "no cell is left, so no library is written" in last and "is removed" in last
    assert last.endswith("the corner is process tt at 1.05 V and 25 C")
    assert not library(build, corner).exists()
    assert not (build / "results" / corner / f"{CELL}.json").exists()


def test_supplies_one_millivolt_apart_never_share_results(tmp_path):
    build = tmp_path / "build"
    assert characterize(build, None, "--process", "tt", "--vdd", "1.65", "--temp", "25").returncode == 0
    run = characterize(build, None, "--process", "tt", "--vdd", "1.651", "--temp", "25")
    assert run.returncode == 0, run.stderr
    assert "1.651 V lies above 1.65 V" in run.stderr

    results = {folder.name: json.loads((folder / f"{CELL}.json").read_text())
               for folder in (build / "results").iterdir()}
    assert sorted(results) == ["typ_1p651V_25C", "typ_1p65V_25C"]
    assert results["typ_1p651V_25C"]["vdd"] == 1.651
    assert "1.651 V lies above" in results["typ_1p651V_25C"]["model_extrapolation"]
    assert results["typ_1p65V_25C"]["model_extrapolation"] == ""

    text = library(build, "typ_1p651V_25C").read_text()
    assert "nom_voltage : 1.651;" in text and "1.651 V lies above 1.65 V" in text
    low = library(build, "typ_1p65V_25C").read_text()
    delay = re.compile(r"cell_rise \(\w+\) \{.*?values \( \\\s*\"([^\"]+)\"", re.S)
    assert delay.search(text).group(1) != delay.search(low).group(1)
