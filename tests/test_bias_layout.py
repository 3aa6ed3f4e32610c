# Bias layout tests
"""Checks the drawn rampart_bias against the row template and the hardening rules, from its GDS."""

import klayout.db as db
import pytest
from support import ROOT, check_islands, check_pairs, check_pins, check_size, draw, region, um

from rampart.extract import read_islands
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
    check_islands(layout, top, 7)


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


def test_leakage_twin_has_the_capacitor_well(drawn):
    """The empty island on MA has the area and perimeter of the capacitor's well on VBP, so that the
    output mirror sees the same junction leakage on both sides at 125 C (design review P3)."""
    path, _, _ = drawn
    islands = {island.net: island for island in read_islands(path, BIAS) if island.net in ("MA", "VBP")}
    for net, island in sorted(islands.items()):
        print(f"bias: island on {net}: {island.area:.4f} um2, {island.perimeter:.4f} um")
    assert sorted(islands) == ["MA", "VBP"]
    assert islands["MA"].area == pytest.approx(islands["VBP"].area, rel=1e-9)
    assert islands["MA"].perimeter == pytest.approx(islands["VBP"].perimeter, rel=1e-9)


def test_replica_tails_are_the_stage_tail():
    """Each replica copy's tail and the VBN diode are the stage tail's size, so that every copy stays
    the stage's exact copy and the mirror is 1:1 (design review P1)."""
    stage = read_devices("rampart_buf_1", ROOT / "cells")["XM3"]
    devices = read_devices(BIAS, ROOT / "cells")
    for name in ("XM3", "XM25", "XM26", "XM27", "XM28"):
        device = devices[name]
        print(f"bias: {name} {device.width} by {device.length} um, BUF's tail {stage.width} by {stage.length} um")
        assert (device.kind, device.width, device.length) == (stage.kind, stage.width, stage.length)
