# LEF writer tests
"""Checks rampart.lef on the cells' own GDS, and that it refuses damaged copies."""

import re
import shutil
import sys

import klayout.db as db
import pytest
from support import CASES, CELLS, run

from rampart.layout.cells import GENERATORS
from rampart.rules import table

BUF = "rampart_buf_1"


def run_lef(*arguments):
    return run([sys.executable, "-m", "rampart.lef", *arguments])


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    """Draw every row cell into a folder of the tests' own."""
    folder = tmp_path_factory.mktemp("gds")
    for name in CELLS:
        print(f"lef: drawing {name} into {folder}")
        GENERATORS[name]().write(str(folder / f"{name}.gds"))
    return folder


def damaged_copy(layouts, folder, change):
    """Copy the buffer's GDS into folder/gds after change(layout, top) has edited it."""
    target = folder / "gds"
    target.mkdir()
    layout = db.Layout()
    layout.read(str(layouts / f"{BUF}.gds"))
    change(layout, layout.top_cell())
    layout.write(str(target / f"{BUF}.gds"))
    return target


def take_label(layout, top, name):
    """Delete the label of one port from Metal1.text and return its position."""
    index = layout.find_layer(*table().layer("Metal1.text"))
    found = [shape for shape in top.shapes(index).each() if shape.is_text() and shape.text.string == name]
    assert len(found) == 1, f"the drawn {BUF} has {len(found)} labels {name}"
    position = found[0].text.trans.disp
    top.shapes(index).erase(found[0])
    return position


def read_macros(path):
    """Return {macro: {'size', 'site', 'class', 'pins': [(pin, direction, use)]}} of a LEF file."""
    macros, macro, pin = {}, None, None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.replace(";", " ").split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "MACRO":
            macro = macros.setdefault(words[1], {"pins": []})
        elif macro is None:
            continue
        elif words[0] == "SIZE" and pin is None:
            macro["size"] = (float(words[1]), float(words[3]))
        elif words[0] == "SITE":
            macro["site"] = words[1]
        elif words[0] == "CLASS":
            macro["class"] = " ".join(words[1:])
        elif words[0] == "PIN":
            pin = [words[1], None, None]
        elif pin and words[0] == "DIRECTION":
            pin[1] = words[1]
        elif pin and words[0] == "USE":
            pin[2] = words[1]
        elif pin and words == ["END", pin[0]]:
            macro["pins"].append(tuple(pin))
            pin = None
        elif words[0] == "END" and len(words) == 2 and words[1] in macros:
            macro = None
    return macros


def boundary_size(path):
    """Return the (width, height) in um of the prBoundary rectangle of a GDS."""
    layout = db.Layout()
    layout.read(str(path))
    index = layout.find_layer(*table().layer("prBoundary.boundary"))
    box = db.Region(layout.top_cell().begin_shapes_rec(index)).bbox()
    return round(box.width() * layout.dbu, 3), round(box.height() * layout.dbu, 3)


def expected_pins():
    """Return {cell: [(pin, direction, use)]} from the hand-written table."""
    pins = {}
    for line in (CASES / "lef_pins.txt").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            cell, pin, direction, use = line.split()
            pins.setdefault(cell, []).append((pin, direction, use))
    return pins


# Refusals

def test_missing_label_fails(layouts, tmp_path):
    print("lef: a buffer whose input A has lost its label")
    gds = damaged_copy(layouts, tmp_path, lambda layout, top: take_label(layout, top, "A"))
    out = tmp_path / "lef"
    result = run_lef("--gds", gds, "--out", out, BUF)
    assert result.returncode != 0
    assert re.search(r"no label .* for the port A of its schematic", result.stderr)
    assert not (out / "rampart.lef").exists(), "a failed run left a LEF behind"


