# Bench runs against second methods
"""Runs the benches of rampart.bench on the extracted cells at tt, 27 C, and holds each
kind of figure to a hand calculation or a second simulation."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest
from support import ROOT, built, run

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


# Three-stage cells

def extracted(*cells):
    """Return the bias block and the cells from build/extracted, as the bench reads them."""
    paths = [ROOT / "build" / "extracted" / f"{cell}.spice" for cell in (bench.BIAS_CELL, *cells)]
    for path in paths:
        assert path.is_file(), f"no extracted netlist {path}: run make first"
    return bench.read_subcircuits("\n".join(path.read_text() for path in paths), "extracted")


@built("rampart_fa_1")
def test_adder_truth_table_after_extraction(loop_run, tmp_path, capsys):
    bench.swing(bench_context(loop_run, tmp_path), subcircuits=extracted("rampart_fa_1"))
    printed = capsys.readouterr().out
    print(printed)
    assert "rampart_fa_1 holds its function in every state" in printed

    # Read S and CO in each of the eight states again, and hold them to integer sums
    output = (tmp_path / "swing_fa.out").read_text()
    cell = bench.logic_cell("rampart_fa_1")
    states = bench.cell_states(cell)
    assert len(states) == 8
    for state in states:
        total = state.vector["A"] + state.vector["B"] + state.vector["CI"]
        values = [float(re.search(rf"^{state.label}_p{number} = (\S+)$", output, re.MULTILINE)[1])
                  for number in range(4)]
        print(f"{bench.describe(state)}: S - S_N {(values[0] - values[1]) * 1e3:.1f} mV, "
              f"CO - CO_N {(values[2] - values[3]) * 1e3:.1f} mV, sum {total}")
        assert (values[0] > values[1]) == bool(total & 1)
        assert (values[2] > values[3]) == bool(total >> 1)


@built("rampart_fa_1")
def test_adder_with_its_carry_rails_exchanged_fails(loop_run, tmp_path, capsys):
    subcircuits = extracted("rampart_fa_1")
    adder = subcircuits["rampart_fa_1"]
    ports = [{"CO": "CO_N", "CO_N": "CO"}.get(port, port) for port in adder.ports]
    subcircuits["rampart_fa_1"] = bench.Subcircuit(adder.name, ports, adder.lines)
    print(f"FA with CO and CO_N exchanged at its ports: {' '.join(ports)}")
    with pytest.raises(bench.BenchError, match="outputs on the wrong side") as error:
        bench.swing(bench_context(loop_run, tmp_path), subcircuits=subcircuits)
    print(error.value)

    # Every state's carry is on the wrong side, and the sum on the right one
    lines = str(error.value).splitlines()[1:]
    assert len(lines) == 8 and all("CO - CO_N" in line for line in lines)
    assert "fa_least_mv" not in capsys.readouterr().out


def drain_sources(context, subcircuits, cell, drives, pairs, name):
    """Return the drain-source voltages in UT of the named (drain, source) pairs of a cell at one operating point,
    from a deck of its own with no island diodes."""
    library = bench.configuration()
    netlist = "\n".join(bench.with_lines(subcircuit, []) for subcircuit in subcircuits.values())
    body = []
    for pin, value in drives.items():
        low, high = bench.input_levels(library, pin, context.vdd)
        body += [f"v{pin.lower()} {pin.lower()} 0 {high if value else low}",
                 f"v{pin.lower()}_n {pin.lower()}_n 0 {low if value else high}"]
    ports = bench.logic_cell(cell).ports
    body += [f"xdut {' '.join(port.lower() for port in ports)} {cell}", ".control", "op"]
    for number, (drain, source) in enumerate(pairs):
        body += [f"let pair{number} = v(xdut.{drain}) - v(xdut.{source})", f"print pair{number}"]
    body.append(".endc")
    output = bench.run_ngspice(bench.deck_text(name, context, netlist, library["fixture"], body), context.folder, name)
    names = [f"pair{number}" for number in range(len(pairs))]
    values = bench.read_values(output, names, f"{name}.out")
    return [values[name] / bench.thermal_voltage(context.temp) for name in names]


@built("rampart_fa_1")
def test_adder_stack_against_an_operating_point(loop_run, tmp_path, capsys):
    subcircuits = extracted("rampart_fa_1")
    context = bench_context(loop_run, tmp_path)
    bench.stack(context, subcircuits=subcircuits)
    figure = float(re.search(r"^fa_vds_ut = (\S+)$", capsys.readouterr().out, re.MULTILINE)[1])

    # With A = 1, B = 0 and CI = 1, X is 1: B_N, CI and X conduct on the three tails
    found = drain_sources(context, subcircuits, "rampart_fa_1", {"A": 1, "B": 0, "CI": 1},
                          [("n2", "t1"), ("n3", "t2"), ("n5", "t3")], "adder_operating_point")
    print(f"FA at A = 1, B = 0, CI = 1: {[round(value, 3) for value in found]} UT on T1, T2, T3; "
          f"the stack bench gives {figure:.3f} UT over every state")
    assert figure == pytest.approx(min(found), rel=0.05)


@built("rampart_dffr_1")
def test_flipflop_stack_against_an_operating_point(loop_run, tmp_path, capsys):
    subcircuits = extracted("rampart_dffr_1")
    context = bench_context(loop_run, tmp_path)
    bench.stack(context, subcircuits=subcircuits)
    figure = float(re.search(r"^dffr_vds_ut = (\S+)$", capsys.readouterr().out, re.MULTILINE)[1])

    # RST high with CLK low has one operating point. RST_N is low, so only the two latches have a
    # stacked device conducting: CLK_N's on the master's data pair and on the slave's hold pair.
    found = drain_sources(context, subcircuits, "rampart_dffr_1", {"D": 1, "CLK": 0, "RST": 1},
                          [("s1", "t2"), ("h2", "t3")], "flipflop_operating_point")
    print(f"DFFR at RST = 1, CLK = 0: {[round(value, 3) for value in found]} UT on T2, T3; "
          f"the stack bench gives {figure:.3f} UT over every state")
    assert figure == pytest.approx(min(found), rel=0.05)


# Reset

SLOW_HOT = "slow_1p08V_125C"


@pytest.fixture(scope="module")
def reset_run(tmp_path_factory):
    """Run the reset bench alone at ss, 1.08 V, 125 C on the extracted DFFR, as make reset does."""
    folder = tmp_path_factory.mktemp("reset")
    command = [sys.executable, "-m", "rampart.bench", "reset", "--corner", SLOW_HOT, "--out", str(folder)]
    print(f"running: {' '.join(command)}")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout.rstrip())
    print(result.stderr.rstrip())
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}
    point = folder / "reset" / SLOW_HOT
    return {"status": result.returncode, "figures": figures, "point": point,
            "context": bench.Context(point / "header.spice", point / "cells.spice", point, 1.08, 125.0, SLOW_HOT)}


@built("rampart_dffr_1")
def test_reset_outcomes(reset_run):
    figures = reset_run["figures"]
    print(figures)
    assert reset_run["status"] == 0
    assert figures["dffr_fell"] == 1
    assert figures["dffr_apart_mv"] >= 270
    assert figures["dffr_clean"] == 1


@built("rampart_dffr_1")
def test_reset_separation_against_an_operating_point(reset_run, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(reset_run["point"]))
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    context = reset_run["context"]
    library = bench.configuration()
    subcircuits = bench.netlist_cells(context)

    # RST held high has one operating point, which the pulses' settled halves must meet
    cell = bench.logic_cell("rampart_dffr_1")
    body = [*bench.drive_lines(cell, {"D": 1, "CLK": 0, "RST": 1}, library, context.vdd), bench.instance(cell),
            ".control", "op", "let low_clock = v(q_n) - v(q)", "print low_clock",
            *bench.alter_lines(cell, {"D": 1, "CLK": 1, "RST": 1}, library, context.vdd),
            "op", "let high_clock = v(q_n) - v(q)", "print high_clock", ".endc"]
    deck = bench.deck_text("DFFR held in reset", context, bench.with_diodes(library, subcircuits),
                           library["fixture"], body)
    values = bench.read_values(bench.run_ngspice(deck, context.folder, "reset_held"),
                               ["low_clock", "high_clock"], "reset_held.out")
    held = min(values.values()) * 1e3
    apart = reset_run["figures"]["dffr_apart_mv"]
    print(f"held in reset: {values}; the reset bench's least separation {apart:.2f} mV")
    assert apart == pytest.approx(held, abs=3)


@built("rampart_dffr_1")
def test_reset_fall_and_edges_against_ngspice_measures(reset_run, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(reset_run["point"]))
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    point = reset_run["point"]

    # Run the bench's deck again with the trapezoidal rule and ngspice's own measures
    deck = (point / "reset_dffr.sp").read_text()
    control = deck.index(".option method=gear")
    second = deck[:control] + "\n".join([
        ".option method=trap", ".control", "tran 0.1u 1m 0 1u", "let difference = v(q) - v(q_n)",
        "meas tran set_high find difference at=199u", "meas tran end_high find difference at=299u",
        "meas tran set_low find difference at=699u", "meas tran end_low find difference at=799u",
        "meas tran up_high when difference=0 rise=1 from=500u to=600u",
        "meas tran up_low when difference=0 rise=1 from=900u to=1000u",
        "meas tran least_high min difference from=510u to=600u",
        "meas tran least_low min difference from=910u to=1000u",
        ".endc", ".end"]) + "\n"
    output = bench.run_ngspice(second, point, "reset_second")

    # Read each measure's value, which a min measure follows with its time
    names = ["set_high", "end_high", "set_low", "end_low", "up_high", "up_low", "least_high", "least_low"]
    values = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*(\S+)", output, re.MULTILINE)
        assert len(found) == 1, f"ngspice printed {len(found)} values of {name}"
        values[name] = float(found[0])
    print(values)

    # Q is set before each pulse and low at its end, in both clock phases
    assert values["set_high"] > 0.27 and values["set_low"] > 0.27
    assert values["end_high"] < -0.27 and values["end_low"] < -0.27

    # Each edge crosses once within 10 us of the clock, and stays a full swing up
    assert 500e-6 < values["up_high"] < 510e-6 and 900e-6 < values["up_low"] < 910e-6
    assert values["least_high"] >= 0.27 and values["least_low"] >= 0.27
