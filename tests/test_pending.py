import json
from pathlib import Path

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


K_CONFIG = """include = "signoff/k.limits.toml"

[[corner]]
name = "typ_1p20V_25C"
lib = ["build/lib/iptherm_sg13g2_typ_1p20V_25C_k.lib"]
"""


def project(tmp_path, rows, misses=(), device_misses=None, k_misses=None):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "iptherm.toml").write_text(CONFIG)
    (tmp_path / "signoff" / "iptherm-k.toml").write_text(K_CONFIG)
    (tmp_path / "signoff" / "k.limits.toml").write_text(LIMITS)
    kfactor = tmp_path / "kfactor"
    kfactor.mkdir()
    if k_misses is not None:
        (kfactor / "typ_1p20V_25C.json").write_text(json.dumps({"corner": "typ_1p20V_25C", "misses": k_misses}))
    (tmp_path / "signoff" / "limits.toml").write_text(LIMITS)
    (tmp_path / "signoff" / "pending").write_text("".join(f"{key}  {reason}\n" for key, reason in rows))
    corner = tmp_path / "results" / "typ_0p90V_125C"
    corner.mkdir(parents=True)
    (corner / "misses.json").write_text(json.dumps(list(misses)))
    device = tmp_path / "device"
    device.mkdir()
    if device_misses is not None:
        (device / "tt.json").write_text(json.dumps({"process": "tt", "misses": list(device_misses)}))
    return ["--pending", str(tmp_path / "signoff" / "pending"),
            "--config", str(tmp_path / "signoff" / "iptherm.toml"),
            "--results", str(tmp_path / "results"), "--device", str(device),
            "--release", str(tmp_path / "release.json"),
            "--k-config", str(tmp_path / "signoff" / "iptherm-k.toml"), "--kfactor", str(kfactor),
            "--k-release", str(tmp_path / "k_release.json")]


ARC_ERROR = {"ratio": 1.2, "group": "A10_B11", "table": "rise_transition", "transition_ns": 2.2, "load_pf": 0.2,
             "table_value": 0.095, "ngspice_value": 0.1}
ARC_MISS = {"kind": "cell", "cell": "sg13g2_o21ai_1", "corner": "typ_0p90V_125C", "pin": "B1", "error": ARC_ERROR}
ARC_KEY = "iptherm:liberty:sg13g2_o21ai_1/typ_0p90V_125C/present"
FAILED_MISS = {"kind": "cell", "cell": "sg13g2_o21ai_1", "corner": "typ_0p90V_125C", "reason": "ngspice failed"}


def test_clean_list(tmp_path, capsys):
    rows = [("iptherm:liberty:sg13g2_inv_1/*/present", "not built yet"),
            ("plan:part:device_study", "not built yet"),
            ("plan:fault:swap_mux_edges", "not built yet"),
            (ARC_KEY, "left out whole: B1 rise_transition 5.0% off ngspice at 2.2 ns, 0.2 pF")]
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
    assert f"miss not listed: {ARC_KEY}" in capsys.readouterr().out


def test_miss_without_error(tmp_path, capsys):
    rows = [(ARC_KEY, "misses between points")]
    assert pending.main(project(tmp_path, rows, [ARC_MISS])) == 1
    assert f"line 1: {ARC_KEY} gives no measured error" in capsys.readouterr().out


def test_failed_cell_needs_no_error(tmp_path, capsys):
    rows = [(ARC_KEY, "failed: ngspice failed")]
    assert pending.main(project(tmp_path, rows, [FAILED_MISS])) == 0


def test_stale_miss(tmp_path, capsys):
    rows = [(ARC_KEY, "rise_transition 5.9% off")]
    assert pending.main(project(tmp_path, rows, [])) == 1
    assert "stands, but nothing of it missed" in capsys.readouterr().out


def test_miss_of_corner_not_run(tmp_path, capsys):
    rows = [("iptherm:liberty:sg13g2_o21ai_1/slow_1p08V_m40C/present", "rise_transition 5.9% off")]
    assert pending.main(project(tmp_path, rows, [ARC_MISS])) == 1
    out = capsys.readouterr().out
    assert "names slow_1p08V_m40C, which was not run" in out
    assert f"miss not listed: {ARC_KEY}" in out


