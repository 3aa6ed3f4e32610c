# Two-level tree
"""The upper row, the lower pair, the tail and the lanes of a one-stage cell with a two-level tree.

Every such cell has BUF's loads and 21 sites. Its upper row stands at the
height of BUF's pair, with up to four 1 by 1 um devices on four output
tracks, and the pins lie above it. The lower pair's devices are 12 um long,
so each lies in a row of its own below the upper row. The bottom one has its
gate contacts below it and the other one above it. Both drains are at the
left ends, pair_spacing apart along x, and the bottom drain sits under the
source of the upper row's first device. Both sources at the right ends meet the tail,
which stands at the right end of the NMOS area from the bottom ring up, with
its source tied to the ring's right side.

Two Metal1 lanes run between the rows, the low lane just above the bottom
device and the high lane just below the upper row. A Metal1 column crosses
a long device anywhere but at its gate contacts, so a lane's net may reach
up or down past the other row. A Metal2 lane above the bias tracks lets two
output columns cross.
"""

import math
from dataclasses import dataclass

from rampart.layout.devices import Device, draw_mos, gate_pad_reach, source_drain_length
from rampart.layout.draw import Box, snap
from rampart.layout.row import track_x
from rampart.layout.stage import OUTPUT_PIN_BOTTOM, PIN_WIDTH, draw_end_tail, draw_nmos, draw_pin, join

# Height of the upper row, as BUF's pair
UPPER_BOTTOM = 3.50

# Width of a Metal1 lane or column
WIRE = 0.26

# Span of a lower device's gate contacts, two contacts long
LOWER_PAD = 0.50


@dataclass
class Tree:
    """The drawn lower pair and tail, and the bottoms of the two Metal1 lanes."""

    bottom: Device
    top: Device
    tail: Device
    low: float
    high: float


def contact_offset(rules):
    """Return the distance from an active's edge to the centre of its contact column."""
    return snap(rules("Cnt.c") + rules("Cnt.a") / 2)


def column_half(rules):
    """Return half the width of a source or drain column's Metal1."""
    return snap(rules("Cnt.a") / 2 + 0.05)


def pad_metal_reach(rules):
    """Return how far a gate contact's Metal1 reaches beyond the active edge."""
    return snap(rules("Cnt.e") + rules("Cnt.a") + 0.05)


def first_track(rules, x):
    """Return the x of the first Metal2 routing track at or right of x."""
    pitch = rules.kit.pitch("Metal2")
    return track_x(rules, math.ceil(round(x / pitch - 0.5, 6)))


def upper_length(rules, transistor):
    return snap(2 * source_drain_length(rules) + transistor.length)


def output_tracks(canvas, loads, transistor, lower=None):
    """Return the tracks of the upper row's four output columns, left to right.

    The first and the fourth are the first tracks inside the left and the
    right ring. The second keeps a Metal2 lane's landing Mn.b from the left
    load's VBP stub. The third keeps the drains of the devices on the second
    and third tracks pair_spacing apart and stays inside the left ring.
    Given the lower pair's transistor, the first track moves right until the
    lower gates reach their pins, which lie beyond the fourth track.
    """
    rules = canvas.rules
    offset = contact_offset(rules)
    half = column_half(rules)
    landing = snap(rules("V1.a") / 2 + rules("Vn.c1"))
    length = upper_length(rules, transistor)
    left_ring = loads[0].island.ring_outer
    right_ring = loads[1].island.ring_outer
    stub = snap(loads[0].device.gate.centre_x) + 0.10

    # Tracks
    fourth = first_track(rules, right_ring.left + half)
    first = first_track(rules, left_ring.left + half)
    if lower is not None:
        first = max(first, first_track(rules, least_first(rules, transistor, lower, fourth)))
    second = first_track(rules, max(stub + rules("Mn.b") + landing,
                                    first - 2 * offset + 2 * length + rules("Act.b")))
    third = first_track(rules, second + 2 * offset + rules.hardening.pair_spacing)

    # Check the room between them
    if third + half > left_ring.right:
        raise ValueError(f"the third output column at {third} misses the left ring")
    gaps = ((first - offset + length, second + offset - length),
            (third - offset + length, fourth + offset - length))
    for right, left in gaps:
        if left - right < rules("Act.b"):
            raise ValueError(f"the upper row's devices from {left} are too close to those ending at {right}")
    return first, second, third, fourth


