# Routed block GDS
"""Writes the routed block's GDS from its DEF and the cells' own GDS.

    python -m rampart.merge [--def FILE] [--gds DIR] [--out FILE]

reads build/block/6_final.def with the kit's technology LEF and the
library's LEF, takes every cell from build/gds/CELL.gds as drawn, and writes
build/block/6_final.gds with the DEF's design as its top cell. Layers and
datatypes come from the kit's own KLayout map, so routing, special wiring
and vias land on the drawing datatype, and the block's pins on the pin
datatype as well.
"""

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

from rampart.rules import TECH_LEF, RuleError, kit_root

LAYER_MAP = "libs.tech/klayout/tech/sg13g2.map"
LIBRARY_LEF = [Path("lef/rampart_site.lef"), Path("lef/rampart.lef")]

# KLayout's macro resolution mode that never draws a LEF macro and always takes its FOREIGN cell
FOREIGN_ONLY = 2


class MergeError(Exception):
    """An input is missing, or the DEF places a cell that has no GDS."""


def report(text):
    print(f"merge: {text}", flush=True)


def design_of(path):
    """Return the DEF's design name and its component masters."""
    text = path.read_text(errors="replace")
    design = re.search(r"^\s*DESIGN\s+(\S+)\s*;", text, re.M)
    if not design:
        raise MergeError(f"{path} names no DESIGN")
    body = re.search(r"^\s*COMPONENTS \d+ ;(.*?)^\s*END COMPONENTS", text, re.M | re.S)
    masters = {}
    for entry in (body.group(1) if body else "").split(";"):
        words = entry.split()
        if len(words) >= 3 and words[0] == "-":
            masters[words[2]] = masters.get(words[2], 0) + 1
    if not masters:
        raise MergeError(f"{path} places no component")
    return design.group(1), masters


def merge(definition, gds_folder, lef_files, layer_map):
    """Return the block as a KLayout layout, each cell taken from its own GDS."""
    design, masters = design_of(definition)

    # Every master needs its GDS
    layouts = {}
    for master in sorted(masters):
        path = gds_folder / f"{master}.gds"
        if not path.is_file():
            raise MergeError(f"{definition} places {master}, which has no GDS {path}")
        layouts[master] = path

    # Read the DEF with the cells' GDS in place of their abstracts
    config = db.LEFDEFReaderConfiguration()
    config.map_file = str(layer_map)
    config.lef_files = [str(path) for path in lef_files]
    config.read_lef_with_def = False
    config.paths_relative_to_cwd = True
    config.macro_layout_files = [str(path) for path in layouts.values()]
    config.macro_resolution_mode = FOREIGN_ONLY
    config.produce_cell_outlines = False
    options = db.LoadLayoutOptions()
    options.lefdef_config = config
    layout = db.Layout()
    try:
        layout.read(str(definition), options)
    except RuntimeError as error:
        raise MergeError(f"KLayout cannot read {definition}: {error}") from error

    # The top cell is the design, and every master is its drawn cell
    top = layout.cell(design)
    if top is None:
        raise MergeError(f"{definition} gave no cell named {design}")
    for master in masters:
        cell = layout.cell(master)
        if cell is None or cell.is_ghost_cell() or cell.bbox().empty():
            raise MergeError(f"the block's {master} is not the cell of {layouts[master]}")
    return layout, top, masters


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m rampart.merge", description=__doc__.splitlines()[0])
    parser.add_argument("--def", dest="definition", default="build/block/6_final.def",
                        help="routed DEF (default build/block/6_final.def)")
    parser.add_argument("--gds", default="build/gds", help="folder of CELL.gds (default build/gds)")
    parser.add_argument("--out", default="build/block/6_final.gds", help="GDS to write (default build/block/6_final.gds)")
    options = parser.parse_args(arguments)

    try:
        # Kit files, then the library's
        kit = kit_root()
        layer_map = kit / LAYER_MAP
        lef_files = [kit / TECH_LEF, *LIBRARY_LEF]
        for path in [layer_map, *lef_files, Path(options.definition)]:
            if not path.is_file():
                raise MergeError(f"not found: {path}")
        report(f"reading {options.definition} with {' '.join(str(path) for path in lef_files)}")
        report(f"layers from {layer_map}")

        layout, top, masters = merge(Path(options.definition), Path(options.gds), lef_files, layer_map)
        for master, count in sorted(masters.items()):
            report(f"{count} of {master} from {Path(options.gds) / (master + '.gds')}")

        # Write the block
        path = Path(options.out)
        path.parent.mkdir(parents=True, exist_ok=True)
        save = db.SaveLayoutOptions()
        save.format = "GDS2"
        save.write_context_info = False
        top.write(str(path), save)
        report(f"wrote {path}: top cell {top.name}, {sum(masters.values())} instances")
    except (MergeError, RuleError, OSError) as error:
        print(f"merge: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
