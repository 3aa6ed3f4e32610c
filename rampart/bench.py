# Specification benches
"""The benches of the specification rows, run by the sign-off as commands.

    python -m rampart.bench swing|stack|current|bias|loop|startup|step|references|reset
    python -m rampart.bench NAME --corner CORNER [--cell CELL ...] [--out FOLDER]

Each bench runs ngspice on the netlists that the sign-off hands over in
$SIGNOFF_NETLIST, with the models of $SIGNOFF_HEADER, inside the bias fixture
of signoff/rampart.toml, and prints its figures as "name = number". No row
reads the step bench, the second method for the loop's phase margin, the
references bench, which gives the swing's response to errors in IREF and
VSWREF for doc/spec.rst, or the reset bench, which make reset runs on the
flip-flop at ss, 1.08 V, 125 C. With --corner a bench runs alone, at a corner
of the locked limits, on the bias block and the given cells from the
configuration's extracted netlists.
"""

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rampart.characterise.measure import MeasureError, greatest, least, read_wrdata
from rampart.extract import ExtractError, evaluate, logical_lines, read_islands, split_words
from rampart.functions import FLIPFLOPS, FUNCTIONS, LATCHES
from rampart.layout.schematic import SchematicError, read_devices
from rampart.lef import LefError, read_ports
from rampart.rules import SWING

CONFIGURATION = Path("signoff/rampart.toml")
LIMITS = Path("signoff/rampart.limits.toml")
SCHEMATICS = Path("cells")
BIAS_CELL = "rampart_bias"
BUFFER_CELL = "rampart_buf_1"
BIAS_PORTS = ("VBN", "VBP")
SUPPLY_PORTS = ("VDD", "VSS")
JUNCTION = "ddnwpsub"

# Stages on one bias block at most, from the plan's operating point
FULL_ROW = 64

# A latch's hold state: open for a while, the enable falls, the data turns over later
HOLD_OPEN = 300e-6
HOLD_TURN = 50e-6
HOLD_EDGE = 1e-6
HOLD_END = 700e-6
HOLD_STEP = 2e-6

# The hold state's transient integrates by gear with the sign-off's charge tolerance. With
# trap, one mismatch sample of DLAT at tt, 27 C stopped at the clock edge with "timestep too
# small" on an island diode, and with gear alone so did sample 23 of DFFR there.
GEAR = ".option method=gear chgtol=1e-16"

# The gate of every tail device, and k over q
TAIL_GATE = "VBN"
BOLTZMANN_OVER_CHARGE = 8.617333262e-5

# Lower devices whose gates stand within this of the highest on their tail conduct too
TIE = 1e-3

# The reset bench: one change of its inputs each step, then the edge's window to the end.
# A fall back of Q - Q_N by more than MONOTONIC after a clock edge is no clean edge.
RESET_STEP = 100e-6
RESET_EDGE = 1e-6
RESET_END = 1e-3
MONOTONIC = 1e-3

# Power-up ramp of VDD and IREF together, and the run's end as a multiple of the limit
RAMP = 10e-6
RUN_PER_LIMIT = 2.0

# Small step of VSWREF for the second margin method, and the least overshoot it reads
STEP = 5e-3
RESOLUTION = 1e-3


class BenchError(Exception):
    """An input is missing or garbled, or ngspice failed or printed no figure."""


class NoSettling(BenchError):
    """The swing never stayed inside its band before the run ended."""


def report(text):
    """Print progress in words, never as name = number, which the sign-off would read as a figure."""
    print(f"bench: {text}", flush=True)


# Sign-off context

@dataclass(frozen=True)
class Context:
    """What the sign-off hands a command bench."""

    header: Path
    netlist: Path
    folder: Path
    vdd: float
    temp: float
    corner: str


def context(environment=None):
    """Return the bench's context from the SIGNOFF_ variables."""
    environment = os.environ if environment is None else environment
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                 "SIGNOFF_VDD", "SIGNOFF_TEMP") if not environment.get(name)]
    if missing:
        raise BenchError(f"not run by the sign-off: {', '.join(missing)} not set")
    paths = {name: Path(environment[name]) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")}
    for name, path in paths.items():
        if not path.is_file():
            raise BenchError(f"{name} names no file: {path}")
    folder = Path(environment["SIGNOFF_DIR"])
    if not folder.is_dir():
        raise BenchError(f"SIGNOFF_DIR names no folder: {folder}")
    try:
        vdd, temp = float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"])
    except ValueError as error:
        raise BenchError(f"cannot read the corner's supply or temperature: {error}") from error
    return Context(header=paths["SIGNOFF_HEADER"], netlist=paths["SIGNOFF_NETLIST"], folder=folder,
                   vdd=vdd, temp=temp, corner=environment.get("SIGNOFF_CORNER", ""))


def alone_context(corner, cells, folder):
    """Return a context for a run outside the sign-off, at a corner of the locked limits.

    The netlist holds the bias block and the given cells from the
    configuration's extracted netlists. The models and ngspice's start-up file
    are the characteriser's, written into the folder.
    """

    # Imported here, since rampart.characterise.session imports this module
    from rampart.characterise.session import Corner, SessionError, header, spice_init

    if not LIMITS.is_file():
        raise BenchError(f"limits file not found: {LIMITS}")
    try:
        corners = {entry.get("name"): entry for entry in tomllib.loads(LIMITS.read_text()).get("corner", [])}
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"limits file {LIMITS} is garbled: {error}") from error
    if corner not in corners:
        raise BenchError(f"{LIMITS} has no corner {corner}; it has {', '.join(corners)}")
    entry = corners[corner]
    folder = Path(folder) / corner
    folder.mkdir(parents=True, exist_ok=True)
    report(f"running alone at {corner} in {folder}")

    # Write the models, the start-up file and the netlist
    try:
        spice_init(folder)
        lines = header(Corner(corner, entry["process"], float(entry["vdd"]), float(entry["temp"])))
    except (SessionError, KeyError) as error:
        raise BenchError(f"cannot write the models of {corner}: {error}") from error
    (folder / "header.spice").write_text("\n".join(lines) + "\n")
    texts = []
    for cell in dict.fromkeys([BIAS_CELL, *cells]):
        path = extracted_path(cell)
        if not path.is_file():
            raise BenchError(f"no extracted netlist of {cell} at {path}")
        report(f"taking {cell} from {path}")
        texts.append(path.read_text())
    (folder / "cells.spice").write_text("\n".join(texts))

    # Point ngspice at the start-up file
    os.environ["SPICE_USERINIT_DIR"] = str(folder.resolve())
    os.environ["PDK"] = "ihp-sg13g2"
    return Context(header=folder / "header.spice", netlist=folder / "cells.spice", folder=folder,
                   vdd=float(entry["vdd"]), temp=float(entry["temp"]), corner=corner)


# Configuration

def configuration(path=CONFIGURATION, required=("fixture", "levels", "layout")):
    """Return the [library] table of the library's sign-off configuration, with the keys required."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"configuration not found: {path}")
    try:
        library = tomllib.loads(path.read_text()).get("library", {})
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"configuration {path} is garbled: {error}") from error
    for key in required:
        if key not in library:
            raise BenchError(f"configuration {path} has no [library] {key}")
    return library


def limit(row, bound, path=LIMITS):
    """Return a bound ('min' or 'max') of a specification row of the locked limits."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"limits file not found: {path}")
    try:
        rows = tomllib.loads(path.read_text()).get("spec", [])
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"limits file {path} is garbled: {error}") from error
    found = [entry for entry in rows if entry.get("name") == row]
    if len(found) != 1 or bound not in found[0]:
        raise BenchError(f"limits file {path} has no single row {row} with a {bound}")
    return float(found[0][bound])


