from pathlib import Path

import pytest

from iptherm import libread
from iptherm.kit import release_corners
from iptherm.liberty import library_name

LIB = Path(__file__).resolve().parent.parent / "lib"


# RELEASE
@pytest.mark.parametrize("corner", sorted(release_corners()))
def test_every_input_of_the_release_has_its_arc(corner):
    # OpenSTA drops every path through an input with no arc, and says nothing
    library = libread.read(LIB / f"{library_name(corner)}.lib")
    assert libread.inputs_without_arcs(library) == []


# THE CHECK ITSELF
def two_cells(drop=None):
    text = """library (test) {
  cell (inv) {
    pin (A) { direction : input; }
    pin (Y) { direction : output; timing () { related_pin : "A"; } }
  }
  cell (nand) {
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (Y) { direction : output;
      timing () { related_pin : "A"; }
      timing () { related_pin : "B"; }
    }
  }
}
"""
    if drop:
        text = text.replace(f'timing () {{ related_pin : "{drop}"; }}', "", 1)
    return libread.parse(text)


def test_complete_cells_pass():
    assert libread.inputs_without_arcs(two_cells()) == []


@pytest.mark.parametrize("drop, missing", [("A", ("inv", "A")), ("B", ("nand", "B"))])
def test_input_without_arc_is_named(drop, missing):
    assert libread.inputs_without_arcs(two_cells(drop)) == [missing]


def test_garbled_library_fails():
    with pytest.raises(libread.LibertyError):
        libread.parse("library (test) { cell (inv) { pin (A) { direction : input; }")
