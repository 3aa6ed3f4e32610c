# Hardening rule check tests
"""Checks rampart.hardening.rulecheck on small cells drawn here, on bad inputs and on the library."""

import sys

import klayout.db as db
import pytest
from support import CELLS, ROOT, run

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
    "rampart_dlat_1": (3, ["CLK/CLK_N", "D/D_N", "Q_N/Q"]),
    "rampart_end": (1, []),
    "rampart_fill_1": (1, []),
    "rampart_or2_1": (3, ["A_N/A", "B/B_N"]),
    "rampart_xor2_1": (3, ["A/A_N", "A/A_N", "B/B_N"]),
}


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
