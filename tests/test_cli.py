import argparse
import json
from pathlib import Path

import pytest

from iptherm import cli
from iptherm import kit as kitmod
from iptherm.engine import inputs_digest, kit_digest
from iptherm.kit import corner_name, find_corner
from test_header import inverter, parse


def characterize(tmp_path, *options):
    return cli.main(["characterize", "--build", str(tmp_path / "build"), *options])


def one_line(capsys):
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 1, lines
    return lines[0]


# REFUSED VALUES
@pytest.mark.parametrize("option, value, words", [
    ("--vdd", "0", "no supply"),
    ("--vdd", "-1.2", "no supply"),
    ("--vdd", "-0.0001", "no supply"),
    ("--vdd", "volts", "not a number"),
    ("--vdd", "nan", "not a finite number"),
    ("--vdd", "inf", "not a finite number"),
    ("--temp", "hot", "not a number"),
    ("--temp", "nan", "not a finite number"),
    ("--temp", "-273.15", "absolute zero"),
])
def test_refused_value(tmp_path, capsys, option, value, words):
    values = {"--vdd": "1.2", "--temp": "25"}
    values[option] = value
    status = characterize(tmp_path, "--process", "tt", "--vdd", values["--vdd"], "--temp", values["--temp"])
    assert status == cli.EXIT_ERROR
    line = one_line(capsys)
    assert words in line and option in line
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("vdd, temp", [("0.0001", "25"), ("1.2", "-273.14")])
def test_values_just_inside(vdd, temp):
    args = argparse.Namespace(corner=None, process="tt", vdd=vdd, temp=temp)
    corner = cli.corner_from(args)
    assert corner.vdd == float(vdd) and corner.temp == float(temp)


def test_corner_and_values_together(tmp_path, capsys):
    status = characterize(tmp_path, "--corner", "typ_1p20V_25C", "--vdd", "0.9")
    assert status == cli.EXIT_ERROR
    assert "drop --vdd" in one_line(capsys)


def test_workers_zero(tmp_path, capsys):
    assert characterize(tmp_path, "--corner", "typ_1p20V_25C", "--workers", "0") == cli.EXIT_ERROR
    assert "--workers 0" in one_line(capsys)


# REFUSED CELLS
def test_unknown_cell(tmp_path, capsys, kit):
    status = characterize(tmp_path, "--corner", "typ_1p20V_25C", "--cells", "sg13g2_nand2_2", "sg13g2_nosuch_1")
    assert status == cli.EXIT_ERROR
    line = one_line(capsys)
    assert "sg13g2_nosuch_1" in line and str(kit.netlist) in line
    assert not (tmp_path / "build").exists()


