import json

import pytest

from iptherm import pending

CONFIG = """include = "signoff/limits.toml"

[[bench]]
name = "power_nand2_2"
command = "true"

[[fault]]
patch = "tests/faults/drop_temp_line.patch"
fails = "arcs"
"""
LIMITS = """kind = "models"
kit = "ihp-sg13g2"
"""


def project(tmp_path, rows, misses=()):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "iptherm.toml").write_text(CONFIG)
    (tmp_path / "signoff" / "limits.toml").write_text(LIMITS)
    (tmp_path / "signoff" / "pending").write_text("".join(f"{key}  {reason}\n" for key, reason in rows))
    corner = tmp_path / "results" / "typ_0p90V_125C"
    corner.mkdir(parents=True)
    (corner / "misses.json").write_text(json.dumps(list(misses)))
    return ["--pending", str(tmp_path / "signoff" / "pending"),
            "--config", str(tmp_path / "signoff" / "iptherm.toml"),
            "--results", str(tmp_path / "results")]


ARC_MISS = {"kind": "arc", "cell": "sg13g2_o21ai_1", "corner": "typ_0p90V_125C", "pin": "B1"}


def test_clean_list(tmp_path, capsys):
    rows = [("iptherm:liberty:sg13g2_inv_1/*/present", "not built yet"),
            ("plan:part:device_study", "not built yet"),
            ("plan:fault:swap_mux_edges", "not built yet"),
            ("plan:miss:sg13g2_o21ai_1/B1/typ_0p90V_125C", "rise_transition 5.9% off at 2.2 ns, 0.2 pF")]
    assert pending.main(project(tmp_path, rows, [ARC_MISS])) == 0
    assert "clean" in capsys.readouterr().out


@pytest.mark.parametrize("key", ["iptherm:arcs", "iptherm:arcs:sg13g2_nand2_2/typ_0p90V_125C",
                                 "iptherm:reference", "iptherm:spec:nand2_2_energy_grid", "iptherm:*",
                                 "*:arcs"])
def test_accuracy_row(tmp_path, capsys, key):
    assert pending.main(project(tmp_path, [(key, "not built yet")])) == 1
    assert "accuracy row" in capsys.readouterr().out


@pytest.mark.parametrize("key", ["plan:part:power", "plan:fault:drop_temp_line"])
def test_stale_part_key(tmp_path, capsys, key):
    assert pending.main(project(tmp_path, [(key, "not built yet")])) == 1
    assert "is configured" in capsys.readouterr().out


def test_unlisted_miss(tmp_path, capsys):
    assert pending.main(project(tmp_path, [], [ARC_MISS])) == 1
    assert "miss not listed: plan:miss:sg13g2_o21ai_1/B1/typ_0p90V_125C" in capsys.readouterr().out


def test_miss_without_error(tmp_path, capsys):
    rows = [("plan:miss:sg13g2_o21ai_1/B1/typ_0p90V_125C", "misses between points")]
    assert pending.main(project(tmp_path, rows, [ARC_MISS])) == 1
    assert "line 1: plan:miss:sg13g2_o21ai_1/B1/typ_0p90V_125C gives no measured error" in capsys.readouterr().out


def test_stale_miss(tmp_path, capsys):
    rows = [("plan:miss:sg13g2_o21ai_1/B1/typ_0p90V_125C", "rise_transition 5.9% off")]
    assert pending.main(project(tmp_path, rows, [])) == 1
    assert "stands, but nothing of it missed" in capsys.readouterr().out


def test_miss_of_corner_not_run(tmp_path, capsys):
    rows = [("plan:miss:sg13g2_o21ai_1/B1/slow_1p08V_m40C", "rise_transition 5.9% off")]
    assert pending.main(project(tmp_path, rows, [ARC_MISS])) == 1
    out = capsys.readouterr().out
    assert "names corner slow_1p08V_m40C, which was not run" in out
    assert "miss not listed: plan:miss:sg13g2_o21ai_1/B1/typ_0p90V_125C" in out


def test_unknown_plan_kind(tmp_path, capsys):
    assert pending.main(project(tmp_path, [("plan:wish:faster", "not built yet")])) == 1
    assert "is no part, corner, fault or miss key" in capsys.readouterr().out


def test_unknown_signoff_check(tmp_path, capsys):
    assert pending.main(project(tmp_path, [("iptherm:timing", "not built yet")])) == 1
    assert "names no check of signoff" in capsys.readouterr().out


@pytest.mark.parametrize("text, rule", [
    ("iptherm:liberty:sg13g2_inv_1/*/present\n", "a row needs a key and a reason"),
    ("nokey here\n", "nokey is not a key of this project"),
])
def test_garbled_list(tmp_path, capsys, text, rule):
    arguments = project(tmp_path, [])
    (tmp_path / "signoff" / "pending").write_text(text)
    assert pending.main(arguments) == 1
    captured = capsys.readouterr()
    assert rule in captured.out + captured.err


def test_garbled_misses(tmp_path, capsys):
    arguments = project(tmp_path, [])
    (tmp_path / "results" / "typ_0p90V_125C" / "misses.json").write_text('[{"kind": "ar')
    assert pending.main(arguments) == 1
    assert "pending: " in capsys.readouterr().err


def test_missing_list(tmp_path, capsys):
    arguments = project(tmp_path, [])
    (tmp_path / "signoff" / "pending").unlink()
    assert pending.main(arguments) == 1
    assert "no pending list" in capsys.readouterr().err


def test_corner_key(tmp_path, capsys):
    rows = [("plan:corner:typ_1p50V_25C", "not built yet")]
    arguments = project(tmp_path, rows)
    assert pending.main(arguments) == 0
    config = tmp_path / "signoff" / "iptherm.toml"
    config.write_text(config.read_text() + '\n[[corner]]\nname = "typ_1p50V_25C"\nlib = ["x.lib"]\n')
    capsys.readouterr()
    assert pending.main(arguments) == 1
    assert "plan:corner:typ_1p50V_25C stands, but the corner has a lib" in capsys.readouterr().out
