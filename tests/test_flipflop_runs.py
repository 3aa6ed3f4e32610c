# Flip-flop and full adder against second simulations
"""Holds the built Liberty and cell table of DFFR and FA to hand calculations and to decks written here.

The decks simulate one DFFR on each bias fixture, with its own sources, and
judge each figure by definitions of their own: a delay from 50% to 50%, and a
stored value by the level nearer the output's end.
"""

import os
import pickle
import subprocess
import tomllib

import numpy as np
import pytest
from support import ROOT, built

from rampart.bench import BOLTZMANN_OVER_CHARGE, configuration, input_levels
from rampart.characterise import measure
from rampart.characterise.session import (LOADS, OPTIONS, SLEWS, Corner, fixture_copy, header, read_waves,
                                          spice_init)
from rampart.characterise.verilog import children, read_groups
from rampart.rules import TAIL_CURRENT

TYPICAL = Corner("typ_1p20V_27C", "tt", 1.2, 27.0)
BUILT = ROOT / "build"
NETLISTS = BUILT / "extracted"
LIBRARIES = BUILT / "lib"
MEASUREMENTS = BUILT / "characterise" / "measurements.pickle"
PINS = ("D", "CLK", "RST")

# The plan's slope factor at 27 C: 4 n UT is 138 mV
SLOPE_SWING = 0.138


def built_cell(name):
    path = LIBRARIES / f"rampart_{TYPICAL.name}.lib"
    assert path.is_file(), f"no Liberty file {path}: run make first"
    found = [group for group in children(read_groups(path.read_text()), "cell") if group[1] == name]
    assert found, f"{path} has no cell {name}: characterise it first"
    return found[0]


def timing(group, pin, related, kind):
    output = next(child for child in children(group, "pin") if child[1] == pin)
    found = [child for child in children(output, "timing")
             if child[2]["related_pin"] == related and child[2]["timing_type"] == kind]
    assert len(found) == 1, f"no single {kind} timing of {related} to {pin}"
    return found[0]


def entry(timing_group, kind, row, column):
    found = children(timing_group, kind)
    assert len(found) == 1, f"no {kind} table"
    return [[float(word) for word in text.split(",")] for text in found[0][2]["values"][0]][row][column] * 1e-9


def netlist(name):
    path = NETLISTS / f"{name}.spice"
    assert path.is_file(), f"no netlist {path}: run make first"
    return path


def measured(name):
    assert MEASUREMENTS.is_file(), f"no measurements {MEASUREMENTS}: run make first"
    found = pickle.loads(MEASUREMENTS.read_bytes())
    assert (name, TYPICAL.name) in found, f"{MEASUREMENTS} holds no {name} at {TYPICAL.name}"
    return found[name, TYPICAL.name]


# Decks of DFFR copies

def ramp_points(start, events, low, high):
    """Return a rail's PWL points from its start value and its (time of 50%, slew, value) events."""
    points, value = [(0.0, start)], start
    for time, slew, new in sorted(events):
        ramp = slew / 0.6
        points += [(time - ramp / 2, value), (time + ramp / 2, new)]
        value = new
    points.append((1e3, value))
    return [(time, high if level else low) for time, level in points]


