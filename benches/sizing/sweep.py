# Lower pair sizing sweep
"""Sweeps the lower pair's length of AND2, OR2, XOR2 and DLAT on their schematics.

    python benches/sizing/sweep.py [--out build/sizing]

For each cell, corner and length, the sweep runs the cell's schematic with
the lower pair drawn at that length, inside the bias fixture of
signoff/rampart.toml on the bias block's own schematic, and prints the least
drain-source voltage of the conducting lower device over every input state
and both latch states, in units of UT at the corner's temperature (R1). The
upper pairs and the tail keep their schematic sizes.
"""

import argparse
import concurrent.futures
import os
import re
import sys
from pathlib import Path

from rampart import bench
from rampart.characterise.session import Corner, header, spice_init

CELLS = ("rampart_and2_1", "rampart_or2_1", "rampart_xor2_1", "rampart_dlat_1")
LENGTHS = (4, 6, 8, 10, 12, 16)
CORNERS = (Corner("slow_1p08V_m40C", "ss", 1.08, -40), Corner("slow_1p08V_125C", "ss", 1.08, 125),
           Corner("typ_1p20V_m40C", "tt", 1.2, -40), Corner("typ_1p20V_125C", "tt", 1.2, 125))


def with_length(name, length):
    """Return a cell's schematic with its lower pair at the given length in um."""
    cell = bench.logic_cell(name)
    lower = {device.name for tail in bench.stacked_tails(cell) for device in tail.lower}
    text = (bench.SCHEMATICS / f"{name}.spice").read_text()
    changed, lines = 0, []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in lower:
            line, count = re.subn(r"\bl=\S+", f"l={length}u", line)
            changed += count
        lines.append(line)
    if changed != len(lower):
        raise bench.BenchError(f"{name}: {changed} lower devices given the length {length} um, not {len(lower)}")
    return "\n".join(lines) + "\n"


def point(task):
    """Return one cell's least headroom in UT at one corner and length."""
    name, corner, length, out = task
    folder = Path(out) / f"{name}.{corner.name}.l{length:g}"
    folder.mkdir(parents=True, exist_ok=True)
    spice_init(folder)
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    os.environ["PDK"] = "ihp-sg13g2"
    (folder / "header.spice").write_text("\n".join(header(corner)) + "\n")
    netlist = (bench.SCHEMATICS / f"{bench.BIAS_CELL}.spice").read_text() + with_length(name, length)
    (folder / "cells.spice").write_text(netlist)
    context = bench.Context(folder / "header.spice", folder / "cells.spice", folder, corner.vdd, corner.temp,
                            corner.name)
    cell = bench.logic_cell(name)
    found = bench.stacked_tails(cell)
    probes = [bench.probe_of(cell, net) for net in bench.stack_nets(found)]
    samples = bench.sample_states(context, bench.configuration(), netlist, cell, probes, "stack")
    return name, corner.name, length, bench.least_headroom(cell, samples, found, corner.temp)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python benches/sizing/sweep.py", description=__doc__.split("\n")[0])
    parser.add_argument("--out", default="build/sizing", help="folder for the runs (default build/sizing)")
    options = parser.parse_args(arguments)
    tasks = [(name, corner, length, options.out) for name in CELLS for corner in CORNERS for length in LENGTHS]
    print(f"sizing: {len(tasks)} runs of {len(CELLS)} cells, {len(CORNERS)} corners and {len(LENGTHS)} lengths",
          flush=True)
    try:
        with concurrent.futures.ProcessPoolExecutor(len(os.sched_getaffinity(0))) as pool:
            results = list(pool.map(point, tasks))
    except (bench.BenchError, bench.MeasureError) as error:
        print(f"sizing: error: {error}", file=sys.stderr)
        return 1
    found = {(name, corner, length): value for name, corner, length, value in results}
    widths = [16, 17] + [6] * len(LENGTHS)
    print("sizing: least drain-source voltage of the conducting lower device, in UT, by lower length in um")
    print("  ".join(text.ljust(width) for text, width in zip(["cell", "corner", *map(str, LENGTHS)], widths)))
    for name in CELLS:
        for corner in CORNERS:
            row = [name, corner.name, *(f"{found[name, corner.name, length]:.2f}" for length in LENGTHS)]
            print("  ".join(text.ljust(width) for text, width in zip(row, widths)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
