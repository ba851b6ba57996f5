import os
import subprocess
import sys
from pathlib import Path

import pytest

from iptherm.kit import Kit, KitError

PROJECT = Path(__file__).resolve().parent.parent


def test_no_pdk_root_names_it():
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    run = subprocess.run([sys.executable, "-c", "from iptherm.kit import Kit; Kit()"],
                         cwd=PROJECT, env=env, capture_output=True, text=True)
    assert run.returncode != 0
    last = run.stderr.strip().splitlines()[-1]
    assert last.startswith("iptherm.kit.KitError:")
    assert "PDK_ROOT" in last


def test_unknown_kit():
    with pytest.raises(KitError, match="kit nokit is not supported"):
        Kit("nokit")


def test_empty_pdk_root(tmp_path):
    with pytest.raises(KitError, match="not found under PDK_ROOT="):
        Kit(pdk_root=tmp_path)
