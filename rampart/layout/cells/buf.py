# rampart_buf_1 layout
"""One input pair on a tail, and two loads in their islands."""

from rampart.layout.devices import draw_mos, source_drain_length
from rampart.layout.draw import Box, Canvas, snap
from rampart.layout.row import draw_row_frame, track_x
from rampart.layout.stage import draw_load, load_island_size
from rampart.layout.schematic import read_devices

NAME = "rampart_buf_1"
SITES = 14


def build():
    canvas = Canvas(NAME)
    rules = canvas.rules
    row = rules.row
    devices = read_devices(NAME)
    cell, ring_inner, vss, vdd = draw_row_frame(canvas, SITES)
    centre = cell.centre_x
    contacted = source_drain_length(rules)

    # Loads
    island_width, island_height = load_island_size(rules, devices["XM4"].width, devices["XM4"].length)
    spacing = row.island_spacing
    first = snap(centre - spacing / 2 - island_width)
    second = snap(centre + spacing / 2)
    well_bottom = snap(row.band_top - island_height)
    vdd_via = row.vdd_via_y
    vbp_top = row.vbp_track_y + row.track_width / 2
    load_negative = draw_load(canvas, "XM4", first, well_bottom, vdd_via, vbp_top,
                              devices["XM4"].width, devices["XM4"].length)
    load_positive = draw_load(canvas, "XM5", second, well_bottom, vdd_via, vbp_top,
                              devices["XM5"].width, devices["XM5"].length)

    # Tail
    tail = devices["XM3"]
    tail_bottom = 1.40
    tail_length = 2 * contacted + tail.length
    tail_left = snap(centre - tail_length / 2)
    gate_left = tail_left + contacted
    tail_device = draw_mos(canvas, "XM3", "nmos", tail_left, tail_bottom, tail.width, tail.length,
                           pad="top", pad_span=(gate_left + 0.25, gate_left + tail.length - 0.25))

    # Tail source to VSS
    canvas.rect("Metal1", tail_device.left.left, vss.top - 0.01, tail_device.left.right,
                tail_device.left.top)

    # Tail gate up to VBN in Metal2
    vbn_x = snap(centre)
    canvas.via1(vbn_x, tail_device.gate_pad.centre_y)
    canvas.rect("Metal2", vbn_x - 0.10, tail_device.gate_pad.centre_y,
                vbn_x + 0.10, row.vbn_track_y)

    # Input pair
    pair_bottom = 3.50
    pair = devices["XM1"]
    pair_length = 2 * contacted + pair.length
    shared_x = tail_device.right.centre_x
    negative_left = snap(shared_x - 0.15 - pair_length - 2.18)
    positive_left = snap(shared_x - 0.15)
    left_gate = negative_left + contacted
    right_gate = positive_left + contacted
    negative = draw_mos(canvas, "XM1", "nmos", negative_left, pair_bottom, pair.width, pair.length,
                        pad="top", pad_span=(left_gate + 0.25, left_gate + pair.length - 0.25))
    positive = draw_mos(canvas, "XM2", "nmos", positive_left, pair_bottom, pair.width,
                        devices["XM2"].length, pad="top",
                        pad_span=(right_gate + 0.25, right_gate + pair.length - 0.25))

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
        ring_bottom = load.island.ring_outer.bottom + 0.01
        canvas.rect("Metal1", column.left, column.bottom, column.right, ring_bottom)
        x = track_x(rules, int(round((column.centre_x + side * 0.30) / rules.kit.pitch("Metal2") - 0.5)))
        pad = Box(min(column.left, x - 0.16), 4.90, max(column.right, x + 0.16), 5.50)
        canvas.box("Metal1", pad)
        canvas.pin("Metal1", name, pad)

    # Inputs
    for device, name in ((negative, "A"), (positive, "A_N")):
        x = track_x(rules, int(round(device.gate_pad.centre_x / rules.kit.pitch("Metal2") - 0.5)))
        pad = Box(x - 0.16, device.gate_pad.top - 0.01, x + 0.16, 5.50)
        canvas.box("Metal1", pad)
        canvas.pin("Metal1", name, pad)
    return canvas
