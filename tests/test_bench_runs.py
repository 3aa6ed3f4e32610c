# Bench runs against second methods
"""Runs the benches of rampart.bench on the extracted cells at tt, 27 C, and holds each
kind of figure to a hand calculation or a second simulation."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest
from support import ROOT, run

from rampart import bench
from rampart.rules import LOAD_LENGTH

CORNER = "typ_1p20V_27C"
VDD = 1.2
TEMPERATURE = 27.0


@pytest.fixture(scope="module")
def loop_run():
    """Run the loop bench through the sign-off, and keep its folder, header and cells."""
    for cell in (bench.BIAS_CELL, bench.BUFFER_CELL):
        path = ROOT / "build" / "islands" / f"{cell}.spice"
        assert path.is_file(), f"no extracted netlist {path}: run make first"
    result = run(["signoff", "sim", "signoff/rampart.toml", "loop", "--corner", CORNER])
    assert result.returncode == 0, "signoff sim failed"
    folder = ROOT / "build" / "signoff" / "rampart.sim.loop"
    point = folder / "spec" / "loop" / CORNER
    for name in ("header.spice", "cells.spice"):
        assert (point / name).is_file(), f"the sign-off left no {name} in {point}"
    summary = re.search(rf"^loop {CORNER}: (.*)$", result.stdout, re.MULTILINE)
    assert summary, "signoff sim printed no figures of the loop bench"
    figures = {name: float(value) for name, value in re.findall(r"(\w+)=([-+0-9.eE]+)", summary[1])}
    return {"point": point, "spice": folder / "spice", "figures": figures}


def bench_context(loop_run, tmp_path):
    os.environ["SPICE_USERINIT_DIR"] = str(loop_run["spice"])
    os.environ["PDK"] = "ihp-sg13g2"
    return bench.Context(header=loop_run["point"] / "header.spice",
                         netlist=loop_run["point"] / "cells.spice", folder=tmp_path,
                         vdd=VDD, temp=TEMPERATURE, corner=CORNER)


def figures_of(command, environment):
    """Run a bench command and return its printed figures."""
    print(f"running: {' '.join(command)}")
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    print(result.stdout.rstrip())
    print(result.stderr.rstrip())
    assert result.returncode == 0, f"{command} exited with {result.returncode}"
    return {name: float(value) for name, value in
            re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}


def without_capacitor(subcircuits):
    """Return the cells with the bias block's VBP capacitor taken out, for a loop of less margin.

    The drawn loop has too much margin for a step to overshoot measurably, so
    the two methods are compared on this variant. The design is not changed.
    """
    bias = subcircuits[bench.BIAS_CELL]
    kept = [line for line in bias.lines
            if not re.match(r"(?i)^x\S*\s+VBP\s+VDD\s+VBP\s+VBP\s+\S*pmos", line)]
    assert len(kept) == len(bias.lines) - 1, "no single VBP capacitor in the bias block"
    return dict(subcircuits, **{bench.BIAS_CELL: bench.Subcircuit(bias.name, bias.ports, kept)})


def test_margin_against_step_overshoot(loop_run, tmp_path, capsys):
    context = bench_context(loop_run, tmp_path)
    variant = without_capacitor(bench.netlist_cells(context))
    bench.loop(context, subcircuits=variant, counts=(0,))
    bench.step(context, subcircuits=variant)
    printed = capsys.readouterr().out
    print(printed)
    margin = float(re.search(r"^margin_empty_deg = (\S+)$", printed, re.MULTILINE)[1])
    stepped = float(re.search(r"^margin_step_deg = (\S+)$", printed, re.MULTILINE)[1])
    overshoot = float(re.search(r"^overshoot_pct = (\S+)$", printed, re.MULTILINE)[1])
    print(f"without the capacitor: Middlebrook {margin:.1f} degrees, step overshoot "
          f"{overshoot:.2f}% gives {stepped:.1f} degrees")

    # Hold the two within 12 degrees, which tells 30 from 60
    assert stepped == pytest.approx(margin, abs=12)


def test_drawn_loop_against_step_overshoot(loop_run, tmp_path, capsys):
    """The drawn block's margin is low enough for a step to overshoot, so the two methods meet on it too."""
    bench.step(bench_context(loop_run, tmp_path))
    printed = capsys.readouterr().out
    print(printed)
    stepped = float(re.search(r"^margin_step_deg = (\S+)$", printed, re.MULTILINE)[1])
    margin = loop_run["figures"]["margin_empty_deg"]
    print(f"drawn block: Middlebrook {margin:.1f} degrees, step overshoot gives {stepped:.1f} degrees")
    assert stepped == pytest.approx(margin, abs=12)


