# LEF writer
"""Writes the LEF abstracts of the row cells from their GDS.

    python -m rampart.lef [--out DIR] [CELL ...]

writes DIR/rampart.lef, one MACRO for each row cell, and DIR/rampart_site.lef,
the site. With no CELL it takes every cell that build/gds holds and cells/
has a schematic for. Paths are relative to the current folder, the
project's root when the Makefile runs it.
"""

import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from rampart.gds import GdsError, read_gds
from rampart.rules import RuleError, table

GENERATOR = "rampart.lef"
LIBRARY_FILE = "rampart.lef"
SITE_FILE = "rampart_site.lef"
SITE = "rampart_site"

# Routing layers by their names in the kit's technology LEF, bottom up
METALS = ("Metal1", "Metal2", "Metal3", "Metal4")
VIAS = ("Via1", "Via2", "Via3")

DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}

# VBN and VBP take USE SIGNAL, not ANALOG. OpenROAD's placer, router and
# timer take a SIGNAL pin as an ordinary pin of its net, which is all a bias
# track joined by abutment needs; ANALOG takes rarer paths through its tools
# and gains nothing here.
BIAS_NETS = ("VBN", "VBP")
BIAS_USE = "SIGNAL"

# A filler is CORE SPACER, as in the kit, so that OpenROAD may add and remove
# it at will. The row end stays plain CORE: OpenROAD's tapcell takes any CORE
# master as its end cap and mirrors it at the right end, where LEF's ENDCAP
# PRE and POST would need two macros.
CLASSES = (("rampart_fill_", "CORE SPACER"),)
DEFAULT_CLASS = "CORE"


class LefError(Exception):
    """A cell's GDS or schematic cannot give a true abstract."""


@dataclass(frozen=True)
class Port:
    name: str
    direction: str


@dataclass
class Pin:
    name: str
    direction: str
    use: str
    shapes: dict = field(default_factory=dict)


@dataclass
class Macro:
    name: str
    kind: str
    width: int
    height: int
    pins: list
    obstructions: dict


# Schematic

def read_ports(cell, folder):
    """Return the ports of cells/CELL.spice in the .subckt line's order, each with its direction."""
    path = Path(folder) / f"{cell}.spice"
    if not path.is_file():
        raise LefError(f"{cell}: schematic not found: {path}")

    # Join continuation lines
    lines = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))

    # Find the subcircuit and its pin directions
    names = None
    directions = {}
    for number, line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            if names is not None:
                raise LefError(f"{path}:{number}: a second .subckt {cell}")
            names = [word for word in words[2:] if "=" not in word]
        elif words and words[0].upper() == "*.PININFO":
            for word in words[1:]:
                match = re.fullmatch(r"([^:]+):([IOB])", word, re.IGNORECASE)
                if not match:
                    raise LefError(f"{path}:{number}: cannot read the pin direction {word!r}")
                directions[match.group(1)] = DIRECTIONS[match.group(2).upper()]
    if names is None:
        raise LefError(f"{path}: no .subckt {cell}")
    if not names:
        raise LefError(f"{path}: .subckt {cell} has no ports")
    missing = [name for name in names if name not in directions]
    if missing:
        raise LefError(f"{path}: *.PININFO gives no direction for {' '.join(missing)}")
    return [Port(name, directions[name]) for name in names]


# Layout

def read_layout(cell, folder):
    """Return the layout of build/gds/CELL.gds and its top cell, which must be named CELL."""
    try:
        return read_gds(Path(folder) / f"{cell}.gds", cell)
    except GdsError as error:
        raise LefError(f"{cell}: {error}") from error


def flat_region(layout, top, layer):
    """Return all polygons of a kit layer under the top cell, merged."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def read_boundary(layout, top, rules, cell):
    """Return the cell's boundary Box in nm; it must be one rectangle starting at (0, 0)."""
    region = flat_region(layout, top, rules.layer("prBoundary.boundary"))
    if region.is_empty():
        raise LefError(f"{cell}: no rectangle on prBoundary.boundary")
    if region.count() != 1 or not region.is_box():
        raise LefError(f"{cell}: prBoundary.boundary is not one rectangle")
    box = region.bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{cell}: the boundary starts at ({um(box.left)}, {um(box.bottom)}), not at (0, 0)")
    return box


