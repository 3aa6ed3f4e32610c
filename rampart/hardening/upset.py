# Upset study
"""Critical charge of every node of the logic cells, the bias block and the kit's flip-flop.

    python -m rampart.hardening.upset [--cells CELL ...] [--corners NAME ...] [--doc FILE | --compare FILE]
                                      [--jobs N] [--out FOLDER]

A double-exponential current pulse of each polarity strikes one node at a
time, on the netlists of `signoff extract` inside the bias fixture, at tt and
1.20 V, -40 and 125 C. A combinational node is upset at the onset of an
output crossover, a latch node when its stored value changes (R4), and a
node of the flip-flop when the value that Q stores changes, with the clock
held low or high after its rising edge. Strikes on the bias block's nodes
are judged by two latches on its tracks, one holding each value (second
review, S3). The charge is bracketed on a logarithmic grid and then
bisected with a fixed number of steps, for every input state and both
polarities at once, one copy each. A node with no upset up to the largest
charge of the grid is reported as such, never as zero. Each run reads its
netlists again, so a study whose netlists are rebuilt with other text while
it runs fails rather than mix two layouts in one table.

The pulse has the double-exponential form of G. C. Messenger's 1982 paper on
charge collection from ion tracks, with time constants of 10 and 100 ps.
They are typical values, not measured for this process. The nodes answer in
microseconds, so only the charge matters here, which a test holds by
striking one node with both constants ten times longer.

With --compare it writes no document, and compares each least charge with
the committed table instead, within 3%, a little more than two steps of the
bisection. The exit status is 1 on a difference and 2 on an input that is
missing or garbled.
"""

import argparse
import concurrent.futures
import hashlib
import math
import os
import re
import sys
import time as clock
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rampart import bench
from rampart.characterise import measure
from rampart.characterise.session import Corner, Ngspice, fixture_copy, header, spice_init
from rampart.extract import ExtractError, evaluate, split_words
from rampart.functions import FLIPFLOPS, LATCHES
from rampart.hardening import rulecheck
from rampart.rules import RuleError, corners, table

# Pulse
TIME_RISE = 10e-12
TIME_FALL = 100e-12
PULSE_POINTS = 40

# Charge grid in C, and bisection steps between its last safe and first upsetting point.
# The row's bias nodes and the output mirror's gate must hold 50 fC, so their grid goes on
# to 100 fC. A strike of 100 fC on a node of a few fF, such as a cell's output or the
# cascode gate vpc, stops ngspice with "timestep too small", so every other node keeps the
# grid to 50 fC.
GRID = tuple(value * 1e-15 for value in (0.1, 0.2, 0.5, 1, 2, 5, 10, 20, 50))
BIAS_GRID = GRID + (100e-15,)
BIAS_NODES = ("VBP", "VBN", "ma")
BISECTION_STEPS = 6

# With trtol 0.15, a negative 50 fC strike on BUF's Y_N at tt, 125 C stopped ngspice with "timestep
# too small" once the tail grew to 3.6 by 7.2 um. At trtol 1 it runs, and Y's charge there stays 8.5 fC.
OPTIONS = "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=1 abstol=1e-14 itl4=200"


@dataclass(frozen=True)
class Timing:
    """When a latch has stored, closed and turned its data over, when the strike comes and how long
    the run goes on, the input edges and the transient's step and largest step."""

    store_end: float
    data_turn: float
    strike_at: float
    after_strike: float
    edge: float
    step: float
    largest: float


# The cells answer in microseconds, the kit's flip-flop in nanoseconds
SLOW = Timing(10e-6, 15e-6, 40e-6, 200e-6, 0.5e-6, 0.1e-6, 2e-6)
FAST = Timing(20e-9, 30e-9, 50e-9, 200e-9, 50e-12, 0.1e-9, 2e-9)

# What the study strikes, at which corners
CORNERS = ("typ_1p20V_m40C", "typ_1p20V_125C")
CENTRAL = ("rampart_buf_1", "rampart_and2_1", "rampart_xor2_1", "rampart_dlat_1")
THREE_STAGES = ("rampart_fa_1", "rampart_dffr_1")
LOGIC = (*CENTRAL, *THREE_STAGES)
LATCH = "rampart_dlat_1"
FLIP_FLOP = "rampart_dffr_1"
KIT_FLIP_FLOP = "sg13g2_dfrbp_1"
KIT_NETLIST = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
NETLISTS = Path("build/extracted")
CONFIGURATION = bench.CONFIGURATION
LAYOUT = Path("build/gds")
RUNS = Path("build/hardening")


class UpsetError(Exception):
    """An input is missing, or a run cannot be composed, run or read."""


def report(text):
    print(f"upset: {text}", flush=True)


# Pulse

def pulse(charge, start=0.0, rise=TIME_RISE, fall=TIME_FALL):
    """Return PWL points of a double-exponential current that carries the charge, from start."""
    times = np.concatenate([[0.0], np.geomspace(rise / 20, 12 * fall, PULSE_POINTS)])
    amperes = charge * (np.exp(-times / fall) - np.exp(-times / rise)) / (fall - rise)
    amperes[-1] = 0.0
    return [(start + float(time), float(current)) for time, current in zip(times, amperes)]


def pulse_charge(points):
    """Return the charge that PWL current points carry, by the trapezoid rule."""
    times, amperes = np.array(points).T
    return float(np.sum((amperes[1:] + amperes[:-1]) / 2 * np.diff(times)))


# Nets

def nets_of(subcircuit):
    """Return the nets of a subcircuit's transistors, in order."""
    found = []
    for line in subcircuit.lines[1:-1]:
        words = split_words(line)
        if words[0][0].lower() in "xm":
            found += [word for word in words[1:] if "=" not in word][:-1]
    return list(dict.fromkeys(found))


