import json

import pytest

from iptherm import kreport
from iptherm.kit import corner_name, find_corner

from conftest import CASES, row

CASE = CASES / "kfactor" / "typ_1p20V_25C_test_case.json"
TYP = "typ_1p20V_25C"


# RECORDS
def record(corner):
    """The test case moved to another nominal, with its temperature ladder one-sided there."""
    data = json.loads(CASE.read_text())
    data["run"] = data["run"].replace(TYP, corner)
    if corner == TYP:
        return data
    nominal = find_corner(corner)
    vdd, temp = nominal.vdd, nominal.temp
    inside = -1 if temp > 25 else 1
    supplies = {key: [round(vdd * (1 + sign * float(key) / 100), 9) for sign in (-1, 1)]
                for key in data["fits"]["volt"]}
    data.update(corner=corner, process=nominal.process, vdd=vdd, temp=temp)
    data["offsets"] = {"temp": {key: [[vdd, temp + inside * float(key)]] for key in data["fits"]["temp"]},
                       "volt": {key: [[value, temp] for value in values] for key, values in supplies.items()}}
    data["conditions"] = [{"name": corner_name(nominal.process, value, temp + inside * 10), "process": 1,
                           "voltage": value, "temperature": temp + inside * 10} for value in supplies["2.5"]]
    data["gate"]["corner"] = corner
    for item, condition in zip(data["gate"]["worst"].values(), data["conditions"]):
        item.update(vdd=condition["voltage"], temp=condition["temperature"])
    return data


def write_records(build, change=None):
    folder = build / "kfactor"
    folder.mkdir(parents=True, exist_ok=True)
    for corner in kreport.NOMINALS:
        data = record(corner)
        if change:
            change(corner, data)
        (folder / f"{corner}.json").write_text(json.dumps(data))
    return build


def section(text, heading):
    part = text.split(f"\n{heading}\n", 1)[1]
    return part.split(f"\n{heading.split()[0]} ", 1)[0]


@pytest.fixture
def written(tmp_path):
    build = write_records(tmp_path / "build")
    out = tmp_path / "reports"
    assert kreport.main(["--build", str(build), "--out", str(out), "--run", "test run at commit abc1234"]) == 0
    return (out / "kfactors.md").read_text(), out


# REPORT
def test_tables(written):
    text, _ = written
    typ = section(text, f"## {TYP}")
    assert row(section(typ, "### Factors"), "| sg13g2_o21ai_1 |")[3] == "-1.569"
    errors = section(typ, "### Error at every rung")
    header = row(errors, "| cell |")
    cells = row(errors, "| sg13g2_inv_1 |")
    assert cells[header.index("5%")] == "0.90"
    assert cells[header.index("10 C (range)")] == "0.18"
    assert cells[header.index("between grid points")] == "0.02"
    assert cells[-1] == "0.50"
    assert row(errors, "| sg13g2_o21ai_1 |")[header.index("between grid points")] == "0.05"


def test_range_and_gate(written):
    text, _ = written
    typ = section(text, f"## {TYP}")
    header = row(section(typ, "### Error at every rung"), "| cell |")
    assert [name for name in header if name.endswith("(range)")] == ["10 C (range)", "2.5% (range)"]
    assert "sg13g2_o21ai_1 sets the temperature rung, because at 20 C with 0.3125% its sum is 1.10 of the bound." in typ
    assert "sg13g2_inv_1 sets the supply rung, because at 5% with 10 C its sum is 1.10 of the bound." in typ
    assert "It spans 1.17 to 1.23 V and 15 to 35 C" in typ
    assert ("Its worst item is sg13g2_o21ai_1 A1 (when !A2&B1) cell_fall at 1.23 V, 35 C, 0.3294 ns and 0.0648 pF. "
            "There the derated value is 91.07 ps against 88.43 ps direct, 0.60 of the bound.") in typ
    assert "The temperature ladder was run below 125 C only" in section(text, "## slow_1p08V_125C")
    assert "test run at commit abc1234" in section(text, "## Run")


def test_plots(written):
    text, out = written
    for corner in kreport.NOMINALS:
        assert f"](kfactors/{corner}.png)" in text
        assert 0 < (out / "kfactors" / f"{corner}.png").stat().st_size < 150_000


# REFUSED RECORDS
def damage(kind):
    def change(corner, data):
        if corner != TYP:
            return
        if kind == "no unseen_error":
            del data["fits"]["temp"]["20"]["sg13g2_o21ai_1"]["cell_fall"]["unseen_error"]
        elif kind == "one rung":
            data["temp_rungs"], data["volt_rungs"] = [10.0], [2.5]
            for axis, key in (("temp", "10"), ("volt", "2.5")):
                data["fits"][axis] = {key: data["fits"][axis][key]}
                data["offsets"][axis] = {key: data["offsets"][axis][key]}
        elif kind == "range off its fits":
            data["fits"]["volt"]["5"]["sg13g2_inv_1"]["cell_rise"]["unseen_error"] = 0.5
        elif kind == "range off its error between grid points":
            data["range"]["between"]["sg13g2_o21ai_1"]["cell_fall"] = 0.2
        elif kind == "no error between grid points":
            del data["range"]["between"]["sg13g2_inv_1"]
    return change


@pytest.mark.parametrize("kind, says", [
    ("missing", "no kfactor result"),
    ("no unseen_error", "no entry 'unseen_error'"),
    ("one rung", "run `make kfactors`"),
    ("range off its fits", "range rule gives the rungs (10.0, 5.0)"),
    ("range off its error between grid points", "range rule gives the rungs (10.0, 1.25)"),
    ("no error between grid points", "range between holds the cells ['sg13g2_o21ai_1']"),
])
def test_bad_record(tmp_path, capsys, kind, says):
    build = write_records(tmp_path / "build", damage(kind))
    path = build / "kfactor" / f"{TYP}.json"
    if kind == "missing":
        path.unlink()
    out = tmp_path / "reports"
    assert kreport.main(["--build", str(build), "--out", str(out), "--run", "test run"]) == kreport.EXIT_ERROR
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 1 and str(path) in lines[0] and says in lines[0]
    assert not out.exists()