def least_first(rules, transistor, lower, fourth):
    """Return the least x of the first track that lets the bottom lower device reach its gate's pin.

    The pin's pad lies inside the gate, and the device's right column keeps
    M1.b from the pin's column.
    """
    offset = contact_offset(rules)
    half = column_half(rules)
    sd = source_drain_length(rules)
    bottom_x = gate_tracks(rules, fourth)[0]
    bottom_left = max(bottom_x + LOWER_PAD / 2 - sd - lower.length,
                      bottom_x + 2 * half + rules("M1.b") + offset - 2 * sd - lower.length)
    return bottom_left + 3 * offset - upper_length(rules, transistor)


def gate_tracks(rules, last_track):
    """Return the tracks of the lower gates' pins: the first whose pad keeps M1.b from a pin on
    last_track, and the second beyond it."""
    pitch = rules.kit.pitch("Metal2")
    bottom_x = first_track(rules, last_track + PIN_WIDTH + rules("M1.b"))
    return bottom_x, snap(bottom_x + 2 * pitch)


def bottom_drain(rules, first, transistor):
    """Return the x of the bottom drain's column, under the source of an upper device drained on the first track."""
    offset = contact_offset(rules)
    return snap(first - offset + upper_length(rules, transistor) - offset)


def draw_upper(canvas, transistor, drain_x, drain_side):
    """Draw a device of the upper row with its drain column on the track at drain_x, on the given side."""
    offset = contact_offset(canvas.rules)
    if drain_side == "left":
        left = drain_x - offset
    else:
        left = drain_x + offset - upper_length(canvas.rules, transistor)
    return draw_nmos(canvas, transistor, snap(left), UPPER_BOTTOM)


def draw_tree(canvas, ring_inner, bottom, top, tail, drain_x, last_track, names):
    """Draw the lower pair, the tail and their wiring; return the Tree.

    bottom and top are the lower pair's transistors, bottom in the row by the
    ring. The bottom drain's column is at drain_x. The lower gates rise in
    Metal1 to their pins, named in names. The bottom gate's pin takes the
    first track whose pad keeps M1.b from a pin on last_track, and the top
    gate's pin the second track beyond it.
    """
    rules = canvas.rules
    spacing = rules("M1.b")
    offset = contact_offset(rules)
    half = column_half(rules)
    sd = source_drain_length(rules)

    # Rows and lanes, from the ring up
    bottom_y = snap(max(ring_inner.bottom + spacing + pad_metal_reach(rules),
                        ring_inner.bottom + rules("pSD.c1") + rules("pSD.j")))
    low = snap(bottom_y + bottom.width + spacing)
    top_y = snap(low + WIRE + spacing)
    high = snap(top_y + top.width + pad_metal_reach(rules) + spacing)
    if top_y - rules("Gat.c") < bottom_y + bottom.width + rules("Gat.c") + rules("Gat.b"):
        raise ValueError("the lower rows' gates are closer than Gat.b")
    if high + WIRE + spacing > UPPER_BOTTOM:
        raise ValueError("the high lane does not fit below the upper row")
    if top_y + top.width + gate_pad_reach(rules) + rules("Gat.b") > UPPER_BOTTOM - rules("Gat.c"):
        raise ValueError("the top lower device's gate contacts reach the upper row's gates")

    # Gate tracks
    bottom_x, top_x = gate_tracks(rules, last_track)

    # Lower pair, the drains pair_spacing apart
    bottom_left = snap(drain_x - offset)
    top_left = snap(bottom_left + sd + rules.hardening.pair_spacing)
    lower = {}
    for transistor, left, y, pad, x in ((bottom, bottom_left, bottom_y, "bottom", bottom_x),
                                         (top, top_left, top_y, "top", top_x)):
        lower[pad] = draw_mos(canvas, transistor.name, "nmos", left, y, transistor.width,
                              transistor.length, pad=pad,
                              pad_span=(snap(x - LOWER_PAD / 2), snap(x + LOWER_PAD / 2)))

    # Tail at the right end, clear of the lower pair
    tail_device = draw_end_tail(canvas, tail, ring_inner)
    if lower["top"].active.right + rules("Act.b") > tail_device.active.left:
        raise ValueError(f"the lower pair reaches x = {lower['top'].active.right}, into the tail at "
                         f"{tail_device.active.left}")

    # Tail node
    join(canvas, lower["bottom"].right, tail_device.left)
    tie(canvas, high, [tail_device.left, lower["top"].right])

    # Lower gates up to their pins
    for device, x, name in ((lower["bottom"], bottom_x, names[0]), (lower["top"], top_x, names[1])):
        column = canvas.rect("Metal1", x - half, device.gate_pad.bottom, x + half, OUTPUT_PIN_BOTTOM + 0.01)
        draw_pin(canvas, name, x, OUTPUT_PIN_BOTTOM, column)
    return Tree(bottom=lower["bottom"], top=lower["top"], tail=tail_device, low=low, high=high)


