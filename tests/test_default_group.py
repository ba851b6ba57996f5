import pytest

from iptherm.cells import SideState, timing_sense
from iptherm.characterize import TIMING_TABLES, Arc

XS = [0.1, 0.5]
YS = [0.002, 0.02]
LOW = SideState("A", (("B", 0),), -1)
HIGH = SideState("A", (("B", 1),), -1)

# ns; each pair crosses between the two loads
TABLES = {
    LOW: {
        "cell_rise": [[0.10, 0.20], [0.15, 0.25]],
        "rise_transition": [[0.05, 0.40], [0.07, 0.45]],
        "cell_fall": [[0.06, 0.22], [0.09, 0.27]],
        "fall_transition": [[0.03, 0.36], [0.05, 0.41]],
    },
    HIGH: {
        "cell_rise": [[0.08, 0.30], [0.12, 0.35]],
        "rise_transition": [[0.09, 0.30], [0.11, 0.33]],
        "cell_fall": [[0.04, 0.26], [0.08, 0.31]],
        "fall_transition": [[0.04, 0.32], [0.06, 0.38]],
    },
}
DEFAULT = {
    "cell_rise": [[0.10, 0.30], [0.15, 0.35]],
    "rise_transition": [[0.09, 0.40], [0.11, 0.45]],
    "cell_fall": [[0.06, 0.26], [0.09, 0.31]],
    "fall_transition": [[0.04, 0.36], [0.06, 0.41]],
}


def arc(states, cell="sg13g2_nand2_2", output="Y", tables=TABLES, xs=XS, ys=YS):
    arc = Arc(cell, states[0].pin, output, states, list(xs), list(ys))
    for state in states:
        # the input edge that gives the output rise
        rising, falling = ("rise", "fall") if state.sense > 0 else ("fall", "rise")
        for i, x in enumerate(xs):
            for j, y in enumerate(ys):
                arc.measured[(state.label, x, y, rising)] = {
                    "delay": tables[state]["cell_rise"][i][j] * 1e-9,
                    "slew": tables[state]["rise_transition"][i][j] * 1e-9,
                    "energy": 2e-15, "capacitance": 1e-15, "rising_out": True}
                arc.measured[(state.label, x, y, falling)] = {
                    "delay": tables[state]["cell_fall"][i][j] * 1e-9,
                    "slew": tables[state]["fall_transition"][i][j] * 1e-9,
                    "energy": 1e-15, "capacitance": 1e-15, "rising_out": False}
    return arc


@pytest.mark.parametrize("states", [[LOW, HIGH], [HIGH, LOW]], ids=["low-first", "high-first"])
def test_default_takes_the_worst_state_per_point(states):
    built = arc(states)
    for name in TIMING_TABLES:
        assert built.table(name) == [pytest.approx(row, rel=1e-12, abs=0) for row in DEFAULT[name]], name
        for i, x in enumerate(XS):
            for j, y in enumerate(YS):
                assert built.default_values(x, y)[name] == pytest.approx(DEFAULT[name][i][j], rel=1e-12, abs=0)


def test_state_tables_keep_their_own_values():
    built = arc([LOW, HIGH])
    for state in (LOW, HIGH):
        for name in TIMING_TABLES:
            assert built.table(name, state) == [pytest.approx(row, rel=1e-12, abs=0) for row in TABLES[state][name]]
        assert built.table("rise_power", state) == [pytest.approx([2e-3, 2e-3])] * 2
        assert built.table("fall_power", state) == [pytest.approx([1e-3, 1e-3])] * 2


# MUX2 SELECT ARC
MUX_YS = [0.002, 0.01, 0.05]
FOLLOWS = SideState("S", (("A0", 0), ("A1", 1)), 1)
INVERTS = SideState("S", (("A0", 1), ("A1", 0)), -1)

