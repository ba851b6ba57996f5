import re

import pytest

from iptherm import engine
from iptherm.kit import DEFAULT_KEYS, KitError, find_corner, read_header
from iptherm.liberty import write_library

CORNER = "typ_0p90V_125C"
TOKEN = re.compile(r'\s*(?:/\*.*?\*/|\\\n|("[^"]*")|([(){}:;,])|([^\s(){}:;,"\\]+))', re.S)


# LIBERTY READER
def tokens(text):
    found, position = [], 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            break
        position = match.end()
        quoted, mark, word = match.groups()
        if quoted is not None:
            found.append(("word", quoted[1:-1]))
        elif mark:
            found.append((mark, mark))
        elif word:
            found.append(("word", word))
    assert not text[position:].strip(), f"unread text at {position}"
    return found


def group(items, k):
    """Statements of a group body from items[k]; returns (attributes, complex attributes, groups), next k."""
    simple, complex_, groups = {}, {}, []
    while items[k][0] != "}":
        name = items[k][1]
        if items[k + 1][0] == ":":
            simple[name] = items[k + 2][1]
            assert items[k + 3][0] == ";", name
            k += 4
            continue
        assert items[k + 1][0] == "(", name
        k += 2
        args = []
        while items[k][0] != ")":
            if items[k][0] == "word":
                args.append(items[k][1])
            k += 1
        k += 1
        if items[k][0] == ";":
            complex_.setdefault(name, []).append(args)
            k += 1
        else:
            assert items[k][0] == "{", name
            body, k = group(items, k + 1)
            groups.append((name, args, body))
            k += 1
    return (simple, complex_, groups), k


def parse(text):
    items = tokens(text)
    assert items[0] == ("word", "library") and items[1][0] == "("
    name = items[2][1]
    assert items[3][0] == ")" and items[4][0] == "{"
    body, k = group(items, 5)
    assert k == len(items) - 1
    return name, body


def subgroups(body, kind):
    return {tuple(args): inner for name, args, inner in body[2] if name == kind}


# FAKE CELL
def table(base):
    return [[base, base + 0.1], [base + 0.2, base + 0.4]]


def inverter():
    timing = {"cell_rise": table(0.02), "rise_transition": table(0.03),
              "cell_fall": table(0.01), "fall_transition": table(0.04)}
    state = {"when": "", "sdf_cond": "", "sense": -1, "label": "none", **timing,
             "rise_power": table(0.005), "fall_power": table(0.001)}
    arc = {"pin": "A", "index_1": [0.0186, 0.3294], "index_2": [0.001, 0.05], "rounds": 0,
           "worst_probe": {"ratio": 0.2}, "states": [state], "default": timing,
           "timing_sense": "negative_unate", "rise_capacitance": [0.0031, 0.0031, 0.0031],
           "fall_capacitance": [0.0029, 0.0029, 0.0029]}
    return {"cell": "sg13g2_inv_1", "corner": CORNER, "process": "tt", "vdd": 0.9, "temp": 125.0,
            "kit_digest": "test", "inputs": ["A"], "output": "Y",
            "function": "!A", "area": 5.4432, "max_capacitance": 0.05,
            "leakage": [{"when": "!A", "value": 10.0}, {"when": "A", "value": 30.0}], "arcs": [arc],
            "pin_power": []}


@pytest.fixture
def header(kit):
    return kit.header


@pytest.fixture
def skewed(kit):
    # every threshold different, so a swapped rise and fall key shows
    header = dict(kit.header)
    for number, key in enumerate(sorted(k for k in header if "threshold" in k)):
        header[key] = 10.0 + 7 * number
    header["slew_derate_from_library"] = 0.6
    return header


def written(tmp_path, header, results):
    corner = find_corner(CORNER)
    path = write_library(tmp_path / "lib" / f"{CORNER}.lib", header, corner, results, "run: test")
    return parse(path.read_text())


# HEADER
@pytest.mark.parametrize("which", ["header", "skewed"])
@pytest.mark.parametrize("results", [[], [inverter()]], ids=["no-cells", "one-cell"])
def test_header_at_corner(tmp_path, request, which, results):
    header = request.getfixturevalue(which)
    name, body = written(tmp_path, header, results)
    simple, complex_, _ = body

    assert name == f"iptherm_sg13g2_{CORNER}"
    assert float(simple["nom_voltage"]) == 0.9
    assert float(simple["nom_temperature"]) == 125.0
    assert float(simple["nom_process"]) == 1.0
    maps = {args[0]: float(args[1]) for args in complex_["voltage_map"]}
    assert maps == {"VDD": 0.9, "VSS": 0.0}

    conditions = subgroups(body, "operating_conditions")
    assert list(conditions) == [(CORNER,)]
    inner = conditions[(CORNER,)][0]
    assert float(inner["voltage"]) == 0.9
    assert float(inner["temperature"]) == 125.0
    assert float(inner["process"]) == 1.0
    assert simple["default_operating_conditions"] == CORNER

    assert complex_["capacitive_load_unit"] == [[v.strip() for v in header["capacitive_load_unit"].split(",")]]
    for key in ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit"):
        assert simple[key] == header[key], key
    floats = [k for k in header if "threshold" in k] + ["slew_derate_from_library", "default_max_transition"]
    assert len(floats) == 10
    for key in floats:
        assert float(simple[key]) == pytest.approx(header[key], rel=1e-6), key


