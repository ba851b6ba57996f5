import importlib.util
import sys
from pathlib import Path

import pytest

PROJECT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

# package from this work tree
if str(PROJECT) not in sys.path:
    sys.path.insert(0, str(PROJECT))

from iptherm.kit import Kit  # noqa: E402


def load_script(path, name):
    """A script of bench/ as a module, for its functions."""
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def row(text, start):
    """Cells of the one table row of text that begins with start."""
    lines = [line for line in text.splitlines() if line.startswith(start)]
    assert len(lines) == 1, start
    return [cell.strip() for cell in lines[0].strip("|").split("|")]


@pytest.fixture
def kit():
    return Kit()


@pytest.fixture
def cases():
    return CASES