def test_two_output_cell(tmp_path, capsys):
    assert characterize(tmp_path, "--corner", "typ_1p20V_25C", "--cells", "sg13g2_dfrbp_1") == cli.EXIT_ERROR
    line = one_line(capsys)
    assert "2 outputs" in line and "one-output combinational cells" in line
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("cell, words", [
    ("sg13g2_ebufn_2", "is a three-state cell (bufif0 in the kit's Verilog model)"),
    ("sg13g2_einvn_8", "is a three-state cell (notif0 in the kit's Verilog model)"),
    ("sg13g2_dfrbpq_1", "is a sequential cell (primitive ihp_dff_r in the kit's Verilog model)"),
    ("sg13g2_dllrq_1", "is a sequential cell (primitive ihp_latch_r in the kit's Verilog model)"),
    ("sg13g2_sighold", "is a bidirectional cell (inout SH in the kit's Verilog model)"),
])
def test_one_output_cell_that_is_not_combinational(tmp_path, capsys, cell, words):
    status = characterize(tmp_path, "--corner", "typ_1p20V_25C", "--workers", "1", "--cells", "sg13g2_nand2_2", cell)
    assert status == cli.EXIT_ERROR
    line = one_line(capsys)
    assert f"{cell} {words}" in line and "iptherm characterises one-output combinational cells" in line
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("cell, words", [
    ("sg13g2_tiehi", "is a tie cell whose output L_HI is a constant (no input in the kit's Verilog model)"),
    ("sg13g2_tielo", "is a tie cell whose output L_LO is a constant (no input in the kit's Verilog model)"),
    ("sg13g2_antennanp", "is a cell with no output, such as an antenna diode, fill or decap cell "
                         "(input A in the kit's Verilog model)"),
    ("sg13g2_decap_4", "is a cell with no output, such as an antenna diode, fill or decap cell "
                       "(no port in the kit's Verilog model)"),
    ("sg13g2_fill_1", "is a cell with no output, such as an antenna diode, fill or decap cell "
                      "(no port in the kit's Verilog model)"),
], ids=["tiehi", "tielo", "antennanp", "decap_4", "fill_1"])
def test_cell_that_is_no_logic_gate(tmp_path, capsys, cell, words):
    status = characterize(tmp_path, "--corner", "typ_1p20V_25C", "--workers", "1", "--cells", "sg13g2_inv_1", cell)
    assert status == cli.EXIT_ERROR
    line = one_line(capsys)
    assert line == f"iptherm: {cell} {words}; iptherm characterises one-output combinational cells"
    assert not (tmp_path / "build").exists()


def test_release_cells_pass_the_check(kit):
    cli.check_cells(kit, kitmod.release_cells())


def test_every_kit_cell_passes_or_is_refused(kit):
    names = [line.split()[1] for line in kit.netlist.read_text().splitlines() if line.startswith(".subckt ")]
    passed = []
    for name in names:
        try:
            cli.check_cells(kit, [name])
        except cli.UsageError:
            continue
        passed.append(name)
    assert set(kitmod.release_cells()) <= set(passed)
    assert not {"sg13g2_tiehi", "sg13g2_tielo", "sg13g2_antennanp", "sg13g2_sighold"} & set(passed)


# EXIT STATUS AND FLAG
class FakeRun:
    """Stands in for CornerRun: writes an inverter result and returns the misses it is given."""
    misses = []
    writes = True

    asked = []

    def __init__(self, engine, kit, corner, cells, results, points_per_deck=None):
        self.corner = corner
        self.folder = results / corner.name
        self.digest = engine.kit_digest
        FakeRun.asked = list(cells)

    def run(self):
        self.folder.mkdir(parents=True, exist_ok=True)
        if self.writes:
            (self.folder / "sg13g2_inv_1.json").write_text(json.dumps(made_at(self.corner, self.digest)))
        return [dict(miss, corner=self.corner.name) for miss in self.misses]


def made_at(corner, digest):
    return dict(inverter(), corner=corner.name, process=corner.process, vdd=corner.vdd, temp=corner.temp,
                kit_digest=digest, model_extrapolation=corner.extrapolation_flag)


@pytest.fixture
def fake_run(monkeypatch):
    monkeypatch.setattr(cli, "CornerRun", FakeRun)
    monkeypatch.setattr(FakeRun, "misses", [])
    monkeypatch.setattr(FakeRun, "writes", True)
    monkeypatch.setattr(FakeRun, "asked", [])
    return FakeRun


def test_all_built_exits_zero(tmp_path, fake_run):
    assert characterize(tmp_path, "--corner", "typ_1p20V_25C", "--cells", "sg13g2_inv_1") == cli.EXIT_BUILT


def test_left_out_exits_three(tmp_path, capsys, fake_run):
    fake_run.misses = [{"kind": "cell", "cell": "sg13g2_nand2_2", "reason": "no crossing"}]
    status = characterize(tmp_path, "--corner", "typ_1p20V_25C", "--cells", "sg13g2_inv_1", "sg13g2_nand2_2")
    assert status == cli.EXIT_LEFT_OUT not in (0, 1)
    out, err = capsys.readouterr()
    assert "iptherm:liberty:sg13g2_nand2_2/typ_1p20V_25C/present" in out
    assert err.splitlines()[-1].endswith("the corner is process tt at 1.2 V and 25 C")


