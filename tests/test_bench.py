# Bench measurement tests
"""Checks the measurements of rampart.bench on made-up data, with no simulator."""

import math
import os

import numpy as np
import pytest
from support import CASES

from rampart import bench


# Values printed by ngspice

def test_values_are_read_by_name():
    text = "Circuit: swing\ns0_y = 1.199e+00\ns0_y_n = 9.010e-01\n"
    print("reading two printed values")
    values = bench.read_values(text, ["s0_y", "s0_y_n"], "case")
    assert values == {"s0_y": pytest.approx(1.199), "s0_y_n": pytest.approx(0.901)}


def test_missing_value_fails():
    print("reading a log that lacks s0_y_n")
    with pytest.raises(bench.BenchError, match="no value for s0_y_n"):
        bench.read_values("s0_y = 1.199e+00\n", ["s0_y", "s0_y_n"], "case")


def test_garbled_value_fails():
    print("reading a log with a garbled number")
    with pytest.raises(bench.BenchError, match="cannot read s0_y"):
        bench.read_values("s0_y = 1.19x9e+00\n", ["s0_y"], "case")


def test_value_printed_twice_fails():
    print("reading a log that prints s0_y twice")
    with pytest.raises(bench.BenchError, match="printed twice"):
        bench.read_values("s0_y = 1.1\ns0_y = 1.2\n", ["s0_y"], "case")


def test_log_cut_short_fails():
    text = (CASES / "swing_cut_short.out").read_text()
    print("reading a swing log that ngspice left after one of two states")
    with pytest.raises(bench.BenchError, match="no value for s1_y, s1_y_n"):
        bench.read_values(text, ["s0_y", "s0_y_n", "s1_y", "s1_y_n"], "swing_cut_short.out")


# Least and greatest

@pytest.mark.parametrize("values", [[0.281, 0.312], [0.312, 0.281]])
def test_least_and_greatest_in_both_orders(values):
    print(f"picking from {values}")
    assert bench.least(values, "swing") == 0.281
    assert bench.greatest(values, "swing") == 0.312


def test_no_values_fail():
    with pytest.raises(bench.MeasureError, match="no values of swing"):
        bench.least([], "swing")
    with pytest.raises(bench.MeasureError, match="no values of swing"):
        bench.greatest([], "swing")


BUFFER = bench.LogicCell("rampart_buf_1", ("A", "A_N", "Y", "Y_N", "VBN", "VBP", "VDD", "VSS"),
                         ("A",), ("Y",))


@pytest.mark.parametrize("first, second", [((1.198, 0.910), (0.905, 1.190)),
                                           ((0.905, 1.190), (1.198, 0.910))])
def test_swing_levels_pick_each_state(first, second):
    samples = {"s0": {"v(y)": first[0], "v(y_n)": first[1]}, "s1": {"v(y)": second[0], "v(y_n)": second[1]}}
    print(f"two states of a BUF with unequal swings: {samples}")
    swings, highs = bench.swing_levels(BUFFER, samples, 1.2)
    assert bench.least(swings, "swing") == pytest.approx(0.285)
    assert bench.greatest(swings, "swing") == pytest.approx(0.288)
    assert bench.least(highs, "high") == pytest.approx(-0.010)


# Levels and cells

def test_levels_are_read_from_expressions():
    print("reading vdd - 0.28, vdd + 0.1, vdd and 0.5 at 1.2 V")
    assert bench.level("vdd - 0.28", 1.2) == pytest.approx(0.92)
    assert bench.level("vdd + 0.1", 1.2) == pytest.approx(1.3)
    assert bench.level("vdd", 1.2) == pytest.approx(1.2)
    assert bench.level("0.5", 1.2) == pytest.approx(0.5)
    with pytest.raises(bench.BenchError, match="cannot read the level"):
        bench.level("half of vdd", 1.2)


def test_buffer_pairs_come_from_its_schematic():
    cell = bench.logic_cell("rampart_buf_1")
    print(f"pairs of rampart_buf_1: inputs {cell.inputs}, outputs {cell.outputs}")
    assert cell.inputs == ("A",)
    assert cell.outputs == ("Y",)
    assert cell.short == "buf"
    assert bench.states(cell) == [{"A": 0}, {"A": 1}]


def test_pin_without_complement_fails(tmp_path):
    (tmp_path / "rampart_half_1.spice").write_text(
        ".subckt rampart_half_1 A Y Y_N VDD VSS\n*.PININFO A:I Y:O Y_N:O VDD:B VSS:B\n.ends\n")
    print("reading a cell whose input A has no A_N")
    with pytest.raises(bench.BenchError, match="A has no complement A_N"):
        bench.logic_cell("rampart_half_1", tmp_path)


# Tables written by ngspice

