# Characterisation session
"""One ngspice session for one cell at one corner.

The deck holds the bias fixture, four copies of the cell with one output load
each, and two chains for the cell table: a BUF drives the cell, which drives
one or four BUFs. Every copy has its own supply and input sources. Each
transient moves one input pair with one slew, so it gives a whole row of
four loads of every table that the move reaches (R10). The runs use the
sign-off's own simulator tolerances.
"""

import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from rampart.bench import BUFFER_CELL, BIAS_CELL, input_levels
from rampart.characterise import measure
from rampart.characterise.cells import Cell

# Table indices, the same at every corner
SLEWS = (0.2e-6, 0.8e-6, 3.2e-6, 12.8e-6)
LOADS = (1e-15, 4e-15, 16e-15, 64e-15)

# Fan-outs of the cell table, in BUF inputs, and the slew that drives their first BUF
FANOUTS = (1, 4)
CHAIN_SLEW = SLEWS[1]

# The sign-off's ngspice options, its light load and its share of a step per sample
OPTIONS = "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"
LIGHT = 2e-15
POINTS = 20

# A settled output is within this share of its swing of its end level
SETTLED = 0.10

# Ramp of a straight input edge: 20% to 80% of the swing in one slew
RAMP_PER_SLEW = 1 / 0.6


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
    """One transient: the input pair that moves, its edge and slew, and the side state."""

    name: str
    related: str
    rising: bool
    slew: float
    side: dict
    chain: bool = False
    sources: dict = field(default_factory=dict)
    watch: float = 0.0
    cross: float = 0.0
    end: float = 0.0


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


