import itertools

import pytest

from iptherm import cells

O21AI = ["A1", "A2", "B1"]


def o21ai_table():
    return {bits: int(not ((bits[0] or bits[1]) and bits[2])) for bits in itertools.product((0, 1), repeat=3)}


def test_function_string_round_trip():
    table = o21ai_table()
    function = cells.function_string(O21AI, table)
    for bits, level in table.items():
        assert cells.evaluate(function, dict(zip(O21AI, bits))) == level


def test_side_states_of_o21ai():
    states = cells.side_states(O21AI, o21ai_table())
    assert [s.when for s in states["B1"]] == ["!A1&A2", "A1&!A2", "A1&A2"]
    assert [s.when for s in states["A1"]] == ["!A2&B1"]
    assert {s.sense for group in states.values() for s in group} == {-1}
    assert cells.timing_sense(states["B1"]) == "negative_unate"


def test_verilog_agrees(kit):
    assert cells.compare_verilog(kit.verilog, "sg13g2_o21ai_1", O21AI, "Y", o21ai_table()) == []


@pytest.mark.parametrize("vector", [(0, 0, 0), (1, 1, 1)])
def test_verilog_disagrees(kit, vector):
    table = o21ai_table()
    table[vector] = 1 - table[vector]
    assert cells.compare_verilog(kit.verilog, "sg13g2_o21ai_1", O21AI, "Y", table) == [vector]


def test_verilog_swapped_inputs(kit):
    table = o21ai_table()
    swapped = {(b[2], b[1], b[0]): level for b, level in table.items()}
    assert cells.compare_verilog(kit.verilog, "sg13g2_o21ai_1", O21AI, "Y", swapped)


@pytest.mark.parametrize("body", [
    "module cell_a (Y, A);\n output Y;\n input A;\n custom_udp (Y, A);\nendmodule\n",
    "module cell_a (Y, A);\n output Y;\n input A;\nendmodule\n",
    "module other (Y, A);\n output Y;\n input A;\n not (Y, A);\nendmodule\n",
])
def test_verilog_unreadable(tmp_path, body):
    path = tmp_path / "cells.v"
    path.write_text(body)
    with pytest.raises(cells.CellError):
        cells.compare_verilog(path, "cell_a", ["A"], "Y", {(0,): 1, (1,): 0})


def test_verilog_undriven_output(tmp_path):
    path = tmp_path / "cells.v"
    path.write_text("module cell_a (Y, A);\n output Y;\n input A;\n not (Z, A);\nendmodule\n")
    with pytest.raises(cells.CellError, match="does not drive Y"):
        cells.compare_verilog(path, "cell_a", ["A"], "Y", {(0,): 1, (1,): 0})


# USER-DEFINED PRIMITIVES
MUX2 = ["A0", "A1", "S"]
MUX4 = ["A0", "A1", "A2", "A3", "S0", "S1"]


def mux2_table():
    return {bits: bits[1] if bits[2] else bits[0] for bits in itertools.product((0, 1), repeat=3)}


def verilog_table(kit, cell, inputs, output):
    gates = cells.verilog_gates(kit.verilog, cell, cells.read_primitives(kit.udp))
    return {bits: cells.verilog_value(gates, output, dict(zip(inputs, bits)))
            for bits in itertools.product((0, 1), repeat=len(inputs))}


def test_mux2_from_the_udp(kit):
    inputs, outputs = cells.classify_ports(cells.read_subckt(kit.netlist, "sg13g2_mux2_1"))
    assert (inputs, outputs) == (MUX2, ["X"])
    table = verilog_table(kit, "sg13g2_mux2_1", MUX2, "X")
    assert table == mux2_table()
    assert cells.function_string(MUX2, table) == "(A1&S)|(A0&!S)"
    assert cells.compare_verilog(kit.verilog, "sg13g2_mux2_1", MUX2, "X", table) == []
    assert cells.compare_verilog(kit.verilog, "sg13g2_mux2_1", MUX2, "X", table, primitives=kit.udp) == []


def test_side_states_of_xnor2_from_verilog(kit):
    states = cells.side_states(["A", "B"], verilog_table(kit, "sg13g2_xnor2_1", ["A", "B"], "Y"))
    for pin, other in (("A", "B"), ("B", "A")):
        assert [(s.values, s.sense) for s in states[pin]] == [(((other, 0),), -1), (((other, 1),), 1)]
        assert cells.timing_sense(states[pin]) == "non_unate"


