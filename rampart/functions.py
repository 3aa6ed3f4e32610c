# Cell functions
"""The logic of every cell with outputs, in Liberty's syntax, read by the benches and the characteriser.

Each entry gives the function of the true outputs; a complement, such as Y_N,
is the inverse. A latch also names its data and enable inputs: its output
follows the data while the enable is high and holds while it is low.
"""

FUNCTIONS = {
    "rampart_buf_1": {"Y": "A"},
    "rampart_and2_1": {"Y": "A & B"},
    "rampart_or2_1": {"Y": "A | B"},
    "rampart_xor2_1": {"Y": "A ^ B"},
    "rampart_dlat_1": {"Q": "D"},
}

LATCHES = {
    "rampart_dlat_1": {"data": "D", "enable": "CLK", "output": "Q"},
}