def output_ports(cell):
    if cell == bench.BIAS_CELL:
        return ["VBN", "VBP"]
    if cell == KIT_FLIP_FLOP:
        return ["Q", "Q_N"]
    pairs = bench.logic_cell(cell)
    return [rail for pin in pairs.outputs for rail in (pin, f"{pin}_N")]


def struck_nodes(cell, subcircuit):
    """Return the nodes that a strike may hit: the outputs and every inner net of the transistors."""
    ports = {port.upper() for port in subcircuit.ports}
    inner = [net for net in nets_of(subcircuit) if net.upper() not in ports]
    return output_ports(cell) + inner


def capacitance(subcircuit, net):
    """Return the explicit extracted capacitance on a net, in F: its wiring and island capacitors."""
    total = 0.0
    for line in subcircuit.lines[1:-1]:
        words = split_words(line)
        if words[0][0].lower() == "c" and net.lower() in (words[1].lower(), words[2].lower()):
            try:
                total += evaluate(words[3], {})
            except ExtractError as error:
                raise UpsetError(f"cannot read the capacitor {line!r}: {error}") from error
    return total


def exposed(subcircuit, node):
    """Return (name, text, ports) of a subcircuit with an inner node made a port, so that a strike reaches it."""
    if node in subcircuit.ports:
        return subcircuit.name, None, list(subcircuit.ports)
    name = f"{subcircuit.name}_struck_{re.sub(r'[^0-9A-Za-z]', '_', node)}"
    ports = list(subcircuit.ports) + [node]
    return name, bench.with_lines(subcircuit, [], name=name, ports=ports), ports


def kit_subcircuit():
    """Return the kit's flip-flop from its own SPICE netlist."""
    path = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / KIT_NETLIST
    if not path.is_file():
        raise UpsetError(f"kit netlist not found: {path}")
    found = bench.read_subcircuits(path.read_text(), path)
    if KIT_FLIP_FLOP.lower() not in found:
        raise UpsetError(f"{path} holds no {KIT_FLIP_FLOP}")
    return found[KIT_FLIP_FLOP.lower()]


def needed(cells):
    """Return the drawn cells whose netlists a study of the cells reads: the cells, the bias block of
    every fixture, and the latch that watches the bias block's tracks."""
    names = [cell for cell in cells if cell != KIT_FLIP_FLOP] + [bench.BIAS_CELL]
    if bench.BIAS_CELL in cells:
        names.append(LATCH)
    return list(dict.fromkeys(names))


def unlisted(cells):
    """Return the drawn cells that a study of the cells needs and the library of the sign-off
    configuration does not list, so that make builds no netlist of them."""
    listed = bench.configuration(CONFIGURATION, ("cells",))["cells"]
    return [name for name in needed(cells) if name not in listed]


def netlists(cells=(*LOGIC, bench.BIAS_CELL)):
    """Return the subcircuits of the cells and of what their study needs, as `signoff extract` wrote them."""
    found = {}
    for name in needed(cells):
        path = NETLISTS / f"{name}.spice"
        if not path.is_file():
            raise UpsetError(f"no netlist {path}: run make first")
        found.update(bench.read_subcircuits(path.read_text(), path))
    return found


def fingerprints(cells):
    """Return the SHA-256 of each netlist that a study of the cells reads."""
    found = {}
    for name in needed(cells):
        path = NETLISTS / f"{name}.spice"
        if not path.is_file():
            raise UpsetError(f"no netlist {path}: run make first")
        found[str(path)] = hashlib.sha256(path.read_bytes()).hexdigest()
    return found


def changed(before, cells):
    """Return the netlists whose text differs from their fingerprints, which each worker reads again."""
    try:
        after = fingerprints(cells)
    except UpsetError as error:
        return [str(error)]
    return sorted(path for path in before if after.get(path) != before[path])


# Runs

@dataclass(frozen=True)
class Copy:
    """One copy in a run: its label, its state, and the sign of its strike."""

    prefix: str
    label: str
    state: object
    polarity: int


def pwl(points):
    return "pwl(" + " ".join(f"{time:.9g} {value:.6f}" for time, value in points) + ")"


def steps(values, low, high, edge):
    """Return PWL points of a signal that takes each (time, 0 or 1) in turn, with edges of the given length."""
    points = []
    for number, (time, value) in enumerate(values):
        volts = high if value else low
        if number:
            points.append((time, points[-1][1]))
            time += edge
        points.append((time, volts))
    return points + [(1.0, points[-1][1])]