def test_side_states_of_mux2_from_verilog(kit):
    states = cells.side_states(MUX2, verilog_table(kit, "sg13g2_mux2_1", MUX2, "X"))
    # A0 and A1 follow at either level of the other data input
    assert [(s.when, s.sense) for s in states["A0"]] == [("!A1&!S", 1), ("A1&!S", 1)]
    assert [(s.when, s.sense) for s in states["A1"]] == [("!A0&S", 1), ("A0&S", 1)]
    assert [(s.when, s.sense) for s in states["S"]] == [("!A0&A1", 1), ("A0&!A1", -1)]
    assert cells.timing_sense(states["A0"]) == "positive_unate"
    assert cells.timing_sense(states["S"]) == "non_unate"


@pytest.mark.parametrize("vector", [(0, 1, 0), (1, 0, 1), (1, 1, 1)])
def test_mux2_planted_difference(kit, vector):
    table = mux2_table()
    table[vector] = 1 - table[vector]
    assert cells.compare_verilog(kit.verilog, "sg13g2_mux2_1", MUX2, "X", table) == [vector]


def test_mux4_columns_follow_the_header(kit):
    mux4 = cells.read_primitives(kit.udp)["ihp_mux4"]
    assert mux4.inputs == ("a", "b", "c", "d", "s0", "s1")
    # read in declaration order (d c b a s1 s0) these would give 0
    assert mux4.value((1, 0, 0, 0, 0, 0)) == 1
    assert mux4.value((0, 0, 0, 1, 1, 1)) == 1
    assert mux4.value((0, 1, 0, 0, 1, 0)) == 1
    assert mux4.value((1, 1, 0, 1, 0, 1)) == 0
    table = verilog_table(kit, "sg13g2_mux4_1", MUX4, "X")
    assert all(level == bits[bits[4] + 2 * bits[5]] for bits, level in table.items())


OR_CELL = "module cell_or (Y, A, B);\n output Y;\n input A, B;\n pick u0 (Y, A, B);\nendmodule\n"
OR_TABLE = {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): 1}


PICK = "primitive pick (z, a, b);\n output z;\n input b, a;\n"


def udp(rows, head=PICK, tail="endtable\nendprimitive\n"):
    return "`ifdef _pick\n`else\n`define _pick\n" + head + " table\n// a b : z\n" + rows + tail + "`endif\n"


def write_or(folder, text):
    (folder / "cells.v").write_text(OR_CELL)
    (folder / "sg13g2_udp.v").write_text(text)
    return folder / "cells.v"


@pytest.mark.parametrize("rows", ["1 ? : 1;\n? 1 : 1;\n0 0 : 0;\n", "0 0 : 0;\n? 1 : 1;\n1 ? : 1;\n"])
def test_udp_overlap_that_agrees(tmp_path, rows):
    path = write_or(tmp_path, udp(rows))
    assert cells.compare_verilog(path, "cell_or", ["A", "B"], "Y", OR_TABLE) == []
    assert cells.compare_verilog(path, "cell_or", ["A", "B"], "Y", {**OR_TABLE, (1, 0): 0}) == [(1, 0)]


@pytest.mark.parametrize("rows", ["1 ? : 1;\n? 1 : 0;\n0 0 : 0;\n", "0 0 : 0;\n? 1 : 0;\n1 ? : 1;\n"])
def test_udp_overlap_that_disagrees(tmp_path, rows):
    path = write_or(tmp_path, udp(rows))
    with pytest.raises(cells.CellError, match="pick: rows disagree at a=1 b=1"):
        cells.compare_verilog(path, "cell_or", ["A", "B"], "Y", OR_TABLE)


@pytest.mark.parametrize("rows, message", [
    ("1 ? : 1;\n? 1 : 1;\n", "pick gives x at a=0 b=0"),
    ("1 ? : 1;\n? 1 : 1;\n0 0 : x;\n", "pick gives x at a=0 b=0"),
])
def test_udp_x_output(tmp_path, rows, message):
    path = write_or(tmp_path, udp(rows))
    with pytest.raises(cells.CellError, match=message):
        cells.compare_verilog(path, "cell_or", ["A", "B"], "Y", OR_TABLE)


@pytest.mark.parametrize("text, message", [
    (udp("1 ? : 1;\n0 0 : 0;\n", tail="endprimitive\n"), "pick has no endtable"),
    (udp("1 ? : 1;\n0 0 1 : 0;\n"), "has 3 input columns, the header has 2"),
    (udp("1 ? : 1;\nr 0 : 0;\n"), "unknown input symbol 'r'"),
    (udp("1 ? : 1;\n0 0 : b;\n"), "unknown output symbol 'b'"),
    (udp("1 ? : 1;\n", head=PICK.replace("b, a", "b, c")), "input declaration does not match"),
    (udp("1 ? : 1;\n", tail="endtable\n"), "primitive and endprimitive do not pair up"),
])
def test_udp_garbled(tmp_path, text, message):
    path = write_or(tmp_path, text)
    with pytest.raises(cells.CellError, match=message):
        cells.compare_verilog(path, "cell_or", ["A", "B"], "Y", OR_TABLE)


