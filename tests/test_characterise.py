# Characteriser tests
"""Checks the characteriser's measurements, cells and writers on made-up data, with no simulator."""

import numpy as np
import pytest

from rampart.characterise import liberty, measure, table, verilog
from rampart.characterise.cells import CellError, cell, evaluate
from rampart.characterise.session import (LOADS, SLEWS, Corner, SessionError, cell_operating_point, fixture_copy,
                                          fixture_operating_point, nodesets)


# Waveforms

def ramp(start, end, begin, finish, steps=1001, length=10e-6):
    time = np.linspace(0, length, steps)
    return time, np.interp(time, [0, begin, finish, length], [start, start, end, end])


def test_delay_and_slew_of_a_ramp_against_hand():
    time, volts = ramp(0.9, 1.2, 2e-6, 5e-6)

    # 50% is reached at 3.5 us, 20% at 2.6 us and 80% at 4.4 us
    first, last = measure.delay(time, volts, 3e-6, "ramp")
    early, late = measure.slew(time, volts, "ramp")
    print(f"delay {first * 1e6:.4f} us, slew {early * 1e6:.4f} us")
    assert first == pytest.approx(0.5e-6, abs=1e-9) and last == first
    assert early == pytest.approx(1.8e-6, abs=1e-9) and late == early


def test_glitch_gives_first_and_last_crossing():
    time = np.linspace(0, 10e-6, 1001)
    volts = np.interp(time, [0, 2e-6, 3e-6, 4e-6, 5e-6, 6e-6, 10e-6], [1.2, 1.2, 0.9, 1.1, 1.1, 0.9, 0.9])
    first, last = measure.delay(time, volts, 0.0, "glitch")
    print(f"first {first * 1e6:.3f} us, last {last * 1e6:.3f} us")

    # 1.05 V is crossed falling at 2.5 us, and again from 1.1 V at 5 + 1 * 0.05 / 0.2 = 5.25 us
    assert first == pytest.approx(2.5e-6, abs=1e-9)
    assert last == pytest.approx(5.25e-6, abs=1e-9)


@pytest.mark.parametrize("values", [(2.5e-6, 5.5e-6), (5.5e-6, 2.5e-6)])
def test_greatest_and_least_in_both_orders(values):
    print(f"picking from {values}")
    assert measure.greatest(values, "delay") == 5.5e-6
    assert measure.least(values, "delay") == 2.5e-6


def test_no_values_fail():
    with pytest.raises(measure.MeasureError, match="no values of delay"):
        measure.greatest([], "delay")
    with pytest.raises(measure.MeasureError, match="no values of swing"):
        measure.least([], "swing")


def test_waveform_faults_fail():
    time, volts = ramp(0.9, 1.2, 2e-6, 5e-6)
    print("a flat waveform, a garbled one and one that runs backwards")
    with pytest.raises(measure.MeasureError, match="makes no edge"):
        measure.delay(time, np.full(time.size, 1.2), 0.0, "flat")
    garbled = volts.copy()
    garbled[10] = np.nan
    with pytest.raises(measure.MeasureError, match="not finite"):
        measure.slew(time, garbled, "garbled")
    with pytest.raises(measure.MeasureError, match="backwards"):
        measure.delay(time[::-1], volts, 0.0, "backwards")


def test_charge_against_hand():

    # A 2 nA pulse for 1 us over a standing 10 nA carries 2 fC
    time = np.linspace(0, 10e-6, 10001)
    current = 10e-9 + np.where((time >= 2e-6) & (time < 3e-6), 2e-9, 0.0)
    moved = measure.charge(time, current, "pulse")
    print(f"charge {moved * 1e15:.4f} fC")
    assert moved == pytest.approx(2e-15, rel=2e-3, abs=0)


def test_settling_against_hand():
    time, volts = ramp(1.2, 0.9, 2e-6, 5e-6)

    # 10% of the swing from the end is 0.93 V, reached at 2 + 3 * 0.9 = 4.7 us
    settle = measure.settled(time, volts, 0.10, "ramp", since=2e-6)
    print(f"settled {settle * 1e6:.4f} us after 2 us")
    assert settle == pytest.approx(2.7e-6, abs=1e-9)


def test_rails_cross_against_hand():
    time, rising = ramp(0.9, 1.2, 2e-6, 5e-6)
    _, falling = ramp(1.2, 0.9, 3e-6, 4e-6)
    crossed = measure.crossing(time, rising, falling, 0.0, "rails")

    # 0.9 + 0.1 t' = 1.2 - 0.3 (t' - 1) with t' in us after 2 us gives t' = 1.5
    print(f"crossed at {crossed * 1e6:.4f} us")
    assert crossed == pytest.approx(3.5e-6, abs=1e-9)
    with pytest.raises(measure.MeasureError, match="never cross"):
        measure.crossing(time, rising, rising + 0.5, 0.0, "apart")