def test_table_is_read_by_column(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text(" frequency gain_real gain_imag\n 1.0 10.0 -1.0\n 2.0 5.0 -2.0\n")
    print("reading a two-row table")
    frequency, real = bench.read_table(path, ["frequency", "gain_real"])
    assert list(frequency) == [1.0, 2.0] and list(real) == [10.0, 5.0]


def test_table_faults_fail(tmp_path):
    print("reading a missing table, one without the column, and one with a garbled number")
    with pytest.raises(bench.MeasureError, match="wrote no data file"):
        bench.read_table(tmp_path / "absent.txt", ["time"])
    short = tmp_path / "short.txt"
    short.write_text(" time swing\n 0 0.1\n 1 0.2\n")
    with pytest.raises(bench.MeasureError, match="no column replica"):
        bench.read_table(short, ["time", "replica"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time swing\n 0 0.1\n 1 0.2x\n")
    with pytest.raises(bench.MeasureError, match="garbled number"):
        bench.read_table(garbled, ["time", "swing"])


# Phase margin

def two_pole_gain(frequency, dc=1000.0, first=1.0, second=1000.0):
    s = 1j * frequency
    return dc / ((1 + s / first) * (1 + s / second))


def test_margin_of_a_two_pole_loop_against_hand():
    frequency = np.logspace(-2, 6, 4001)
    margin = bench.phase_margin(frequency, two_pole_gain(frequency))

    # Solve |T| = 1 by bisection, then 180 less the two poles' phase
    low, high = 1.0, 1e5
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(two_pole_gain(middle)) > 1 else (low, middle)
    hand = 180 - math.degrees(math.atan(low / 1.0)) - math.degrees(math.atan(low / 1000.0))
    print(f"unity gain at {low:.2f} Hz, hand {hand:.2f} degrees, bench {margin:.2f} degrees")
    assert margin == pytest.approx(hand, abs=0.2)


def crossing_gain(phases):
    """Return a gain that crosses unity twice, at the two given phases in degrees."""
    frequency = np.logspace(0, 4, 401)
    decibels = np.interp(np.log10(frequency), [0, 1, 2, 3, 4], [20, -5, 5, -20, -40])
    phase = np.interp(np.log10(frequency), [0, 0.5, 1.2, 1.8, 4],
                      [0, phases[0], phases[0], phases[1], phases[1]])
    return frequency, 10 ** (decibels / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("phases", [(-120, -150), (-150, -120)])
def test_least_margin_over_two_crossings_in_both_orders(phases):
    frequency, gain = crossing_gain(phases)
    margin = bench.phase_margin(frequency, gain)
    print(f"crossings at phases {phases}: margin {margin:.2f} degrees")
    assert margin == pytest.approx(30, abs=0.5)


def test_margin_faults_fail():
    frequency = np.logspace(-2, 6, 801)
    print("loop gains that start below 1, feed back positively, or never fall to 1")
    with pytest.raises(bench.BenchError, match="below 1 at the lowest frequency"):
        bench.phase_margin(frequency, two_pole_gain(frequency, dc=0.5))
    with pytest.raises(bench.BenchError, match="does not feed back negatively"):
        bench.phase_margin(frequency, -two_pole_gain(frequency))
    with pytest.raises(bench.BenchError, match="never falls to 1"):
        bench.phase_margin(frequency, two_pole_gain(frequency, dc=1e12, first=1e9, second=1e9))


def test_margin_from_overshoot_against_hand():

    # A damping of 0.6 overshoots exp(-0.6 pi / 0.8) = 9.48% and gives 59.2 degrees
    overshoot = math.exp(-0.6 * math.pi / math.sqrt(1 - 0.36))
    hand = math.degrees(math.atan(2 * 0.6 / math.sqrt(math.sqrt(1 + 4 * 0.6 ** 4) - 2 * 0.36)))
    margin = bench.margin_from_overshoot(overshoot)
    print(f"overshoot {overshoot * 100:.2f}%: hand {hand:.2f}, bench {margin:.2f} degrees")
    assert hand == pytest.approx(59.2, abs=0.1)
    assert margin == pytest.approx(hand, abs=0.01)

    # Check the sense: more overshoot, less margin
    assert bench.margin_from_overshoot(0.30) < bench.margin_from_overshoot(0.05)


def test_overshoot_out_of_range_fails():
    print("overshoots of 0.05%, 100% and -5%")
    for overshoot in (0.0005, 1.0, -0.05):
        with pytest.raises(bench.BenchError):
            bench.margin_from_overshoot(overshoot)


# Settling

def test_settling_takes_the_last_exit():
    time = np.linspace(0, 100e-6, 1001)
    swing = np.interp(time, [0, 20e-6, 30e-6, 40e-6, 50e-6, 100e-6], [0, 0.30, 0.30, 0.26, 0.30, 0.30])
    settled = bench.settling_time(time, swing, 0.27, 0.33)

    # The swing falls below 270 mV at 37.5 us and comes back at 42.5 us
    print(f"settled at {settled * 1e6:.3f} us")
    assert settled == pytest.approx(42.5e-6, abs=0.1e-6)


def test_settling_from_above_takes_the_upper_edge():
    time = np.linspace(0, 100e-6, 1001)
    swing = np.interp(time, [0, 10e-6, 30e-6, 100e-6], [0, 0.40, 0.30, 0.30])
    settled = bench.settling_time(time, swing, 0.27, 0.33)

    # The swing comes down through 330 mV at 10 + 20 * 70 / 100 = 24 us
    print(f"settled at {settled * 1e6:.3f} us")
    assert settled == pytest.approx(24e-6, abs=0.1e-6)


def test_no_settling_is_no_number():
    time = np.linspace(0, 100e-6, 101)
    swing = np.interp(time, [0, 100e-6], [0, 0.05])
    print("a swing that never reaches its band")
    with pytest.raises(bench.NoSettling, match="outside 270 to 330 mV"):
        bench.settling_time(time, swing, 0.27, 0.33)


def test_settled_from_the_start_fails():
    time = np.linspace(0, 100e-6, 101)
    print("a swing inside its band from the first point")
    with pytest.raises(bench.BenchError, match="did not start from power-up"):
        bench.settling_time(time, np.full(101, 0.3), 0.27, 0.33)


# Fixture

def test_fixture_matches_the_operating_point():
    from rampart.rules import SWING, TAIL_CURRENT
    fixture = bench.configuration()["fixture"]
    print(fixture)
    reference = next(line.split() for line in fixture.splitlines() if line.startswith("ibias_reference"))
    swing = next(line for line in fixture.splitlines() if line.startswith("vbias_swing"))
    assert float(reference[3].replace("n", "e-9")) == pytest.approx(TAIL_CURRENT, rel=1e-9, abs=0)
    assert swing.split(None, 3)[3] == f"{{vdd - {SWING:g}}}"
    assert "bias_vdd" in fixture.split("xbias", 1)[1].split()[0:2], "the bias block is not on its own supply"


def test_ramp_reaches_each_source():
    fixture = bench.configuration()["fixture"]
    ramped = bench.ramped(fixture)
    print(ramped)
    sources = [line for line in ramped.splitlines() if line[:1] in "vi"]
    assert sources and all("pwl(0 0 " in line for line in sources)


@pytest.mark.parametrize("final, settles", [(0.2699, False), (0.2701, True), (0.3299, True),
                                            (0.3301, False)])
def test_settling_band_edges(final, settles):
    time = np.linspace(0, 100e-6, 101)
    swing = np.interp(time, [0, 50e-6, 100e-6], [0, final, final])
    print(f"a swing that ends at {final * 1e3:.1f} mV")
    if settles:

        # The ramp crosses 270 mV at 50 us times 270 mV over the final swing
        assert bench.settling_time(time, swing, 0.27, 0.33) == pytest.approx(
            50e-6 * 0.27 / final, rel=1e-3)
    else:
        with pytest.raises(bench.NoSettling):
            bench.settling_time(time, swing, 0.27, 0.33)


# Stack headroom

AND2 = bench.LogicCell("rampart_and2_1", ("A", "A_N", "B", "B_N", "Y", "Y_N", "VBN", "VBP", "VDD", "VSS"),
                       ("A", "B"), ("Y",))
FULL_ADDER = bench.logic_cell("rampart_fa_1")
FLIPFLOP = bench.logic_cell("rampart_dffr_1")


def test_thermal_voltage_ratio():

    # The same voltage counts 233.15 / 398.15 = 0.586 times as many UT at 125 C as at -40 C
    ratio = bench.thermal_voltage(-40) / bench.thermal_voltage(125)
    print(f"UT at -40 C over UT at 125 C: {ratio:.4f}")
    assert ratio == pytest.approx(233.15 / 398.15, rel=1e-9)
    assert bench.thermal_voltage(27) == pytest.approx(0.025865, rel=1e-4)


def and2_sample(b_high, drain_source):
    """Return AND2's probes in a state of B, the conducting device's drain drain_source above the tail."""
    high, low = 1.18, 0.92
    if b_high:
        return {"v(b)": high, "v(b_n)": low, "v(xdut.t)": 0.30, "v(xdut.n)": 0.30 + drain_source, "v(y)": 0.95}
    return {"v(b)": low, "v(b_n)": high, "v(xdut.t)": 0.30, "v(xdut.n)": 0.29, "v(y)": 0.30 + drain_source}


@pytest.mark.parametrize("first, second", [(0.130, 0.100), (0.100, 0.130)])
def test_least_headroom_in_both_orders(first, second):
    found = bench.stacked_tails(AND2)
    samples = {"s0": and2_sample(False, 0.5), "s1": and2_sample(False, 0.5),
               "s2": and2_sample(True, first), "s3": and2_sample(True, second)}
    print(f"two states with B high and drain-source voltages {first} and {second} V")
    hand = min(first, second) / bench.thermal_voltage(125)
    assert bench.least_headroom(AND2, samples, found, 125) == pytest.approx(hand, rel=1e-9)


@pytest.mark.parametrize("first, second", [(0.130, 0.100), (0.100, 0.130)])
def test_least_headroom_over_tails_in_both_orders(first, second):
    found = bench.stacked_tails(FULL_ADDER)
    nets = bench.stack_nets(found)

    # Put every gate of the first device high, every tail at 0.3 V, every drain 0.2 V above it
    sample = {bench.probe_of(FULL_ADDER, net): 0.50 for net in nets}
    for tail in found:
        sample[bench.probe_of(FULL_ADDER, tail.node)] = 0.30
        sample[bench.probe_of(FULL_ADDER, tail.lower[0].gate)] = 1.18
        sample[bench.probe_of(FULL_ADDER, tail.lower[1].gate)] = 0.92

    # Give the carry's select device on X and the sum's device on CI the two voltages
    sample[bench.probe_of(FULL_ADDER, found[2].lower[0].drain)] = 0.30 + first
    sample[bench.probe_of(FULL_ADDER, found[1].lower[0].drain)] = 0.30 + second
    print(f"FA's tails {[tail.node for tail in found]}, drain-source voltages {first} and {second} V")
    hand = min(first, second) / bench.thermal_voltage(27)
    assert bench.least_headroom(FULL_ADDER, {"s0": sample}, found, 27) == pytest.approx(hand, rel=1e-9)


@pytest.mark.parametrize("high, drain", [("x_n", 0.120), ("x", 0.050)])
def test_conducting_device_is_the_highest_gate_in_both_orders(high, drain):

    # X is an inner net: the device whose gate stands higher conducts, whatever the inputs say
    found = bench.stacked_tails(FULL_ADDER)[2:]
    sample = {"v(xdut.t3)": 0.30, "v(xdut.x)": 0.90, "v(xdut.x_n)": 0.90, f"v(xdut.{high})": 1.17,
              "v(xdut.n5)": 0.30 + 0.050, "v(xdut.n6)": 0.30 + 0.120}
    value, label, device = bench.worst_headroom(FULL_ADDER, {"s1": sample}, found, 27)
    print(f"carry's tail with {high} high: {device.name} on {device.gate}, {value:.3f} UT")
    assert device.gate.lower() == high
    assert value == pytest.approx(drain / bench.thermal_voltage(27), rel=1e-9)


def test_tied_gates_both_count():

    # RST and CLK both high on the master's tail: the clock device's drain is the lower
    found = [tail for tail in bench.stacked_tails(FLIPFLOP) if tail.node == "T2"]
    sample = {"v(clk)": 1.18, "v(clk_n)": 0.92, "v(rst)": 1.18, "v(xdut.t2)": 0.35,
              "v(xdut.s1)": 0.60, "v(xdut.h1)": 0.35 + 0.090, "v(xdut.m)": 0.80}
    entries = bench.headrooms(FLIPFLOP, {"high_reset": sample}, found, 125)
    print([(device.name, round(value, 3)) for value, _, device in entries])
    assert sorted(device.name for _, _, device in entries) == ["XM13", "XM14"]
    assert bench.least_headroom(FLIPFLOP, {"high_reset": sample}, found, 125) == pytest.approx(
        0.090 / bench.thermal_voltage(125), rel=1e-9)

    # Lower the reset's gate just inside and just past the tie
    sample["v(rst)"] = 1.18 - 0.9e-3
    entries = bench.headrooms(FLIPFLOP, {"high_reset": sample}, found, 125)
    assert sorted(device.name for _, _, device in entries) == ["XM13", "XM14"]
    sample["v(rst)"] = 1.18 - 1.1e-3
    entries = bench.headrooms(FLIPFLOP, {"high_reset": sample}, found, 125)
    assert [device.name for _, _, device in entries] == ["XM13"]


def test_headroom_of_a_missing_probe_fails():
    found = bench.stacked_tails(AND2)
    sample = and2_sample(True, 0.1)
    del sample["v(xdut.n)"]
    print("a state whose drain was not read")
    with pytest.raises(bench.BenchError, match=r"no value of v\(xdut.n\) in state s3"):
        bench.least_headroom(AND2, {"s3": sample}, found, 125)
    with pytest.raises(bench.BenchError, match="no headroom read"):
        bench.least_headroom(AND2, {}, found, 125)


def test_stack_log_with_a_garbled_or_missing_line_fails():
    names = ["s3_p0", "s3_p1", "s3_p2"]
    print("a stack log with a garbled value, and one without the tail's line")
    with pytest.raises(bench.BenchError, match="cannot read s3_p2"):
        bench.read_values("s3_p0 = 0.43\ns3_p1 = 0.95\ns3_p2 = 0.3O\n", names, "stack_and2.out")
    with pytest.raises(bench.BenchError, match="no value for s3_p2"):
        bench.read_values("s3_p0 = 0.43\ns3_p1 = 0.95\n", names, "stack_and2.out")


def lower_of(name):
    return {tail.node: [(device.name, device.gate, device.drain, device.stacked) for device in tail.lower]
            for tail in bench.tails(bench.logic_cell(name))}


def test_tails_of_the_one_stage_cells():
    print("tails of AND2, XOR2, DLAT and BUF")
    assert lower_of("rampart_and2_1") == {"T": [("XM3", "B", "N", True), ("XM4", "B_N", "Y", False)]}
    assert lower_of("rampart_xor2_1")["T"] == [("XM5", "B", "N1", True), ("XM6", "B_N", "N2", True)]
    assert lower_of("rampart_dlat_1")["T"] == [("XM5", "CLK", "S", True), ("XM6", "CLK_N", "H", True)]
    assert bench.stacked_tails(bench.logic_cell("rampart_buf_1")) == []


def test_tails_of_the_three_stage_cells():
    adder = lower_of("rampart_fa_1")
    print(f"FA: {adder}")
    assert adder == {"T1": [("XM5", "B", "N1", True), ("XM6", "B_N", "N2", True)],
                     "T2": [("XM14", "CI", "N3", True), ("XM15", "CI_N", "N4", True)],
                     "T3": [("XM23", "X", "N5", True), ("XM24", "X_N", "N6", True)]}
    flipflop = lower_of("rampart_dffr_1")
    print(f"DFFR: {flipflop}")

    # The reset devices are lower devices with no second level on their own drains
    assert flipflop == {"T1": [("XM3", "RST_N", "N1", True), ("XM4", "RST", "DM", False)],
                        "T2": [("XM12", "CLK_N", "S1", True), ("XM13", "CLK", "H1", True),
                               ("XM14", "RST", "M", False)],
                        "T3": [("XM22", "CLK", "S2", True), ("XM23", "CLK_N", "H2", True),
                               ("XM24", "RST", "Q", False)]}
    assert [tail.node for tail in bench.stacked_tails(FLIPFLOP)] == ["T1", "T2", "T3"]
    assert bench.stack_nets(bench.stacked_tails(FLIPFLOP))[:4] == ["T1", "RST_N", "N1", "RST"]


def test_schematic_without_a_tail_fails(tmp_path):
    (tmp_path / "rampart_buf_1.spice").write_text(
        ".subckt rampart_buf_1 A A_N Y Y_N VBN VBP VDD VSS\n"
        "XM1 Y_N A T VSS sg13_hv_nmos w=1u l=1u ng=1 m=1\n"
        "XM2 Y A_N T VSS sg13_hv_nmos w=1u l=1u ng=1 m=1\n.ends\n")
    print("a BUF whose tail device is missing")
    with pytest.raises(bench.BenchError, match="no NMOS with its gate on VBN"):
        bench.tails(bench.logic_cell("rampart_buf_1"), tmp_path)


def test_unlabelled_inner_net_fails():
    subcircuit = bench.Subcircuit("rampart_and2_1", list(AND2.ports),
                                  [".subckt rampart_and2_1", "X0 Y B_N t VSS sg13_hv_nmos w=0.3u l=12u",
                                   "X1 a_12_34# B t VSS sg13_hv_nmos w=0.3u l=12u", ".ends"])
    print("an extracted AND2 whose net N carries Magic's own name")
    with pytest.raises(bench.BenchError, match="the nets N of the schematic are not in the netlist"):
        bench.check_nets(AND2, subcircuit, bench.stack_nets(bench.stacked_tails(AND2)))


# States

def test_latch_states_hold_both_values():
    labels = [(state.label, state.vector, state.stored) for state in bench.cell_states(bench.logic_cell("rampart_dlat_1"))]
    print(labels)
    assert labels == [("open0", {"D": 0, "CLK": 1}, None), ("open1", {"D": 1, "CLK": 1}, None),
                      ("hold0", {"D": 1, "CLK": 0}, 0), ("hold1", {"D": 0, "CLK": 0}, 1)]


def flat(points):
    return [value for point in points for value in point]


def test_latch_hold_keeps_its_timing():
    state = bench.cell_states(bench.logic_cell("rampart_dlat_1"))[3]
    clock = bench.pwl_points(state, "CLK", float)
    data = bench.pwl_points(state, "D", float)
    print(f"hold1: CLK {clock}, D {data}")

    # CLK falls at 300 us, then D turns over 50 us later
    assert flat(clock) == pytest.approx(flat([(0.0, 1), (300e-6, 1), (301e-6, 0), (1.0, 0)]))
    assert flat(data) == pytest.approx(flat([(0.0, 1), (350e-6, 1), (351e-6, 0), (1.0, 0)]))


def test_flipflop_states():
    found = [(state.label, state.vector, state.stored) for state in bench.cell_states(FLIPFLOP)]
    print(found)
    assert found == [("high_hold0", {"D": 1, "CLK": 1, "RST": 0}, 0),
                     ("high_hold1", {"D": 0, "CLK": 1, "RST": 0}, 1),
                     ("high_reset", {"D": 1, "CLK": 1, "RST": 1}, 0),
                     ("low_hold0", {"D": 1, "CLK": 0, "RST": 0}, 0),
                     ("low_hold1", {"D": 0, "CLK": 0, "RST": 0}, 1),
                     ("low_reset", {"D": 1, "CLK": 0, "RST": 1}, 0)]


def test_flipflop_stores_at_the_edge_then_turns_data():
    states = {state.label: state for state in bench.cell_states(FLIPFLOP)}
    clock = bench.pwl_points(states["low_hold1"], "CLK", float)
    data = bench.pwl_points(states["low_hold1"], "D", float)
    clear = bench.pwl_points(states["low_reset"], "RST", float)
    print(f"low_hold1: CLK {clock}, D {data}; low_reset: RST {clear}")

    # CLK rises at 300 us with D = 1, D turns at 350 us, CLK falls at 400 us
    assert flat(clock) == pytest.approx(flat([(0.0, 0), (300e-6, 0), (301e-6, 1), (400e-6, 1), (401e-6, 0),
                                              (1.0, 0)]))
    assert flat(data) == pytest.approx(flat([(0.0, 1), (350e-6, 1), (351e-6, 0), (1.0, 0)]))

    # The reset state's RST rises only after CLK has risen and fallen
    assert flat(clear) == pytest.approx(flat([(0.0, 0), (400e-6, 0), (401e-6, 1), (1.0, 1)]))


def test_state_whose_changes_miss_its_end_fails():
    state = bench.State("bad", {"D": 1, "CLK": 0}, 1, start={"D": 1, "CLK": 1}, changes=(("D", 0),))
    print("a state whose changes leave CLK high and D low, against its vector")
    with pytest.raises(bench.BenchError, match="leave CLK at 1, not 0"):
        bench.pwl_points(state, "CLK", float)
    with pytest.raises(bench.BenchError, match="leave D at 0, not 1"):
        bench.pwl_points(state, "D", float)


# Logic

def adder_samples(swapped=None):
    """Return FA's outputs in its eight states from integer sums, with one state's S rails swapped if asked."""
    samples = {}
    for state in bench.cell_states(FULL_ADDER):
        total = state.vector["A"] + state.vector["B"] + state.vector["CI"]
        values = {}
        for pin, bit in (("S", total & 1), ("CO", total >> 1)):
            high, low = (1.19, 0.90) if bit else (0.90, 1.19)
            if swapped == (state.label, pin):
                high, low = low, high
            values[f"v({pin.lower()})"], values[f"v({pin.lower()}_n)"] = high, low
        samples[state.label] = values
    return samples


def test_adder_truth_table_from_integer_sums():
    found = {state.label: bench.expected_outputs(FULL_ADDER, state) for state in bench.cell_states(FULL_ADDER)}
    print(found)
    for state in bench.cell_states(FULL_ADDER):
        total = sum(state.vector.values())
        assert found[state.label] == {"S": total & 1, "CO": total >> 1}
    assert bench.logic_errors(FULL_ADDER, adder_samples()) == []


@pytest.mark.parametrize("label, pin", [("s5", "S"), ("s3", "CO")])
def test_adder_on_the_wrong_side_fails(label, pin):
    errors = bench.logic_errors(FULL_ADDER, adder_samples((label, pin)))
    print(errors)
    assert len(errors) == 1
    assert f"in {label} (" in errors[0] and f"{pin} - {pin}_N" in errors[0]


@pytest.mark.parametrize("difference, passes", [(0.1e-3, True), (-0.1e-3, False)])
def test_output_just_on_either_side(difference, passes):
    samples = adder_samples()
    samples["s1"]["v(s)"] = samples["s1"]["v(s_n)"] + difference
    errors = bench.logic_errors(FULL_ADDER, samples)
    print(f"FA with S {difference * 1e3:+.1f} mV from S_N in s1, where S is 1: {errors}")
    assert (errors == []) == passes


def test_level_output_fails():
    samples = adder_samples()
    samples["s0"]["v(s)"] = samples["s0"]["v(s_n)"]
    print("FA with S level with S_N in s0")
    errors = bench.logic_errors(FULL_ADDER, samples)
    assert len(errors) == 1 and "S - S_N = 0.0 mV" in errors[0]


def flipflop_samples(reset_high=None):
    """Return DFFR's Q pair holding each state's stored value, or Q high in one state if asked."""
    samples = {}
    for state in bench.cell_states(FLIPFLOP):
        bit = 1 if state.label == reset_high else state.stored
        samples[state.label] = {"v(q)": 1.19 if bit else 0.90, "v(q_n)": 0.90 if bit else 1.19}
    return samples


def test_flipflop_holds_and_clears():
    print("DFFR holding each value in both phases, and cleared in both")
    assert bench.logic_errors(FLIPFLOP, flipflop_samples()) == []
    for label in ("high_reset", "low_reset"):
        errors = bench.logic_errors(FLIPFLOP, flipflop_samples(label))
        print(errors)
        assert len(errors) == 1 and f"in {label} (" in errors[0] and "Q should be 0" in errors[0]


def test_logic_with_a_missing_state_or_probe_fails():
    samples = adder_samples()
    del samples["s7"]
    print("FA with no values of s7, then with no S_N in s2")
    with pytest.raises(bench.BenchError, match="no values of state s7"):
        bench.logic_errors(FULL_ADDER, samples)
    samples = adder_samples()
    del samples["s2"]["v(s_n)"]
    with pytest.raises(bench.BenchError, match=r"no value of v\(s_n\) in state s2"):
        bench.logic_errors(FULL_ADDER, samples)


def test_flipflop_entry_that_misses_an_input_fails():
    cell = bench.LogicCell("rampart_dffr_1", FLIPFLOP.ports, ("D", "CLK", "RST", "EN"), ("Q",))
    print("a flip-flop with one more input than its entry names")
    with pytest.raises(bench.BenchError, match="are not its inputs"):
        bench.cell_states(cell)


def test_cell_without_a_function_fails():
    cell = bench.LogicCell("rampart_nand9_1", ("A", "A_N", "Y", "Y_N"), ("A",), ("Y",))
    print("a cell that rampart.functions does not know")
    with pytest.raises(bench.BenchError, match="gives no function"):
        bench.expected_outputs(cell, bench.State("s0", {"A": 0}))


# Reset

FLIPFLOP_ENTRY = bench.FLIPFLOPS["rampart_dffr_1"]
PULSES = bench.reset_pulses(bench.reset_state(FLIPFLOP_ENTRY), FLIPFLOP_ENTRY)
FULL = 0.270


def test_reset_schedule():
    print(PULSES)

    # Q set at 100 us, a pulse from 200 to 300 us with CLK high, CLK falls at 400 and rises at 500 us,
    # falls at 600, a pulse from 700 to 800 us with CLK low, and CLK rises at 900 us
    assert [(pulse.clock, pulse.rise, pulse.fall, pulse.edge, pulse.settled) for pulse in PULSES] == [
        (1, pytest.approx(200e-6), pytest.approx(300e-6), pytest.approx(500e-6), pytest.approx(600e-6)),
        (0, pytest.approx(700e-6), pytest.approx(800e-6), pytest.approx(900e-6), pytest.approx(1e-3))]
    assert bench.limit("dffr_swing_least", "min") * 1e-3 == pytest.approx(FULL)


def reset_wave(apart=(0.29, 0.29), fell=(True, True), edges=None, step=0.25e-6):
    """Return Q - Q_N of a reset run, from straight pieces: set at 100 us, each pulse, and each edge."""
    swing = 0.29
    points = [(0.0, -swing), (100e-6, -swing), (101e-6, swing)]
    edges = edges or [[(2e-6, swing)], [(2e-6, swing)]]
    for pulse, separation, falls, edge in zip(PULSES, apart, fell, edges):
        low = -separation if falls else swing
        points += [(pulse.rise, swing), (pulse.rise + 2e-6, low), (pulse.fall, low), (pulse.edge, low)]
        points += [(pulse.edge + offset, value) for offset, value in edge]
    points.append((1e-3, points[-1][1]))
    time = np.arange(0, 1e-3 + step / 2, step)
    return time, np.interp(time, *zip(*points))


@pytest.mark.parametrize("apart", [(0.280, 0.300), (0.300, 0.280)])
def test_reset_separation_in_both_orders(apart):
    fell, found, clean, notes = bench.reset_figures(*reset_wave(apart), PULSES, FULL)
    print(f"separations {apart}: least {found * 1e3:.2f} mV, fell {fell}, clean {clean}, notes {notes}")
    assert found == pytest.approx(0.280, abs=1e-9)
    assert fell and clean and notes == []


@pytest.mark.parametrize("apart, passes", [(0.2699, False), (0.2701, True)])
def test_reset_separation_just_past_the_limit(apart, passes):
    fell, found, clean, notes = bench.reset_figures(*reset_wave((0.29, apart)), PULSES, FULL)
    misses = bench.reset_misses(found, notes, FULL)
    print(f"separation {apart * 1e3:.1f} mV: {misses}")
    assert found == pytest.approx(apart, abs=1e-9)
    assert (misses == []) == passes


@pytest.mark.parametrize("falls", [(False, True), (True, False)])
def test_reset_that_does_not_fall(falls):
    fell, found, clean, notes = bench.reset_figures(*reset_wave(fell=falls), PULSES, FULL)
    print(f"falls {falls}: {notes}")
    assert not fell
    assert found < 0
    phase = "CLK high" if not falls[0] else "CLK low"
    assert any(f"Q did not fall with {phase}" in note for note in notes)


def test_reset_edge_shapes():
    swing = 0.29
    shapes = {
        "overshoot then settle": ([(2e-6, swing + 0.004), (10e-6, swing)], True),
        "pause on the way up": ([(1e-6, 0.0), (1.5e-6, -0.005), (3e-6, swing)], False),
        "crosses back": ([(1e-6, 0.1), (2e-6, -0.05), (3e-6, swing)], False),
        "short of a full swing": ([(2e-6, 0.26)], False),
        "sags below a full swing": ([(2e-6, swing), (20e-6, 0.25)], False),
    }
    for name, (edge, expected) in shapes.items():
        fell, found, clean, notes = bench.reset_figures(*reset_wave(edges=[[(2e-6, swing)], edge]), PULSES, FULL)
        print(f"{name}: clean {clean}, {notes}")
        assert clean == expected, name
        assert fell


@pytest.mark.parametrize("drop, clean", [(0.9e-3, True), (1.1e-3, False)])
def test_reset_edge_fall_back_just_past_the_limit(drop, clean):
    swing = 0.29
    edge = [(1e-6, 0.1), (1.25e-6, 0.1 - drop), (3e-6, swing)]
    found = bench.reset_figures(*reset_wave(edges=[edge, [(2e-6, swing)]]), PULSES, FULL)
    print(f"a fall back of {drop * 1e3:.1f} mV on the way up: clean {found[2]}, {found[3]}")
    assert found[2] == clean


def test_reset_not_set_fails():
    time, difference = reset_wave()
    difference[(time > 99e-6) & (time < 201e-6)] = -0.29
    print("Q never set before the first pulse")
    with pytest.raises(bench.BenchError, match="Q was not set before the pulse with CLK high"):
        bench.reset_figures(time, difference, PULSES, FULL)


def test_reset_run_cut_short_fails():
    time, difference = reset_wave()
    keep = time < 950e-6
    print("a run that stops at 950 us")
    with pytest.raises(bench.BenchError, match="stops at"):
        bench.reset_figures(time[keep], difference[keep], PULSES, FULL)


@pytest.mark.parametrize("case, message", [("reset_garbled.txt", "garbled number"),
                                           ("reset_no_q_n.txt", r"no column v\(q_n\)"),
                                           ("reset_cut_short.txt", "short of the run's end")])
def test_reset_data_faults_fail(case, message):
    print(f"reading {case}")
    with pytest.raises(bench.MeasureError, match=message):
        bench.read_table(CASES / case, ["time", "v(q)", "v(q_n)"], end=bench.RESET_END)


# Runs alone

def test_run_alone_at_an_unknown_corner_fails(tmp_path):
    print("a run alone at the corner nocorner")
    with pytest.raises(bench.BenchError, match="has no corner nocorner"):
        bench.alone_context("nocorner", ["rampart_dffr_1"], tmp_path)


def test_run_alone_without_a_netlist_fails(tmp_path):
    print("a run alone of a cell that has no extracted netlist")
    with pytest.raises(bench.BenchError, match="no extracted netlist of rampart_nand9_1"):
        bench.alone_context("slow_1p08V_125C", ["rampart_nand9_1"], tmp_path)


def test_bench_outside_the_sign_off_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    print("the reset bench with no SIGNOFF_ variables and no corner")
    assert bench.main(["reset"]) == 1
    assert "not run by the sign-off" in capsys.readouterr().err


# ngspice runs that stop early

@pytest.mark.parametrize("line", ["doAnalyses: TRAN:  Timestep too small; time = 0.0003003, timestep = 2.5e-18",
                                  "tran simulation(s) aborted"])
def test_aborted_transient_fails(tmp_path, monkeypatch, line):
    print(f"bench: a fake ngspice that prints {line!r} and exits 0")
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text(f"#!/bin/sh\necho 'No. of Data Rows : 161'\necho '{line}'\necho 'v(q) = 0.98'\nexit 0\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:{os.environ['PATH']}")
    with pytest.raises(bench.BenchError, match="ngspice failed"):
        bench.run_ngspice("* deck\n.end\n", tmp_path, "aborted")
