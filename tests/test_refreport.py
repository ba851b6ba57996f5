import shutil

import pytest

from iptherm import refreport

from conftest import PROJECT

FIRST, SECOND = "typ_1p20V_25C", "typ_1p50V_25C"
# every 60th row of signoff's comparison at typ_1p20V_25C, from the signoff run of bench/run.py on 2026-12-22
REAL = PROJECT / "tests" / "fixtures" / f"reference.{FIRST}.csv"

# cell, arc, table, error in percent; the index is the row's position
DESIGNED = {
    FIRST: [("sg13g2_inv_1", "A-Y", "cell_rise", 10), ("sg13g2_inv_1", "A-Y", "cell_rise", 20),
            ("sg13g2_nand2_2", "A-Y@B", "cell_rise", -30),
            ("sg13g2_nand2_2", "A-Y@B", "cell_fall", 4), ("sg13g2_inv_1", "A-Y", "cell_fall", -8),
            ("sg13g2_inv_1", "A-Y", "rise_transition", 10), ("sg13g2_inv_1", "A-Y", "rise_transition", 10),
            ("sg13g2_inv_1", "A-Y", "rise_transition", 10),
            ("sg13g2_nand2_2", "A-Y@B", "fall_transition", -10),
            ("sg13g2_nand2_2", "A-Y@B", "fall_transition", -10)],
    SECOND: [("sg13g2_inv_1", "A-Y", "cell_rise", 50), ("sg13g2_inv_1", "A-Y", "cell_rise", -10),
             ("sg13g2_inv_1", "A-Y", "cell_rise", 20)],
}
FILLER = [("sg13g2_inv_1", "A-Y", "cell_fall", 1)]


def write_csv(path, entries, kit_ps=200.0):
    lines = [",".join(refreport.HEADER)]
    for position, (cell, arc, table, error) in enumerate(entries):
        lines.append(f"{cell},{arc},combinational,{table},{position} 0,{kit_ps * (1 + error / 100)!r},{kit_ps!r}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture
def signoff(tmp_path):
    folder = tmp_path / "signoff"
    for corner in refreport.shipped_corners():
        write_csv(refreport.csv_path(folder, corner), DESIGNED.get(corner, FILLER))
    return folder


def generate(signoff, out, capsys):
    status = refreport.main(["--signoff", str(signoff), "--out", str(out), "--run", "test run at commit abc1234"])
    return status, capsys.readouterr()


def section(text, heading):
    parts = [part for part in text.split("\n## ") if part.startswith(heading + "\n")]
    assert len(parts) == 1, heading
    return parts[0]


def row(text, start):
    lines = [line for line in text.splitlines() if line.startswith(f"| {start} |")]
    assert len(lines) == 1, start
    return [cell.strip() for cell in lines[0].strip("|").split("|")]


# KNOWN ERRORS
def test_known_errors(signoff, tmp_path, capsys):
    out = tmp_path / "reports"
    status, _ = generate(signoff, out, capsys)
    assert status == refreport.EXIT_WRITTEN
    text = (out / "reference.md").read_text()
    assert "test run at commit abc1234" in text
    assert "Every shipped corner is judged." in text

    first = section(text, FIRST)
    assert row(first, "delay rise") == ["delay rise", "3", "20.00", "+10.00", "30.00",
                                        "sg13g2_nand2_2", "A-Y@B", "cell_rise", "2 0"]
    assert row(first, "delay fall")[1:8] == ["2", "6.000", "-2.000", "8.000", "sg13g2_inv_1", "A-Y", "cell_fall"]
    assert row(first, "all")[1:5] == ["10", "10.00", "+7.000", "30.00"]
    assert row(first, "sg13g2_inv_1") == ["sg13g2_inv_1", "6", "10.00", "+10.00", "20.00", "A-Y", "cell_rise", "1 0"]
    assert row(first, "sg13g2_nand2_2")[1:5] == ["4", "10.00", "-10.00", "30.00"]

    # tables 10% high and 10% low
    assert row(first, "slew rise")[3] == "+10.00"
    assert row(first, "slew fall")[3] == "-10.00"

    # the worst entry leads here and trails above
    second = section(text, SECOND)
    assert row(second, "delay rise")[1:9] == ["3", "20.00", "+20.00", "50.00",
                                              "sg13g2_inv_1", "A-Y", "cell_rise", "0 0"]
    assert row(second, "delay fall")[1:5] == ["0", "none", "none", "none"]

    assert f"](reference/{FIRST}.png)" in text and "](reference/medians.png)" in text
    for corner in refreport.shipped_corners():
        assert (out / "reference" / f"{corner}.png").stat().st_size > 0


# NOT JUDGED
def test_missing_corner(signoff, tmp_path, capsys):
    refreport.csv_path(signoff, SECOND).unlink()
    out = tmp_path / "reports"
    status, streams = generate(signoff, out, capsys)
    assert status == refreport.EXIT_NOT_JUDGED
    assert SECOND in streams.err
    text = (out / "reference.md").read_text()
    assert row(section(text, "Corners"), SECOND)[1] == "not judged: no CSV"
    assert f"Not judged: {SECOND}." in text
    assert not (out / "reference" / f"{SECOND}.png").exists()


def test_no_corner(tmp_path, capsys):
    out = tmp_path / "reports"
    status, streams = generate(tmp_path / "empty", out, capsys)
    assert status == refreport.EXIT_ERROR
    assert len(streams.err.splitlines()) == 1
    assert not out.exists()


# GARBLED INPUT
@pytest.mark.parametrize("damage, line", [("header", 1), ("number", 3), ("zero", 2)])
def test_garbled(signoff, tmp_path, capsys, damage, line):
    path = refreport.csv_path(signoff, SECOND)
    lines = path.read_text().splitlines()
    if damage == "header":
        lines[0] = lines[0].replace("own_ps", "ours_ps")
    elif damage == "number":
        lines[2] = lines[2].rsplit(",", 2)[0] + ",fast,200.0"
    else:
        write_csv(path, DESIGNED[SECOND], kit_ps=0.0)
        lines = path.read_text().splitlines()
    path.write_text("\n".join(lines) + "\n")

    out = tmp_path / "reports"
    status, streams = generate(signoff, out, capsys)
    assert status == refreport.EXIT_ERROR
    assert streams.err.count("\n") == 1
    assert f"{path}:{line}:" in streams.err
    assert not out.exists()


# REAL COMPARISON
def test_real_csv(tmp_path, capsys):
    folder = tmp_path / "signoff"
    copy = refreport.csv_path(folder, FIRST)
    copy.parent.mkdir(parents=True)
    shutil.copy(REAL, copy)

    out = tmp_path / "reports"
    status, _ = generate(folder, out, capsys)
    assert status == refreport.EXIT_NOT_JUDGED
    assert int(row(section((out / "reference.md").read_text(), FIRST), "all")[1]) > 0
    plots = sorted((out / "reference").glob("*.png"))
    assert [plot.name for plot in plots] == ["medians.png", f"{FIRST}.png"]
    for plot in plots:
        assert 0 < plot.stat().st_size < 100_000
