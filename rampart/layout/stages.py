# Cells of several stages
"""Stages side by side in one cell, joined on Metal3 lanes below the pins.

Each stage is drawn as the one-stage cell of its width would be, at its
offset along the row, so that the stage frames abut inside the cell as cells
abut in a row. The rings merge into one ptap1 tap with a hole for each
stage, and the rails and bias tracks run through. Only the cell's own ports
get pins, each on the first pad drawn for it, and the nets between stages
get plain labels.

A net that joins pads in more than one place rises from each pad through
Via1 and falls in Metal2 to a Metal3 lane, which runs from its first pad to
its last. The lanes lie on the kit's Metal3 tracks between the lower rows
and the pins, so that the router keeps the tracks by the pins for its own
access. Each cell gives its nets their tracks. A pair's two rails run side
by side, where their coupling only slows the pair's own edges, and pairs
that move at the same time keep a track or a quiet net between them, since
every net is the high-impedance output of a stage.
"""

from rampart.layout.draw import Box, Canvas, snap
from rampart.layout.row import track_x

# Layers that only the whole cell draws
WHOLE_CELL_LAYERS = ("prBoundary.boundary",)

# Nets of the frame, whose pins the whole cell draws
FRAME_NETS = ("VDD", "VSS", "VBN", "VBP")

# Height of the Via1 on each joined pad
PAD_VIA_Y = 5.20

# Width of a stub or a lane
WIRE = 0.20


class StageCanvas(Canvas):
    """A cell's Canvas seen from one stage's left edge.

    Every shape moves right by the offset, and the Boxes come back in the
    stage's own coordinates. A pin of a cell's port is drawn once, and every
    pad, pinned or not, is kept by net for the lanes.
    """

    def __init__(self, canvas, offset, ports, pinned, pads):
        self.rules, self.layout, self.cell, self.name = canvas.rules, canvas.layout, canvas.cell, canvas.name
        self.whole, self.offset = canvas, snap(offset)
        self.ports, self.pinned, self.pads = ports, pinned, pads

    def rect(self, layer_name, left, bottom, right, top):
        if layer_name in WHOLE_CELL_LAYERS:
            return Box(snap(left), snap(bottom), snap(right), snap(top))
        drawn = self.whole.rect(layer_name, left + self.offset, bottom, right + self.offset, top)
        return Box(snap(drawn.left - self.offset), drawn.bottom, snap(drawn.right - self.offset), drawn.top)

    def polygon(self, layer_name, points):
        self.whole.polygon(layer_name, [(x + self.offset, y) for x, y in points])

    def label(self, layer_name, text, x, y):
        self.whole.label(layer_name, text, x + self.offset, y)

    def pin(self, metal, text, box):
        """Keep the pad by net, and mark it as the port's pin if no stage has yet.

        A stage's output that is no port of the cell gets a plain label on its
        first pad, so that the island script and the netlists name its net.
        """
        placed = Box(snap(box.left + self.offset), box.bottom, snap(box.right + self.offset), box.top)
        first = text not in self.pads
        self.pads.setdefault(text, []).append(placed)
        if text in self.ports and text not in self.pinned:
            self.whole.pin(metal, text, placed)
            self.pinned.add(text)
        elif first and text not in self.ports and text not in FRAME_NETS:
            self.whole.label(f"{metal}.text", text, placed.centre_x, placed.centre_y)


def draw_stages(name, ports, stages):
    """Draw a cell of stages side by side; return its Canvas and the pads of each net.

    ports are the cell's signal ports, stages a list of (sites, draw), where
    draw(canvas) draws one stage and its frame on the canvas it is given.
    """
    canvas = Canvas(name)
    rules = canvas.rules
    row = rules.row
    pinned, pads = set(), {}

    # Stages at their offsets
    offset = 0.0
    for sites, draw in stages:
        draw(StageCanvas(canvas, offset, set(ports), pinned, pads))
        offset = snap(offset + sites * row.site_width)

    # Boundary, and the pins of rails and tracks over the whole width
    cell = canvas.rect("prBoundary.boundary", 0.0, 0.0, offset, row.height)
    half, vss_half, half_track = row.rail_width / 2, row.vss_rail_width / 2, row.track_width / 2
    canvas.pin("Metal1", "VSS", Box(0.0, -vss_half, cell.right, vss_half))
    canvas.pin("Metal1", "VDD", Box(0.0, row.height - half, cell.right, row.height + half))
    for track, y in (("VBN", row.vbn_track_y), ("VBP", row.vbp_track_y)):
        canvas.pin("Metal2", track, Box(0.0, y - half_track, cell.right, y + half_track))
    missing = [port for port in ports if port not in pinned]
    if missing:
        raise ValueError(f"{name}: no stage drew a pad for {' '.join(missing)}")
    return canvas, pads