def level(expression, vdd):
    """Return a level such as 'vdd - 0.28' in volts."""
    match = re.fullmatch(r"\s*vdd\s*(?:([-+])\s*(\d+(?:\.\d*)?))?\s*", str(expression))
    if match:
        offset = float(match.group(2) or 0)
        return vdd - offset if match.group(1) == "-" else vdd + offset
    try:
        return float(expression)
    except ValueError as error:
        raise BenchError(f"cannot read the level {expression!r}") from error


def input_levels(library, pin, vdd):
    """Return the (low, high) drive of an input pin from the configuration's levels."""
    levels = library["levels"]
    if pin not in levels or len(levels[pin]) != 2:
        raise BenchError(f"the configuration's levels give no [low, high] for {pin}")
    return tuple(level(value, vdd) for value in levels[pin])


# Netlists

@dataclass
class Subcircuit:
    """One .subckt of a netlist, as lines of text."""

    name: str
    ports: list
    lines: list


def read_subcircuits(text, source):
    """Return the subcircuits of a netlist by lower-case name, in their order."""
    found = {}
    current = None
    for number, line in logical_lines(text.splitlines(), source):
        words = split_words(line)
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise BenchError(f"{source}:{number}: .subckt inside {current.name}")
            if len(words) < 2:
                raise BenchError(f"{source}:{number}: .subckt with no name")
            current = Subcircuit(words[1], [word for word in words[2:] if "=" not in word], [line])
        elif keyword == ".ends":
            if current is None:
                raise BenchError(f"{source}:{number}: .ends outside a subcircuit")
            current.lines.append(line)
            if current.name.lower() in found:
                raise BenchError(f"{source}: two subcircuits {current.name}")
            found[current.name.lower()] = current
            current = None
        elif current is not None:
            current.lines.append(line)
    if current is not None:
        raise BenchError(f"{source}: subcircuit {current.name} has no .ends")
    return found


def netlist_cells(context):
    """Return the subcircuits of the sign-off's netlist."""
    try:
        return read_subcircuits(context.netlist.read_text(), context.netlist)
    except ExtractError as error:
        raise BenchError(str(error)) from error


def with_lines(subcircuit, lines, name=None, ports=None):
    """Return a subcircuit's text with lines added before .ends, renamed if asked."""
    head = [f".subckt {name or subcircuit.name} {' '.join(ports or subcircuit.ports)}"]
    return "\n".join(head + subcircuit.lines[1:-1] + list(lines) + [subcircuit.lines[-1]])


def island_diodes(library, cell, subcircuit, root=Path(".")):
    """Return the kit's junction diode on each NWell island drawn in the cell's layout (R6)."""
    layout = root / library["layout"].replace("{cell}", cell)
    try:
        islands = read_islands(layout, cell)
    except ExtractError as error:
        raise BenchError(f"cannot read the islands of {cell}: {error}") from error
    nets = {net.lower(): net for line in subcircuit.lines[1:-1]
            for net in split_words(line)[1:] if "=" not in net}
    nets.update({port.lower(): port for port in subcircuit.ports})
    diodes = []
    for number, island in enumerate(islands):
        net = nets.get(island.net.lower())
        if net is None:
            raise BenchError(f"island net {island.net} of {layout} is not in the netlist of {cell}")
        diodes.append(f"xisland{number} {net} VSS {JUNCTION} ab={island.area * 1e-12:.6e} "
                      f"pb={island.perimeter * 1e-6:.6e} xd=0")
    return diodes


# Cells and states

@dataclass(frozen=True)
class LogicCell:
    """A cell's ports, its true inputs, and its output pairs."""

    name: str
    ports: tuple
    inputs: tuple
    outputs: tuple

    @property
    def short(self):
        match = re.fullmatch(r"rampart_(\w+?)_\d+", self.name)
        if not match:
            raise BenchError(f"cannot name the figures of {self.name}")
        return match.group(1)


def logic_cell(name, folder=SCHEMATICS):
    """Read a cell's pairs from its schematic's pin directions."""
    try:
        ports = read_ports(name, folder)
    except LefError as error:
        raise BenchError(str(error)) from error
    names = [port.name for port in ports]
    signals = [port for port in ports if port.name not in BIAS_PORTS + SUPPLY_PORTS]
    inputs = [port.name for port in signals if port.direction == "INPUT"
              and not (port.name.endswith("_N") and port.name[:-2] in names)]
    outputs = [port.name for port in signals if port.direction == "OUTPUT"
               and not (port.name.endswith("_N") and port.name[:-2] in names)]
    for pin in inputs + outputs:
        if f"{pin}_N" not in names:
            raise BenchError(f"{name}: the pin {pin} has no complement {pin}_N")
    if not outputs:
        raise BenchError(f"{name} has no output pair")
    return LogicCell(name, tuple(names), tuple(inputs), tuple(outputs))


def logic_cells(subcircuits):
    """Return the central logic cells that the netlist holds, in its order."""
    return [logic_cell(subcircuit.name) for key, subcircuit in subcircuits.items()
            if key != BIAS_CELL and key.startswith("rampart_")]


def states(cell):
    """Return every combination of the cell's true inputs, as {pin: 0 or 1}."""
    count = len(cell.inputs)
    return [{pin: (number >> bit) & 1 for bit, pin in enumerate(cell.inputs)}
            for number in range(2 ** count)]


@dataclass(frozen=True)
class State:
    """One state of a cell's true inputs.

    A state with changes is reached by a transient. The inputs start at start,
    and the changes (pin, value) follow one by one, the first at HOLD_OPEN and
    each next HOLD_TURN later. stored is the value that a latch or flip-flop
    holds at the end.
    """

    label: str
    vector: dict
    stored: int = None
    start: dict = None
    changes: tuple = ()


def cell_states(cell):
    """Return every input state of a cell.

    A latch has both open states and both holding states. A flip-flop stores
    each value at a rising clock edge and holds it in both clock phases with
    its data turned over, and is cleared in both clock phases with 1 stored.
    """
    latch = LATCHES.get(cell.name)
    flipflop = FLIPFLOPS.get(cell.name)
    if latch is not None:
        data, enable = sequential_pins(cell, latch, ("data", "enable"))
        return ([State(f"open{value}", {data: value, enable: 1}) for value in (0, 1)]
                + [State(f"hold{value}", {data: 1 - value, enable: 0}, value, start={data: value, enable: 1},
                         changes=((enable, 0), (data, 1 - value))) for value in (0, 1)])
    if flipflop is not None:
        data, clock, clear = sequential_pins(cell, flipflop, ("data", "clock", "clear"))
        found = []
        for level, phase in ((1, "high"), (0, "low")):
            closing = () if level else ((clock, 0),)
            found += [State(f"{phase}_hold{value}", {data: 1 - value, clock: level, clear: 0}, value,
                            start={data: value, clock: 0, clear: 0},
                            changes=((clock, 1), (data, 1 - value), *closing)) for value in (0, 1)]
            found.append(State(f"{phase}_reset", {data: 1, clock: level, clear: 1}, 0,
                               start={data: 1, clock: 0, clear: 0}, changes=((clock, 1), *closing, (clear, 1))))
        return found
    return [State(f"s{number}", vector) for number, vector in enumerate(states(cell))]


