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

from rampart.layout.draw import Canvas
from rampart.layout.row import draw_row_frame
from rampart.layout.schematic import read_devices
from rampart.layout.stage import OUTPUT_PIN_BOTTOM, draw_loads, draw_output, draw_pin, join
from rampart.layout.tree import bottom_drain, cross, draw_tree, draw_upper, input_pin, output_tracks, rise, tie

NAME = "rampart_dlat_1"
SITES = 21


def build():
    canvas = Canvas(NAME)
    devices = read_devices(NAME)
    cell, ring_inner, _, _ = draw_row_frame(canvas, SITES)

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
                     fourth, ("CLK", "CLK_N"))

    # S down to XM5's drain and along the low lane
    join(canvas, xm1.right, tree.bottom.left)
    tie(canvas, tree.low, [tree.bottom.left, xm2.left])

    # H on the high lane
    tie(canvas, tree.high, [xm4.left, xm3.right, tree.top.left])

    # Outputs up to the rings, Q from XM4 across the lane
    join(canvas, xm1.left, load_inverse.island.ring_outer)
    inverse_pin = draw_output(canvas, "Q_N", xm3.left, load_inverse.island, third)
    join(canvas, xm2.right, load_true.island.ring_outer)
    true_pin = draw_pin(canvas, "Q", second, OUTPUT_PIN_BOTTOM, xm4.right)

    # Hold gates, XM4's on Q_N into the left island and XM3's on Q to the lane
    hold_inverse = rise(canvas, xm4.gate_pad)
    join(canvas, hold_inverse, load_inverse.island.ring_outer)
    hold_true = rise(canvas, xm3.gate_pad)
    cross(canvas, [xm4.right, hold_true, xm2.right])

    # Inputs
    columns = [xm1.left, hold_inverse, xm4.right, xm3.left, hold_true, xm2.right, inverse_pin, true_pin]
    input_pin(canvas, "D", [xm1], columns)
    input_pin(canvas, "D_N", [xm2], columns)
    return canvas
