# rampart_bias layout
"""The replica bias block in six zones, left to right.

Replica: four copies of a stage's conducting branch, each a load in its own
island in the NWell band, and below the tracks a tail as large as a stage's
and a pair device, as in BUF.
Amplifier: the input pair above the tracks, and below them the tail with the
folding sources' sink, the two of one size.
Mirror: the output mirror in two rows below the tracks, and the VBN diode
and the VPC sink above them.
VDD island: the PMOS whose bulk is VDD, in two rows across the tracks.
Capacitor: the VBP capacitor in an island of its own, across the tracks.
Leakage twin: an island of the capacitor's outline on MA with nothing in it,
whose junction leaks what the capacitor's well leaks from VBP, so that the
output mirror sees the same leakage on both sides.

Metal1 runs vertically and crosses the tracks, Metal2 carries the short
horizontal lanes, and Metal3 carries MA, VPC and VPF to the VDD island and
MA on to the leakage twin.
"""

from rampart.layout.devices import draw_mos, source_drain_length
from rampart.layout.draw import Box, Canvas, snap
from rampart.layout.row import draw_island, draw_row_frame, track_x
from rampart.layout.schematic import read_devices
from rampart.layout.stage import PIN_TOP, PIN_WIDTH, draw_load, load_island_size

NAME = "rampart_bias"
SITES = 136

# Replica copies, their loads, pair devices and tails, left to right
LOADS = ("XM17", "XM18", "XM19", "XM20")
PAIR_DEVICES = ("XM21", "XM22", "XM23", "XM24")
TAILS = ("XM25", "XM26", "XM27", "XM28")

# Rows of NMOS below the tracks: the mirror's two rows, and the replica's pair devices
MIRROR_LOW = 1.30
MIRROR_HIGH = 3.22
REPLICA_ROW = 3.50

# Room between a replica tail and its pair device, and the shift of the mirror's upper row
REPLICA_GAP = 0.30
MIRROR_SHIFT = 1.00

# Mirror zone: its gap from the amplifier, and the VBN diode and the VPC sink above the tracks
MIRROR_GAP = 0.66
SMALL_BOTTOM = 7.40
SMALL_GAP = 0.66

# Amplifier zone: the pair's top just below the top ring's implant, the tail's row at the bottom
PAIR_TOP = 11.11
TAIL_BOTTOM = 1.30
PAIR_GAP = 0.86

# Room between the VDD island's ring and its rows' actives, pSD.i and pSD.d1
ISLAND_IMPLANT = 0.43

# Lanes: Metal2 inside a zone, Metal3 between zones. The Metal3 trunks cross none of
# each other: VPF runs lowest, VPC above it, and MA over the band.
T_LANE = 4.65
VPC_LANE = 4.30
VPF_CONTACT = 4.90
FB_LANE = 7.30
FA_LANE = 7.80
VPC_STACK = 8.45
VPF_TRUNK = 0.70
VPC_TRUNK = 1.95
MA_TRUNK = 9.60
REP_BRIDGE = 8.30
VDD_STRAP_VIA = 11.00

# Metal2 between the vias of a stack, for M2.d
STACK_PAD = (0.58, 0.26)

# Metal2 straps from the VDD island's ring to the rail
VDD_STRAPS = 3

# Width of a Metal1 wire and of a Metal2 or Metal3 lane
WIRE = 0.30
LANE = 0.20


def shared_step(rules):
    """Return how far the next active starts before the last one ends, so that their contacts coincide."""
    return snap(2 * rules("Cnt.c") + rules("Cnt.a"))


def draw_chain(canvas, devices, names, kind, left, bottom, pad, spans=None):
    """Draw devices of one width left to right from (left, bottom), each sharing a diffusion with the next.

    spans gives each device's gate contacts as offsets from its gate's left
    end; by default they cover the gate 0.25 inside its ends.
    """
    rules = canvas.rules
    sd = source_drain_length(rules)
    drawn = {}
    for name in names:
        device = devices[name]
        gate_left = left + sd
        start, end = (spans or {}).get(name, (0.25, device.length - 0.25))
        drawn[name] = draw_mos(canvas, name, kind, left, bottom, device.width, device.length, pad=pad,
                               pad_span=(snap(gate_left + start), snap(gate_left + end)))
        left = snap(drawn[name].active.right - shared_step(rules))
    return drawn


