import pytest

from iptherm import nldm
from iptherm.cells import SideState
from iptherm.characterize import ACCEPT_ENERGY_PCT, MARGIN_ENERGY_PCT, CornerRun, PinPower, grow_hidden, hidden_ratios
from iptherm.kit import find_corner

XS = [0.1, 0.3, 0.5]
LOAD = 0.001
LOW = SideState("S", (("A0", 0), ("A1", 0)), 0)
HIGH = SideState("S", (("A0", 1), ("A1", 1)), 0)


def item(states, energy, xs=XS):
    """Input-pin energy with energy(state, x, edge) in pJ measured at the grid and its midpoints."""
    built = PinPower("sg13g2_mux2_1", "S", "X", states, list(xs), LOAD)
    for state in states:
        for x in list(xs) + nldm.midpoints(xs):
            for edge in ("rise", "fall"):
                built.measured[(state.label, x, LOAD, edge)] = {"energy": energy(state, x, edge) * 1e-12}
    return built


def straight(state, x, edge):
    return 0.002 + 0.004 * x if edge == "rise" else 0.008 + 0.002 * x


def bent(extra, where, edge_bent="rise"):
    """Straight energies with extra pJ added at one midpoint, for one state and edge."""
    def energy(state, x, edge):
        value = straight(state, x, edge)
        if state is where[0] and x == where[1] and edge == edge_bent:
            value += extra
        return value
    return energy


def cycle(x):
    return straight(LOW, x, "rise") + straight(LOW, x, "fall")


# TABLES
def test_tables_and_the_default_mean():
    def energy(state, x, edge):
        return straight(state, x, edge) * (2 if state is HIGH else 1)
    built = item([LOW, HIGH], energy)
    assert built.table("rise_power", LOW) == pytest.approx([0.0024, 0.0032, 0.004], rel=1e-12, abs=0)
    assert built.table("fall_power", HIGH) == pytest.approx([0.0164, 0.0172, 0.018], rel=1e-12, abs=0)
    assert built.table("rise_power") == pytest.approx([0.0036, 0.0048, 0.006], rel=1e-12, abs=0)


def test_needed_names_grid_and_midpoints():
    built = PinPower("sg13g2_mux2_1", "S", "X", [LOW], list(XS), LOAD)
    assert sorted({x for _, x, _, _ in built.needed()}) == pytest.approx([0.1, 0.2, 0.3, 0.4, 0.5])
    assert {(y, edge) for _, _, y, edge in built.needed()} == {(LOAD, "rise"), (LOAD, "fall")}


# MARGIN
@pytest.mark.parametrize("share, grows", [(1.01, True), (0.99, False)], ids=["just-past", "just-inside"])
def test_midpoint_just_past_and_inside_the_margin(share, grows):
    # the midpoint's cycle grows by the bend too, so the bend is solved for the ratio
    margin = MARGIN_ENERGY_PCT / 100
    extra = share * margin * cycle(0.4) / (1 - share * margin)
    built = item([LOW], bent(extra, (LOW, 0.4)))
    ratios, worst = hidden_ratios(built, MARGIN_ENERGY_PCT)
    assert ratios[1] == pytest.approx(share, rel=1e-9)
    assert ratios[0] < 1e-9
    assert grow_hidden(built) is grows
    assert built.xs == ([0.1, 0.3, 0.4, 0.5] if grows else XS)
    assert worst["transition_ns"] == 0.4 and worst["table"] == "rise_power"


# WORST PICK
@pytest.mark.parametrize("states", [[LOW, HIGH], [HIGH, LOW]], ids=["low-first", "high-first"])
def test_worst_state_picked(states):
    margin = MARGIN_ENERGY_PCT / 100

    def energy(state, x, edge):
        value = straight(state, x, edge)
        if x == 0.2 and edge == "fall":
            value += (0.6 if state is LOW else 0.8) * margin * cycle(0.2)
        return value
    ratios, worst = hidden_ratios(item(states, energy), MARGIN_ENERGY_PCT)
    assert worst["group"] == HIGH.label and worst["table"] == "fall_power"
    assert max(ratios) == ratios[0]


# CAPS
def test_axis_stops_at_its_value_cap():
    xs = [0.1 * k for k in range(1, nldm.MAX_VALUES)]
    margin = MARGIN_ENERGY_PCT / 100

    def energy(state, x, edge):
        bump = 3 * margin * cycle(x) if any(abs(x - m) < 1e-12 for m in nldm.midpoints(xs)) else 0.0
        return straight(state, x, edge) + bump * (1 + x)
    built = item([LOW], energy, xs)
    assert grow_hidden(built)
    assert len(built.xs) == nldm.MAX_VALUES

    # the largest miss, at the last midpoint, is the one that joins
    assert built.xs[-2] == pytest.approx(0.5 * (xs[-2] + xs[-1]))


def test_no_growth_after_the_last_round():
    built = item([LOW], bent(0.01, (LOW, 0.2)))
    built.rounds = nldm.MAX_ROUNDS
    assert grow_hidden(built) is False
    assert built.xs == XS
    assert built.worst["ratio"] > 1


# ACCEPTANCE
class KitStub:
    header = {"index_1": XS}

    def load_index(self, cell):
        return [LOAD, 0.01]


def accepted(monkeypatch, share):
    """measure_hidden on one state whose midpoint at 0.4 ns misses by share of the acceptance, with no rounds."""
    monkeypatch.setattr(nldm, "MAX_ROUNDS", 0)
    accept = ACCEPT_ENERGY_PCT / 100
    energy = bent(share * accept * cycle(0.4) / (1 - share * accept), (LOW, 0.4))
    run = CornerRun.__new__(CornerRun)
    run.kit, run.corner, lines = KitStub(), find_corner("typ_1p20V_25C"), []
    run.progress = lines.append

    def measure(infos, items):
        for item in items:
            for state, x, y, edge in item.needed():
                item.measured[(state.label, x, y, edge)] = {"energy": energy(state, x, edge) * 1e-12}
    run.measure = measure
    infos = {"sg13g2_mux2_1": {"inputs": ["A0", "A1", "S"], "outputs": ["X"],
                               "hidden": {"A0": [], "A1": [], "S": [LOW]}}}
    run.measure_hidden(infos, ["sg13g2_mux2_1"])
    return infos["sg13g2_mux2_1"]["pin_power"], lines


@pytest.mark.parametrize("share", [0.99, 1.01], ids=["just-inside", "just-past"])
def test_acceptance_of_input_pin_energy(monkeypatch, share):
    items, lines = accepted(monkeypatch, share)
    assert [item.pin for item in items] == ["S"]
    if share < 1:
        assert items[0].failed == ""
        assert lines == ["iptherm: typ_1p20V_25C: sg13g2_mux2_1 S input-pin energy 3 values after 0 rounds"]
    else:
        assert items[0].failed.startswith(f"input-pin energy of S under {LOW.label}, rise_power, is "
                                          f"{1.01 * ACCEPT_ENERGY_PCT:.2f}% of the cycle off ngspice at 0.4 ns")
        assert lines == ["iptherm: typ_1p20V_25C: sg13g2_mux2_1 S input-pin energy failed"]
