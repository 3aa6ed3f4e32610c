# Latch capture bench
"""The capture boundary of each latch against its committed setup tables, with its outputs loaded.

    python -m rampart.capture
    python -m rampart.capture --corner CORNER [--out FOLDER]

The sign-off runs this bench at each corner on the netlists of
$SIGNOFF_NETLIST. For every latch in the netlist, OpenSTA reads the
corner's committed Liberty file and gives the setup of each data rail
against each clock rail, at the four slew pairs of the tables, with Q and
Q_N each loaded by its own max_capacitance. OpenSTA holds a rail pair to
the greatest of its setup groups, one for each output whose load a table
names, and the least over the rail pairs is the setup that the library
promises. Four copies of the latch, one for each slew pair and each on its
own bias fixture, carry the same loads and race
a data edge against the closing clock edge. Straight ramps move both rails
of a pair together, so that every rail crosses its 50% at the same time.
A race first puts the data edge at the promised setup, then finds the
capture boundary by bisection with a fixed number of races. OpenSTA reads
a setup between two loads of the tables on a straight line, so the bench
also races the latch, loaded on both outputs, at each load halfway
between two of the tables' loads below max_capacitance, and searches on
only where a copy does not capture at its promise.

The figures are the promised setup less the capture boundary, the least
over loads, slew pairs and data edges (negative where the table is short,
and 0 where every copy captures at its promise), and the greatest share of
a promised setup at max_capacitance by which the boundary lies short of it,
which the sign-off bounds by 30% for its own light load. A copy captures
when both outputs end within the sign-off's 30% of the swing of their new
levels.
"""

import argparse
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from rampart.bench import (CONFIGURATION, BenchError, alone_context, configuration, context, figure,
                           input_levels, logic_cells, netlist_cells, report)
from rampart.characterise.measure import MeasureError
from rampart.characterise.session import (CONSTRAINT_SLEWS, FINAL_SHARE, OPTIONS, RAMP_PER_SLEW, Ngspice,
                                          SessionError, fixture_copy, read_waves, spice_init)
from rampart.characterise.verilog import VerilogError, children, read_groups
from rampart.functions import LATCHES

# Races after the first at the promised setup: each widens a bracket that lacks an end, or halves it
ROUNDS = 4

# Each race that widens a bracket moves this factor further from the promised setup
WIDEN = 2.0

# Time at rest before the first edge, and the greatest time step of a race
LEAD = 2e-6
MAXIMUM_STEP = 1e-6

# Clock period of the OpenSTA netlist, far longer than any setup
PERIOD_NS = 1e6


@dataclass(frozen=True)
class Point:
    """One entry of a setup table: the closing clock's slew and the data's, in seconds."""

    clock: float
    data: float


POINTS = tuple(Point(clock, data) for clock in CONSTRAINT_SLEWS for data in CONSTRAINT_SLEWS)


# Committed Liberty

def corner_library(corner, path=CONFIGURATION):
    """Return the committed Liberty file of a corner, as the configuration's [[corner]] names it."""
    try:
        entries = tomllib.loads(Path(path).read_text()).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    found = [entry.get("lib", []) for entry in entries if entry.get("name") == corner]
    if len(found) != 1 or len(found[0]) != 1:
        raise BenchError(f"{path} gives no single Liberty file for the corner {corner!r}")
    library = Path(found[0][0])
    if not library.is_file():
        raise BenchError(f"the Liberty file of {corner} is missing: {library}")
    return library


def read_library(text):
    """Return the library group of a Liberty text in ns and fF, the units in which OpenSTA's report is read."""
    try:
        library = read_groups(text)
    except VerilogError as error:
        raise BenchError(f"cannot read the Liberty file: {error}") from error
    if library[2].get("time_unit") != "1ns":
        raise BenchError(f"the Liberty file's time_unit is {library[2].get('time_unit')!r}, not 1ns")
    if library[2].get("capacitive_load_unit") != [["1", "ff"]]:
        raise BenchError(f"the Liberty file's capacitive_load_unit is {library[2].get('capacitive_load_unit')}, "
                         f"not 1 ff")
    return library


