import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from iptherm import libread, powerbench
from iptherm.cells import hidden_states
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


def bench(signoff, text=None, lib=None, unset=(), cell=CELL):
    folder, env = signoff
    run_folder = Path(tempfile.mkdtemp(dir=folder))
    if text is not None:
        lib = run_folder / "cell.lib"
        lib.write_text(text)
    env = dict(env, SIGNOFF_DIR=str(run_folder / "signoff"))
    for name in unset:
        del env[name]
    return subprocess.run([sys.executable, "-m", "iptherm.powerbench", cell, "--lib", str(lib)],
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


def test_input_without_its_arc_fails(signoff):
    text = without_arc(SAMPLE.read_text(), "A")
    assert 'related_pin : "A"' not in text and 'related_pin : "B"' in text
    run = bench(signoff, text=text)
    assert run.returncode == 1
    assert "no arc from A in the library; the cell must ship whole" in run.stderr


# MUX2_1 SAMPLE
MUX = "sg13g2_mux2_1"
MUX_SAMPLE = Path(__file__).resolve().parent / "cases" / "liberty" / "mux2_1_typ_1p20V_25C.lib"


@pytest.fixture(scope="module")
def mux_signoff(tmp_path_factory):
    kit = Kit()
    folder = tmp_path_factory.mktemp("mux_bench")
    header = folder / "header.sp"
    header.write_text(f".lib {kit.models / 'cornerMOSlv.lib'} mos_tt\n.temp 25\n.param vdd=1.2\n")
    netlist = folder / "netlist.sp"
    netlist.write_text(subckt_block(kit.netlist, MUX))
    env = dict(os.environ, PDK_ROOT=str(kit.pdk_root), SIGNOFF_CORNER=CORNER, SIGNOFF_VDD="1.2",
               SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist))
    return folder, env


@pytest.fixture(scope="module")
def mux(mux_signoff):
    kit = Kit()
    folder = mux_signoff[0]
    header, netlist = folder / "header.sp", folder / "netlist.sp"
    bench = mux_bench(kit, libread.read(MUX_SAMPLE), header, netlist, folder)
    static = bench.static()
    return kit, header, netlist, folder, static


def mux_bench(kit, library, header, netlist, folder):
    return powerbench.Bench(kit, MUX, library, 1.2, str(header), str(netlist), tempfile.mkdtemp(dir=folder))


def pin_energy(mux, library):
    kit, header, netlist, folder, static = mux
    bench = mux_bench(kit, library, header, netlist, folder)
    estimator = powerbench.window_estimator(bench, powerbench.default_timing(bench))
    return powerbench.pin_energy(bench, static, estimator)


def select_groups(library):
    """S's internal_power groups by when, the default under None."""
    groups = library.one("cell", MUX).one("pin", "S").find("internal_power")
    return {group.attributes.get("when"): group for group in groups}


def judged_point(library):
    xs, _ = libread.row_table(select_groups(library)[None].one("rise_power"))
    return 0.5 * (xs[3] + xs[4])


def direct_runs(mux, library, when):
    """The bench's own rise and fall energies of S under one state, in pJ, at the judged point."""
    kit, header, netlist, folder, static = mux
    bench = mux_bench(kit, library, header, netlist, folder)
    stages = {key: point["stages"] for key, point in static.items()}
    state = [s for s in hidden_states(bench.inputs, bench.table, stages)["S"] if s.when == when][0]
    x, y = judged_point(library), kit.load_index(MUX)[0]
    estimator = powerbench.window_estimator(bench, powerbench.default_timing(bench))
    results = bench.transitions("S", state, [(x, y, "rise"), (x, y, "fall")], static, estimator("S"), kind="hidden")
    return {"rise": results[0]["energy"] * 1e12, "fall": results[1]["energy"] * 1e12}


def set_error(library, when, word, runs, percent):
    """Shifts one table of S's group so that its error at the judged point is percent of the cycle."""
    group = select_groups(library)[when].one(f"{word}_power")
    xs, values = libread.row_table(group)
    x = judged_point(library)
    cycle = abs(runs["rise"]) + abs(runs["fall"])
    shift = percent / 100 * cycle - (float(np.interp(x, xs, values)) - runs[word])
    group.attributes["values"] = [", ".join(f"{value + shift:.9g}" for value in values)]


