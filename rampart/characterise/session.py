# Characterisation session
"""One ngspice session for one cell at one corner.

The deck holds four copies of the cell with one output load each, and two
chains for the cell table: a BUF drives the cell, which drives one or four
BUFs. Every copy has its own supply, input sources and bias fixture. Each
transient moves one input pair with one slew, so it gives a whole row of
four loads of every table that the move reaches (R10). A latch also has its
clock arcs, and its setup and hold against the closing clock edge, which a
search with a fixed number of steps finds for the four points of a two by
two table at once. Its setup is searched with each load of the delay tables
on both outputs, and with the load halfway between each two. ngspice runs
in pipe mode, so that one session serves every transient and the search. A
flip-flop has its clock arcs from the rising edge, its clear arcs from a
stored 1 in both clock phases, and its setup and hold and its recovery and
removal against the rising clock edge. Each pair of these comes from one
search, since both judge the same race.
Its trials start at rest with 0 stored, which the deck holds on each copy's
outputs while ngspice finds the operating point, so that the master holds a
settled old value at every race. The session loads two circuits, the four
copies and the two chains, so that a transient simulates only the copies it
moves. The runs use the sign-off's own simulator tolerances and its way of
timing a trial. Every circuit starts its operating point from the fixture's
own, which a first small circuit finds once, so that each transient's
operating point takes a few iterations instead of a gmin stepping through
every bias block.
"""

import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from rampart.bench import BIAS_CELL, BUFFER_CELL, input_levels
from rampart.characterise import measure
from rampart.characterise.cells import Cell
from rampart.rules import SWING

# Table indices, the same at every corner
SLEWS = (0.2e-6, 0.8e-6, 3.2e-6, 12.8e-6)
LOADS = (1e-15, 4e-15, 16e-15, 64e-15)

# Indices of the two by two constraint tables: the clock's slew, then the data's
CONSTRAINT_SLEWS = (SLEWS[0], SLEWS[2])

# Steps of each setup and hold search, after the two ends of its bracket, and the time that a
# race is given after its last edge to decide what the latch holds. A latch's setup takes more
# steps, since its table is searched at every load and a race mostly ends plainly on one side,
# which leaves a halving: nine steps end within 50 ns where the slews are slowest.
SEARCH_STEPS = 6
SETUP_STEPS = 9
RACE_SETTLE = 20e-6

# Steps of a search at the middle load between two of a latch's setup loads, and how far its
# bracket reaches beyond its failing and working ends, as a share of their distance and at least,
# in case a race ends otherwise near an end
MIDDLE_STEPS = 6
MIDDLE_ROOM = 0.1
MIDDLE_ROOM_LEAST = 10e-9

# How far a flip-flop's searches reach either way beyond half the two ramps, in its slowest delay
# from the clock or the clear at the first slew and load. On the extracted DFFR that delay is the
# clear's 2.2 to 2.4 us and the constraints 1.7 to 2.9 us at every corner.
FLIPFLOP_REACH = 2

# Fan-outs of the cell table, in BUF inputs, and the slew that drives their first BUF
FANOUTS = (1, 4)
CHAIN_SLEW = SLEWS[1]

# The sign-off's ngspice options, its light load and its share of a step per sample. The
# operating point may take 400 Newton steps, where DLAT's starts need about 150 and the
# default of 100 fell back to gmin stepping on every transient.
OPTIONS = "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 itl1=400"
LIGHT = 2e-15
POINTS = 20

# The quick edges that only lead up to a measurement, as a share of a step
QUICK_PER_STEP = 1 / 200

# A settled output is within this share of its swing of its end level
SETTLED = 0.10

# Ramp of a straight input edge: 20% to 80% of the swing in one slew
RAMP_PER_SLEW = 1 / 0.6

# The fixture's sources and nodes, and a frequency well below the loop's for the bias pins
BIAS_SUPPLY = "vbias_supply"
BIAS_SWING = "vbias_swing"
BIAS_IREF = "bias_iref"
FIXTURE_NODES = ("bias_vdd", "bias_iref", "bias_vswref", "vbn", "vbp")
FIXTURE_PREFIX = "probe"
PROBE_FREQUENCY = 1e3
BUFFER_PORTS = ("A", "A_N", "Y", "Y_N", "VBN", "VBP", "VDD", "VSS")


