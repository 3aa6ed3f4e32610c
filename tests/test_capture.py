# Latch capture bench
"""Checks the capture bench's parts on made-up inputs, and OpenSTA's reading of the committed setup tables.

The bench itself runs in the sign-off, at every corner, as the rows
dlat_setup_margin and dlat_setup_excess.
"""

import re
from pathlib import Path

import numpy as np
import pytest
from support import ROOT

from rampart import capture
from rampart.bench import BenchError
from rampart.characterise.session import CONSTRAINT_SLEWS, LOADS
from rampart.characterise.verilog import children, read_groups
from rampart.functions import LATCHES

LATCH = LATCHES["rampart_dlat_1"]
LIBRARY = ROOT / "lib" / "rampart_typ_1p20V_27C.lib"


# OpenSTA's report

def report_text(values, extra=""):
    """Return a made-up report_edges output: values[(point, clock rail, data rail)] = [(edge text, ns)]."""
    lines = []
    for (number, clock_rail, data_rail), edges in values.items():
        lines += [f"point {number} {clock_rail} {data_rail}", f"{clock_rail} -> {data_rail} hold",
                  "  v -> ^ -376.53:-376.53"]
        for group in edges:
            lines.append(f"{clock_rail} -> {data_rail} setup")
            lines += [f"  {edge} {value:.2f}:{value:.2f}" for edge, value in group]
    return "\n".join(lines) + extra + "\n"


def every_point(setup=700.0):
    """Return report values in which each rail pair of each point gives one setup group."""
    closing = {"CLK": "v", "CLK_N": "^"}
    values = {}
    for number in range(len(capture.POINTS)):
        for clock_rail in ("CLK", "CLK_N"):
            for data_rail in ("D", "D_N"):
                edge = closing[clock_rail]
                values[number, clock_rail, data_rail] = [[(f"{edge} -> ^", setup), (f"{edge} -> v", setup)]]
    return values


def test_setups_by_data_edge():
    values = every_point()
    values[2, "CLK", "D"] = [[("v -> ^", 710.0), ("v -> v", 720.0)]]
    found = capture.read_setups(report_text(values), LATCH)
    print(f"point 2, D rising: {found[2, 1]}")
    print(f"point 2, D falling: {found[2, 0]}")
    assert found[2, 1]["CLK", "D"] == [pytest.approx(710e-9)]
    assert found[2, 0]["CLK", "D"] == [pytest.approx(720e-9)]


def test_a_rising_complement_is_a_falling_data_edge():
    values = every_point()
    values[1, "CLK_N", "D_N"] = [[("^ -> ^", 650.0), ("^ -> v", 800.0)]]
    found = capture.read_setups(report_text(values), LATCH)
    print(f"point 1: D rising {found[1, 1]}, D falling {found[1, 0]}")
    assert found[1, 1]["CLK_N", "D_N"] == [pytest.approx(800e-9)]
    assert found[1, 0]["CLK_N", "D_N"] == [pytest.approx(650e-9)]
    assert capture.promise(found[1, 0]) == pytest.approx(650e-9)


