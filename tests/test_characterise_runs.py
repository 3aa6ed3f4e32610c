# Characterisation against second simulations
"""Holds the built Liberty and cell table of BUF to hand calculations and to decks written here."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest
from support import ROOT

from rampart.bench import configuration, input_levels
from rampart.characterise import measure
from rampart.characterise.session import (LOADS, OPTIONS, SLEWS, Corner, header, read_waves,
                                          spice_init)
from rampart.characterise.verilog import children, read_groups
from rampart.rules import LOAD_LENGTH, TAIL_CURRENT, corners

TYPICAL = Corner("typ_1p20V_27C", "tt", 1.2, 27.0)
BUILT = ROOT / "build"


def built_library(name):
    path = BUILT / "lib" / f"rampart_{name}.lib"
    assert path.is_file(), f"no Liberty file {path}: run make first"
    return read_groups(path.read_text())


def buffer_group(library):
    return next(group for group in children(library, "cell") if group[1] == "rampart_buf_1")


def entry(group, pin, related, kind, row, column):
    output = next(child for child in children(group, "pin") if child[1] == pin)
    timing = next(child for child in children(output, "timing") if child[2]["related_pin"] == related)
    found = next(child for child in children(timing, kind))
    return [[float(word) for word in text.split(",")] for text in found[2]["values"][0]][row][column]


def run_deck(folder, lines, name):
    """Run a deck beside its own start-up file and return ngspice's output."""
    folder.mkdir(parents=True, exist_ok=True)
    spice_init(folder)
    (folder / f"{name}.sp").write_text("\n".join(lines) + "\n")
    print(f"running ngspice on {folder / name}.sp")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2",
                                     OMP_NUM_THREADS="1"))
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, f"ngspice failed: {result.stderr[-500:]}"
    return result.stdout


def deck_head(corner, title):
    netlists = [BUILT / "extracted" / f"{name}.spice" for name in ("rampart_buf_1", "rampart_bias")]
    for path in netlists:
        assert path.is_file(), f"no netlist {path}: run make first"
    return [f"* {title}", *header(corner), *(f".include {path}" for path in netlists),
            configuration()["fixture"].strip(), "vvss vss 0 0", "vvdd vdd 0 {vdd}"]


def test_leakage_is_tail_current_times_supply():
    for entry_ in corners():
        library = built_library(entry_["name"])
        leakage = float(buffer_group(library)[2]["cell_leakage_power"]) * 1e-12
        hand = TAIL_CURRENT * entry_["vdd"]
        print(f"{entry_['name']}: Liberty {leakage * 1e9:.3f} nW, tail current times VDD {hand * 1e9:.3f} nW")
        assert leakage == pytest.approx(hand, rel=0.05, abs=0)


def test_four_load_delay_against_one_load(tmp_path):
    slew, load = SLEWS[1], LOADS[2]
    table = entry(buffer_group(built_library(TYPICAL.name)), "Y", "A", "cell_rise", 1, 2) * 1e-9

    # Ramp A up alone into one BUF with one load, as the sign-off would
    low, high = input_levels(configuration(), "A", TYPICAL.vdd)
    ramp = slew / 0.6
    step = 200e-6
    watch = 0.02 * step
    cross = watch + ramp
    end = cross + ramp + step
    longest = (end - watch) / 20
    points = [(0, low), (cross - ramp / 2, low), (cross + ramp / 2, high), (1e3, high)]
    def pwl(values):
        return " ".join(f"{time:.12g} {volts:.9g}" for time, volts in values)
    complement = [(time, low + high - volts) for time, volts in points]
    lines = deck_head(TYPICAL, "one BUF, one load") + [
        f"va a 0 pwl({pwl(points)})", f"va_n a_n 0 pwl({pwl(complement)})",
        "xdut a a_n y y_n vbn vbp vdd vss rampart_buf_1", f"cy y 0 {load:g}", f"cy_n y_n 0 {load:g}",
        f".option noinit {OPTIONS} abstol={2e-15 * TYPICAL.vdd / step / 1000:.3g}",
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"tran {longest / 10:.6g} {end:.12g} {max(0, watch - longest):.12g} {longest:.6g}",
        "wrdata single.txt v(y)", ".endc", ".end"]
    run_deck(tmp_path, lines, "single")
    wave = read_waves(tmp_path / "single.txt", end)
    single = max(measure.delay(wave["time"], wave["v(y)"], cross, "single"))
    print(f"rise of Y at {slew * 1e9:g} ns and {load * 1e15:g} fF: four-load deck {table * 1e9:.2f} ns, "
          f"one BUF alone {single * 1e9:.2f} ns")
    assert table == pytest.approx(single, rel=0.01)