def test_earlier_miss_of_other_cell_exits_zero(tmp_path, fake_run):
    folder = tmp_path / "build" / "results" / "typ_1p20V_25C"
    folder.mkdir(parents=True)
    earlier = [{"kind": "cell", "cell": "sg13g2_nand2_2", "corner": "typ_1p20V_25C", "reason": "old"}]
    (folder / "misses.json").write_text(json.dumps(earlier))
    assert characterize(tmp_path, "--corner", "typ_1p20V_25C", "--cells", "sg13g2_inv_1") == cli.EXIT_BUILT
    assert json.loads((folder / "misses.json").read_text()) == earlier


def test_damaged_result_named(tmp_path, capsys, fake_run):
    folder = tmp_path / "build" / "results" / "typ_1p20V_25C"
    folder.mkdir(parents=True)
    (folder / "misses.json").write_text('[{"kind": "cell", "ce')
    assert characterize(tmp_path, "--corner", "typ_1p20V_25C", "--cells", "sg13g2_inv_1") == cli.EXIT_ERROR
    assert str(folder / "misses.json") in capsys.readouterr().err


@pytest.mark.parametrize("temp, flagged", [("125", False), ("125.5", True), ("-40", False), ("-40.5", True)])
def test_extrapolation_flag(tmp_path, capsys, fake_run, temp, flagged):
    status = characterize(tmp_path, "--process", "tt", "--vdd", "1.2", "--temp", temp, "--cells", "sg13g2_inv_1")
    assert status == cli.EXIT_BUILT
    err = capsys.readouterr().err
    assert ("model extrapolation" in err) == flagged

    name = corner_name("tt", 1.2, float(temp))
    library = tmp_path / "build" / "lib" / f"iptherm_sg13g2_{name}.lib"
    _, body = parse(library.read_text())
    assert ("model extrapolation" in body[0]["comment"]) == flagged
    folder = tmp_path / "build" / "results" / name
    assert bool(json.loads((folder / "corner.json").read_text())["model_extrapolation"]) == flagged
    assert bool(json.loads((folder / "sg13g2_inv_1.json").read_text())["model_extrapolation"]) == flagged


@pytest.mark.parametrize("vdd, flagged", [("1.65", False), ("1.651", True), ("5", True)])
def test_supply_flag(tmp_path, capsys, fake_run, vdd, flagged):
    status = characterize(tmp_path, "--process", "tt", "--vdd", vdd, "--temp", "25", "--cells", "sg13g2_inv_1")
    assert status == cli.EXIT_BUILT
    words = f"{float(vdd):g} V lies above 1.65 V, the highest supply of the kit's own corners"
    assert (words in capsys.readouterr().err) == flagged

    name = corner_name("tt", float(vdd), 25.0)
    text = (tmp_path / "build" / "lib" / f"iptherm_sg13g2_{name}.lib").read_text()
    _, body = parse(text)
    assert (words in body[0]["comment"]) == flagged
    assert (words in text.split("library (")[0]) == flagged
    folder = tmp_path / "build" / "results" / name
    assert (words in json.loads((folder / "corner.json").read_text())["model_extrapolation"]) == flagged
    assert (words in json.loads((folder / "sg13g2_inv_1.json").read_text())["model_extrapolation"]) == flagged


def test_supply_and_temperature_flagged_together(tmp_path, capsys, fake_run):
    status = characterize(tmp_path, "--process", "tt", "--vdd", "5", "--temp", "150", "--cells", "sg13g2_inv_1")
    assert status == cli.EXIT_BUILT
    flag = json.loads((tmp_path / "build" / "results" / "typ_5p00V_150C" / "corner.json").read_text())
    assert "150 C lies outside" in flag["model_extrapolation"]
    assert "5 V lies above 1.65 V" in flag["model_extrapolation"]
    assert flag["model_extrapolation"] in capsys.readouterr().err


