# Bias layout tests
"""Checks the drawn rampart_bias against the row template and the hardening rules, from its GDS."""

import klayout.db as db
import pytest
from support import check_islands, check_pairs, check_pins, check_size, draw, region, um

from rampart.rules import table

BIAS = "rampart_bias"
PINS = ("IREF", "VSWREF")


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """Draw the bias cell into a folder of the tests' own and read it back."""
    return draw(BIAS, tmp_path_factory.mktemp("bias"))


def test_size_is_whole_sites(drawn):
    _, layout, top = drawn
    check_size(layout, top)


def test_islands_stay_inside(drawn):
    _, layout, top = drawn
    check_islands(layout, top, 3)


def test_pair_halves_are_apart(drawn):
    path, _, _ = drawn
    check_pairs(path, BIAS, [("REP", "VSWREF")])


def test_pins_on_routing_tracks(drawn):
    _, layout, top = drawn
    check_pins(layout, top, PINS)


def test_replica_net_is_labelled(drawn):
    _, layout, top = drawn
    texts = top.shapes(layout.layer(*table().layer("Metal1.text")))
    labels = [shape.text for shape in texts.each() if shape.is_text() and shape.text.string == "REP"]
    assert len(labels) == 1, f"{len(labels)} labels REP"
    point = labels[0].trans.disp.to_p()
    print(f"bias: label REP at ({um(point.x)}, {um(point.y)})")
    assert not region(layout, top, "Metal1").interacting(db.Region(db.Box(point, point).enlarged(1, 1))).is_empty()
    assert region(layout, top, "Metal1.pin").interacting(db.Region(db.Box(point, point).enlarged(1, 1))).is_empty()