def test_kit_header_values(header):
    assert header["time_unit"] == "1ns"
    assert header["capacitive_load_unit"] == "1,pf"
    assert header["output_threshold_pct_rise"] == 50.0
    assert header["slew_lower_threshold_pct_fall"] == 20.0
    assert header["slew_upper_threshold_pct_rise"] == 80.0


# CELL
def test_one_cell_body(tmp_path, header):
    _, body = written(tmp_path, header, [inverter()])
    cell = subgroups(body, "cell")[("sg13g2_inv_1",)]
    assert float(cell[0]["area"]) == pytest.approx(5.4432)
    assert float(cell[0]["cell_leakage_power"]) == pytest.approx(20.0)

    pins = subgroups(cell, "pin")
    assert float(pins[("A",)][0]["capacitance"]) == pytest.approx(0.003)
    assert float(pins[("A",)][0]["rise_capacitance"]) == pytest.approx(0.0031)
    assert float(pins[("A",)][0]["fall_capacitance"]) == pytest.approx(0.0029)
    output = pins[("Y",)]
    assert output[0]["function"] == "!A"

    timings = [inner for name, _, inner in output[2] if name == "timing"]
    assert len(timings) == 1
    assert timings[0][0]["timing_sense"] == "negative_unate"
    tables = {name: inner for name, _, inner in timings[0][2]}
    for name, base in (("cell_rise", 0.02), ("rise_transition", 0.03), ("cell_fall", 0.01), ("fall_transition", 0.04)):
        values = [[float(v) for v in row.split(",")] for row in tables[name][1]["values"][0]]
        assert values == [pytest.approx(row) for row in table(base)], name
        assert [float(v) for v in tables[name][1]["index_1"][0][0].split(",")] == [0.0186, 0.3294]
        assert [float(v) for v in tables[name][1]["index_2"][0][0].split(",")] == [0.001, 0.05]
    templates = subgroups(body, "lu_table_template")
    assert list(templates) == [("delay_2x2",)]
    assert templates[("delay_2x2",)][0]["variable_1"] == "input_net_transition"


# DEFAULT ATTRIBUTES
def test_kit_header_defaults(header):
    assert list(header["defaults"]) == list(DEFAULT_KEYS)
    assert header["defaults"]["default_max_fanout"] == 8.0
    assert header["defaults"]["default_input_pin_cap"] == 0.006
    assert not any(key.startswith("default_wire_load") for key in header["defaults"])


@pytest.mark.parametrize("which", ["header", "distinct"])
def test_defaults_written(tmp_path, header, which):
    if which == "distinct":
        # every value different, so a swapped key shows
        header = dict(header, defaults={key: 0.125 * (number + 1) for number, key in enumerate(DEFAULT_KEYS)})
    _, body = written(tmp_path, header, [inverter()])
    simple = body[0]
    for key, value in header["defaults"].items():
        assert float(simple[key]) == value, key
    assert sorted(key for key in simple if key.startswith("default_")) == \
        sorted(list(DEFAULT_KEYS) + ["default_max_transition", "default_operating_conditions"])
    assert simple["default_operating_conditions"] == CORNER


def kit_text(kit):
    return kit.liberty("typ_1p20V_25C").read_text()


def edited_header(tmp_path, text, old, new):
    assert text.count(old) == 1, old
    path = tmp_path / "kit.lib"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("  default_fanout_load : 1;\n", "", "header has no default_fanout_load"),
    ("  default_max_fanout : 8;\n", "  default_max_fanout : eight;\n", "default_max_fanout is 'eight', not a number"),
    ("  default_max_fanout : 8;\n", "  default_max_fanout : 8;\n  default_max_density : 1;\n",
     "carries default_max_density, which iptherm neither writes nor skips"),
], ids=["missing", "not-a-number", "unknown"])
def test_garbled_defaults(kit, tmp_path, old, new, message):
    with pytest.raises(KitError, match=message):
        read_header(edited_header(tmp_path, kit_text(kit), old, new))


