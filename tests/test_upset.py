# Upset study
"""Holds the upset study's pulse, search, judgement, table and layout figures to hand values, and one
critical charge of BUF and of DFFR to its node's capacitance times its swing."""

import random
import re

import numpy as np
import pytest
from support import ROOT, built, in_library

from rampart.characterise import measure
from rampart.characterise.session import SessionError
from rampart.hardening import upset
from rampart.hardening import rulecheck
from rampart.hardening.rulecheck import Device
from rampart.rules import table

HOT = "typ_1p20V_125C"
BUFFER = "rampart_buf_1"
ADDER = "rampart_fa_1"
FLIP_FLOP = "rampart_dffr_1"


# Pulse

@pytest.mark.parametrize("charge", [0.1e-15, 5e-15, 50e-15])
@pytest.mark.parametrize("scale", [1, 10])
def test_pulse_carries_its_charge(charge, scale):
    points = upset.pulse(charge, 40e-6, upset.TIME_RISE * scale, upset.TIME_FALL * scale)
    found = upset.pulse_charge(points)
    print(f"pulse: {charge * 1e15:g} fC asked, {found * 1e15:.4f} fC carried, constants x{scale}")
    assert found == pytest.approx(charge, rel=0.01)
    assert points[0] == (40e-6, 0.0) and points[-1][1] == 0.0


def test_pulse_peaks_after_its_rise():
    points = np.array(upset.pulse(1e-15))
    peak = points[np.argmax(points[:, 1]), 0]
    print(f"pulse: peak at {peak * 1e12:.1f} ps")
    assert upset.TIME_RISE < peak < upset.TIME_FALL


# Search

def thresholds(values):
    """Return a strike that upsets each copy at or above its threshold (None: never)."""
    calls = []

    def strike(charges):
        calls.append(list(charges))
        return [limit is not None and charge >= limit for charge, limit in zip(charges, values)]

    return strike, calls


def test_search_closes_on_each_threshold():
    values = [3e-15, 0.15e-15, 12e-15]
    charges, runs = upset.search(thresholds(values)[0], len(values))
    for found, limit in zip(charges, values):
        print(f"search: threshold {limit * 1e15:g} fC, found {found * 1e15:.4f} fC")
        assert limit <= found <= limit * 1.02
    assert runs == 8 + upset.BISECTION_STEPS


def test_search_reports_no_upset_as_none():
    charges, runs = upset.search(thresholds([None, upset.GRID[-1] * 1.2])[0], 2)
    print(f"search: {charges} after {runs} runs")
    assert charges == [None, None]
    assert runs == len(upset.GRID)


def test_search_at_the_grid_end():
    end = upset.GRID[-1]
    charges, _ = upset.search(thresholds([end, end * 1.002])[0], 2)
    print(f"search: a threshold at the grid's end, {end * 1e15:g} fC, gives {charges[0]}, one just past it "
          f"{charges[1]}")
    assert charges[0] == pytest.approx(end) and charges[1] is None


def test_the_bias_nodes_take_the_grid_to_100_fc():
    """VBP and ma must show at least 50 fC, so their grid reaches past it, and other nodes stop at 50 fC."""
    bias = upset.grid_of(upset.bench.BIAS_CELL, "VBP")
    mirror = upset.grid_of(upset.bench.BIAS_CELL, "ma")
    cascode = upset.grid_of(upset.bench.BIAS_CELL, "vpc")
    cell = upset.grid_of(BUFFER, "Y")
    print(f"grids: VBP to {bias[-1] * 1e15:g} fC, ma to {mirror[-1] * 1e15:g} fC, vpc to "
          f"{cascode[-1] * 1e15:g} fC, a cell's output to {cell[-1] * 1e15:g} fC")
    assert bias[-1] == mirror[-1] == pytest.approx(100e-15)
    assert cascode[-1] == cell[-1] == pytest.approx(50e-15)
    charges, _ = upset.search(thresholds([70e-15, None])[0], 2, bias)
    print(f"search on the bias block's grid: a threshold at 70 fC gives {charges}")
    assert 70e-15 <= charges[0] <= 70e-15 * 1.02 and charges[1] is None


