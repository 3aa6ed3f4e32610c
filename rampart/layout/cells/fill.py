# rampart_fill_1 layout
"""One-site filler: ring, rails and tracks only."""

from rampart.layout.draw import Canvas
from rampart.layout.row import draw_row_frame

NAME = "rampart_fill_1"
SITES = 1


def build():
    canvas = Canvas(NAME)
    draw_row_frame(canvas, SITES)
    return canvas
