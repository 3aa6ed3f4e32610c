# rampart_buf_1 layout
"""One input pair about the centre, the tail at the right end, and two loads in their islands."""

from rampart.layout.devices import source_drain_length
from rampart.layout.draw import Canvas, snap
from rampart.layout.row import draw_row_frame
from rampart.layout.schematic import read_devices
from rampart.layout.stage import draw_end_tail, draw_loads, draw_nmos, draw_output, draw_pin, nearest_track
from rampart.layout.tree import contact_offset

NAME = "rampart_buf_1"
SITES = 20

# Gap between the pair's two actives, which keeps the drains pair_spacing apart and more
PAIR_GAP = 2.18


def build():
    canvas = Canvas(NAME)
    rules = canvas.rules
    devices = read_devices(NAME)
    cell, ring_inner, _, _ = draw_row_frame(canvas, SITES)
    centre = cell.centre_x
    contacted = source_drain_length(rules)

    # Loads
    load_negative, load_positive = draw_loads(canvas, cell, devices["XM4"], devices["XM5"])

    # Tail at the right end
    tail_device = draw_end_tail(canvas, devices["XM3"], ring_inner)

    # Input pair about the centre, drains outside on tracks, about PAIR_GAP between the sources
    pair_bottom = 3.50
    pair = devices["XM1"]
    pair_length = 2 * contacted + pair.length
    offset = contact_offset(rules)
    negative_track = nearest_track(rules, centre - PAIR_GAP / 2 - pair_length + offset)
    positive_track = nearest_track(rules, centre + PAIR_GAP / 2 + pair_length - offset)
    negative_left = snap(negative_track - offset)
    positive_left = snap(positive_track + offset - pair_length)
    negative = draw_nmos(canvas, pair, negative_left, pair_bottom)
    positive = draw_nmos(canvas, devices["XM2"], positive_left, pair_bottom)

    # Tail node, below the pair across to the tail's drain
    wire_top = snap(pair_bottom - rules("M1.b"))
    wire_bottom = snap(wire_top - 0.30)
    canvas.rect("Metal1", negative.right.left, wire_bottom, tail_device.left.right, wire_top)
    canvas.rect("Metal1", negative.right.left, wire_bottom, negative.right.right, pair_bottom + 0.01)
    canvas.rect("Metal1", positive.left.left, wire_bottom, positive.left.right, pair_bottom + 0.01)

    # Outputs up to the rings, on the drains' tracks
    draw_output(canvas, "Y_N", negative.left, load_negative.island, negative_track)
    draw_output(canvas, "Y", positive.right, load_positive.island, positive_track)

    # Inputs two tracks inside the outputs, over the gate contacts
    pitch = rules.kit.pitch("Metal2")
    draw_pin(canvas, "A", snap(negative_track + 2 * pitch), negative.gate_pad.top - 0.01, negative.gate_pad)
    draw_pin(canvas, "A_N", snap(positive_track - 2 * pitch), positive.gate_pad.top - 0.01, positive.gate_pad)
    return canvas
