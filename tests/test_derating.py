import copy
import json
import shutil

import pytest

from iptherm import derating, klib
from iptherm.kfactor import NOMINALS

from conftest import PROJECT

LIB = PROJECT / "lib"
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
SOURCE = [((0.1, 0.5), (0.01, 0.05), ((1.0, 2.0), (3.0, 5.0)))]
TARGET = [((0.1, 0.3, 0.5), (0.01, 0.02, 0.05), ((1.1, 1.6, 2.3), (2.0, 2.9, 3.7), (3.2, 4.1, 5.3)))]


def factors(k_volt=0.0, k_temp=0.0):
    return {f"k_{axis}_{table}": value for axis, value in (("volt", k_volt), ("temp", k_temp)) for table in TABLES}


def numbers(values):
    return ", ".join(repr(float(value)) for value in values)


def write_library(path, vdd, temp, cells, k=None):
    """A library in our layout; cells maps a cell to its groups (pin, when, index_1, index_2, values)."""
    lines = [f"library ({path.stem}) {{", f"  nom_voltage : {vdd};", f"  nom_temperature : {temp};"]
    for cell, values in (k or {}).items():
        lines.append(f"  scaling_factors ({cell}) {{")
        lines += [f"    {key} : {value};" for key, value in values.items()]
        lines.append("  }")
    for cell, groups in cells.items():
        lines.append(f"  cell ({cell}) {{")
        if k:
            lines.append(f"    scaling_factors : {cell};")
        lines += ["    pin (Y) {", "      direction : output;"]
        for pin, when, xs, ys, rows in groups:
            lines += ["      timing () {", f'        related_pin : "{pin}";']
            if when is not None:
                lines.append(f'        when : "{when}";')
            for table in TABLES:
                values = ", ".join(f'"{numbers(row)}"' for row in rows)
                lines.append(f'        {table} (t) {{ index_1 ("{numbers(xs)}"); index_2 ("{numbers(ys)}"); '
                             f"values ({values}); }}")
            lines.append("      }")
        lines += ["    }", "  }"]
    lines.append("}")
    path.write_text("\n".join(lines) + "\n")
    return path


def groups(pin, when, tables):
    return [(pin, when) + table for table in tables]


def k_library(folder, cells, k_temp=0.0):
    path = folder / "iptherm_sg13g2_typ_1p20V_25C_k.lib"
    return write_library(path, 1.2, 25, cells, {cell: factors(-1.0, k_temp) for cell in cells})


def target_library(folder, cells, vdd=1.2, temp=25):
    return write_library(folder / "iptherm_sg13g2_typ_0p90V_125C.lib", vdd, temp, cells)


# POINT MATCHING
@pytest.mark.parametrize("x, y, source, target", [
    (0.2, 0.03, 2.125, 2.5),            # off both grids in both axes
    (0.4, 0.04, 3.8125, 7 / 6 + 3.0),   # last interval of the target's grid
])
def test_points_off_the_grid_are_bilinear_on_each_own_grid(tmp_path, x, y, source, target):
    # source: u = (x - 0.1) / 0.4, v = (y - 0.01) / 0.04 on one cell
    # target at (0.2, 0.03): u = 0.5, v = 1/3, so (1.6 + 2.9) / 3 + (2.3 + 3.7) / 6
    # target at (0.4, 0.04): u = 0.5, v = 2/3, so (2.9 + 4.1) / 6 + (3.7 + 5.3) / 3
    k_path = k_library(tmp_path, {"sg13g2_inv_1": groups("A", None, SOURCE)})
    target_path = target_library(tmp_path, {"sg13g2_inv_1": groups("A", None, TARGET)})
    pair = derating.k_pair(k_path, target_path, lambda cell: ([x], [y]))
    point = pair["cells"]["sg13g2_inv_1"]["cell_rise"]["worst_point"]
    assert point["predicted_ns"] == pytest.approx(source, rel=1e-12)
    assert point["target_ns"] == pytest.approx(target, rel=1e-12)
    assert not point["on_grid"]
    assert pair["off_grid"] == pair["compared"] == 4
    assert not pair["on_grid"]