def output_loads(library, cell, outputs):
    """Return {output rail: max_capacitance in F} of a cell in a library group."""
    groups = [group for group in children(library, "cell") if group[1] == cell]
    if len(groups) != 1:
        raise BenchError(f"the Liberty file holds no single cell {cell}")
    pins = {pin[1]: pin for pin in children(groups[0], "pin")}
    loads = {}
    for rail in outputs:
        if rail not in pins:
            raise BenchError(f"{cell} in the Liberty file has no pin {rail}")
        try:
            loads[rail] = float(pins[rail][2]["max_capacitance"]) * 1e-15
        except (KeyError, ValueError) as error:
            raise BenchError(f"{cell}'s pin {rail} has no readable max_capacitance") from error
        if loads[rail] <= 0:
            raise BenchError(f"{cell}'s pin {rail} has a max_capacitance of {loads[rail]}")
    return loads


# OpenSTA's reading

def sta_script(cell, latch, library, loads):
    """Return the Verilog netlist and the OpenSTA script that report every setup edge of each point's copy."""
    data, enable, output = latch["data"], latch["enable"], latch["output"]
    rails = {pin: (pin.lower(), f"{pin.lower()}_n") for pin in (data, enable, output)}
    inputs, outputs, instances = [], [], []
    for number, _ in enumerate(POINTS):
        names = {rail: f"{node}{number}" for pin in rails for rail, node in zip((pin, f"{pin}_N"), rails[pin])}
        inputs += [names[rail] for pin in (data, enable) for rail in (pin, f"{pin}_N")]
        outputs += [names[output], names[f"{output}_N"]]
        connections = ", ".join(f".{rail}({node})" for rail, node in names.items())
        instances.append(f"  {cell} u{number} ({connections}, .VBN(vbn), .VBP(vbp));")
    netlist = "\n".join([f"module capture ({', '.join(inputs + outputs)});", f"  input {', '.join(inputs)};",
                         f"  output {', '.join(outputs)};", "  wire vbn, vbp;", *instances, "endmodule", ""])
    lines = [f"read_liberty {Path(library).resolve()}", "read_verilog capture.v", "link_design capture"]
    for number, point in enumerate(POINTS):
        clock, complement = f"{enable.lower()}{number}", f"{enable.lower()}_n{number}"
        lines += [f"create_clock -name {clock} -period {PERIOD_NS:g} -waveform {{0 {PERIOD_NS / 2:g}}} "
                  f"[get_ports {clock}]",
                  f"create_clock -name {complement} -period {PERIOD_NS:g} -waveform {{{PERIOD_NS / 2:g} "
                  f"{PERIOD_NS:g}}} [get_ports {complement}]",
                  f"set_clock_transition {point.clock * 1e9:g} [get_clocks {{{clock} {complement}}}]",
                  f"set_input_transition {point.data * 1e9:g} [get_ports {{{data.lower()}{number} "
                  f"{data.lower()}_n{number}}}]",
                  f"set_input_delay 0 -clock {clock} [get_ports {{{data.lower()}{number} {data.lower()}_n{number}}}]"]
        for rail, node in zip((output, f"{output}_N"), rails[output]):
            lines.append(f"set_load {loads[rail] * 1e15:g} [get_ports {node}{number}]")

    # Report every edge only after every load is set, since OpenSTA keeps a check's value once found
    for number, _ in enumerate(POINTS):
        for clock_rail in (enable, f"{enable}_N"):
            for data_rail in (data, f"{data}_N"):
                lines += [f'puts "point {number} {clock_rail} {data_rail}"',
                          f"report_edges -from u{number}/{clock_rail} -to u{number}/{data_rail}"]
    return netlist, "\n".join(lines) + "\n"


