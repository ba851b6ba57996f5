import hashlib
import json

import pytest

from iptherm import derreport

from conftest import CASES, row

CASE = CASES / "derating" / "study_test_case.json"
RUN = "test run at commit abc1234"
BENCH_NAMES = ["k_pairs", "interpolation_pairs", "path_pairs", "worst_k_pct", "worst_interpolation_pct",
               "least_within_k_pct", "least_within_interpolation_pct", "direction_entries", "direction_wrong",
               "worst_path_pct"]


def write_study(build, change=None):
    folder = build / "derating"
    folder.mkdir(parents=True)
    data = json.loads(CASE.read_text())
    if change:
        change(data)
    (folder / "study.json").write_text(json.dumps(data))
    return build


@pytest.fixture
def written(tmp_path):
    build = write_study(tmp_path / "build")
    out = tmp_path / "reports"
    assert derreport.main(["--build", str(build), "--out", str(out), "--run", RUN]) == 0
    return (out / "derating.md").read_text(), out


# REPORT
def test_cell_row_against_the_input(written):
    text, _ = written
    data = json.loads(CASE.read_text())
    tables = data["k_pairs"][2]["cells"]["sg13g2_o21ai_1"]
    cells = row(text, "| slow_1p08V_125C_k to slow_1p08V_m40C | sg13g2_o21ai_1 |")
    assert cells[2:6] == [f"{tables[name]['worst_pct']:.3g}" for name in derreport.TABLES]
    assert cells[2:] == ["8.99", "4.88", "6.96", "2.73", "8.99", "50.0"]


def test_wrong_direction_beside_its_crossover(written):
    text, _ = written
    assert row(text, "| sg13g2_o21ai_1 | A1 | none | 0.9 | rise |")[-1] == "1.0158"
    assert row(text, "| sg13g2_o21ai_1 | A1 | none | 0.9 | mean |")[-1] == "none"
    assert not [line for line in text.splitlines() if line.startswith("| sg13g2_o21ai_1 | A1 | none | 0.9 | fall |")]
    assert row(text, "| 0.9 |")[1:] == ["6", "5"]
    assert row(text, "| all |")[1:] == ["18", "5"]


def test_paths_and_run(written):
    text, _ = written
    assert row(text, "| typ_0p90V_125C | comparator |")[-1] == "ends differ: derated b[1] to gt, committed b[2] to gt"
    assert f"from the run {RUN}." in text
    assert "iptherm derating --build build, a test case" in text


def test_files(written):
    _, out = written
    for name in ("errors.png", "directions.png"):
        assert (out / "derating" / name).read_bytes().startswith(b"\x89PNG")
    figures = json.loads((out / "derating" / "figures.json").read_text())
    assert figures["figures"]["direction_wrong"] == 5 and figures["paths"]["pairs"] == 4
    assert len(figures["digests"]) == 7 and figures["report_run"] == RUN


@pytest.mark.parametrize("value, shown", [(1.0, "100"), (0.9999, "99.9"), (0.5, "50.0"), (0.0, "0.0")])
def test_share_within_never_rounds_to_all(value, shown):
    assert derreport.within(value) == shown


# STUDY THAT CANNOT BE READ
def test_a_study_without_paths_fails_with_its_path(tmp_path, capsys):
    build = write_study(tmp_path / "build", lambda data: data.pop("paths"))
    assert derreport.main(["--build", str(build), "--out", str(tmp_path / "reports"), "--run", RUN]) == 1
    error = capsys.readouterr().err
    assert str(build / "derating" / "study.json") in error and "no entry 'paths'" in error
    assert not (tmp_path / "reports" / "derating.md").exists()


def test_figures_that_disagree_with_the_pairs_fail(tmp_path, capsys):
    build = write_study(tmp_path / "build", lambda data: data["figures"].update(direction_wrong=4))
    assert derreport.main(["--build", str(build), "--out", str(tmp_path / "reports"), "--run", RUN]) == 1
    assert "figures direction_wrong is 4, where the pairs give 5" in capsys.readouterr().err


def test_a_missing_study_fails(tmp_path, capsys):
    assert derreport.main(["--build", str(tmp_path), "--out", str(tmp_path / "reports"), "--run", RUN]) == 1
    assert "python -m iptherm.cli derating" in capsys.readouterr().err


# BENCH
@pytest.fixture
def bench_files(written, tmp_path):
    _, out = written
    root = tmp_path / "root"
    (root / "lib" / "study").mkdir(parents=True)
    libraries = {"lib/a_k.lib": b"library (a_k) { }\n", "lib/study/b.lib": b"library (b) { }\n"}
    for name, content in libraries.items():
        (root / name).write_bytes(content)
    figures = json.loads((out / "derating" / "figures.json").read_text())
    figures["digests"] = {name: hashlib.sha256(content).hexdigest() for name, content in libraries.items()}
    path = tmp_path / "figures.json"
    path.write_text(json.dumps(figures))
    return path, root


def bench(path, root):
    return derreport.main(["--bench", "--figures", str(path), "--root", str(root)])


def test_bench_prints_the_figures(bench_files, capsys):
    assert bench(*bench_files) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(lines) == BENCH_NAMES
    assert (lines["k_pairs"], lines["interpolation_pairs"], lines["path_pairs"]) == ("3", "1", "4")
    assert (lines["direction_entries"], lines["direction_wrong"]) == ("18", "5")
    assert lines["least_within_k_pct"] == "0" and lines["least_within_interpolation_pct"] == "100"
    assert lines["worst_path_pct"] == "4.92567"


@pytest.mark.parametrize("change, word", [("edit", "differs"), ("remove", "is missing")])
def test_bench_fails_on_a_changed_library(bench_files, capsys, change, word):
    path, root = bench_files
    library = root / "lib" / "study" / "b.lib"
    if change == "edit":
        library.write_bytes(b"library (b) { }\n\n")
    else:
        library.unlink()
    assert bench(path, root) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert len(captured.err.splitlines()) == 1 and f"lib/study/b.lib {word}" in captured.err


def test_bench_fails_without_figures(tmp_path, capsys):
    assert bench(tmp_path / "figures.json", tmp_path) == 1
    assert "no derating result" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["{\"figures\": ", json.dumps({"figures": {}, "paths": {}, "digests": {}})])
def test_bench_fails_on_garbled_figures(bench_files, capsys, text):
    path, root = bench_files
    path.write_text(text)
    assert bench(path, root) == 1
    assert str(path) in capsys.readouterr().err


def test_bench_fails_on_a_digest_outside_the_project(bench_files, capsys):
    path, root = bench_files
    figures = json.loads(path.read_text())
    figures["digests"] = {"../elsewhere.lib": "0" * 64}
    path.write_text(json.dumps(figures))
    assert bench(path, root) == 1
    assert "not a path inside the project" in capsys.readouterr().err



def test_design_not_compared_is_named(tmp_path):
    def drop(data):
        from iptherm import derpaths
        target = next(iter(data["paths"]["targets"].values()))
        design = next(iter(target["designs"]))
        del target["designs"][design]
        target["not_compared"][design] = "the k library holds no sg13g2_nand2_2"
        data["paths"]["summary"] = derpaths.summary(data["paths"]["targets"])
    build = write_study(tmp_path / "build", drop)
    assert derreport.main(["--build", str(build), "--out", str(tmp_path / "out"), "--run", RUN]) == 0
    text = (tmp_path / "out" / "derating.md").read_text()
    assert "These pairs are not compared" in text and "(the k library holds no sg13g2_nand2_2)" in text