def test_a_point_on_both_grids_is_exact(tmp_path):
    k_path = k_library(tmp_path, {"sg13g2_inv_1": groups("A", None, SOURCE)})
    target_path = target_library(tmp_path, {"sg13g2_inv_1": groups("A", None, TARGET)})
    pair = derating.k_pair(k_path, target_path, lambda cell: ([0.1, 0.5], [0.05]))
    assert pair["on_grid"] and pair["off_grid"] == 0
    point = pair["worst"]
    assert (point["transition_ns"], point["predicted_ns"], point["target_ns"]) == (0.1, 2.0, 2.3)
    figures = pair["cells"]["sg13g2_inv_1"]["cell_rise"]
    assert figures["median_pct"] == pytest.approx((100 * 0.3 / 2.3 + 100 * 0.3 / 5.3) / 2)


# ERROR FIGURES
def point(error, name):
    return {"error_pct": error, "within": error <= 5, "on_grid": True, "name": name}


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0)])
def test_worst_and_median_in_both_orders(order):
    points = [point(error, name) for error, name in ((1.0, "a"), (9.0, "b"), (3.0, "c"), (7.0, "d"))]
    figures = derating.figures([points[index] for index in order])
    assert (figures["worst_pct"], figures["worst_point"]["name"]) == (9.0, "b")
    assert figures["median_pct"] == 5.0
    assert figures["within_share"] == 0.5


@pytest.mark.parametrize("predicted, target, within", [
    (1.0499, 1.0, True), (1.0501, 1.0, False),          # 5% of 1 ns is 50 ps
    (0.0219, 0.02, True), (0.0221, 0.02, False),        # 5% of 20 ps is 1 ps, so 2 ps holds
])
def test_just_inside_and_outside_the_bound(predicted, target, within):
    error, inside = derating.point_error(predicted, target, "here")
    assert error == pytest.approx(100 * abs(predicted - target) / target)
    assert inside is within


def test_a_zero_target_gives_no_error():
    with pytest.raises(derating.DeratingError, match="here"):
        derating.point_error(0.01, 0.0, "here")


# FAILURES
def test_a_missing_target_fails_with_its_name(tmp_path):
    k_path = k_library(tmp_path, {"sg13g2_inv_1": groups("A", None, SOURCE)})
    with pytest.raises(derating.DeratingError, match="iptherm_sg13g2_typ_0p90V_125C.lib: no such library"):
        derating.k_pair(k_path, tmp_path / "iptherm_sg13g2_typ_0p90V_125C.lib", lambda cell: ([0.2], [0.03]))


def test_a_target_without_a_cell_fails_with_its_name(tmp_path):
    k_path = k_library(tmp_path, {"sg13g2_inv_1": groups("A", None, SOURCE),
                                  "sg13g2_buf_8": groups("A", None, SOURCE)})
    target_path = target_library(tmp_path, {"sg13g2_inv_1": groups("A", None, TARGET)})
    with pytest.raises(derating.DeratingError, match="typ_0p90V_125C.lib has no cell sg13g2_buf_8"):
        derating.k_pair(k_path, target_path, lambda cell: ([0.2], [0.03]))


@pytest.mark.parametrize("extra_in", ["k", "target"])
def test_a_group_in_one_library_only_fails_with_its_name(tmp_path, extra_in):
    both = groups("A", None, SOURCE)
    more = both + groups("A", "B", SOURCE)
    k_path = k_library(tmp_path, {"sg13g2_nand2_2": more if extra_in == "k" else both})
    target_path = target_library(tmp_path, {"sg13g2_nand2_2": more if extra_in == "target" else both})
    inside, outside = (k_path, target_path) if extra_in == "k" else (target_path, k_path)
    with pytest.raises(derating.DeratingError,
                       match=f"sg13g2_nand2_2 A when B is in {inside.name} and not in {outside.name}"):
        derating.k_pair(k_path, target_path, lambda cell: ([0.2], [0.03]))


def test_the_study_fails_without_a_k_library(tmp_path):
    with pytest.raises(derating.DeratingError, match="iptherm_sg13g2_typ_1p20V_25C_k.lib: no such library"):
        derating.k_pairs(tmp_path, lambda cell: ([0.2], [0.03]))


