import json
import os
import shutil
from concurrent.futures import Future
from pathlib import Path

import pytest

from iptherm import engine
from iptherm.engine import Engine, Job, inputs_digest, job_key, render, write_atomic

PACKAGE = Path(engine.__file__).resolve().parent
DIGEST = "0" * 64


@pytest.fixture
def sources(tmp_path):
    copies = []
    for name in ("raw.py", "measure.py"):
        copy = tmp_path / name
        shutil.copyfile(PACKAGE / name, copy)
        copies.append(copy)
    return copies


def job(process="tt", temp=25, vdd=1.2):
    deck = render("transition", cell="sg13g2_inv_1", corner="corner", process=process, temp=f"{temp:g}",
                  vdd=f"{vdd:g}", pin="A", state="none", sides="", input="a", output="y",
                  nodes="a vdd vss y", points="tran 1e-12 1e-9")
    spec = {"input": "a", "output": "y", "vdd": vdd, "edge": "rise", "sense": -1, "t0": 5e-11,
            "load": 1e-14, "leakage_before": 1e-9, "leakage_after": 2e-9}
    return Job("transition", "sg13g2_inv_1/corner/A/none", deck, [spec], {"slew_derate_from_library": 1.0})


# INPUT DIGEST
def test_digest_same_inputs(kit, sources):
    first = inputs_digest(kit, sources=sources)
    assert inputs_digest(kit, sources=sources) == first
    sources[0].write_text(sources[0].read_text() + "\n")
    assert inputs_digest(kit, sources=sources) != first


def test_digest_copies_match_package(kit, sources):
    assert inputs_digest(kit, sources=sources) == inputs_digest(kit)


def test_digest_follows_one_byte_of_measure(kit, sources):
    before = inputs_digest(kit, sources=sources)
    text = sources[1].read_bytes()
    position = text.index(b"SETTLE_FRACTION = 0.01")
    sources[1].write_bytes(text[:position] + b"#" + text[position + 1:])
    assert inputs_digest(kit, sources=sources) != before


def test_digest_follows_spiceinit(kit, sources, tmp_path):
    before = inputs_digest(kit, sources=sources)
    copy = tmp_path / "same" / ".spiceinit"
    copy.parent.mkdir()
    shutil.copyfile(kit.spiceinit, copy)
    kit.spiceinit = copy
    kit.__dict__.pop("osdi_files", None)
    assert inputs_digest(kit, sources=sources) == before

    copy.write_text(copy.read_text() + "option klu\n")
    kit.__dict__.pop("osdi_files", None)
    assert inputs_digest(kit, sources=sources) != before


# JOB KEY
def test_key_same_job():
    first = job_key(job(), DIGEST)
    assert job_key(job(), DIGEST) == first
    assert job_key(job(temp=25.5), DIGEST) != first


@pytest.mark.parametrize("other", [{"temp": 125}, {"process": "ss"}, {"vdd": 0.9}],
                         ids=["temp", "process", "vdd"])
def test_key_other_corner(other):
    first, second = job(), job(**other)
    assert first.deck != second.deck
    assert job_key(first, DIGEST) != job_key(second, DIGEST)


def test_key_other_thresholds_and_points():
    first = job()
    derated = job()
    derated.thresholds = {"slew_derate_from_library": 0.5}
    heavier = job()
    heavier.points = [dict(heavier.points[0], load=2e-14)]
    assert job_key(derated, DIGEST) != job_key(first, DIGEST)
    assert job_key(heavier, DIGEST) != job_key(first, DIGEST)


def test_key_other_inputs():
    assert job_key(job(), DIGEST) != job_key(job(), "1" + DIGEST[1:])


# DAMAGED ENTRIES
class Stub:
    """Executor that answers every job with fixed points and counts the jobs."""

    def __init__(self):
        self.submitted = 0

    def submit(self, function, job, *args, **options):
        self.submitted += 1
        future = Future()
        future.set_result({"points": [{"delay": 1.5e-11}] * len(job.points),
                           "spice_seconds": 0.0, "python_seconds": 0.0})
        return future

    def shutdown(self, **options):
        pass


@pytest.fixture
def stub_engine(kit, tmp_path):
    stub = Stub()
    with Engine(kit, build=tmp_path / "build", workers=1, executor=stub) as running:
        yield running, stub


def entry(running, item):
    return running._cache_path(job_key(item, running.digest))


def test_entry_written_then_hit(stub_engine):
    running, stub = stub_engine
    first = running.run([job()])
    assert running.run([job()]) == first
    assert (stub.submitted, running.stats["cached"]) == (1, 1)
    assert not [p for p in entry(running, job()).parent.iterdir() if p.name.startswith(".")]


def test_same_job_twice_in_one_call_runs_once(stub_engine):
    running, stub = stub_engine
    other = Job("transition", "b", "* other deck", [{"a": 2}])
    results = running.run([job(), other, job()])
    assert results[0] == results[2] and len(results[1]) == 1
    assert (stub.submitted, running.stats["jobs"], running.stats["shared"], running.stats["cached"]) == (2, 2, 1, 0)


@pytest.mark.parametrize("damage", ["half", "empty", "no_points", "wrong_count", "not_a_list"])
def test_damaged_entry_named_and_run_again(stub_engine, capsys, damage):
    running, stub = stub_engine
    running.run([job()])
    path = entry(running, job())
    whole = path.read_text()
    path.write_text({"half": whole[:len(whole) // 2], "empty": "",
                     "no_points": json.dumps({"label": "x"}),
                     "wrong_count": json.dumps({"points": [1, 2]}),
                     "not_a_list": json.dumps([1])}[damage])

    points = running.run([job()])
    assert points == [[{"delay": 1.5e-11}]]
    assert stub.submitted == 2
    err = capsys.readouterr().err
    assert "damaged cache entry" in err and str(path) in err
    assert json.loads(path.read_text())["points"] == points[0]


def test_killed_write_keeps_old_entry(tmp_path, monkeypatch):
    path = tmp_path / "entry.json"
    write_atomic(path, "old")

    def killed(source, target):
        raise KeyboardInterrupt

    monkeypatch.setattr(os, "replace", killed)
    with pytest.raises(KeyboardInterrupt):
        write_atomic(path, "new")
    assert path.read_text() == "old"
    assert [p.name for p in tmp_path.iterdir()] == ["entry.json"]
