from iptherm import kit as kitmod
from iptherm.characterize import Arc, CornerRun
from iptherm.engine import Engine

CELL = "sg13g2_nand2_2"


def test_window_near_threshold(tmp_path):
    kit = kitmod.Kit()
    corner = kitmod.find_corner(process="ss", vdd=0.6, temp=-40)
    slowest, heaviest = kit.header["index_1"][-1], kit.load_index(CELL)[-1]

    with Engine(kit, build=tmp_path / "build", workers=2) as engine:
        run = CornerRun(engine, kit, corner, [CELL], tmp_path / "results")
        infos = run.analyse([CELL])
        info = infos[CELL]
        assert "failed" not in info
        arc = Arc(CELL, "A", "Y", info["arcs"]["A"], [slowest], [heaviest])
        run.measure(infos, [arc])

    assert not arc.failed
    state = arc.states[0].label
    rise = arc.measured[(state, slowest, heaviest, "rise")]
    fall = arc.measured[(state, slowest, heaviest, "fall")]

    # 30 times nominal: several nanoseconds, on the right edges
    assert not rise["rising_out"] and fall["rising_out"]
    for result in (rise, fall):
        assert 2e-9 < result["delay"] < 1e-6
        assert result["slew"] > 2e-9