class Run:
    """The deck, the copies and the judgement of one struck node at one corner."""

    def __init__(self, cell, node, corner, library, subcircuits):
        self.cell, self.node, self.corner, self.library = cell, node, corner, library
        self.subcircuits = subcircuits
        self.timing = FAST if cell == KIT_FLIP_FLOP else SLOW
        self.copies = self._copies()

    def _copies(self):
        if self.cell == bench.BIAS_CELL:
            states = [("latches holding 0 and 1", None)]
        elif self.cell == KIT_FLIP_FLOP or self.cell in FLIPFLOPS:
            states = [(f"Q={stored}, CLK={level}", (stored, level)) for stored in (0, 1) for level in (0, 1)]
        else:
            states = [(describe(state), state) for state in bench.cell_states(bench.logic_cell(self.cell))]
        return [Copy(f"k{number}", f"{label}, {'positive' if polarity > 0 else 'negative'}", state, polarity)
                for number, (polarity, (label, state)) in enumerate((polarity, entry) for polarity in (1, -1)
                                                                     for entry in states)]

    def deck(self):
        lines = [f"* strikes on {self.node} of {self.cell} at {self.corner.name}", *header(self.corner)]
        needed = {bench.BIAS_CELL}
        if self.cell != KIT_FLIP_FLOP:
            needed.add(self.cell)
        if self.cell == bench.BIAS_CELL:
            needed.add(LATCH)
        lines += ["\n".join(self.subcircuits[name].lines) for name in sorted(needed) if name != KIT_FLIP_FLOP]
        if self.cell == KIT_FLIP_FLOP:
            lines.append("\n".join(self.subcircuits[KIT_FLIP_FLOP].lines))
        self.struck, text, self.ports = exposed(self.subcircuits[self.cell], self.node)
        if text:
            lines.append(text)
        lines.append("vvss vss 0 0")
        for copy in self.copies:
            lines += self.copy_lines(copy)
        return "\n".join(lines + [f".option noinit {OPTIONS}", ".end"]) + "\n"

    def copy_lines(self, copy):
        prefix = copy.prefix
        lines = [f"* copy {prefix}: {copy.label}", f"v{prefix}_vdd {prefix}_vdd 0 {{vdd}}"]
        nodes = {"VDD": f"{prefix}_vdd", "VSS": "vss", "VBN": f"{prefix}_vbn", "VBP": f"{prefix}_vbp"}
        if self.cell == KIT_FLIP_FLOP:
            return lines + self.kit_lines(copy, nodes)
        fixture = fixture_copy(self.library["fixture"], prefix)
        if self.cell == bench.BIAS_CELL:

            # Put the struck block in the fixture, and a latch holding each value on its tracks
            extra = f" {prefix}_struck" if self.struck != bench.BIAS_CELL else ""
            fixture = re.sub(rf"(?m) {bench.BIAS_CELL}$", f"{extra} {self.struck}", fixture)
            lines.append(fixture)
            for stored in (0, 1):
                lines += self.latch_lines(f"{prefix}_hold{stored}", stored, nodes)
        else:
            lines.append(fixture)
            own = dict(nodes)
            for port in self.ports:
                own.setdefault(port, f"{prefix}_{port.lower()}" if port != self.node or port in
                               self.subcircuits[self.cell].ports else f"{prefix}_struck")
            lines.append(f"x{prefix} {' '.join(own[port] for port in self.ports)} {self.struck}")
            if self.cell in FLIPFLOPS:
                lines += self.flip_flop_drive(copy.state, own)
            else:
                lines += self.drive(self.cell, copy.state, own)
        lines.append(f"istrike_{prefix} 0 {self.strike_node(prefix)} pwl(0 0 1 0)")
        return lines

    def strike_node(self, prefix):
        if self.node in ("VBN", "VBP"):
            return f"{prefix}_{self.node.lower()}"
        if self.node in self.subcircuits[self.cell].ports:
            return f"{prefix}_{self.node.lower()}"
        return f"{prefix}_struck"

    def drive(self, cell, state, nodes):
        """Return the sources of a copy's inputs: static, or a latch that stores, closes and holds."""
        pairs = bench.logic_cell(cell)
        latch = LATCHES.get(cell)
        lines = []
        for pin in pairs.inputs:
            low, high = bench.input_levels(self.library, pin, self.corner.vdd)
            timing = self.timing
            if state.stored is None:
                values = [(0.0, state.vector[pin])]
            elif pin == latch["enable"]:
                values = [(0.0, 1), (timing.store_end, 0)]
            else:
                values = [(0.0, state.stored), (timing.data_turn, state.vector[pin])]
            for rail, inverted in ((pin, 0), (f"{pin}_N", 1)):
                points = steps([(time, value ^ inverted) for time, value in values], low, high, timing.edge)
                lines.append(f"v{nodes[rail]} {nodes[rail]} 0 {pwl(points)}")
        return lines

    def flip_flop_drive(self, state, nodes):
        """Return the sources of a flip-flop copy's input pairs: it stores a value at the rising clock
        edge, holds it with the clock low or high, and its data turns over, with the clear low."""
        pins = FLIPFLOPS[self.cell]
        stored, level = state
        sequences = storing(stored, level, self.timing)
        values = {pins["data"]: sequences["data"], pins["clock"]: sequences["clock"], pins["clear"]: [(0.0, 0)]}
        lines = []
        for pin in bench.logic_cell(self.cell).inputs:
            if pin not in values:
                raise UpsetError(f"{self.cell}: the input {pin} is none of the flip-flop's data, clock and clear")
            low, high = bench.input_levels(self.library, pin, self.corner.vdd)
            for rail, inverted in ((pin, 0), (f"{pin}_N", 1)):
                points = steps([(time, value ^ inverted) for time, value in values[pin]], low, high,
                               self.timing.edge)
                lines.append(f"v{nodes[rail]} {nodes[rail]} 0 {pwl(points)}")
        return lines

    def latch_lines(self, name, stored, nodes):
        """Return a latch on a copy's tracks that stores a value, closes and holds it."""
        latch = bench.logic_cell(LATCH)
        own = dict(nodes)
        for port in latch.ports:
            own.setdefault(port, f"{name}_{port.lower()}")
        lines = [f"x{name} {' '.join(own[port] for port in latch.ports)} {LATCH}"]
        return lines + self.drive(LATCH, bench.State("hold", {"D": 1 - stored, "CLK": 0}, stored), own)

    def kit_lines(self, copy, nodes):
        """Return a copy of the kit's flip-flop that stores a value and holds it with the clock low or high."""
        prefix = copy.prefix
        stored, level = copy.state
        own = {"VDD": nodes["VDD"], "VSS": "vss"}
        for port in self.ports:
            own.setdefault(port, f"{prefix}_{port.lower()}" if port in self.subcircuits[self.cell].ports
                           else f"{prefix}_struck")
        lines = [f"x{prefix} {' '.join(own[port] for port in self.ports)} {self.struck}"]
        timing = self.timing
        stores = storing(stored, level, timing)
        sequences = {"D": stores["data"], "CLK": stores["clock"], "RESET_B": [(0.0, 1)]}
        for pin, values in sequences.items():
            lines.append(f"v{own[pin]} {own[pin]} 0 {pwl(steps(values, 0.0, self.corner.vdd, timing.edge))}")
        return lines + [f"istrike_{prefix} 0 {self.strike_node(prefix)} pwl(0 0 1 0)"]

    # Judgement

    def watched(self, copy):
        """Return the rail pairs whose order tells an upset of a copy, whether the copy holds a value,
        and the value that each pair holds before the strike, or None for a combinational copy."""
        prefix = copy.prefix
        if self.cell == bench.BIAS_CELL:
            return [(f"{prefix}_hold{stored}_q", f"{prefix}_hold{stored}_q_n") for stored in (0, 1)], True, [0, 1]
        if self.cell == KIT_FLIP_FLOP:
            return [(f"{prefix}_q", f"{prefix}_q_n")], True, [copy.state[0]]
        pairs = bench.logic_cell(self.cell)
        rails = [(f"{prefix}_{pin.lower()}", f"{prefix}_{pin.lower()}_n") for pin in pairs.outputs]
        if self.cell in FLIPFLOPS:
            return rails, True, [copy.state[0]]
        if self.cell in LATCHES and copy.state.stored is not None:
            return rails, True, [copy.state.stored] * len(rails)
        return rails, False, None

    def probes(self):
        return [f"v({node})" for copy in self.copies for pair in self.watched(copy)[0] for node in pair]

    def upsets(self, waves):
        """Return, for each copy, whether the strike upset it."""
        return [upset(waves, pairs, holds, self.timing.strike_at, f"{self.cell} {self.node} {copy.prefix}", stored)
                for copy in self.copies for pairs, holds, stored in [self.watched(copy)]]

    def strike(self, spice, folder, charges, name, rise=TIME_RISE, fall=TIME_FALL):
        """Strike every copy with its charge in one transient; return which copies are upset."""
        timing = self.timing
        path = folder / f"{name}.txt"
        path.unlink(missing_ok=True)
        end = timing.strike_at + timing.after_strike
        commands = [f"alter @istrike_{copy.prefix}[pwl] = [ "
                    + " ".join(f"{time:.15g} {current * copy.polarity:.6g}"
                               for time, current in pulse(charge, timing.strike_at, rise, fall)) + " 1 0 ]"
                    for copy, charge in zip(self.copies, charges)]
        spice.run(commands + [f"tran {timing.step:.6g} {end:.9g} 0 {timing.largest:.6g}",
                              f"wrdata {path.name} {' '.join(self.probes())}", "destroy all"])
        return self.upsets(measure.read_wrdata(path, end=end))