def test_input_capacitance_against_ngspice_integral(tmp_path):
    """Liberty's capacitance is charge over swing for a whole edge. A 10 mV step at rest moves
    only 0.9 to 1.3 fF per volt, since it leaves out the pair's switching, so this compares a
    whole edge, integrated by ngspice's own measure, with the charge over the swing by hand."""
    group = buffer_group(built_library(TYPICAL.name))
    pin = next(child for child in children(group, "pin") if child[1] == "A")
    stated = float(pin[2]["capacitance"]) * 1e-15

    # Move the pair up and then down in 200 ns, with 1 fF loads
    low, high = input_levels(configuration(), "A", TYPICAL.vdd)
    ramp = SLEWS[0] / 0.6
    up, down = 20e-6, 220e-6
    points = f"0 {low} {up} {low} {up + ramp:.9g} {high} {down} {high} {down + ramp:.9g} {low}"
    mirrored = f"0 {high} {up} {high} {up + ramp:.9g} {low} {down} {low} {down + ramp:.9g} {high}"
    lines = deck_head(TYPICAL, "one edge each way on A") + [
        f"va a 0 pwl({points})", f"va_n a_n 0 pwl({mirrored})",
        "xdut a a_n y y_n vbn vbp vdd vss rampart_buf_1", "cy y 0 1f", "cy_n y_n 0 1f",
        ".option reltol=1e-4", ".control", "tran 10n 420u 0 0.2u",
        "meas tran rest_high avg i(va) from=200u to=219u", "meas tran rest_low avg i(va) from=400u to=419u",
        "meas tran rising integ i(va) from=19u to=219u", "meas tran falling integ i(va) from=219u to=419u",
        "let up_charge = -(rising - rest_high * 200u)", "let down_charge = -(falling - rest_low * 200u)",
        "print up_charge down_charge", ".endc", ".end"]
    output = run_deck(tmp_path, lines, "edges")
    found = {name: float(value) for name, value in
             re.findall(r"^(up_charge|down_charge) = (\S+)$", output, re.MULTILINE)}
    assert set(found) == {"up_charge", "down_charge"}, "ngspice printed no charge"
    hand = (abs(found["up_charge"]) + abs(found["down_charge"])) / 2 / (high - low)
    print(f"A: Liberty {stated * 1e15:.3f} fF; ngspice moves {found['up_charge'] * 1e15:.3f} and "
          f"{found['down_charge'] * 1e15:.3f} fC over {(high - low) * 1e3:.0f} mV, so {hand * 1e15:.3f} fF")
    assert stated == pytest.approx(hand, rel=0.05, abs=0)


def test_chain_against_ngspice_measures(tmp_path):
    pickle = BUILT / "characterise" / "measurements.pickle"
    assert pickle.is_file(), f"no measurements {pickle}: run make first"
    import pickle as pickling
    measured = pickling.loads(pickle.read_bytes())["rampart_buf_1", TYPICAL.name]["chain"][(4, "rise")]

    # A BUF driven by a 0.8 us ramp drives the BUF under test, which drives four BUF inputs
    low, high = input_levels(configuration(), "A", TYPICAL.vdd)
    ramp = SLEWS[1] / 0.6
    lines = deck_head(TYPICAL, "fan-out 4 chain") + [
        f"vd d 0 pwl(0 {low} 50u {low} {50e-6 + ramp:.9g} {high})",
        f"vd_n d_n 0 pwl(0 {high} 50u {high} {50e-6 + ramp:.9g} {low})",
        "xdrive d d_n a a_n vbn vbp vdd vss rampart_buf_1",
        "xdut a a_n y y_n vbn vbp vdd vss rampart_buf_1",
        *(f"xload{number} y y_n z{number} z{number}_n vbn vbp vdd vss rampart_buf_1" for number in range(4)),
        ".option method=trap reltol=1e-4", ".control", "tran 10n 300u 0 0.2u",
        "meas tran inputs_cross when v(a)=v(a_n) cross=1",
        "meas tran outputs_cross when v(y)=v(y_n) cross=1",
        "let crossing = outputs_cross - inputs_cross", "print crossing",
        "meas tran final find v(y) at=299u", "meas tran start find v(y) at=49u",
        "let limit = final - 0.1 * (final - start)",
        "meas tran settled when v(y)=limit rise=last",
        "let settle = settled - inputs_cross", "print settle", ".endc", ".end"]
    output = run_deck(tmp_path, lines, "chain")
    found = {name: float(value) for name, value in re.findall(r"^(crossing|settle) = (\S+)$", output, re.MULTILINE)}
    print(f"rail crossing at fan-out 4: characteriser {measured['crossing'] * 1e9:.1f} ns, "
          f"ngspice {found['crossing'] * 1e9:.1f} ns; settling of Y: characteriser "
          f"{measured['settle'] * 1e6:.3f} us (both rails), ngspice {found['settle'] * 1e6:.3f} us (Y)")
    assert measured["crossing"] == pytest.approx(found["crossing"], rel=0.03)
    assert measured["settle"] >= found["settle"] * 0.97
    assert measured["settle"] == pytest.approx(found["settle"], rel=0.25)


