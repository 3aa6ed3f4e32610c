# rampart_fa_1 layout
"""S = A ^ B ^ CI and CO = majority: three XOR2-sized stages side by side.

X = A ^ B and S = X ^ CI are XOR2's tree. The carry CO = X ? CI : A is
XOR2's tree too, with the X pair on the tail and four upper gates on four
rails: CI_N and CI on the X branch, A and A_N on the X_N branch. Each stage
keeps XOR2's frame of 21 sites, so the cell is 63 sites wide. X and X_N,
and the inputs that two stages share, join on Metal3 lanes.
"""

from functools import partial

from rampart.layout.cells import xor2
from rampart.layout.schematic import read_devices
from rampart.layout.stages import draw_stages, join_pads

NAME = "rampart_fa_1"
SITES = 3 * xor2.SITES

# Ports, and the Metal3 track of each net that joins stages, one empty track between pairs
PORTS = ("A", "A_N", "B", "B_N", "CI", "CI_N", "S", "S_N", "CO", "CO_N")
LANES = {"X": 11, "X_N": 10, "A": 8, "A_N": 7, "CI": 5, "CI_N": 4}

# Transistors of each stage in XOR2's places, and its rails
STAGES = (
    ({f"XM{number}": f"XM{number}" for number in range(1, 10)},
     {"A": "A", "A_N": "A_N", "B": "B", "B_N": "B_N", "Y": "X", "Y_N": "X_N"}, None),
    ({f"XM{number}": f"XM{number + 9}" for number in range(1, 10)},
     {"A": "X", "A_N": "X_N", "B": "CI", "B_N": "CI_N", "Y": "S", "Y_N": "S_N"}, None),
    ({f"XM{number}": f"XM{number + 18}" for number in range(1, 10)},
     {"A": "CI", "A_N": "CI_N", "B": "X", "B_N": "X_N", "Y": "CO", "Y_N": "CO_N"},
     {"XM1": "CI_N", "XM3": "A", "XM4": "A_N", "XM2": "CI"}),
)


def build():
    devices = read_devices(NAME)
    stages = []
    for places, rails, gates in STAGES:
        placed = {place: devices[name] for place, name in places.items()}
        stages.append((xor2.SITES, partial(xor2.draw, devices=placed, rails=rails, gates=gates)))
    canvas, pads = draw_stages(NAME, PORTS, stages)
    join_pads(canvas, pads, LANES)
    return canvas