@pytest.mark.parametrize("first, second", [(900.0, 1300.0), (1300.0, 900.0)])
def test_greatest_of_two_loaded_groups_in_either_order(first, second):
    """Two setup groups of one rail pair, against Q and against Q_N, each unequal, in both orders: OpenSTA
    holds the data to both, so the pair promises the greater."""
    values = every_point(1500.0)
    values[0, "CLK", "D"] = [[("v -> ^", first), ("v -> v", 1500.0)], [("v -> ^", second), ("v -> v", 1500.0)]]
    found = capture.read_setups(report_text(values), LATCH)
    print(f"groups {first} and {second} ns: {found[0, 1]}")
    assert capture.promise(found[0, 1]) == pytest.approx(1300e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_least_of_the_rail_pairs_in_either_order(order):
    pairs = dict(zip([("CLK", "D"), ("CLK_N", "D_N")][::order], ([700e-9, 720e-9], [690e-9, 900e-9])))
    print(f"pairs {pairs}: promise {capture.promise(pairs) * 1e9:.1f} ns")
    assert capture.promise(pairs) == pytest.approx(720e-9)
    with pytest.raises(BenchError, match="no setup"):
        capture.promise({("CLK", "D"): []})


@pytest.mark.parametrize("change, says", [
    (lambda text: text.replace("  v -> ^ 700.00:700.00", "  v -> ^ 7o0.00:700.00", 1), "cannot read"),
    (lambda text: re.sub(r"(point 3 CLK D\n)(.*\n)*?(?=point)", r"\1", text, count=1), "no setup of D against CLK"),
    (lambda text: text.replace("CLK -> D setup\n  v -> ^", "CLK -> D setup\n  ^ -> ^", 1), "opens the latch"),
    (lambda text: "", "printed no setup edges"),
    (lambda text: text.replace("point 0 CLK D", "point 0 CLK Q", 1), "no setup of the latch"),
])
def test_a_garbled_report_fails(change, says):
    text = change(report_text(every_point()))
    print(f"reading a report changed to fail with {says!r}")
    with pytest.raises(BenchError, match=says):
        capture.read_setups(text, LATCH)


# Races and search

def fake_race(boundaries, calls):
    """Return a race in which each copy captures at and above its own boundary."""
    def race(offsets):
        calls.append(list(offsets))
        return [offset >= boundary for offset, boundary in zip(offsets, boundaries)]
    return race


def test_a_promise_just_above_the_boundary_holds():
    boundaries = [650e-9, 900e-9, 950e-9, 1200e-9]
    promised = [boundary + 1e-9 for boundary in boundaries]
    calls = []
    brackets, first = capture.search(fake_race(boundaries, calls), promised)
    margin, excess = capture.least_margin(promised, brackets), capture.greatest_excess(promised, brackets)
    print(f"{len(calls)} races, brackets {brackets}, margin {margin * 1e9:.2f} ns, excess {excess * 100:.2f}%")
    assert all(first) and len(calls) == 1 + capture.ROUNDS
    assert 0 <= margin <= 1e-9
    assert all(fails < boundary <= works for (fails, works), boundary in zip(brackets, boundaries))
    assert 0 < excess <= 0.5 / 2 ** (capture.ROUNDS - 1) + 0.002


def test_a_promise_just_below_the_boundary_fails():
    boundaries = [650e-9, 900e-9, 950e-9, 1200e-9]
    promised = list(boundaries)
    promised[2] = boundaries[2] - 1e-9
    brackets, first = capture.search(fake_race(boundaries, []), promised)
    margin = capture.least_margin(promised, brackets)
    print(f"captured at the promise: {first}, margin {margin * 1e9:.2f} ns")
    assert first == [True, True, False, True]
    assert margin < 0


def test_a_short_table_shows_by_how_much():
    """A promise of a third of the boundary, as the light-load tables gave at max_capacitance."""
    boundaries = [2000e-9] * 4
    promised = [660e-9, 900e-9, 910e-9, 1240e-9]
    brackets, first = capture.search(fake_race(boundaries, []), promised)
    margin, excess = capture.least_margin(promised, brackets), capture.greatest_excess(promised, brackets)
    print(f"brackets {brackets}, margin {margin * 1e9:.1f} ns, excess {excess * 100:.1f}%")
    assert not any(first)
    resolution = (2 * 1320e-9 - 1320e-9) / 2 ** (capture.ROUNDS - 2)
    assert -(2000e-9 + resolution - 660e-9) <= margin <= -(2000e-9 - 660e-9)
    assert excess < 0


@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_and_greatest_excess_in_either_order(order):
    promised = [1000e-9, 1000e-9][::order]
    brackets = [(900e-9, 950e-9), (600e-9, 700e-9)][::order]
    margin, excess = capture.least_margin(promised, brackets), capture.greatest_excess(promised, brackets)
    print(f"order {order}: margin {margin * 1e9:.1f} ns, excess {excess * 100:.1f}%")
    assert margin == pytest.approx(50e-9)
    assert excess == pytest.approx(0.4)


def test_no_bracket_fails():
    with pytest.raises(BenchError, match="no bracket"):
        capture.search(lambda offsets: [False] * len(offsets), [700e-9] * 4)
    with pytest.raises(BenchError, match="not positive"):
        capture.search(lambda offsets: [True] * len(offsets), [700e-9, -1e-9])


@pytest.mark.parametrize("promised, says", [([0.0, 1e-6], "not positive"), ([1e-6], "do not match")])
def test_garbled_margins_fail(promised, says):
    with pytest.raises(BenchError, match=says):
        capture.greatest_excess(promised, [(0.5e-6, 0.6e-6)] * 2)
    if says == "do not match":
        with pytest.raises(BenchError, match=says):
            capture.least_margin(promised, [(0.5e-6, 0.6e-6)] * 2)


def test_an_early_search_stops_where_every_copy_captures():
    calls = []
    brackets, first = capture.search(fake_race([600e-9] * 4, calls), [700e-9] * 4, early=True)
    print(f"{len(calls)} race, brackets {brackets}")
    assert len(calls) == 1 and all(first) and capture.least_margin([700e-9] * 4, brackets) == 0
    with pytest.raises(BenchError, match="no failing end"):
        capture.greatest_excess([700e-9] * 4, brackets)
    calls = []
    brackets, first = capture.search(fake_race([600e-9, 600e-9, 800e-9, 600e-9], calls), [700e-9] * 4, early=True)
    print(f"one copy short: {len(calls)} races, margin {capture.least_margin([700e-9] * 4, brackets) * 1e9:.1f} ns")
    assert len(calls) == 1 + capture.ROUNDS and capture.least_margin([700e-9] * 4, brackets) < 0


@pytest.mark.parametrize("share, value, expected", [(0.29, 1, True), (0.31, 1, False), (0.29, 0, True),
                                                    (0.31, 0, False)])
def test_captured_within_thirty_percent(share, value, expected):
    low, high = 0.92, 1.18
    swing = high - low
    true = high - share * swing if value else low + share * swing
    complement = low if value else high
    print(f"value {value}, Q {share * 100:.0f}% of the swing away from its level")
    assert capture.captured(true, complement, value, low, high) is expected
    assert capture.captured(complement, true, 1 - value, low, high) is expected


# Committed Liberty

def test_loads_of_the_outputs():
    loads = capture.output_loads(capture.read_library(LIBRARY.read_text()), "rampart_dlat_1", ("Q", "Q_N"))
    print(f"max_capacitance: {loads}")
    assert set(loads) == {"Q", "Q_N"} and all(0 < load <= LOADS[-1] * 1.0001 for load in loads.values())


@pytest.mark.parametrize("change, says", [
    (lambda head, cell: head + re.sub(r"max_capacitance : [\d.]+;", "", cell, count=1),
     "no readable max_capacitance"),
    (lambda head, cell: head.replace("capacitive_load_unit (1, ff);", "capacitive_load_unit (1, pf);") + cell,
     "not 1 ff"),
    (lambda head, cell: head + cell.replace("cell (rampart_dlat_1)", "cell (rampart_other_1)"), "no single cell"),
    (lambda head, cell: head.replace('time_unit : "1ns";', 'time_unit : "1ps";') + cell, "not 1ns"),
    (lambda head, cell: (head + cell)[:3000], "cannot read"),
])
def test_garbled_loads_fail(change, says):
    text = LIBRARY.read_text()
    start = text.index("cell (rampart_dlat_1)")
    text = change(text[:start], text[start:])
    print(f"reading a Liberty text changed to fail with {says!r}")
    with pytest.raises(BenchError, match=says):
        capture.output_loads(capture.read_library(text), "rampart_dlat_1", ("Q", "Q_N"))


def test_middle_loads_of_the_index():
    text = LIBRARY.read_text()
    found = capture.middle_loads(capture.read_library(text), 64e-15)
    print(f"middle loads below 64 fF: {[round(load * 1e15, 2) for load in found]} fF")
    assert found == pytest.approx([2.5e-15, 10e-15, 40e-15])
    assert capture.middle_loads(capture.read_library(text), 30e-15) == pytest.approx([2.5e-15, 10e-15])
    other = capture.read_library(text.replace("loaded_constraint_template", "other_template"))
    assert capture.middle_loads(other, 64e-15) == []


@pytest.mark.parametrize("index, says", [('"1, 4, x, 64"', "no readable index_3"), ('"1, 16, 4, 64"', "does not rise"),
                                         ('"1"', "does not rise")])
def test_a_garbled_load_index_fails(index, says):
    text = re.sub(r'index_3 \("[^"]*"\)', f"index_3 ({index})", LIBRARY.read_text(), count=1)
    print(f"reading a load index of {index}")
    with pytest.raises(BenchError, match=says):
        capture.middle_loads(capture.read_library(text), 64e-15)


def test_a_corner_with_no_library_fails(tmp_path):
    settings = tmp_path / "rampart.toml"
    settings.write_text('[[corner]]\nname = "typ_1p20V_27C"\nlib = ["nowhere/rampart_typ_1p20V_27C.lib"]\n')
    with pytest.raises(BenchError, match="missing"):
        capture.corner_library("typ_1p20V_27C", settings)
    with pytest.raises(BenchError, match="no single Liberty file"):
        capture.corner_library("slow_1p08V_m40C", settings)


# OpenSTA on the committed tables

def table_entries(path, pin, related, output, kind):
    """Return the rise_constraint of a setup group of the committed Liberty, as an array in seconds."""
    library = read_groups(Path(path).read_text())
    cell = next(group for group in children(library, "cell") if group[1] == "rampart_dlat_1")
    group = next(child for child in children(cell, "pin") if child[1] == pin)
    for timing in children(group, "timing"):
        attributes = timing[2]
        if (attributes.get("related_pin"), attributes.get("timing_type"),
                attributes.get("related_output_pin")) == (related, kind, output):
            table = children(timing, "rise_constraint")[0]
            return np.array([[float(word) for word in row.split(",")] for row in table[2]["values"][0]]) * 1e-9
    raise AssertionError(f"no {kind} group of {pin} against {related} with {output}")


@pytest.mark.parametrize("loads, column", [((LOADS[1], LOADS[1]), 1), ((LOADS[1], LOADS[2]), 2),
                                           ((LOADS[2], LOADS[1]), 2), ((LOADS[3], LOADS[3]), 3)])
def test_opensta_applies_the_greater_load(tmp_path, loads, column):
    """OpenSTA's setup of D rising at the first slews, with unequal loads in both orders, is the
    committed table's entry at the greater load."""
    promised = capture.promised_setups("rampart_dlat_1", LATCH, LIBRARY, dict(zip(("Q", "Q_N"), loads)), tmp_path)
    entries = table_entries(LIBRARY, "D", "CLK", "Q", "setup_falling")
    expected = entries.reshape(len(CONSTRAINT_SLEWS), len(CONSTRAINT_SLEWS), len(LOADS))[0, 0, column]
    print(f"loads {[load * 1e15 for load in loads]} fF: OpenSTA {promised[1][0] * 1e9:.2f} ns, "
          f"table at {LOADS[column] * 1e15:g} fF {expected * 1e9:.2f} ns")
    assert promised[1][0] == pytest.approx(expected, abs=0.01e-9)


def test_opensta_setup_grows_with_the_load(tmp_path):
    """From one BUF input to max_capacitance, OpenSTA's least setup at each point grows with the load."""
    loads = capture.output_loads(capture.read_library(LIBRARY.read_text()), "rampart_dlat_1", ("Q", "Q_N"))
    steps = np.linspace(2.68e-15, min(loads.values()), 5)
    found = []
    for number, load in enumerate(steps):
        promised = capture.promised_setups("rampart_dlat_1", LATCH, LIBRARY, {"Q": load, "Q_N": load},
                                           tmp_path / f"load{number}")
        found.append(promised[1] + promised[0])
        print(f"{load * 1e15:.1f} fF: {', '.join(f'{value * 1e9:.0f}' for value in found[-1])} ns")
    assert (np.diff(np.array(found), axis=0) > 0).all()


def test_a_table_without_its_output_is_read_at_no_load(tmp_path):
    """A case that must fail: a copy of the committed Liberty whose setup groups name no related_output_pin.
    OpenSTA then takes no load for the third index and reads less than the 1 fF entry with 64 fF on Q."""
    copy = tmp_path / "unrelated.lib"
    copy.write_text(re.sub(r'\n\s*related_output_pin : "Q(_N)?";', "", LIBRARY.read_text()))
    promised = capture.promised_setups("rampart_dlat_1", LATCH, copy, {"Q": LOADS[-1], "Q_N": LOADS[-1]},
                                       tmp_path / "sta")
    entries = table_entries(LIBRARY, "D", "CLK", "Q", "setup_falling").reshape(
        len(CONSTRAINT_SLEWS), len(CONSTRAINT_SLEWS), len(LOADS))
    print(f"without related_output_pin: OpenSTA {promised[1][0] * 1e9:.2f} ns with 64 fF, table at 1 fF "
          f"{entries[0, 0, 0] * 1e9:.2f} ns and at 64 fF {entries[0, 0, -1] * 1e9:.2f} ns")
    assert promised[1][0] < entries[0, 0, 0]


def after_first_reports(change):
    """Return a stand-in for capture.sta_script that reports every setup edge with 1 fF on Q and Q_N, runs the
    Tcl lines that change(loads) gives in the same session, and reports every edge again.

    The first reports carry another heading, so that read_setups reads only the second.
    """
    plain = capture.sta_script

    def script(cell, latch, library, loads):
        netlist, text = plain(cell, latch, library, {"Q": LOADS[0], "Q_N": LOADS[0]})
        lines = text.splitlines()
        start = next(index for index, line in enumerate(lines) if line.startswith('puts "point'))
        first = [line.replace('puts "point', 'puts "first point', 1) for line in lines[start:]]
        return netlist, "\n".join(lines[:start] + first + change(loads) + lines[start:]) + "\n"
    return script


def later_loads(loads):
    """Return the set_load lines of every copy's outputs."""
    return [f"set_load {loads[rail] * 1e15:g} [get_ports {rail.lower()}{number}]"
            for number in range(len(capture.POINTS)) for rail in ("Q", "Q_N")]


def parasitics(folder, short=0.0):
    """Return the change that writes a SPEF with each copy's output load, less short, on its net alone, and
    reads it."""
    def change(loads):
        lines = ['*SPEF "IEEE 1481-1998"', '*DESIGN "capture"', '*DATE ""', '*VENDOR ""', '*PROGRAM ""',
                 '*VERSION ""', '*DESIGN_FLOW ""', "*DIVIDER /", "*DELIMITER :", "*BUS_DELIMITER [ ]",
                 "*T_UNIT 1 NS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY", ""]
        for number in range(len(capture.POINTS)):
            for rail in ("Q", "Q_N"):
                net, load = f"{rail.lower()}{number}", (loads[rail] - short) * 1e15
                lines += [f"*D_NET {net} {load:g}", "*CONN", f"*P {net} O", f"*I u{number}:{rail} O", "*CAP",
                          f"1 u{number}:{rail} {load:g}", "*END", ""]
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "capture.spef").write_text("\n".join(lines))
        return ["read_spef capture.spef"]
    return change