def test_unsettled_output_fails():
    time, volts = ramp(0.9, 1.2, 2e-6, 9.9e-6)
    print("an output still rising at the end of its run")
    with pytest.raises(measure.MeasureError, match="had not settled"):
        measure.quiet(time, volts, 0.01, "slow")


# Functions and arcs

def test_function_precedence():
    print("! binds first, then ^, then &, then |")
    assert evaluate("!A ^ B", {"A": 1, "B": 1}) is True
    assert evaluate("!(A & B)", {"A": 1, "B": 1}) is False
    assert evaluate("A & B | C", {"A": 0, "B": 1, "C": 1}) is True
    assert evaluate("A | B & C", {"A": 0, "B": 1, "C": 0}) is False
    with pytest.raises(CellError, match="names C"):
        evaluate("A & C", {"A": 1})
    with pytest.raises(CellError, match="cannot read"):
        evaluate("A & ", {"A": 1})


def test_buffer_arcs():
    buffer = cell("rampart_buf_1")
    arcs = buffer.arcs()
    print(arcs)
    assert [(arc.pin, arc.related, arc.sense) for arc in arcs] == [
        ("Y", "A", "positive_unate"), ("Y_N", "A", "negative_unate")]
    assert buffer.function("Y_N") == "!A"
    with pytest.raises(CellError, match="no function"):
        cell("rampart_nokit_1")


def test_fixture_copy_renames_nodes_and_elements():
    text = "vbias_supply bias_vdd 0 {vdd}\nxbias bias_vdd vss bias_iref bias_vswref vbn vbp rampart_bias\n"
    copied = fixture_copy(text, "c2")
    print(copied)
    assert copied.splitlines() == ["vbias_supply_c2 c2_bias_vdd 0 {vdd}",
                                   "xbias_c2 c2_bias_vdd vss c2_bias_iref c2_bias_vswref c2_vbn c2_vbp rampart_bias"]


# Lines of ngspice's print all after an op on the probe fixture
PRINTED = """probe_bias_iref = 5.3577193001e-01
probe_vbn = 5.0956738378e-01
probe_vbp = 6.9304586155e-01
vbias_supply_probe#branch = -9.0e-08
n.xbias_probe.x0.nsg13_hv_pmos#bi = 9.0005098018e-01
xbias_probe.ma = 5.6529717469e-01
"""


def test_fixture_operating_point_renamed_for_a_copy():
    point = fixture_operating_point(PRINTED)
    print(point)
    assert point == {"probe_bias_iref": 0.53577193001, "probe_vbn": 0.50956738378, "probe_vbp": 0.69304586155,
                     "xbias_probe.ma": 0.56529717469}
    assert dict(nodesets(point, "f4")) == {"f4_bias_iref": 0.53577193001, "f4_vbn": 0.50956738378,
                                           "f4_vbp": 0.69304586155, "xbias_f4.ma": 0.56529717469}


@pytest.mark.parametrize("change, says", [(("probe_vbp = 6.9304586155e-01\n", ""), "no VBP"),
                                          (("probe_vbn = 5.0956738378e-01", "probe_vbn = 5.09x-01"), "garbled"),
                                          ((PRINTED, ""), "no VBN")])
def test_fixture_operating_point_missing_or_garbled_fails(change, says):
    print(f"operating point with {change[0].strip()[:30]!r} made {change[1]!r}")
    with pytest.raises(SessionError, match=says):
        fixture_operating_point(PRINTED.replace(*change))


# Lines of ngspice's print all after an op on the probe fixture with a BUF on it
PRINTED_CELL = PRINTED + """probe_a = 1.1800000000e+00
probe_y = 1.1852153000e+00
probe_y_n = 8.8734530000e-01
xprobe.t = 3.5123456000e-01
"""


def test_probe_cell_point_renamed_for_a_copy():
    point = cell_operating_point(PRINTED_CELL, cell("rampart_buf_1"))
    print(point)
    assert point == {"probe_y": 1.1852153, "probe_y_n": 0.8873453, "xprobe.t": 0.35123456}
    assert dict(nodesets(point, "c3")) == {"c3_y": 1.1852153, "c3_y_n": 0.8873453, "xc3.t": 0.35123456}
    assert "probe_y" not in fixture_operating_point(PRINTED_CELL)


