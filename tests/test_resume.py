import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

PROJECT = Path(__file__).resolve().parent.parent
CELL = "sg13g2_inv_1"
CORNER = "typ_1p20V_25C"
LIBRARY = f"lib/iptherm_sg13g2_{CORNER}.lib"
KILL_AFTER_ENTRIES = 6     # cache entries written before the run is killed
MAX_POLLS = 6000


def characterize(build, **options):
    command = [sys.executable, "-m", "iptherm.cli", "characterize", "--corner", CORNER, "--cells", CELL,
               "--build", str(build), "--workers", "2"]
    options.setdefault("stderr", subprocess.DEVNULL)
    return subprocess.Popen(command, cwd=PROJECT, stdout=subprocess.DEVNULL, start_new_session=True,
                            preexec_fn=default_sigint, **options)


def default_sigint():
    # a shell that starts a job in the background ignores SIGINT for it, and the child inherits that
    signal.signal(signal.SIGINT, signal.SIG_DFL)


def entries(build):
    return len(list((build / "cache").glob("*/*.json")))


def without_run_line(path):
    return [line for line in path.read_text().splitlines() if not line.startswith("/* run: ")]


@pytest.fixture(scope="module")
def whole(tmp_path_factory):
    build = tmp_path_factory.mktemp("whole")
    assert characterize(build).wait(timeout=900) == 0
    return build / LIBRARY


def wait_for_entries(run, build, count):
    for _ in range(MAX_POLLS):
        if entries(build) >= count:
            return
        assert run.poll() is None, "the run ended before it could be stopped"
        time.sleep(0.05)
    raise AssertionError(f"no {count} cache entries after {MAX_POLLS} looks")


def left_behind(build):
    """Processes that still run for this build: workers by their command line, ngspice by its folder."""
    found = []
    for proc in Path("/proc").iterdir():
        if not proc.name.isdigit() or int(proc.name) == os.getpid():
            continue
        try:
            command = (proc / "cmdline").read_bytes().replace(b"\0", b" ").decode(errors="replace")
            folder = os.readlink(proc / "cwd")
        except OSError:
            continue
        if str(build) in command or folder.startswith(str(build)):
            found.append(f"{proc.name} {command.strip()}")
    return found


def test_killed_run_resumes_to_the_same_library(tmp_path, whole):
    resumed = tmp_path / "resumed"

    # kill the run, its workers and their ngspice runs together, part way through
    run = characterize(resumed)
    wait_for_entries(run, resumed, KILL_AFTER_ENTRIES)
    os.killpg(run.pid, signal.SIGKILL)
    run.wait(timeout=60)
    assert not (resumed / LIBRARY).exists()
    cached = entries(resumed)

    assert characterize(resumed).wait(timeout=900) == 0
    assert entries(resumed) > cached
    assert without_run_line(resumed / LIBRARY) == without_run_line(whole)
    assert (resumed / LIBRARY).read_text().splitlines()[0].startswith("/* run: iptherm characterize")


# Ctrl-C reaches the whole process group; SIGTERM comes to the main process alone
@pytest.mark.parametrize("signum, group, status", [(signal.SIGINT, True, 130), (signal.SIGTERM, False, 143)],
                         ids=["ctrl-c", "sigterm"])
def test_signal_ends_the_workers_and_resumes(tmp_path, whole, signum, group, status):
    build = tmp_path / "stopped"
    run = characterize(build, stderr=subprocess.PIPE, text=True)
    wait_for_entries(run, build, 1)
    if group:
        os.killpg(run.pid, signum)
    else:
        os.kill(run.pid, signum)
    _, err = run.communicate(timeout=60)
    assert run.returncode == status

    cached = entries(build)
    lines = err.strip().splitlines()
    assert lines[-1] == (f"iptherm: {CORNER}: stopped by {signal.Signals(signum).name}; {cached} jobs are in the "
                         f"cache under {build}, and the next run resumes from them")
    assert not [line for line in lines if "Traceback" in line or "Error" in line]
    assert left_behind(build) == []
    assert not (build / LIBRARY).exists()
    assert not list(build.rglob(".*.json.*")) and not list((build / "run").glob("worker-*"))

    assert characterize(build).wait(timeout=900) == 0
    assert without_run_line(build / LIBRARY) == without_run_line(whole)