def vertical(canvas, layer, x, bottom, top, width=WIRE):
    """Draw a vertical wire centred on x."""
    half = width / 2
    return canvas.rect(layer, x - half, min(bottom, top), x + half, max(bottom, top))


def horizontal(canvas, layer, y, left, right, width=LANE):
    """Draw a horizontal wire centred on y."""
    half = width / 2
    return canvas.rect(layer, min(left, right), y - half, max(left, right), y + half)


def lane(canvas, y, from_x, to_x):
    """Draw a horizontal Metal2 lane with a Via1 at each end."""
    canvas.via1(from_x, y)
    canvas.via1(to_x, y)
    horizontal(canvas, "Metal2", y, from_x - 0.10, to_x + 0.10)


def stack(canvas, x, y):
    """Draw a Via1 and a Via2 on one point, from Metal1 to Metal3.

    The Metal2 between them is grown to the kit's least Metal2 area.
    """
    canvas.via1(x, y)
    canvas.via(2, x, y)
    canvas.rect("Metal2", x - STACK_PAD[0] / 2, y - STACK_PAD[1] / 2, x + STACK_PAD[0] / 2, y + STACK_PAD[1] / 2)


def trunk(canvas, points):
    """Draw a Metal3 path through the given points, turning only at right angles, with a stack at each end."""
    stack(canvas, *points[0])
    stack(canvas, *points[-1])
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 == x1:
            vertical(canvas, "Metal3", x0, y0 - 0.10, y1 + 0.10 if y1 > y0 else y1 - 0.10, LANE)
        else:
            horizontal(canvas, "Metal3", y0, x0 - 0.10 if x1 > x0 else x0 + 0.10,
                       x1 + 0.10 if x1 > x0 else x1 - 0.10)


def pin_pad(canvas, name, x, bottom, top=PIN_TOP):
    """Draw a port's Metal1 pad centred on the Metal2 track at x."""
    half = PIN_WIDTH / 2
    pad = Box(x - half, bottom, x + half, top)
    canvas.box("Metal1", pad)
    canvas.pin("Metal1", name, pad)
    return pad


def nearest_track(rules, x):
    """Return the x of the Metal2 routing track nearest to x."""
    return track_x(rules, int(round(x / rules.kit.pitch("Metal2") - 0.5)))


# Replica zone

