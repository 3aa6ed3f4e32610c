# Bias layout tests
"""Checks the drawn rampart_bias against the row template and the hardening rules, from its GDS."""

import klayout.db as db
import pytest

from rampart.layout.cells import GENERATORS
from rampart.rules import table

BIAS = "rampart_bias"
PINS = ("IREF", "VSWREF")


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """Draw the bias cell into a folder of the tests' own and read it back."""
    path = tmp_path_factory.mktemp("bias") / f"{BIAS}.gds"
    print(f"bias: drawing {BIAS} into {path}")
    GENERATORS[BIAS]().write(str(path))
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def region(drawn, name):
    layout, top = drawn
    return db.Region(top.begin_shapes_rec(layout.layer(*table().layer(name)))).merged()


def um(value):
    return round(value * 0.001, 3)


def test_size_is_whole_sites(drawn):
    row = table().row
    box = region(drawn, "prBoundary.boundary").bbox()
    sites = um(box.width()) / row.site_width
    print(f"bias: boundary {um(box.width())} by {um(box.height())} um, {sites:.3f} sites")
    assert box.left == 0 and box.bottom == 0
    assert abs(sites - round(sites)) < 1e-9
    assert um(box.height()) == row.height


def test_islands_stay_inside(drawn):
    row = table().row
    width = region(drawn, "prBoundary.boundary").bbox().width()
    islands = list(region(drawn, "NWell").each())
    print(f"bias: {len(islands)} NWell islands")
    assert len(islands) == 3
    for island in islands:
        box = island.bbox()
        print(f"bias: island from x = {um(box.left)} to {um(box.right)}, "
              f"y = {um(box.bottom)} to {um(box.top)}")
        assert um(box.left) >= row.island_inset
        assert um(width - box.right) >= row.island_inset


def test_pair_halves_are_apart(drawn):
    rules = table()

    # The pair's two NMOS gates are the only 2 by 2 um gates outside the wells
    gates = (region(drawn, "GatPoly") & region(drawn, "Activ")) - region(drawn, "NWell")
    pair = [gate for gate in gates.each()
            if um(gate.bbox().width()) == 2.0 and um(gate.bbox().height()) == 2.0]
    assert len(pair) == 2, f"found {len(pair)} gates of 2 by 2 um"
    active = region(drawn, "Activ")
    halves = [active.interacting(db.Region(gate)) for gate in pair]
    assert (halves[0] & halves[1]).is_empty(), "the pair's halves share one active"

    # Measure edge to edge, the nearest pair of points of the two actives
    first, second = halves[0].bbox(), halves[1].bbox()
    across = max(second.left - first.right, first.left - second.right, 0)
    along = max(second.bottom - first.top, first.bottom - second.top, 0)
    distance = (across ** 2 + along ** 2) ** 0.5
    print(f"bias: the pair's actives are {um(distance)} um apart, the rule is {rules.hardening.pair_spacing}")
    assert um(distance) >= rules.hardening.pair_spacing


def test_pins_on_routing_tracks(drawn):
    rules = table()
    row = rules.row
    pitch = rules.kit.pitch("Metal2")
    layout, top = drawn
    texts = top.shapes(layout.layer(*rules.layer("Metal1.text")))
    pins = region(drawn, "Metal1.pin")
    lowest_track = row.vbn_track_y - row.track_width / 2
    for name in PINS:
        labels = [shape.text for shape in texts.each() if shape.is_text() and shape.text.string == name]
        assert len(labels) == 1, f"{len(labels)} labels {name}"
        point = labels[0].trans.disp.to_p()
        shapes = [pin for pin in pins.each() if pin.bbox().contains(point)]
        assert len(shapes) == 1, f"no Metal1.pin under the label {name}"
        box = shapes[0].bbox()
        centre = um(box.center().x)
        print(f"bias: pin {name} from x = {um(box.left)} to {um(box.right)}, "
              f"y = {um(box.bottom)} to {um(box.top)}")
        assert um(box.width()) >= 0.32
        assert abs((centre - pitch / 2) / pitch - round((centre - pitch / 2) / pitch)) < 1e-6
        assert um(box.top) <= 5.50 < lowest_track


def test_replica_net_is_labelled(drawn):
    layout, top = drawn
    texts = top.shapes(layout.layer(*table().layer("Metal1.text")))
    labels = [shape.text for shape in texts.each() if shape.is_text() and shape.text.string == "REP"]
    assert len(labels) == 1, f"{len(labels)} labels REP"
    point = labels[0].trans.disp.to_p()
    print(f"bias: label REP at ({um(point.x)}, {um(point.y)})")
    assert not region(drawn, "Metal1").interacting(db.Region(db.Box(point, point).enlarged(1, 1))).is_empty()
    assert region(drawn, "Metal1.pin").interacting(db.Region(db.Box(point, point).enlarged(1, 1))).is_empty()
