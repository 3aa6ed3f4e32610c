# Hardening rule check
"""Reports the guard rings and differential pairs of drawn cells against the hardening rules.

    python -m rampart.hardening.rulecheck [--layout FOLDER] [CELL ...]

Without a cell it checks every cell with a GDS in build/gds and a schematic
in cells/. It reads each GDS alone and finds the devices and their nets with
klayout.db's LayoutToNetlist and a MOS4 device extractor, from the drawn
layers and the pin labels, never from the generators or the schematics. The
limits come from the rule table.

The ptap1 ring (Activ under pSD, outside NWell) must form one closed loop
around every device of the cell, and each NWell island needs a closed loop
of ntap1 (Activ in NWell, outside pSD) around its own devices. A ring with no
such loop is open. Its width is the least width of the loop's active, or of
all the tap active where there is no loop.

A differential pair is two transistors of one kind whose sources share a net
other than VDD and VSS, with complementary gates and different drains. Two
labelled nets are complementary when one is the other's name with _N, and
the drains of a pair are complementary in turn, so that a pair whose gates
are internal nets without a label (X and X_N of the full adder, M and M_N
of the flip-flop's master latch) is found from the pair that drives them. On a source net with no
complementary gates, such as the bias amplifier's input pair on REP and
VSWREF, any two transistors with different gates and different drains are a
pair. A reset device beside a clock pair on a latch's tail is therefore no
half of a pair.

The source of an NMOS is the diffusion nearer VSS through NMOS channels, and
that of a PMOS the one nearer VDD through PMOS channels. Where both are as
near, the source is the one farther from the other supply through any
channel. A latch's reset device joins its tail to an output, so the output
is as near VSS as the tail's other branches, but it lies next to its load.
Where that ties too, either may be the source. The spacing is the
least distance between the two drain diffusions, edge to edge. Nets without
a label keep klayout's names, such as $4. The check does not measure the
pitch of the ring's contacts.

The exit status is 1 on a violation and 2 on a GDS that is missing, garbled
or without a ring.
"""

import argparse
import math
import sys
from collections import deque
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from rampart.gds import GdsError, read_gds
from rampart.rules import RuleError, table

LAYOUT_FOLDER = Path("build/gds")
SCHEMATIC_FOLDER = Path("cells")

# Supply of each kind, which no pair's source may be
SUPPLIES = {"nmos": "VSS", "pmos": "VDD"}

# Metals, each with the via above it
METALS = (("Metal1", "Via1"), ("Metal2", "Via2"), ("Metal3", "Via3"), ("Metal4", "Via4"),
          ("Metal5", None))

# Messages of the violations
RING_OPEN = "ring open"
RING_NARROW = "ring narrow"
PAIR_SPACING = "pair spacing"


class CheckError(Exception):
    """A GDS is missing or unreadable, or holds no ring."""


@dataclass
class Device:
    """One extracted transistor, with the nets and shapes of its two diffusions."""

    kind: str
    gate: str
    nets: tuple
    diffusions: tuple
    position: tuple


@dataclass
class Ring:
    """One guard ring: its tap, its net, the devices it must enclose and what was found."""

    tap: str
    net: str
    devices: int
    closed: bool
    width: int


@dataclass
class Pair:
    """One differential pair, its halves left to right, and its drains' distance in database units."""

    gates: tuple
    source: str
    drains: tuple
    apart: float


@dataclass
class Drawn:
    """What the check found in one GDS."""

    unit: float
    devices: list
    rings: list


# Reading