def test_header_without_cell_groups(kit, tmp_path):
    text = kit_text(kit)
    path = tmp_path / "kit.lib"
    path.write_text(text[:text.index("  cell (")])
    with pytest.raises(KitError, match="no cell groups"):
        read_header(path)


@pytest.mark.parametrize("new", ['index_1 ("0.0186, fast, 0.1");', 'index_2 ("0.0186, 0.04");'],
                         ids=["word", "absent"])
def test_garbled_delay_template(kit, tmp_path, new):
    text = kit_text(kit)
    template = re.search(r"lu_table_template\s*\(TIMING_DELAY_7x7ds1\)\s*{.*?}", text, re.S).group(0)
    old = re.search(r'index_1\s*\("[^"]+"\);', template).group(0)
    path = tmp_path / "kit.lib"
    path.write_text(text.replace(template, template.replace(old, new)))
    with pytest.raises(KitError, match="TIMING_DELAY_7x7ds1 has no index_1 of numbers"):
        read_header(path)


def test_wire_load_defaults_skipped(kit, tmp_path):
    text = kit_text(kit)
    assert 'default_wire_load : "1k";' in text and "default_wire_load_mode" in text
    header = read_header(edited_header(tmp_path, text, '  default_wire_load : "1k";\n', ""))
    assert header["defaults"] == read_header(kit.liberty("typ_1p20V_25C"))["defaults"]


# FOOTPRINTS
def test_footprint_written(tmp_path, header):
    assert header["footprints"]["sg13g2_mux2_1"] == "mux2"
    _, body = written(tmp_path, header, [inverter()])
    assert subgroups(body, "cell")[("sg13g2_inv_1",)][0]["cell_footprint"] == "inv"


def test_footprint_missing_from_the_kit(kit, tmp_path):
    with pytest.raises(KitError, match="cell sg13g2_mux2_1 has no cell_footprint"):
        read_header(edited_header(tmp_path, kit_text(kit), 'cell_footprint : "mux2";\n    cell_leakage_power : 246',
                                  "cell_leakage_power : 246"))


def test_footprint_of_a_cell_the_kit_lacks(tmp_path, header):
    header = dict(header, footprints={"sg13g2_nand2_2": "nand2"})
    with pytest.raises(KitError, match="sg13g2_inv_1 has no cell_footprint"):
        written(tmp_path, header, [inverter()])


# INTERNAL POWER GROUPS
def power_groups(pin_body, related=None):
    return [inner for name, _, inner in pin_body[2]
            if name == "internal_power" and (related is None or inner[0].get("related_pin") == related)]


def values_of(group, name):
    tables = {kind: inner for kind, _, inner in group[2]}
    return [[float(v) for v in row.split(",")] for row in tables[name][1]["values"][0]]


def two_state_cell():
    """An xnor2_1 whose A arc has two side states, each with its own energy."""
    cell = inverter()
    cell.update(cell="sg13g2_xnor2_1", inputs=["A", "B"], function="!(A^B)")
    arc = cell["arcs"][0]
    low = dict(arc["states"][0], when="!B", sdf_cond="B == 1'b0", sense=-1, label="B0")
    high = dict(arc["states"][0], when="B", sdf_cond="B == 1'b1", sense=1, label="B1",
                rise_power=table(0.007), fall_power=table(0.003))
    arc.update(states=[low, high], timing_sense="non_unate",
               default_power={"rise_power": table(0.006), "fall_power": table(0.002)})
    return cell


def test_default_power_group_beside_the_when_groups(tmp_path, header):
    _, body = written(tmp_path, header, [two_state_cell()])
    output = subgroups(subgroups(body, "cell")[("sg13g2_xnor2_1",)], "pin")[("Y",)]
    groups = power_groups(output, "A")
    assert [group[0].get("when") for group in groups] == ["!B", "B", None]
    for group, base in zip(groups, (0.005, 0.007, 0.006)):
        assert values_of(group, "rise_power") == [pytest.approx(row) for row in table(base)]
    assert values_of(groups[2], "fall_power") == [pytest.approx(row) for row in table(0.002)]


def timing_groups(pin_body, related):
    return [inner for name, _, inner in pin_body[2]
            if name == "timing" and inner[0].get("related_pin") == related]


def test_binate_pin_has_no_default_timing_group(tmp_path, header):
    _, body = written(tmp_path, header, [two_state_cell()])
    output = subgroups(subgroups(body, "cell")[("sg13g2_xnor2_1",)], "pin")[("Y",)]
    groups = timing_groups(output, "A")
    assert [(group[0].get("when"), group[0]["timing_sense"]) for group in groups] == [
        ("!B", "negative_unate"), ("B", "positive_unate")]
    assert [group[0]["sdf_cond"] for group in groups] == ["B == 1'b0", "B == 1'b1"]


