import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from iptherm import cells, libread, nldm, ring
from iptherm.characterize import MAX_DOUBLINGS
from iptherm.engine import Engine, EngineError
from iptherm.kit import Kit
from iptherm.measure import RAIL_FRACTION, RING_SPREAD, MeasureError, ring_period

PROJECT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "ring"
NOMINAL_LIBERTY = PROJECT / "lib" / "iptherm_sg13g2_typ_1p20V_25C.lib"

VDD = 1.2
PERIOD = 1e-9
SAMPLES = 400     # per period
SHARPNESS = 6.0
NEEDED = ring.SKIP_PERIODS + ring.COUNT_PERIODS + 1
LIBERTY_PCT = 2.0
FINER_PCT = 0.1


# SYNTHETIC WAVES
def ring_wave(rises, offset=0.0, swing=1.0):
    """A square-ish wave whose phase passes 2 pi k at rises[k], linear in between.

    A nonzero offset moves the half-supply crossings off the zero phase, so the high and the low
    part differ in length, and the rising crossings keep the periods of rises.
    """
    rises = np.asarray(rises, dtype=float)
    first, last = rises[1] - rises[0], rises[-1] - rises[-2]
    knots = np.concatenate([[rises[0] - first], rises, [rises[-1] + last]])
    phase = 2 * np.pi * np.arange(-1, len(rises) + 1)
    t = np.arange(rises[0] - 0.5 * first, rises[-1] + 0.5 * last, min(first, last) / SAMPLES)
    v = VDD / 2 * (1 + swing * np.tanh(SHARPNESS * (np.sin(np.interp(t, knots, phase)) + offset)))
    return {"time": t, "v(n0)": v}


def spec(after=0.0):
    return {"node": "n0", "vdd": VDD, "after": after, "skip": ring.SKIP_PERIODS, "count": ring.COUNT_PERIODS}


def even_rises(count):
    return PERIOD * np.arange(1, count + 1)


def rises_of(periods):
    return PERIOD + np.concatenate([[0.0], np.cumsum(periods)])


# PERIOD MEASUREMENT
def test_clean_wave_gives_its_period():
    wave = ring_wave(even_rises(10), offset=0.3)
    result = ring_period(wave, spec())

    # high for 40% of the period, so a rise-to-fall interval would read 0.4 ns
    assert result["period"] == pytest.approx(PERIOD, rel=1e-6)
    assert result["spread"] < 1e-6
    assert result["samples"] == pytest.approx(SAMPLES, rel=0.01)


def test_window_just_long_enough_and_one_period_short():
    assert ring_period(ring_wave(even_rises(NEEDED)), spec())["period"] == pytest.approx(PERIOD, rel=1e-6)
    assert ring_period(ring_wave(even_rises(NEEDED - 1)), spec()) is None


def test_crossings_before_the_kick_ends_do_not_count():
    wave = ring_wave(even_rises(NEEDED))
    assert ring_period(wave, spec(after=1.5 * PERIOD)) is None


@pytest.mark.parametrize("stretch, settled", [(0.99 * RING_SPREAD, True), (1.03 * RING_SPREAD, False)])
def test_spread_of_the_last_periods(stretch, settled):
    periods = [PERIOD] * (NEEDED - 2) + [PERIOD * (1 + stretch)]
    result = ring_period(ring_wave(rises_of(periods)), spec())
    assert (result is not None) == settled


def test_start_up_unsettled_then_settled_in_a_longer_window():
    def start_up(count):
        return PERIOD * (1 - 0.3 * np.exp(-np.arange(count) / 2))

    assert ring_period(ring_wave(rises_of(start_up(NEEDED - 1))), spec()) is None
    later = ring_period(ring_wave(rises_of(start_up(40))), spec())
    assert later["period"] == pytest.approx(PERIOD, rel=1e-4)


@pytest.mark.parametrize("low, settled", [(0.95 * RAIL_FRACTION, True), (1.05 * RAIL_FRACTION, False)])
def test_swing_must_reach_both_rails(low, settled):
    swing = (1 - 2 * low) / np.tanh(SHARPNESS)
    result = ring_period(ring_wave(even_rises(10), swing=swing), spec())
    assert (result is not None) == settled


def test_missing_node_fails():
    wave = ring_wave(even_rises(10))
    wave["v(n1)"] = wave.pop("v(n0)")
    with pytest.raises(MeasureError, match=r"no v\(n0\)"):
        ring_period(wave, spec())