# NO CELL LEFT
def test_no_cell_left_writes_no_library(tmp_path, capsys, fake_run):
    fake_run.writes = False
    fake_run.misses = [{"kind": "cell", "cell": "sg13g2_inv_1", "reason": "no crossing"}]
    status = characterize(tmp_path, "--corner", "typ_1p20V_25C", "--cells", "sg13g2_inv_1")
    assert status == cli.EXIT_ERROR
    out, err = capsys.readouterr()
    assert "iptherm:liberty:sg13g2_inv_1/typ_1p20V_25C/present" in out
    assert "no cell is left, so no library is written" in err
    assert not (tmp_path / "build" / "lib" / "iptherm_sg13g2_typ_1p20V_25C.lib").exists()
    misses = json.loads((tmp_path / "build" / "results" / "typ_1p20V_25C" / "misses.json").read_text())
    assert [miss["cell"] for miss in misses] == ["sg13g2_inv_1"]


def test_earlier_cell_keeps_the_library(tmp_path, kit, fake_run):
    folder = tmp_path / "build" / "results" / "typ_1p20V_25C"
    folder.mkdir(parents=True)
    digest = kit_digest(kit, inputs_digest(kit))
    (folder / "sg13g2_inv_1.json").write_text(json.dumps(made_at(find_corner("typ_1p20V_25C"), digest)))
    fake_run.writes = False
    fake_run.misses = [{"kind": "cell", "cell": "sg13g2_nand2_2", "reason": "no crossing"}]
    status = characterize(tmp_path, "--corner", "typ_1p20V_25C", "--cells", "sg13g2_nand2_2")
    assert status == cli.EXIT_LEFT_OUT
    assert (tmp_path / "build" / "lib" / "iptherm_sg13g2_typ_1p20V_25C.lib").exists()


# FOLDERS THAT CANNOT BE WRITTEN
class NoRun:
    def __init__(self, *args, **kwargs):
        raise AssertionError("a refused path must stop the command before any run")


@pytest.fixture
def no_run(monkeypatch):
    monkeypatch.setattr(cli, "CornerRun", NoRun)


def unwritable(tmp_path, which):
    plain = tmp_path / "plain"
    plain.write_text("")
    if which == "file":
        return plain, "is a file, not a folder"
    if which == "under a file":
        return plain / "lib", "Not a directory"
    if which == "library is a folder":
        folder = tmp_path / "libs"
        (folder / "iptherm_sg13g2_typ_1p20V_25C.lib").mkdir(parents=True)
        return folder, "Is a directory"
    return Path(which), "No such file or directory"


FOLDERS = ["file", "under a file", "/proc/iptherm", "/proc/sys"]


@pytest.mark.parametrize("option, which", [("--lib", which) for which in FOLDERS + ["library is a folder"]]
                         + [("--build", which) for which in FOLDERS])
def test_folder_refused_before_the_run(tmp_path, capsys, no_run, option, which):
    path, words = unwritable(tmp_path, which)
    status = cli.main(["characterize", "--corner", "typ_1p20V_25C", "--cells", "sg13g2_inv_1",
                       "--build", str(tmp_path / "build"), option, str(path)])
    assert status == cli.EXIT_ERROR
    line = one_line(capsys)
    assert line.startswith(f"iptherm: {option} {path} ") and words in line


class NoEngine:
    def __init__(self, *args, **kwargs):
        raise AssertionError("a refused path must stop the command before any run")