def test_search_upset_at_the_first_point():
    charges, _ = upset.search(thresholds([0.05e-15])[0], 1)
    print(f"search: a threshold below the grid gives {charges[0] * 1e15:.4f} fC")
    assert 0.05e-15 <= charges[0] <= 0.1e-15


def test_search_is_repeatable():
    values = [7e-15, None, 0.3e-15]
    first, _ = upset.search(thresholds(values)[0], 3)
    second, _ = upset.search(thresholds(values)[0], 3)
    assert first == second


# Judgement

def waves(true, complement, strike_at=1.0):
    time = np.arange(len(true), dtype=float)
    return {"time": time, "v(y)": np.array(true, dtype=float), "v(y_n)": np.array(complement, dtype=float)}


def test_any_crossing_upsets_a_combinational_copy():
    crossed = waves([1, 1, 0.5, 1], [0.7, 0.7, 0.7, 0.7])
    assert upset.upset(crossed, [("y", "y_n")], False, 1.5, "case")
    assert not upset.upset(crossed, [("y", "y_n")], True, 1.5, "case")


def test_a_held_value_must_end_changed():
    turned = waves([1, 1, 0.6, 0.6], [0.7, 0.7, 0.7, 0.7])
    assert upset.upset(turned, [("y", "y_n")], True, 1.5, "case")
    kept = waves([0.7, 0.7, 0.7, 0.7], [1, 1, 0.6, 0.6])
    assert upset.upset(kept, [("y", "y_n")], True, 1.5, "case")
    assert not upset.upset(waves([1, 1, 0.8, 1], [0.7] * 4), [("y", "y_n")], True, 1.5, "case")


@pytest.mark.parametrize("stored", [0, 1])
def test_a_copy_must_hold_its_value_before_the_strike(stored):
    held = waves([1, 1, 0.6, 0.6], [0.7, 0.7, 0.7, 0.7]) if stored else waves([0.7, 0.7, 1, 1], [1, 1, 0.6, 0.6])
    print(f"judge: a copy that holds {stored} before the strike")
    assert upset.upset(held, [("y", "y_n")], True, 1.5, "case", [stored])
    with pytest.raises(upset.UpsetError, match=f"do not hold {1 - stored} before the strike"):
        upset.upset(held, [("y", "y_n")], True, 1.5, "case", [1 - stored])


def test_level_rails_before_the_strike_fail():
    with pytest.raises(upset.UpsetError, match="level"):
        upset.upset(waves([1, 0.7, 1, 1], [1, 0.7, 0.7, 0.7]), [("y", "y_n")], False, 1.5, "case")


def test_a_run_without_samples_after_the_strike_fails():
    with pytest.raises(upset.UpsetError, match="no samples"):
        upset.upset(waves([1, 1], [0.7, 0.7]), [("y", "y_n")], False, 5.0, "case")


@pytest.mark.parametrize("order", [1, -1])
def test_least_picks_the_smaller_charge(order):
    copies = [("A=0, positive", 4e-15), ("A=1, negative", None), ("A=1, positive", 9e-15)][::order]
    assert upset.least(copies) == (4e-15, "A=0, positive")
    assert upset.least([("A=0, positive", None)]) == (None, None)


# Flip-flop copies

LIBRARY = {"levels": {pin: ["vdd - 0.28", "vdd - 0.02"] for pin in ("D", "D_N", "CLK", "CLK_N", "RST", "RST_N")},
           "fixture": ""}


def sources(lines):
    """Return {node: [(time, volts)]} of PWL voltage sources."""
    found = {}
    for line in lines:
        words = line.split()
        values = [float(word) for word in re.search(r"pwl\((.*)\)", line).group(1).split()]
        found[words[1]] = list(zip(values[::2], values[1::2]))
    return found


def level_at(points, time):
    return float(np.interp(time, *zip(*points)))


