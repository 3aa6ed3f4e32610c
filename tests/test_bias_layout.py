# Bias layout tests
"""Checks the drawn rampart_bias against the row template and the hardening rules, from its GDS."""

import klayout.db as db
import pytest
from support import ROOT, check_islands, check_pairs, check_pins, check_size, draw, region, um

from rampart.layout.schematic import read_devices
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
    check_islands(layout, top, 6)


def test_replica_islands_are_the_stage_islands(tmp_path, drawn):
    """Each of the four replica copies sits in an island of exactly BUF's load island."""
    _, layout, top = drawn
    _, buffer_layout, buffer_top = draw("rampart_buf_1", tmp_path)
    stage = {(um(box.width()), um(box.height())) for box in
             (island.bbox() for island in region(buffer_layout, buffer_top, "NWell").each())}
    print(f"bias: BUF's load islands are {stage} um")
    assert len(stage) == 1
    band = table().row
    replica = [island.bbox() for island in region(layout, top, "NWell").each()
               if um(island.bbox().bottom) >= band.band_bottom - 0.001]
    for box in replica:
        print(f"bias: island at x = {um(box.left)} in the band, {um(box.width())} by {um(box.height())} um")
    assert len(replica) == 4
    assert {(um(box.width()), um(box.height())) for box in replica} == stage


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


def test_tail_and_folding_sink_are_alike():
    """The amplifier's tail XM8 and the folding sources' sink XM6 are one size, so that the tail cannot
    outgrow the folding sources under mismatch (design review B2)."""
    devices = read_devices(BIAS, ROOT / "cells")
    tail, sink = devices["XM8"], devices["XM6"]
    print(f"bias: XM8 {tail.width} by {tail.length} um, XM6 {sink.width} by {sink.length} um")
    assert (tail.kind, tail.width, tail.length) == (sink.kind, sink.width, sink.length)
    assert tail.nets[1] == sink.nets[1] == "VBN"
