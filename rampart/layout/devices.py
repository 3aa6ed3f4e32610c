# Thick-oxide devices
"""sg13_hv_nmos and sg13_hv_pmos drawn on klayout.db, with no PCell of the kit.

A device is drawn with its gate poly vertical, so that the channel length runs
along x and the width along y. Its two diffusions are named left and right, since either may be the drain.
"""

from dataclasses import dataclass

from rampart.layout.draw import Box, snap


@dataclass
class Device:
    """Terminal geometry of one drawn transistor, in um."""

    name: str
    active: Box
    gate: Box
    left: Box
    right: Box
    gate_pad: Box
    implant: Box


def source_drain_length(rules):
    """Return the length of a contacted source or drain beyond the gate."""
    return snap(rules("Cnt.f") + rules("Cnt.a") + rules("Cnt.c"))


def gate_pad_reach(rules):
    """Return how far the gate contact's poly reaches beyond the active edge."""
    return snap(rules("Cnt.e") + rules("Cnt.a") + rules("Cnt.d"))


def draw_mos(canvas, name, kind, left, bottom, width, length, pad="top", pad_span=None):
    """Draw one transistor whose active starts at (left, bottom); return its terminals.

    kind is 'nmos' or 'pmos'. pad is the side of the gate contact ('top' or
    'bottom'); pad_span limits the gate contacts to an x range inside the gate.
    """
    rules = canvas.rules
    sd = source_drain_length(rules)
    reach = gate_pad_reach(rules)
    endcap = rules("Gat.c")
    contact = rules("Cnt.a")
    enclosure = rules("Cnt.c")

    # Active and gate
    active = canvas.rect("Activ", left, bottom, left + sd + length + sd, bottom + width)
    gate_left = left + sd
    gate_right = gate_left + length
    if pad == "top":
        poly = canvas.rect("GatPoly", gate_left, bottom - endcap, gate_right, active.top + reach)
        pad_y = active.top + rules("Cnt.e") + contact / 2
    else:
        poly = canvas.rect("GatPoly", gate_left, bottom - reach, gate_right, active.top + endcap)
        pad_y = bottom - rules("Cnt.e") - contact / 2

    # Gate contacts
    span_left, span_right = pad_span or (gate_left + rules("Cnt.d"), gate_right - rules("Cnt.d"))
    canvas.contact_row(pad_y, span_left, span_right)
    gate_pad = canvas.rect("Metal1", span_left - 0.0, pad_y - contact / 2 - 0.05,
                           span_right, pad_y + contact / 2 + 0.05)

    # Source and drain contacts
    source_x = left + enclosure + contact / 2
    drain_x = active.right - enclosure - contact / 2
    for x in (source_x, drain_x):
        canvas.contact_column(x, bottom + enclosure, active.top - enclosure)
    half = contact / 2 + 0.05
    source = canvas.rect("Metal1", source_x - half, bottom, source_x + half, active.top)
    drain = canvas.rect("Metal1", drain_x - half, bottom, drain_x + half, active.top)

    # Implant of a PMOS
    implant = None
    if kind == "pmos":
        around = max(rules("pSD.i"), 0.0)
        beyond = rules("pSD.c")
        implant = canvas.rect("pSD", min(active.left - beyond, gate_left - around),
                              min(active.bottom - beyond, bottom - around),
                              max(active.right + beyond, gate_right + around),
                              max(active.top + beyond, active.top + around, poly.top))
    gate = Box(gate_left, bottom, gate_right, active.top)
    return Device(name=name, active=active, gate=gate, left=source, right=drain,
                  gate_pad=gate_pad, implant=implant)
