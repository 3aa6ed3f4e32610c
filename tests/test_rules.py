# Rule table tests
import json
import os
import re
import shutil
import subprocess

import klayout.db as db
import klayout.rdb as rdb
import pytest

from rampart import rules


def kit_file(relative):
    return rules.kit_root() / relative


def test_missing_rule_file_fails(tmp_path):
    print("rules: reading a rule file that does not exist")
    with pytest.raises(rules.RuleError, match="not found"):
        rules.KitRules(rule_file=tmp_path / "absent.json", layer_file=kit_file(rules.LAYER_FILE),
                       tech_lef=kit_file(rules.TECH_LEF))


def test_garbled_rule_file_fails(tmp_path):
    print("rules: reading a rule file cut off in the middle")
    garbled = tmp_path / "garbled.json"
    garbled.write_text(kit_file(rules.RULE_FILE).read_text()[:400])
    with pytest.raises(rules.RuleError, match="garbled"):
        rules.KitRules(rule_file=garbled, layer_file=kit_file(rules.LAYER_FILE),
                       tech_lef=kit_file(rules.TECH_LEF))


def test_rule_file_without_table_fails(tmp_path):
    print("rules: reading a rule file with no drc_rules table")
    empty = tmp_path / "empty.json"
    empty.write_text(json.dumps({"other": {}}))
    with pytest.raises(rules.RuleError, match="garbled"):
        rules.KitRules(rule_file=empty, layer_file=kit_file(rules.LAYER_FILE),
                       tech_lef=kit_file(rules.TECH_LEF))


def test_unknown_rule_fails():
    print("rules: asking for a rule the kit does not have")
    with pytest.raises(rules.RuleError, match="unknown kit rule"):
        rules.table()("NW.zz9")


def test_missing_kit_root_fails(monkeypatch):
    print("rules: PDK_ROOT unset")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(rules.RuleError, match="PDK_ROOT"):
        rules.KitRules()


def test_wrong_kit_root_fails(tmp_path):
    print("rules: a PDK_ROOT that holds no kit")
    with pytest.raises(rules.RuleError, match="not found"):
        rules.KitRules(pdk_root=tmp_path / "nokit")


def test_thick_variants_taken():
    print("rules: NW.f and NW.c give their thick-oxide values")
    table = rules.table()
    assert table("NW.f") == table("NW.f1", thick=False)
    assert table("NW.f", thick=False) < table("NW.f")
    assert table("NW.c") == table("NW.c1", thick=False)


def test_row_keeps_islands_clear_of_the_side_rings():
    print("rules: islands stay NW.f1 clear of the side rings (R12)")
    table = rules.table()
    row = table.row
    assert row.island_inset >= row.ring_inset + row.ring_width + table("NW.f")


def test_one_site_filler_holds_a_closed_ring():
    print("rules: a one-site filler holds a ring with a hole of at least Act.b (R8)")
    table = rules.table()
    row = table.row
    assert row.site_width - 2 * (row.ring_inset + row.ring_width) >= table("Act.b")


def test_nw_b1_matches_the_kit_deck(tmp_path):
    print("rules: running the kit's DRC deck on two NWells 1.0 um apart")
    table = rules.table()

    # Draw two unconnected wells closer than NW.b1
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("nwell_pair")
    well = layout.layer(*table.layer("NWell"))
    cell.shapes(well).insert(db.Box(0, 0, 3000, 3000))
    cell.shapes(well).insert(db.Box(4000, 0, 7000, 3000))
    gds = tmp_path / "nwell_pair.gds"
    layout.write(str(gds))

    # Run the deck
    python = os.environ.get("PYTHON_EXE") or shutil.which("python3")
    deck = rules.kit_root() / "libs.tech/klayout/tech/drc/run_drc.py"
    run = subprocess.run([python, str(deck), f"--path={gds}", f"--run_dir={tmp_path}", "--no_density"],
                         capture_output=True, text=True, cwd=tmp_path)
    reports = list(tmp_path.glob("*.lyrdb"))
    assert reports, f"the kit's deck wrote no report:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}"

    # Read the value the deck prints
    printed = None
    for report in reports:
        database = rdb.ReportDatabase("")
        database.load(str(report))
        for category in database.each_category():
            if category.name() == "NW.b1":
                match = re.search(r"is ([0-9.]+) ?um", category.description)
                printed = float(match.group(1)) if match else None
    print(f"rules: deck prints NW.b1 = {printed}, table gives {table('NW.b1')}")
    assert printed is not None, "the deck reported no NW.b1 value"
    assert table("NW.b1") == pytest.approx(printed, abs=1e-9)