def test_old_arc_key_is_refused(tmp_path, capsys):
    rows = [("plan:miss:sg13g2_o21ai_1/B1/typ_0p90V_125C", "rise_transition 5.9% off")]
    assert pending.main(project(tmp_path, rows, [ARC_MISS])) == 1
    assert "is no part, corner, fault or device key" in capsys.readouterr().out


def test_unknown_plan_kind(tmp_path, capsys):
    assert pending.main(project(tmp_path, [("plan:wish:faster", "not built yet")])) == 1
    assert "is no part, corner, fault or device key" in capsys.readouterr().out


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


# DEVICE LAWS
DEVICE_MISS = {"kind": "device", "device": "sg13_lv_pmos", "length_um": 0.13, "process": "tt",
               "law": "threshold", "error": "5.20 mV"}
DEVICE_KEY = "plan:device:sg13_lv_pmos/L0.13/tt"


def test_device_miss_listed(tmp_path, capsys):
    rows = [(DEVICE_KEY, "threshold law 5.20 mV off the extraction at the check temperatures")]
    assert pending.main(project(tmp_path, rows, device_misses=[DEVICE_MISS])) == 0
    assert "clean" in capsys.readouterr().out


def test_device_miss_not_listed(tmp_path, capsys):
    assert pending.main(project(tmp_path, [], device_misses=[DEVICE_MISS])) == 1
    assert f"miss not listed: {DEVICE_KEY}" in capsys.readouterr().out


@pytest.mark.parametrize("reason, misses, rule", [
    ("threshold law misses", [DEVICE_MISS], "gives no measured error"),
    ("threshold law 5.20 mV off", [], "nothing of it missed"),
], ids=["no-error", "stale"])
def test_device_row_rules(tmp_path, capsys, reason, misses, rule):
    assert pending.main(project(tmp_path, [(DEVICE_KEY, reason)], device_misses=misses)) == 1
    assert rule in capsys.readouterr().out


def test_device_row_of_process_not_run(tmp_path, capsys):
    rows = [("plan:device:sg13_lv_pmos/L0.13/ss", "threshold law 5.20 mV off")]
    assert pending.main(project(tmp_path, rows, device_misses=[])) == 1
    assert "names ss, which was not run" in capsys.readouterr().out


def test_garbled_device_file(tmp_path, capsys):
    arguments = project(tmp_path, [], device_misses=[])
    (tmp_path / "device" / "tt.json").write_text('{"process": "tt", "mis')
    assert pending.main(arguments) == 1
    assert "pending: " in capsys.readouterr().err


# HAND-VALUE ROWS
def test_hand_row_with_figure(tmp_path, capsys):
    rows = [("iptherm:spec:pmos_mobility_hand", "43.4% against 30%; the model's gate capacitance is below toxo's")]
    assert pending.main(project(tmp_path, rows)) == 0
    assert "clean" in capsys.readouterr().out


@pytest.mark.parametrize("key, reason, rule", [
    ("iptherm:spec:pmos_mobility_hand", "the model's gate capacitance is below toxo's", "gives no measured figure"),
    ("iptherm:spec:*_hand", "43.4% against 30%", "accuracy row"),
    ("iptherm:spec:pmos_vt_check", "5.2 mV against 5 mV", "accuracy row"),
    ("iptherm:spec:pmos_ztc_current", "1.1% against 1%", "accuracy row"),
], ids=["no-figure", "wildcard", "vt-check", "ztc"])
def test_hand_row_rules(tmp_path, capsys, key, reason, rule):
    assert pending.main(project(tmp_path, [(key, reason)])) == 1
    assert rule in capsys.readouterr().out


# COMMITTED RELEASE
RELEASE_MISS = {"kind": "cell", "cell": "sg13g2_nand2_2", "corner": "typ_1p50V_25C", "pin": "A", "error": ARC_ERROR}
RELEASE_KEY = "iptherm:liberty:sg13g2_nand2_2/typ_1p50V_25C/present"