def test_full_row_has_more_margin(loop_run):
    empty = loop_run["figures"]["margin_empty_deg"]
    full = loop_run["figures"]["margin_full_deg"]
    print(f"margin {empty:.1f} degrees empty, {full:.1f} degrees with 64 stages")
    assert full > empty


def test_held_off_loop_reports_no_settling(loop_run, tmp_path):
    library = bench.configuration()
    held = re.sub(r"(?m)^(vbias_swing\s+\S+\s+\S+\s+).*$", r"\1{vdd}", library["fixture"])
    assert held != library["fixture"], "the fixture has no vbias_swing"
    print("start-up with VSWREF at VDD, one stage on the tracks")
    with pytest.raises(bench.NoSettling):
        bench.startup(bench_context(loop_run, tmp_path), dict(library, fixture=held), count=1)


def test_settling_against_ngspice_measure(loop_run, tmp_path, capsys):
    context = bench_context(loop_run, tmp_path)
    bench.startup(context, count=1)
    settled = float(re.search(r"^settle_us = (\S+)$", capsys.readouterr().out, re.MULTILINE)[1])

    # Run the same deck again with the trapezoidal rule and ngspice's own measure
    deck = (tmp_path / "startup.sp").read_text()
    low = bench.limit("buf_swing_least", "min") * 1e-3
    high = bench.limit("buf_swing_most", "max") * 1e-3
    control = deck.index(".control")
    end = bench.limit("startup", "max") * 1e-6 * bench.RUN_PER_LIMIT
    second = deck[:control] + "\n".join([
        ".option method=trap", ".control", f"tran 0.1u {end:.6g} 0 1u",
        "let swing = v(row_y0) - v(row_y0_n)",
        f"let outside = (swing lt {low}) + (swing gt {high})",
        "meas tran leaves when outside=0.5 fall=last", ".endc", ".end"]) + "\n"
    output = bench.run_ngspice(second, tmp_path, "startup_second")
    measured = bench.read_values(output, ["leaves"], "startup_second.out")["leaves"] * 1e6
    print(f"rampart.bench {settled:.2f} us, ngspice's measure with trap {measured:.2f} us")
    assert measured == pytest.approx(settled, rel=0.05)


def test_stage_and_bias_current_against_hand(loop_run, tmp_path, capsys):
    bench.current(bench_context(loop_run, tmp_path),
                  subcircuits=bench.read_subcircuits(
                      "\n".join((ROOT / "build" / "islands" / f"{cell}.spice").read_text()
                                for cell in (bench.BIAS_CELL, bench.BUFFER_CELL)), "islands"))
    printed = capsys.readouterr().out
    stage = [float(value) for value in re.findall(r"^stage_na = (\S+)$", printed, re.MULTILINE)]
    bias = float(re.search(r"^bias_na = (\S+)$", printed, re.MULTILINE)[1])

    # A stage mirrors IREF 1:1. Besides IREF the block has five branches of about 10 nA, the VBN
    # diode and the replica's four copies, and four of about 5 nA, the cascode gates' diode, the
    # folding sources' diode and the two folding sources, which carry the amplifier's tail. The
    # amplifier's sinks carry about half a tail's current (design review P5).
    print(f"stage {stage} nA against 10 nA, bias block {bias:.2f} nA against 70 nA")
    assert len(stage) == 2
    assert all(value == pytest.approx(10.0, rel=0.05) for value in stage)
    assert bias == pytest.approx(70.0, rel=0.10)


