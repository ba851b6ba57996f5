import json
import shutil

import pytest

from iptherm import cli, devreport

from conftest import row

SECTIONS = ("# Temperature study", "## Threshold and mobility laws", "### mos_tt", "### mos_ss", "### mos_ff",
            "## ZTC point", "## Hand checks", "### Mobility from one operating point",
            "### Gate capacitance from the model card", "## Trends of the paper", "## Lengths left out",
            "## Signoff rows")
BELOW = "| Drain current 0.1 V below the ZTC point"


@pytest.fixture(scope="module")
def study(tmp_path_factory):
    """One real tt study, copied as ss and ff to save two runs."""
    build = tmp_path_factory.mktemp("device")
    assert cli.main(["device", "--process", "tt", "--build", str(build)]) == cli.EXIT_BUILT
    data = json.loads((build / "device" / "tt.json").read_text())
    for process in ("ss", "ff"):
        data["process"] = process
        (build / "device" / f"{process}.json").write_text(json.dumps(data))
    return build


@pytest.fixture
def build(study, tmp_path):
    copy = tmp_path / "build"
    shutil.copytree(study, copy)
    return copy


def generate(build, out, capsys):
    status = devreport.main(["--build", str(build), "--out", str(out), "--run", "test run at commit abc1234"])
    return status, capsys.readouterr()


# REPORT
def test_sections(build, tmp_path, capsys):
    out = tmp_path / "reports"
    status, _ = generate(build, out, capsys)
    assert status == 0
    text = (out / "device.md").read_text()
    for heading in SECTIONS:
        assert f"\n{heading}" in f"\n{text}", heading
    assert "test run at commit abc1234" in text.split("\n\n")[1]
    assert "none is extrapolated" in text
    for name in ("idvg_nmos", "idvg_pmos", "vt_nmos", "vt_pmos", "mobility_nmos", "mobility_pmos", "ztc_length"):
        assert f"](device/{name}.png)" in text
        assert 0 < (out / "device" / f"{name}.png").stat().st_size < 100_000


def test_hand_check_rows(build, tmp_path, capsys):
    out = tmp_path / "reports"
    generate(build, out, capsys)
    text = (out / "device.md").read_text()
    data = json.loads((build / "device" / "tt.json").read_text())
    point = data["hand"]["pmos_mobility_op"]
    cells = row(text, "| tt | PMOS | " + devreport.fmt(point["gate_v"]))
    assert cells[5] == devreport.fmt(abs(point["current_a"]))
    assert cells[9] == devreport.fmt(point["error_pct"])
    mobility = data["hand"]["pmos_mobility"]
    cells = row(text, "| tt | PMOS | " + devreport.fmt(data["devices"]["pmos"]["cox_f_per_m2"] * 1e3))
    assert cells[8:] == [devreport.fmt(mobility["toxo_error_pct"]), devreport.fmt(mobility["error_pct"])]


def test_trend_flips(build, tmp_path, capsys):
    out = tmp_path / "reports"
    generate(build, out, capsys)
    assert row((out / "device.md").read_text(), BELOW)[2] == "rises at 9 of 9 lengths"

    path = build / "device" / "tt.json"
    data = json.loads(path.read_text())
    for device in data["devices"].values():
        for curves in device["saturation_curves_a"].values():
            curves["25"], curves["125"] = curves["125"], curves["25"]
    path.write_text(json.dumps(data))
    generate(build, out, capsys)
    cells = row((out / "device.md").read_text(), BELOW)
    assert cells[2] == "falls at 9 of 9 lengths"
    assert cells[3] == "rises at 9 of 9 lengths"


# REFUSED INPUT
@pytest.mark.parametrize("damage", ["missing", "garbled", "incomplete", "no-operating-point", "no-card-term"])
def test_bad_result(build, tmp_path, capsys, damage):
    path = build / "device" / "ss.json"
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        path.write_text('{"process": "ss", ')
    else:
        data = json.loads(path.read_text())
        if damage == "incomplete":
            del data["devices"]["pmos"]["lengths"]["0.5"]["ztc"]
        elif damage == "no-operating-point":
            del data["hand"]["pmos_mobility_op"]["current_a"]
        else:
            data["devices"]["nmos"]["cox_card_terms"]["depletion"] = "none"
        path.write_text(json.dumps(data))
    out = tmp_path / "reports"
    status, streams = generate(build, out, capsys)
    assert status == devreport.EXIT_ERROR
    lines = streams.err.strip().splitlines()
    assert len(lines) == 1 and "ss.json" in lines[0]
    assert not out.exists()
