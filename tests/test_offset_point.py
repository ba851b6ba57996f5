import os
import shutil
import subprocess
from string import Template

import pytest

from iptherm import kit as kitmod
from iptherm import measure, raw
from iptherm.characterize import OFFSET_PCT, OFFSET_PS, Arc, CornerRun
from iptherm.engine import Engine

CELL = "sg13g2_inv_1"
CORNER = "typ_1p20V_25C"
STEPS_PER_WINDOW = 20000


def second_deck(kit, corner, folder, x, y, edge, ramp_per_slew, thresholds):
    """Delay and slew of one edge from a deck of the test's own, with gear integration and a fine fixed step."""
    ramp = x * 1e-9 * ramp_per_slew
    start, stop = 20e-12, 20e-12 + ramp + 3e-9
    v0, v1 = (0.0, corner.vdd) if edge == "rise" else (corner.vdd, 0.0)
    values = {"process": corner.process, "temp": f"{corner.temp:g}", "vdd": f"{corner.vdd:g}", "v0": f"{v0:g}",
              "v1": f"{v1:g}", "start": f"{start:.6e}", "end": f"{start + ramp:.6e}", "load": f"{y * 1e-12:.6e}",
              "step": f"{stop / STEPS_PER_WINDOW:.4e}", "stop": f"{stop:.6e}"}
    folder.mkdir(parents=True)
    shutil.copyfile(kit.spiceinit, folder / ".spiceinit")
    template = (kitmod.PROJECT / "tests" / "cases" / "offset_point.sp").read_text()
    (folder / "deck.sp").write_text(Template(template).substitute(values))
    env = dict(os.environ, PDK_ROOT=str(kit.pdk_root), PDK=kit.name, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True,
                            timeout=300)
    assert result.returncode == 0, result.stdout[-2000:]
    wave = raw.read_raw(folder / "edge.raw")
    spec = {"input": "a", "output": "y", "vdd": corner.vdd, "edge": edge, "sense": -1, "t0": start,
            "load": y * 1e-12, "leakage_before": 0.0, "leakage_after": 0.0}
    found = measure.transition(wave, spec, thresholds)
    assert found is not None, "the second deck's output did not settle"
    return found


def allowed(value):
    return max(abs(value) * OFFSET_PCT / 100, OFFSET_PS * 1e-12)


@pytest.fixture(scope="module")
def both(tmp_path_factory):
    kit = kitmod.Kit()
    corner = kitmod.find_corner(CORNER)
    root = tmp_path_factory.mktemp("offset")
    x, y = kit.header["index_1"][3], kit.load_index(CELL)[3]
    with Engine(kit, build=root / "build", workers=2) as engine:
        run = CornerRun(engine, kit, corner, [CELL], None)
        infos = run.analyse([CELL])
        info = infos[CELL]
        arc = Arc(CELL, "A", "Y", info["arcs"]["A"], [x], [y])
        arc.needed = lambda: [(arc.states[0], x, y, edge) for edge in ("rise", "fall")]
        run.measure(infos, [arc])
        assert not arc.failed
        ours = {edge: arc.measured[(arc.states[0].label, x, y, edge)] for edge in ("rise", "fall")}
        second = {edge: second_deck(kit, corner, root / edge, x, y, edge, run.ramp_per_slew, run.thresholds)
                  for edge in ("rise", "fall")}
    return ours, second


# the offset that the margin subtracts holds at a grid point
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("name", ["delay", "slew"])
def test_deck_offset_at_one_point(both, edge, name):
    ours, second = both
    assert abs(ours[edge][name] - second[edge][name]) <= allowed(second[edge][name])


# a swapped edge lies far outside it
@pytest.mark.parametrize("name", ["delay", "slew"])
def test_swapped_edge_is_caught(both, name):
    ours, second = both
    assert abs(ours["rise"][name] - second["fall"][name]) > 5 * allowed(second["fall"][name])
