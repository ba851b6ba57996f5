import os
import signal
import subprocess
import sys
import time
from pathlib import Path

PROJECT = Path(__file__).resolve().parent.parent
CELL = "sg13g2_inv_1"
CORNER = "typ_1p20V_25C"
LIBRARY = f"lib/iptherm_sg13g2_{CORNER}.lib"
KILL_AFTER_ENTRIES = 6     # cache entries written before the run is killed


def characterize(build, **options):
    command = [sys.executable, "-m", "iptherm.cli", "characterize", "--corner", CORNER, "--cells", CELL,
               "--build", str(build), "--workers", "2"]
    return subprocess.Popen(command, cwd=PROJECT, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL,
                            start_new_session=True, **options)


def entries(build):
    return len(list((build / "cache").glob("*/*.json")))


def without_run_line(path):
    return [line for line in path.read_text().splitlines() if not line.startswith("/* run: ")]


def test_killed_run_resumes_to_the_same_library(tmp_path):
    whole, resumed = tmp_path / "whole", tmp_path / "resumed"
    assert characterize(whole).wait(timeout=900) == 0

    # kill the run, its workers and their ngspice runs together, part way through
    run = characterize(resumed)
    while entries(resumed) < KILL_AFTER_ENTRIES:
        assert run.poll() is None, "the run ended before it could be killed"
        time.sleep(0.2)
    os.killpg(run.pid, signal.SIGKILL)
    run.wait(timeout=60)
    assert not (resumed / LIBRARY).exists()
    cached = entries(resumed)

    assert characterize(resumed).wait(timeout=900) == 0
    assert entries(resumed) > cached
    assert without_run_line(resumed / LIBRARY) == without_run_line(whole / LIBRARY)
    assert (resumed / LIBRARY).read_text().splitlines()[0].startswith("/* run: iptherm characterize")