def read_setups(output, latch):
    """Return {(point number, data value): {(clock rail, data rail): [setup of each group in s]}} from
    OpenSTA's report_edges of every point.

    A data value of 1 is a rising D, which is a falling D_N. Every setup
    edge must start at the closing edge of its clock rail: the fall of the
    enable or the rise of its complement. A rail pair has one setup group
    for each output that its table's load names.
    """
    data, enable = latch["data"], latch["enable"]
    closing = {enable: "v", f"{enable}_N": "^"}
    sections = re.split(r"^point (\d+) (\S+) (\S+)$", output, flags=re.MULTILINE)
    if len(sections) < 4:
        raise BenchError(f"OpenSTA printed no setup edges: {output.strip()[-300:]!r}")
    found = {}
    for index in range(1, len(sections) - 1, 4):
        number, clock_rail, data_rail, text = int(sections[index]), *sections[index + 1:index + 4]
        if clock_rail not in closing or data_rail not in (data, f"{data}_N"):
            raise BenchError(f"OpenSTA's report names {clock_rail} to {data_rail}, which is no setup of the latch")
        setups = 0
        for heading in re.split(r"^(?=\S+ -> \S+ \w+$)", text, flags=re.MULTILINE):
            lines = heading.strip().splitlines()
            if not lines or not re.fullmatch(rf"{clock_rail} -> {data_rail} setup", lines[0].strip()):
                continue
            for line in lines[1:]:
                match = re.fullmatch(r"\s*([\^v]) -> ([\^v]) (-?[\d.]+):(-?[\d.]+)", line)
                if not match:
                    raise BenchError(f"cannot read OpenSTA's setup edge {line.strip()!r} of {clock_rail} "
                                     f"to {data_rail}")
                if match.group(1) != closing[clock_rail]:
                    raise BenchError(f"OpenSTA's setup of {data_rail} is against the {match.group(1)} edge of "
                                     f"{clock_rail}, which opens the latch")
                value = int((match.group(2) == "^") ^ data_rail.endswith("_N"))
                found.setdefault((number, value), {}).setdefault((clock_rail, data_rail), []).append(
                    max(float(word) for word in match.group(3, 4)) * 1e-9)
                setups += 1
        if setups == 0:
            raise BenchError(f"OpenSTA gives no setup of {data_rail} against {clock_rail} at point {number}")
    missing = [(number, value) for number in range(len(POINTS)) for value in (1, 0) if (number, value) not in found]
    if missing:
        raise BenchError(f"OpenSTA gives no setup for the points and data values {missing}")
    return found


def promised_setups(cell, latch, library, loads, folder):
    """Run OpenSTA; return {data value: [setup at each point]} in seconds.

    OpenSTA holds the data to every setup group of a rail pair, so the pair
    promises the greatest of them. Each rail pair must hold on its own
    where the rails are apart, so the point promises the least of its pairs.
    """
    netlist, script = sta_script(cell, latch, library, loads)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "capture.v").write_text(netlist)
    (folder / "capture.tcl").write_text(script)
    report(f"running OpenSTA on {folder / 'capture.tcl'} with {library}")
    try:
        result = subprocess.run(["sta", "-no_init", "-exit", "capture.tcl"], cwd=folder, capture_output=True,
                                text=True)
    except FileNotFoundError as error:
        raise BenchError("sta is not on the PATH") from error
    (folder / "capture.sta.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^(Error|Warning)", result.stdout + result.stderr, re.MULTILINE):
        raise BenchError(f"OpenSTA failed or warned; see {folder / 'capture.sta.log'}")
    setups = read_setups(result.stdout, latch)
    return {value: [promise(setups[number, value]) for number in range(len(POINTS))] for value in (1, 0)}


def promise(pairs):
    """Return the least over rail pairs of the greatest setup of each pair's groups."""
    if not pairs or not all(pairs.values()):
        raise BenchError("no setup to take a promise from")
    return min(max(groups) for groups in pairs.values())


# Races