def draw_replica(canvas, devices):
    """Draw the four copies; return their islands and the x of the last copy's REP column."""
    rules = canvas.rules
    row = rules.row
    island_width, island_height = load_island_size(rules)
    pitch = island_width + row.island_spacing
    vbp_top = row.vbp_track_y + row.track_width / 2
    islands = []
    rep_x = None
    for number, (load_name, pair_name, tail_name) in enumerate(zip(LOADS, PAIR_DEVICES, TAILS)):
        well_left = snap(row.island_inset + number * pitch)
        load = devices[load_name]
        drawn = draw_load(canvas, load_name, well_left, snap(row.band_top - island_height),
                          row.vdd_via_y, vbp_top, load.width, load.length)
        islands.append(drawn.island)

        # Pair device's gate in the gap right of the island
        gap_x = snap(well_left + island_width + row.island_spacing / 2)
        sd = source_drain_length(rules)
        pair_left = snap(gap_x - devices[pair_name].length / 2 - sd)
        pair = draw_chain(canvas, devices, (pair_name,), "nmos", pair_left, REPLICA_ROW, "top")[pair_name]

        # Tail from the bottom ring up, its drain beside the pair device's source
        tail_left = snap(pair_left - REPLICA_GAP - 2 * sd - devices[tail_name].length)
        tail_bottom = snap(row.ring_width + rules("pSD.c1") + rules("pSD.j"))
        tail = draw_chain(canvas, devices, (tail_name,), "nmos", tail_left, tail_bottom, "top")[tail_name]
        canvas.rect("Metal1", tail.right.left, pair.left.bottom, pair.left.right, pair.left.top)

        # Tail source down to the ring
        canvas.rect("Metal1", tail.left.left, row.ring_width - 0.01, tail.left.right, tail.left.top)

        # Tail gate up to VBN in Metal2
        x = snap(tail.gate_pad.centre_x)
        canvas.via1(x, tail.gate_pad.centre_y)
        canvas.rect("Metal2", x - 0.10, tail.gate_pad.centre_y, x + 0.10, row.vbn_track_y)

        # Pair gate up the gap to VDD, over the top ring in Metal2
        vertical(canvas, "Metal1", gap_x, pair.gate_pad.bottom, VDD_STRAP_VIA + 0.15)
        canvas.via1(gap_x, VDD_STRAP_VIA)
        canvas.rect("Metal2", gap_x - 0.10, VDD_STRAP_VIA, gap_x + 0.10, row.vdd_via_y)
        canvas.via1(gap_x, row.vdd_via_y)

        # REP column up to the next island's ring
        column = pair.right
        rep_x = snap(column.centre_x)
        if number + 1 < len(LOADS):
            next_ring_left = snap(well_left + pitch + rules("NW.e"))
            canvas.rect("Metal1", column.left, column.top - 0.01, column.right, REP_BRIDGE + 0.15)
            canvas.rect("Metal1", column.left, REP_BRIDGE - 0.15, next_ring_left + 0.10, REP_BRIDGE + 0.15)

    # Label REP on the first ring for the island script
    ring = islands[0].ring_outer
    canvas.label("Metal1.text", "REP", snap(ring.left + rules.hardening.guard_ring_width / 2), snap(ring.centre_y))

    # Join the islands' rings in Metal2, over the gates' VDD wires
    width = rules.hardening.guard_ring_width
    for left, right in zip(islands, islands[1:]):
        lane(canvas, REP_BRIDGE, snap(left.ring_outer.right - width / 2), snap(right.ring_outer.left + width / 2))
    return islands, rep_x, pair


def draw_mirror(canvas, devices, start):
    """Draw the output mirror in two rows below the tracks from x = start; return both devices."""
    rules = canvas.rules
    row = rules.row
    sd = source_drain_length(rules)
    low = devices["XM15"]
    high = devices["XM16"]
    reach = snap(1.75)
    lower = draw_mos(canvas, "XM15", "nmos", start, MIRROR_LOW, low.width, low.length, pad="top",
                     pad_span=(snap(start + sd + 0.25), snap(start + sd + reach)))
    left = snap(start + MIRROR_SHIFT)
    upper = draw_mos(canvas, "XM16", "nmos", left, MIRROR_HIGH, high.width, high.length, pad="bottom",
                     pad_span=(snap(left + sd + 0.25), snap(left + sd + reach)))

    # Join the two gates' contacts and the diode's drain, all MA
    canvas.rect("Metal1", upper.gate_pad.left, lower.gate_pad.bottom, lower.gate_pad.right, upper.gate_pad.top)
    canvas.rect("Metal1", lower.left.left, lower.left.top - 0.01, lower.gate_pad.left + 0.01, lower.gate_pad.top)

    # Sources down to the ring
    for column in (lower.right, upper.right):
        canvas.rect("Metal1", column.left, row.ring_width - 0.01, column.right, column.top)

    # VBP drain up to its track
    column = upper.left
    canvas.rect("Metal1", column.left, column.top - 0.01, column.right, row.vbp_track_y + 0.15)
    canvas.via1(snap(column.centre_x), row.vbp_track_y)
    return lower, upper


