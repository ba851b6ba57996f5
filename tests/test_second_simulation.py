import itertools
import math
import os
import re
import shutil
import subprocess
from pathlib import Path
from string import Template

import numpy as np
import pytest

from iptherm import kit as kitmodule
from iptherm.characterize import Arc, CornerRun, PinPower
from iptherm.engine import Engine

CELL = "sg13g2_nand2_2"
PIN = "A"
SIDE = "B"
MUX = "sg13g2_mux2_1"
CORNER = "typ_1p20V_25C"
CASES = Path(__file__).resolve().parent / "cases"

# SECOND SIMULATION SETTINGS
AC_POINTS = 49
AC_FREQUENCY = 1e6
AC_VOLTS = 1.0
CYCLE_LOAD_PF = 0.01
CYCLE_RISE_AT = 0.2e-9
CYCLE_FALL_AT = 2.0e-9
CYCLE_STOP = 4.0e-9
CYCLE_STEP = 0.5e-12

# TOLERANCES
CAPACITANCE_SHARE = 0.10
LEAKAGE_SHARE = 0.01
ENERGY_SHARE = 0.05

PRINTED = re.compile(r"^(\S+) = (\S+)$", re.M)
SPICE_ERROR = re.compile(r"\berror\b|could not find|singular matrix|timestep too small", re.I)


# DECKS AND RAW FILES
def simulate(kit, folder, template, **values):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(kit.spiceinit, folder / ".spiceinit")
    deck = Template((CASES / template).read_text()).substitute(values)
    (folder / "deck.sp").write_text(deck)
    env = dict(os.environ, PDK_ROOT=str(kit.pdk_root), PDK=kit.name, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                            capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    assert result.returncode == 0, f"ngspice exited with {result.returncode}:\n{log[-3000:]}"
    assert not SPICE_ERROR.search(log), f"ngspice reported an error:\n{log[-3000:]}"
    return log


def corner_values(corner):
    return {"process": corner.process, "temp": f"{corner.temp:g}", "vdd": f"{corner.vdd:g}"}


def read_ascii_raw(path):
    text = Path(path).read_text()
    head, marker, body = text.partition("Values:\n")
    assert marker, f"{path}: no Values section"
    lines = head.splitlines()
    fields, names = {}, []
    for number, line in enumerate(lines):
        key, _, value = line.partition(":")
        if key == "Variables":
            names = [entry.split()[1].lower() for entry in lines[number + 1:] if entry.strip()]
            break
        fields[key.strip()] = value.strip()
    count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    assert len(names) == count, f"{path}: {len(names)} names for {count} variables"
    tokens = np.array(body.split()).reshape(points, count + 1)[:, 1:]
    if "complex" in fields["Flags"]:
        parts = np.char.partition(tokens, ",")
        values = parts[..., 0].astype(float) + 1j * parts[..., 2].astype(float)
    else:
        values = tokens.astype(float)
    return {name: values[:, column] for column, name in enumerate(names)}


def crossing(t, v, level, rising, after):
    if rising:
        hits = np.nonzero((v[:-1] < level) & (v[1:] >= level) & (t[1:] > after))[0]
    else:
        hits = np.nonzero((v[:-1] > level) & (v[1:] <= level) & (t[1:] > after))[0]
    assert hits.size, f"no crossing of {level:g} V after {after:g} s"
    first = hits[0]
    return t[first] + (level - v[first]) * (t[first + 1] - t[first]) / (v[first + 1] - v[first])


def trapezoid(t, y):
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(t)))


# SHARED SETUP
@pytest.fixture(scope="module")
def kit():
    return kitmodule.Kit()


@pytest.fixture(scope="module")
def corner():
    return kitmodule.release_corners()[CORNER]


@pytest.fixture(scope="module")
def slews(kit):
    return kit.header["index_1"]