@pytest.mark.parametrize("change, says", [(("probe_y_n = 8.8734530000e-01\n", ""), "no probe_y_n"),
                                          (("xprobe.t = 3.5123456000e-01", "xprobe.t = 3.5x-01"), "garbled")])
def test_probe_cell_point_missing_or_garbled_fails(change, says):
    print(f"probe cell's point with {change[0].strip()[:30]!r} made {change[1]!r}")
    with pytest.raises(SessionError, match=says):
        cell_operating_point(PRINTED_CELL.replace(*change), cell("rampart_buf_1"))


# Liberty

def measured_buffer(**changes):
    """Return a complete made-up measurement of BUF."""
    delays = np.full((len(SLEWS), len(LOADS)), 700e-9)
    energy = np.full((len(SLEWS), len(LOADS)), -1e-15)
    tables = {(rail, "A", (), "arc"): {"cell_rise": delays, "rise_transition": 2 * delays,
                                "cell_fall": delays / 2, "fall_transition": delays}
              for rail in ("Y", "Y_N")}
    measured = {"tables": tables,
                "energies": {(rail, "A", (), "arc"): {"rise": energy, "fall": energy} for rail in ("Y", "Y_N")},
                "leakage": {(("A", 0),): 12e-9, (("A", 1),): 12.2e-9},
                "capacitance": {"A": 2.6e-15, "A_N": 2.5e-15}}
    measured.update(changes)
    return measured


def test_liberty_cell_holds_both_rails_and_complement_arcs():
    text = liberty.cell_text(cell("rampart_buf_1"), measured_buffer(), 254.016)
    print(text[:600])
    assert 'complementary_pin : "A_N";' in text
    assert text.count("timing () {") == 4
    assert text.count('related_pin : "A_N";') == 2
    assert "cell_leakage_power : 12100;" in text
    assert 'function : "!A";' in text


@pytest.mark.parametrize("change, says", [
    ({"leakage": {}}, "no leakage"),
    ({"capacitance": {"A": 2.6e-15}}, "no input capacitance of A_N"),
    ({"tables": {}}, "no tables of A to Y"),
    ({"energies": {}}, "no rise and fall energy"),
])
def test_liberty_with_a_missing_measurement_fails(change, says):
    print(f"writing BUF without {list(change)}")
    with pytest.raises(liberty.LibertyError, match=says):
        liberty.cell_text(cell("rampart_buf_1"), measured_buffer(**change), 254.016)


def test_liberty_with_a_garbled_measurement_fails():
    garbled = measured_buffer()
    broken = garbled["tables"][("Y", "A", (), "arc")]["cell_rise"].copy()
    broken[1, 2] = np.nan
    garbled["tables"][("Y", "A", (), "arc")] = dict(garbled["tables"][("Y", "A", (), "arc")], cell_rise=broken)
    print("writing BUF with a table entry that is not a number")
    with pytest.raises(liberty.LibertyError, match="not a finite number"):
        liberty.cell_text(cell("rampart_buf_1"), garbled, 254.016)
    short = measured_buffer()
    short["tables"][("Y", "A", (), "arc")] = dict(short["tables"][("Y", "A", (), "arc")],
                                           cell_fall=np.zeros((2, 2)))
    with pytest.raises(liberty.LibertyError, match="not 4 by 4"):
        liberty.cell_text(cell("rampart_buf_1"), short, 254.016)


def test_lef_areas(tmp_path):
    path = tmp_path / "cells.lef"
    path.write_text("MACRO one\n  SIZE 20.16 BY 12.6 ;\nEND one\n")
    assert liberty.lef_areas(path) == {"one": pytest.approx(254.016)}
    with pytest.raises(liberty.LibertyError, match="LEF not found"):
        liberty.lef_areas(tmp_path / "absent.lef")


# Verilog

def library_file(tmp_path, measured):
    corner = Corner("typ_1p20V_27C", "tt", 1.2, 27)
    text = liberty.library_text(corner, [liberty.cell_text(cell("rampart_buf_1"), measured, 254.016)], [],
                                "build/extracted")
    path = tmp_path / "rampart_typ_1p20V_27C.lib"
    path.write_text(text)
    return path


def test_verilog_delays_come_from_the_table(tmp_path):
    measured = measured_buffer()
    rise = measured["tables"][("Y", "A", (), "arc")]["cell_rise"].copy()
    rise[0, 1] = 812.3e-9
    measured["tables"][("Y", "A", (), "arc")] = dict(measured["tables"][("Y", "A", (), "arc")], cell_rise=rise)
    text = verilog.verilog_text(library_file(tmp_path, measured))
    print(text)
    assert "(A => Y) = (812.3, 350.0);" in text
    assert "(A_N => Y) = (812.3, 350.0);" in text
    assert "assign Y_N = (A ^ A_N) ? (~A) : 1'bx;" in text


