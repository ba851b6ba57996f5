import pytest

from iptherm import cli, kfactor, kfit, libread
from iptherm.cells import SideState
from iptherm.kit import PROJECT, Corner, find_corner

TYP = find_corner("typ_1p20V_25C")
SLOW = find_corner("slow_1p08V_125C")
FAST = find_corner("fast_1p32V_m40C")


# LADDERS
def test_two_sided_ladder_at_typ():
    assert kfactor.offsets(TYP, "temp", 40.0) == [(1.2, -15.0), (1.2, 65.0)]
    assert kfactor.offsets(TYP, "volt", 1.25) == [(1.185, 25.0), (1.215, 25.0)]
    assert kfactor.diagonals(TYP, 5.0, 1.25) == [(1.185, 20.0), (1.185, 30.0), (1.215, 20.0), (1.215, 30.0)]


def test_one_sided_ladder_at_fast():
    for rung in kfit.TEMP_RUNGS_C:
        temps = [temp for _, temp in kfactor.offsets(FAST, "temp", rung)]
        assert temps == [-40.0 + rung]
    assert kfactor.diagonals(FAST, 10.0, 2.5) == [(1.287, -30.0), (1.353, -30.0)]
    names = [condition["name"] for condition in kfactor.conditions(FAST, 10.0, 2.5)]
    assert names == ["fast_1p287V_m30C", "fast_1p353V_m30C"]


def test_one_sided_ladder_at_slow():
    for rung in kfit.TEMP_RUNGS_C:
        assert kfactor.offsets(SLOW, "temp", rung) == [(1.08, 125.0 - rung)]
    assert [temp for _, temp in kfactor.diagonals(SLOW, 20.0, 5.0)] == [105.0, 105.0]
    assert "from 85 to 125 C" in kfactor.range_note(SLOW, 40.0, 1.25)


@pytest.mark.parametrize("rung", [0.0, -5.0])
def test_rung_of_zero_refused(rung):
    with pytest.raises(kfactor.KError, match="no offset"):
        kfactor.offsets(TYP, "temp", rung)


def test_delta_by_axis():
    assert kfactor.delta(TYP, "temp", (1.2, 30.0)) == 5.0
    assert kfactor.delta(TYP, "volt", (1.215, 25.0)) == pytest.approx(0.015)


# POINTS
class FakeKit:
    header = {"index_1": [1.0, 2.0, 4.0, 8.0, 16.0, 32.0, 64.0]}

    def load_index(self, cell):
        return [0.1, 0.2, 0.3, 0.5, 0.8, 1.3, 2.1]


# the library's own grid: the kit's values with more in the first and last intervals and inside
GRID = ((1.0, 1.5, 2.0, 4.0, 6.0, 8.0, 16.0, 32.0, 48.0, 64.0), (0.1, 0.15, 0.2, 0.3, 0.5, 0.8, 1.3, 1.7, 2.1))


def test_fit_and_gate_points():
    seen = kfactor.kit_points(FakeKit(), "cell", kfactor.FIT_POSITIONS)
    gate = kfactor.gate_points(FakeKit(), "cell", GRID)
    assert len(seen) == 16 and (1.0, 0.1) in seen and (64.0, 2.1) in seen
    assert len(gate) == 9 + 25
    assert (2.0, 0.2) in gate and (32.0, 1.3) in gate
    # the first and the last grid cell of the library on both axes
    for x, y in ((1.25, 0.125), (1.25, 1.9), (56.0, 0.125), (56.0, 1.9)):
        assert (x, y) in gate
    # the grid cells above the even index points, and the edges of the table at inner rows
    assert (3.0, 0.25) in gate and (40.0, 1.5) in gate and (1.25, 0.65) in gate and (12.0, 1.9) in gate
    # no other grid cell, no kit cell centre that the library splits, and nothing that the fit saw
    assert (5.0, 0.4) not in gate and (5.0, 0.35) not in gate and (48.0, 1.7) not in gate
    assert not set(seen) & set(gate)