def pad_track(rules, pad):
    """Return the x of the Metal2 track inside a pad that keeps a Via1 landing inside it."""
    pitch = rules.kit.pitch("Metal2")
    reach = snap(rules("V1.a") / 2 + rules("V1.c1"))
    number = int(round(pad.centre_x / pitch - 0.5))
    for candidate in (number, number - 1, number + 1):
        x = track_x(rules, candidate)
        if pad.left <= x - reach and x + reach <= pad.right:
            return x
    raise ValueError(f"no Metal2 track in the pad {pad} keeps a via inside it")


def lane_y(rules, number):
    """Return the y of the kit's Metal3 track of the given number."""
    pitch = rules.kit.pitch("Metal3")
    return snap(pitch / 2 + number * pitch)


def join_pads(canvas, pads, lanes, taps=None):
    """Join each net's pads on its Metal3 lane, from its first pad to its last; return {net: lane y}.

    lanes gives each net's Metal3 track. taps gives a net's other Via1 points
    as (x, y), such as a gate pad below the pins. Two nets may share a track
    only where their spans keep Metal3 spacing beyond both via landings.
    """
    rules = canvas.rules
    reach = snap(rules("Vn.a") / 2 + rules("Vn.c1"))
    clearance = snap(rules("Mn.b") + 2 * reach)

    # Spans
    spans = {}
    for net in lanes:
        points = [(pad_track(rules, pad), PAD_VIA_Y) for pad in pads.get(net, [])]
        points += (taps or {}).get(net, [])
        if len(points) < 2:
            raise ValueError(f"{canvas.name}: the net {net} has {len(points)} pads, nothing to join")
        spans[net] = sorted(points)

    # Refuse two nets on one track that come too close
    for net, track in lanes.items():
        for other, other_track in lanes.items():
            if other <= net or other_track != track:
                continue
            first, last = spans[net][0][0], spans[net][-1][0]
            other_first, other_last = spans[other][0][0], spans[other][-1][0]
            if not (other_first - last >= clearance or first - other_last >= clearance):
                raise ValueError(f"{canvas.name}: the nets {net} and {other} share the Metal3 track {track} "
                                 f"from {max(first, other_first)} to {min(last, other_last)}")

    # Vias, stubs and lanes
    found = {}
    for net, track in sorted(lanes.items()):
        y = lane_y(rules, track)
        points = spans[net]
        for x, via_y in points:
            draw_stub(canvas, x, via_y, y)
        canvas.rect("Metal3", points[0][0] - reach, y - WIRE / 2, points[-1][0] + reach, y + WIRE / 2)
        found[net] = y
    return found


def draw_stub(canvas, x, via_y, lane):
    """Draw a Via1 on a pad, its Metal2 stub to a lane and the Via2 there.

    The stub takes the vias' endcaps along y, so that stubs on neighbouring
    tracks keep Metal2 spacing, and the pad and the lane are the landings. A
    short stub grows away from the lane to the least Metal2 area.
    """
    rules = canvas.rules
    half_cut = rules("V1.a") / 2
    half_via = rules("Vn.a") / 2
    end = rules("Vn.c1")
    canvas.rect("Via1", x - half_cut, via_y - half_cut, x + half_cut, via_y + half_cut)
    least = snap(rules("Mn.d") / WIRE + 0.005)
    if via_y > lane:
        bottom = lane - half_via - end
        top = max(via_y + half_cut + end, snap(bottom + least))
    else:
        top = lane + half_via + end
        bottom = min(via_y - half_cut - end, snap(top - least))
    canvas.rect("Metal2", x - WIRE / 2, bottom, x + WIRE / 2, top)
    canvas.rect("Via2", x - half_via, lane - half_via, x + half_via, lane + half_via)
