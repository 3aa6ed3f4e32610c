# Routed block tests
"""Checks the block's netlist script on its inputs, and the DEF that the flow makes of it."""

import os
import re
import shutil
import sys
import tomllib

import pytest
from support import CASES, ROOT, run

from rampart.block import COPIES
from rampart.functions import FLIPFLOPS
from rampart.lef import BIAS_NETS, read_ports

BUF = "rampart_buf_1"
TWIN = "rampart_twin_1"
FLIP_FLOP = "rampart_dffr_1"
ADDER = "rampart_fa_1"
SHARED = {"clock": ("clk", "clk_n"), "clear": ("rst", "rst_n")}
INSTANCE = re.compile(r"^\s*(\w+)\s+(\w+)\s+\((.*)\);\s*$", re.M)


def run_block(*arguments):
    return run([sys.executable, "-m", "rampart.block", *arguments])


def instances(text):
    """Return [(cell, name, {pin: net})] of a structural Verilog netlist, in its order."""
    found = []
    for cell, name, body in INSTANCE.findall(text):
        if cell == "module":
            continue
        pins = dict(re.findall(r"\.(\w+)\((\w+)\)", body))
        found.append((cell, name, pins))
    return found


def assert_chained(text, schematics=ROOT / "cells"):
    """Every input pair comes from the block's input or an earlier output pair, but a flip-flop's clock
    and clear, which come from the block's clock and reset pairs and from nowhere else.

    The schematics in the given folder say which pins are inputs and outputs.
    """
    driven = {"in", "in_n"}
    shared = {net for nets in SHARED.values() for net in nets}
    for cell, name, pins in instances(text):
        if cell == "rampart_bias":
            continue
        directions = {port.name: port.direction for port in read_ports(cell, schematics)}
        flip_flop = FLIPFLOPS.get(cell, {})
        own = {rail: nets[inverted] for role, nets in SHARED.items() if role in flip_flop
               for inverted, rail in enumerate((flip_flop[role], f"{flip_flop[role]}_N"))}
        for pin, net in pins.items():
            if pin in own:
                assert net == own[pin], f"{name} takes {pin} from {net}, not from the block's {own[pin]}"
            elif directions[pin] == "INPUT" and pin not in BIAS_NETS:
                assert net not in shared, f"{name} takes {pin} from the block's {net}"
                assert net in driven, f"{name} reads {net}, which nothing drives before it"
        for pin, net in pins.items():
            if directions[pin] == "OUTPUT":
                assert net not in driven, f"{name} drives {net} a second time"
                driven.add(net)
        assert pins["VBN"] == "vbn" and pins["VBP"] == "vbp", f"{name} is not on the bias nets"
    assert {"out", "out_n"} <= driven, "no cell drives the block's output pair"


def test_cell_without_lef_fails(tmp_path):
    print("block: a cell list that names rampart_nokit_1, which no LEF holds")
    output = tmp_path / "block.v"
    result = run_block("--config", CASES / "block_nokit.toml", "--out", output)
    assert result.returncode == 1
    assert "rampart_nokit_1: no MACRO rampart_nokit_1 in lef/rampart.lef" in result.stderr
    assert not output.exists(), "a netlist was written all the same"


def test_new_cell_joins_the_block(tmp_path):
    print(f"block: {TWIN}, a copy of {BUF} under another name, added to the cell list")

    # Schematics, with the copy
    cells = tmp_path / "cells"
    shutil.copytree(ROOT / "cells", cells)
    text = (cells / f"{BUF}.spice").read_text()
    (cells / f"{TWIN}.spice").write_text(text.replace(BUF, TWIN))

    # The copy's LEF macro
    library = (ROOT / "lef" / "rampart.lef").read_text()
    macro = re.search(rf"^MACRO {BUF}\n.*?^END {BUF}\n", library, re.M | re.S).group(0)
    header = library[:library.index("MACRO ")]
    lef = tmp_path / "twin.lef"
    lef.write_text(header + macro.replace(BUF, TWIN) + "\nEND LIBRARY\n")

    # The cell list of the project with the copy added
    listed = tomllib.loads((ROOT / "signoff" / "rampart.toml").read_text())["library"]["cells"]
    config = tmp_path / "rampart.toml"
    config.write_text("[library]\n"
                      f"cells = [{', '.join(repr(name) for name in [*listed, TWIN])}]\n"
                      f"schematic = '{cells}/{{cell}}.spice'\n"
                      f"lef = ['{ROOT / 'lef' / 'rampart.lef'}', '{ROOT / 'lef' / 'rampart_site.lef'}', '{lef}']\n")
    print(config.read_text())

    output = tmp_path / "block.v"
    result = run_block("--config", config, "--out", output)
    assert result.returncode == 0, "the netlist script failed"
    netlist = output.read_text()
    print(netlist)
    used = [cell for cell, _, _ in instances(netlist)]
    assert used.count(TWIN) == COPIES
    assert used.count(BUF) == COPIES
    assert used.count("rampart_bias") == 1
    assert_chained(netlist, cells)