def test_gate_points_off_the_library_grid_refused():
    xs, ys = GRID
    with pytest.raises(kfactor.KError, match="kit's index value 8 is no inner grid value"):
        kfactor.gate_points(FakeKit(), "cell", (tuple(x for x in xs if x != 8.0), ys))
    with pytest.raises(kfactor.KError, match="no interval"):
        kfactor.gate_points(FakeKit(), "cell", (xs, (0.1,)))


def test_index_of_other_size_refused():
    kit = FakeKit()
    kit.header = {"index_1": [1.0, 2.0]}
    with pytest.raises(kfactor.KError, match="not 7 by 7"):
        kfactor.gate_points(kit, "cell", GRID)


# GATE
LIBRARY = """library (iptherm_sg13g2_typ_1p20V_25C_k) {
  nom_voltage : 1.2;
  nom_temperature : 25;
  operating_conditions (typ_1p20V_25C) { process : 1; temperature : 25; voltage : 1.2; }
  operating_conditions (typ_1p215V_30C) { process : 1; temperature : 30; voltage : 1.215; }
  default_operating_conditions : typ_1p20V_25C;
  cell (sg13g2_nand2_2) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        when : "B";
        TABLES_WHEN
      }
      timing () {
        related_pin : "A";
        TABLES_DEFAULT
      }
    }
  }
}
"""


def tables(scale):
    text = ""
    for table in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        # corners all differ
        rows = [[scale * value for value in row] for row in ((0.10, 0.20), (0.30, 0.50))]
        text += (f'{table} (t) {{ index_1 ("1, 3"); index_2 ("0.1, 0.5"); values ("{rows[0][0]}, {rows[0][1]}", '
                 f'"{rows[1][0]}, {rows[1][1]}"); }}\n')
    return text


def library():
    return libread.parse(LIBRARY.replace("TABLES_WHEN", tables(1.0)).replace("TABLES_DEFAULT", tables(1.1)))


def test_pin_grids():
    assert kfactor.pin_grids(library()) == {("sg13g2_nand2_2", "A"): ((1.0, 3.0), (0.1, 0.5))}


def test_pin_of_two_grids_refused():
    other = tables(1.1).replace('index_1 ("1, 3")', 'index_1 ("1, 4")', 1)
    group = libread.parse(LIBRARY.replace("TABLES_WHEN", tables(1.0)).replace("TABLES_DEFAULT", other))
    with pytest.raises(kfactor.KError, match="sg13g2_nand2_2 A: cell_rise has another grid"):
        kfactor.pin_grids(group)


FACTORS = {"sg13g2_nand2_2": {f"k_{axis}_{table}": value for axis, value in (("volt", -2.0), ("temp", 0.001))
                              for table in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}}
STATES = {"sg13g2_nand2_2": {"A": [SideState("A", (("B", 1),), -1), SideState("A", (("B", 0),), -1)]}}