class Race:
    """Four copies of a latch in one ngspice session, each racing a data edge against the closing clock."""

    def __init__(self, cell, latch, library, run_context, loads, value, settle):
        self.cell, self.latch, self.library, self.context = cell, latch, library, run_context
        self.loads, self.value, self.settle = loads, value, settle
        self.count = 0

    def node(self, number, port):
        return "vss" if port == "VSS" else f"c{number}_{port.lower()}"

    def deck(self):
        """Return the deck of the four copies, each on its own fixture, with their loads and first sources."""
        lines = [f"* capture of {self.cell.name}, data {'rising' if self.value else 'falling'}",
                 f".include {Path(self.context.header).resolve()}",
                 f".include {Path(self.context.netlist).resolve()}", "vvss vss 0 0"]
        for number, point in enumerate(POINTS):
            prefix = f"c{number}"
            lines += [f"* copy {number}: clock slew {point.clock * 1e9:g} ns, data slew {point.data * 1e9:g} ns",
                      fixture_copy(self.library["fixture"], prefix), f"v{prefix}_vdd {prefix}_vdd 0 {{vdd}}"]
            for name, points in self.sources([0.0] * len(POINTS))[0].items():
                if name.startswith(f"v{prefix}_"):
                    lines.append(f"{name} {name[1:]} 0 pwl({points})")
            nodes = " ".join(self.node(number, port) for port in self.cell.ports)
            lines.append(f"x{prefix} {nodes} {self.cell.name}")
            output = self.latch["output"]
            for rail in (output, f"{output}_N"):
                lines.append(f"c{prefix}_{rail.lower()} {self.node(number, rail)} 0 {self.loads[rail]:.6g}")
        lines += [f".option noinit {OPTIONS}", ".end"]
        return "\n".join(lines) + "\n"

    def sources(self, offsets):
        """Return ({source: PWL text}, closing time, end) of a race in which each copy's data edge crosses
        50% its offset before the clock's."""
        data, enable = self.latch["data"], self.latch["enable"]
        vdd = self.context.vdd
        ramps = [(point.clock * RAMP_PER_SLEW, point.data * RAMP_PER_SLEW) for point in POINTS]
        closing = LEAD + max(max(offset + data_ramp / 2, clock_ramp / 2)
                             for offset, (clock_ramp, data_ramp) in zip(offsets, ramps))
        end = closing + max(clock_ramp for clock_ramp, _ in ramps) + self.settle
        found = {}
        for number, (offset, (clock_ramp, data_ramp)) in enumerate(zip(offsets, ramps)):
            for pin, middle, ramp, start in ((data, closing - offset, data_ramp, 1 - self.value),
                                             (enable, closing, clock_ramp, 1)):
                low, high = input_levels(self.library, pin, vdd)
                for rail, inverted in ((pin, 0), (f"{pin}_N", 1)):
                    before = high if start ^ inverted else low
                    after = low if start ^ inverted else high
                    times = (0.0, middle - ramp / 2, middle + ramp / 2, 1e3)
                    levels = (before, before, after, after)
                    found[f"v{self.node(number, rail)}"] = " ".join(f"{time:.12g} {level:.9g}"
                                                                   for time, level in zip(times, levels))
        return found, closing, end

    def run(self, spice, offsets):
        """Race every copy at its offset; return whether each captured the new value."""
        sources, _, end = self.sources(offsets)
        self.count += 1
        path = spice.folder / f"race{self.value}_{self.count}.txt"
        path.unlink(missing_ok=True)
        output = self.latch["output"]
        probes = [f"v({self.node(number, rail)})" for number in range(len(POINTS))
                  for rail in (output, f"{output}_N")]
        commands = [f"alter @{name}[pwl] = [ {points} ]" for name, points in sources.items()]
        commands += [f"tran {MAXIMUM_STEP / 10:.6g} {end:.12g} 0 {MAXIMUM_STEP:.6g}",
                     f"wrdata {path.name} {' '.join(probes)}", "destroy all"]
        report(f"race {self.count} of {self.cell.name} with data {'rising' if self.value else 'falling'}, "
               f"offsets {', '.join(f'{offset * 1e9:.1f}' for offset in offsets)} ns")
        spice.run(commands)
        try:
            waves = read_waves(path, end)
        except SessionError as error:
            raise BenchError(str(error)) from error
        low, high = input_levels(self.library, output, self.context.vdd)
        return [captured(waves[f"v({self.node(number, output)})"][-1],
                         waves[f"v({self.node(number, output + '_N')})"][-1], self.value, low, high)
                for number in range(len(POINTS))]


