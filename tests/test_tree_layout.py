# Two-level cell layout tests
"""Checks the drawn AND2, XOR2 and DLAT against the row template and the hardening rules, from their GDS."""

import klayout.db as db
import pytest

from rampart.layout.cells import GENERATORS
from rampart.rules import table

SITES = 14

# Each cell's signal ports, and the gate nets of its differential pairs
CELLS = {
    "rampart_and2_1": (("A", "A_N", "B", "B_N", "Y", "Y_N"),
                       [("A", "A_N"), ("B", "B_N")]),
    "rampart_xor2_1": (("A", "A_N", "B", "B_N", "Y", "Y_N"),
                       [("A", "A_N"), ("A", "A_N"), ("B", "B_N")]),
    "rampart_dlat_1": (("D", "D_N", "CLK", "CLK_N", "Q", "Q_N"),
                       [("D", "D_N"), ("Q", "Q_N"), ("CLK", "CLK_N")]),
}


@pytest.fixture(scope="module", params=sorted(CELLS))
def drawn(request, tmp_path_factory):
    """Draw one cell into a folder of the tests' own and read it back."""
    name = request.param
    path = tmp_path_factory.mktemp(name) / f"{name}.gds"
    print(f"tree: drawing {name} into {path}")
    GENERATORS[name]().write(str(path))
    layout = db.Layout()
    layout.read(str(path))
    return name, layout, layout.top_cell()


def region(drawn, name):
    _, layout, top = drawn
    return db.Region(top.begin_shapes_rec(layout.layer(*table().layer(name)))).merged()


def um(value):
    return round(value * 0.001, 3)


def distance(first, second):
    """Return the least distance between two boxes, edge to edge, in database units."""
    across = max(second.left - first.right, first.left - second.right, 0)
    along = max(second.bottom - first.top, first.bottom - second.top, 0)
    return (across ** 2 + along ** 2) ** 0.5


def nmos_devices(drawn):
    """Return each NMOS drawn outside the wells as (gate net, width, length, [(diffusion Box, net)]).

    The nets come from the drawn Activ, GatPoly, contacts, Metal1 to Metal2
    and the pin labels. A net is given as (its label or "", its cluster), since
    klayout's Net objects die with the extractor.
    """
    _, layout, top = drawn
    rules = table()
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def layer(name):
        return extractor.make_layer(layout.layer(*rules.layer(name)), name)

    def texts(name):
        return extractor.make_text_layer(layout.layer(*rules.layer(name)), name)

    # Conductors, with the n diffusion cut by the gates
    active, poly, well, implant = layer("Activ"), layer("GatPoly"), layer("NWell"), layer("pSD")
    contact, metal1, via1, metal2 = layer("Cont"), layer("Metal1"), layer("Via1"), layer("Metal2")
    diffusion = active - implant - well - poly
    extractor.register(diffusion, "diffusion")
    for conductor in (diffusion, poly, contact, metal1, via1, metal2):
        extractor.connect(conductor)
    for lower, upper in ((diffusion, contact), (poly, contact), (contact, metal1), (metal1, via1),
                         (via1, metal2)):
        extractor.connect(lower, upper)
    extractor.connect(metal1, texts("Metal1.text"))
    extractor.connect(metal2, texts("Metal2.text"))
    extractor.extract_netlist()

    # Each gate and the diffusions on either side of it
    flat_diffusion = (region(drawn, "Activ") - region(drawn, "pSD") - region(drawn, "NWell")
                      - region(drawn, "GatPoly"))
    gates = (region(drawn, "Activ") & region(drawn, "GatPoly")) - region(drawn, "pSD") - region(drawn, "NWell")
    found = []
    for gate in gates.each():
        box = gate.bbox()
        gate_net = extractor.probe_net(poly, box.center())
        sides = []
        for piece in flat_diffusion.interacting(db.Region(box.enlarged(1, 0))).each():
            assert piece.is_box(), f"a diffusion beside the gate at {box} is no rectangle"
            net = extractor.probe_net(diffusion, piece.bbox().center())
            sides.append((piece.bbox(), (net.name or "", net.cluster_id)))
        assert len(sides) == 2, f"the gate at {box} has {len(sides)} diffusions"
        found.append((gate_net.name, box.height(), box.width(), sides))
    return found


