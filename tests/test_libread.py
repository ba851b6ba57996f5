from pathlib import Path

import pytest

from iptherm import libread

SAMPLE = Path(__file__).resolve().parent / "cases" / "liberty" / "nand2_2_typ_1p20V_25C.lib"
CELL = "sg13g2_nand2_2"


@pytest.fixture(scope="module")
def library():
    return libread.read(SAMPLE)


@pytest.fixture(scope="module")
def cell(library):
    return library.one("cell", CELL)


def power_group(cell, pin):
    found = [g for g in cell.one("pin", "Y").find("internal_power") if g.value("related_pin") == pin]
    assert len(found) == 1
    return found[0]


def edited(old, new):
    text = SAMPLE.read_text()
    assert text.count(old) == 1, old
    return text.replace(old, new)


def written(tmp_path, text):
    path = tmp_path / "garbled.lib"
    path.write_text(text)
    return path


# SAMPLE READ BACK
def test_library_and_area(library, cell):
    assert library.kind == "library"
    assert library.args == ["iptherm_sg13g2_typ_1p20V_25C"]
    assert [g.args for g in library.find("cell")] == [[CELL]]
    assert cell.number("area") == 10.8864
    assert cell.number("cell_leakage_power") == 152.7


def test_leakage_values_with_their_states(cell):
    states = [(g.value("when"), g.number("value")) for g in cell.find("leakage_power")]
    assert states == [("!A&!B", 92.9225), ("!A&B", 126.934), ("A&!B", 74.8663), ("A&B", 316.075)]


def test_pin_capacitance(cell):
    pin = cell.one("pin", "B")
    assert pin.value("direction") == "input"
    assert pin.number("capacitance") == 0.00647665
    assert pin.number("rise_capacitance") == 0.00655397
    assert pin.number("fall_capacitance") == 0.00639933
    assert pin.value("rise_capacitance_range") == ["0.00655397", "0.00655397"]


def test_rise_power_table(cell):
    group = power_group(cell, "B").one("rise_power")
    assert group.args == ["energy_12x10"]
    xs, ys, rows = libread.table(group)
    assert (len(xs), len(ys), len(rows)) == (12, 10, 12)
    assert all(len(row) == 10 for row in rows)
    assert (xs[3], ys[3]) == (0.174, 0.0239)

    # row is the slew, column the load
    assert rows[1][3] == 0.0119796
    assert rows[3][1] == 0.0118396
    assert rows[-1][-1] == 0.0153423


def test_output_function(cell):
    pin = cell.one("pin", "Y")
    assert pin.value("direction") == "output"
    assert pin.value("function") == "!(A&B)"
    assert [g.value("related_pin") for g in pin.find("timing")] == ["A", "B"]


# GARBLED INPUT
def test_missing_final_brace(tmp_path):
    text = SAMPLE.read_text().rstrip()
    assert text.endswith("}")
    with pytest.raises(libread.LibertyError, match="file ends inside a group"):
        libread.read(written(tmp_path, text[:-1]))


def test_missing_inner_brace(tmp_path):
    text = edited('      when : "!A&!B";\n      related_pg_pin : "VDD";\n    }\n',
                  '      when : "!A&!B";\n      related_pg_pin : "VDD";\n')
    with pytest.raises(libread.LibertyError, match="file ends inside a group"):
        libread.read(written(tmp_path, text))


@pytest.mark.parametrize("old, new", [
    ('            "0.0115285, 0.0116927, 0.0118168, 0.0119796, 0.0121469, 0.0122573, '
     '0.0123484, 0.012424, 0.0124794, 0.0125307", \\\n', ""),
    ('"0.0115285, 0.0116927, ', '"0.0115285, '),
], ids=["row-missing", "value-missing"])
def test_values_against_the_indices(tmp_path, old, new):
    cell = libread.read(written(tmp_path, edited(old, new))).one("cell", CELL)
    with pytest.raises(libread.LibertyError, match="values are not 12 by 10"):
        libread.table(power_group(cell, "B").one("rise_power"))

    # the other tables still read
    assert len(libread.table(power_group(cell, "A").one("rise_power"))[2]) == 12


def test_no_library_group(tmp_path):
    text = SAMPLE.read_text()
    body = text[text.index("  cell ("):text.rstrip().rindex("}")]
    for number, garbled in enumerate(["", body]):
        path = tmp_path / f"garbled{number}.lib"
        path.write_text(garbled)
        with pytest.raises(libread.LibertyError, match="0 library"):
            libread.read(path)


