# Hardening rule check tests
"""Checks rampart.hardening.rulecheck on small cells drawn here, on bad inputs and on the library."""

import sys

import klayout.db as db
import pytest
from support import CELLS, ROOT, run

from rampart.hardening import rulecheck
from rampart.hardening.rulecheck import Device
from rampart.layout.cells import GENERATORS
from rampart.rules import table

CASE = "rulecheck_case"
UNIT = 0.001

# Devices of the small cells, in um
DIFFUSION = 0.40
LENGTH = 1.00
WIDTH = 1.00
DEVICE = 2 * DIFFUSION + LENGTH

# Outline of the small cells' ptap1 ring and of their island
OUTLINE = (0.0, 0.0, 24.0, 16.0)
ISLAND = (15.0, 4.0, 22.0, 11.0)

# Rings and pairs that the library's cells hold, by the gate nets of each pair
LIBRARY = {
    "rampart_and2_1": (3, ["A/A_N", "B_N/B"]),
    "rampart_bias": (8, ["REP/VSWREF"]),
    "rampart_buf_1": (3, ["A/A_N"]),
    "rampart_dffr_1": (7, ["D/D_N", "RST/RST_N", "DM_N/DM", "M/M_N", "CLK_N/CLK", "M_N/M", "Q/Q_N", "CLK/CLK_N"]),
    "rampart_dlat_1": (3, ["CLK/CLK_N", "D/D_N", "Q_N/Q"]),
    "rampart_fa_1": (7, ["A/A_N", "A/A_N", "B/B_N", "X/X_N", "X/X_N", "CI/CI_N", "CI_N/CI", "A/A_N", "X/X_N"]),
    "rampart_end": (1, []),
    "rampart_fill_1": (1, []),
    "rampart_or2_1": (3, ["A_N/A", "B/B_N"]),
    "rampart_xor2_1": (3, ["A/A_N", "A/A_N", "B/B_N"]),
}

# Pairs of the three-stage cells by their gates, each half sorted. FA has three on its inner
# nets X and X_N, DFFR one on DM and DM_N and two on M and M_N.
THREE_STAGES = {
    "rampart_fa_1": (7, ["X/X_N"] * 3 + ["A/A_N"] * 3 + ["B/B_N"] + ["CI/CI_N"] * 2),
    "rampart_dffr_1": (7, ["DM/DM_N", "M/M_N", "M/M_N"] + ["CLK/CLK_N"] * 2 + ["D/D_N", "Q/Q_N", "RST/RST_N"]),
}
INNER = {"rampart_fa_1": ("X", "X_N"), "rampart_dffr_1": ("DM", "DM_N", "M", "M_N")}

# Frames of the three-stage case, abutted as the stage frames of FA and DFFR
STAGE_WIDTH = 24.0


def units(value):
    return int(round(value / UNIT))


def box(left, bottom, right, top):
    return db.Box(units(left), units(bottom), units(right), units(top))