@pytest.mark.parametrize("stored", [0, 1])
@pytest.mark.parametrize("clock", [0, 1])
def test_flip_flop_copy_stores_at_the_rising_edge(stored, clock, monkeypatch):
    monkeypatch.chdir(ROOT)
    corner = upset.Corner(HOT, "tt", 1.2, 125.0)
    run = upset.Run(FLIP_FLOP, "Q", corner, LIBRARY, {})
    labels = [copy.label for copy in run.copies]
    print(f"copies: {labels}")
    assert labels == [f"Q={value}, CLK={level}, {sense}" for sense in ("positive", "negative")
                      for value in (0, 1) for level in (0, 1)]
    nodes = {rail: rail.lower() for rail in LIBRARY["levels"]}
    found = sources(run.flip_flop_drive((stored, clock), nodes))
    timing, high, low = upset.SLOW, 1.18, 0.92

    # Data holds the value over the rising edge, then turns over
    edge = timing.store_end / 2
    for rail, inverted in (("d", 0), ("d_n", 1)):
        before = level_at(found[rail], edge + timing.edge)
        after = level_at(found[rail], timing.strike_at)
        print(f"{rail}: {before:.2f} V at the edge, {after:.2f} V at the strike")
        assert before == pytest.approx(high if stored ^ inverted else low)
        assert after == pytest.approx(low if stored ^ inverted else high)

    # Clock low, rising, then at its level; the clear low throughout
    assert level_at(found["clk"], edge - timing.edge) == pytest.approx(low)
    assert level_at(found["clk"], edge + timing.edge) == pytest.approx(high)
    assert level_at(found["clk"], timing.strike_at) == pytest.approx(high if clock else low)
    assert level_at(found["clk_n"], timing.strike_at) == pytest.approx(low if clock else high)
    assert all(volts == pytest.approx(low) for _, volts in found["rst"])
    assert all(volts == pytest.approx(high) for _, volts in found["rst_n"])
    assert timing.data_turn > timing.store_end


def test_flip_flop_copy_needs_levels_of_every_pair(monkeypatch):
    monkeypatch.chdir(ROOT)
    library = {"levels": {pin: levels for pin, levels in LIBRARY["levels"].items() if not pin.startswith("RST")},
               "fixture": ""}
    run = upset.Run(FLIP_FLOP, "Q", upset.Corner(HOT, "tt", 1.2, 125.0), library, {})
    with pytest.raises(upset.bench.BenchError, match="RST"):
        run.flip_flop_drive((1, 0), {rail: rail.lower() for rail in LIBRARY["levels"]})


def flip_flop_results(charges):
    """Return results of a flip-flop's nodes with the given least charges at 125 C."""
    return {(FLIP_FLOP, node, HOT): [("Q=1, CLK=0, negative", charge), ("Q=0, CLK=0, positive", None)]
            for node, charge in charges.items()}


def five_nodes():
    lines = [".subckt rampart_dffr_1 D D_N CLK CLK_N RST RST_N Q Q_N VBN VBP VDD VSS",
             "XM1 Q_N m s VSS sg13_hv_nmos w=1u l=1u", "XM2 Q m_n s VSS sg13_hv_nmos w=1u l=1u", ".ends"]
    return {FLIP_FLOP: upset.bench.Subcircuit(FLIP_FLOP, lines[0].split()[2:], lines)}


@pytest.mark.parametrize("order", [1, -1])
def test_flip_flop_row_takes_the_least_node(order, monkeypatch):
    monkeypatch.chdir(ROOT)
    subcircuits = five_nodes()
    nodes = upset.struck_nodes(FLIP_FLOP, subcircuits[FLIP_FLOP])
    print(f"nodes: {nodes}")
    charges = dict(zip(nodes, [9e-15, None, 12e-15, 7e-15, 20e-15][::order]))
    rows = upset.flip_flop_rows([FLIP_FLOP], flip_flop_results(charges), subcircuits)
    print(f"row: {rows[0]}")
    least_node = nodes[3] if order == 1 else nodes[1]
    assert rows[0][:2] == [FLIP_FLOP, "5"]
    assert rows[0][2:5] == ["not run"] * 3
    assert rows[0][5:] == ["4", "7", least_node]


def test_flip_flop_row_without_upset(monkeypatch):
    monkeypatch.chdir(ROOT)
    subcircuits = five_nodes()
    nodes = upset.struck_nodes(FLIP_FLOP, subcircuits[FLIP_FLOP])
    rows = upset.flip_flop_rows([FLIP_FLOP], flip_flop_results({node: None for node in nodes}), subcircuits)
    print(f"row: {rows[0]}")
    assert rows[0][5:] == ["0", upset.none_text(FLIP_FLOP, "Q"), "none"]


