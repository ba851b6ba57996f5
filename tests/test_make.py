import os
import subprocess
from pathlib import Path

import pytest

PROJECT = Path(__file__).resolve().parent.parent
FAKE = PROJECT / "tests" / "cases" / "fake_python.sh"


def make_libs(tmp_path, characterize, pending):
    calls = tmp_path / "calls"
    calls.touch()
    env = dict(os.environ, FAKE_CALLS=str(calls), FAKE_CHARACTERIZE_STATUS=str(characterize),
               FAKE_PENDING_STATUS=str(pending))
    run = subprocess.run(["make", "--no-print-directory", "-o", ".venv/ready", "libs", f"PYTHON={FAKE}",
                          "CORNERS=typ_1p20V_25C typ_0p90V_125C"],
                         cwd=PROJECT, env=env, capture_output=True, text=True)
    return run.returncode, calls.read_text().splitlines()


@pytest.mark.parametrize("characterize, pending, status, pending_run", [
    (0, 1, 0, False),
    (3, 0, 0, True),
    (3, 1, 2, True),
    (1, 0, 2, False),
    (2, 0, 2, False),
])
def test_libs_status(tmp_path, characterize, pending, status, pending_run):
    returncode, calls = make_libs(tmp_path, characterize, pending)
    assert returncode == status
    assert any("iptherm.pending" in call for call in calls) == pending_run
    runs = [call for call in calls if "iptherm.cli" in call]
    assert len(runs) == (2 if characterize in (0, 3) else 1)
