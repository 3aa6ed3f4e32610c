# Specification benches
"""The benches of the specification rows, run by the sign-off as commands.

    python -m rampart.bench swing|stack|current|bias|loop|startup|step|references

Each bench runs ngspice on the netlists that the sign-off hands over in
$SIGNOFF_NETLIST, with the models of $SIGNOFF_HEADER, inside the bias fixture
of signoff/rampart.toml, and prints its figures as "name = number". No row
reads the step bench, the second method for the loop's phase margin, or the
references bench, which gives the swing's response to errors in IREF and
VSWREF for doc/spec.rst.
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
from rampart.functions import LATCHES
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

# The hold state's transient integrates by gear: with trap, one mismatch sample of DLAT at
# tt, 27 C stopped at the clock edge with "timestep too small" on an island diode
GEAR = ".option method=gear"

# The tail's node in every schematic, and k over q
TAIL_NODE = "T"
BOLTZMANN_OVER_CHARGE = 8.617333262e-5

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
    """One state of a cell's true inputs. A hold state keeps the value that an open latch stored."""

    label: str
    vector: dict
    stored: int = None


def cell_states(cell):
    """Return every input state of a cell, and for a latch both open and both holding states."""
    latch = LATCHES.get(cell.name)
    if latch is None:
        return [State(f"s{number}", vector) for number, vector in enumerate(states(cell))]
    data, enable = latch["data"], latch["enable"]
    return ([State(f"open{value}", {data: value, enable: 1}) for value in (0, 1)]
            + [State(f"hold{value}", {data: 1 - value, enable: 0}, value) for value in (0, 1)])


