import json
import shutil

import pytest

from iptherm import anreport, cli

from conftest import row

SECTIONS = ("# Analytic inverter delay against simulation", "## Inputs", "## Fit", "## Error by temperature",
            "## Crossover", "## Signoff rows")


@pytest.fixture(scope="module")
def comparison(tmp_path_factory):
    build = tmp_path_factory.mktemp("anreport")
    assert cli.main(["device", "--process", "tt", "--build", str(build), "--workers", "2"]) == cli.EXIT_BUILT
    assert cli.main(["analytic", "--build", str(build), "--workers", "2"]) == cli.EXIT_BUILT
    return build


@pytest.fixture
def build(comparison, tmp_path):
    copy = tmp_path / "build"
    shutil.copytree(comparison / "analytic", copy / "analytic")
    return copy


def generate(build, out, capsys):
    status = anreport.main(["--build", str(build), "--out", str(out), "--run", "test run at commit abc1234"])
    return status, capsys.readouterr()


def test_sections_and_plot(build, tmp_path, capsys):
    out = tmp_path / "reports"
    status, _ = generate(build, out, capsys)
    assert status == 0
    text = (out / "analytic.md").read_text()
    for heading in SECTIONS:
        assert f"\n{heading}" in f"\n{text}", heading
    assert "test run at commit abc1234" in text.split("\n## ")[0]
    assert "](analytic/delay.png)" in text
    assert 0 < (out / "analytic" / "delay.png").stat().st_size < 150_000


def test_fit_rows_carry_the_figures(build, tmp_path, capsys):
    out = tmp_path / "reports"
    generate(build, out, capsys)
    data = json.loads((build / "analytic" / "tt.json").read_text())
    text = (out / "analytic.md").read_text()
    for edge, equation in (("fall", "7"), ("rise", "8")):
        cells = row(text, f"| {edge} | {equation} |")
        entry = data["edges"][edge]
        assert float(cells[2]) == pytest.approx(entry["factor_ps_v"], rel=1e-3)
        assert float(cells[3]) == pytest.approx(entry["implied_load_ff"], rel=1e-3)
        assert float(cells[6]) == pytest.approx(entry["rms_pct"], rel=1e-2)
    cells = row(text, "| mean | 9 |")
    assert float(cells[6]) == pytest.approx(data["mean"]["rms_pct"], rel=1e-2)
    cells = row(text, "| simulated |")
    assert float(cells[1]) == pytest.approx(data["figures"]["simulated_crossover_v"], abs=1e-4)


def test_no_crossover_is_said(build, tmp_path, capsys):
    path = build / "analytic" / "tt.json"
    data = json.loads(path.read_text())
    data["crossover"]["analytic"].update(crossover_v=None, roots_v=[])
    path.write_text(json.dumps(data))
    out = tmp_path / "reports"
    assert generate(build, out, capsys)[0] == 0
    text = (out / "analytic.md").read_text()
    assert row(text, "| fitted equation 9 |")[1:] == ["none", "0"]
    assert "so the two are not compared" in text


@pytest.mark.parametrize("damage", ["missing", "garbled", "incomplete", "text number", "other process"])
def test_bad_result(build, tmp_path, capsys, damage):
    path = build / "analytic" / "tt.json"
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        path.write_text('{"process": "tt", ')
    else:
        data = json.loads(path.read_text())
        if damage == "incomplete":
            del data["edges"]["rise"]["self_load_ff"]
        elif damage == "text number":
            data["simulated_ns"]["fall"]["25"][3] = "0.2"
        else:
            data["process"] = "ss"
        path.write_text(json.dumps(data))
    out = tmp_path / "reports"
    status, streams = generate(build, out, capsys)
    assert status == anreport.EXIT_ERROR
    lines = streams.err.strip().splitlines()
    assert len(lines) == 1 and "tt.json" in lines[0]
    assert not out.exists()
