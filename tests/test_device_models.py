import json
import re
import shutil
import subprocess
from pathlib import Path
from string import Template

import numpy as np
import pytest

from iptherm import device
from iptherm.engine import Engine
from iptherm.raw import read_raw

CASES = Path(__file__).resolve().parent / "cases" / "device"
DEVICES = ("ns", "nl", "ps", "pl")


def ngspice(kit, folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(kit.spiceinit, folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=kit.environment(),
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return run.stdout


def on_currents(kit, folder, process, temp):
    deck = Template((CASES / "on_current.sp").read_text()).substitute(process=process, temp=temp)
    ngspice(kit, folder, deck)
    wave = read_raw(folder / "op.raw")
    return {name: abs(float(wave[f"i(vd{name})"][0])) for name in DEVICES}


# TEMPERATURE IN EVERY CORNER
def test_lv_corners_follow_temperature(kit, tmp_path):
    shares = {}
    for process in ("tt", "ss", "ff"):
        cool = on_currents(kit, tmp_path / f"{process}_25", process, 25)
        hot = on_currents(kit, tmp_path / f"{process}_125", process, 125)
        shares[process] = {name: (hot[name] - cool[name]) / cool[name] for name in DEVICES}
    for process in ("ss", "ff"):
        for name in DEVICES:
            typical, corner = shares["tt"][name], shares[process][name]
            assert abs(typical) > 0.02, (name, typical)
            assert np.sign(corner) == np.sign(typical), (process, name, corner, typical)
            assert 0.5 < corner / typical < 2.0, (process, name, corner, typical)


# COX AGAINST THE OXIDE
def test_cox_below_oxide_value(kit, tmp_path):
    with Engine(kit, build=tmp_path / "build", workers=1) as engine:
        capacitance = engine.run([device.cap_job("tt", 25)])[0][0]["capacitance"]
    area = (device.CAP_SIZE_UM * 1e-6) ** 2
    for kind in device.DEVICES:
        toxo, epsroxo = device.oxide(kit.model_files, kind, "tt")
        ratio = capacitance[kind] / area / (epsroxo * device.EPS0 / toxo)
        # poly depletion and the inversion layer add capacitance in series, so the ratio stays below 1
        assert 0.5 < ratio < 1.0, (kind, ratio)


# THRESHOLD AGAINST THE MODEL'S OWN
def test_threshold_against_operating_point(kit, tmp_path):
    printed = ngspice(kit, tmp_path / "op", (CASES / "threshold_op.sp").read_text())
    model = {}
    for name in DEVICES:
        kind = "nmos" if name[0] == "n" else "pmos"
        match = re.search(rf"@n\.x{name}\.nsg13_lv_{kind}\[vth\]\s*=\s*(\S+)", printed)
        assert match, printed[-1000:]
        model[name] = float(match.group(1))

    with Engine(kit, build=tmp_path / "build", workers=1) as engine:
        sweep = engine.run([device.sweep_job("tt", 25)])[0][0]
    gate = sweep["gate"]
    for name in DEVICES:
        kind = "nmos" if name[0] == "n" else "pmos"
        polarity = device.DEVICES[kind][1]
        index = device.LENGTHS_UM.index(0.13 if name[1] == "s" else 10.0)
        current = sweep["currents"][device.device_name(kind, index, "l")]
        vt, _ = device.max_gm_threshold(gate, current, device.VDS_LINEAR, polarity)
        # PSP reports the threshold as a magnitude for both types
        assert np.sign(vt) == polarity, (name, vt)
        assert 0.8 < abs(vt) / model[name] < 1.3, (name, vt, model[name])
