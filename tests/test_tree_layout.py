# Two-level cell layout tests
"""Checks the drawn AND2, OR2, XOR2 and DLAT against the row template and the hardening rules, from their GDS."""

import pytest
from support import check_islands, check_pairs, check_pins, check_size, draw

SITES = 21

# Each cell's signal ports, and the gate nets of its differential pairs
CELLS = {
    "rampart_and2_1": (("A", "A_N", "B", "B_N", "Y", "Y_N"),
                       [("A", "A_N"), ("B", "B_N")]),
    "rampart_or2_1": (("A", "A_N", "B", "B_N", "Y", "Y_N"),
                      [("A", "A_N"), ("B", "B_N")]),
    "rampart_xor2_1": (("A", "A_N", "B", "B_N", "Y", "Y_N"),
                       [("A", "A_N"), ("A", "A_N"), ("B", "B_N")]),
    "rampart_dlat_1": (("D", "D_N", "CLK", "CLK_N", "Q", "Q_N"),
                       [("D", "D_N"), ("Q", "Q_N"), ("CLK", "CLK_N")]),
}


@pytest.fixture(scope="module", params=sorted(CELLS))
def drawn(request, tmp_path_factory):
    """Draw one cell into a folder of the tests' own and read it back."""
    name = request.param
    return (name, *draw(name, tmp_path_factory.mktemp(name)))


def test_width_is_whole_sites(drawn):
    _, _, layout, top = drawn
    check_size(layout, top, SITES)


def test_islands_stay_inside(drawn):
    _, _, layout, top = drawn
    check_islands(layout, top, 2)


def test_pair_drains_are_apart(drawn):
    name, path, _, _ = drawn
    check_pairs(path, name, CELLS[name][1])


def test_pins_on_routing_tracks(drawn):
    name, _, layout, top = drawn
    check_pins(layout, top, CELLS[name][0])