def test_unate_pin_keeps_its_default_timing_group_last(tmp_path, header):
    cell = two_state_cell()
    arc = cell["arcs"][0]
    arc["states"][1].update(sense=-1)
    arc["timing_sense"] = "negative_unate"
    _, body = written(tmp_path, header, [cell])
    output = subgroups(subgroups(body, "cell")[("sg13g2_xnor2_1",)], "pin")[("Y",)]
    groups = timing_groups(output, "A")
    assert [(group[0].get("when"), group[0]["timing_sense"]) for group in groups] == [
        ("!B", "negative_unate"), ("B", "negative_unate"), (None, "negative_unate")]


def test_one_state_arc_has_one_power_group(tmp_path, header):
    _, body = written(tmp_path, header, [inverter()])
    output = subgroups(subgroups(body, "cell")[("sg13g2_inv_1",)], "pin")[("Y",)]
    groups = power_groups(output, "A")
    assert len(groups) == 1 and "when" not in groups[0][0]
    assert values_of(groups[0], "rise_power") == [pytest.approx(row) for row in table(0.005)]


def mux_cell():
    """A mux2_1 whose S pin toggles an inner stage with the output holding under two states."""
    cell = inverter()
    cell.update(cell="sg13g2_mux2_1", inputs=["A0", "A1", "S"], output="X", function="(!S&A0)|(S&A1)")
    cell["arcs"] = [dict(cell["arcs"][0], pin=pin) for pin in ("A0", "A1", "S")]
    xs = [0.0186, 0.1, 0.3294]
    cell["pin_power"] = [{
        "pin": "S", "index_1": xs, "rounds": 0, "worst_probe": {"ratio": 0.1},
        "states": [{"when": "!A0&!A1", "label": "A00_A10", "rise_power": [-0.001, 0.0, 0.002],
                    "fall_power": [0.007, 0.0072, 0.0075]},
                   {"when": "A0&A1", "label": "A01_A11", "rise_power": [-0.0005, 0.0004, 0.0024],
                    "fall_power": [0.0074, 0.0073, 0.0077]}],
        "default": {"rise_power": [-0.00075, 0.0002, 0.0022], "fall_power": [0.0072, 0.00725, 0.0076]}}]
    return cell


def test_input_pin_power_groups(tmp_path, header):
    _, body = written(tmp_path, header, [mux_cell()])
    pins = subgroups(subgroups(body, "cell")[("sg13g2_mux2_1",)], "pin")
    assert power_groups(pins[("A0",)]) == [] and power_groups(pins[("A1",)]) == []

    groups = power_groups(pins[("S",)])
    assert [group[0].get("when") for group in groups] == ["!A0&!A1", "A0&A1", None]
    assert all("related_pin" not in group[0] and group[0]["related_pg_pin"] == "VDD" for group in groups)
    expected = mux_cell()["pin_power"][0]
    for group, source in zip(groups, expected["states"] + [expected["default"]]):
        for name in ("rise_power", "fall_power"):
            tables = {kind: (args, inner) for kind, args, inner in group[2]}
            args, inner = tables[name]
            assert args == ["passive_3x1"]
            assert "index_2" not in inner[1]
            assert [float(v) for v in inner[1]["index_1"][0][0].split(",")] == expected["index_1"]
            assert values_of(group, name) == [pytest.approx(source[name], abs=1e-12)]

    templates = subgroups(body, "power_lut_template")
    passive = templates[("passive_3x1",)][0]
    assert passive["variable_1"] == "input_transition_time" and "variable_2" not in passive
    assert [float(v) for v in templates[("passive_3x1",)][1]["index_1"][0][0].split(",")] == expected["index_1"]


# RESULT OF ANOTHER CORNER
@pytest.mark.parametrize("changed", [{"vdd": 0.901}, {"temp": 25.0}, {"process": "ss"}, {"temp": None}])
def test_result_of_another_corner_refused(tmp_path, header, changed):
    result = dict(inverter(), **changed)
    with pytest.raises(ValueError, match="not at the library's tt, 0.9 V, 125 C"):
        written(tmp_path, header, [result])


def test_killed_write_leaves_the_earlier_library(tmp_path, header, monkeypatch):
    written(tmp_path, header, [inverter()])
    path = tmp_path / "lib" / f"{CORNER}.lib"
    before = path.read_text()

    def killed(source, target):
        raise KeyboardInterrupt
    monkeypatch.setattr(engine.os, "replace", killed)
    with pytest.raises(KeyboardInterrupt):
        written(tmp_path, header, [])
    assert path.read_text() == before
    assert sorted(p.name for p in path.parent.iterdir()) == [path.name]
