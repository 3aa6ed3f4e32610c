# rampart_and2_1 layout
"""Y = A & B: the B pair on the tail, and the A pair stacked on its B branch.

The A pair stands on the upper row's third and fourth output tracks, Y_N's
island on the left and Y's on the right. N joins the A pair's sources and
XM3's drain on the high lane. Y runs from XM2's drain up into its island and
down to XM4's drain along the low lane. OR2 is the same tree with every rail
exchanged, so draw() takes the names of the rails, and DFFR's gate stage
is the same tree again.
"""

from rampart.layout.draw import Canvas
from rampart.layout.row import draw_row_frame
from rampart.layout.schematic import read_devices
from rampart.layout.stage import draw_loads, draw_output
from rampart.layout.tree import bottom_drain, draw_tree, draw_upper, input_pin, output_tracks, tie

NAME = "rampart_and2_1"
SITES = 21

# Rails of the tree by their place in AND2
RAILS = {"A": "A", "A_N": "A_N", "B": "B", "B_N": "B_N", "Y": "Y", "Y_N": "Y_N"}


def draw(canvas, devices, rails):
    """Draw the tree on a canvas, from the frame up, with the transistors and the rails in AND2's places."""
    cell, ring_inner, _, _ = draw_row_frame(canvas, SITES)

    # Loads, AND2's Y_N on the left
    load_inverse, load_true = draw_loads(canvas, cell, devices["XM6"], devices["XM7"])

    # A pair
    first, _, third, fourth = output_tracks(canvas, (load_inverse, load_true), devices["XM1"], devices["XM4"])
    xm1 = draw_upper(canvas, devices["XM1"], third, "left")
    xm2 = draw_upper(canvas, devices["XM2"], fourth, "right")

    # B pair and tail
    drain_x = bottom_drain(canvas.rules, first, devices["XM1"])
    tree = draw_tree(canvas, ring_inner, devices["XM4"], devices["XM3"], devices["XM5"], drain_x,
                     fourth, (rails["B_N"], rails["B"]))

    # N on the high lane
    tie(canvas, tree.high, [xm1.right, xm2.left, tree.top.left])

    # Outputs up to the rings, AND2's Y also down to XM4's drain
    inverse_pin = draw_output(canvas, rails["Y_N"], xm1.left, load_inverse.island, third)
    true_pin = draw_output(canvas, rails["Y"], xm2.right, load_true.island, fourth)
    tie(canvas, tree.low, [tree.bottom.left, xm2.right])

    # Inputs
    columns = [xm1.left, xm2.right, inverse_pin, true_pin]
    input_pin(canvas, rails["A"], [xm1], columns)
    input_pin(canvas, rails["A_N"], [xm2], columns)
    return canvas


def build():
    return draw(Canvas(NAME), read_devices(NAME), RAILS)