def sequential_pins(cell, entry, roles):
    """Return the pins of a latch's or flip-flop's roles, each one of the cell's true inputs."""
    pins = tuple(entry.get(role) for role in roles)
    if sorted(pins) != sorted(cell.inputs):
        raise BenchError(f"{cell.name}: the pins {dict(zip(roles, pins))} of rampart.functions are not "
                         f"its inputs {', '.join(cell.inputs)}")
    return pins


def describe(state):
    """Return a state's label and inputs in words, for a message."""
    text = ", ".join(f"{pin}={value}" for pin, value in state.vector.items())
    held = f", holding {state.stored}" if state.stored is not None else ""
    return f"{state.label} ({text}{held})"


def node(port):
    return port.lower()


def instance(cell, name="xdut", suffix=""):
    """Return the instance line of a cell, its signals on nodes named as its ports."""
    nodes = [node(port) + (suffix if port not in BIAS_PORTS + SUPPLY_PORTS else "")
             for port in cell.ports]
    return f"{name} {' '.join(nodes)} {cell.name}"


def drive_lines(cell, state, library, vdd, suffix=""):
    """Return the sources that hold each input pair in a state."""
    lines = []
    for pin in cell.inputs:
        low, high = input_levels(library, pin, vdd)
        true, complement = (high, low) if state[pin] else (low, high)
        lines.append(f"v{node(pin)}{suffix} {node(pin)}{suffix} 0 {true:.6f}")
        lines.append(f"v{node(pin)}_n{suffix} {node(pin)}_n{suffix} 0 {complement:.6f}")
    return lines


def alter_lines(cell, state, library, vdd, suffix=""):
    """Return the alter commands that move each input pair to a state."""
    return [f"alter {line.split()[0]} dc = {line.split()[3]}"
            for line in drive_lines(cell, state, library, vdd, suffix)]


def sample_states(context, library, netlist, cell, probes, name):
    """Return {state label: {probe: volts}} of a cell at rest in each of its states.

    A state with a unique operating point is an op run. A latch's or
    flip-flop's holding state is a transient through the state's changes, and
    the probes are read at its end.
    """
    sources = [(pin, rail) for pin in cell.inputs for rail in (pin, f"{pin}_N")]
    levels = {pin: input_levels(library, pin, context.vdd) for pin in cell.inputs}

    def volts(pin, rail, value):
        low, high = levels[pin]
        return high if value != (rail != pin) else low

    def flat(value):
        return f"[ 0 {value:.6f} 1 {value:.6f} ]"

    body = [f"v{node(rail)} {node(rail)} 0 pwl(0 0 1 0)" for _, rail in sources] + [instance(cell), GEAR, ".control"]
    names = {}
    for state in cell_states(cell):
        if not state.changes:
            body += [f"alter @v{node(rail)}[pwl] = {flat(volts(pin, rail, state.vector[pin]))}"
                     for pin, rail in sources]
            body.append("op")
        else:
            body += [f"alter @v{node(rail)}[pwl] = "
                     f"[ {points_text(pwl_points(state, pin, lambda value: volts(pin, rail, value)))} ]"
                     for pin, rail in sources]
            body.append(f"tran {HOLD_EDGE:.6g} {HOLD_END:.6g} 0 {HOLD_STEP:.6g}")
        for number, probe in enumerate(probes):
            label = f"{state.label}_p{number}"
            value = probe if not state.changes else f"{probe}[length({probe}) - 1]"
            body += [f"let {label} = {value}", f"print {label}"]
            names[label] = (state.label, probe)
    body.append(".endc")
    deck = deck_text(f"{name} of {cell.name}", context, netlist, library["fixture"], body)
    values = read_values(run_ngspice(deck, context.folder, f"{name}_{cell.short}"), list(names),
                         f"{name}_{cell.short}.out")
    found = {}
    for label, (state, probe) in names.items():
        found.setdefault(state, {})[probe] = values[label]
    return found


def pwl_points(state, pin, volts, first=HOLD_OPEN, spacing=HOLD_TURN, edge=HOLD_EDGE, end=HOLD_END):
    """Return the (time, volts) points of one rail of a pin through a state's changes, volts giving each
    value's level.

    The first change is at first, each next one spacing later, and each takes edge.
    """
    if first + len(state.changes) * spacing > end:
        raise BenchError(f"state {state.label} has {len(state.changes)} changes, too many to settle by "
                         f"{end * 1e6:g} us")
    if set(state.start) != set(state.vector):
        raise BenchError(f"state {state.label} starts with {sorted(state.start)}, not its inputs "
                         f"{sorted(state.vector)}")
    value = state.start[pin]
    points = [(0.0, volts(value))]
    for number, (changed, new) in enumerate(state.changes):
        if changed != pin:
            continue
        at = first + number * spacing
        points += [(at, volts(value)), (at + edge, volts(new))]
        value = new
    if value != state.vector[pin]:
        raise BenchError(f"state {state.label}: the changes leave {pin} at {value}, not {state.vector[pin]}")
    points.append((1.0, volts(value)))
    return points


def points_text(points):
    return " ".join(f"{time:.6g} {level:.6f}" for time, level in points)


# ngspice