@pytest.mark.parametrize("which", FOLDERS + ["device is a file"])
def test_device_folder_refused_before_the_run(tmp_path, capsys, monkeypatch, which):
    monkeypatch.setattr(cli, "Engine", NoEngine)
    if which == "device is a file":
        path = tmp_path / "build"
        path.mkdir()
        (path / "device").write_text("")
        start, words = f"iptherm: --build {path / 'device'} ", "is a file, not a folder"
    else:
        path, words = unwritable(tmp_path, which)
        start = f"iptherm: --build {path} "
    assert cli.main(["device", "--build", str(path), "--workers", "1"]) == cli.EXIT_ERROR
    line = one_line(capsys)
    assert line.startswith(start) and words in line


def test_library_written_again(tmp_path, fake_run):
    for _ in range(2):
        assert characterize(tmp_path, "--corner", "typ_1p20V_25C", "--cells", "sg13g2_inv_1",
                            "--lib", str(tmp_path / "new" / "lib")) == cli.EXIT_BUILT
    assert (tmp_path / "new" / "lib" / "iptherm_sg13g2_typ_1p20V_25C.lib").exists()


# RUN LINE
def test_library_folder_and_run_line(tmp_path, fake_run):
    status = characterize(tmp_path, "--corner", "typ_1p20V_25C", "--cells", "sg13g2_inv_1",
                          "--lib", str(tmp_path / "release"), "--command", "make release")
    assert status == cli.EXIT_BUILT
    first = (tmp_path / "release" / "iptherm_sg13g2_typ_1p20V_25C.lib").read_text().splitlines()[0]
    assert first.startswith("/* run: make release at commit ")
    assert not (tmp_path / "build" / "lib").exists()


def test_run_line_names_the_command_by_default(tmp_path, fake_run):
    characterize(tmp_path, "--corner", "typ_1p20V_25C", "--cells", "sg13g2_inv_1")
    first = (tmp_path / "build" / "lib" / "iptherm_sg13g2_typ_1p20V_25C.lib").read_text().splitlines()[0]
    assert first.startswith("/* run: iptherm characterize --build ")
    assert " on 20" in first


@pytest.mark.parametrize("process, name", [("sf", "sf_1p20V_25C"), ("fs", "fs_1p20V_25C")])
def test_skewed_corner_names(process, name):
    args = argparse.Namespace(corner=None, process=process, vdd="1.2", temp="25")
    assert cli.corner_from(args).name == name


def test_run_line_takes_a_given_commit(tmp_path, fake_run):
    characterize(tmp_path, "--corner", "typ_1p20V_25C", "--cells", "sg13g2_inv_1", "--command", "make release",
                 "--commit", "abc1234")
    first = (tmp_path / "build" / "lib" / "iptherm_sg13g2_typ_1p20V_25C.lib").read_text().splitlines()[0]
    assert first.startswith("/* run: make release at commit abc1234 on 20")


# RESULTS MADE ELSEWHERE
def earlier_inverter(tmp_path, kit, **changed):
    corner = find_corner("typ_1p20V_25C")
    folder = tmp_path / "build" / "results" / corner.name
    folder.mkdir(parents=True)
    result = dict(made_at(corner, kit_digest(kit, inputs_digest(kit))), **changed)
    result = {key: value for key, value in result.items() if value is not None}
    (folder / "sg13g2_inv_1.json").write_text(json.dumps(result))


@pytest.mark.parametrize("changed, words", [
    ({"process": "ff"}, "process 'ff'"),
    ({"vdd": 1.2001}, "vdd 1.2001"),
    ({"temp": 25.5}, "temp 25.5"),
    ({"kit_digest": "0" * 64}, "other kit files"),
    ({"kit_digest": None}, "no kit digest"),
    ({"process": None, "temp": None, "kit_digest": None}, "process None, temp None, no kit digest"),
])
def test_earlier_result_made_elsewhere_runs_again(tmp_path, capsys, kit, fake_run, changed, words):
    earlier_inverter(tmp_path, kit, **changed)
    status = characterize(tmp_path, "--corner", "typ_1p20V_25C", "--cells", "sg13g2_nand2_2")
    assert status == cli.EXIT_BUILT
    assert fake_run.asked == ["sg13g2_nand2_2", "sg13g2_inv_1"]
    assert f"the earlier result of sg13g2_inv_1 was made with {words}; running it again" in capsys.readouterr().err


