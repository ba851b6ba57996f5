import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

from iptherm import powerbench
from iptherm.kit import Kit

PROJECT = Path(__file__).resolve().parent.parent
SAMPLE = Path(__file__).resolve().parent / "cases" / "liberty" / "nand2_2_typ_1p20V_25C.lib"
CELL = "sg13g2_nand2_2"
CORNER = "typ_1p20V_25C"
LIMIT = 5.0
NAMES = ["leakage_error_pct", "capacitance_error_pct", "energy_grid_error_pct", "energy_between_error_pct"]

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
GRID_NOTE = re.compile(r"^# grid energy (\w+) when \S+ (\w+) at [^:]*: Liberty (\S+) fJ, "
                       r"ngspice (\S+) fJ of a (\S+) fJ cycle$", re.M)


# SIGNOFF ENVIRONMENT
def subckt_block(netlist, cell):
    lines, inside = [], False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            inside = True
        if inside:
            lines.append(line)
            if words and words[0].lower() == ".ends":
                return "\n".join(lines) + "\n"
    raise AssertionError(f"{netlist}: no complete .subckt {cell}")


@pytest.fixture(scope="module")
def signoff(tmp_path_factory):
    kit = Kit()
    folder = tmp_path_factory.mktemp("powerbench")
    header = folder / "header.sp"
    header.write_text(f".lib {kit.models / 'cornerMOSlv.lib'} mos_tt\n.temp 25\n.param vdd=1.2\n")
    netlist = folder / "netlist.sp"
    netlist.write_text(subckt_block(kit.netlist, CELL))
    env = dict(os.environ, PDK_ROOT=str(kit.pdk_root), SIGNOFF_CORNER=CORNER, SIGNOFF_VDD="1.2",
               SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist))
    return folder, env


def bench(signoff, text=None, lib=None, unset=()):
    folder, env = signoff
    run_folder = Path(tempfile.mkdtemp(dir=folder))
    if text is not None:
        lib = run_folder / "cell.lib"
        lib.write_text(text)
    env = dict(env, SIGNOFF_DIR=str(run_folder / "signoff"))
    for name in unset:
        del env[name]
    return subprocess.run([sys.executable, "-m", "iptherm.powerbench", CELL, "--lib", str(lib)],
                          cwd=PROJECT, env=env, capture_output=True, text=True, timeout=600)


def figures(run):
    assert run.returncode == 0, run.stderr
    found = FIGURE.findall(run.stdout)
    assert [name for name, _ in found] == NAMES, run.stdout
    return {name: float(value) for name, value in found}


@pytest.fixture(scope="module")
def sample(signoff):
    run = bench(signoff, lib=SAMPLE)
    return run, figures(run)


# LIBERTY EDITS
def scale_leakage(text, when, factor):
    pattern = re.compile(rf'(value : )(\S+)(;\n\s*when : "{re.escape(when)}";)')
    text, count = pattern.subn(lambda m: f"{m.group(1)}{float(m.group(2)) * factor:.9g}{m.group(3)}", text)
    assert count == 1
    return text


def scale_pin_attribute(text, pin, name, factor):
    start = text.index(f"    pin ({pin}) {{\n")
    end = text.index("\n    }", start)
    match = re.compile(rf"(\n\s*{name} : )(\S+);").search(text, start, end)
    assert match
    return text[:match.start(2)] + f"{float(match.group(2)) * factor:.9g}" + text[match.end(2):]


def scale_power_table(text, pin, name, factor):
    start = text.index(f'internal_power () {{\n        related_pin : "{pin}";')
    begin = text.index("values (", text.index(f"{name} (", start))
    end = text.index(");", begin)
    values = re.sub(r"-?\d+\.?\d*(?:e[-+]?\d+)?", lambda m: f"{float(m.group(0)) * factor:.9g}", text[begin:end])
    return text[:begin] + values + text[end:]