def release(tmp_path, misses, corners=("typ_1p50V_25C", "typ_0p90V_125C")):
    (tmp_path / "release.json").write_text(json.dumps({"corners": list(corners), "misses": misses}))


def test_release_miss_listed(tmp_path, capsys):
    arguments = project(tmp_path, [(RELEASE_KEY, "B1 cell_rise 4.5% off ngspice")])
    release(tmp_path, [RELEASE_MISS])
    assert pending.main(arguments) == 0


def test_release_miss_not_listed(tmp_path, capsys):
    arguments = project(tmp_path, [])
    release(tmp_path, [RELEASE_MISS])
    assert pending.main(arguments) == 1
    assert f"miss not listed: {RELEASE_KEY}" in capsys.readouterr().out


def test_fresh_corner_outranks_the_release(tmp_path, capsys):
    # typ_0p90V_125C ran in this build with no miss, so the release's miss there is stale
    stale = dict(ARC_MISS)
    arguments = project(tmp_path, [(ARC_KEY, "5.9% off")])
    release(tmp_path, [stale])
    assert pending.main(arguments) == 1
    assert "nothing of it missed" in capsys.readouterr().out


def test_collect(tmp_path):
    arguments = project(tmp_path, [(ARC_KEY, "5.9% off")], [ARC_MISS])
    assert pending.main(arguments + ["--collect"]) == 0
    record = json.loads((tmp_path / "release.json").read_text())
    assert record == {"corners": ["typ_0p90V_125C"], "misses": [ARC_MISS]}


def test_garbled_release(tmp_path, capsys):
    arguments = project(tmp_path, [])
    (tmp_path / "release.json").write_text('{"corners": ["typ')
    assert pending.main(arguments) == 1
    assert "pending: " in capsys.readouterr().err


# UNREADABLE AND GARBLED INPUTS
def one_error(capsys):
    out, err = capsys.readouterr()
    lines = err.strip().splitlines()
    assert len(lines) == 1 and not out, (out, err)
    assert lines[0].startswith("pending: ")
    return lines[0]


def test_byte_that_is_not_utf8_in_the_list(tmp_path, capsys):
    arguments = project(tmp_path, [("plan:part:device_study", "not built yet")])
    with open(tmp_path / "signoff" / "pending", "ab") as handle:
        handle.write(b"plan:part:power  caf\xe9\n")
    assert pending.main(arguments) == 1
    assert one_error(capsys) == f"pending: {tmp_path / 'signoff' / 'pending'}:2: byte 0xe9 is not UTF-8"


@pytest.mark.parametrize("where", ["signoff/iptherm.toml", "signoff/limits.toml",
                                   "results/typ_0p90V_125C/misses.json", "device/tt.json", "release.json"])
def test_byte_that_is_not_utf8_in_an_input(tmp_path, capsys, where):
    arguments = project(tmp_path, [], device_misses=[])
    release(tmp_path, [])
    path = tmp_path / where
    text = path.read_bytes() + b"\n"
    path.write_bytes(text + b"\xff\n")
    line = text.count(b"\n") + 1
    assert pending.main(arguments) == 1
    assert one_error(capsys).endswith(f"{path}:{line}: byte 0xff is not UTF-8")