# DEFAULT GROUP ON THE OUTPUT
DEFAULT_S = 'internal_power () {\n        related_pin : "S";\n        related_pg_pin : "VDD";\n'


def s_group(when):
    return DEFAULT_S if when is None else f'related_pin : "S";\n        when : "{when}";\n'


def s_table(text, name, when=None):
    """Span of the values of a table in X's internal_power group for S under when, and the table."""
    start = text.index(s_group(when))
    begin = text.index("values (", text.index(f"{name} (", start))
    end = text.index(");", begin)
    rows = [[float(v) for v in row.split(",")] for row in re.findall(r'"([^"]+)"', text[begin:end])]
    return begin, end, rows


def shifted(text, share, when=None):
    """X's rise_power for S under when, shifted at every point by share of its own cycle at the grid point."""
    begin, end, rows = s_table(text, "rise_power", when)
    shift = share * (abs(rows[2][2]) + abs(s_table(text, "fall_power", when)[2][2][2]))
    values = ", \\\n".join('"' + ", ".join(f"{v + shift:.9g}" for v in row) + '"' for row in rows)
    return text[:begin] + f"values ( \\\n{values} \\\n" + text[end:]


def test_mux_sample_within_limits(mux_signoff):
    run = bench(mux_signoff, MUX_SAMPLE.read_text(), cell=MUX)
    assert run.returncode == 0, run.stderr
    found = dict(FIGURE.findall(run.stdout))
    assert list(found) == NAMES + ["pin_energy_error_pct"]
    assert all(0 <= float(value) < LIMIT for value in found.values()), found


def test_default_group_past_the_limit(mux_signoff):
    # 5.5% of the cycle that the Liberty gives, give or take the sample's own error
    run = bench(mux_signoff, shifted(MUX_SAMPLE.read_text(), 0.055), cell=MUX)
    assert run.returncode == 0, run.stderr
    found = {name: float(value) for name, value in FIGURE.findall(run.stdout)}
    assert LIMIT < found["energy_grid_error_pct"] < 6.1
    assert "# grid energy S default group rise_power" in run.stdout


@pytest.mark.parametrize("default, state", [(0.08, 0.06), (0.06, 0.08)], ids=["default-worse", "state-worse"])
def test_worst_of_default_and_state_picked(mux_signoff, default, state):
    text = shifted(shifted(MUX_SAMPLE.read_text(), default), state, "A0&!A1")
    run = bench(mux_signoff, text, cell=MUX)
    found = {name: float(value) for name, value in FIGURE.findall(run.stdout)}
    assert 7.4 < found["energy_grid_error_pct"] < 8.6
    worse = "default group" if default > state else "when A0&!A1"
    assert f"# grid energy S {worse} rise_power" in run.stdout


def test_default_group_missing(mux_signoff):
    text = MUX_SAMPLE.read_text()
    start = text.index(DEFAULT_S)
    end = text.index("\n      }\n", start) + len("\n      }\n")
    run = bench(mux_signoff, text[:text.rindex("\n", 0, start) + 1] + text[end:], cell=MUX)
    assert run.returncode == 1
    assert "no internal_power without when for S beside its when groups" in run.stderr


# WINDOWS
def test_binate_pin_windows_from_its_when_groups():
    output = libread.read(MUX_SAMPLE).one("cell", MUX).one("pin", "X")
    with_default = powerbench.default_timing(SimpleNamespace(output=output))
    output.groups = [group for group in output.groups
                     if not (group.kind == "timing" and group.attributes.get("timing_sense") == "non_unate")]
    without = powerbench.default_timing(SimpleNamespace(output=output))
    assert len(with_default["S"]) == 1 and len(without["S"]) == 2

    # the default holds the maximum over the states, so the two agree at its grid points
    xs, ys, _ = with_default["S"][0]["cell_rise"]
    wide = powerbench.window_estimator(SimpleNamespace(cell=MUX), with_default)("S")
    narrow = powerbench.window_estimator(SimpleNamespace(cell=MUX), without)("S")
    for x in xs:
        for y in ys:
            assert narrow(x, y, "rise") == pytest.approx(wide(x, y, "rise"), rel=1e-9)


