# Three-stage cell layout tests
"""Checks the drawn FA and DFFR against the row template and the hardening rules, from their GDS, and the
Metal3 lanes that join their stages."""

import pytest
from support import check_islands, check_pairs, check_pins, check_size, draw, region

from rampart.layout.draw import Box, Canvas
from rampart.layout.stages import join_pads

# Each cell's width in sites
SITES = {"rampart_fa_1": 63, "rampart_dffr_1": 73}

# Each cell's signal ports, and the gate nets of its differential pairs
CELLS = {
    "rampart_fa_1": (("A", "A_N", "B", "B_N", "CI", "CI_N", "S", "S_N", "CO", "CO_N"),
                     [("A", "A_N"), ("A", "A_N"), ("B", "B_N"), ("X", "X_N"), ("X", "X_N"), ("CI", "CI_N"),
                      ("CI", "CI_N"), ("A", "A_N"), ("X", "X_N")]),
    "rampart_dffr_1": (("D", "D_N", "CLK", "CLK_N", "RST", "RST_N", "Q", "Q_N"),
                       [("D", "D_N"), ("RST", "RST_N"), ("DM", "DM_N"), ("M", "M_N"), ("CLK", "CLK_N"),
                        ("M", "M_N"), ("Q", "Q_N"), ("CLK", "CLK_N")]),
}


@pytest.fixture(scope="module", params=sorted(CELLS))
def drawn(request, tmp_path_factory):
    """Draw one cell into a folder of the tests' own and read it back."""
    name = request.param
    return (name, *draw(name, tmp_path_factory.mktemp(name)))


def test_width_is_whole_sites(drawn):
    name, _, layout, top = drawn
    check_size(layout, top, SITES[name])


def test_islands_stay_inside(drawn):
    _, _, layout, top = drawn
    check_islands(layout, top, 6)


def test_pair_drains_are_apart(drawn):
    name, path, _, _ = drawn
    check_pairs(path, name, CELLS[name][1])


def test_pins_on_routing_tracks(drawn):
    name, _, layout, top = drawn
    check_pins(layout, top, CELLS[name][0])


def test_one_tap_with_a_hole_for_each_stage(drawn):
    name, _, layout, top = drawn
    taps = region(layout, top, "Activ") - region(layout, top, "NWell").sized(1)
    rings = [polygon for polygon in taps.each() if polygon.holes()]
    print(f"layout: {name}: {len(rings)} tap polygons with holes, holes {[ring.holes() for ring in rings]}")
    assert len(rings) == 1
    assert rings[0].holes() == 3


def test_lanes_are_metal3_between_pads(drawn):
    name, _, layout, top = drawn
    lanes = region(layout, top, "Metal3")
    print(f"layout: {name}: {lanes.count()} Metal3 lanes, lowest at y = "
          f"{min(box.bottom for box in (lane.bbox() for lane in lanes.each())) * 0.001:.3f} um")
    assert lanes.count() >= 6
    for lane in lanes.each():
        box = lane.bbox()
        assert box.bottom * 0.001 >= 1.7 and box.top * 0.001 <= 5.0


# Lanes

def pad(x):
    return Box(x - 0.16, 4.90, x + 0.16, 5.50)


def test_two_nets_share_a_track_when_apart():
    canvas = Canvas("lanes")
    print("lanes: two nets far apart on one track, a third on its own")
    pads = {"P": [pad(0.72), pad(2.64)], "Q": [pad(5.52), pad(7.44)], "R": [pad(1.68), pad(6.48)]}
    found = join_pads(canvas, pads, {"P": 11, "Q": 11, "R": 9})
    print(f"lanes: {found}")
    assert found["R"] < found["P"] == found["Q"]


@pytest.mark.parametrize("order", [("P", "Q"), ("Q", "P")])
def test_two_nets_just_too_close_on_one_track_fail(order):
    canvas = Canvas("lanes")
    print(f"lanes: pads one track apart cannot share a track, given as {order}")
    pads = {"P": [pad(0.72), pad(2.64)], "Q": [pad(3.12), pad(5.04)]}
    with pytest.raises(ValueError, match="share the Metal3 track"):
        join_pads(canvas, pads, {order[0]: 10, order[1]: 10})


def test_two_nets_just_far_enough_share_a_track():
    canvas = Canvas("lanes")
    print("lanes: pads two tracks apart keep Metal3 spacing beyond both landings")
    pads = {"P": [pad(0.72), pad(2.64)], "Q": [pad(3.60), pad(5.04)]}
    found = join_pads(canvas, pads, {"P": 10, "Q": 10})
    assert found["P"] == found["Q"]


def test_a_net_with_one_pad_fails():
    canvas = Canvas("lanes")
    with pytest.raises(ValueError, match="nothing to join"):
        join_pads(canvas, {"P": [pad(0.72)]}, {"P": 11})


def test_a_pad_off_the_tracks_fails():
    canvas = Canvas("lanes")
    with pytest.raises(ValueError, match="no Metal2 track"):
        join_pads(canvas, {"P": [pad(0.72), Box(2.0, 4.9, 2.2, 5.5)]}, {"P": 11})