def draw_small(canvas, devices, left):
    """Draw the VBN diode and the VPC sink above the tracks, their sources up to the top ring.

    Return the VPC drain column.
    """
    rules = canvas.rules
    row = rules.row
    diode = draw_chain(canvas, devices, ("XM3",), "nmos", left, SMALL_BOTTOM, "bottom")["XM3"]
    sink_left = snap(diode.active.right + SMALL_GAP)
    sink = draw_chain(canvas, devices, ("XM4",), "nmos", sink_left, SMALL_BOTTOM, "bottom")["XM4"]

    # Diode: XM3's drain down to its gate contacts
    column = diode.left
    canvas.rect("Metal1", column.left, diode.gate_pad.bottom, column.right, column.bottom + 0.01)
    canvas.rect("Metal1", column.left, diode.gate_pad.bottom, diode.gate_pad.left + 0.01, diode.gate_pad.top)

    # Sources up to the top ring
    for device in (diode, sink):
        canvas.rect("Metal1", device.right.left, device.right.top - 0.01, device.right.right,
                    row.top_ring_bottom + 0.01)

    # Both gates down to VBN
    for device in (diode, sink):
        pad = device.gate_pad
        x = snap(pad.right - 0.20)
        vertical(canvas, "Metal1", x, row.vbn_track_y - 0.15, pad.top)
        canvas.via1(x, row.vbn_track_y)
    return sink.left


# Amplifier zone

def draw_amplifier(canvas, devices, left):
    """Draw the input pair above the tracks and the tail with the folding sources' sink below them.

    The pair's drains FA and FB are at its ends and T in its middle; the
    lower row is VPF, VSS and T. Return both rows.
    """
    rules = canvas.rules
    row = rules.row
    pair_width = devices["XM9"].width
    pair = draw_chain(canvas, devices, ("XM9", "XM10"), "nmos", left, snap(PAIR_TOP - pair_width), "bottom")
    lower = draw_chain(canvas, devices, ("XM6", "XM8"), "nmos", left, TAIL_BOTTOM, "top")

    # Shared source to the ring
    shared = lower["XM6"].right
    canvas.rect("Metal1", shared.left, row.ring_width - 0.01, shared.right, shared.bottom + 0.01)

    # Both gates up to VBN, a quarter along each
    for name in ("XM6", "XM8"):
        pad = lower[name].gate_pad
        x = snap(pad.left + (pad.right - pad.left) / 4)
        vertical(canvas, "Metal1", x, pad.bottom, row.vbn_track_y + 0.15)
        canvas.via1(x, row.vbn_track_y)

    # Tail node from XM8's drain to the pair's shared source, between the pads
    column = lower["XM8"].right
    canvas.rect("Metal1", column.left, column.top - 0.01, column.right, T_LANE + 0.15)
    middle = pair["XM9"].right
    x = snap(middle.centre_x)
    lane(canvas, T_LANE, snap(column.centre_x), x)
    vertical(canvas, "Metal1", x, T_LANE - 0.15, middle.bottom + 0.01)
    return pair, lower


# VDD island