def stand_in_lef(folder, names, model="rampart_dlat_1"):
    """Write a LEF with a copy of one macro under each name, for cells that the committed LEF may lack.

    The netlist script reads only the macro's name and class, so the copy
    stands in for a cell that make has not drawn.
    """
    library = (ROOT / "lef" / "rampart.lef").read_text()
    macro = re.search(rf"^MACRO {model}\n.*?^END {model}\n", library, re.M | re.S).group(0)
    path = folder / "stand_in.lef"
    path.write_text(library[:library.index("MACRO ")] + "".join(macro.replace(model, name) for name in names)
                    + "\nEND LIBRARY\n")
    return path


def write_config(folder, cells, schematics=ROOT / "cells"):
    """Write a configuration with the given cell list, the project's schematics or others, its LEF, and
    stand-in macros for the three-stage cells."""
    config = folder / "rampart.toml"
    lef = stand_in_lef(folder, [FLIP_FLOP, ADDER])
    config.write_text("[library]\n"
                      f"cells = [{', '.join(repr(name) for name in cells)}]\n"
                      f"schematic = '{schematics}/{{cell}}.spice'\n"
                      f"lef = ['{ROOT / 'lef' / 'rampart.lef'}', '{ROOT / 'lef' / 'rampart_site.lef'}', '{lef}']\n")
    print(config.read_text())
    return config


def module_ports(text):
    """Return the input and output ports of a structural Verilog netlist."""
    inputs = re.search(r"^\s*input (.*);", text, re.M).group(1).replace(" ", "").split(",")
    outputs = re.search(r"^\s*output (.*);", text, re.M).group(1).replace(" ", "").split(",")
    return inputs, outputs


def test_flip_flop_takes_the_block_clock_and_reset(tmp_path):
    print(f"block: the project's cell list, with {FLIP_FLOP} and {ADDER}")
    listed = tomllib.loads((ROOT / "signoff" / "rampart.toml").read_text())["library"]["cells"]
    config = write_config(tmp_path, sorted(set(listed) | {FLIP_FLOP, ADDER}))
    output = tmp_path / "block.v"
    result = run_block("--config", config, "--out", output)
    assert result.returncode == 0, "the netlist script failed"
    netlist = output.read_text()
    inputs, outputs = module_ports(netlist)
    print(f"block: inputs {inputs}, outputs {outputs}")
    assert inputs == ["in", "in_n", "clk", "clk_n", "rst", "rst_n", "IREF", "VSWREF"]
    assert outputs[:2] == ["out", "out_n"]
    assert_chained(netlist)

    # Every copy of each new cell is placed, and every flip-flop is on the block's pairs
    used = instances(netlist)
    for cell in (FLIP_FLOP, ADDER):
        assert [name for name, _, _ in used].count(cell) == COPIES
    for cell, name, pins in used:
        if cell == FLIP_FLOP:
            assert (pins["CLK"], pins["CLK_N"], pins["RST"], pins["RST_N"]) == ("clk", "clk_n", "rst", "rst_n")
            assert pins["D"] not in ("clk", "clk_n", "rst", "rst_n")
        if cell == ADDER:
            assert all(pins[f"{pin}_N"] == f"{pins[pin]}_n" for pin in ("A", "B", "CI"))


def test_block_without_a_flip_flop_keeps_its_ports(tmp_path):
    listed = tomllib.loads((ROOT / "signoff" / "rampart.toml").read_text())["library"]["cells"]
    config = write_config(tmp_path, [name for name in listed if name not in FLIPFLOPS])
    output = tmp_path / "block.v"
    assert run_block("--config", config, "--out", output).returncode == 0
    inputs, _ = module_ports(output.read_text())
    print(f"block: inputs {inputs}")
    assert inputs == ["in", "in_n", "IREF", "VSWREF"]


