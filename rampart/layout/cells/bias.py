# rampart_bias layout
"""The replica bias block, with two islands below the tracks and the replica load and NMOS row above them.

The VDD island holds the seven PMOS whose bulk is VDD in one row, below the
tracks, because their 0.5 um widths do not fit the NWell band. Each of their
outputs leaves the island's ring through Metal2, lands in Metal1 just above
the ring and rises under the tracks to the NMOS row, moving sideways on a
Metal2 lane above the tracks where it must. The VBP capacitor's island stands
beside the VDD island, and the replica load's island sits in the band above it.
"""

from rampart.layout.devices import draw_mos, source_drain_length
from rampart.layout.draw import Box, Canvas, snap
from rampart.layout.row import draw_island, draw_row_frame, track_x
from rampart.layout.schematic import read_devices
from rampart.layout.stage import draw_load, load_island_size
from rampart.rules import grid_snap

NAME = "rampart_bias"
SITES = 32

# Gaps between separate actives, wide enough for two via landings side by side
PMOS_GAP = 0.40
NMOS_GAP = 0.60

# Metal2 lanes above the tracks, one Metal2 pitch apart
LOW_LANE = 7.40
HIGH_LANE = 7.88

# Least distance between two Metal1 verticals that may carry via landings
VERTICAL_PITCH = 0.60

# Groups of devices that share diffusions, left to right
VDD_CHAINS = (("XM1", "XM2"), ("XM10", "XM9", "XM11"), ("XM12",), ("XM5",))
REPLICA_CHAIN = ("XM16", "XM17")
RIGHT_CHAINS = (("XM6",), ("XM3", "XM4"), ("XM13", "XM14"))


def contact_offset(rules):
    """Return the distance from an active's edge to the centre of its contact column."""
    return snap(rules("Cnt.c") + rules("Cnt.a") / 2)


def shared_step(rules):
    """Return how far the next active starts before the last one ends, so that their contacts coincide."""
    return snap(2 * rules("Cnt.c") + rules("Cnt.a"))


def pad_span(rules, device_left, length):
    """Return the gate contacts' x span, inset 0.25 on long gates and one contact wide on short ones."""
    gate_left = device_left + source_drain_length(rules)
    if length >= 1.0:
        return (gate_left + 0.25, gate_left + length - 0.25)
    centre = gate_left + length / 2
    return (snap(centre - rules("Cnt.a") / 2), snap(centre + rules("Cnt.a") / 2))


def draw_chain(canvas, devices, names, kind, left, top, pad):
    """Draw devices left to right with their actives' tops at top, each sharing a diffusion with the next."""
    rules = canvas.rules
    drawn = {}
    for name in names:
        device = devices[name]
        drawn[name] = draw_mos(canvas, name, kind, left, snap(top - device.width), device.width,
                               device.length, pad=pad, pad_span=pad_span(rules, left, device.length))
        left = snap(drawn[name].active.right - shared_step(rules))
    return drawn


def chain_width(rules, devices, names):
    """Return the length of a chain's active along x."""
    sd = source_drain_length(rules)
    return snap(sum(2 * sd + devices[name].length for name in names) - (len(names) - 1) * shared_step(rules))


def right_end(drawn):
    return max(device.active.right for device in drawn.values())


def join_pads(canvas, drawn, names, diodes, pad_side):
    """Join the gate pads of the named devices, and the diode columns given, in Metal1.

    The bus keeps M1.b from the source and drain columns that it passes.
    """
    space = canvas.rules("M1.b")
    pads = [drawn[name].gate_pad for name in names]
    left = min(box.left for box in pads + diodes)
    right = max(box.right for box in pads + diodes)
    if pad_side == "top":
        bottom = snap(max(drawn[name].active.top for name in names) + space)
        top = max(pad.top for pad in pads)
        for column in diodes:
            canvas.rect("Metal1", column.left, column.top - 0.01, column.right, top)
    else:
        bottom = min(pad.bottom for pad in pads)
        top = snap(min(drawn[name].active.bottom for name in names) - space)
        for column in diodes:
            canvas.rect("Metal1", column.left, bottom, column.right, column.bottom + 0.01)
    return canvas.rect("Metal1", left, bottom, right, top)


def vertical(canvas, layer, x, bottom, top, width=0.26):
    """Draw a vertical wire centred on x."""
    half = width / 2
    return canvas.rect(layer, x - half, min(bottom, top), x + half, max(bottom, top))


def lane(canvas, y, from_x, to_x):
    """Draw a horizontal Metal2 wire, as wide as a via's landing is high, with a via at each end."""
    canvas.via1(from_x, y)
    canvas.via1(to_x, y)
    canvas.rect("Metal2", min(from_x, to_x) - 0.10, y - 0.10, max(from_x, to_x) + 0.10, y + 0.10)