def test_udp_sequential_refused(tmp_path):
    head = "primitive pick (q, a, b);\n output q;\n reg q;\n input a, b;\n"
    path = write_or(tmp_path, udp("1 ? : ? : 1;\n0 ? : ? : -;\n", head=head))
    with pytest.raises(cells.CellError, match="pick is a sequential primitive"):
        cells.compare_verilog(path, "cell_or", ["A", "B"], "Y", OR_TABLE)


def test_udp_given_apart(tmp_path):
    path = tmp_path / "cells.v"
    path.write_text(OR_CELL)
    primitives = tmp_path / "own.v"
    primitives.write_text(udp("1 ? : 1;\n? 1 : 1;\n0 0 : 0;\n"))
    with pytest.raises(cells.CellError, match="not read here"):
        cells.compare_verilog(path, "cell_or", ["A", "B"], "Y", OR_TABLE)
    assert cells.compare_verilog(path, "cell_or", ["A", "B"], "Y", OR_TABLE, primitives=primitives) == []
    with pytest.raises(cells.CellError, match="primitives file .* not found"):
        cells.compare_verilog(path, "cell_or", ["A", "B"], "Y", OR_TABLE, primitives=tmp_path / "none.v")


# MODEL KIND
LATCH = ("primitive hold (q, v, g, d);\n output q;\n reg q;\n input v, g, d;\n table\n"
         " ? 1 0 : ? : 0;\n ? 1 1 : ? : 1;\n ? 0 ? : ? : -;\n endtable\nendprimitive\n")


def model(folder, statements, ports="Y, A, B", declarations=" output Y;\n input A, B;\n"):
    path = folder / "cells.v"
    path.write_text(f"module cell_a ({ports});\n{declarations}{statements}\nendmodule\n")
    (folder / "udp.v").write_text(udp("1 ? : 1;\n? 1 : 1;\n0 0 : 0;\n") + LATCH)
    return path, cells.read_primitives(folder / "udp.v")


@pytest.mark.parametrize("gate", ["bufif0", "bufif1", "notif0", "notif1"])
def test_three_state_gate(tmp_path, gate):
    path, primitives = model(tmp_path, f" {gate} (Y, A, B);")
    assert cells.model_kind(path, "cell_a", primitives) == ("three-state", gate)


def test_three_state_behind_a_gate(tmp_path):
    path, primitives = model(tmp_path, " not (n, A);\n // bufif0 in a comment\n notif1 u1 (Y, n, B);")
    assert cells.model_kind(path, "cell_a", primitives) == ("three-state", "notif1")


def test_sequential_primitive(tmp_path):
    path, primitives = model(tmp_path, " reg notifier;\n hold (Y, notifier, A, B);")
    assert cells.model_kind(path, "cell_a", primitives) == ("sequential", "primitive hold")


def test_combinational_primitive(tmp_path):
    path, primitives = model(tmp_path, " pick u0 (Y, A, B);")
    assert cells.model_kind(path, "cell_a", primitives) == ("combinational", "")


def test_bidirectional_port(tmp_path):
    path, primitives = model(tmp_path, " /* held */ buf (Y, A);", ports="Y, A, B, P",
                             declarations=" output Y;\n input A, B;\n inout P;\n")
    assert cells.model_kind(path, "cell_a", primitives) == ("bidirectional", "inout P")


@pytest.mark.parametrize("statements, message", [
    (" always @(A) Y = A;", "not read here"),
    (" custom (Y, A, B);", "not read here"),
    ("", "has no gates"),
])
def test_unreadable_model_is_no_combinational_cell(tmp_path, statements, message):
    path, primitives = model(tmp_path, statements)
    with pytest.raises(cells.CellError, match=message):
        cells.model_kind(path, "cell_a", primitives)


def test_model_missing(tmp_path):
    path, primitives = model(tmp_path, " and (Y, A, B);")
    with pytest.raises(cells.CellError, match="no module cell_b"):
        cells.model_kind(path, "cell_b", primitives)
    with pytest.raises(cells.CellError, match="not found"):
        cells.model_kind(tmp_path / "none.v", "cell_a", primitives)


# MODULE PORTS
@pytest.mark.parametrize("ports, declarations, expected", [
    ("Y, A, B", " output Y;\n input A, B;\n", {"input": ["A", "B"], "output": ["Y"], "inout": []}),
    ("Y", " output Y;\n", {"input": [], "output": ["Y"], "inout": []}),
    ("A", " input A; // output Z;\n", {"input": ["A"], "output": [], "inout": []}),
    ("", "", {"input": [], "output": [], "inout": []}),
], ids=["gate", "tie", "antenna", "fill"])
def test_module_ports(tmp_path, ports, declarations, expected):
    path, _ = model(tmp_path, "", ports=ports, declarations=declarations)
    assert cells.module_ports(path, "cell_a") == expected