def read_cell(path, cell, rules):
    """Extract the devices and the rings of a cell from its GDS."""
    try:
        layout, top = read_gds(path, cell)
    except GdsError as error:
        raise CheckError(str(error)) from error
    unit = layout.dbu

    # Put a substrate under the whole cell, for the NMOS bulk
    substrate_index = layout.insert_layer(db.LayerInfo())
    top.shapes(substrate_index).insert(top.bbox().enlarged(1, 1))

    # Drawn layers
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def drawn(name):
        return extractor.make_layer(layout.layer(*rules.layer(name)), name)

    def texts(name):
        return extractor.make_text_layer(layout.layer(*rules.layer(name)), name)

    well, active, implant, poly = drawn("NWell"), drawn("Activ"), drawn("pSD"), drawn("GatPoly")
    contact = drawn("Cont")
    substrate = extractor.make_layer(substrate_index, "cell_area") - well

    # Split the active by well and implant
    ptap = (active & implant) - well
    ntap = (active & well) - implant
    n_active = active - implant - well
    p_active = active & implant & well
    n_diffusion, p_diffusion = n_active - poly, p_active - poly
    n_gate, p_gate = n_active & poly, p_active & poly
    for layer, name in ((substrate, "substrate"), (ptap, "ptap"), (ntap, "ntap"),
                        (n_diffusion, "n_diffusion"), (p_diffusion, "p_diffusion"),
                        (n_gate, "n_gate"), (p_gate, "p_gate")):
        extractor.register(layer, name)

    # Devices
    extractor.extract_devices(db.DeviceExtractorMOS4Transistor("NMOS"),
                              {"SD": n_diffusion, "G": n_gate, "P": poly, "W": substrate})
    extractor.extract_devices(db.DeviceExtractorMOS4Transistor("PMOS"),
                              {"SD": p_diffusion, "G": p_gate, "P": poly, "W": well})

    # Connect the diffusions, taps and wells up to the labels
    for layer in (n_diffusion, p_diffusion, ptap, ntap, substrate, well, poly, contact):
        extractor.connect(layer)
    for lower, upper in ((n_diffusion, contact), (p_diffusion, contact), (ptap, contact),
                         (ntap, contact), (poly, contact), (well, ntap), (substrate, ptap)):
        extractor.connect(lower, upper)
    below = contact
    for metal_name, via_name in METALS:
        metal = drawn(metal_name)
        extractor.connect(metal)
        extractor.connect(below, metal)
        extractor.connect(metal, texts(f"{metal_name}.text"))
        if via_name:
            below = drawn(via_name)
            extractor.connect(below)
            extractor.connect(metal, below)
    extractor.extract_netlist()
    circuit = extractor.netlist().circuit_by_name(cell)
    nets = list(circuit.each_net()) if circuit else []
    rings = read_rings(layout, top, rules, path,
                       net_names(extractor, nets, ptap), net_names(extractor, nets, well))
    return Drawn(unit=unit, devices=read_devices(extractor, circuit), rings=rings)


def read_rings(layout, top, rules, path, ptap_nets, well_nets):
    """Return the cell's ptap1 ring and the ntap1 ring of each NWell island."""

    def flat(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*rules.layer(name)))).merged()

    # Taps, and the active of the devices
    active, implant, well, poly = flat("Activ"), flat("pSD"), flat("NWell"), flat("GatPoly")
    ptap = ((active & implant) - well).merged()
    ntap = ((active & well) - implant).merged()
    devices = (active - ptap - ntap).merged()
    gates = (devices & poly).merged()
    if ptap.is_empty():
        raise CheckError(f"{path} has no ptap1 active in {top.name}, so it has no ring")

    # One ring for the cell, one for each island
    rings = [find_ring("ptap1", ptap, devices, gates.count(), ptap_nets)]
    for island in well.each():
        inside = db.Region(island)
        rings.append(find_ring("ntap1", ntap & inside, devices & inside,
                               (gates & inside).merged().count(), well_nets, inside))
    return rings


def net_name(net):
    return net.expanded_name() if net else "(none)"


def read_devices(extractor, circuit):
    """Return every extracted transistor with its nets and diffusion shapes."""
    devices = []
    for device in circuit.each_device() if circuit else []:
        kind = device.device_class().name.lower()
        terminal = device.device_class().terminal_id
        nets, diffusions = [], []
        for side in ("S", "D"):
            number = terminal(side)
            nets.append(net_name(device.net_for_terminal(number)))
            shapes = db.Region()
            for region in extractor.shapes_of_terminal(device.terminal_ref(number)).values():
                shapes += region
            diffusions.append(shapes.merged())
        where = device.trans.disp
        devices.append(Device(kind=kind, gate=net_name(device.net_for_terminal(terminal("G"))),
                              nets=tuple(nets), diffusions=tuple(diffusions),
                              position=(where.x, where.y)))
    return devices


def net_names(extractor, nets, layer):
    """Return (name, Region) of every net with shapes on the given layer."""
    found = []
    for net in nets:
        shapes = extractor.shapes_of_net(net, layer, True)
        if not shapes.is_empty():
            found.append((net_name(net), shapes))
    return found


def find_ring(tap, taps, inside, count, nets, island=None):
    """Return the Ring of the tap active around the active inside.

    The ring takes the island's net, or without an island its own.
    """
    taps = taps.merged()
    loop = closed_loop(taps, inside)
    shapes = db.Region(loop) if loop else taps
    probe = island if island is not None else shapes
    names = sorted({name for name, region in nets if not region.interacting(probe).is_empty()})
    return Ring(tap=tap, net=",".join(names) or "(no net)", devices=count, closed=loop is not None,
                width=least_width(shapes))