# DIRECTION OF TEMPERATURE
def arc(cell, pin, states, when, cold, hot, crossover=None):
    return {"cell": cell, "pin": pin, "state": states[0], "when": when, "transition_ns": 0.2, "load_pf": 0.03,
            "states_at_reference_ns": {state: [0.1, 0.1] for state in states},
            "delay_ns": {"cold": {"rise": [cold] * 3, "fall": [cold] * 3},
                         "hot": {"rise": [hot] * 3, "fall": [hot] * 3}},
            "slopes": {"rise": {"crossover_v": crossover}, "fall": {}, "mean": {}}}


def record(arcs, supplies=(0.9, 1.2, 1.5)):
    return {"supplies_v": list(supplies), "temperatures_c": [-40.0, 125.0], "arcs": arcs}


def direction_library(folder, inv_k_temp=0.002):
    # xnor2_1 has no default group, so its arc must find its when group
    path = folder / "iptherm_sg13g2_typ_1p20V_25C_k.lib"
    cells = {"sg13g2_inv_1": groups("A", None, SOURCE),
             "sg13g2_xnor2_1": groups("A", "!B", SOURCE) + groups("A", "B", TARGET)}
    return write_library(path, 1.2, 25, cells, {"sg13g2_inv_1": factors(-1.0, inv_k_temp),
                                               "sg13g2_xnor2_1": factors(-1.0, 0.002)})


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_direction_of_a_rising_and_a_falling_arc(tmp_path, order):
    # k_temp > 0 and 1 + k_volt dV > 0 at every supply, so every derated delay rises with temperature
    arcs = [arc("sg13g2_inv_1", "A", ["none"], "", 0.10, 0.12, crossover=1.1),
            arc("sg13g2_xnor2_1", "A", ["B0", "B1"], "!B", 0.12, 0.10)]
    entries = derating.directions(record([arcs[index] for index in order]), direction_library(tmp_path))
    assert len(entries) == 2 * 3 * 3
    for entry in entries:
        rises = entry["cell"] == "sg13g2_inv_1"
        assert entry["derated_sign"] == 1
        assert entry["recharacterised_sign"] == (1 if rises else -1)
        assert entry["agree"] is rises
        assert entry["when"] == (None if rises else "!B")
        assert entry["crossover_v"] == (1.1 if rises and entry["slope"] == "rise" else None)
    assert {entry["supply_v"] for entry in entries} == {0.9, 1.2, 1.5}
    json.dumps(entries)


def test_a_zero_difference_agrees_only_with_zero(tmp_path):
    arcs = [arc("sg13g2_inv_1", "A", ["none"], "", 0.10, 0.10),
            arc("sg13g2_xnor2_1", "A", ["B0", "B1"], "!B", 0.10, 0.10)]
    entries = derating.directions(record(arcs), direction_library(tmp_path, inv_k_temp=0.0))
    for entry in entries:
        assert entry["recharacterised_sign"] == 0
        assert entry["derated_sign"] == (0 if entry["cell"] == "sg13g2_inv_1" else 1)
        assert entry["agree"] is (entry["cell"] == "sg13g2_inv_1")


def test_direction_fails_without_the_supply_or_the_cell(tmp_path):
    library = direction_library(tmp_path)
    rising = arc("sg13g2_inv_1", "A", ["none"], "", 0.10, 0.12)
    with pytest.raises(derating.DeratingError, match="no sweep supply 1.5 V"):
        derating.directions(record([rising], supplies=(0.9, 1.2, 1.4)), library)
    with pytest.raises(derating.DeratingError, match="has no cell sg13g2_buf_8"):
        derating.directions(record([rising, dict(copy.deepcopy(rising), cell="sg13g2_buf_8")]), library)


# COMMITTED LIBRARIES
def write_k(nominal, folder, values):
    conditions = [{"name": "nearby", "process": 1.0, "voltage": 1.0, "temperature": 30.0}]
    return klib.write_k_library(LIB / f"iptherm_sg13g2_{nominal}.lib", folder / f"iptherm_sg13g2_{nominal}_k.lib",
                                values, conditions, "made-up factors for a test", "test")


def inv_point(cell):
    return [0.0966], [0.039]


