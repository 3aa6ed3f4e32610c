# Drawing primitives
"""Rectangles, contacts, vias and labels on klayout.db, in um on the kit's layers."""

import klayout.db as db

from rampart.rules import table

DBU = 0.001


def to_dbu(value):
    """Return a length in um as database units, on the 5 nm grid."""
    units = int(round(value / DBU))
    if units % 5:
        raise ValueError(f"{value} um is off the 5 nm grid")
    return units


class Box:
    """An axis-aligned rectangle in um."""

    def __init__(self, left, bottom, right, top):
        self.left, self.bottom, self.right, self.top = left, bottom, right, top

    @property
    def centre_x(self):
        return (self.left + self.right) / 2

    @property
    def centre_y(self):
        return (self.bottom + self.top) / 2

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.left - dx, self.bottom - dy, self.right + dx, self.top + dy)

    def __repr__(self):
        return f"Box({self.left:.3f}, {self.bottom:.3f}, {self.right:.3f}, {self.top:.3f})"


def snap(value):
    """Round a coordinate in um to the 5 nm grid."""
    return round(round(value / 0.005) * 0.005, 4)


class Canvas:
    """One top cell being drawn."""

    def __init__(self, name):
        self.rules = table()
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)
        self.name = name

    def index(self, layer_name):
        layer, datatype = self.rules.layer(layer_name)
        return self.layout.layer(layer, datatype)

    def rect(self, layer_name, left, bottom, right, top):
        """Draw a rectangle and return it as a Box."""
        left, bottom, right, top = (snap(v) for v in (left, bottom, right, top))
        if right <= left or top <= bottom:
            raise ValueError(f"empty rectangle on {layer_name}: {left} {bottom} {right} {top}")
        shape = db.Box(to_dbu(left), to_dbu(bottom), to_dbu(right), to_dbu(top))
        self.cell.shapes(self.index(layer_name)).insert(shape)
        return Box(left, bottom, right, top)

    def box(self, layer_name, box):
        return self.rect(layer_name, box.left, box.bottom, box.right, box.top)

    def polygon(self, layer_name, points):
        """Draw a polygon from (x, y) pairs in um."""
        shape = db.Polygon([db.Point(to_dbu(snap(x)), to_dbu(snap(y))) for x, y in points])
        self.cell.shapes(self.index(layer_name)).insert(shape)

    def label(self, layer_name, text, x, y):
        """Place a text label."""
        trans = db.Trans(db.Trans.R0, to_dbu(snap(x)), to_dbu(snap(y)))
        self.cell.shapes(self.index(layer_name)).insert(db.Text(text, trans))

    def pin(self, metal, text, box):
        """Mark a port: a pin shape and a label on the metal's text layer."""
        self.box(f"{metal}.pin", box)
        self.label(f"{metal}.text", text, box.centre_x, box.centre_y)

    # Contacts
    def contact_column(self, x, bottom, top):
        """Fill a vertical span with contacts centred on x; return the count."""
        size = self.rules("Cnt.a")
        space = self.rules("Cnt.b")
        count = max(1, int((top - bottom - size) // (size + space) + 1e-9) + 1)
        used = count * size + (count - 1) * space
        start = snap(bottom + (top - bottom - used) / 2)
        for number in range(count):
            y = start + number * (size + space)
            self.rect("Cont", x - size / 2, y, x + size / 2, y + size)
        return count

    def contact_row(self, y, left, right):
        """Fill a horizontal span with contacts centred on y; return the count."""
        size = self.rules("Cnt.a")
        space = self.rules("Cnt.b")
        count = max(1, int((right - left - size) // (size + space) + 1e-9) + 1)
        used = count * size + (count - 1) * space
        start = snap(left + (right - left - used) / 2)
        for number in range(count):
            x = start + number * (size + space)
            self.rect("Cont", x, y - size / 2, x + size, y + size / 2)
        return count

    def via(self, level, x, y):
        """Draw one via of the given level (1 is Via1) centred on (x, y), with its landings.

        The landings take the endcap enclosure along x and the side enclosure
        along y, so that a wire leaving in y keeps the landing inside it.
        """
        below = f"Metal{level}"
        above = f"Metal{level + 1}"
        size = self.rules("V1.a") if level == 1 else self.rules("Vn.a")
        half = size / 2
        self.rect(f"Via{level}", x - half, y - half, x + half, y + half)

        # The rule file has no M2.c1, so Metal2 and above take Vn.c1 as endcap
        low_end = self.rules("V1.c1") if level == 1 else self.rules("Vn.c1")
        low_side = self.rules("V1.c") if level == 1 else self.rules("Vn.c")
        self.rect(below, x - half - low_end, y - half - max(low_side, low_end),
                  x + half + low_end, y + half + max(low_side, low_end))
        end = self.rules("Vn.c1")
        side = self.rules("Mn.c")
        self.rect(above, x - half - end, y - half - side, x + half + end, y + half + side)
        return Box(x - half, y - half, x + half, y + half)

    def via1(self, x, y):
        return self.via(1, x, y)

    def write(self, path):
        self.layout.write(str(path))