# INPUT-PIN ENERGY
def test_pin_energy_sample_within_limit(mux):
    worst = pin_energy(mux, libread.read(MUX_SAMPLE))
    assert worst is not None and 0 <= worst[0] < LIMIT, worst
    assert worst[1].startswith("pin energy S ")


def test_pin_energy_past_the_limit(mux):
    library = libread.read(MUX_SAMPLE)
    set_error(library, "A0&A1", "fall", direct_runs(mux, library, "A0&A1"), 5.5)
    worst = pin_energy(mux, library)
    assert worst[0] == pytest.approx(5.5, abs=0.01)
    assert worst[1].startswith("pin energy S when A0&A1 fall_power")


@pytest.mark.parametrize("first, second", [(7.0, 6.0), (6.0, 7.0)], ids=["worse-first", "worse-second"])
def test_pin_energy_worst_state_picked(mux, first, second):
    library = libread.read(MUX_SAMPLE)
    set_error(library, "!A0&!A1", "rise", direct_runs(mux, library, "!A0&!A1"), first)
    set_error(library, "A0&A1", "rise", direct_runs(mux, library, "A0&A1"), second)
    worst = pin_energy(mux, library)
    assert worst[0] == pytest.approx(7.0, abs=0.01)
    worse = "!A0&!A1" if first > second else "A0&A1"
    assert worst[1].startswith(f"pin energy S when {worse} rise_power")


def test_pin_energy_default_group_judged(mux):
    library = libread.read(MUX_SAMPLE)
    runs = [direct_runs(mux, library, when) for when in ("!A0&!A1", "A0&A1")]
    mean = {word: 0.5 * (runs[0][word] + runs[1][word]) for word in ("rise", "fall")}
    set_error(library, None, "fall", mean, -5.5)
    worst = pin_energy(mux, library)
    assert worst[0] == pytest.approx(5.5, abs=0.01)
    assert worst[1].startswith("pin energy S default group fall_power")


def drop_group(library, pin, when):
    pin_group = library.one("cell", MUX).one("pin", pin)
    pin_group.groups = [g for g in pin_group.groups
                        if not (g.kind == "internal_power" and g.attributes.get("when") == when)]
    return library


def copy_group(library, pin, when):
    """S's group under A0&A1 copied into pin's group under another when."""
    source = select_groups(library)["A0&A1"]
    copy = libread.Group(source.kind, list(source.args), dict(source.attributes, when=when), list(source.groups))
    library.one("cell", MUX).one("pin", pin).groups.append(copy)
    return library


@pytest.mark.parametrize("case, message", [
    ("state-dropped", "S: 1 input-pin internal_power groups with when and 1 without"),
    ("default-dropped", "S: 2 input-pin internal_power groups with when and 0 without"),
    ("state-twice", "or one already named"),
    ("sensitising-state", "when A0&!A1 names 0 state"),
    ("group-on-a0", "A0: input-pin internal_power when S names 0 state"),
], ids=["state-dropped", "default-dropped", "state-twice", "sensitising-state", "group-on-a0"])
def test_pin_energy_groups_against_the_rule(mux, case, message):
    library = libread.read(MUX_SAMPLE)
    if case == "state-dropped":
        drop_group(library, "S", "A0&A1")
    elif case == "default-dropped":
        drop_group(library, "S", None)
    elif case == "state-twice":
        copy_group(library, "S", "A1&A0")
    elif case == "sensitising-state":
        copy_group(library, "S", "A0&!A1")
    else:
        copy_group(library, "A0", "S")
    with pytest.raises(powerbench.BenchError, match=re.escape(message)):
        pin_energy(mux, library)


@pytest.mark.parametrize("change, message", [
    ("two-axis", "has index_2"),
    ("short-row", "values are not one row of"),
], ids=["two-axis", "short-row"])
def test_pin_energy_garbled_table(mux, change, message):
    library = libread.read(MUX_SAMPLE)
    group = select_groups(library)["A0&A1"].one("rise_power")
    if change == "two-axis":
        group.attributes["index_2"] = ["0.001, 0.002"]
    else:
        group.attributes["values"] = [group.attributes["values"][0].rsplit(",", 1)[0]]
    with pytest.raises(libread.LibertyError, match=message):
        pin_energy(mux, library)
