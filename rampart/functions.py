# Cell functions
"""The logic of every cell with outputs, in Liberty's syntax, read by the benches and the characteriser.

Each entry gives the function of the true outputs; a complement, such as Y_N,
is the inverse. A latch also names its data and enable inputs: its output
follows the data while the enable is high and holds while it is low. A
flip-flop names its data, clock and clear inputs: its output takes the data at
the clock's rising edge, and falls at once while the clear is high, so its
entry in FUNCTIONS is the value that it takes at the edge.
"""

FUNCTIONS = {
    "rampart_buf_1": {"Y": "A"},
    "rampart_and2_1": {"Y": "A & B"},
    "rampart_or2_1": {"Y": "A | B"},
    "rampart_xor2_1": {"Y": "A ^ B"},
    "rampart_fa_1": {"S": "A ^ B ^ CI", "CO": "(A & B) | (A & CI) | (B & CI)"},
    "rampart_dlat_1": {"Q": "D"},
    "rampart_dffr_1": {"Q": "D"},
}

LATCHES = {
    "rampart_dlat_1": {"data": "D", "enable": "CLK", "output": "Q"},
}

FLIPFLOPS = {
    "rampart_dffr_1": {"data": "D", "clock": "CLK", "clear": "RST", "output": "Q"},
}