@pytest.mark.parametrize("where, text, words", [
    ("signoff/iptherm.toml", 'include = 5\n', "include is 5"),
    ("signoff/iptherm.toml", 'include = "signoff/limits.toml"\nbench = "power_nand2_2"\n', "bench is not a list"),
    ("signoff/iptherm.toml", 'name = 5\n', "name is 5"),
    ("signoff/iptherm.toml", '[[corner]]\nlib = ["x.lib"]\n', "a [[corner]] has no name"),
    ("signoff/iptherm.toml", 'name = "a\n', "iptherm.toml: "),
    ("signoff/limits.toml", 'corner = [1, 2]\n', "corner is not a list of tables"),
    ("results/typ_0p90V_125C/misses.json", '{"kind": "cell"}', "misses are not a list"),
    ("results/typ_0p90V_125C/misses.json", '[1]', "1 is no cell miss"),
    ("results/typ_0p90V_125C/misses.json", '[{"kind": "cell", "cell": "sg13g2_inv_1"}]', "a cell miss has no corner"),
    ("results/typ_0p90V_125C/misses.json", '[{"kind": "ar', "misses.json: Unterminated string"),
    ("device/tt.json", '[]', "no process"),
    ("device/tt.json", '{"process": "tt"}', "misses are not a list"),
    ("device/tt.json", json.dumps({"process": "tt", "misses": [dict(DEVICE_MISS, length_um="0.13")]}),
     "length_um '0.13' is not a number"),
    ("device/tt.json", json.dumps({"process": "tt", "misses": [ARC_MISS]}), "is no device miss"),
    ("release.json", '{"misses": []}', "no list of corners"),
    ("release.json", json.dumps({"corners": [], "misses": [DEVICE_MISS]}), "is no cell miss"),
], ids=["include", "bench", "name", "corner-name", "toml", "included-corner", "misses-object",
        "miss-number", "miss-corner", "misses-json", "device-list", "device-misses", "device-length",
        "device-kind", "release-corners", "release-kind"])
def test_garbled_input(tmp_path, capsys, where, text, words):
    arguments = project(tmp_path, [], device_misses=[])
    (tmp_path / where).write_text(text)
    assert pending.main(arguments) == 1
    line = one_error(capsys)
    assert words in line and Path(where).name in line


def test_include_missing(tmp_path, capsys):
    arguments = project(tmp_path, [])
    (tmp_path / "signoff" / "limits.toml").unlink()
    assert pending.main(arguments) == 1
    line = one_error(capsys)
    assert "No such file or directory" in line and "limits.toml" in line


# ONE KEY, ONE ROW
def test_key_held_twice(tmp_path, capsys):
    arguments = project(tmp_path, [(ARC_KEY, "left out whole: B1 rise_transition 5.0% off ngspice")], [ARC_MISS])
    with open(tmp_path / "signoff" / "pending", "a") as handle:
        handle.write("\n# the same arc once more\nplan:part:device_study  not built yet\n"
                     f"{ARC_KEY}  failed: ngspice failed\n")
    assert pending.main(arguments) == 1
    assert one_error(capsys) == (f"pending: {tmp_path / 'signoff' / 'pending'}: line 1 and line 5 both hold "
                                 f"{ARC_KEY}; a key takes one reason")


def test_overlapping_keys_are_two_rows(tmp_path, capsys):
    rows = [(ARC_KEY, "left out whole: B1 rise_transition 5.0% off ngspice"),
            ("iptherm:liberty:sg13g2_o21ai_1/*/present", "not built yet")]
    assert pending.main(project(tmp_path, rows, [ARC_MISS])) == 0


# COUNT ROWS
def test_count_row_naming_its_cell(tmp_path, capsys):
    rows = [("iptherm:spec:crossover_cells", "unmet: no crossover found by both methods for sg13g2_buf_8 at tt")]
    assert pending.main(project(tmp_path, rows)) == 0
    assert "clean" in capsys.readouterr().out


@pytest.mark.parametrize("key, reason, rule", [
    ("iptherm:spec:crossover_cells", "unmet: one cell has none", "names no cell"),
    ("iptherm:spec:crossover_agreement", "21 mV against 20 mV for sg13g2_buf_8", "accuracy row"),
], ids=["no-cell", "agreement"])
def test_count_row_rules(tmp_path, capsys, key, reason, rule):
    assert pending.main(project(tmp_path, [(key, reason)])) == 1
    assert rule in capsys.readouterr().out


# K LIBRARIES
K_MISS = {"kind": "k", "cell": "sg13g2_o21ai_1", "corner": "typ_1p20V_25C"}
K_KEY = "iptherm-k:liberty:sg13g2_o21ai_1/typ_1p20V_25C/present"
K_REASON = "left out of the k library: B1 cell_fall 5.4% off ngspice (602.1 against 571.2 ps)"


