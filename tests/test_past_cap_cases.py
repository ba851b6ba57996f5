import json

import pytest

from iptherm import cli, libread

# the arcs that missed at the cap of twelve values: the slowest slew and the lightest load
CASES = [
    (["--corner", "fast_1p32V_125C"], "fast_1p32V_125C", "sg13g2_nand2_2", "A"),
    (["--process", "sf", "--vdd", "1.10", "--temp", "25"], "sf_1p10V_25C", "sg13g2_inv_1", "A"),
]


@pytest.mark.parametrize("corner_options, corner, cell, pin", CASES, ids=[case[2] for case in CASES])
def test_arc_that_missed_at_the_cap_ships(tmp_path, corner_options, corner, cell, pin):
    build = tmp_path / "build"
    status = cli.main(["characterize", *corner_options, "--cells", cell, "--build", str(build), "--workers", "2"])
    assert status == cli.EXIT_BUILT
    result = json.loads((build / "results" / corner / f"{cell}.json").read_text())
    arc = next(arc for arc in result["arcs"] if arc["pin"] == pin)
    assert arc["past_cap"] >= 1
    assert arc["worst_probe"]["ratio"] <= 1
    library = libread.read(build / "lib" / f"iptherm_sg13g2_{corner}.lib")
    assert [group.args[0] for group in library.find("cell")] == [cell]
    assert libread.inputs_without_arcs(library) == []
