# A cell list that names rampart_nokit_1, a cell with no LEF and no schematic,
# for tests/test_block.py
[library]
cells = ["rampart_buf_1", "rampart_nokit_1", "rampart_end", "rampart_fill_1", "rampart_bias"]
schematic = "cells/{cell}.spice"
lef = ["lef/rampart.lef", "lef/rampart_site.lef"]
