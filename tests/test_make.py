import os
import subprocess
from pathlib import Path

import pytest

PROJECT = Path(__file__).resolve().parent.parent
FAKE = PROJECT / "tests" / "cases" / "fake_python.sh"


def make(tmp_path, target, characterize=0, device=0, pending=0, crossover=0, timing=0, replay=0, kfactor=0):
    calls = tmp_path / "calls"
    calls.touch()
    env = dict(os.environ, FAKE_CALLS=str(calls), FAKE_CHARACTERIZE_STATUS=str(characterize),
               FAKE_DEVICE_STATUS=str(device), FAKE_PENDING_STATUS=str(pending),
               FAKE_CROSSOVER_STATUS=str(crossover), FAKE_TIMING_STATUS=str(timing),
               FAKE_REPLAY_STATUS=str(replay), FAKE_KFACTOR_STATUS=str(kfactor))
    run = subprocess.run(["make", "--no-print-directory", "-o", ".venv/ready", target, f"PYTHON={FAKE}",
                          "CORNERS=typ_1p20V_25C typ_0p90V_125C"],
                         cwd=PROJECT, env=env, capture_output=True, text=True)
    return run.returncode, calls.read_text().splitlines()


def count(calls, word):
    return sum(1 for call in calls if word in call)


@pytest.mark.parametrize("characterize, pending, status, pending_run", [
    (0, 1, 0, False),
    (3, 0, 0, True),
    (3, 1, 2, True),
    (1, 0, 2, False),
    (2, 0, 2, False),
])
def test_libs_status(tmp_path, characterize, pending, status, pending_run):
    returncode, calls = make(tmp_path, "libs", characterize=characterize, pending=pending)
    assert returncode == status
    assert (count(calls, "iptherm.pending") == 1) == pending_run
    assert count(calls, "characterize") == (2 if characterize in (0, 3) else 1)
    assert count(calls, " device") == 0


@pytest.mark.parametrize("characterize, device, crossover, pending, status, pending_runs", [
    (0, 0, 0, 1, 0, 0),
    (3, 0, 0, 0, 0, 1),
    (0, 3, 0, 0, 0, 1),
    (3, 3, 0, 0, 0, 1),
    (0, 3, 0, 1, 2, 1),
    (0, 1, 0, 0, 2, 0),
    (1, 0, 0, 0, 2, 0),
    (0, 0, 3, 0, 0, 1),
    (0, 0, 3, 1, 2, 1),
    (0, 0, 1, 0, 2, 0),
])
def test_all_status(tmp_path, characterize, device, crossover, pending, status, pending_runs):
    returncode, calls = make(tmp_path, "all", characterize=characterize, device=device, pending=pending,
                             crossover=crossover)
    assert returncode == status
    assert count(calls, "iptherm.pending") == pending_runs
    # the list is checked once, after every corner and both studies have run, and the timing flow and replay come last
    timing_runs = 1 if status == 0 else 0
    assert count(calls, "iptherm.timing") == timing_runs
    assert count(calls, "iptherm.cli replay") == timing_runs
    if pending_runs:
        assert "iptherm.pending" in calls[-1 - 2 * timing_runs]
    if timing_runs:
        assert "iptherm.timing" in calls[-2] and "iptherm.cli replay" in calls[-1]
    assert count(calls, " device") == (0 if characterize == 1 else 1)
    assert count(calls, " crossover") == (0 if 1 in (characterize, device) else 1)


@pytest.mark.parametrize("characterize", [0, 3])
def test_all_fails_with_the_timing_flow(tmp_path, characterize):
    returncode, calls = make(tmp_path, "all", characterize=characterize, timing=1)
    assert returncode == 2
    assert "iptherm.timing" in calls[-1]


def test_all_fails_with_the_replay(tmp_path):
    returncode, calls = make(tmp_path, "all", replay=1)
    assert returncode == 2
    assert "iptherm.cli replay" in calls[-1]


@pytest.mark.parametrize("kfactor, pending, status, pending_runs", [(0, 0, 0, 0), (3, 0, 0, 1), (3, 1, 2, 1),
                                                                     (1, 0, 2, 0)])
def test_all_with_the_k_fit(tmp_path, kfactor, pending, status, pending_runs):
    returncode, calls = make(tmp_path, "all", kfactor=kfactor, pending=pending)
    assert returncode == status
    assert count(calls, "iptherm.pending") == pending_runs
    fit = [call for call in calls if "iptherm.cli kfactor" in call]
    assert len(fit) == 1 and "--rungs-from lib/iptherm_sg13g2_typ_1p20V_25C_k.lib" in fit[0]
    assert calls.index(fit[0]) > max(index for index, call in enumerate(calls) if " crossover" in call)
    assert count(calls, "iptherm.timing") == (1 if status == 0 else 0)


@pytest.mark.parametrize("scheduler, pool", [(None, "--workers 2"),
                                             ("tcp://127.0.0.1:8786", "--scheduler tcp://127.0.0.1:8786")],
                         ids=["local", "scheduler"])
def test_release_passes_the_scheduler(scheduler, pool):
    command = ["make", "--no-print-directory", "-n", "-o", ".venv/ready", "release"]
    if scheduler:
        command.append(f"SCHEDULER={scheduler}")
    run = subprocess.run(command, cwd=PROJECT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert f"--lib lib {pool} --command" in run.stdout
    assert ("--workers" in run.stdout) is (scheduler is None)