def draw_vdd_island(canvas, devices, left):
    """Draw the PMOS whose bulk is VDD in two rows inside one island across the tracks; return them."""
    rules = canvas.rules
    row = rules.row
    frame = rules.hardening.guard_ring_width + rules("NW.e")
    well_bottom = row.island_inset
    well_top = row.band_top
    inner_left = snap(left + frame)
    inner_bottom = snap(well_bottom + frame)
    inner_top = snap(well_top - frame)
    start = snap(inner_left + rules("pSD.c") + rules("pSD.d1"))

    # Lower row: the folding sources between the cascodes, their gate contacts near the shared source
    fold = devices["XM11"].length
    spans = {"XM11": (snap(fold - 1.53), snap(fold - 0.25)), "XM12": (0.25, 1.53)}
    lower = draw_chain(canvas, devices, ("XM13", "XM11", "XM12", "XM14"), "pmos", start,
                       snap(inner_bottom + ISLAND_IMPLANT), "top", spans)

    # Upper row: the reference mirror, the folding sources' diode and the cascode gates' diode
    top = snap(inner_top - ISLAND_IMPLANT)
    upper = {}
    x = start
    for names, spans in ((("XM1", "XM2"), None),
                         (("XM7",), {"XM7": (snap(devices["XM7"].length - 9.5), snap(devices["XM7"].length - 0.25))}),
                         (("XM5",), {"XM5": (snap(devices["XM5"].length - 2.5), snap(devices["XM5"].length - 0.25))})):
        width = devices[names[0]].width
        upper.update(draw_chain(canvas, devices, names, "pmos", x, snap(top - width), "bottom", spans))
        x = snap(max(device.active.right for device in upper.values()) + 0.60)

    # Implant over the gaps between the chains, which pSD.b forbids
    for group in (lower, upper):
        implants = [device.implant for device in group.values()]
        canvas.rect("pSD", min(box.left for box in implants), min(box.bottom for box in implants),
                    max(box.right for box in implants), max(box.top for box in implants))

    # Island around both rows
    right = snap(max(device.active.right for device in (*lower.values(), *upper.values()))
                 + rules("pSD.c") + rules("pSD.d1"))
    island = draw_island(canvas, Box(inner_left, inner_bottom, right, inner_top))

    # Ring up to the VDD rail in Metal2, over the top ring
    ring = island.ring_outer
    ring_y = snap(ring.top - rules.hardening.guard_ring_width / 2)
    step = (ring.right - ring.left - 2.0) / (VDD_STRAPS - 1)
    for number in range(VDD_STRAPS):
        x = snap(ring.left + 1.0 + number * step)
        canvas.via1(x, ring_y)
        canvas.rect("Metal2", x - 0.10, ring_y, x + 0.10, row.vdd_via_y)
        canvas.via1(x, row.vdd_via_y)
    return lower, upper, island


# Capacitor

def draw_capacitor(canvas, device, well_left):
    """Draw the VBP capacitor in its own island across the tracks; return the device and the island."""
    rules = canvas.rules
    row = rules.row
    frame = rules.hardening.guard_ring_width + rules("NW.e")
    width, height = load_island_size(rules, device.width, device.length)
    inner = Box(well_left + frame, row.island_inset + frame, well_left + width - frame,
                row.island_inset + height - frame)
    island = draw_island(canvas, inner)

    # Device, its gate contacts above
    left = snap(inner.left + rules("pSD.c") + rules("pSD.d1"))
    bottom = snap(inner.bottom + rules("pSD.i") + rules("pSD.d1"))
    gate_left = left + source_drain_length(rules)
    capacitor = draw_mos(canvas, device.name, "pmos", left, bottom, device.width, device.length,
                         pad="top", pad_span=(gate_left + 0.30, gate_left + device.length - 0.30))

    # Source and drain to the ring
    canvas.rect("Metal1", inner.left - 0.01, capacitor.left.bottom, capacitor.left.right, capacitor.left.top)
    canvas.rect("Metal1", capacitor.right.left, capacitor.right.bottom, inner.right + 0.01,
                capacitor.right.top)
    return capacitor, island


def draw_twin(canvas, model, well_left):
    """Draw an island of the model island's outline, its closed ring and nothing inside; return it."""
    frame = canvas.rules.hardening.guard_ring_width + canvas.rules("NW.e")
    width = model.well.right - model.well.left
    height = model.well.top - model.well.bottom
    inner = Box(well_left + frame, model.well.bottom + frame, well_left + width - frame,
                model.well.bottom + height - frame)
    return draw_island(canvas, inner)