def test_k_pair_by_hand(tmp_path):
    values = factors(-0.5, 0.001)
    values.update(k_volt_cell_rise=-1.5, k_temp_cell_rise=0.002)
    k_path = write_k("typ_1p20V_25C", tmp_path, {"sg13g2_inv_1": values})
    pair = derating.k_pair(k_path, LIB / "iptherm_sg13g2_typ_0p90V_125C.lib", inv_point)
    point = pair["cells"]["sg13g2_inv_1"]["cell_rise"]["worst_point"]

    # 0.158991 ns at 1.2 V, 25 C and 0.248954 ns at 0.9 V, 125 C; dV = -0.3 V, dT = 100 C
    predicted = 0.158991 * (1 - 1.5 * -0.3) * (1 + 0.002 * 100)
    assert predicted == pytest.approx(0.27664434)
    assert point["predicted_ns"] == pytest.approx(predicted, rel=1e-12)
    assert point["target_ns"] == 0.248954
    assert point["error_pct"] == pytest.approx(100 * (0.27664434 - 0.248954) / 0.248954)
    assert point["on_grid"] and not point["within"]


def test_interpolation_by_hand():
    # stand-in target typ_1p20V_125C; 0.158991 ns at 1.2 V, 0.119826 ns at 1.5 V, 0.159476 ns at the target
    pair = derating.interpolation_pair(LIB / "iptherm_sg13g2_typ_1p20V_25C.lib",
                                       LIB / "iptherm_sg13g2_typ_1p50V_25C.lib",
                                       LIB / "iptherm_sg13g2_typ_1p20V_125C.lib", 1.35, inv_point)
    point = pair["cells"]["sg13g2_inv_1"]["cell_rise"]["worst_point"]
    assert pair["weight"] == pytest.approx(0.5)
    assert point["predicted_ns"] == pytest.approx(0.158991 + (0.119826 - 0.158991) * 0.5, rel=1e-12)
    assert point["target_ns"] == 0.159476
    assert point["error_pct"] == pytest.approx(100 * (0.159476 - 0.1394085) / 0.159476)


PAIRS = [("typ_1p20V_25C_k", target) for target in
         ("typ_1p50V_25C", "typ_0p90V_m40C", "typ_0p90V_125C", "typ_1p20V_m40C", "typ_1p20V_125C")]
PAIRS += [("slow_1p08V_125C_k", "slow_1p35V_125C"), ("slow_1p08V_125C_k", "slow_1p08V_m40C"),
          ("fast_1p32V_m40C_k", "fast_1p65V_m40C"), ("fast_1p32V_m40C_k", "fast_1p32V_125C")]


def test_study_counts_its_pairs(tmp_path):
    for path in LIB.glob("iptherm_sg13g2_*.lib"):
        (tmp_path / path.name).symlink_to(path)
    for nominal in NOMINALS:
        write_k(nominal, tmp_path, {"sg13g2_inv_1": factors(-1.0, 0.001)})
    study = tmp_path / "study"
    study.mkdir()
    shutil.copy(LIB / "iptherm_sg13g2_typ_1p20V_25C.lib", study / "iptherm_sg13g2_typ_1p35V_25C.lib")

    k_results = derating.k_pairs(tmp_path, inv_point)
    pairs = [(pair["sources"][0].removeprefix("iptherm_sg13g2_"), pair["target"].removeprefix("iptherm_sg13g2_"))
             for pair in k_results]
    assert sorted(pairs) == sorted(PAIRS)
    with pytest.raises(derating.DeratingError, match="1.2 V, 25 C is not that of typ_1p35V_25C"):
        derating.study_interpolation(tmp_path, study, inv_point)

    interpolation = derating.interpolation_pair(tmp_path / "iptherm_sg13g2_typ_1p20V_25C.lib",
                                                tmp_path / "iptherm_sg13g2_typ_1p50V_25C.lib",
                                                study / "iptherm_sg13g2_typ_1p35V_25C.lib", 1.35, inv_point)
    entries = derating.directions(record([arc("sg13g2_inv_1", "A", ["none"], "", 0.10, 0.12)]),
                                  tmp_path / "iptherm_sg13g2_typ_1p20V_25C_k.lib")
    figures = derating.summary(k_results, [interpolation], entries)
    assert (figures["pairs_k"], figures["pairs_interpolation"]) == (9, 1)
    assert figures["worst_k_pct"] == max(pair["worst_pct"] for pair in k_results)
    assert figures["direction_wrong"] == sum(not entry["agree"] for entry in entries)
    json.dumps({"k": k_results, "figures": figures})