def test_module_ports_of_a_missing_module(tmp_path):
    path, _ = model(tmp_path, " and (Y, A, B);")
    with pytest.raises(cells.CellError, match="no module cell_b"):
        cells.module_ports(path, "cell_b")


def test_subckt_ports_without_devices(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cell_d A VDD VSS\nXD1 VSS A dantenna l=780n w=780n m=1\n.ends\n")
    assert cells.subckt_ports(netlist, "cell_d") == ("A", "VDD", "VSS")
    with pytest.raises(cells.CellError, match="unexpected netlist line: XD1"):
        cells.read_subckt(netlist, "cell_d")
    with pytest.raises(cells.CellError, match="no .subckt cell_e"):
        cells.subckt_ports(netlist, "cell_e")


@pytest.mark.parametrize("cell, kind", [
    ("sg13g2_ebufn_2", "three-state"),
    ("sg13g2_einvn_2", "three-state"),
    ("sg13g2_dfrbpq_1", "sequential"),
    ("sg13g2_dlhq_1", "sequential"),
    ("sg13g2_sighold", "bidirectional"),
    ("sg13g2_mux2_1", "combinational"),
    ("sg13g2_nand2_2", "combinational"),
])
def test_kit_model_kinds(kit, cell, kind):
    assert cells.model_kind(kit.verilog, cell, cells.read_primitives(kit.udp))[0] == kind


# INNER STAGES
def test_stage_nets_of_the_kit_cells(kit):
    def nets(cell):
        return cells.stage_nets(cells.read_subckt(kit.netlist, cell))
    assert nets("sg13g2_mux2_1") == ["Sb", "net6"]
    assert nets("sg13g2_xnor2_1") == ["net1"]
    assert nets("sg13g2_a22oi_1") == []
    assert nets("sg13g2_nand2_2") == []


def test_stage_nets_leave_out_stacks_and_ports():
    devices = (("XP0", "mid", "A", "VDD", "VDD", "sg13_lv_pmos"), ("XN0", "mid", "A", "VSS", "VSS", "sg13_lv_nmos"),
               ("XP1", "Y", "mid", "VDD", "VDD", "sg13_lv_pmos"), ("XN1", "Y", "mid", "stack", "VSS", "sg13_lv_nmos"),
               ("XN2", "stack", "B", "VSS", "VSS", "sg13_lv_nmos"))
    subckt = cells.Subckt("cell_a", ("Y", "A", "B", "VDD", "VSS"), devices)
    assert cells.stage_nets(subckt) == ["mid"]


def test_stage_nets_unknown_device():
    devices = (("XR0", "mid", "A", "VSS", "VSS", "rppd"),)
    with pytest.raises(cells.CellError, match="neither NMOS nor PMOS"):
        cells.stage_nets(cells.Subckt("cell_a", ("Y", "A", "VDD", "VSS"), devices))


MUX = ["A0", "A1", "S"]


def mux_levels():
    table = {bits: bits[1] if bits[2] else bits[0] for bits in itertools.product((0, 1), repeat=3)}
    stages = {bits: {"xdut.sb": 1 - bits[2], "xdut.net6": 1 - table[bits]} for bits in table}
    return table, stages


def test_hidden_states_of_mux2():
    table, stages = mux_levels()
    hidden = cells.hidden_states(MUX, table, stages)
    assert hidden["A0"] == [] and hidden["A1"] == []
    assert [state.when for state in hidden["S"]] == ["!A0&!A1", "A0&A1"]
    assert {state.sense for state in hidden["S"]} == {0}


def test_hidden_states_need_a_moving_stage():
    # the same mux with an inner stage that never moves: S toggles nothing inside
    table, stages = mux_levels()
    still = {bits: {"xdut.net6": levels["xdut.net6"]} for bits, levels in stages.items()}
    assert cells.hidden_states(MUX, table, still)["S"] == []

    # and A0 under S high moves nothing either, though the output holds
    assert all(table[(0, a1, 1)] == table[(1, a1, 1)] for a1 in (0, 1))
    assert cells.hidden_states(MUX, table, stages)["A0"] == []


def test_hidden_states_of_xnor2():
    table = {bits: int(bits[0] == bits[1]) for bits in itertools.product((0, 1), repeat=2)}
    stages = {bits: {"xdut.net1": int(not (bits[0] and bits[1]))} for bits in table}
    assert cells.hidden_states(["A", "B"], table, stages) == {"A": [], "B": []}