def deck_text(title, context, netlist_text, fixture, body, supply="{vdd}"):
    """Return a whole deck: models, netlists, fixture, the cells' supply and the bench's own lines."""
    lines = [f"* {title}", f".include {Path(context.header).resolve()}", netlist_text, "* bias fixture",
             fixture.strip(), f"vvdd vdd 0 {supply}", "vvss vss 0 0", *body, ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(deck, folder, name):
    """Write a deck into the folder, run ngspice on one thread, and return its output."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    report(f"running ngspice on {path}")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                                capture_output=True, text=True)
    except FileNotFoundError as error:
        raise BenchError("ngspice is not on the PATH") from error
    output = result.stdout + result.stderr
    (folder / f"{name}.out").write_text(output)
    errors = [line for line in output.splitlines()
              if re.match(r"\s*(Error|ERROR|.*fatal)", line) or "failed!" in line
              or re.search(r"[Tt]imestep too small|simulation\(s\) aborted", line)]
    if result.returncode != 0 or errors:
        shown = "; ".join(errors[:3]) or f"exit status {result.returncode}"
        raise BenchError(f"ngspice failed on {path}: {shown}")
    return output


def read_values(text, names, source):
    """Return {name: value} of the lines 'name = number', each name exactly once."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if not match or match.group(1).lower() not in names:
            continue
        key = match.group(1).lower()
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise BenchError(f"{source}: cannot read {key} from {line.strip()!r}") from error
        if not math.isfinite(value):
            raise BenchError(f"{source}: {key} is not a finite number: {line.strip()!r}")
        if key in found:
            raise BenchError(f"{source}: {key} printed twice")
        found[key] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{source}: no value for {', '.join(missing)}")
    return found


def read_table(path, columns, end=None):
    """Return the named columns of a wrdata file, in the order asked, reaching end if given."""
    found = read_wrdata(path, columns, end)
    return [found[name.lower()] for name in columns]


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# Swing and current

def with_diodes(library, subcircuits):
    """Return the netlists of a DC bench, with the kit's diode on every cell's islands."""
    return "\n".join(with_lines(subcircuit, island_diodes(library, subcircuit.name, subcircuit))
                     for subcircuit in subcircuits.values())


def swing(context, library=None, subcircuits=None):
    """Least and greatest swing, and the lowest high level, of every logic cell in every state.

    Each output pair must also stand on the side that the cell's function
    gives in every state. A cell that fails prints no figures, and the bench
    fails after the other cells.
    """
    library = library or configuration()
    subcircuits = subcircuits or netlist_cells(context)
    netlist = with_diodes(library, subcircuits)
    cells = logic_cells(subcircuits)
    if not cells:
        raise BenchError("the netlist holds no logic cell")
    failures = []
    for cell in cells:
        report(f"swing of {cell.name}, {len(cell_states(cell))} states, island diodes on")
        rails = [rail for pin in cell.outputs for rail in (pin, f"{pin}_N")]
        samples = sample_states(context, library, netlist, cell, [f"v({node(rail)})" for rail in rails], "swing")
        errors = logic_errors(cell, samples)
        if errors:
            report(f"{cell.name} fails its function in {len(errors)} places, so its figures are left out")
            failures += errors
            continue
        report(f"{cell.name} holds its function in every state")
        swings, highs = swing_levels(cell, samples, context.vdd)
        figure(f"{cell.short}_least_mv", least(swings, "swing") * 1e3)
        figure(f"{cell.short}_most_mv", greatest(swings, "swing") * 1e3)
        figure(f"{cell.short}_high_mv", least(highs, "high level") * 1e3)
    if failures:
        raise BenchError("outputs on the wrong side:\n  " + "\n  ".join(failures))


def swing_levels(cell, samples, vdd):
    """Return the swing of each output pair in each state, and each high level less VDD."""
    swings, highs = [], []
    for values in samples.values():
        for pin in cell.outputs:
            true, complement = values[f"v({node(pin)})"], values[f"v({node(pin)}_n)"]
            swings.append(abs(true - complement))
            highs.append(max(true, complement) - vdd)
    return swings, highs


# Logic

def expected_outputs(cell, state):
    """Return {output: 0 or 1} in a state: the value stored where the cell holds, else its function's."""

    # Imported here, since rampart.characterise.cells imports this module
    from rampart.characterise.cells import CellError, evaluate as evaluate_function

    functions = FUNCTIONS.get(cell.name)
    if functions is None or sorted(functions) != sorted(cell.outputs):
        raise BenchError(f"{cell.name}: rampart.functions gives no function for each of its outputs "
                         f"{', '.join(cell.outputs)}")
    sequential = LATCHES.get(cell.name) or FLIPFLOPS.get(cell.name)
    found = {}
    for pin in cell.outputs:
        if state.stored is not None:
            if sequential is None or sequential["output"] != pin:
                raise BenchError(f"{cell.name}: state {state.label} holds a value, but {pin} is no stored output")
            found[pin] = state.stored
            continue
        try:
            found[pin] = int(evaluate_function(functions[pin], state.vector))
        except CellError as error:
            raise BenchError(f"{cell.name}: {error}") from error
    return found


def logic_errors(cell, samples):
    """Return a message for each output pair that stands level or on the wrong side in a state."""
    errors = []
    for state in cell_states(cell):
        if state.label not in samples:
            raise BenchError(f"{cell.name}: no values of state {state.label}")
        values = samples[state.label]
        for pin, value in expected_outputs(cell, state).items():
            probes = [f"v({node(pin)})", f"v({node(pin)}_n)"]
            missing = [probe for probe in probes if probe not in values]
            if missing:
                raise BenchError(f"{cell.name}: no value of {', '.join(missing)} in state {state.label}")
            difference = values[probes[0]] - values[probes[1]]
            if difference == 0 or (difference > 0) != bool(value):
                errors.append(f"{cell.name} in {describe(state)}: {pin} - {pin}_N = {difference * 1e3:.1f} mV, "
                              f"where {pin} should be {value}")
    return errors


# Stack headroom

def thermal_voltage(temperature):
    """Return kT/q in volts at a temperature in C."""
    return BOLTZMANN_OVER_CHARGE * (temperature + 273.15)


@dataclass(frozen=True)
class LowerDevice:
    """A device on a tail: its gate, its drain, and whether a second level stands on its drain."""

    name: str
    gate: str
    drain: str
    stacked: bool


@dataclass(frozen=True)
class Tail:
    """A tail node and the lower devices whose sources are on it."""

    node: str
    lower: tuple

    @property
    def stacked(self):
        return any(device.stacked for device in self.lower)


def tails(cell, folder=SCHEMATICS):
    """Return the tails of a cell's schematic, in its order.

    A tail is the drain of an NMOS whose gate is VBN. Its lower devices are the
    NMOS whose source is the tail and whose gate is not VBN. A lower device
    has a second level when an NMOS has its source on the lower device's drain.
    """
    try:
        devices = read_devices(cell.name, folder)
    except SchematicError as error:
        raise BenchError(str(error)) from error
    nmos = [device for device in devices.values() if device.kind == "nmos"]
    nodes = list(dict.fromkeys(device.nets[0] for device in nmos if device.nets[1] == TAIL_GATE))
    if not nodes:
        raise BenchError(f"{cell.name}: no NMOS with its gate on {TAIL_GATE}, so no tail")
    found = []
    for tail in nodes:
        lower = tuple(LowerDevice(device.name, device.nets[1], device.nets[0],
                                  any(other.nets[2] == device.nets[0] for other in nmos if other is not device))
                      for device in nmos if device.nets[2] == tail and device.nets[1] != TAIL_GATE)
        if not lower:
            raise BenchError(f"{cell.name}: no device stands on the tail {tail}")
        found.append(Tail(tail, lower))
    return found


def stacked_tails(cell, folder=SCHEMATICS):
    """Return the tails of a cell that have a second level, none for a one-level cell."""
    return [tail for tail in tails(cell, folder) if tail.stacked]


def probe_of(cell, net):
    """Return the probe of a cell's net in the deck: a port's node, or an inner net of xdut."""
    return f"v({node(net)})" if net in cell.ports else f"v(xdut.{node(net)})"


def stack_nets(found):
    """Return every net that the stack bench reads on the given tails: tails, gates and drains."""
    nets = [net for tail in found for device in tail.lower for net in (tail.node, device.gate, device.drain)]
    return list(dict.fromkeys(nets))


def check_nets(cell, subcircuit, nets):
    """Fail unless each inner net of the schematic is a net of the netlist, as the layout must label it."""
    known = {word.lower() for line in subcircuit.lines[1:-1] for word in split_words(line)[1:] if "=" not in word}
    missing = [net for net in nets if net not in cell.ports and net.lower() not in known]
    if missing:
        raise BenchError(f"{cell.name}: the nets {', '.join(missing)} of the schematic are not in the netlist, "
                         f"so their voltages cannot be read")


def headrooms(cell, samples, found, temperature):
    """Return (UT, state label, device) for the conducting lower device of each tail in each state.

    The conducting device is the one whose gate stands highest. Gates within
    TIE of the highest conduct too, as a reset device and a clock device do
    while RST and CLK are both high, and each is counted.
    """
    result = []
    for label, values in samples.items():

        def volts(net):
            probe = probe_of(cell, net)
            if probe not in values:
                raise BenchError(f"{cell.name}: no value of {probe} in state {label}")
            return values[probe]

        for tail in found:
            gates = {device: volts(device.gate) for device in tail.lower}
            highest = max(gates.values())
            for device, gate in gates.items():
                if gate >= highest - TIE:
                    result.append(((volts(device.drain) - volts(tail.node)) / thermal_voltage(temperature),
                                   label, device))
    return result


def worst_headroom(cell, samples, found, temperature):
    """Return the least of headrooms, with its state and device."""
    entries = headrooms(cell, samples, found, temperature)
    if not entries:
        raise BenchError(f"{cell.name}: no headroom read, since no state or no tail was given")
    return min(entries, key=lambda entry: entry[0])


def least_headroom(cell, samples, found, temperature):
    """Return the least drain-source voltage of the conducting lower device, in units of UT."""
    return worst_headroom(cell, samples, found, temperature)[0]


def stack(context, library=None, subcircuits=None):
    """Least drain-source voltage of the conducting lower device of every two-level cell, in UT.

    The least is taken over every tail that has a second level, in every state.
    """
    library = library or configuration()
    subcircuits = subcircuits or netlist_cells(context)
    netlist = with_diodes(library, subcircuits)
    measured = 0
    for cell in logic_cells(subcircuits):
        found = stacked_tails(cell)
        if not found:
            report(f"{cell.name} has one level, so no stack")
            continue
        nets = stack_nets(found)
        check_nets(cell, subcircuits[cell.name.lower()], nets)
        report(f"stack of {cell.name}, {len(cell_states(cell))} states, tails {', '.join(tail.node for tail in found)}")
        samples = sample_states(context, library, netlist, cell, [probe_of(cell, net) for net in nets], "stack")
        value, label, device = worst_headroom(cell, samples, found, context.temp)
        report(f"least at {device.name}, its gate on {device.gate}, in state {label}")
        figure(f"{cell.short}_vds_ut", value)
        measured += 1
    if not measured:
        raise BenchError("the netlist holds no two-level cell")


def current(context, library=None, subcircuits=None):
    """Supply current of one stage in each input state, and of the bias block less IREF.

    With no BUF in the netlist, as in the bias block's own sign-off, only the
    bias block is measured.
    """
    library = library or configuration()
    subcircuits = subcircuits or netlist_cells(context)
    if BIAS_CELL not in subcircuits:
        raise BenchError(f"the netlist holds no {BIAS_CELL}")
    netlist = with_diodes(library, subcircuits)
    body, names = [], []
    combinations = [None]
    if BUFFER_CELL in subcircuits:
        cell = logic_cell(BUFFER_CELL)
        combinations = states(cell)
        report(f"current of {cell.name} in {len(combinations)} states and of {BIAS_CELL}")
        body = [*drive_lines(cell, combinations[0], library, context.vdd), instance(cell)]
    else:
        report(f"current of {BIAS_CELL} alone")
    body.append(".control")
    for number, state in enumerate(combinations):
        if state is not None:
            body += alter_lines(cell, state, library, context.vdd)
            body += ["op", f"let s{number}_stage = -i(vvdd)", f"print s{number}_stage"]
            names.append(f"s{number}_stage")
        else:
            body.append("op")
        body += [f"let s{number}_bias = -i(vbias_supply) - @ibias_reference[dc]",
                 f"print s{number}_bias"]
        names.append(f"s{number}_bias")
    body += [".endc"]
    deck = deck_text("supply currents", context, netlist, library["fixture"], body)
    values = read_values(run_ngspice(deck, context.folder, "current"), names, "current.out")
    for name in names:
        if name.endswith("_stage"):
            figure("stage_na", values[name] * 1e9)
    figure("bias_na", greatest((values[name] for name in names if name.endswith("_bias")),
                               "bias current") * 1e9)


def headroom(context, library=None, subcircuits=None):
    """VDD - VBP of the bias block alone, with its islands' diodes."""
    library = library or configuration()
    subcircuits = subcircuits or netlist_cells(context)
    if BIAS_CELL not in subcircuits:
        raise BenchError(f"the netlist holds no {BIAS_CELL}")
    netlist = with_lines(subcircuits[BIAS_CELL],
                         island_diodes(library, BIAS_CELL, subcircuits[BIAS_CELL]))
    report(f"VDD - VBP of {BIAS_CELL} with no stage on its tracks")
    body = [".control", "op", "let headroom = v(bias_vdd) - v(vbp)",
            "print headroom", ".endc"]
    deck = deck_text("VDD - VBP", context, netlist, library["fixture"], body)
    values = read_values(run_ngspice(deck, context.folder, "bias"), ["headroom"], "bias.out")
    figure("headroom_mv", values["headroom"] * 1e3)


def references(context, library=None, subcircuits=None, error=0.1):
    """How BUF's swing and current follow an error in IREF and in the swing that VSWREF sets."""
    library = library or configuration()
    subcircuits = subcircuits or netlist_cells(context)
    for name in (BIAS_CELL, BUFFER_CELL):
        if name not in subcircuits:
            raise BenchError(f"the netlist holds no {name}")
    cell = logic_cell(BUFFER_CELL)
    source = re.search(r"(?m)^ibias_reference\s+\S+\s+\S+\s+(\S+)\s*$", library["fixture"])
    if not source:
        raise BenchError("the fixture has no source ibias_reference with a plain value")
    try:
        reference = evaluate(source.group(1), {})
    except ExtractError as error:
        raise BenchError(f"cannot read IREF in the fixture: {error}") from error
    settings = {"nominal": (reference, SWING),
                "iref_low": (reference * (1 - error), SWING),
                "iref_high": (reference * (1 + error), SWING),
                "vswref_low": (reference, SWING * (1 - error)),
                "vswref_high": (reference, SWING * (1 + error))}
    report(f"BUF's swing with IREF and VDD - VSWREF each {error * 100:g}% off")
    body = [*drive_lines(cell, {"A": 1}, library, context.vdd), instance(cell), ".control"]
    names = []
    for name, (current, swing) in settings.items():
        body += [f"alter ibias_reference dc = {current:.6g}",
                 f"alter vbias_swing dc = {context.vdd - swing:.6f}", "op",
                 f"let {name}_swing = v(y) - v(y_n)", f"let {name}_stage = -i(vvdd)",
                 f"let {name}_pin = v(bias_vdd) - v(bias_iref)",
                 f"print {name}_swing {name}_stage {name}_pin"]
        names += [f"{name}_swing", f"{name}_stage", f"{name}_pin"]
    body.append(".endc")
    deck = deck_text("reference errors", context, with_diodes(library, subcircuits),
                     library["fixture"], body)
    values = read_values(run_ngspice(deck, context.folder, "references"), names, "references.out")
    for name in settings:
        figure(f"{name}_swing_mv", values[f"{name}_swing"] * 1e3)
        figure(f"{name}_stage_na", values[f"{name}_stage"] * 1e9)
    figure("iref_pin_mv", values["nominal_pin"] * 1e3)


# Reset

def reset_state(flipflop):
    """Return the reset bench's inputs as a state: Q set, RST pulsed with CLK high, set again, pulsed with CLK low.

    Each pulse is followed by a rising clock edge with D high, the first edge
    after RST falls.
    """
    data, clock, clear = flipflop["data"], flipflop["clock"], flipflop["clear"]
    changes = ((clock, 1), (clear, 1), (clear, 0), (clock, 0), (clock, 1),
               (clock, 0), (clear, 1), (clear, 0), (clock, 1))
    return State("reset", {data: 1, clock: 1, clear: 0}, start={data: 1, clock: 0, clear: 0}, changes=changes)


@dataclass(frozen=True)
class Pulse:
    """One RST pulse of the reset bench: the clock's level, its edges, and the clock edge after it."""

    clock: int
    rise: float
    fall: float
    edge: float
    settled: float


def reset_pulses(state, flipflop, first=RESET_STEP, spacing=RESET_STEP, end=RESET_END):
    """Return the pulses of a state's clear, each with the first rising clock edge after it and that edge's window."""
    clock, clear = flipflop["clock"], flipflop["clear"]
    times = [first + number * spacing for number in range(len(state.changes))]
    level = state.start[clock]
    pulses, rise, rise_level = [], None, None
    for number, (pin, value) in enumerate(state.changes):
        if pin == clock:
            level = value
        elif pin == clear and value:
            rise, rise_level = times[number], level
        elif pin == clear and rise is not None:
            edges = [index for index in range(number + 1, len(times))
                     if state.changes[index] == (clock, 1)]
            if not edges:
                raise BenchError(f"the reset bench has no rising clock edge after the pulse at {rise * 1e6:g} us")
            edge = edges[0]
            settled = times[edge + 1] if edge + 1 < len(times) else end
            pulses.append(Pulse(rise_level, rise, times[number], times[edge], settled))
            rise = None
    if not pulses or rise is not None:
        raise BenchError("the reset bench's clear has no whole pulse")
    return pulses


def reset_figures(time, difference, pulses, full):
    """Return whether Q fell in every pulse, the least Q_N - Q over each pulse's second half, whether each
    following clock edge is clean, and a note for each miss.

    difference is Q - Q_N. Q_N - Q is |Q - Q_N| wherever Q stands low, and
    negative where it does not. An edge is clean when Q - Q_N starts low,
    rises to a full swing without falling back by more than MONOTONIC on the
    way, never crosses back once it has crossed, and ends at least a full
    swing. The settling after the full swing may overshoot by a few mV.
    """
    time = np.asarray(time, float)
    difference = np.asarray(difference, float)
    if time.size < 2 or time.size != difference.size:
        raise BenchError("the reset run has too few points")
    if time[-1] < max(pulse.settled for pulse in pulses) * 0.9999:
        raise BenchError(f"the reset run stops at {time[-1] * 1e6:.6g} us, before its last edge settled")
    fell, clean, apart, notes = True, True, [], []
    for pulse in pulses:
        phase = f"CLK {'high' if pulse.clock else 'low'}"

        # Check that Q was set, else the pulse tests nothing
        before = float(np.interp(pulse.rise, time, difference))
        if before <= 0:
            raise BenchError(f"Q was not set before the pulse with {phase} (Q - Q_N = {before * 1e3:.1f} mV), "
                             f"so the reset is not tested")

        # Judge the fall as RST falls
        end = float(np.interp(pulse.fall, time, difference))
        if end >= 0:
            fell = False
            notes.append(f"Q did not fall with {phase}: Q - Q_N = {end * 1e3:.1f} mV as RST falls")

        # Take the least separation over the settled half
        half = (time >= (pulse.rise + pulse.fall) / 2) & (time <= pulse.fall)
        if not half.any():
            raise BenchError(f"the reset run holds no point in the second half of the pulse with {phase}")
        apart.append(float(-difference[half].max()))

        # Follow the next rising clock edge
        window = (time >= pulse.edge) & (time <= pulse.settled)
        rising = difference[window]
        if rising.size < 2:
            raise BenchError(f"the reset run holds too few points after the clock edge that follows {phase}")
        if rising[0] >= 0:
            clean = False
            notes.append(f"Q stood high before the clock edge after the pulse with {phase}")
            continue
        reached = np.flatnonzero(rising >= full)
        if not reached.size:
            clean = False
            notes.append(f"Q - Q_N reaches only {rising.max() * 1e3:.1f} mV after the clock edge that follows "
                         f"{phase}, less than {full * 1e3:g} mV")
            continue

        # Find the largest fall back on the way up, and any crossing back
        climb = rising[:reached[0] + 1]
        drop = float((np.maximum.accumulate(climb) - climb).max())
        if drop > MONOTONIC:
            clean = False
            notes.append(f"Q - Q_N falls back by {drop * 1e3:.1f} mV on its way up after the clock edge "
                         f"that follows {phase}")
        crossed = np.flatnonzero(rising > 0)[0]
        if (rising[crossed:] <= 0).any():
            clean = False
            notes.append(f"Q crosses back after the clock edge that follows {phase}")
        elif rising[-1] < full:
            clean = False
            notes.append(f"Q - Q_N ends at {rising[-1] * 1e3:.1f} mV after the clock edge that follows "
                         f"{phase}, less than {full * 1e3:g} mV")
    return fell, least(apart, "reset separation"), clean, notes


def reset_misses(apart, notes, full):
    """Return what fails of the reset: the notes of reset_figures, and a separation less than a full swing."""
    misses = list(notes)
    if apart < full:
        misses.append(f"Q and Q_N only {apart * 1e3:.1f} mV apart while RST is high, less than {full * 1e3:g} mV")
    return misses


def reset(context, library=None, subcircuits=None):
    """Q set and RST pulsed with CLK held high and held low, on every flip-flop with a clear in the netlist.

    The figures are whether Q fell in both pulses, the least separation of Q
    and Q_N over the second half of each pulse, and whether the first rising
    clock edge after each pulse is clean. The bench fails after printing them
    if Q does not fall, the separation is less than the least swing, or an
    edge is not clean.
    """
    library = library or configuration()
    subcircuits = subcircuits or netlist_cells(context)
    cells = [cell for cell in logic_cells(subcircuits) if FLIPFLOPS.get(cell.name, {}).get("clear")]
    if not cells:
        raise BenchError("the netlist holds no flip-flop with a clear")
    netlist = with_diodes(library, subcircuits)
    misses = []
    for cell in cells:
        flipflop = FLIPFLOPS[cell.name]
        output = flipflop["output"]
        sequential_pins(cell, flipflop, ("data", "clock", "clear"))
        state = reset_state(flipflop)
        pulses = reset_pulses(state, flipflop)
        full = limit(f"{cell.short}_swing_least", "min") * 1e-3
        report(f"reset of {cell.name}: Q set, RST pulsed with CLK high and with CLK low, "
               f"{RESET_STEP * 1e6:g} us a step, island diodes on")

        # Drive each rail through the steps
        sources = []
        for pin in cell.inputs:
            low, high = input_levels(library, pin, context.vdd)
            for rail, inverted in ((pin, 0), (f"{pin}_N", 1)):
                points = pwl_points(state, pin, lambda value: high if value != inverted else low,
                                    RESET_STEP, RESET_STEP, RESET_EDGE, RESET_END)
                sources.append(f"v{node(rail)} {node(rail)} 0 pwl({points_text(points)})")

        # Run the transient and read Q and Q_N
        data = f"reset_{cell.short}.txt"
        body = [*sources, instance(cell), GEAR, ".control", "set wr_singlescale", "set wr_vecnames",
                f"tran {RESET_EDGE / 10:.6g} {RESET_END:.6g} 0 {RESET_EDGE:.6g}",
                f"wrdata {data} v({node(output)}) v({node(output)}_n)", ".endc"]
        deck = deck_text(f"reset of {cell.name}", context, netlist, library["fixture"], body)
        (context.folder / data).unlink(missing_ok=True)
        run_ngspice(deck, context.folder, f"reset_{cell.short}")
        time, true, complement = read_table(context.folder / data,
                                            ["time", f"v({node(output)})", f"v({node(output)}_n)"], end=RESET_END)

        # Print the figures, then keep the misses
        fell, apart, clean, notes = reset_figures(time, true - complement, pulses, full)
        for note in notes:
            report(note)
        figure(f"{cell.short}_fell", int(fell))
        figure(f"{cell.short}_apart_mv", apart * 1e3)
        figure(f"{cell.short}_clean", int(clean))
        misses += [f"{cell.name}: {miss}" for miss in reset_misses(apart, notes, full)]
    if misses:
        raise BenchError("the reset fails:\n  " + "\n  ".join(misses))


# Loop

def stage_lines(count, library, vdd):
    """Return count BUF stages on the tracks, each with its input high."""
    cell = logic_cell(BUFFER_CELL)
    lines = []
    low, high = input_levels(library, "A", vdd)
    lines += [f"vrow_a row_a 0 {high:.6f}", f"vrow_a_n row_a_n 0 {low:.6f}"]
    for number in range(count):
        nodes = {"A": "row_a", "A_N": "row_a_n", "Y": f"row_y{number}", "Y_N": f"row_y{number}_n"}
        lines.append(f"xrow{number} {' '.join(nodes.get(port, node(port)) for port in cell.ports)} "
                     f"{cell.name}")
    return lines


def extracted_path(cell):
    """Return the path of a cell's netlist that the configuration's extracted names."""
    whole = tomllib.loads(CONFIGURATION.read_text())
    extracted = whole.get("library", {}).get("extracted", "")
    if not extracted:
        raise BenchError(f"configuration {CONFIGURATION} has no [library] extracted")
    for key, value in whole.get("vars", {}).items():
        extracted = extracted.replace(f"${key}", value)
    return Path(extracted.replace("{cell}", cell))


def buffer_text(context, subcircuits):
    """Return BUF's netlist, from the sign-off's netlist or else from the library's extraction."""
    if BUFFER_CELL in subcircuits:
        return "\n".join(subcircuits[BUFFER_CELL].lines)
    path = extracted_path(BUFFER_CELL)
    if not path.is_file():
        raise BenchError(f"no netlist of {BUFFER_CELL} for the row: none in {context.netlist}, "
                         f"none at {path}")
    report(f"taking the row's {BUFFER_CELL} from {path}")
    cells = read_subcircuits(path.read_text(), path)
    if BUFFER_CELL not in cells:
        raise BenchError(f"{path} holds no {BUFFER_CELL}")
    return "\n".join(cells[BUFFER_CELL].lines)


def opened_bias(subcircuit):
    """Return the bias block with the replica loads' gates taken off VBP onto a new port VBP_LOOP.

    The replica loads are the PMOS whose gate is VBP and whose bulk is their
    drain, one for each copy of the stage's conducting branch. Their gates are
    where the loop is broken, between the amplifier's output with all its
    capacitance and the replica.
    """
    found = []
    lines = list(subcircuit.lines)
    for index, line in enumerate(lines[1:-1], 1):
        words = split_words(line)
        nodes = [word for word in words[1:] if "=" not in word]
        if words[0][0].lower() != "x" or len(nodes) != 5 or "pmos" not in nodes[4].lower():
            continue
        drain, gate, _, bulk = nodes[:4]
        if gate.upper() == "VBP" and drain == bulk and drain.upper() != "VBP":
            found.append(index)
    if not found:
        raise BenchError(f"{subcircuit.name}: found no replica load with the gate on VBP")
    for index in found:
        words = split_words(lines[index])
        nodes = [word for word in words[1:] if "=" not in word]
        nodes[1] = "VBP_LOOP"
        lines[index] = " ".join([words[0], *nodes, *[word for word in words[1:] if "=" in word]])
    opened = Subcircuit(f"{subcircuit.name}_open", subcircuit.ports + ["VBP_LOOP"], lines)
    return with_lines(opened, [], name=opened.name, ports=opened.ports)


def phase_margin(frequency, gain):
    """Return the least phase margin in degrees over the loop gain's unity crossings.

    gain is the complex loop gain, positive at the lowest frequency for a
    negative feedback loop.
    """
    frequency = np.asarray(frequency, float)
    gain = np.asarray(gain, complex)
    if frequency.size < 2 or frequency.size != gain.size:
        raise BenchError("the loop gain has too few points")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90:
        raise BenchError(f"the loop gain's phase is {phase[0]:.0f} degrees at the lowest frequency, "
                         f"so the loop does not feed back negatively there")
    magnitude = np.log10(np.abs(gain))
    if magnitude[0] <= 0:
        raise BenchError("the loop gain is below 1 at the lowest frequency")
    crossings = np.flatnonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))
    if crossings.size == 0:
        raise BenchError("the loop gain never falls to 1 in the sweep")
    margins = []
    for index in crossings:
        share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
        margins.append(180 + phase[index] + share * (phase[index + 1] - phase[index]))
    return least(margins, "phase margin")