def test_flip_flop_row_with_a_node_missing_is_not_run(monkeypatch):
    monkeypatch.chdir(ROOT)
    subcircuits = five_nodes()
    nodes = upset.struck_nodes(FLIP_FLOP, subcircuits[FLIP_FLOP])
    rows = upset.flip_flop_rows([FLIP_FLOP], flip_flop_results({node: 5e-15 for node in nodes[:-1]}), subcircuits)
    assert rows[0][5:] == ["not run"] * 3


# Document table

def table_text(rows):
    return "\n".join(upset.simple_table(upset.COLUMNS, rows)) + "\n"


def test_compare_within_and_past_the_tolerance():
    committed = upset.read_table(table_text([[BUFFER, "Y", "15.80", "4.860", "not run", "not run", "5",
                                              "A=0, positive"]]))
    for found, same in ((5.14e-15, True), (5.16e-15, False), (4.86e-15, True), (4.84e-15, False)):
        differences = upset.compare({(BUFFER, "Y", HOT): [("A=0, positive", found)]}, committed)
        print(f"compare: {found * 1e15:.2f} fC against 5 fC: {differences or 'same'}")
        assert (not differences) == same


def test_compare_none_against_a_charge_both_ways():
    committed = upset.read_table(table_text([
        [BUFFER, "Y", "15.80", "4.860", "not run", "not run", "5", "A=0, positive"],
        [BUFFER, "t", "0.97", "4.860", "not run", "not run", upset.none_text(BUFFER, "t"), "no copy"]]))
    differences = upset.compare({(BUFFER, "Y", HOT): [("A=0, positive", None)],
                                 (BUFFER, "t", HOT): [("A=0, positive", 5e-15)]}, committed)
    print(f"compare: {differences}")
    assert len(differences) == 2


def test_compare_a_node_missing_from_the_document():
    committed = upset.read_table(table_text([[BUFFER, "Y", "15.80", "4.860", "not run", "not run", "5",
                                              "A=0, positive"]]))
    assert upset.compare({(BUFFER, "Y_N", HOT): [("A=0, negative", 5e-15)]}, committed)


@pytest.mark.parametrize("text", ["", "no table here\n", "Cell  Node\n=====\n=====\n"])
def test_a_document_without_a_table_fails(text):
    with pytest.raises(upset.UpsetError):
        upset.read_table(text)


def test_a_garbled_row_fails():
    text = table_text([[BUFFER, "Y", "15.80", "4.860", "not run", "not run", "5", "A=0, positive"]])
    with pytest.raises(upset.UpsetError, match="row"):
        upset.read_table(text.replace("A=0, positive", "").replace("  5  ", "  five  "))
    with pytest.raises(upset.UpsetError, match="charge"):
        upset.read_table(text.replace("  5  ", "  five  "))


# Inputs

def test_missing_netlists_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(upset, "NETLISTS", tmp_path)
    with pytest.raises(upset.UpsetError, match="no netlist"):
        upset.netlists()


def test_only_the_netlists_asked_are_read(tmp_path, monkeypatch):
    for name in (BUFFER, upset.bench.BIAS_CELL):
        (tmp_path / f"{name}.spice").write_text((ROOT / "build" / "extracted" / f"{name}.spice").read_text())
    monkeypatch.setattr(upset, "NETLISTS", tmp_path)
    found = upset.netlists([BUFFER])
    print(f"netlists of BUF: {sorted(found)}")
    assert sorted(found) == [upset.bench.BIAS_CELL, BUFFER]
    with pytest.raises(upset.UpsetError, match=f"no netlist .*{ADDER}"):
        upset.netlists([ADDER])
    with pytest.raises(upset.UpsetError, match=f"no netlist .*{upset.LATCH}"):
        upset.netlists([upset.bench.BIAS_CELL])


def test_a_netlist_rebuilt_during_the_study_fails(tmp_path, monkeypatch):
    for name in (BUFFER, upset.bench.BIAS_CELL):
        (tmp_path / f"{name}.spice").write_text((ROOT / "build" / "extracted" / f"{name}.spice").read_text())
    monkeypatch.setattr(upset, "NETLISTS", tmp_path)
    before = upset.fingerprints([BUFFER])
    print(f"fingerprints: {before}")
    assert upset.changed(before, [BUFFER]) == []

    # Rewrite the same text, then add a line
    path = tmp_path / f"{BUFFER}.spice"
    path.write_text(path.read_text())
    assert upset.changed(before, [BUFFER]) == []
    path.write_text(path.read_text() + "* rebuilt\n")
    assert upset.changed(before, [BUFFER]) == [str(path)]
    path.unlink()
    assert "no netlist" in upset.changed(before, [BUFFER])[0]