def read_labels(layout, top, rules):
    """Return (text, metal, Point) for every label on a metal's text layer."""
    labels = []
    for metal in METALS:
        index = layout.find_layer(*rules.layer(f"{metal}.text"))
        if index is None:
            continue
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                text = shape.text.transformed(shapes.trans())
                labels.append((text.string, metal, text.trans.disp.to_p()))
            shapes.next()
    return sorted(labels, key=lambda label: (label[0], label[1], label[2].x, label[2].y))


def trace(layout, top, rules):
    """Return the netlist extractor over the metals and vias, and its metal regions."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    regions = {}
    for name in METALS + VIAS:
        regions[name] = extractor.make_layer(layout.layer(*rules.layer(name)), name)
        extractor.connect(regions[name])

    # Join each via to the metals below and above
    for level, via in enumerate(VIAS):
        extractor.connect(regions[METALS[level]], regions[via])
        extractor.connect(regions[via], regions[METALS[level + 1]])
    extractor.extract_netlist()
    return extractor, {metal: regions[metal] for metal in METALS}


# Abstract

def class_of(cell):
    for prefix, kind in CLASSES:
        if cell.startswith(prefix):
            return kind
    return DEFAULT_CLASS


def use_of(port):
    if port in SUPPLIES:
        return SUPPLIES[port]
    return BIAS_USE if port in BIAS_NETS else "SIGNAL"


def abstract(cell, gds_folder, schematic_folder, rules):
    """Return the Macro of one cell, read from its GDS and its schematic."""
    ports = read_ports(cell, schematic_folder)
    layout, top = read_layout(cell, gds_folder)
    if abs(layout.dbu - 0.001) > 1e-12:
        raise LefError(f"{cell}: database unit is {layout.dbu} um, not 1 nm")
    box = read_boundary(layout, top, rules, cell)

    # Check the size against the site
    site_width = round(rules.row.site_width * 1000)
    height = round(rules.row.height * 1000)
    if box.width() % site_width or box.height() != height:
        raise LefError(f"{cell}: boundary {um(box.width())} by {um(box.height())} um is no whole number "
                       f"of {SITE} sites ({um(site_width)} by {um(height)})")

    # Find each port's net from its labels
    extractor, wires = trace(layout, top, rules)
    wanted = {port.name for port in ports}
    nets = {port.name: {} for port in ports}
    for text, metal, point in read_labels(layout, top, rules):
        if text not in wanted:
            continue
        net = extractor.probe_net(wires[metal], point)
        if net is None:
            raise LefError(f"{cell}: the label {text} at ({um(point.x)}, {um(point.y)}) "
                           f"has no {metal} under it")
        nets[text][net.cluster_id] = net
    missing = [name for name, found in nets.items() if not found]
    if missing:
        raise LefError(f"{cell}: no label on {', '.join(f'{metal}.text' for metal in METALS)} "
                       f"for the port {' '.join(missing)} of its schematic")

    # Refuse two ports on one net
    owners = {}
    for name, found in nets.items():
        for cluster in found:
            if cluster in owners:
                raise LefError(f"{cell}: the ports {owners[cluster]} and {name} are one net in metal")
            owners[cluster] = name

    # Gather each pin's metal
    pins = []
    claimed = {metal: db.Region() for metal in METALS}
    for port in ports:
        shapes = {}
        for metal in METALS:
            region = db.Region()
            for cluster in sorted(nets[port.name]):
                region += extractor.shapes_of_net(nets[port.name][cluster], wires[metal], True)
            region.merge()
            if not region.is_empty():
                shapes[metal] = rectangles(region)
                claimed[metal] += region
        pins.append(Pin(port.name, port.direction, use_of(port.name), shapes))

    # Leave all other metal as obstruction
    obstructions = {}
    for metal in METALS:
        rest = flat_region(layout, top, rules.layer(metal)) - claimed[metal]
        if not rest.is_empty():
            obstructions[metal] = rectangles(rest.merged())
    return Macro(cell, class_of(cell), box.width(), box.height(), pins, obstructions)


def rectangles(region):
    """Decompose merged metal into sorted pieces, each a Box or, off the axes, a Polygon."""
    pieces = []
    for polygon in region.each():
        if polygon.is_rectilinear():
            pieces += cover(polygon)
        else:
            pieces += polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids)
    return sorted(pieces, key=piece_key)


def cover(polygon):
    """Return maximal rectangles whose union is a rectilinear polygon, none of them redundant.

    Rectangles may overlap, as in the kit's own LEF, so that a rail stays one
    rectangle across the cell where a strap leaves it.
    """
    shape = db.Region(polygon)
    xs = sorted({x for edge in shape.edges().each() for x in (edge.x1, edge.x2)})
    ys = sorted({y for edge in shape.edges().each() for y in (edge.y1, edge.y2)})

    def inside(box):
        return (db.Region(box) - shape).is_empty()

    def grown_up_down(box):
        top = box.top
        for y in (y for y in ys if y > box.top):
            if not inside(db.Box(box.left, top, box.right, y)):
                break
            top = y
        bottom = box.bottom
        for y in (y for y in reversed(ys) if y < box.bottom):
            if not inside(db.Box(box.left, y, box.right, bottom)):
                break
            bottom = y
        return db.Box(box.left, bottom, box.right, top)

    def grown_sideways(box):
        right = box.right
        for x in (x for x in xs if x > box.right):
            if not inside(db.Box(right, box.bottom, x, box.top)):
                break
            right = x
        left = box.left
        for x in (x for x in reversed(xs) if x < box.left):
            if not inside(db.Box(x, box.bottom, left, box.top)):
                break
            left = x
        return db.Box(left, box.bottom, right, box.top)

    # Grow the strips of both slicings to maximal rectangles
    found = set()
    for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
        found.add(grown_sideways(grown_up_down(piece.bbox())))
    for piece in polygon.decompose_trapezoids(db.Polygon.TD_vtrapezoids):
        found.add(grown_up_down(grown_sideways(piece.bbox())))

    # Drop the smallest rectangles that the others already cover
    kept = sorted(found, key=lambda box: (box.area(), piece_key(box)))
    for box in list(kept):
        others = db.Region([one for one in kept if one != box])
        if (shape - others).is_empty():
            kept.remove(box)
    return kept


def piece_key(piece):
    box = piece.bbox()
    points = () if isinstance(piece, db.Box) else tuple((p.x, p.y) for p in piece.each_point_hull())
    return (box.left, box.bottom, box.right, box.top, points)


# Text

def um(units):
    """Return a length in nm as um, with no trailing zeros."""
    sign = "-" if units < 0 else ""
    whole, part = divmod(abs(int(units)), 1000)
    return f"{sign}{whole}.{part:03d}".rstrip("0").rstrip(".") if part else f"{sign}{whole}"


def header(title):
    return [f"# Generated by {GENERATOR} from the cells' GDS and schematics; do not edit.",
            f"# {title}",
            "",
            "VERSION 5.7 ;",
            'BUSBITCHARS "[]" ;',
            'DIVIDERCHAR "/" ;',
            ""]


def shape_lines(shapes, indent):
    lines = []
    for metal in METALS:
        if metal not in shapes:
            continue
        lines.append(f"{indent}LAYER {metal} ;")
        for piece in shapes[metal]:
            if isinstance(piece, db.Box):
                lines.append(f"{indent}  RECT {um(piece.left)} {um(piece.bottom)} {um(piece.right)} {um(piece.top)} ;")
            else:
                points = " ".join(f"{um(p.x)} {um(p.y)}" for p in piece.each_point_hull())
                lines.append(f"{indent}  POLYGON {points} ;")
    return lines


def macro_lines(macro):
    lines = [f"MACRO {macro.name}",
             f"  CLASS {macro.kind} ;",
             "  ORIGIN 0 0 ;",
             f"  FOREIGN {macro.name} 0 0 ;",
             f"  SIZE {um(macro.width)} BY {um(macro.height)} ;",
             "  SYMMETRY X Y ;",
             f"  SITE {SITE} ;"]

    # Pins in the .subckt line's order, which the sign-off's LVS compares
    for pin in macro.pins:
        lines += [f"  PIN {pin.name}",
                  f"    DIRECTION {pin.direction} ;",
                  f"    USE {pin.use} ;"]
        if pin.use in ("POWER", "GROUND"):
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        lines += shape_lines(pin.shapes, "      ")
        lines += ["    END", f"  END {pin.name}"]
    if macro.obstructions:
        lines.append("  OBS")
        lines += shape_lines(macro.obstructions, "    ")
        lines.append("  END")
    lines += [f"END {macro.name}", ""]
    return lines


def library_text(macros):
    lines = header("LEF abstracts of the scl-rampart row cells")
    for macro in sorted(macros, key=lambda one: one.name):
        lines += macro_lines(macro)
    lines.append("END LIBRARY")
    return "\n".join(lines) + "\n"


def site_text(rules):
    lines = header("Site of the scl-rampart rows")

    # Rows flip about x, so the site is symmetric only left to right
    lines += [f"SITE {SITE}",
              "  CLASS CORE ;",
              "  SYMMETRY Y ;",
              f"  SIZE {um(round(rules.row.site_width * 1000))} BY {um(round(rules.row.height * 1000))} ;",
              f"END {SITE}",
              "",
              "END LIBRARY"]
    return "\n".join(lines) + "\n"


def write_atomic(path, text):
    """Write a file through a temporary one, so that a failure leaves no half-written file."""
    temporary = path.with_name(f".{path.name}.part")
    try:
        temporary.write_text(text)
        os.replace(temporary, path)
    finally:
        temporary.unlink(missing_ok=True)


# Command line

def default_cells(gds_folder, schematic_folder):
    """Return every cell that has both a GDS and a schematic."""
    return sorted(path.stem for path in Path(gds_folder).glob("*.gds")
                  if (Path(schematic_folder) / f"{path.stem}.spice").is_file())


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m rampart.lef", description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/lef", help="folder for the LEF files (default build/lef)")
    parser.add_argument("--gds", default="build/gds", help="folder of CELL.gds (default build/gds)")
    parser.add_argument("--cells", default="cells", help="folder of CELL.spice (default cells)")
    parser.add_argument("names", nargs="*", metavar="CELL")
    options = parser.parse_args(arguments)

    try:
        rules = table()
        names = options.names or default_cells(options.gds, options.cells)
        if not names:
            raise LefError(f"no cell has both a GDS in {options.gds} and a schematic in {options.cells}")

        # Read every cell before writing anything
        macros = []
        for name in sorted(set(names)):
            print(f"lef: reading {name}")
            macro = abstract(name, options.gds, options.cells, rules)
            covered = " ".join(metal for metal in METALS if metal in macro.obstructions) or "none"
            print(f"lef: {name}: {um(macro.width)} by {um(macro.height)} um, "
                  f"{len(macro.pins)} pins, obstructions on {covered}")
            macros.append(macro)

        # Write both files
        folder = Path(options.out)
        folder.mkdir(parents=True, exist_ok=True)
        library, site = library_text(macros), site_text(rules)
        write_atomic(folder / LIBRARY_FILE, library)
        print(f"lef: wrote {folder / LIBRARY_FILE}")
        write_atomic(folder / SITE_FILE, site)
        print(f"lef: wrote {folder / SITE_FILE}")
    except (LefError, RuleError, OSError) as error:
        print(f"lef: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