def describe(state):
    text = ", ".join(f"{pin}={value}" for pin, value in state.vector.items())
    return text + (f", holding {state.stored}" if state.stored is not None else "")


def storing(stored, level, timing):
    """Return the data and clock of a flip-flop, as (time, 0 or 1), that store a value at the clock's
    rising edge and hold it with the clock at the given level, while the data turns over."""
    return {"data": [(0.0, stored), (timing.data_turn, 1 - stored)],
            "clock": [(0.0, 0), (timing.store_end / 2, 1), (timing.store_end, level)]}


def upset(waves, pairs, holds, strike_at, what, stored=None):
    """Return whether a strike upset a copy: any crossover of a combinational output pair after the
    strike, or, for a copy that holds a value, a stored value that ends changed.

    stored gives the value, 0 or 1, that each pair must hold before the
    strike, so that a copy that failed to store its value fails the run.
    """
    time = waves["time"]
    before, after = time < strike_at, time >= strike_at
    if not before.any() or not after.any():
        raise UpsetError(f"{what}: the run holds no samples before or after the strike")
    found = False
    for number, (first, second) in enumerate(pairs):
        difference = waves[f"v({first})"] - waves[f"v({second})"]
        sign = np.sign(difference[before][-1])
        if sign == 0:
            raise UpsetError(f"{what}: {first} and {second} stand level before the strike")
        if stored is not None and sign != (1 if stored[number] else -1):
            raise UpsetError(f"{what}: {first} and {second} do not hold {stored[number]} before the strike")
        if holds:
            found |= bool(np.sign(difference[-1]) != sign)
        else:
            found |= bool((np.sign(difference[after]) != sign).any())
    return found


def grid_of(cell, node):
    """Return the charge grid of a node."""
    return BIAS_GRID if cell == bench.BIAS_CELL and node in BIAS_NODES else GRID


def search(strike, count, grid=GRID, bisections=BISECTION_STEPS):
    """Return each copy's critical charge in C, or None where no charge of the grid upsets it, and the runs.

    strike takes one charge for each of count copies and returns which are
    upset. The grid brackets each copy's onset, and the bisection, on a
    logarithmic scale, moves the least charge that upsets it down towards the
    greatest that does not.
    """
    safe, hit = [0.0] * count, [None] * count
    runs = 0
    for charge in grid:
        if all(found is not None for found in hit):
            break
        runs += 1
        for index, upset_now in enumerate(strike([charge] * count)):
            if hit[index] is None:
                if upset_now:
                    hit[index] = charge
                else:
                    safe[index] = charge
    if any(found is not None for found in hit):
        for _ in range(bisections):
            middles = [math.sqrt(max(low, grid[0] / 10) * high) if high is not None else grid[-1]
                       for low, high in zip(safe, hit)]
            runs += 1
            for index, upset_now in enumerate(strike(middles)):
                if hit[index] is not None:
                    if upset_now:
                        hit[index] = middles[index]
                    else:
                        safe[index] = middles[index]
    return hit, runs