def test_missing_kit_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(upset.UpsetError, match="kit netlist not found"):
        upset.kit_subcircuit()


def test_an_unknown_cell_fails(capsys):
    assert upset.main(["--cells", "nokit_dff"]) == 2
    assert "not a cell of the study" in capsys.readouterr().err


def test_a_cell_that_the_library_does_not_list_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    config = tmp_path / "rampart.toml"
    config.write_text(f"[library]\ncells = [{BUFFER!r}, {upset.bench.BIAS_CELL!r}]\n")
    monkeypatch.setattr(upset, "CONFIGURATION", config)
    print(f"config: {config.read_text()}")
    assert upset.unlisted([BUFFER]) == []
    assert upset.unlisted([ADDER, BUFFER]) == [ADDER]
    assert upset.unlisted([upset.bench.BIAS_CELL]) == [upset.LATCH]
    assert upset.main(["--cells", ADDER, "--corners", HOT, "--out", str(tmp_path / "runs")]) == 2
    error = capsys.readouterr().err
    print(error)
    assert f"{ADDER} not in the library of {config}, so make builds no netlist of it" in error
    assert not (tmp_path / "runs").exists()


def test_a_garbled_capacitor_fails():
    subcircuit = upset.bench.Subcircuit("cell", ["Y", "VSS"], [".subckt cell Y VSS", "C1 Y VSS ten", ".ends"])
    with pytest.raises(upset.UpsetError, match="capacitor"):
        upset.capacitance(subcircuit, "Y")


# Layout names

def test_unlabelled_nets_are_matched_by_their_transistors():
    drawn = [Device("nmos", "A", ("Y", "$3"), None, (0, 0)), Device("nmos", "A_N", ("Y_N", "$3"), None, (1, 0)),
             Device("nmos", "VBN", ("$3", "VSS"), None, (2, 0))]
    subcircuit = upset.bench.Subcircuit("cell", ["Y", "Y_N", "A", "A_N", "VBN", "VSS"], [
        ".subckt cell Y Y_N A A_N VBN VSS",
        "X0 Y A t VSS sg13_hv_nmos w=1u l=1u", "X1 Y_N A_N t VSS sg13_hv_nmos w=1u l=1u",
        "X2 t VBN VSS VSS sg13_hv_nmos w=1u l=2u", ".ends"])
    assert upset.drawn_names(drawn, subcircuit) == {"Y": "Y", "Y_N": "Y_N", "$3": "t", "VSS": "VSS"}


def test_an_ambiguous_net_is_left_out():
    drawn = [Device("nmos", "A", ("$1", "VSS"), None, (0, 0)), Device("nmos", "A", ("$2", "VSS"), None, (1, 0))]
    subcircuit = upset.bench.Subcircuit("cell", ["A", "VSS"], [
        ".subckt cell A VSS", "X0 p A VSS VSS sg13_hv_nmos w=1u l=1u", "X1 q A VSS VSS sg13_hv_nmos w=1u l=1u",
        ".ends"])
    assert upset.drawn_names(drawn, subcircuit) == {"VSS": "VSS"}


@pytest.mark.parametrize("cell", [ADDER, FLIP_FLOP])
@pytest.mark.parametrize("order", [1, -1])
def test_inner_nets_without_labels_are_matched(cell, order):
    """Draw the schematic's transistors as the rule check would find them, the inner nets renamed $1, $2
    and so on, and match them back to the schematic's nets, in either order of the transistors."""
    schematic = upset.bench.read_subcircuits((ROOT / "cells" / f"{cell}.spice").read_text(), cell)[cell]
    devices = upset.extracted_devices(schematic)
    ports = set(schematic.ports)
    inner = sorted({net for _, gate, nets in devices for net in (gate, *nets)} - ports)
    hidden = {net: f"${number}" for number, net in enumerate(random.Random(1).sample(inner, len(inner)), 1)}
    drawn = [Device(kind, hidden.get(gate, gate), tuple(hidden.get(net, net) for net in nets), None, (0, 0))
             for kind, gate, nets in devices][::order]
    names = upset.drawn_names(drawn, schematic)
    print(f"{cell}: {len(inner)} inner nets, {sum(net in names for net in hidden.values())} matched")
    for net, label in hidden.items():
        if any(label in device.nets for device in drawn):
            assert names.get(label) == net, f"{label} should be {net}"


