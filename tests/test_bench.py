# Bench measurement tests
"""Checks the measurements of rampart.bench on made-up data, with no simulator."""

import math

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


def test_thermal_voltage_ratio():

    # The same voltage counts 233.15 / 398.15 = 0.586 times as many UT at 125 C as at -40 C
    ratio = bench.thermal_voltage(-40) / bench.thermal_voltage(125)
    print(f"UT at -40 C over UT at 125 C: {ratio:.4f}")
    assert ratio == pytest.approx(233.15 / 398.15, rel=1e-9)
    assert bench.thermal_voltage(27) == pytest.approx(0.025865, rel=1e-4)


@pytest.mark.parametrize("first, second", [(0.130, 0.100), (0.100, 0.130)])
def test_least_headroom_in_both_orders(first, second):
    pair = {"B": "N", "B_N": "Y"}
    samples = {"s0": {"v(xdut.n)": 0.50, "v(y)": 0.95, "v(xdut.t)": 0.90 - second},
               "s1": {"v(xdut.n)": 0.50, "v(y)": 0.95, "v(xdut.t)": 0.90 - second},
               "s2": {"v(xdut.n)": 0.30 + first, "v(y)": 0.95, "v(xdut.t)": 0.30},
               "s3": {"v(xdut.n)": 0.30 + second, "v(y)": 0.95, "v(xdut.t)": 0.30}}
    print(f"two states with B high and drain-source voltages {first} and {second} V")
    found = bench.least_headroom(AND2, samples, pair, 125)
    hand = min(first, second) / bench.thermal_voltage(125)
    assert found == pytest.approx(hand, rel=1e-9)


def test_headroom_of_a_missing_probe_fails():
    pair = {"B": "N", "B_N": "Y"}
    print("a state whose drain was not read")
    with pytest.raises(bench.BenchError, match=r"no value of v\(xdut.n\) in state s3"):
        bench.least_headroom(AND2, {"s3": {"v(xdut.t)": 0.3}}, pair, 125)


def test_stack_log_with_a_garbled_or_missing_line_fails():
    names = ["s3_p0", "s3_p1", "s3_p2"]
    print("a stack log with a garbled value, and one without the tail's line")
    with pytest.raises(bench.BenchError, match="cannot read s3_p2"):
        bench.read_values("s3_p0 = 0.43\ns3_p1 = 0.95\ns3_p2 = 0.3O\n", names, "stack_and2.out")
    with pytest.raises(bench.BenchError, match="no value for s3_p2"):
        bench.read_values("s3_p0 = 0.43\ns3_p1 = 0.95\n", names, "stack_and2.out")


def test_lower_pairs_from_the_schematics():
    print("lower pairs of AND2, XOR2 and DLAT, and none for BUF")
    assert bench.lower_pair(bench.logic_cell("rampart_and2_1")) == {"B": "N", "B_N": "Y"}
    assert bench.lower_pair(bench.logic_cell("rampart_xor2_1")) == {"B": "N1", "B_N": "N2"}
    assert bench.lower_pair(bench.logic_cell("rampart_dlat_1")) == {"CLK": "S", "CLK_N": "H"}
    assert bench.lower_pair(bench.logic_cell("rampart_buf_1")) is None


def test_latch_states_hold_both_values():
    labels = [(state.label, state.vector, state.stored) for state in bench.cell_states(bench.logic_cell("rampart_dlat_1"))]
    print(labels)
    assert labels == [("open0", {"D": 0, "CLK": 1}, None), ("open1", {"D": 1, "CLK": 1}, None),
                      ("hold0", {"D": 1, "CLK": 0}, 0), ("hold1", {"D": 0, "CLK": 0}, 1)]
