# Parts of a stage
"""The parts every STSCL stage shares: the loads in their islands, the tail, the output columns and the pins."""

from dataclasses import dataclass

from rampart.layout.devices import Device, draw_mos, source_drain_length
from rampart.layout.draw import Box, snap
from rampart.layout.row import Island, draw_island, track_x
from rampart.rules import LOAD_LENGTH, LOAD_WIDTH

# Pin pads, on a Metal2 routing track below the bias tracks
PIN_WIDTH = 0.32
PIN_TOP = 5.50
OUTPUT_PIN_BOTTOM = 4.90

# Inset of an NMOS gate's contacts from the ends of its gate
GATE_PAD_INSET = 0.25


@dataclass
class Load:
    """A drawn load: its island, its device and where the output leaves the ring."""

    island: Island
    device: Device


def load_island_size(rules, width=LOAD_WIDTH, length=LOAD_LENGTH):
    """Return the NWell island's (width, height) for a load of the given size."""
    return rules.load_island(width, length)


def draw_load(canvas, name, well_left, well_bottom, vdd_top, vbp_track_top,
              width=LOAD_WIDTH, length=LOAD_LENGTH):
    """Draw a load in its own island; its bulk and drain join the island's ring.

    The source rises in Metal2 to the VDD rail and the gate falls in Metal2 to
    the VBP track, both across the ring, which is the output net in Metal1.
    """
    rules = canvas.rules
    sd = source_drain_length(rules)
    frame = rules.hardening.guard_ring_width + rules("NW.e")
    psd_side = max(rules("pSD.c"), rules("pSD.i") - sd)
    below = rules("pSD.i") + rules("pSD.d1")

    # Device
    left = snap(well_left + frame + psd_side + rules("pSD.d1"))
    bottom = snap(well_bottom + frame + below)
    span = (left + sd + 0.30, left + sd + length - 0.30)
    device = draw_mos(canvas, name, "pmos", left, bottom, width, length, pad="top", pad_span=span)

    # Island
    island_width, island_height = load_island_size(rules, width, length)
    inner = Box(well_left, well_bottom, well_left + island_width, well_bottom + island_height)
    island = draw_island(canvas, inner.grown(-frame))

    # Drain to ring
    canvas.rect("Metal1", device.right.left, device.right.bottom, island.ring_inner.right + 0.01,
                device.right.top)

    # Source up to VDD
    source_x = device.left.centre_x
    source_y = device.left.centre_y
    canvas.via1(source_x, source_y)

    # Grow the source landing past M1.d
    canvas.rect("Metal1", source_x - 0.145, device.left.bottom - 0.03, source_x + 0.145,
                device.left.top + 0.03)
    canvas.rect("Metal2", source_x - 0.10, source_y, source_x + 0.10, vdd_top)
    canvas.via1(source_x, vdd_top)

    # Gate down to VBP
    gate_x = snap(device.gate.centre_x)
    gate_y = device.gate_pad.centre_y
    canvas.via1(gate_x, gate_y)
    canvas.rect("Metal2", gate_x - 0.10, vbp_track_top - 0.10, gate_x + 0.10, gate_y)
    return Load(island=island, device=device)


def draw_loads(canvas, cell, left, right):
    """Draw two loads in the NWell band, their islands island_spacing apart about the cell's centre.

    left and right are the schematic's transistors; return their Loads, left first.
    """
    rules = canvas.rules
    row = rules.row
    island_width, island_height = load_island_size(rules, left.width, left.length)
    spacing = row.island_spacing
    first = snap(cell.centre_x - spacing / 2 - island_width)
    second = snap(cell.centre_x + spacing / 2)
    well_bottom = snap(row.band_top - island_height)
    vdd_via = row.vdd_via_y
    vbp_top = row.vbp_track_y + row.track_width / 2
    return [draw_load(canvas, transistor.name, well_left, well_bottom, vdd_via, vbp_top,
                      transistor.width, transistor.length)
            for transistor, well_left in ((left, first), (right, second))]