def test_missing_file(tmp_path):
    with pytest.raises(libread.LibertyError, match="no such file"):
        libread.read(tmp_path / "absent.lib")


@pytest.mark.parametrize("old, new, found", [
    ("area : 10.8864;", "area : 10.8864", "cell_leakage_power"),
    ('voltage_name : "VSS";', 'voltage_name : "VSS"', "}"),
    ("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,pf)", "time_unit"),
], ids=["before-attribute", "before-brace", "complex-attribute"])
def test_attribute_without_semicolon(tmp_path, old, new, found):
    with pytest.raises(libread.LibertyError, match=f"expected ';', found '{found}'"):
        libread.read(written(tmp_path, edited(old, new)))


# ONE-AXIS TABLES
MUX_SAMPLE = Path(__file__).resolve().parent / "cases" / "liberty" / "mux2_1_typ_1p20V_25C.lib"


def select_power(text, when):
    pin = libread.parse(text).one("cell", "sg13g2_mux2_1").one("pin", "S")
    found = [g for g in pin.find("internal_power") if g.attributes.get("when") == when]
    assert len(found) == 1
    return found[0]


def test_input_pin_power_table():
    group = select_power(MUX_SAMPLE.read_text(), "A0&A1").one("fall_power")
    assert group.args == ["passive_7x1"]
    xs, values = libread.row_table(group)
    assert xs == [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
    assert len(values) == 7 and values[0] == 0.00738989


def test_input_pin_power_table_garbled():
    text = MUX_SAMPLE.read_text()
    old = '"0.00738989, 0.00723838, '
    assert text.count(old) == 1
    with pytest.raises(libread.LibertyError, match="values are not one row of 7"):
        libread.row_table(select_power(text.replace(old, '"0.00738989, '), "A0&A1").one("fall_power"))

    # a two-axis table is refused, and the reader of two axes refuses the row
    table = select_power(text, None).one("rise_power")
    with pytest.raises(libread.LibertyError, match="no index_2"):
        libread.table(table)
    table.attributes["index_2"] = ["0.001"]
    with pytest.raises(libread.LibertyError, match="has index_2"):
        libread.row_table(table)


# SCALING FACTORS
GROUP = "  scaling_factors (nand2_k) {\n    k_volt_cell_rise : -0.83;\n    k_temp_cell_rise : 0.0013;\n  }\n"
CELL_LINE = "  cell (sg13g2_nand2_2) {\n"


def with_scaling(group_text, cell_attribute="    scaling_factors : nand2_k;\n", after=False):
    text = SAMPLE.read_text()
    assert text.count(CELL_LINE) == 1
    text = text.replace(CELL_LINE, ("" if after else group_text) + CELL_LINE + cell_attribute)
    if after:
        text = text.rstrip()[:-1] + group_text + "}\n"
    return libread.parse(text)


def test_scaling_factors_read():
    library = with_scaling(GROUP)
    assert libread.scaling_factors(library) == {"nand2_k": {"k_volt_cell_rise": -0.83, "k_temp_cell_rise": 0.0013}}
    assert libread.cell_scaling_factors(library) == {CELL: "nand2_k"}


def test_cell_without_scaling_factors():
    library = libread.read(SAMPLE)
    assert libread.scaling_factors(library) == {}
    assert libread.cell_scaling_factors(library) == {CELL: None}


def test_group_after_the_cell_fails():
    with pytest.raises(libread.LibertyError, match="nand2_k is not defined before the cell"):
        libread.cell_scaling_factors(with_scaling(GROUP, after=True))


def test_cell_naming_a_missing_group_fails():
    library = with_scaling(GROUP, "    scaling_factors : nand2_x;\n")
    with pytest.raises(libread.LibertyError, match="nand2_x is not defined before the cell"):
        libread.cell_scaling_factors(library)


@pytest.mark.parametrize("group_text, message", [
    (GROUP.replace("-0.83", "fast"), "k_volt_cell_rise is no number"),
    (GROUP + GROUP, "nand2_k: defined twice"),
    (GROUP.replace("(nand2_k)", "(nand2_k, other)"), "takes one name"),
])
def test_garbled_scaling_factors(group_text, message):
    with pytest.raises(libread.LibertyError, match=message):
        libread.scaling_factors(with_scaling(group_text))