class SessionError(Exception):
    """The session cannot be composed or run, or a measurement fails."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass
class Trial:
    """One transient. Each active copy starts in a state and makes events: (pin, time of its
    50% crossing, slew, new value). The last event is the one that is measured."""

    name: str
    kind: str
    related: str
    side: dict
    start: dict
    events: dict
    copies: tuple
    watch: float = 0.0
    end: float = 0.0
    loads: tuple = None
    point: dict = field(default_factory=dict)

    @property
    def cross(self):
        return {prefix: events[-1][1] for prefix, events in self.events.items()}


def header(corner, pdk_root=None):
    """Return the model lines, temperature and supply of a corner, as the sign-off writes them."""
    root = Path(pdk_root or os.environ.get("PDK_ROOT", ""))
    folder = root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if not folder.is_dir():
        raise SessionError(f"kit models not found: {folder}")
    diode = corner.process if corner.process in ("ss", "ff") else "tt"
    sections = {"MOSlv": f"mos_{corner.process}", "MOShv": f"mos_{corner.process}", "RES": "res_typ",
                "CAP": "cap_typ", "HBT": "hbt_typ", "DIO": f"dio_{diode}"}
    lines = [f".lib {folder}/corner{file}.lib {section}" for file, section in sections.items()]
    lines += [f".include {folder}/sg13g2_bondpad.lib", ".option seed=1", f".temp {corner.temp:g}",
              f".param vdd={corner.vdd:g}"]
    return lines


def spice_init(folder, pdk_root=None):
    """Write the start-up file that loads the kit's compiled models, on one thread."""
    root = Path(pdk_root or os.environ.get("PDK_ROOT", ""))
    compiled = sorted((root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    if not compiled:
        raise SessionError(f"no compiled models (*.osdi) under {root}/ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in compiled]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


class Ngspice:
    """An ngspice process in pipe mode, which takes commands and reports each batch's end."""

    def __init__(self, deck, folder):
        self.folder, self.log, self.count = Path(folder), [], 0
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        try:
            self.process = subprocess.Popen(["ngspice", "-p", Path(deck).name], cwd=folder, env=environment,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT, text=True, bufsize=1)
        except FileNotFoundError as error:
            raise SessionError("ngspice is not on the PATH") from error
        self.run([])

    def run(self, commands):
        """Send commands and return what ngspice printed, failing on any error it reports."""
        self.count += 1
        marker = f"rampart_batch_{self.count}_done"
        try:
            self.process.stdin.write("".join(f"{command}\n" for command in commands) + f"echo {marker}\n")
            self.process.stdin.flush()
        except BrokenPipeError as error:
            raise SessionError(f"ngspice stopped; see {self.folder / 'session.log'}") from error
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.save()
                raise SessionError(f"ngspice stopped in batch {self.count}; see {self.folder / 'session.log'}")
            if line.strip() == marker:
                break
            lines.append(line)
        self.log += lines
        errors = [line.strip() for line in lines if re.match(r"\s*(ngspice \d+ -> )?(Error|ERROR)", line)
                  or "fatal" in line.lower() or "timestep too small" in line.lower()
                  or "simulation(s) aborted" in line]
        if errors:
            self.save()
            raise SessionError(f"ngspice failed in {self.folder}: {'; '.join(errors[:3])}")
        return "".join(lines)

    def select(self, title):
        """Make the loaded circuit of the given title the current one."""
        listing = self.run(["setcirc"])
        found = re.findall(rf"^\s*(?:Current)?\s*(\d+)\s+\* {re.escape(title)}\s*$", listing,
                           re.MULTILINE | re.IGNORECASE)
        if len(found) != 1:
            raise SessionError(f"ngspice has no single circuit '{title}' loaded: {listing.strip()[-300:]}")
        self.run([f"setcirc {found[0]}"])

    def save(self):
        (self.folder / "session.log").write_text("".join(self.log))

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=60)
        except (BrokenPipeError, subprocess.TimeoutExpired):
            self.process.kill()
        self.save()


class Session:
    """The deck, the trials and the measurements of one cell at one corner."""

    def __init__(self, cell: Cell, corner: Corner, library, netlists, step):
        self.cell, self.corner, self.library, self.step = cell, corner, library, step
        for name in {cell.name, BIAS_CELL, BUFFER_CELL}:
            if name not in netlists or not Path(netlists[name]).is_file():
                raise SessionError(f"no netlist of {name}: {netlists.get(name)}")
        self.netlists = netlists
        self.quick = step * QUICK_PER_STEP
        arcs = cell.arcs()
        if cell.flipflop:
            self.chain_input, self.chain_side = cell.flipflop["clock"], {cell.flipflop["data"]: 1}
        elif not arcs:
            raise SessionError(f"{cell.name}: no input moves an output")
        else:
            self.chain_input, self.chain_side = arcs[0].related, dict(arcs[0].side)
        self.trials = self._trials()
        self.runs = 0
        self.operating_point = {}
        self.state_points = {}

    # Levels and nodes

    def levels(self, pin):
        return input_levels(self.library, pin, self.corner.vdd)

    @staticmethod
    def node(prefix, pin):
        return f"{prefix}_{pin.lower()}"

    def table_copies(self):
        return tuple(f"c{number}" for number in range(len(LOADS)))

    def chain_copies(self):
        return tuple(f"f{count}" for count in FANOUTS)

    def outputs(self):
        return [rail for output in self.cell.outputs for rail in (output, f"{output}_N")]

    # Trials

    def _trials(self):
        cell, trials = self.cell, []
        if cell.flipflop:
            return self._flipflop_trials()
        for related, side in dict.fromkeys((arc.related, arc.side) for arc in cell.arcs()):
            for slew in SLEWS:
                for rising in (1, 0):
                    start = dict(side, **{related: 1 - rising})
                    trials.append(self._plain("arc", related, dict(side), start, [(related, slew, rising)],
                                              self.table_copies()))
        if cell.latch:
            data, enable = cell.latch["data"], cell.latch["enable"]
            for slew in SLEWS:
                for value in (1, 0):

                    # Store the other value, close, turn the data over, then open with the measured edge
                    start = {data: 1 - value, enable: 1}
                    events = [(enable, self.quick, 0), (data, self.quick, value), (enable, slew, 1)]
                    trials.append(self._plain("clock", enable, {data: value}, start, events, self.table_copies()))
        for rising in (1, 0):
            start = dict(self.chain_side, **{self.chain_input: 1 - rising})
            trials.append(self._plain("chain", self.chain_input, dict(self.chain_side), start,
                                      [(self.chain_input, CHAIN_SLEW, rising)], self.chain_copies()))
        return trials

    def _flipflop_trials(self):
        """Return a flip-flop's trials. Each starts at rest with the clock low and 0 stored, the state that
        the deck holds while ngspice finds the operating point, and stores what it needs a step at a time
        before the measured edge."""
        data, clock, clear = (self.cell.flipflop[key] for key in ("data", "clock", "clear"))
        quick, tables, chains = self.quick, self.table_copies(), self.chain_copies()
        rest = {clear: 0, clock: 0, data: 1}
        store = (clock, quick, 1)
        turn = ((clock, quick, 0), (data, quick, 0))
        trials = []
        for slew in SLEWS:

            # Store 1 at the measured edge, then 0 after a stored 1
            trials.append(self._plain("clock", clock, {data: 1}, rest, [(clock, slew, 1)], tables))
            trials.append(self._plain("clock", clock, {data: 0}, rest, [store, turn, (clock, slew, 1)], tables))

            # Clear a stored 1 with the clock high, then with it low
            trials.append(self._plain("clear", clear, {clock: 1}, rest, [store, (clear, slew, 1)], tables))
            trials.append(self._plain("clear", clear, {clock: 0}, rest, [store, (clock, quick, 0), (clear, slew, 1)],
                                      tables))

        # Raise the data alone while the master is open, for its capacitance
        trials.append(self._plain("data", data, {clock: 0}, dict(rest, **{data: 0}), [(data, SLEWS[0], 1)], tables))
        trials.append(self._plain("chain", clock, {data: 1}, rest, [(clock, CHAIN_SLEW, 1)], chains))
        trials.append(self._plain("chain", clock, {data: 0}, rest, [store, turn, (clock, CHAIN_SLEW, 1)], chains))
        return trials

    def _plain(self, kind, related, side, start, moves, copies):
        """Return a trial whose moves follow one another a step apart, each copy alike. A move is
        (pin, slew, value), or a tuple of such moves made at once; the last move is the one measured."""
        step = self.step
        if isinstance(moves[-1][0], tuple):
            raise SessionError(f"{self.cell.name}: a trial's measured move is not a single edge: {moves[-1]}")
        events = []
        for number, group in enumerate(moves):
            for pin, slew, value in (group if isinstance(group[0], tuple) else (group,)):
                events.append((pin, number * step + 0.02 * step + slew * RAMP_PER_SLEW, slew, value))
        last_ramp = moves[-1][1] * RAMP_PER_SLEW
        self.count = getattr(self, "count", 0) + 1
        trial = Trial(f"t{self.count}", kind, related, side, start, {prefix: events for prefix in copies}, copies)
        trial.watch = events[-1][1] - last_ramp
        trial.end = events[-1][1] + last_ramp + step
        return trial

    def sources(self, trial):
        """Return {source: PWL points} of every copy of a trial's circuit. Copies that it does not move hold its start."""
        found = {}
        for prefix in (self.chain_copies() if trial.kind == "chain" else self.table_copies()):
            events = trial.events.get(prefix, [])
            for pin in self.cell.inputs:
                low, high = self.levels(pin)
                value = trial.start[pin]
                points = [(0.0, value)]
                for event_pin, time, slew, new in events:
                    if event_pin != pin:
                        continue
                    ramp = slew * RAMP_PER_SLEW
                    points += [(time - ramp / 2, value), (time + ramp / 2, new)]
                    value = new
                points.append((1e3, value))
                for rail, inverted in ((pin, 0), (f"{pin}_N", 1)):
                    volts = [(time, high if level ^ inverted else low) for time, level in points]
                    if prefix in self.chain_copies() and pin == self.chain_input:
                        found[f"v{prefix}_drive_{'a_n' if inverted else 'a'}"] = volts
                    else:
                        found[f"v{self.node(prefix, rail)}"] = volts
        return found

    # Deck

    def title(self, circuit):
        return f"{self.cell.name} at {self.corner.name}, {circuit}"

    def deck(self, circuit, state=None):
        """Return one circuit of the session, the four copies or the two chains, with its first trial's sources.

        Given a start state, the copies start each operating point from the
        probe cell's own in that state, and the circuit takes that state's trials.
        """
        cell = self.cell
        names = dict.fromkeys([cell.name, BIAS_CELL, BUFFER_CELL])
        copies = self.table_copies() if circuit.startswith("copies") else self.chain_copies()
        lines = [f"* {self.title(circuit)}", *header(self.corner),
                 *(f".include {Path(self.netlists[name]).resolve()}" for name in names), "vvss vss 0 0"]
        if circuit.startswith("copies"):
            lines.append(f"iprobe_iref 0 c0_{BIAS_IREF} dc 0 ac 0")
        first = next(trial for trial in self.trials if (trial.kind == "chain") == (circuit == "chains")
                     and (state is None or self.circuit_of(trial) == circuit))
        sources = self.sources(first)
        for prefix in copies:
            lines += [f"* copy {prefix} and its own bias fixture", fixture_copy(self.library["fixture"], prefix),
                      f"v{prefix}_vdd {prefix}_vdd 0 {{vdd}}"]
            lines += [self._source(name, points) for name, points in sources.items()
                      if name.startswith(f"v{prefix}_")]
            lines.append(self._instance(f"x{prefix}", prefix, cell))
            if circuit.startswith("copies"):
                load = LOADS[self.table_copies().index(prefix)]
                lines += [f"c{self.node(prefix, rail)} {self.node(prefix, rail)} 0 {load:.6g}"
                          for rail in self.outputs()]
            else:
                lines += [f"v{prefix}_drive_vdd {prefix}_drive_vdd 0 {{vdd}}"]
                lines += self._chain(prefix, FANOUTS[self.chain_copies().index(prefix)])

        # Start every bias block at the fixture's own operating point, and every copy at the probe cell's
        for prefix in copies:
            lines += [f".nodeset v({node})={volts:.9g}" for node, volts in nodesets(self.operating_point, prefix)]
            if state is not None:
                lines += [f".nodeset v({node})={volts:.9g}"
                          for node, volts in nodesets(self.state_points[state], prefix)]

        # Hold the flip-flop's outputs at a stored 0 while ngspice finds each operating point, so that
        # trials start with no reset to let go. After a reset let go, the master's high rail still
        # crept up 50 us later, which made the setup of a falling D 0.4 us short at tt, 27 C. A
        # nodeset instead left the slave between its two states at ss, -40 C, where the operating
        # point fell back on gmin stepping.
        if cell.flipflop:
            output = cell.flipflop["output"]
            for prefix in copies:
                lines.append(f".ic v({self.node(prefix, output)})={self.corner.vdd - SWING:.9g} "
                             f"v({self.node(prefix, output + '_N')})={self.corner.vdd:.9g}")

        options = f"{OPTIONS} abstol={LIGHT * self.corner.vdd / self.step / 1000:.3g}"
        lines += [f".option noinit {options}", ".end"]
        return "\n".join(lines) + "\n"

    def fixture_deck(self):
        """Return a circuit of one bias fixture, whose operating point starts every copy's.

        A cell with no storage also gets one probe copy on the fixture, whose
        operating point in each start state starts the copies of that state.
        """
        lines = [f"* {self.title('fixture')}", *header(self.corner),
                 f".include {Path(self.netlists[BIAS_CELL]).resolve()}", "vvss vss 0 0",
                 fixture_copy(self.library["fixture"], FIXTURE_PREFIX)]
        states = self.start_states()
        if states:
            first = next(iter(states.values()))
            lines += [f".include {Path(self.netlists[self.cell.name]).resolve()}",
                      f"v{FIXTURE_PREFIX}_vdd {FIXTURE_PREFIX}_vdd 0 {{vdd}}"]
            for pin in self.cell.inputs:
                low, high = self.levels(pin)
                for rail, inverted in ((pin, 0), (f"{pin}_N", 1)):
                    lines.append(f"v{self.node(FIXTURE_PREFIX, rail)} {self.node(FIXTURE_PREFIX, rail)} 0 "
                                 f"dc {high if first[pin] ^ inverted else low:.9g}")
            lines.append(self._instance(f"x{FIXTURE_PREFIX}", FIXTURE_PREFIX, self.cell))
        lines += [f".option noinit {OPTIONS}", ".end"]
        return "\n".join(lines) + "\n"

    def start_states(self):
        """Return the start states of the copies' trials, {circuit name: state}, for a cell with no storage.

        At -40 C a three-stage cell's operating point fell back on gmin stepping
        in every transient when only its bias block had a start, which took
        about 4 s of each. A start from the same state's own point takes none.
        """
        if self.cell.storage:
            return {}
        found = {}
        for trial in self.trials:
            if trial.kind != "chain":
                found.setdefault(self.circuit_of(trial), dict(trial.start))
        return found

    def circuit_of(self, trial):
        """Return the name of the circuit that a trial runs in."""
        if trial.kind == "chain":
            return "chains"
        if self.cell.storage:
            return "copies"
        return "copies " + " ".join(f"{pin}={value}" for pin, value in sorted(trial.start.items()))

    def probe_states(self, spice):
        """Find the probe cell's operating point in each start state; return {circuit name: {node: volts}}."""
        found = {}
        for circuit, state in self.start_states().items():
            commands = []
            for pin in self.cell.inputs:
                low, high = self.levels(pin)
                for rail, inverted in ((pin, 0), (f"{pin}_N", 1)):
                    commands.append(f"alter v{self.node(FIXTURE_PREFIX, rail)} dc = "
                                    f"{high if state[pin] ^ inverted else low:.9g}")
            found[circuit] = cell_operating_point(spice.run(commands + ["op", "print all"]), self.cell)
        return found

    def _instance(self, name, prefix, cell):
        nodes = []
        for port in cell.ports:
            if port == "VSS":
                nodes.append("vss")
            else:
                nodes.append(self.node(prefix, port))
        return f"{name} {' '.join(nodes)} {cell.name}"

    @staticmethod
    def _source(name, points):
        return f"{name} {name[1:]} 0 pwl({' '.join(f'{time:.12g} {volts:.9g}' for time, volts in points)})"

    def _chain(self, prefix, fanout):
        """Return a BUF that drives the chain's input pair, and fanout BUFs on the first output pair."""
        pin = self.chain_input
        ports = {"A": f"{prefix}_drive_a", "A_N": f"{prefix}_drive_a_n", "Y": self.node(prefix, pin),
                 "Y_N": self.node(prefix, f"{pin}_N"), "VBN": f"{prefix}_vbn", "VBP": f"{prefix}_vbp",
                 "VDD": f"{prefix}_drive_vdd", "VSS": "vss"}
        lines = [f"x{prefix}_drive {' '.join(ports[port] for port in BUFFER_PORTS)} {BUFFER_CELL}"]
        output = self.cell.outputs[0]
        for number in range(fanout):
            ports = {"A": self.node(prefix, output), "A_N": self.node(prefix, f"{output}_N"),
                     "Y": f"{prefix}_load{number}_y", "Y_N": f"{prefix}_load{number}_y_n",
                     "VBN": f"{prefix}_vbn", "VBP": f"{prefix}_vbp", "VDD": f"{prefix}_drive_vdd",
                     "VSS": "vss"}
            lines.append(f"x{prefix}_load{number} {' '.join(ports[port] for port in BUFFER_PORTS)} {BUFFER_CELL}")
        return lines

    def probes(self, circuit):
        probes = [f"i({BIAS_SUPPLY}_c0)"] if circuit.startswith("copies") else []
        for prefix in (self.table_copies() if circuit.startswith("copies") else self.chain_copies()):
            rails = [rail for pin in self.cell.inputs for rail in (pin, f"{pin}_N")] + self.outputs()
            probes += [f"v({self.node(prefix, rail)})" for rail in rails]
            if prefix in self.table_copies():
                probes += [f"i(v{prefix}_vdd)"] + [f"i(v{self.node(prefix, rail)})" for pin in self.cell.inputs
                                                  for rail in (pin, f"{pin}_N")]
        return probes

    # Run

    def transient(self, spice, trial):
        """Run one trial through the pipe, in its circuit, and return its waves."""
        circuit = self.circuit_of(trial)
        if spice.current != circuit:
            spice.select(self.title(circuit))
            spice.run([f"save {' '.join(self.probes(circuit))}"])
            spice.current = circuit
        commands = [f"alter @{name}[pwl] = [ {' '.join(f'{time:.12g} {volts:.9g}' for time, volts in points)} ]"
                    for name, points in self.sources(trial).items()]
        if trial.loads:
            commands += [f"alter c{self.node(prefix, rail)} = {load:.6g}"
                         for prefix, load in zip(self.table_copies(), trial.loads) for rail in self.outputs()]
        longest = (trial.end - trial.watch) / POINTS
        path = spice.folder / f"{trial.name}.txt"
        path.unlink(missing_ok=True)
        commands += [f"tran {longest / 10:.6g} {trial.end:.12g} {max(0.0, trial.watch - longest):.12g} {longest:.6g}",
                     f"wrdata {path.name} {' '.join(self.probes(circuit))}", "destroy all"]
        if trial.loads:
            commands += [f"alter c{self.node(prefix, rail)} = {load:.6g}"
                         for prefix, load in zip(self.table_copies(), LOADS) for rail in self.outputs()]
        spice.run(commands)
        self.runs += 1
        return read_waves(path, trial.end)

    def run(self, folder):
        """Run every trial and search in one ngspice session; return the measurements."""
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        spice_init(folder)
        (folder / "fixture.sp").write_text(self.fixture_deck())
        spice = Ngspice(folder / "fixture.sp", folder)
        try:

            # Find the fixture's operating point and the probe cell's in each start state
            self.operating_point = fixture_operating_point(spice.run(["op", "print all"]))
            self.state_points = self.probe_states(spice)

            # Load the circuits that start from them
            circuits = [(name, name) for name in self.state_points] or [("copies", None)]
            decks = []
            for number, (circuit, state) in enumerate(circuits + [("chains", None)]):
                path = folder / (f"copies{number}.sp" if state else f"{circuit}.sp")
                path.write_text(self.deck(circuit, state))
                decks.append(f"source {path.name}")
            spice.run(["set wr_singlescale", "set wr_vecnames", *decks])
            spice.current = None
            waves = {trial.name: self.transient(spice, trial) for trial in self.trials}
            measured = self.measure(waves)
            if self.cell.storage:
                measured["constraints"] = self.constraints(spice, measured["tables"])
            measured["bias_capacitance"] = self._bias_pins(spice)
        finally:
            spice.close()
        return measured

    def _bias_pins(self, spice):
        """Return the capacitance of the bias block's IREF and VSWREF pins, from two AC runs."""
        circuit = next(iter(self.state_points), "copies")
        if spice.current != circuit:
            spice.select(self.title(circuit))
            spice.current = circuit
        radians = 2 * np.pi * PROBE_FREQUENCY
        swing, reference = f"{BIAS_SWING}_c0", f"c0_{BIAS_IREF}"
        output = spice.run(["save all", f"alter {swing} ac = 1", f"ac lin 1 {PROBE_FREQUENCY:g} {PROBE_FREQUENCY:g}",
                            f"let vswref_capacitance = -imag(i({swing}))/{radians:.9g}", "print vswref_capacitance",
                            f"alter {swing} ac = 0", "alter iprobe_iref ac = 1",
                            f"ac lin 1 {PROBE_FREQUENCY:g} {PROBE_FREQUENCY:g}",
                            f"let iref_capacitance = imag(1/v({reference}))/{radians:.9g}", "print iref_capacitance"])
        printed = dict(re.findall(r"(\w+_capacitance) = (\S+)", output))
        try:
            return {pin: float(printed[f"{pin.lower()}_capacitance"]) for pin in ("VSWREF", "IREF")}
        except (KeyError, ValueError) as error:
            raise SessionError(f"no readable capacitance of a bias pin: {error}") from error

    # Setup and hold, recovery and removal

    def constraints(self, spice, tables):
        """Return {(kind, edge): 2 by 2 table} of the constraints against the clock edge that stores.

        The edge is that of the constrained true input, 1 rising and 0 falling,
        as Liberty's rise_constraint and fall_constraint state it. A latch has
        the setup and hold of its data against the closing edge. A flip-flop
        has the setup and hold of its data and the recovery and removal of its
        clear against the rising edge. Each search moves one edge against the
        clock's over a fixed number of steps, for the four points of a table at
        once, one per copy. A flip-flop's searches reach as far as a few of its
        slowest delays from tables, so that they end as finely at every corner.

        A latch stores on its outputs, so the new value is kept only if Q and
        Q_N have crossed when the clock closes, which takes longer the more
        they drive. Its setup is searched at every load of the delay tables,
        on both outputs at once, as a table of 2 by 2 by the loads, and its
        hold with the least load, where a late data edge moves the outputs
        most. A flip-flop's data and clear meet the clock in its master, whose
        load is inside the cell, so every copy of its races carries the least
        load.
        """
        points = [(clock, slew) for clock in CONSTRAINT_SLEWS for slew in CONSTRAINT_SLEWS]
        reach = [CONSTRAINT_REACH + (clock + slew) * RAMP_PER_SLEW for clock, slew in points]
        found = {}
        if self.cell.latch:
            data = self.cell.latch["data"]
            delays = self._data_delays(tables)
            for value in (1, 0):

                # Store the new value for setup, at every load, and keep the old one for hold
                found[("setup", value)] = self._loaded_setup(spice, value, points, reach, delays)
                found[("hold", 1 - value)], _ = self._search(
                    lambda offsets: self._race(spice, "hold", value, offsets, points), reach,
                    f"hold of {data}={value}", points)
            return found

        # Judge setup and hold on the data's race, and recovery and removal on the clear's
        data, clear = self.cell.flipflop["data"], self.cell.flipflop["clear"]
        slowest = measure.greatest((found[name][0, 0] for key, found in tables.items() if key[3] in ("clock", "clear")
                                    for name in found if name.startswith("cell_")), f"{self.cell.name} delay")
        reach = [FLIPFLOP_REACH * slowest + (clock + slew) * RAMP_PER_SLEW / 2 for clock, slew in points]
        for pin, edge, kinds in ((data, 1, ("setup", "hold")), (data, 0, ("setup", "hold")),
                                 (clear, 0, ("recovery", "removal"))):
            first, second = self._search(lambda offsets: self._flipflop_race(spice, pin, edge, offsets, points),
                                         reach, f"{' and '.join(kinds)} of {pin}={edge}", points, both=True)
            found[(kinds[0], edge)], found[(kinds[1], edge)] = first, -second
        return found

    def _search(self, race, reach, what, points, both=False, centre=0.0, steps=SEARCH_STEPS):
        """Return the least offset at which the first score of a race is positive, as a 2 by 2 table, and
        with both, the greatest offset at which the second is.

        race(offsets) gives each copy's scores, positive where the cell works.
        The first works at the bracket's high end and fails at its low end. The
        second, where there is one, works at the low end and fails at the high
        end. Each limit keeps a bracket of its own, and every race narrows both.
        Each step a secant guesses inside the wider of a copy's two brackets,
        since a band where neither works, as a glitch of a removal, parts them.
        A race mostly ends plainly on one side, so the secant takes each score
        as a share of its room on its own side, and its guess between two plain
        ends is a halving. The brackets reach either way from the centre, one
        for every copy or each copy's own.
        """
        centres = list(centre) if np.ndim(centre) else [centre] * len(points)
        low = [middle - distance for middle, distance in zip(centres, reach)]
        high = [middle + distance for middle, distance in zip(centres, reach)]
        ends = {"low": race(low), "high": race(high)}
        for number, (fails, works) in enumerate(zip(ends["low"], ends["high"])):
            if fails[0] >= 0 or works[0] <= 0 or both and (fails[1] <= 0 or works[1] >= 0):
                raise SessionError(f"{self.cell.name} at {self.corner.name}: the search of the {what} at point "
                                   f"{points[number]} has no bracket: its scores are {fails} at "
                                   f"{low[number] * 1e6:.3g} us and {works} at {high[number] * 1e6:.3g} us")

        # Brackets of each limit and copy: [low end, high end, steering score at each]
        limits = range(2 if both else 1)
        brackets = [[[low[number], high[number], steering(ends["low"][number][limit]),
                      steering(ends["high"][number][limit])] for number in range(len(points))] for limit in limits]
        for _ in range(steps):
            trial = []
            for number in range(len(points)):
                start, end, score_start, score_end = max((brackets[limit][number] for limit in limits),
                                                         key=lambda bracket: bracket[1] - bracket[0])
                guess = start - score_start * (end - start) / (score_end - score_start)
                inside = start + 0.1 * (end - start) < guess < end - 0.1 * (end - start)
                trial.append(guess if inside else (start + end) / 2)

            # Narrow each bracket that holds the offset, on the side where its score falls
            for number, scores in enumerate(race(trial)):
                for limit in limits:
                    bracket = brackets[limit][number]
                    if bracket[0] < trial[number] < bracket[1]:
                        works_high = limit == 0
                        side = 1 if (scores[limit] > 0) == works_high else 0
                        bracket[side], bracket[side + 2] = trial[number], steering(scores[limit])
        shape = (len(CONSTRAINT_SLEWS), len(CONSTRAINT_SLEWS))
        first = np.array([bracket[1] for bracket in brackets[0]]).reshape(shape)
        second = np.array([bracket[0] for bracket in brackets[-1]]).reshape(shape)
        return first, second

    def _loaded_setup(self, spice, value, points, reach, delays):
        """Return a latch's setup of one data edge as a table of 2 by 2 by the loads, which OpenSTA's
        straight line between two loads does not leave short of the boundary.

        Each load's search is centred on the data's delay at that load, and
        its entry is the working end of its last bracket plus that bracket's
        width. The boundary rises with the load along a curve that bends down,
        so the line between two loads can pass below it. One race at the
        middle load of each pair puts each copy on the line between the two
        working ends. Where every copy captures there, the added widths keep
        the line above the curve all along the pair, even where it meets the
        curve at a slant. Where a copy does not capture, a search between the
        line and the heavier load's working end finds how far the boundary lies
        above the line, and both ends of the pair are raised by that much and
        by the width of the search's last bracket.
        """
        data = self.cell.latch["data"]
        works, fails = [], []
        for column, load in enumerate(LOADS):
            high, low = self._search(lambda offsets: self._race(spice, "setup", value, offsets, points, load), reach,
                                     f"setup of {data}={value} with {load * 1e15:g} fF", points,
                                     centre=delays[column], steps=SETUP_STEPS)
            works.append(high.ravel())
            fails.append(low.ravel())
        table = np.stack([2 * high - low for high, low in zip(works, fails)], axis=-1)
        raised = np.zeros_like(table)
        for column in range(len(LOADS) - 1):

            # Race the line between the two working ends at the middle load
            middle = (LOADS[column] + LOADS[column + 1]) / 2
            line = (works[column] + works[column + 1]) / 2
            kept = np.array([scores[0] > 0 for scores in self._race(spice, "setup", value, list(line), points, middle)])
            if kept.all():
                continue

            # Search the middle's boundary where a copy did not capture, and raise the pair's ends
            low = np.where(kept, fails[column], line)
            high = works[column + 1]
            width = high - low
            found, missed = self._search(lambda offsets: self._race(spice, "setup", value, offsets, points, middle),
                                         list(width / 2 + MIDDLE_ROOM * width + MIDDLE_ROOM_LEAST),
                                         f"setup of {data}={value} with {middle * 1e15:g} fF", points,
                                         centre=list((high + low) / 2), steps=MIDDLE_STEPS)
            above = 2 * found.ravel() - missed.ravel() - (table[:, column] + table[:, column + 1]) / 2
            short = np.where(kept, 0.0, above)
            for end in (column, column + 1):
                raised[:, end] = np.maximum(raised[:, end], short)
        shape = (len(CONSTRAINT_SLEWS), len(CONSTRAINT_SLEWS), len(LOADS))
        return (table + raised).reshape(shape)

    def _data_delays(self, tables):
        """Return a latch's greatest delay from its data to an output at the first slew, at each load."""
        data = self.cell.latch["data"]
        found = [values[0] for key, table in tables.items() if key[1] == data and key[3] == "arc"
                 for name, values in table.items() if name.startswith("cell_")]
        if not found:
            raise SessionError(f"{self.cell.name}: no delay from {data} to an output to centre the setup searches")
        return np.max(found, axis=0)

    def _race(self, spice, kind, value, offsets, points, load=LOADS[0]):
        """Run one race of data against the closing clock edge, with a load on each output; return each
        copy's score, -1 to 1."""
        data, enable = self.cell.latch["data"], self.cell.latch["enable"]
        step = self.step
        events = {}

        # Close every copy's clock at once, so that the transient has fewer busy spans, after every data edge
        ramps = 3 * max(max(point) for point in points) * RAMP_PER_SLEW
        closing = 0.02 * step + max(CONSTRAINT_REACH, *offsets) + ramps
        for prefix, offset, (clock, slew) in zip(self.table_copies(), offsets, points):
            if kind == "setup":
                events[prefix] = [(data, closing - offset, slew, value), (enable, closing, clock, 0)]
            else:
                events[prefix] = [(enable, closing, clock, 0), (data, closing + offset, slew, 1 - value)]
            events[prefix].sort(key=lambda event: event[1])
        start = {data: 1 - value if kind == "setup" else value, enable: 1}
        end = max(event[1] for moves in events.values() for event in moves) + 2 * max(
            max(point) for point in points) * RAMP_PER_SLEW + RACE_SETTLE
        trial = Trial(f"{kind}{value}_{self.runs}", kind, enable, {}, start, events, self.table_copies(),
                      watch=0.02 * step, end=end, loads=(load,) * len(LOADS))
        waves = self.transient(spice, trial)
        return [(self._outcome(waves, prefix, value, kind == "hold"),) for prefix in self.table_copies()]

    def _flipflop_race(self, spice, pin, value, offsets, points):
        """Run one race of the data or the clear against the rising clock edge, each offset being how long
        the pin's edge comes before the clock's; return each copy's two scores, -1 to 1.

        A race of the data starts at rest from the old value in the open
        master, and scores the new value for setup and the old one for hold. A
        race of the clear lets go of the reset with the data at 1, and scores a
        stored 1 for recovery and a reset that stands, with no glitch, for
        removal.
        """
        data, clock, clear = (self.cell.flipflop[key] for key in ("data", "clock", "clear"))
        step = self.step
        events = {}

        # Make every copy's clock edge at once, so that the transient has fewer busy spans
        edge = 0.02 * step + max([0.0, *offsets]) + 3 * max(max(point) for point in points) * RAMP_PER_SLEW
        for prefix, offset, (clock_slew, slew) in zip(self.table_copies(), offsets, points):
            moves = [(pin, edge - offset, slew, value), (clock, edge, clock_slew, 1)]
            events[prefix] = sorted(moves, key=lambda event: event[1])
        start = {clear: 0, clock: 0, data: 1 - value} if pin == data else {clear: 1, clock: 0, data: 1}
        end = max(event[1] for moves in events.values() for event in moves) + 2 * max(
            max(point) for point in points) * RAMP_PER_SLEW + RACE_SETTLE
        kind = "setup" if pin == data else "recovery"
        trial = Trial(f"{kind}{value}_{self.runs}", kind, clock, {}, start, events, self.table_copies(),
                      watch=0.02 * step, end=end, loads=(LOADS[0],) * len(LOADS))
        waves = self.transient(spice, trial)
        if pin == data:
            return [(self._outcome(waves, prefix, value, False), self._outcome(waves, prefix, 1 - value, False))
                    for prefix in self.table_copies()]
        return [(self._outcome(waves, prefix, 1, False), self._outcome(waves, prefix, 0, True))
                for prefix in self.table_copies()]

    def _outcome(self, waves, prefix, stored, standing):
        """Return how well one copy ends a race, as the sign-off judges it: positive where it works.

        Each output must end within 30% of the stated swing of the stored
        value's level. Where the outputs should stand, neither may move half the
        stated swing from where it stood before the race, since an output that
        rests beyond its stated level would otherwise have that much more room.
        """
        output = self.cell.storage["output"]
        score = np.inf
        for rail, level in ((output, stored), (f"{output}_N", 1 - stored)):
            low, high = input_levels(self.library, rail, self.corner.vdd)
            volts = waves[f"v({self.node(prefix, rail)})"]
            away = (high - volts) / (high - low) if level else (volts - low) / (high - low)
            score = min(score, FINAL_SHARE - away[-1])
            if standing:
                moved = (volts[0] - volts) / (high - low) if level else (volts - volts[0]) / (high - low)
                score = min(score, GLITCH_SHARE - moved.max())
        return float(score)

    # Measurements

    def measure(self, waves):
        """Return the tables, capacitances, leakage, energies, levels and chain figures from the waves."""
        cell, vdd = self.cell, self.corner.vdd
        tables, energies, leakage, charges = {}, {}, {}, {}
        for trial in self.trials:
            if trial.kind == "chain":
                continue
            wave, time = waves[trial.name], waves[trial.name]["time"]
            slew = trial.events[self.table_copies()[0]][-1][2]
            row = SLEWS.index(slew)
            before = self._state_at(trial, trial.watch)
            pin, _, _, new = trial.events[self.table_copies()[0]][-1]
            after = dict(before, **{pin: new})
            key_side = tuple(sorted(trial.side.items())) if trial.kind == "arc" else ()
            switching = self._switching(trial, before, after)
            for column, prefix in enumerate(self.table_copies()):
                what = f"{cell.name} {self.corner.name} {trial.name} copy {prefix}"
                cross = trial.cross[prefix]
                for rail in switching:
                    volts = wave[f"v({self.node(prefix, rail)})"]
                    rising, _, _ = measure.edge(time, volts, f"{what} {rail}")
                    measure.quiet(time, volts, 0.01, f"{what} {rail}")
                    kind = "rise" if rising else "fall"
                    table = tables.setdefault((rail, trial.related, key_side, trial.kind), {})
                    first, last = measure.delay(time, volts, cross, f"{what} {rail}")
                    early, late = measure.slew(time, volts, f"{what} {rail}")
                    keep_greatest(table, f"cell_{kind}", row, column,
                                  measure.greatest((first, last), f"{what} {rail} delay"))
                    keep_greatest(table, f"{kind}_transition", row, column,
                                  measure.greatest((early, late), f"{what} {rail} slew"))

                # Energy beyond leakage, less each switching output's C VDD^2 / 2, shared by the outputs
                load = LOADS[column]
                drawn = vdd * measure.charge(time, -wave[f"i(v{prefix}_vdd)"], f"{what} supply")
                for rail in switching:
                    share = (drawn - len(switching) * load * vdd ** 2 / 2) / len(switching)
                    rising = wave[f"v({self.node(prefix, rail)})"][-1] > wave[f"v({self.node(prefix, rail)})"][0]
                    energy = energies.setdefault((rail, trial.related, key_side, trial.kind), {})
                    keep_greatest(energy, "rise" if rising else "fall", row, column, share)

                # Leakage of the state at rest, and each moving pin's charge over its swing
                if column == 0 and row == 0:
                    sources = [(f"i(v{prefix}_vdd)", vdd)] + [
                        (f"i(v{self.node(prefix, rail)})", self.levels(name)[before[name] ^ inverted])
                        for name in cell.inputs for rail, inverted in ((name, 0), (f"{name}_N", 1))]
                    leakage[tuple(sorted(before.items()))] = sum(-wave[probe][0] * volts for probe, volts in sources)
                    swing = abs(np.subtract(*self.levels(pin)))
                    for rail in (pin, f"{pin}_N"):
                        charges.setdefault(rail, []).append(
                            abs(measure.charge(time, -wave[f"i(v{self.node(prefix, rail)})"], f"{what} {rail}")) / swing)
        self._check_tables(tables)
        first = waves[self.trials[0].name]
        if f"i({BIAS_SUPPLY}_c0)" not in first:
            raise SessionError(f"the waves hold no current of the fixture's {BIAS_SUPPLY}")
        return {"tables": tables, "energies": energies, "leakage": leakage,
                "capacitance": {rail: float(np.mean(values)) for rail, values in charges.items()},
                "chain": self._chain_figures(waves), "levels": self._levels(waves),
                "bias_leakage": -first[f"i({BIAS_SUPPLY}_c0)"][0] * vdd}

    def _state_at(self, trial, time):
        """Return the true inputs' values of the table copies at a time of a trial."""
        state = dict(trial.start)
        for pin, crossing, _, value in trial.events[self.table_copies()[0]]:
            if crossing <= time:
                state[pin] = value
        return state

    def _switching(self, trial, before, after):
        """Return the output rails that a trial's measured edge turns over."""
        if trial.kind in ("clock", "clear"):
            return self.outputs()
        if trial.kind == "data":
            return []
        return [rail for rail in self.outputs() if self.cell.value(rail, before) != self.cell.value(rail, after)]

    def _check_tables(self, tables):
        """Fail on an entry that no trial filled, and unless each trial's settling time is the sign-off's:
        four delays and five slews at the first slew stay within a step, as the sign-off's window needs."""
        for key, found in tables.items():
            for name, values in found.items():
                if np.isnan(values).any():
                    raise SessionError(f"{self.cell.name} at {self.corner.name}: {name} of {key[1]} to {key[0]} "
                                       f"has entries that no trial measured")
        for number, load in enumerate(LOADS):
            for found in tables.values():
                for kind in ("rise", "fall"):
                    if f"cell_{kind}" not in found:
                        continue
                    needed = 4 * found[f"cell_{kind}"][0, number] + 5 * found[f"{kind}_transition"][0, number]
                    if needed > self.step:
                        raise SessionError(f"{self.cell.name} at {self.corner.name}: four delays and five slews "
                                           f"at {load * 1e15:g} fF take {needed * 1e6:.1f} us, more than the "
                                           f"{self.step * 1e6:g} us of step_ns, so the sign-off would measure "
                                           f"over another window; raise step_ns")

    def _levels(self, waves):
        """Return the swing, lowest high level and supply current of copy c0 at rest, before and after
        each edge of the first slew that turns the outputs over."""
        swings, highs, currents = [], [], []
        for trial in self.trials:
            if trial.kind not in ("arc", "clock", "clear") or trial.events["c0"][-1][2] != SLEWS[0]:
                continue
            wave = waves[trial.name]
            for output in self.cell.outputs:
                for at in (0, -1):
                    true = wave[f"v({self.node('c0', output)})"][at]
                    complement = wave[f"v({self.node('c0', f'{output}_N')})"][at]
                    swings.append(abs(true - complement))
                    highs.append(max(true, complement) - self.corner.vdd)
            currents += [-wave["i(vc0_vdd)"][0], -wave["i(vc0_vdd)"][-1]]
        return {"swing": measure.least(swings, "swing"), "high": measure.least(highs, "high level"),
                "current": measure.greatest(currents, "supply current")}

    def _chain_figures(self, waves):
        """Return the rail-crossing delay and settling time of each fan-out, for a rising and a falling output."""
        figures = {}
        output = self.cell.outputs[0]
        for trial in [trial for trial in self.trials if trial.kind == "chain"]:
            wave, time = waves[trial.name], waves[trial.name]["time"]
            for prefix, fanout in zip(self.chain_copies(), FANOUTS):
                what = f"{self.cell.name} {self.corner.name} {trial.name} fan-out {fanout}"
                inputs = (wave[f"v({self.node(prefix, trial.related)})"],
                          wave[f"v({self.node(prefix, f'{trial.related}_N')})"])
                outputs = (wave[f"v({self.node(prefix, output)})"], wave[f"v({self.node(prefix, f'{output}_N')})"])
                crossed = measure.crossing(time, *inputs, time[0], f"{what} inputs")
                delay = measure.crossing(time, *outputs, crossed, f"{what} outputs") - crossed
                settle = measure.greatest((measure.settled(time, rail, SETTLED, f"{what} output", since=crossed)
                                           for rail in outputs), f"{what} settling")
                kind = "rise" if outputs[0][-1] > outputs[0][0] else "fall"

                # Take the single-ended delay of the true output from 50% of the true input
                middle = measure.level_time(time, inputs[0], measure.DELAY_SHARE, f"{what} input")
                single = measure.greatest(measure.delay(time, outputs[0], middle, f"{what} output"),
                                          f"{what} delay")
                figures[(fanout, kind)] = {"crossing": delay, "settle": settle, kind: single}
        return figures


# The sign-off's outcome of a race: each output ends within this share of the swing of its
# level, and an output that should stand moves less than this share towards the other
FINAL_SHARE = 0.3
GLITCH_SHARE = 0.5

# How far each setup and hold search reaches either way, beyond the two ramps
CONSTRAINT_REACH = 1e-6


def steering(score):
    """Return a race's score as a share of its room on its side: the final level's FINAL_SHARE where
    the cell works, and the rest of the swing where it fails."""
    return score / FINAL_SHARE if score > 0 else score / (1 - FINAL_SHARE)


def keep_greatest(found, name, row, column, value):
    """Enter a value in a table of found, or keep the greater where another trial entered one."""
    table = found.setdefault(name, np.full((len(SLEWS), len(LOADS)), np.nan))
    table[row, column] = value if np.isnan(table[row, column]) else max(table[row, column], value)


def fixture_copy(text, prefix):
    """Return the fixture with its elements and nodes renamed for one copy; VSS stays shared.

    Each copy has its own bias block, as the sign-off simulates one cell on
    one fixture. Four copies on one block would disturb VBP together and
    make a rising rail some 7% faster at -40 C.
    """
    lines = []
    for line in text.strip().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        line = re.sub(r"^(\S+)", rf"\1_{prefix}", line.strip())
        for node in FIXTURE_NODES:
            line = re.sub(rf"(?<![\w{{]){node}(?![\w}}])", f"{prefix}_{node}", line)
        lines.append(line)
    if not any(line.split()[0].lower().startswith("x") for line in lines):
        raise SessionError("the fixture holds no bias block instance")
    return "\n".join(lines)


def fixture_operating_point(printed):
    """Return {node: volts} of the probe fixture's circuit nodes, from ngspice's print all after an op.

    The nodes inside the kit's compiled devices and the branch currents are
    left out. The fixture's VBN and VBP must be among the nodes.
    """
    found = {}
    for name, value in re.findall(r"^\s*(\S+) = (\S+)\s*$", printed, re.MULTILINE):
        if name.startswith("n.") or "#" in name:
            continue
        if not (name in {f"{FIXTURE_PREFIX}_{node}" for node in FIXTURE_NODES}
                or re.match(rf"^\w+_{FIXTURE_PREFIX}\.", name)):
            continue
        try:
            found[name] = float(value)
        except ValueError as error:
            raise SessionError(f"the fixture's operating point has a garbled value: {name} = {value}") from error
    for node in ("vbn", "vbp"):
        if f"{FIXTURE_PREFIX}_{node}" not in found:
            raise SessionError(f"the fixture's operating point gives no {node.upper()}: {printed.strip()[-300:]}")
    return found


def cell_operating_point(printed, cell):
    """Return {node: volts} of the probe cell's inner nodes and outputs, from ngspice's print all after an op."""
    outputs = {f"{FIXTURE_PREFIX}_{rail.lower()}" for output in cell.outputs for rail in (output, f"{output}_N")}
    found = {}
    for name, value in re.findall(r"^\s*(\S+) = (\S+)\s*$", printed, re.MULTILINE):
        if "#" in name or not (name.startswith(f"x{FIXTURE_PREFIX}.") or name in outputs):
            continue
        try:
            found[name] = float(value)
        except ValueError as error:
            raise SessionError(f"the probe cell's operating point has a garbled value: {name} = {value}") from error
    missing = sorted(outputs - set(found))
    if missing:
        raise SessionError(f"the probe cell's operating point gives no {', '.join(missing)}: {printed.strip()[-300:]}")
    return found


def nodesets(point, prefix):
    """Return (node, volts) of the probe fixture's operating point, renamed for one copy's fixture."""
    renamed = []
    for name, volts in point.items():
        if name.startswith(f"{FIXTURE_PREFIX}_"):
            renamed.append((f"{prefix}_{name[len(FIXTURE_PREFIX) + 1:]}", volts))
        else:
            element, inner = name.split(".", 1)
            renamed.append((f"{element[:-len(FIXTURE_PREFIX)]}{prefix}.{inner}", volts))
    return renamed


def read_waves(path, end):
    """Return {probe: samples} of a trial's wrdata file, failing unless it reaches the trial's end."""
    try:
        return measure.read_wrdata(path, end=end)
    except measure.MeasureError as error:
        raise SessionError(str(error)) from error