@pytest.mark.parametrize("garble, message", [
    (lambda wave: wave.pop("time"), "no time"),
    (lambda wave: wave.update({"time": wave["time"][:-1]}), "times and"),
    (lambda wave: wave["v(n0)"].__setitem__(50, np.nan), "nan"),
    (lambda wave: wave["time"].__setitem__(50, wave["time"][49]), "does not rise"),
])
def test_garbled_wave_fails(garble, message):
    wave = ring_wave(even_rises(10))
    garble(wave)
    with pytest.raises(MeasureError, match=message):
        ring_period(wave, spec())


# DECK
def instance_lines(deck):
    return [line.split() for line in deck.splitlines() if line.startswith("x")]


def test_deck_stages_ports_and_supply_loop(kit):
    supplies = [0.6, 0.95, 1.65]
    job = ring.ring_job(kit, "tt", -40, [(vdd, ring.first_period("tt", -40, vdd), 1) for vdd in supplies])
    deck = job.deck
    assert ring.STAGES % 2 == 1
    assert deck.splitlines()[0].startswith("* iptherm ring oscillator")
    assert ".lib cornerMOSlv.lib mos_tt" in deck and ".include sg13g2_stdcell.spice" in deck
    assert re.search(r"^\.temp -40$", deck, re.M) and ".options num_threads=1" in deck

    # every stage drives exactly the next one, with the kit's port order
    ports = cells.read_subckt(kit.netlist, ring.CELL).ports
    lines = instance_lines(deck)
    assert len(lines) == ring.STAGES
    for stage, words in enumerate(lines):
        assert words[-1] == ring.CELL and not any("=" in word for word in words)
        nets = dict(zip(ports, words[1:-1]))
        assert nets == {"A": f"n{stage}", "Y": f"n{(stage + 1) % ring.STAGES}", "VDD": "vdd", "VSS": "vss"}

    # one block per supply, each setting the supply and the kick before its transient
    control = deck.split(".control")[1]
    blocks = re.findall(r"alter vdd dc = (\S+)\nalter @ikick\[pwl\] = \[ ([^\]]+)\]\ntran (\S+) (\S+)\n"
                        r"write p(\d+)\.raw v\(n0\)\ndestroy all", control)
    assert [float(block[0]) for block in blocks] == supplies
    assert [int(block[4]) for block in blocks] == list(range(len(supplies)))
    for (vdd, kick, step, stop), point in zip([block[:4] for block in blocks], job.points):
        assert max(float(value) for value in kick.split()[1::2]) == pytest.approx(ring.KICK_CURRENT * float(vdd))
        assert float(stop) / float(step) == pytest.approx(
            2 * ring.STAGES * ring.STEPS_PER_DELAY * ring.WINDOW_PERIODS, rel=0.01)
        assert point["vdd"] == float(vdd) and point["node"] == "n0"


def test_deck_follows_the_netlist_port_order():
    stand_in = SimpleNamespace(netlist=CASES / "inv_ports.spice")
    lines = instance_lines(ring.instances(stand_in))
    assert lines[0] == ["x0", "vss", "n0", "vdd", "n1", ring.CELL]
    assert lines[-1][1:5] == ["vss", f"n{ring.STAGES - 1}", "vdd", "n0"]


# RERUNS
class ScriptedEngine:
    """Answers every point of every job from answer(round, spec), and keeps the jobs."""

    def __init__(self, answer):
        self.answer = answer
        self.rounds = []

    def run(self, jobs, return_errors=False):
        self.rounds.append(jobs)
        return [[self.answer(len(self.rounds) - 1, point) for point in job.points] for job in jobs]


def transients(job):
    return [(float(step), float(stop)) for step, stop in re.findall(r"^tran (\S+) (\S+)$", job.deck, re.M)]


def guess_of(point):
    return point["step"] * 2 * ring.STAGES * ring.STEPS_PER_DELAY


def test_one_deck_per_temperature(kit):
    engine = ScriptedEngine(lambda number, point: {"period": guess_of(point)})
    periods = ring.ring_sweep(engine, kit, "tt", [-40, 125], [0.6, 1.2, 1.65])
    assert len(engine.rounds) == 1
    labels = [job.label for job in engine.rounds[0]]
    assert labels == ["sg13g2_inv_1/ring/mos_tt/-40C", "sg13g2_inv_1/ring/mos_tt/125C"]
    assert all(len(job.points) == 3 for job in engine.rounds[0])
    assert periods[-40] == pytest.approx([ring.first_period("tt", -40, vdd) for vdd in (0.6, 1.2, 1.65)], rel=1e-3)