def rail_value(state, rail):
    """Return a rail's value, 0 or 1, in a state: a complement is the inverse of its pin."""
    if rail.endswith("_N") and rail[:-2] in state.vector:
        return 1 - state.vector[rail[:-2]]
    return state.vector[rail]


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

    A state with a unique operating point is an op run. A latch's hold state is
    a transient: the latch stores the value with its enable high, the enable
    falls, the data turns over, and the probes are read at the end.
    """
    sources = [(pin, rail) for pin in cell.inputs for rail in (pin, f"{pin}_N")]
    levels = {pin: input_levels(library, pin, context.vdd) for pin in cell.inputs}

    def volts(state, rail):
        low, high = levels[rail[:-2] if rail.endswith("_N") else rail]
        return high if rail_value(state, rail) else low

    def flat(value):
        return f"[ 0 {value:.6f} 1 {value:.6f} ]"

    body = [f"v{node(rail)} {node(rail)} 0 pwl(0 0 1 0)" for _, rail in sources] + [instance(cell), GEAR, ".control"]
    names = {}
    for state in cell_states(cell):
        if state.stored is None:
            body += [f"alter @v{node(rail)}[pwl] = {flat(volts(state, rail))}" for _, rail in sources]
            body.append("op")
        else:
            latch = LATCHES[cell.name]
            opened = State("open", dict(state.vector, **{latch["data"]: state.stored, latch["enable"]: 1}))
            for _, rail in sources:
                start, end = volts(opened, rail), volts(state, rail)
                at = HOLD_OPEN if rail.rstrip("_N") == latch["enable"] else HOLD_OPEN + HOLD_TURN
                body.append(f"alter @v{node(rail)}[pwl] = [ 0 {start:.6f} {at:.6g} {start:.6f} "
                            f"{at + HOLD_EDGE:.6g} {end:.6f} 1 {end:.6f} ]")
            body.append(f"tran {HOLD_EDGE:.6g} {HOLD_END:.6g} 0 {HOLD_STEP:.6g}")
        for number, probe in enumerate(probes):
            label = f"{state.label}_p{number}"
            value = probe if state.stored is None else f"{probe}[length({probe}) - 1]"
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
              if re.match(r"\s*(Error|ERROR|.*fatal)", line) or "failed!" in line]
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


def read_table(path, columns):
    """Return the named columns of a wrdata file, in the order asked."""
    found = read_wrdata(path, columns)
    return [found[name.lower()] for name in columns]


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# Swing and current

def with_diodes(library, subcircuits):
    """Return the netlists of a DC bench, with the kit's diode on every cell's islands."""
    return "\n".join(with_lines(subcircuit, island_diodes(library, subcircuit.name, subcircuit))
                     for subcircuit in subcircuits.values())


def swing(context, library=None, subcircuits=None):
    """Least and greatest swing, and the lowest high level, of every logic cell in every state."""
    library = library or configuration()
    subcircuits = subcircuits or netlist_cells(context)
    netlist = with_diodes(library, subcircuits)
    for cell in logic_cells(subcircuits):
        report(f"swing of {cell.name}, {len(cell_states(cell))} states, island diodes on")
        rails = [rail for pin in cell.outputs for rail in (pin, f"{pin}_N")]
        samples = sample_states(context, library, netlist, cell, [f"v({node(rail)})" for rail in rails], "swing")
        swings, highs = swing_levels(cell, samples, context.vdd)
        figure(f"{cell.short}_least_mv", least(swings, "swing") * 1e3)
        figure(f"{cell.short}_most_mv", greatest(swings, "swing") * 1e3)
        figure(f"{cell.short}_high_mv", least(highs, "high level") * 1e3)


def swing_levels(cell, samples, vdd):
    """Return the swing of each output pair in each state, and each high level less VDD."""
    swings, highs = [], []
    for values in samples.values():
        for pin in cell.outputs:
            true, complement = values[f"v({node(pin)})"], values[f"v({node(pin)}_n)"]
            swings.append(abs(true - complement))
            highs.append(max(true, complement) - vdd)
    return swings, highs


# Stack headroom

def thermal_voltage(temperature):
    """Return kT/q in volts at a temperature in C."""
    return BOLTZMANN_OVER_CHARGE * (temperature + 273.15)


def lower_pair(cell, folder=SCHEMATICS):
    """Return {gate rail: drain net} of a two-level cell's lower pair, or None for a one-level cell.

    The lower pair is the two devices on the tail's node whose gates are inputs.
    The cell has two levels if other devices stand on their drains.
    """
    try:
        devices = read_devices(cell.name, folder)
    except SchematicError as error:
        raise BenchError(str(error)) from error
    rails = {rail for pin in cell.inputs for rail in (pin, f"{pin}_N")}
    found = {device.nets[1]: device.nets[0] for device in devices.values()
             if device.kind == "nmos" and device.nets[2] == TAIL_NODE and device.nets[1] in rails}
    if len(found) != 2:
        raise BenchError(f"{cell.name}: {len(found)} devices with an input gate on node {TAIL_NODE}, "
                         f"not a pair")
    upper = [device for device in devices.values() if device.kind == "nmos" and device.nets[2] in found.values()]
    return found if upper else None


def probe_of(cell, net):
    """Return the probe of a cell's net in the deck: a port's node, or an inner net of xdut."""
    return f"v({node(net)})" if net in cell.ports else f"v(xdut.{node(net)})"


def least_headroom(cell, samples, pair, temperature):
    """Return the least drain-source voltage of the conducting lower device, in units of UT."""
    headrooms = []
    for label, values in samples.items():
        state = next(state for state in cell_states(cell) if state.label == label)
        conducting = [rail for rail in pair if rail_value(state, rail)]
        if len(conducting) != 1:
            raise BenchError(f"{cell.name}: {len(conducting)} lower devices conduct in state {label}")
        probes = [probe_of(cell, pair[conducting[0]]), probe_of(cell, TAIL_NODE)]
        missing = [probe for probe in probes if probe not in values]
        if missing:
            raise BenchError(f"{cell.name}: no value of {', '.join(missing)} in state {label}")
        headrooms.append((values[probes[0]] - values[probes[1]]) / thermal_voltage(temperature))
    return least(headrooms, f"headroom of {cell.name}")


def stack(context, library=None, subcircuits=None):
    """Least drain-source voltage of the conducting lower device of every two-level cell, in UT."""
    library = library or configuration()
    subcircuits = subcircuits or netlist_cells(context)
    netlist = with_diodes(library, subcircuits)
    measured = 0
    for cell in logic_cells(subcircuits):
        pair = lower_pair(cell)
        if pair is None:
            report(f"{cell.name} has one level, so no stack")
            continue
        probes = [probe_of(cell, net) for net in (*pair.values(), TAIL_NODE)]
        report(f"stack of {cell.name}, {len(cell_states(cell))} states")
        samples = sample_states(context, library, netlist, cell, probes, "stack")
        figure(f"{cell.short}_vds_ut", least_headroom(cell, samples, pair, context.temp))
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


def buffer_text(context, subcircuits):
    """Return BUF's netlist, from the sign-off's netlist or else from the library's extraction."""
    if BUFFER_CELL in subcircuits:
        return "\n".join(subcircuits[BUFFER_CELL].lines)
    library = tomllib.loads(CONFIGURATION.read_text()).get("library", {})
    extracted = library.get("extracted", "")
    variables = tomllib.loads(CONFIGURATION.read_text()).get("vars", {})
    for key, value in variables.items():
        extracted = extracted.replace(f"${key}", value)
    path = Path(extracted.replace("{cell}", BUFFER_CELL))
    if not extracted or not path.is_file():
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
           "startup": startup, "step": step, "references": references}


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m rampart.bench",
                                     description="Run one specification bench for the sign-off.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    options = parser.parse_args(arguments)
    try:
        BENCHES[options.bench](context())
    except NoSettling as error:
        print(f"bench: no settling: {error}", file=sys.stderr)
        return 1
    except (BenchError, MeasureError) as error:
        print(f"bench: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