@pytest.fixture(scope="module")
def iptherm(kit, corner, slews, tmp_path_factory):
    root = tmp_path_factory.mktemp("iptherm")
    lightest = kit.load_index(CELL)[0]
    wanted = [(slews[-1], lightest, "rise"), (slews[-1], lightest, "fall"),
              (slews[2], CYCLE_LOAD_PF, "rise"), (slews[2], CYCLE_LOAD_PF, "fall")]

    with Engine(kit, build=root / "build", workers=len(wanted)) as engine:
        run = CornerRun(engine, kit, corner, [CELL], root / "results")
        info = run.analyse([CELL])[CELL]
        assert "failed" not in info, info.get("failed")
        states = [side for side in info["arcs"][PIN] if side.values == ((SIDE, 1),)]
        assert len(states) == 1, f"{PIN} has side states {info['arcs'][PIN]}"
        state = states[0]
        arc = Arc(CELL, PIN, info["outputs"][0], [state],
                  sorted({x for x, _, _ in wanted}), sorted({y for _, y, _ in wanted}))

        # windows that did not settle are widened, as CornerRun.measure does
        times = dict.fromkeys(wanted, 1)
        pending = list(wanted)
        for _ in range(6):
            if not pending:
                break
            jobs = [run._transition_job(info, arc, state, [(x, y, edge, times[(x, y, edge)], None, corner.vdd)])
                    for x, y, edge in pending]
            again = []
            for point, result in zip(pending, engine.run(jobs)):
                if result[0] is None:
                    times[point] *= 2
                    again.append(point)
                else:
                    arc.measured[(state.label, *point)] = result[0]
            pending = again
        assert not pending, f"iptherm windows did not settle: {pending}"

    return {"info": info, "state": state, "arc": arc, "lightest": lightest}


@pytest.fixture(scope="module")
def static_second(kit, corner, tmp_path_factory):
    root = tmp_path_factory.mktemp("static")
    vdd = corner.vdd
    states = {}
    for a, b in itertools.product((0, 1), repeat=2):
        sources = {"vdd": vdd, "vss": 0.0, "va": a * vdd, "vb": b * vdd}
        log = simulate(kit, root / f"a{a}_b{b}", "static_op.sp", **corner_values(corner),
                       a=a, b=b, va=f"{a * vdd:g}", vb=f"{b * vdd:g}")
        printed = {name: float(value) for name, value in PRINTED.findall(log)}
        currents = {name[:-len("#branch")]: value for name, value in printed.items()
                    if name.endswith("#branch")}
        assert set(currents) == set(sources), f"sources printed: {sorted(currents)}"
        states[(a, b)] = {
            "total": sum(-volts * currents[name] for name, volts in sources.items()),
            "supply": -vdd * currents["vdd"],
            "output": printed["y"],
        }
    return states


# PIN CAPACITANCE
def test_pin_capacitance_matches_small_signal_charge(kit, corner, slews, iptherm, tmp_path):
    vdd = corner.vdd
    biases = np.linspace(0.0, vdd, AC_POINTS)
    blocks = [f"alter vin dc = {bias:.9g}\nac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}\n"
              f"write ac{number}.raw i(vin)\ndestroy all" for number, bias in enumerate(biases)]
    simulate(kit, tmp_path, "input_ac.sp", **corner_values(corner), ac=f"{AC_VOLTS:g}",
             load=f"{iptherm['lightest'] * 1e-12:.6e}", points="\n".join(blocks))

    # quasi-static charge over the swing
    current = np.array([read_ascii_raw(tmp_path / f"ac{number}.raw")["i(vin)"][0]
                        for number in range(AC_POINTS)])
    capacitance = -current.imag / (2 * math.pi * AC_FREQUENCY * AC_VOLTS)
    assert np.all(capacitance > 0)
    second = trapezoid(biases, capacitance) / vdd
    assert 1e-15 < second < 20e-15

    # Both edges run between the same two DC states, so their charge is one state difference and
    # rise and fall must each match the same quasi-static figure.
    label = iptherm["state"].label
    figures = {edge: iptherm["arc"].measured[(label, slews[-1], iptherm["lightest"], edge)]["capacitance"]
               for edge in ("rise", "fall")}
    for edge, figure in figures.items():
        assert 1e-15 < figure < 20e-15, f"{edge}: {figure * 1e15:.3f} fF"
        assert abs(figure - second) <= CAPACITANCE_SHARE * second, \
            f"{edge}: iptherm {figure * 1e15:.4f} fF, second simulation {second * 1e15:.4f} fF"
    assert abs(figures["rise"] - figures["fall"]) <= 0.01 * second