def test_flip_flop_without_its_clear_pair_fails(tmp_path):
    print(f"block: {FLIP_FLOP} with its reset pins renamed R and R_N in a copy of the schematics")
    cells = tmp_path / "cells"
    shutil.copytree(ROOT / "cells", cells)
    schematic = cells / f"{FLIP_FLOP}.spice"
    schematic.write_text(re.sub(r"\bRST(_N)?\b", lambda match: "R" + (match.group(1) or ""), schematic.read_text()))
    listed = tomllib.loads((ROOT / "signoff" / "rampart.toml").read_text())["library"]["cells"]
    config = write_config(tmp_path, sorted(set(listed) | {FLIP_FLOP}), cells)
    output = tmp_path / "block.v"
    result = run_block("--config", config, "--out", output)
    assert result.returncode == 1
    assert f"{FLIP_FLOP}: the flip-flop's pins RST are no input pairs of its schematic" in result.stderr
    assert not output.exists(), "a netlist was written all the same"


# The flow

@pytest.fixture(scope="module")
def routed(tmp_path_factory):
    """Write the netlist and run the flow into a folder of the tests' own."""
    folder = tmp_path_factory.mktemp("block")
    made = run_block("--out", folder / "block.v")
    assert made.returncode == 0, "the netlist script failed"
    environment = dict(os.environ, BLOCK_DIR=str(folder))
    flow = run(["openroad", "-exit", "-no_init", "flow/block.tcl"], environment=environment)
    assert flow.returncode == 0, "the flow failed"
    return folder


def macro_widths():
    """Return {macro: width in DEF units} of the library's LEF."""
    text = (ROOT / "lef" / "rampart.lef").read_text()
    sizes = re.findall(r"^MACRO (\S+)\n.*?^\s*SIZE (\S+) BY", text, re.M | re.S)
    return {name: round(float(width) * 1000) for name, width in sizes}


def test_block_def_has_rows_and_every_cell(routed):
    text = (routed / "6_final.def").read_text()
    assert "UNITS DISTANCE MICRONS 1000 ;" in text
    netlist = (routed / "block.v").read_text()
    assert_chained(netlist)

    # Rows in alternate flips, one above the other
    rows = [(int(x), int(y), orient, int(count), int(step))
            for x, y, orient, count, step in re.findall(
                r"^ROW \S+ rampart_site (\d+) (\d+) (\S+) DO (\d+) BY 1 STEP (\d+) 0 ;", text, re.M)]
    print(f"block: {len(rows)} rows: {rows}")
    assert len(rows) >= 2
    for number, (_, _, orient, _, _) in enumerate(rows):
        assert orient == ("N" if number % 2 == 0 else "FS"), f"row {number} is {orient}"
    assert len({y for _, y, _, _, _ in rows}) == len(rows)

    # Every cell of the list is placed
    components = re.findall(r"^\s+- (\S+) (\S+) .*?(?:PLACED|FIXED) \( (\d+) (\d+) \) (\S+) ;", text, re.M)
    listed = tomllib.loads((ROOT / "signoff" / "rampart.toml").read_text())["library"]["cells"]
    masters = {master for _, master, _, _, _ in components}
    print(f"block: {len(components)} instances of {' '.join(sorted(masters))}")
    assert set(listed) <= masters, f"the block lacks {set(listed) - masters}"

    # A pin for every port, the clock and reset pairs among them where a flip-flop is listed
    inputs, outputs = module_ports(netlist)
    pins = set(re.findall(r"^\s+- (\S+) \+ NET", text, re.M))
    print(f"block: pins {' '.join(sorted(pins))}")
    assert set(inputs + outputs) <= pins
    if any(name in FLIPFLOPS for name in listed):
        assert {"clk", "clk_n", "rst", "rst_n"} <= pins

    # Each row filled from end to end, and the bias block in the first
    widths = macro_widths()
    for number, (left, y, _, count, step) in enumerate(rows):
        placed = sorted((int(x), master) for _, master, x, row_y, _ in components if int(row_y) == y)
        assert placed[0] == (left, "rampart_end") and placed[-1][1] == "rampart_end", f"row {number} has no end at each side"
        position = left
        for x, master in placed:
            assert x == position, f"row {number} has a gap or an overlap at {x / 1000} um"
            position += widths[master]
        assert position == left + count * step, f"row {number} stops short at {position / 1000} um"
        if number == 0:
            assert "rampart_bias" in {master for _, master in placed}
