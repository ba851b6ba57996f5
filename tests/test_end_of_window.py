import numpy as np
import pytest

from iptherm import characterize
from iptherm import engine as enginemod
from iptherm.cells import SideState
from iptherm.characterize import CornerRun
from iptherm.engine import END_OF_WINDOW, Engine, EngineError, reached_stop
from iptherm.kit import Corner

CELL = "sg13g2_a22oi_1"
STATE = SideState("A1", (("A2", 1), ("B1", 0), ("B2", 1)), -1)
# a22oi_1 A1 falling at 0.61 V and -40 C, 39 fF: ngspice aborts its last step at the stop
ABORTED_AT_STOP = "tran 2.0000e-11 2.565100e-08"


@pytest.mark.parametrize("end, passes", [(1.0, True), (1 - END_OF_WINDOW / 2, True),
                                         (1 - 2 * END_OF_WINDOW, False), (0.5, False)])
def test_reached_stop_at_its_limit(end, passes):
    assert reached_stop(np.array([0.0, end * 2.5651e-08]), 2.5651e-08) is passes


def test_reached_stop_of_an_empty_wave():
    assert not reached_stop(np.array([]), 1e-9)


def aborted_job(kit, engine, monkeypatch):
    # the abort needs this exact stop, which the quiet start of ten steps gave
    monkeypatch.setattr(characterize, "QUIET_STEPS", 10)
    corner = Corner("crossover_typ_0p60V_m40C", "tt", 0.6, -40.0)
    run = CornerRun(engine, kit, corner, [CELL], None)
    info = run.analyse([CELL], [0.6, 0.61])[CELL]
    assert "failed" not in info, info.get("failed")
    arc = type("Arc", (), {"cell": CELL, "pin": "A1", "output": "Y"})()
    job = run._transition_job(info, arc, STATE, [(0.0966, 0.039, "fall", 1, None, 0.61)])
    assert ABORTED_AT_STOP in job.deck
    return job


def test_last_step_aborted_at_the_stop_is_measured(kit, tmp_path, monkeypatch):
    with Engine(kit, build=tmp_path / "build", workers=1) as engine:
        job = aborted_job(kit, engine, monkeypatch)
        outcome = enginemod.run_job(job, str(kit.spiceinit), engine.env, str(tmp_path / "failed"),
                                    folder=tmp_path / "run")
    assert "Timestep too small" in (tmp_path / "run" / "run.log").read_text()
    assert outcome["points"][0]["delay"] > 0


def test_transient_short_of_its_stop_fails(kit, tmp_path, monkeypatch):
    with Engine(kit, build=tmp_path / "build", workers=1) as engine:
        job = aborted_job(kit, engine, monkeypatch)
    read = enginemod.raw.read_raw

    def cut(path):
        wave = read(path)
        keep = wave["time"] <= 0.5 * wave["time"][-1]
        return {name: values[keep] for name, values in wave.items()}
    monkeypatch.setattr(enginemod.raw, "read_raw", cut)
    with pytest.raises(EngineError, match="short of its stop"):
        enginemod.run_job(job, str(kit.spiceinit), engine.env, str(tmp_path / "failed"), folder=tmp_path / "run")
