import json

import pytest

from conftest import PROJECT, load_script


@pytest.fixture(scope="module")
def bench():
    return load_script(PROJECT / "bench" / "crossover.py", "bench_crossover")


STATS = {"jobs": 1500, "cached": 60, "shared": 40, "points": 22000, "spice_seconds": 300.5, "python_seconds": 12.0}


def test_section_gives_both_runs(bench):
    runs = [(230.0, 410.0, STATS), (2.0, 2.1, dict(STATS, jobs=0, cached=1560, shared=0, points=0, spice_seconds=0.0))]
    lines = bench.section(runs, "abc1234", "0,1", "2026-12-23")
    assert lines[0] == bench.HEADING
    assert "| empty cache | 230.0 | 410.0 | 1500 | 22000 | 60 | 40 | 300.5 |" in lines
    assert "| cached | 2.0 | 2.1 | 0 | 0 | 1560 | 0 | 0.0 |" in lines
    assert "The study adds 3.8 minutes of wall time and 6.8 CPU-minutes to CI." in lines


@pytest.mark.parametrize("text", [None, "{", json.dumps({"figures": {}}), json.dumps({"stats": {"jobs": 1}})],
                         ids=["missing", "garbled", "no-stats", "short-stats"])
def test_result_without_stats_fails(bench, tmp_path, text):
    path = tmp_path / "tt.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(bench.CrossoverBenchError):
        bench.stats_of(path)