# LEAKAGE
def test_leakage_matches_operating_points(corner, iptherm, static_second):
    info = iptherm["info"]
    vdd = corner.vdd

    # vectors far enough apart that a swapped state shows
    totals = sorted(state["total"] for state in static_second.values())
    for low, high in zip(totals, totals[1:]):
        assert high - low > 2 * LEAKAGE_SHARE * high

    for (a, b), second in static_second.items():
        key = tuple({"A": a, "B": b}[name] for name in info["inputs"])
        assert info["table"][key] == int(second["output"] > vdd / 2), f"A={a} B={b}"
        assert abs(info["leakage"][key] - second["total"]) <= LEAKAGE_SHARE * second["total"], \
            f"A={a} B={b}: iptherm {info['leakage'][key] * 1e12:.3f} pW, " \
            f"second simulation {second['total'] * 1e12:.3f} pW"
        assert abs(info["supply_leakage"][key] - second["supply"]) <= LEAKAGE_SHARE * second["supply"], \
            f"A={a} B={b}: iptherm supply {info['supply_leakage'][key] * 1e12:.3f} pW, " \
            f"second simulation {second['supply'] * 1e12:.3f} pW"

    largest = max(static_second, key=lambda vector: static_second[vector]["total"])
    assert max(info["leakage"], key=info["leakage"].get) == \
        tuple({"A": largest[0], "B": largest[1]}[name] for name in info["inputs"])


# INTERNAL ENERGY
def test_internal_energy_matches_full_cycle(kit, corner, slews, iptherm, static_second, tmp_path):
    vdd = corner.vdd
    load = CYCLE_LOAD_PF * 1e-12
    header = kit.header
    share = (header["slew_upper_threshold_pct_rise"] - header["slew_lower_threshold_pct_rise"]) / 100
    ramp = slews[2] * 1e-9 * header["slew_derate_from_library"] / share
    simulate(kit, tmp_path, "cycle_tran.sp", **corner_values(corner), load=f"{load:.6e}",
             rise_start=f"{CYCLE_RISE_AT:.6e}", rise_end=f"{CYCLE_RISE_AT + ramp:.6e}",
             fall_start=f"{CYCLE_FALL_AT:.6e}", fall_end=f"{CYCLE_FALL_AT + ramp:.6e}",
             step=f"{CYCLE_STEP:.4e}", stop=f"{CYCLE_STOP:.6e}")
    wave = read_ascii_raw(tmp_path / "cycle.raw")
    t, output, power = wave["time"], wave["v(y)"], -vdd * wave["i(vdd)"]

    # output settled at each end of both halves
    middle = np.searchsorted(t, 0.5 * (CYCLE_RISE_AT + ramp + CYCLE_FALL_AT))
    assert abs(output[0] - vdd) < 0.01 * vdd
    assert abs(output[middle]) < 0.01 * vdd
    assert abs(output[-1] - vdd) < 0.01 * vdd

    # leakage up to and after each output crossing
    high_output = static_second[(0, 1)]["supply"]
    low_output = static_second[(1, 1)]["supply"]
    fall_at = crossing(t, output, vdd / 2, False, CYCLE_RISE_AT)
    rise_at = crossing(t, output, vdd / 2, True, CYCLE_FALL_AT)
    falling_half = (trapezoid(t[:middle + 1], power[:middle + 1])
                    - high_output * (fall_at - t[0]) - low_output * (t[middle] - fall_at))
    rising_half = (trapezoid(t[middle:], power[middle:])
                   - low_output * (rise_at - t[middle]) - high_output * (t[-1] - rise_at)
                   - load * vdd * (output[-1] - output[middle]))
    cycle = (trapezoid(t, power) - high_output * (fall_at - t[0])
             - low_output * (rise_at - fall_at) - high_output * (t[-1] - rise_at))

    # whole cycle
    tables = iptherm["arc"].values(iptherm["state"], slews[2], CYCLE_LOAD_PF)
    rise_energy = tables["rise_power"] * 1e-12
    fall_energy = tables["fall_power"] * 1e-12
    expected = rise_energy + fall_energy + load * vdd ** 2
    assert abs(cycle - expected) <= ENERGY_SHARE * expected, \
        f"cycle: second simulation {cycle * 1e15:.4f} fJ, iptherm with load {expected * 1e15:.4f} fJ"

    # each output edge against its own half
    allowed = ENERGY_SHARE * (abs(rise_energy) + abs(fall_energy))
    assert abs(rising_half - falling_half) > 2 * allowed
    assert abs(rise_energy - rising_half) <= allowed, \
        f"output rise: iptherm {rise_energy * 1e15:.4f} fJ, second simulation {rising_half * 1e15:.4f} fJ"
    assert abs(fall_energy - falling_half) <= allowed, \
        f"output fall: iptherm {fall_energy * 1e15:.4f} fJ, second simulation {falling_half * 1e15:.4f} fJ"