class Session:
    """The deck, the trials and the measurements of one cell at one corner."""

    def __init__(self, cell: Cell, corner: Corner, library, netlists, step):
        self.cell, self.corner, self.library, self.step = cell, corner, library, step
        for name in {cell.name, BIAS_CELL, BUFFER_CELL}:
            if name not in netlists or not Path(netlists[name]).is_file():
                raise SessionError(f"no netlist of {name}: {netlists.get(name)}")
        self.netlists = netlists
        self.chain_input = cell.arcs()[0].related
        self.trials = self._trials()

    # Levels and nodes

    def levels(self, pin):
        return input_levels(self.library, pin, self.corner.vdd)

    @staticmethod
    def node(prefix, pin):
        return f"{prefix}_{pin.lower()}"

    def copies(self):
        """Return the copies of the cell: (prefix, load on each output, fan-out or None)."""
        return ([(f"c{number}", load, None) for number, load in enumerate(LOADS)]
                + [(f"f{count}", None, count) for count in FANOUTS])

    # Trials

    def _trials(self):
        trials = []
        arcs = self.cell.arcs()
        moves = list(dict.fromkeys((arc.related, arc.side) for arc in arcs))
        for related, side in moves:
            for slew_number, slew in enumerate(SLEWS):
                for rising in (True, False):
                    trials.append(Trial(f"t{len(trials)}", related, rising, slew, dict(side)))
        related, side = next(move for move in moves if move[0] == self.chain_input)
        for rising in (True, False):
            trials.append(Trial(f"t{len(trials)}", related, rising, CHAIN_SLEW, dict(side), chain=True))
        for trial in trials:
            self._schedule(trial)
        return trials

    def _schedule(self, trial):
        """Set a trial's times as the sign-off sets those of a plain change, and every copy's sources.

        The copies that the trial does not move hold the trial's first state.
        """
        ramp = trial.slew * RAMP_PER_SLEW
        trial.watch = 0.02 * self.step
        trial.cross = trial.watch + ramp
        trial.end = trial.cross + ramp + self.step
        start = {pin: (1 - int(trial.rising)) if pin == trial.related else trial.side[pin]
                 for pin in self.cell.inputs}
        moving, still = {}, {}
        for pin in self.cell.inputs:
            low, high = self.levels(pin)
            for rail, inverted in ((pin, 0), (f"{pin}_N", 1)):
                first = high if start[pin] ^ inverted else low
                last = low if start[pin] ^ inverted else high
                still[rail] = [(0, first), (1e3, first)]
                moving[rail] = ([(0, first), (trial.cross - ramp / 2, first), (trial.cross + ramp / 2, last),
                                 (1e3, last)] if pin == trial.related else still[rail])
        for prefix, load, fanout in self.copies():
            active = (fanout is None) != trial.chain
            rails = moving if active else still
            names = {}
            for rail, points in rails.items():
                pin = rail[:-2] if rail.endswith("_N") else rail
                if fanout is not None and pin == self.chain_input:
                    names[f"v{prefix}_drive_{'a_n' if rail.endswith('_N') else 'a'}"] = points
                else:
                    names[f"v{self.node(prefix, rail)}"] = points
            trial.sources[prefix] = names


    # Deck

    def deck(self):
        """Return the session's whole deck."""
        cell = self.cell
        names = dict.fromkeys([cell.name, BIAS_CELL, BUFFER_CELL])
        lines = [f"* {cell.name} at {self.corner.name}", *header(self.corner),
                 *(f".include {Path(self.netlists[name]).resolve()}" for name in names),
                 "vvss vss 0 0", f"iprobe_iref 0 c0_{BIAS_IREF} dc 0 ac 0"]
        first = self.trials[0]
        for prefix, load, fanout in self.copies():
            lines.append(f"* copy {prefix} and its own bias fixture")
            lines.append(fixture_copy(self.library["fixture"], prefix))
            lines.append(f"v{prefix}_vdd {prefix}_vdd 0 {{vdd}}")
            if fanout is not None:
                lines.append(f"v{prefix}_drive_vdd {prefix}_drive_vdd 0 {{vdd}}")
            for name, points in first.sources[prefix].items():
                lines.append(self._source(name, name[1:], points))
            lines.append(self._instance(f"x{prefix}", prefix, cell))
            if fanout is None:
                lines += [f"c{self.node(prefix, rail)} {self.node(prefix, rail)} 0 {load:.6g}"
                          for rail in self._outputs()]
            else:
                lines += self._chain(prefix, fanout)
        options = f"{OPTIONS} abstol={LIGHT * self.corner.vdd / self.step / 1000:.3g}"
        probes = self._probes()
        lines += [f".option noinit {options}", ".control", "set wr_singlescale", "set wr_vecnames",
                  f"save {' '.join(probes)}"]
        for trial in self.trials:
            lines += self._alters(trial)
            longest = (trial.end - trial.watch) / POINTS
            lines += [f"tran {longest / 10:.6g} {trial.end:.12g} {max(0.0, trial.watch - longest):.12g} "
                      f"{longest:.6g}", f"wrdata {trial.name}.txt {' '.join(probes)}", "destroy all"]
        lines += self._bias_pins()
        lines += ["quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    @staticmethod
    def _bias_pins():
        """Return the AC runs that take the capacitance of the bias block's IREF and VSWREF pins."""
        radians = 2 * np.pi * PROBE_FREQUENCY
        swing, reference = f"{BIAS_SWING}_c0", f"c0_{BIAS_IREF}"
        return ["save all", f"alter {swing} ac = 1", f"ac lin 1 {PROBE_FREQUENCY:g} {PROBE_FREQUENCY:g}",
                f"let vswref_capacitance = -imag(i({swing}))/{radians:.9g}", "print vswref_capacitance",
                f"alter {swing} ac = 0", "alter iprobe_iref ac = 1",
                f"ac lin 1 {PROBE_FREQUENCY:g} {PROBE_FREQUENCY:g}",
                f"let iref_capacitance = imag(1/v({reference}))/{radians:.9g}", "print iref_capacitance"]

    def _outputs(self):
        return [rail for output in self.cell.outputs for rail in (output, f"{output}_N")]

    def _instance(self, name, prefix, cell):
        nodes = []
        for port in cell.ports:
            if port in ("VBN", "VBP"):
                nodes.append(self.node(prefix, port))
            elif port == "VSS":
                nodes.append("vss")
            elif port == "VDD":
                nodes.append(f"{prefix}_vdd")
            else:
                nodes.append(self.node(prefix, port))
        return f"{name} {' '.join(nodes)} {cell.name}"

    @staticmethod
    def _source(name, node, points):
        return f"{name} {node} 0 pwl({' '.join(f'{time:.12g} {volts:.9g}' for time, volts in points)})"

    def _chain(self, prefix, fanout):
        """Return a BUF that drives the chain's input pair, and fanout BUFs on the first output pair."""
        lines = []
        pin = self.chain_input
        ports = {"A": f"{prefix}_drive_a", "A_N": f"{prefix}_drive_a_n", "Y": self.node(prefix, pin),
                 "Y_N": self.node(prefix, f"{pin}_N"), "VBN": f"{prefix}_vbn", "VBP": f"{prefix}_vbp",
                 "VDD": f"{prefix}_drive_vdd", "VSS": "vss"}
        lines.append(f"x{prefix}_drive {' '.join(ports[port] for port in BUFFER_PORTS)} {BUFFER_CELL}")
        output = self.cell.outputs[0]
        for number in range(fanout):
            ports = {"A": self.node(prefix, output), "A_N": self.node(prefix, f"{output}_N"),
                     "Y": f"{prefix}_load{number}_y", "Y_N": f"{prefix}_load{number}_y_n",
                     "VBN": f"{prefix}_vbn", "VBP": f"{prefix}_vbp", "VDD": f"{prefix}_drive_vdd",
                     "VSS": "vss"}
            lines.append(f"x{prefix}_load{number} {' '.join(ports[port] for port in BUFFER_PORTS)} "
                         f"{BUFFER_CELL}")
        return lines

    def _probes(self):
        probes = [f"i({BIAS_SUPPLY}_c0)"]
        for prefix, load, fanout in self.copies():
            rails = [rail for pin in self.cell.inputs for rail in (pin, f"{pin}_N")] + self._outputs()
            probes += [f"v({self.node(prefix, rail)})" for rail in rails]
            if fanout is None:
                probes += [f"i(v{prefix}_vdd)"]
                probes += [f"i(v{self.node(prefix, rail)})" for pin in self.cell.inputs
                           for rail in (pin, f"{pin}_N")]
        return probes

    @staticmethod
    def _alters(trial):
        return [f"alter @{name}[pwl] = [ {' '.join(f'{time:.12g} {volts:.9g}' for time, volts in points)} ]"
                for sources in trial.sources.values() for name, points in sources.items()]

    # Run and measure

    def run(self, folder):
        """Run the deck in a folder and return the session's measurements."""
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        spice_init(folder)
        for trial in self.trials:
            (folder / f"{trial.name}.txt").unlink(missing_ok=True)
        deck = folder / "session.sp"
        deck.write_text(self.deck())
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2",
                           OMP_NUM_THREADS="1")
        try:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                    capture_output=True, text=True)
        except FileNotFoundError as error:
            raise SessionError("ngspice is not on the PATH") from error
        (folder / "session.log").write_text(result.stdout + result.stderr)
        printed = dict(re.findall(r"^(\w+_capacitance) = (\S+)$", result.stdout, re.MULTILINE))
        errors = [line for line in (result.stdout + result.stderr).splitlines()
                  if line.lstrip().startswith(("Error", "ERROR")) or "fatal" in line.lower()]
        if result.returncode != 0 or errors:
            shown = "; ".join(errors[:3]) or f"exit status {result.returncode}"
            raise SessionError(f"ngspice failed on {deck}: {shown}")
        waves = {trial.name: read_waves(folder / f"{trial.name}.txt", trial.end) for trial in self.trials}
        measured = self.measure(waves)
        try:
            measured["bias_capacitance"] = {pin: float(printed[f"{pin.lower()}_capacitance"])
                                            for pin in ("VSWREF", "IREF")}
        except (KeyError, ValueError) as error:
            raise SessionError(f"{folder / 'session.log'}: no readable capacitance of a bias pin: {error}") from error
        return measured

    def measure(self, waves):
        """Return the tables, capacitances, leakage, energies and chain figures from the waves."""
        cell, vdd = self.cell, self.corner.vdd
        tables = {}
        energies = {}
        leakage = {}
        charges = {}
        for trial in self.trials:
            wave = waves[trial.name]
            time = wave["time"]
            if trial.chain:
                continue
            row = SLEWS.index(trial.slew)
            state = {pin: ((1 - int(trial.rising)) if pin == trial.related else trial.side[pin])
                     for pin in cell.inputs}
            after = dict(state, **{trial.related: int(trial.rising)})
            switching = [rail for rail in self._outputs() if cell.value(rail, state) != cell.value(rail, after)]
            for column, (prefix, load, _) in enumerate(self.copies()[:len(LOADS)]):
                what = f"{cell.name} {self.corner.name} {trial.name} copy {prefix}"
                for rail in switching:
                    volts = wave[f"v({self.node(prefix, rail)})"]
                    rising, start, end = measure.edge(time, volts, f"{what} {rail}")
                    measure.quiet(time, volts, 0.01, f"{what} {rail}")
                    kind = "rise" if rising else "fall"
                    key = (rail, trial.related, tuple(sorted(trial.side.items())))
                    table = tables.setdefault(key, {})
                    first, last = measure.delay(time, volts, trial.cross, f"{what} {rail}")
                    early, late = measure.slew(time, volts, f"{what} {rail}")
                    table.setdefault(f"cell_{kind}", np.zeros((len(SLEWS), len(LOADS))))[row, column] = \
                        measure.greatest((first, last), f"{what} {rail} delay")
                    table.setdefault(f"{kind}_transition", np.zeros((len(SLEWS), len(LOADS))))[row, column] = \
                        measure.greatest((early, late), f"{what} {rail} slew")

                # Energy beyond leakage, less each switching output's C VDD^2 / 2, shared by the outputs
                drawn = vdd * measure.charge(time, -wave[f"i(v{prefix}_vdd)"], f"{what} supply")
                share = (drawn - len(switching) * load * vdd ** 2 / 2) / len(switching)
                for rail in switching:
                    rising = wave[f"v({self.node(prefix, rail)})"][-1] > wave[f"v({self.node(prefix, rail)})"][0]
                    key = (rail, trial.related, tuple(sorted(trial.side.items())))
                    energy = energies.setdefault(key, {})
                    energy.setdefault("rise" if rising else "fall",
                                      np.zeros((len(SLEWS), len(LOADS))))[row, column] = share

                # Leakage of the state before the move, from every source of the copy
                if column == 0 and row == 0:
                    sources = [(f"i(v{prefix}_vdd)", vdd)] + [
                        (f"i(v{self.node(prefix, rail)})", self.levels(pin)[(state[pin] ^ inverted)])
                        for pin in cell.inputs for rail, inverted in ((pin, 0), (f"{pin}_N", 1))]
                    leakage[tuple(sorted(state.items()))] = sum(-wave[probe][0] * volts for probe, volts in sources)
                    for pin in cell.inputs:
                        for rail in (pin, f"{pin}_N"):
                            swing = abs(np.subtract(*self.levels(pin)))
                            charges.setdefault(rail, []).append(
                                abs(measure.charge(time, -wave[f"i(v{self.node(prefix, rail)})"], f"{what} {rail}"))
                                / swing)
        capacitance = {rail: float(np.mean(values)) for rail, values in charges.items()}
        self._check_window(tables)
        first = waves[self.trials[0].name]
        if f"i({BIAS_SUPPLY}_c0)" not in first:
            raise SessionError(f"the waves hold no current of the fixture's {BIAS_SUPPLY}")
        bias_leakage = -first[f"i({BIAS_SUPPLY}_c0)"][0] * vdd
        chain = self._chain_figures(waves)
        levels = self._levels(waves)
        return {"tables": tables, "energies": energies, "leakage": leakage, "capacitance": capacitance,
                "chain": chain, "levels": levels, "bias_leakage": bias_leakage}

    def _check_window(self, tables):
        """Fail unless each trial's settling time is the sign-off's: four delays and five slews at the
        first slew stay within it, so the sign-off gives every edge the same time."""
        for load_number, load in enumerate(LOADS):
            for found in tables.values():
                for kind in ("rise", "fall"):
                    needed = 4 * found[f"cell_{kind}"][0, load_number] + 5 * found[f"{kind}_transition"][0, load_number]
                    if needed > self.step:
                        raise SessionError(f"{self.cell.name} at {self.corner.name}: four delays and five slews "
                                           f"at {load * 1e15:g} fF take {needed * 1e6:.1f} us, more than the "
                                           f"{self.step * 1e6:g} us of step_ns, so the sign-off would measure "
                                           f"over another window; raise step_ns")

    def _levels(self, waves):
        """Return the swing, lowest high level and supply current of copy c0 at rest."""
        swings, highs, currents = [], [], []
        for trial in self.trials:
            if trial.chain or trial.slew != SLEWS[0]:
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
        for trial in [trial for trial in self.trials if trial.chain]:
            wave = waves[trial.name]
            time = wave["time"]
            for prefix, _, fanout in self.copies()[len(LOADS):]:
                what = f"{self.cell.name} {self.corner.name} {trial.name} fan-out {fanout}"
                inputs = (wave[f"v({self.node(prefix, trial.related)})"],
                          wave[f"v({self.node(prefix, f'{trial.related}_N')})"])
                outputs = (wave[f"v({self.node(prefix, output)})"],
                           wave[f"v({self.node(prefix, f'{output}_N')})"])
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


BUFFER_PORTS = ("A", "A_N", "Y", "Y_N", "VBN", "VBP", "VDD", "VSS")
BIAS_SUPPLY = "vbias_supply"
BIAS_SWING = "vbias_swing"
BIAS_IREF = "bias_iref"

# A frequency well below the loop's, at which the bias pins' admittance is their capacitance
PROBE_FREQUENCY = 1e3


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


FIXTURE_NODES = ("bias_vdd", "bias_iref", "bias_vswref", "vbn", "vbp")


def read_waves(path, end):
    """Return {probe: samples} of a trial's wrdata file, failing unless it reaches the trial's end."""
    try:
        return measure.read_wrdata(path, end=end)
    except measure.MeasureError as error:
        raise SessionError(str(error)) from error