def run_copies(folder, copies, end, load):
    """Simulate DFFR copies, each {pin: (start value, [(time of 50%, slew, value)])}, on a fixture of its
    own; return the waves of their pins."""
    library = configuration()
    step = tomllib.loads((ROOT / "signoff" / "rampart.toml").read_text())["library"]["step_ns"] * 1e-9
    lines = [f"* {len(copies)} DFFR copies", *header(TYPICAL),
             *(f".include {netlist(name).resolve()}" for name in ("rampart_dffr_1", "rampart_bias")), "vvss vss 0 0"]
    probes = []
    for prefix, moves in copies.items():
        lines += [fixture_copy(library["fixture"], prefix), f"v{prefix}_vdd {prefix}_vdd 0 {{vdd}}"]
        for pin in PINS:
            low, high = input_levels(library, pin, TYPICAL.vdd)
            start, events = moves[pin]
            for rail, inverted in ((pin, 0), (f"{pin}_N", 1)):
                points = ramp_points(start ^ inverted, [(time, slew, value ^ inverted) for time, slew, value in events],
                                     low, high)
                lines.append(f"v{prefix}_{rail.lower()} {prefix}_{rail.lower()} 0 pwl("
                             + " ".join(f"{time:.12g} {volts:.9g}" for time, volts in points) + ")")
        ports = ["D", "D_N", "CLK", "CLK_N", "RST", "RST_N", "Q", "Q_N", "VBN", "VBP", "VDD"]
        lines.append(f"x{prefix} {' '.join(f'{prefix}_{port.lower()}' for port in ports)} vss rampart_dffr_1")
        lines += [f"c{prefix}_{rail} {prefix}_{rail} 0 {load:g}" for rail in ("q", "q_n")]
        probes += [f"v({prefix}_{rail})" for rail in ("clk", "rst", "d", "q", "q_n")]
    longest = step / 100
    lines += [f".option noinit {OPTIONS} abstol={2e-15 * TYPICAL.vdd / step / 1000:.3g}", ".control",
              "set wr_singlescale", "set wr_vecnames", f"tran {longest / 10:.6g} {end:.12g} 0 {longest:.6g}",
              f"wrdata copies.txt {' '.join(probes)}", ".endc", ".end"]
    folder.mkdir(parents=True, exist_ok=True)
    spice_init(folder)
    (folder / "copies.sp").write_text("\n".join(lines) + "\n")
    print(f"running ngspice on {folder / 'copies.sp'}")
    result = subprocess.run(["ngspice", "-b", "copies.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2",
                                     OMP_NUM_THREADS="1"))
    (folder / "copies.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, f"ngspice failed: {result.stderr[-500:]}"
    return read_waves(folder / "copies.txt", end), step


def stored(waves, prefix):
    """Return the value that a copy's Q ends nearer to."""
    low, high = input_levels(configuration(), "Q", TYPICAL.vdd)
    return int(waves[f"v({prefix}_q)"][-1] > (low + high) / 2)


@built("rampart_dffr_1")
def test_clock_and_clear_delays_against_single_copies(tmp_path):
    slew, load = SLEWS[1], LOADS[2]
    group = built_cell("rampart_dffr_1")
    clock = entry(timing(group, "Q", "CLK", "rising_edge"), "cell_rise", 1, 2)
    clear = entry(timing(group, "Q", "RST", "clear"), "cell_fall", 1, 2)
    preset = entry(timing(group, "Q_N", "RST", "preset"), "cell_rise", 1, 2)

    # Store 1 at a clock edge, then clear it with the clock high, and with the clock low
    step = 200e-6
    quick = step / 200
    release = [(0.02 * step + quick / 0.6, quick, 0)]
    store = (step + 0.02 * step + quick / 0.6, quick, 1)
    copies = {"edge": {"D": (1, []), "CLK": (0, [(step + 0.02 * step + slew / 0.6, slew, 1)]), "RST": (1, release)},
              "high": {"D": (1, []), "CLK": (0, [store]), "RST": (1, release + [(2.02 * step + slew / 0.6, slew, 1)])},
              "low": {"D": (1, []), "CLK": (0, [store, (2.02 * step + quick / 0.6, quick, 0)]),
                      "RST": (1, release + [(3.02 * step + slew / 0.6, slew, 1)])}}
    waves, step_ns = run_copies(tmp_path, copies, 4.2 * step, load)
    assert step_ns == step, "the sign-off's step_ns is no longer 200 us; set step here to it"
    time = waves["time"]
    found = {}
    for prefix, pin, rail in (("edge", "clk", "q"), ("high", "rst", "q"), ("low", "rst", "q"),
                              ("high", "rst", "q_n"), ("low", "rst", "q_n")):
        cross = [at for at, _, _ in copies[prefix][pin.upper()][1]][-1]
        keep = time >= cross - step / 2
        found[prefix, rail] = max(measure.delay(time[keep], waves[f"v({prefix}_{rail})"][keep], cross, prefix))
    print(f"CLK to Q rise: table {clock * 1e9:.1f} ns, deck {found['edge', 'q'] * 1e9:.1f} ns")
    print(f"RST to Q fall: table {clear * 1e9:.1f} ns, deck {found['high', 'q'] * 1e9:.1f} ns with the clock high, "
          f"{found['low', 'q'] * 1e9:.1f} ns with it low")
    print(f"RST to Q_N rise: table {preset * 1e9:.1f} ns, deck {found['high', 'q_n'] * 1e9:.1f} and "
          f"{found['low', 'q_n'] * 1e9:.1f} ns")
    assert clock == pytest.approx(found["edge", "q"], rel=0.02)
    assert clear == pytest.approx(max(found["high", "q"], found["low", "q"]), rel=0.02)
    assert preset == pytest.approx(max(found["high", "q_n"], found["low", "q_n"]), rel=0.02)


@built("rampart_dffr_1")
def test_constraints_hold_against_races(tmp_path):
    """Each of setup and hold of D rising, recovery and removal of RST must store as the table says at
    1.2 times its distance from the clock edge, and fail at 0.6 times, which catches a factor of 2."""
    group = built_cell("rampart_dffr_1")
    pins = {child[1]: child for child in children(group, "pin")}
    tables = {}
    for pin, kind, name in (("D", "setup_rising", "rise_constraint"), ("D", "hold_rising", "rise_constraint"),
                            ("RST", "recovery_rising", "fall_constraint"),
                            ("RST", "removal_rising", "fall_constraint")):
        found = [child for child in children(pins[pin], "timing")
                 if child[2]["related_pin"] == "CLK" and child[2]["timing_type"] == kind]
        assert len(found) == 1, f"no single {kind} of {pin}"
        tables[kind.split("_")[0]] = entry(found[0], name, 0, 0)
    print({kind: f"{value * 1e9:.1f} ns" for kind, value in tables.items()})

    # Each copy moves D or RST a distance before (setup, recovery) or after (hold, removal) the clock
    step, slew = 200e-6, SLEWS[0]
    quick = step / 200
    edge = 1.5 * step
    release = [(0.02 * step + quick / 0.6, quick, 0)]
    copies, wanted = {}, {}
    for kind, value in tables.items():
        for label, share in (("works", 1.2), ("fails", 0.6)):
            offset = value * share if value > 0 else value * (2 - share)
            moved = edge - offset if kind in ("setup", "recovery") else edge + offset
            prefix = f"{kind}_{label}"
            clock = (0, [(edge, slew, 1)])
            if kind in ("setup", "hold"):
                copies[prefix] = {"D": (0, [(moved, slew, 1)]), "CLK": clock, "RST": (1, release)}
                stores_new = kind == "setup"
            else:
                copies[prefix] = {"D": (1, []), "CLK": clock, "RST": (1, [(moved, slew, 0)])}
                stores_new = kind == "recovery"
            wanted[prefix] = int(stores_new) if label == "works" else int(not stores_new)
    waves, _ = run_copies(tmp_path, copies, edge + step / 2, LOADS[0])
    found = {prefix: stored(waves, prefix) for prefix in copies}
    print(f"stored {found}, wanted {wanted}")
    assert found == wanted


# Full adder rate

def capacitance_on(path, net):
    """Return the sum of a netlist's capacitors that touch a net."""
    total = 0.0
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "Cc" and net.lower() in (words[1].lower(), words[2].lower()):
            total += float(words[3])
    assert total > 0, f"{path} has no capacitor on {net}"
    return total


def input_capacitance(name, pin):
    group = built_cell(name)
    found = next(child for child in children(group, "pin") if child[1] == pin)
    return float(found[2]["capacitance"]) * 1e-15


@built("rampart_fa_1")
def test_full_adder_rate_against_hand():
    """The rate of FA's path from A to S is one over twice the crossing of X after A's plus the settling
    of S after X's. Each load is a bulk-drain PMOS in weak inversion, whose current
    K exp(-v / n UT) (exp(v / UT) - 1) at a source-drain voltage v is the tail current at the swing."""
    figures = measured("rampart_fa_1")
    chain = figures["chain"]
    rate = 1 / (chain[(4, "rise")]["settle"] + chain[(4, "fall")]["settle"])
    swing, current = figures["levels"]["swing"], TAIL_CURRENT
    thermal = BOLTZMANN_OVER_CHARGE * (TYPICAL.temp + 273.15)
    slope = SLOPE_SWING / (4 * thermal)
    scale = current / (np.exp(-swing / (slope * thermal)) * (np.exp(swing / thermal) - 1))

    def load(volts):
        return scale * np.exp(-volts / (slope * thermal)) * (np.exp(volts / thermal) - 1)

    # S carries its own capacitors and four BUF inputs; X its own and the upper pairs of S and the select of CO
    path = netlist("rampart_fa_1")
    output = capacitance_on(path, "S") + 4 * input_capacitance("rampart_buf_1", "A")
    inner = capacitance_on(path, "X") + input_capacitance("rampart_xor2_1", "A") + \
        input_capacitance("rampart_xor2_1", "B")

    # The rails of X start apart by the swing and cross where they meet
    rising, falling, crossed, tick = swing, 0.0, 0.0, 1e-10
    while rising > falling:
        rising -= load(rising) / inner * tick
        falling += (current - load(falling)) / inner * tick
        crossed += tick

    # S's rising rail settles within 10% of its high level, its falling rail within 10% of its low one
    volts = np.linspace(0.1 * swing, swing, 20001)
    rise = output * np.trapezoid(1 / load(volts), volts)
    volts = np.linspace(0.0, 0.9 * swing, 20001)
    fall = output * np.trapezoid(1 / (current - load(volts)), volts)
    hand = 1 / (2 * (crossed + max(rise, fall)))
    print(f"FA at fan-out 4: S {output * 1e15:.2f} fF, X {inner * 1e15:.2f} fF, n {slope:.3f}; X crosses in "
          f"{crossed * 1e6:.3f} us, S settles in {rise * 1e6:.3f} us rising and {fall * 1e6:.3f} us falling; "
          f"built rate {rate / 1e3:.1f} kHz, hand {hand / 1e3:.1f} kHz")
    assert rate == pytest.approx(hand, rel=0.40, abs=0)