def rate_case(tmp_path):
    """Return the built rate of AND2 at tt, 27 C, its output's capacitance at fan-out 4, and its levels."""
    pickle = BUILT / "characterise" / "measurements.pickle"
    assert pickle.is_file(), f"no measurements {pickle}: run make first"
    import pickle as pickling
    measured = pickling.loads(pickle.read_bytes())["rampart_and2_1", TYPICAL.name]
    chain = measured["chain"]
    rate = 1 / (chain[(4, "rise")]["settle"] + chain[(4, "fall")]["settle"])

    # Add up the extracted capacitors on Y and four BUF inputs from the built Liberty
    total = 0.0
    for line in (BUILT / "extracted" / "rampart_and2_1.spice").read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Cc" and "Y" in words[1:3]:
            total += float(words[3])
    group = buffer_group(built_library(TYPICAL.name))
    pin = next(child for child in children(group, "pin") if child[1] == "A")
    capacitance = total + 4 * float(pin[2]["capacitance"]) * 1e-15
    return rate, capacitance, measured["levels"]


@pytest.mark.xfail(strict=True, reason="a linear load of VSW / I leaves out that the bulk-drain load conducts "
                                       "only a few nanosiemens near VDD, so it overstates the rate about 2.7 times (R11)")
def test_rate_against_a_linear_load(tmp_path):
    rate, capacitance, levels = rate_case(tmp_path)

    # Each toggle settles one rising rail within 10%: ln 10 time constants of VSW / I times C
    constant = levels["swing"] / TAIL_CURRENT * capacitance
    hand = 1 / (2 * np.log(10) * constant)
    print(f"AND2 at fan-out 4: {capacitance * 1e15:.2f} fF, built rate {rate / 1e3:.1f} kHz, "
          f"linear load {hand / 1e3:.1f} kHz")
    assert rate == pytest.approx(hand, rel=0.40, abs=0)


def test_rate_against_the_load_curve(tmp_path):
    rate, capacitance, levels = rate_case(tmp_path)

    # Sweep one load on the bias block's VBP, as a second simulation of the load alone
    lines = deck_head(TYPICAL, "one load against its output") + [
        "vout out 0 0.9", f"xload out vbp vdd out sg13_hv_pmos w=0.3u l={LOAD_LENGTH:g}u ng=1 m=1",
        ".control", "set wr_singlescale", "set wr_vecnames", "dc vout 0.85 1.2 0.0005",
        "let load = i(vout)", "wrdata load.txt load", ".endc", ".end"]
    run_deck(tmp_path, lines, "load")
    curve = read_waves(tmp_path / "load.txt", 1.2)
    volts, amperes = curve["v-sweep"], curve["load"]

    # Each toggle settles one rising rail within 10%: C times the integral of dV over the load's current
    high = TYPICAL.vdd + levels["high"]
    low = high - levels["swing"]
    path = np.linspace(low, high - 0.1 * levels["swing"], 4000)
    rise = capacitance * np.trapezoid(1 / np.interp(path, volts, amperes), path)
    hand = 1 / (2 * rise)
    print(f"AND2 at fan-out 4: {capacitance * 1e15:.2f} fF, rising rail settles in {rise * 1e6:.2f} us; "
          f"built rate {rate / 1e3:.1f} kHz, load curve {hand / 1e3:.1f} kHz")
    assert rate == pytest.approx(hand, rel=0.40, abs=0)