def tie(canvas, y, columns):
    """Join columns with a Metal1 lane whose bottom is at y, running each column to it."""
    lane = canvas.rect("Metal1", min(column.left for column in columns), y,
                       max(column.right for column in columns), y + WIRE)
    for column in columns:
        if column.top <= lane.bottom or column.bottom >= lane.top:
            join(canvas, column, lane)
    return lane


def cross(canvas, columns):
    """Join columns on a Metal2 lane above the VBP track, running each column up to it."""
    rules = canvas.rules
    row = rules.row
    height = snap(rules("V1.a") / 2 + rules("Mn.c"))
    y = snap(row.vbp_track_y + row.track_width / 2 + rules("Mn.e") + height)
    for column in columns:
        if column.top < y:
            canvas.rect("Metal1", column.left, column.bottom, column.right, y)
        canvas.via1(column.centre_x, y)
    xs = [column.centre_x for column in columns]
    canvas.rect("Metal2", min(xs) - 0.10, y - height, max(xs) + 0.10, y + height)
    return y


def rise(canvas, pad):
    """Return a Metal1 column rising from the middle of a gate pad, drawn up to the pad's top."""
    half = column_half(canvas.rules)
    x = snap(pad.centre_x)
    return canvas.rect("Metal1", x - half, pad.bottom, x + half, pad.top)


def input_pin(canvas, name, devices, keep_clear):
    """Join the gate pads of devices with a Metal1 bar M1.b above their actives, and pin it.

    The pin takes the track nearest the bar's centre whose pad, and the bar
    grown to it, keep M1.b from every Box of keep_clear. Each Box stands for
    a column that rises through the pins' height, so only its x counts.
    """
    rules = canvas.rules
    spacing = rules("M1.b")
    half = PIN_WIDTH / 2
    pads = [device.gate_pad for device in devices]
    left = min(pad.left for pad in pads)
    right = max(pad.right for pad in pads)
    bottom = snap(max(device.active.top for device in devices) + spacing)

    # Nearest clear track
    pitch = rules.kit.pitch("Metal2")
    centre = (left + right) / 2
    first = first_track(rules, left - pitch)
    choices = sorted((snap(first + number * pitch) for number in range(int((right - left) / pitch) + 3)),
                     key=lambda x: (abs(x - centre), x))
    for x in choices:
        bar = Box(min(left, x - half), bottom, max(right, x + half), bottom + WIRE)
        if all(box.left - bar.right >= spacing or bar.left - box.right >= spacing for box in keep_clear):
            break
    else:
        raise ValueError(f"no clear track for the pin {name} between {left} and {right}")
    canvas.box("Metal1", bar)
    return draw_pin(canvas, name, x, min(pad.top for pad in pads) - 0.01)
