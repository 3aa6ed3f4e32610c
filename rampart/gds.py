# GDS reading
"""Reads one cell's GDS, whose top cell must carry the cell's name."""

from pathlib import Path

import klayout.db as db


class GdsError(Exception):
    """A GDS is missing, unreadable or without the cell."""


def read_gds(path, cell):
    """Return the layout of a GDS file and its cell of the given name."""
    path = Path(path)
    if not path.is_file():
        raise GdsError(f"GDS {path} not found (draw it with make gds)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GdsError(f"{path} is no readable GDS: {error}") from error
    top = layout.cell(cell)
    if top is None:
        raise GdsError(f"{path} holds no cell {cell}")
    return layout, top