def pairs(drawn):
    """Return the differential pairs as (gate nets, source net, the two drain Boxes).

    A pair is two devices of one size that share an unlabelled diffusion
    net, their source, and each half's drain is its other diffusion.
    """
    found = []
    devices = nmos_devices(drawn)
    sources = {}
    for number, (_, width, length, sides) in enumerate(devices):
        for side, (_, (label, cluster)) in enumerate(sides):
            if not label:
                sources.setdefault(cluster, []).append((number, side))
    for cluster, touching in sorted(sources.items()):
        sizes = {}
        for number, side in touching:
            sizes.setdefault(devices[number][1:3], []).append((number, side))
        for halves in sizes.values():
            if len(halves) != 2:
                continue
            gate_nets = tuple(sorted(devices[number][0] for number, _ in halves))
            drains = [devices[number][3][1 - side][0] for number, side in halves]
            found.append((gate_nets, cluster, drains))
    return found


def test_width_is_whole_sites(drawn):
    name = drawn[0]
    row = table().row
    box = region(drawn, "prBoundary.boundary").bbox()
    sites = um(box.width()) / row.site_width
    print(f"tree: {name}: boundary {um(box.width())} by {um(box.height())} um, {sites:.3f} sites")
    assert box.left == 0 and box.bottom == 0
    assert abs(sites - SITES) < 1e-9
    assert um(box.height()) == row.height


def test_islands_stay_inside(drawn):
    name = drawn[0]
    row = table().row
    width = region(drawn, "prBoundary.boundary").bbox().width()
    islands = list(region(drawn, "NWell").each())
    print(f"tree: {name}: {len(islands)} NWell islands")
    assert len(islands) == 2
    for island in islands:
        box = island.bbox()
        print(f"tree: {name}: island from x = {um(box.left)} to {um(box.right)}, "
              f"y = {um(box.bottom)} to {um(box.top)}")
        assert um(box.left) >= row.island_inset
        assert um(width - box.right) >= row.island_inset


def test_pair_drains_are_apart(drawn):
    name = drawn[0]
    rules = table()
    found = pairs(drawn)
    for gate_nets, _, drains in found:
        apart = um(distance(*drains))
        print(f"tree: {name}: pair on {'/'.join(gate_nets)}, drains {apart} um apart, "
              f"the rule is {rules.hardening.pair_spacing}")
        assert apart >= rules.hardening.pair_spacing
    assert sorted(gate_nets for gate_nets, _, _ in found) == sorted(CELLS[name][1])


def test_pins_on_routing_tracks(drawn):
    name, layout, top = drawn
    rules = table()
    row = rules.row
    pitch = rules.kit.pitch("Metal2")
    texts = top.shapes(layout.layer(*rules.layer("Metal1.text")))
    pins = region(drawn, "Metal1.pin")
    lowest_track = row.vbn_track_y - row.track_width / 2
    for port in CELLS[name][0]:
        labels = [shape.text for shape in texts.each() if shape.is_text() and shape.text.string == port]
        assert len(labels) == 1, f"{len(labels)} labels {port}"
        point = labels[0].trans.disp.to_p()
        shapes = [pin for pin in pins.each() if pin.bbox().contains(point)]
        assert len(shapes) == 1, f"no Metal1.pin under the label {port}"
        box = shapes[0].bbox()
        centre = um(box.center().x)
        print(f"tree: {name}: pin {port} from x = {um(box.left)} to {um(box.right)}, "
              f"y = {um(box.bottom)} to {um(box.top)}")
        assert um(box.width()) >= 0.32
        assert abs((centre - pitch / 2) / pitch - round((centre - pitch / 2) / pitch)) < 1e-6
        assert um(box.top) <= 5.50 < lowest_track