def captured(true, complement, value, low, high):
    """Return whether the outputs' last levels hold the value: each within FINAL_SHARE of the swing of its level."""
    if not high > low:
        raise BenchError(f"the output levels {low} and {high} give no swing")
    swing = high - low
    away_true = (high - true) / swing if value else (true - low) / swing
    away_complement = (complement - low) / swing if value else (high - complement) / swing
    return bool(away_true <= FINAL_SHARE and away_complement <= FINAL_SHARE)


def search(race, promised, rounds=ROUNDS, early=False):
    """Return each copy's bracket of the capture boundary (fails, works) and whether it captured at its promise.

    race(offsets) gives whether each copy captures. The first race puts each
    copy at its promised setup, which must be positive. Each further race
    widens the bracket of a copy that lacks an end, by the factor WIDEN each
    time, or halves its bracket. A copy with no bracket after the rounds
    fails the bench. With early, a first race in which every copy captures
    ends the search, and each bracket's failing end is None.
    """
    if not promised or any(offset <= 0 for offset in promised):
        raise BenchError(f"a promised setup is not positive: {promised}")
    first = race(list(promised))
    works = [offset if ok else None for offset, ok in zip(promised, first)]
    fails = [None if ok else offset for offset, ok in zip(promised, first)]
    if early and all(first):
        return list(zip(fails, works)), list(first)
    for _ in range(rounds):
        offsets = []
        for number in range(len(promised)):
            if works[number] is None:
                offsets.append(fails[number] * WIDEN)
            elif fails[number] is None:
                offsets.append(works[number] / WIDEN)
            else:
                offsets.append((works[number] + fails[number]) / 2)
        for number, ok in enumerate(race(offsets)):
            if ok and (works[number] is None or offsets[number] < works[number]):
                works[number] = offsets[number]
            elif not ok and (fails[number] is None or offsets[number] > fails[number]):
                fails[number] = offsets[number]
    unbracketed = [number for number in range(len(promised)) if works[number] is None or fails[number] is None]
    if unbracketed:
        raise BenchError(f"no bracket of the capture boundary at points {unbracketed} after {rounds} races: "
                         f"it works at {works} and fails at {fails}")
    return list(zip(fails, works)), list(first)


def least_margin(promised, brackets):
    """Return the least promise less boundary over the copies. The boundary is taken at the bracket's
    upper end, where the copy captured, so that a promise that did not capture has a negative margin."""
    if not promised or len(promised) != len(brackets):
        raise BenchError("the promised setups and the brackets do not match")
    return min(offset - works for offset, (_, works) in zip(promised, brackets))


def greatest_excess(promised, brackets):
    """Return the greatest share of a promise by which the boundary lies short of it, over the copies.
    The boundary is taken at the bracket's lower end, where the copy failed, so that the share is no
    kinder than the bracket allows."""
    if not promised or len(promised) != len(brackets):
        raise BenchError("the promised setups and the brackets do not match")
    if any(offset <= 0 for offset in promised):
        raise BenchError(f"a promised setup is not positive: {promised}")
    if any(fails is None for fails, _ in brackets):
        raise BenchError("a bracket has no failing end")
    return max((offset - fails) / offset for offset, (fails, _) in zip(promised, brackets))


