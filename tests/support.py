# Test support
"""What several tests share: the project's folders, a command runner that prints, and the checks of a
drawn cell against the row template and the hardening rules."""

import subprocess
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from rampart.gds import read_gds
from rampart.hardening import rulecheck
from rampart.layout.cells import GENERATORS
from rampart.rules import table

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
CELLS = ["rampart_and2_1", "rampart_bias", "rampart_buf_1", "rampart_dlat_1", "rampart_end",
         "rampart_fill_1", "rampart_or2_1", "rampart_xor2_1"]


def in_library(cell):
    """Return whether a cell is in the library of signoff/rampart.toml, which make builds and signs off."""
    with open(ROOT / "signoff" / "rampart.toml", "rb") as file:
        return cell in tomllib.load(file)["library"]["cells"]


def built(*cells):
    """Mark a test that needs what make builds of the cells: their netlists, views or the routed block.

    A cell that the library does not list yet has none of them, so its test is
    a listed miss, not run, with the pending row that keeps the cell open.
    """
    missing = [cell for cell in cells if not in_library(cell)]
    return pytest.mark.xfail(bool(missing), run=False, strict=True,
                             reason=f"{', '.join(missing)} not in the library of signoff/rampart.toml yet, so make "
                                    f"builds nothing of it (signoff/pending, brief:cell)")


def run(command, folder=ROOT, environment=None):
    """Run a command, print it and its output, and return the result."""
    print(f"running: {' '.join(str(word) for word in command)}")
    result = subprocess.run([str(word) for word in command], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=300)
    if result.stdout:
        print(result.stdout.rstrip())
    if result.stderr:
        print(result.stderr.rstrip())
    print(f"exit status {result.returncode}")
    return result


# Drawn cells

def draw(name, folder):
    """Draw a cell into a folder of the tests' own; return its GDS path, layout and top cell."""
    path = Path(folder) / f"{name}.gds"
    print(f"layout: drawing {name} into {path}")
    GENERATORS[name]().write(str(path))
    layout, top = read_gds(path, name)
    return path, layout, top


def region(layout, top, name):
    """Return the merged shapes of a kit layer under a top cell."""
    return db.Region(top.begin_shapes_rec(layout.layer(*table().layer(name)))).merged()


def um(value):
    return round(value * 0.001, 3)


def check_size(layout, top, sites=None):
    """Hold a cell's boundary to the row height and to whole sites, or to the given count."""
    row = table().row
    box = region(layout, top, "prBoundary.boundary").bbox()
    found = um(box.width()) / row.site_width
    print(f"layout: {top.name}: boundary {um(box.width())} by {um(box.height())} um, {found:.3f} sites")
    assert box.left == 0 and box.bottom == 0
    assert abs(found - (round(found) if sites is None else sites)) < 1e-9
    assert um(box.height()) == row.height


def check_islands(layout, top, count):
    """Hold a cell to its count of NWell islands, each inset from the cell's sides."""
    row = table().row
    width = region(layout, top, "prBoundary.boundary").bbox().width()
    islands = list(region(layout, top, "NWell").each())
    print(f"layout: {top.name}: {len(islands)} NWell islands")
    assert len(islands) == count
    for island in islands:
        box = island.bbox()
        print(f"layout: {top.name}: island from x = {um(box.left)} to {um(box.right)}, "
              f"y = {um(box.bottom)} to {um(box.top)}")
        assert um(box.left) >= row.island_inset
        assert um(width - box.right) >= row.island_inset


def check_pins(layout, top, ports):
    """Hold each port's Metal1 pin to a Metal2 track's centre, below the bias tracks."""
    rules = table()
    row = rules.row
    pitch = rules.kit.pitch("Metal2")
    texts = top.shapes(layout.layer(*rules.layer("Metal1.text")))
    pins = region(layout, top, "Metal1.pin")
    lowest_track = row.vbn_track_y - row.track_width / 2
    for port in ports:
        labels = [shape.text for shape in texts.each() if shape.is_text() and shape.text.string == port]
        assert len(labels) == 1, f"{len(labels)} labels {port}"
        point = labels[0].trans.disp.to_p()
        shapes = [pin for pin in pins.each() if pin.bbox().contains(point)]
        assert len(shapes) == 1, f"no Metal1.pin under the label {port}"
        box = shapes[0].bbox()
        centre = um(box.center().x)
        print(f"layout: {top.name}: pin {port} from x = {um(box.left)} to {um(box.right)}, "
              f"y = {um(box.bottom)} to {um(box.top)}")
        assert um(box.width()) >= 0.32
        assert abs((centre - pitch / 2) / pitch - round((centre - pitch / 2) / pitch)) < 1e-6
        assert um(box.top) <= 5.50 < lowest_track


def check_pairs(path, cell, expected):
    """Hold a cell's differential pairs, as the rule check finds them, to the expected gate pairs and
    the pair-spacing rule."""
    rules = table()
    drawn = rulecheck.read_cell(path, cell, rules)
    found = rulecheck.find_pairs(drawn.devices)
    for pair in found:
        apart = pair.apart * drawn.unit
        print(f"layout: {cell}: pair {'/'.join(pair.gates)}, drains {apart:.3f} um apart, "
              f"the rule is {rules.hardening.pair_spacing}")
        assert round(apart, 3) >= rules.hardening.pair_spacing
    assert sorted(tuple(sorted(pair.gates)) for pair in found) == sorted(expected)