def study(task):
    """Run one node of one cell at one corner; return its critical charges, one per copy."""
    cell, node, corner_name, out, rise, fall = task
    library = bench.configuration()
    entry = next(entry for entry in corners() if entry["name"] == corner_name)
    corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
    subcircuits = {value.name: value for value in [*netlists([cell]).values(), kit_subcircuit()]}
    run = Run(cell, node, corner, library, subcircuits)
    folder = Path(out) / f"{cell}.{re.sub(r'[^0-9A-Za-z]', '_', node)}.{corner.name}"
    folder.mkdir(parents=True, exist_ok=True)
    spice_init(folder)
    (folder / "strike.sp").write_text(run.deck())
    started = clock.monotonic()
    spice = Ngspice(folder / "strike.sp", folder)
    try:
        spice.run(["set wr_singlescale", "set wr_vecnames", f"save {' '.join(run.probes())}"])
        count = iter(range(1, 10 ** 6))
        charges, runs = search(lambda charges: run.strike(spice, folder, charges, f"strike{next(count)}",
                                                          rise, fall), len(run.copies), grid_of(cell, node))
    finally:
        spice.close()
    return cell, node, corner.name, [(copy.label, charge) for copy, charge in zip(run.copies, charges)], runs, \
        clock.monotonic() - started


# Pair spacing from the layout

def extracted_devices(subcircuit):
    """Return (kind, gate, (drain, source)) of every transistor of an extracted subcircuit."""
    devices = []
    for line in subcircuit.lines[1:-1]:
        words = [word for word in split_words(line) if "=" not in word]
        if words[0][0].lower() not in "xm" or len(words) < 6:
            continue
        model = words[5].lower()
        kind = "nmos" if "nmos" in model else "pmos" if "pmos" in model else None
        if kind:
            devices.append((kind, words[2], (words[1], words[3])))
    return devices


def signatures(devices, name):
    """Return, for each net, the sorted list of what its transistors show of it.

    A transistor whose diffusion is on the net shows its kind, its gate and
    its other diffusion; one whose gate is on the net shows its kind and its
    two diffusions. name(net) gives a net's name, or "?" where it is not known.
    """
    found = {}
    for kind, gate, nets in devices:
        for side, net in enumerate(nets):
            found.setdefault(net, []).append((kind, "diffusion", name(gate), name(nets[1 - side])))
        found.setdefault(gate, []).append((kind, "gate", *sorted(name(net) for net in nets)))
    return {net: sorted(entries) for net, entries in found.items()}


def drawn_names(drawn_devices, subcircuit):
    """Return the extracted node of each net that the rule check found in the GDS.

    A labelled net keeps its name. The nets without a label are matched in
    rounds: a net takes the one extracted node that its transistors show alike,
    each by its kind, its gate and its other diffusion as far as they are
    named, and each round's matches name more transistors for the next. X and
    X_N of the full adder, for example, look alike until the nodes between
    the tree's levels are named. A net that matches no node, or several, is
    left out, and so is a net that is only a gate.
    """
    drawn = [(device.kind, device.gate, tuple(device.nets)) for device in drawn_devices]
    extracted = extracted_devices(subcircuit)
    nodes = {net for _, gate, nets in extracted for net in (gate, *nets)}
    labels = {net.upper() for _, gate, nets in drawn for net in (gate, *nets) if not net.startswith("$")}

    # Labelled nets first
    names = {}
    for net in {net for _, gate, nets in drawn for net in (gate, *nets) if not net.startswith("$")}:
        found = [node for node in nodes if node.upper() == net.upper()]
        if len(found) == 1:
            names[net] = found[0]

    # Match the others by their transistors, round by round
    while True:
        known = set(names.values())
        drawn_found = signatures(drawn, lambda net: names.get(net, "?"))
        extracted_found = signatures(extracted, lambda node: node if node in known else "?")
        open_nets = {net: tuple(entries) for net, entries in drawn_found.items()
                     if net.startswith("$") and net not in names}
        open_nodes = {node: tuple(entries) for node, entries in extracted_found.items()
                      if node not in known and node.upper() not in labels}
        added = {}
        for net, entries in open_nets.items():
            matches = [node for node, other in open_nodes.items() if other == entries]
            twins = [other for other, found in open_nets.items() if found == entries]
            if len(matches) == 1 and len(twins) == 1:
                added[net] = matches[0]
        if not added:
            diffusions = {net for _, _, nets in drawn for net in nets}
            return {net: node for net, node in names.items() if net in diffusions}
        names.update(added)


def pair_spacings(cell, subcircuit, folder=LAYOUT):
    """Return, for each node of a cell, the least drain spacing in um of the pairs that it joins, as
    drains or as their shared source, measured by the rule check on the cell's GDS."""
    try:
        drawn = rulecheck.read_cell(Path(folder) / f"{cell}.gds", cell, table())
    except (rulecheck.CheckError, RuleError) as error:
        raise UpsetError(f"cannot measure the pairs of {cell}: {error}") from error
    names = drawn_names(drawn.devices, subcircuit)
    found = {}
    for pair in rulecheck.find_pairs(drawn.devices):
        for net in (pair.source, *pair.drains):
            if net in names:
                found[names[net]] = min(found.get(names[net], math.inf), pair.apart * drawn.unit)
    return found


# Study

def targets(cells, subcircuits):
    """Return (cell, node) of every node that the study strikes."""
    return [(cell, node) for cell in cells for node in struck_nodes(cell, subcircuits[cell])]


def least(copies):
    """Return the least critical charge of a node's copies and the copy it belongs to, or (None, None)
    where no charge of the grid upset any copy."""
    found = [(charge, label) for label, charge in copies if charge is not None]
    return min(found) if found else (None, None)


