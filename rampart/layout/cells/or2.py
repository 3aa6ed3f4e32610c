# rampart_or2_1 layout
"""Y = A | B: AND2's tree with every rail exchanged, so that Y = !(!A & !B)."""

from rampart.layout.cells import and2
from rampart.layout.draw import Canvas
from rampart.layout.schematic import read_devices

NAME = "rampart_or2_1"
SITES = and2.SITES

# Rails in AND2's places
RAILS = {"A": "A_N", "A_N": "A", "B": "B_N", "B_N": "B", "Y": "Y_N", "Y_N": "Y"}


def build():
    return and2.draw(Canvas(NAME), read_devices(NAME), RAILS)