def margin_from_overshoot(overshoot):
    """Return the phase margin in degrees of a two-pole loop whose closed step overshoots so much.

    A two-pole loop with a margin above about 76 degrees does not overshoot,
    so an overshoot below RESOLUTION cannot tell such margins apart.
    """
    if overshoot < RESOLUTION:
        raise BenchError(f"an overshoot of {overshoot * 100:.3g}% is below {RESOLUTION * 100:g}%, "
                         f"so the margin is above about 76 degrees and this method cannot tell it")
    if overshoot >= 1:
        raise BenchError(f"an overshoot of {overshoot:.4g} gives no damping of a two-pole loop")
    logarithm = math.log(overshoot)
    damping = -logarithm / math.sqrt(math.pi ** 2 + logarithm ** 2)
    return math.degrees(math.atan(2 * damping / math.sqrt(math.sqrt(1 + 4 * damping ** 4)
                                                          - 2 * damping ** 2)))


def loop(context, library=None, subcircuits=None, counts=(0, FULL_ROW)):
    """Phase margin of the replica loop with no stage and with a full row, by Middlebrook's method."""
    library = library or configuration()
    subcircuits = subcircuits or netlist_cells(context)
    if BIAS_CELL not in subcircuits:
        raise BenchError(f"the netlist holds no {BIAS_CELL}")
    fixture, found = re.subn(rf"(?m)^(x\S*(?:\s+\S+)+?)\s+{BIAS_CELL}\s*$",
                             rf"\1 vbp_loop {BIAS_CELL}_open", library["fixture"])
    if found != 1:
        raise BenchError(f"cannot find the {BIAS_CELL} instance in the fixture")
    netlist = "\n".join([opened_bias(subcircuits[BIAS_CELL]), buffer_text(context, subcircuits)])
    for count, name in zip(counts, ("margin_empty_deg", "margin_full_deg")):
        report(f"loop gain with {count} stages on the tracks")
        body = stage_lines(count, library, context.vdd) + [
            "vloop vbp_loop vbp dc 0 ac 1", "iloop 0 vbp_loop dc 0 ac 0",
            ".control", "set wr_singlescale", "set wr_vecnames",
            "ac dec 40 0.01 1e8",
            "let voltage_ratio = -v(vbp)/v(vbp_loop)",
            "alter vloop ac = 0", "alter iloop ac = 1",
            "ac dec 40 0.01 1e8",
            "let current_ratio = i(vloop)/(1 - i(vloop))",
            "let loop_gain = (ac1.voltage_ratio*current_ratio - 1)/"
            "(ac1.voltage_ratio + current_ratio + 2)",
            "let gain_real = real(loop_gain)", "let gain_imag = imag(loop_gain)",
            f"wrdata loop_{count}.txt gain_real gain_imag",
            ".endc"]
        deck = deck_text(f"loop gain, {count} stages", context, netlist, fixture, body)
        run_ngspice(deck, context.folder, f"loop_{count}")
        frequency, real, imaginary = read_table(context.folder / f"loop_{count}.txt",
                                                ["frequency", "gain_real", "gain_imag"])
        figure(name, phase_margin(frequency, real + 1j * imaginary))


