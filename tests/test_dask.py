import contextlib
import os
import signal
import socket
import subprocess
import sys
import time
from pathlib import Path

import pytest
from distributed import Client, LocalCluster

from iptherm.engine import Engine, EngineError, Job

PROJECT = Path(__file__).resolve().parent.parent
CELL = "sg13g2_inv_1"
CORNER = "typ_1p20V_25C"
LIBRARY = f"lib/iptherm_sg13g2_{CORNER}.lib"
RUN_LINE = ["--command", "iptherm characterize", "--commit", "0000000"]
MAX_POLLS = 1200


def local_cluster(workers, threads):
    # Dask's scheduler still answers its health route over HTTP with the dashboard off, so that port is put on
    # a free loopback port, away from 8787 and the clusters of other runs
    return LocalCluster(n_workers=workers, threads_per_worker=threads, processes=True, dashboard_address=None,
                        scheduler_kwargs={"dashboard_address": "127.0.0.1:0"})


@pytest.fixture(scope="module")
def cluster():
    with local_cluster(2, 1) as running:
        yield running


@pytest.fixture(scope="module")
def client(cluster):
    with Client(cluster, set_as_default=False) as connected:
        yield connected


def characterize(build, *options, env=None, wait=True):
    command = [sys.executable, "-m", "iptherm.cli", "characterize", "--corner", CORNER, "--cells", CELL,
               "--build", str(build), *RUN_LINE, *options]
    run = subprocess.Popen(command, cwd=PROJECT, env=env, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                           text=True, start_new_session=True, preexec_fn=default_sigint)
    if not wait:
        return run
    out, err = run.communicate(timeout=900)
    return run.returncode, out, err


def default_sigint():
    # a shell that starts a job in the background ignores SIGINT for it, and the child inherits that
    signal.signal(signal.SIGINT, signal.SIG_DFL)


def free_port():
    with socket.socket() as probe:
        probe.bind(("127.0.0.1", 0))
        return probe.getsockname()[1]


def spice_in(build):
    """ngspice runs whose folder lies under build."""
    found = []
    for proc in Path("/proc").iterdir():
        if not proc.name.isdigit():
            continue
        try:
            if os.readlink(proc / "cwd").startswith(str(build)):
                found.append(proc.name)
        except OSError:
            continue
    return found


def wait_for_entries(run, build):
    for _ in range(MAX_POLLS):
        if list((build / "cache").glob("*/*.json")):
            return
        assert run.poll() is None, "the run ended before it could be stopped"
        time.sleep(0.05)
    raise AssertionError(f"no cache entry after {MAX_POLLS} looks")


@contextlib.contextmanager
def dask_nodes(folder, importable=("scheduler", "worker")):
    """A dask scheduler and one worker process on loopback, each given this checkout where importable names it."""
    dask = Path(sys.executable).parent / "dask"
    address = f"tcp://127.0.0.1:{free_port()}"
    bare = {name: value for name, value in os.environ.items() if name != "PYTHONPATH"}
    env = {node: dict(bare, PYTHONPATH=str(PROJECT)) if node in importable else bare
           for node in ("scheduler", "worker")}
    started = [subprocess.Popen([dask, "scheduler", "--no-dashboard", "--host", "127.0.0.1", "--port",
                                 address.rsplit(":", 1)[1], "--dashboard-address", "127.0.0.1:0"],
                                cwd=folder, env=env["scheduler"], stderr=subprocess.DEVNULL)]
    try:
        started.append(subprocess.Popen([dask, "worker", address, "--nthreads", "1", "--nworkers", "1",
                                         "--no-dashboard"], cwd=folder, env=env["worker"],
                                        stderr=subprocess.DEVNULL))
        with Client(address, set_as_default=False) as watcher:
            watcher.wait_for_workers(1, timeout=60)
            workers = list(watcher.nthreads())
        yield address, started, workers
    finally:
        for process in reversed(started):
            process.terminate()
            process.wait(timeout=60)


# SAME LIBRARY
def test_cluster_writes_the_library_of_the_local_pool(tmp_path, cluster, client):
    status, _, err = characterize(tmp_path / "local", "--workers", "2")
    assert status == 0, err
    status, _, err = characterize(tmp_path / "cluster", "--scheduler", cluster.scheduler_address)
    assert status == 0, err

    local = (tmp_path / "local" / LIBRARY).read_bytes()
    assert (tmp_path / "cluster" / LIBRARY).read_bytes() == local
    assert sorted(os.listdir(tmp_path / "cluster" / "cache")) == sorted(os.listdir(tmp_path / "local" / "cache"))

    # one run folder per worker process, named by host and process id
    host = socket.gethostname()
    folders = {path.name for path in (tmp_path / "cluster" / "run").iterdir()}
    assert folders and folders <= {f"worker-{host}-{pid}" for pid in client.run(os.getpid).values()}