def test_label_off_metal_fails(layouts, tmp_path):
    print("lef: a buffer whose label A lies on no Metal1")
    spot = db.Point(1000, 7500)

    def move(layout, top):
        metal = db.Region(top.begin_shapes_rec(layout.find_layer(*table().layer("Metal1"))))
        assert metal.interacting(db.Region(db.Box(spot, spot).enlarged(1, 1))).is_empty()
        take_label(layout, top, "A")
        index = layout.find_layer(*table().layer("Metal1.text"))
        top.shapes(index).insert(db.Text("A", db.Trans(spot.x, spot.y)))

    gds = damaged_copy(layouts, tmp_path, move)
    result = run_lef("--gds", gds, "--out", tmp_path / "lef", BUF)
    assert result.returncode != 0
    assert "the label A at (1, 7.5) has no Metal1 under it" in result.stderr


def test_missing_gds_fails(tmp_path):
    print("lef: a cell with no GDS")
    empty = tmp_path / "gds"
    empty.mkdir()
    result = run_lef("--gds", empty, "--out", tmp_path / "lef", "rampart_fill_1")
    assert result.returncode != 0
    assert "rampart_fill_1.gds not found" in result.stderr


def test_missing_schematic_fails(layouts, tmp_path):
    print("lef: a cell with no schematic")
    empty = tmp_path / "cells"
    empty.mkdir()
    result = run_lef("--gds", layouts, "--cells", empty, "--out", tmp_path / "lef", "rampart_fill_1")
    assert result.returncode != 0
    assert "schematic not found" in result.stderr


def test_port_without_direction_fails(layouts, tmp_path):
    print("lef: a schematic whose *.PININFO leaves VBP out")
    folder = tmp_path / "cells"
    folder.mkdir()
    shutil.copy(CASES / "rampart_fill_1_nodirection.spice", folder / "rampart_fill_1.spice")
    result = run_lef("--gds", layouts, "--cells", folder, "--out", tmp_path / "lef", "rampart_fill_1")
    assert result.returncode != 0
    assert "no direction for VBP" in result.stderr


# The written abstracts

def test_written_lef_matches_layout(layouts, tmp_path):
    print("lef: writing all cells and reading SIZE, SITE and PINs back")
    out = tmp_path / "lef"
    result = run_lef("--gds", layouts, "--out", out, *CELLS)
    assert result.returncode == 0
    macros = read_macros(out / "rampart.lef")
    assert sorted(macros) == sorted(CELLS)
    wanted = expected_pins()
    for cell in CELLS:
        size = boundary_size(layouts / f"{cell}.gds")
        print(f"lef: {cell}: SIZE {macros[cell]['size']}, boundary {size}")
        assert macros[cell]["size"] == size
        assert macros[cell]["site"] == "rampart_site"
        assert macros[cell]["class"].startswith("CORE")
        print(f"lef: {cell}: pins {macros[cell]['pins']}")
        assert macros[cell]["pins"] == wanted[cell]

    # Site
    row = table().row
    site = (out / "rampart_site.lef").read_text()
    assert re.search(rf"SITE rampart_site\s+CLASS CORE ;\s+SYMMETRY Y ;\s+SIZE {row.site_width:g} BY {row.height:g} ;", site)


def test_files_say_generated(layouts, tmp_path):
    print("lef: the first line of each file names its generator, with no date")
    out = tmp_path / "lef"
    assert run_lef("--gds", layouts, "--out", out, *CELLS).returncode == 0
    for name in ("rampart.lef", "rampart_site.lef"):
        text = (out / name).read_text()
        assert text.splitlines()[0].startswith("# Generated by rampart.lef"), name
        assert not re.search(r"\d{4}-\d{2}-\d{2}|\d{1,2}:\d{2}", text), f"{name} holds a date or a time"


def test_writing_twice_gives_equal_files(layouts, tmp_path):
    print("lef: writing the same cells twice, in another order")
    first, second = tmp_path / "first", tmp_path / "second"
    assert run_lef("--gds", layouts, "--out", first, *CELLS).returncode == 0
    assert run_lef("--gds", layouts, "--out", second, *reversed(CELLS)).returncode == 0
    for name in ("rampart.lef", "rampart_site.lef"):
        print(f"lef: comparing the two copies of {name}")
        assert (first / name).read_bytes() == (second / name).read_bytes(), name