def test_buffer_nodes_take_the_spacing_of_its_one_pair(monkeypatch):
    monkeypatch.chdir(ROOT)
    drawn = rulecheck.read_cell(upset.LAYOUT / f"{BUFFER}.gds", BUFFER, table())
    pairs = rulecheck.find_pairs(drawn.devices)
    spacings = upset.pair_spacings(BUFFER, upset.netlists([BUFFER])[BUFFER])
    print(f"pairs: {spacings}, the rule check's pair {pairs[0].apart * drawn.unit:.3f} um")
    assert len(pairs) == 1
    assert spacings == {node: pytest.approx(pairs[0].apart * drawn.unit) for node in ("Y", "Y_N", "t")}


@pytest.mark.parametrize("cell", [pytest.param(cell, marks=built(cell)) for cell in (ADDER, FLIP_FLOP)])
def test_three_stage_nodes_keep_their_spacing_without_inner_labels(cell, tmp_path, monkeypatch):
    """The spacing of every node is the same when the GDS labels only the ports, so that the inner nets
    are matched by their transistors alone."""
    monkeypatch.chdir(ROOT)
    subcircuit = upset.netlists([cell])[cell]
    labelled = upset.pair_spacings(cell, subcircuit)

    # Copy the GDS with the labels of every net but the ports taken out
    layout = rulecheck.db.Layout()
    layout.read(str(upset.LAYOUT / f"{cell}.gds"))
    top = layout.cell(cell)
    taken = []
    for index in layout.layer_indexes():
        shapes = top.shapes(index)
        for shape in [shape for shape in shapes.each() if shape.is_text()
                      and shape.text.string not in subcircuit.ports]:
            taken.append(shape.text.string)
            shapes.erase(shape)
    layout.write(str(tmp_path / f"{cell}.gds"))
    print(f"{cell}: took out the labels {sorted(taken)}")

    unlabelled = upset.pair_spacings(cell, subcircuit, tmp_path)
    nodes = upset.struck_nodes(cell, subcircuit)
    print(f"{cell}: " + ", ".join(f"{node} {labelled.get(node, 0):.3f}/{unlabelled.get(node, 0):.3f}"
                                  for node in nodes))
    assert set(labelled) == set(nodes)
    assert unlabelled == labelled


# Simulation

@pytest.fixture(scope="module")
def strike_runs(tmp_path_factory):
    """Strike BUF's Y twice, its tail once and its Y with ten times the time constants, and DFFR's Q
    once where the library lists it, at 125 C."""
    folder = tmp_path_factory.mktemp("upset")
    tasks = {"first": (BUFFER, "Y", HOT, str(folder / "first"), upset.TIME_RISE, upset.TIME_FALL),
             "second": (BUFFER, "Y", HOT, str(folder / "second"), upset.TIME_RISE, upset.TIME_FALL),
             "tail": (BUFFER, "t", HOT, str(folder / "first"), upset.TIME_RISE, upset.TIME_FALL),
             "slow": (BUFFER, "Y", HOT, str(folder / "slow"), upset.TIME_RISE * 10, upset.TIME_FALL * 10)}

    # Strike DFFR in the same pool where make builds it
    if in_library(FLIP_FLOP):
        tasks["flip_flop"] = (FLIP_FLOP, "Q", HOT, str(folder / "first"), upset.TIME_RISE, upset.TIME_FALL)
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        results = upset.run_all(list(tasks.values()), 2)
    return folder, {name: result[3] for name, result in zip(tasks, results)}


