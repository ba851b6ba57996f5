import ctypes
import hashlib
import inspect
import json
import os
import re
import resource
import shutil
import signal
import socket
import subprocess
import sys
import tempfile
import threading
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from . import measure, raw
from .kit import PROJECT, REFERENCE_CORNER

DECKS = Path(__file__).resolve().parent / "decks"
ERROR_LINE = re.compile(r"^\s*(error\b|.*\berror:|.*timestep too small|.*singular matrix|.*could not find)", re.I)
TIMESTEP_LINE = re.compile(r".*timestep too small", re.I)
TRAN_STOP = re.compile(r"^\s*tran\s+\S+\s+(\S+)", re.M)
END_OF_WINDOW = 1e-9    # relative; how close to its stop an aborted transient must have come


class EngineError(RuntimeError):
    pass


@dataclass
class Job:
    kind: str      # measurement in measure.MEASURES
    label: str     # cell/corner/what, for messages
    deck: str      # rendered deck text
    points: list   # one measurement spec per raw file p<k>.raw
    thresholds: dict = field(default_factory=dict)


def write_atomic(path, text):
    """Write through a temporary file in the same folder, so a killed run leaves no half file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle = tempfile.NamedTemporaryFile("w", dir=path.parent, prefix=f".{path.name}.", delete=False)
    try:
        with handle:
            handle.write(text)
        os.chmod(handle.name, 0o644)
        os.replace(handle.name, path)
    except BaseException:
        Path(handle.name).unlink(missing_ok=True)
        raise


def render(template, **values):
    text = (DECKS / f"{template}.sp").read_text()
    return Template(text).substitute(values)


def ngspice_version():
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    if result.returncode != 0:
        raise EngineError("ngspice -v failed; is ngspice on PATH?")
    return result.stdout.strip()


MEASURE_SOURCES = (Path(__file__).resolve().parent / "raw.py", Path(__file__).resolve().parent / "measure.py")


def inputs_digest(kit, sources=MEASURE_SOURCES):
    """Digest of everything outside the deck text that a result depends on."""
    digest = hashlib.sha256()
    files = list(kit.model_files) + [kit.netlist, kit.spiceinit] + list(kit.osdi_files)
    files += list(sources)
    for path in files:
        digest.update(Path(path).name.encode())
        digest.update(Path(path).read_bytes())
    digest.update(ngspice_version().encode())
    return digest.hexdigest()


def kit_digest(kit, digest):
    """Digest of the job inputs and of the kit files that decide a cell's result beyond its jobs."""
    total = hashlib.sha256(digest.encode())
    for path in (kit.verilog, kit.udp, kit.lef, kit.liberty(REFERENCE_CORNER)):
        total.update(Path(path).name.encode())
        total.update(Path(path).read_bytes())
    return total.hexdigest()


def job_key(job, digest):
    text = json.dumps({"kind": job.kind, "deck": job.deck, "points": job.points,
                       "thresholds": job.thresholds, "inputs": digest}, sort_keys=True)
    return hashlib.sha256(text.encode()).hexdigest()


def reached_stop(times, stop):
    """True where a transient's last time point lies at its stop, to END_OF_WINDOW."""
    return len(times) > 0 and float(times[-1]) >= stop * (1 - END_OF_WINDOW)


# PARENT DEATH
PR_SET_PDEATHSIG = 1
_libc = ctypes.CDLL(None, use_errno=True)


def end_with_parent(signum):
    """Have the kernel send signum to this process when its parent ends, however it ends."""
    parent = os.getppid()
    if _libc.prctl(PR_SET_PDEATHSIG, int(signum), 0, 0, 0) != 0:
        raise OSError(ctypes.get_errno(), "prctl(PR_SET_PDEATHSIG) failed")
    if os.getppid() != parent:
        os._exit(1)


# WORKER
_run_root = None
_spice = None     # the ngspice run under way
_folder_lock = threading.Lock()


def _end_worker(signum, frame):
    # no wait here: the handler can run inside Popen.wait, which holds the lock that wait takes
    if _spice is not None:
        try:
            os.kill(_spice.pid, signal.SIGKILL)
        except ProcessLookupError:
            pass
    os._exit(128 + signum)