def test_one_row_of_each_configuration(tmp_path, capsys):
    rows = [(ARC_KEY, "left out whole: B1 rise_transition 5.0% off ngspice at 2.2 ns, 0.2 pF"), (K_KEY, K_REASON)]
    assert pending.main(project(tmp_path, rows, [ARC_MISS], k_misses=[K_MISS])) == 0
    assert "2 misses, clean" in capsys.readouterr().out


def test_k_miss_unlisted(tmp_path, capsys):
    assert pending.main(project(tmp_path, [], k_misses=[K_MISS])) == 1
    assert f"miss not listed: {K_KEY}" in capsys.readouterr().out


def test_k_row_under_the_other_name(tmp_path, capsys):
    key = "iptherm:liberty:sg13g2_o21ai_1/typ_1p20V_25C/present"
    assert pending.main(project(tmp_path, [(key, K_REASON)], k_misses=[K_MISS])) == 1
    out = capsys.readouterr().out
    assert f"{key} names typ_1p20V_25C, which was not run" in out
    assert f"miss not listed: {K_KEY}" in out


def test_k_row_with_nothing_missed(tmp_path, capsys):
    assert pending.main(project(tmp_path, [(K_KEY, K_REASON)], k_misses=[])) == 1
    assert "stands, but nothing of it missed" in capsys.readouterr().out


def test_row_of_an_unknown_name(tmp_path, capsys):
    key = "nokit-k:liberty:sg13g2_o21ai_1/typ_1p20V_25C/present"
    assert pending.main(project(tmp_path, [(key, K_REASON)], k_misses=[K_MISS])) == 1
    assert f"{key} is not a key of this project" in capsys.readouterr().out


def test_k_gate_row_is_accuracy(tmp_path, capsys):
    assert pending.main(project(tmp_path, [("iptherm-k:spec:k_gate_worst", "not met")])) == 1
    assert "accuracy row" in capsys.readouterr().out


def test_garbled_k_record(tmp_path, capsys):
    args = project(tmp_path, [], k_misses=[{"kind": "cell", "cell": "sg13g2_inv_1"}])
    assert pending.main(args) == 1
    assert "is no k miss" in capsys.readouterr().err


def test_committed_k_record(tmp_path, capsys):
    args = project(tmp_path, [(K_KEY.replace("typ_1p20V_25C", "slow_1p08V_125C"), K_REASON)])
    miss = dict(K_MISS, corner="slow_1p08V_125C")
    (tmp_path / "k_release.json").write_text(json.dumps({"corners": ["slow_1p08V_125C"], "misses": [miss]}))
    assert pending.main(args) == 0
    capsys.readouterr()


# K LIBRARY THAT YOSYS CANNOT MAP
K_LIBRARY_MISS = {"kind": "k_library", "corner": "typ_1p20V_25C"}
K_LIBRARY_KEY = "iptherm-k:liberty:typ_1p20V_25C/present"
K_LIBRARY_REASON = "no k library: Yosys cannot map the designs with the 5 cells that hold"


def test_unmapped_k_library_listed(tmp_path, capsys):
    args = project(tmp_path, [(K_LIBRARY_KEY, K_LIBRARY_REASON), (K_KEY, K_REASON)],
                   k_misses=[K_LIBRARY_MISS, K_MISS])
    assert pending.main(args) == 0
    assert "2 misses, clean" in capsys.readouterr().out


def test_unmapped_k_library_unlisted(tmp_path, capsys):
    assert pending.main(project(tmp_path, [], k_misses=[K_LIBRARY_MISS])) == 1
    assert f"miss not listed: {K_LIBRARY_KEY}" in capsys.readouterr().out


def test_k_library_row_with_nothing_missed(tmp_path, capsys):
    assert pending.main(project(tmp_path, [(K_LIBRARY_KEY, K_LIBRARY_REASON)], k_misses=[K_MISS])) == 1
    out = capsys.readouterr().out
    assert f"{K_LIBRARY_KEY} stands, but nothing of it missed" in out


def test_k_library_miss_without_its_corner(tmp_path, capsys):
    assert pending.main(project(tmp_path, [], k_misses=[{"kind": "k_library"}])) == 1
    assert "a k_library miss has no corner" in capsys.readouterr().err