def closed_loop(taps, inside):
    """Return the tap polygon whose holes hold all of the inside, or None."""
    for polygon in taps.each():
        if not polygon.holes():
            continue
        holes = db.Region()
        for number in range(polygon.holes()):
            holes.insert(db.Polygon(list(polygon.each_point_hole(number))))
        if (inside - holes).is_empty():
            return polygon
    return None


def least_width(shapes):
    """Return the least width of the shapes in database units, or None for no shapes."""
    if shapes.is_empty():
        return None

    # Measure every inside width, shielded, so that none is taken across a hole
    box = shapes.bbox()
    limit = max(box.width(), box.height()) + 1
    pairs = shapes.width_check(limit, False, db.Metrics.Projection)
    widths = [pair.distance() for pair in pairs.each()]
    return min(widths) if widths else None


# Pairs

def channel_steps(devices, start):
    """Return the least count of channels from the start net to each net that they reach."""
    links = {}
    for device in devices:
        first, second = device.nets
        links.setdefault(first, set()).add(second)
        links.setdefault(second, set()).add(first)
    steps = {start: 0} if start in links else {}
    queue = deque(steps)
    while queue:
        net = queue.popleft()
        for other in links[net]:
            if other not in steps:
                steps[other] = steps[net] + 1
                queue.append(other)
    return steps


def source_sides(devices, supply, other_steps=None):
    """Return, for each device, the sides of its diffusions that may be its source.

    other_steps gives each net's distance from the other supply, which
    settles a tie: the side farther from it is the source.
    """
    steps = channel_steps(devices, supply)
    other_steps = other_steps or {}
    sides = []
    for device in devices:

        # Take the nearer side, then the one farther from the other supply
        near = [steps.get(net, math.inf) for net in device.nets]
        found = [side for side in (0, 1) if near[side] == min(near)]
        if len(found) == 2:
            far = [other_steps.get(net, math.inf) for net in device.nets]
            found = [side for side in (0, 1) if far[side] == max(far)]
        sides.append(found)
    return sides


def complement_name(name):
    """Return the labelled complement of a labelled net, or None for a net without a label."""
    if name.startswith("$") or name.startswith("("):
        return None
    return name[:-2] if name.upper().endswith("_N") else f"{name}_N"


def candidates(devices):
    """Return (first, second, source, drains, drain sides) of every two devices of one kind that share
    a source net other than a supply, with different gates and different drains, the first to the left."""
    found = []
    supplies = set(SUPPLIES.values())
    for kind, supply in SUPPLIES.items():
        group = sorted((device for device in devices if device.kind == kind),
                       key=lambda device: device.position)
        other_steps = channel_steps(devices, (supplies - {supply}).pop())
        sides = source_sides(group, supply, other_steps)
        for first in range(len(group)):
            for second in range(first + 1, len(group)):
                one, other = group[first], group[second]
                if one.gate == other.gate:
                    continue
                for one_side in sides[first]:
                    source = one.nets[one_side]
                    matches = [side for side in sides[second] if other.nets[side] == source]
                    if source in supplies or not matches:
                        continue
                    other_side = matches[0]
                    drains = (one.nets[1 - one_side], other.nets[1 - other_side])
                    if drains[0] == drains[1]:
                        continue
                    found.append((one, other, source, drains, (1 - one_side, 1 - other_side)))
                    break
    return found


def complements(found):
    """Return the complementary nets, as a set of frozensets: the labelled ones, then the drains of
    every candidate pair whose gates are complementary, until nothing is added."""
    nets = {net for one, other, _, drains, _ in found for net in (one.gate, other.gate, *drains)}
    known = {frozenset((net, complement_name(net))) for net in nets if complement_name(net) in nets}
    while True:
        added = {frozenset(drains) for one, other, _, drains, _ in found
                 if frozenset((one.gate, other.gate)) in known} - known
        if not added:
            return known
        known |= added


def find_pairs(devices):
    """Return every differential pair of the devices, its halves left to right."""
    found = candidates(devices)
    known = complements(found)

    # Keep the complementary pairs of each source net, or all where it has none
    complementary = {source for one, other, source, _, _ in found if frozenset((one.gate, other.gate)) in known}
    pairs = []
    for one, other, source, drains, sides in found:
        if source in complementary and frozenset((one.gate, other.gate)) not in known:
            continue
        pairs.append(Pair(gates=(one.gate, other.gate), source=source, drains=drains,
                          apart=distance(one.diffusions[sides[0]], other.diffusions[sides[1]])))
    return pairs


def distance(first, second):
    """Return the least distance between two regions, edge to edge, in database units."""
    if not (first & second).is_empty():
        return 0.0
    least = math.inf
    for one in first.each():
        for other in second.each():
            for edge in one.each_edge():
                for across in other.each_edge():
                    least = min(least, edge_gap(edge, across))
    return least