def _start_worker(run_root):
    global _run_root

    # Ctrl-C reaches the whole process group, and only the main process acts on it
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    signal.signal(signal.SIGTERM, _end_worker)
    end_with_parent(signal.SIGTERM)
    _run_root = Path(run_root) / f"worker-{os.getpid()}"
    _run_root.mkdir(parents=True, exist_ok=True)


def _spice_child():
    os.setsid()
    end_with_parent(signal.SIGKILL)


def run_spice(folder, env, log):
    """ngspice on deck.sp in folder, in a session of its own that ends with this worker."""
    global _spice
    with open(log, "w") as handle:
        _spice = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, stdout=handle,
                                  stderr=subprocess.STDOUT, preexec_fn=_spice_child)
        try:
            return _spice.wait()
        finally:
            _spice = None


def worker_folder(runs):
    """Run folder of this process where no pool initializer named one, as in a Dask worker.

    The host is in the name because the workers of a cluster share the build folder and their process ids can
    collide.
    """
    return Path(runs) / f"worker-{socket.gethostname()}-{os.getpid()}"


def run_job(job, spiceinit, env, failed_root, keep_raw=False, folder=None, runs=None):
    folder = Path(folder or _run_root or worker_folder(runs))

    # a Dask worker started with more than one thread would otherwise run two decks in one folder
    with _folder_lock:
        return _run_in_folder(folder, job, spiceinit, env, failed_root, keep_raw)


def _run_in_folder(folder, job, spiceinit, env, failed_root, keep_raw):
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("p*.raw"):
        old.unlink()
    shutil.copyfile(spiceinit, folder / ".spiceinit")
    deck = folder / "deck.sp"
    deck.write_text(job.deck)
    log = folder / "run.log"
    started = time.process_time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    returncode = run_spice(folder, env, log)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice_seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    def fail(reason):
        keep = Path(failed_root) / re.sub(r"[^\w.-]+", "_", job.label)
        keep.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(deck, keep / "deck.sp")
        shutil.copyfile(log, keep / "run.log")
        shutil.copyfile(folder / ".spiceinit", keep / ".spiceinit")
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-12:])
        raise EngineError(f"{job.label}: {reason}\ndeck: {keep / 'deck.sp'}\n{tail}")

    if returncode != 0:
        fail(f"ngspice exited with {returncode}")
    errors = [line for line in log.read_text(errors="replace").splitlines() if ERROR_LINE.match(line)]
    stops = None
    if errors and all(TIMESTEP_LINE.match(line) for line in errors):
        # ngspice can round its way to a last step of 1e-22 s at the stop time and abort the
        # transient there; the raw file is then whole, which each point is checked for below
        stops = [float(value) for value in TRAN_STOP.findall(job.deck)]
        if len(stops) != len(job.points):
            fail(f"ngspice log has an error: {errors[0].strip()}")
    elif errors:
        fail(f"ngspice log has an error: {errors[0].strip()}")

    measured = []
    for number, spec in enumerate(job.points):
        path = folder / f"p{number}.raw"
        try:
            wave = raw.read_raw(path)
            if stops and not reached_stop(wave["time"], stops[number]):
                fail(f"ngspice log has an error: {errors[0].strip()}; point {number} ended at "
                     f"{wave['time'][-1]:.6e} s, short of its stop {stops[number]:.6e} s")
            value = measure.MEASURES[job.kind](wave, spec, job.thresholds)
        except (raw.RawError, measure.MeasureError) as error:
            fail(f"point {number}: {error}")
        measured.append(value)
        if not keep_raw:
            path.unlink()
    return {"points": measured, "spice_seconds": spice_seconds,
            "python_seconds": time.process_time() - started}


def worker_facts(env, paths):
    """The ngspice version that a Dask worker runs with env, and which of paths it cannot read."""
    try:
        result = subprocess.run(["ngspice", "-v"], env=env, capture_output=True, text=True)
        version = result.stdout.strip() if result.returncode == 0 else None
    except OSError:
        version = None
    missing = [path for path in paths if not os.access(path, os.R_OK)]
    return {"ngspice": version, "missing": missing}