def step(context, library=None, subcircuits=None, count=0):
    """Phase margin from the overshoot of the replica's level after a small step of VSWREF."""
    library = library or configuration()
    subcircuits = subcircuits or netlist_cells(context)
    if BIAS_CELL not in subcircuits:
        raise BenchError(f"the netlist holds no {BIAS_CELL}")
    reference = re.search(r"(?m)^(vbias_swing\s+\S+\s+\S+\s+)(.+)$", library["fixture"])
    if not reference:
        raise BenchError("the fixture has no source vbias_swing")
    value = reference.group(2).strip()
    fixture = library["fixture"].replace(
        reference.group(0), f"{reference.group(1)}pwl(0 {value} 20u {value} 20.01u {{{value.strip('{}')} + {STEP}}})")
    netlist = "\n".join([with_lines(subcircuits[BIAS_CELL], []), buffer_text(context, subcircuits)])
    report(f"step of VSWREF by {STEP * 1e3:g} mV, {count} stages on the tracks")
    body = stage_lines(count, library, context.vdd) + [
        ".option reltol=1e-6 vntol=1e-9", ".control", "set wr_singlescale", "set wr_vecnames",
        "tran 5n 220u 0 20n", "let replica = v(xbias.rep)",
        "wrdata step.txt replica", ".endc"]
    deck = deck_text("step of VSWREF", context, netlist, fixture, body)
    run_ngspice(deck, context.folder, "step")
    time, replica = read_table(context.folder / "step.txt", ["time", "replica"])
    before = float(np.interp(19e-6, time, replica))
    after = float(np.interp(219e-6, time, replica))
    peak = float(replica[time > 20e-6].max())
    if abs(after - before) < STEP / 4:
        raise BenchError(f"the replica moved {abs(after - before) * 1e3:.3f} mV for a "
                         f"{STEP * 1e3:g} mV step, so the loop does not follow VSWREF")
    overshoot = (peak - after) / (after - before)
    report(f"replica before {before:.6f} V, after {after:.6f} V, peak {peak:.6f} V")
    figure("overshoot_pct", overshoot * 100)
    figure("margin_step_deg", margin_from_overshoot(overshoot))