def test_earlier_result_made_here_is_kept(tmp_path, capsys, kit, fake_run):
    earlier_inverter(tmp_path, kit)
    fake_run.writes = False
    assert characterize(tmp_path, "--corner", "typ_1p20V_25C", "--cells", "sg13g2_nand2_2") == cli.EXIT_BUILT
    assert fake_run.asked == ["sg13g2_nand2_2"]
    assert "running it again" not in capsys.readouterr().err


def test_result_of_a_failed_cell_never_reaches_the_library(tmp_path, capsys, fake_run):
    assert characterize(tmp_path, "--corner", "typ_1p20V_25C", "--cells", "sg13g2_inv_1") == cli.EXIT_BUILT
    library = tmp_path / "build" / "lib" / "iptherm_sg13g2_typ_1p20V_25C.lib"
    assert library.exists()

    # the run leaves its result file in place and reports the cell failed
    fake_run.misses = [{"kind": "cell", "cell": "sg13g2_inv_1", "reason": "truth table differs"}]
    capsys.readouterr()
    assert characterize(tmp_path, "--corner", "typ_1p20V_25C", "--cells", "sg13g2_inv_1") == cli.EXIT_ERROR
    assert not library.exists()
    last = capsys.readouterr().err.strip().splitlines()[-1]
    assert f"the earlier {library} is removed" in last


@pytest.mark.parametrize("vdd, temp, name", [
    (1.65, 25, "typ_1p65V_25C"), (1.651, 25, "typ_1p651V_25C"), (1.2, 25, "typ_1p20V_25C"),
    (0.9, -40, "typ_0p90V_m40C"), (1.2, 25.5, "typ_1p20V_25p5C"), (1.2, -0.0, "typ_1p20V_0C"),
    (1e-9, 1e3, "typ_0p000000001V_1000C"), (1.0000001, 125, "typ_1p0000001V_125C"),
])
def test_corner_name_keeps_every_digit(vdd, temp, name):
    assert corner_name("tt", vdd, temp) == name


# LAST LINE OF A FAILED CORNER
@pytest.mark.parametrize("vdd, temp, words", [
    ("1e-9", "25", "the corner is process tt at 1e-09 V and 25 C"),
    ("1.2", "1e3", "the corner is process tt at 1.2 V and 1000 C, outside the models' range because "
                   "1000 C lies outside the models' -40 to 125 C"),
])
def test_failed_corner_named_in_the_last_line(tmp_path, capsys, fake_run, vdd, temp, words):
    fake_run.writes = False
    fake_run.misses = [{"kind": "cell", "cell": "sg13g2_inv_1", "reason": "output Y sits at 7.894e-10 V"}]
    status = characterize(tmp_path, "--process", "tt", "--vdd", vdd, "--temp", temp, "--cells", "sg13g2_inv_1")
    assert status == cli.EXIT_ERROR
    assert capsys.readouterr().err.strip().splitlines()[-1].endswith(words)


def test_run_that_cannot_finish_names_the_corner(tmp_path, capsys, monkeypatch):
    class Broken(FakeRun):
        def run(self):
            raise cli.EngineError("sg13g2_inv_1/typ_1p20V_1000C/static: ngspice exited with 1")
    monkeypatch.setattr(cli, "CornerRun", Broken)
    status = characterize(tmp_path, "--process", "tt", "--vdd", "1.2", "--temp", "1000", "--cells", "sg13g2_inv_1")
    assert status == cli.EXIT_ERROR
    last = capsys.readouterr().err.strip().splitlines()[-1]
    assert last.startswith("iptherm: typ_1p20V_1000C: the run could not finish; the corner is process tt at 1.2 V")
    assert "outside the models' range" in last