def test_short_window_doubles_then_fails(kit):
    engine = ScriptedEngine(lambda number, point: None)
    with pytest.raises(EngineError, match=r"mos_tt, -40 C, 0\.6 V: not settled .* \(1 of 1 points\)"):
        ring.ring_periods(engine, kit, "tt", -40, [0.6])
    stops = [transients(jobs[0])[0][1] - ring.KICK_END for jobs in engine.rounds]
    assert len(stops) == MAX_DOUBLINGS + 1
    assert stops == pytest.approx([stops[0] * 2 ** k for k in range(len(stops))], rel=1e-5)


@pytest.mark.parametrize("share, reruns", [(1.01 * ring.SHORTEST_PERIOD, 0), (0.99 * ring.SHORTEST_PERIOD, 1)])
def test_step_cut_just_past_the_shortest_period(kit, share, reruns):
    def answer(number, point):
        return {"period": share * guess_of(point) if number == 0 else guess_of(point)}

    engine = ScriptedEngine(answer)
    ring.ring_periods(engine, kit, "tt", 25, [1.2])
    assert len(engine.rounds) == 1 + reruns
    if reruns:
        first, second = (transients(jobs[0])[0][0] for jobs in engine.rounds)
        assert second == pytest.approx(share * first, rel=1e-3)


def test_step_that_stays_coarse_fails(kit):
    engine = ScriptedEngine(lambda number, point: {"period": 0.5 * guess_of(point)})
    with pytest.raises(EngineError, match="cuts of the step"):
        ring.ring_periods(engine, kit, "tt", 25, [1.2])
    assert len(engine.rounds) == ring.MAX_STEP_CUTS + 1


# NGSPICE
@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    kit = Kit()
    with Engine(kit, build=tmp_path_factory.mktemp("ring") / "build", workers=2) as engine:
        nominal = ring.ring_periods(engine, kit, "tt", 25, [1.2])[0]
        finer = ring.ring_sweep(engine, kit, "tt", [25], [1.2], steps_per_delay=4 * ring.STEPS_PER_DELAY)[25][0]
        lowest = ring.ring_sweep(engine, kit, "tt", [-40, 125], [0.6])
        try:
            ring.ring_periods(engine, kit, "nokit", 25, [1.2])
            failed = None
        except EngineError as error:
            failed = str(error)
    return {"nominal": nominal, "finer": finer, "cold": lowest[-40][0], "hot": lowest[125][0], "failed": failed}


def test_start_up_at_the_lowest_supply_and_coldest(runs):
    # measured 6.12 ns at -40 C and 2.45 ns at 125 C, against 0.369 ns at 1.2 V and 25 C
    assert runs["cold"] > 10 * runs["nominal"]
    assert runs["cold"] > 2 * runs["hot"]


def test_step_against_a_four_times_finer_one(runs):
    # measured 0.02% apart at 1.2 V and 25 C, and at most 0.043% over tt, ss and ff at 0.6 to 1.65 V
    assert runs["nominal"] == pytest.approx(runs["finer"], rel=FINER_PCT / 100)


def test_failed_deck_is_named(runs):
    assert runs["failed"] and runs["failed"].startswith("sg13g2_inv_1/ring/mos_nokit/25C:")


def liberty_period(path):
    """STAGES times the rise and fall delays of inv_1 driving one inv_1 input, at the slews that each
    edge hands the next stage."""
    library = libread.read(path)
    assert library.value("time_unit") == "1ns"
    cell = library.one("cell", ring.CELL)
    timing = cell.one("pin", "Y").one("timing")
    tables = {name: libread.table(timing.one(name))
              for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    rise_load = cell.one("pin", "A").number("rise_capacitance")
    fall_load = cell.one("pin", "A").number("fall_capacitance")

    def look(name, slew, load):
        return nldm.bilinear(*tables[name], slew, load)

    # a rising output follows a falling input, so each slew feeds the other edge
    rise_slew = fall_slew = 0.05
    for _ in range(100):
        rise_slew, fall_slew = look("rise_transition", fall_slew, rise_load), look("fall_transition", rise_slew, fall_load)
    assert abs(rise_slew - look("rise_transition", fall_slew, rise_load)) < 1e-9
    rise = look("cell_rise", fall_slew, rise_load)
    fall = look("cell_fall", rise_slew, fall_load)
    return 2 * ring.STAGES * (rise + fall) / 2 * 1e-9


def test_period_against_the_library_delays(runs):
    # measured 369.4 ps against 367.3 ps from the library (0.6%), at 21.4 and 16.5 ps of slew;
    # half the stages or a rise-to-fall interval would be about 50% off
    expected = liberty_period(NOMINAL_LIBERTY)
    assert runs["nominal"] == pytest.approx(expected, rel=LIBERTY_PCT / 100)
