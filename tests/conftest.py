import sys
from pathlib import Path

import pytest

PROJECT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

# package from this work tree
if str(PROJECT) not in sys.path:
    sys.path.insert(0, str(PROJECT))

from iptherm.kit import Kit  # noqa: E402


@pytest.fixture
def kit():
    return Kit()


@pytest.fixture
def cases():
    return CASES
