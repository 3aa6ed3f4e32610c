# rampart_dffr_1 layout
"""Q takes D at the rising edge of CLK, and RST forces Q low: a gate stage and two latches side by side.

The gate stage DM = D & RST_N is AND2's tree. The master and the slave are
DLAT's tree with the rails exchanged, so that the output that the reset
pulls low, M or Q, stands on the left island, where the data device's drain
rises. Each latch's reset device lies in the top lower row's free left end,
its drain joined on the high lane to that data drain, and its source in
Metal2 to the tail node. The reset device is 10 um long (design review D1),
so each latch's frame is five sites wider than DLAT's, and the cell is 73
sites wide. DM, M, the clock pair and RST join on Metal3 lanes.
"""

from functools import partial

from rampart.layout.cells import and2, dlat
from rampart.layout.devices import draw_mos, source_drain_length
from rampart.layout.draw import snap
from rampart.layout.schematic import read_devices
from rampart.layout.stage import GATE_PAD_INSET
from rampart.layout.stages import draw_stages, join_pads
from rampart.layout.tree import LOWER_PAD, tie

NAME = "rampart_dffr_1"
LATCH_SITES = dlat.SITES + 5
SITES = and2.SITES + 2 * LATCH_SITES

# Ports, and the Metal3 track of each net that joins stages. The tracks stay clear of the
# latches' Metal2 from the reset device to the tail node, RST runs between the M pair and
# the others, and DM's pair ends before the clock pair begins.
PORTS = ("D", "D_N", "CLK", "CLK_N", "RST", "RST_N", "Q", "Q_N")
LANES = {"M": 11, "M_N": 10, "RST": 9, "DM": 8, "DM_N": 7, "CLK": 8, "CLK_N": 7}

# The gate stage in AND2's places
GATE = ({f"XM{number}": f"XM{number}" for number in range(1, 8)},
        {"A": "D", "A_N": "D_N", "B": "RST_N", "B_N": "RST", "Y": "DM", "Y_N": "DM_N"})

# The latches in DLAT's places with their rails exchanged, and their reset devices
MASTER = ({"XM1": "XM9", "XM2": "XM8", "XM3": "XM11", "XM4": "XM10", "XM5": "XM12", "XM6": "XM13",
           "XM7": "XM15", "XM8": "XM17", "XM9": "XM16"},
          {"D": "DM_N", "D_N": "DM", "CLK": "CLK_N", "CLK_N": "CLK", "Q": "M_N", "Q_N": "M"}, "XM14")
SLAVE = ({"XM1": "XM19", "XM2": "XM18", "XM3": "XM21", "XM4": "XM20", "XM5": "XM22", "XM6": "XM23",
          "XM7": "XM25", "XM8": "XM27", "XM9": "XM26"},
         {"D": "M_N", "D_N": "M", "CLK": "CLK", "CLK_N": "CLK_N", "Q": "Q_N", "Q_N": "Q"}, "XM24")


def draw_latch(canvas, devices, rails, reset, taps):
    """Draw a latch with its reset device, and keep the reset gate's via point in taps."""
    rules = canvas.rules
    latch = dlat.draw(canvas, devices, rails, LATCH_SITES)
    tree = latch.tree
    sd = source_drain_length(rules)

    # Reset device left of the top lower device
    left = snap(latch.ring_inner.left + rules("pSD.c1") + rules("pSD.d"))
    gate_left = left + sd
    span = (snap(gate_left + GATE_PAD_INSET), snap(gate_left + GATE_PAD_INSET + LOWER_PAD))
    device = draw_mos(canvas, reset.name, "nmos", left, tree.top.active.bottom, reset.width, reset.length,
                      pad="top", pad_span=span)
    if device.active.right + rules("Act.b") > tree.top.active.left:
        raise ValueError(f"the reset device reaches x = {device.active.right}, into the lower pair")

    # Drain on the high lane to the data drain
    tie(canvas, tree.high, [device.left, latch.data.left])

    # Source in Metal2 to the tail node
    y = snap(device.right.centre_y)
    canvas.via1(device.right.centre_x, y)

    # Grow the source's Metal1 upwards past M1.d
    canvas.rect("Metal1", device.right.centre_x - 0.145, device.right.bottom, device.right.centre_x + 0.145,
                device.right.top + 0.12)
    canvas.via1(tree.tail.left.centre_x, y)
    canvas.rect("Metal2", device.right.centre_x - 0.145, y - 0.10, tree.tail.left.centre_x + 0.145, y + 0.10)

    # Gate through its own via to the RST lane
    taps.setdefault("RST", []).append((snap(device.gate_pad.centre_x + canvas.offset),
                                       snap(device.gate_pad.centre_y)))


def build():
    devices = read_devices(NAME)
    taps = {}

    # Stages
    places, rails = GATE
    stages = [(and2.SITES, partial(and2.draw, devices={place: devices[name] for place, name in places.items()},
                                   rails=rails))]
    for places, rails, reset in (MASTER, SLAVE):
        placed = {place: devices[name] for place, name in places.items()}
        stages.append((LATCH_SITES, partial(draw_latch, devices=placed, rails=rails, reset=devices[reset],
                                           taps=taps)))
    canvas, pads = draw_stages(NAME, PORTS, stages)
    join_pads(canvas, pads, LANES, taps)
    return canvas