def build():
    canvas = Canvas(NAME)
    rules = canvas.rules
    row = rules.row
    devices = read_devices(NAME)
    cell, _, _, _ = draw_row_frame(canvas, SITES)
    width = rules.hardening.guard_ring_width

    # Replica zone
    islands, rep_x, last_pair = draw_replica(canvas, devices)

    # Amplifier zone, right of the last copy's REP column
    pair, lower = draw_amplifier(canvas, devices, snap(last_pair.right.right + PAIR_GAP))
    fa, fb = pair["XM9"].left, pair["XM10"].right

    # Mirror zone, right of the amplifier
    mirror_left = snap(max(pair["XM10"].active.right, lower["XM8"].active.right) + MIRROR_GAP)
    mirror_low, mirror_high = draw_mirror(canvas, devices, mirror_left)
    vpc_column = draw_small(canvas, devices, snap(mirror_left + SMALL_GAP))

    # REP up to the pair's gate from below, clear of FA, and the last island's ring to it in Metal2
    rep_column = last_pair.right
    pad = pair["XM9"].gate_pad
    joint_top = snap(pad.bottom + 0.01)
    joint_bottom = snap(joint_top - 0.32)
    canvas.rect("Metal1", rep_column.left, rep_column.top - 0.01, rep_column.right, REP_BRIDGE + 0.15)
    canvas.rect("Metal1", rep_column.left, joint_bottom, pad.left + 0.30, joint_top)
    lane(canvas, REP_BRIDGE, snap(islands[-1].ring_outer.right - width / 2), rep_x)

    # VSWREF down from XM10's gate to its pin, three quarters along it
    pad = pair["XM10"].gate_pad
    x = nearest_track(rules, pad.left + 3 * (pad.right - pad.left) / 4)
    vertical(canvas, "Metal1", x, PIN_TOP - 0.01, pad.top)
    pin_pad(canvas, "VSWREF", x, snap(PIN_TOP - 0.60))

    # VDD island
    island_left = snap(max(mirror_low.active.right, mirror_high.active.right) + rules("NW.d"))
    upper_rows = draw_vdd_island(canvas, devices, island_left)
    low_row, high_row, vdd_island = upper_rows
    inner = vdd_island.ring_inner

    # Sources to the ring
    canvas.rect("Metal1", low_row["XM11"].right.left, inner.bottom - 0.01, low_row["XM11"].right.right,
                low_row["XM11"].right.top)
    for column in (high_row["XM1"].right, high_row["XM7"].right, high_row["XM5"].right):
        canvas.rect("Metal1", column.left, column.bottom, column.right, inner.top + 0.01)

    # FA and FB from the pair's drains to the folding nodes, in Metal2 above the tracks
    for net, column, y in (("FA", low_row["XM13"].right, FA_LANE), ("FB", low_row["XM12"].right, FB_LANE)):
        x = snap(column.centre_x)
        vertical(canvas, "Metal1", x, column.top - 0.01, y + 0.15)
        lane(canvas, y, snap((fa if net == "FA" else fb).centre_x), x)

    # VBP from XM14 to its track
    column = low_row["XM14"].right
    canvas.rect("Metal1", column.left, column.top - 0.01, column.right, row.vbp_track_y + 0.15)
    canvas.via1(snap(column.centre_x), row.vbp_track_y)

    # VPC: XM5's diode, the cascodes' gates and XM4's drain
    diode = high_row["XM5"]
    canvas.rect("Metal1", diode.left.left, diode.gate_pad.bottom, diode.left.right, diode.left.top)
    canvas.rect("Metal1", diode.left.left, diode.gate_pad.bottom, diode.gate_pad.left + 0.01, diode.gate_pad.top)
    right_gate = low_row["XM14"].gate_pad
    vpc_x = snap(right_gate.centre_x)
    vertical(canvas, "Metal1", vpc_x, right_gate.bottom, diode.gate_pad.top)
    left_gate = low_row["XM13"].gate_pad
    left_x = snap(left_gate.centre_x)
    vertical(canvas, "Metal1", left_x, left_gate.bottom, VPC_LANE + 0.15)
    lane(canvas, VPC_LANE, left_x, vpc_x)
    canvas.rect("Metal1", vpc_column.left, vpc_column.top - 0.01, vpc_column.right, VPC_STACK + 0.15)
    vpc_start = (snap(vpc_column.centre_x), VPC_STACK)
    trunk(canvas, [vpc_start, (vpc_start[0], VPC_TRUNK), (left_x, VPC_TRUNK), (left_x, VPC_LANE)])

    # VPF: XM7's diode, the folding sources' gates and XM6's drain
    diode = high_row["XM7"]
    canvas.rect("Metal1", diode.left.left, diode.gate_pad.bottom, diode.left.right, diode.left.top)
    canvas.rect("Metal1", diode.left.left, diode.gate_pad.bottom, diode.gate_pad.left + 0.01, diode.gate_pad.top)
    vpf_xs = []
    for name in ("XM11", "XM12"):
        gate = low_row[name].gate_pad
        x = snap(gate.centre_x)
        vertical(canvas, "Metal1", x, gate.bottom, diode.gate_pad.top)
        vpf_xs.append(x)
    column = lower["XM6"].left
    vpf_start = (snap(column.centre_x), snap(column.bottom + 0.15))
    trunk(canvas, [vpf_start, (vpf_start[0], VPF_TRUNK), (vpf_xs[0], VPF_TRUNK), (vpf_xs[0], VPF_CONTACT)])

    # MA from the mirror to the lower row's left drain, in Metal3 over the band
    ma_start = (snap((mirror_high.gate_pad.left + mirror_low.gate_pad.right) / 2),
                snap((mirror_low.gate_pad.bottom + mirror_high.gate_pad.top) / 2))
    column = low_row["XM13"].left
    ma_end = (snap(column.centre_x), snap(column.bottom + 0.12))
    trunk(canvas, [ma_start, (ma_start[0], MA_TRUNK), (ma_end[0], MA_TRUNK), ma_end])

    # IREF: XM1's diode, both mirror gates, and its pin below the tracks
    mirror = (high_row["XM1"], high_row["XM2"])
    bus_top = snap(min(device.active.bottom for device in mirror) - rules("M1.b"))
    canvas.rect("Metal1", mirror[0].left.left, mirror[0].gate_pad.bottom, mirror[1].gate_pad.right, bus_top)
    canvas.rect("Metal1", mirror[0].left.left, mirror[0].gate_pad.bottom, mirror[0].left.right,
                mirror[0].left.top)
    x = nearest_track(rules, mirror[0].gate_pad.centre_x)
    vertical(canvas, "Metal1", x, PIN_TOP - 0.01, mirror[0].gate_pad.bottom + 0.01)
    pin_pad(canvas, "IREF", x, snap(PIN_TOP - 0.60))

    # VBN from XM2's drain down to its track
    column = high_row["XM2"].right
    canvas.rect("Metal1", column.left, row.vbn_track_y - 0.15, column.right, column.top)
    canvas.via1(snap(column.centre_x), row.vbn_track_y)

    # Capacitor, VBP in its ring, its gate up to VDD in Metal2
    capacitor_left = snap(vdd_island.well.right + row.island_spacing)
    capacitor, capacitor_island = draw_capacitor(canvas, devices["XM29"], capacitor_left)
    ring = capacitor_island.ring_outer
    canvas.via1(snap(ring.left + width / 2), row.vbp_track_y)
    gate_x = snap(capacitor.gate_pad.centre_x)
    canvas.via1(gate_x, capacitor.gate_pad.centre_y)
    canvas.rect("Metal2", gate_x - 0.10, capacitor.gate_pad.centre_y, gate_x + 0.10, row.vdd_via_y)
    canvas.via1(gate_x, row.vdd_via_y)

    # Leakage twin on MA, fed from the MA trunk over the capacitor in Metal3
    twin = draw_twin(canvas, capacitor_island, snap(capacitor_island.well.right + row.island_spacing))
    if twin.well.right + row.island_inset > cell.right:
        raise ValueError(f"{NAME}: the leakage twin does not fit {SITES} sites")
    twin_x = snap(twin.ring_outer.left + width / 2)
    horizontal(canvas, "Metal3", MA_TRUNK, ma_end[0] - 0.10, twin_x + 0.10)
    stack(canvas, twin_x, MA_TRUNK)
    canvas.label("Metal1.text", "MA", twin_x, snap(twin.ring_outer.centre_y))
    return canvas