def jog(canvas, from_x, from_y, y, to_x, to_y):
    """Rise in Metal1 from (from_x, from_y) to a Metal2 lane at y, cross it and rise to (to_x, to_y)."""
    vertical(canvas, "Metal1", from_x, from_y, y)
    lane(canvas, y, from_x, to_x)
    vertical(canvas, "Metal1", to_x, y, to_y)


def free_x(pad, taken, clearance=VERTICAL_PITCH):
    """Return the point of a pad nearest its centre whose x keeps clearance from every taken x."""
    step = 0.05
    reach = int((pad.right - pad.left) / 2 / step) - 3
    for number in range(reach + 1):
        for x in (snap(pad.centre_x - number * step), snap(pad.centre_x + number * step)):
            if all(abs(x - other) >= clearance for other in taken):
                return x
    raise ValueError(f"no room on the pad {pad} for a vertical clear of {taken}")


def draw_vdd_island(canvas, devices):
    """Draw the PMOS whose bulk is VDD in one row inside their island; return the devices and the island."""
    rules = canvas.rules
    row = rules.row
    frame = rules.hardening.guard_ring_width + rules("NW.e")
    implant_side = rules("pSD.c") + rules("pSD.d1")
    inner_left = row.island_inset + frame
    inner_bottom = row.island_inset + frame
    top = snap(inner_bottom + rules("pSD.i") + rules("pSD.d1") + devices["XM1"].width)

    # Devices, their actives' tops aligned
    left = snap(inner_left + implant_side)
    pmos = {}
    for names in VDD_CHAINS:
        pmos.update(draw_chain(canvas, devices, names, "pmos", left, top, "top"))
        left = snap(right_end(pmos) + PMOS_GAP)

    # Cover the gaps between the implants, which pSD.b forbids
    implants = [device.implant for device in pmos.values()]
    canvas.rect("pSD", min(box.left for box in implants), min(box.bottom for box in implants),
                max(box.right for box in implants), max(box.top for box in implants))

    # Island, M1.e above the gate pads
    pad_top = max(device.gate_pad.top for device in pmos.values())
    inner = Box(inner_left, inner_bottom, snap(right_end(pmos) + implant_side),
                snap(pad_top + rules("M1.e")))
    island = draw_island(canvas, inner)

    # Gate buses of IREF and VPC, with the diodes XM1 and XM5
    join_pads(canvas, pmos, ("XM1", "XM2", "XM10", "XM9"), [pmos["XM1"].left], "top")
    join_pads(canvas, pmos, ("XM11", "XM12", "XM5"), [pmos["XM5"].right], "top")

    # Sources down to the ring
    for column in (pmos["XM1"].right, pmos["XM10"].right, pmos["XM5"].left):
        canvas.rect("Metal1", column.left, inner.bottom - 0.01, column.right, column.bottom + 0.01)

    # Join the two FB diffusions below the devices
    fb_lane = snap(inner.bottom + 0.15)
    first, second = pmos["XM10"].left, pmos["XM12"].left
    for column in (first, second):
        canvas.via1(column.centre_x, column.centre_y)
        vertical(canvas, "Metal2", column.centre_x, fb_lane, column.centre_y, width=0.20)
    canvas.rect("Metal2", first.centre_x - 0.10, fb_lane - 0.10, second.centre_x + 0.10, fb_lane + 0.10)
    return pmos, island


def draw_capacitor(canvas, device, well_left, well_bottom):
    """Draw the VBP capacitor in its own island, its source, drain and ring joined; return both."""
    rules = canvas.rules
    frame = rules.hardening.guard_ring_width + rules("NW.e")
    width, height = load_island_size(rules, device.width, device.length)
    inner = Box(well_left + frame, well_bottom + frame, well_left + width - frame,
                well_bottom + height - frame)
    island = draw_island(canvas, inner)

    # Device, its gate pad below, where the island has room for M1.e
    left = snap(inner.left + rules("pSD.c") + rules("pSD.d1"))
    bottom = snap(inner.top - rules("pSD.i") - rules("pSD.d1") - device.width)
    gate_left = left + source_drain_length(rules)
    capacitor = draw_mos(canvas, device.name, "pmos", left, bottom, device.width, device.length,
                         pad="bottom", pad_span=(gate_left + 0.30, gate_left + device.length - 0.30))

    # Source and drain to the ring
    canvas.rect("Metal1", inner.left - 0.01, capacitor.left.bottom, capacitor.left.right, capacitor.left.top)
    canvas.rect("Metal1", capacitor.right.left, capacitor.right.bottom, inner.right + 0.01,
                capacitor.right.top)
    return capacitor, island


