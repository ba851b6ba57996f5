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
        card = device.model_card(kit.model_files, kind, "tt")
        ratio = capacitance[kind] / area / (card["epsroxo"] * device.EPS0 / card["toxo"])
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


# MOBILITY FROM ONE OPERATING POINT
def test_mobility_worked_out_by_hand(kit, tmp_path):
    study = device.Study("tt")
    index = device.LENGTHS_UM.index(10.0)
    with Engine(kit, build=tmp_path / "build", workers=1) as engine:
        sweep = engine.run([device.sweep_job("tt", 25)])[0][0]
        for kind, (_, polarity) in device.DEVICES.items():
            current = sweep["currents"][device.device_name(kind, index, "l")]
            study.vt[(kind, 10.0, 25)], _ = device.max_gm_threshold(sweep["gate"], current, device.VDS_LINEAR,
                                                                    polarity)
        device.mobility_point(engine, study)
    nmos, pmos = study.mobility_op["nmos"], study.mobility_op["pmos"]

    # NMOS, W = 5 um, L = 10 um, 25 C: Vt 0.21725 V, so Vgs 0.51725 V; at Vds 0.05 V the drain takes
    # 2.96662 uA, and with Cox 12.6756 fF/um2 the mobility is
    # 2.96662e-6 * 10e-6 / (0.05 * 12.6756e-3 * 5e-6 * (0.51725 - 0.21725 - 0.025)) = 3.40424e-2 m2/Vs
    assert nmos["vt_v"] == pytest.approx(0.21725, abs=5e-5)
    assert nmos["gate_v"] == pytest.approx(0.51725, abs=5e-5)
    assert nmos["current_a"] == pytest.approx(2.96662e-6, rel=1e-5)
    by_hand = device.point_mobility(nmos["current_a"], nmos["gate_v"], nmos["vt_v"], nmos["vds_v"], 12.6756e-3,
                                    5.0, 10.0)
    assert by_hand == pytest.approx(3.40424e-2, rel=2e-5)

    # PMOS: Vt -0.35434 V, Vgs -0.65434 V, Vds -0.05 V; Id -0.679754 uA with Cox 12.2239 fF/um2:
    # 0.679754e-6 * 10e-6 / (0.05 * 12.2239e-3 * 5e-6 * (0.65434 - 0.35434 - 0.025)) = 8.08852e-3 m2/Vs
    assert pmos["vt_v"] == pytest.approx(-0.35434, abs=5e-5)
    assert pmos["gate_v"] == pytest.approx(0.65434, abs=5e-5)
    assert pmos["current_a"] == pytest.approx(-0.679754e-6, rel=1e-5)
    by_hand = device.point_mobility(pmos["current_a"], pmos["gate_v"], pmos["vt_v"], pmos["vds_v"], 12.2239e-3,
                                    5.0, 10.0)
    assert by_hand == pytest.approx(8.08852e-3, rel=2e-5)

    # the swept curve gives the same mobility
    for kind, (_, polarity), expected, cox in (("nmos", device.DEVICES["nmos"], 3.40424e-2, 12.6756e-3),
                                               ("pmos", device.DEVICES["pmos"], 8.08852e-3, 12.2239e-3)):
        current = sweep["currents"][device.device_name(kind, index, "l")]
        swept = device.effective_mobility(sweep["gate"], current, polarity * device.VDS_LINEAR,
                                          study.vt[(kind, 10.0, 25)], cox, 5.0, 10.0)
        assert swept == pytest.approx(expected, rel=1e-4), kind


# COX FROM THE CARD
def test_card_cox_between_ac_and_oxide(kit, tmp_path):
    with Engine(kit, build=tmp_path / "build", workers=1) as engine:
        capacitance = engine.run([device.cap_job("tt", 25)])[0][0]["capacitance"]
        sweep = engine.run([device.sweep_job("tt", 25)])[0][0]
    area = (device.CAP_SIZE_UM * 1e-6) ** 2
    index = device.LENGTHS_UM.index(device.CAP_SIZE_UM)
    for kind, (_, polarity) in device.DEVICES.items():
        card = device.model_card(kit.model_files, kind, "tt")
        current = sweep["currents"][device.device_name(kind, index, "l")]
        vt, _ = device.max_gm_threshold(sweep["gate"], current, device.VDS_LINEAR, polarity)
        terms = device.card_capacitance(card, device.CAP_GATE - abs(vt), 25, device.CAP_SIZE_UM)

        # the card's terms leave out the inversion layer's own capacitance, which the AC value holds
        ac = capacitance[kind] / area
        assert ac < terms["total"] < terms["oxide"], (kind, ac, terms)
