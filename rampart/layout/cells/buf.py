# rampart_buf_1 layout
"""One input pair on a tail, and two loads in their islands."""

from rampart.layout.devices import source_drain_length
from rampart.layout.draw import Canvas, snap
from rampart.layout.row import draw_row_frame
from rampart.layout.schematic import read_devices
from rampart.layout.stage import draw_loads, draw_nmos, draw_output, draw_pin, draw_tail, nearest_track

NAME = "rampart_buf_1"
SITES = 14


def build():
    canvas = Canvas(NAME)
    rules = canvas.rules
    devices = read_devices(NAME)
    cell, ring_inner, vss, vdd = draw_row_frame(canvas, SITES)
    centre = cell.centre_x
    contacted = source_drain_length(rules)

    # Loads
    load_negative, load_positive = draw_loads(canvas, cell, devices["XM4"], devices["XM5"])

    # Tail
    tail = devices["XM3"]
    tail_bottom = 1.40
    tail_length = 2 * contacted + tail.length
    tail_left = snap(centre - tail_length / 2)
    tail_device = draw_tail(canvas, tail, tail_left, tail_bottom, vss)

    # Input pair
    pair_bottom = 3.50
    pair = devices["XM1"]
    pair_length = 2 * contacted + pair.length
    shared_x = tail_device.right.centre_x
    negative_left = snap(shared_x - 0.15 - pair_length - 2.18)
    positive_left = snap(shared_x - 0.15)
    negative = draw_nmos(canvas, pair, negative_left, pair_bottom)
    positive = draw_nmos(canvas, devices["XM2"], positive_left, pair_bottom)

    # Tail node
    wire_bottom = snap(tail_device.gate_pad.top + 0.20)
    wire_top = snap(wire_bottom + 0.30)
    canvas.rect("Metal1", tail_device.right.left, tail_device.right.bottom,
                tail_device.right.right, wire_top)
    canvas.rect("Metal1", negative.right.left, wire_bottom, positive.left.right, wire_top)
    canvas.rect("Metal1", negative.right.left, wire_bottom, negative.right.right, pair_bottom + 0.01)
    canvas.rect("Metal1", positive.left.left, wire_bottom, positive.left.right, pair_bottom + 0.01)

    # Outputs up to the rings
    for device, load, name, side in ((negative, load_negative, "Y_N", -1),
                                     (positive, load_positive, "Y", 1)):
        column = device.left if side < 0 else device.right
        draw_output(canvas, name, column, load.island, nearest_track(rules, column.centre_x + side * 0.30))

    # Inputs
    for device, name in ((negative, "A"), (positive, "A_N")):
        draw_pin(canvas, name, nearest_track(rules, device.gate_pad.centre_x), device.gate_pad.top - 0.01)
    return canvas