def draw_nmos(canvas, transistor, left, bottom, pad="top"):
    """Draw an NMOS of the schematic with its active's lower left corner at (left, bottom).

    Its gate contacts stay GATE_PAD_INSET inside the ends of the gate.
    """
    gate_left = left + source_drain_length(canvas.rules)
    span = (gate_left + GATE_PAD_INSET, gate_left + transistor.length - GATE_PAD_INSET)
    return draw_mos(canvas, transistor.name, "nmos", left, bottom, transistor.width,
                    transistor.length, pad=pad, pad_span=span)


def join(canvas, column, target):
    """Draw Metal1 from a column to the near side of a target Box, 0.01 into it.

    A target above or below is reached along the column's width, one beside
    it along the column's height.
    """
    if target.bottom >= column.top:
        return canvas.rect("Metal1", column.left, column.bottom, column.right, target.bottom + 0.01)
    if target.top <= column.bottom:
        return canvas.rect("Metal1", column.left, target.top - 0.01, column.right, column.top)
    if target.left >= column.right:
        return canvas.rect("Metal1", column.left, column.bottom, target.left + 0.01, column.top)
    if target.right <= column.left:
        return canvas.rect("Metal1", target.right - 0.01, column.bottom, column.right, column.top)
    raise ValueError(f"{column} overlaps {target}, so there is no side to join")


def draw_tail(canvas, transistor, left, bottom, vss, source="left"):
    """Draw the tail with its source tied to the VSS Box and its gate up to the VBN track in Metal2."""
    row = canvas.rules.row
    device = draw_nmos(canvas, transistor, left, bottom)

    # Tail source to VSS
    join(canvas, device.left if source == "left" else device.right, vss)

    # Tail gate up to VBN in Metal2
    vbn_x = snap(device.gate.centre_x)
    canvas.via1(vbn_x, device.gate_pad.centre_y)
    canvas.rect("Metal2", vbn_x - 0.10, device.gate_pad.centre_y,
                vbn_x + 0.10, row.vbn_track_y)
    return device


def draw_end_tail(canvas, transistor, ring_inner):
    """Draw the tail at the right end of the NMOS area, from the bottom ring up; return it.

    Its source, on the right, joins the ring's right side, its drain column on
    the left is the tail node, and its gate rises in Metal2 to the VBN track.
    """
    rules = canvas.rules
    row = rules.row
    edge = snap(ring_inner.right - rules("pSD.c1") - rules("pSD.d"))
    left = snap(edge - 2 * source_drain_length(rules) - transistor.length)
    bottom = snap(ring_inner.bottom + rules("pSD.c1") + rules("pSD.j"))
    ring_side = Box(ring_inner.right, ring_inner.bottom, ring_inner.right + row.ring_width, ring_inner.top)
    device = draw_tail(canvas, transistor, left, bottom, ring_side, source="right")
    if device.gate_pad.top + rules("M1.b") > OUTPUT_PIN_BOTTOM + 0.60:
        raise ValueError(f"the tail's gate contacts reach y = {device.gate_pad.top}, into the pins")
    return device


def nearest_track(rules, x):
    """Return the x of the Metal2 routing track nearest to x."""
    return track_x(rules, int(round(x / rules.kit.pitch("Metal2") - 0.5)))


def draw_pin(canvas, name, x, bottom, column=None):
    """Draw a port's Metal1 pad centred on the track at x, from bottom up to PIN_TOP.

    The pad also covers the width of a column that it sits on.
    """
    half = PIN_WIDTH / 2
    if column is None:
        pad = Box(x - half, bottom, x + half, PIN_TOP)
    else:
        pad = Box(min(column.left, x - half), bottom, max(column.right, x + half), PIN_TOP)
    canvas.box("Metal1", pad)
    canvas.pin("Metal1", name, pad)
    return pad


def draw_output(canvas, name, column, island, x):
    """Run an output column up to its island's ring and put the output's pin on it at x."""
    join(canvas, column, island.ring_outer)
    return draw_pin(canvas, name, x, OUTPUT_PIN_BOTTOM, column)