def edge_gap(first, second):
    """Return the distance between two edges."""
    if first.intersects(second):
        return 0.0
    return min(point_gap(first.p1, second), point_gap(first.p2, second),
               point_gap(second.p1, first), point_gap(second.p2, first))


def point_gap(point, edge):
    """Return the distance from a point to the nearest point of an edge."""
    dx, dy = edge.dx(), edge.dy()
    length = dx * dx + dy * dy
    along = 0.0 if length == 0 else ((point.x - edge.x1) * dx + (point.y - edge.y1) * dy) / length
    along = min(1.0, max(0.0, along))
    return math.hypot(point.x - edge.x1 - along * dx, point.y - edge.y1 - along * dy)


# Report

def check(cell, path, rules, report=print):
    """Check one cell's GDS, printing a line per ring and pair and a last line; return the violations."""
    limits = rules.hardening
    drawn = read_cell(path, cell, rules)
    unit = drawn.unit
    least_ring = round(limits.guard_ring_width / unit)
    least_pair = limits.pair_spacing / unit
    prefix = f"rulecheck: {cell}:"
    violations = []

    # Rings
    widths = []
    for ring in drawn.rings:
        found = []
        plural = "" if ring.devices == 1 else "s"
        if ring.closed:
            shape = f"closed around {ring.devices} device{plural}"
        else:
            shape = f"no closed loop around its {ring.devices} device{plural}"
            found.append(RING_OPEN)
        if ring.width is None:
            size = f"no {ring.tap} active"
        else:
            size = f"{ring.width * unit:.3f} um wide"
            widths.append(ring.width)
            if ring.width < least_ring:
                found.append(RING_NARROW)
        line = (f"{prefix} ring {ring.tap} on {ring.net}: {shape}, {size}, "
                f"rule {limits.guard_ring_width:.3f}")
        report(line + (f": {', '.join(found)}" if found else ""))
        violations.extend(found)

    # Pairs
    pairs = find_pairs(drawn.devices)
    for pair in pairs:
        close = pair.apart < least_pair - 1e-6
        report(f"{prefix} pair {'/'.join(pair.gates)} on {pair.source}: drains {'/'.join(pair.drains)} "
               f"{pair.apart * unit:.3f} um apart, rule {limits.pair_spacing:.3f}"
               + (f": {PAIR_SPACING}" if close else ""))
        if close:
            violations.append(PAIR_SPACING)

    # Last line, with the least of each
    rings_text = f"{len(drawn.rings)} ring{'' if len(drawn.rings) == 1 else 's'}"
    if widths:
        rings_text += f", least width {min(widths) * unit:.3f} um"
    if pairs:
        pairs_text = f"{len(pairs)} pair{'' if len(pairs) == 1 else 's'}, least spacing " \
                     f"{min(pair.apart for pair in pairs) * unit:.3f} um"
    else:
        pairs_text = "no pair"
    verdict = "pass" if not violations else "fail, " + ", ".join(sorted(set(violations)))
    report(f"{prefix} {verdict}; {len(drawn.devices)} devices, {rings_text}, {pairs_text}")
    return violations


def drawn_cells(layout_folder, schematic_folder=SCHEMATIC_FOLDER):
    """Return every cell with a GDS in the layout folder and a schematic."""
    return sorted(path.stem for path in Path(layout_folder).glob("*.gds")
                  if (Path(schematic_folder) / f"{path.stem}.spice").is_file())


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m rampart.hardening.rulecheck",
                                     description="Check the guard rings and differential pairs of "
                                                 "drawn cells against the hardening rules.")
    parser.add_argument("cells", nargs="*", metavar="CELL",
                        help="cells to check (default: every cell with a GDS and a schematic)")
    parser.add_argument("--layout", default=str(LAYOUT_FOLDER),
                        help="folder of CELL.gds (default %(default)s)")
    options = parser.parse_args(arguments)
    folder = Path(options.layout)
    try:
        rules = table()
    except RuleError as error:
        print(f"rulecheck: error: {error}", file=sys.stderr)
        return 2
    cells = options.cells or drawn_cells(folder)
    if not cells:
        print(f"rulecheck: error: no cell has a GDS in {folder} and a schematic in {SCHEMATIC_FOLDER}",
              file=sys.stderr)
        return 2

    # Check every cell, even after a failure
    failed, broken = False, False
    for cell in cells:
        try:
            failed |= bool(check(cell, folder / f"{cell}.gds", rules))
        except (CheckError, RuleError) as error:
            print(f"rulecheck: {cell}: error: {error}", file=sys.stderr)
            broken = True
    return 2 if broken else 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