def replaced(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


def drop_leakage(text, when):
    pattern = re.compile(rf'\n    leakage_power \(\) \{{\n[^}}]*when : "{re.escape(when)}";[^}}]*\}}')
    text, count = pattern.subn("", text)
    assert count == 1
    return text


def others_unchanged(found, sample_figures, changed):
    for name in NAMES:
        if name not in changed:
            assert found[name] == sample_figures[name], name


# UNCHANGED SAMPLE
def test_sample_within_limits(sample):
    run, found = sample
    assert all(0 <= found[name] < LIMIT for name in NAMES), found
    assert run.stderr == ""


# JUST PAST THE LIMIT
def test_leakage_past_the_limit(signoff, sample):
    found = figures(bench(signoff, scale_leakage(SAMPLE.read_text(), "!A&B", 1.055)))
    assert found["leakage_error_pct"] == pytest.approx(5.5, abs=0.01)
    others_unchanged(found, sample[1], ["leakage_error_pct"])


def test_capacitance_past_the_limit(signoff, sample):
    found = figures(bench(signoff, scale_pin_attribute(SAMPLE.read_text(), "A", "rise_capacitance", 1.055)))

    # 5.5 give or take the sample's own capacitance error
    assert LIMIT < found["capacitance_error_pct"] < 6
    assert abs(found["capacitance_error_pct"] - 5.5) <= 1.055 * sample[1]["capacitance_error_pct"] + 0.01
    others_unchanged(found, sample[1], ["capacitance_error_pct"])


def test_energy_past_the_limit(signoff, sample):
    match = GRID_NOTE.search(sample[0].stdout)
    assert match, sample[0].stdout
    pin, word = match.group(1), match.group(2)
    liberty, ngspice, cycle = (float(match.group(k)) for k in (3, 4, 5))
    assert word == "rise_power" and liberty > 0

    # the grid error of that edge becomes 5.5 % of its cycle
    factor = (ngspice + 0.055 * cycle) / liberty
    found = figures(bench(signoff, scale_power_table(SAMPLE.read_text(), pin, word, factor)))
    assert found["energy_grid_error_pct"] == pytest.approx(5.5, abs=0.15)
    assert found["energy_between_error_pct"] > LIMIT
    others_unchanged(found, sample[1], ["energy_grid_error_pct", "energy_between_error_pct"])


# WORST PICK
@pytest.mark.parametrize("first, second", [(1.07, 1.06), (1.06, 1.07)], ids=["worse-first", "worse-second"])
def test_worst_leakage_state_picked(signoff, first, second):
    text = scale_leakage(scale_leakage(SAMPLE.read_text(), "!A&B", first), "A&!B", second)
    run = bench(signoff, text)
    assert figures(run)["leakage_error_pct"] == pytest.approx(7.0, abs=0.01)
    worse = "!A&B" if first > second else "A&!B"
    assert f"# leakage when {worse}: " in run.stdout


# MISSING OR GARBLED INPUT
@pytest.mark.parametrize("case, message", [
    pytest.param("missing-liberty", "no such file", id="missing-liberty"),
    pytest.param("no-cell", f"0 cell {CELL}", id="no-cell"),
    pytest.param("leakage-state-dropped", "each of the 4 vectors once", id="leakage-state-dropped"),
    pytest.param("leakage-state-duplicated", "each of the 4 vectors once", id="leakage-state-duplicated"),
    pytest.param("header-unset", "SIGNOFF_HEADER unset", id="header-unset"),
])
def test_bad_input_fails(signoff, case, message):
    text = SAMPLE.read_text()
    if case == "missing-liberty":
        run = bench(signoff, lib=signoff[0] / "absent.lib")
    elif case == "no-cell":
        run = bench(signoff, replaced(text, f"cell ({CELL})", "cell (sg13g2_nand2_1)"))
    elif case == "leakage-state-dropped":
        run = bench(signoff, drop_leakage(text, "A&B"))
    elif case == "leakage-state-duplicated":
        run = bench(signoff, replaced(text, 'value : 316.075;\n      when : "A&B";',
                                      'value : 92.9225;\n      when : "!A&!B";'))
    else:
        run = bench(signoff, lib=SAMPLE, unset=["SIGNOFF_HEADER"])
    assert run.returncode == 1
    assert FIGURE.findall(run.stdout) == []
    assert run.stderr.startswith("powerbench: ")
    assert message in run.stderr


# LIBRARY THAT SIGNOFF JUDGES
@pytest.mark.parametrize("libs, found", [
    (['"lib/iptherm_sg13g2_typ_1p50V_25C.lib"'], "lib/iptherm_sg13g2_typ_1p50V_25C.lib"),
    (['"build/lib/iptherm_sg13g2_typ_1p50V_25C.lib"', '"build/lib/other.lib"'],
     "build/lib/iptherm_sg13g2_typ_1p50V_25C.lib"),
], ids=["committed", "built"])
def test_judged_library(tmp_path, libs, found):
    config = tmp_path / "signoff" / "x.toml"
    config.parent.mkdir()
    config.write_text(f'[[corner]]\nname = "typ_1p50V_25C"\nlib = [{", ".join(libs)}]\n')
    assert str(powerbench.judged_library(config, "typ_1p50V_25C")) == found


@pytest.mark.parametrize("text", ['[[corner]]\nname = "typ_1p50V_25C"\n',
                                  '[[corner]]\nname = "typ_1p50V_25C"\nlib = ["a/x.lib"]\n'],
                         ids=["no-lib", "no-match"])
def test_judged_library_missing(tmp_path, text):
    config = tmp_path / "signoff" / "x.toml"
    config.parent.mkdir()
    config.write_text(text)
    with pytest.raises(powerbench.BenchError):
        powerbench.judged_library(config, "typ_1p50V_25C")


# ARC LEFT OUT
def without_arc(text, pin):
    """The library with every timing and internal_power group of one related pin removed."""
    lines, out, skip, depth = text.splitlines(keepends=True), [], False, 0
    for number, line in enumerate(lines):
        stripped = line.strip()
        if not skip and stripped in ("timing () {", "internal_power () {") and \
                lines[number + 1].strip() == f'related_pin : "{pin}";':
            skip, depth = True, 0
        if skip:
            depth += line.count("{") - line.count("}")
            if depth == 0:
                skip = False
            continue
        out.append(line)
    return "".join(out)


def test_left_out_arc_judges_only_capacitance(signoff):
    text = without_arc(SAMPLE.read_text(), "A")
    assert 'related_pin : "A"' not in text and 'related_pin : "B"' in text
    run = bench(signoff, text=text)
    found = figures(run)
    assert "# A: its arc is left out of the library, so only its capacitance is judged" in run.stdout
    assert all(value <= LIMIT for value in found.values())
    assert not re.search(r"energy A when", run.stdout)
