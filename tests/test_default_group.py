import pytest

from iptherm.cells import SideState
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


def arc(states):
    arc = Arc("sg13g2_nand2_2", "A", "Y", states, list(XS), list(YS))
    for state in states:
        tables = TABLES[state]
        for i, x in enumerate(XS):
            for j, y in enumerate(YS):
                # inverting arc: input fall gives the output rise
                arc.measured[(state.label, x, y, "fall")] = {
                    "delay": tables["cell_rise"][i][j] * 1e-9, "slew": tables["rise_transition"][i][j] * 1e-9,
                    "energy": 2e-15, "capacitance": 1e-15, "rising_out": True}
                arc.measured[(state.label, x, y, "rise")] = {
                    "delay": tables["cell_fall"][i][j] * 1e-9, "slew": tables["fall_transition"][i][j] * 1e-9,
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