# ns; the slowest state swaps between the first two loads, and at several
# points the delay and the transition maxima come from different states
MUX_TABLES = {
    FOLLOWS: {
        "cell_rise": [[0.10, 0.16, 0.40], [0.14, 0.20, 0.44]],
        "rise_transition": [[0.05, 0.12, 0.50], [0.07, 0.14, 0.52]],
        "cell_fall": [[0.09, 0.15, 0.38], [0.13, 0.19, 0.42]],
        "fall_transition": [[0.04, 0.10, 0.45], [0.06, 0.12, 0.47]],
    },
    INVERTS: {
        "cell_rise": [[0.12, 0.15, 0.36], [0.16, 0.21, 0.40]],
        "rise_transition": [[0.04, 0.13, 0.46], [0.06, 0.13, 0.55]],
        "cell_fall": [[0.08, 0.16, 0.35], [0.15, 0.18, 0.45]],
        "fall_transition": [[0.05, 0.09, 0.47], [0.05, 0.13, 0.44]],
    },
}
MUX_DEFAULT = {
    "cell_rise": [[0.12, 0.16, 0.40], [0.16, 0.21, 0.44]],
    "rise_transition": [[0.05, 0.13, 0.50], [0.07, 0.14, 0.55]],
    "cell_fall": [[0.09, 0.16, 0.38], [0.15, 0.19, 0.45]],
    "fall_transition": [[0.05, 0.10, 0.47], [0.06, 0.13, 0.47]],
}


def mux_arc(states):
    return arc(states, "sg13g2_mux2_1", "X", MUX_TABLES, XS, MUX_YS)


def test_mux_tables_cross():
    def slowest(name, i, j):
        return max(MUX_TABLES, key=lambda state: MUX_TABLES[state][name][i][j])
    assert slowest("cell_rise", 0, 0) is INVERTS and slowest("rise_transition", 0, 0) is FOLLOWS
    assert slowest("cell_rise", 0, 1) is FOLLOWS and slowest("rise_transition", 0, 1) is INVERTS
    assert slowest("cell_fall", 1, 1) is FOLLOWS and slowest("fall_transition", 1, 1) is INVERTS


@pytest.mark.parametrize("states", [[FOLLOWS, INVERTS], [INVERTS, FOLLOWS]], ids=["follows-first", "inverts-first"])
def test_mux_select_default_takes_each_maximum(states):
    built = mux_arc(states)
    for name in TIMING_TABLES:
        assert built.table(name) == [pytest.approx(row, rel=1e-12, abs=0) for row in MUX_DEFAULT[name]], name
        for state in states:
            assert built.table(name, state) == [pytest.approx(row, rel=1e-12, abs=0)
                                                for row in MUX_TABLES[state][name]], name
    assert timing_sense(built.states) == "non_unate"



# DEFAULT INTERNAL POWER
def energy_arc(states, energies):
    """An arc whose rise and fall energies per state and point are given in pJ."""
    built = Arc("sg13g2_nand2_2", "A", "Y", states, list(XS), list(YS))
    for state in states:
        rising, falling = ("rise", "fall") if state.sense > 0 else ("fall", "rise")
        for i, x in enumerate(XS):
            for j, y in enumerate(YS):
                rise, fall = energies[state][i][j]
                built.measured[(state.label, x, y, rising)] = {
                    "delay": 1e-10, "slew": 1e-10, "energy": rise * 1e-12, "capacitance": 1e-15, "rising_out": True}
                built.measured[(state.label, x, y, falling)] = {
                    "delay": 1e-10, "slew": 1e-10, "energy": fall * 1e-12, "capacitance": 1e-15, "rising_out": False}
    return built


# pJ, (rise, fall); the larger state swaps between points, and one fall energy is negative
ENERGIES = {
    LOW: [[(0.010, 0.002), (0.030, -0.001)], [(0.012, 0.004), (0.026, 0.003)]],
    HIGH: [[(0.014, 0.001), (0.022, 0.005)], [(0.011, 0.006), (0.034, 0.001)]],
}
MEAN = {
    "rise_power": [[0.012, 0.026], [0.0115, 0.030]],
    "fall_power": [[0.0015, 0.002], [0.005, 0.002]],
}


@pytest.mark.parametrize("states", [[LOW, HIGH], [HIGH, LOW]], ids=["low-first", "high-first"])
def test_default_power_is_the_mean_of_the_states(states):
    built = energy_arc(states, ENERGIES)
    for name, expected in MEAN.items():
        assert built.mean_table(name) == [pytest.approx(row, rel=1e-12, abs=0) for row in expected], name

        # differs from either state's own table
        for state in states:
            assert built.mean_table(name) != built.table(name, state)


def test_default_power_of_one_state_is_that_state():
    built = energy_arc([LOW], ENERGIES)
    for name in ("rise_power", "fall_power"):
        assert built.mean_table(name) == built.table(name, LOW)