# INPUT-PIN ENERGY
@pytest.fixture(scope="module")
def select_energy(kit, corner, slews, tmp_path_factory):
    root = tmp_path_factory.mktemp("select")
    lightest = kit.load_index(MUX)[0]
    with Engine(kit, build=root / "build", workers=2) as engine:
        run = CornerRun(engine, kit, corner, [MUX], root / "results")
        info = run.analyse([MUX])[MUX]
        assert "failed" not in info, info.get("failed")
        states = [state for state in info["hidden"]["S"] if state.values == (("A0", 1), ("A1", 1))]
        assert len(states) == 1, f"S has output-holding states {info['hidden']['S']}"
        item = PinPower(MUX, "S", info["outputs"][0], states, [slews[2]], lightest)
        run.measure({MUX: info}, [item])
    assert not item.failed, item.failed
    return {"item": item, "state": states[0], "lightest": lightest}


def test_select_energy_matches_full_cycle(kit, corner, slews, select_energy, tmp_path):
    vdd = corner.vdd
    header = kit.header
    share = (header["slew_upper_threshold_pct_rise"] - header["slew_lower_threshold_pct_rise"]) / 100
    ramp = slews[2] * 1e-9 * header["slew_derate_from_library"] / share
    simulate(kit, tmp_path, "mux_select_cycle.sp", **corner_values(corner), level="high", side=f"{vdd:g}",
             load=f"{select_energy['lightest'] * 1e-12:.6e}",
             rise_start=f"{CYCLE_RISE_AT:.6e}", rise_end=f"{CYCLE_RISE_AT + ramp:.6e}",
             fall_start=f"{CYCLE_FALL_AT:.6e}", fall_end=f"{CYCLE_FALL_AT + ramp:.6e}",
             step=f"{CYCLE_STEP:.4e}", stop=f"{CYCLE_STOP:.6e}")
    wave = read_ascii_raw(tmp_path / "cycle.raw")
    t, select, inner, power = wave["time"], wave["v(s)"], wave["v(xdut.sb)"], -vdd * wave["i(vdd)"]

    # output holds, inner stage settled at each end of both halves
    middle = np.searchsorted(t, 0.5 * (CYCLE_RISE_AT + ramp + CYCLE_FALL_AT))
    assert np.max(np.abs(wave["v(x)"] - vdd)) < 0.1 * vdd
    assert abs(inner[0] - vdd) < 0.01 * vdd
    assert abs(inner[middle]) < 0.01 * vdd
    assert abs(inner[-1] - vdd) < 0.01 * vdd

    # leakage from the quiet power at the start, middle and end
    rise_at = crossing(t, select, vdd / 2, True, CYCLE_RISE_AT)
    fall_at = crossing(t, select, vdd / 2, False, CYCLE_FALL_AT)
    rising_half = (trapezoid(t[:middle + 1], power[:middle + 1])
                   - power[0] * (rise_at - t[0]) - power[middle] * (t[middle] - rise_at))
    falling_half = (trapezoid(t[middle:], power[middle:])
                    - power[middle] * (fall_at - t[middle]) - power[-1] * (t[-1] - fall_at))

    # Each iptherm edge starts from DC, while the cycle's fall starts where the rise left it. net4,
    # between P1 and P2, floats while S is high and is coupled above VDD by the rising S, so VDD
    # gives less charge on the fall here, about 3% of the cycle below iptherm at this point.
    item, state = select_energy["item"], select_energy["state"]
    rise_energy = item.energy(state, slews[2], "rise") * 1e-12
    fall_energy = item.energy(state, slews[2], "fall") * 1e-12
    allowed = ENERGY_SHARE * (abs(rise_energy) + abs(fall_energy))
    assert abs(rising_half - falling_half) > 2 * allowed
    assert abs(rise_energy - rising_half) <= allowed, \
        f"S rise: iptherm {rise_energy * 1e15:.4f} fJ, second simulation {rising_half * 1e15:.4f} fJ"
    assert abs(fall_energy - falling_half) <= allowed, \
        f"S fall: iptherm {fall_energy * 1e15:.4f} fJ, second simulation {falling_half * 1e15:.4f} fJ"
