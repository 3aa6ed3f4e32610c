# Row template
"""Boundary, rails, substrate ring, bias tracks and load islands of a row cell."""

from dataclasses import dataclass

from rampart.layout.draw import Box, snap


@dataclass
class Island:
    """One NWell island with its closed ntap1 ring."""

    well: Box
    ring_outer: Box
    ring_inner: Box


def draw_ring(canvas, outer, width, strap=True):
    """Draw a closed ring of active with contacts along its middle and a Metal1 strap."""
    inner = outer.grown(-width)
    rules = canvas.rules
    sides = [Box(outer.left, outer.bottom, outer.right, inner.bottom),
             Box(outer.left, inner.top, outer.right, outer.top),
             Box(outer.left, outer.bottom, inner.left, outer.top),
             Box(inner.right, outer.bottom, outer.right, outer.top)]
    for side in sides:
        canvas.box("Activ", side)
        if strap:
            canvas.box("Metal1", side)

    # Contacts along the middle of each side
    middle = width / 2
    size = rules("Cnt.a")
    row_left = outer.left + width + rules("Cnt.b")
    row_right = outer.right - width - rules("Cnt.b")
    if row_right - row_left >= size:
        canvas.contact_row(outer.bottom + middle, row_left, row_right)
        canvas.contact_row(outer.top - middle, row_left, row_right)
    canvas.contact_column(outer.left + middle, outer.bottom + middle - size / 2,
                          outer.top - middle + size / 2)
    canvas.contact_column(outer.right - middle, outer.bottom + middle - size / 2,
                          outer.top - middle + size / 2)
    return inner


def draw_row_frame(canvas, sites, bias_tracks=True):
    """Draw what every row cell holds; return the cell's Box and the ring's inner Box."""
    rules = canvas.rules
    row = rules.row
    width = snap(sites * row.site_width)
    height = row.height
    cell = Box(0.0, 0.0, width, height)

    # Boundary and oxide
    canvas.box("prBoundary.boundary", cell)
    canvas.box("ThickGateOx", cell.grown(row.oxide_overhang))

    # Substrate ring
    outer = Box(row.ring_inset, row.ring_inset, width - row.ring_inset,
                row.top_ring_bottom + row.ring_width)
    inner = draw_ring(canvas, outer, row.ring_width)
    psd_edge = rules("pSD.c1")
    implant = outer.grown(psd_edge)
    hole = inner.grown(-psd_edge)
    canvas.rect("pSD", implant.left, implant.bottom, implant.right, hole.bottom)
    canvas.rect("pSD", implant.left, hole.top, implant.right, implant.top)
    canvas.rect("pSD", implant.left, implant.bottom, hole.left, implant.top)
    canvas.rect("pSD", hole.right, implant.bottom, implant.right, implant.top)

    # Rails
    half = row.rail_width / 2
    vss_half = row.vss_rail_width / 2
    vss = canvas.rect("Metal1", 0.0, -vss_half, width, vss_half)
    vdd = canvas.rect("Metal1", 0.0, height - half, width, height + half)
    canvas.pin("Metal1", "VSS", vss)
    canvas.pin("Metal1", "VDD", vdd)

    # Bias tracks
    if bias_tracks:
        half_track = row.track_width / 2
        for name, y in (("VBN", row.vbn_track_y), ("VBP", row.vbp_track_y)):
            track = Box(0.0, y - half_track, width, y + half_track)
            canvas.box("Metal2", track)
            canvas.pin("Metal2", name, track)
    return cell, inner, vss, vdd


def draw_island(canvas, inner):
    """Draw an NWell island whose ntap1 ring has the given inner Box."""
    rules = canvas.rules
    width = rules.hardening.guard_ring_width
    outer = inner.grown(width)
    draw_ring(canvas, outer, width)
    well = canvas.box("NWell", outer.grown(rules("NW.e")))
    return Island(well=well, ring_outer=outer, ring_inner=inner)


def track_x(rules, number):
    """Return the x of the cell's Metal2 routing track of the given number."""
    pitch = rules.kit.pitch("Metal2")
    return snap(pitch / 2 + number * pitch)