def build():
    canvas = Canvas(NAME)
    rules = canvas.rules
    row = rules.row
    devices = read_devices(NAME)
    cell, _, _, _ = draw_row_frame(canvas, SITES)
    offset = contact_offset(rules)
    landing = snap(rules("V1.a") / 2 + rules("V1.c1"))

    # Keep the NMOS gates pSD.j1 from the ring's pSD
    implant_edge = rules("pSD.c1") + rules("pSD.j")
    nmos_top = snap(row.top_ring_bottom - implant_edge)
    nmos_right = snap(cell.right - row.ring_width - implant_edge)

    # VDD island below the tracks
    pmos, vdd_island = draw_vdd_island(canvas, devices)
    hop_y = grid_snap(vdd_island.ring_outer.top + rules("M1.e") + landing)

    # Cross the ring in Metal2 to the hops above it
    exits = {"IREF": pmos["XM1"].left, "FB": pmos["XM10"].left, "FA": pmos["XM9"].right,
             "MA": pmos["XM11"].right, "VBP": pmos["XM12"].right, "VPC": pmos["XM5"].right}
    for net, column in exits.items():
        if net != "FB":
            canvas.via1(column.centre_x, column.centre_y)
        vertical(canvas, "Metal2", column.centre_x, column.centre_y, hop_y, width=0.20)
        canvas.via1(column.centre_x, hop_y)
    hops = {net: column.centre_x for net, column in exits.items()}

    # VBN diode's drain straight up to the VBN track
    column = pmos["XM2"].right
    canvas.via1(column.centre_x, column.centre_y)
    vertical(canvas, "Metal2", column.centre_x, column.centre_y, row.vbn_track_y, width=0.20)

    # VBP capacitor beside the VDD island
    capacitor_device = devices["XM18"]
    island_width, _ = load_island_size(rules, capacitor_device.width, capacitor_device.length)
    capacitor_left = snap(vdd_island.well.right + row.island_spacing + 0.05)
    if capacitor_left + island_width > cell.right - row.island_inset:
        raise ValueError(f"{NAME}: the capacitor's island does not fit {SITES} sites")
    capacitor, capacitor_island = draw_capacitor(canvas, capacitor_device, capacitor_left, row.island_inset)

    # Capacitor's gate to the VDD island's ring in Metal2
    gate_y = capacitor.gate_pad.centre_y
    ring_x = snap((vdd_island.ring_inner.right + vdd_island.ring_outer.right) / 2)
    gate_x = snap(capacitor.gate_pad.left + 0.20)
    lane(canvas, gate_y, ring_x, gate_x)

    # Replica load in the band
    replica = devices["XM15"]
    _, replica_height = load_island_size(rules, replica.width, replica.length)
    load = draw_load(canvas, "XM15", row.island_inset, snap(row.band_top - replica_height),
                     row.vdd_via_y, row.vbp_track_y + row.track_width / 2, replica.width, replica.length)

    # Pair with XM7's drain straight above the FA hop, the halves pair_spacing apart
    fa_right = snap(hops["FA"] + offset)
    xm7_left = snap(fa_right - chain_width(rules, devices, ("XM7",)))
    xm8_left = snap(xm7_left - rules.hardening.pair_spacing - chain_width(rules, devices, ("XM8",)))
    nmos = draw_chain(canvas, devices, ("XM8",), "nmos", xm8_left, nmos_top, "bottom")
    nmos.update(draw_chain(canvas, devices, ("XM7",), "nmos", xm7_left, nmos_top, "bottom"))

    # Replica branch between the load's island and the pair
    replica_left = snap(load.island.well.right + rules("NW.d") + 0.08)
    if replica_left + chain_width(rules, devices, REPLICA_CHAIN) + rules("Act.b") > xm8_left:
        raise ValueError(f"{NAME}: the replica branch does not fit beside the pair")
    nmos.update(draw_chain(canvas, devices, REPLICA_CHAIN, "nmos", replica_left, nmos_top, "bottom"))

    # Tail, VBN mirror and output mirror right of the pair
    left = snap(right_end(nmos) + NMOS_GAP)
    for names in RIGHT_CHAINS:
        nmos.update(draw_chain(canvas, devices, names, "nmos", left, nmos_top, "bottom"))
        left = snap(right_end(nmos) + NMOS_GAP)
    if right_end(nmos) > nmos_right:
        raise ValueError(f"{NAME}: the NMOS row does not fit {SITES} sites")

    # Sources up to the ring
    for column in (nmos["XM17"].right, nmos["XM6"].right, nmos["XM3"].right, nmos["XM13"].right):
        canvas.rect("Metal1", column.left, column.top - 0.01, column.right, row.top_ring_bottom + 0.01)

    # Gate buses of VBN and MA, with the diodes XM3 and XM13
    vbn_bus = join_pads(canvas, nmos, ("XM3", "XM4"), [nmos["XM3"].left], "bottom")
    join_pads(canvas, nmos, ("XM13", "XM14"), [nmos["XM13"].left], "bottom")

    # FA straight up, the other amplifier nets across a lane
    vertical(canvas, "Metal1", hops["FA"], hop_y, nmos["XM7"].right.bottom + 0.01)
    jog(canvas, hops["FB"], hop_y, LOW_LANE, nmos["XM8"].left.centre_x, nmos["XM8"].left.bottom + 0.01)
    jog(canvas, hops["VPC"], hop_y, LOW_LANE, nmos["XM4"].right.centre_x, nmos["XM4"].right.bottom + 0.01)
    jog(canvas, hops["MA"], hop_y, HIGH_LANE, nmos["XM13"].left.centre_x, nmos["XM13"].left.bottom + 0.01)

    # VBP from XM12 to its track
    vertical(canvas, "Metal1", hops["VBP"], hop_y, row.vbp_track_y)
    canvas.via1(hops["VBP"], row.vbp_track_y)

    # VBP from XM14 down to its track and the capacitor's ring
    column = nmos["XM14"].right
    vertical(canvas, "Metal1", column.centre_x, capacitor_island.ring_outer.top - 0.01, column.bottom + 0.01)
    canvas.via1(column.centre_x, row.vbp_track_y)

    # Replica gate on VDD, up to the rail and down to the VDD island's ring
    pad = nmos["XM16"].gate_pad
    strap_x = snap(pad.centre_x)
    canvas.via1(strap_x, pad.centre_y)
    vertical(canvas, "Metal2", strap_x, pad.centre_y, row.vdd_via_y, width=0.20)
    canvas.via1(strap_x, row.vdd_via_y)
    vertical(canvas, "Metal1", strap_x, vdd_island.ring_outer.top - 0.01, pad.bottom + 0.01)

    # VBN gates down to the VBN track, clear of the hops and of each other
    taken = [strap_x] + list(hops.values()) + [nmos["XM8"].left.centre_x, nmos["XM4"].right.centre_x,
                                               nmos["XM13"].left.centre_x]
    for pad in (nmos["XM17"].gate_pad, nmos["XM6"].gate_pad, vbn_bus):
        x = free_x(pad, taken)
        taken.append(x)
        vertical(canvas, "Metal1", x, row.vbn_track_y, pad.bottom + 0.01)
        canvas.via1(x, row.vbn_track_y)

    # Tail node across the pair's gap and to XM6
    first, second = nmos["XM8"].right, nmos["XM7"].left
    plate = canvas.rect("Metal1", first.left, first.bottom, second.right, first.top)
    column = nmos["XM6"].left
    lane(canvas, column.centre_y, snap(plate.centre_x), column.centre_x)

    # Replica drain to the load's ring, which carries the label REP for the island script
    ring = load.island.ring_outer
    ring_x = snap(ring.right - rules.hardening.guard_ring_width / 2)
    column = nmos["XM16"].left
    joint = canvas.rect("Metal1", ring_x, column.bottom - 0.50, column.right, column.bottom + 0.01)
    canvas.label("Metal1.text", "REP", joint.centre_x, joint.centre_y)

    # Pair's gate on REP to the load's ring
    pad = nmos["XM7"].gate_pad
    lane(canvas, pad.centre_y, ring_x, snap(pad.centre_x))

    # IREF pin on the IREF hop
    pitch = rules.kit.pitch("Metal2")
    half = snap(max(rules("M1.a"), 0.32) / 2)
    x = track_x(rules, int(round(hops["IREF"] / pitch - 0.5)))
    pad = Box(x - half, hop_y - landing, x + half, 5.50)
    canvas.box("Metal1", pad)
    canvas.pin("Metal1", "IREF", pad)

    # VSWREF pin below XM8's gate
    gate = nmos["XM8"].gate_pad
    numbers = range(int(gate.left / pitch), int(gate.right / pitch) + 1)
    choices = [track_x(rules, number) for number in numbers
               if gate.left + 0.13 <= track_x(rules, number) <= gate.right - 0.13]
    x = min((x for x in choices if all(abs(x - other) >= VERTICAL_PITCH for other in taken)),
            key=lambda x: abs(x - gate.centre_x))
    vertical(canvas, "Metal1", x, 5.50, gate.bottom + 0.01)
    pad = Box(x - half, 4.90, x + half, 5.50)
    canvas.box("Metal1", pad)
    canvas.pin("Metal1", "VSWREF", pad)
    return canvas
