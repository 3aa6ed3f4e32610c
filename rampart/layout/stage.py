# Load and tail of a stage
"""The parts every STSCL stage shares: a PMOS load in its island, and the tail."""

from dataclasses import dataclass

from rampart.layout.devices import Device, draw_mos, source_drain_length
from rampart.layout.draw import Box, snap
from rampart.layout.row import Island, draw_island
from rampart.rules import LOAD_LENGTH, LOAD_WIDTH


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