def run_all(tasks, jobs):
    """Run the tasks on a pool of jobs workers, reporting each as it ends; return their results in order.

    The first task that fails cancels the tasks that have not started and
    fails the study at once, rather than after the pool has run the rest.
    """
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(study, task): task for task in tasks}
        for number, future in enumerate(concurrent.futures.as_completed(futures), 1):
            try:
                cell, node, corner, copies, runs, seconds = future.result()
            except Exception as error:
                pool.shutdown(wait=False, cancel_futures=True)
                cell, node, corner = futures[future][:3]
                raise UpsetError(f"{cell} {node} at {corner}: {error}") from error
            charge, label = least(copies)
            text = "no upset up to the grid's end" if charge is None else f"{charge * 1e15:.3g} fC ({label})"
            report(f"{number} of {len(tasks)}: {cell} {node} at {corner}: {text}, {runs} runs, {seconds:.0f} s")
        return [future.result() for future in futures]


# Document

TITLE = "Hardening"
COLUMNS = ("Cell", "Node", "C (fF)", "Pair (um)", "-40 C (fC)", "Least at -40 C", "125 C (fC)", "Least at 125 C")
KIT_COLUMNS = ("Node", "-40 C (fC)", "Least at -40 C", "125 C (fC)", "Least at 125 C")
FLIP_FLOP_COLUMNS = ("Flip-flop", "Nodes", "Upset at -40 C", "Least at -40 C (fC)", "Node at -40 C",
                     "Upset at 125 C", "Least at 125 C (fC)", "Node at 125 C")
TOLERANCE = 0.03


def none_text(cell, node):
    return f"none to {grid_of(cell, node)[-1] * 1e15:g}"


def charge_text(charge, cell, node):
    return none_text(cell, node) if charge is None else f"{charge * 1e15:.3g}"