def test_verilog_from_a_bad_liberty_fails(tmp_path):
    print("a missing Liberty file and one cut short")
    with pytest.raises(verilog.VerilogError, match="not found"):
        verilog.verilog_text(tmp_path / "absent.lib")
    path = library_file(tmp_path, measured_buffer())
    path.write_text(path.read_text()[:-200])
    with pytest.raises(verilog.VerilogError, match="cannot read|ends inside"):
        verilog.verilog_text(path)


# Cell table

def test_rate_against_hand():

    # Settling 4 us on the rise and 6 us on the fall allows 100 kHz
    assert table.rate(4e-6, 6e-6) == pytest.approx(100e3)
    with pytest.raises(table.TableError):
        table.rate(0.0, 6e-6)


def test_row_without_a_chain_figure_fails():
    print("a cell table row with no fan-out 4 figures")
    with pytest.raises(table.TableError, match="no figure"):
        table.row("rampart_buf_1", "typ_1p20V_27C", 254.0,
                  {"levels": {"swing": 0.3, "high": 0.0, "current": 1e-8}, "chain": {}})


# Greatest load of an output

def transitions(last):
    """Return one arc's transition tables, linear in the load, reaching last at the greatest load."""
    row = np.linspace(1e-6, last, len(LOADS))
    table_ = np.tile(row, (len(SLEWS), 1))
    return {"rise_transition": table_, "fall_transition": table_ * 0.5}


def test_max_capacitance_within_the_greatest_slew_keeps_the_greatest_load():
    found = liberty.max_capacitance([transitions(SLEWS[-1] * 0.99)], "Y", "case")
    print(f"transition up to 99% of the greatest slew: max_capacitance {found * 1e15:g} fF")
    assert found == LOADS[-1]


def test_max_capacitance_just_past_the_greatest_slew_is_interpolated():
    last = SLEWS[-1] * 1.01
    found = liberty.max_capacitance([transitions(last)], "Y", "case")
    row = np.linspace(1e-6, last, len(LOADS))
    hand = LOADS[-2] + (SLEWS[-1] - row[-2]) * (LOADS[-1] - LOADS[-2]) / (row[-1] - row[-2])
    print(f"transition up to 101% of the greatest slew: {found * 1e15:.3f} fF, hand {hand * 1e15:.3f} fF")
    assert found == pytest.approx(hand, rel=1e-9)
    assert LOADS[-2] < found < LOADS[-1]


@pytest.mark.parametrize("order", [(1.5, 1.2), (1.2, 1.5)])
def test_max_capacitance_takes_the_least_of_two_arcs_in_both_orders(order):
    arcs = [transitions(SLEWS[-1] * factor) for factor in order]
    found = liberty.max_capacitance(arcs, "Y", "case")
    alone = min(liberty.max_capacitance([arc], "Y", "case") for arc in arcs)
    print(f"arcs reaching {order} of the greatest slew: {found * 1e15:.3f} fF, least alone {alone * 1e15:.3f} fF")
    assert found == alone == liberty.max_capacitance([transitions(SLEWS[-1] * 1.5)], "Y", "case")


@pytest.mark.parametrize("change, says", [("missing", "missing or garbled"), ("nan", "missing or garbled"),
                                          ("slow", "past the greatest slew")])
def test_max_capacitance_of_a_bad_table_fails(change, says):
    arc = transitions(SLEWS[-1])
    if change == "missing":
        del arc["rise_transition"]
    elif change == "nan":
        arc["rise_transition"] = arc["rise_transition"].copy()
        arc["rise_transition"][1, 2] = np.nan
    else:
        arc["rise_transition"] = arc["rise_transition"] + SLEWS[-1]
    print(f"max_capacitance of a table with a {change} transition")
    with pytest.raises(liberty.LibertyError, match=says):
        liberty.max_capacitance([arc], "Y", "case")


def test_latch_groups_name_both_rails():
    text = "\n".join(liberty.latch_groups(cell("rampart_dlat_1")))
    print(text)
    assert 'enable : "CLK & !CLK_N";' in text
    assert 'data_in : "D & !D_N";' in text and 'data_in : "D_N & !D";' in text
    assert cell("rampart_dlat_1").function("Q_N") == "IQB"