def direct(first, second, x=2.0, y=0.3):
    tables = {table: {("A", "B1", x, y): first, ("A", "B0", x, y): second}
              for table in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
    return {"sg13g2_nand2_2": tables}


def derated_centre(scale):
    # bilinear at the centre of the table, then (1 - 2 * 0.015)(1 + 0.001 * 5)
    return scale * 0.275 * (1 - 2.0 * 0.015) * (1 + 0.001 * 5.0)


def test_gate_compares_as_opensta_derates():
    group = library()
    items = kfactor.compare(group, FACTORS, TYP, 1.215, 30.0, direct(derated_centre(1.0), derated_centre(1.1)),
                            STATES, lambda cell, pin: [(2.0, 0.3)])
    assert len(items) == 8
    for item in items:
        assert item["error"] == pytest.approx(0.0, abs=1e-9)
    assert items[0]["derated_ns"] == pytest.approx(0.275 * 0.97 * 1.005)


@pytest.mark.parametrize("order", [(1, 0), (0, 1)])
def test_default_group_takes_the_slowest_state(order):
    # the default group holds 1.1 times the when group, so its direct value is the larger of the two states
    values = [derated_centre(1.0), derated_centre(1.1)]
    states = {"sg13g2_nand2_2": {"A": [STATES["sg13g2_nand2_2"]["A"][i] for i in order]}}
    items = kfactor.compare(library(), FACTORS, TYP, 1.215, 30.0, direct(*values), states,
                            lambda cell, pin: [(2.0, 0.3)])
    default = [item for item in items if item["when"] is None]
    assert all(item["direct_ns"] == pytest.approx(values[1]) for item in default)


@pytest.mark.parametrize("share, missed", [(0.999, False), (1.001, True)])
def test_just_past_the_bound(share, missed):
    # the centre lies near 0.27 ns, where 5% is above 2 ps
    value = derated_centre(1.0)
    direct_value = value / (1 - share * 0.05)
    items = kfactor.compare(library(), FACTORS, TYP, 1.215, 30.0, direct(direct_value, direct_value / 1.1 * 1.1),
                            STATES, lambda cell, pin: [(2.0, 0.3)])
    worst = kfactor.worst_items([item for item in items if item["when"] == "B"])["sg13g2_nand2_2"]
    assert (worst["error"] > 1) is missed


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_item_in_both_orders(order):
    items = [{"cell": "c", "error": 0.4}, {"cell": "c", "error": 0.9}]
    items = [items[i] for i in order]
    assert kfactor.worst_items(items)["c"]["error"] == 0.9


def test_when_that_matches_no_state():
    states = {"sg13g2_nand2_2": {"A": [SideState("A", (("B", 0),), -1)]}}
    with pytest.raises(kfactor.KError, match="matches 0 side states"):
        kfactor.compare(library(), FACTORS, TYP, 1.215, 30.0, direct(0.3, 0.3), states,
                        lambda cell, pin: [(2.0, 0.3)])


def test_missing_direct_value():
    with pytest.raises(kfactor.KError, match="no direct run"):
        kfactor.compare(library(), FACTORS, TYP, 1.215, 30.0, direct(0.3, 0.3, x=1.0), STATES,
                        lambda cell, pin: [(2.0, 0.3)])


def test_library_corner_and_range():
    group = library()
    assert kfactor.library_corner(group).name == "typ_1p20V_25C"
    assert kfactor.range_conditions(group, TYP) == [(1.215, 30.0)]


def test_library_of_no_k_name_refused():
    group = libread.parse(LIBRARY.replace("typ_1p20V_25C_k)", "typ_1p20V_25C)").replace("TABLES_WHEN", "")
                          .replace("TABLES_DEFAULT", ""))
    with pytest.raises(kfactor.KError, match="no iptherm k library"):
        kfactor.library_corner(group)


def test_range_without_conditions_refused():
    text = LIBRARY.replace("  operating_conditions (typ_1p215V_30C) { process : 1; temperature : 30; voltage : 1.215; }\n",
                           "")
    group = libread.parse(text.replace("TABLES_WHEN", tables(1.0)).replace("TABLES_DEFAULT", tables(1.1)))
    with pytest.raises(kfactor.KError, match="no operating_conditions beside"):
        kfactor.range_conditions(group, TYP)


def test_conditions_outside_the_models_refused():
    text = LIBRARY.replace("temperature : 30; voltage : 1.215", "temperature : -50; voltage : 1.215")
    group = libread.parse(text.replace("TABLES_WHEN", "").replace("TABLES_DEFAULT", ""))
    with pytest.raises(kfactor.KError, match="outside the models' range"):
        kfactor.range_conditions(group, TYP)


def test_corner_named_for_its_run():
    corner = Corner("kfactor_typ_1p215V_25C", "tt", 1.215, 25.0)
    assert kfactor.offsets(corner, "volt", 10.0) == [(1.0935, 25.0), (1.3365, 25.0)]


# HAND CHECK
def test_k_volt_by_hand():
    # sg13g2_inv_1 A to Y cell_fall at typ_1p20V_25C, supply rung 1.25%, from the fit's own runs. The worst
    # error over the odd index points is held by two samples, whose errors the fit equalises:
    #   2.5074 ns, 0.001 pF at 1.185 V:  d0 = 144.579 ps, d = 150.969 ps, dV = -0.015 V
    #   0.6408 ns, 0.108 pF at 1.215 V:  d0 = 538.898 ps, d = 531.029 ps, dV = +0.015 V
    # The bound is 5% of d: 7.54845 ps and 26.55145 ps. Each error is (d0 (1 + k dV) - d) / bound, a line
    # s k + c in k:
    #   s1 = 144.579 * -0.015 / 7.54845 = -0.287302,  c1 = (144.579 - 150.969) / 7.54845 = -0.846531
    #   s2 = 538.898 * 0.015 / 26.55145 = 0.304446,   c2 = (538.898 - 531.029) / 26.55145 = 0.296368
    # Both errors lie below the direct runs, so the worst is least where they are equal:
    #   k = (c2 - c1) / (s1 - s2) = 1.142899 / -0.591748 = -1.93140 per V, and each error is -0.291637.
    # The two runners-up of that fit, at the same two points with the other offset, go in too.
    samples = [(0.144579, -0.015, 0.150969), (0.538898, 0.015, 0.531029),
               (0.144579, 0.015, 0.138468), (0.538898, -0.015, 0.547099)]
    fitted = kfit.fit(samples)
    assert fitted.k == pytest.approx(-1.93140, abs=5e-5)
    assert fitted.error == pytest.approx(0.291637, abs=5e-6)
    assert fitted.index in (0, 1)


# PENDING ROWS
def fits_record(first, second, between=(0.0, 0.0)):
    tables = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
    entry = lambda error: {"k": 0.0, "fit_error": error, "unseen_error": error}
    temp = {table: entry(0.1) for table in tables}
    volt = {table: entry(0.1) for table in tables}
    temp["cell_fall"], volt["cell_fall"] = entry(first[0]), entry(first[1])
    temp["cell_rise"], volt["cell_rise"] = entry(second[0]), entry(second[1])
    shares = {table: 0.0 for table in tables}
    shares["cell_fall"], shares["cell_rise"] = between
    # a wider rung as well, which the row must not take
    wide = {table: entry(3.0) for table in tables}
    return {"corner": "fast_1p32V_m40C",
            "fits": {"temp": {"5": {"sg13g2_o21ai_1": wide}, "1.25": {"sg13g2_o21ai_1": temp}},
                     "volt": {"1.25": {"sg13g2_o21ai_1": wide}, "0.3125": {"sg13g2_o21ai_1": volt}}},
            "range": {"between": {"sg13g2_o21ai_1": shares}}}


@pytest.mark.parametrize("first, second, table, words", [
    ((1.00, 1.73), (0.9, 0.3), "cell_fall", "0.00 of the bound between the nominal table's grid points, 1.00 on the "
     "1.25 C fit and 1.73 on the 0.3125% fit at the kit's even index points, 2.73 together"),
    ((0.9, 0.3), (1.00, 1.73), "cell_rise", "0.00 of the bound between the nominal table's grid points, 1.00 on the "
     "1.25 C fit and 1.73 on the 0.3125% fit at the kit's even index points, 2.73 together")])
def test_left_out_row_names_the_worst_table(first, second, table, words):
    row = kfactor.left_out_row(fits_record(first, second), "sg13g2_o21ai_1")
    assert row.startswith("iptherm-k:liberty:sg13g2_o21ai_1/fast_1p32V_m40C/present  ")
    assert f"{table} misses by {words}" in row


@pytest.mark.parametrize("between, table", [((0.5, 0.0), "cell_fall"), ((0.0, 0.5), "cell_rise")])
def test_left_out_row_counts_the_error_between_grid_points(between, table):
    # both tables sum to 1.2 on the fits alone, so the error between grid points decides
    row = kfactor.left_out_row(fits_record((0.6, 0.6), (0.7, 0.5), between), "sg13g2_o21ai_1")
    assert f"{table} misses by 0.50 of the bound between" in row
    assert "1.70 together" in row


# MAPPING
def test_k_library_without_a_two_input_gate_does_not_map(tmp_path):
    # the five cells that fast_1p32V_m40C_k held at commit f38bda5
    text = (PROJECT / "lib" / "iptherm_sg13g2_typ_1p20V_25C_k.lib").read_text()
    for cell in ("sg13g2_nand2_2", "sg13g2_o21ai_1"):
        start = text.index(f"  cell ({cell})")
        end = text.index("\n  cell (", start + 1)
        text = text[:start] + text[end + 1:]
    library = tmp_path / "iptherm_sg13g2_typ_1p20V_25C_k.lib"
    library.write_text(text)
    problems = kfactor.mapping_problems(library, tmp_path / "map")
    assert "adder.yosys.log: ERROR: ABC failed with status 6" in problems
    assert "adder: Yosys wrote no netlist" in problems
    row = kfactor.unmapped_row("typ_1p20V_25C", ["sg13g2_inv_1", "sg13g2_buf_8"], problems)
    assert row.startswith("iptherm-k:liberty:typ_1p20V_25C/present  no k library: Yosys cannot map the designs "
                          "with the 2 cells that hold (sg13g2_buf_8, sg13g2_inv_1): ")


def test_whole_k_library_maps(tmp_path):
    assert kfactor.mapping_problems(PROJECT / "lib" / "iptherm_sg13g2_typ_1p20V_25C_k.lib", tmp_path / "map") == []


# COMMAND LINE
COMMITTED_K = PROJECT / "lib" / "iptherm_sg13g2_typ_1p20V_25C_k.lib"


def kfactor_cli(tmp_path, *options):
    return cli.main(["kfactor", "--build", str(tmp_path / "build"), *options])


def test_rungs_of_the_committed_library():
    corner, cells, temp_rung, volt_rung = cli.k_rungs(COMMITTED_K)
    assert (corner.name, temp_rung, volt_rung) == ("typ_1p20V_25C", 2.5, 0.3125)
    assert len(cells) == 7


def test_corner_that_is_no_nominal_refused(tmp_path, capsys):
    assert kfactor_cli(tmp_path, "--corner", "typ_0p90V_125C") == cli.EXIT_ERROR
    assert "k factors are fitted at typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C" in capsys.readouterr().err


def test_missing_nominal_library_refused(tmp_path, capsys):
    assert kfactor_cli(tmp_path, "--corner", "typ_1p20V_25C", "--lib", str(tmp_path)) == cli.EXIT_ERROR
    assert "no nominal library; characterise typ_1p20V_25C first" in capsys.readouterr().err


def test_rungs_from_another_nominal_refused(tmp_path, capsys):
    (tmp_path / "iptherm_sg13g2_typ_1p20V_25C.lib").write_text("")
    slow = PROJECT / "lib" / "iptherm_sg13g2_slow_1p08V_125C_k.lib"
    assert kfactor_cli(tmp_path, "--corner", "typ_1p20V_25C", "--lib", str(tmp_path),
                       "--rungs-from", str(slow)) == cli.EXIT_ERROR
    assert "is a k library of slow_1p08V_125C, not typ_1p20V_25C" in capsys.readouterr().err


def test_gate_of_a_library_without_k_refused(tmp_path, capsys):
    nominal = PROJECT / "lib" / "iptherm_sg13g2_typ_1p20V_25C.lib"
    assert kfactor_cli(tmp_path, "--gate", str(nominal)) == cli.EXIT_ERROR
    assert "is no iptherm k library" in capsys.readouterr().err


def test_range_note_gives_every_digit_of_the_supply():
    assert "from 1.315875 to 1.324125 V" in kfactor.range_note(FAST, 1.25, 0.3125)


def test_mapping_without_yosys_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(kfactor.flow.FlowError, match="yosys is not on PATH"):
        kfactor.mapping_problems(PROJECT / "lib" / "iptherm_sg13g2_typ_1p20V_25C_k.lib", tmp_path / "map")


def test_mapping_of_a_garbled_library_fails(tmp_path):
    library = tmp_path / "iptherm_sg13g2_typ_1p20V_25C_k.lib"
    library.write_text("library (iptherm_sg13g2_typ_1p20V_25C_k) {\n  cell (sg13g2_inv_1) {\n")
    problems = kfactor.mapping_problems(library, tmp_path / "map")
    assert "adder: Yosys wrote no netlist" in problems
