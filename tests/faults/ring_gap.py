# Ring gap
"""Deliberate test bug: cuts a gap in the ptap1 ring of one cell in build/gds.

    python tests/faults/ring_gap.py CELL

The [[fault]] entry ring_gap runs this in a copy of the project after its
build. It cuts GAP out of the ring's active across the middle of its bottom
side, and takes out every contact that the active no longer encloses by
Cnt.c. The Metal1 strap and the VSS rail stay whole, so the ring's two ends
stay one net (R5). The rule check must fail on the cell with "ring open".
"""

import sys
from pathlib import Path

import klayout.db as db

from rampart.gds import GdsError, read_gds
from rampart.rules import table

LAYOUT_FOLDER = Path("build/gds")
GAP = 0.30


class DamageError(Exception):
    """The GDS cannot be read or holds no closed ring to cut."""


def ptap_rings(region):
    """Return the ptap1 polygons that hold a hole, largest first."""
    ptap = ((region("Activ") & region("pSD")) - region("NWell")).merged()
    return sorted((polygon for polygon in ptap.each() if polygon.holes()),
                  key=lambda polygon: -polygon.area())


def cut(cell, folder=LAYOUT_FOLDER):
    """Cut the gap into CELL.gds in place; return a line that says what was done."""
    rules = table()
    path = Path(folder) / f"{cell}.gds"
    try:
        layout, top = read_gds(path, cell)
    except GdsError as error:
        raise DamageError(str(error)) from error
    if top.child_cells():
        raise DamageError(f"{cell} holds subcells, and this cuts only a flat cell")
    unit = layout.dbu

    def index(name):
        return layout.layer(*rules.layer(name))

    def region(name):
        return db.Region(top.begin_shapes_rec(index(name))).merged()

    # Ring and the middle of its bottom side, on the 5 nm grid
    rings = ptap_rings(region)
    if not rings:
        raise DamageError(f"{path} holds no closed ptap1 ring")
    ring = rings[0]
    outer = ring.bbox()
    grid = round(0.005 / unit)
    middle = round(outer.center().x / grid) * grid
    half = round(GAP / unit / 2)
    column = db.Box(middle - half, outer.bottom, middle + half, outer.center().y)
    side = (db.Region(ring) & db.Region(column)).merged()
    lowest = min(side.each(), key=lambda polygon: polygon.bbox().bottom).bbox()
    gap = db.Box(middle - half, lowest.bottom, middle + half, lowest.top)

    # Cut the active
    active = top.shapes(index("Activ"))
    cut_shapes = list(active.each_overlapping(gap))
    for shape in cut_shapes:
        pieces = db.Region(shape.polygon) - db.Region(gap)
        active.erase(shape)
        active.insert(pieces)

    # Take out the contacts that lose their enclosure
    contacts = top.shapes(index("Cont"))
    near = gap.enlarged(round(rules("Cnt.c") / unit), 0)
    removed = list(contacts.each_overlapping(near))
    for shape in removed:
        contacts.erase(shape)

    # Check that the ring is open
    if any(polygon.bbox() == outer for polygon in ptap_rings(region)):
        raise DamageError(f"the gap at x = {gap.left * unit:.3f} left the ring of {cell} closed")

    # Write through a temporary file
    temporary = path.with_name(path.stem + ".part.gds")
    layout.write(str(temporary))
    temporary.replace(path)
    return (f"ring_gap: cut x = {gap.left * unit:.3f} to {gap.right * unit:.3f} um, "
            f"y = {gap.bottom * unit:.3f} to {gap.top * unit:.3f} um out of the ptap1 ring of {cell}, "
            f"took out {len(removed)} contact{'' if len(removed) == 1 else 's'}, wrote {path}")


def main(arguments):
    if len(arguments) != 1:
        print("usage: python tests/faults/ring_gap.py CELL", file=sys.stderr)
        return 2
    try:
        print(cut(arguments[0]))
    except DamageError as error:
        print(f"ring_gap: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
