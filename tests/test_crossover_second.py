from pathlib import Path

import pytest

from iptherm import libread, nldm
from iptherm.characterize import BOUND_PCT, BOUND_PS
from iptherm.crossover import HOT, LOW_MV, Study
from iptherm.engine import Engine
from iptherm.kit import Kit
from iptherm.liberty import library_name

# The study's delays meet both libraries within 0.001%: the reference point is a grid point of
# every table, and 0.9 V reaches the sweep's deck through alter as it does in the study. A swapped
# edge misses by 5.6 to 56% of the delay, apart from mux2_1 S at 1.2 V (4.8 and 5.0%). Run at 27 C,
# every arc's rise delay at 0.9 V lies 5.7 to 8.1% above the 125 C library.
CELLS = ["sg13g2_inv_1", "sg13g2_o21ai_1", "sg13g2_mux2_1"]
ARCS = 7
LIB = Path(__file__).resolve().parent.parent / "lib"
SUPPLY = 0.9
DROPPED_TEMP = 27.0     # what ngspice runs at without a .temp line


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    kit = Kit()
    with Engine(kit, build=tmp_path_factory.mktemp("crossover"), workers=2) as engine:
        study = Study(engine, kit, "tt", CELLS)
        chosen = study.reference_points()
        # the sweep's decks stand at the low end of the range and reach each supply through alter
        requests = [(number, point, SUPPLY) for number, (point, _) in enumerate(chosen)]
        hot = study.delays(HOT, requests, LOW_MV / 1000)
        warm = study.delays(DROPPED_TEMP, requests, LOW_MV / 1000)
    return {"chosen": chosen, "hot": [hot[(number, SUPPLY)] for number in range(len(chosen))],
            "warm": [warm[(number, SUPPLY)] for number in range(len(chosen))]}


def library(corner):
    return libread.read(LIB / f"{library_name(corner)}.lib")


def when_of(label):
    if label == "none":
        return ""
    return "&".join(token[:-1] if token[-1] == "1" else f"!{token[:-1]}" for token in label.split("_"))


def timing_group(lib, point, label):
    pin = lib.one("cell", point.cell).one("pin", point.output)
    groups = [group for group in pin.find("timing") if group.attributes.get("related_pin") == point.pin]
    # an arc with one side state has the default group only
    if len(groups) == 1 and "when" not in groups[0].attributes:
        return groups[0]
    found = [group for group in groups if group.attributes.get("when") == when_of(label)]
    assert len(found) == 1, f"{point.cell} {point.pin}: {len(found)} timing groups for {label}"
    return found[0]


def library_delays(lib, point, label):
    group = timing_group(lib, point, label)
    out = {}
    for edge in ("rise", "fall"):
        xs, ys, rows = libread.table(group.one(f"cell_{edge}"))
        out[edge] = nldm.bilinear(xs, ys, rows, point.transition, point.load)
    return out


def ratio(value, reference):
    """Error over the specification's bound of 5% or 2 ps."""
    return abs(value - reference) / nldm.allowed(reference, BOUND_PCT, BOUND_PS / 1000)


def test_reference_points_cover_the_arcs(measured):
    chosen = measured["chosen"]
    assert len(chosen) == ARCS
    assert [point.transition for point, _ in chosen] == [0.0966] * ARCS


# AGREEMENT
def test_every_side_state_meets_typ_1p20V_25C(measured):
    lib = library("typ_1p20V_25C")
    for point, delays in measured["chosen"]:
        for label, (rise, fall) in delays.items():
            expected = library_delays(lib, point, label)
            assert ratio(rise, expected["rise"]) <= 1, (point.cell, point.pin, label, rise, expected)
            assert ratio(fall, expected["fall"]) <= 1, (point.cell, point.pin, label, fall, expected)


def test_sweep_delays_meet_typ_0p90V_125C(measured):
    lib = library("typ_0p90V_125C")
    for (point, _), delays in zip(measured["chosen"], measured["hot"]):
        expected = library_delays(lib, point, point.state.label)
        for edge in ("rise", "fall"):
            assert ratio(delays[edge], expected[edge]) <= 1, (point.cell, point.pin, edge, delays, expected)


# FAULTS THAT MUST SHOW
@pytest.mark.parametrize("corner", ["typ_1p20V_25C", "typ_0p90V_125C"])
def test_swapped_edge_misses(measured, corner):
    lib = library(corner)
    misses = []
    for number, (point, delays) in enumerate(measured["chosen"]):
        if corner == "typ_1p20V_25C":
            rise, fall = delays[point.state.label]
        else:
            rise, fall = measured["hot"][number]["rise"], measured["hot"][number]["fall"]
        expected = library_delays(lib, point, point.state.label)
        if max(ratio(rise, expected["fall"]), ratio(fall, expected["rise"])) > 1:
            misses.append((point.cell, point.pin))
    assert misses


def test_dropped_temp_misses_on_every_arc(measured):
    lib = library("typ_0p90V_125C")
    for (point, _), delays in zip(measured["chosen"], measured["warm"]):
        expected = library_delays(lib, point, point.state.label)
        worst = max(ratio(delays[edge], expected[edge]) for edge in ("rise", "fall"))
        assert worst > 1, (point.cell, point.pin, delays, expected)