# FAILED DECK
def test_failed_deck_on_a_worker_names_the_deck(kit, tmp_path, client):
    deck = "* deck that cannot run\n.include /nonexistent/iptherm/missing.sp\n.end\n"
    job = Job("transition", f"{CELL}/broken/A", deck, [{"input": "a"}])
    build = tmp_path / "build"
    with pytest.raises(EngineError) as raised:
        with Engine(kit, build=build, executor=client.get_executor(pure=False)) as engine:
            engine.run([job])
    kept = build / "failed" / f"{CELL}_broken_A" / "deck.sp"
    assert f"{CELL}/broken/A: ngspice exited with 1\ndeck: {kept}\n" in str(raised.value)
    assert kept.read_text() == deck
    assert not list((build / "cache").glob("*/*.json"))
    workers = {f"worker-{socket.gethostname()}-{pid}" for pid in client.run(os.getpid).values()}
    assert {path.name for path in (build / "run").iterdir()} <= workers


# REFUSED BEFORE ANY RUN
def refused(build, status, err):
    assert status == 1
    lines = err.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("iptherm: "), err
    assert not (build / "run").exists() and not (build / "cache").exists()
    return lines[0]


def test_scheduler_where_nothing_listens_is_refused(tmp_path):
    address = f"tcp://127.0.0.1:{free_port()}"
    env = dict(os.environ, DASK_DISTRIBUTED__COMM__TIMEOUTS__CONNECT="2s")
    build = tmp_path / "build"
    line = refused(build, *characterize(build, "--scheduler", address, env=env)[::2])
    assert line.startswith(f"iptherm: --scheduler {address}: no Dask scheduler answers")


def test_scheduler_without_distributed_is_refused(tmp_path):
    hidden = tmp_path / "hidden"
    hidden.mkdir()
    (hidden / "distributed.py").write_text("raise ImportError(\"No module named 'distributed'\")\n")
    env = dict(os.environ, PYTHONPATH=str(hidden))
    build = tmp_path / "build"
    line = refused(build, *characterize(build, "--scheduler", "tcp://127.0.0.1:8786", env=env)[::2])
    assert "--scheduler needs the distributed package" in line


def test_worker_with_two_threads_is_refused(tmp_path):
    with local_cluster(1, 2) as wide:
        build = tmp_path / "build"
        line = refused(build, *characterize(build, "--scheduler", wide.scheduler_address)[::2])
    assert line.endswith("has 2 threads; start every worker with --nthreads 1")


def test_scheduler_with_workers_is_refused(tmp_path, cluster):
    build = tmp_path / "build"
    status, _, err = characterize(build, "--scheduler", cluster.scheduler_address, "--workers", "2")
    assert refused(build, status, err).startswith("iptherm: --workers sizes the local pool")


@pytest.mark.parametrize("bare_node", ["scheduler", "worker"])
def test_node_that_cannot_import_iptherm_is_refused(tmp_path, bare_node):
    importable = {"scheduler": ["worker"], "worker": ["scheduler"]}[bare_node]
    with dask_nodes(tmp_path, importable) as (address, _, workers):
        build = tmp_path / "build"
        line = refused(build, *characterize(build, "--scheduler", address)[::2])
    node = "the scheduler" if bare_node == "scheduler" else f"worker {workers[0]}"
    assert line.startswith(f"iptherm: --scheduler {address}: {node} cannot run iptherm (ModuleNotFoundError")
    assert "No module named 'iptherm'" in line


# LOST SCHEDULER
def test_lost_scheduler_ends_the_run(tmp_path):
    build = tmp_path / "build"
    with dask_nodes(tmp_path) as (address, (scheduler, _), _):
        run = characterize(build, "--scheduler", address, "--points-per-deck", "8", wait=False)
        wait_for_entries(run, build)
        scheduler.kill()
        _, err = run.communicate(timeout=120)
    assert run.returncode == 1
    lines = err.strip().splitlines()
    assert lines[-2].startswith(f"iptherm: --scheduler {address}: the cluster lost a job")
    assert lines[-1].startswith(f"iptherm: {CORNER}: the run could not finish")
    assert not [line for line in lines if "Traceback" in line]
    assert not (build / LIBRARY).exists()


# CTRL-C
def test_ctrl_c_cancels_the_jobs_on_the_cluster(tmp_path, cluster, client):
    build = tmp_path / "stopped"

    # small decks keep the run going well past its first cache entry, so the signal lands inside it
    run = characterize(build, "--scheduler", cluster.scheduler_address, "--points-per-deck", "8", wait=False)
    wait_for_entries(run, build)
    os.killpg(run.pid, signal.SIGINT)
    _, err = run.communicate(timeout=60)
    assert run.returncode == 130

    cached = len(list((build / "cache").glob("*/*.json")))
    lines = err.strip().splitlines()
    assert lines[-1] == (f"iptherm: {CORNER}: stopped by SIGINT; {cached} jobs are in the cache under {build}, "
                         "and the next run resumes from them")
    assert not [line for line in lines if "Traceback" in line or "Error" in line]
    assert not (build / LIBRARY).exists() and not list(build.rglob(".*.json.*"))

    # a deck that a worker had started runs to its end, and nothing is queued after it
    for _ in range(MAX_POLLS):
        if not any(client.processing().values()) and not spice_in(build):
            break
        time.sleep(0.05)
    assert not any(client.processing().values())
    assert spice_in(build) == []
