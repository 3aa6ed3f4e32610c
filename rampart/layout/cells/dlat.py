# rampart_dlat_1 layout
"""Q follows D while CLK is high: the CLK pair on the tail, the D pair and the cross-coupled hold pair on its branches.

The upper row holds XM1, XM4, XM3 and XM2 from left to right. Q_N's island
is on the left and Q's on the right. Q_N rises from XM1 and XM3 straight
into its island, and so does Q from XM2. Q from XM4 crosses Q_N on a Metal2
lane above the bias tracks. The hold gates rise from their contacts, XM4's
on Q_N into the left island and XM3's on Q to the lane. S runs from XM1
straight down to XM5's drain and from XM2 along the low lane, below H, which
joins XM3, XM4 and XM6's drain on the high lane.
"""

from dataclasses import dataclass

from rampart.layout.devices import Device
from rampart.layout.draw import Box, Canvas
from rampart.layout.row import draw_row_frame
from rampart.layout.schematic import read_devices
from rampart.layout.stage import OUTPUT_PIN_BOTTOM, draw_loads, draw_output, draw_pin, join
from rampart.layout.tree import Tree, bottom_drain, cross, draw_tree, draw_upper, input_pin, output_tracks, rise, tie

NAME = "rampart_dlat_1"
SITES = 21


# Rails of the tree by their place in DLAT
RAILS = {"D": "D", "D_N": "D_N", "CLK": "CLK", "CLK_N": "CLK_N", "Q": "Q", "Q_N": "Q_N"}


@dataclass
class Latch:
    """The parts of a drawn latch that another cell's stage builds on."""

    ring_inner: Box
    data: Device
    tree: Tree


def draw(canvas, devices, rails, sites=SITES):
    """Draw the tree on a canvas, from the frame up, with the transistors and the rails in DLAT's places.

    A wider frame centres the tree's upper part and leaves room at both ends
    of the lower rows.
    """
    cell, ring_inner, _, _ = draw_row_frame(canvas, sites)

    # Loads, Q_N on the left
    load_inverse, load_true = draw_loads(canvas, cell, devices["XM8"], devices["XM9"])

    # Upper row
    first, second, third, fourth = output_tracks(canvas, (load_inverse, load_true), devices["XM1"],
                                                  devices["XM5"])
    xm1 = draw_upper(canvas, devices["XM1"], first, "left")
    xm4 = draw_upper(canvas, devices["XM4"], second, "right")
    xm3 = draw_upper(canvas, devices["XM3"], third, "left")
    xm2 = draw_upper(canvas, devices["XM2"], fourth, "right")

    # Clock pair and tail
    drain_x = bottom_drain(canvas.rules, first, devices["XM1"])
    tree = draw_tree(canvas, ring_inner, devices["XM5"], devices["XM6"], devices["XM7"], drain_x,
                     fourth, (rails["CLK"], rails["CLK_N"]))

    # S down to XM5's drain and along the low lane
    join(canvas, xm1.right, tree.bottom.left)
    tie(canvas, tree.low, [tree.bottom.left, xm2.left])

    # H on the high lane
    tie(canvas, tree.high, [xm4.left, xm3.right, tree.top.left])

    # Outputs up to the rings, Q from XM4 across the lane
    join(canvas, xm1.left, load_inverse.island.ring_outer)
    inverse_pin = draw_output(canvas, rails["Q_N"], xm3.left, load_inverse.island, third)
    join(canvas, xm2.right, load_true.island.ring_outer)
    true_pin = draw_pin(canvas, rails["Q"], second, OUTPUT_PIN_BOTTOM, xm4.right)

    # Hold gates, XM4's on Q_N into the left island and XM3's on Q to the lane
    hold_inverse = rise(canvas, xm4.gate_pad)
    join(canvas, hold_inverse, load_inverse.island.ring_outer)
    hold_true = rise(canvas, xm3.gate_pad)
    cross(canvas, [xm4.right, hold_true, xm2.right])

    # Inputs
    columns = [xm1.left, hold_inverse, xm4.right, xm3.left, hold_true, xm2.right, inverse_pin, true_pin]
    input_pin(canvas, rails["D"], [xm1], columns)
    input_pin(canvas, rails["D_N"], [xm2], columns)
    return Latch(ring_inner=ring_inner, data=xm1, tree=tree)


def build():
    canvas = Canvas(NAME)
    draw(canvas, read_devices(NAME), RAILS)
    return canvas