# Start-up

def settling_time(time, swing, low, high, start=0.0):
    """Return the time after which the swing stays inside [low, high], counted from start."""
    time = np.asarray(time, float)
    swing = np.asarray(swing, float)
    if time.size < 2 or time.size != swing.size:
        raise BenchError("the start-up run has too few points")
    outside = (swing < low) | (swing > high)
    if outside[-1]:
        raise NoSettling(f"the swing ends the run at {swing[-1] * 1e3:.1f} mV, outside "
                         f"{low * 1e3:.0f} to {high * 1e3:.0f} mV")
    if not outside.any():
        raise BenchError("the swing is inside its band from the first point, so the run "
                         "did not start from power-up")
    last = int(np.flatnonzero(outside)[-1])
    level = low if swing[last] < low else high
    share = (level - swing[last]) / (swing[last + 1] - swing[last])
    return time[last] + share * (time[last + 1] - time[last]) - start


def startup(context, library=None, subcircuits=None, count=FULL_ROW):
    """Time from the start of a VDD ramp until a stage's swing stays in its band."""
    library = library or configuration()
    subcircuits = subcircuits or netlist_cells(context)
    if BIAS_CELL not in subcircuits:
        raise BenchError(f"the netlist holds no {BIAS_CELL}")
    low = limit("buf_swing_least", "min") * 1e-3
    high = limit("buf_swing_most", "max") * 1e-3
    end = limit("startup", "max") * 1e-6 * RUN_PER_LIMIT
    fixture = ramped(library["fixture"])
    netlist = "\n".join([with_lines(subcircuits[BIAS_CELL], []), buffer_text(context, subcircuits)])
    report(f"VDD ramp over {RAMP * 1e6:g} us, {count} stages, run to {end * 1e6:g} us")
    row = [ramped(line) for line in stage_lines(count, library, context.vdd)]
    body = row + [".control", "set wr_singlescale", "set wr_vecnames",
                  f"tran 0.1u {end:.6g} 0 1u", "let swing = v(row_y0) - v(row_y0_n)",
                  "wrdata startup.txt swing", ".endc"]
    deck = deck_text("start-up", context, netlist, fixture, body,
                     supply=f"pwl(0 0 {RAMP:.6g} {{vdd}})")
    run_ngspice(deck, context.folder, "startup")
    time, swing = read_table(context.folder / "startup.txt", ["time", "swing"])
    figure("settle_us", settling_time(time, swing, low, high) * 1e6)