def middle_loads(library, limit):
    """Return the loads halfway between the entries of the setup tables' load index, below a limit.

    OpenSTA reads a setup between two loads of the index on a straight
    line, which is furthest from the boundary near their middle. A library
    with no loaded_constraint_template has no such loads.
    """
    templates = [group for group in children(library, "lu_table_template")
                 if group[1] == "loaded_constraint_template"]
    if not templates:
        return []
    try:
        loads = [float(word) * 1e-15 for word in templates[0][2]["index_3"][0][0].split(",")]
    except (KeyError, IndexError, ValueError) as error:
        raise BenchError("the loaded_constraint_template has no readable index_3") from error
    if len(loads) < 2 or any(second <= first for first, second in zip(loads, loads[1:])):
        raise BenchError(f"the loaded_constraint_template's index_3 does not rise: {loads}")
    return [(first + second) / 2 for first, second in zip(loads, loads[1:]) if (first + second) / 2 < limit]


# Bench

def capture(run_context, library=None, subcircuits=None, settings=CONFIGURATION):
    """Race every latch of the netlist against its promised setup; print its margin and excess."""
    library = library or configuration()
    subcircuits = subcircuits or netlist_cells(run_context)
    cells = [cell for cell in logic_cells(subcircuits) if cell.name in LATCHES]
    if not cells:
        raise BenchError("the netlist holds no latch")
    try:
        step = float(tomllib.loads(Path(settings).read_text())["library"]["step_ns"]) * 1e-9
    except (OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"{settings} gives no readable [library] step_ns: {error}") from error
    liberty = corner_library(run_context.corner, settings)
    parsed = read_library(liberty.read_text())
    for cell in cells:
        latch = LATCHES[cell.name]
        output = latch["output"]
        loads = output_loads(parsed, cell.name, (output, f"{output}_N"))
        shown = ", ".join(f"{rail} {load * 1e15:g} fF" for rail, load in loads.items())
        report(f"{cell.name} at {run_context.corner}: loads of {shown}")
        middles = middle_loads(parsed, min(loads.values()))
        margins, excesses = [], []

        # Search the boundary with max_capacitance, and race each middle load at its promise alone
        for number, load_set in enumerate([loads] + [dict.fromkeys(loads, middle) for middle in middles]):
            folder = run_context.folder / cell.name / f"loads{number}"
            folder.mkdir(parents=True, exist_ok=True)
            promised = promised_setups(cell.name, latch, liberty, load_set, folder)
            for value in (1, 0):
                race = Race(cell, latch, library, run_context, load_set, value, step)
                (folder / f"race{value}.sp").write_text(race.deck())
                spice_init(folder)
                spice = Ngspice(folder / f"race{value}.sp", folder)
                try:
                    spice.run(["set wr_singlescale", "set wr_vecnames"])
                    brackets, first = search(lambda offsets: race.run(spice, offsets), promised[value],
                                             early=number > 0)
                finally:
                    spice.close()
                for point, offset, (fails, works), ok in zip(POINTS, promised[value], brackets, first):
                    found = "" if fails is None else f", boundary between {fails * 1e9:.1f} and {works * 1e9:.1f} ns"
                    report(f"{cell.name} with {load_set[output] * 1e15:g} fF, data {'rising' if value else 'falling'}, "
                           f"slews {point.clock * 1e9:g} and {point.data * 1e9:g} ns: promised {offset * 1e9:.1f} ns "
                           f"({'captures' if ok else 'does not capture'}){found}")
                margins.append(least_margin(promised[value], brackets))
                if number == 0:
                    excesses.append(greatest_excess(promised[value], brackets))
        short = cell.short
        figure(f"{short}_setup_margin_ns", min(margins) * 1e9)
        figure(f"{short}_setup_excess_pct", max(excesses) * 100)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m rampart.capture", description=__doc__.split("\n")[0])
    parser.add_argument("--corner", help="run alone at this corner of the locked limits, on the extracted netlists")
    parser.add_argument("--out", default="build/bench", help="folder of a run alone (default build/bench)")
    options = parser.parse_args(arguments)
    try:
        if options.corner:
            cells = [name for name in configuration().get("cells", []) if name in LATCHES]
            run_context = alone_context(options.corner, cells, Path(options.out) / "capture")
        else:
            run_context = context()
        capture(run_context)
    except (BenchError, SessionError, MeasureError) as error:
        print(f"capture: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