class Case:
    """A small cell drawn on the kit's layers."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = UNIT
        self.cell = self.layout.create_cell(CASE)

    def shapes(self, layer):
        return self.cell.shapes(self.layout.layer(*table().layer(layer)))

    def rect(self, layer, left, bottom, right, top):
        self.shapes(layer).insert(box(left, bottom, right, top))

    def label(self, text, x, y):
        self.shapes("Metal1.text").insert(db.Text(text, db.Trans(units(x), units(y))))

    def contact(self, x, y, name=None):
        """Draw a contact with its Metal1 pad, labelled if a name is given."""
        self.rect("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.rect("Metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        if name:
            self.label(name, x, y)

    def write(self, folder):
        path = folder / f"{CASE}.gds"
        self.layout.write(str(path))
        print(f"case: wrote {path}")
        return path


def draw_ring(case, outline, sides, tap="ptap1", gap=None, name=None):
    """Draw a ring of tap active with the widths (left, bottom, right, top) and an optional gap.

    The gap is (x, width) across the bottom side.
    """
    left, bottom, right, top = outline
    inner = (left + sides[0], bottom + sides[1], right - sides[2], top - sides[3])
    active = db.Region(box(*outline)) - db.Region(box(*inner))
    if gap:
        x, width = gap
        active -= db.Region(box(x, bottom, x + width, inner[1]))
    case.shapes("Activ").insert(active)
    if tap == "ptap1":
        beyond = units(0.03)
        implant = db.Region(box(*outline).enlarged(beyond)) - db.Region(box(*inner).enlarged(-beyond))
        case.shapes("pSD").insert(implant)
    case.contact(left + sides[0] / 2, (bottom + top) / 2, name)


def draw_nmos(case, left, bottom, name):
    """Draw an NMOS with its gate contact above it; return the x of its left and right contacts."""
    case.rect("Activ", left, bottom, left + DEVICE, bottom + WIDTH)
    gate = left + DIFFUSION
    case.rect("GatPoly", gate, bottom - 0.20, gate + LENGTH, bottom + WIDTH + 0.60)
    case.contact(left + DIFFUSION + LENGTH / 2, bottom + WIDTH + 0.40, name)
    return left + DIFFUSION / 2, left + DEVICE - DIFFUSION / 2


def draw_pair(case, left, bottom, spacing, gates, source, drains):
    """Draw two NMOS whose drains face each other spacing apart, their sources joined below."""
    first = draw_nmos(case, left, bottom, gates[0])
    second = draw_nmos(case, left + DEVICE + spacing, bottom, gates[1])
    middle = bottom + WIDTH / 2
    case.contact(first[1], middle, drains[0])
    case.contact(second[0], middle, drains[1])

    # Sources down to a bar below the gates
    for x in (first[0], second[1]):
        case.contact(x, middle)
        case.rect("Metal1", x - 0.15, bottom - 1.00, x + 0.15, middle)
    case.rect("Metal1", first[0] - 0.15, bottom - 1.00, second[1] + 0.15, bottom - 0.70)
    case.label(source, (first[0] + second[1]) / 2, bottom - 0.85)


def draw_island(case, sides=None, gap=None):
    """Draw an NWell island with its ntap1 ring around one PMOS."""
    width = table().hardening.guard_ring_width
    left, bottom, right, top = ISLAND
    case.rect("NWell", left, bottom, right, top)
    draw_ring(case, (left + 0.40, bottom + 0.40, right - 0.40, top - 0.40), sides or (width,) * 4,
              tap="ntap1", gap=gap, name="W")
    x, y = (left + right) / 2 - DEVICE / 2, (bottom + top) / 2 - WIDTH / 2
    case.rect("Activ", x, y, x + DEVICE, y + WIDTH)
    case.rect("GatPoly", x + DIFFUSION, y - 0.20, x + DIFFUSION + LENGTH, y + WIDTH + 0.20)
    case.rect("pSD", x - 0.20, y - 0.30, x + DEVICE + 0.20, y + WIDTH + 0.30)


def draw_case(sides=None, gap=None, spacings=None, island=True, island_sides=None,
              island_gap=None, ring=True):
    """Draw a cell with a ptap1 ring, up to two NMOS pairs and an island.

    Without spacings, it draws one pair at the rule's spacing.
    """
    rules = table()
    case = Case()
    spacings = spacings or (rules.hardening.pair_spacing, None)
    if ring:
        draw_ring(case, OUTLINE, sides or (rules.hardening.guard_ring_width,) * 4, gap=gap, name="VSS")
    rows = ((3.0, ("A", "A_N"), "T", ("Y", "Y_N")), (9.0, ("B", "B_N"), "U", ("Z", "Z_N")))
    for spacing, (bottom, gates, source, drains) in zip(spacings, rows):
        if spacing is not None:
            draw_pair(case, 2.0, bottom, spacing, gates, source, drains)
    if island:
        draw_island(case, island_sides, island_gap)
    return case


def run_check(folder, *cells):
    return run([sys.executable, "-m", "rampart.hardening.rulecheck", "--layout", folder, *cells])


def cell_lines(result, cell=CASE):
    return [line for line in result.stdout.splitlines() if line.startswith(f"rulecheck: {cell}:")]


def test_ring_just_narrower_fails(tmp_path):
    rule = table().hardening.guard_ring_width
    draw_case(sides=(rule - 0.01,) * 4).write(tmp_path)
    result = run_check(tmp_path, CASE)
    assert result.returncode == 1
    assert f"ring ptap1 on VSS: closed around 3 devices, {rule - 0.01:.3f} um wide" in result.stdout
    assert "ring narrow" in cell_lines(result)[-1]


def test_ring_at_rule_passes(tmp_path):
    rule = table().hardening.guard_ring_width
    draw_case(sides=(rule,) * 4).write(tmp_path)
    result = run_check(tmp_path, CASE)
    assert result.returncode == 0
    assert (f"ring ptap1 on VSS: closed around 3 devices, {rule:.3f} um wide, "
            f"rule {rule:.3f}") in result.stdout
    assert cell_lines(result)[-1].startswith(f"rulecheck: {CASE}: pass")


@pytest.mark.parametrize("narrow_side", [0, 2])
def test_ring_narrow_on_one_side_fails(tmp_path, narrow_side):
    rule = table().hardening.guard_ring_width
    sides = [rule + 0.12] * 4
    sides[narrow_side] = rule - 0.01
    print(f"case: ring sides {sides}")
    draw_case(sides=tuple(sides)).write(tmp_path)
    result = run_check(tmp_path, CASE)
    assert result.returncode == 1
    assert f"{rule - 0.01:.3f} um wide, rule {rule:.3f}: ring narrow" in result.stdout


@pytest.mark.parametrize("widths", [(0.55, 0.50), (0.50, 0.55)])
def test_least_ring_width_is_reported(tmp_path, widths):
    ring, island = widths
    draw_case(sides=(ring,) * 4, island_sides=(island,) * 4).write(tmp_path)
    result = run_check(tmp_path, CASE)
    assert result.returncode == 0
    assert "ring ptap1 on VSS: closed around 3 devices, " f"{ring:.3f} um wide" in result.stdout
    assert "ring ntap1 on W: closed around 1 device, " f"{island:.3f} um wide" in result.stdout
    assert "2 rings, least width 0.500 um" in cell_lines(result)[-1]


def test_ring_with_gap_fails(tmp_path):
    rule = table().hardening.guard_ring_width
    draw_case(gap=(12.0, 0.30)).write(tmp_path)
    result = run_check(tmp_path, CASE)
    assert result.returncode == 1
    assert (f"ring ptap1 on VSS: no closed loop around its 3 devices, {rule:.3f} um wide, "
            f"rule {rule:.3f}: ring open") in result.stdout
    assert "fail, ring open" in cell_lines(result)[-1]


def test_island_ring_with_gap_fails(tmp_path):
    draw_case(island_gap=(18.0, 0.30)).write(tmp_path)
    result = run_check(tmp_path, CASE)
    assert result.returncode == 1
    assert "ring ptap1 on VSS: closed around 3 devices" in result.stdout
    assert "ring ntap1 on W: no closed loop around its 1 device" in result.stdout
    assert "fail, ring open" in cell_lines(result)[-1]


def test_ring_around_part_of_the_devices_is_open(tmp_path):
    case = draw_case()
    case.rect("Activ", 30.0, 3.0, 30.0 + DEVICE, 3.0 + WIDTH)
    case.rect("GatPoly", 30.0 + DIFFUSION, 2.8, 30.0 + DIFFUSION + LENGTH, 4.2)
    case.write(tmp_path)
    result = run_check(tmp_path, CASE)
    assert result.returncode == 1
    assert "ring ptap1 on VSS: no closed loop around its 4 devices" in result.stdout


def test_pair_just_closer_fails(tmp_path):
    spacing = table().hardening.pair_spacing
    draw_case(spacings=(spacing - 0.005, None)).write(tmp_path)
    result = run_check(tmp_path, CASE)
    assert result.returncode == 1
    assert (f"pair A/A_N on T: drains Y/Y_N {spacing - 0.005:.3f} um apart, rule {spacing:.3f}: "
            "pair spacing") in result.stdout
    assert "fail, pair spacing" in cell_lines(result)[-1]


def test_pair_at_rule_passes(tmp_path):
    spacing = table().hardening.pair_spacing
    draw_case(spacings=(spacing, None)).write(tmp_path)
    result = run_check(tmp_path, CASE)
    assert result.returncode == 0
    assert f"pair A/A_N on T: drains Y/Y_N {spacing:.3f} um apart, rule {spacing:.3f}" in result.stdout
    assert "1 pair, least spacing" in cell_lines(result)[-1]


@pytest.mark.parametrize("spacings", [(2.10, 2.30), (2.30, 2.10)])
def test_least_pair_spacing_is_reported(tmp_path, spacings):
    draw_case(spacings=spacings).write(tmp_path)
    result = run_check(tmp_path, CASE)
    assert result.returncode == 0
    assert f"pair A/A_N on T: drains Y/Y_N {spacings[0]:.3f} um apart" in result.stdout
    assert f"pair B/B_N on U: drains Z/Z_N {spacings[1]:.3f} um apart" in result.stdout
    assert "2 pairs, least spacing 2.100 um" in cell_lines(result)[-1]


@pytest.mark.parametrize("spacings", [(1.990, 1.995), (1.995, 1.990)])
def test_both_close_pairs_fail(tmp_path, spacings):
    draw_case(spacings=spacings).write(tmp_path)
    result = run_check(tmp_path, CASE)
    assert result.returncode == 1
    assert result.stdout.count(": pair spacing") == 2
    assert "2 pairs, least spacing 1.990 um" in cell_lines(result)[-1]


def test_missing_gds_fails(tmp_path):
    result = run_check(tmp_path, CASE)
    assert result.returncode == 2
    assert f"rulecheck: {CASE}: error: GDS {tmp_path / CASE}.gds not found" in result.stderr


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / f"{CASE}.gds"
    path.write_text("this is no GDS\n")
    print(f"case: wrote text into {path}")
    result = run_check(tmp_path, CASE)
    assert result.returncode == 2
    assert f"{path} is no readable GDS" in result.stderr


def test_truncated_gds_fails(tmp_path):
    path = draw_case(spacings=(2.0, None)).write(tmp_path)
    whole = path.read_bytes()
    path.write_bytes(whole[:len(whole) // 2])
    print(f"case: cut {path} to {len(whole) // 2} of {len(whole)} bytes")
    result = run_check(tmp_path, CASE)
    assert result.returncode == 2
    assert f"{path} is no readable GDS" in result.stderr


def test_gds_without_ring_fails(tmp_path):
    draw_case(spacings=(2.0, None), island=False, ring=False).write(tmp_path)
    result = run_check(tmp_path, CASE)
    assert result.returncode == 2
    assert "has no ptap1 active in rulecheck_case, so it has no ring" in result.stderr


def test_gds_of_another_cell_fails(tmp_path):
    draw_case().write(tmp_path)
    (tmp_path / f"{CASE}.gds").rename(tmp_path / "other.gds")
    result = run_check(tmp_path, "other")
    assert result.returncode == 2
    assert "holds no cell other" in result.stderr


def draw_three_stages(apart=0.0, outer_gap=None, rung_gap=None):
    """Draw three ring frames side by side, each with a pair, apart by the given space.

    Abutted frames merge into one ptap1 polygon with three holes. outer_gap
    cuts the bottom side of the middle frame, rung_gap the rung between the
    first and second frames, at the given height.
    """
    rules = table()
    width = rules.hardening.guard_ring_width
    case = Case()
    for number in range(3):
        left = number * (STAGE_WIDTH + apart)
        draw_ring(case, (left, 0.0, left + STAGE_WIDTH, OUTLINE[3]), (width,) * 4,
                  name="VSS" if number == 0 else None)
        names = [f"{name}{number}" for name in ("A", "A", "T", "Y", "Y")]
        draw_pair(case, left + 2.0, 3.0, rules.hardening.pair_spacing, (names[0], names[1] + "_N"), names[2],
                  (names[3], names[4] + "_N"))
    if outer_gap is not None:
        middle = STAGE_WIDTH + apart + STAGE_WIDTH / 2
        cut(case, db.Region(box(middle, 0.0, middle + outer_gap, width)))
    if rung_gap is not None:
        cut(case, db.Region(box(STAGE_WIDTH - width, rung_gap, STAGE_WIDTH + width, rung_gap + 0.30)))
    return case


def cut(case, gap):
    """Take a gap out of everything drawn on Activ."""
    shapes = case.shapes("Activ")
    active = db.Region(shapes) - gap
    shapes.clear()
    shapes.insert(active)


def test_three_abutted_frames_are_one_closed_loop(tmp_path):
    rule = table().hardening.guard_ring_width
    draw_three_stages().write(tmp_path)
    result = run_check(tmp_path, CASE)
    assert result.returncode == 0
    assert f"ring ptap1 on VSS: closed around 6 devices, {rule:.3f} um wide" in result.stdout
    assert "1 ring, least width 0.480 um, 3 pairs" in cell_lines(result)[-1]


def test_three_frames_apart_are_open(tmp_path):
    draw_three_stages(apart=1.0).write(tmp_path)
    result = run_check(tmp_path, CASE)
    assert result.returncode == 1
    assert "ring ptap1 on VSS: no closed loop around its 6 devices" in result.stdout


def test_a_gap_in_one_stage_outer_side_opens_the_loop(tmp_path):
    draw_three_stages(outer_gap=0.30).write(tmp_path)
    result = run_check(tmp_path, CASE)
    assert result.returncode == 1
    assert "ring ptap1 on VSS: no closed loop around its 6 devices" in result.stdout
    assert "fail, ring open" in cell_lines(result)[-1]


def test_a_gap_in_an_inner_rung_leaves_the_loop_closed(tmp_path):
    """The rule asks for one loop around every device, and the outer loop stays whole."""
    draw_three_stages(rung_gap=8.0).write(tmp_path)
    result = run_check(tmp_path, CASE)
    assert result.returncode == 0
    assert "ring ptap1 on VSS: closed around 6 devices" in result.stdout


# Pairs of a flip-flop with reset, from devices given by hand

def flip_flop_devices(reset_order=1):
    """Return DFFR's NMOS and loads as the check extracts them, the inner nets without labels.

    Each device stands 20 units right of the one before it, its drain first,
    with diffusions one unit wide, and each pair's halves follow each other,
    so that every pair's drains are 19 units apart. reset_order 1 or -1 gives
    the reset devices' diffusions in either order.
    """
    schematic = [
        ("D", "$dm_n", "$n1"), ("D_N", "$dm", "$n1"), ("RST_N", "$n1", "$t1"), ("RST", "$dm", "$t1"),
        ("VBN", "$t1", "VSS"),
        ("$dm", "$m_n", "$s1"), ("$dm_n", "$m", "$s1"), ("$m", "$m_n", "$h1"), ("$m_n", "$m", "$h1"),
        ("CLK_N", "$s1", "$t2"), ("CLK", "$h1", "$t2"), ("RST", ("$m", "$t2")[::reset_order]), ("VBN", "$t2", "VSS"),
        ("$m", "Q_N", "$s2"), ("$m_n", "Q", "$s2"), ("Q", "Q_N", "$h2"), ("Q_N", "Q", "$h2"),
        ("CLK", "$s2", "$t3"), ("CLK_N", "$h2", "$t3"), ("RST", ("Q", "$t3")[::reset_order]), ("VBN", "$t3", "VSS"),
    ]
    devices = []
    for number, entry in enumerate(schematic):
        gate, nets = entry[0], tuple(entry[1]) if len(entry) == 2 else entry[1:]
        x = number * 20
        diffusions = (db.Region(db.Box(x, 0, x + 1, 1)), db.Region(db.Box(x + 9, 0, x + 10, 1)))
        devices.append(Device("nmos", gate, nets, diffusions, (x, 0)))
    for number, net in enumerate(("$dm", "$dm_n", "$m", "$m_n", "Q", "Q_N")):
        x = number * 20
        diffusions = (db.Region(db.Box(x, 100, x + 1, 101)), db.Region(db.Box(x + 9, 100, x + 10, 101)))
        devices.append(Device("pmos", "VBP", (net, "VDD"), diffusions, (x, 100)))
    return devices


@pytest.mark.parametrize("reset_order", [1, -1])
def test_flip_flop_pairs_without_labels_are_found(reset_order):
    pairs = rulecheck.find_pairs(flip_flop_devices(reset_order))
    found = sorted((pair.source, "/".join(sorted(pair.gates)), "/".join(sorted(pair.drains))) for pair in pairs)
    for entry in found:
        print(f"pair on {entry[0]}: gates {entry[1]}, drains {entry[2]}")
    assert found == sorted([
        ("$n1", "D/D_N", "$dm/$dm_n"), ("$t1", "RST/RST_N", "$dm/$n1"),
        ("$s1", "$dm/$dm_n", "$m/$m_n"), ("$h1", "$m/$m_n", "$m/$m_n"), ("$t2", "CLK/CLK_N", "$h1/$s1"),
        ("$s2", "$m/$m_n", "Q/Q_N"), ("$h2", "Q/Q_N", "Q/Q_N"), ("$t3", "CLK/CLK_N", "$h2/$s2")])
    assert all(pair.apart == 19 for pair in pairs)


def test_a_tie_to_vss_goes_to_the_side_farther_from_vdd():
    """The reset device makes the output M as near VSS as the data pair's source, so M's data device
    could take M as its source; M is next to its load, so the source is the other side."""
    devices = flip_flop_devices()
    nmos = [device for device in devices if device.kind == "nmos"]
    sides = rulecheck.source_sides(nmos, "VSS", rulecheck.channel_steps(devices, "VDD"))
    data_device = nmos[6]
    print(f"device {data_device.gate} on {data_device.nets}: source side {sides[6]}")
    assert [data_device.nets[side] for side in sides[6]] == ["$s1"]
    reversed_device = Device("nmos", data_device.gate, data_device.nets[::-1], data_device.diffusions,
                             data_device.position)
    sides = rulecheck.source_sides(nmos[:6] + [reversed_device] + nmos[7:], "VSS",
                                   rulecheck.channel_steps(devices, "VDD"))
    assert [reversed_device.nets[side] for side in sides[6]] == ["$s1"]


@pytest.mark.parametrize("order", [1, -1])
def test_a_source_without_complements_pairs_any_two(order):
    """The bias amplifier's input pair has gates on REP and VSWREF, which are not complements."""
    def diffusions(x):
        return db.Region(db.Box(x, 0, x + 1, 1)), db.Region(db.Box(x + 9, 0, x + 10, 1))

    devices = [Device("pmos", "REP", ("$fa", "$t"), diffusions(0), (0, 0)),
               Device("pmos", "VSWREF", ("$fb", "$t"), diffusions(30), (30, 0)),
               Device("pmos", "VBP", ("$t", "VDD"), diffusions(60), (60, 0))]
    for device in devices[:2]:
        device.nets = device.nets[::order]
    pairs = rulecheck.find_pairs(devices)
    print(f"pairs: {[(pair.gates, pair.source, pair.drains, pair.apart) for pair in pairs]}")
    assert [(pair.gates, pair.source, pair.drains) for pair in pairs] == [(("REP", "VSWREF"), "$t", ("$fa", "$fb"))]
    assert pairs[0].apart == 29


