# rampart_end layout
"""Row end: ring, rails, tracks, and via stacks that take VBN and VBP up to Metal4."""

from rampart.layout.draw import Canvas
from rampart.layout.row import draw_row_frame

NAME = "rampart_end"
SITES = 2


def build():
    canvas = Canvas(NAME)
    rules = canvas.rules
    row = rules.row
    cell, _, _, _ = draw_row_frame(canvas, SITES)

    # Via stacks to the Metal4 straps
    pitch = rules.kit.pitch("Metal2")
    for number, (name, y) in enumerate((("VBN", row.vbn_track_y), ("VBP", row.vbp_track_y))):
        x = pitch / 2 + (1 + 2 * number) * pitch
        canvas.via(2, x, y)
        canvas.rect("Metal3", x - 0.145, y - 0.25, x + 0.145, y + 0.25)
        canvas.via(3, x, y)
        landing = canvas.rect("Metal4", x - 0.20, y - 0.30, x + 0.20, y + 0.30)
        canvas.pin("Metal4", name, landing)
    return canvas