def test_buffer_output_against_its_capacitance_times_swing(strike_runs, monkeypatch):
    folder, copies = strike_runs
    charge, label = upset.least(copies["first"])
    assert charge is not None, "no strike on Y upset BUF"

    # Read the swing before the strike from the first run
    waves = measure.read_wrdata(folder / "first" / f"{BUFFER}.Y.{HOT}" / "strike1.txt")
    before = waves["time"] < upset.SLOW.strike_at
    swing = abs(waves["v(k0_y)"][before][-1] - waves["v(k0_y_n)"][before][-1])

    # Compare with the explicit capacitance times that swing
    monkeypatch.chdir(ROOT)
    capacitance = upset.capacitance(upset.netlists([BUFFER])[BUFFER], "Y")
    hand = capacitance * swing
    print(f"upset: Y of BUF at 125 C, {charge * 1e15:.3f} fC ({label}); by hand {capacitance * 1e15:.2f} fF "
          f"times {swing * 1e3:.1f} mV is {hand * 1e15:.3f} fC")
    assert charge == pytest.approx(hand, rel=0.4)


@built(FLIP_FLOP)
def test_flip_flop_output_against_its_capacitance_times_swing(strike_runs, monkeypatch):
    """A holding slave latch flips once its output is pulled past the other rail, so Q's charge is about
    its capacitance times the swing, and only a copy that holds Q with the clock low, where the slave
    holds, is upset by a strike on Q."""
    folder, copies = strike_runs
    charge, label = upset.least(copies["flip_flop"])
    assert charge is not None, "no strike on Q upset DFFR"
    print(f"upset: Q of DFFR at 125 C, copies {copies['flip_flop']}")
    assert all(charge is None for label, charge in copies["flip_flop"] if "CLK=1" in label)

    # Read the swing of the least copy before the strike
    prefix = f"k{[label for label, _ in copies['flip_flop']].index(label)}"
    waves = measure.read_wrdata(folder / "first" / f"{FLIP_FLOP}.Q.{HOT}" / "strike1.txt")
    before = waves["time"] < upset.SLOW.strike_at
    swing = abs(waves[f"v({prefix}_q)"][before][-1] - waves[f"v({prefix}_q_n)"][before][-1])

    # Compare with the explicit capacitance times that swing
    monkeypatch.chdir(ROOT)
    capacitance = upset.capacitance(upset.netlists([FLIP_FLOP])[FLIP_FLOP], "Q")
    hand = capacitance * swing
    print(f"upset: Q of DFFR at 125 C, {charge * 1e15:.3f} fC ({label}); by hand {capacitance * 1e15:.2f} fF "
          f"times {swing * 1e3:.1f} mV is {hand * 1e15:.3f} fC")
    assert charge == pytest.approx(hand, rel=0.4)


def test_the_same_node_twice_gives_the_same_charge(strike_runs):
    _, copies = strike_runs
    print(f"upset: {copies['first']} and {copies['second']}")
    assert copies["first"] == copies["second"]


def test_a_node_with_no_upset_is_reported_as_none(strike_runs):
    _, copies = strike_runs
    print(f"upset: tail of BUF {copies['tail']}")
    assert all(charge is None for _, charge in copies["tail"])
    assert upset.least(copies["tail"]) == (None, None)


def test_longer_time_constants_leave_the_charge(strike_runs):
    _, copies = strike_runs
    fast, slow = upset.least(copies["first"])[0], upset.least(copies["slow"])[0]
    print(f"upset: Y of BUF {fast * 1e15:.3f} fC, with ten times the time constants {slow * 1e15:.3f} fC")
    assert slow == pytest.approx(fast, rel=0.05)


def failing_study(task):
    """Stand in for the study of one node: the node t fails as ngspice does on a step too small."""
    cell, node, corner = task[:3]
    if node == "t":
        raise SessionError("ngspice failed: doAnalyses: TRAN:  Timestep too small")
    return cell, node, corner, [("A=0, positive", 5e-15)], 10, 0.0


def test_a_failed_node_fails_the_study(monkeypatch):
    monkeypatch.setattr(upset, "study", failing_study)
    tasks = [(BUFFER, node, "typ_1p20V_125C", "out", upset.TIME_RISE, upset.TIME_FALL) for node in ("Y", "t", "Y_N")]
    print(f"running {len(tasks)} nodes, of which t fails")
    with pytest.raises(upset.UpsetError, match="rampart_buf_1 t at typ_1p20V_125C: .*Timestep too small") as error:
        upset.run_all(tasks, 2)
    print(f"failed: {error.value}")
