import shutil
from pathlib import Path

import pytest

from iptherm import engine
from iptherm.engine import Job, inputs_digest, job_key, render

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
    assert inputs_digest(kit, sources=sources) == inputs_digest(kit, sources=sources)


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
    assert job_key(job(), DIGEST) == job_key(job(), DIGEST)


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