def ramped(line):
    """Return the fixture's or a stage's sources ramped from 0 with VDD."""
    def ramp(match):
        value = match.group(2).strip()
        return f"{match.group(1)}pwl(0 0 {RAMP:.6g} {value})"
    return re.sub(r"(?m)^([vi]\w*\s+\S+\s+\S+\s+)(\{.*\}|[-+0-9.eE]+[a-z]*)\s*$", ramp, line)


# Command line

BENCHES = {"swing": swing, "stack": stack, "current": current, "bias": headroom, "loop": loop,
           "startup": startup, "step": step, "references": references, "reset": reset}


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m rampart.bench",
                                     description="Run one specification bench for the sign-off, or alone.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--corner", help="run alone at this corner of the locked limits, on the extracted netlists")
    parser.add_argument("--cell", action="append", default=[],
                        help="a cell for a run alone, beside the bias block (default: the flip-flops with a "
                             "clear for reset)")
    parser.add_argument("--out", default="build/bench", help="folder of a run alone (default build/bench)")
    options = parser.parse_args(arguments)
    try:
        if options.corner:
            cells = options.cell or (sorted(name for name, entry in FLIPFLOPS.items() if entry.get("clear"))
                                     if options.bench == "reset" else [])
            run_context = alone_context(options.corner, cells, Path(options.out) / options.bench)
        else:
            run_context = context()
        BENCHES[options.bench](run_context)
    except NoSettling as error:
        print(f"bench: no settling: {error}", file=sys.stderr)
        return 1
    except (BenchError, MeasureError) as error:
        print(f"bench: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
