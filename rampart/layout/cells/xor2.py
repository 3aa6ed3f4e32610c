# rampart_xor2_1 layout
"""Y = A ^ B: the B pair on the tail, and an A pair on each of its branches, crossed over to the outputs.

The upper row holds XM1, XM3, XM4 and XM2 from left to right, so that the
gates of each input lie side by side and join above the row. Y's island is
on the left and Y_N's on the right. Y rises from XM1 and XM4 straight into
its island, and so does Y_N from XM2. Y_N from XM3 crosses Y on a Metal2
lane above the bias tracks. N1 runs from XM1 straight down to XM5's drain
and from XM2 along the low lane, below N2, which joins XM3, XM4 and XM6's
drain on the high lane.
"""

from rampart.layout.draw import Canvas
from rampart.layout.row import draw_row_frame
from rampart.layout.schematic import read_devices
from rampart.layout.stage import OUTPUT_PIN_BOTTOM, draw_loads, draw_output, draw_pin, join
from rampart.layout.tree import bottom_drain, cross, draw_tree, draw_upper, input_pin, output_tracks, tie

NAME = "rampart_xor2_1"
SITES = 21


# Rails of the tree by their place in XOR2
RAILS = {"A": "A", "A_N": "A_N", "B": "B", "B_N": "B_N", "Y": "Y", "Y_N": "Y_N"}

# Upper devices by their gate's rail, in the order of their pins
GATES = {"XM1": "A", "XM3": "A", "XM4": "A_N", "XM2": "A_N"}


def draw(canvas, devices, rails, gates=None):
    """Draw the tree on a canvas, from the frame up.

    devices are the transistors in XOR2's places and rails the nets in
    XOR2's places. gates names each upper device's gate rail where it is not
    XOR2's, as in FA's carry, whose four upper gates are four rails.
    """
    gates = gates or {device: rails[rail] for device, rail in GATES.items()}
    cell, ring_inner, _, _ = draw_row_frame(canvas, SITES)

    # Loads, Y on the left
    load_true, load_inverse = draw_loads(canvas, cell, devices["XM9"], devices["XM8"])

    # Upper row
    first, second, third, fourth = output_tracks(canvas, (load_true, load_inverse), devices["XM1"],
                                                  devices["XM5"])
    xm1 = draw_upper(canvas, devices["XM1"], first, "left")
    xm3 = draw_upper(canvas, devices["XM3"], second, "right")
    xm4 = draw_upper(canvas, devices["XM4"], third, "left")
    xm2 = draw_upper(canvas, devices["XM2"], fourth, "right")

    # Lower pair and tail
    drain_x = bottom_drain(canvas.rules, first, devices["XM1"])
    tree = draw_tree(canvas, ring_inner, devices["XM5"], devices["XM6"], devices["XM7"], drain_x,
                     fourth, (rails["B"], rails["B_N"]))

    # N1 down to XM5's drain and along the low lane
    join(canvas, xm1.right, tree.bottom.left)
    tie(canvas, tree.low, [tree.bottom.left, xm2.left])

    # N2 on the high lane
    tie(canvas, tree.high, [xm3.left, xm4.right, tree.top.left])

    # Outputs up to the rings, Y_N from XM3 across the lane
    y_pin = draw_output(canvas, rails["Y"], xm1.left, load_true.island, first)
    join(canvas, xm4.left, load_true.island.ring_outer)
    join(canvas, xm2.right, load_inverse.island.ring_outer)
    cross(canvas, [xm3.right, xm2.right])
    inverse_pin = draw_pin(canvas, rails["Y_N"], second, OUTPUT_PIN_BOTTOM, xm3.right)

    # Inputs
    columns = [xm1.left, xm3.right, xm4.left, xm2.right, y_pin, inverse_pin]
    upper = {"XM1": xm1, "XM3": xm3, "XM4": xm4, "XM2": xm2}
    for rail in dict.fromkeys(gates[device] for device in upper):
        input_pin(canvas, rail, [upper[device] for device in upper if gates[device] == rail], columns)
    return canvas


def build():
    return draw(Canvas(NAME), read_devices(NAME), RAILS)