def later_and_fresh(folder, change):
    """Return OpenSTA's setups at every point, D rising and then falling, with 64 fF brought in by change after
    the first reports, and in a new session."""
    loads = {"Q": LOADS[-1], "Q_N": LOADS[-1]}
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(capture, "sta_script", after_first_reports(change))
        later = capture.promised_setups("rampart_dlat_1", LATCH, LIBRARY, loads, folder / "later")
    fresh = capture.promised_setups("rampart_dlat_1", LATCH, LIBRARY, loads, folder / "fresh")
    print(f"D rising at the first slews: {later[1][0] * 1e9:.1f} ns after 1 fF and the change, "
          f"{fresh[1][0] * 1e9:.1f} ns in a new session")
    return later[1] + later[0], fresh[1] + fresh[0]


def test_a_later_parasitics_file_moves_the_setup(tmp_path):
    """OpenSTA times the latch again when it reads parasitics after the first report, so the second reading of
    the stand-in script is that of a new session. This shows that the listed miss below reads its second report."""
    later, fresh = later_and_fresh(tmp_path, parasitics(tmp_path / "later"))
    assert later == pytest.approx(fresh, abs=0.01e-9)


def test_parasitics_one_femtofarad_short_give_another_setup(tmp_path):
    """A case that must fail: a parasitics file 1 fF short of the new session's load reads another setup."""
    later, fresh = later_and_fresh(tmp_path, parasitics(tmp_path / "later", short=1e-15))
    assert later != pytest.approx(fresh, abs=0.01e-9)


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="OpenSTA 3.1.0 keeps the latch's setup from its first timing, so a set_load after the first "
                          "report leaves the 1 fF setup (README, Static timing)")
def test_opensta_setup_follows_a_later_load(tmp_path):
    later, fresh = later_and_fresh(tmp_path, later_loads)
    assert later == pytest.approx(fresh, abs=0.01e-9)