def test_headroom_against_a_lone_load(loop_run, tmp_path, capsys):
    context = bench_context(loop_run, tmp_path)
    bench.headroom(context)
    headroom = float(re.search(r"^headroom_mv = (\S+)$", capsys.readouterr().out, re.MULTILINE)[1])

    # Find the gate voltage at which one load carries 10 nA with its drain one swing below VDD
    deck = "\n".join([
        "* lone load", f".include {context.header.resolve()}",
        "vsource source 0 {vdd}", "vdrain drain 0 {vdd - 0.3}", "vgate gate 0 0.6",
        f"xload drain gate source drain sg13_hv_pmos w=0.3u l={LOAD_LENGTH:g}u ng=1 m=1",
        ".control", "dc vgate 0.2 1.2 0.0005", "let load = i(vdrain)",
        "meas dc gate_at when load=10n", "let lone = 1.2 - gate_at", "print lone", ".endc", ".end"])
    output = bench.run_ngspice(deck + "\n", tmp_path, "lone_load")
    lone = bench.read_values(output, ["lone"], "lone_load.out")["lone"] * 1e3
    print(f"bench {headroom:.1f} mV, lone load {lone:.1f} mV")
    assert headroom == pytest.approx(lone, abs=15)


def test_swing_against_a_transfer_sweep(loop_run, tmp_path, capsys):
    context = bench_context(loop_run, tmp_path)
    subcircuits = bench.read_subcircuits(
        "\n".join((ROOT / "build" / "islands" / f"{cell}.spice").read_text()
                  for cell in (bench.BIAS_CELL, bench.BUFFER_CELL)), "islands")
    bench.swing(context, subcircuits=subcircuits)
    least = float(re.search(r"^buf_least_mv = (\S+)$", capsys.readouterr().out, re.MULTILINE)[1])

    # Sweep A against A_N across the input levels, with no island diodes
    library = bench.configuration()
    low, high = bench.input_levels(library, "A", VDD)
    netlist = "\n".join(bench.with_lines(subcircuit, []) for subcircuit in subcircuits.values())
    body = [f"va a 0 {low}", f"va_n a_n 0 {high}",
            "xdut a a_n y y_n vbn vbp vdd vss rampart_buf_1",
            ".control", f"dc va {low} {high} 0.005", "let difference = v(y) - v(y_n)",
            "let ends = difference[length(difference) - 1]", "print ends", ".endc"]
    deck = bench.deck_text("transfer sweep", context, netlist, library["fixture"], body)
    deck = deck.replace(f"va_n a_n 0 {high}", f"ea_n a_n 0 vol='{low + high} - v(a)'")
    output = bench.run_ngspice(deck, tmp_path, "transfer")
    swept = bench.read_values(output, ["ends"], "transfer.out")["ends"] * 1e3
    print(f"swing bench {least:.2f} mV, transfer sweep at A high {swept:.2f} mV")
    assert swept == pytest.approx(least, rel=0.02)


def test_and2_stack_against_an_operating_point(loop_run, tmp_path, capsys):
    subcircuits = bench.read_subcircuits(
        "\n".join((ROOT / "build" / "islands" / f"{cell}.spice").read_text()
                  for cell in (bench.BIAS_CELL, "rampart_and2_1")), "islands")
    context = bench_context(loop_run, tmp_path)
    bench.stack(context, subcircuits=subcircuits)
    figure = float(re.search(r"^and2_vds_ut = (\S+)$", capsys.readouterr().out, re.MULTILINE)[1])

    # Print the lower device's two nodes with A and B high, with no island diodes
    library = bench.configuration()
    low, high = bench.input_levels(library, "A", VDD)
    netlist = "\n".join(bench.with_lines(subcircuit, []) for subcircuit in subcircuits.values())
    body = [f"va a 0 {high}", f"va_n a_n 0 {low}", f"vb b 0 {high}", f"vb_n b_n 0 {low}",
            "xdut a a_n b b_n y y_n vbn vbp vdd vss rampart_and2_1",
            ".control", "op", "let drain = v(xdut.n)", "let source = v(xdut.t)", "print drain source", ".endc"]
    output = bench.run_ngspice(bench.deck_text("AND2 at A = B = 1", context, netlist, library["fixture"], body),
                               tmp_path, "operating_point")
    nodes = bench.read_values(output, ["drain", "source"], "operating_point.out")
    hand = (nodes["drain"] - nodes["source"]) / bench.thermal_voltage(TEMPERATURE)
    print(f"AND2 at A = B = 1: drain {nodes['drain']:.4f} V, source {nodes['source']:.4f} V, "
          f"{hand:.3f} UT; the stack bench gives {figure:.3f} UT over every state")
    assert figure == pytest.approx(hand, rel=0.05)