def strip_inner_labels(path, cell):
    """Take every label of an inner net out of a cell's GDS, so that only the ports keep theirs."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(cell)
    for index in layout.layer_indexes():
        shapes = top.shapes(index)
        for shape in [shape for shape in shapes.each() if shape.is_text() and shape.text.string in INNER[cell]]:
            shapes.erase(shape)
    layout.write(str(path))


@pytest.mark.parametrize("labels", ["drawn", "ports only"])
@pytest.mark.parametrize("cell", sorted(THREE_STAGES))
def test_three_stage_cell_passes(tmp_path, cell, labels):
    """Every pair of FA and DFFR, also with the labels of the inner nets taken out, and one ptap1 loop
    with a hole for each stage."""
    print(f"library: drawing {cell}, labels {labels}")
    path = tmp_path / f"{cell}.gds"
    GENERATORS[cell]().write(str(path))
    if labels == "ports only":
        strip_inner_labels(path, cell)
    result = run_check(tmp_path, cell)
    assert result.returncode == 0
    lines = cell_lines(result, cell)
    rings, pairs = THREE_STAGES[cell]
    found = sorted("/".join(sorted(line.split(": pair ")[1].split(" ")[0].split("/")))
                   for line in lines if ": pair " in line)
    print(f"pairs found: {found}")
    assert lines[-1].startswith(f"rulecheck: {cell}: pass")
    assert sum(": ring " in line for line in lines) == rings
    assert sum("ring ptap1 on VSS: closed around 27 devices" in line for line in lines) == 1
    if labels == "drawn":
        assert found == sorted(pairs)
    else:
        hidden = sorted("/".join(sorted("$" if gate in INNER[cell] else gate for gate in pair.split("/")))
                        for pair in pairs)
        unlabelled = sorted("/".join(sorted("$" if gate.startswith("$") else gate for gate in pair.split("/")))
                            for pair in found)
        assert unlabelled == hidden
        assert not any(name in line for line in lines for name in (f" {net}/" for net in INNER[cell]))


@pytest.mark.parametrize("cell", sorted(THREE_STAGES))
def test_three_stage_ring_has_a_hole_for_each_stage(tmp_path, cell):
    GENERATORS[cell]().write(str(tmp_path / f"{cell}.gds"))
    layout = db.Layout()
    layout.read(str(tmp_path / f"{cell}.gds"))
    top = layout.cell(cell)

    def region(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*table().layer(name)))).merged()

    ptap = ((region("Activ") & region("pSD")) - region("NWell")).merged()
    holes = [polygon.holes() for polygon in ptap.each() if polygon.holes()]
    print(f"{cell}: ptap1 polygons with holes: {holes}")
    assert holes == [3]


def test_library_passes(tmp_path):
    for name in CELLS:
        print(f"library: drawing {name}")
        GENERATORS[name]().write(str(tmp_path / f"{name}.gds"))
    result = run_check(tmp_path, *CELLS)
    assert result.returncode == 0
    for name in CELLS:
        lines = cell_lines(result, name)
        rings, pairs = LIBRARY[name]
        found = sorted(line.split(": pair ")[1].split(" ")[0] for line in lines if ": pair " in line)
        assert lines[-1].startswith(f"rulecheck: {name}: pass")
        assert sum(": ring " in line for line in lines) == rings
        assert found == sorted(pairs)


def test_ring_gap_fault_opens_the_ring(tmp_path):
    folder = tmp_path / "build" / "gds"
    folder.mkdir(parents=True)
    GENERATORS["rampart_buf_1"]().write(str(folder / "rampart_buf_1.gds"))
    script = ROOT / "tests" / "faults" / "ring_gap.py"
    damaged = run([sys.executable, script, "rampart_buf_1"], folder=tmp_path)
    assert damaged.returncode == 0
    result = run_check(folder, "rampart_buf_1")
    assert result.returncode == 1
    assert "ring ptap1 on VSS: no closed loop around its 5 devices" in result.stdout
    assert "fail, ring open" in cell_lines(result, "rampart_buf_1")[-1]