class Engine:
    """Runs jobs on a pool of worker processes, each in its own run folder, with a result cache."""

    def __init__(self, kit, build=None, workers=None, keep_raw=False, executor=None):
        self.kit = kit
        self.build = Path(build or PROJECT / "build")
        self.cache = self.build / "cache"
        self.failed = self.build / "failed"
        self.runs = self.build / "run"
        self.workers = workers or len(os.sched_getaffinity(0))
        self.keep_raw = keep_raw
        self.env = kit.environment()
        self.digest = inputs_digest(kit)
        self.kit_digest = kit_digest(kit, self.digest)
        self.executor = executor
        self.stats = {"jobs": 0, "cached": 0, "shared": 0, "points": 0, "spice_seconds": 0.0, "python_seconds": 0.0}

    def __enter__(self):
        if self.executor is None:
            self.executor = ProcessPoolExecutor(max_workers=self.workers, initializer=_start_worker,
                                                initargs=(str(self.runs),))
        return self

    def __exit__(self, kind, error, trace):
        if kind is None:
            self.executor.shutdown()
        else:
            self.stop()

    def stop(self):
        """End the workers and their ngspice runs now, and remove the workers' run folders.

        Another executor, such as a Dask client's, only cancels the jobs that have not started. A deck that a
        Dask worker has started runs to its end and its result is dropped, and the worker keeps its run folder.
        """
        processes = list((getattr(self.executor, "_processes", None) or {}).values())
        if "cancel_futures" in inspect.signature(self.executor.shutdown).parameters:
            self.executor.shutdown(wait=False, cancel_futures=True)
        else:
            # distributed's ClientExecutor cancels every job that it holds on shutdown(wait=False)
            self.executor.shutdown(wait=False)
        for process in processes:
            if process.is_alive():
                process.terminate()
        for process in processes:
            process.join()
            shutil.rmtree(self.runs / f"worker-{process.pid}", ignore_errors=True)

    def _cache_path(self, key):
        return self.cache / key[:2] / f"{key}.json"

    def _cached(self, path, job):
        """Points of a cache entry, or None; a damaged entry is named and run again."""
        if not path.exists():
            return None
        try:
            points = json.loads(path.read_text())["points"]
            if not isinstance(points, list) or len(points) != len(job.points):
                raise ValueError(f"{len(points)} points where the job has {len(job.points)}")
        except (ValueError, KeyError, TypeError, OSError) as error:
            print(f"iptherm: damaged cache entry {path} ({error}); running {job.label} again", file=sys.stderr)
            return None
        return points

    def run(self, jobs, return_errors=False):
        """Measured points of every job, in order.

        A failed job raises, or with return_errors stands in the list as its EngineError.
        """
        results = [None] * len(jobs)
        futures, running = {}, {}
        for index, job in enumerate(jobs):
            key = job_key(job, self.digest)
            path = self._cache_path(key)
            points = self._cached(path, job)
            if points is not None:
                results[index] = points
                self.stats["cached"] += 1
                continue

            # a job asked for twice in one call runs once
            if key not in running:
                running[key] = self.executor.submit(run_job, job, str(self.kit.spiceinit), self.env,
                                                    str(self.failed), self.keep_raw, runs=str(self.runs))
            futures[index] = (running[key], path)
        done = set()
        for index, (future, path) in futures.items():
            try:
                outcome = future.result()
            except EngineError as error:
                if not return_errors:
                    raise
                results[index] = error
                continue
            results[index] = outcome["points"]
            if id(future) in done:
                self.stats["shared"] += 1
                continue
            done.add(id(future))
            write_atomic(path, json.dumps({"label": jobs[index].label, "points": outcome["points"]}))
            self.stats["jobs"] += 1
            self.stats["points"] += len(jobs[index].points)
            self.stats["spice_seconds"] += outcome["spice_seconds"]
            self.stats["python_seconds"] += outcome["python_seconds"]
        return results
