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
