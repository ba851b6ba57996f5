from pathlib import Path

import pytest

from conftest import load_script

PROJECT = Path(__file__).resolve().parent.parent
SCRIPT = PROJECT / "bench" / "ci.py"
CORNERS = ["typ_1p20V_25C", "typ_0p90V_125C", "slow_1p08V_m40C"]


@pytest.fixture(scope="module")
def ci():
    return load_script(SCRIPT, "bench_ci")


def timeline(drop=None, swap=False):
    lines = [(1.0, "python3 -m venv .venv\n"),
             (300.0, "359 passed, 1 xfailed in 47.31s\n"),
             (320.0, "iptherm: typ_1p20V_25C: sg13g2_inv_1 A 12x12 after 3 rounds; 1 of 16 arcs done, 15 left\n"),
             (900.0, "typ_1p20V_25C: 7 cells in /tmp/x/build/lib/iptherm_sg13g2_typ_1p20V_25C.lib\n"),
             (1500.0, "typ_0p90V_125C: 7 cells in /tmp/x/build/lib/iptherm_sg13g2_typ_0p90V_125C.lib\n"),
             (2100.0, "slow_1p08V_m40C: 7 cells in /tmp/x/build/lib/iptherm_sg13g2_slow_1p08V_m40C.lib\n"),
             (2110.0, "mos_tt: build/device/tt.json\n"),
             (2300.0, "crossover tt: build/crossover/tt.json\n"),
             (2310.0, "kfactor typ_1p20V_25C: build/lib/iptherm_sg13g2_typ_1p20V_25C_k.lib, range 5 C and 1.25%\n"),
             (2320.0, "pass  define_corners over 12 corners\n"),
             (2400.0, "replay: 18 paths, worst error 4.12% against 10%\n"),
             (2500.0, "SIGNOFF OPEN\n"),
             (2505.0, "SIGNOFF PASS\n"),
             (2510.0, "pending: 17 rows, clean\n")]
    if swap:
        lines[3], lines[4] = (900.0, lines[4][1]), (1500.0, lines[3][1])
    return [entry for entry in lines if drop is None or drop not in entry[1]]


# PHASES
def test_phases_from_timeline(ci):
    rows, total, verdict = ci.phases(timeline(), CORNERS)
    assert [name for name, _, _ in rows] == ["setup and unit tests", "characterisation at typ_1p20V_25C",
                                             "characterisation at typ_0p90V_125C",
                                             "characterisation at slow_1p08V_m40C",
                                             "device study", "crossover study", "k factor fit", "timing flow",
                                             "path replay", "signoff run", "k signoff run", "pending list"]
    assert [seconds for _, _, seconds in rows] == [300.0, 600.0, 600.0, 600.0, 10.0, 190.0, 10.0, 10.0, 80.0, 100.0,
                                                   5.0, 5.0]
    assert total == 2510.0
    assert verdict == "SIGNOFF OPEN and SIGNOFF PASS"


@pytest.mark.parametrize("drop, phase", [("typ_0p90V_125C: 7 cells", "typ_0p90V_125C"),
                                         ("SIGNOFF", "signoff"), ("passed", "unit tests"),
                                         ("mos_tt:", "device study"), ("crossover tt:", "crossover study"),
                                         ("define_corners over", "timing flow"), ("replay:", "path replay"),
                                         ("kfactor", "k factor fit"), ("SIGNOFF PASS", "k signoff run")])
def test_missing_phase_fails(ci, drop, phase):
    with pytest.raises(ci.CiError, match=phase):
        ci.phases(timeline(drop), CORNERS)


def test_corners_out_of_order_fail(ci):
    with pytest.raises(ci.CiError, match="out of order"):
        ci.phases(timeline(swap=True), CORNERS)


def test_garbled_corner_line_fails(ci):
    lines = [(s, "typ_1p20V_25C: seven cells in somewhere\n" if "typ_1p20V_25C: 7" in line else line)
             for s, line in timeline()]
    with pytest.raises(ci.CiError, match="typ_1p20V_25C"):
        ci.phases(lines, CORNERS)


def test_empty_output_fails(ci):
    with pytest.raises(ci.CiError, match="no output"):
        ci.phases([], CORNERS)


# SECTION
@pytest.mark.parametrize("seconds, word", [(3600.0, "within"), (3601.0, "over")])
def test_limit_at_sixty_minutes(ci, seconds, word):
    lines = ci.section([("setup and unit tests", "1 passed", seconds)], seconds, "SIGNOFF OPEN", "abc1234",
                       "0,1", "2026-12-23")
    assert f"{word} CI's 60 minutes" in "\n".join(lines)


def test_section_replaced_in_place(ci):
    text = "# Bench\n\n## A\n\none\n\n## CI time, measured\n\nold\n\n## B\n\ntwo\n"
    new = ci.replace_section(text, ci.HEADING, [ci.HEADING, "", "new", ""])
    assert new == "# Bench\n\n## A\n\none\n\n## CI time, measured\n\nnew\n\n## B\n\ntwo\n"
    assert ci.section_of(new, ci.HEADING) == [ci.HEADING, "", "new", ""]


def test_section_appended_where_absent(ci):
    new = ci.replace_section("# Bench\n\n## A\n\none\n", ci.HEADING, [ci.HEADING, "", "new", ""])
    assert new.endswith("one\n\n## CI time, measured\n\nnew\n")
    assert ci.section_of("# Bench\n", ci.HEADING) == []