def simple_table(columns, rows):
    """Return the lines of a reStructuredText simple table."""
    widths = [max(len(str(row[index])) for row in [columns, *rows]) for index in range(len(columns))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(str(value).ljust(width) for value, width in zip(row, widths)).rstrip()

    return [rule, line(columns), rule, *[line(row) for row in rows], rule]


def node_rows(cells, results, subcircuits, spacings, kit=False):
    """Return one row per struck node: its figures and, at each corner, its least charge and copy."""
    rows = []
    for cell in cells:
        for node in struck_nodes(cell, subcircuits[cell]):
            row = [] if kit else [cell, node, f"{capacitance(subcircuits[cell], node) * 1e15:.2f}",
                                  f"{spacings[cell][node]:.3f}" if node in spacings[cell] else "no pair"]
            if kit:
                row.append(node)
            for corner in CORNERS:
                charge, label = least(results.get((cell, node, corner), [("not run", None)]))
                if (cell, node, corner) not in results:
                    row += ["not run", "not run"]
                else:
                    row += [charge_text(charge, cell, node), label or "no copy"]
            rows.append(row)
    return rows


def flip_flop_rows(cells, results, subcircuits):
    """Return one row per flip-flop: its struck nodes and, at each corner, how many a charge of the grid
    upset and the least critical charge with its node."""
    rows = []
    for cell in cells:
        nodes = struck_nodes(cell, subcircuits[cell])
        row = [cell, str(len(nodes))]
        for corner in CORNERS:
            found = {node: least(results[(cell, node, corner)])[0] for node in nodes
                     if (cell, node, corner) in results}
            if len(found) < len(nodes):
                row += ["not run"] * 3
                continue
            upset_nodes = {node: charge for node, charge in found.items() if charge is not None}
            if not upset_nodes:
                row += ["0", none_text(cell, nodes[0]), "none"]
                continue
            charge, node = min((charge, node) for node, charge in upset_nodes.items())
            row += [str(len(upset_nodes)), f"{charge * 1e15:.3g}", node]
        rows.append(row)
    return rows


def weakest(results, cells):
    """Return the least critical charge over the cells' nodes and corners, with its (cell, node, corner),
    or (None, None) where nothing was upset."""
    found = [(charge, key) for key, copies in results.items() if key[0] in cells
             for charge in [least(copies)[0]] if charge is not None]
    return min(found) if found else (None, None)


def weakest_text(results, cells, what):
    charge, key = weakest(results, cells)
    if charge is None:
        return f"No strike of the grid upset {what}."
    cell, node, corner = key
    return f"The least critical charge of {what} is {charge * 1e15:.3g} fC, on ``{node}`` of ``{cell}`` at " \
        f"{corner_name(corner)}."


def list_text(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def bias_text(results):
    """Return the paragraphs on the bias block's nodes that upset the latches on its tracks."""
    nodes = list(dict.fromkeys(node for (cell, node, _), copies in results.items()
                               if cell == bench.BIAS_CELL and least(copies)[0] is not None))
    if not nodes:
        return ["No strike on a node of ``rampart_bias`` within its grid upset the latches on its tracks."]
    return [
        f"A strike on {list_text([f'``{node}``' for node in nodes])} of ``rampart_bias`` upset the latches on "
        "its tracks within their grids, as the table above gives. "
        + weakest_text(results, [bench.BIAS_CELL], "the bias block"),
        "",
        "These are the nodes that move a bias of the whole row. ``VBP`` is the amplifier's output and ``ma`` "
        "the gate of XM16, which pulls ``VBP`` down, so that a strike that lowers ``VBP`` or lifts ``ma`` "
        "strengthens every load on the row at once. ``fa`` reaches ``ma`` through XM13. ``VBN`` sets every "
        "tail, and a strike that lowers it starves them. Either way each stage loses the swing that holds a latch.",
        "",
        "To first order the charge that ``VBP`` takes grows with its capacitance, since the latches hold "
        "while ``VBP`` falls by less than about 0.2 V. The capacitor XM29 (6.6 by 16.4 um, in accumulation) "
        "is sized for this, and the amplifier's tail of 10 nA brings ``VBP`` back within microseconds. The "
        "study's tracks carry the bias block and two latches only, and a full row adds the gates of all its "
        "loads and tails, so a full row takes more charge than the table gives.",
    ]


def corner_name(corner):
    return {"typ_1p20V_m40C": "-40 C", "typ_1p20V_125C": "125 C"}[corner]


def document(results, subcircuits, spacings, cells, corner_names):
    """Return the text of doc/hardening.rst."""
    logic = [cell for cell in cells if cell in (*LOGIC, bench.BIAS_CELL)]
    kit = [cell for cell in cells if cell == KIT_FLIP_FLOP]
    flip_flops = [cell for cell in cells if cell in FLIPFLOPS or cell == KIT_FLIP_FLOP]
    lines = [
        ".. Generated by python -m rampart.hardening.upset (make hardening). Do not edit.",
        "",
        "=" * len(TITLE), TITLE, "=" * len(TITLE),
        "",
        "This document gives the critical charge of every node of the logic cells and of the bias block,",
        "the least charge of a current pulse on the node that upsets the cell. Beside them stands the kit's",
        f"``{KIT_FLIP_FLOP}``, the CMOS flip-flop that a design would use instead of ``{FLIP_FLOP}``.",
        "",
        "Every figure comes from one run of ``python -m rampart.hardening.upset``, which ``make hardening``",
        "runs, on the netlists that ``signoff extract`` wrote from the layout of this commit, at tt and 1.20 V, for "
        + list_text([f"``{cell}``" for cell in cells]) + " at " + list_text(corner_names) + ".",
        "CI runs the study again on ``rampart_buf_1`` at ``typ_1p20V_125C`` and compares each charge with",
        f"this table within {TOLERANCE:.0%}.",
        "",
        "Summary",
        "=======",
        "",
        " ".join([weakest_text(results, [cell for cell in cells if cell in LOGIC], "the cells"),
                  weakest_text(results, [bench.BIAS_CELL], "the bias block") if bench.BIAS_CELL in cells else "",
                  weakest_text(results, [KIT_FLIP_FLOP], f"the kit's ``{KIT_FLIP_FLOP}``")
                  if KIT_FLIP_FLOP in cells else ""]).replace("  ", " ").strip(),
        "The outputs of the cells take about their capacitance times the swing, since a strike there moves",
        "one rail of a pair by the swing.",
        "",
        "Strike",
        "======",
        "",
        "A current pulse of each polarity strikes one node at a time. Its shape is the double exponential",
        "of G. C. Messenger, \"Collection of charge on junction nodes from ion tracks\", IEEE Transactions",
        "on Nuclear Science, 1982. The time constants below are typical values, not measured for this",
        "process. The nodes answer in microseconds, so only the pulse's charge matters.",
        "",
        *simple_table(("Setting", "Value"), [
            ("Rise time constant", f"{TIME_RISE * 1e12:.0f} ps"),
            ("Fall time constant", f"{TIME_FALL * 1e12:.0f} ps"),
            ("Charge grid", ", ".join(f"{value * 1e15:g}" for value in GRID) + " fC"),
            ("Charge grid of VBP, VBN and ma", ", ".join(f"{value * 1e15:g}" for value in BIAS_GRID) + " fC"),
            ("Bisection steps", f"{BISECTION_STEPS}, on a logarithmic scale"),
        ]),
        "",
        "A combinational cell is upset at the onset of a crossover of an output pair after the strike. A",
        "latch that holds a value is upset when the value it stores at the end differs. Each copy of a cell",
        "holds one input state, or one stored value with the clock low, and takes one polarity. A copy of",
        f"``{FLIP_FLOP}`` stores 0 or 1 at a rising clock edge and holds it with the clock low, where its",
        "slave latch holds, or high, where its master holds, while its data turns over and its reset stays low.",
        "It is upset when the value that Q stores at the end differs. A copy that holds a value must hold",
        "the value of its label before the strike, or the study fails. The grid",
        "brackets the onset of each copy, and the bisection moves the least charge that upsets it down",
        "towards the greatest that does not. A node that no charge of the grid upset reads \"none to\" the",
        "grid's end. The row's bias nodes VBP and VBN and the output mirror's gate ma must hold 50 fC, so their",
        "grid goes on to 100 fC. A strike of 100 fC on a node of a few femtofarads, such as a cell's output or",
        "the cascode gate vpc, stops ngspice with \"timestep too small\", so every other node keeps the grid to",
        "50 fC.",
        "",
        "A strike on the bias block is judged by two latches on its tracks, one holding each value.",
        "",
        "Cells and bias block",
        "====================",
        "",
        "The table gives, for each node, the explicit capacitance of the extracted netlist (wiring and",
        "island capacitors, without the transistors' own), and the least drain spacing of the pairs that",
        "the node joins, measured on the GDS by ``python -m rampart.hardening.rulecheck``. The charge at",
        "each temperature is the least over the copies, and the column beside it names that copy.",
        "",
        *simple_table(COLUMNS, node_rows(logic, results, subcircuits, spacings)),
        "",
    ]
    if bench.BIAS_CELL in cells:
        lines += ["Bias block", "==========", "", *bias_text(results), ""]
    if flip_flops:
        lines += [
            "Flip-flops",
            "==========",
            "",
            f"The table sets ``{FLIP_FLOP}`` beside the kit's ``{KIT_FLIP_FLOP}``. For each flip-flop and",
            "temperature it gives how many of the struck nodes a charge of the grid upset, and the least",
            "critical charge with its node. The copies of both store 0 or 1 and hold it with the clock low or",
            "high, so the figures compare like for like, except that the kit's netlist holds no wiring",
            "capacitance.",
            "",
            *simple_table(FLIP_FLOP_COLUMNS, flip_flop_rows(flip_flops, results, subcircuits)),
            "",
        ]
    if kit:
        lines += [
            "Kit flip-flop",
            "=============",
            "",
            f"``{KIT_FLIP_FLOP}`` runs from the kit's own netlist ({KIT_NETLIST} under PDK_ROOT), which holds",
            "no wiring capacitance and no pairs. Its copies store 0 or 1 and hold it with the clock low or",
            f"high. It answers in nanoseconds, so its inputs change in {FAST.edge * 1e12:.0f} ps and each run "
            f"lasts {(FAST.strike_at + FAST.after_strike) * 1e9:.0f} ns.",
            "",
            *simple_table(KIT_COLUMNS, node_rows(kit, results, subcircuits, spacings, kit=True)),
            "",
        ]
    return "\n".join(lines)


def read_table(text):
    """Return the least charge of each (cell, node, corner) in the cells' table of a document."""
    found = {}
    rows = text.split("\n")
    try:
        start = next(index for index, line in enumerate(rows) if line.split() and line.startswith("Cell  "))
    except StopIteration as error:
        raise UpsetError("the document holds no table of the cells") from error
    for line in rows[start + 2:]:
        if line.startswith("="):
            break
        words = re.split(r"\s{2,}", line.strip())
        if len(words) != len(COLUMNS):
            raise UpsetError(f"cannot read the table row {line!r}")
        cell, node = words[0], words[1]
        for corner, value in (("typ_1p20V_m40C", words[4]), ("typ_1p20V_125C", words[6])):
            if value == "not run":
                continue
            try:
                found[(cell, node, corner)] = None if value == none_text(cell, node) else float(value) * 1e-15
            except ValueError as error:
                raise UpsetError(f"cannot read the charge {value!r} of {cell} {node}") from error
    if not found:
        raise UpsetError("the document's table of the cells holds no charge")
    return found


def compare(results, committed):
    """Return the differences between charges just found and a document's table, one line each."""
    differences = []
    for (cell, node, corner), copies in sorted(results.items()):
        charge = least(copies)[0]
        if (cell, node, corner) not in committed:
            differences.append(f"{cell} {node} at {corner}: not in the document")
            continue
        other = committed[(cell, node, corner)]
        if (charge is None) != (other is None):
            differences.append(f"{cell} {node} at {corner}: {charge_text(charge, cell, node)} now, {charge_text(other, cell, node)} "
                               "in the document")
        elif charge is not None and abs(charge / other - 1) > TOLERANCE:
            differences.append(f"{cell} {node} at {corner}: {charge * 1e15:.3g} fC now, {other * 1e15:.3g} fC "
                               f"in the document, more than {TOLERANCE:.0%} apart")
    return differences


# Command

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m rampart.hardening.upset",
                                     description="Find the critical charge of every node of the logic "
                                                 "cells, the bias block and the kit's flip-flop.")
    parser.add_argument("--cells", nargs="+",
                        help="cells to strike (default: those of the library, the bias block and the kit's flip-flop)")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS,
                        help="corners (default: both)")
    parser.add_argument("--doc", default="doc/hardening.rst", help="document to write (default %(default)s)")
    parser.add_argument("--compare", metavar="FILE",
                        help="compare with the table of a document instead of writing one")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                        help="parallel runs (default: the usable cores)")
    parser.add_argument("--out", default=str(RUNS), help="run folder (default %(default)s)")
    options = parser.parse_args(arguments)
    if options.cells is None:
        options.cells = [cell for cell in LOGIC if not unlisted([cell])] + [bench.BIAS_CELL, KIT_FLIP_FLOP]
    known = (*LOGIC, bench.BIAS_CELL, KIT_FLIP_FLOP)
    unknown = [cell for cell in options.cells if cell not in known]
    if unknown:
        print(f"upset: error: not a cell of the study: {', '.join(unknown)}", file=sys.stderr)
        return 2
    try:

        # Take only cells that make builds
        missing = unlisted(options.cells)
        if missing:
            raise UpsetError(f"{', '.join(missing)} not in the library of {CONFIGURATION}, so make builds no "
                             f"netlist of {'it' if len(missing) == 1 else 'them'}")

        # Read the netlists, the layout and the document first
        before = fingerprints(options.cells)
        subcircuits = {value.name: value for value in [*netlists(options.cells).values(), kit_subcircuit()]}
        committed = read_table(Path(options.compare).read_text()) if options.compare else None
        spacings = {cell: pair_spacings(cell, subcircuits[cell]) if cell != KIT_FLIP_FLOP else {}
                    for cell in options.cells}

        # Strike every node at every corner
        tasks = [(cell, node, corner, options.out, TIME_RISE, TIME_FALL)
                 for cell, node in targets(options.cells, subcircuits) for corner in options.corners]
        report(f"{len(tasks)} nodes and corners on {options.jobs} workers")
        results = {(cell, node, corner): copies for cell, node, corner, copies, _, _ in
                   run_all(tasks, options.jobs)}

        # Fail a study whose netlists were rebuilt while it ran, since each run reads them again
        rebuilt = changed(before, options.cells)
        if rebuilt:
            raise UpsetError(f"the netlists changed while the study ran: {', '.join(rebuilt)}; run it again")
    except (UpsetError, bench.BenchError, OSError) as error:
        print(f"upset: error: {error}", file=sys.stderr)
        return 2

    # Compare, or write the document
    if committed is not None:
        differences = compare(results, committed)
        for line in differences:
            report(f"differs: {line}")
        report(f"{len(results) - len(differences)} of {len(results)} charges as in {options.compare}")
        return 1 if differences else 0
    names = [corner_name(corner) for corner in options.corners]
    Path(options.doc).parent.mkdir(parents=True, exist_ok=True)
    Path(options.doc).write_text(document(results, subcircuits, spacings, options.cells, names))
    report(f"wrote {options.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
